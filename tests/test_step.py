"""The sweep's time step, chosen per point (sweep.first_points from the arc's probed drive,
sweep.step_for), against a 0.1 ps reference: on a fixed sample that spans the grid's corners at tt and
ss, at the nominal and the lowest supply, every delay must stay within 0.2% and every transition within
0.5% of the reference.

The sample: the four corners of the refined slew x load grid and its middle point. The sweep's unit is
run as the sweep runs it (its arc probed first, sweep.fit_units, then sweep.run_unit, windows and steps
of its own); the reference runs the same deck, points and windows (read back from the unit's result)
with a 0.1 ps largest step, and is measured by the same code (sweep.measure_point), so that the step
alone differs. The probes' own points (the grid's corners) run by the first rule, which the coarse-step
test below also measures.
"""
from __future__ import annotations

import dataclasses
import os
from pathlib import Path

import numpy as np
import pytest

from usable_droop import config, decks, kit as K, runs, sweep
from usable_droop.measurement import delay_and_transition

CELL = config.load()["default_job"]["cell"]
DELAY_REL, TRANSITION_REL = 0.002, 0.005       # the accuracy for the chosen step
REFERENCE_STEP_S = 1e-13


def _sample_units(corner: str, workdir: Path) -> list[sweep.Unit]:
    kit = K.find_kit()
    s_ax, l_ax, _ = sweep.default_axes(kit, corner, CELL)
    _, units = sweep.plan([sweep.Spec(kit, corner, CELL, "plain")], workdir)
    sweep.fit_units(units, 2)
    assert all(u.fit is not None for u in units)
    pts = [(float(s_ax[i]), float(l_ax[j])) for i in (0, -1) for j in (0, -1)]
    pts.append((float(s_ax[len(s_ax) // 2]), float(l_ax[len(l_ax) // 2])))
    chosen = [units[0], units[-1]]                  # nominal and lowest supply
    return [dataclasses.replace(u, points=pts, folder=str(Path(u.folder).parent / f"{Path(u.folder).name}-sample"))
            for u in chosen]


def _figures(unit: sweep.Unit, edges) -> dict:
    h = {"rise": 1, "fall": -1}
    out = {}
    for e in edges:
        oe = "rise" if e.out_dir > 0 else "fall"
        lo, hi = unit.slew_fractions
        out[oe] = delay_and_transition(e.times, unit.fractions, h[oe], 0.5, lo, hi, unit.derate)
    return out


def _compare(unit: sweep.Unit) -> list[tuple]:
    """One unit as the sweep runs it, and its reference; (corner, supply, slew, load, edge, delay error,
    transition error) per point and output edge."""
    rows = []
    res = sweep.run_unit(unit)
    ref_pts = [decks.PointSpec(s, c, half, REFERENCE_STEP_S) for (s, c), (half, _) in zip(unit.points, res.windows)]
    plots = sweep.point_plots(runs.run_deck(unit.deck.text(ref_pts, "ref.raw"), Path(unit.folder) / "reference",
                                            2 * len(ref_pts), raw="ref.raw"))
    for p, pl, got in zip(ref_pts, plots, res.results):
        ref = _figures(unit, sweep.measure_point(unit, p, pl))
        mine = _figures(unit, got)
        for oe in ("rise", "fall"):
            rows.append((unit.deck.corner, unit.deck.supply, p.slew, p.load, oe,
                         abs(mine[oe][0] / ref[oe][0] - 1), abs(mine[oe][1] / ref[oe][1] - 1)))
    return rows


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    base = tmp_path_factory.mktemp("step")
    units = _sample_units("tt", base / "tt") + _sample_units("ss", base / "ss")
    return [r for part in runs.pool_map(_compare, units, min(4, len(os.sched_getaffinity(0)))) for r in part]


def test_the_sample_spans_both_corners_and_supplies(rows):
    assert {r[0] for r in rows} == {"tt", "ss"}
    assert len({(r[0], r[1]) for r in rows}) == 4
    assert len(rows) == 2 * 2 * 5 * 2


def test_delays_within_0p2_percent_of_the_0p1_ps_reference(rows):
    worst = max(rows, key=lambda r: r[5])
    assert worst[5] <= DELAY_REL, f"worst delay error {100 * worst[5]:.3f}% at {worst[:5]}"


def test_transitions_within_0p5_percent_of_the_0p1_ps_reference(rows):
    worst = max(rows, key=lambda r: r[6])
    assert worst[6] <= TRANSITION_REL, f"worst transition error {100 * worst[6]:.3f}% at {worst[:5]}"


def test_a_coarse_step_misses(tmp_path):
    """A step of the half window / 25 (40 times the rule's) is measured by the same comparison and
    misses the delay bound: the comparison catches a step that is too coarse."""
    unit = _sample_units("tt", tmp_path)[0]
    coarse = [decks.PointSpec(s, c, sweep._half_guess(unit.deck, s, c),
                              sweep._half_guess(unit.deck, s, c) / 25) for s, c in unit.points]
    fine = [dataclasses.replace(p, tmax=REFERENCE_STEP_S) for p in coarse]
    pc = sweep.point_plots(runs.run_deck(unit.deck.text(coarse, "c.raw"), tmp_path / "coarse", 2 * len(coarse),
                                         raw="c.raw"))
    pf = sweep.point_plots(runs.run_deck(unit.deck.text(fine, "f.raw"), tmp_path / "fine", 2 * len(fine), raw="f.raw"))
    worst = 0.0
    for p, a, b in zip(coarse, pc, pf):
        ma, mb = _figures(unit, sweep.measure_point(unit, p, a)), _figures(unit, sweep.measure_point(unit, p, b))
        worst = max([worst] + [abs(ma[oe][0] / mb[oe][0] - 1) for oe in ("rise", "fall")])
    assert worst > DELAY_REL, worst


def test_step_for_keeps_a_fine_step_and_refines_a_coarse_one(tmp_path):
    """step_for, on a unit whose output edges have transitions 30 ps (rise) and 10 ps (fall): the
    faster edge decides, in both orders of the edges."""
    from usable_droop.measurement import Edge
    unit = _sample_units("tt", tmp_path)[0]
    fr = np.asarray(unit.fractions)
    lo, hi = unit.slew_fractions
    cfg = config.sweep()

    def e(out_dir, trans):
        times = (fr - lo) / (hi - lo) * trans if out_dir > 0 else (hi - fr) / (hi - lo) * trans
        return Edge(+1, out_dir, 0.0, times, 0.0)

    for edges in ((e(+1, 30e-12), e(-1, 10e-12)), (e(-1, 10e-12), e(+1, 30e-12))):
        fine = decks.PointSpec(0.1, 0.01, 1e-9, 10e-12 / cfg["min_steps_per_transition"])
        assert sweep.step_for(unit, fine, edges) is None
        coarse = decks.PointSpec(0.1, 0.01, 1e-9, 10e-12 / cfg["min_steps_per_transition"] * 1.01)
        assert sweep.step_for(unit, coarse, edges) == pytest.approx(10e-12 / cfg["steps_per_transition"])
