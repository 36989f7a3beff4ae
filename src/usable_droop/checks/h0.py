"""H0 between two supplies, reported and not gated: how much each delay changes per volt of supply,

    H0 = (d(V_low) - d(V_nominal)) / (V_nominal - V_low)     (ns per V; positive when the lower supply is slower)

at each index point of the lower-supply table that lies inside the nominal table's grid, the nominal
table interpolated there as OpenSTA interpolates it (usable_droop.tables), its median over those points.
The same is computed from the project's two Liberty files (the nominal one of a corner and one at a
lower supply of the kit's, each from its own runs) and from the kit's two files of those supplies, so
that the project's change with supply can be set against the kit's: the kit's absolute tables carry an
offset from its model release (the notes on this machine, "The supply axis against the kit's
lower-supply Liberty"), and the change with supply is what the study needs. This is the finite-difference
form of the delay's DC sensitivity to supply that "Analysis of Power Supply Noise Induced Jitter of I/O
Subsystems with Multiple Power Domains" calls H0 (section II), taken over the step between the two files.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..tables import Table

DELAYS = ("cell_rise", "cell_fall")


class H0Error(RuntimeError):
    pass


@dataclass
class H0Row:
    arc: str
    table: str
    project: float        # median H0 of the project's tables, ns/V
    kit: float            # median H0 of the kit's tables, ns/V
    points: int           # lower-supply index points inside both nominal grids

    @property
    def ratio(self) -> float:
        return self.project / self.kit if self.kit else float("nan")


def _inside(t: Table, x1: float, x2: float) -> bool:
    return t.index_1[0] <= x1 <= t.index_1[-1] and t.index_2[0] <= x2 <= t.index_2[-1]


def h0_pair(nominal: Table, low: Table, v_nominal: float, v_low: float, points: list[tuple[float, float]]
            ) -> np.ndarray:
    """H0 of one pair of tables at each of `points` (each inside both grids), ns/V."""
    if not v_nominal > v_low:
        raise H0Error(f"the nominal supply {v_nominal} V is not above the lower one {v_low} V")
    for x1, x2 in points:
        if not (_inside(nominal, x1, x2) and _inside(low, x1, x2)):
            raise H0Error(f"point ({x1:g}, {x2:g}) is outside a table's grid: H0 is not extrapolated")
    return np.array([(low.at(x1, x2) - nominal.at(x1, x2)) / (v_nominal - v_low) for x1, x2 in points])


def h0_rows(ours_nominal: dict, ours_low: dict, kit_nominal: dict, kit_low: dict,
            v_nominal: float, v_low: float) -> list[H0Row]:
    """Per arc (its 'A->Y' name) and delay table: the median H0 of the project's two libraries and of the
    kit's two, over the lower-supply kit file's index points that lie inside the other three tables'
    grids. Each argument maps an arc name to its tables ({table name: Table}); an arc missing from any of
    the four, or a table with no such point, is refused."""
    rows = []
    for arc in sorted(ours_nominal):
        for side, d in (("the project's lower-supply library", ours_low), ("the kit's nominal file", kit_nominal),
                        ("the kit's lower-supply file", kit_low)):
            if arc not in d:
                raise H0Error(f"arc {arc} is not in {side}")
        for t in DELAYS:
            kl = kit_low[arc][t]
            pts = [(float(x1), float(x2)) for x1 in kl.index_1 for x2 in kl.index_2
                   if all(_inside(d[arc][t], x1, x2) for d in (ours_nominal, ours_low, kit_nominal))]
            if not pts:
                raise H0Error(f"{arc} {t}: no index point of the lower-supply kit file inside the other grids")
            ours = h0_pair(ours_nominal[arc][t], ours_low[arc][t], v_nominal, v_low, pts)
            kit = h0_pair(kit_nominal[arc][t], kl, v_nominal, v_low, pts)
            rows.append(H0Row(arc, t, float(np.median(ours)), float(np.median(kit)), len(pts)))
    return rows
