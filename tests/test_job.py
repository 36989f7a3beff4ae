"""The default job, run as the README's first command runs it (usable-droop run), into a scratch
folder: lpflow_clkinvkapwr_1 at tt, plain and extracted netlists, the refined grid, every gate.

It must end with every gate passed; the files it promises must exist; each arc it left out must stand
on UNMET.md by name.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from usable_droop import config
from usable_droop.unmet import read_unmet

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load()["default_job"]["cell"]


@pytest.fixture(scope="module")
def job(tmp_path_factory):
    out = tmp_path_factory.mktemp("job") / "build"
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "run", "--out", str(out),
                        "--jobs", str(len(os.sched_getaffinity(0)))], capture_output=True, text=True,
                       env=dict(os.environ, MPLBACKEND="Agg"))
    summary = out / "summary.json"
    assert summary.exists(), f"no summary; exit {r.returncode}\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return {"rc": r.returncode, "out": out, "stdout": r.stdout, "stderr": r.stderr,
            "summary": json.loads(summary.read_text())}


def test_job_passes_every_gate(job):
    bad = [g for g in job["summary"]["gates"] if not g["passed"]]
    assert not bad, bad
    assert job["rc"] == 0, job["stderr"][-3000:]
    assert job["summary"]["passed"]


def test_job_writes_its_files(job):
    out = job["out"]
    for kind in config.load()["default_job"]["kinds"]:
        stem = f"{CELL}__tt__{kind}"
        for p in (out / "liberty" / f"{stem}.lib", out / "kit" / f"{stem}.kit_errors.png"):
            assert p.is_file() and p.stat().st_size > 0, p
        # a side file that missed the playback gate is moved to withheld/ and stands on the misses
        side = [out / d / f"{stem}.waveforms.json" for d in ("waveforms", "withheld")]
        assert sum(p.is_file() for p in side) == 1, side
        if side[1].is_file():
            assert any("waveform side file" in m["item"] and kind in m["item"] for m in job["summary"]["misses"])
    assert (out / "report.md").read_text().count("| kit median |") >= 1


def test_every_gate_kind_ran_on_the_plain_library(job):
    names = {g["name"] for g in job["summary"]["gates"] + job["summary"]["reported"] if "__plain" in g["item"]}
    assert {"kit median", "library reads", "unseen points", "playback", "timed path"} <= names


def test_the_side_file_was_checked_for_each_kind(job):
    for kind in config.load()["default_job"]["kinds"]:
        assert any("sidefile" in g["item"] and f"__{kind}" in g["item"] for g in job["summary"]["gates"]), kind


def test_each_arc_left_out_stands_on_unmet(job):
    rows = read_unmet(ROOT / "UNMET.md")
    items = " ".join(r["item"] for r in rows)
    for m in job["summary"]["misses"]:
        assert m["item"] in items, f"{m['item']} is missing from UNMET.md"


def test_report_states_the_configured_sdc(job):
    """The timed path's SDC, as the report states it, carries project.toml's values."""
    import re
    tp = config.load()["timed_path"]
    text = (job["out"] / "report.md").read_text()
    block = text.split("## Timed path constraints", 1)[1]
    nums = lambda pat: [float(x) for x in re.findall(pat, block)]  # noqa: E731
    assert nums(r"-period\s+([0-9.eE+-]+)") and set(nums(r"-period\s+([0-9.eE+-]+)")) == {tp["clock_period_ns"]}
    assert set(nums(r"set_input_transition\s+([0-9.eE+-]+)")) == {tp["input_transition_ns"]}
    assert set(nums(r"set_load\s+([0-9.eE+-]+)")) == {tp["output_load_pf"]}
    assert set(nums(r"set_input_delay\s+([0-9.eE+-]+)")) == {tp["input_delay_ns"]}
    assert set(nums(r"set_output_delay\s+([0-9.eE+-]+)")) == {tp["output_delay_ns"]}
