"""The unseen-point gate's verdict (usable_droop.checks.unseen.judge) and its choice of points and supply.

The bound is the specification's, read from the project's configuration: |error| at most
max(unseen_rel * |reference|, unseen_abs_ns). Cases sit just past it and just within it, for each term of
the bound and for predictions above and below the reference."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from liberty_models import INV, kit_header, kit_lib
from usable_droop import config
from usable_droop.checks.unseen import (Miss, UnseenError, allowed, interval_supplies, judge,
                                        sidefile_points, sidefile_what, worst_by_interval)
from usable_droop.kit import kit_cell
from usable_droop.sweep import supplies
from usable_droop.tables import refine_axis, unseen_axis

LIM = config.limits()
REL, ABS = LIM["unseen_rel"], LIM["unseen_abs_ns"]
# A reference where the relative term governs (REL * ref = 20 * ABS) and one where the absolute term does
# (REL * ref = ABS / 10).
REF_REL_TERM = 20 * ABS / REL
REF_ABS_TERM = 0.1 * ABS / REL
STEP = 1e-3          # "just past": 0.1% of the allowed error beyond it, or within it


def test_terms_govern_where_intended():
    assert REL * REF_REL_TERM > ABS and allowed(np.array([REF_REL_TERM]))[0] == pytest.approx(REL * REF_REL_TERM)
    assert REL * REF_ABS_TERM < ABS and allowed(np.array([REF_ABS_TERM]))[0] == pytest.approx(ABS)
    assert allowed(np.array([-REF_REL_TERM]))[0] == pytest.approx(REL * REF_REL_TERM)


@pytest.mark.parametrize("ref,term", [(REF_REL_TERM, "relative"), (REF_ABS_TERM, "absolute")], ids=["rel", "abs"])
@pytest.mark.parametrize("sign", [+1.0, -1.0], ids=["above", "below"])
@pytest.mark.parametrize("side", [+1.0, -1.0], ids=["just_past", "just_within"])
def test_single_point_just_past_and_within_the_bound(ref, term, sign, side):
    bound = REL * ref if term == "relative" else ABS
    pred = ref + sign * bound * (1 + side * STEP)
    m = judge("t", [pred], [ref], [(0.1, 0.01)])
    assert m.worst_ratio == pytest.approx(1 + side * STEP, rel=1e-9)
    assert m.passed is (side < 0)
    assert m.at == (0.1, 0.01) and m.points == 1
    assert m.worst_abs == pytest.approx(bound * (1 + side * STEP), rel=1e-9)


@pytest.mark.parametrize("ref,term", [(REF_REL_TERM, "relative"), (REF_ABS_TERM, "absolute")], ids=["rel", "abs"])
@pytest.mark.parametrize("sign", [+1.0, -1.0], ids=["above", "below"])
def test_one_point_fails_among_many_passing(ref, term, sign):
    """Twenty points within the bound (alternately above and below), one just past it."""
    n, bad = 21, 13
    refs = ref * (1 + 0.01 * np.arange(n))
    bounds = np.maximum(REL * refs, ABS)
    pred = refs + bounds * 0.9 * np.where(np.arange(n) % 2 == 0, 1.0, -1.0)
    pred[bad] = refs[bad] + sign * bounds[bad] * (1 + STEP)
    where = [(float(k), float(2 * k)) for k in range(n)]
    m = judge("t", pred, refs, where)
    assert not m.passed
    assert m.at == where[bad] and m.worst_ratio == pytest.approx(1 + STEP, rel=1e-9)
    good = pred.copy()
    good[bad] = refs[bad] + sign * bounds[bad] * (1 - STEP)
    assert judge("t", good, refs, where).passed


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_on_unequal_inputs_both_orders(order):
    """Ratios 0.2, 0.9, 0.5 of the bound (and 1.3 for the failing set): the verdict takes the greatest."""
    refs = np.array([REF_REL_TERM, REF_ABS_TERM, 2 * REF_REL_TERM])
    bounds = np.maximum(REL * refs, ABS)
    where = [(1.0, 1.0), (2.0, 2.0), (3.0, 3.0)]
    for ratios, worst in (([0.2, 0.9, 0.5], 0.9), ([0.2, 1.3, 0.5], 1.3)):
        r = np.array(ratios)
        p = refs + r * bounds * np.array([1.0, -1.0, 1.0])
        k = int(np.argmax(r))
        if order == "reversed":
            refs_o, p_o, where_o = refs[::-1], p[::-1], where[::-1]
        else:
            refs_o, p_o, where_o = refs, p, where
        m = judge("t", p_o, refs_o, where_o)
        assert m.worst_ratio == pytest.approx(worst, rel=1e-9)
        assert m.at == where[k]
        assert m.passed is (worst <= 1.0)
        err = np.abs(p - refs)
        assert m.worst_abs == pytest.approx(err.max(), rel=1e-12) and m.worst_abs > err.min()
        rel = err / refs
        assert m.worst_rel == pytest.approx(rel.max(), rel=1e-12) and m.worst_rel > rel.min()


def test_shape_mismatch_raises():
    with pytest.raises(UnseenError):
        judge("t", [1.0, 2.0], [1.0], [(0, 0)])
    with pytest.raises(UnseenError):
        judge("t", [], [], [])
    with pytest.raises(UnseenError):
        judge("t", np.ones((2, 2)), np.ones(4), [(0, 0)] * 4)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
@pytest.mark.parametrize("where_bad", ["predicted", "reference"])
def test_non_finite_raises(bad, where_bad):
    p, r = np.array([1.0, 1.0, 1.0]), np.array([1.0, 1.0, 1.0])
    (p if where_bad == "predicted" else r)[1] = bad
    with pytest.raises(UnseenError):
        judge("t", p, r, [(0, 0)] * 3)


# --- points and supply -----------------------------------------------------------------------------
def _kit_axes():
    t = kit_cell(kit_lib(), INV).arcs[0].tables["cell_rise"]
    s = config.sweep()["refine"]
    return refine_axis(t.index_1, s), refine_axis(t.index_2, s)


def _covers_every_interval(values: list[float], axis: np.ndarray) -> bool:
    hit = set()
    for v in values:
        k = int(np.searchsorted(axis, v)) - 1
        assert 0 <= k < axis.size - 1 and axis[k] < v < axis[k + 1], f"{v} is not strictly inside an interval"
        hit.add(k)
    return hit == set(range(axis.size - 1))


def test_sidefile_points_cover_every_interval_of_the_kit_grid():
    slews, loads = _kit_axes()
    ch = SimpleNamespace(slews=slews, loads=loads, supplies=supplies(kit_header().voltage))
    pts = sidefile_points(ch)
    assert _covers_every_interval([s for s, _ in pts], slews)
    assert _covers_every_interval([c for _, c in pts], loads)
    # the last interval of each axis is probed
    assert any(slews[-2] < s < slews[-1] for s, _ in pts) and any(loads[-2] < c < loads[-1] for _, c in pts)
    # each point is an unseen point (on the unseen axes), not a table point
    su, lu = unseen_axis(slews), unseen_axis(loads)
    assert all(np.any(np.isclose(s, su)) and np.any(np.isclose(c, lu)) for s, c in pts)
    assert len(set(pts)) == len(pts)


@pytest.mark.parametrize("n_slew,n_load", [(4, 7), (7, 4)])
def test_sidefile_points_cover_every_interval_of_unequal_axes(n_slew, n_load):
    """Axes of different lengths (the sweep accepts slew and load axes of its caller): every interval of
    both axes, the last included, must still be probed."""
    slews, loads = _kit_axes()
    slews = slews[: 2 * n_slew - 1]
    loads = loads[: 2 * n_load - 1]
    ch = SimpleNamespace(slews=slews, loads=loads, supplies=supplies(kit_header().voltage))
    pts = sidefile_points(ch)
    assert _covers_every_interval([s for s, _ in pts], slews)
    assert _covers_every_interval([c for _, c in pts], loads)


def test_every_supply_interval_is_drawn_strictly_inside_with_a_fixed_seed():
    sup = supplies(kit_header().voltage)
    ch = SimpleNamespace(slews=None, loads=None, supplies=sup)
    got = interval_supplies(ch)
    assert len(got) == sup.size - 1
    for (hi, lo, v), a, b in zip(got, sup[:-1], sup[1:]):
        assert (hi, lo) == (a, b) and lo + 0.2 * (hi - lo) <= v <= lo + 0.8 * (hi - lo)
        assert not np.any(np.isclose(v, sup, rtol=0, atol=1e-6))        # never a stored supply
    assert interval_supplies(ch) == got                                  # the same draw every time
    # in both orders of the supplies, the same intervals
    assert interval_supplies(SimpleNamespace(supplies=sup[::-1])) == got


def _interval_misses(ratios: dict[str, float]) -> list[Miss]:
    """Side-file figures of arc A->Y, one per interval (label -> its worst ratio), every edge and fraction
    at that ratio."""
    out = []
    for label, r in ratios.items():
        lo, hi = (float(x) for x in label.split(" to "))
        for oe in ("rise", "fall"):
            for f in (0.1, 0.5, 0.9):
                out.append(Miss(sidefile_what("A->Y", oe, f, hi, lo, 0.5 * (hi + lo)), r, 0.0, 0.0, (0.1, 0.01), 4))
    return out


@pytest.mark.parametrize("bad", [0, 1, 2, 3])
@pytest.mark.parametrize("side", ["just past", "just inside"])
def test_one_supply_interval_fails_while_the_others_pass(bad, side):
    """Four intervals at 0.9999 of the bound, one of them moved just past it (1.0001) or left just
    inside: only that one fails, and its worst ratio is reported as its own."""
    labels = ["1.700 to 1.800", "1.600 to 1.700", "1.500 to 1.600", "1.400 to 1.500"]
    ratios = {lab: (1.0001 if (k == bad and side == "just past") else 0.9999) for k, lab in enumerate(labels)}
    got = worst_by_interval(_interval_misses(ratios))
    assert sorted(got) == sorted(f"A->Y {lab} V" for lab in labels)
    for k, lab in enumerate(labels):
        w, ok = got[f"A->Y {lab} V"]
        assert w == pytest.approx(ratios[lab])
        assert ok is not (k == bad and side == "just past")


def test_the_worst_of_an_interval_is_its_greatest_ratio_in_either_order():
    ms = _interval_misses({"1.700 to 1.800": 0.3}) + _interval_misses({"1.700 to 1.800": 0.7})
    for seq in (ms, ms[::-1]):
        assert worst_by_interval(seq)["A->Y 1.700 to 1.800 V"] == (0.7, True)


