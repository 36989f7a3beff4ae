"""Measurement (usable_droop.measurement) on synthetic piecewise-linear waveforms with exact answers.

Every breakpoint of the waveforms lies on a sample, so linear interpolation between samples is exact and
the answers below follow from the breakpoints by the line equation, written out in each test. Thresholds are the kit's (read from its
Liberty header); the fractions are the project's (config)."""
from __future__ import annotations

import numpy as np
import pytest

from liberty_models import kit_header
from usable_droop import config
from usable_droop.measurement import MeasureError, crossing, crossings, delay_and_transition, edge, only_crossing

NS = 1e-9
FRACTIONS = config.sweep()["fractions"]


def pwl(t: np.ndarray, points: list[tuple[float, float]]) -> np.ndarray:
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


# --- crossing() ------------------------------------------------------------------------------------
T = np.linspace(0.0, 10.0, 101)          # 0.1 steps; breakpoints below are on samples


def test_rising_crossing_exact():
    v = pwl(T, [(0, 0.0), (2, 0.0), (4, 2.0), (10, 2.0)])
    assert crossing(T, v, 0.5, +1) == pytest.approx(2.5, abs=1e-12)
    assert crossing(T, v, 1.5, +1) == pytest.approx(3.5, abs=1e-12)


def test_falling_crossing_exact():
    v = pwl(T, [(0, 2.0), (3, 2.0), (7, 0.0), (10, 0.0)])
    assert crossing(T, v, 1.5, -1) == pytest.approx(4.0, abs=1e-12)
    assert crossing(T, v, 0.5, -1) == pytest.approx(6.0, abs=1e-12)


def test_direction_is_respected():
    """A pulse rises through 1.0 at 2.5 and falls through it at 7.5: each direction finds its own."""
    v = pwl(T, [(0, 0.0), (2, 0.0), (3, 2.0), (7, 2.0), (8, 0.0), (10, 0.0)])
    assert crossing(T, v, 1.0, +1) == pytest.approx(2.5, abs=1e-12)
    assert crossing(T, v, 1.0, -1) == pytest.approx(7.5, abs=1e-12)


def test_after_skips_earlier_crossings():
    """Two rising edges through 1.0, at 1.5 and at 6.5; `after` picks the second."""
    v = pwl(T, [(0, 0.0), (1, 0.0), (2, 2.0), (4, 2.0), (5, 0.0), (6, 0.0), (7, 2.0), (10, 2.0)])
    assert crossing(T, v, 1.0, +1) == pytest.approx(1.5, abs=1e-12)
    assert crossing(T, v, 1.0, +1, after=3.0) == pytest.approx(6.5, abs=1e-12)
    assert crossing(T, v, 1.0, +1, after=1.45) == pytest.approx(1.5, abs=1e-12)


def test_crossings_lists_every_crossing_with_its_direction():
    """A pulse through 1.0: up at 2.5, down at 7.5; `after` drops the first."""
    v = pwl(T, [(0, 0.0), (2, 0.0), (3, 2.0), (7, 2.0), (8, 0.0), (10, 0.0)])
    assert crossings(T, v, 1.0) == [pytest.approx((2.5, 1), abs=1e-12), pytest.approx((7.5, -1), abs=1e-12)]
    assert crossings(T, v, 1.0, after=5.0) == [pytest.approx((7.5, -1), abs=1e-12)]


def test_only_crossing_one_in_its_direction():
    v = pwl(T, [(0, 0.0), (2, 0.0), (4, 2.0), (10, 2.0)])
    assert only_crossing(T, v, 1.0, +1, 0.0, "out") == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("points, direction, found", [
    ([(0, 0.0), (2, 0.0), (3, 2.0), (7, 2.0), (8, 0.0), (10, 0.0)], +1, "rise at 2.5 s, fall at 7.5 s"),  # two
    ([(0, 2.0), (3, 2.0), (7, 0.0), (10, 0.0)], +1, "fall at 5 s"),                                         # wrong way
    ([(0, 0.0), (10, 0.9)], +1, "none"),                                                                     # none
])
def test_only_crossing_refuses_other_than_one_in_its_direction(points, direction, found):
    with pytest.raises(MeasureError, match=f"stage 2 output: expected one rising crossing.*found {found}"):
        only_crossing(T, pwl(T, points), 1.0, direction, 0.0, "stage 2 output")


def test_no_crossing_raises():
    v = pwl(T, [(0, 0.0), (2, 0.0), (4, 2.0), (10, 2.0)])
    with pytest.raises(MeasureError):
        crossing(T, v, 2.5, +1)                  # never reaches the level
    with pytest.raises(MeasureError):
        crossing(T, v, 1.0, -1)                  # never falls
    with pytest.raises(MeasureError):
        crossing(T, v, 1.0, +1, after=5.0)       # the only crossing is before `after`


# --- edge() ----------------------------------------------------------------------------------------
VDD = 1.5   # a rail for the synthetic waveforms, chosen here (not a kit value)
TE = np.linspace(0.0, 1.0, 1001) * NS    # 1 ps samples


def _in_threshold():
    h = kit_header()
    return h.input_threshold_pct_rise / 100, h.input_threshold_pct_fall / 100


def _exact_times(fractions, t_hi, v_hi, t_lo, v_lo, t_in):
    """Crossing times of each fraction of the rail on a straight segment (t_hi, v_hi) -> (t_lo, v_lo)."""
    out = []
    for f in fractions:
        lvl = f * VDD
        out.append(t_hi + (lvl - v_hi) * (t_lo - t_hi) / (v_lo - v_hi) - t_in)
    return np.array(out)


def test_edge_falling_output_with_overshoot_above_the_rail():
    """Input rises 0.10 -> 0.20 ns; the output first kicks up to VDD + 0.4 V (Miller coupling) at 0.15 ns,
    then falls linearly to 0 V at 0.35 ns. Every crossing lies on the falling segment."""
    thr, _ = _in_threshold()
    vin = pwl(TE, [(0, 0), (0.10 * NS, 0), (0.20 * NS, VDD), (1 * NS, VDD)])
    vout = pwl(TE, [(0, VDD), (0.10 * NS, VDD), (0.15 * NS, VDD + 0.4), (0.35 * NS, 0.0), (1 * NS, 0.0)])
    iin = np.full_like(TE, 2e-6)
    e = edge(TE, vin, vout, iin, 0.05 * NS, 0.95 * NS, VDD, 0.0, VDD, +1, thr, FRACTIONS, 0.01)
    t_in = 0.10 * NS + thr * 0.10 * NS
    assert e.in_dir == +1 and e.out_dir == -1
    assert e.t_in == pytest.approx(t_in, rel=1e-9)
    expected = _exact_times(FRACTIONS, 0.15 * NS, VDD + 0.4, 0.35 * NS, 0.0, t_in)
    assert e.times == pytest.approx(expected, rel=1e-9, abs=1e-18)
    assert np.all(np.diff(e.times) < 0)          # higher fractions are crossed first on a falling edge
    assert e.charge == pytest.approx(2e-6 * 0.90 * NS, rel=1e-9)


def test_edge_rising_output_with_undershoot_below_ground():
    """Input falls 0.10 -> 0.30 ns; the output first dips to -0.3 V at 0.12 ns, then rises linearly to VDD
    at 0.42 ns."""
    _, thr = _in_threshold()
    vin = pwl(TE, [(0, VDD), (0.10 * NS, VDD), (0.30 * NS, 0), (1 * NS, 0)])
    vout = pwl(TE, [(0, 0.0), (0.10 * NS, 0.0), (0.12 * NS, -0.3), (0.42 * NS, VDD), (1 * NS, VDD)])
    iin = np.zeros_like(TE)
    e = edge(TE, vin, vout, iin, 0.05 * NS, 0.95 * NS, VDD, 0.0, VDD, -1, thr, FRACTIONS, 0.01)
    t_in = 0.10 * NS + (1 - thr) * 0.20 * NS
    assert e.out_dir == +1
    assert e.t_in == pytest.approx(t_in, rel=1e-9)
    expected = _exact_times(FRACTIONS, 0.12 * NS, -0.3, 0.42 * NS, VDD, t_in)
    assert e.times == pytest.approx(expected, rel=1e-9, abs=1e-18)
    assert np.all(np.diff(e.times) > 0)


def test_edge_unsettled_output_raises():
    """The output is still at mid-rail at the end of the half window."""
    thr, _ = _in_threshold()
    vin = pwl(TE, [(0, 0), (0.10 * NS, 0), (0.20 * NS, VDD), (1 * NS, VDD)])
    vout = pwl(TE, [(0, VDD), (0.10 * NS, VDD), (0.95 * NS, 0.5 * VDD), (1 * NS, 0.4 * VDD)])
    with pytest.raises(MeasureError, match="not settled"):
        edge(TE, vin, vout, np.zeros_like(TE), 0.05 * NS, 0.95 * NS, VDD, 0.0, VDD, +1, thr, FRACTIONS, 0.01)


def test_edge_just_outside_the_settle_band_raises_and_inside_passes():
    thr, _ = _in_threshold()
    settle = 0.01
    vin = pwl(TE, [(0, 0), (0.10 * NS, 0), (0.20 * NS, VDD), (1 * NS, VDD)])
    for end, ok in ((settle * VDD * 1.01, False), (settle * VDD * 0.99, True)):
        vout = pwl(TE, [(0, VDD), (0.10 * NS, VDD), (0.30 * NS, end), (1 * NS, end)])
        args = (TE, vin, vout, np.zeros_like(TE), 0.05 * NS, 0.95 * NS, VDD, 0.0, VDD, +1, thr, FRACTIONS, settle)
        if ok:
            edge(*args)
        else:
            with pytest.raises(MeasureError):
                edge(*args)


def test_edge_not_starting_from_the_opposite_rail_raises():
    thr, _ = _in_threshold()
    vin = pwl(TE, [(0, 0), (0.10 * NS, 0), (0.20 * NS, VDD), (1 * NS, VDD)])
    vout = pwl(TE, [(0, 0.5 * VDD), (0.10 * NS, 0.5 * VDD), (0.30 * NS, 0.0), (1 * NS, 0.0)])
    with pytest.raises(MeasureError, match="opposite rail"):
        edge(TE, vin, vout, np.zeros_like(TE), 0.05 * NS, 0.95 * NS, VDD, 0.0, VDD, +1, thr, FRACTIONS, 0.01)


# --- delay_and_transition() ------------------------------------------------------------------------
def _kit_thresholds(edge_name: str):
    h = kit_header()
    return (getattr(h, f"output_threshold_pct_{edge_name}") / 100,
            getattr(h, f"slew_lower_threshold_pct_{edge_name}") / 100,
            getattr(h, f"slew_upper_threshold_pct_{edge_name}") / 100, h.slew_derate_from_library)


def _times_linear(out_dir: int, t_start: float, duration: float) -> np.ndarray:
    """Crossing times of a straight output edge over the whole rail: fraction f at t_start + f*duration
    (rising) or t_start + (1 - f)*duration (falling)."""
    f = np.asarray(FRACTIONS, float)
    return t_start + (f if out_dir > 0 else 1 - f) * duration


@pytest.mark.parametrize("out_dir,name", [(+1, "rise"), (-1, "fall")])
def test_delay_and_transition_both_edges(out_dir, name):
    thr, lo, hi, derate = _kit_thresholds(name)
    times = _times_linear(out_dir, 0.03, 0.4)
    d, tr = delay_and_transition(times, FRACTIONS, out_dir, thr, lo, hi, derate)
    exp_d = 0.03 + (thr if out_dir > 0 else 1 - thr) * 0.4
    assert d == pytest.approx(exp_d, rel=1e-12)
    assert tr == pytest.approx((hi - lo) * 0.4 / derate, rel=1e-12)
    assert tr > 0


@pytest.mark.parametrize("out_dir,name", [(+1, "rise"), (-1, "fall")])
def test_derate_divides_the_transition(out_dir, name):
    thr, lo, hi, derate = _kit_thresholds(name)
    times = _times_linear(out_dir, 0.0, 0.5)
    _, tr1 = delay_and_transition(times, FRACTIONS, out_dir, thr, lo, hi, derate)
    _, tr2 = delay_and_transition(times, FRACTIONS, out_dir, thr, lo, hi, 0.6 * derate)
    d3, tr3 = delay_and_transition(times, FRACTIONS, out_dir, thr, lo, hi, 2.5)
    assert tr2 == pytest.approx(tr1 / 0.6, rel=1e-12)
    assert tr3 == pytest.approx((hi - lo) * 0.5 / 2.5, rel=1e-12)
    assert d3 == pytest.approx((thr if out_dir > 0 else 1 - thr) * 0.5, rel=1e-12)


def test_delay_reads_the_threshold_crossing_not_a_neighbour():
    """Distinct, unevenly spaced times: the delay is the time stored at the threshold's own fraction."""
    thr, lo, hi, derate = _kit_thresholds("rise")
    times = np.cumsum(np.arange(1, len(FRACTIONS) + 1) * 0.01)
    f = list(np.round(FRACTIONS, 12))
    d, tr = delay_and_transition(times, FRACTIONS, +1, thr, lo, hi, derate)
    assert d == times[f.index(round(thr, 12))]
    assert tr == pytest.approx((times[f.index(round(hi, 12))] - times[f.index(round(lo, 12))]) / derate)


def test_threshold_missing_from_fractions_raises():
    thr, lo, hi, derate = _kit_thresholds("rise")
    keep = [k for k, f in enumerate(FRACTIONS) if not np.isclose(f, thr)]
    fr = [FRACTIONS[k] for k in keep]
    times = _times_linear(+1, 0.0, 0.5)[keep]
    with pytest.raises(MeasureError, match="not among"):
        delay_and_transition(times, fr, +1, thr, lo, hi, derate)
    keep = [k for k, f in enumerate(FRACTIONS) if not np.isclose(f, hi)]
    with pytest.raises(MeasureError, match="not among"):
        delay_and_transition(_times_linear(+1, 0.0, 0.5)[keep], [FRACTIONS[k] for k in keep], +1, thr, lo, hi,
                             derate)


@pytest.mark.parametrize("out_dir,name", [(+1, "rise"), (-1, "fall")])
def test_out_of_order_crossings_raise(out_dir, name):
    """Times of the other edge's order (a rising output stored as falling, and the reverse)."""
    thr, lo, hi, derate = _kit_thresholds(name)
    times = _times_linear(-out_dir, 0.0, 0.5)
    with pytest.raises(MeasureError, match="out of order"):
        delay_and_transition(times, FRACTIONS, out_dir, thr, lo, hi, derate)
