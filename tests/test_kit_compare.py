"""The kit gate's arithmetic (usable_droop.checks.kit_compare) on synthetic tables.

The kit side is the kit's own arc of lpflow_clkinvkapwr_1 at tt (read with usable_droop.kit). Our side is
built on the refined grid (every kit point kept, geometric midpoints added) with chosen relative errors
on the kit's points and absurd values on the added points, which the gate must ignore. Limits are the
specification's, read from the project's configuration."""
from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from liberty_models import INV, kit_lib
from usable_droop import config
from usable_droop.checks.kit_compare import (KitCompareError, compare_arc, histogram, limit_for, match_arcs,
                                             median_abs, relative_errors)
from usable_droop.kit import TABLE_NAMES, KitArc, kit_cell
from usable_droop.tables import ArcModel, Table, refine_axis

STEP = 1e-4          # "just past the limit": this far on either side of it


def kit_arc() -> KitArc:
    arcs = kit_cell(kit_lib(), INV).arcs
    assert len(arcs) == 1
    return arcs[0]


def ours_on_refined(kit: Table, errors: np.ndarray) -> Table:
    """Our table on the refined grid: kit * (1 + error) on the kit's points, 1000 elsewhere."""
    i1, i2 = refine_axis(kit.index_1, 1), refine_axis(kit.index_2, 1)
    v = np.full((i1.size, i2.size), 1000.0)
    v[::2, ::2] = kit.values * (1.0 + np.asarray(errors, float))
    return Table(i1, i2, v)


def ours_arc(kit: KitArc, errors: dict[str, np.ndarray]) -> ArcModel:
    return ArcModel(kit.related_pin, kit.pin, kit.timing_sense, kit.timing_type,
                    {n: ours_on_refined(kit.tables[n], errors[n]) for n in TABLE_NAMES})


def spread(shape, median: float, sign: float = 1.0) -> np.ndarray:
    """Errors with |median| `median`: half the points well below it, half well above, one at it."""
    n = int(np.prod(shape))
    assert n % 2 == 1
    e = np.empty(n)
    e[: n // 2] = 0.3 * median
    e[n // 2] = median
    e[n // 2 + 1:] = 2.5 * median
    return sign * e.reshape(shape)


def test_kit_table_is_kit_like():
    k = kit_arc()
    assert set(TABLE_NAMES) <= set(k.tables)
    t = k.tables["cell_rise"]
    assert t.values.shape == (t.index_1.size, t.index_2.size) and np.all(t.values != 0)


def test_limits_are_the_configured_ones():
    lim = config.limits()
    assert limit_for("plain") == lim["kit_median_plain"]
    assert limit_for("extracted") == lim["kit_median_extracted"]
    with pytest.raises(KitCompareError):
        limit_for("layout")


def test_relative_errors_read_only_the_kit_points():
    k = kit_arc().tables["cell_fall"]
    e = np.linspace(-0.3, 0.4, k.values.size).reshape(k.values.shape)
    got = relative_errors(ours_on_refined(k, e), k)
    assert got == pytest.approx(e, abs=1e-12)


@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("sign", [+1.0, -1.0], ids=["ours_high", "ours_low"])
@pytest.mark.parametrize("side", [+1.0, -1.0], ids=["just_past", "just_within"])
def test_median_just_past_and_within_the_limit(kind, sign, side):
    """Every table's median |error| at limit +- STEP; ours above the kit (positive errors) and below."""
    limit = limit_for(kind)
    k = kit_arc()
    med = limit + side * STEP
    errs = {n: spread(k.tables[n].values.shape, med, sign) for n in TABLE_NAMES}
    verdicts = compare_arc(INV, ours_arc(k, errs), k, limit)
    assert [v.table for v in verdicts] == list(TABLE_NAMES)
    for v in verdicts:
        assert v.median == pytest.approx(med, abs=1e-12)
        assert v.signed_median == pytest.approx(sign * med, abs=1e-12)
        assert v.limit == limit
        assert v.passed is (side < 0)


@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("sign", [+1.0, -1.0], ids=["ours_high", "ours_low"])
@pytest.mark.parametrize("failing", TABLE_NAMES)
def test_one_table_fails_while_three_pass(kind, sign, failing):
    limit = limit_for(kind)
    k = kit_arc()
    errs = {n: spread(k.tables[n].values.shape, limit + (STEP if n == failing else -STEP), sign)
            for n in TABLE_NAMES}
    verdicts = {v.table: v for v in compare_arc(INV, ours_arc(k, errs), k, limit)}
    assert [n for n, v in verdicts.items() if not v.passed] == [failing]


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_median_and_worst_on_unequal_errors(order):
    """|errors|: 24 at 0.05 (signed -), one at 0.2, 23 at 0.7, one at 0.8; the median is 0.2, neither the
    least (0.05) nor the greatest (0.8), and the worst is 0.8 at its own kit point, in both orders."""
    k = kit_arc()
    t = k.tables["rise_transition"]
    n = t.values.size
    assert n == 49
    flat = np.array([-0.05] * 24 + [0.2] + [0.7] * 23 + [0.8])
    if order == "descending":
        flat = flat[::-1].copy()
    e = flat.reshape(t.values.shape)
    errs = {name: spread(k.tables[name].values.shape, 0.01) for name in TABLE_NAMES}
    errs["rise_transition"] = e
    v = {x.table: x for x in compare_arc(INV, ours_arc(k, errs), k, 0.25)}["rise_transition"]
    assert v.median == pytest.approx(0.2, abs=1e-12)
    assert v.signed_median == pytest.approx(0.2, abs=1e-12)
    assert v.worst == pytest.approx(0.8, abs=1e-12)
    i, j = np.unravel_index(int(np.flatnonzero(np.isclose(flat, 0.8))[0]), t.values.shape)
    assert v.worst_at == (float(t.index_1[i]), float(t.index_2[j]))
    assert v.passed                                   # median 0.2 <= 0.25; the worst (0.8) would fail
    v10 = compare_arc(INV, ours_arc(k, errs), k, 0.1)[2]
    assert v10.table == "rise_transition" and not v10.passed   # median 0.2 > 0.1; the least (0.05) would pass


@pytest.mark.parametrize("values,expected", [([0.1, -0.5, 0.3], 0.3), ([-0.5, 0.3, 0.1], 0.3),
                                             ([0.9, 0.1, -0.3, 0.2], 0.25), ([0.2, -0.3, 0.1, 0.9], 0.25)])
def test_median_abs_unequal_inputs_both_orders(values, expected):
    assert median_abs(np.array(values)) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [np.inf, 0.1, 0.2]])
def test_median_abs_without_finite_errors_raises(values):
    with pytest.raises(KitCompareError):
        median_abs(np.array(values, float))


def test_table_lacking_a_kit_point_raises():
    k = kit_arc().tables["cell_rise"]
    ours = ours_on_refined(k, np.zeros(k.values.shape))
    keep = [r for r in range(ours.index_1.size) if r != 4]          # drop the kit's third slew point
    short = Table(ours.index_1[keep], ours.index_2, ours.values[keep])
    with pytest.raises(KitCompareError, match="lacks a kit index point"):
        relative_errors(short, k)
    moved = Table(ours.index_1, ours.index_2 * np.where(np.arange(ours.index_2.size) == 2, 1.001, 1.0), ours.values)
    with pytest.raises(KitCompareError):
        relative_errors(moved, k)


def test_zero_kit_value_raises():
    k = kit_arc().tables["cell_rise"]
    v = k.values.copy()
    v[3, 5] = 0.0
    kz = Table(k.index_1, k.index_2, v)
    with pytest.raises(KitCompareError, match="zero"):
        relative_errors(ours_on_refined(k, np.zeros(k.values.shape)), kz)


def test_written_library_without_a_table_raises():
    k = kit_arc()
    arc = ours_arc(k, {n: np.zeros(k.tables[n].values.shape) for n in TABLE_NAMES})
    del arc.tables["fall_transition"]
    with pytest.raises(KitCompareError, match="fall_transition"):
        compare_arc(INV, arc, k, 0.25)


def test_match_arcs_pairs_and_refuses_another_sense():
    k = kit_arc()
    ours = ours_arc(k, {n: np.zeros(k.tables[n].values.shape) for n in TABLE_NAMES})
    assert match_arcs([ours], [k]) == [(ours, k)]
    other = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}[k.timing_sense]
    wrong = dataclasses.replace(ours, timing_sense=other)
    with pytest.raises(KitCompareError, match="timing_sense"):
        match_arcs([wrong], [k])
    with pytest.raises(KitCompareError):
        match_arcs([dataclasses.replace(ours, related_pin="B")], [k])


def test_histogram_writes_a_png(tmp_path):
    k = kit_arc()
    errs = {n: spread(k.tables[n].values.shape, 0.1, (-1) ** m) for m, n in enumerate(TABLE_NAMES)}
    verdicts = compare_arc(INV, ours_arc(k, errs), k, limit_for("plain"))
    path = histogram(verdicts, tmp_path / "sub" / "hist.png", "test histogram")
    assert path.is_file() and path.stat().st_size > 1000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_window_compares_only_the_kit_points_within_our_axes():
    """A run over part of the grid: with window=True only the kit points inside our axes' span count;
    without it the missing kit points fail."""
    k = kit_arc()
    full = {n: ours_on_refined(k.tables[n], spread(k.tables[n].values.shape, 0.1)) for n in TABLE_NAMES}
    # our axes span the kit's first four slew points and its first three load points (refined grid)
    part = {n: Table(t.index_1[:7], t.index_2[:5], t.values[:7, :5]) for n, t in full.items()}
    arc = ArcModel(k.related_pin, k.pin, k.timing_sense, k.timing_type, part)
    with pytest.raises(KitCompareError, match="lacks a kit index point"):
        compare_arc(INV, arc, k, 0.25)
    for v in compare_arc(INV, arc, k, 0.25, window=True):
        expected = spread(k.tables[v.table].values.shape, 0.1)[:4, :3]
        assert v.errors.shape == (4, 3)
        assert v.errors == pytest.approx(expected, abs=1e-12)
        assert v.median == pytest.approx(np.median(np.abs(expected)), abs=1e-12)
    # a window holding a single kit point on an axis cannot be compared
    one = {n: Table(t.index_1[:2], t.index_2[:5], t.values[:2, :5]) for n, t in full.items()}
    with pytest.raises(KitCompareError):
        compare_arc(INV, ArcModel(k.related_pin, k.pin, k.timing_sense, k.timing_type, one), k, 0.25, window=True)
