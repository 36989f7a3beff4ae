"""Playback gate: stored waveforms, played back as PWL sources into a transistor-level load, against the
simulated output, at every stored crossing and at each supply value.

The stored waveforms are the crossing times of a side file read back with its reader
(usable_droop.writers.sidefile.read_sidefile), so a fault in the file or in the reader reaches the gate.

Transistor-level load. A receiver, one instance of the same cell from the same netlist, its switching
input on the driven node through a 0 V source (VRX1 in run 1, VRX2 in run 2) whose current is the
receiver's input current, and its own output loaded by a capacitor equal to the smallest load of the
grid, plus an added capacitor C_extra (in run 1 through the 0 V source VCX1, whose current is
written), so that the driven node's total load equals the stored table load during the judged output
edge. Each output edge of a point is judged in a transient of its own. Two passes:
- pass 1: C_extra = load - C_in,edge through the whole edge, C_in,edge the receiver's input
  capacitance as the sweep measured it: the median over the grid at that supply of |input charge| /
  swing of the sweep's input edge in the same direction (the receiver's input rises when the driver's
  output rises), in library units (edge_input_capacitance);
- pass 2: the receiver as Liberty's CCS receiver model describes it (receiver_capacitance1_rise/fall,
  receiver_capacitance2_rise/fall). In pass 1's run 1 of each point and judged edge, C1 is the charge
  into the receiver's input (the integral of i(VRX1)) while the driven node goes from the slew
  threshold at the start of the edge (the kit's slew_lower for a rise, slew_upper for a fall) to the
  delay threshold (input_threshold), over that voltage change; C2 likewise from the delay threshold to
  the slew threshold at the end of the edge (receiver_capacitance; thresholds read from the kit's
  header, receiver_thresholds). Both runs are run again with C_extra = load - C1 while the driven node
  has not reached the delay threshold and load - C2 from it on: a linear capacitor cx plus a source
  whose current is the time derivative of a charge that adds csh above the threshold voltage or csl
  below it (one of them 0), so the capacitance steps at the threshold and the charge does not
  (PointPlan.extra_parts; it raises unless the step is smaller than cx). In one run, as a CCS timer
  uses C1 and C2 in one waveform, every stored crossing and every receiver crossing is judged on that
  run.
The verdicts are judged on pass 2; each row keeps pass 1's figures (pass1_worst, pass1_signed,
pass1_passed, pass1_at, pass1_location).

Sample, fixed at each supply. Slews: the first, the middle (index n // 2) and the last of the sweep's
slews. Loads: among the sweep's loads of at least 4 x C_in at that supply (C_in the charge-averaged
usable_droop.sweep.input_capacitance), the smallest and the middle one (index m // 2 of those m loads);
when one load qualifies it alone is used, and when none does the gate cannot run and raises. Each
sample point is two transients, one per output edge (the judged edge). The judged edge comes first in
its transient, from the DC operating point with the input at its starting value (a settled state, as
the sweep's stored edges start from), and the transient ends with its half window (the input's PWL
holds the other edge, a half window later, which is not run); the points whose judged edge follows a
rising input share one deck, those after a falling input another. Every sample
point is a grid point of the side file: its crossing times are read as they are stored, with no
interpolation.

Each transient holds two runs on the same ideal rails:
- run 1 (direct): the cell, driven by the sweep's input ramp (usable_droop.sweep.Characterisation.deck),
  drives the receiver and C_extra;
- run 2 (playback): a PWL source drives an identical receiver and C_extra. Its knots are the stored
  crossing times of the point, placed after the run-1 input's threshold crossing (computed from the
  ramp), at their fractions of the rail; before the first stored fraction it holds the start rail from
  a time extrapolated from the first two crossings, and after the last one it reaches the end rail at
  a time extrapolated from the last two crossings.
Each half window lasts twice the slowest extrapolated end of either output edge at that slew and load
over every supply of the side file, at least the input ramp, plus 0.1 ns. The largest step is the
faster stored edge's transition at the point / [sweep] playback_steps_per_transition.
Every output (the run-1 cell, both receivers) must lie within settle_frac (the project configuration's
sweep settings) of its rail before and after the judged edge.

Verdicts, per supply, per point, per output edge, each |dV| / rail, the rail being the output's
(its related power rail against VGND):
- "stored": the run-1 output at each stored crossing time t_k against f_k x rail;
- "receiver": the run-2 receiver output against the run-1 receiver output, at the times the run-1
  receiver output crosses the same fractions of its rail.
The limit is the specification's playback_rail. The worst of each verdict for each arc at each supply
is a row (what "A->Y stored" / "A->Y receiver", supply, worst, signed, limit, passed, gated, at,
location), with where it was found (arc, supply, slew, load, output edge, fraction).

The gate. The stored verdict is the specification's sentence ("must match the simulated output to
within 2% of the rail at every stored crossing"): its rows carry gated=True and decide passed(). The
receiver verdict is measured and reported in rows with gated=False and their own passed flag against
the same limit; it does not decide passed(). The receiver amplifies the difference at its input
(about 8x), so it is reported, not gated.

Measured on lpflow_clkinvkapwr_1, tt, sweep.characterise(kit, 'tt', cell, kind, workdir, jobs=3)
(default refined 13x13 grid, supplies 1.8, 1.7, 1.6, 1.5, 1.4 V), side file written with
usable_droop.job.waveform_set and usable_droop.writers.sidefile.write_sidefile and read back with
read_sidefile, then check_playback(jobs=3). Worst |dV| / rail at 1.8, 1.7, 1.6, 1.5, 1.4 V, output
fall edge in every case:
  stored,   plain,     pass 1: 1.97, 3.27, 3.26, 3.31, 3.33%   pass 2: 0.76, 1.03, 1.09, 1.08, 1.15%
  stored,   extracted, pass 1: 2.26, 2.27, 2.30, 2.34, 2.36%   pass 2: 0.76, 0.82, 0.89, 0.94, 0.99%
  receiver, plain,     pass 1: 10.4, 14.9, 14.8, 14.7, 14.6%   pass 2: 4.20, 6.00, 6.59, 5.54, 3.46%
  receiver, extracted, pass 1: 9.63, 9.56, 9.59, 9.65, 9.58%   pass 2: 3.90, 4.32, 4.10, 2.95, 2.12%
The stored verdict passes at every supply of both kinds in pass 2. Stored worst in pass 2: fraction 0.1
(signed +) at 1.6, 1.5 and 1.4 V, fraction 0.3 or 0.4 (signed -) at 1.8 and 1.7 V; load 0.00978149
(plain, below 1.8 V) or 0.0160562. C1 and C2 (plain): fall C1 0.00187 to 0.00191 and C2 0.00321 to
0.00343 at 1.8 V, C1 0.00161 to 0.00164 and C2 0.00223 to 0.00287 at 1.4 V; rise C1 0.00257 to
0.00283 and C2 0.00254 to 0.00285 at 1.8 V, C1 0.00209 to 0.00221 and C2 0.00242 to 0.00262 at 1.4 V;
C_in,edge 0.00245 at 1.8 V. The same C1 and C2 in two runs of constant C_extra (load - C1, load - C2),
each stored crossing before the delay threshold judged on the first and the rest on the second, gave
stored 4.41, 6.97, 6.76, 5.74, 4.33% (plain) and 5.33, 5.27, 4.79, 3.77, 2.80% (extracted), worst on
the second run at fraction 0.4 or 0.5: in that run the load before the threshold is short by C2 - C1,
so the node reaches the threshold early. C_in,edge of the sweep differs between the edges by less than
0.04% (plain at 1.8 V: rise 0.00245238, fall 0.00245206), as the net charge of a settled half window
is the same up and down. All is measured from the raw files with usable_droop.raw and usable_droop.measurement.crossing. A check that cannot run (a
side file that does not match the sweep, a missing or short raw file, an output that did not settle,
a missing crossing) raises PlaybackError or the error of the module that found it.
"""
from __future__ import annotations

import copy
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import config, decks, runs, sweep
from ..arcs import arc_name
from ..measurement import MeasureError, crossing
from ..writers.sidefile import WaveformSet, read_sidefile

RAW = "playback.raw"
DECK = "playback"
VERDICTS = ("stored", "receiver")
GATED = ("stored",)      # the verdicts that decide passed()
WHAT = {"stored": "run-1 output at the stored crossings",
        "receiver": "receiver output, playback (run 2) against direct (run 1)"}
LOAD_FACTOR = 4.0       # sample loads are at least this many times the receiver's input capacitance
MARGIN_S = 1e-10        # added to each half window past twice the slowest extrapolated end
CCS = ("C1", "C2")      # the receiver capacitances of an edge: before and from the delay threshold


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
    judged: int             # index in edges of the one output edge this transient judges
    arc_index: int
    arc: str                # "A->Y"
    supply_index: int
    supply: float
    slew_index: int
    slew: float             # library time unit
    load_index: int
    load: float             # library capacitance unit
    c_in: float             # library capacitance unit: the receiver's input during the judged edge,
                            # until the driven node reaches the delay threshold (pass 2: C1)
    c_extra: float          # library capacitance unit: load - c_in
    tr: float               # s: 0-100% input ramp
    half: float             # s: each half window
    vlow: float
    vhigh: float            # the output's rail (receiver output on the same rail)
    edges: list[EdgePlan] = field(default_factory=list)
    c_in_after: float = float("nan")     # the receiver's input from the delay threshold on (pass 2: C2;
                                         # pass 1: c_in)
    c_extra_after: float = float("nan")  # load - c_in_after
    thresholds: tuple[float, float, float] = (0.0, 0.0, 0.0)
    # fractions of the driven node's rail, in the judged edge's order: the slew threshold at the start
    # of the edge, the delay threshold, the slew threshold at the end (receiver_thresholds)
    tmax: float = float("nan")  # s: the largest time step (point_step)

    def extra_by_level(self) -> tuple[float, float, float]:
        """(C_extra above, C_extra below, the delay threshold in V) of the judged edge: C_extra is
        c_extra on the side of the delay threshold the edge starts from and c_extra_after on the other
        (a rise starts below it, a fall above)."""
        rise = self.edges[self.judged].out_edge == "rise"
        above, below = (self.c_extra_after, self.c_extra) if rise else (self.c_extra, self.c_extra_after)
        return above, below, self.vlow + self.thresholds[1] * (self.vhigh - self.vlow)

    def extra_parts(self) -> tuple[float, float, float]:
        """The added capacitor as the deck builds it (library unit): (cx, csh, csl), a linear part cx
        and the part added above (csh) or below (csl) the delay threshold; one of csh, csl is 0. Raises
        when the switched part is not smaller than the linear part (the deck's charge source, a time
        derivative, is not used beyond it)."""
        above, below, _ = self.extra_by_level()
        cx = min(above, below)
        csh, csl = above - cx, below - cx
        if not max(csh, csl) < cx:
            raise PlaybackError(f"{self.arc} at {self.supply} V, slew {self.slew:g}, load {self.load:g}: the "
                                f"added capacitor's step at the delay threshold {max(csh, csl):.6g} is not "
                                f"smaller than its linear part {cx:.6g}")
        return cx, csh, csl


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


def edge_input_capacitance(ch, vi: int, ai: int, out_edge: str) -> float:
    """The receiver's input capacitance (library unit) during one output edge of arc `ai` at supply
    index vi: the median over the grid at that supply of |charge| / swing of the sweep's input edge in
    the same direction as the receiver's input (the driven node), that is the output edge."""
    arc = ch.arcs[ai]
    rails = dict(ch.pg_voltage)
    rails[ch.rail] = float(ch.supplies[vi])
    swing = rails[ch.kit_cell.related_power[arc.related_pin]]
    q = np.abs(np.asarray(arc.charge[out_edge][vi], float))
    if q.size == 0 or not np.all(np.isfinite(q)):
        raise PlaybackError(f"{arc.related_pin}->{arc.pin} at {float(ch.supplies[vi])} V: the sweep's "
                            f"{out_edge} input charge is missing or not finite")
    return float(np.median(q) / swing / ch.header.cap_scale_farad)


def receiver_thresholds(h, out_edge: str) -> tuple[float, float, float]:
    """The kit's thresholds of a receiver input edge in the direction of `out_edge` (the driven node's
    edge), as fractions of its rail in the order the edge reaches them: for a rise slew_lower, delay
    (input_threshold), slew_upper; for a fall slew_upper, delay, slew_lower. Read from the header."""
    if out_edge == "rise":
        t = (h.slew_lower_threshold_pct_rise, h.input_threshold_pct_rise, h.slew_upper_threshold_pct_rise)
    elif out_edge == "fall":
        t = (h.slew_upper_threshold_pct_fall, h.input_threshold_pct_fall, h.slew_lower_threshold_pct_fall)
    else:
        raise PlaybackError(f"edge {out_edge!r} is neither rise nor fall")
    a, d, b = (float(x) / 100.0 for x in t)
    order_ok = a < d < b if out_edge == "rise" else a > d > b
    if not (order_ok and 0.0 < min(a, b) and max(a, b) < 1.0):
        raise PlaybackError(f"kit thresholds of a {out_edge} edge ({a:g}, {d:g}, {b:g} of the rail) are not "
                            f"in the edge's order inside the rail")
    return a, d, b


def _exact(axis: np.ndarray, value: float, what: str, where: str) -> int:
    axis = np.asarray(axis, float)
    k = np.nonzero(np.isclose(axis, value, rtol=1e-12, atol=0.0))[0]
    if k.size != 1:
        raise PlaybackError(f"{where}: {what} {value!r} is not exactly one point of the side file's axis "
                            f"{axis.tolist()}")
    return int(k[0])


def _ws_arc(ch, ws: WaveformSet, ai: int) -> int:
    arc = ch.arcs[ai]
    k = [n for n, a in enumerate(ws.arcs) if arc_name(a) == arc_name(arc)]
    if len(k) != 1:
        raise PlaybackError(f"side file of {ws.cell}: arc {arc_name(arc)} found {len(k)} times")
    wa = ws.arcs[k[0]]
    if wa.timing_sense != arc.timing_sense:
        raise PlaybackError(f"side file arc {arc_name(arc)}: timing_sense {wa.timing_sense}, "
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


def plan_supply(ch, ws: WaveformSet, ai: int, vi: int, c_edges: dict | None = None) -> list[PointPlan]:
    """The sample points of arc `ai` at supply index `vi`, with their stored crossings and knots.
    c_edges: None for pass 1 (the receiver's input capacitance of each edge from the sweep,
    edge_input_capacitance, through the whole edge); for pass 2, the receiver capacitances measured in
    pass 1 (receiver_capacitances), keyed (arc index, supply index, slew index, load index, output
    edge), each a dict {'C1': ..., 'C2': ...}: C1 until the driven node reaches the delay threshold,
    C2 from it on. One point per sample point and output edge in both passes."""
    _check_set(ch, ws)
    arc = ch.arcs[ai]
    name = arc_name(arc)
    wa = ws.arcs[_ws_arc(ch, ws, ai)]
    supply = float(ch.supplies[vi])
    where = f"side file of {ws.cell} arc {name}"
    wsi = _exact(ws.supplies, supply, "supply", where)
    deck = ch.deck(ai, supply)
    h = ch.header
    rails = deck.rail_values()
    out_rail = ch.kit_cell.related_power[arc.pin].lower()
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
    c_edge = {e: edge_input_capacitance(ch, vi, ai, e) for e in ("rise", "fall")}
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
            step = point_step(stored, ch.fractions, (h.slew_lower_threshold_pct_rise / 100,
                                                     h.slew_upper_threshold_pct_rise / 100))
            t0 = deck.t0
            for n in (0, 1):
                # the judged edge first, from the DC operating point (a settled state, as the sweep's
                # stored edges); the other input edge follows it, unjudged
                if n == 0:
                    e1 = EdgePlan(+1, first, rx[first], t0, t0 + thr_r * tr, stored[first], [])
                    e2 = EdgePlan(-1, second, rx[second], t0 + half, t0 + half + (1.0 - thr_f) * tr, stored[second], [])
                else:
                    e1 = EdgePlan(-1, second, rx[second], t0, t0 + (1.0 - thr_f) * tr, stored[second], [])
                    e2 = EdgePlan(+1, first, rx[first], t0 + half, t0 + half + thr_r * tr, stored[first], [])
                for ep in (e1, e2):
                    ep.knots = edge_knots(ep.t_in, ep.times, ch.fractions, vlow, vhigh, ep.out_edge)
                ep = e1
                if c_edges is None:
                    caps = [("C_in", c_edge[ep.out_edge])] * 2
                else:
                    key = (ai, vi, i, j, ep.out_edge)
                    if key not in c_edges:
                        raise PlaybackError(f"{name} at {supply} V, slew {slew:g}, load {load:g}: no pass-1 "
                                            f"receiver capacitances of the {ep.out_edge} edge")
                    caps = []
                    for run_name in CCS:
                        if run_name not in c_edges[key]:
                            raise PlaybackError(f"{name} at {supply} V, slew {slew:g}, load {load:g}: no "
                                                f"pass-1 {run_name} of the {ep.out_edge} edge")
                        caps.append((run_name, float(c_edges[key][run_name])))
                for cap_name, c_e in caps:
                    if not (np.isfinite(c_e) and c_e > 0):
                        raise PlaybackError(f"{name} at {supply} V, slew {slew:g}, load {load:g}: receiver "
                                            f"{cap_name} {c_e!r} of the {ep.out_edge} edge is not positive")
                    if not load - c_e > 0:
                        raise PlaybackError(f"{name} at {supply} V, load {load:g}: the receiver's {ep.out_edge} "
                                            f"{cap_name} {c_e:.6g} leaves no added capacitor")
                (_, c_b), (_, c_a) = caps
                out.append(PointPlan(0, ai, name, vi, supply, i, slew, j, load, c_b, load - c_b, tr, half,
                                     vlow, vhigh, copy.deepcopy([e1, e2]), c_a, load - c_a,
                                     receiver_thresholds(h, ep.out_edge), step))
    return out


def point_step(times: dict[str, np.ndarray], fractions, slew_fractions: tuple[float, float]) -> float:
    """s: a point's largest time step: the faster of its two stored edges' transitions (between the
    kit's slew thresholds) / [sweep] playback_steps_per_transition."""
    fr = [round(float(f), 12) for f in fractions]
    lo, hi = (fr.index(round(x, 12)) for x in slew_fractions)
    fastest = min(abs(float(t[hi] - t[lo])) for t in times.values())
    if not (np.isfinite(fastest) and fastest > 0):
        raise PlaybackError(f"a stored transition of {fastest!r} s is not positive")
    return fastest / config.sweep()["playback_steps_per_transition"]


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
    dirs = {p.edges[0].in_dir for p in points}
    if len(dirs) != 1:
        raise PlaybackError(f"{points[0].arc} at {supply} V: the points of one deck must start with the same "
                            f"input edge (the judged one, from the DC operating point)")
    va, vb = (0.0, deck.input_swing()) if dirs.pop() > 0 else (deck.input_swing(), 0.0)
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
    blocks = []
    for k, (p, kn) in enumerate(zip(points, pwls)):
        alters = "\n".join(decks.render("spice", "playback_alter.sp", name=f"pk{m}", value=fmt(kn[m][0])).rstrip()
                           for m in range(1, n))
        _, _, vth = p.extra_by_level()
        cx, csh, csl = p.extra_parts()
        blocks.append(decks.render(
            "spice", "playback_point.sp", index=k, edge=p.edges[p.judged].out_edge, slew=fmt(p.slew),
            load=fmt(p.load), c_in=fmt(p.c_in), c_in_after=fmt(p.c_in_after), c_extra=fmt(p.c_extra),
            c_extra_after=fmt(p.c_extra_after), tr=fmt(p.tr), th=fmt(p.half), cx=fmt(cx * deck.cap_scale),
            csh=fmt(csh * deck.cap_scale), csl=fmt(csl * deck.cap_scale), vth=fmt(vth), alters=alters,
            tstep=fmt(p.tmax), tstop=fmt(p.edges[p.judged].t_start + p.half), tmax=fmt(p.tmax),
            raw=RAW).rstrip())
    p0 = points[0]
    vth0 = p0.extra_by_level()[2]
    cx0, csh0, csl0 = p0.extra_parts()
    return decks.render(
        "spice", "playback.sp", cell=deck.cell, kind=deck.kind, related_pin=deck.related_pin, pin=deck.pin,
        corner=deck.corner, rail=hook.swept.upper(), supply=fmt(supply), models=deck.models(),
        netlist=deck.netlist, temperature=fmt(deck.temperature), vin=fmt(deck.input_swing()), va=fmt(va),
        vb=fmt(vb), t0=fmt(deck.t0),
        tr0=fmt(p0.tr), th0=fmt(p0.half), cx0=fmt(cx0 * deck.cap_scale),
        csh0=fmt(csh0 * deck.cap_scale), csl0=fmt(csl0 * deck.cap_scale), vth0=fmt(vth0),
        crl=fmt(float(np.min(ch.loads)) * deck.cap_scale), pwl_params=params, rails=deck.rails_text(),
        dut_ports=hook.port_line(), rx1_ports=_port_line(hook.ports, hook.nodes, {"in": "rin1", "out": "rout1"}),
        rx2_ports=_port_line(hook.ports, hook.nodes, {"in": "rin2", "out": "rout2"}), pwl=pwl,
        subckt=deck.subckt, points="\n".join(blocks))


def plan(ch, ws: WaveformSet, workdir: Path, c_edges: dict | None = None) -> list[SupplyTask]:
    """One task (one ngspice process) per arc, supply and judged input edge (each transient's first,
    from the DC operating point); c_edges as in plan_supply."""
    tasks = []
    for ai, arc in enumerate(ch.arcs):
        for vi, v in enumerate(ch.supplies):
            pts = plan_supply(ch, ws, ai, vi, c_edges)
            for d, edge in ((+1, "rise"), (-1, "fall")):
                mine = [p for p in pts if p.edges[0].in_dir == d]
                folder = Path(workdir) / ch.cell_arcs[ai].folder / f"v{vi}-{edge}"
                tasks.append(SupplyTask(ai, vi, float(v), str(folder), render_deck(ch, ai, vi, mine), mine))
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
    """Both verdicts at every fraction of the point's judged output edge, from its plot."""
    where = f"{p.arc} at {p.supply} V, slew {p.slew:g}, load {p.load:g}"
    t = plot.time
    vout, r1, r2 = (_signal(plot, s, where) for s in ("v(out)", "v(rout1)", "v(rout2)"))
    rail = p.vhigh - p.vlow
    ep = p.edges[p.judged]
    t_end = ep.t_start + p.half           # the end of the judged edge's half window, where its run ends
    if t.size < 10 or t[-1] < t_end - 1e-15:
        raise PlaybackError(f"{where}: the run is short ({t.size} points, ends at {t[-1] if t.size else 0:.4g} s)")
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
    out = []
    for f, a, b in zip(fractions, dev1, dev2):
        out.append(Figure("stored", p.arc, p.supply, p.slew, p.load, ep.out_edge, float(f), float(a)))
        out.append(Figure("receiver", p.arc, p.supply, p.slew, p.load, ep.out_edge, float(f), float(b)))
    return out


def _charge(t, i, t_a: float, t_b: float) -> float:
    """The integral of i from t_a to t_b (trapezoids, the ends interpolated)."""
    inside = (t > t_a) & (t < t_b)
    tt = np.concatenate([[t_a], t[inside], [t_b]])
    ii = np.concatenate([[np.interp(t_a, t, i)], i[inside], [np.interp(t_b, t, i)]])
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def receiver_capacitance(p: PointPlan, plot, cap_scale: float) -> dict:
    """{'C1': ..., 'C2': ...} (library capacitance unit) of the point's judged output edge, from its run
    1, as Liberty's CCS receiver model defines receiver_capacitance1 and receiver_capacitance2 of an
    input edge: the charge into the receiver's input (the current of the 0 V source VRX1 in series with
    it) while the driven node goes from the slew threshold at the start of the edge to the delay
    threshold (C1), and from the delay threshold to the slew threshold at the end (C2), each over the
    voltage change between the two thresholds (p.thresholds, from the kit's header)."""
    ep = p.edges[p.judged]
    where = f"{p.arc} at {p.supply} V, slew {p.slew:g}, load {p.load:g}, {ep.out_edge} edge"
    t, v, i = plot.time, _signal(plot, "v(out)", where), _signal(plot, "i(vrx1)", where)
    rail = p.vhigh - p.vlow
    d = +1 if ep.out_edge == "rise" else -1
    levels = [p.vlow + f * rail for f in p.thresholds]
    try:
        ta = crossing(t, v, levels[0], d, ep.t_start)
        tm = crossing(t, v, levels[1], d, ta)
        tb = crossing(t, v, levels[2], d, tm)
    except MeasureError as e:
        raise PlaybackError(f"{where}: {e}") from None
    out = {}
    for name, (t0, t1, v0, v1) in zip(CCS, ((ta, tm, levels[0], levels[1]), (tm, tb, levels[1], levels[2]))):
        q = _charge(t, i, t0, t1)
        c = q / (v1 - v0) / cap_scale
        if not (np.isfinite(c) and c > 0):
            raise PlaybackError(f"{where}: receiver input charge {q!r} C gives {name} {c!r}, not positive")
        out[name] = c
    return out


def _plots(task: SupplyTask) -> list:
    path = Path(task.folder) / RAW
    try:
        return runs.read_plots(path, len(task.points), f"playback raw file {path}")
    except runs.RunError as e:
        raise PlaybackError(str(e)) from None


def _key(p: PointPlan) -> tuple:
    return (p.arc_index, p.supply_index, p.slew_index, p.load_index, p.edges[p.judged].out_edge)


def measure(tasks: list[SupplyTask], fractions) -> list[Figure]:
    """Every figure, read from each task's raw file."""
    figs = []
    for task in tasks:
        for p, pl in zip(task.points, _plots(task)):
            figs.extend(measure_point(p, pl, fractions))
    return figs


def receiver_capacitances(tasks: list[SupplyTask], cap_scale: float) -> dict:
    """C1 and C2 of every point and judged output edge (receiver_capacitance), read from each task's
    raw file, keyed (arc index, supply index, slew index, load index, output edge)."""
    out = {}
    for task in tasks:
        for p, pl in zip(task.points, _plots(task)):
            out[_key(p)] = receiver_capacitance(p, pl, cap_scale)
    return out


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
    """One row per arc, supply and verdict: the worst |deviation|, its place, and whether it is within
    the specification's playback_rail. Rows of the 'stored' verdict are gated (they decide passed);
    rows of the 'receiver' verdict are measured and reported with gated=False. An arc, supply or
    verdict without a figure raises."""
    limit = config.limits()["playback_rail"]
    arcs = list(dict.fromkeys(f.arc for f in figures))
    if not arcs:
        raise PlaybackError("no figure to judge")
    out = []
    for arc in arcs:
        for v in supplies:
            for verdict in VERDICTS:
                sel = [f for f in figures if f.arc == arc and f.verdict == verdict
                       and np.isclose(f.supply, float(v), rtol=0, atol=1e-12)]
                if not sel:
                    raise PlaybackError(f"no {verdict} figure of {arc} at supply {float(v)} V")
                k = worst([f.deviation for f in sel])
                w = sel[k]
                at = w.where()
                out.append(dict(what=f"{arc} {verdict}", arc=arc, supply=float(v), verdict=verdict,
                                description=WHAT[verdict], worst=abs(w.deviation), signed=w.deviation,
                                limit=limit, gated=verdict in GATED, at=at,
                                location=(f"{arc} at {float(v):g} V, slew {at['slew']:.6g}, load {at['load']:.6g}, "
                                          f"output {at['edge']}, fraction {at['fraction']:g}"),
                                figures=len(sel), passed=bool(abs(w.deviation) <= limit)))
    return out


def passed(result_rows: list[dict]) -> bool:
    """The gate: at least one gated row (verdict 'stored'), and every gated row within its limit. Rows
    with gated=False (verdict 'receiver') are reported and do not decide."""
    gated = [r for r in result_rows if r["gated"]]
    return bool(gated) and all(bool(r["passed"]) for r in gated)


PASS1 = ("worst", "signed", "passed", "at", "location")   # pass-1 fields kept in each row, as pass1_<name>


def judge(tasks1: list[SupplyTask], tasks2: list[SupplyTask], fractions, supplies) -> list[dict]:
    """The rows of pass 2 (rows), each with pass 1's figures of the same arc, supply and verdict as
    pass1_worst, pass1_signed, pass1_passed, pass1_at, pass1_location."""
    r1 = rows(measure(tasks1, fractions), supplies)
    r2 = rows(measure(tasks2, fractions), supplies)
    if [r["what"] for r in r1] != [r["what"] for r in r2] or [r["supply"] for r in r1] != [r["supply"] for r in r2]:
        raise PlaybackError("pass 1 and pass 2 rows do not match")
    for a, b in zip(r2, r1):
        a.update({f"pass1_{k}": b[k] for k in PASS1})
    return r2


def pass_dirs(workdir: Path) -> tuple[Path, Path]:
    return Path(workdir) / "pass1", Path(workdir) / "pass2"


def replan(ch, ws: WaveformSet, workdir: Path) -> tuple[list[SupplyTask], list[SupplyTask]]:
    """The tasks of both passes of a gate already run in workdir: pass 2 planned with the C1 and C2 read
    from pass 1's raw files."""
    d1, d2 = pass_dirs(workdir)
    tasks1 = plan(ch, ws, d1)
    return tasks1, plan(ch, ws, d2, receiver_capacitances(tasks1, ch.header.cap_scale_farad))


def check_playback(ch, ws: WaveformSet, workdir: Path, jobs: int = 1) -> list[dict]:
    """The gate's rows (judge), judged on pass 2; the gate fails when any gated row fails (passed).
    Pass 1: C_extra = load - the sweep's input capacitance of the edge; C1 and C2 of each point and edge
    are measured in its run 1. Pass 2: C_extra = load - C1 until the driven node reaches the delay
    threshold, load - C2 from it on, both runs again."""
    d1, d2 = pass_dirs(workdir)
    fr = list(ws.fractions)
    tasks1 = plan(ch, ws, d1)
    run(tasks1, jobs)
    tasks2 = plan(ch, ws, d2, receiver_capacitances(tasks1, ch.header.cap_scale_farad))
    run(tasks2, jobs)
    return judge(tasks1, tasks2, fr, ch.supplies)


def check_playback_file(ch, sidefile: Path, workdir: Path, jobs: int = 1) -> list[dict]:
    """The gate on a side file on disk, read with the project's reader."""
    return check_playback(ch, read_sidefile(sidefile), workdir, jobs)


def describe(r: dict) -> str:
    a = r["at"]
    return (f"{r['what']} at {r['supply']:.4g} V ({'gated' if r['gated'] else 'reported, not gated'}): worst {100 * r['worst']:.3f}% of the rail "
            f"(signed {100 * r['signed']:+.3f}%) at arc {a['arc']}, slew {a['slew']:.6g}, load {a['load']:.6g}, "
            f"output {a['edge']}, fraction {a['fraction']:g}; limit {100 * r['limit']:g}%; "
            f"{'pass' if r['passed'] else 'FAIL'} ({r['figures']} figures)")
