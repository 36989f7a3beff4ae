"""The kit: finding sky130A under $PDK_ROOT, the roster of the specification's cells, the Liberty
header values and one cell's groups, each compared with the kit's own text read here by regular
expressions of this test's own (no value is typed in)."""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np
import pytest

from usable_droop import kit
from usable_droop.kit import KitError

CORNERS = ["tt", "ff", "ss"]
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
NOCELL = "sky130_fd_sc_hd__lpflow_nocell_1"


@pytest.fixture(scope="module")
def the_kit():
    try:
        return kit.find_kit()
    except KitError as e:
        pytest.fail(f"the kit is not found: {e}")


@pytest.fixture(scope="module")
def pairs(the_kit):
    return kit.corner_pairs(the_kit)


# ---------------------------------------------------------------- finding the kit

def test_find_kit(the_kit):
    assert the_kit.name == "sky130A"
    assert the_kit.root == Path(os.environ["PDK_ROOT"]) / "sky130A"
    for p in (the_kit.spice_netlist, the_kit.lib_dir, the_kit.model_lib, the_kit.openlane_config,
              the_kit.mag_dir, the_kit.magicrc):
        assert p.exists(), p


def test_wrong_kit_name_names_variable_and_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the kit tests cannot run")
    with pytest.raises(KitError) as e:
        kit.find_kit("nokit")
    msg = str(e.value)
    assert "PDK_ROOT" in msg
    assert str(Path(root) / "nokit") in msg


@pytest.mark.parametrize("environ", [{}, {"PDK_ROOT": ""}])
def test_unset_pdk_root_names_the_variable(environ):
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.find_kit(environ=environ)


def test_kit_lacking_a_file_names_it(tmp_path, the_kit):
    # A kit folder that holds the Liberty folder, model library and OpenLane configuration but no
    # netlist: find_kit names the missing file.
    root = tmp_path / "sky130A"
    for p in (the_kit.lib_dir, the_kit.model_lib, the_kit.openlane_config):
        q = root / p.relative_to(the_kit.root)
        if p.is_dir():
            q.mkdir(parents=True)
        else:
            q.parent.mkdir(parents=True, exist_ok=True)
            q.write_text("")
    with pytest.raises(KitError, match=re.escape(str(root / the_kit.spice_netlist.relative_to(the_kit.root)))):
        kit.find_kit("sky130A", environ={"PDK_ROOT": str(tmp_path)})


# ---------------------------------------------------------------- roster

def test_roster_of_specification_cells_is_complete(the_kit, pairs):
    assert sorted(pairs) == sorted(CORNERS)
    assert len(kit.SPEC_CELLS) == 8
    assert kit.roster(the_kit, kit.SPEC_CELLS, pairs) == []


def test_roster_lists_a_made_up_cell_missing_everywhere(the_kit, pairs):
    missing = kit.roster(the_kit, [CELL, NOCELL], pairs)
    assert all(m["cell"] == NOCELL for m in missing), missing
    where = [m["where"] for m in missing]
    for corner in CORNERS:
        assert sum(w.startswith(f"liberty {corner} ") and pairs[corner].name in w for w in where) == 1, where
    assert "spice netlist" in where
    assert "layout (mag)" in where
    assert len(where) == len(CORNERS) + 2


def test_roster_finds_cells_independently(the_kit, pairs):
    # The same question answered by this test's own reading of the kit's files.
    spice = the_kit.spice_netlist.read_text()
    for c in kit.SPEC_CELLS:
        assert re.search(r"^\.subckt\s+" + re.escape(c) + r"\s", spice, re.M | re.I), c
        assert (the_kit.mag_dir / f"{c}.mag").is_file(), c
        for corner in CORNERS:
            assert f'cell ("{c}")' in pairs[corner].read_text(), (c, corner)


# ---------------------------------------------------------------- the Liberty header

def _header_text(path: Path) -> str:
    text = path.read_text()
    return text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]


def _attr(head: str, name: str) -> str:
    ms = re.findall(r"^\s*" + name + r'\s*:\s*"?([^";]+?)"?\s*;', head, re.M)
    assert len(ms) == 1, (name, ms)
    return ms[0]


THRESHOLDS = [f"{a}_threshold_pct_{e}" for a in ("input", "output", "slew_lower", "slew_upper")
              for e in ("rise", "fall")]
UNITS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"]


@pytest.mark.parametrize("corner", CORNERS)
def test_header_values_equal_the_kit_text(pairs, corner):
    lib = pairs[corner]
    head = _header_text(lib)
    h = kit.read_header(lib)
    for name in THRESHOLDS + ["slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process"]:
        assert getattr(h, name) == float(_attr(head, name)), name
    for name in UNITS:
        assert getattr(h, name) == _attr(head, name), name
    m = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', head)
    assert h.capacitive_load_unit == (float(m.group(1)), m.group(2))
    op = _attr(head, "default_operating_conditions")
    assert h.operating_conditions == op
    body = re.search(r'operating_conditions\s*\(\s*"?' + re.escape(op) + r'"?\s*\)\s*\{([^}]*)\}', head).group(1)
    for name in ("voltage", "temperature", "process"):
        assert getattr(h, name) == float(_attr(body, name)), name
    vmap = {n: float(v) for n, v in re.findall(r'voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([\d.eE+-]+)\s*\)', head)}
    assert h.voltage_map == vmap and vmap


@pytest.mark.parametrize("corner", CORNERS)
def test_header_unit_scales(pairs, corner):
    head = _header_text(pairs[corner])
    h = kit.read_header(pairs[corner])
    prefix = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    num, pre = re.fullmatch(r"([\d.]+)([fpnum]?)s", _attr(head, "time_unit")).groups()
    assert np.isclose(h.time_scale_s, float(num) * prefix[pre], rtol=1e-12)
    m = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?([fpnum]?)f"?\s*\)', head)
    assert np.isclose(h.cap_scale_farad, float(m.group(1)) * prefix[m.group(2)], rtol=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_operating_voltage_matches_the_corner_name(pairs, corner):
    # The kit names its Liberty files by corner, temperature and voltage (e.g. the typical one's
    # name ends in its temperature and voltage); the header read must agree with the name.
    h = kit.read_header(pairs[corner])
    m = re.fullmatch(rf"{kit.LIBRARY}__{corner}_(n?)(\d+)C_(\d)v(\d+)", pairs[corner].stem)
    assert m, pairs[corner].stem
    temp = float(m.group(2)) * (-1 if m.group(1) else 1)
    volt = float(f"{m.group(3)}.{m.group(4)}")
    assert h.temperature == temp and h.voltage == volt


@pytest.mark.parametrize("drop", ["slew_derate_from_library", "slew_upper_threshold_pct_fall", "time_unit",
                                  "operating_conditions"])
def test_header_with_a_value_removed_fails(tmp_path, pairs, drop):
    text = pairs["tt"].read_text()
    head_end = re.search(r"^\s*cell\s*\(", text, re.M).start()
    head = text[:head_end]
    if drop == "operating_conditions":
        cut = re.sub(r"operating_conditions\s*\([^)]*\)\s*\{[^}]*\}", "", head)
    else:
        cut = re.sub(r"^\s*" + drop + r"\s*:[^;]*;\s*$", "", head, flags=re.M)
    assert cut != head
    p = tmp_path / f"garbled_{drop}.lib"
    p.write_text(cut + text[head_end:])
    with pytest.raises(KitError, match=drop):
        kit.read_header(p)


# ---------------------------------------------------------------- one cell's groups

def _table_text(cell_text: str, name: str):
    m = re.search(name + r'\s*\(\s*"?\w+"?\s*\)\s*\{\s*index_1\s*\(\s*"([^"]+)"\s*\)\s*;\s*'
                  r'index_2\s*\(\s*"([^"]+)"\s*\)\s*;\s*values\s*\((.*?)\)\s*;', cell_text, re.S)
    assert m, name
    i1 = [float(x) for x in m.group(1).split(",")]
    i2 = [float(x) for x in m.group(2).split(",")]
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', m.group(3))]
    return i1, i2, rows


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_cell_clkinvkapwr_1(pairs, corner):
    c = kit.kit_cell(pairs[corner], CELL)
    assert c.name == CELL
    assert c.directions == {"A": "input", "Y": "output"}
    assert set(c.inputs) == {"A"} and c.inputs["A"] > 0
    assert set(c.function) == {"Y"} and re.fullmatch(r"\(?!A\)?", c.function["Y"].replace(" ", ""))
    assert set(c.pg_pins) == {"VPWR", "VGND", "KAPWR", "VPB", "VNB"}
    assert c.related_power["Y"] == "KAPWR" and c.related_ground["Y"] == "VGND"
    assert len(c.arcs) == 1
    arc = c.arcs[0]
    assert (arc.related_pin, arc.pin, arc.timing_sense, arc.timing_type) == ("A", "Y", "negative_unate", "combinational")
    assert sorted(arc.tables) == sorted(kit.TABLE_NAMES)
    text = kit.cell_text(pairs[corner], CELL)
    timing = text[text.index("timing ()"):]
    for name, t in arc.tables.items():
        i1, i2, rows = _table_text(timing, name)
        assert np.array_equal(t.index_1, i1), name
        assert np.array_equal(t.index_2, i2), name
        assert np.array_equal(t.values, np.array(rows)), name
    # The two edges differ: a swapped rise and fall would show.
    assert not np.array_equal(arc.tables["cell_rise"].values, arc.tables["cell_fall"].values)


def test_kit_cell_unknown_cell_fails(pairs):
    with pytest.raises(KitError, match=NOCELL):
        kit.kit_cell(pairs["tt"], NOCELL)


def test_kit_cell_unclosed_group_fails(tmp_path, pairs):
    text = pairs["tt"].read_text()
    start = text.index(f'cell ("{CELL}")')
    p = tmp_path / "cut.lib"
    p.write_text(text[: start + 2000])
    with pytest.raises(KitError, match="not closed"):
        kit.kit_cell(p, CELL)


def test_kit_files_are_not_written(the_kit):
    # Magic writes .ext files beside the layout it loads; extraction works on copies, so the kit's
    # layout folder holds none.
    assert not list(the_kit.mag_dir.glob("*.ext"))
