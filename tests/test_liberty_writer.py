"""The NLDM Liberty writer: header from the kit, voltages from the runs, cells and tables read back."""
from __future__ import annotations

import math

import numpy as np
import pytest
from liberty.parser import parse_liberty

from liberty_models import BUF, INV, ISO, kit_header, kit_lib, kit_model, synthetic_table
from usable_droop.kit import SPEC_CELLS, TABLE_NAMES, read_header
from usable_droop.tables import ArcModel
from usable_droop.writers.liberty import (
    LibertyWriteError, fmt, operating_conditions_name, read_liberty_cells, read_liberty_tables, tables_equal,
    template_name, write_liberty)


def _max_rel(a, b) -> float:
    a, b = np.asarray(a, float), np.asarray(b, float)
    return float(np.max(np.abs(a - b) / np.abs(b)))


@pytest.mark.parametrize("cell", [INV, ISO, BUF])
@pytest.mark.parametrize("shape", [(7, 7), (5, 9)])
def test_tables_round_trip_within_1e9(tmp_path, cell, shape):
    m = kit_model(cell, shape=shape)
    path = write_liberty([m], kit_header(), tmp_path / "x.lib", "ud_x")
    back = read_liberty_tables(path)
    assert list(back) == [cell]
    assert [(a.related_pin, a.pin) for a in back[cell]] == [(a.related_pin, a.pin) for a in m.arcs]
    for got, want in zip(back[cell], m.arcs):
        assert (got.timing_sense, got.timing_type) == (want.timing_sense, want.timing_type)
        assert set(got.tables) == set(TABLE_NAMES)
        for kind in TABLE_NAMES:
            g, w = got.tables[kind], want.tables[kind]
            assert g.values.shape == shape
            assert _max_rel(g.index_1, w.index_1) <= 1e-9
            assert _max_rel(g.index_2, w.index_2) <= 1e-9
            assert _max_rel(g.values, w.values) <= 1e-9
            assert tables_equal(g, w)
        # every table differs from the others, so a swapped table would show
        assert not tables_equal(got.tables["cell_rise"], want.tables["cell_fall"])
        assert not tables_equal(got.tables["rise_transition"], want.tables["fall_transition"])


def test_header_values_come_from_the_kit_header(tmp_path):
    kit = kit_header()
    path = write_liberty([kit_model()], kit, tmp_path / "x.lib", "ud_x")
    got = read_header(path)
    for attr in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                 "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                 "slew_derate_from_library", "nom_temperature", "nom_process", "temperature", "process"):
        assert getattr(got, attr) == getattr(kit, attr), attr
    assert got.name == "ud_x"
    lib = parse_liberty(path.read_text())
    assert str(lib["delay_model"]).strip('"') == "table_lookup"


@pytest.mark.parametrize("corner, supply, name", [
    ("tt", 1.4, "tt_025C_1v40"), ("ss", 1.2, "ss_100C_1v20"), ("ff", 1.56, "ff_n40C_1v56")])
def test_voltages_are_the_runs_not_the_kit_nominal(tmp_path, corner, supply, name):
    kit = kit_header(corner)
    assert not math.isclose(kit.voltage, supply)
    m = kit_model(corner=corner, supply=supply)
    path = write_liberty([m], kit, tmp_path / "x.lib", "ud_x")
    got = read_header(path)
    assert got.nom_voltage == supply and got.voltage == supply
    assert got.operating_conditions == name
    assert got.temperature == kit.temperature and got.process == kit.process
    assert got.voltage_map == {pg: v for pg, v in m.pg_voltage.items()}
    assert got.voltage_map["KAPWR"] == supply and got.voltage_map["VGND"] == 0.0


def test_operating_conditions_name_both_signs():
    assert operating_conditions_name("ff", -40.0, 1.95) == "ff_n40C_1v95"
    assert operating_conditions_name("tt", 25.0, 1.8) == "tt_025C_1v80"
    assert operating_conditions_name("ss", 100.0, 1.6) == "ss_100C_1v60"


def test_templates_hold_placeholders_named_from_the_size(tmp_path):
    a, b = kit_model(INV, shape=(7, 7)), kit_model(ISO, shape=(5, 9))
    path = write_liberty([a, b], kit_header(), tmp_path / "x.lib", "ud_x")
    lib = parse_liberty(path.read_text())
    tmpl = {str(g.args[0]).strip('"'): g for g in lib.get_groups("lu_table_template")}
    assert set(tmpl) == {template_name(7, 7), template_name(5, 9)} == {"delay_7x7", "delay_5x9"}
    for (n1, n2) in ((7, 7), (5, 9)):
        g = tmpl[template_name(n1, n2)]
        assert str(g["variable_1"]).strip('"') == "input_net_transition"
        assert str(g["variable_2"]).strip('"') == "total_output_net_capacitance"
        assert list(g.get_array("index_1")[0]) == list(range(1, n1 + 1))
        assert list(g.get_array("index_2")[0]) == list(range(1, n2 + 1))
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                for kind in TABLE_NAMES:
                    g = t.get_groups(kind)[0]
                    n1, n2 = len(g.get_array("index_1")[0]), len(g.get_array("index_2")[0])
                    assert str(g.args[0]).strip('"') == template_name(n1, n2)


def test_cells_round_trip(tmp_path):
    models = [kit_model(INV), kit_model(ISO), kit_model(BUF)]
    path = write_liberty(models, kit_header(), tmp_path / "x.lib", "ud_x")
    back = read_liberty_cells(path)
    assert list(back) == [m.name for m in models]
    for m in models:
        d = back[m.name]
        assert d["area"] == m.area
        assert d["pg_pins"] == m.pg_pins
        assert d["voltage_names"] == {pg: pg for pg in m.pg_pins}
        assert d["directions"] == {**{p: "input" for p in m.inputs}, **{p: "output" for p in m.functions}}
        assert d["inputs"].keys() == m.inputs.keys()
        assert all(abs(d["inputs"][p] / m.inputs[p] - 1) <= 1e-9 for p in m.inputs)
        assert d["functions"] == m.functions
        assert d["related_power"] == m.related_power and d["related_ground"] == m.related_ground
        assert [(a.related_pin, a.pin, a.timing_sense) for a in d["arcs"]] == \
               [(a.related_pin, a.pin, a.timing_sense) for a in m.arcs]


def test_cell_without_arcs_is_written_with_its_pins(tmp_path):
    m = kit_model(INV, with_arcs=False)
    path = write_liberty([m], kit_header(), tmp_path / "x.lib", "ud_x")
    back = read_liberty_cells(path)
    assert back[INV]["arcs"] == []
    assert back[INV]["directions"] == {"A": "input", "Y": "output"}
    assert back[INV]["functions"] == {"Y": "(!A)"}
    assert "timing" not in path.read_text()


@pytest.mark.parametrize("v", [1.0 / 3.0, math.pi * 1e-5, 0.123456789012345, 4.4437518405e-4, 7.3e-13, 123456.789012,
                               -0.000123456789123, 0.0])
def test_number_format_reads_back_within_1e9(v):
    text = fmt(v)
    back = float(text)
    assert back == v if v == 0 else abs(back / v - 1) <= 1e-9
    assert "nan" not in text.lower()


@pytest.mark.parametrize("v", [math.nan, math.inf, -math.inf])
def test_number_format_refuses_non_finite(v):
    with pytest.raises(LibertyWriteError):
        fmt(v)


def test_tables_equal_just_past_1e9_each_side():
    t = synthetic_table(4, 5, 0.0)
    for factor, same in ((1 + 0.5e-9, True), (1 - 0.5e-9, True), (1 + 2e-9, False), (1 - 2e-9, False)):
        u = synthetic_table(4, 5, 0.0)
        u.values[2, 3] *= factor
        assert tables_equal(t, u) is same
        assert tables_equal(u, t) is same
    other = synthetic_table(4, 6, 0.0)
    assert not tables_equal(t, other)


def _bad(models, tmp_path, match):
    with pytest.raises(LibertyWriteError, match=match):
        write_liberty(models, kit_header(), tmp_path / "bad.lib", "ud_bad")
    assert not (tmp_path / "bad.lib").exists()


def test_refuses_a_nan_in_a_table(tmp_path):
    m = kit_model()
    m.arcs[0].tables["cell_fall"].values[3, 4] = np.nan
    _bad([m], tmp_path, "non-finite")


def test_refuses_two_corners_or_two_supplies(tmp_path):
    _bad([kit_model(INV, "tt"), kit_model(ISO, "ss")], tmp_path, "one corner")
    _bad([kit_model(INV, supply=1.8), kit_model(ISO, supply=1.6)], tmp_path, "one supply")
    _bad([kit_model(INV), kit_model(INV)], tmp_path, "given twice")
    _bad([], tmp_path, "no cell")


def test_refuses_inconsistent_pins(tmp_path):
    m = kit_model()
    m.related_power["A"] = "VGND"
    _bad([m], tmp_path, "related_power_pin")
    m = kit_model()
    m.related_ground["Y"] = "KAPWR"
    _bad([m], tmp_path, "related_ground_pin")
    m = kit_model()
    del m.related_power["A"]
    _bad([m], tmp_path, "related_power_pin")
    m = kit_model()
    a = m.arcs[0]
    m.arcs = [ArcModel("B", a.pin, a.timing_sense, a.timing_type, a.tables)]
    _bad([m], tmp_path, "not an input pin")
    m = kit_model()
    del m.arcs[0].tables["fall_transition"]
    _bad([m], tmp_path, "lacks tables")
    m = kit_model()
    m.arcs[0].timing_sense = "negative"
    _bad([m], tmp_path, "timing_sense")
    m = kit_model()
    del m.pg_voltage["VPB"]
    _bad([m], tmp_path, "no voltage")
    m = kit_model()
    m.supply = 1.7
    _bad([m], tmp_path, "voltage of none of its power pins")


def test_read_back_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_liberty_tables(tmp_path / "none.lib")
    path = write_liberty([kit_model()], kit_header(), tmp_path / "x.lib", "ud_x")
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(Exception):
        read_liberty_tables(path)


KAPWR16 = "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"


def test_pin_limits_power_down_and_the_swept_rail_are_written(tmp_path):
    """max_transition on every pin, max_capacitance on the output, the kit's power_down_function, and a
    comment naming the swept rail (KAPWR, the output's related power pin) and the rails held."""
    m = kit_model(KAPWR16, supply=1.6)
    m.pg_voltage["VPWR"] = 1.8          # held at its kit voltage while KAPWR is swept
    path = write_liberty([m], kit_header(), tmp_path / "k16.lib", "ud_k16")
    text = path.read_text()
    assert "Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V" \
        in " ".join(ln.strip() for ln in text.split("*/")[0].splitlines())
    c = read_liberty_cells(path)[KAPWR16]
    assert set(c["max_transition"]) == {"A", "SLEEP", "X"} and set(c["max_capacitance"]) == {"X"}
    assert all(math.isclose(c["max_transition"][p], m.max_transition, rel_tol=1e-9) for p in ("A", "SLEEP"))
    own = max(float(np.max(a.tables[k].values)) for a in m.arcs for k in ("rise_transition", "fall_transition"))
    assert math.isclose(c["max_transition"]["X"], own, rel_tol=1e-9)
    assert math.isclose(c["max_capacitance"]["X"], m.max_capacitance, rel_tol=1e-9)
    assert c["power_down"] == {"X": "(!KAPWR+VGND)"}
    assert c["related_power"] == {"A": "VPWR", "SLEEP": "KAPWR", "X": "KAPWR"}


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("where", ["rise_transition", "fall_transition", "second arc"])
def test_output_max_transition_is_the_largest_own_transition_in_either_order(tmp_path, order, where):
    """The output's limit is the greatest value of its own transition tables, wherever it sits: in either
    transition table, in either of two arcs to the output, the two arcs given in either order; the input
    pins keep the largest characterised slew. Min for max, or one table for both, fails here."""
    m = kit_model(KAPWR16, supply=1.6)
    m.pg_voltage["VPWR"] = 1.8
    arcs = [a for a in m.arcs if a.pin == "X"]
    assert len(arcs) >= 2
    for k, a in enumerate(arcs):
        for name in ("rise_transition", "fall_transition"):
            a.tables[name].values = np.full_like(a.tables[name].values, 0.3 + 0.01 * k)
            a.tables[name].values[0, 0] = 0.05          # every table holds a smaller value too
    peak = 1.9
    target = arcs[1] if where == "second arc" else arcs[0]
    target.tables["fall_transition" if where == "fall_transition" else "rise_transition"].values[-1, -1] = peak
    if order:
        m.arcs = m.arcs[::-1]
    c = read_liberty_cells(write_liberty([m], kit_header(), tmp_path / "o.lib", "ud_o"))[KAPWR16]
    assert c["max_transition"]["X"] == pytest.approx(peak, rel=1e-9)
    assert c["max_transition"]["A"] == pytest.approx(m.max_transition, rel=1e-9) != peak


@pytest.mark.parametrize("cell", SPEC_CELLS)
def test_kit_attributes_are_carried_or_listed_with_a_reason(tmp_path, cell):
    """Every attribute and group of the kit's cell (at tt) is either in the file the writer makes of it, or
    on kit.NOT_WRITTEN with its reason; the carried ones hold the kit's values; rise and fall capacitance
    are the model's (the project's own measurement), each on its own edge."""
    from usable_droop import kit as kitmod
    lib = kit_lib("tt")
    g = kitmod.read_cell(lib, cell)
    m = kit_model(cell)
    path = write_liberty([m], kit_header(), tmp_path / "c.lib", "ud_c")
    written = parse_liberty(path.read_text()).get_groups("cell")[0]

    def names(group):
        out = {a.name for a in group.attributes} | {s.group_name for s in group.groups}
        for sub in ("pin", "pg_pin"):
            for p in group.get_groups(sub):
                out |= {a.name for a in p.attributes} | {s.group_name for s in p.groups}
        return out

    missing = names(g) - names(written) - set(kitmod.NOT_WRITTEN)
    assert not missing, f"kit attributes neither written nor listed in kit.NOT_WRITTEN: {sorted(missing)}"
    assert all(kitmod.NOT_WRITTEN[n] for n in kitmod.NOT_WRITTEN)
    back = read_liberty_cells(path)[cell]
    kc = kitmod.kit_cell(lib, cell)
    assert back["cell_attributes"] == kc.cell_attributes
    assert back["pin_attributes"] == kc.pin_attributes and back["pg_attributes"] == kc.pg_attributes
    for pin, (rise, fall) in m.edge_capacitance.items():
        assert back["edge_capacitance"][pin] == pytest.approx((rise, fall), rel=1e-9)
        assert rise != pytest.approx(fall)


def test_refuses_bad_pin_limits_or_power_down(tmp_path):
    m = kit_model(INV)
    m.max_transition = 0.0
    with pytest.raises(LibertyWriteError, match="max_transition"):
        write_liberty([m], kit_header(), tmp_path / "a.lib", "ud_a")
    m = kit_model(INV)
    m.power_down = {"A": "(!KAPWR+VGND)"}
    with pytest.raises(LibertyWriteError, match="not an output"):
        write_liberty([m], kit_header(), tmp_path / "b.lib", "ud_b")
    m = kit_model(INV)
    m.arcs[0].when = "B"
    with pytest.raises(LibertyWriteError, match="both or neither"):
        write_liberty([m], kit_header(), tmp_path / "c.lib", "ud_c")
