"""Independent reference runs: the cell at given points, on its own deck (templates/spice/reference.sp),
measured by ngspice's own `meas` statements (parsed from the log), not by usable_droop.measurement, and
sized by their own first pass, not by the sweep's results.

For each point and each input edge (rising, then falling), each a transient of its own that starts
from the DC operating point with the input at its starting value (the deck's own parameters and
`reset`, not the table runs' `alter`: a settled state reached by its own means, so that a history
effect in the table runs shows up as an error), it gives the output's edge and the times, after the
input crosses the kit's input threshold, at which the output crosses the requested fractions of the
rail.

Two passes, each one ngspice process over the points (`Plan`):
- the probe: a window guessed wide (twice the input ramp, 0.2 ns, and 80 ns per pF of load per half)
  at a coarse step (the window / [sweep] reference_probe_steps), which finds each output edge's
  crossings and so its transition and how long it takes; where an edge has not ended within it (a
  measure out of its interval, an output not settled within 5% of a rail), the probe runs again with
  window lengthened by 1, 2, 4 ns (its step with it), at most [sweep] settle_retries times;
- the reference: each point's half window cut to what its probed edges need (as the sweep's
  settled_half: the last crossing after the input's, and 1.5 times the span of the crossings for the
  tail; never shorter than the input ramp plus 0.2 ns), at a largest step of its faster probed edge's
  transition (between the kit's slew thresholds) / [sweep] reference_steps_per_transition.
The output must have settled within [sweep] settle_frac of its rail at the end of each half window of
the reference pass, or the runs fail (ReferenceError). How close this comes to a much finer fixed step
is measured by benchmarks/reference_accuracy.py and held by tests/test_reference.py.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config, decks, runs

MEAS_LINE = re.compile(r"^\s*(p\d+_[a-z0-9_]+)\s*=\s*([-+0-9.eE]+)", re.M)


class ReferenceError(RuntimeError):
    pass


@dataclass
class RefHalf:
    in_edge: str          # 'rise' | 'fall'
    out_edge: str         # 'rise' | 'fall'
    times: np.ndarray     # library time unit, per fraction
    charge: float = float("nan")   # C drawn from the input source over the half window (ngspice integ)


def _half_guess(deck: decks.ArcDeck, slew: float, load: float) -> float:
    """The probe's half window: wide for any roster cell (the cell's drive is not known yet)."""
    tr = slew * deck.ramp_factor * deck.time_scale
    return 2 * tr + 2e-10 + 80e-9 * (load * deck.cap_scale / 1e-12)


@dataclass(frozen=True)
class Plan:
    """How one point runs: its half window and its largest step (s)."""
    half: float
    tmax: float


def probe_plans(deck: decks.ArcDeck, points: list[tuple[float, float]]) -> list[Plan]:
    n = config.sweep()["reference_probe_steps"]
    return [Plan(h, 2 * h / n) for h in (_half_guess(deck, s, c) for s, c in points)]


def fitted_plan(deck: decks.ArcDeck, slew: float, probed: tuple["RefHalf", "RefHalf"], fractions,
                slew_fractions: tuple[float, float], in_threshold: tuple[float, float]) -> Plan:
    """A point's reference window and step from its probed edges (module docstring)."""
    cfg = config.sweep()
    tr = slew * deck.ramp_factor * deck.time_scale
    fr = [round(float(f), 12) for f in fractions]
    lo, hi = (fr.index(round(x, 12)) for x in slew_fractions)
    need, fastest = [], float("inf")
    for h, off in zip(probed, (in_threshold[0] * tr, (1 - in_threshold[1]) * tr)):   # each edge from t0
        t = h.times * deck.time_scale
        span = float(np.max(t) - np.min(t))
        need.append(off + float(np.max(t)) + 1.5 * span)
        fastest = min(fastest, abs(float(t[hi] - t[lo])))
    if not (np.isfinite(fastest) and fastest > 0):
        raise ReferenceError(f"probed transition {fastest!r} s is not positive")
    return Plan(max(max(need), tr + 2e-10), fastest / cfg["reference_steps_per_transition"])


def run_reference(deck: decks.ArcDeck, points: list[tuple[float, float]], fractions, folder: Path,
                  in_threshold: tuple[float, float], slew_fractions: tuple[float, float] = (0.2, 0.8),
                  plans: list[Plan] | None = None) -> list[tuple[RefHalf, RefHalf]]:
    """Every (slew, load) point: the probe, then the reference pass (module docstring). `plans` gives
    each point's window and step instead (one pass; a test's fixed step). `slew_fractions`: the kit's
    slew thresholds as fractions of the rail (each one of the configured fractions, at which the probe
    measures)."""
    folder = Path(folder)
    if plans is None:
        plans = probed_plans(deck, points, folder, in_threshold, slew_fractions)
    return run_pass(deck, points, fractions, folder, in_threshold, plans, config.sweep()["settle_frac"])


def probed_plans(deck: decks.ArcDeck, points: list[tuple[float, float]], folder: Path,
                 in_threshold: tuple[float, float], slew_fractions: tuple[float, float]) -> list[Plan]:
    """Each point's reference window and step from its probe (module docstring), the probe run in
    `folder`/probe<attempt>."""
    every = [float(f) for f in config.sweep()["fractions"]]      # they hold the kit's slew thresholds
    probe = probe_plans(deck, points)
    retries = config.sweep()["settle_retries"]
    for attempt in range(retries + 1):
        try:
            probed = run_pass(deck, points, every, Path(folder) / f"probe{attempt}", in_threshold, probe, 0.05)
            break
        except (runs.RunError, ReferenceError) as e:   # an edge not done within the guess: twice as long
            if attempt == retries:
                raise ReferenceError(f"{folder}: the probe's edges did not end within {retries} retries "
                                     f"of its window: {str(e).splitlines()[0]}") from None
            # Each retry adds 1, 2, 4 ns to every half window, not a doubling: what a wide guess lacks
            # is a cell's own delay, not the load's share (lpflow_isobufsrckapwr_16 at ss_100C_1v40,
            # 2026-12-18: 0.44 ns was too short for its output to settle at 3 fF; doubling every window
            # took the 3.3 pF point to 2.1 us, where ngspice's measure at the window's end found no point).
            extra = 1e-9 * 2 ** attempt
            probe = [Plan(p.half + extra, 2 * (p.half + extra) / config.sweep()["reference_probe_steps"])
                     for p in probe]
    return [fitted_plan(deck, s, p, every, slew_fractions, in_threshold) for (s, _), p in zip(points, probed)]


def run_pass(deck: decks.ArcDeck, points: list[tuple[float, float]], fractions, folder: Path,
             in_threshold: tuple[float, float], plans: list[Plan], settled: float) -> list[tuple[RefHalf, RefHalf]]:
    """One ngspice process over the points, each with its Plan; the output must lie within `settled`
    (a fraction of the rail) of a rail at the end of each half window."""
    rails = deck.rail_values()
    vin = deck.input_swing()
    vlow, vhigh = rails["vgnd"], rails[deck.hook.swept]
    blocks = []
    t0 = deck.t0
    edges = (("rise", in_threshold[0], 0.0, vin), ("fall", in_threshold[1], vin, 0.0))
    for k, ((s, c), pl) in enumerate(zip(points, plans)):
        half, tmax = pl.half, pl.tmax
        tr = s * deck.ramp_factor * deck.time_scale
        for hi, (in_edge, thr, va, vb) in enumerate(edges):
            meas = [decks.render("spice", "refmeas.sp", name=f"p{k}_h{hi}_f{fi}", vtrig=decks.fmt(thr * vin),
                                 td=decks.fmt(t0), in_edge=in_edge, vtarg=decks.fmt(vlow + f * (vhigh - vlow))).rstrip()
                    for fi, f in enumerate(fractions)]
            blocks.append(decks.render("spice", "refpoint.sp", index=k, in_edge=in_edge, slew=decks.fmt(s),
                                       load=decks.fmt(c), tr=decks.fmt(tr), va=decks.fmt(va), vb=decks.fmt(vb),
                                       cl=decks.fmt(c * deck.cap_scale), tmax=decks.fmt(tmax),
                                       tstop=decks.fmt(t0 + half), p=f"p{k}_h{hi}", t_start=decks.fmt(t0),
                                       t_end=decks.fmt(decks.before_end(t0 + half, tmax)), measures="\n".join(meas),
                                       raw="ref.raw").rstrip())
    s0, c0 = points[0]
    text = decks.render("spice", "reference.sp", cell=deck.cell, kind=deck.kind, related_pin=deck.related_pin,
                        pin=deck.pin, corner=deck.corner, rail=deck.hook.swept.upper(), supply=decks.fmt(deck.supply),
                        models=deck.models(), netlist=deck.netlist, temperature=decks.fmt(deck.temperature),
                        vin=decks.fmt(vin), t0=decks.fmt(t0), tr0=decks.fmt(s0 * deck.ramp_factor * deck.time_scale),
                        load0=decks.fmt(c0 * deck.cap_scale), rails=deck.rails_text(), ports=deck.hook.port_line(),
                        subckt=deck.subckt, points="\n".join(blocks))
    runs.run_deck(text, folder, expect_plots=2 * len(points), name="reference", raw="ref.raw")
    log = (Path(folder) / "reference.log").read_text(errors="replace")
    vals = {m.group(1): float(m.group(2)) for m in MEAS_LINE.finditer(log)}
    out = []
    for k in range(len(points)):
        halves = []
        for hi, in_edge in enumerate(("rise", "fall")):
            end = _need(vals, f"p{k}_h{hi}_v", folder)
            if abs(end - vlow) <= settled * (vhigh - vlow):
                out_edge = "fall"
            elif abs(end - vhigh) <= settled * (vhigh - vlow):
                out_edge = "rise"
            else:
                raise ReferenceError(f"{folder}: point {k} input {in_edge}: output not settled within {settled:g} "
                                     f"of a rail ({end:.4g} V)")
            times = np.array([_need(vals, f"p{k}_h{hi}_f{fi}", folder) for fi in range(len(fractions))])
            halves.append(RefHalf(in_edge, out_edge, times / deck.time_scale, _need(vals, f"p{k}_h{hi}_q", folder)))
        out.append(tuple(halves))
    return out


def _need(vals: dict, name: str, folder) -> float:
    if name not in vals:
        raise ReferenceError(f"{folder}: ngspice printed no value for measure {name}")
    return vals[name]

