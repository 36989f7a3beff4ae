"""Every measured edge from a settled state: on the arcs whose output edge depends most on how long the
input was held before it (nor2_1 A->Y and lpflow_isobufsrc_1 SLEEP->X, whose input drives two pfets in
series; benchmarks/history_effect.py measures every roster arc), the sweep's stored delay and transition
lie within a tenth of the specification's unseen-point bound (0.5% or 2/10 ps, whichever is larger) of an
independent run from the DC operating point (checks.reference, its own deck, `reset` and `meas`).

The sample: the smallest slew of the refined grid with its three smallest loads, at 1.6 V, tt, plain
netlist, where the history effect was largest (the issue's measurement: the output's rising edge 3.7%
early after a 0.25 ns hold). The sweep runs as it runs in a job (its arc probed first, then
sweep.run_unit). A planted fault (tests/faults/sweep_hold_shortened.patch) puts the falling input edge
back half a window after the rising one, in one transient, as the sweep ran before: the same comparison
on a patched copy must miss on nor2_1 A->Y.
"""
from __future__ import annotations

import dataclasses
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from usable_droop import config, kit as kitmod, sweep
from usable_droop.checks import reference as ref
from usable_droop.measurement import delay_and_transition

ROOT = Path(__file__).resolve().parents[1]
ARCS = [("sky130_fd_sc_hd__nor2_1", "A->Y"), ("sky130_fd_sc_hd__lpflow_isobufsrc_1", "SLEEP->X")]
SUPPLY = 1.6


def ratios(cell: str, arc: str, workdir: str) -> dict:
    """The worst ratio, over the sample's points and both output edges, of |stored - settled| to a tenth of
    the bound, for the delay and for the transition."""
    kit = kitmod.find_kit()
    workdir = Path(workdir)
    _, units = sweep.plan([sweep.Spec(kit, "tt", cell, "plain")], workdir / "sweep")
    sweep.fit_units(units, 2)
    bench = sweep.prepare(sweep.Spec(kit, "tt", cell, "plain"), workdir / "bench")
    ai = [a.name for a in bench.cell_arcs].index(arc)
    unit = next(u for u in units if u.key[1] == ai and abs(u.deck.supply - SUPPLY) < 1e-9)
    ss = sorted({p[0] for p in unit.points})
    cs = sorted({p[1] for p in unit.points})
    pts = [(ss[0], c) for c in cs[:3]]
    unit = dataclasses.replace(unit, points=pts, folder=str(workdir / "unit"))
    got = sweep.run_unit(unit)
    d = unit.deck
    refs = ref.run_reference(d, pts, unit.fractions, workdir / "reference",
                             (unit.in_threshold["rise"], unit.in_threshold["fall"]), unit.slew_fractions)
    lim = config.limits()
    worst = {"delay": 0.0, "transition": 0.0}
    lo, hi = unit.slew_fractions
    for (e1, e2), halves in zip(got.results, refs):
        for e in (e1, e2):
            oe = "rise" if e.out_dir > 0 else "fall"
            r = [h for h in halves if h.out_edge == oe][0]
            mine = delay_and_transition(e.times / d.time_scale, unit.fractions, e.out_dir, 0.5, lo, hi, unit.derate)
            theirs = delay_and_transition(r.times, unit.fractions, e.out_dir, 0.5, lo, hi, unit.derate)
            for name, a, b in zip(("delay", "transition"), mine, theirs):
                allowed = max(lim["unseen_rel"] * abs(b), lim["unseen_abs_ns"]) / 10
                worst[name] = max(worst[name], abs(a - b) / allowed)
    return worst


@pytest.mark.parametrize("cell,arc", ARCS, ids=[f"{c.split('__')[1]}-{a}" for c, a in ARCS])
def test_stored_edges_are_the_settled_ones(tmp_path, cell, arc):
    w = ratios(cell, arc, str(tmp_path))
    assert w["delay"] <= 1.0 and w["transition"] <= 1.0, w


def test_the_shortened_hold_is_caught_on_nor2_1(tmp_path):
    """The planted fault, on a copy of the project: the same comparison misses a tenth of the bound on
    nor2_1 A->Y (the rising output after the falling input is early)."""
    patch = ROOT / "tests" / "faults" / "sweep_hold_shortened.patch"
    head = patch.read_text().splitlines()[:5]
    assert any("deliberate test bug" in ln.lower() for ln in head)
    work = tmp_path / "copy"
    shutil.copytree(ROOT / "src", work / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    r = subprocess.run(["git", "apply", str(patch)], cwd=work, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    code = (f"import sys, json; sys.path.insert(0, {str(ROOT / 'tests')!r}); import test_history as T; "
            f"print(json.dumps(T.ratios('sky130_fd_sc_hd__nor2_1', 'A->Y', {str(tmp_path / 'run')!r})))")
    r = subprocess.run([sys.executable, "-c", code], env=dict(os.environ, PYTHONPATH=str(work / "src")),
                       capture_output=True, text=True, cwd=work)
    assert r.returncode == 0, r.stderr[-3000:]
    w = json.loads(r.stdout.strip().splitlines()[-1])
    assert w["delay"] > 1.0, w


def test_the_history_effect_is_a_real_effect_on_nor2_1(tmp_path):
    """The measured effect itself (benchmarks/history_effect.py's runs, on the arc where it is largest):
    after a 0.25 ns hold the rising output of nor2_1 A->Y is early by more than a tenth of the bound,
    so that the test above can see a sweep that holds the input that briefly."""
    sys.path.insert(0, str(ROOT / "benchmarks"))
    try:
        import history_effect as H
    finally:
        sys.path.pop(0)
    rows = H.one(("sky130_fd_sc_hd__nor2_1", str(tmp_path)), arcs=["A->Y"], holds=[0.25], points=1)
    short = [r for r in rows if r["hold_ns"] == 0.25 and r["output_edge"] == "rise"]
    assert short and min(r["delay_minus_settled_pct"] for r in short) < -0.5, short
    assert np.isfinite(short[0]["delay_ps"])
