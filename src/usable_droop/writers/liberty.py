"""NLDM Liberty from the project's CellModels, and a reader of what was written (liberty-parser).

The header's units, thresholds, slew derate, nominal process and temperature come from the kit's
Liberty header (kit.LibertyHeader). The voltages written (nom_voltage, the operating conditions'
voltage, voltage_map) are the ones the project's runs used (CellModel.supply and CellModel.pg_voltage),
since a model may be taken at a supply other than the kit's nominal one.

Numbers are written with 12 significant digits, so that a value read back lies within 1e-9 relative of
the value written.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..kit import CARRIED, TABLE_NAMES, LibertyHeader, timing_tables
from ..tables import ArcModel, CellModel, Table

INDENT = "    "
VARIABLE_1 = "input_net_transition"
VARIABLE_2 = "total_output_net_capacitance"
POWER_TYPES = ("primary_power", "backup_power", "internal_power")
GROUND_TYPES = ("primary_ground", "backup_ground", "internal_ground")


class LibertyWriteError(ValueError):
    pass


def fmt(v: float) -> str:
    """A number as written: 12 significant digits; a non-finite value is refused."""
    v = float(v)
    if not math.isfinite(v):
        raise LibertyWriteError(f"non-finite number {v!r} cannot be written to Liberty")
    text = format(v, ".12g")
    return "0" if text == "-0" else text


def template_name(n1: int, n2: int) -> str:
    return f"delay_{n1}x{n2}"


def _q(s: str) -> str:
    if '"' in s or "\n" in s:
        raise LibertyWriteError(f"string {s!r} cannot be quoted in Liberty")
    return f'"{s}"'


def _placeholders(n: int) -> str:
    return ", ".join(str(k) for k in range(1, n + 1))


def operating_conditions_name(corner: str, temperature: float, voltage: float) -> str:
    """e.g. tt_025C_1v80: the corner, the header's temperature and the voltage the runs used."""
    t = f"n{abs(temperature):02.0f}" if temperature < 0 else f"{temperature:03.0f}"
    return f"{corner}_{t}C_{voltage:.2f}".replace(".", "v")


def _check_model(m: CellModel) -> None:
    where = f"cell {m.name}"
    if not m.pg_pins:
        raise LibertyWriteError(f"{where}: no pg_pin")
    for pg in m.pg_pins:
        if pg not in m.pg_voltage:
            raise LibertyWriteError(f"{where}: pg_pin {pg} has no voltage in pg_voltage")
    power = {p for p, t in m.pg_pins.items() if t in POWER_TYPES}
    ground = {p for p, t in m.pg_pins.items() if t in GROUND_TYPES}
    if not any(math.isclose(m.pg_voltage[p], m.supply, rel_tol=0, abs_tol=1e-12) for p in power):
        raise LibertyWriteError(f"{where}: supply {m.supply} V is the voltage of none of its power pins "
                                f"{ {p: m.pg_voltage[p] for p in sorted(power)} }")
    if not m.functions:
        raise LibertyWriteError(f"{where}: no output pin with a function")
    both = set(m.inputs) & set(m.functions)
    if both:
        raise LibertyWriteError(f"{where}: pins {sorted(both)} are both input and output")
    signal = list(m.inputs) + list(m.functions)
    for pin in signal:
        rp, rg = m.related_power.get(pin), m.related_ground.get(pin)
        if rp not in power:
            raise LibertyWriteError(f"{where}: pin {pin} related_power_pin {rp!r} is not one of its power "
                                    f"pg_pins {sorted(power)}")
        if rg not in ground:
            raise LibertyWriteError(f"{where}: pin {pin} related_ground_pin {rg!r} is not one of its ground "
                                    f"pg_pins {sorted(ground)}")
    extra = (set(m.related_power) | set(m.related_ground)) - set(signal)
    if extra:
        raise LibertyWriteError(f"{where}: related power/ground given for unknown pins {sorted(extra)}")
    seen = set()
    for pin, pdf in m.power_down.items():
        if pin not in m.functions:
            raise LibertyWriteError(f"{where}: power_down_function given for {pin}, which is not an output")
    for name, v in (("max_transition", m.max_transition), ("max_capacitance", m.max_capacitance)):
        if v is not None and not (math.isfinite(v) and v > 0):
            raise LibertyWriteError(f"{where}: {name} {v!r} is not a positive number")
    for a in m.arcs:
        if a.related_pin not in m.inputs:
            raise LibertyWriteError(f"{where}: arc related_pin {a.related_pin} is not an input pin")
        if a.pin not in m.functions:
            raise LibertyWriteError(f"{where}: arc pin {a.pin} is not an output pin")
        if (a.related_pin, a.pin, a.when) in seen:
            raise LibertyWriteError(f"{where}: arc {a.related_pin} -> {a.pin}"
                                    + (f" when {a.when}" if a.when else "") + " given twice")
        seen.add((a.related_pin, a.pin, a.when))
        if (a.when is None) != (a.sdf_cond is None):
            raise LibertyWriteError(f"{where}: arc {a.related_pin} -> {a.pin} has when {a.when!r} and sdf_cond "
                                    f"{a.sdf_cond!r}: both or neither")
        if a.timing_sense not in ("positive_unate", "negative_unate", "non_unate"):
            raise LibertyWriteError(f"{where}: arc {a.related_pin} -> {a.pin} timing_sense {a.timing_sense!r}")
        missing = [t for t in TABLE_NAMES if t not in a.tables]
        if missing:
            raise LibertyWriteError(f"{where}: arc {a.related_pin} -> {a.pin} lacks tables {missing}")
        extra_t = set(a.tables) - set(TABLE_NAMES)
        if extra_t:
            raise LibertyWriteError(f"{where}: arc {a.related_pin} -> {a.pin} has unknown tables {sorted(extra_t)}")
    for when, v in m.leakage.items():
        if not (isinstance(when, str) and when and math.isfinite(v) and v > 0):
            raise LibertyWriteError(f"{where}: leakage {v!r} of state {when!r} is not a positive number")
    for v in list(m.inputs.values()) + [m.area]:
        fmt(v)


def _library_voltages(models: list[CellModel]) -> tuple[str, float, dict[str, float]]:
    corners = {m.corner for m in models}
    if len(corners) != 1:
        raise LibertyWriteError(f"one library holds one corner; got {sorted(corners)}")
    supplies = {m.supply for m in models}
    if len(supplies) != 1:
        raise LibertyWriteError(f"one library holds one supply; got {sorted(supplies)}")
    vmap: dict[str, float] = {}
    for m in models:
        for pg, v in m.pg_voltage.items():
            if pg not in m.pg_pins:
                raise LibertyWriteError(f"cell {m.name}: pg_voltage names {pg}, which is not one of its pg_pins")
            if pg in vmap and not math.isclose(vmap[pg], v, rel_tol=0, abs_tol=1e-12):
                raise LibertyWriteError(f"voltage {pg} is {vmap[pg]} V in one cell and {v} V in {m.name}")
            vmap[pg] = float(v)
    return corners.pop(), supplies.pop(), vmap


def _table_lines(kind: str, t: Table, depth: int) -> list[str]:
    n1, n2 = t.values.shape
    i0, i1 = INDENT * depth, INDENT * (depth + 1)
    rows = [", ".join(fmt(v) for v in row) for row in t.values]
    out = [f"{i0}{kind} ({_q(template_name(n1, n2))}) {{",
           f"{i1}index_1 ({_q(', '.join(fmt(v) for v in t.index_1))});",
           f"{i1}index_2 ({_q(', '.join(fmt(v) for v in t.index_2))});"]
    if len(rows) == 1:
        out.append(f"{i1}values ({_q(rows[0])});")
    else:
        out.append(f"{i1}values ({_q(rows[0])}, \\")
        for r in rows[1:-1]:
            out.append(f"{i1}{INDENT}{_q(r)}, \\")
        out.append(f"{i1}{INDENT}{_q(rows[-1])});")
    out.append(f"{i0}}}")
    return out


def output_max_transition(m: CellModel, pin: str) -> float | None:
    """An output's max_transition: the largest transition its own tables reach (every arc to it, rise and
    fall, over the characterised slews and loads up to its max_capacitance). OpenSTA compares an output's
    slew with its pin's max_transition, so a smaller limit (the largest input slew, written before) made a
    load the file itself allows a violation. None where the cell has no max_transition at all, or no arc
    to the pin."""
    if m.max_transition is None:
        return None
    found = [float(np.max(a.tables[k].values)) for a in m.arcs if a.pin == pin
             for k in ("rise_transition", "fall_transition")]
    return max(found) if found else None


def _cell_lines(m: CellModel) -> list[str]:
    i1, i2, i3 = INDENT, INDENT * 2, INDENT * 3
    out = [f"{i1}cell ({_q(m.name)}) {{", f"{i2}area : {fmt(m.area)};"]
    out += [f"{i2}{k} : {v};" for k, v in m.cell_attributes.items()]
    if m.leakage:
        out.append(f"{i2}cell_leakage_power : {fmt(sum(m.leakage.values()) / len(m.leakage))};")
        for when, value in m.leakage.items():
            out += [f"{i2}leakage_power () {{", f"{i3}when : {_q(when)};", f"{i3}value : {fmt(value)};", f"{i2}}}"]
    for pg, typ in m.pg_pins.items():
        out += [f"{i2}pg_pin ({_q(pg)}) {{", f"{i3}pg_type : {typ};", f"{i3}voltage_name : {_q(pg)};"]
        out += [f"{i3}{k} : {v};" for k, v in m.pg_attributes.get(pg, {}).items()]
        out.append(f"{i2}}}")
    max_tr = [f"{i3}max_transition : {fmt(m.max_transition)};"] if m.max_transition is not None else []
    for pin, cap in m.inputs.items():
        out += [f"{i2}pin ({_q(pin)}) {{", f"{i3}direction : input;", f"{i3}capacitance : {fmt(cap)};"]
        if pin in m.edge_capacitance:
            rise, fall = m.edge_capacitance[pin]
            out += [f"{i3}rise_capacitance : {fmt(rise)};", f"{i3}fall_capacitance : {fmt(fall)};"]
        out += [f"{i3}{k} : {v};" for k, v in m.pin_attributes.get(pin, {}).items()]
        out += max_tr + [f"{i3}related_power_pin : {_q(m.related_power[pin])};",
                         f"{i3}related_ground_pin : {_q(m.related_ground[pin])};", f"{i2}}}"]
    for pin, func in m.functions.items():
        out += [f"{i2}pin ({_q(pin)}) {{", f"{i3}direction : output;", f"{i3}function : {_q(func)};"]
        out += [f"{i3}{k} : {v};" for k, v in m.pin_attributes.get(pin, {}).items()]
        if pin in m.power_down:
            out.append(f"{i3}power_down_function : {_q(m.power_down[pin])};")
        limit = output_max_transition(m, pin)
        if limit is not None:
            out.append(f"{i3}max_transition : {fmt(limit)};")
        if m.max_capacitance is not None:
            out.append(f"{i3}max_capacitance : {fmt(m.max_capacitance)};")
        out += [f"{i3}related_power_pin : {_q(m.related_power[pin])};",
                f"{i3}related_ground_pin : {_q(m.related_ground[pin])};"]
        for a in m.arcs:
            if a.pin != pin:
                continue
            i4 = INDENT * 4
            out += [f"{i3}timing () {{", f"{i4}related_pin : {_q(a.related_pin)};"]
            if a.when is not None:
                out += [f"{i4}when : {_q(a.when)};", f"{i4}sdf_cond : {_q(a.sdf_cond)};"]
            out += [f"{i4}timing_sense : {a.timing_sense};", f"{i4}timing_type : {a.timing_type};"]
            for kind in TABLE_NAMES:
                out += _table_lines(kind, a.tables[kind], 4)
            out.append(f"{i3}}}")
        out.append(f"{i2}}}")
    out.append(f"{i1}}}")
    return out


def write_liberty(models: list[CellModel], header: LibertyHeader, path, library_name: str) -> Path:
    """Write `models` as one NLDM Liberty library `library_name` at `path`; returns the path."""
    if not models:
        raise LibertyWriteError("no cell to write")
    names = [m.name for m in models]
    if len(set(names)) != len(names):
        raise LibertyWriteError(f"a cell is given twice: {names}")
    for m in models:
        _check_model(m)
    corner, supply, vmap = _library_voltages(models)
    sizes = sorted({a.tables[k].values.shape for m in models for a in m.arcs for k in TABLE_NAMES})
    op = operating_conditions_name(corner, header.temperature, supply)
    clu_value, clu_unit = header.capacitive_load_unit
    i1, i2 = INDENT, INDENT * 2
    kinds = sorted({m.kind for m in models})
    swept = sorted({m.swept_rail for m in models if m.swept_rail})
    held = sorted({(pg, vmap[pg]) for m in models for pg in m.pg_pins
                   if pg not in swept and m.pg_pins[pg] in POWER_TYPES + GROUND_TYPES})
    comment = [f"usable-droop NLDM tables: corner {corner}, netlist {', '.join(kinds)}, supply {fmt(supply)} V;",
               f"units, thresholds, slew derate, process and temperature read from the kit Liberty {header.name}."]
    if swept:
        comment += [f"Supply on {', '.join(swept)} (the outputs' related_power_pin, the rail the runs swept); held: "
                    f"{', '.join(f'{pg} at {fmt(v)} V' for pg, v in held)}; wells on their rails."]
    if any(m.max_transition is not None or m.max_capacitance is not None for m in models):
        comment += ["max_transition of an input is the largest input slew characterised; of an output, the largest",
                    "transition its own tables reach; max_capacitance (every output) is the largest load",
                    "characterised: the tables' own ends, not limits of the cell."]
    lines = ["/* " + comment[0]] + [f"   {c}" for c in comment[1:]]
    lines[-1] += " */"
    lines += [
        f"library ({_q(library_name)}) {{",
        f"{i1}delay_model : table_lookup;",
        f"{i1}time_unit : {_q(header.time_unit)};",
        f"{i1}voltage_unit : {_q(header.voltage_unit)};",
        f"{i1}current_unit : {_q(header.current_unit)};",
        f"{i1}leakage_power_unit : {_q(header.leakage_power_unit)};",
        f"{i1}pulling_resistance_unit : {_q(header.pulling_resistance_unit)};",
        f"{i1}capacitive_load_unit ({fmt(clu_value)}, {_q(clu_unit)});",
    ]
    for attr in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        lines.append(f"{i1}{attr} : {fmt(getattr(header, attr))};")
    lines += [
        f"{i1}nom_process : {fmt(header.nom_process)};",
        f"{i1}nom_temperature : {fmt(header.nom_temperature)};",
        f"{i1}nom_voltage : {fmt(supply)};",
    ]
    for name in sorted(vmap):
        lines.append(f"{i1}voltage_map ({_q(name)}, {fmt(vmap[name])});")
    lines += [
        f"{i1}operating_conditions ({_q(op)}) {{",
        f"{i2}process : {fmt(header.process)};",
        f"{i2}temperature : {fmt(header.temperature)};",
        f"{i2}voltage : {fmt(supply)};",
        f"{i1}}}",
        f"{i1}default_operating_conditions : {_q(op)};",
    ]
    for n1, n2 in sizes:
        lines += [
            f"{i1}lu_table_template ({_q(template_name(n1, n2))}) {{",
            f"{i2}variable_1 : {VARIABLE_1};",
            f"{i2}variable_2 : {VARIABLE_2};",
            f"{i2}index_1 ({_q(_placeholders(n1))});",
            f"{i2}index_2 ({_q(_placeholders(n2))});",
            f"{i1}}}",
        ]
    for m in models:
        lines += _cell_lines(m)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# --- reading back --------------------------------------------------------------------------------

def _s(v) -> str:
    return str(v).strip('"')


def _parse(path) -> object:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Liberty file {path} does not exist")
    return parse_liberty(path.read_text())


def _arcs(pin_group, pin_name: str) -> list[ArcModel]:
    arcs = []
    for t in pin_group.get_groups("timing"):
        tables = timing_tables(t)
        arcs.append(ArcModel(related_pin=_s(t["related_pin"]), pin=pin_name,
                             timing_sense=_s(t["timing_sense"]),
                             timing_type=_s(t["timing_type"]) if t["timing_type"] is not None else "combinational",
                             tables=tables, when=_s(t["when"]) if t["when"] is not None else None,
                             sdf_cond=_s(t["sdf_cond"]) if t["sdf_cond"] is not None else None))
    return arcs


def read_liberty_tables(path) -> dict[str, list[ArcModel]]:
    """cell -> its timing arcs (ArcModel with the four tables found), read with liberty-parser."""
    lib = _parse(path)
    out = {}
    for c in lib.get_groups("cell"):
        arcs = []
        for p in c.get_groups("pin"):
            arcs += _arcs(p, _s(p.args[0]))
        out[_s(c.args[0])] = arcs
    return out


def read_liberty_cells(path) -> dict[str, dict]:
    """cell -> {area, pg_pins, voltage_names, directions, inputs, functions, related_power,
    related_ground, power_down, max_transition, max_capacitance, arcs, edge_capacitance, cell_attributes,
    pin_attributes, pg_attributes, leakage, cell_leakage_power}, read with liberty-parser: everything the
    writer puts in a cell."""
    lib = _parse(path)
    out = {}
    for c in lib.get_groups("cell"):
        d = {"area": float(c["area"]) if c["area"] is not None else None, "pg_pins": {}, "voltage_names": {},
             "directions": {}, "inputs": {}, "functions": {}, "related_power": {}, "related_ground": {},
             "power_down": {}, "max_transition": {}, "max_capacitance": {}, "arcs": [], "edge_capacitance": {},
             "cell_attributes": {a.name: str(a.value) for a in c.attributes if a.name in CARRIED["cell"]},
             "pin_attributes": {}, "pg_attributes": {},
             "leakage": {_s(g["when"]): float(g["value"]) for g in c.get_groups("leakage_power")},
             "cell_leakage_power": float(c["cell_leakage_power"]) if c["cell_leakage_power"] is not None else None}
        for g in c.get_groups("pg_pin"):
            name = _s(g.args[0])
            d["pg_pins"][name] = _s(g["pg_type"])
            d["voltage_names"][name] = _s(g["voltage_name"])
            extra = {a.name: str(a.value) for a in g.attributes if a.name in CARRIED["pg_pin"]}
            if extra:
                d["pg_attributes"][name] = extra
        for p in c.get_groups("pin"):
            name = _s(p.args[0])
            d["directions"][name] = _s(p["direction"])
            if p["capacitance"] is not None:
                d["inputs"][name] = float(p["capacitance"])
            if p["rise_capacitance"] is not None or p["fall_capacitance"] is not None:
                d["edge_capacitance"][name] = (float(p["rise_capacitance"]), float(p["fall_capacitance"]))
            extra = {a.name: str(a.value) for a in p.attributes if a.name in CARRIED["pin"]}
            if extra:
                d["pin_attributes"][name] = extra
            if p["function"] is not None:
                d["functions"][name] = _s(p["function"])
            if p["power_down_function"] is not None:
                d["power_down"][name] = _s(p["power_down_function"])
            for lim in ("max_transition", "max_capacitance"):
                if p[lim] is not None:
                    d[lim][name] = float(p[lim])
            if p["related_power_pin"] is not None:
                d["related_power"][name] = _s(p["related_power_pin"])
            if p["related_ground_pin"] is not None:
                d["related_ground"][name] = _s(p["related_ground_pin"])
            d["arcs"] += _arcs(p, name)
        out[_s(c.args[0])] = d
    return out


def tables_equal(a: Table, b: Table, rel: float = 1e-9) -> bool:
    """True when the axes and values of two tables agree within `rel` relative."""
    return (a.values.shape == b.values.shape
            and np.allclose(a.index_1, b.index_1, rtol=rel, atol=0)
            and np.allclose(a.index_2, b.index_2, rtol=rel, atol=0)
            and np.allclose(a.values, b.values, rtol=rel, atol=0))
