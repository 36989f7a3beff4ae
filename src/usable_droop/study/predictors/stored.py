"""Method (a): a chain's delay stepped through the project's stored waveforms (the side files that
`usable-droop run` writes, usable_droop.writers.sidefile), indexed by the supply each stage sees at each
instant. It starts no transistor-level run.

How one stage is stepped:
- Its frame. The supply a stage sees is its side file's swept rail (KAPWR, or VPWR for a cell without
  KAPWR) minus VGND at that instant; a fraction f of the rail is VGND + f x that supply, as the stored
  crossing times count it. A VGND bump thus lowers the supply and moves the reference together.
- Its input. The crossing times of the side file's fractions by the stage's input, in the stage's frame:
  the first stage's input is the case's ramp, each later stage's the previous stage's predicted output
  (piecewise linear through its fraction crossings, in volts on the global ground). The crossing of the
  kit's input threshold is the stage's t = 0 (the side file's reference); its slew is read between the
  kit's slew thresholds and divided by the slew derate (usable_droop.measurement.delay_and_transition),
  as the characterisation reads an output's.
- Its load. The next stage's input capacitance as it is seen up to that input's threshold crossing (the
  side file's input_capacitance_to_threshold), at the supply that stage sees at this stage's t = 0; the
  last stage's load is the case's. (The whole swing's capacitance, which Liberty carries, includes the
  Miller charge of the next stage's own edge, which comes after this stage's delay threshold: with it,
  quiet chains of lpflow_clkinvkapwr_1 at slews of 0.3 to 0.5 ns came out 6 to 13 ps slow on the
  development set.)
- Its output. The stored crossing times at (supply, slew, load) cut the output's edge into segments:
  from an anchor (half the input's 0-100% ramp before t = 0, or earlier if a stored crossing is) to the
  first fraction crossed, then from fraction to fraction. Each segment is crossed at the rate
  1 / (its stored duration at the supply of that instant). Under a constant supply this gives back the
  stored crossing times exactly (tests/test_study_stored.py).

The chain delay runs from the input's crossing of the measuring level (half the nominal rail) to the
last output's, both read on the piecewise-linear waveforms in volts on the global ground.

Method (b) (predictors.sensitivity) steps the same chain at constant supplies.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import config, kit as kitmod
from ...measurement import MeasureError, delay_and_transition
from ...writers import sidefile as sf
from .. import cells
from ..cases import ChainCase
from . import Context, PredictError, Prediction

METHOD = "a"
SUPPLY_POINTS = 41          # supplies at which each segment's stored duration is read, across the stored axis
STEPS_PER_SEGMENT = 200     # time steps across the shortest stored duration of a segment
CHUNK = 2048                # time steps of the output's voltage read ahead at once
SAMPLE_NS = 0.0002          # the grid on which a stage's input crossings are read in its frame (0.2 ps)


class NoSideFile(PredictError):
    """A stage's side file is not in the waveforms folder, or does not hold the chain's arc."""


@dataclass(frozen=True)
class StageModel:
    """One stage of the chain as its side file holds it."""
    cell: str
    ws: sf.WaveformSet
    arc: int                 # index into ws.arcs
    inverting: bool
    time_ns: float           # one unit of the side file's time, in ns
    cap_pf: float            # one unit of its capacitance, in pF

    @property
    def rail(self) -> str:
        return self.ws.swept_rail.upper()

    @property
    def pin(self) -> str:
        return self.ws.arcs[self.arc].related_pin

    def input_capacitance_pf(self, supply: float) -> float:
        """The input pin's capacitance up to its threshold crossing at `supply`, linear between the stored
        supplies (inside them)."""
        s = self.ws.supplies[::-1]
        c = np.asarray(self.ws.input_capacitance_to_threshold[self.pin], float)[::-1]
        sf._inside("supply", s, float(supply), "V")
        return float(np.interp(supply, s, c)) * self.cap_pf

    def at_stored_slews_ns(self, edge: str, supply: float, load_pf: float) -> np.ndarray:
        return sf.crossing_times_at_stored_slews(self.ws, self.arc, edge, supply, load_pf / self.cap_pf) * self.time_ns

    def crossing_times_ns(self, edge: str, supply: float, slew_ns: float, load_pf: float) -> np.ndarray:
        return sf.crossing_times(self.ws, self.arc, edge, supply, slew_ns / self.time_ns,
                                 load_pf / self.cap_pf) * self.time_ns


def side_file_path(folder: Path, cell: str, corner: str, kind: str) -> Path:
    """Where a cell's side file is in a waveforms folder (a `usable-droop run` output folder, or its
    waveforms/ folder)."""
    name = f"{cell}__{corner}__{kind}.waveforms.json"
    folder = Path(folder)
    inner = folder / "waveforms" / name
    return inner if inner.is_file() else folder / name


def load_stages(case: ChainCase, ctx: Context) -> list[StageModel]:
    """Each stage's side file and chain arc; NoSideFile when one is missing or lacks the arc."""
    if ctx.waveforms is None:
        raise NoSideFile("methods (a) and (b) read the side files of a `usable-droop run` output folder: "
                         "give it with --waveforms")
    try:
        kit_lib, _, _ = cells.corner_conditions(ctx.kit, case.corner)
    except cells.CellError as e:
        raise PredictError(str(e)) from None
    out = []
    for cell in case.stages:
        kind = cells.netlist_kind(ctx.kind, cell, case.corner)
        path = side_file_path(ctx.waveforms, cell, case.corner, kind)
        if not path.is_file():
            raise NoSideFile(f"case {case.id}: no side file for {cell} at {case.corner} ({kind} netlist) in "
                             f"{ctx.waveforms} (looked for {path.name})")
        try:
            ws = sf.read_sidefile(path)
        except sf.SideFileError as e:
            raise NoSideFile(f"case {case.id}: {e}") from None
        if ws.corner != case.corner or ws.cell != cell:
            raise NoSideFile(f"case {case.id}: {path} holds {ws.cell} at {ws.corner}, not {cell} at {case.corner}")
        arc = cells.chain_arc(kitmod.kit_cell(kit_lib, cell))
        found = [k for k, a in enumerate(ws.arcs)
                 if a.related_pin == arc.related_pin and a.pin == arc.pin and a.side == arc.side_values]
        if len(found) != 1:
            raise NoSideFile(f"case {case.id}: {path} holds no arc {arc.related_pin}->{arc.pin} with side inputs "
                             f"{arc.side_values} (an arc that missed a gate is left out of the side file)")
        if arc.sense not in ("positive_unate", "negative_unate"):
            raise PredictError(f"{cell}: arc {arc.name} is {arc.sense}; a chain needs a unate arc")
        out.append(StageModel(cell, ws, found[0], arc.sense == "negative_unate",
                              kitmod._unit_scale(ws.units.time, "s") / 1e-9,
                              kitmod._unit_scale(ws.units.capacitance, "f") / 1e-12))
    return out


# ---------------------------------------------------------------------------------------------------
# Waveforms and rails, in ns and volts on the global ground

@dataclass(frozen=True)
class Pwl:
    """A piecewise-linear waveform, constant beyond its ends."""
    t: np.ndarray
    v: np.ndarray

    def __call__(self, t):
        return np.interp(t, self.t, self.v)

    @staticmethod
    def of(knots, shift_ns: float = 0.0) -> "Pwl":
        """From PWL knots in seconds (usable_droop.study.stimulus), shifted so that `shift_ns` is t = 0."""
        t = np.array([k[0] for k in knots], float) / 1e-9 - shift_ns
        v = np.array([k[1] for k in knots], float)
        if t.size == 1:
            t, v = np.array([t[0], t[0] + 1.0]), np.array([v[0], v[0]])
        return Pwl(t, v)


@dataclass(frozen=True)
class Rails:
    """The rails a chain sees, in ns from the input's crossing of the measuring level."""
    kapwr: Pwl
    vpwr: Pwl
    vgnd: Pwl

    def supply(self, rail: str, t):
        """What a stage on `rail` sees: that rail minus VGND."""
        return (self.kapwr if rail == "KAPWR" else self.vpwr)(t) - self.vgnd(t)


@dataclass(frozen=True)
class Frame:
    """The two levels a stage's output edge runs between, as functions of time: from the rail that the
    pulling devices hold to the level the input settles to. A rising output (pulled up by the cell's
    rail) runs from the input's low level to that rail; a falling output (pulled down to VGND) from VGND
    to the input's high level. Progress and the input's drive are read in this frame, so that a VGND
    bump reaches a rising output only through where its input and output start, and a KAPWR dip reaches a
    falling output only through the input's high level: the ground offset is treated apart from the
    supply drop, and an input driven past a dipped rail drives harder."""
    low: object         # t -> V
    high: object

    def span(self, t):
        return self.high(t) - self.low(t)

    def progress(self, x, t):
        return (x - self.low(t)) / self.span(t)


def _const(v: float):
    return lambda t: np.full(np.shape(t), float(v)) if np.ndim(t) else float(v)


@dataclass(frozen=True)
class Chain:
    """What a chain is stepped on: the input waveform, the rails, the level the delay is read at, and the
    case's load."""
    vin: Pwl
    rails: Rails
    level: float
    load_pf: float
    rising: bool


def chain_of_bench(case: ChainCase, bench, tm) -> Chain:
    """The Chain of a method-(c) Bench (predictors.transient): the very same stimulus, moved so that the
    input's crossing of the measuring level is t = 0."""
    vin = Pwl.of(bench.vin)
    rising = case.input.edge == "rise"
    t0 = _crossing(vin.t, vin.v, bench.level, 1 if rising else -1)
    return Chain(Pwl(vin.t - t0, vin.v), Rails(Pwl.of(bench.kapwr, t0), Pwl.of(bench.vpwr, t0), Pwl.of(bench.vgnd, t0)),
                 bench.level, case.load_pf, rising)


def _crossing(t: np.ndarray, v: np.ndarray, level: float, direction: int) -> float:
    """The first crossing of `level` in `direction` by the sampled waveform (linear between samples)."""
    d = direction * (v - level)
    k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    if k.size == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} V")
    i = int(k[0])
    return float(t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i]))


def _sample(w: Pwl, extra: list[np.ndarray]) -> np.ndarray:
    """A time grid over the waveform's knots and the rails' knots, at most SAMPLE_NS apart."""
    lo, hi = float(w.t[0]), float(w.t[-1])
    knots = np.concatenate([w.t] + [x[(x > lo - 1) & (x < hi + 1)] for x in extra])
    lo, hi = float(knots.min()), float(knots.max())
    n = int(math.ceil((hi - lo) / SAMPLE_NS)) + 1
    return np.unique(np.concatenate([np.linspace(lo, hi, max(n, 2)), knots]))


def input_crossings(w: Pwl, rails: Rails, frame: Frame, fractions, direction: int) -> np.ndarray:
    """The times (ns) at which waveform w crosses each fraction of a stage's frame."""
    t = _sample(w, [rails.kapwr.t, rails.vpwr.t, rails.vgnd.t])
    p = frame.progress(w(t), t)
    return np.array([_crossing(t, p, f, direction) for f in fractions])


# ---------------------------------------------------------------------------------------------------
# One stage

@dataclass(frozen=True)
class StageResult:
    t_ref: float             # ns: the input's crossing of the input threshold (the stage's t = 0)
    slew_ns: float           # the input slew read in the stage's frame
    load_pf: float
    out_edge: str
    times: np.ndarray        # ns: the output's crossing of each of the side file's fractions
    output: Pwl              # volts on the global ground through those crossings


def step_stage(m: StageModel, rails: Rails, vin: Pwl, in_final, in_dir: int, load_of, where: str) -> StageResult:
    """Step one stage: its input waveform in (and the level it settles to, a function of time), its
    output's fraction crossings out. `load_of(t_ref)` gives its load (pF) once its t = 0 is known."""
    ws = m.ws
    out_dir = -in_dir if m.inverting else in_dir
    rail = rails.kapwr if m.rail == "KAPWR" else rails.vpwr
    frame = Frame(in_final, rail) if out_dir > 0 else Frame(rails.vgnd, in_final)
    fr = np.asarray(ws.fractions, float)
    kv = ws.kit
    edge_in = "rise" if in_dir > 0 else "fall"
    thr = (kv.input_threshold_pct_rise if in_dir > 0 else kv.input_threshold_pct_fall) / 100
    lo = (kv.slew_lower_threshold_pct_rise if in_dir > 0 else kv.slew_lower_threshold_pct_fall) / 100
    hi = (kv.slew_upper_threshold_pct_rise if in_dir > 0 else kv.slew_upper_threshold_pct_fall) / 100
    try:
        tin = input_crossings(vin, rails, frame, fr, in_dir)
        t_ref, slew = delay_and_transition(tin, fr, in_dir, thr, lo, hi, kv.slew_derate_from_library)
    except MeasureError as e:
        raise PredictError(f"{where}: the input in the stage's frame: {e}") from None
    slew_ns = slew      # delay_and_transition returns the input's own unit: ns here
    load = load_of(t_ref)
    out_edge = "rise" if out_dir > 0 else "fall"

    supplies = np.linspace(float(ws.supplies.min()), float(ws.supplies.max()), SUPPLY_POINTS)
    vmin, vmax = supplies[0], supplies[-1]
    try:
        table = np.array([m.crossing_times_ns(out_edge, v, slew_ns, load) for v in supplies])   # (V, F)
    except sf.OutsideAxis as e:
        raise PredictError(f"{where}: {e}") from None
    order = np.argsort(table[-1])                  # the fractions in the order the output crosses them
    ordered = table[:, order]
    ff = fr[order]
    full = _full_ramp(ws, slew_ns)
    anchor = min(-full / 2, float(ordered[:, 0].min()) - 1e-6)
    first = ordered[:, 0] - anchor                 # the first segment's stored duration at each supply

    def supply_at(ts):
        v = frame.span(ts)
        if v.min() < vmin - 1e-9 or v.max() > vmax + 1e-9:
            bad = v.min() if v.min() < vmin - 1e-9 else v.max()
            raise PredictError(f"{where}: the supply {bad:.4g} V while the stage switches is outside its side file's "
                               f"stored supplies, {vmin:g} to {vmax:g} V; the reader does not extrapolate")
        return v

    # the first segment: crossed at the rate 1 / (its stored duration at the supply of the instant)
    h = float(first.min()) / STEPS_PER_SEGMENT
    n = int(math.ceil(float(first.max()) / h)) + 2
    ts = t_ref + anchor + h * np.arange(n)
    progress = np.concatenate([[0.0], np.cumsum(0.5 * (1 / np.interp(supply_at(ts[1:]), supplies, first)
                                                       + 1 / np.interp(supply_at(ts[:-1]), supplies, first)) * h)])
    j = int(np.searchsorted(progress, 1.0))
    t = float(ts[j - 1] + h * (1.0 - progress[j - 1]) / (progress[j] - progress[j - 1]))
    done = [t]
    # the others: the output's own voltage (on the global ground, where its load holds it) moves at the rate the
    # stored waveforms give for the input's progress and the supply of the instant (drive_rates)
    q_of = (lambda p: p) if out_dir > 0 else (lambda p: 1.0 - p)
    qs = np.array([q_of(f) for f in ff])           # the output's progress at each crossing, rising
    rates = drive_rates(m, out_edge, supplies, load, order, in_dir, slew_ns)       # (K-1, V, DRIVE_POINTS)
    hmin = float(np.diff(ordered, axis=1).min()) / STEPS_PER_SEGMENT
    v_out = float(frame.low(t)) + ff[0] * float(frame.span(t)) + held_offset(m, rails, out_dir, slew_ns, load,
                                                                            t_ref + anchor)
    k = 1
    limit = t + 50 * float(ordered[:, -1].max() - ordered[:, 0].min()) + 1.0
    sign = 1.0 if out_dir > 0 else -1.0
    n_ff = len(ff)
    qs_l = qs.tolist()
    while k < n_ff:
        # the rails and the input on the next CHUNK steps, as plain floats
        ts = t + hmin * np.arange(CHUNK + 1)
        span_l, low_l, vin_l = frame.span(ts).tolist(), frame.low(ts).tolist(), vin(ts).tolist()
        for i in range(CHUNK):
            sv, g = span_l[i], low_l[i]
            if sv < vmin - 1e-9 or sv > vmax + 1e-9:
                raise PredictError(f"{where}: the supply {sv:.4g} V while the stage switches is outside its side "
                                   f"file's stored supplies, {vmin:g} to {vmax:g} V; the reader does not extrapolate")
            p_in = (vin_l[i] - g) / sv
            drive = min(max(p_in if in_dir > 0 else 1.0 - p_in, 0.0), 1.0)
            r = _lookup(rates[k - 1], supplies, sv, drive)
            q = q_of((v_out - g) / sv)
            v_next = v_out + sign * r * sv * hmin
            q_next = q_of((v_next - low_l[i + 1]) / span_l[i + 1])
            while k < n_ff and q_next >= qs_l[k]:
                frac = (qs_l[k] - q) / (q_next - q) if q_next > q else 1.0
                done.append(float(ts[i]) + frac * hmin)
                k += 1
            v_out = v_next
            if k >= n_ff:
                break
        t = float(ts[-1])
        if k < n_ff and t > limit:
            raise PredictError(f"{where}: the output did not reach its fraction {ff[k]:g} (the input's drive stays "
                               f"too low)")
    times = np.empty(fr.size)
    times[order] = done
    tt = np.array(done)
    volts = frame.low(tt) + ff * frame.span(tt)
    # the output before its first and after its last stored crossing: on to its rails at the same pace
    t0 = tt[0] - (tt[1] - tt[0]) * (ff[0] if out_dir > 0 else 1 - ff[0]) / abs(ff[1] - ff[0])
    t1 = tt[-1] + (tt[-1] - tt[-2]) * ((1 - ff[-1]) if out_dir > 0 else ff[-1]) / abs(ff[-1] - ff[-2])
    start = frame.low(t0) + (0.0 if out_dir > 0 else 1.0) * frame.span(t0)
    end = frame.low(t1) + (1.0 if out_dir > 0 else 0.0) * frame.span(t1)
    output = Pwl(np.concatenate([[t0], tt, [t1]]), np.concatenate([[start], volts, [end]]))
    return StageResult(t_ref, slew_ns, load, out_edge, times, output)


DRIVE_POINTS = 51


def held_offset(m: StageModel, rails: Rails, out_dir: int, slew_ns: float, load: float, until: float) -> float:
    """How far (V) the output, held at its rail before its edge, lags that rail at `until`: a held-high
    output follows the cell's rail, a held-low one VGND, through the holding device with the time constant
    of the other edge's tail (its last stored segment at the fastest stored slew: the output at full
    drive). Carried into the edge unchanged (the holding device is turning off)."""
    ws = m.ws
    fr = np.asarray(ws.fractions, float)
    rail = rails.kapwr if m.rail == "KAPWR" else rails.vpwr
    target = rail if out_dir < 0 else rails.vgnd
    other = "rise" if out_dir < 0 else "fall"
    knots = np.unique(np.concatenate([rails.kapwr.t, rails.vpwr.t, rails.vgnd.t]))
    start = float(knots.min())
    if not until > start:
        return 0.0
    v_sup = float(np.clip(rails.supply(m.rail, until), ws.supplies.min(), ws.supplies.max()))
    t = m.crossing_times_ns(other, v_sup, float(ws.slews.min()) * m.time_ns, load)
    order = np.argsort(t)
    tail = abs(float(t[order[-1]] - t[order[-2]]))
    q_mid = 0.5 * (max(fr[order[-1]], 1 - fr[order[-1]]) + max(fr[order[-2]], 1 - fr[order[-2]]))
    tau = (1 - q_mid) * tail / abs(float(fr[order[-1]] - fr[order[-2]]))
    n = int(math.ceil((until - start) / (tau / 20))) + 1
    ts = np.linspace(start, until, max(n, 2))
    goal = target(ts)
    v = float(goal[0])
    for k in range(1, ts.size):
        a = math.exp(-(ts[k] - ts[k - 1]) / tau)
        v = goal[k] + (v - goal[k]) * a
    return v - float(goal[-1])


def drive_rates(m: StageModel, out_edge: str, supplies: np.ndarray, load: float, order: np.ndarray,
                in_dir: int, slew_ns: float) -> np.ndarray:
    """The output's rate of progress (fraction of the rail per ns) on each segment between stored
    crossings, as a function of the supply and of the input's drive (its progress along its own edge, 0
    to 1), at the stage's load: read from the stored crossing times at every stored slew, where the
    input is a linear ramp whose progress at the segment's middle is known. Each segment's curve is then
    scaled so that at the stage's own slew it gives that slew's stored rate at that slew's drive: under a
    constant supply and a ramp input the stage then crosses close to its own stored times, while a drive
    that departs from the ramp's moves the rate as the other slews' waveforms say. Shape (segments,
    supplies, DRIVE_POINTS)."""
    ws = m.ws
    fr = np.asarray(ws.fractions, float)[order]
    kv = ws.kit
    thr = (kv.input_threshold_pct_rise if in_dir > 0 else kv.input_threshold_pct_fall) / 100
    drive_grid = np.linspace(0.0, 1.0, DRIVE_POINTS)
    slews = ws.slews * m.time_ns
    out = np.empty((fr.size - 1, supplies.size, DRIVE_POINTS))
    for iv, v in enumerate(supplies):
        t = m.at_stored_slews_ns(out_edge, v, load)[:, order]                                  # (slews, F)
        full = np.array([_full_ramp(ws, s) for s in slews])[:, None]
        mid = 0.5 * (t[:, 1:] + t[:, :-1])
        drive = np.clip((thr if in_dir > 0 else 1 - thr) + mid / full, 0.0, 1.0)
        rate = np.abs(np.diff(fr))[None, :] / np.diff(t, axis=1)
        for k in range(fr.size - 1):
            d, r = drive[:, k], rate[:, k]
            srt = np.argsort(d, kind="stable")
            d, r = d[srt], r[srt]
            ud = np.unique(d)
            ur = np.array([r[d == x].mean() for x in ud])
            out[k, iv] = np.interp(drive_grid, ud, ur) if ud.size > 1 else ur[0]
        own = m.crossing_times_ns(out_edge, v, slew_ns, load)[order]
        own_mid = 0.5 * (own[1:] + own[:-1])
        own_drive = np.clip((thr if in_dir > 0 else 1 - thr) + own_mid / _full_ramp(ws, slew_ns), 0.0, 1.0)
        own_rate = np.abs(np.diff(fr)) / np.diff(own)
        for k in range(fr.size - 1):
            out[k, iv] *= own_rate[k] / np.interp(own_drive[k], drive_grid, out[k, iv])
    return out


def _lookup(rate: np.ndarray, supplies: np.ndarray, v: float, drive: float) -> float:
    """Bilinear in supply and drive on the regular grids of drive_rates."""
    n = supplies.size
    x = (v - supplies[0]) / (supplies[-1] - supplies[0]) * (n - 1)
    i = min(max(int(x), 0), n - 2)
    a = x - i
    y = drive * (DRIVE_POINTS - 1)
    j = min(max(int(y), 0), DRIVE_POINTS - 2)
    b = y - j
    return float((1 - a) * ((1 - b) * rate[i, j] + b * rate[i, j + 1]) + a * ((1 - b) * rate[i + 1, j] + b * rate[i + 1, j + 1]))


def _full_ramp(ws: sf.WaveformSet, slew: float) -> float:
    kv = ws.kit
    return slew * kv.slew_derate_from_library / ((kv.slew_upper_threshold_pct_rise - kv.slew_lower_threshold_pct_rise) / 100)


def step_chain(case: ChainCase, stages: list[StageModel], chain: Chain) -> tuple[list[StageResult], list[float]]:
    """Every stage stepped in turn; each stage output's crossing of chain.level (ns from the input's)."""
    results, marks = [], []
    w, d = chain.vin, 1 if chain.rising else -1
    final = _const(chain.vin.v[-1])          # the ramp's end level
    for k, m in enumerate(stages):
        nxt = stages[k + 1] if k + 1 < len(stages) else None

        def load_of(t_ref, nxt=nxt):
            if nxt is None:
                return chain.load_pf
            try:
                return nxt.input_capacitance_pf(float(chain.rails.supply(nxt.rail, t_ref)))
            except sf.OutsideAxis as e:
                raise PredictError(f"case {case.id}: stage {k + 2}'s input capacitance: {e}") from None

        r = step_stage(m, chain.rails, w, final, d, load_of, f"case {case.id}: stage {k + 1} ({m.cell})")
        d = 1 if r.out_edge == "rise" else -1
        final = (chain.rails.kapwr if m.rail == "KAPWR" else chain.rails.vpwr) if d > 0 else chain.rails.vgnd
        try:
            marks.append(_crossing(r.output.t, r.output.v, chain.level, d))
        except MeasureError as e:
            raise PredictError(f"case {case.id}: stage {k + 1} output: {e}") from None
        results.append(r)
        w = r.output
    return results, marks


def predict(case: ChainCase, ctx: Context) -> Prediction:
    """Method (a) on the case's own stimulus (the one method (c) runs)."""
    from .transient import check_bounded, noisy_bench
    _, header, vnom = cells.corner_conditions(ctx.kit, case.corner)
    tm = check_bounded(case, ctx)
    stages = load_stages(case, ctx)
    results, marks = step_chain(case, stages, chain_of_bench(case, noisy_bench(case, tm, vnom), tm))
    return Prediction(case.id, METHOD, case.corner, case.input.edge, results[-1].out_edge, marks[-1], marks,
                      detail={"kind": ctx.kind, "vnom": vnom, "level_v": vnom / 2,
                              "side_files": [str(side_file_path(ctx.waveforms, s.cell, case.corner, s.ws.kind))
                                             for s in stages],
                              "stage_slews_ns": [r.slew_ns for r in results],
                              "stage_loads_pf": [r.load_pf for r in results]})
