"""The sweep: an arc's slew x load grid at several supply values, for one cell, corner and netlist kind.

The grid is the kit's own index points for the cell, refined (every kit point kept, geometric points
added inside each interval).

Units. The unit of work is one arc at one supply: one ngspice process runs every grid point of it in
a loop, changing the input ramp and the load with `alter` (decks.ArcDeck.text). Each point is two
transients, one per input edge, each starting from the DC operating point with the input at its
starting value, so that every measured edge starts from a settled state (an edge that followed the
other after a short hold came out early on arcs whose input drives two pfets in series:
benchmarks/history_effect.py). A unit's measured results are written into its run folder atomically
(result.json, written under a temporary name and renamed); a later sweep with the same inputs reads them
back instead of running the unit again. The inputs are hashed: the deck's text, the model library's
section and every file it includes (kit.model_digest), the netlist's text, and the measurement
settings. A changed input is never reused.

The probe. Each arc is first probed at the four corners of its grid at the nominal and the lowest
supply (probe_units), each point by the first rule: a largest step of (2 x its input ramp + 0.2 ns +
40 ns per pF of load) / `step_divisor` over a window of the ramp, 0.2 ns and 40 ns per pF. Every other
point starts from what the probe measured (DriveFit: its window and its step).

The step. After a run each point is checked against its own output: each output edge's transition
between the kit's slew thresholds must span at least `min_steps_per_transition` steps, or the point runs
again with its step set to that transition divided by `steps_per_transition`, in a window cut to what
its measured edges need (settled_half).

Windows. A point whose output has not settled at the end of its window runs again with its window
doubled. Re-runs of either kind are counted; after `settle_retries` of them the sweep raises.
"""
from __future__ import annotations

import dataclasses
import hashlib
import json
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs as arcmod, config, decks, kit as kitmod, netlists, runs
from .measurement import Edge, MeasureError, crossing, delay_and_transition, edge
from .tables import ArcModel, CellModel, Table, refine_axis

RESULT = "result.json"
RESULT_VERSION = 4       # bumped when the measurement or the result file changes: older results rerun
                         # (3: each input edge its own transient from the DC operating point)


class SweepError(RuntimeError):
    pass


class SweepStopped(RuntimeError):
    """The sweep stopped, as asked, after a count of finished units; what finished is kept for a resume."""


@dataclass
class ArcCrossings:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    crossings: dict[str, np.ndarray]   # output edge 'rise'/'fall' -> (S, I, J, F), library time unit
    charge: dict[str, np.ndarray]      # input edge 'rise'/'fall' -> (S, I, J) C drawn from the input
    side: tuple = ()                   # the other inputs and the values they were held at
    when: str | None = None            # where several side values sensitise the arc (usable_droop.arcs)
    sdf_cond: str | None = None
    # input edge -> (S, I, J) C drawn from the input until it crossed its threshold
    charge_to_threshold: dict[str, np.ndarray] = dataclasses.field(default_factory=dict)


@dataclass(frozen=True)
class Window:
    """Part of each cell's own grid: slices of its refined slew and load axes, and a count of supplies
    from nominal down the configured span (None: the whole axis, the configured count)."""
    slews: slice | None = None
    loads: slice | None = None
    supply_count: int | None = None
    text: dict = field(default_factory=dict, compare=False)   # option -> as given, e.g. {"--loads": "3:4"}

    def apply(self, slews: np.ndarray, loads: np.ndarray, nominal: float, cell: str
              ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        s = slews if self.slews is None else slews[self.slews]
        c = loads if self.loads is None else loads[self.loads]
        for name, ax, full in (("slews", s, slews), ("loads", c, loads)):
            if len(ax) < 2:
                given = self.text.get(f"--{name}")
                raise WindowError((f"--{name} {given!r}: " if given else "") + f"{cell}: the window keeps {len(ax)} of "
                                  f"the {len(full)} {name} of its grid; a table needs 2 or more")
        most = max_supply_count()
        if self.supply_count is not None and not 2 <= self.supply_count <= most:
            raise WindowError(f"--supply-count {self.supply_count}: give 2 to {most} (at most one supply per "
                              f"{1000 * finest_dip_step_v():g} mV, the study's finest step of dip amplitude, over the "
                              f"{config.sweep()['supply_span_v']:g} V span)")
        return s, c, supplies(nominal, self.supply_count)


class WindowError(ValueError):
    pass


@dataclass
class Spec:
    """One cell at one corner from one kind of netlist; the grid and supplies default to the project's.
    `window` takes part of the cell's own grid; explicit `slews`, `loads`, `supply_values` override it."""
    kit: kitmod.Kit
    corner: str
    cell: str
    kind: str
    supply_values: np.ndarray | None = None
    slews: np.ndarray | None = None
    loads: np.ndarray | None = None
    window: Window | None = None
    library: str | None = None     # a lower-supply Liberty of the corner (kit.lower_supply_libs), by its
                                   # kit name: its grid, its rails, its one supply (None: the corner's own)


@dataclass
class Bench:
    """What every deck of one cell, corner and netlist kind shares: the kit's Liberty header and cell,
    the netlist, the rails, the supplies and the grid."""
    cell: str
    corner: str
    kind: str
    kit_lib: Path
    header: kitmod.LibertyHeader
    kit_cell: kitmod.KitCell
    cell_arcs: list[arcmod.Arc]        # the arcs to characterise, each with its side values (arcs.cell_arcs)
    model_lib: Path
    netlist: Path
    subckt: str
    ports: list[str]
    pg_voltage: dict[str, float]
    rail: str                          # the swept rail: the output's related_power_pin
    supplies: np.ndarray
    slews: np.ndarray
    loads: np.ndarray
    library: str                       # the corner as the Liberty files name it: the model corner (tt) for
                                       # the corner's own kit file, the kit's name (ff_n40C_1v56) for a
                                       # lower-supply one


@dataclass
class Characterisation(Bench):
    """A bench and what its sweep measured: every arc's crossing times and input charges."""
    fractions: np.ndarray
    arcs: list[ArcCrossings]
    transients: int = 0
    wall_s: float = 0.0
    stats: dict = field(default_factory=dict)

    def deck(self, arc_index: int, supply: float, tmax_ns: float | None = None) -> decks.ArcDeck:
        """The bench of one arc at one supply, as the sweep builds it (for the checks' own runs)."""
        return arc_deck(self.cell_arcs[arc_index], self, supply, tmax_ns)


def arc_deck(arc: arcmod.Arc, b: Bench, supply: float, tmax_ns: float | None = None) -> decks.ArcDeck:
    cfg = config.sweep()
    h = b.header
    kc = b.kit_cell
    hook = decks.hookup(b.ports, b.pg_voltage, arc.pin, arc.related_pin, kc.related_power,
                        arcmod.side_nodes(arc, kc.related_power, kc.related_ground))
    return decks.ArcDeck(cell=b.cell, kind=b.kind, corner=b.corner, related_pin=arc.related_pin, pin=arc.pin,
                         model_lib=b.model_lib, netlist=b.netlist, subckt=b.subckt,
                         temperature=h.temperature, hook=hook, supply=float(supply),
                         time_scale=h.time_scale_s, cap_scale=h.cap_scale_farad,
                         ramp_factor=h.full_ramp(1.0),
                         tmax=(cfg["tmax_ns"] if tmax_ns is None else tmax_ns) * 1e-9,
                         t0=cfg["t0_ns"] * 1e-9)


def finest_dip_step_v() -> float:
    """The study's finest step between two of its dip amplitudes ([study.sweep] amplitude_v)."""
    amps = sorted(set(config.load()["study"]["sweep"]["amplitude_v"]))
    return min(b - a for a, b in zip([0.0] + amps, amps))


def max_supply_count() -> int:
    """The most supplies a sweep may take over the configured span: one per finest step of the study's
    dip amplitudes. A finer supply axis adds runs at depths between those the study applies, each a
    whole unit of runs per arc (--supply-count 100 asked for 200 units of a two-arc cell)."""
    return int(round(config.sweep()["supply_span_v"] / finest_dip_step_v())) + 1


def supplies(nominal: float, count: int | None = None) -> np.ndarray:
    """Nominal, then down in equal steps to nominal minus the configured span."""
    cfg = config.sweep()
    return np.linspace(nominal, nominal - cfg["supply_span_v"], cfg["supply_count"] if count is None else count)


def swept_rail(kc: kitmod.KitCell) -> str:
    """The rail the sweep varies: the output pins' related_power_pin (KAPWR for the KAPWR cells, VPWR for
    the others; decks.hookup wires it so). The other rails stay at their kit voltages. A cell whose
    outputs sit on different rails is refused."""
    outs = [p for p, d in kc.directions.items() if d == "output"]
    rails = {kc.related_power.get(p) for p in outs}
    if not outs or None in rails or len(rails) != 1:
        raise kitmod.KitError(f"{kc.name}: outputs {outs} do not share one related_power_pin ({sorted(map(str, rails))})")
    return rails.pop()


def default_axes(kit, corner: str, cell: str) -> tuple[np.ndarray, np.ndarray, float]:
    """The refined slew and load axes of the cell's first arc, and the nominal voltage of its swept
    rail, at a corner."""
    lib = kitmod.corner_pairs(kit)[corner]
    h = kitmod.read_header(lib)
    kc = kitmod.kit_cell(lib, cell)
    if not kc.arcs:
        raise kitmod.KitError(f"{cell} has no timing arc in {lib}")
    s_ax, l_ax = grid(kc.arcs[0], config.sweep()["refine"])
    return s_ax, l_ax, h.voltage_map[swept_rail(kc)]


def grid(kit_arc: kitmod.KitArc, splits: int) -> tuple[np.ndarray, np.ndarray]:
    """Refined slew and load axes from the kit's own index points of the arc (all four tables must
    share them)."""
    t0 = kit_arc.tables["cell_rise"]
    for name, t in kit_arc.tables.items():
        if not (np.array_equal(t.index_1, t0.index_1) and np.array_equal(t.index_2, t0.index_2)):
            raise ValueError(f"kit table {name} has other index points than cell_rise")
    return refine_axis(t0.index_1, splits), refine_axis(t0.index_2, splits)


def prepare(spec: Spec, workdir: Path) -> Bench:
    """The bench of a spec. A spec of a lower-supply library (Spec.library) takes that kit file's header,
    grid and rail voltages (every rail at its supply, as the kit's file states them) and its one supply;
    the model corner's section stays the corner's."""
    kit, corner, cell, kind = spec.kit, spec.corner, spec.cell, spec.kind
    if spec.library is None:
        lib = kitmod.corner_pairs(kit)[corner]
    else:
        lower = kitmod.lower_supply_libs(kit, corner)
        if spec.library not in lower:
            raise kitmod.KitError(f"{spec.library} is not a lower-supply Liberty of corner {corner} "
                                  f"(the kit has: {', '.join(lower) or 'none'})")
        lib = lower[spec.library]
    header = kitmod.read_header(lib)
    kc = kitmod.kit_cell(lib, cell)
    net, subckt, ports = netlists.netlist(kit, cell, kind, Path(workdir) / "netlists" / kind)
    pg_voltage = {p: header.voltage_map[p] for p in kc.pg_pins}
    cfg = config.sweep()
    rail = swept_rail(kc)
    cell_arcs = arcmod.cell_arcs(kc)
    s_ax, l_ax = grid(kc.arcs[0], cfg["refine"])
    sup = supplies(pg_voltage[rail])
    if spec.window is not None:
        s_ax, l_ax, sup = spec.window.apply(s_ax, l_ax, pg_voltage[rail], cell)
    if spec.library is not None:
        sup = np.array([pg_voltage[rail]])
    sup = sup if spec.supply_values is None else np.asarray(spec.supply_values, float)
    s_ax = s_ax if spec.slews is None else np.asarray(spec.slews, float)
    l_ax = l_ax if spec.loads is None else np.asarray(spec.loads, float)
    return Bench(cell, corner, kind, lib, header, kc, cell_arcs, kit.model_lib, net, subckt, ports, pg_voltage,
                 rail, sup, s_ax, l_ax, corner if spec.library is None else spec.library)


# ---------------------------------------------------------------------------------------------------
# A unit: one arc at one supply, every grid point, one ngspice process (and its re-runs)

@dataclass
class Unit:
    key: tuple                 # (spec index, arc index, supply index)
    name: str                  # for messages and progress: cell.corner.kind A->Y v0
    folder: str
    deck: decks.ArcDeck
    points: list[tuple[float, float]]
    fractions: list[float]
    in_threshold: dict[str, float]     # input edge -> fraction of the input swing (delay threshold)
    slew_fractions: tuple[float, float]  # the kit's slew thresholds, as fractions of the rail
    derate: float
    out_rail: str
    digest_of_inputs: str      # kit.model_digest and the netlist's text, hashed in the parent
    keep_raw: bool = False
    fit: "DriveFit | None" = None   # the arc's probed drive (fit_units); None: the first rule (probes)


@dataclass
class UnitResult:
    results: list[tuple[Edge, Edge]]
    transients: int
    attempts: int
    resumed: bool
    stats: dict                # summed over the unit's ngspice runs: cpu_s, tran_s, tran_points; maxrss_kb max
    windows: list[tuple[float, float]] = field(default_factory=list)   # per point: (half window, largest step), s


def _half_guess(deck: decks.ArcDeck, slew: float, load: float) -> float:
    """A first window: the input ramp, then 0.2 ns and 40 ns per pF of load for the output to settle;
    points whose output has not settled are re-run with it doubled."""
    tr = slew * deck.ramp_factor * deck.time_scale
    return tr + 2e-10 + 40e-9 * (load * deck.cap_scale / 1e-12)


def settled_need(deck: decks.ArcDeck, p: decks.PointSpec, edges: tuple[Edge, Edge]) -> float:
    """s: what a half window of point p needs for its measured edges: for each edge (its own transient,
    its input edge at t0), the time from t0 to the output's last stored crossing, and 1.5 times the span
    of its stored crossings after that for the tail; the longer of the two."""
    need = []
    for e, start in zip(edges, (deck.t0, deck.t0)):           # each edge its own transient from t0
        span = float(np.max(e.times) - np.min(e.times))
        need.append(e.t_in - start + float(np.max(e.times)) + 1.5 * span)
    return max(need)


def settled_half(deck: decks.ArcDeck, p: decks.PointSpec, edges: tuple[Edge, Edge]) -> float:
    """A window for a point that runs again, from its own measured edges: for each half, the time from
    its start to the output's last stored crossing, and 1.5 times the span of its stored crossings
    after that for the tail, the longer of the two halves; never shorter than the input ramp plus 0.2 ns,
    nor longer than the window the point had."""
    return min(p.half, max(settled_need(deck, p, edges), deck.ramp(p) + 2e-10))


def first_step(deck: decks.ArcDeck, slew: float, load: float) -> float:
    """A point's first largest step: (2 x its input ramp + 0.2 ns + 40 ns per pF of load) / step_divisor.
    The measure is the spine's first window, on which the step was measured (README, "Runs and their
    cost"); it is kept apart from the window, which is shorter for a slow input."""
    tr = slew * deck.ramp_factor * deck.time_scale
    return (2 * tr + 2e-10 + 40e-9 * (load * deck.cap_scale / 1e-12)) / config.sweep()["step_divisor"]


def first_points(unit: Unit) -> list[decks.PointSpec]:
    """The unit's points as its first run takes them: from its arc's probed drive (DriveFit.point)
    where the unit has one, else the window guess and the first step (the probes' own rule)."""
    if unit.fit is not None:
        return [unit.fit.point(unit.deck, s, c) for s, c in unit.points]
    return [decks.PointSpec(s, c, _half_guess(unit.deck, s, c), first_step(unit.deck, s, c)) for s, c in unit.points]


@dataclass(frozen=True)
class DriveFit:
    """An arc's drive as its probe measured it: at the probed supplies (nominal and lowest) and the four
    corners of its slew x load grid, each point's `need` (s: the input's threshold crossing from the
    start of its edge, the output's last stored crossing after it, and 1.5 times the span of its stored
    crossings, the later of the two edges: settled_half's measure) and `fastest` (s: the faster output
    edge's transition between the kit's slew thresholds). A point between them is estimated bilinearly
    in slew and load and linearly in supply (held at the ends outside them)."""
    supplies: tuple[float, float]
    slews: tuple[float, float]
    loads: tuple[float, float]
    need: tuple          # [supply][slew][load]
    fastest: tuple

    def estimate(self, supply: float, slew: float, load: float) -> tuple[float, float]:
        def bilinear(t, v):
            x = 0.0 if self.slews[1] == self.slews[0] else (slew - self.slews[0]) / (self.slews[1] - self.slews[0])
            y = 0.0 if self.loads[1] == self.loads[0] else (load - self.loads[0]) / (self.loads[1] - self.loads[0])
            x, y = min(max(x, 0.0), 1.0), min(max(y, 0.0), 1.0)
            a = t[v]
            return (a[0][0] * (1 - x) * (1 - y) + a[1][0] * x * (1 - y) + a[0][1] * (1 - x) * y + a[1][1] * x * y)
        v0, v1 = self.supplies
        w = 0.0 if v1 == v0 else min(max((supply - v0) / (v1 - v0), 0.0), 1.0)
        return tuple((1 - w) * bilinear(t, 0) + w * bilinear(t, 1) for t in (self.need, self.fastest))

    def point(self, deck: decks.ArcDeck, slew: float, load: float) -> decks.PointSpec:
        """A point's first window and step: its estimated need times [sweep] fit_window_factor (never
        shorter than its input ramp and 20 ps); the largest step the smaller of the whole transient
        (both halves) / [sweep] step_divisor (as the first rule, on the fitted window) and its estimated
        faster transition / [sweep] fit_steps_per_transition (so that the step check passes at once)."""
        cfg = config.sweep()
        need, fastest = self.estimate(deck.supply, slew, load)
        tr = slew * deck.ramp_factor * deck.time_scale
        half = max(cfg["fit_window_factor"] * need, tr + 2e-11)
        tmax = min(2 * half / cfg["step_divisor"], max(fastest, 1e-13) / cfg["fit_steps_per_transition"])
        return decks.PointSpec(slew, load, half, tmax)


def probe_units(units: list[Unit]) -> dict[tuple, list[Unit]]:
    """(spec index, arc index) -> the probes of that arc: at its first and last supply (nominal and
    lowest), the four corners of its grid, each a unit of its own folder, run by the first rule."""
    out: dict[tuple, list[Unit]] = {}
    for u in units:
        si, ai, vi = u.key
        last = max(x.key[2] for x in units if x.key[:2] == (si, ai))
        if vi not in (0, last):
            continue
        ss = sorted({p[0] for p in u.points})
        cs = sorted({p[1] for p in u.points})
        corners = [(ss[0], cs[0]), (ss[0], cs[-1]), (ss[-1], cs[0]), (ss[-1], cs[-1])]
        out.setdefault((si, ai), []).append(dataclasses.replace(
            u, points=corners, folder=str(Path(u.folder).parent / f"probe-v{vi}"), fit=None,
            name=u.name + " probe"))
    return out


def drive_fit(probes: list[Unit], results: list[UnitResult]) -> DriveFit:
    """The DriveFit of an arc from its two probes' results (probe_units' order: nominal, lowest)."""
    need, fastest = [], []
    for u, r in zip(probes, results):
        n = [[0.0, 0.0], [0.0, 0.0]]
        f = [[0.0, 0.0], [0.0, 0.0]]
        for k, (e1, e2) in enumerate(r.results):
            i, j = divmod(k, 2)
            p = decks.PointSpec(u.points[k][0], u.points[k][1], r.windows[k][0])
            n[i][j] = settled_need(u.deck, p, (e1, e2))
            f[i][j] = min(transition_of(u, e) for e in (e1, e2))
        need.append(n)
        fastest.append(f)
    if len(need) == 1:                   # a sweep of one supply: one probe
        need, fastest = need * 2, fastest * 2
    u0 = probes[0]
    ss = (u0.points[0][0], u0.points[-1][0])
    cs = (u0.points[0][1], u0.points[-1][1])
    return DriveFit((probes[0].deck.supply, probes[-1].deck.supply), ss, cs,
                    tuple(tuple(map(tuple, n)) for n in need), tuple(tuple(map(tuple, f)) for f in fastest))


def fit_units(units: list[Unit], jobs: int) -> dict[int, dict]:
    """Run each arc's probes (probe_units; resumed from their result files like any unit) and give
    every unit of the arc its DriveFit. Returns, per spec index, what its probes cost (units, resumed,
    transients, cpu_s)."""
    probes = probe_units(units)
    flat = [p for ps in probes.values() for p in ps]
    done = runs.pool_map(run_unit, flat, jobs)
    k = 0
    fits, cost = {}, {}
    for key, ps in probes.items():
        got = done[k:k + len(ps)]
        fits[key] = drive_fit(ps, got)
        c = cost.setdefault(key[0], dict(units=0, resumed=0, transients=0, cpu_s=0.0))
        for r in got:
            c["units"] += 1
            c["resumed"] += int(r.resumed)
            c["transients"] += r.transients
            c["cpu_s"] += r.stats.get("cpu_s", 0.0)
        k += len(ps)
    for u in units:
        u.fit = fits[u.key[:2]]
    return cost


def unit_digest(unit: Unit) -> str:
    """What a unit's results depend on, hashed: a result file is reused only when this matches."""
    cfg = config.sweep()
    settings = {k: cfg[k] for k in ("step_divisor", "min_steps_per_transition", "steps_per_transition",
                                    "settle_frac", "settle_retries")}
    doc = json.dumps(dict(version=RESULT_VERSION, deck=unit.deck.text(first_points(unit), "out.raw"),
                          inputs=unit.digest_of_inputs, fractions=unit.fractions, in_threshold=unit.in_threshold,
                          slew_fractions=unit.slew_fractions, derate=unit.derate, out_rail=unit.out_rail,
                          settings=settings), sort_keys=True)
    return hashlib.sha256(doc.encode()).hexdigest()


def peak(a: int | None, b: int | None) -> int | None:
    """The greater of two peak memories (kB; 0 before any run); a peak that was not measured (None)
    makes the result None, so that a figure is never given for runs it does not cover."""
    if a is None or b is None:
        return None
    return max(a, b)


def _edge_doc(e: Edge) -> dict:
    return dict(in_dir=e.in_dir, out_dir=e.out_dir, t_in=float(e.t_in), times=[float(x) for x in e.times],
                charge=float(e.charge), charge_to_threshold=float(e.charge_to_threshold))


def _edge_of(d: dict) -> Edge:
    return Edge(int(d["in_dir"]), int(d["out_dir"]), float(d["t_in"]), np.asarray(d["times"], float),
                float(d["charge"]), float(d["charge_to_threshold"]))


def read_result(folder: Path, digest: str) -> UnitResult | None:
    """A finished unit's results from its run folder, or None when there are none for these inputs.
    A result file that does not parse is an error, never a silent re-run."""
    path = Path(folder) / RESULT
    if not path.exists():
        return None
    try:
        doc = json.loads(path.read_text())
        if doc.get("digest") != digest or doc.get("version") != RESULT_VERSION:
            return None
        res = [(_edge_of(a), _edge_of(b)) for a, b in doc["results"]]
        windows = [(float(h), float(t)) for h, t in doc["windows"]]
        if len(windows) != len(res):
            raise ValueError(f"{len(windows)} windows for {len(res)} points")
        return UnitResult(res, int(doc["transients"]), int(doc["attempts"]), True, dict(doc["stats"]), windows)
    except (ValueError, KeyError, TypeError) as e:
        raise SweepError(f"{path}: not a result file of this project ({e}); remove it to run the unit again") from None


def write_result(folder: Path, digest: str, r: UnitResult) -> Path:
    """Written under a temporary name and renamed: a unit's result file is whole or absent."""
    path = Path(folder) / RESULT
    tmp = path.with_name(f".{RESULT}.{os.getpid()}.tmp")
    doc = dict(version=RESULT_VERSION, digest=digest, transients=r.transients, attempts=r.attempts, stats=r.stats,
               windows=[[float(h), float(t)] for h, t in r.windows],
               results=[[_edge_doc(a), _edge_doc(b)] for a, b in r.results])
    tmp.write_text(json.dumps(doc))
    os.replace(tmp, path)
    return path


def run_unit(unit: Unit) -> UnitResult:
    """One unit, in a pool worker: its stored results when its inputs are unchanged, else its runs."""
    digest = unit_digest(unit)
    done = read_result(Path(unit.folder), digest)
    if done is not None:
        return done
    cfg = config.sweep()
    pts = first_points(unit)
    out: dict[int, tuple[Edge, Edge]] = {}
    todo = list(range(len(pts)))
    n_tran, attempt = 0, 0
    stats = dict(cpu_s=0.0, wall_s=0.0, tran_s=0.0, tran_points=0.0, maxrss_kb=0, runs=0)
    while todo:
        folder = Path(unit.folder) / f"try{attempt}"
        sub = [pts[k] for k in todo]
        st = runs.RunStats()
        plots = point_plots(runs.run_deck(unit.deck.text(sub, "out.raw"), folder, expect_plots=2 * len(sub),
                                          stats=st))
        if not unit.keep_raw:
            (folder / "out.raw").unlink()
        n_tran += 2 * len(sub)                 # two transients a point, one per input edge
        stats["cpu_s"] += st.cpu_s
        stats["wall_s"] += st.wall_s
        stats["tran_s"] += st.tran_s
        stats["tran_points"] += st.tran_points
        stats["maxrss_kb"] = peak(stats["maxrss_kb"], st.maxrss_kb)
        stats["runs"] += 1
        again, why = [], {}
        for k, pl in zip(todo, plots):
            try:
                out[k] = measure_point(unit, pts[k], pl)
            except MeasureError as e:          # not settled: a longer window, the same step
                pts[k].half *= 2
                again.append(k)
                why[k] = str(e)
                continue
            finer = step_for(unit, pts[k], out[k])
            if finer is not None:              # the step was coarse for this output: a finer one, and the
                why[k] = f"largest step {pts[k].tmax:.4g} s is coarse for the output's transition"
                pts[k].half = settled_half(unit.deck, pts[k], out[k])    # window its edges need
                pts[k].tmax = finer
                again.append(k)
                del out[k]
        if again and attempt >= cfg["settle_retries"]:
            k = again[0]
            raise MeasureError(f"{unit.folder}: point slew {pts[k].slew} load {pts[k].load} failed after "
                               f"{attempt} re-runs: {why[k]}")
        todo, attempt = again, attempt + 1
    res = UnitResult([out[k] for k in range(len(pts))], n_tran, attempt, False, stats,
                     [(p.half, p.tmax) for p in pts])
    write_result(Path(unit.folder), digest, res)
    return res


def point_plots(plots: list) -> list[tuple]:
    """The plots of a deck (decks.ArcDeck.text: two per point, its rising and its falling input edge) as
    one pair per point."""
    if len(plots) % 2:
        raise SweepError(f"{len(plots)} plots: two per point expected")
    return [(plots[k], plots[k + 1]) for k in range(0, len(plots), 2)]


def measure_point(unit: Unit, p: decks.PointSpec, pair) -> tuple[Edge, Edge]:
    """A point's two edges, each from its own transient (point_plots' pair: input rising, falling),
    each over [t0, t0 + half]."""
    deck = unit.deck
    rails = deck.rail_values()
    vlow, vhigh = rails["vgnd"], rails[unit.out_rail]
    t0 = deck.t0
    out = []
    for pl, in_dir, thr in ((pair[0], +1, unit.in_threshold["rise"]), (pair[1], -1, unit.in_threshold["fall"])):
        t, vin, vout, iin = pl.time, pl["v(in)"], pl["v(out)"], pl["i(vin)"]
        check_input_ramp(unit, p, t, vin, in_dir)
        out.append(edge(t, vin, vout, iin, t0, t0 + p.half, deck.input_swing(), vlow, vhigh, in_dir, thr,
                        unit.fractions, config.sweep()["settle_frac"]))
    return out[0], out[1]


def check_input_ramp(unit: Unit, p: decks.PointSpec, t, vin, in_dir: int = +1) -> None:
    """The input ramp in the raw file is the point's own (the deck's alter of the input took effect):
    its edge (rising for in_dir +1, falling for -1), timed between the kit's slew thresholds and divided
    by the derate, is the slew."""
    lo, hi = unit.slew_fractions
    swing = unit.deck.input_swing()
    a, b = (lo, hi) if in_dir > 0 else (hi, lo)
    try:
        t_lo = crossing(t, vin, a * swing, in_dir)
        t_hi = crossing(t, vin, b * swing, in_dir)
    except MeasureError:
        raise SweepError(f"{unit.folder}: the input in the raw file has no {'rising' if in_dir > 0 else 'falling'} "
                         f"edge: the deck did not apply the point's input") from None
    measured = (t_hi - t_lo) / unit.derate / unit.deck.time_scale
    if not np.isclose(measured, p.slew, rtol=1e-6, atol=0.0):
        raise SweepError(f"{unit.folder}: the input ramp in the raw file has slew {measured:.9g}, the point's is "
                         f"{p.slew:.9g}: the deck did not apply the point's input")


def transition_of(unit: Unit, e: Edge) -> float:
    """s: the output edge's time between the kit's slew thresholds."""
    fr = [round(f, 12) for f in unit.fractions]
    lo, hi = (fr.index(round(x, 12)) for x in unit.slew_fractions)
    return abs(e.times[hi] - e.times[lo])


def step_for(unit: Unit, p: decks.PointSpec, edges: tuple[Edge, Edge]) -> float | None:
    """None when the point's largest step spans its faster output edge's transition at least
    min_steps_per_transition times; else the finer step (that transition / steps_per_transition)."""
    cfg = config.sweep()
    fastest = min(transition_of(unit, e) for e in edges)
    if fastest >= cfg["min_steps_per_transition"] * p.tmax:
        return None
    return fastest / cfg["steps_per_transition"]


# ---------------------------------------------------------------------------------------------------
# The sweep over many specs

def characterise(kit: kitmod.Kit, corner: str, cell: str, kind: str, workdir: Path, jobs: int = 1,
                 supply_values: np.ndarray | None = None, slews: np.ndarray | None = None,
                 loads: np.ndarray | None = None, **kw) -> Characterisation:
    return characterise_many([Spec(kit, corner, cell, kind, supply_values, slews, loads)], workdir, jobs, **kw)[0]


def _netlist_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def plan(specs: list[Spec], workdir: Path, keep_raw: bool = False) -> tuple[list[Bench], list[Unit]]:
    """Every unit of every spec, in a fixed order (spec, arc, supply)."""
    cfg = config.sweep()
    fr = [float(f) for f in cfg["fractions"]]
    benches, units = [], []
    for si, sp in enumerate(specs):
        sp = sp if isinstance(sp, Spec) else Spec(**sp)
        base = Path(workdir) / f"{sp.cell}.{sp.library or sp.corner}.{sp.kind}"
        b = prepare(sp, base)
        benches.append(b)
        h = b.header
        inputs = kitmod.model_digest(b.model_lib, b.corner) + _netlist_digest(b.netlist)
        points = [(float(s), float(c)) for s in b.slews for c in b.loads]
        for ai, arc in enumerate(b.cell_arcs):
            for vi, v in enumerate(b.supplies):
                units.append(Unit(
                    key=(si, ai, vi), name=f"{sp.cell}.{sp.library or sp.corner}.{sp.kind} {arc.name} {v:.3f} V",
                    folder=str(base / "runs" / arc.folder / f"v{vi}"),
                    deck=arc_deck(arc, b, v), points=points, fractions=fr,
                    in_threshold=dict(rise=h.input_threshold_pct_rise / 100, fall=h.input_threshold_pct_fall / 100),
                    slew_fractions=(h.slew_lower_threshold_pct_rise / 100, h.slew_upper_threshold_pct_rise / 100),
                    derate=h.slew_derate_from_library,
                    out_rail=b.kit_cell.related_power[arc.pin].lower(),
                    digest_of_inputs=inputs, keep_raw=keep_raw))
    return benches, units


def characterise_many(specs: list, workdir: Path, jobs: int = 1, *, keep_raw: bool = False,
                      stop_after: int | None = None, progress: bool = False, on_ready=None) -> list[Characterisation]:
    """Every (cell, corner, kind) of `specs` in one process pool of `jobs` workers, one unit a task.
    `stop_after`: stop (SweepStopped) once that many units have run in this call (units read back from
    an earlier run do not count); what finished is kept for a resume. `progress`: a line on standard
    error as each unit ends. `on_ready(ch)`: called with each spec's Characterisation as soon as its
    last unit has ended (in the order they end), so that its checks can start while other units run."""
    start = time.monotonic()
    benches, units = plan(specs, workdir, keep_raw)
    with runs.watching("sweep: probes" if progress else None):
        probe_cost = fit_units(units, jobs)
    meter = runs.Progress(len(units), sum(len(u.points) for u in units), "sweep") if progress else None
    ran = [0]
    left = [sum(u.key[0] == si for u in units) for si in range(len(benches))]
    partial: list = [None] * len(units)

    def on_done(k: int, r: UnitResult):
        if meter is not None:
            meter.update(len(units[k].points), r.resumed, r.transients)
        if not r.resumed:
            ran[0] += 1
            if stop_after is not None and ran[0] >= stop_after:
                raise runs.Stop()
        partial[k] = r
        si = units[k].key[0]
        left[si] -= 1
        if on_ready is not None and left[si] == 0:
            on_ready(_assemble(si, benches[si], units, partial, time.monotonic() - start, probe_cost.get(si)))

    try:
        results = runs.pool_map(run_unit, units, jobs, on_done)
    except runs.Stop:
        raise SweepStopped(f"stopped after {ran[0]} units had run, as asked; {len(units)} units in all. "
                           f"Run the same command again to resume.") from None
    wall = time.monotonic() - start
    return [_assemble(si, b, units, results, wall, probe_cost.get(si)) for si, b in enumerate(benches)]


def _assemble(si: int, b: Bench, units: list[Unit], results: list[UnitResult], wall: float,
              probes: dict | None = None) -> Characterisation:
    h = b.header
    fr = np.asarray(config.sweep()["fractions"], float)
    S, I, J, F = len(b.supplies), len(b.slews), len(b.loads), len(fr)
    arcs, n_tran = [], 0
    stats = dict(units=0, resumed=0, runs=0, cpu_s=0.0, wall_s=0.0, tran_s=0.0, tran_points=0.0, maxrss_kb=0,
                 reruns=0)
    for ai, arc in enumerate(b.cell_arcs):
        cross = {"rise": np.full((S, I, J, F), np.nan), "fall": np.full((S, I, J, F), np.nan)}
        charge = {"rise": np.full((S, I, J), np.nan), "fall": np.full((S, I, J), np.nan)}
        charge_thr = {"rise": np.full((S, I, J), np.nan), "fall": np.full((S, I, J), np.nan)}
        dirs = set()
        for u, res in zip(units, results):
            usi, uai, vi = u.key
            if (usi, uai) != (si, ai):
                continue
            n_tran += res.transients
            stats["units"] += 1
            stats["resumed"] += int(res.resumed)
            stats["reruns"] += res.attempts - 1
            for key in ("runs", "cpu_s", "wall_s", "tran_s", "tran_points"):
                stats[key] += res.stats.get(key, 0)
            stats["maxrss_kb"] = peak(stats["maxrss_kb"], res.stats.get("maxrss_kb"))
            for k, (e1, e2) in enumerate(res.results):
                i, j = divmod(k, J)
                for e, in_edge in ((e1, "rise"), (e2, "fall")):
                    oe = "rise" if e.out_dir > 0 else "fall"
                    dirs.add((in_edge, oe))
                    cross[oe][vi, i, j] = e.times / h.time_scale_s
                    charge[in_edge][vi, i, j] = e.charge
                    charge_thr[in_edge][vi, i, j] = e.charge_to_threshold
        if dirs == {("rise", "fall"), ("fall", "rise")}:
            sense = "negative_unate"
        elif dirs == {("rise", "rise"), ("fall", "fall")}:
            sense = "positive_unate"
        else:
            raise MeasureError(f"{b.cell} {arc.name}: edges {sorted(dirs)} are not unate")
        for a in cross.values():
            if np.isnan(a).any():
                raise MeasureError(f"{b.cell} {arc.name}: points left unmeasured")
        arcs.append(ArcCrossings(arc.related_pin, arc.pin, sense, "combinational", cross, charge, arc.side, arc.when,
                                 arc.sdf_cond, charge_to_threshold=charge_thr))
    for key, v in (probes or {}).items():
        stats[f"probe_{key}"] = v
    return Characterisation(**{f.name: getattr(b, f.name) for f in dataclasses.fields(Bench)},
                            fractions=fr, arcs=arcs, transients=n_tran, wall_s=wall, stats=stats)


def arc_tables(ch: Characterisation, arc: ArcCrossings, vi: int) -> dict[str, Table]:
    """NLDM tables of one arc at supply index vi, from the stored crossing times."""
    h = ch.header
    tabs = {}
    for oe, dname, tname, thr, lo, hi in (
            ("rise", "cell_rise", "rise_transition", h.output_threshold_pct_rise, h.slew_lower_threshold_pct_rise,
             h.slew_upper_threshold_pct_rise),
            ("fall", "cell_fall", "fall_transition", h.output_threshold_pct_fall, h.slew_lower_threshold_pct_fall,
             h.slew_upper_threshold_pct_fall)):
        c = arc.crossings[oe][vi]
        d = np.empty(c.shape[:2])
        tr = np.empty(c.shape[:2])
        sgn = 1 if oe == "rise" else -1
        for i in range(c.shape[0]):
            for j in range(c.shape[1]):
                d[i, j], tr[i, j] = delay_and_transition(c[i, j], ch.fractions, sgn, thr / 100, lo / 100, hi / 100,
                                                         h.slew_derate_from_library)
        tabs[dname] = Table(ch.slews, ch.loads, d)
        tabs[tname] = Table(ch.slews, ch.loads, tr)
    return tabs


def rail_voltages(ch: Characterisation, vi: int) -> dict[str, float]:
    """Each pg pin's voltage in the runs at supply index vi: the swept rail at that supply, the wells on
    their rails (VPB on KAPWR where the cell has it, else on VPWR; VNB on VGND), the rest at the kit's
    voltage (decks.hookup wires the bench the same way)."""
    v = dict(ch.pg_voltage)
    v[ch.rail] = float(ch.supplies[vi])
    if "VPB" in v:
        v["VPB"] = v["KAPWR"] if "KAPWR" in v else v["VPWR"]
    if "VNB" in v:
        v["VNB"] = v["VGND"]
    return v


def input_capacitance(ch: Characterisation, vi: int) -> dict[str, float]:
    """Input pin capacitance (library unit) from the charge the input source delivered, median over the
    grid at supply index vi, rising and falling edges averaged, over the input's swing."""
    rails = rail_voltages(ch, vi)
    per_pin: dict[str, list[float]] = {}
    for arc in ch.arcs:
        swing = rails[ch.kit_cell.related_power[arc.related_pin]]
        q = 0.5 * (np.abs(arc.charge["rise"][vi]) + np.abs(arc.charge["fall"][vi]))
        per_pin.setdefault(arc.related_pin, []).append(float(np.median(q) / swing / ch.header.cap_scale_farad))
    # a pin with several arcs (several side values): the median of its arcs' values
    return {p: float(np.median(v)) for p, v in per_pin.items()}


def input_capacitance_by_edge(ch: Characterisation, vi: int) -> dict[str, tuple[float, float]]:
    """Each input pin's rise_capacitance and fall_capacitance (library unit): the charge its rising, and its
    falling, input edge drew over the swing, median over the grid at supply index vi (input_capacitance is
    the median of the two edges' mean); a pin with several arcs takes the median of its arcs' values."""
    rails = rail_voltages(ch, vi)
    per_pin: dict[str, list[tuple[float, float]]] = {}
    for arc in ch.arcs:
        swing = rails[ch.kit_cell.related_power[arc.related_pin]]
        c = [float(np.median(np.abs(arc.charge[e][vi])) / swing / ch.header.cap_scale_farad) for e in ("rise", "fall")]
        per_pin.setdefault(arc.related_pin, []).append((c[0], c[1]))
    return {p: (float(np.median([x[0] for x in v])), float(np.median([x[1] for x in v]))) for p, v in per_pin.items()}


def input_capacitance_to_threshold(ch: Characterisation, vi: int) -> dict[str, float]:
    """Input pin capacitance (library unit) seen until the input crosses its threshold: the charge the
    input source delivered up to that crossing over the threshold's share of the swing, median over the
    grid at supply index vi, rising and falling edges averaged. A gate's input charges less before its
    own output moves (no Miller doubling yet), so this is what a driving stage sees up to its delay
    threshold: the study's method (a) loads each stage with it."""
    rails = rail_voltages(ch, vi)
    h = ch.header
    per_pin: dict[str, list[float]] = {}
    for arc in ch.arcs:
        swing = rails[ch.kit_cell.related_power[arc.related_pin]]
        q_r = np.abs(arc.charge_to_threshold["rise"][vi]) / (h.input_threshold_pct_rise / 100)
        q_f = np.abs(arc.charge_to_threshold["fall"][vi]) / (1 - h.input_threshold_pct_fall / 100)
        per_pin.setdefault(arc.related_pin, []).append(float(np.median(0.5 * (q_r + q_f)) / swing / h.cap_scale_farad))
    return {p: float(np.median(v)) for p, v in per_pin.items()}


def cell_model(ch: Characterisation, vi: int, arcs: list[ArcCrossings] | None = None) -> CellModel:
    """The CellModel at supply index vi; `arcs` chooses which arcs go in (all by default)."""
    kc = ch.kit_cell
    chosen = ch.arcs if arcs is None else arcs
    max_transition, max_capacitance = pin_limits(ch.slews, ch.loads)
    area = float(str(kitmod.read_cell(ch.kit_lib, ch.cell)["area"]))
    return CellModel(
        name=ch.cell, corner=ch.corner, kind=ch.kind, supply=float(ch.supplies[vi]), area=area,
        pg_pins=dict(kc.pg_pins), pg_voltage=rail_voltages(ch, vi),
        inputs=input_capacitance(ch, vi), functions=dict(kc.function),
        related_power=dict(kc.related_power), related_ground=dict(kc.related_ground),
        arcs=[ArcModel(a.related_pin, a.pin, a.timing_sense, a.timing_type, arc_tables(ch, a, vi), a.when, a.sdf_cond)
              for a in chosen],
        power_down={p: f for p, f in kc.power_down.items() if p in kc.function},
        max_transition=max_transition, max_capacitance=max_capacitance, swept_rail=ch.rail,
        edge_capacitance=input_capacitance_by_edge(ch, vi), cell_attributes=dict(kc.cell_attributes),
        pin_attributes={p: dict(a) for p, a in kc.pin_attributes.items()},
        pg_attributes={p: dict(a) for p, a in kc.pg_attributes.items()})


def pin_limits(slews, loads) -> tuple[float, float]:
    """(max_transition, max_capacitance) written on the pins: the largest slew and the largest load
    characterised, the tables' own ends (beyond them a reader extrapolates)."""
    return float(np.max(slews)), float(np.max(loads))
