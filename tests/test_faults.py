"""Planted faults: each patch under tests/faults/ is applied to a copy of the project, a small job runs
in that copy, and the named gate must report a value outside its tolerance on the named arc (not a
simulator error), so that the arc is left out of what the job publishes. The same fixed list runs every
time; an unpatched copy runs the same job and must pass every gate and publish the arc, so that each
catch is the fault's doing.

The small job: lpflow_clkinvkapwr_1, tt, plain netlist, the refined grid's slews and loads 4 to 8
(kit points 2 to 4 of each axis and the points refined between them), three supplies. A fault of the
extracted netlist runs the kit gate alone on the extracted netlist over the whole grid at two supplies
(the kit median is judged at the nominal supply on every kit point: 9 kit points of the small window
left the SA/SB fault only 0.4 points past the limit), beside an unpatched copy of that kind.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from usable_droop import config

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
ARC = "A->Y"

# fault -> the checks its small job runs
PLAN = {
    "baseline": "kit,library,unseen,playback,timed_path",
    "rise_fall_swapped": "kit,unseen",
    "capacitance_unit_off_by_1000": "timed_path",
    "wrong_timing_sense": "unseen,timed_path",
    "pfet_length_doubled": "kit",
    "supply_axis_reversed": "unseen,playback",
    "baseline_extracted": "kit",
    "sasb_at_reference_distance": "kit",
}
# the netlist kind of each small job: plain unless named here
KIND = {"baseline_extracted": "extracted", "sasb_at_reference_distance": "extracted"}
BASELINES = ("baseline", "baseline_extracted")
# faults caught by a test of their own, not by the small job's gates: fault -> that test
ELSEWHERE = {
    "sweep_hold_shortened": "tests/test_history.py::test_the_shortened_hold_is_caught_on_nor2_1",
    "h0_vmin_vmax_swapped": "tests/test_study_compare.py::test_h0_swap_caught_by_the_dc_check",
}
SMALL_JOB = ["--slews", "4:9", "--loads", "4:9", "--supply-count", "3", "--jobs", "2"]
EXTRACTED_JOB = ["--supply-count", "2", "--jobs", "2"]


def _copy_and_run(name: str, base: Path) -> dict:
    work = base / name
    shutil.copytree(ROOT / "src", work / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    if name not in BASELINES:
        patch = FAULTS / f"{name}.patch"
        head = patch.read_text().splitlines()[:5]
        assert any("deliberate test bug" in ln.lower() for ln in head), f"{patch} must say it is a deliberate test bug"
        r = subprocess.run(["git", "apply", str(patch)], cwd=work, capture_output=True, text=True)
        assert r.returncode == 0, f"{patch} did not apply: {r.stderr}"
    env = dict(os.environ, PYTHONPATH=str(work / "src"), MPLBACKEND="Agg")
    out = work / "build"
    kind = KIND.get(name, "plain")
    job = SMALL_JOB if kind == "plain" else EXTRACTED_JOB
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "run", "--kind", kind, *job, "--checks", PLAN[name],
                        "--out", str(out)], cwd=work, env=env, capture_output=True, text=True)
    summary = out / "summary.json"
    return {"rc": r.returncode, "stdout": r.stdout, "stderr": r.stderr,
            "summary": json.loads(summary.read_text()) if summary.exists() else None}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("faults")
    width = max(1, min(len(PLAN), len(os.sched_getaffinity(0)) // 2))
    with ThreadPoolExecutor(width) as ex:
        res = dict(zip(PLAN, ex.map(lambda n: _copy_and_run(n, base), PLAN)))
    return res


def _no_simulator_error(r):
    text = r["stderr"] + r["stdout"]
    assert r["summary"] is not None, f"the job ended without a summary:\n{text[-3000:]}"
    for word in ("RunError", "RawError", "Traceback"):
        assert word not in text, f"the job died ({word}) instead of a gate catching the fault:\n{text[-3000:]}"


def _failed(r, gate: str, what: str) -> list[dict]:
    return [g for g in r["summary"]["gates"]
            if g["name"] == gate and ARC in g["item"] and what in g["item"] and not g["passed"]]


def _left_out(r, gate: str) -> bool:
    """The arc was left out of the published files, and summary.json names the gate it missed."""
    return any(x["arc"] == ARC and gate in {g["name"] for g in x["gates"]} for x in r["summary"]["left_out"])


def test_every_fault_has_a_patch_and_a_plan():
    """Every patch is run: by the small job here (PLAN) or by the test ELSEWHERE names, which exists."""
    names = sorted(p.stem for p in FAULTS.glob("*.patch"))
    assert names == sorted([n for n in PLAN if n not in BASELINES] + list(ELSEWHERE))
    assert not set(PLAN) & set(ELSEWHERE)
    for test in ELSEWHERE.values():
        path, name = test.split("::")
        assert f"def {name}(" in (ROOT / path).read_text(), test


def test_baseline_passes_every_gate(runs):
    r = runs["baseline"]
    _no_simulator_error(r)
    assert r["rc"] == 0, r["stdout"][-3000:]
    s = r["summary"]
    assert s["passed"]
    assert not s["left_out"] and not [m for m in s["misses"] if "arc" in m["item"]], s["misses"]
    names = {g["name"] for g in s["gates"] + s["reported"]}
    assert {"kit median", "library reads", "unseen points", "playback", "timed path"} <= names


def test_rise_fall_swapped_caught_by_unseen_points(runs):
    r = runs["rise_fall_swapped"]
    _no_simulator_error(r)
    assert _failed(r, "unseen points", "cell_rise") and _failed(r, "unseen points", "cell_fall")
    assert _left_out(r, "unseen points")


def test_capacitance_unit_caught_by_timed_path(runs):
    r = runs["capacitance_unit_off_by_1000"]
    _no_simulator_error(r)
    assert _failed(r, "timed path", "input rise") and _failed(r, "timed path", "input fall")
    assert _left_out(r, "timed path")


def test_wrong_timing_sense_caught(runs):
    r = runs["wrong_timing_sense"]
    _no_simulator_error(r)
    assert _failed(r, "unseen points", "timing_sense")
    assert _failed(r, "timed path", "input rise")
    assert _left_out(r, "unseen points") and _left_out(r, "timed path")


def test_pfet_length_doubled_caught_by_kit_gate(runs):
    r = runs["pfet_length_doubled"]
    _no_simulator_error(r)
    assert _left_out(r, "kit median")
    miss = [m for m in r["summary"]["misses"] if ARC in m["item"]]
    assert miss, "the arc should have missed the kit gate"
    tables = {t[0]: t for t in miss[0]["tables"]}
    assert tables["cell_rise"][2] is False and tables["cell_rise"][1] > config.limits()["kit_median_plain"]


def _playback_worst(r) -> float:
    rows = [g for g in r["summary"]["gates"] + r["summary"]["reported"] if g["name"] == "playback" and ARC in g["item"]]
    assert rows, "no gated playback figure"
    return max(float(g["figure"].split("worst ")[1].split("%")[0]) for g in rows)


def test_supply_axis_reversed_caught(runs):
    r, base = runs["supply_axis_reversed"], runs["baseline"]
    _no_simulator_error(r)
    assert _failed(r, "unseen points", "sidefile")
    assert _left_out(r, "unseen points") and _left_out(r, "playback")
    # the playback gate: outside its 2% by far more than the unpatched copy measures
    worst, ref = _playback_worst(r), _playback_worst(base)
    assert worst > 100 * config.limits()["playback_rail"] and worst > 3 * ref, (worst, ref)
    assert not any(f.endswith(".waveforms.json") for f in r["summary"]["files"])


def test_baseline_extracted_passes_the_kit_gate(runs):
    """The unpatched extracted netlist, with the layout's SA/SB, passes the kit gate on the small job."""
    r = runs["baseline_extracted"]
    _no_simulator_error(r)
    assert r["rc"] == 0, r["stdout"][-3000:]
    assert r["summary"]["passed"] and not r["summary"]["left_out"], r["summary"]["misses"]
    assert any(g["name"] == "kit median" and ARC in g["item"] for g in r["summary"]["gates"])


def test_sasb_at_reference_distance_caught_by_kit_gate(runs):
    """SA/SB at the models' reference distance (as if the netlist had none): the extracted arc's rising
    edge is slower than the kit's table past the extracted limit."""
    r = runs["sasb_at_reference_distance"]
    _no_simulator_error(r)
    assert _left_out(r, "kit median")
    miss = [m for m in r["summary"]["misses"] if ARC in m["item"]]
    assert miss, "the arc should have missed the kit gate"
    tables = {t[0]: t for t in miss[0]["tables"]}
    assert tables["cell_rise"][2] is False and tables["cell_rise"][1] > config.limits()["kit_median_extracted"]
