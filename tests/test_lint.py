"""The project's own Liberty lint: clean on what the writer writes, each planted fault caught."""
from __future__ import annotations

import re

import pytest

from liberty_models import INV, ISO, kit_header, kit_model, plants, write_planted
from usable_droop.checks.lint import (
    ALLOWED, FunctionError, LintError, function_names, lint, lint_or_raise, lint_text, parse_function, truth_table)
from usable_droop.writers.liberty import write_liberty


@pytest.fixture()
def clean(tmp_path):
    models = [kit_model(INV), kit_model(ISO), kit_model("sky130_fd_sc_hd__nor2_1", with_arcs=False)]
    return write_liberty(models, kit_header(), tmp_path / "clean.lib", "ud_clean")


def test_clean_file_has_no_finding(clean):
    assert lint(clean) == []
    lint_or_raise(clean)


@pytest.mark.parametrize("entry", plants(), ids=lambda e: e["name"])
def test_planted_fault_is_found(tmp_path, entry):
    path = write_planted(entry, tmp_path)
    kinds = {f.kind for f in lint(path)}
    assert set(entry["lint"]) <= kinds, (entry["name"], lint(path))
    with pytest.raises(LintError):
        lint_or_raise(path)


def _edit(text: str, pattern: str, repl, count_expected: int = 1) -> str:
    new, n = re.subn(pattern, repl, text, count=count_expected)
    assert n == count_expected
    return new


def _first_values(text: str):
    m = re.search(r'cell_rise \("delay_7x7"\) \{\n[^\n]*\n[^\n]*\n *values \("([^"]*)"', text)
    return m


def test_table_row_length_just_past_each_side(clean):
    text = clean.read_text()
    m = _first_values(text)
    row = m.group(1)
    one_more = text[: m.start(1)] + row + ", 0.5" + text[m.end(1):]
    one_less = text[: m.start(1)] + row.rsplit(", ", 1)[0] + text[m.end(1):]
    assert lint_text(text) == []
    for bad in (one_more, one_less):
        kinds = [f.kind for f in lint_text(bad)]
        assert kinds == ["table_shape"], kinds


def test_table_row_count_just_past_each_side(clean):
    text = clean.read_text()
    m = _first_values(text)
    row = m.group(1)
    extra = text[: m.end(0)] + ', \\\n    "' + row + '"' + text[m.end(0):]
    # the first row removed: the next row takes its place
    fewer = re.sub(r'(cell_rise \("delay_7x7"\) \{\n[^\n]*\n[^\n]*\n *values \()"[^"]*", \\\n *', r"\1", text,
                   count=1)
    assert fewer != text and extra != text
    for bad in (extra, fewer):
        kinds = [f.kind for f in lint_text(bad)]
        assert kinds == ["table_shape"], kinds


def test_index_length_differs_from_template(clean):
    text = clean.read_text()
    bad = _edit(text, r'(cell_rise \("delay_7x7"\) \{\n *index_1 \("[^"]*)"', r'\1, 9.5"')
    msgs = [f.message for f in lint_text(bad)]
    assert any("differ from template" in m for m in msgs), msgs
    assert any("rows of values" in m for m in msgs), msgs


def test_related_pins(clean):
    text = clean.read_text()
    # a pg pin of another kind (pwell) is no ground pin
    bad = _edit(text, r'(pin \("A"\) \{\n(?:[^\n]*\n)*? *related_ground_pin : )"VGND"', r'\1"VNB"')
    assert [f.kind for f in lint_text(bad)] == ["related_ground_pin"]
    # a related_pin naming the output pin itself names no input pin
    bad = _edit(text, r'related_pin : "A";', 'related_pin : "Y";')
    assert [f.kind for f in lint_text(bad)] == ["related_pin"]


def test_function_naming_a_pg_pin_or_garbled(clean):
    text = clean.read_text()
    bad = _edit(text, r'function : "\(!A\)";', 'function : "(!A&KAPWR)";')
    assert [f.kind for f in lint_text(bad)] == ["function_pin"]
    bad = _edit(text, r'function : "\(!A\)";', 'function : "(!A";')
    assert [f.kind for f in lint_text(bad)] == ["function"]


def test_missing_required_and_bad_values(clean):
    text = clean.read_text()
    bad = _edit(text, r"\n *time_unit : [^\n]*", "")
    assert [f.kind for f in lint_text(bad)] == ["missing_attribute"]
    bad = _edit(text, r'time_unit : "1ns"', 'time_unit : "1nss"')
    assert [f.kind for f in lint_text(bad)] == ["bad_value"]
    bad = _edit(text, r"timing_sense : negative_unate", "timing_sense : negative")
    assert [f.kind for f in lint_text(bad)] == ["bad_value"]
    bad = _edit(text, r'area : [0-9.]+;', "area : big;")
    assert [f.kind for f in lint_text(bad)] == ["bad_value"]
    bad = _edit(text, r'voltage_name : "VPB"', 'voltage_name : "VDDQ"')
    assert [f.kind for f in lint_text(bad)] == ["voltage_name"]
    bad = _edit(text, r"(\n *)(timing_type : combinational;)", r"\1\2\1timing_type : combinational;")
    assert [f.kind for f in lint_text(bad)] == ["repeated_attribute"]


def test_attribute_in_the_wrong_form(clean):
    text = clean.read_text()
    bad = _edit(text, r"area : ([0-9.]+);", r"area (\1);")
    kinds = [f.kind for f in lint_text(bad)]
    assert "unknown_attribute" in kinds and "missing_attribute" in kinds


@pytest.mark.parametrize("garble", ["truncated", "empty", "binary", "stray_brace", "unclosed_string", "no_library"])
def test_garbled_input_fails(clean, garble):
    text = clean.read_text()
    bad = {"truncated": text[: len(text) // 2],
           "empty": "",
           "binary": "\x00\x01\x02 library",
           "stray_brace": text + "}\n",
           "unclosed_string": text.replace('"(!A)"', '"(!A)', 1),
           "no_library": "cell (x) {\n}\n"}[garble]
    clean.write_text(bad)
    findings = lint(clean)
    assert findings and all(f.kind == "syntax" for f in findings), findings
    with pytest.raises(LintError):
        lint_or_raise(clean)


def test_missing_file_raises(tmp_path):
    with pytest.raises(LintError, match="does not exist"):
        lint(tmp_path / "none.lib")
    with pytest.raises(LintError):
        lint_or_raise(tmp_path / "none.lib")


def test_allow_list_is_explicit():
    assert "define" not in ALLOWED["library"][1]
    assert "related_power_pin" in ALLOWED["pin"][0]
    assert "timing" in ALLOWED["pin"][2]


def test_function_parser():
    assert truth_table("(!A)", ["A"]) == (1, 0)
    assert truth_table("(A&!SLEEP)", ["A", "SLEEP"]) == (0, 0, 1, 0)
    assert truth_table("(A&!SLEEP)", ["SLEEP", "A"]) == (0, 1, 0, 0)
    assert truth_table("(A) | (SLEEP)", ["A", "SLEEP"]) == (0, 1, 1, 1)
    assert truth_table("(!A&!B)", ["A", "B"]) == (1, 0, 0, 0)
    assert truth_table("A' B + !C", ["A", "B", "C"]) == (1, 0, 1, 1, 1, 0, 1, 0)
    assert truth_table("A^B", ["A", "B"]) == (0, 1, 1, 0)
    assert truth_table("A*B+A", ["A", "B"]) == (0, 0, 1, 1)
    assert function_names("(A) | (SLEEP)") == {"A", "SLEEP"}
    for bad in ("", "(A", "A)", "A &", "A % B"):
        with pytest.raises(FunctionError):
            parse_function(bad)
    with pytest.raises(FunctionError):
        truth_table("A&B", ["A"])
