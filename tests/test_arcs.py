"""Arcs sensitised from the kit's function strings (usable_droop.functions, usable_droop.arcs).

- Every arc the kit lists for the roster: the side values found by evaluating the kit's function make
  the output follow the related pin, with the kit's sense; and ngspice, running the sweep's own bench
  for each arc, sees the output switch both ways with that sense.
- A made-up three-input function (tests/cases/functions/three_input.toml) whose arc A->X has three
  sensitising assignments: each becomes its own arc with a `when` and an `sdf_cond`, which the writer
  writes, the lint accepts, and OpenSTA reads with no message and holds as three arcs.
"""
from __future__ import annotations

import itertools
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from liberty_models import kit_header, synthetic_table
from usable_droop import arcs as arcs_mod, functions, kit as kitmod, sweep
from usable_droop.checks import kit_compare, lint, sta
from usable_droop.kit import TABLE_NAMES
from usable_droop.tables import ArcModel, CellModel
from usable_droop.writers.liberty import read_liberty_cells, write_liberty

CASE = Path(__file__).parent / "cases" / "functions" / "three_input.toml"


@pytest.fixture(scope="module")
def tt():
    kit = kitmod.find_kit()
    return kit, kitmod.corner_pairs(kit)["tt"]


def _value(expr: str, values: dict) -> int:
    return functions.evaluate(functions.parse_function(expr), values)


# ---------------------------------------------------------------------------------------------------
# The roster, by evaluation

@pytest.mark.parametrize("cell", kitmod.SPEC_CELLS)
def test_each_roster_arc_is_sensitised_by_its_side_values(tt, cell):
    _, lib = tt
    kc = kitmod.kit_cell(lib, cell)
    found = arcs_mod.cell_arcs(kc)
    # one arc per timing group the kit lists, in its order (every roster arc has one sensitising vector)
    assert [(a.related_pin, a.pin) for a in found] == [(k.related_pin, k.pin) for k in kc.arcs]
    for a in found:
        f = kc.function[a.pin]
        side = a.side_values
        assert set(side) == set(kc.inputs) - {a.related_pin}
        lo, hi = _value(f, {**side, a.related_pin: 0}), _value(f, {**side, a.related_pin: 1})
        assert lo != hi, f"{cell} {a.name}: side values {side} do not sensitise it"
        assert a.sense == ("positive_unate" if hi else "negative_unate") == a.kit_sense
        assert a.when is None and a.sdf_cond is None
        # and no other assignment of the side inputs sensitises it (so no `when` is needed)
        others = sorted(side)
        for bits in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, bits))
            if v != side:
                assert _value(f, {**v, a.related_pin: 0}) == _value(f, {**v, a.related_pin: 1})


def test_roster_has_the_twelve_arcs_the_kit_lists(tt):
    _, lib = tt
    names = [(c, a.name) for c in kitmod.SPEC_CELLS for a in arcs_mod.cell_arcs(kitmod.kit_cell(lib, c))]
    assert len(names) == 12
    assert sum(1 for _, a in names if a.startswith("SLEEP->")) == 3


def test_side_inputs_are_tied_to_their_own_rails(tt):
    _, lib = tt
    kc = kitmod.kit_cell(lib, "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16")
    a_x, sleep_x = arcs_mod.cell_arcs(kc)
    # A->X holds SLEEP at 0 (its ground); SLEEP->X holds A at 1, on A's own rail VPWR, not the swept KAPWR
    assert arcs_mod.side_nodes(a_x, kc.related_power, kc.related_ground) == {"SLEEP": "vgnd"}
    assert arcs_mod.side_nodes(sleep_x, kc.related_power, kc.related_ground) == {"A": "vpwr"}
    assert sweep.swept_rail(kc) == "KAPWR"
    assert sweep.swept_rail(kitmod.kit_cell(lib, "sky130_fd_sc_hd__lpflow_isobufsrc_1")) == "VPWR"


# ---------------------------------------------------------------------------------------------------
# The roster, in ngspice

@pytest.fixture(scope="module")
def switched(tt, tmp_path_factory):
    """Every roster cell on its plain netlist, two slews and two loads of its own grid at the nominal
    supply, through the sweep's own benches."""
    kit, lib = tt
    specs = []
    for cell in kitmod.SPEC_CELLS:
        kc = kitmod.kit_cell(lib, cell)
        s_ax, l_ax = sweep.grid(kc.arcs[0], 1)
        nominal = kitmod.read_header(lib).voltage_map[sweep.swept_rail(kc)]
        specs.append(sweep.Spec(kit, "tt", cell, "plain", [nominal], s_ax[[4, 6]], l_ax[[2, 4]]))
    chs = sweep.characterise_many(specs, tmp_path_factory.mktemp("arcs"), jobs=2)
    return {ch.cell: ch for ch in chs}


@pytest.mark.parametrize("cell", kitmod.SPEC_CELLS)
def test_each_roster_arc_switches_in_ngspice_with_its_sense(switched, cell):
    ch = switched[cell]
    assert [a.name for a in ch.cell_arcs] == [arcs_mod.arc_name(a) for a in ch.arcs]
    for bench_arc, measured in zip(ch.cell_arcs, ch.arcs):
        # the sweep measured both output edges at every point; their direction gives the sense
        assert measured.timing_sense == bench_arc.sense == bench_arc.kit_sense, (cell, bench_arc.name)
        for e in ("rise", "fall"):
            assert np.all(np.isfinite(measured.crossings[e])), (cell, bench_arc.name, e)
        assert dict(measured.side) == bench_arc.side_values


# ---------------------------------------------------------------------------------------------------
# A function with several sensitising vectors

@pytest.fixture(scope="module")
def case():
    with open(CASE, "rb") as fh:
        return tomllib.load(fh)


def test_several_sensitising_vectors_each_get_when_and_sdf_cond(case):
    for arc in case["arc"]:
        found = functions.sensitisations(case["function"], arc["related_pin"], case["output"], case["inputs"])
        assert [s.side_values for s in found] == arc["side"]
        assert [s.sense for s in found] == arc["sense"]
        assert [s.when for s in found if s.when] == arc["when"]
        assert [s.sdf_cond for s in found if s.sdf_cond] == arc["sdf_cond"]
        for s in found:
            if s.when:
                assert functions.holds_exactly_at(s.when, s.side_values)
                assert functions.parse_sdf_cond(s.sdf_cond) == s.side_values


def test_an_input_the_function_ignores_cannot_be_sensitised():
    with pytest.raises(functions.FunctionError, match="cannot be sensitised"):
        functions.sensitisations("A&!A&B", "B", "X", ["A", "B"])
    with pytest.raises(functions.FunctionError, match="not among"):
        functions.sensitisations("A&D", "A", "X", ["A", "B"])


def three_input_model(case) -> CellModel:
    arcs, n = [], 0
    for arc in case["arc"]:
        for s in functions.sensitisations(case["function"], arc["related_pin"], case["output"], case["inputs"]):
            tables = {t: synthetic_table(3, 4, 0.011 * (4 * n + m)) for m, t in enumerate(TABLE_NAMES)}
            arcs.append(ArcModel(s.related_pin, s.pin, s.sense, "combinational", tables, s.when, s.sdf_cond))
            n += 1
    pins = case["inputs"] + [case["output"]]
    return CellModel(name=case["cell"], corner="tt", kind="plain", supply=1.8, area=6.25,
                     pg_pins={"VPWR": "primary_power", "VGND": "primary_ground"}, pg_voltage={"VPWR": 1.8, "VGND": 0.0},
                     inputs={p: 0.001 * (k + 1) for k, p in enumerate(case["inputs"])},
                     functions={case["output"]: case["function"]}, related_power={p: "VPWR" for p in pins},
                     related_ground={p: "VGND" for p in pins}, arcs=arcs, power_down={case["output"]: "(!VPWR+VGND)"},
                     max_transition=1.5, max_capacitance=0.0125, swept_rail="VPWR")


@pytest.fixture(scope="module")
def three_lib(case, tmp_path_factory):
    return write_liberty([three_input_model(case)], kit_header(), tmp_path_factory.mktemp("three") / "three.lib",
                         "ud_three")


def test_conditional_arcs_are_written_and_read_back(case, three_lib):
    cell = read_liberty_cells(three_lib)[case["cell"]]
    got = [(a.related_pin, a.when, a.sdf_cond) for a in cell["arcs"]]
    want = []
    for arc in case["arc"]:
        whens = arc["when"] or [None]
        conds = arc["sdf_cond"] or [None]
        want += [(arc["related_pin"], w, c) for w, c in zip(whens, conds)]
    assert got == want
    assert cell["power_down"] == {"X": "(!VPWR+VGND)"}
    own = max(float(np.max(a.tables[k].values)) for a in three_input_model(case).arcs
              for k in ("rise_transition", "fall_transition"))
    assert cell["max_transition"] == {"A": 1.5, "B": 1.5, "C": 1.5, "X": pytest.approx(own, rel=1e-9)}
    assert cell["max_capacitance"] == {"X": 0.0125}
    assert lint.lint(three_lib) == []


def test_opensta_holds_each_conditional_arc(case, three_lib):
    r = sta.read_libraries([three_lib])
    arcs = r["libraries"]["ud_three"][case["cell"]]["arcs"]
    assert sorted(k for k in arcs if k[0] == "A") == sorted(("A", "X", c) for c in case["arc"][0]["sdf_cond"])
    assert ("B", "X", "") in arcs and ("C", "X", "") in arcs


def test_a_condition_opensta_does_not_hold_fails_the_comparison(three_lib):
    name, cells = sta.expected_content(three_lib)
    rc, out = sta.run(sta.render_script([Path(three_lib).resolve()]))
    assert sta.compare({name: cells}, sta.parse_output(out, rc, 1)) == []
    dropped = re.sub(r"cond=B == 1'b1 && C == 1'b0$", "cond=", out, count=1, flags=re.M)
    assert dropped != out
    diffs = sta.compare({name: cells}, sta.parse_output(dropped, rc, 1))
    assert any("is in the file but not in OpenSTA" in d and "B == 1'b1 && C == 1'b0" in d for d in diffs)
    assert any("OpenSTA holds arc A -> X, which the file lacks" in d for d in diffs)
    both = re.sub(r"cond=B == 1'b0 && C == 1'b1$", "cond=", dropped, count=1, flags=re.M)
    with pytest.raises(sta.StaCheckError, match="given twice"):
        sta.parse_output(both, rc, 1)
    changed = re.sub(r"cond=B == 1'b1 && C == 1'b0$", "cond=B == 1'b0 && C == 1'b0", out, count=1, flags=re.M)
    diffs = sta.compare({name: cells}, sta.parse_output(changed, rc, 1))
    assert any("is in the file but not in OpenSTA" in d for d in diffs)
    assert any("which the file lacks" in d for d in diffs)


LINT_PLANTS = {
    # name: (pattern, replacement, the finding kind the lint must report)
    "when names the related pin": (r'when : "!B&C";', 'when : "!B&C&A";', "function_pin"),
    "sdf_cond is another condition": (r"sdf_cond : \"B == 1'b0 && C == 1'b1\";",
                                      "sdf_cond : \"B == 1'b1 && C == 1'b1\";", "bad_value"),
    "sdf_cond garbled": (r"sdf_cond : \"B == 1'b0 && C == 1'b1\";", 'sdf_cond : "B and C";', "function"),
    "when without sdf_cond": (r"\n *sdf_cond : \"B == 1'b0 && C == 1'b1\";", "", "missing_attribute"),
    "two groups from one pin, one without when": (r'\n *when : "!B&C";\n *sdf_cond : [^\n]*', "",
                                                  "repeated_attribute"),
    "power_down_function names a signal pin": (r'power_down_function : "\(!VPWR\+VGND\)";',
                                               'power_down_function : "(!VPWR+A)";', "function_pin"),
    "max_capacitance on an input": (r'(pin \("A"\) \{\n( *)direction : input;)', r'\1\n\2max_capacitance : 0.01;',
                                    "bad_value"),
    "max_transition not positive": (r'(pin \("B"\) \{\n( *)direction : input;\n *capacitance : [^;]*;\n *)'
                                    r'max_transition : 1.5;', r'\1max_transition : 0;', "bad_value"),
}


@pytest.mark.parametrize("name", sorted(LINT_PLANTS))
def test_lint_finds_each_planted_condition_or_limit_fault(three_lib, name):
    pattern, repl, kind = LINT_PLANTS[name]
    text, n = re.subn(pattern, repl, Path(three_lib).read_text(), count=1)
    assert n == 1, f"plant {name} did not apply"
    assert kind in {f.kind for f in lint.lint_text(text)}, lint.lint_text(text)


def test_each_conditional_arc_is_compared_with_the_kits_unconditional_table(case):
    model = three_input_model(case)
    kit_arcs = [kitmod.KitArc(a["related_pin"], "X", "positive_unate", "combinational",
                              {t: synthetic_table(3, 4, 0.5) for t in TABLE_NAMES}) for a in case["arc"]]
    pairs = kit_compare.match_arcs(model.arcs, kit_arcs)
    assert [(a.related_pin, a.when, k.related_pin) for a, k in pairs] == \
        [(a.related_pin, a.when, a.related_pin) for a in model.arcs]
    # a kit arc with the same when is preferred to the unconditional one
    cond = kitmod.KitArc("A", "X", "positive_unate", "combinational", kit_arcs[0].tables, "B&!C")
    pairs = kit_compare.match_arcs(model.arcs, kit_arcs + [cond])
    assert [k.when for a, k in pairs if a.related_pin == "A"] == [None, "B&!C", None]


def test_several_sensitising_vectors_are_each_characterised_in_ngspice(tt, tmp_path):
    """A kit cell whose arc has several sensitising assignments (a21oi_1, off the roster: B1->Y with
    A1 A2 at 00, 01 and 10) is swept once per assignment, each arc with its own when, and the three
    B1->Y arcs differ (the side values reach the bench)."""
    kit, lib = tt
    cell = "sky130_fd_sc_hd__a21oi_1"
    kc = kitmod.kit_cell(lib, cell)
    s_ax, l_ax = sweep.grid(kc.arcs[0], 1)
    ch = sweep.characterise(kit, "tt", cell, "plain", tmp_path, jobs=2, supply_values=[1.8],
                            slews=s_ax[[4, 6]], loads=l_ax[[2, 4]])
    names = [arcs_mod.arc_name(a) for a in ch.arcs]
    assert names == ["A1->Y", "A2->Y", "B1->Y when !A1&!A2", "B1->Y when !A1&A2", "B1->Y when A1&!A2"]
    b1 = [a for a in ch.arcs if a.related_pin == "B1"]
    assert all(a.timing_sense == "negative_unate" for a in ch.arcs)
    assert [dict(a.side) for a in b1] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    rise = [sweep.arc_tables(ch, a, 0)["cell_rise"].values for a in b1]
    # both pull-up pfets of A1 and A2 on (00) makes the output rise faster than with one (01, 10)
    assert np.all(rise[0] < rise[1]) and np.all(rise[0] < rise[2])
