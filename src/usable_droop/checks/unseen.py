"""Unseen-point gate: tables and side file against independent reference runs at points that no table
and no refinement used.

Points: one inside every interval of both refined axes (tables.unseen_axis), so every interval of
both axes is probed, the last included. Tables are read back from the written Liberty file and
interpolated as OpenSTA does (tables.interpolate); the side file is read back with its reader and
interpolated at a supply drawn inside every interval between the characterised ones (interval_supplies,
a fixed seed). Reference: checks.reference (its own deck, window and step, each edge from the DC
operating point, ngspice's own measure statements). The bound is the specification's: worst |error| at most
max(unseen_rel * |reference|, unseen_abs_ns).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config, runs
from ..arcs import arc_name
from ..tables import unseen_axis
from .reference import run_reference


class UnseenError(RuntimeError):
    pass


@dataclass
class Miss:
    what: str              # table name, or "sidefile <edge> f=<fraction>"
    worst_ratio: float     # greatest |error| / allowed; above 1 fails
    worst_rel: float       # greatest |error| / |reference|
    worst_abs: float       # greatest |error|, library time unit
    at: tuple              # (slew, load) of worst ratio
    points: int

    @property
    def passed(self) -> bool:
        return bool(self.worst_ratio <= 1.0)


def allowed(reference: np.ndarray) -> np.ndarray:
    lim = config.limits()
    return np.maximum(lim["unseen_rel"] * np.abs(reference), lim["unseen_abs_ns"])


def judge(what: str, predicted, reference, where: list[tuple]) -> Miss:
    """The worst point of predicted against reference (arrays of equal shape)."""
    p, r = np.asarray(predicted, float), np.asarray(reference, float)
    if p.shape != r.shape or p.size == 0:
        raise UnseenError(f"{what}: {p.shape} predictions for {r.shape} references")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(r))):
        raise UnseenError(f"{what}: non-finite value")
    err = np.abs(p - r)
    ratio = err / allowed(r)
    k = int(np.argmax(ratio))
    with np.errstate(divide="ignore"):
        rel = np.where(r != 0, err / np.abs(r), np.inf)
    return Miss(what, float(ratio.ravel()[k]), float(np.max(rel)), float(np.max(err)), where[k], p.size)


def _ref_task(t: dict):
    return run_reference(t["deck"], t["points"], t["fractions"], Path(t["folder"]), t["thr"], t["slew"])


def reference_many(ch, arc_index: int, supply: float, points: list[tuple], workdir: Path, jobs: int,
                   fractions=None) -> list:
    cfg = config.sweep()
    deck = ch.deck(arc_index, supply)
    fr = list(ch.fractions if fractions is None else fractions)
    h = ch.header
    thr = (h.input_threshold_pct_rise / 100, h.input_threshold_pct_fall / 100)
    n = max(1, min(len(points), 2 * max(jobs, 1)))
    size = -(-len(points) // n)
    slew = (h.slew_lower_threshold_pct_rise / 100, h.slew_upper_threshold_pct_rise / 100)
    tasks = [dict(deck=deck, points=points[i:i + size], fractions=fr, thr=thr, slew=slew,
                  folder=str(Path(workdir) / f"c{i // size}")) for i in range(0, len(points), size)]
    del cfg
    res = runs.pool_map(_ref_task, tasks, jobs)
    return [r for chunk in res for r in chunk]


def judge_ratio(what: str, written: float, reference: float) -> Miss:
    """A single written value against its reference, bounded by the relative term of the unseen bound
    (a capacitance has no absolute floor in time units)."""
    if not (np.isfinite(written) and np.isfinite(reference)) or reference <= 0:
        raise UnseenError(f"{what}: written {written!r}, reference {reference!r}")
    rel = abs(written - reference) / reference
    return Miss(what, rel / config.limits()["unseen_rel"], rel, abs(written - reference), (), 1)


def check_tables(ch, arcs_written: list, workdir: Path, jobs: int = 1,
                 written_caps: dict[str, float] | None = None,
                 written_edge_caps: dict[str, tuple[float, float]] | None = None) -> list[Miss]:
    """Each written table of each arc against reference runs at the nominal (Liberty) supply, and the
    written input capacitance of each arc's related pin (and its rise_capacitance and fall_capacitance,
    where `written_edge_caps` gives them) against the charge those runs drew."""
    if written_caps is None:
        raise UnseenError("no written input capacitances given")
    h = ch.header
    s_un, l_un = unseen_axis(ch.slews), unseen_axis(ch.loads)
    pts = [(float(s), float(c)) for s in s_un for c in l_un]
    out = []
    fr = list(np.round(ch.fractions, 12))
    i_d = {"rise": fr.index(round(h.output_threshold_pct_rise / 100, 12)),
           "fall": fr.index(round(h.output_threshold_pct_fall / 100, 12))}
    lo = {"rise": fr.index(round(h.slew_lower_threshold_pct_rise / 100, 12)),
          "fall": fr.index(round(h.slew_lower_threshold_pct_fall / 100, 12))}
    hi = {"rise": fr.index(round(h.slew_upper_threshold_pct_rise / 100, 12)),
          "fall": fr.index(round(h.slew_upper_threshold_pct_fall / 100, 12))}
    for arc in arcs_written:
        ai = [k for k, a in enumerate(ch.cell_arcs) if arc_name(a) == arc_name(arc)]
        if len(ai) != 1:
            raise UnseenError(f"written arc {arc_name(arc)} is not an arc of the cell")
        name = arc_name(arc)
        refs = reference_many(ch, ai[0], float(ch.supplies[0]), pts, Path(workdir) / ch.cell_arcs[ai[0]].folder, jobs)
        # Which output edge follows which input edge, as the written timing_sense says, against the
        # reference: the output level the sense implies at the end of each input edge, against the level
        # simulated, as a fraction of the rail, bounded by the specification's playback bound (2% of the
        # rail). A wrong sense misses it by the whole rail.
        expect = {"positive_unate": {"rise": "rise", "fall": "fall"},
                  "negative_unate": {"rise": "fall", "fall": "rise"}}.get(arc.timing_sense)
        if expect is None:
            raise UnseenError(f"arc {arc.related_pin}->{arc.pin}: timing_sense {arc.timing_sense} not checked here")
        # The input pin's written capacitance against the charge the reference runs drew from the input
        # source (ngspice's integ), median over the unseen points, both edges averaged, over the swing.
        if arc.related_pin not in written_caps:
            raise UnseenError(f"the written library gives no capacitance for pin {arc.related_pin}")
        swing = ch.deck(ai[0], float(ch.supplies[0])).input_swing()
        q = np.median([0.5 * (abs(h0.charge) + abs(h1.charge)) for h0, h1 in refs])
        c_ref = q / swing / h.cap_scale_farad
        out.append(judge_ratio(f"{arc.related_pin} capacitance", written_caps[arc.related_pin], c_ref))
        if written_edge_caps is not None:
            # each edge's own: the rising input's charge for rise_capacitance, the falling input's for fall
            if arc.related_pin not in written_edge_caps:
                raise UnseenError(f"the written library gives no rise/fall capacitance for pin {arc.related_pin}")
            for k, edge in enumerate(("rise", "fall")):
                q_e = np.median([abs(hf.charge) for halves in refs for hf in halves if hf.in_edge == edge])
                out.append(judge_ratio(f"{arc.related_pin} {edge}_capacitance", written_edge_caps[arc.related_pin][k],
                                       q_e / swing / h.cap_scale_farad))
        level = {"rise": 1.0, "fall": 0.0}
        miss = [abs(level[expect[hf.in_edge]] - level[hf.out_edge]) for halves in refs for hf in halves]
        worst = float(max(miss))
        out.append(Miss(f"{name} timing_sense {arc.timing_sense}",
                        worst / config.limits()["playback_rail"], worst, worst, pts[0], len(miss)))
        if worst > 0:
            continue   # the tables below would compare unlike edges
        for oe, dname, tname in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
            ref_d, ref_t, pr_d, pr_t = [], [], [], []
            for (s, c), halves in zip(pts, refs):
                hf = [x for x in halves if x.out_edge == oe][0]
                ref_d.append(hf.times[i_d[oe]])
                tr = hf.times[hi[oe]] - hf.times[lo[oe]] if oe == "rise" else hf.times[lo[oe]] - hf.times[hi[oe]]
                ref_t.append(tr / h.slew_derate_from_library)
                pr_d.append(arc.tables[dname].at(s, c))
                pr_t.append(arc.tables[tname].at(s, c))
            out.append(judge(f"{name} {dname}", pr_d, ref_d, pts))
            out.append(judge(f"{name} {tname}", pr_t, ref_t, pts))
    return out


def sidefile_points(ch) -> list[tuple[float, float]]:
    """Both diagonals of the unseen axes, walked over the longer axis with the shorter one taken
    cyclically: every interval of both axes, the last included, at least twice."""
    s_un, l_un = unseen_axis(ch.slews), unseen_axis(ch.loads)
    n, a, b = max(len(s_un), len(l_un)), len(s_un), len(l_un)
    pts = [(float(s_un[i % a]), float(l_un[i % b])) for i in range(n)]
    pts += [(float(s_un[i % a]), float(l_un[(n - 1 - i) % b])) for i in range(n)]
    seen, out = set(), []
    for p in pts:
        if p not in seen:
            seen.add(p)
            out.append(p)
    return out


SEED = 20261218     # the draw of each supply interval's supply: fixed, the same on every run


def interval_supplies(ch) -> list[tuple[float, float, float]]:
    """(upper, lower, drawn) per interval between adjacent characterised supplies, the highest first:
    the drawn supply lies strictly inside the interval, between 20% and 80% of it, from a generator of
    fixed seed (SEED), so that no drawn supply is a stored one."""
    s = np.sort(np.asarray(ch.supplies, float))[::-1]
    if s.size < 2:
        raise UnseenError(f"{s.size} supplies: the side file's supply axis needs 2 or more")
    rng = np.random.default_rng(SEED)
    return [(float(a), float(b), float(b + (a - b) * rng.uniform(0.2, 0.8))) for a, b in zip(s[:-1], s[1:])]


def sidefile_what(arc: str, edge: str, fraction: float, upper: float, lower: float, v: float) -> str:
    return f"{arc} sidefile {edge} f={fraction:g} at {v:.3f} V ({lower:.3f} to {upper:.3f} V)"


def check_sidefile(ch, ws, workdir: Path, jobs: int = 1) -> list[Miss]:
    """Crossing times read back from the side file against reference runs, in every interval between
    the characterised supplies (at its drawn supply, interval_supplies) and at points no table uses in
    every interval of both grid axes, the last ones included (sidefile_points): one figure per arc,
    supply interval, output edge and fraction."""
    from ..writers.sidefile import crossing_times
    pts = sidefile_points(ch)
    out = []
    if list(np.round(ws.fractions, 12)) != list(np.round(ch.fractions, 12)):
        raise UnseenError("side file fractions differ from the sweep's")
    for wi, warc in enumerate(ws.arcs):
        ai = [k for k, a in enumerate(ch.cell_arcs) if arc_name(a) == arc_name(warc)]
        if len(ai) != 1:
            raise UnseenError(f"side file arc {arc_name(warc)} is not an arc of the cell")
        for hi_v, lo_v, v in interval_supplies(ch):
            refs = reference_many(ch, ai[0], v, pts, Path(workdir) / f"{ch.cell_arcs[ai[0]].folder}-v{v:.3f}", jobs)
            for oe in ("rise", "fall"):
                pred = np.array([crossing_times(ws, wi, oe, v, s, c) for (s, c) in pts])
                ref = np.array([[x for x in halves if x.out_edge == oe][0].times for halves in refs])
                for fi, f in enumerate(ws.fractions):
                    out.append(judge(sidefile_what(arc_name(warc), oe, f, hi_v, lo_v, v), pred[:, fi], ref[:, fi],
                                     pts))
    return out


def worst_by_interval(misses: list[Miss]) -> dict[str, tuple[float, bool]]:
    """The side file's figures (check_sidefile) per arc and supply interval: '<arc> <lower> to <upper> V'
    -> (the worst ratio to the bound over its edges and fractions, whether every one passed)."""
    out: dict[str, tuple[float, bool]] = {}
    for m in misses:
        if " sidefile " not in m.what:
            continue
        arc = m.what.split(" sidefile ")[0]
        interval = m.what[m.what.rindex("(") + 1:m.what.rindex(")")]
        key = f"{arc} {interval}"
        w, ok = out.get(key, (0.0, True))
        out[key] = (max(w, m.worst_ratio), ok and m.passed)
    return out
