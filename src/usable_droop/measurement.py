"""Measurement on the raw waveforms: threshold crossings, delay, transition, crossing times at fixed
fractions of the rail, input charge. NumPy only; linear interpolation between simulator points."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class MeasureError(RuntimeError):
    pass


def crossing(t: np.ndarray, v: np.ndarray, level: float, direction: int, after: float = -np.inf) -> float:
    """Time of the first crossing of `level` in `direction` (+1 rising, -1 falling) at or after `after`,
    interpolated linearly. Raises when there is none."""
    s = direction * (v - level)
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] >= after))[0]
    if k.size == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.6g} V "
                           f"after {after:.6g} s")
    i = int(k[0])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def crossings(t: np.ndarray, v: np.ndarray, level: float, after: float = -np.inf) -> list[tuple[float, int]]:
    """Every crossing of `level` at or after `after`: (time, +1 rising / -1 falling), interpolated
    linearly."""
    s = v - level
    out = []
    for i in np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]:
        if t[i + 1] < after:
            continue
        tc = float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
        out.append((tc, 1 if s[i + 1] >= 0 else -1))
    return out


def only_crossing(t: np.ndarray, v: np.ndarray, level: float, direction: int, after: float, what: str) -> float:
    """The single crossing of `level` at or after `after`, which must be in `direction`; raises naming
    `what` and every crossing found otherwise."""
    found = crossings(t, v, level, after)
    if len(found) != 1 or found[0][1] != direction:
        kinds = ", ".join(f"{'rise' if d > 0 else 'fall'} at {tc:.6g} s" for tc, d in found) or "none"
        raise MeasureError(f"{what}: expected one {'rising' if direction > 0 else 'falling'} crossing of "
                           f"{level:.4g} V after {after:.6g} s, found {kinds}")
    return found[0][0]


@dataclass
class Edge:
    """One input edge and the output's answer to it."""
    in_dir: int                  # +1 input rises, -1 falls
    out_dir: int                 # +1 output rises, -1 falls
    t_in: float                  # s: input crosses the input threshold
    times: np.ndarray            # s, relative to t_in: output crosses each fraction of the rail
    charge: float                # C drawn from the input source over the half window
    charge_to_threshold: float = float("nan")   # C drawn from it until the input crossed its threshold


def edge(t, vin, vout, iin, t_start: float, t_end: float, vswing_in: float, vlow: float, vhigh: float,
         in_dir: int, in_threshold: float, fractions, settle_frac: float) -> Edge:
    """Measure one half window [t_start, t_end]: input edge starting at t_start."""
    m = (t >= t_start) & (t <= t_end)
    tt, vi, vo = t[m], vin[m], vout[m]
    if tt.size < 10:
        raise MeasureError("half window holds under 10 points")
    rail = vhigh - vlow
    before = float(np.interp(t_start, t, vout))
    after = float(vo[-1])
    if abs(after - vlow) <= settle_frac * rail:
        end_level = vlow
    elif abs(after - vhigh) <= settle_frac * rail:
        end_level = vhigh
    else:
        raise MeasureError(f"output not settled at the end of the half window: {after:.4g} V "
                           f"(rails {vlow:.4g}, {vhigh:.4g})")
    if abs(before - (vhigh + vlow - end_level)) > settle_frac * rail:
        raise MeasureError(f"output did not start from the opposite rail: {before:.4g} V")
    out_dir = 1 if end_level == vhigh else -1
    t_in = crossing(tt, vi, in_threshold * vswing_in, in_dir, t_start)
    times = np.array([crossing(tt, vo, vlow + f * rail, out_dir, t_start) for f in fractions]) - t_in
    ii = iin[m]
    q = np.concatenate([[0.0], np.cumsum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))])
    charge = float(q[-1])
    return Edge(in_dir, out_dir, t_in, times, charge, float(np.interp(t_in, tt, q)))


def delay_and_transition(times: np.ndarray, fractions, out_dir: int, out_threshold: float,
                         slew_lower: float, slew_upper: float, derate: float) -> tuple[float, float]:
    """Delay (output at its threshold after the input at its) and transition (between the slew
    thresholds, divided by the library's slew derate) from the crossing times at fixed fractions.
    The thresholds must be among the fractions."""
    f = list(np.round(np.asarray(fractions, float), 12))
    try:
        d = times[f.index(round(out_threshold, 12))]
        lo, hi = times[f.index(round(slew_lower, 12))], times[f.index(round(slew_upper, 12))]
    except ValueError:
        raise MeasureError("a kit threshold is not among the stored fractions") from None
    tr = (hi - lo) if out_dir > 0 else (lo - hi)
    if tr <= 0:
        raise MeasureError("transition not positive: crossings out of order")
    return float(d), float(tr / derate)
