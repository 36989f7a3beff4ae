"""The study's judgements, on made-up numbers (no ngspice, no OpenSTA):

- usable_droop.study.checks: the factor-of-2 / wrong-sign check of dVX (judge_dvx), a corner's verdict
  and the verdict over corners;
- usable_droop.study.job: vx_range, sensitivity and judge_clock;
- usable_droop.study.report: passed.

Limits are read from project.toml ([study.checks], [study.monitor], [study.sweep], [study.paper]), and
each is tested just past it (by a relative 1e-9, or 1e-9 V) and just inside it.
"""
from __future__ import annotations

import math

import numpy as np
import pandas as pd
import pytest

from usable_droop import config
from usable_droop.study import job
from usable_droop.study.checks import CheckError, corner_verdict, judge_dvx, verdict
from usable_droop.study.report import passed

CHECKS = config.load()["study"]["checks"]
FACTOR = float(CHECKS["dvx_factor"])
FLOOR = float(CHECKS["dvx_floor_v"])
PAPER = config.load()["study"]["paper"]
SWEEP = config.load()["study"]["sweep"]
HEAD = float(config.load()["study"]["monitor"]["vx_headroom_v"])
EPS = 1e-9
MEAS = 0.02          # V: a measured dVX well above the floor


def _point(pid: str, ratio: float, meas: float = MEAS) -> dict:
    """A judged point (a judge_dvx result with an id) whose estimate / measured is `ratio`."""
    return {"id": pid, **judge_dvx(ratio * meas, meas)}


# --- judge_dvx -----------------------------------------------------------------------------------------

def test_the_configured_limits():
    assert FACTOR > 1 and FLOOR > 0


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("ratio, ok", [
    (FACTOR * (1 + EPS), False),
    (FACTOR * (1 - EPS), True),
    ((1 / FACTOR) * (1 - EPS), False),
    ((1 / FACTOR) * (1 + EPS), True),
    (1.0, True),
])
def test_judge_dvx_just_past_and_just_inside_each_limit(ratio, ok, sign):
    meas = sign * MEAS
    r = judge_dvx(ratio * meas, meas)
    assert r["judged"] is True
    assert r["passed"] is ok, r
    assert r["ratio"] == pytest.approx(ratio, rel=1e-13)
    assert r["error"] == pytest.approx(ratio - 1, abs=1e-13)
    assert (r["reason"] == "") is ok
    if not ok:
        assert "not within a factor" in r["reason"]


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_dvx_exactly_at_the_factor_fails(sign):
    # "strictly between 1/factor and factor": the ratios are exact in binary here
    meas = sign * 0.25
    for ratio in (FACTOR, 1 / FACTOR):
        assert (ratio * meas) / meas == ratio
        r = judge_dvx(ratio * meas, meas)
        assert r["judged"] is True and r["passed"] is False


@pytest.mark.parametrize("est, meas", [(-MEAS, MEAS), (MEAS, -MEAS), (-0.5 * MEAS, 1.5 * MEAS),
                                       (0.0, MEAS), (0.0, -MEAS)])
def test_judge_dvx_wrong_sign_fails(est, meas):
    r = judge_dvx(est, meas)
    assert r["judged"] is True and r["passed"] is False
    assert "wrong sign" in r["reason"]


def test_judge_dvx_both_negative_with_ratio_one_passes():
    r = judge_dvx(-MEAS, -MEAS)
    assert r["judged"] is True and r["passed"] is True and r["ratio"] == 1.0


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_dvx_floor(sign):
    under = judge_dvx(sign * FLOOR, sign * FLOOR * (1 - EPS))
    assert under["judged"] is False and under["passed"] is None and under["ratio"] is None
    assert "under the floor" in under["reason"]
    over = judge_dvx(sign * FLOOR, sign * FLOOR * (1 + EPS))
    assert over["judged"] is True and over["passed"] is True


def test_judge_dvx_exactly_at_the_floor_is_judged():
    # the floor leaves out points whose |dVX| is under it
    assert judge_dvx(FLOOR, FLOOR)["judged"] is True
    assert judge_dvx(-FLOOR, -FLOOR)["judged"] is True


def test_judge_dvx_explicit_factor_and_floor():
    assert judge_dvx(0.029, 0.01, factor=3.0, floor_v=0.001)["passed"] is True
    assert judge_dvx(0.031, 0.01, factor=3.0, floor_v=0.001)["passed"] is False
    assert judge_dvx(0.01, 0.01, floor_v=0.02)["judged"] is False
    with pytest.raises(CheckError):
        judge_dvx(0.01, 0.01, factor=1.0)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, True, False, "abc", "", [0.01], {}])
@pytest.mark.parametrize("which", ["estimate", "measured"])
def test_judge_dvx_input_that_cannot_be_judged_raises(bad, which):
    args = (bad, MEAS) if which == "estimate" else (MEAS, bad)
    with pytest.raises(CheckError, match="cannot be judged"):
        judge_dvx(*args)


@pytest.mark.parametrize("which", ["estimate", "measured"])
def test_judge_dvx_numeric_string_raises(which):
    args = ("0.02", MEAS) if which == "estimate" else (MEAS, "0.02")
    with pytest.raises(CheckError):
        judge_dvx(*args)


def test_judge_dvx_numpy_bool_raises():
    with pytest.raises(CheckError):
        judge_dvx(np.True_, np.True_)


def test_judge_dvx_numpy_floats_are_numbers():
    assert judge_dvx(np.float64(MEAS), np.float32(MEAS))["passed"] is True


# --- corner_verdict ------------------------------------------------------------------------------------

@pytest.mark.parametrize("ratios, worst", [
    # 0.6 is farther from 1 than 1.5 on a log scale (|ln 0.6| = 0.51 > ln 1.5 = 0.41), though nearer in
    # difference; 1.9 is farther than 0.8.
    ({"lo": 0.6, "hi": 1.5}, "lo"),
    ({"lo": 0.8, "hi": 1.9}, "hi"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_farthest_from_one_on_a_log_scale(ratios, worst, order):
    pts = [_point(i, r) for i, r in list(ratios.items())[::order]]
    v = corner_verdict(pts)
    assert v["passed"] is True and v["failed"] == []
    assert v["worst_id"] == worst
    assert v["worst_ratio"] == pytest.approx(ratios[worst], rel=1e-13)


@pytest.mark.parametrize("order", [1, -1])
def test_a_wrong_sign_point_is_worst_of_all(order):
    pts = [_point("far", (1 / FACTOR) * (1 - EPS)), _point("sign", -1.0), _point("near", 1.1)][::order]
    v = corner_verdict(pts)
    assert v["worst_id"] == "sign"
    assert v["passed"] is False
    assert sorted(v["failed"]) == ["far", "sign"]


def test_median_abs_error_over_judged_points_only():
    pts = [_point("a", 1.1), _point("b", 0.7), _point("c", 1.5),
           {"id": "floor", **judge_dvx(0.5, FLOOR / 2)}]           # not judged, left out of the median
    v = corner_verdict(pts)
    assert (v["points"], v["judged"], v["not_judged"]) == (4, 3, 1)
    assert v["median_abs_error"] == pytest.approx(0.3, abs=1e-12)


def test_median_abs_error_of_an_even_count():
    v = corner_verdict([_point("a", 1.1), _point("b", 0.7), _point("c", 1.5), _point("d", 1.2)])
    assert v["median_abs_error"] == pytest.approx(0.25, abs=1e-12)      # (0.2 + 0.3) / 2


def test_a_corner_with_no_judged_point_fails():
    v = corner_verdict([{"id": "a", **judge_dvx(0.001, FLOOR / 2)}, {"id": "b", **judge_dvx(0.0, 0.0)}])
    assert v["passed"] is False and v["judged"] == 0 and v["not_judged"] == 2
    assert v["reason"] == "no point was judged"
    assert corner_verdict([])["passed"] is False


# --- verdict over corners ------------------------------------------------------------------------------

CORNERS = ("tt", "ff", "ss")
SIDES = {"too_high": (FACTOR * (1 + EPS), FACTOR * (1 - EPS)),
         "too_low": ((1 / FACTOR) * (1 - EPS), (1 / FACTOR) * (1 + EPS)),
         "wrong_sign": (-1.0, 1.0)}


def _corner(c: str, planted: float | None = None) -> list[dict]:
    pts = [_point(f"{c}.a", 1.0), _point(f"{c}.b", 1.3), _point(f"{c}.c", 0.8, meas=-MEAS)]
    if planted is not None:
        pts.insert(1, _point(f"{c}.planted", planted))
    return pts


@pytest.mark.parametrize("side", sorted(SIDES))
@pytest.mark.parametrize("bad", CORNERS)
def test_verdict_names_exactly_the_failing_corner(bad, side):
    past, inside = SIDES[side]
    v = verdict({c: _corner(c, past if c == bad else None) for c in CORNERS})
    assert v["passed"] is False
    assert v["failed_corners"] == [bad]
    assert v["corners"][bad]["failed"] == [f"{bad}.planted"]
    assert v["corners"][bad]["worst_id"] == f"{bad}.planted"
    assert all(v["corners"][c]["passed"] for c in CORNERS if c != bad)
    ok = verdict({c: _corner(c, inside if c == bad else None) for c in CORNERS})
    assert ok["passed"] is True and ok["failed_corners"] == []


def test_verdict_names_every_failing_corner():
    v = verdict({"tt": _corner("tt", -1.0), "ff": _corner("ff"), "ss": _corner("ss", 3 * FACTOR)})
    assert v["passed"] is False and v["failed_corners"] == ["tt", "ss"]


def test_verdict_fails_a_corner_with_no_judged_point():
    v = verdict({"tt": _corner("tt"), "ss": [{"id": "ss.a", **judge_dvx(0.0, 0.0)}]})
    assert v["passed"] is False and v["failed_corners"] == ["ss"]


def test_verdict_of_no_corner_raises():
    with pytest.raises(CheckError):
        verdict({})


# --- job.vx_range --------------------------------------------------------------------------------------

def _vx_frame(rows: list[tuple], quiet: float, corner: str = "tt") -> pd.DataFrame:
    """rows: (id, vx_v, vy_v)."""
    return pd.DataFrame([{"corner": corner, "id": i, "vx_v": vx, "vx_quiet_v": quiet, "vy_v": vy}
                         for i, vx, vy in rows])


@pytest.mark.parametrize("order", [1, -1])
def test_vx_range_least_and_greatest(order):
    rows = [("a", 0.30, 1.75), ("b", 0.52, 1.70), ("c", 0.41, 1.78)][::order]
    other = _vx_frame([("x", 0.01, 1.0), ("y", 1.2, 1.9)], 0.9, corner="ss")      # another corner
    df = pd.concat([_vx_frame(rows, 0.35), other][::order], ignore_index=True)
    r = job.vx_range(df, "tt")
    assert (r["vx_min_v"], r["vx_max_v"]) == (0.30, 0.52)
    assert r["vy_min_v"] == 1.70
    assert r["headroom_v"] == HEAD
    assert r["outside"] == []


@pytest.mark.parametrize("order", [1, -1])
def test_vx_range_counts_the_quiet_run(order):
    rows = [("a", 0.30, 1.8), ("b", 0.52, 1.8)][::order]
    assert job.vx_range(_vx_frame(rows, 0.20), "tt")["vx_min_v"] == 0.20
    assert job.vx_range(_vx_frame(rows, 0.60), "tt")["vx_max_v"] == 0.60


def test_vx_range_outside_the_useful_range():
    rows = [("past", 1.8 - HEAD + EPS, 1.8),        # above its own VY minus the headroom
            ("inside", 1.8 - HEAD - EPS, 1.8),
            ("past_low_vy", 1.7 - HEAD + EPS, 1.7),  # judged against its own row's VY
            ("inside_low_vy", 1.7 - HEAD - EPS, 1.7),
            ("zero", 0.0, 1.8), ("negative", -0.01, 1.8), ("small", EPS, 1.8)]
    r = job.vx_range(_vx_frame(rows, 0.3), "tt")
    assert sorted(r["outside"]) == ["negative", "past", "past_low_vy", "zero"]


def test_vx_range_of_a_corner_without_runs_raises():
    with pytest.raises(job.StudyError):
        job.vx_range(_vx_frame([("a", 0.3, 1.8)], 0.3), "ff")


# --- job.sensitivity -----------------------------------------------------------------------------------

PS, PW = SWEEP["paper_start_ns"], SWEEP["paper_width_ns"]


def _sens_frame(corner: str, mv_per_ps: float, mv_per_mv: float) -> list[dict]:
    """Rows whose dVX (mV) is mv_per_ps x the window change (ps) for every row, and mv_per_mv x Vnoise (mV)
    for the dip+bump rows at the paper's start and width only."""
    rows = []

    def add(mode, start, width, vnoise, dvx_v):
        rows.append({"corner": corner, "mode": mode, "start_ns": start, "width_ns": width, "vnoise_v": vnoise,
                     "dvx_v": dvx_v, "dwindow_g_ps": dvx_v * 1e3 / mv_per_ps})
    for vn in (0.05, 0.1, 0.2):
        add("dip+bump", PS, PW, vn, mv_per_mv * vn)
    # rows left out of the Vnoise slope: their dVX is not mv_per_mv x Vnoise
    add("dip+bump", PS + 0.05, PW, 0.1, 0.01)
    add("dip+bump", PS, PW * 2, 0.1, 0.05)
    add("dip only", PS, PW, 0.1, 0.002)
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_sensitivity_slopes_through_the_origin(order):
    rows = (_sens_frame("tt", 0.5, 0.3) + _sens_frame("ss", 2.0, 1.0))[::order]
    df = pd.DataFrame(rows)
    s = job.sensitivity(df, "tt")
    assert s["mv_per_ps"] == pytest.approx(0.5, rel=1e-12)
    assert s["mv_per_mv"] == pytest.approx(0.3, rel=1e-12)
    assert (s["runs"], s["paper_runs"]) == (6, 3)
    s = job.sensitivity(df, "ss")
    assert s["mv_per_ps"] == pytest.approx(2.0, rel=1e-12)
    assert s["mv_per_mv"] == pytest.approx(1.0, rel=1e-12)


def test_sensitivity_least_squares_on_scattered_points():
    # y = 2x + noise whose dot product with x is zero: the slope through the origin is 2 exactly.
    x = np.array([1.0, 2.0, 3.0])
    y = 2 * x + np.array([1.0, 1.0, -1.0])
    df = pd.DataFrame({"corner": "tt", "mode": "dip only", "start_ns": PS, "width_ns": PW, "vnoise_v": 0.1,
                       "dwindow_g_ps": x, "dvx_v": y * 1e-3})
    s = job.sensitivity(df, "tt")
    assert s["mv_per_ps"] == pytest.approx(2.0, rel=1e-12)
    assert s["mv_per_mv"] is None and s["paper_runs"] == 0


def test_sensitivity_without_a_window_change_is_none():
    df = pd.DataFrame({"corner": "tt", "mode": "dip+bump", "start_ns": PS, "width_ns": PW, "vnoise_v": [0.1, 0.2],
                       "dwindow_g_ps": 0.0, "dvx_v": [0.01, 0.02]})
    s = job.sensitivity(df, "tt")
    assert s["mv_per_ps"] is None
    assert s["mv_per_mv"] == pytest.approx(0.1, rel=1e-12)


# --- job.judge_clock -----------------------------------------------------------------------------------

VNOM = 1.8
QUIET_VX, DVX = 0.30, 0.02
NOISY = (0, 2, 4)       # of six cycles; passed to judge_clock explicitly


def _clock_result(n: int = 6, noisy: tuple[int, ...] = NOISY) -> dict:
    """n cycles, the `noisy` ones with dVX = DVX against their quiet neighbours; every criterion met."""
    cycles = [{"vx_v": QUIET_VX + (DVX if k in noisy else 0.0), "reset_vx_v": 0.001, "reset_line_v": 0.05,
               "window_ck_ps": 400.0 + k} for k in range(n)]
    return {"ok": True, "vnom": VNOM, "cycles": cycles}


def test_judge_clock_all_met():
    j = job.judge_clock(_clock_result(), DVX, NOISY)
    assert j["resolved"] is True and j["reasons"] == []
    assert j["dvx_v"] == pytest.approx([DVX] * 3, abs=1e-15)
    assert j["worst_reset_vx_v"] == 0.001 and j["worst_reset_line_v"] == 0.05
    assert j["windows_ck_ps"] == [400.0 + k for k in range(6)]


def test_judge_clock_dvx_against_the_mean_of_the_quiet_neighbours():
    r = _clock_result()
    r["cycles"][1]["vx_v"] = QUIET_VX + 0.006       # cycle 0's one neighbour; one of cycle 2's two
    r["cycles"][5]["vx_v"] = QUIET_VX + 0.004       # one of cycle 4's two
    j = job.judge_clock(r, None, NOISY)
    assert j["dvx_v"] == pytest.approx([DVX - 0.006, DVX - 0.003, DVX - 0.002], abs=1e-15)


@pytest.mark.parametrize("k", range(6))
@pytest.mark.parametrize("term, limit, reason", [
    ("reset_vx_v", PAPER["reset_vx_v"], "CX holds"),
    ("reset_line_v", PAPER["reset_line_frac"] * VNOM, "line's output"),
])
def test_judge_clock_reset(k, term, limit, reason):
    """One cycle's reset term just past its limit fails the clock alone; just inside it passes."""
    r = _clock_result()
    r["cycles"][k][term] = limit * (1 + EPS)
    j = job.judge_clock(r, DVX, NOISY)
    assert j["resolved"] is False and len(j["reasons"]) == 1 and reason in j["reasons"][0]
    r["cycles"][k][term] = limit * (1 - EPS)
    assert job.judge_clock(r, DVX, NOISY)["resolved"] is True


def test_judge_clock_reset_vx_exactly_at_the_limit_passes():
    # "CX reset to at most this"
    r = _clock_result()
    r["cycles"][3]["reset_vx_v"] = PAPER["reset_vx_v"]
    assert job.judge_clock(r, DVX, NOISY)["resolved"] is True


def test_judge_clock_reset_line_exactly_at_the_limit_fails():
    # "the delay line's output back below this fraction of the rail"
    r = _clock_result()
    r["cycles"][3]["reset_line_v"] = PAPER["reset_line_frac"] * VNOM
    assert job.judge_clock(r, DVX, NOISY)["resolved"] is False


@pytest.mark.parametrize("k", NOISY)
def test_judge_clock_min_dvx(k):
    lim = PAPER["min_dvx_v"]
    r = _clock_result()
    r["cycles"][k]["vx_v"] = QUIET_VX + lim * (1 - EPS)
    j = job.judge_clock(r, None, NOISY)
    assert j["resolved"] is False and len(j["reasons"]) == 1 and "at least" in j["reasons"][0]
    r["cycles"][k]["vx_v"] = QUIET_VX + lim * (1 + EPS)
    assert job.judge_clock(r, None, NOISY)["resolved"] is True


@pytest.mark.parametrize("k", NOISY)
@pytest.mark.parametrize("side", [1, -1])
def test_judge_clock_single_edge_rel(k, side):
    rel = PAPER["single_edge_rel"]
    r = _clock_result()
    r["cycles"][k]["vx_v"] = QUIET_VX + DVX * (1 + side * rel * (1 + EPS))
    j = job.judge_clock(r, DVX, NOISY)
    assert j["resolved"] is False and len(j["reasons"]) == 1 and "single-edge" in j["reasons"][0]
    r["cycles"][k]["vx_v"] = QUIET_VX + DVX * (1 + side * rel * (1 - EPS))
    assert job.judge_clock(r, DVX, NOISY)["resolved"] is True


def test_judge_clock_single_edge_of_the_opposite_sign():
    # the noisy cycles' dVX is +DVX and the single-edge dVX -DVX: 200% off, not resolved
    j = job.judge_clock(_clock_result(), -DVX, NOISY)
    assert j["resolved"] is False and len(j["reasons"]) == 1 and "single-edge" in j["reasons"][0]


def test_judge_clock_default_noisy_cycles_from_the_configuration():
    n = PAPER["cycles"]
    noisy = job.noisy_cycles()
    assert noisy == tuple(range(1, n, 2))
    r = _clock_result(n, noisy)
    assert job.judge_clock(r, DVX)["resolved"] is True
    r["cycles"][noisy[-1]]["vx_v"] = QUIET_VX + DVX * (1 + PAPER["single_edge_rel"] * (1 + EPS))
    assert job.judge_clock(r, DVX)["resolved"] is False


def test_judge_clock_noisy_cycle_without_a_quiet_neighbour_raises():
    r = _clock_result(3, (0, 1))
    with pytest.raises(job.StudyError, match="no quiet neighbour"):
        job.judge_clock(r, None, (0, 1))


def test_judge_clock_run_that_failed_is_not_resolved():
    j = job.judge_clock({"ok": False, "id": "tt.clock", "corner": "tt", "reason": "the run stopped"}, DVX, NOISY)
    assert j == {"resolved": False, "reasons": ["the run stopped"]}


@pytest.mark.parametrize("field, k", [("reset_vx_v", 3), ("reset_line_v", 3), ("vx_v", 2)])
def test_judge_clock_nan_is_not_resolved(field, k):
    r = _clock_result()
    r["cycles"][k][field] = math.nan
    assert job.judge_clock(r, None, NOISY)["resolved"] is False


# --- report.passed -------------------------------------------------------------------------------------

def _summary(dvx_passed: bool, statuses: list[str]) -> dict:
    return {"dvx_check": {"passed": dvx_passed, "failed_corners": [] if dvx_passed else ["ss"], "corners": {}},
            "quiet_chains": [{"case": f"c{k}", "status": s} for k, s in enumerate(statuses)]}


@pytest.mark.parametrize("statuses, ok", [
    (["passed", "passed", "passed"], True),
    (["passed", "failed", "passed"], False),
    (["failed"], False),
    (["passed", "no_liberty", "passed"], True),       # a case without Liberty among passing ones
    (["passed", "no_liberty", "not_timed"], True),
    (["no_liberty"], False),                          # given cases, none timed: the check did not run
    (["no_liberty", "not_timed"], False),
    ([], True),                                       # no chain case file given
])
def test_report_passed(statuses, ok):
    assert passed(_summary(True, statuses)) is ok


@pytest.mark.parametrize("statuses", [["passed"], [], ["passed", "no_liberty"]])
def test_report_not_passed_when_the_dvx_check_fails(statuses):
    assert passed(_summary(False, statuses)) is False


@pytest.mark.parametrize("single", [0.0, float("nan"), float("inf")])
def test_judge_clock_single_edge_that_cannot_be_compared_is_not_resolved(single):
    j = job.judge_clock(_clock_result(), single, NOISY)
    assert j["resolved"] is False and "cannot be compared" in j["reasons"][0]
