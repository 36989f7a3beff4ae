"""The study's stimulus, as PWL knots for ngspice sources: linear input ramps, a clock, and the
trapezoidal KAPWR dips and VGND bumps of "Power Supply Noise Monitor for Signal Integrity Faults",
section 3 ("The waveforms of the dips are trapezoids put over the nominal V_DD and ground values").

Times are in seconds and volts in volts here; the case files' nanoseconds are converted by the callers.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..decks import fmt
from .cases import Trapezoid


class StimulusError(ValueError):
    pass


Knots = list[tuple[float, float]]


def pwl_text(knots: Knots) -> str:
    """The knots as the body of a PWL source. Times must rise strictly."""
    if not knots:
        raise StimulusError("a PWL source needs one knot or more")
    for (t0, _), (t1, _) in zip(knots, knots[1:]):
        if not t1 > t0:
            raise StimulusError(f"PWL times do not rise: {t0!r} then {t1!r}")
    if knots[0][0] < 0:
        raise StimulusError(f"PWL starts at a negative time {knots[0][0]!r}")
    return " ".join(f"{fmt(t)} {fmt(v)}" for t, v in knots)


def ramp(t50: float, full: float, v_from: float, v_to: float) -> Knots:
    """A linear ramp from v_from to v_to, 0-100% in `full` s, centred on its 50% crossing at t50."""
    if not full > 0:
        raise StimulusError(f"a ramp needs a positive 0-100% time, not {full!r}")
    a, b = t50 - full / 2, t50 + full / 2
    if a <= 0:
        raise StimulusError(f"the ramp would start at {a!r} s, not after t = 0")
    return [(0.0, v_from), (a, v_from), (b, v_to)]


def clock(first_start: float, ramp_s: float, period: float, cycles: int, vhigh: float) -> Knots:
    """`cycles` periods of a clock from 0 to vhigh: each rising ramp starts at first_start + k period,
    lasts ramp_s (0-100%), and the falling ramp starts half a period after the rising one."""
    if not (ramp_s > 0 and period > 4 * ramp_s and cycles >= 1 and first_start > 0):
        raise StimulusError(f"clock: ramp {ramp_s!r}, period {period!r}, cycles {cycles!r}, start {first_start!r}")
    knots: Knots = [(0.0, 0.0)]
    for k in range(cycles):
        t = first_start + k * period
        knots += [(t, 0.0), (t + ramp_s, vhigh), (t + period / 2, vhigh), (t + period / 2 + ramp_s, 0.0)]
    return knots


@dataclass(frozen=True)
class Placed:
    """A trapezoid placed in the run: its start is `reference` + trapezoid.start_ns (ns -> s)."""
    reference: float        # s
    trapezoid: Trapezoid


def trapezoids(base: float, sign: int, placed: list[Placed]) -> Knots:
    """A rail at `base` V with each placed trapezoid added (sign -1: a dip, +1: a bump). Trapezoids of
    amplitude 0 are left out; they may not overlap. A rail with none is the constant `base`."""
    active = sorted((p for p in placed if p.trapezoid.active), key=lambda p: p.reference + p.trapezoid.start_ns * 1e-9)
    knots: Knots = [(0.0, base)]
    for p in active:
        tr = p.trapezoid
        a = p.reference + tr.start_ns * 1e-9
        pts = [a, a + tr.rise_ns * 1e-9, a + (tr.rise_ns + tr.width_ns) * 1e-9, a + (tr.rise_ns + tr.width_ns + tr.fall_ns) * 1e-9]
        if not pts[0] > knots[-1][0]:
            raise StimulusError(f"trapezoid at {a!r} s starts before t = 0 or before the previous one ends")
        level = base + sign * tr.amplitude_v
        knots += [(pts[0], base), (pts[1], level)]
        if pts[2] > pts[1]:
            knots.append((pts[2], level))
        knots.append((pts[3], base))
    return knots


def end_time(reference: float, t: Trapezoid | None) -> float:
    """s: when a placed trapezoid is over (the reference when there is none)."""
    return reference if t is None or not t.active else reference + t.end_ns * 1e-9


def start_time(reference: float, t: Trapezoid | None) -> float:
    return reference if t is None or not t.active else reference + t.start_ns * 1e-9
