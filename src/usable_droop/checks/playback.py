"""Playback gate: stored waveforms, played back as PWL sources into a transistor-level load, against the
simulated output, at every stored crossing and at each supply value.

The stored waveforms are the crossing times of a side file read back with its reader
(usable_droop.writers.sidefile.read_sidefile), so a fault in the file or in the reader reaches the gate.

Transistor-level load. A receiver, one instance of the same cell from the same netlist, its switching
input on the driven node and its own output loaded by a capacitor equal to the smallest load of the
grid, plus a capacitor C_extra = load - C_in, so that the driven node's total load equals the stored
table load. C_in is the receiver's input capacitance as the project measured it
(usable_droop.sweep.input_capacitance at that supply).

Sample, fixed at each supply. Slews: the first, the middle (index n // 2) and the last of the sweep's
slews. Loads: among the sweep's loads of at least 4 x C_in at that supply, the smallest and the middle
one (index m // 2 of those m loads); when one load qualifies it alone is used, and when none does the
gate cannot run and raises. Both input edges of each arc run in one transient, so both output edges
(rise and fall) are judged. Every sample point is a grid point of the side file: its crossing times
are read as they are stored, with no interpolation.

Each transient holds two runs on the same ideal rails:
- run 1 (direct): the cell, driven by the sweep's input ramp (usable_droop.sweep.Characterisation.deck),
  drives the receiver and C_extra;
- run 2 (playback): a PWL source drives an identical receiver and C_extra. Its knots are the stored
  crossing times of the point, placed after the run-1 input's threshold crossing (computed from the
  ramp), at their fractions of the rail; before the first stored fraction it holds the start rail from
  a time extrapolated from the first two crossings, and after the last one it reaches the end rail at
  a time extrapolated from the last two crossings.
Each half window (input rising, then falling) lasts twice the slowest extrapolated end of either output
edge at that slew and load over every supply of the side file, at least the input ramp, plus 0.1 ns.
Every output (the run-1 cell, both receivers) must lie within settle_frac (the project configuration's
sweep settings) of its rail before and after each edge.

Verdicts, per supply, per point, per output edge, each |dV| / rail, the rail being the output's
(its related power rail against VGND):
- "stored": the run-1 output at each stored crossing time t_k against f_k x rail;
- "receiver": the run-2 receiver output against the run-1 receiver output, at the times the run-1
  receiver output crosses the same fractions of its rail.
The limit is the specification's playback_rail. The worst of each verdict at each supply is reported
with where it was found (arc, supply, slew, load, output edge, fraction). All is measured from the
raw files with usable_droop.raw and usable_droop.measurement.crossing. A check that cannot run (a
side file that does not match the sweep, a missing or short raw file, an output that did not settle,
a missing crossing) raises PlaybackError or the error of the module that found it.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import config, decks, runs, sweep
from ..measurement import MeasureError, crossing
from ..raw import RawError, read_raw
from ..writers.sidefile import WaveformSet, read_sidefile

RAW = "playback.raw"
DECK = "playback"
VERDICTS = ("stored", "receiver")
WHAT = {"stored": "run-1 output at the stored crossings",
        "receiver": "receiver output, playback (run 2) against direct (run 1)"}
LOAD_FACTOR = 4.0       # sample loads are at least this many times the receiver's input capacitance
MARGIN_S = 1e-10        # added to each half window past twice the slowest extrapolated end


class PlaybackError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------------
# The plan: which points, their PWL knots, their windows

@dataclass
class EdgePlan:
    in_dir: int             # +1 input rises, -1 input falls
    out_edge: str           # 'rise' | 'fall': the cell's output edge
    rx_dir: int             # +1 receiver output rises, -1 falls
    t_start: float          # s: the input edge starts
    t_in: float             # s: the input crosses the kit's input threshold (from the ramp)
    times: np.ndarray       # s, relative to t_in: stored crossing times, one per fraction
    knots: list[tuple[float, float]]  # (s, V): the PWL of this edge, start and end rail included


@dataclass
class PointPlan:
    arc_index: int
    arc: str                # "A->Y"
    supply_index: int
    supply: float
    slew_index: int
    slew: float             # library time unit
    load_index: int
    load: float             # library capacitance unit
    c_in: float             # library capacitance unit: the receiver's input
    c_extra: float          # library capacitance unit
    tr: float               # s: 0-100% input ramp
    half: float             # s: each half window
    vlow: float
    vhigh: float            # the output's rail (receiver output on the same rail)
    edges: list[EdgePlan] = field(default_factory=list)


@dataclass
class SupplyTask:
    arc_index: int
    supply_index: int
    supply: float
    folder: str
    text: str               # the rendered deck
    points: list[PointPlan]


def sample_indices(ch, c_in: float) -> tuple[list[int], list[int]]:
    """Slew and load indices of the sample at one supply (module docstring)."""
    ns = len(ch.slews)
    si = sorted({0, ns // 2, ns - 1})
    q = [j for j, c in enumerate(ch.loads) if c >= LOAD_FACTOR * c_in]
    if not q:
        raise PlaybackError(f"no load of the grid ({list(ch.loads)}) is at least {LOAD_FACTOR:g} x the "
                            f"receiver's input capacitance {c_in:.6g}: the playback gate cannot run")
    li = sorted({q[0], q[len(q) // 2]})
    return si, li


def _exact(axis: np.ndarray, value: float, what: str, where: str) -> int:
    axis = np.asarray(axis, float)
    k = np.nonzero(np.isclose(axis, value, rtol=1e-12, atol=0.0))[0]
    if k.size != 1:
        raise PlaybackError(f"{where}: {what} {value!r} is not exactly one point of the side file's axis "
                            f"{axis.tolist()}")
    return int(k[0])


def _ws_arc(ch, ws: WaveformSet, ai: int) -> int:
    arc = ch.arcs[ai]
    k = [n for n, a in enumerate(ws.arcs) if (a.related_pin, a.pin) == (arc.related_pin, arc.pin)]
    if len(k) != 1:
        raise PlaybackError(f"side file of {ws.cell}: arc {arc.related_pin}->{arc.pin} found {len(k)} times")
    wa = ws.arcs[k[0]]
    if wa.timing_sense != arc.timing_sense:
        raise PlaybackError(f"side file arc {arc.related_pin}->{arc.pin}: timing_sense {wa.timing_sense}, "
                            f"the sweep found {arc.timing_sense}")
    return k[0]


def _check_set(ch, ws: WaveformSet) -> None:
    for name in ("cell", "corner", "kind"):
        if getattr(ws, name) != getattr(ch, name):
            raise PlaybackError(f"side file {name} {getattr(ws, name)!r} is not the sweep's {getattr(ch, name)!r}")
    if not np.array_equal(np.round(ws.fractions, 12), np.round(np.asarray(ch.fractions, float), 12)):
        raise PlaybackError(f"side file fractions {ws.fractions} are not the sweep's {list(ch.fractions)}")


def edge_knots(t_in: float, times: np.ndarray, fractions, vlow: float, vhigh: float, out_edge: str
               ) -> list[tuple[float, float]]:
    """PWL knots of one output edge: the start rail at a time extrapolated from the first two stored
    crossings, each stored crossing at its fraction of the rail, the end rail at a time extrapolated
    from the last two. Knots in time order; raises when the times do not rise."""
    fr = np.asarray(fractions, float)
    rail = vhigh - vlow
    t = t_in + np.asarray(times, float)
    v = vlow + fr * rail
    order = np.argsort(t)
    t, v = t[order], v[order]
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise PlaybackError(f"stored crossing times of a {out_edge} edge do not rise strictly: {times}")
    v_start, v_end = (vlow, vhigh) if out_edge == "rise" else (vhigh, vlow)
    t_a = t[0] - (v[0] - v_start) * (t[1] - t[0]) / (v[1] - v[0])
    t_b = t[-1] + (v_end - v[-1]) * (t[-1] - t[-2]) / (v[-1] - v[-2])
    return [(float(t_a), v_start)] + [(float(a), float(b)) for a, b in zip(t, v)] + [(float(t_b), v_end)]


def plan_supply(ch, ws: WaveformSet, ai: int, vi: int) -> list[PointPlan]:
    """The sample points of arc `ai` at supply index `vi`, with their stored crossings and knots."""
    _check_set(ch, ws)
    arc = ch.arcs[ai]
    name = f"{arc.related_pin}->{arc.pin}"
    wa = ws.arcs[_ws_arc(ch, ws, ai)]
    supply = float(ch.supplies[vi])
    where = f"side file of {ws.cell} arc {name}"
    wsi = _exact(ws.supplies, supply, "supply", where)
    deck = ch.deck(ai, supply)
    h = ch.header
    rails = deck.rail_values()
    out_rail = ch.kit_cell.related_power.get(arc.pin, ch.rail).lower()
    vlow, vhigh = rails["vgnd"], rails[out_rail]
    c_in = sweep.input_capacitance(ch, vi)[arc.related_pin]
    if not (np.isfinite(c_in) and c_in > 0):
        raise PlaybackError(f"{name} at {supply} V: measured input capacitance {c_in!r} is not positive")
    if arc.timing_sense == "negative_unate":
        first, second = "fall", "rise"
    elif arc.timing_sense == "positive_unate":
        first, second = "rise", "fall"
    else:
        raise PlaybackError(f"{name}: timing_sense {arc.timing_sense} is not played back here")
    rx = {"fall": +1, "rise": -1} if arc.timing_sense == "negative_unate" else {"fall": -1, "rise": +1}
    thr_r, thr_f = h.input_threshold_pct_rise / 100.0, h.input_threshold_pct_fall / 100.0
    for e in (first, second):
        if e not in wa.edges:
            raise PlaybackError(f"{where}: no {e} edge")
    si, li = sample_indices(ch, c_in)
    out = []
    for i in si:
        for j in li:
            slew, load = float(ch.slews[i]), float(ch.loads[j])
            wi, wj = _exact(ws.slews, slew, "slew", where), _exact(ws.loads, load, "load", where)
            tr = slew * deck.ramp_factor * deck.time_scale
            stored = {e: wa.edges[e][wsi, wi, wj, :] * deck.time_scale for e in (first, second)}
            # Each half window: twice the slowest extrapolated end (from its input edge's start) of
            # either edge at this slew and load over every supply of the file, and past the ramp. Taken
            # over every supply, the window does not depend on which supply the file's values are
            # read at, so that values read at the wrong supply are judged, not cut short.
            ends = []
            for e, off in ((first, thr_r * tr), (second, (1.0 - thr_f) * tr)):
                for k in range(len(ws.supplies)):
                    kn = edge_knots(off, wa.edges[e][k, wi, wj, :] * deck.time_scale, ch.fractions, vlow, vhigh, e)
                    ends.append(kn[-1][0])
            half = max(2.0 * max(ends), tr) + MARGIN_S
            t0 = deck.t0
            e1 = EdgePlan(+1, first, rx[first], t0, t0 + thr_r * tr, stored[first], [])
            e2 = EdgePlan(-1, second, rx[second], t0 + half, t0 + half + (1.0 - thr_f) * tr, stored[second], [])
            for ep in (e1, e2):
                ep.knots = edge_knots(ep.t_in, ep.times, ch.fractions, vlow, vhigh, ep.out_edge)
            out.append(PointPlan(ai, name, vi, supply, i, slew, j, load, c_in, load - c_in, tr, half,
                                 vlow, vhigh, [e1, e2]))
    return out


def pwl_knots(p: PointPlan) -> list[tuple[float, float]]:
    """The whole PWL of a point: the first edge's start rail from t = 0, then both edges' knots.
    Raises when the knots do not rise strictly in time."""
    knots = [(0.0, p.edges[0].knots[0][1])] + p.edges[0].knots + p.edges[1].knots
    ts = np.array([k[0] for k in knots])
    if np.any(np.diff(ts) <= 0):
        raise PlaybackError(f"{p.arc} at {p.supply} V, slew {p.slew:g}, load {p.load:g}: PWL knots do not "
                            f"rise strictly in time ({ts.tolist()}); the edges overlap")
    return knots


def _port_line(ports: list[str], nodes: dict[str, str], remap: dict[str, str]) -> str:
    return " ".join(remap.get(nodes[p], nodes[p]) for p in ports)


def render_deck(ch, ai: int, vi: int, points: list[PointPlan]) -> str:
    """The deck of one arc at one supply, every sample point a transient of its own."""
    if not points:
        raise PlaybackError("a playback deck needs one point or more")
    supply = float(ch.supplies[vi])
    deck = ch.deck(ai, supply)
    hook = deck.hook
    fmt = decks.fmt
    pwls = [pwl_knots(p) for p in points]
    n = len(pwls[0])
    values = [v for _, v in pwls[0]]
    for p, k in zip(points, pwls):
        if len(k) != n or any(abs(a[1] - b) > 1e-12 for a, b in zip(k, values)):
            raise PlaybackError(f"{p.arc} at {supply} V: PWL knots differ in number or level between points")
    # Knot 0 is at t = 0 in every point; the others follow the point's parameters pk1 .. pk<n-1>.
    pwl = " ".join([f"0 {fmt(values[0])}"] + [f"{{pk{m}}} {fmt(values[m])}" for m in range(1, n)])
    params = "\n".join(decks.render("spice", "playback_param.sp", name=f"pk{m}", value=fmt(pwls[0][m][0])).rstrip()
                       for m in range(1, n))
    tmax = deck.tmax
    blocks = []
    for k, (p, kn) in enumerate(zip(points, pwls)):
        alters = "\n".join(decks.render("spice", "playback_alter.sp", name=f"pk{m}", value=fmt(kn[m][0])).rstrip()
                           for m in range(1, n))
        blocks.append(decks.render(
            "spice", "playback_point.sp", index=k, slew=fmt(p.slew), load=fmt(p.load), c_in=fmt(p.c_in),
            c_extra=fmt(p.c_extra), tr=fmt(p.tr), th=fmt(p.half), cx=fmt(p.c_extra * deck.cap_scale),
            alters=alters, tstep=fmt(tmax), tstop=fmt(deck.t0 + 2 * p.half), tmax=fmt(tmax), raw=RAW).rstrip())
    p0 = points[0]
    return decks.render(
        "spice", "playback.sp", cell=deck.cell, kind=deck.kind, related_pin=deck.related_pin, pin=deck.pin,
        corner=deck.corner, rail=hook.swept.upper(), supply=fmt(supply), model_lib=deck.model_lib,
        netlist=deck.netlist, temperature=fmt(deck.temperature), vin=fmt(deck.input_swing()), t0=fmt(deck.t0),
        tr0=fmt(p0.tr), th0=fmt(p0.half), cx0=fmt(p0.c_extra * deck.cap_scale),
        crl=fmt(float(np.min(ch.loads)) * deck.cap_scale), pwl_params=params, rails=deck.rails_text(),
        dut_ports=hook.port_line(), rx1_ports=_port_line(hook.ports, hook.nodes, {"in": "out", "out": "rout1"}),
        rx2_ports=_port_line(hook.ports, hook.nodes, {"in": "pout", "out": "rout2"}), pwl=pwl,
        subckt=deck.subckt, points="\n".join(blocks))


def plan(ch, ws: WaveformSet, workdir: Path) -> list[SupplyTask]:
    """One task (one ngspice process) per arc and supply."""
    tasks = []
    for ai, arc in enumerate(ch.arcs):
        for vi, v in enumerate(ch.supplies):
            pts = plan_supply(ch, ws, ai, vi)
            folder = Path(workdir) / f"{arc.related_pin}-{arc.pin}" / f"v{vi}"
            tasks.append(SupplyTask(ai, vi, float(v), str(folder), render_deck(ch, ai, vi, pts), pts))
    return tasks


# ---------------------------------------------------------------------------------------------------
# Running and measuring

def _run(task: SupplyTask) -> str:
    runs.run_deck(task.text, Path(task.folder), expect_plots=len(task.points), name=DECK, raw=RAW)
    return task.folder


def run(tasks: list[SupplyTask], jobs: int) -> None:
    """Every task's deck through ngspice, at most `jobs` processes at once."""
    runs.pool_map(_run, tasks, jobs)


@dataclass
class Figure:
    verdict: str            # 'stored' | 'receiver'
    arc: str
    supply: float
    slew: float
    load: float
    edge: str               # the cell's output edge
    fraction: float         # of the rail (for 'receiver': of the receiver output's rail)
    deviation: float        # signed (V - V_expected) / rail

    def where(self) -> dict:
        return dict(arc=self.arc, supply=self.supply, slew=self.slew, load=self.load, edge=self.edge,
                    fraction=self.fraction)


def _signal(plot, name: str, where: str) -> np.ndarray:
    try:
        return plot[name]
    except KeyError:
        raise PlaybackError(f"{where}: the raw file has no {name} (has {plot.names})") from None


def _settled(t, v, at: float, level: float, rail: float, what: str, where: str) -> None:
    val = float(np.interp(at, t, v))
    if abs(val - level) > config.sweep()["settle_frac"] * rail:
        raise PlaybackError(f"{where}: {what} is {val:.4g} V at {at:.4g} s, not settled at {level:.4g} V")


def stored_deviation(t, vout, t_in: float, times, fractions, vlow: float, vhigh: float) -> np.ndarray:
    """(V_out(t_in + t_k) - (vlow + f_k rail)) / rail at each stored crossing time t_k."""
    rail = vhigh - vlow
    at = t_in + np.asarray(times, float)
    if np.any(at < t[0]) or np.any(at > t[-1]):
        raise PlaybackError(f"a stored crossing time lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    v = np.interp(at, t, vout)
    return (v - (vlow + np.asarray(fractions, float) * rail)) / rail


def receiver_deviation(t, r1, r2, fractions, vlow: float, vhigh: float, direction: int, after: float
                       ) -> np.ndarray:
    """(V_r2 - V_r1) / rail at the times the run-1 receiver output r1 crosses each fraction of the rail
    (first crossing in `direction` after `after`)."""
    rail = vhigh - vlow
    tk = np.array([crossing(t, r1, vlow + f * rail, direction, after) for f in fractions])
    return (np.interp(tk, t, r2) - np.interp(tk, t, r1)) / rail


def measure_point(p: PointPlan, plot, fractions) -> list[Figure]:
    """Both verdicts at every fraction of both output edges of one point, from its plot."""
    where = f"{p.arc} at {p.supply} V, slew {p.slew:g}, load {p.load:g}"
    t = plot.time
    vout, r1, r2 = (_signal(plot, s, where) for s in ("v(out)", "v(rout1)", "v(rout2)"))
    rail = p.vhigh - p.vlow
    if t.size < 10 or t[-1] < p.edges[1].t_start + p.half * 0.999:
        raise PlaybackError(f"{where}: the run is short ({t.size} points, ends at {t[-1] if t.size else 0:.4g} s)")
    out = []
    for ep, t_end in ((p.edges[0], p.edges[1].t_start), (p.edges[1], p.edges[1].t_start + p.half)):
        lv = {+1: p.vhigh, -1: p.vlow}
        o_dir = +1 if ep.out_edge == "rise" else -1
        for name, v, d in (("run-1 output", vout, o_dir), ("run-1 receiver output", r1, ep.rx_dir),
                           ("run-2 receiver output", r2, ep.rx_dir)):
            _settled(t, v, ep.t_start, lv[-d], rail, name, where + f", before the {ep.out_edge} edge")
            _settled(t, v, t_end, lv[d], rail, name, where + f", after the {ep.out_edge} edge")
        dev1 = stored_deviation(t, vout, ep.t_in, ep.times, fractions, p.vlow, p.vhigh)
        try:
            dev2 = receiver_deviation(t, r1, r2, fractions, p.vlow, p.vhigh, ep.rx_dir, ep.t_start)
        except MeasureError as e:
            raise PlaybackError(f"{where}, {ep.out_edge} edge: {e}") from None
        for f, a, b in zip(fractions, dev1, dev2):
            out.append(Figure("stored", p.arc, p.supply, p.slew, p.load, ep.out_edge, float(f), float(a)))
            out.append(Figure("receiver", p.arc, p.supply, p.slew, p.load, ep.out_edge, float(f), float(b)))
    return out


def measure(tasks: list[SupplyTask], fractions) -> list[Figure]:
    """Every figure, read from each task's raw file."""
    figs = []
    for task in tasks:
        path = Path(task.folder) / RAW
        if not path.is_file():
            raise PlaybackError(f"playback raw file {path} is missing")
        try:
            plots = read_raw(path)
        except RawError as e:
            raise PlaybackError(f"playback raw file: {e}") from None
        if len(plots) != len(task.points):
            raise PlaybackError(f"{path}: {len(plots)} plots for {len(task.points)} points")
        for p, pl in zip(task.points, plots):
            figs.extend(measure_point(p, pl, fractions))
    return figs


# ---------------------------------------------------------------------------------------------------
# Verdicts

def worst(deviations) -> int:
    """Index of the greatest |deviation| (the first of equals). Raises on an empty or non-finite input."""
    d = np.asarray(deviations, float)
    if d.size == 0:
        raise PlaybackError("no figure to judge")
    if not np.all(np.isfinite(d)):
        raise PlaybackError("a non-finite figure")
    return int(np.argmax(np.abs(d)))


def rows(figures: list[Figure], supplies) -> list[dict]:
    """One row per supply and verdict: the worst |deviation|, its place, and whether it is within the
    specification's playback_rail. A supply or verdict without a figure raises."""
    limit = config.limits()["playback_rail"]
    out = []
    for v in supplies:
        for verdict in VERDICTS:
            sel = [f for f in figures if f.verdict == verdict and np.isclose(f.supply, float(v), rtol=0, atol=1e-12)]
            if not sel:
                raise PlaybackError(f"no {verdict} figure at supply {float(v)} V")
            k = worst([f.deviation for f in sel])
            w = sel[k]
            out.append(dict(supply=float(v), verdict=verdict, what=WHAT[verdict], worst=abs(w.deviation),
                            signed=w.deviation, limit=limit, at=w.where(), figures=len(sel),
                            passed=bool(abs(w.deviation) <= limit)))
    return out


def passed(result_rows: list[dict]) -> bool:
    """The gate: at least one row, and every row within its limit."""
    return bool(result_rows) and all(bool(r["passed"]) for r in result_rows)


def check_playback(ch, ws: WaveformSet, workdir: Path, jobs: int = 1) -> list[dict]:
    """The gate's rows (see rows); the gate fails when any row fails (passed)."""
    tasks = plan(ch, ws, workdir)
    run(tasks, jobs)
    return rows(measure(tasks, list(ws.fractions)), ch.supplies)


def check_playback_file(ch, sidefile: Path, workdir: Path, jobs: int = 1) -> list[dict]:
    """The gate on a side file on disk, read with the project's reader."""
    return check_playback(ch, read_sidefile(sidefile), workdir, jobs)


def describe(r: dict) -> str:
    a = r["at"]
    return (f"{r['supply']:.4g} V {r['verdict']}: worst {100 * r['worst']:.3f}% of the rail "
            f"(signed {100 * r['signed']:+.3f}%) at arc {a['arc']}, slew {a['slew']:.6g}, load {a['load']:.6g}, "
            f"output {a['edge']}, fraction {a['fraction']:g}; limit {100 * r['limit']:g}%; "
            f"{'pass' if r['passed'] else 'FAIL'} ({r['figures']} figures)")
