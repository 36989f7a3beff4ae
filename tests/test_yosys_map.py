"""Yosys maps a small design onto each written library with no warning, using only the library's cells;
a garbled library, a missing binary or file, a library with no usable cell, a time-out, a warning and a
netlist with no cell or a foreign cell all fail. Also the per-file check_library."""
from __future__ import annotations

import json
import stat
from pathlib import Path

import pytest

from liberty_models import BUF, INV, ISO, kit_header, kit_model
from usable_droop.checks import LibraryCheckError, check_library, yosys
from usable_droop.checks.yosys import YosysCheckError, classify, map_library, netlist_instances
from usable_droop.writers.liberty import write_liberty

OR_CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
NOR = "sky130_fd_sc_hd__nor2_1"
ISO16 = "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"


def _write(tmp_path, cells, name="ud_x", **kw):
    return write_liberty([kit_model(c, **kw) for c in cells], kit_header(kw.get("corner", "tt")),
                         tmp_path / f"{name}.lib", name)


def _fake(tmp_path: Path, body: str) -> Path:
    folder = tmp_path / "fakebin"
    folder.mkdir(exist_ok=True)
    exe = folder / "yosys"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return folder


def test_inverter_only_library_maps_clean(tmp_path):
    path = _write(tmp_path, [INV])
    r = map_library(path)
    assert r["class"] == "inverter" and r["top"] == "chain_inv"
    assert r["cells"] == {INV: 1}
    assert r["area"] == kit_model(INV).area


@pytest.mark.parametrize("cell, cls, top", [
    (BUF, "buffer", "chain_buf"), (ISO, "andnot", "chain_andnot"), (ISO16, "andnot", "chain_andnot"),
    (OR_CELL, "or", "chain_or"), (NOR, "nor", "chain_nor")])
def test_each_cell_class_maps_clean(tmp_path, cell, cls, top):
    r = map_library(_write(tmp_path, [cell]))
    assert (r["class"], r["top"], r["cells"]) == (cls, top, {cell: 1})


def test_library_at_another_supply_and_corner_maps(tmp_path):
    r = map_library(_write(tmp_path, [INV], corner="ss", supply=1.2))
    assert r["cells"] == {INV: 1}


def test_inverter_is_preferred_in_a_library_of_several_cells(tmp_path):
    r = map_library(_write(tmp_path, [ISO, BUF, INV, NOR]))
    assert r["class"] == "inverter" and r["cells"] == {INV: 1}


def test_cell_without_arcs_still_maps(tmp_path):
    r = map_library(_write(tmp_path, [INV], with_arcs=False))
    assert r["cells"] == {INV: 1}


def test_garbled_library_fails(tmp_path):
    path = _write(tmp_path, [INV])
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(YosysCheckError):
        map_library(path)
    # Yosys itself, with the design forced, also fails on it
    with pytest.raises(YosysCheckError, match="Yosys exited"):
        map_library(path, top="chain_inv")


def test_function_naming_a_missing_pin_fails_in_yosys(tmp_path):
    path = _write(tmp_path, [INV])
    path.write_text(path.read_text().replace('"(!A)"', '"(!B)"'))
    with pytest.raises(YosysCheckError, match="no usable cell"):
        map_library(path)
    with pytest.raises(YosysCheckError, match="Yosys exited"):
        map_library(path, top="chain_inv")


def test_library_with_no_usable_cell_fails(tmp_path):
    path = _write(tmp_path, [ISO])
    path.write_text(path.read_text().replace('"(A&!SLEEP)"', '"(A^SLEEP)"'))
    with pytest.raises(YosysCheckError, match="no usable cell"):
        map_library(path)


def test_design_the_library_cannot_map_fails(tmp_path):
    path = _write(tmp_path, [INV])
    with pytest.raises(YosysCheckError, match="Yosys exited"):
        map_library(path, top="chain_andnot")


def test_missing_file_fails(tmp_path):
    with pytest.raises(YosysCheckError, match="does not exist"):
        map_library(tmp_path / "none.lib")


def test_missing_yosys_binary_fails(tmp_path, monkeypatch):
    path = _write(tmp_path, [INV])
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(YosysCheckError, match="'yosys' not found"):
        map_library(path)


def test_each_run_has_its_own_short_tmpdir(tmp_path, monkeypatch):
    path = _write(tmp_path, [INV])
    monkeypatch.setenv("PATH", str(_fake(tmp_path, 'printf "TMPDIR=%s\\n" "$TMPDIR"\nexit 3')))
    dirs = []
    for _ in range(2):
        with pytest.raises(YosysCheckError, match="exited 3") as err:
            map_library(path)
        line = [ln for ln in str(err.value).splitlines() if ln.startswith("TMPDIR=")][0]
        dirs.append(line.split("=", 1)[1])
    assert dirs[0] != dirs[1]
    for d in dirs:
        assert d.startswith("/tmp/ud-ys-") and len(d) < 40
        assert not Path(d).exists()  # the scratch folder is removed after the run


def test_warning_with_exit_0_fails(tmp_path, monkeypatch):
    path = _write(tmp_path, [INV])
    monkeypatch.setenv("PATH", str(_fake(tmp_path, "printf 'Warning: something\\n'\nexit 0")))
    with pytest.raises(YosysCheckError, match="warning/error"):
        map_library(path)


def test_no_output_files_fail(tmp_path, monkeypatch):
    path = _write(tmp_path, [INV])
    monkeypatch.setenv("PATH", str(_fake(tmp_path, "exit 0")))
    with pytest.raises(YosysCheckError, match="wrote no stat.json"):
        map_library(path)


def _fake_outputs(tmp_path, by_type: dict, instances: list[str], area=1.0) -> Path:
    stat_text = json.dumps({"design": {"num_cells_by_type": by_type, "area": area}})
    netlist = "module chain_inv(a, y);\n" + "".join(f"  {t} _{k}_ (\n    .A(a)\n  );\n"
                                                    for k, t in enumerate(instances)) + "endmodule\n"
    esc = lambda s: s.replace("\\", "\\\\").replace("'", "'\\''").replace("%", "%%")  # noqa: E731
    body = f"printf '{esc(stat_text)}' > stat.json\nprintf '{esc(netlist)}' > netlist.v\nexit 0"
    return _fake(tmp_path, body)


@pytest.mark.parametrize("by_type, instances, match", [
    ({}, [], "with no cell"),
    ({"$_NOT_": 1}, ["\\$_NOT_"], "not cells of the library"),
    ({"sky130_fd_sc_hd__inv_1": 1}, ["sky130_fd_sc_hd__inv_1"], "not cells of the library"),
    ({INV: 2}, [INV], "disagree"),
])
def test_netlist_gate_fails(tmp_path, monkeypatch, by_type, instances, match):
    path = _write(tmp_path, [INV])
    monkeypatch.setenv("PATH", str(_fake_outputs(tmp_path, by_type, instances)))
    with pytest.raises(YosysCheckError, match=match):
        map_library(path)


def test_netlist_gate_passes_one_and_two_library_cells(tmp_path, monkeypatch):
    path = _write(tmp_path, [INV])
    for n in (1, 2):
        monkeypatch.setenv("PATH", str(_fake_outputs(tmp_path, {INV: n}, [INV] * n, area=3.0)))
        assert map_library(path)["cells"] == {INV: n}
    monkeypatch.setenv("PATH", str(_fake_outputs(tmp_path, {INV: 1}, [INV], area=0.0)))
    with pytest.raises(YosysCheckError, match="no area"):
        map_library(path)


def test_time_out_fails(tmp_path, monkeypatch):
    path = _write(tmp_path, [INV])
    monkeypatch.setenv("PATH", str(_fake(tmp_path, "exec /bin/sleep 30")))
    with pytest.raises(YosysCheckError, match="time-out"):
        map_library(path, timeout_s=1)


def test_default_time_out_is_fixed():
    assert yosys.TIMEOUT_S == 300.0


def test_classify_both_input_orders():
    assert classify("(!A)", ["A"]) == "inverter"
    assert classify("(A)", ["A"]) == "buffer"
    assert classify("(A&!SLEEP)", ["A", "SLEEP"]) == "andnot"
    assert classify("(A&!SLEEP)", ["SLEEP", "A"]) == "andnot"
    assert classify("(!A&SLEEP)", ["A", "SLEEP"]) == "andnot"
    assert classify("(A) | (SLEEP)", ["SLEEP", "A"]) == "or"
    assert classify("(!A&!B)", ["B", "A"]) == "nor"
    assert classify("(A&B)", ["A", "B"]) is None
    assert classify("(A^B)", ["A", "B"]) is None
    assert classify("(!A)", ["A", "B"]) is None
    assert classify("(!C)", ["A"]) is None


def test_netlist_instances_parser():
    text = ("module chain_inv(a, y);\n  input a;\n  wire a;\n"
            f"  {INV} _0_ (\n    .A(a),\n    .Y(y)\n  );\n  \\$_AND_  _1_ (\n  );\nendmodule\n")
    assert netlist_instances(text) == {INV: 1, "$_AND_": 1}


def test_design_has_one_module_per_class():
    text = yosys.design_path().read_text()
    for _, _, _, module in yosys.CLASSES:
        assert f"module {module}(" in text


def test_check_library_runs_all_three(tmp_path):
    path = _write(tmp_path, [INV])
    r = check_library(path)
    assert r["lint"] == []
    assert list(r["sta"]["libraries"]) == ["ud_x"]
    assert r["yosys"]["cells"] == {INV: 1}
    with pytest.raises(LibraryCheckError, match="does not exist"):
        check_library(tmp_path / "none.lib")
    path.write_text(path.read_text().replace("direction : input;", "direction : input"))
    with pytest.raises(LibraryCheckError):
        check_library(path)
