"""The study's stimulus (usable_droop.study.stimulus): PWL knots of trapezoids, ramps and the clock.
Times in seconds, volts in volts; trapezoid fields in ns as in the case files."""
from __future__ import annotations

import pytest

from usable_droop.study.cases import Trapezoid
from usable_droop.study.stimulus import Placed, StimulusError, clock, pwl_text, ramp, trapezoids

NS = 1e-9
T = 1e-21          # tolerance on knot times (s): far below any time step
V = 1e-12          # tolerance on knot levels (V)


def _assert_knots(got, want):
    assert len(got) == len(want), got
    for (tg, vg), (tw, vw) in zip(got, want):
        assert tg == pytest.approx(tw, abs=T, rel=0)
        assert vg == pytest.approx(vw, abs=V, rel=0)


def _rising(knots) -> bool:
    return all(b[0] > a[0] for a, b in zip(knots, knots[1:]))


# --- trapezoids ----------------------------------------------------------------------------------------

def test_dip_knots_at_exact_times_and_levels():
    tr = Trapezoid(start_ns=-0.05, rise_ns=0.02, width_ns=0.1, fall_ns=0.03, amplitude_v=0.1)
    k = trapezoids(1.8, -1, [Placed(1.0 * NS, tr)])
    a = 0.95 * NS
    _assert_knots(k, [(0.0, 1.8), (a, 1.8), (a + 0.02 * NS, 1.7), (a + 0.12 * NS, 1.7), (a + 0.15 * NS, 1.8)])


def test_bump_knots_at_exact_times_and_levels():
    tr = Trapezoid(start_ns=0.05, rise_ns=0.01, width_ns=0.2, fall_ns=0.04, amplitude_v=0.05)
    k = trapezoids(0.0, +1, [Placed(2.0 * NS, tr)])
    a = 2.05 * NS
    _assert_knots(k, [(0.0, 0.0), (a, 0.0), (a + 0.01 * NS, 0.05), (a + 0.21 * NS, 0.05), (a + 0.25 * NS, 0.0)])


def test_width_zero_gives_a_triangle_without_a_repeated_time():
    tr = Trapezoid(start_ns=0.0, rise_ns=0.02, width_ns=0.0, fall_ns=0.02, amplitude_v=0.1)
    k = trapezoids(1.8, -1, [Placed(1.0 * NS, tr)])
    _assert_knots(k, [(0.0, 1.8), (1.0 * NS, 1.8), (1.02 * NS, 1.7), (1.04 * NS, 1.8)])
    assert _rising(k)
    pwl_text(k)                        # accepted as a PWL body


def test_zero_amplitude_gives_a_constant_rail():
    tr = Trapezoid(start_ns=0.0, rise_ns=0.02, width_ns=0.1, fall_ns=0.02, amplitude_v=0.0)
    assert trapezoids(1.8, -1, [Placed(1.0 * NS, tr)]) == [(0.0, 1.8)]
    assert trapezoids(0.0, +1, []) == [(0.0, 0.0)]


def test_two_trapezoids_apart_in_either_order():
    t1 = Trapezoid(0.0, 0.02, 0.1, 0.02, 0.1)
    t2 = Trapezoid(0.0, 0.02, 0.1, 0.02, 0.05)
    p1, p2 = Placed(1.0 * NS, t1), Placed(2.0 * NS, t2)
    want = [(0.0, 1.8), (1.0 * NS, 1.8), (1.02 * NS, 1.7), (1.12 * NS, 1.7), (1.14 * NS, 1.8),
            (2.0 * NS, 1.8), (2.02 * NS, 1.75), (2.12 * NS, 1.75), (2.14 * NS, 1.8)]
    _assert_knots(trapezoids(1.8, -1, [p1, p2]), want)
    _assert_knots(trapezoids(1.8, -1, [p2, p1]), want)


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_trapezoids_are_refused(order):
    tr = Trapezoid(0.0, 0.02, 0.1, 0.02, 0.1)           # 0.14 ns long
    placed = [Placed(1.0 * NS, tr), Placed(1.1 * NS, tr)][::order]
    with pytest.raises(StimulusError, match="before the previous one ends"):
        trapezoids(1.8, -1, placed)


def test_a_trapezoid_starting_before_time_zero_is_refused():
    tr = Trapezoid(start_ns=-0.05, rise_ns=0.02, width_ns=0.1, fall_ns=0.02, amplitude_v=0.1)
    with pytest.raises(StimulusError, match="starts before t = 0"):
        trapezoids(1.8, -1, [Placed(0.02 * NS, tr)])


def test_a_trapezoid_starting_at_time_zero_is_refused():
    # the PWL already holds a knot at t = 0; a second one there would repeat the time
    tr = Trapezoid(start_ns=-0.05, rise_ns=0.02, width_ns=0.1, fall_ns=0.02, amplitude_v=0.1)
    with pytest.raises(StimulusError, match="starts before t = 0"):
        trapezoids(1.8, -1, [Placed(0.05 * NS, tr)])


# --- ramp ----------------------------------------------------------------------------------------------

def test_ramp_is_centred_on_t50_with_its_full_time():
    k = ramp(1.0 * NS, 0.1 * NS, 0.0, 1.8)
    _assert_knots(k, [(0.0, 0.0), (0.95 * NS, 0.0), (1.05 * NS, 1.8)])
    (_, _), (a, _), (b, _) = k
    assert (a + b) / 2 == pytest.approx(1.0 * NS, abs=T, rel=0)
    assert b - a == pytest.approx(0.1 * NS, abs=T, rel=0)


def test_falling_ramp():
    _assert_knots(ramp(2.0 * NS, 0.2 * NS, 1.8, 0.0), [(0.0, 1.8), (1.9 * NS, 1.8), (2.1 * NS, 0.0)])


@pytest.mark.parametrize("t50, full, match", [
    (1.0 * NS, 0.0, "positive 0-100% time"),
    (1.0 * NS, -0.1 * NS, "positive 0-100% time"),
    (0.05 * NS, 0.1 * NS, "not after t = 0"),          # would start at exactly 0
    (0.01 * NS, 0.1 * NS, "not after t = 0"),
])
def test_ramp_refusals(t50, full, match):
    with pytest.raises(StimulusError, match=match):
        ramp(t50, full, 0.0, 1.8)


# --- clock ---------------------------------------------------------------------------------------------

def test_clock_knots():
    k = clock(1.0 * NS, 0.05 * NS, 2.0 * NS, 2, 1.8)
    _assert_knots(k, [(0.0, 0.0),
                      (1.0 * NS, 0.0), (1.05 * NS, 1.8), (2.0 * NS, 1.8), (2.05 * NS, 0.0),
                      (3.0 * NS, 0.0), (3.05 * NS, 1.8), (4.0 * NS, 1.8), (4.05 * NS, 0.0)])
    assert _rising(k)


@pytest.mark.parametrize("args", [
    (1.0 * NS, 0.0, 2.0 * NS, 2),              # no ramp
    (1.0 * NS, 0.5 * NS, 2.0 * NS, 2),         # period not above 4 ramps
    (1.0 * NS, 0.05 * NS, 2.0 * NS, 0),        # no cycle
    (0.0, 0.05 * NS, 2.0 * NS, 2),             # starts at t = 0
])
def test_clock_refusals(args):
    with pytest.raises(StimulusError, match="clock"):
        clock(*args, 1.8)


# --- pwl_text ------------------------------------------------------------------------------------------

def test_pwl_text_of_rising_times():
    assert pwl_text([(0.0, 0.0), (1e-9, 1.8), (1.05e-9, 0.0)]) == "0 0 1e-09 1.8 1.05e-09 0"


@pytest.mark.parametrize("knots", [
    [(0.0, 0.0), (1e-9, 1.8), (1e-9, 0.0)],          # a repeated time
    [(0.0, 0.0), (2e-9, 1.8), (1e-9, 0.0)],          # a time going back
])
def test_pwl_text_refuses_times_that_do_not_rise(knots):
    with pytest.raises(StimulusError, match="do not rise"):
        pwl_text(knots)


def test_pwl_text_refuses_a_negative_start():
    with pytest.raises(StimulusError, match="negative time"):
        pwl_text([(-1e-12, 0.0), (1e-9, 1.8)])


def test_pwl_text_refuses_no_knots():
    with pytest.raises(StimulusError, match="one knot or more"):
        pwl_text([])
