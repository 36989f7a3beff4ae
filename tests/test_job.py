"""Four jobs run as the command line runs them, each into a scratch folder, every gate on:

- "default": the README's first command (usable-droop run): lpflow_clkinvkapwr_1 at tt, plain and
  extracted netlists, the refined grid;
- "sample": the fixed sample CI writes afresh on every run besides it: lpflow_isobufsrc_1 (both arcs,
  A->X and SLEEP->X) and nor2_1 (A->Y and B->Y), plain and extracted netlists, on a window of each cell's
  own grid (refined slews and loads 4 to 8, three supplies), to keep CI within its time;
- "ff": one cell at the ff corner, on the same window, plain and extracted: its nominal Liberty and side
  file, and a Liberty at each of the kit's lower supplies of that corner (ff_n40C_1v76, _1v65, _1v56),
  each on the window of its own kit file's grid;
- "ss": another cell at the ss corner, the same way, with the kit's one lower supply there (ss_100C_1v40).

Each must end (exit 0) with every gate run on every arc; every gate of every published arc passed; each
arc that missed a gate is left out of both the Liberty and the side file, is named on the report's first
line and in summary.json, and stands on UNMET.md by name; the files it promises must exist.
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
SAMPLE_CELLS = ["sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__nor2_1"]
WINDOW = ["--slews", "4:9", "--loads", "4:9", "--supply-count", "3"]
CORNER_CELLS = {"ff": "sky130_fd_sc_hd__lpflow_clkinvkapwr_4", "ss": "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"}
JOBS = {
    "default": [],
    "sample": ["--cells", ",".join(SAMPLE_CELLS), *WINDOW],
    "ff": ["--corner", "ff", "--cells", CORNER_CELLS["ff"], *WINDOW],
    "ss": ["--corner", "ss", "--cells", CORNER_CELLS["ss"], *WINDOW],
}
LOWER = {"ff": ["ff_n40C_1v76", "ff_n40C_1v65", "ff_n40C_1v56"], "ss": ["ss_100C_1v40"]}


def lower_supply(c: dict) -> bool:
    """A coverage row of a Liberty at one of the kit's lower supplies (no side file, no playback)."""
    return c["corner"] not in config.load()["corners"]


@pytest.fixture(scope="module", params=sorted(JOBS))
def job(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"job-{request.param}") / "build"
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "run", *JOBS[request.param], "--out", str(out),
                        "--jobs", str(len(os.sched_getaffinity(0)))], capture_output=True, text=True,
                       env=dict(os.environ, MPLBACKEND="Agg"))
    summary = out / "summary.json"
    assert summary.exists(), f"no summary; exit {r.returncode}\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return {"name": request.param, "rc": r.returncode, "out": out, "stdout": r.stdout, "stderr": r.stderr,
            "summary": json.loads(summary.read_text())}


def _left_out(job) -> set[tuple[str, str]]:
    return {(x["kind"], x["arc"]) for x in job["summary"]["left_out"]}


def test_job_ends_and_every_failed_gate_left_its_arc_out(job):
    assert job["rc"] == 0, job["stderr"][-3000:]
    assert job["summary"]["passed"]
    out = _left_out(job)
    for g in job["summary"]["gates"]:
        if not g["passed"]:
            kind = g["stem"].rsplit("__", 1)[1]
            assert g["arcs"] and all((kind, a) in out for a in g["arcs"]), g
    assert not (job["out"] / "INCOMPLETE").exists()


def test_published_files_hold_only_arcs_that_passed(job):
    from usable_droop.writers import liberty as lw, sidefile as sf
    out = job["out"]
    cov = job["summary"]["coverage"]
    want = {"default": [CELL], "sample": SAMPLE_CELLS}.get(job["name"]) or [CORNER_CELLS[job["name"]]]
    assert sorted({c["cell"] for c in cov}) == sorted(want)
    assert sorted({c["kind"] for c in cov}) == ["extracted", "plain"]
    corner = job["name"] if job["name"] in LOWER else "tt"
    assert sorted({c["corner"] for c in cov}) == sorted([corner] + LOWER.get(corner, []))
    for c in cov:
        stem = c["stem"]
        png = out / "kit" / f"{stem}.kit_errors.png"
        assert png.is_file() and png.stat().st_size > 0, png
        lib = out / "liberty" / f"{stem}.lib"
        if not c["published"]:          # a cell with no arc left: no Liberty, no side file, neither listed
            assert not lib.exists() and not (out / "waveforms" / f"{stem}.waveforms.json").exists()
            assert str(lib) not in job["summary"]["files"]
            continue
        assert lib.is_file() and lib.stat().st_size > 0, lib
        cell = lw.read_liberty_cells(lib)[c["cell"]]
        arcs = {f"{a.related_pin}->{a.pin}" for a in cell["arcs"]}
        assert arcs == set(c["published"])
        left = {x["arc"] for x in job["summary"]["left_out"]
                if (x["cell"], x["kind"], x["corner"]) == (c["cell"], c["kind"], c["corner"])}
        assert not arcs & left and arcs | left == set(c["arcs"])
        side = out / "waveforms" / f"{stem}.waveforms.json"
        if lower_supply(c):
            assert not side.exists()
            # named as the kit names its file, at the supply that file states
            from usable_droop.kit import name_voltage
            text = lib.read_text()
            assert c["corner"] in lib.name and f'operating_conditions ("{c["corner"]}")' in text
            assert f"nom_voltage : {name_voltage(c['corner']):g};" in text
        elif side.exists():
            ws = sf.read_sidefile(side)
            assert {f"{a.related_pin}->{a.pin}" for a in ws.arcs} == arcs
            assert ws.swept_rail == cell["related_power"][next(iter(cell["functions"]))]
        else:
            assert not arcs
        assert str(out / "liberty" / f"{stem}.lib") in job["summary"]["files"]
        assert str(out / "kit" / f"{stem}.kit_errors.png") in job["summary"]["files"]
        # pin limits and power-down, written on every library
        assert set(cell["max_transition"]) == set(cell["directions"]) and set(cell["max_capacitance"]) == \
            set(cell["functions"]) and set(cell["power_down"]) == set(cell["functions"])
        # an output's limit is its own tables' largest transition; the kit's carried attributes; each input's
        # rise and fall capacitance from the runs
        import numpy as np
        from usable_droop import kit as kitmod
        for pin in cell["functions"]:
            own = [float(np.max(a.tables[k].values)) for a in cell["arcs"] if a.pin == pin
                   for k in ("rise_transition", "fall_transition")]
            assert cell["max_transition"][pin] == pytest.approx(max(own), rel=1e-9)
        kc = kitmod.kit_cell(_kit_lib(c["corner"]), c["cell"])
        assert cell["cell_attributes"] == kc.cell_attributes and cell["pg_attributes"] == kc.pg_attributes
        assert cell["pin_attributes"] == kc.pin_attributes
        assert set(cell["edge_capacitance"]) == set(cell["inputs"])
        # leakage: every state of the kit's leakage_power groups, measured; the cell's figure their mean
        import statistics
        assert set(cell["leakage"]) == set(kitmod.kit_leakage(_kit_lib(c["corner"]), c["cell"]))
        assert cell["leakage"] and all(v > 0 for v in cell["leakage"].values())
        assert cell["cell_leakage_power"] == pytest.approx(statistics.mean(cell["leakage"].values()), rel=1e-6)
        for pin, (rise, fall) in cell["edge_capacitance"].items():
            assert cell["inputs"][pin] == pytest.approx(0.5 * (rise + fall), rel=0.2)
    assert (out / "report.md").read_text().count("| kit median |") >= 1
    assert "## Leakage power per state (reported, not gated)" in (out / "report.md").read_text()


def _kit_lib(library: str):
    """The kit's Liberty of a built corner or of one of its lower supplies."""
    from usable_droop import kit as kitmod
    k = kitmod.find_kit()
    for corner in config.load()["build"]["corners_built"]:
        if library == corner:
            return kitmod.corner_pairs(k)[corner]
        lower = kitmod.lower_supply_libs(k, corner)
        if library in lower:
            return lower[library]
    raise KeyError(library)


def test_every_gate_ran_on_every_arc(job):
    """Each arc of each cell and netlist kind was judged by the kit, unseen-point, playback and timed-path
    gates (the library reads judge the file)."""
    gates = job["summary"]["gates"]
    for c in job["summary"]["coverage"]:
        need = {"kit median", "unseen points", "timed path", "library reads"} | (set() if lower_supply(c) else {"playback"})
        for a in c["arcs"]:
            names = {g["name"] for g in gates if g["stem"] == c["stem"] and a in g["arcs"]}
            assert need <= names, (c["stem"], a)


def test_report_holds_coverage_and_a_summary_row_per_arc_and_table(job):
    text = (job["out"] / "report.md").read_text()
    assert "## Coverage" in text and "## Summary by cell, arc and table" in text
    assert text.splitlines()[2].startswith("Run: `usable-droop run")
    rows = job["summary"]["summary"]
    assert len(rows) == 4 * sum(len(c["arcs"]) for c in job["summary"]["coverage"])
    for r in rows:
        assert r["kit_median"] is not None and r["unseen_ratio"] is not None, r
        if r["published"]:
            assert r["kit_passed"] and r["unseen_passed"], r


def test_report_first_line_gives_the_verdict_and_names_each_arc_left_out(job):
    """PASS when every arc was published, else PARTIAL; the line names every arc published and every arc
    left out, with each gate it missed, its figure and the limit."""
    first = (job["out"] / "report.md").read_text().splitlines()[0]
    s = job["summary"]
    assert first.startswith("# usable-droop: PARTIAL:" if s["left_out"] else "# usable-droop: PASS:")
    for c in s["coverage"]:
        for a in c["published"]:
            assert f"{c['cell'].split('__', 1)[1]} {a} ({c['kind']}, {c['corner']})" in first
    for x in s["left_out"]:
        assert f"{x['cell']} {x['arc']} ({x['kind']}, {x['corner']}" in first
        for g in x["gates"]:
            assert f"(limit {g['limit']})" in first and g["figure"].split(" (")[0].split(" at slew")[0] in first
    assert s["verdict"] in first


def test_report_states_units_and_where_the_worst_unseen_point_is(job):
    text = (job["out"] / "report.md").read_text()
    rows = [ln for ln in text.splitlines() if ln.startswith("| unseen points |") and "ratio to the bound" in ln]
    assert rows
    for ln in rows:
        assert " ns, load " in ln and " pF (" in ln, ln
    assert "Units: time ns, capacitance pF" in text


def test_raw_files_are_deleted_after_measurement(job):
    assert not list(job["out"].rglob("*.raw"))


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
