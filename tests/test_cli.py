"""The command line's refusals, each run as a subprocess: exit code 2, a message that names what was
refused, no traceback, and nothing written (the output folder is not created).

Each request here is refused before the sweep, except where a test says otherwise (--jobs above the
cores is capped, not refused; --any-cell lets a kit cell off the roster run)."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from cli_helpers import CELL, CHEAP, SMALL, assert_refused, run_cli, unit_results
from usable_droop import config
from usable_droop.kit import SPEC_CELLS, cell_text, corner_pairs, find_kit


# ---------------------------------------------------------------------------------------------------
# The request itself

# Refusals of the request's own values: (arguments, words the refusal must name).
SIMPLE = {
    "unknown check": (["--kind", "plain", "--checks", "kit,nocheck"], ["nocheck", "unknown or no checks"]),
    "no check": (["--kind", "plain", "--checks", ""], ["unknown or no checks"]),
    "unknown netlist kind": (["--kind", "nokind", "--checks", "kit"], ["nokind"]),
    "garbled slice": ([*CHEAP, "--slews", "4-9"], ["--slews", "'4-9'", "not a slice"]),
    "slice of one point": ([*CHEAP, "--loads", "3:4"], ["--loads", "'3:4'"]),
    "supply count below two": ([*CHEAP, "--supply-count", "1"], ["--supply-count 1"]),
    "unknown corner": ([*CHEAP, "--corner", "nocorner"], ["unknown corner", "nocorner"]),
    "unknown cell in --cells": (["--cells", "lpflow_isobufsrc_1,nocell_1", "--kind", "plain", "--checks", "kit"],
                                ["sky130_fd_sc_hd__nocell_1", "unknown cell"]),
    "off-roster cell in --cells": (["--cells", "inv_1", "--kind", "plain", "--checks", "kit"],
                                   ["sky130_fd_sc_hd__inv_1", "roster", "--any-cell"]),
}


@pytest.mark.parametrize("case", sorted(SIMPLE))
def test_a_bad_value_of_the_request_is_refused(tmp_path, case):
    args, names = SIMPLE[case]
    out = tmp_path / "out"
    r = run_cli(*args, "--out", out, cwd=tmp_path)
    assert_refused(r, *names)
    assert not out.exists()


def test_a_cell_missing_from_the_kit_is_refused(tmp_path):
    out = tmp_path / "out"
    r = run_cli("--cell", "sky130_fd_sc_hd__nocell_1", *CHEAP, "--out", out, cwd=tmp_path)
    err = assert_refused(r, "sky130_fd_sc_hd__nocell_1", "unknown cell")
    assert "liberty" in err and "spice" in err, err      # where it was looked for
    assert not out.exists()


def test_a_kit_cell_off_the_roster_is_refused_without_any_cell(tmp_path):
    cell = "sky130_fd_sc_hd__inv_1"
    assert cell not in SPEC_CELLS
    out = tmp_path / "out"
    r = run_cli("--cell", cell, *CHEAP, "--out", out, cwd=tmp_path)
    assert_refused(r, cell, "roster", "--any-cell")
    assert not out.exists()


def test_any_cell_lets_a_kit_cell_off_the_roster_run(tmp_path):
    """The same cell with --any-cell is characterised: its first unit runs and the sweep stops as asked."""
    out = tmp_path / "out"
    r = run_cli("--cell", "sky130_fd_sc_hd__inv_1", "--any-cell", *SMALL, "--jobs", 1, "--stop-after-units", 1,
                "--quiet", "--out", out, cwd=tmp_path)
    assert r.returncode == 3, r.stderr
    assert "Traceback" not in r.stderr
    assert len(unit_results(out)) == 1


def test_every_configured_corner_is_built():
    """tt, ff and ss are all on project.toml [build] corners_built, and UNMET.md has no corner row."""
    cfg = config.load()
    assert cfg["build"]["corners_built"] == list(cfg["corners"])
    from usable_droop.unmet import read_unmet
    rows = [r["item"] for r in read_unmet(Path(__file__).resolve().parents[1] / "UNMET.md")]
    assert not [r for r in rows if r.startswith("corner ")], rows


def test_a_corner_not_built_is_refused(tmp_path, monkeypatch):
    """The refusal of a configured corner that [build] does not list, kept for the next corner added:
    ss taken off the built list in this process, and the request checked as the command checks it."""
    from usable_droop import job
    from usable_droop.commands import Refusal
    monkeypatch.setattr(job, "built_corners", lambda: ["tt", "ff"])
    out = tmp_path / "out"
    req = job.JobRequest(cells=[CELL], corner="ss", kinds=["plain"], out=out)
    with pytest.raises(Refusal, match=r"corner ss is not built yet \(built: tt, ff;"):
        job.check_request(req)
    assert not out.exists()
    req.corner = "ff"                   # a built corner passes the same check
    job.check_request(req)


# ---------------------------------------------------------------------------------------------------
# --jobs

@pytest.mark.parametrize("jobs", [0, -1])
def test_jobs_below_one_is_refused(tmp_path, jobs):
    out = tmp_path / "out"
    r = run_cli(*CHEAP, "--jobs", jobs, "--out", out, cwd=tmp_path)
    assert_refused(r, f"--jobs {jobs}")
    assert not out.exists()


def test_jobs_above_the_cores_is_capped_with_a_notice(tmp_path):
    """--jobs 999 runs (the sweep stops after one unit, exit 3) and says it uses the cores there are."""
    n = len(os.sched_getaffinity(0))
    out = tmp_path / "out"
    r = run_cli(*SMALL, "--jobs", 999, "--stop-after-units", 1, "--out", out, cwd=tmp_path)
    assert r.returncode == 3, r.stderr
    assert "Traceback" not in r.stderr
    notice = [ln for ln in r.stderr.splitlines() if "--jobs 999" in ln]
    assert notice, r.stderr
    assert f"the {n} cores" in notice[0] and f"using {n}" in notice[0], notice[0]
    assert "refused" not in r.stderr


# ---------------------------------------------------------------------------------------------------
# The kit: a fake PDK_ROOT whose sky130A mirrors the real kit by symlinks, with the tt Liberty replaced

def _tt_lib() -> Path:
    return corner_pairs(find_kit())["tt"]


def fake_kit(tmp_path: Path, lines: list[str] | None) -> tuple[Path, Path]:
    """A PDK_ROOT in tmp_path whose sky130A holds symlinks to the real kit's entries, except on the way
    to the tt Liberty: that file is `lines` written out (absent when `lines` is None). Returns the fake
    PDK_ROOT and the fake tt Liberty's path."""
    real_kit = find_kit().root
    rel = _tt_lib().relative_to(real_kit).parts
    root = tmp_path / "pdk"
    src, dst = real_kit, root / real_kit.name
    for k, part in enumerate(rel):
        dst.mkdir(parents=True)
        for entry in src.iterdir():
            if entry.name != part:
                (dst / entry.name).symlink_to(entry)
        src, dst = src / part, dst / part
    if lines is not None:
        dst.write_text("".join(lines))
    return root, dst


def _kit_env(root: Path) -> dict:
    return dict(os.environ, PDK_ROOT=str(root))


def _garbled_line(line: str) -> str:
    indent = line[: len(line) - len(line.lstrip())]
    return indent + "@@@ garbled line @@@\n"


def _garble_and_run(tmp_path: Path, lines: list[str], k: int) -> None:
    """Garble line k (0-based) of a copy of the tt Liberty in a fake kit, run a cheap request on it, and
    check the refusal names that file and that line (1-based), with nothing written."""
    lines[k] = _garbled_line(lines[k])
    root, lib = fake_kit(tmp_path, lines)
    out = tmp_path / "out"
    r = run_cli(*CHEAP, "--out", out, env=_kit_env(root), cwd=tmp_path)
    err = assert_refused(r, str(lib))
    assert re.findall(r"\bline (\d+)", err) == [str(k + 1)], err
    assert not out.exists()


def test_a_garbled_kit_liberty_header_is_refused_naming_file_and_line(tmp_path):
    lines = _tt_lib().read_text().splitlines(keepends=True)
    first_cell = next(k for k, ln in enumerate(lines) if re.match(r"\s*cell\s*\(", ln))
    k = next(k for k, ln in enumerate(lines[:first_cell]) if re.match(r"\s*time_unit\s*:", ln))
    _garble_and_run(tmp_path, lines, k)


def test_a_garbled_line_in_the_cells_group_is_refused_naming_file_and_line(tmp_path):
    """A line inside the timing group of lpflow_clkinvkapwr_1 (deep in the file, its line counted from
    the file's start, not from the cell's)."""
    text = _tt_lib().read_text()
    lines = text.splitlines(keepends=True)
    body = cell_text(_tt_lib(), CELL)
    start = text.count("\n", 0, text.index(body))         # 0-based line of the cell's first line
    end = start + body.count("\n")
    k = next(k for k in range(start, end) if re.match(r"\s*values\s*\(", lines[k]))
    assert start < k < end and k > 10000
    _garble_and_run(tmp_path, lines, k)


def test_a_missing_kit_liberty_is_refused_naming_the_file(tmp_path):
    root, lib = fake_kit(tmp_path, None)
    assert not lib.exists()
    out = tmp_path / "out"
    r = run_cli(*CHEAP, "--out", out, env=_kit_env(root), cwd=tmp_path)
    assert_refused(r, str(lib))
    assert not out.exists()


def test_the_fake_kit_unchanged_is_accepted(tmp_path):
    """The fake kit with the tt Liberty copied unchanged: the request passes its checks (the refusals
    above come from the garbled or missing file, not from the mirror). The sweep stops after one unit."""
    root, _ = fake_kit(tmp_path, _tt_lib().read_text().splitlines(keepends=True))
    out = tmp_path / "out"
    r = run_cli(*SMALL, "--jobs", 1, "--stop-after-units", 1, "--quiet", "--out", out, env=_kit_env(root),
                cwd=tmp_path)
    assert r.returncode == 3, r.stderr


def test_a_kit_under_another_name_is_refused(tmp_path):
    """PDK_ROOT holds a kit folder named nokit and no sky130A."""
    root = tmp_path / "pdk"
    (root / "nokit").mkdir(parents=True)
    out = tmp_path / "out"
    r = run_cli(*CHEAP, "--out", out, env=_kit_env(root), cwd=tmp_path)
    assert_refused(r, "sky130A", str(root))
    assert not out.exists()


def test_pdk_root_unset_is_refused(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    out = tmp_path / "out"
    r = run_cli(*CHEAP, "--out", out, env=env, cwd=tmp_path)
    assert_refused(r, "PDK_ROOT")
    assert not out.exists()


# ---------------------------------------------------------------------------------------------------
# Tools: PATH is a folder of symlinks to the tools the request needs, less one

TOOL_CASES = {
    # missing tool: (the request's arguments, the tools it needs)
    "ngspice": (["--kind", "plain"], ["ngspice", "sta", "yosys"]),
    "magic": (["--kind", "extracted", "--checks", "kit"], ["ngspice", "magic"]),
    "sta": (["--kind", "plain", "--checks", "library"], ["ngspice", "sta", "yosys"]),
    "yosys": (["--kind", "plain", "--checks", "library"], ["ngspice", "sta", "yosys"]),
}


@pytest.mark.parametrize("missing", sorted(TOOL_CASES))
def test_a_missing_tool_is_refused_naming_it(tmp_path, missing):
    args, needed = TOOL_CASES[missing]
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("ngspice", "sta", "yosys", "magic"):
        if tool != missing:
            found = shutil.which(tool)
            assert found, f"{tool} is not on this machine's PATH"
            (bin_dir / tool).symlink_to(Path(found).resolve())
    out = tmp_path / "out"
    r = run_cli(*args, "--out", out, env=dict(os.environ, PATH=str(bin_dir)), cwd=tmp_path)
    err = assert_refused(r, missing, "not on PATH")
    named = err.split("not on PATH:", 1)[1].split("(", 1)[0]
    assert [t.strip() for t in named.split(",")] == [missing], err
    assert not out.exists()


# ---------------------------------------------------------------------------------------------------
# The output folder

def test_an_output_path_that_is_a_file_is_refused(tmp_path):
    out = tmp_path / "out"
    out.write_text("a file\n")
    r = run_cli(*CHEAP, "--out", out, cwd=tmp_path)
    assert_refused(r, str(out))
    assert out.read_text() == "a file\n"


def test_cells_list_expands_all_and_short_names():
    from usable_droop.cli import cell_list
    assert cell_list("all") == SPEC_CELLS
    assert cell_list("lpflow_isobufsrc_1, sky130_fd_sc_hd__nor2_1") == [
        "sky130_fd_sc_hd__lpflow_isobufsrc_1", "sky130_fd_sc_hd__nor2_1"]
