"""OpenSTA reads the written Liberty strictly: clean files pass; messages, crashes, time-outs, a missing
binary, file or sentinel, an unparsed line and a cell or arc OpenSTA does not hold all fail."""
from __future__ import annotations

import os
import stat
from pathlib import Path

import pytest

from liberty_models import BUF, INV, ISO, kit_header, kit_model, plants, write_planted
from usable_droop.checks import LibraryCheckError, check_library, sta
from usable_droop.checks.lint import LintError
from usable_droop.checks.sta import StaCheckError, compare, expected_content, parse_output, read_libraries
from usable_droop.writers.liberty import write_liberty

OTHERS = ["sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__nor2_1"]


def _write(tmp_path, cells, name="ud_x", corner="tt", supply=None, **kw):
    return write_liberty([kit_model(c, corner=corner, supply=supply, **kw) for c in cells], kit_header(corner),
                         tmp_path / f"{name}.lib", name)


def _fake(tmp_path: Path, body: str, name: str = "sta") -> Path:
    """A stand-in binary (a shell script) in its own folder; returns the folder."""
    folder = tmp_path / "fakebin"
    folder.mkdir(exist_ok=True)
    exe = folder / name
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return folder


def _echo_lines(text: str) -> str:
    return "\n".join("printf '%s\\n' '" + ln.replace("'", "'\\''") + "'" for ln in text.splitlines())


@pytest.fixture(scope="module")
def two_cells(tmp_path_factory):
    """A written two-cell library and OpenSTA's real output on it."""
    folder = tmp_path_factory.mktemp("sta")
    path = write_liberty([kit_model(INV), kit_model(ISO)], kit_header(), folder / "two.lib", "ud_two")
    rc, out = sta.run(sta.render_script([path.resolve()]))
    return path, rc, out


def test_reads_written_libraries_clean(tmp_path):
    files = [_write(tmp_path, [INV], "ud_inv"), _write(tmp_path, [ISO, BUF], "ud_iso_buf", corner="ss", supply=1.4),
             _write(tmp_path, OTHERS, "ud_others", corner="ff")]
    r = read_libraries(files)
    assert set(r["libraries"]) == {"ud_inv", "ud_iso_buf", "ud_others"}
    assert set(r["libraries"]["ud_iso_buf"]) == {ISO, BUF}
    inv = r["libraries"]["ud_inv"][INV]
    assert inv["arcs"] == {("A", "Y", ""): ("combinational", {"rise>fall", "fall>rise"})}
    assert inv["ports"]["Y"][0] == "output" and inv["ports"]["KAPWR"] == ("power", 1, None)
    iso = r["libraries"]["ud_iso_buf"][ISO]["arcs"]
    assert iso[("A", "X", "")][1] == {"rise>rise", "fall>fall"} and iso[("SLEEP", "X", "")][1] == {"rise>fall", "fall>rise"}


def test_cell_without_arcs_reads_clean(tmp_path):
    r = read_libraries([_write(tmp_path, [INV], "ud_noarcs", with_arcs=False)])
    assert r["libraries"]["ud_noarcs"][INV]["arcs"] == {}
    assert set(r["libraries"]["ud_noarcs"][INV]["ports"]) == {"A", "Y", "KAPWR", "VGND", "VNB", "VPB", "VPWR"}


def test_one_cell_with_and_without_an_arc_in_one_run_fails(tmp_path):
    """OpenSTA compares a cell read from several libraries and warns (Warning 1111) when one of them
    lacks an arc the first holds: such files are checked in separate runs."""
    files = [_write(tmp_path, [INV], "ud_inv"), _write(tmp_path, [INV], "ud_noarcs", with_arcs=False)]
    with pytest.raises(StaCheckError, match="warning/error"):
        read_libraries(files)
    for f in files:
        read_libraries([f])


@pytest.mark.parametrize("entry", [e for e in plants() if e["opensta"] != "silent"], ids=lambda e: e["name"])
def test_planted_fault_that_opensta_reports_fails(tmp_path, entry):
    path = write_planted(entry, tmp_path)
    with pytest.raises(StaCheckError) as err:
        read_libraries([path])
    word = {"crash": "crashed", "message": "warning/error"}[entry["opensta"]]
    assert word in str(err.value)


@pytest.mark.parametrize("entry", plants(), ids=lambda e: e["name"])
def test_every_planted_fault_fails_the_library_check(tmp_path, entry):
    path = write_planted(entry, tmp_path)
    with pytest.raises(LibraryCheckError) as err:
        check_library(path)
    assert isinstance(err.value, LintError)  # the lint runs first and catches each


def test_missing_file_fails(tmp_path):
    with pytest.raises(StaCheckError, match="does not exist"):
        read_libraries([tmp_path / "none.lib"])
    with pytest.raises(StaCheckError):
        read_libraries([])


@pytest.mark.parametrize("garble", ["truncated", "unit"])
def test_garbled_file_fails(tmp_path, garble):
    path = _write(tmp_path, [INV])
    text = path.read_text()
    path.write_text(text[: len(text) // 2] if garble == "truncated" else text.replace('"1ns"', '"1nss"'))
    with pytest.raises(StaCheckError):
        read_libraries([path])


def test_two_files_with_one_library_name_fail(tmp_path):
    a = _write(tmp_path, [INV], "ud_same")
    b = write_liberty([kit_model(ISO)], kit_header(), tmp_path / "other.lib", "ud_same")
    with pytest.raises(StaCheckError, match="two files"):
        read_libraries([a, b])


def test_missing_sta_binary_fails(tmp_path, monkeypatch):
    path = _write(tmp_path, [INV])
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(StaCheckError, match="'sta' not found"):
        read_libraries([path])


def test_set_pvt_is_not_used():
    for text in (sta.template_text(), sta.render_script([Path("/tmp/a.lib")])):
        assert "set_pvt" not in text
        assert "set_operating_conditions" not in text


def test_script_names_every_file_and_prints_the_sentinel(tmp_path):
    script = sta.render_script([tmp_path / "a.lib", tmp_path / "b.lib"])
    assert "{" + str(tmp_path / "a.lib") + "}" in script and "{" + str(tmp_path / "b.lib") + "}" in script
    assert 'puts "usable-droop: read [llength $usable_droop_files] libraries"' in script
    with pytest.raises(StaCheckError):
        sta.render_script([tmp_path / "a{b}.lib"])


def test_real_output_parses(two_cells):
    path, rc, out = two_cells
    assert rc == 0
    seen = parse_output(out, rc, 1)
    name, cells = expected_content(path)
    assert compare({name: cells}, seen) == []


def test_warning_line_fails_even_with_exit_0(two_cells):
    _, rc, out = two_cells
    lines = out.splitlines()
    for msg in ("Warning 1259: x.lib line 91, cell_fall row has 6 columns but axis has 7.",
                "Error: 164 x.lib line 3, syntax error", "Error 2500: something"):
        planted = "\n".join([lines[0], msg] + lines[1:])
        with pytest.raises(StaCheckError, match="warning/error"):
            parse_output(planted, 0, 1)


def test_unparsed_or_blank_line_fails(two_cells):
    _, rc, out = two_cells
    lines = out.splitlines()
    for extra in ("some chatter", "", "usable-droop: cell only_one_field"):
        planted = "\n".join([lines[0], extra] + lines[1:])
        with pytest.raises(StaCheckError, match="not one of the script's records"):
            parse_output(planted, 0, 1)


def test_sentinel_missing_wrong_or_not_last_fails(two_cells):
    _, rc, out = two_cells
    lines = out.splitlines()
    assert lines[-1] == "usable-droop: read 1 libraries"
    with pytest.raises(StaCheckError, match="sentinel"):
        parse_output("\n".join(lines[:-1]), 0, 1)
    with pytest.raises(StaCheckError, match="read 2 libraries, 1 were given"):
        parse_output("\n".join(lines[:-1] + ["usable-droop: read 2 libraries"]), 0, 1)
    with pytest.raises(StaCheckError, match="read 1 libraries, 2 were given"):
        parse_output(out, 0, 2)
    with pytest.raises(StaCheckError, match="sentinel"):
        parse_output("\n".join([lines[-1]] + lines), 0, 1)


@pytest.mark.parametrize("rc, word", [(139, "crashed"), (-11, "crashed"), (1, "exited 1"), (2, "exited 2")])
def test_non_zero_exit_fails(two_cells, rc, word):
    _, _, out = two_cells
    with pytest.raises(StaCheckError, match=word):
        parse_output(out, rc, 1)


def _drop(out: str, cell: str) -> str:
    return "\n".join(ln for ln in out.splitlines() if f" {cell}" not in ln or ln.startswith("usable-droop: read"))


def test_a_dropped_cell_or_changed_arc_fails_the_comparison(two_cells):
    path, rc, out = two_cells
    name, cells = expected_content(path)
    expected = {name: cells}
    seen = parse_output(_drop(out, ISO), 0, 1)
    assert any("dropped" in d and ISO in d for d in compare(expected, seen))
    # the inverter's arc read as positive unate
    swapped = out.replace("A Y combinational rise>fall fall>rise", "A Y combinational rise>rise fall>fall")
    assert swapped != out
    assert any("arc A -> Y" in d for d in compare(expected, parse_output(swapped, 0, 1)))
    # an arc OpenSTA lacks, a function that differs, a port of another direction
    no_arc = "\n".join(ln for ln in out.splitlines() if not ln.startswith(f"usable-droop: arc ud_two {INV} "))
    assert any("not in OpenSTA" in d for d in compare(expected, parse_output(no_arc, 0, 1)))
    func = out.replace(f"{INV} Y output 0 !A", f"{INV} Y output 0 A")
    assert func != out
    assert any("function" in d for d in compare(expected, parse_output(func, 0, 1)))
    direction = out.replace(f"{INV} A input 0", f"{INV} A output 0")
    assert direction != out
    assert any("direction" in d for d in compare(expected, parse_output(direction, 0, 1)))
    assert compare(expected, parse_output(out, 0, 1)) == []


def test_fake_sta_without_sentinel_fails(tmp_path, monkeypatch, two_cells):
    path, _, out = two_cells
    body = _echo_lines("\n".join(out.splitlines()[:-1]))
    monkeypatch.setenv("PATH", str(_fake(tmp_path, body)))
    with pytest.raises(StaCheckError, match="sentinel"):
        read_libraries([path])


def test_fake_sta_with_a_warning_and_exit_0_fails(tmp_path, monkeypatch, two_cells):
    path, _, out = two_cells
    body = _echo_lines("Warning 1130: x.lib line 70, function references unknown port B.\n" + out)
    monkeypatch.setenv("PATH", str(_fake(tmp_path, body + "\nexit 0")))
    with pytest.raises(StaCheckError, match="warning/error"):
        read_libraries([path])


def test_fake_sta_that_drops_a_cell_fails(tmp_path, monkeypatch, two_cells):
    path, _, out = two_cells
    monkeypatch.setenv("PATH", str(_fake(tmp_path, _echo_lines(_drop(out, ISO)))))
    with pytest.raises(StaCheckError, match="dropped"):
        read_libraries([path])


def test_fake_sta_crash_fails(tmp_path, monkeypatch, two_cells):
    path, _, out = two_cells
    monkeypatch.setenv("PATH", str(_fake(tmp_path, _echo_lines(out) + "\nexit 139")))
    with pytest.raises(StaCheckError, match="crashed"):
        read_libraries([path])


def test_time_out_fails(tmp_path, monkeypatch, two_cells):
    path = two_cells[0]
    assert os.path.exists("/bin/sleep")
    monkeypatch.setenv("PATH", str(_fake(tmp_path, "exec /bin/sleep 30")))
    with pytest.raises(StaCheckError, match="time-out"):
        read_libraries([path], timeout_s=1)


def test_default_time_out_is_fixed():
    assert sta.TIMEOUT_S == 300.0
