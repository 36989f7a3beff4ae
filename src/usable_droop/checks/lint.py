"""The project's own check of a written Liberty file, for what OpenSTA accepts silently or crashes on.

OpenSTA 3.1.0 accepts, without a message, a simple attribute that lacks its semicolon, an attribute it
does not know and a related_power_pin that names no pg_pin; it segfaults on a function that names a pin
the cell lacks. This lint reads the file with its own tokenizer and parser and reports:
- a simple or complex attribute without its semicolon, and any text it cannot parse;
- an attribute or group that is not on the allow-list below (the names the project's writer uses);
- a related_power_pin / related_ground_pin that names no power / ground pg_pin of the cell;
- a related_pin that names no input pin of the cell;
- a table whose index lengths disagree with its template, its row count or a row's value count;
- a function that names a pin the cell lacks, or that does not parse;
- a power_down_function that names a pin that is not a pg_pin of the cell, or sits on an input;
- a timing group's `when` that names a pin other than the cell's other inputs, an `sdf_cond` that is not
  the same condition, one of the two without the other, and two timing groups from one pin that a
  `when` does not tell apart;
- a max_transition or max_capacitance that is not positive, and a max_capacitance on an input;
- a missing required attribute, a repeated attribute, a value outside its allowed set or not a number.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import LibraryCheckError
from ..kit import CARRIED
from ..functions import (FunctionError, function_names, holds_exactly_at, parse_function,  # noqa: F401 (re-exported)
                         parse_sdf_cond, truth_table)


class LintError(LibraryCheckError):
    pass


@dataclass(frozen=True)
class Finding:
    line: int
    kind: str
    message: str

    def __str__(self) -> str:
        return f"line {self.line}: {self.kind}: {self.message}"


# --- allow-lists ---------------------------------------------------------------------------------
# group type -> (simple attributes, complex attributes, child groups)
TABLE_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ALLOWED: dict[str, tuple[set[str], set[str], set[str]]] = {
    "library": ({
        "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
        "pulling_resistance_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
        "default_operating_conditions"},
        {"capacitive_load_unit", "voltage_map"},
        {"operating_conditions", "lu_table_template", "cell"}),
    "operating_conditions": ({"process", "temperature", "voltage"}, set(), set()),
    "lu_table_template": ({"variable_1", "variable_2"}, {"index_1", "index_2"}, set()),
    "cell": ({"area", "cell_leakage_power", *CARRIED["cell"]}, set(), {"pg_pin", "pin", "leakage_power"}),
    "leakage_power": ({"when", "value"}, set(), set()),
    "pg_pin": ({"pg_type", "voltage_name", *CARRIED["pg_pin"]}, set(), set()),
    "pin": ({"direction", "capacitance", "rise_capacitance", "fall_capacitance", "function", "related_power_pin",
             "related_ground_pin", "power_down_function", "max_transition", "max_capacitance", *CARRIED["pin"]},
            set(), {"timing"}),
    "timing": ({"related_pin", "timing_sense", "timing_type", "when", "sdf_cond"}, set(), set(TABLE_GROUPS)),
    **{t: (set(), {"index_1", "index_2", "values"}, set()) for t in TABLE_GROUPS},
}
REQUIRED_SIMPLE = {
    "library": ALLOWED["library"][0],
    "operating_conditions": {"process", "temperature", "voltage"},
    "lu_table_template": {"variable_1", "variable_2"},
    "cell": {"area"},
    "pg_pin": {"pg_type", "voltage_name"},
    "pin": {"direction", "related_power_pin", "related_ground_pin"},
    "timing": {"related_pin", "timing_sense", "timing_type"},
    "leakage_power": {"when", "value"},
}
NUMERIC = {
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage", "process", "temperature", "voltage", "area", "capacitance",
    "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance", "cell_leakage_power", "value",
}
CHOICES = {
    "delay_model": {"table_lookup"},
    **{b: {"true", "false", '"true"', '"false"'} for b in ("always_on", "is_isolation_cell", "dont_touch", "dont_use",
                                                          "clock", "isolation_cell_data_pin",
                                                          "isolation_cell_enable_pin")},
    "direction": {"input", "output"},
    "pg_type": {"primary_power", "primary_ground", "backup_power", "backup_ground", "internal_power",
                "internal_ground", "nwell", "pwell", "deepnwell", "deeppwell"},
    "timing_sense": {"positive_unate", "negative_unate", "non_unate"},
    "timing_type": {"combinational"},
    "variable_1": {"input_net_transition"},
    "variable_2": {"total_output_net_capacitance"},
}
UNITS = {
    "time_unit": r"(1|10|100)[munpf]?s",
    "voltage_unit": r"(1|10|100)m?V",
    "current_unit": r"(1|10|100)[munp]?A",
    "leakage_power_unit": r"(1|10|100)[munpf]?W",
    "pulling_resistance_unit": r"(1|10|100)k?ohm",
}
POWER_TYPES = {"primary_power", "backup_power", "internal_power"}
GROUND_TYPES = {"primary_ground", "backup_ground", "internal_ground"}


# --- tokenizer and parser ------------------------------------------------------------------------
@dataclass
class Tok:
    kind: str   # word | string | punct
    text: str
    line: int


@dataclass
class Attr:
    name: str
    line: int
    simple: bool
    values: list[str]  # one value for a simple attribute, the arguments for a complex one


@dataclass
class Group:
    type: str
    args: list[str]
    line: int
    attrs: list[Attr] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    def simple(self, name: str) -> str | None:
        for a in self.attrs:
            if a.name == name and a.simple:
                return a.values[0]
        return None

    def complex(self, name: str) -> list[str] | None:
        for a in self.attrs:
            if a.name == name and not a.simple:
                return a.values
        return None

    def children(self, type_: str) -> list["Group"]:
        return [g for g in self.groups if g.type == type_]

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""


class _Syntax(Exception):
    def __init__(self, line: int, message: str):
        super().__init__(message)
        self.line = line


_WORD = re.compile(r"[A-Za-z0-9_.+\-!$\[\]]+")


def tokenize(text: str) -> list[Tok]:
    toks, i, line, n = [], 0, 1, len(text)
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c in " \t\r":
            i += 1
        elif c == "\\":
            m = re.compile(r"\\[ \t]*\r?\n").match(text, i)
            if not m:
                raise _Syntax(line, "a backslash that does not end its line")
            line += 1
            i = m.end()
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise _Syntax(line, "a comment that is never closed")
            line += text.count("\n", i, j)
            i = j + 2
        elif c == '"':
            j = i + 1
            while j < n and text[j] != '"':
                if text[j] == "\n":
                    raise _Syntax(line, "a string that is not closed on its line")
                j += 1
            if j >= n:
                raise _Syntax(line, "a string that is never closed")
            toks.append(Tok("string", text[i + 1:j], line))
            i = j + 1
        elif c in ":;(){},":
            toks.append(Tok("punct", c, line))
            i += 1
        else:
            m = _WORD.match(text, i)
            if not m:
                raise _Syntax(line, f"unexpected character {c!r}")
            toks.append(Tok("word", m.group(0), line))
            i = m.end()
    return toks


class _Parser:
    def __init__(self, toks: list[Tok], findings: list[Finding]):
        self.toks, self.k, self.findings = toks, 0, findings

    def peek(self) -> Tok | None:
        return self.toks[self.k] if self.k < len(self.toks) else None

    def take(self) -> Tok:
        t = self.peek()
        if t is None:
            last = self.toks[-1].line if self.toks else 1
            raise _Syntax(last, "the file ends inside a group or statement")
        self.k += 1
        return t

    def expect(self, text: str) -> Tok:
        t = self.take()
        if not (t.kind == "punct" and t.text == text):
            raise _Syntax(t.line, f"expected {text!r}, found {t.text!r}")
        return t

    def semicolon(self, name: str, line: int) -> None:
        t = self.peek()
        if t is not None and t.kind == "punct" and t.text == ";":
            self.k += 1
        else:
            self.findings.append(Finding(line, "missing_semicolon", f"attribute {name} does not end with ';'"))

    def statements(self, top: bool) -> tuple[list[Attr], list[Group]]:
        attrs, groups = [], []
        while True:
            t = self.peek()
            if t is None:
                if top:
                    return attrs, groups
                raise _Syntax(self.toks[-1].line, "the file ends inside a group")
            if t.kind == "punct" and t.text == "}":
                if top:
                    raise _Syntax(t.line, "a '}' that closes no group")
                self.k += 1
                return attrs, groups
            name = self.take()
            if name.kind != "word":
                raise _Syntax(name.line, f"expected an attribute or group name, found {name.text!r}")
            sep = self.take()
            if sep.kind == "punct" and sep.text == ":":
                val = self.take()
                if val.kind == "punct":
                    raise _Syntax(val.line, f"attribute {name.text} has no value")
                attrs.append(Attr(name.text, name.line, True, [val.text]))
                self.semicolon(name.text, val.line)
            elif sep.kind == "punct" and sep.text == "(":
                args = []
                t = self.peek()
                if t is not None and t.kind == "punct" and t.text == ")":
                    self.k += 1
                else:
                    while True:
                        a = self.take()
                        if a.kind == "punct":
                            raise _Syntax(a.line, f"expected a value in {name.text}(...), found {a.text!r}")
                        args.append(a.text)
                        d = self.take()
                        if d.kind == "punct" and d.text == ")":
                            break
                        if not (d.kind == "punct" and d.text == ","):
                            raise _Syntax(d.line, f"expected ',' or ')' in {name.text}(...), found {d.text!r}")
                t = self.peek()
                if t is not None and t.kind == "punct" and t.text == "{":
                    self.k += 1
                    g = Group(name.text, args, name.line)
                    g.attrs, g.groups = self.statements(top=False)
                    groups.append(g)
                else:
                    attrs.append(Attr(name.text, name.line, False, args))
                    self.semicolon(name.text, self.toks[self.k - 1].line)
            else:
                raise _Syntax(sep.line, f"expected ':' or '(' after {name.text}, found {sep.text!r}")


def parse(text: str) -> tuple[Group | None, list[Finding]]:
    """The library group and the findings of reading it (syntax, missing semicolons)."""
    findings: list[Finding] = []
    try:
        toks = tokenize(text)
        attrs, groups = _Parser(toks, findings).statements(top=True)
    except _Syntax as e:
        findings.append(Finding(e.line, "syntax", str(e)))
        return None, findings
    for a in attrs:
        findings.append(Finding(a.line, "syntax", f"attribute {a.name} outside the library group"))
    libs = [g for g in groups if g.type == "library"]
    for g in groups:
        if g.type != "library":
            findings.append(Finding(g.line, "syntax", f"group {g.type} outside the library group"))
    if len(libs) != 1:
        findings.append(Finding(1, "syntax", f"the file holds {len(libs)} library groups, not one"))
        return None, findings
    return libs[0], findings


# --- semantic checks -----------------------------------------------------------------------------
def _num(s: str) -> float | None:
    try:
        v = float(s)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def _numbers(s: str) -> list[float] | None:
    parts = [p.strip() for p in s.split(",")]
    vals = [_num(p) for p in parts]
    return None if (not parts or any(v is None for v in vals)) else vals


def _check_allowed(g: Group, out: list[Finding]) -> None:
    simple, complex_, groups = ALLOWED[g.type]
    seen = set()
    for a in g.attrs:
        allowed = simple if a.simple else complex_
        if a.name not in allowed:
            other = complex_ if a.simple else simple
            how = "is written in the wrong form" if a.name in other else "is not on the allow-list"
            out.append(Finding(a.line, "unknown_attribute", f"{g.type} attribute {a.name} {how}"))
            continue
        if a.name in seen and a.name != "voltage_map":
            out.append(Finding(a.line, "repeated_attribute", f"{g.type} attribute {a.name} given twice"))
        seen.add(a.name)
        if a.simple:
            v = a.values[0]
            if a.name in NUMERIC and _num(v) is None:
                out.append(Finding(a.line, "bad_value", f"{a.name} : {v} is not a finite number"))
            if a.name in CHOICES and v not in CHOICES[a.name]:
                out.append(Finding(a.line, "bad_value", f"{a.name} : {v} is not one of {sorted(CHOICES[a.name])}"))
            if a.name in UNITS and not re.fullmatch(UNITS[a.name], v):
                out.append(Finding(a.line, "bad_value", f"{a.name} : {v} is not a unit of that kind"))
    for c in g.groups:
        if c.type not in groups:
            out.append(Finding(c.line, "unknown_attribute", f"{g.type} group {c.type} is not on the allow-list"))
    for req in REQUIRED_SIMPLE.get(g.type, ()):
        if g.simple(req) is None:
            out.append(Finding(g.line, "missing_attribute", f"{g.type} {g.name} has no {req}"))


def _walk_allowed(g: Group, out: list[Finding]) -> None:
    if g.type not in ALLOWED:
        return
    _check_allowed(g, out)
    for c in g.groups:
        if c.type in ALLOWED[g.type][2]:
            _walk_allowed(c, out)


def _check_library(lib: Group, out: list[Finding]) -> None:
    clu = lib.complex("capacitive_load_unit")
    if clu is None:
        out.append(Finding(lib.line, "missing_attribute", "library has no capacitive_load_unit"))
    elif len(clu) != 2 or _num(clu[0]) is None or clu[1] not in ("ff", "pf"):
        out.append(Finding(lib.line, "bad_value", f"capacitive_load_unit {clu} is not (number, ff|pf)"))
    vmap: dict[str, float] = {}
    for a in lib.attrs:
        if a.name == "voltage_map" and not a.simple:
            if len(a.values) != 2 or _num(a.values[1]) is None:
                out.append(Finding(a.line, "bad_value", f"voltage_map {a.values} is not (name, number)"))
            elif a.values[0] in vmap:
                out.append(Finding(a.line, "repeated_attribute", f"voltage_map {a.values[0]} given twice"))
            else:
                vmap[a.values[0]] = float(a.values[1])
    if not vmap:
        out.append(Finding(lib.line, "missing_attribute", "library has no voltage_map"))
    ops = {g.name for g in lib.children("operating_conditions")}
    if not ops:
        out.append(Finding(lib.line, "missing_attribute", "library has no operating_conditions group"))
    doc = lib.simple("default_operating_conditions")
    if doc is not None and doc not in ops:
        out.append(Finding(lib.line, "bad_value", f"default_operating_conditions {doc} names no operating_conditions"))
    templates: dict[str, tuple[int, int]] = {}
    for t in lib.children("lu_table_template"):
        sizes = []
        for ix in ("index_1", "index_2"):
            v = t.complex(ix)
            nums = _numbers(v[0]) if v and len(v) == 1 else None
            if nums is None:
                out.append(Finding(t.line, "table_shape", f"lu_table_template {t.name} {ix} is missing or not numbers"))
                sizes.append(-1)
            else:
                sizes.append(len(nums))
        if t.name in templates:
            out.append(Finding(t.line, "repeated_attribute", f"lu_table_template {t.name} given twice"))
        templates[t.name] = (sizes[0], sizes[1])
    cells = set()
    for cell in lib.children("cell"):
        if cell.name in cells:
            out.append(Finding(cell.line, "repeated_attribute", f"cell {cell.name} given twice"))
        cells.add(cell.name)
        _check_cell(cell, vmap, templates, out)
    if not cells:
        out.append(Finding(lib.line, "missing_attribute", "library has no cell"))


def _check_cell(cell: Group, vmap: dict, templates: dict, out: list[Finding]) -> None:
    c = cell.name
    pg: dict[str, str | None] = {}
    for p in cell.children("pg_pin"):
        if p.name in pg:
            out.append(Finding(p.line, "repeated_attribute", f"cell {c}: pg_pin {p.name} given twice"))
        pg[p.name] = p.simple("pg_type")
        vn = p.simple("voltage_name")
        if vn is not None and vn not in vmap:
            out.append(Finding(p.line, "voltage_name", f"cell {c}: pg_pin {p.name} voltage_name {vn} is in no voltage_map"))
    pins = {}
    for p in cell.children("pin"):
        if p.name in pins or p.name in pg:
            out.append(Finding(p.line, "repeated_attribute", f"cell {c}: pin {p.name} given twice"))
        pins[p.name] = p
    inputs = {n for n, p in pins.items() if p.simple("direction") == "input"}
    if not pins:
        out.append(Finding(cell.line, "missing_attribute", f"cell {c} has no pin"))
    for name, p in pins.items():
        where = f"cell {c} pin {name}"
        rp, rg = p.simple("related_power_pin"), p.simple("related_ground_pin")
        if rp is not None and pg.get(rp, "") not in POWER_TYPES:
            out.append(Finding(p.line, "related_power_pin",
                               f"{where}: related_power_pin {rp} names no power pg_pin of the cell "
                               f"({', '.join(f'{k}:{v}' for k, v in pg.items()) or 'none'})"))
        if rg is not None and pg.get(rg, "") not in GROUND_TYPES:
            out.append(Finding(p.line, "related_ground_pin",
                               f"{where}: related_ground_pin {rg} names no ground pg_pin of the cell "
                               f"({', '.join(f'{k}:{v}' for k, v in pg.items()) or 'none'})"))
        direction = p.simple("direction")
        if direction == "input":
            if p.simple("capacitance") is None:
                out.append(Finding(p.line, "missing_attribute", f"{where}: input without capacitance"))
            if p.simple("function") is not None:
                out.append(Finding(p.line, "bad_value", f"{where}: an input with a function"))
            if p.children("timing"):
                out.append(Finding(p.line, "bad_value", f"{where}: an input with timing groups"))
        elif direction == "output":
            func = p.simple("function")
            if func is None:
                out.append(Finding(p.line, "missing_attribute", f"{where}: output without function"))
            else:
                try:
                    names = function_names(func)
                except FunctionError as e:
                    out.append(Finding(p.line, "function", f"{where}: {e}"))
                else:
                    bad = sorted(names - inputs)
                    if bad:
                        out.append(Finding(p.line, "function_pin",
                                           f"{where}: function {func!r} names {bad}, not input pins of the cell"))
        pdf = p.simple("power_down_function")
        if pdf is not None:
            if direction != "output":
                out.append(Finding(p.line, "bad_value", f"{where}: power_down_function on a pin that is not an output"))
            try:
                bad = sorted(function_names(pdf) - set(pg))
            except FunctionError as e:
                out.append(Finding(p.line, "function", f"{where}: power_down_function: {e}"))
            else:
                if bad:
                    out.append(Finding(p.line, "function_pin", f"{where}: power_down_function {pdf!r} names {bad}, "
                                                               f"not pg_pins of the cell"))
        for lim in ("max_transition", "max_capacitance"):
            v = _num(p.simple(lim)) if p.simple(lim) is not None else None
            if v is not None and not v > 0:
                out.append(Finding(p.line, "bad_value", f"{where}: {lim} {v} is not positive"))
        if p.simple("max_capacitance") is not None and direction != "output":
            out.append(Finding(p.line, "bad_value", f"{where}: max_capacitance on a pin that is not an output"))
        related = set()
        for t in p.children("timing"):
            r = t.simple("related_pin")
            when, sdf = t.simple("when"), t.simple("sdf_cond")
            if (when is None) != (sdf is None):
                out.append(Finding(t.line, "missing_attribute", f"{where} timing from {r}: when and sdf_cond go "
                                                                f"together (one without the other)"))
            elif when is not None:
                _check_condition(when, sdf, r, inputs, f"{where} timing from {r}", t.line, out)
            if r is not None:
                if r not in inputs:
                    out.append(Finding(t.line, "related_pin", f"{where}: timing related_pin {r} names no input pin"))
                if (r, when) in related or (when is None and any(k[0] == r for k in related)) or \
                        (when is not None and (r, None) in related):
                    out.append(Finding(t.line, "repeated_attribute",
                                       f"{where}: two timing groups from {r}" + (f" when {when}" if when else "")
                                       + " (several from one pin need a distinct when each)"))
                related.add((r, when))
            for kind in TABLE_GROUPS:
                gs = t.children(kind)
                if not gs:
                    out.append(Finding(t.line, "missing_attribute", f"{where} timing from {r}: no {kind} table"))
                for g in gs[1:]:
                    out.append(Finding(g.line, "repeated_attribute", f"{where} timing from {r}: {kind} given twice"))
                for g in gs:
                    _check_table(g, f"{where} timing from {r} {kind}", templates, out)


def _check_condition(when: str, sdf: str, related: str | None, inputs: set, where: str, line: int,
                     out: list[Finding]) -> None:
    """A timing group's when names only input pins other than its related pin, and its sdf_cond states
    the same condition (the project writes each as one assignment of the side inputs)."""
    try:
        names = function_names(when)
    except FunctionError as e:
        out.append(Finding(line, "function", f"{where}: when: {e}"))
        return
    bad = sorted(names - (inputs - {related}))
    if bad:
        out.append(Finding(line, "function_pin", f"{where}: when {when!r} names {bad}, not other input pins of the cell"))
        return
    try:
        values = parse_sdf_cond(sdf)
    except FunctionError as e:
        out.append(Finding(line, "function", f"{where}: {e}"))
        return
    if set(values) != names or not holds_exactly_at(when, values):
        out.append(Finding(line, "bad_value", f"{where}: sdf_cond {sdf!r} is not the condition when {when!r}"))


def _check_table(g: Group, where: str, templates: dict, out: list[Finding]) -> None:
    axes = []
    for ix in ("index_1", "index_2"):
        v = g.complex(ix)
        nums = _numbers(v[0]) if v and len(v) == 1 else None
        if nums is None:
            out.append(Finding(g.line, "table_shape", f"{where}: {ix} is missing or not one string of numbers"))
            return
        if any(b <= a for a, b in zip(nums, nums[1:])):
            out.append(Finding(g.line, "table_shape", f"{where}: {ix} does not rise strictly"))
        axes.append(nums)
    n1, n2 = len(axes[0]), len(axes[1])
    tmpl = g.name
    if tmpl not in templates:
        out.append(Finding(g.line, "table_shape", f"{where}: template {tmpl!r} is no lu_table_template"))
    elif templates[tmpl] != (n1, n2):
        out.append(Finding(g.line, "table_shape",
                           f"{where}: index lengths ({n1}, {n2}) differ from template {tmpl} {templates[tmpl]}"))
    rows = g.complex("values")
    if rows is None:
        out.append(Finding(g.line, "table_shape", f"{where}: no values"))
        return
    if len(rows) != n1:
        out.append(Finding(g.line, "table_shape", f"{where}: {len(rows)} rows of values for {n1} index_1 points"))
    for k, row in enumerate(rows):
        nums = _numbers(row)
        if nums is None:
            out.append(Finding(g.line, "table_shape", f"{where}: values row {k + 1} holds a value that is not a number"))
        elif len(nums) != n2:
            out.append(Finding(g.line, "table_shape",
                               f"{where}: values row {k + 1} holds {len(nums)} values for {n2} index_2 points"))


def lint_text(text: str) -> list[Finding]:
    lib, findings = parse(text)
    if lib is None:
        return findings
    _walk_allowed(lib, findings)
    _check_library(lib, findings)
    return sorted(findings, key=lambda f: (f.line, f.kind, f.message))


def lint(path) -> list[Finding]:
    """The findings of the lint on a Liberty file; an unreadable file raises LintError."""
    path = Path(path)
    if not path.is_file():
        raise LintError(f"Liberty file {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise LintError(f"Liberty file {path} cannot be read: {e}") from e
    if not text.strip():
        return [Finding(1, "syntax", "the file is empty")]
    return lint_text(text)


def lint_or_raise(path) -> None:
    findings = lint(path)
    if findings:
        shown = "\n  ".join(str(f) for f in findings[:20])
        more = f"\n  ... and {len(findings) - 20} more" if len(findings) > 20 else ""
        raise LintError(f"{path}: {len(findings)} lint findings:\n  {shown}{more}")
