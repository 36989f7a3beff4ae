"""The unseen-point reference runs (usable_droop.checks.reference) hold a tenth of the specification's
unseen-point bound (0.5% or 0.2 ps, whichever is larger) against a much finer fixed step, on a fixed
sample: lpflow_clkinvkapwr_1 at tt and ss and lpflow_clkbufkapwr_8 at tt at its largest unseen load,
plain netlists, nominal supply. The same comparison with a reference ten times coarser
(reference_steps_per_transition / 10) must fail it, so the test can see a coarse reference.
benchmarks/reference_accuracy.py measures every roster cell at tt and ss (README, "Runs and their cost").
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from usable_droop import config, kit as kitmod, sweep
from usable_droop.checks import reference as ref
from usable_droop.tables import unseen_axis

SAMPLE = {  # (cell, corner): which unseen points, as (slew index, load index) into the unseen axes
    ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "tt"): [(0, -1), (-1, 0)],
    ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "ss"): [(0, -1)],
    ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "tt"): [(0, -1)],
}
FINE_S = 0.1e-12


def tenth_ratio(got, truth) -> float:
    """Worst |error| over every crossing of both halves, over a tenth of the unseen-point bound."""
    lim = config.limits()
    worst = 0.0
    for g, t in zip(got, truth):
        for gh, th in zip(g, t):
            assert (gh.in_edge, gh.out_edge) == (th.in_edge, th.out_edge)
            allowed = np.maximum(lim["unseen_rel"] * np.abs(th.times), lim["unseen_abs_ns"]) / 10
            worst = max(worst, float(np.max(np.abs(gh.times - th.times) / allowed)))
    return worst


def _case(cell: str, corner: str, where: list[tuple[int, int]], folder: Path) -> dict:
    b = sweep.prepare(sweep.Spec(kitmod.find_kit(), corner, cell, "plain"), folder)
    deck = sweep.arc_deck(b.cell_arcs[0], b, float(b.supplies[0]))
    h = b.header
    thr = (h.input_threshold_pct_rise / 100, h.input_threshold_pct_fall / 100)
    slew = (h.slew_lower_threshold_pct_rise / 100, h.slew_upper_threshold_pct_rise / 100)
    fr = [float(f) for f in config.sweep()["fractions"]]
    s, c = unseen_axis(b.slews), unseen_axis(b.loads)
    pts = [(float(s[i]), float(c[j])) for i, j in where]
    got = ref.run_reference(deck, pts, fr, folder / "ref", thr, slew)
    plans = ref.probed_plans(deck, pts, folder / "probe", thr, slew)
    settled = config.sweep()["settle_frac"]
    truth = ref.run_pass(deck, pts, fr, folder / "fine", thr, [ref.Plan(p.half, min(FINE_S, p.tmax / 10)) for p in plans],
                         settled)
    coarse = ref.run_pass(deck, pts, fr, folder / "coarse", thr, [ref.Plan(p.half, p.tmax * 10) for p in plans], settled)
    return dict(got=got, truth=truth, coarse=coarse, plans=plans, deck=deck, pts=pts)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    from usable_droop import runs
    keys = sorted(SAMPLE)
    base = tmp_path_factory.mktemp("reference")
    done = runs.pool_map(_task, [(k, str(base / f"{k[0]}.{k[1]}")) for k in keys], 2)
    return dict(zip(keys, done))


def _task(item):
    (cell, corner), folder = item
    return _case(cell, corner, SAMPLE[(cell, corner)], Path(folder))


@pytest.mark.parametrize("key", sorted(SAMPLE), ids=lambda k: f"{k[0].split('__')[1]}-{k[1]}")
def test_the_reference_holds_a_tenth_of_the_bound(cases, key):
    r = tenth_ratio(cases[key]["got"], cases[key]["truth"])
    assert r <= 1.0, f"the reference is {r:.3f} x a tenth of the bound from a fixed step of 0.1 ps or finer"


def test_a_reference_ten_times_coarser_misses_it_on_the_sample(cases):
    """The check over the sample fails for a reference whose step is ten times the fitted one (10 steps
    a transition where the reference takes 100): the test can see a coarse reference."""
    r = {k: tenth_ratio(v["coarse"], v["truth"]) for k, v in cases.items()}
    assert max(r.values()) > 1.0, f"a step ten times coarser stays within a tenth of the bound: {r}"


@pytest.mark.parametrize("key", sorted(SAMPLE), ids=lambda k: f"{k[0].split('__')[1]}-{k[1]}")
def test_the_reference_costs_less_than_a_fixed_half_picosecond(cases, key):
    """Its steps a point (window / largest step) against the old runs' (80 ns per pF at 0.5 ps)."""
    c = cases[key]
    new = sum(2 * p.half / p.tmax for p in c["plans"])
    old = sum(2 * ref._half_guess(c["deck"], s, load) / 0.5e-12 for s, load in c["pts"])
    assert new < old, (new, old)


def test_the_fitted_window_and_step_follow_the_probed_edges():
    """A made-up probe: the window is the later edge's need, the step the faster edge's 20-80% / N."""
    class Deck:
        ramp_factor, time_scale = 1 / 0.6, 1e-9
    fr = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    rise = ref.RefHalf("rise", "fall", np.linspace(0.10, 0.30, 9))      # ns after the input's threshold
    fall = ref.RefHalf("fall", "rise", np.linspace(0.20, 1.00, 9))
    p = ref.fitted_plan(Deck, 0.06, (rise, fall), fr, (0.2, 0.8), (0.5, 0.5))
    tr = 0.06 / 0.6 * 1e-9
    assert p.half == pytest.approx(0.5 * tr + 1.00e-9 + 1.5 * 0.80e-9)
    assert p.tmax == pytest.approx((0.275 - 0.125) * 1e-9 / config.sweep()["reference_steps_per_transition"])
    # the order of the halves does not matter to the step (the faster edge sets it)
    q = ref.fitted_plan(Deck, 0.06, (fall, rise), fr, (0.2, 0.8), (0.5, 0.5))
    assert q.tmax == pytest.approx(p.tmax)


def test_a_probe_too_short_for_the_cells_own_delay_is_lengthened_by_a_nanosecond(tmp_path):
    """lpflow_isobufsrckapwr_16 (extracted) at ss_100C_1v40, its smallest slew: at 3 fF the wide guess
    (0.44 ns a half) ends before its output settles, so the probe runs again 1 ns longer, and the 3.3 pF
    point of the same pass keeps a window of its own size (it is not doubled three times over, as before,
    to 2.1 us, where ngspice's measure at the window's end failed)."""
    kit = kitmod.find_kit()
    b = sweep.prepare(sweep.Spec(kit, "ss", "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16", "extracted",
                                 library="ss_100C_1v40"), tmp_path)
    deck = sweep.arc_deck(b.cell_arcs[0], b, float(b.supplies[0]))
    h = b.header
    pts = [(0.0121152780803, 0.00305833431294), (0.0121152780803, 3.30511672723)]
    first = ref.probe_plans(deck, pts)
    assert first[0].half < 0.5e-9
    got = ref.run_reference(deck, pts, config.sweep()["fractions"], tmp_path / "ref",
                            (h.input_threshold_pct_rise / 100, h.input_threshold_pct_fall / 100),
                            (h.slew_lower_threshold_pct_rise / 100, h.slew_upper_threshold_pct_rise / 100))
    assert sorted(p.name for p in (tmp_path / "ref").glob("probe*")) == ["probe0", "probe1"]
    delays = [r[0].times[4] for r in got]
    assert 0.3 < delays[0] < 1.0 and delays[1] > 2.0, delays       # ns: the cell's delay, then the load's
