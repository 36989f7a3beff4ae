"""NLDM tables and their interpolation as OpenSTA does it.

OpenSTA (search/TableModel: Table2::findValue) finds, on each axis, the interval whose lower index is
clamped to [0, n-2] and interpolates bilinearly in it; outside the axis this extrapolates linearly from
the first or last interval.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Table:
    index_1: np.ndarray   # input slew (library time unit)
    index_2: np.ndarray   # output load (library capacitance unit)
    values: np.ndarray    # shape (len(index_1), len(index_2)), library time unit

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, dtype=float)
        self.index_2 = np.asarray(self.index_2, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (self.index_1.size, self.index_2.size):
            raise ValueError(f"table values {self.values.shape} do not match its axes "
                             f"({self.index_1.size}, {self.index_2.size})")
        for ax in (self.index_1, self.index_2):
            if ax.size < 2 or np.any(np.diff(ax) <= 0):
                raise ValueError("table axes must rise strictly and hold two values or more")

    def at(self, x1: float, x2: float) -> float:
        return interpolate(self.index_1, self.index_2, self.values, x1, x2)

    def subset(self, i1: np.ndarray, i2: np.ndarray) -> "Table":
        """The table on a subset of its own index points (each must be one of its points exactly)."""
        r = [_exact_index(self.index_1, v) for v in i1]
        c = [_exact_index(self.index_2, v) for v in i2]
        return Table(self.index_1[r], self.index_2[c], self.values[np.ix_(r, c)])


def _exact_index(axis: np.ndarray, v: float) -> int:
    k = int(np.argmin(np.abs(axis - v)))
    if not np.isclose(axis[k], v, rtol=1e-9, atol=0):
        raise KeyError(f"{v} is not a point of the axis")
    return k


def _interval(axis: np.ndarray, x: float) -> tuple[int, float]:
    n = axis.size
    i = int(np.searchsorted(axis, x, side="right")) - 1
    i = min(max(i, 0), n - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def interpolate(index_1, index_2, values, x1: float, x2: float) -> float:
    """Bilinear in the enclosing interval of each axis; linear extrapolation past the ends."""
    i, d1 = _interval(np.asarray(index_1, float), x1)
    j, d2 = _interval(np.asarray(index_2, float), x2)
    v = np.asarray(values, float)
    return float((1 - d1) * (1 - d2) * v[i, j] + d1 * (1 - d2) * v[i + 1, j]
                 + (1 - d1) * d2 * v[i, j + 1] + d1 * d2 * v[i + 1, j + 1])


def refine_axis(points: np.ndarray, splits: int) -> np.ndarray:
    """Every point kept; each interval split at `splits` geometric points derived from its ends."""
    pts = np.asarray(points, float)
    out = [pts[0]]
    for a, b in zip(pts[:-1], pts[1:]):
        r = (b / a) ** (1.0 / (splits + 1))
        out.extend(a * r ** k for k in range(1, splits + 1))
        out.append(b)
    return np.array(out)


def unseen_axis(points: np.ndarray, where: float = 1.0 / 3.0) -> np.ndarray:
    """One point inside every interval of a refined axis, at fraction `where` of the interval in log
    scale, so that it is neither a table point nor a refinement point."""
    pts = np.asarray(points, float)
    return np.array([a * (b / a) ** where for a, b in zip(pts[:-1], pts[1:])])


@dataclass
class ArcModel:
    """One timing arc, as the sweep measured it at one supply."""
    related_pin: str
    pin: str
    timing_sense: str              # positive_unate | negative_unate | non_unate
    timing_type: str               # combinational
    tables: dict[str, Table]       # cell_rise, cell_fall, rise_transition, fall_transition
    when: str | None = None        # Liberty condition on the other inputs, where several sensitise the arc
    sdf_cond: str | None = None    # the same condition in SDF's syntax


@dataclass
class CellModel:
    """A characterised cell at one corner, netlist kind and supply: what the Liberty writer needs."""
    name: str                      # kit cell name, e.g. sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    corner: str                    # tt | ff | ss
    kind: str                      # plain | extracted
    supply: float                  # V on the swept rail (the output's related_power_pin)
    area: float                    # from the kit's Liberty (a geometric fact, not a timing table)
    pg_pins: dict[str, str]        # pg_pin -> pg_type
    pg_voltage: dict[str, float]   # pg_pin -> voltage used in the runs
    inputs: dict[str, float]       # input pin -> capacitance measured by this project's run
    functions: dict[str, str]      # output pin -> Liberty function
    related_power: dict[str, str]  # pin -> related_power_pin
    related_ground: dict[str, str] # pin -> related_ground_pin
    arcs: list[ArcModel]
    power_down: dict[str, str] = field(default_factory=dict)  # output pin -> the kit's power_down_function
    max_transition: float | None = None   # every pin: the largest input slew characterised (library unit)
    max_capacitance: float | None = None  # every output: the largest load characterised (library unit)
    swept_rail: str = ""                  # the pg_pin whose voltage the runs varied; the others held
    # input pin -> (rise, fall) capacitance measured by this project's run (library unit)
    edge_capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)
    # the kit's non-measured attributes the file carries (kit.CARRIED), as the kit writes them
    cell_attributes: dict[str, str] = field(default_factory=dict)
    pin_attributes: dict[str, dict[str, str]] = field(default_factory=dict)
    pg_attributes: dict[str, dict[str, str]] = field(default_factory=dict)
    # the kit's leakage states (`when`) -> leakage power measured by this project's run (library unit)
    leakage: dict[str, float] = field(default_factory=dict)
