"""The kit: find sky130A under $PDK_ROOT, pair model corners with the kit's Liberty, read the Liberty
header (thresholds, slew derate, units, operating conditions) and a cell's groups with liberty-parser.

Nothing here is typed in: every value comes from the kit's files.
"""
from __future__ import annotations

import hashlib
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty as _parse_liberty

from . import config
from .tables import Table

KIT_NAME = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path  # $PDK_ROOT/<name>
    name: str

    @property
    def ref(self) -> Path:
        return self.root / "libs.ref" / LIBRARY

    @property
    def spice_netlist(self) -> Path:
        return self.ref / "spice" / f"{LIBRARY}.spice"

    @property
    def mag_dir(self) -> Path:
        return self.ref / "mag"

    @property
    def lib_dir(self) -> Path:
        return self.ref / "lib"

    @property
    def model_lib(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def openlane_config(self) -> Path:
        return self.root / "libs.tech" / "openlane" / LIBRARY / "config.tcl"

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"


def find_kit(name: str = KIT_NAME, environ: dict | None = None) -> Kit:
    """The kit `name` under $PDK_ROOT; a clear error naming the variable and the path when absent."""
    env = os.environ if environ is None else environ
    root = env.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds the sky130A kit")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name!r} not found: $PDK_ROOT={root} has no folder {path}")
    kit = Kit(path, name)
    for need in (kit.spice_netlist, kit.lib_dir, kit.model_lib, kit.openlane_config):
        if not need.exists():
            raise KitError(f"kit {name!r} under $PDK_ROOT={root} lacks {need}")
    return kit


def corner_pairs(kit: Kit) -> dict[str, Path]:
    """Model corner -> kit Liberty path, as the kit's own OpenLane configuration pairs them."""
    text = kit.openlane_config.read_text()
    env: dict[str, str] = {"PDK_ROOT": str(kit.root.parent), "PDK": kit.name, "STD_CELL_LIBRARY": LIBRARY}
    for m in re.finditer(r'^\s*set\s+::env\((\w+)\)\s+(".*?"|\S+)\s*$', text, re.M):
        val = m.group(2).strip('"')
        val = re.sub(r"\$::env\((\w+)\)", lambda k: env.get(k.group(1), k.group(0)), val)
        env[m.group(1)] = val
    pairs = {}
    for corner, var in config.load()["corners"].items():
        if var not in env:
            raise KitError(f"{kit.openlane_config} does not set {var} (corner {corner})")
        p = Path(env[var])
        if not p.exists():
            raise KitError(f"{kit.openlane_config}: {var} names {p}, which does not exist")
        pairs[corner] = p
    return pairs


_LIB_NAME = re.compile(rf"^{re.escape(LIBRARY)}__(?P<proc>[a-z]+)_(?P<temp>n?\d+C)_(?P<v>\d+v\d+)\.lib$")


def liberty_corner_name(path: Path) -> str:
    """The kit's name of a Liberty file's corner, e.g. ff_n40C_1v56 for sky130_fd_sc_hd__ff_n40C_1v56.lib."""
    m = _LIB_NAME.match(Path(path).name)
    if not m:
        raise KitError(f"{Path(path).name} is not named as the kit names its Liberty files "
                       f"({LIBRARY}__<process>_<temperature>_<voltage>.lib)")
    return f"{m['proc']}_{m['temp']}_{m['v']}"


def name_voltage(name: str) -> float:
    """The supply a kit corner name states, e.g. 1.56 for ff_n40C_1v56."""
    return float(name.rsplit("_", 1)[1].replace("v", "."))


def lower_supply_libs(kit: Kit, corner: str) -> dict[str, Path]:
    """The kit's Liberty files of the same process corner and temperature as the corner's paired file,
    at lower supplies: kit corner name -> path, highest supply first. A file with a suffix after its
    voltage (the _ccsnoise files) is another model kind and is not one of them; the supply in a file's
    name must be its nom_voltage."""
    paired = corner_pairs(kit)[corner]
    base = liberty_corner_name(paired)
    proc_temp, nominal = base.rsplit("_", 1)[0], name_voltage(base)
    out = {}
    for p in sorted(kit.lib_dir.glob(f"{LIBRARY}__{proc_temp}_*.lib")):
        m = _LIB_NAME.match(p.name)
        if not m or f"{m['proc']}_{m['temp']}" != proc_temp:
            continue
        name = liberty_corner_name(p)
        v = name_voltage(name)
        if v >= nominal:
            continue
        h = read_header(p)
        if abs(h.nom_voltage - v) > 1e-9:
            raise KitError(f"{p}: its name states {v} V, its nom_voltage is {h.nom_voltage} V")
        out[name] = p
    return dict(sorted(out.items(), key=lambda kv: -name_voltage(kv[0])))


@lru_cache(maxsize=8)
def _lib_text(path: str) -> str:
    try:
        return Path(path).read_text()
    except OSError as e:
        raise KitError(f"the kit's Liberty {path} cannot be read: {e.strerror}") from None


_PARSER_LINE = re.compile(r"line (\d+)(?:, position (\d+))?", re.I)


def parse_liberty(text: str, path: Path | str, first_line: int = 1):
    """liberty-parser on `text`, which starts at line `first_line` of the file `path`. A parse error is
    a KitError that names the file, its line (liberty-parser counts lines from 0 within the text it is
    given) and that line's text."""
    try:
        return _parse_liberty(text)
    except Exception as e:  # liberty-parser raises its own error classes (and lark's)
        msg = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        m = _PARSER_LINE.search(msg)
        if not m:
            raise KitError(f"{path}: liberty-parser cannot read it ({msg})") from None
        line = first_line + int(m.group(1))
        try:
            shown = Path(path).read_text(errors="replace").splitlines()[line - 1].strip()
        except (OSError, IndexError):
            shown = "?"
        raise KitError(f"{path}, line {line}: not valid Liberty ({msg.split(':', 1)[-1].strip()}): "
                       f"{shown[:120]!r}") from None


def _first_cell(text: str, path: Path | str = "the Liberty file") -> int:
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise KitError(f"{path}: no cell group")
    return m.start()


def _num(v) -> float:
    return float(str(v).strip('"'))


def _str(v) -> str:
    return str(v).strip('"')


@dataclass
class LibertyHeader:
    """The values read from a kit Liberty header, in that file's own units."""
    path: Path
    name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: str
    voltage: float
    temperature: float
    process: float
    voltage_map: dict[str, float] = field(default_factory=dict)

    @property
    def time_scale_s(self) -> float:
        return _unit_scale(self.time_unit, "s")

    @property
    def cap_scale_farad(self) -> float:
        value, unit = self.capacitive_load_unit
        return value * _unit_scale("1" + unit, "f")

    def full_ramp(self, slew: float) -> float:
        """0-100% duration of a linear ramp whose measured slew (table index) is `slew`."""
        lo, hi = self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise
        if (lo, hi) != (self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall):
            raise KitError("rise and fall slew thresholds differ; not handled")
        return slew * self.slew_derate_from_library / ((hi - lo) / 100.0)


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit_scale(text: str, base: str) -> float:
    m = re.fullmatch(r'"?\s*([0-9.eE+-]*)\s*([fpnumk]?)' + re.escape(base) + r'\s*"?', str(text).strip(), re.I)
    if not m:
        raise KitError(f"unit {text!r} is not a multiple of {base}")
    mult = float(m.group(1)) if m.group(1) else 1.0
    return mult * _PREFIX[m.group(2).lower()]


@lru_cache(maxsize=8)
def read_header(path: Path) -> LibertyHeader:
    text = _lib_text(str(path))
    lib = parse_liberty(text[: _first_cell(text, path)] + "\n}\n", path)
    req = lambda k: lib[k] if lib[k] is not None else _missing(path, k)  # noqa: E731
    ops = lib.get_groups("operating_conditions")
    if not ops:
        _missing(path, "operating_conditions")
    default_op = _str(req("default_operating_conditions"))
    op = [g for g in ops if _str(g.args[0]) == default_op]
    if not op:
        _missing(path, f"operating_conditions ({default_op})")
    op = op[0]
    vmap = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            vmap[_str(a.value[0])] = float(a.value[1])
    clu = None
    for a in lib.attributes:
        if a.name == "capacitive_load_unit":
            clu = (float(a.value[0]), _str(a.value[1]))
    if clu is None:
        _missing(path, "capacitive_load_unit")
    f = lambda k: _num(req(k))  # noqa: E731
    return LibertyHeader(
        path=Path(path), name=_str(lib.args[0]),
        time_unit=_str(req("time_unit")), voltage_unit=_str(req("voltage_unit")),
        current_unit=_str(req("current_unit")), leakage_power_unit=_str(req("leakage_power_unit")),
        pulling_resistance_unit=_str(req("pulling_resistance_unit")), capacitive_load_unit=clu,
        input_threshold_pct_rise=f("input_threshold_pct_rise"), input_threshold_pct_fall=f("input_threshold_pct_fall"),
        output_threshold_pct_rise=f("output_threshold_pct_rise"), output_threshold_pct_fall=f("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=f("slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=f("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise=f("slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall=f("slew_upper_threshold_pct_fall"),
        slew_derate_from_library=f("slew_derate_from_library"),
        nom_voltage=f("nom_voltage"), nom_temperature=f("nom_temperature"), nom_process=f("nom_process"),
        operating_conditions=default_op, voltage=_num(op["voltage"]), temperature=_num(op["temperature"]),
        process=_num(op["process"]), voltage_map=vmap,
    )


def _missing(path, key):
    raise KitError(f"{path}: the Liberty header has no {key}")


def cell_names_in_liberty(path: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', _lib_text(str(path)), re.M))


def cell_text(path: Path, cell: str) -> str:
    text = _lib_text(str(path))
    m = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text, re.M)
    if not m:
        raise KitError(f"{path}: no cell {cell}")
    depth = 0
    for i in range(m.end() - 1, len(text)):
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[m.start(): i + 1]
    raise KitError(f"{path}: cell {cell} is not closed")


@lru_cache(maxsize=64)
def read_cell(path: Path, cell: str):
    """The cell's group, parsed by liberty-parser."""
    text = _lib_text(str(path))
    body = cell_text(path, cell)
    first = text.count("\n", 0, text.index(body)) + 1          # the file's line of the cell's first line
    lib = parse_liberty("library (cell_only) {\n" + body + "\n}\n", path, first - 1)
    return lib.get_groups("cell")[0]


@dataclass
class KitArc:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    tables: dict[str, Table]
    when: str | None = None            # the kit's condition on the timing group, if it has one


@dataclass
class KitCell:
    name: str
    function: dict[str, str]           # output pin -> function
    inputs: dict[str, float]           # input pin -> capacitance
    directions: dict[str, str]
    pg_pins: dict[str, str]            # pg pin -> pg_type
    related_power: dict[str, str]
    related_ground: dict[str, str]
    arcs: list[KitArc]
    power_down: dict[str, str] = field(default_factory=dict)   # output pin -> power_down_function
    # the kit's non-measured attributes that the project's Liberty carries (CARRIED), as the kit writes
    # them (a quoted string keeps its quotes): the cell's, each signal pin's and each pg_pin's
    cell_attributes: dict[str, str] = field(default_factory=dict)
    pin_attributes: dict[str, dict[str, str]] = field(default_factory=dict)
    pg_attributes: dict[str, dict[str, str]] = field(default_factory=dict)
    # the `when` of each of the kit's leakage_power groups (the states the project measures; no value is read)
    leakage_whens: list[str] = field(default_factory=list)


# The kit's non-measured cell, pin and pg_pin attributes that the project's Liberty carries as the kit
# writes them. Every other attribute or group of a kit cell is either written from the project's own runs
# or stands in NOT_WRITTEN with its reason (tests/test_lint.py compares the two with the kit's cells).
CARRIED = {
    "cell": ("always_on", "is_isolation_cell", "cell_footprint", "dont_touch", "dont_use"),
    "pin": ("always_on", "clock", "isolation_cell_data_pin", "isolation_cell_enable_pin"),
    "pg_pin": ("physical_connection", "related_bias_pin"),
}
POWER_NOT_BUILT = ("internal power is not characterised by the project yet (UNMET.md); a value is never "
                   "copied from the kit's file")
NOT_WRITTEN = {
    "internal_power": POWER_NOT_BUILT,
    "driver_waveform_rise": ("names the kit library's normalized driver waveform group (\"ramp\"), which the "
                             "project's files do not define; a reader then drives with its own linear ramp, "
                             "the input the project's runs use"),
    "driver_waveform_fall": ("names the kit library's normalized driver waveform group (\"ramp\"), which the "
                             "project's files do not define; a reader then drives with its own linear ramp, "
                             "the input the project's runs use"),
}


def _text(v) -> str:
    """An attribute value as the kit's file writes it: a quoted string keeps its quotes."""
    return str(v)


def timing_tables(timing_group) -> dict[str, Table]:
    """The NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) that a Liberty timing
    group holds, as parsed by liberty-parser; the kit's files and the project's are read alike."""
    tables = {}
    for name in TABLE_NAMES:
        gs = timing_group.get_groups(name)
        if gs:
            g = gs[0]
            tables[name] = Table(g.get_array("index_1")[0], g.get_array("index_2")[0], g.get_array("values"))
    return tables


def kit_cell(path: Path, cell: str) -> KitCell:
    g = read_cell(path, cell)
    pg = {_str(p.args[0]): _str(p["pg_type"]) for p in g.get_groups("pg_pin")}
    func, inputs, dirs, rp, rg, arcs, pdf = {}, {}, {}, {}, {}, [], {}
    for p in g.get_groups("pin"):
        name = _str(p.args[0])
        dirs[name] = _str(p["direction"])
        if p["related_power_pin"] is not None:
            rp[name] = _str(p["related_power_pin"])
        if p["related_ground_pin"] is not None:
            rg[name] = _str(p["related_ground_pin"])
        if dirs[name] == "input":
            inputs[name] = _num(p["capacitance"])
        if p["function"] is not None:
            func[name] = _str(p["function"])
        if p["power_down_function"] is not None:
            pdf[name] = _str(p["power_down_function"])
        for t in p.get_groups("timing"):
            tables = timing_tables(t)
            arcs.append(KitArc(_str(t["related_pin"]), name, _str(t["timing_sense"]),
                               _str(t["timing_type"]) if t["timing_type"] is not None else "combinational", tables,
                               _str(t["when"]) if t["when"] is not None else None))
    cell_attrs = {a.name: _text(a.value) for a in g.attributes if a.name in CARRIED["cell"]}
    pin_attrs = {_str(p.args[0]): {a.name: _text(a.value) for a in p.attributes if a.name in CARRIED["pin"]}
                 for p in g.get_groups("pin")}
    pg_attrs = {_str(p.args[0]): {a.name: _text(a.value) for a in p.attributes if a.name in CARRIED["pg_pin"]}
                for p in g.get_groups("pg_pin")}
    whens = [_str(lp["when"]) for lp in g.get_groups("leakage_power") if lp["when"] is not None]
    return KitCell(cell, func, inputs, dirs, pg, rp, rg, arcs, pdf, cell_attrs,
                   {k: v for k, v in pin_attrs.items() if v}, {k: v for k, v in pg_attrs.items() if v}, whens)


def kit_leakage(path: Path, cell: str) -> dict[str, float]:
    """The kit's leakage_power value of each state (`when`) of the cell: read only to be reported beside
    the project's own (never written into the project's files)."""
    g = read_cell(path, cell)
    return {_str(lp["when"]): _num(lp["value"]) for lp in g.get_groups("leakage_power") if lp["when"] is not None}


def cells_in_spice(kit: Kit) -> dict[str, list[str]]:
    """subckt name -> port list, from the kit's plain netlist."""
    text = re.sub(r"\n\+", " ", kit.spice_netlist.read_text())   # join continuation lines
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I):
        out[m.group(1)] = m.group(2).split()
    return out


def cells_in_layout(kit: Kit) -> set[str]:
    return {p.stem for p in kit.mag_dir.glob("*.mag")}


def roster(kit: Kit, cells: list[str], corners: dict[str, Path] | None = None) -> list[dict]:
    """One row per cell and place it is missing from: [{'cell', 'where'}]. Empty when all are found."""
    corners = corner_pairs(kit) if corners is None else corners
    spice, mag = cells_in_spice(kit), cells_in_layout(kit)
    missing = []
    for c in cells:
        for corner, lib in corners.items():
            if c not in cell_names_in_liberty(lib):
                missing.append({"cell": c, "where": f"liberty {corner} ({lib.name})"})
        if c not in spice:
            missing.append({"cell": c, "where": "spice netlist"})
        if c not in mag:
            missing.append({"cell": c, "where": "layout (mag)"})
    return missing


SPEC_CELLS = [f"{LIBRARY}__{c}" for c in (
    "lpflow_clkinvkapwr_1", "lpflow_clkinvkapwr_4", "lpflow_clkbufkapwr_2", "lpflow_clkbufkapwr_8",
    "lpflow_isobufsrc_1", "lpflow_inputiso1p_1", "lpflow_isobufsrckapwr_16", "nor2_1")]


# ---------------------------------------------------------------------------------------------------
# The model library: one corner's section, as include lines a deck can carry

_INCLUDE = re.compile(r'^\s*\.(?:include|inc)\s+"?([^"\s]+)"?\s*$', re.I)


def _section_lines(model_lib: Path, corner: str) -> list[str]:
    lines = Path(model_lib).read_text().splitlines()
    start = [k for k, ln in enumerate(lines) if ln.strip().lower() == f".lib {corner}".lower()]
    end = [k for k, ln in enumerate(lines) if ln.strip().lower() == f".endl {corner}".lower()]
    if len(start) != 1 or len(end) != 1 or end[0] <= start[0]:
        raise KitError(f"{model_lib} has no single section '.lib {corner}' ... '.endl {corner}'")
    return lines[start[0] + 1:end[0]]


@lru_cache(maxsize=16)
def model_section(model_lib: Path, corner: str) -> str:
    """The lines of the model library's section `corner`, each include made absolute (relative to the
    library's folder), for a deck to carry in place of `.lib "<library>" <corner>`.

    Why: ngspice 45 took 7.1 s to load `.lib <library> tt` on this machine and 0.3 s to load the same
    section's lines written into the deck, with a byte-identical raw file (README, "Runs and their
    cost"). The section is read from the library, never typed; nested includes stay as the library
    wrote them (ngspice reads them relative to the file that holds them)."""
    out = []
    base = Path(model_lib).parent
    for ln in _section_lines(model_lib, corner):
        m = _INCLUDE.match(ln)
        if m:
            target = (base / m.group(1)).resolve()
            if not target.is_file():
                raise KitError(f"{model_lib} section {corner} includes {m.group(1)}, which does not exist")
            out.append(f'.include "{target}"')
        elif re.match(r"^\s*\.lib\b", ln, re.I):
            raise KitError(f"{model_lib} section {corner} holds a nested .lib line, not handled: {ln.strip()}")
        else:
            out.append(ln)
    return "\n".join(out)


def model_files(model_lib: Path, corner: str) -> list[Path]:
    """Every file the section includes, followed through nested includes, in the order first met."""
    seen: list[Path] = []
    todo = [Path(m.group(1)) for m in map(_INCLUDE.match, model_section(model_lib, corner).splitlines()) if m]
    while todo:
        f = todo.pop(0)
        if f in seen:
            continue
        if not f.is_file():
            raise KitError(f"model file {f} (section {corner} of {model_lib}) does not exist")
        seen.append(f)
        for ln in f.read_text(errors="replace").splitlines():
            m = _INCLUDE.match(ln)
            if m:
                todo.append((f.parent / m.group(1)).resolve())
    return seen


@lru_cache(maxsize=16)
def model_digest(model_lib: Path, corner: str) -> str:
    """sha256 over the section's text and the content of every file it includes (model_files): a run's
    results are reused only while this is unchanged."""
    h = hashlib.sha256(model_section(model_lib, corner).encode())
    for f in model_files(model_lib, corner):
        h.update(str(f).encode() + b"\0" + f.read_bytes())
    return h.hexdigest()
