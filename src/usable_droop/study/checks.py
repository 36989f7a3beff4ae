"""The study's checks of the monitor's dVX: the independent estimate (README, "The study").

The estimate of dVX at one noise point is the change in the delay line's delay, measured by method (c)
on the line alone (a chain case of the line's stages, driven as the NOR's output drives it), times the
charging rate of CX, measured in a separate quiet run of the monitor in which MP2 is held on (its gate
on VGND), at the moment the quiet window closes. The check fails on a factor of 2 or a wrong sign:
estimate / measured must lie strictly between 1/factor and factor ([study.checks] dvx_factor). A point
whose measured |dVX| is under [study.checks] dvx_floor_v is not judged, and is counted as such.
"""
from __future__ import annotations

import math
import statistics

import numpy as np

from .. import config


class CheckError(RuntimeError):
    """A check that cannot be judged (a missing or non-finite input)."""


def _finite(name: str, v) -> float:
    """A real number (int, float or a NumPy number, never a bool or a string), finite."""
    if isinstance(v, (bool, np.bool_)) or not isinstance(v, (int, float, np.integer, np.floating)):
        raise CheckError(f"{name} is {v!r}: the point cannot be judged")
    x = float(v)
    if not math.isfinite(x):
        raise CheckError(f"{name} is {v!r}: the point cannot be judged")
    return x


def judge_dvx(estimate_v, measured_v, factor: float | None = None, floor_v: float | None = None) -> dict:
    """One point: {judged, passed, ratio, error, reason}. error = estimate / measured - 1."""
    c = config.load()["study"]["checks"]
    factor = float(c["dvx_factor"] if factor is None else factor)
    floor_v = float(c["dvx_floor_v"] if floor_v is None else floor_v)
    if not factor > 1:
        raise CheckError(f"the factor {factor} must be above 1")
    est, meas = _finite("the estimate", estimate_v), _finite("the measured dVX", measured_v)
    if abs(meas) < floor_v:
        return {"judged": False, "passed": None, "ratio": None, "error": None,
                "reason": f"|measured dVX| {abs(meas) * 1e3:.3g} mV is under the floor {floor_v * 1e3:g} mV"}
    ratio = est / meas
    reasons = []
    if not ratio > 0:
        reasons.append(f"wrong sign: estimate {est * 1e3:.4g} mV, measured {meas * 1e3:.4g} mV")
    elif not (1 / factor < ratio < factor):
        reasons.append(f"estimate / measured = {ratio:.4g}, not within a factor of {factor:g}")
    return {"judged": True, "passed": not reasons, "ratio": ratio, "error": ratio - 1, "reason": "; ".join(reasons)}


def _badness(ratio: float) -> float:
    """How far a ratio is from 1, on a log scale; a ratio of the wrong sign is the worst."""
    return math.inf if ratio <= 0 else abs(math.log(ratio))


def corner_verdict(points: list[dict]) -> dict:
    """Over one corner's points (each a judge_dvx result with an 'id'): {judged, not_judged, passed,
    failed (ids), worst_id, worst_ratio, median_abs_error}. A corner with no judged point cannot pass."""
    judged = [p for p in points if p["judged"]]
    failed = [p["id"] for p in judged if not p["passed"]]
    out = {"points": len(points), "judged": len(judged), "not_judged": len(points) - len(judged),
           "failed": failed, "worst_id": None, "worst_ratio": None, "median_abs_error": None}
    if not judged:
        out["passed"] = False
        out["reason"] = "no point was judged"
        return out
    worst = judged[0]
    for p in judged[1:]:
        if _badness(p["ratio"]) > _badness(worst["ratio"]):
            worst = p
    out.update(passed=not failed, worst_id=worst["id"], worst_ratio=worst["ratio"],
               median_abs_error=statistics.median(abs(p["error"]) for p in judged),
               reason="" if not failed else f"{len(failed)} of {len(judged)} judged points outside a factor of "
                                            f"{config.load()['study']['checks']['dvx_factor']:g} or of the wrong sign")
    return out


def verdict(by_corner: dict[str, list[dict]]) -> dict:
    """Over corners: {passed, corners: {corner: corner_verdict}, failed_corners}. Any corner failing fails."""
    if not by_corner:
        raise CheckError("no corner to judge")
    cv = {c: corner_verdict(p) for c, p in by_corner.items()}
    bad = [c for c, v in cv.items() if not v["passed"]]
    return {"passed": not bad, "corners": cv, "failed_corners": bad}
