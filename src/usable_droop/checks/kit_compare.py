"""Kit gate: each table of a written Liberty against the kit's table on the kit's own index points.

The figure is the median over the kit's points of |ours - kit| / kit; the limit is the specification's
(kit_median_plain or kit_median_extracted). A table on a grid that lacks a kit point cannot be compared
and fails. The histogram of every error of a cell goes to a PNG in the run folder.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config
from ..arcs import arc_name
from ..kit import TABLE_NAMES, KitArc
from ..tables import ArcModel, Table


class KitCompareError(RuntimeError):
    pass


@dataclass
class TableVerdict:
    cell: str
    arc: str          # "A->Y"
    table: str
    median: float     # median |relative error| on the kit's points
    signed_median: float
    worst: float      # greatest |relative error| on the kit's points
    worst_at: tuple[float, float]
    limit: float
    errors: np.ndarray

    @property
    def passed(self) -> bool:
        return bool(self.median <= self.limit)


def limit_for(kind: str) -> float:
    lim = config.limits()
    if kind == "plain":
        return lim["kit_median_plain"]
    if kind == "extracted":
        return lim["kit_median_extracted"]
    raise KitCompareError(f"no kit limit for netlist kind {kind!r}")


def kit_window(ours: Table, kit: Table) -> Table:
    """The kit's table on those of its points that lie within the span of our axes (for a run over a
    window of the grid); raises when none does."""
    r = [k for k, v in enumerate(kit.index_1) if ours.index_1[0] * (1 - 1e-9) <= v <= ours.index_1[-1] * (1 + 1e-9)]
    c = [k for k, v in enumerate(kit.index_2) if ours.index_2[0] * (1 - 1e-9) <= v <= ours.index_2[-1] * (1 + 1e-9)]
    if len(r) < 1 or len(c) < 1:
        raise KitCompareError("no kit index point lies within our table's axes")
    return Table(kit.index_1[r], kit.index_2[c], kit.values[np.ix_(r, c)]) if len(r) > 1 and len(c) > 1 else \
        _raise("fewer than two kit points on an axis within our table's axes")


def _raise(msg):
    raise KitCompareError(msg)


def relative_errors(ours: Table, kit: Table) -> np.ndarray:
    """(ours - kit) / kit on the kit's points; ours must hold every kit point."""
    try:
        sub = ours.subset(kit.index_1, kit.index_2)
    except KeyError as e:
        raise KitCompareError(f"our table lacks a kit index point: {e}") from None
    if np.any(kit.values == 0):
        raise KitCompareError("a kit table value is zero: relative error undefined")
    return (sub.values - kit.values) / kit.values


def median_abs(errors: np.ndarray) -> float:
    e = np.abs(np.asarray(errors, float)).ravel()
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise KitCompareError("no finite errors to take a median of")
    return float(np.median(e))


def compare_arc(cell: str, ours: ArcModel, kit: KitArc, limit: float, window: bool = False) -> list[TableVerdict]:
    """Each of the four tables; with `window`, only the kit points within our axes' span are compared
    (a run over part of the grid); without it, every kit point must be in our table."""
    out = []
    for name in TABLE_NAMES:
        if name not in ours.tables:
            raise KitCompareError(f"{cell} {arc_name(ours)}: written library has no {name}")
        if name not in kit.tables:
            raise KitCompareError(f"{cell} {arc_name(ours)}: kit has no {name}")
        kt = kit_window(ours.tables[name], kit.tables[name]) if window else kit.tables[name]
        e = relative_errors(ours.tables[name], kt)
        k = np.unravel_index(int(np.argmax(np.abs(e))), e.shape)
        out.append(TableVerdict(cell, arc_name(ours), name, median_abs(e),
                                float(np.median(e)), float(np.abs(e)[k]),
                                (float(kt.index_1[k[0]]), float(kt.index_2[k[1]])), limit, e))
    return out


def match_arcs(ours: list[ArcModel], kit: list[KitArc]) -> list[tuple[ArcModel, KitArc]]:
    """Each of our arcs with the kit's arc of the same pins: the kit's arc with the same `when`, or the
    kit's unconditional arc when the kit lists none with it (the kit's timing groups carry no `when`, so
    each of our conditional arcs is compared with the kit's one table)."""
    pairs = []
    for a in ours:
        same = [k for k in kit if (k.related_pin, k.pin) == (a.related_pin, a.pin)]
        ks = [k for k in same if getattr(k, "when", None) == getattr(a, "when", None)] or \
             [k for k in same if getattr(k, "when", None) is None]
        if len(ks) != 1:
            raise KitCompareError(f"arc {arc_name(a)}: {len(ks)} matching kit arcs")
        if ks[0].timing_sense != a.timing_sense and ks[0].timing_sense != "non_unate":
            # not a table error, but the figure would compare unlike edges: state it as a failure
            raise KitCompareError(f"arc {a.related_pin}->{a.pin}: timing_sense {a.timing_sense} but the kit "
                                  f"has {ks[0].timing_sense}")
        pairs.append((a, ks[0]))
    return pairs


def histogram(verdicts: list[TableVerdict], path: Path, title: str) -> Path:
    """A figure of its own (matplotlib's Figure, not pyplot's state), so that the checks of several
    cells can draw at once, each in its own thread."""
    from matplotlib.figure import Figure
    fig = Figure(figsize=(6, 4))
    ax = fig.subplots()
    for v in verdicts:
        ax.hist(100 * v.errors.ravel(), bins=25, alpha=0.5, label=f"{v.table} (median |e| {100 * v.median:.1f}%)")
    ax.axvline(0, color="k", lw=0.5)
    ax.set_xlabel("(ours - kit) / kit, % (kit index points)")
    ax.set_ylabel("points")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    return path
