"""The waveform side file: ECSM-style output crossing times, indexed by supply, input slew, load and
fraction of the rail, per arc and output edge.

Each input pin of the stored arcs also has two input capacitances at every stored supply, from the same
runs' input charge: over the whole swing (the value the Liberty writer puts on the pin at that supply,
sweep.input_capacitance), and up to the input's threshold crossing (sweep.
input_capacitance_to_threshold), so that a reader can load one stage with the next one's input as it
is seen up to the delay threshold (the study's method (a)).

The file is JSON text with a format name and a version. Numbers are written with Python's float repr,
so a file read back holds the very same values. Every array of crossing times has the axes
(supply, slew, load, fraction), in the library time unit, with t = 0 at the related (input) pin's
crossing of the kit's input threshold; "rise" and "fall" name the edge of the OUTPUT.

Lookup (`crossing_times`) is quadratic in slew through the three nearest characterised slews, linear
in load, and quadratic in supply through the three nearest characterised supplies; a supply, slew or
load outside the stored axes is refused (the reader never extrapolates).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import config
from .. import tables

FORMAT = "usable-droop waveform side file"
VERSION = 3   # 2: each arc's side values and when; the swept rail and the rails held; 3: input capacitance
AXES = ["supply", "slew", "load", "fraction"]
CAP_FIELDS = ("input_capacitance", "input_capacitance_to_threshold")
EDGES = ("rise", "fall")
KINDS = ("plain", "extracted")
SENSES = ("positive_unate", "negative_unate", "non_unate")
DESCRIPTION = ("Times at which a cell's output crosses fixed fractions of the rail. Each edge array is "
               "indexed [supply][slew][load][fraction]; 'rise' and 'fall' name the output edge; times are "
               "in units.time, slews in units.time, loads in units.capacitance, supplies in units.voltage.")


class SideFileError(ValueError):
    pass


@dataclass
class Units:
    time: str          # the kit Liberty's time_unit, e.g. "1ns"
    capacitance: str   # the kit Liberty's capacitive_load_unit, as "<value><unit>", e.g. "1pf"
    voltage: str       # the kit Liberty's voltage_unit, e.g. "1V"


@dataclass
class KitValues:
    """The kit Liberty header values the crossing times were measured with."""
    liberty_file: str
    operating_conditions: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float


@dataclass
class WaveArc:
    related_pin: str
    pin: str
    timing_sense: str
    edges: dict[str, np.ndarray]   # "rise" | "fall" (output edge) -> array (S, I, J, F)
    side: dict[str, int] = field(default_factory=dict)   # the other inputs, held at these values
    when: str | None = None        # Liberty condition, where several side values sensitise the arc


REFERENCE = ("t = 0 is the related (input) pin's crossing of the kit's input threshold "
             "(input_threshold_pct_rise of the rail for a rising input, input_threshold_pct_fall for a "
             "falling input)")


@dataclass
class WaveformSet:
    cell: str
    corner: str                 # model-library section: tt | ff | ss
    kind: str                   # plain | extracted
    temperature: float          # degrees C of the runs
    units: Units
    kit: KitValues
    fractions: list[float]      # of the rail, rising strictly, each in (0, 1)
    supplies: np.ndarray        # V on the swept rail, falling strictly from nominal
    slews: np.ndarray           # input slew, rising strictly (units.time)
    loads: np.ndarray           # output load, rising strictly (units.capacitance)
    arcs: list[WaveArc] = field(default_factory=list)
    reference: str = REFERENCE
    swept_rail: str = ""        # the pg pin whose voltage `supplies` gives (the output's related power pin)
    held: dict[str, float] = field(default_factory=dict)   # every other rail and its voltage in the runs
    # input pin -> its capacitance (units.capacitance) at each stored supply, in the order of `supplies`:
    # over the whole swing, and up to the input's threshold crossing
    input_capacitance: dict[str, list[float]] = field(default_factory=dict)
    input_capacitance_to_threshold: dict[str, list[float]] = field(default_factory=dict)

    def __post_init__(self):
        self.fractions = [float(f) for f in self.fractions]
        self.supplies = np.asarray(self.supplies, dtype=float)
        self.slews = np.asarray(self.slews, dtype=float)
        self.loads = np.asarray(self.loads, dtype=float)
        for a in self.arcs:
            a.edges = {k: np.asarray(v, dtype=float) for k, v in a.edges.items()}
        for name in CAP_FIELDS:
            caps = getattr(self, name)
            if isinstance(caps, dict):
                setattr(self, name, {p: [float(x) if _finite_number(x) else x for x in v] if isinstance(v, list) else v
                                     for p, v in caps.items()})

    @property
    def shape(self) -> tuple[int, int, int, int]:
        return (self.supplies.size, self.slews.size, self.loads.size, len(self.fractions))


def units_from_header(h) -> Units:
    """Units from a usable_droop.kit.LibertyHeader."""
    value, unit = h.capacitive_load_unit
    return Units(time=h.time_unit, capacitance=f"{value:g}{unit}", voltage=h.voltage_unit)


def kit_values_from_header(h) -> KitValues:
    """Kit values from a usable_droop.kit.LibertyHeader."""
    names = [f for f in KitValues.__dataclass_fields__ if f not in ("liberty_file", "operating_conditions")]
    return KitValues(liberty_file=h.path.name, operating_conditions=h.operating_conditions,
                     **{n: float(getattr(h, n)) for n in names})


# ---------------------------------------------------------------------------------------------------
# Checks, shared by the writer and the reader

def _check(ws: WaveformSet, where: str) -> None:
    def bad(why: str):
        raise SideFileError(f"{where}: {why}")

    for name in ("cell", "corner", "kind", "reference"):
        v = getattr(ws, name)
        if not isinstance(v, str) or not v:
            bad(f"field '{name}' must be a non-empty string, not {v!r}")
    if ws.kind not in KINDS:
        bad(f"kind {ws.kind!r} is not one of {KINDS}")
    corners = tuple(config.load()["corners"])
    if ws.corner not in corners:
        bad(f"corner {ws.corner!r} is not one of {corners}")
    if not _finite_number(ws.temperature):
        bad(f"temperature {ws.temperature!r} is not a finite number")
    for name in Units.__dataclass_fields__:
        v = getattr(ws.units, name)
        if not isinstance(v, str) or not v:
            bad(f"units.{name} must be a non-empty string, not {v!r}")
    for name in KitValues.__dataclass_fields__:
        v = getattr(ws.kit, name)
        if name in ("liberty_file", "operating_conditions"):
            if not isinstance(v, str) or not v:
                bad(f"kit.{name} must be a non-empty string, not {v!r}")
        elif not _finite_number(v):
            bad(f"kit.{name} {v!r} is not a finite number")
        elif name == "slew_derate_from_library" and not v > 0:
            bad(f"kit.{name} {v!r} is not positive")
        elif name != "slew_derate_from_library" and not 0 < v < 100:
            bad(f"kit.{name} {v!r} is not a percentage in (0, 100)")

    fr = np.asarray(ws.fractions, dtype=float)
    axes = (("fractions", fr, 1), ("supplies", ws.supplies, -1), ("slews", ws.slews, 1), ("loads", ws.loads, 1))
    for name, ax, sign in axes:
        if ax.ndim != 1 or ax.size < 2:
            bad(f"{name} must be a list of two values or more, has shape {ax.shape}")
        if not np.all(np.isfinite(ax)):
            bad(f"{name} holds a non-finite value")
        if not np.all(sign * np.diff(ax) > 0):
            bad(f"{name} must {'rise' if sign > 0 else 'fall'} strictly"
                + (" (stored from nominal down)" if sign < 0 else "") + f": {ax.tolist()}")
    if np.any(fr <= 0) or np.any(fr >= 1):
        bad(f"fractions must lie in (0, 1): {fr.tolist()}")
    if np.any(ws.supplies <= 0) or np.any(ws.slews <= 0) or np.any(ws.loads < 0):
        bad("supplies and slews must be positive and loads not negative")

    if not isinstance(ws.swept_rail, str) or not ws.swept_rail:
        bad(f"swept_rail must be a non-empty string, not {ws.swept_rail!r}")
    if not isinstance(ws.held, dict) or ws.swept_rail in ws.held or \
            not all(isinstance(k, str) and k and _finite_number(v) for k, v in ws.held.items()):
        bad(f"held must map each rail other than the swept one to a finite voltage: {ws.held!r}")
    if not ws.arcs:
        bad("no arc")
    want_pins = {a.related_pin for a in ws.arcs if isinstance(getattr(a, "related_pin", None), str)}
    for name in CAP_FIELDS:
        caps = getattr(ws, name)
        if not isinstance(caps, dict):
            bad(f"{name} must map each input pin to one value per supply, not {caps!r}")
        lacking = sorted(want_pins - set(caps))
        if lacking:
            bad(f"{name} lacks the arcs' input pin(s) {lacking}")
        for pin, v in caps.items():
            if not isinstance(v, list) or len(v) != ws.supplies.size or \
                    not all(_finite_number(x) and x > 0 for x in v):
                bad(f"{name} of pin {pin!r} must be {ws.supplies.size} positive finite values, one per "
                    f"stored supply, not {v!r}")
    for k, a in enumerate(ws.arcs):
        tag = f"arc {k} ({getattr(a, 'related_pin', '?')} -> {getattr(a, 'pin', '?')})"
        for name in ("related_pin", "pin", "timing_sense"):
            v = getattr(a, name)
            if not isinstance(v, str) or not v:
                bad(f"{tag}: '{name}' must be a non-empty string, not {v!r}")
        if a.timing_sense not in SENSES:
            bad(f"{tag}: timing_sense {a.timing_sense!r} is not one of {SENSES}")
        if not isinstance(a.side, dict) or not all(isinstance(k, str) and k and v in (0, 1) and not isinstance(v, bool)
                                                   for k, v in a.side.items()):
            bad(f"{tag}: side must map input pins to 0 or 1, not {a.side!r}")
        if a.related_pin in a.side:
            bad(f"{tag}: the related pin is among the side inputs")
        if a.when is not None and (not isinstance(a.when, str) or not a.when):
            bad(f"{tag}: when must be a non-empty string or null, not {a.when!r}")
        if not a.edges or set(a.edges) - set(EDGES):
            bad(f"{tag}: edges must be 'rise' and/or 'fall', has {sorted(a.edges)}")
        for edge, t in a.edges.items():
            if t.shape != ws.shape:
                bad(f"{tag} {edge}: array shape {t.shape} does not match the axes "
                    f"(supplies, slews, loads, fractions) = {ws.shape}")
            if not np.all(np.isfinite(t)):
                bad(f"{tag} {edge}: non-finite crossing time")
            d = np.diff(t, axis=-1)
            if edge == "rise" and not np.all(d > 0):
                s, i, j, f = np.argwhere(~(d > 0))[0]
                bad(f"{tag} rise: crossing times do not rise with the fraction at supply {s}, slew {i}, "
                    f"load {j}, fractions {fr[f]} -> {fr[f + 1]}")
            if edge == "fall" and not np.all(d < 0):
                s, i, j, f = np.argwhere(~(d < 0))[0]
                bad(f"{tag} fall: crossing times do not rise as the fraction falls at supply {s}, slew {i}, "
                    f"load {j}, fractions {fr[f]} -> {fr[f + 1]}")


def _finite_number(v) -> bool:
    return isinstance(v, (int, float, np.floating, np.integer)) and not isinstance(v, bool) and math.isfinite(v)


# ---------------------------------------------------------------------------------------------------
# Writing and reading

def _to_json(ws: WaveformSet) -> dict:
    return {
        "format": FORMAT,
        "version": VERSION,
        "description": DESCRIPTION,
        "cell": ws.cell,
        "corner": ws.corner,
        "kind": ws.kind,
        "temperature": float(ws.temperature),
        "units": {k: getattr(ws.units, k) for k in Units.__dataclass_fields__},
        "kit": {k: (getattr(ws.kit, k) if isinstance(getattr(ws.kit, k), str) else float(getattr(ws.kit, k)))
                for k in KitValues.__dataclass_fields__},
        "reference": ws.reference,
        "axes": AXES,
        "fractions": [float(f) for f in ws.fractions],
        "supplies": ws.supplies.tolist(),
        "slews": ws.slews.tolist(),
        "loads": ws.loads.tolist(),
        "swept_rail": ws.swept_rail,
        "held": {k: float(v) for k, v in ws.held.items()},
        "input_capacitance": {p: [float(x) for x in v] for p, v in ws.input_capacitance.items()},
        "input_capacitance_to_threshold": {p: [float(x) for x in v] for p, v in ws.input_capacitance_to_threshold.items()},
        "arcs": [{"related_pin": a.related_pin, "pin": a.pin, "timing_sense": a.timing_sense,
                  "side": {k: int(v) for k, v in a.side.items()}, "when": a.when,
                  "edges": {e: a.edges[e].tolist() for e in EDGES if e in a.edges}} for a in ws.arcs],
    }


def write_sidefile(ws: WaveformSet, path: str | Path) -> Path:
    """Check `ws` and write it; a set that fails a check is not written."""
    path = Path(path)
    _check(ws, f"waveform set for {path}")
    text = json.dumps(_to_json(ws), indent=1, allow_nan=False)
    path.write_text(text + "\n")
    return path


_TOP = ("format", "version", "description", "cell", "corner", "kind", "temperature", "units", "kit",
        "reference", "axes", "fractions", "supplies", "slews", "loads", "swept_rail", "held", "input_capacitance",
        "input_capacitance_to_threshold", "arcs")


def _reject_constant(name: str):
    raise ValueError(f"non-finite value {name}")


def read_sidefile(path: str | Path) -> WaveformSet:
    """Read and check a side file; SideFileError names the path and what is wrong."""
    path = Path(path)
    where = str(path)

    def bad(why: str):
        raise SideFileError(f"{where}: {why}")

    try:
        text = path.read_text()
    except OSError as e:
        bad(f"cannot be read ({e.strerror})")
    try:
        doc = json.loads(text, parse_constant=_reject_constant)
    except ValueError as e:
        bad(f"not valid JSON, or holds a non-finite value: {e}")
    if not isinstance(doc, dict):
        bad("the top level is not a JSON object")
    if doc.get("format") != FORMAT:
        bad(f"format {doc.get('format')!r} is not {FORMAT!r}")
    if doc.get("version") != VERSION or isinstance(doc.get("version"), bool):
        bad(f"version {doc.get('version')!r} is not {VERSION}")
    _fields(doc, _TOP, "", bad)
    if doc["axes"] != AXES:
        bad(f"axes {doc['axes']!r} are not {AXES}")
    units = _fields(doc["units"], tuple(Units.__dataclass_fields__), "units.", bad)
    kitv = _fields(doc["kit"], tuple(KitValues.__dataclass_fields__), "kit.", bad)
    if not isinstance(doc["arcs"], list):
        bad("field 'arcs' is not a list")
    arcs = []
    for k, a in enumerate(doc["arcs"]):
        a = _fields(a, ("related_pin", "pin", "timing_sense", "side", "when", "edges"), f"arcs[{k}].", bad)
        if not isinstance(a["edges"], dict):
            bad(f"field 'arcs[{k}].edges' is not an object")
        edges = {e: _array(v, f"arcs[{k}].edges.{e}", bad) for e, v in a["edges"].items()}
        arcs.append(WaveArc(a["related_pin"], a["pin"], a["timing_sense"], edges, a["side"], a["when"]))
    if not _finite_number(doc["temperature"]):
        bad(f"temperature {doc['temperature']!r} is not a finite number")
    fractions = _array(doc["fractions"], "fractions", bad)
    if fractions.ndim != 1:
        bad(f"'fractions' must be a list of numbers, has shape {fractions.shape}")
    ws = WaveformSet(
        cell=doc["cell"], corner=doc["corner"], kind=doc["kind"], temperature=float(doc["temperature"]),
        units=Units(**units), kit=KitValues(**kitv),
        fractions=fractions.tolist(),
        supplies=_array(doc["supplies"], "supplies", bad), slews=_array(doc["slews"], "slews", bad),
        loads=_array(doc["loads"], "loads", bad), arcs=arcs, reference=doc["reference"],
        swept_rail=doc["swept_rail"], held=doc["held"], input_capacitance=doc["input_capacitance"],
        input_capacitance_to_threshold=doc["input_capacitance_to_threshold"])
    _check(ws, where)
    return ws


def _fields(obj, names: tuple[str, ...], prefix: str, bad) -> dict:
    if not isinstance(obj, dict):
        bad(f"'{prefix.rstrip('.') or 'top level'}' is not a JSON object")
    for n in names:
        if n not in obj:
            bad(f"missing field '{prefix}{n}'")
    extra = sorted(set(obj) - set(names))
    if extra:
        bad(f"unknown field '{prefix}{extra[0]}'")
    return obj


def _numbers_only(obj) -> bool:
    if isinstance(obj, list):
        return all(_numbers_only(x) for x in obj)
    return isinstance(obj, (int, float)) and not isinstance(obj, bool)


def _array(obj, name: str, bad) -> np.ndarray:
    if not isinstance(obj, list) or not _numbers_only(obj):
        bad(f"'{name}' is not a rectangular array of numbers")
    try:
        a = np.array(obj)
    except ValueError:
        bad(f"'{name}' is not a rectangular array of numbers")
    if a.dtype.kind not in "if" or a.size == 0:
        bad(f"'{name}' is not a rectangular array of numbers")
    return a.astype(float)


# ---------------------------------------------------------------------------------------------------
# Lookup

def supply_window(axis: np.ndarray, supply: float) -> list[int]:
    """Indices (on a rising axis) of the three nearest consecutive points used at `supply` (two where
    only two exist): within the enclosing interval, the third point is the neighbour on the side nearer
    to `supply`; in the first or last interval, the three at that end."""
    n = axis.size
    if n < 3:
        return list(range(n))
    s, ds = tables._interval(axis, float(supply))
    if s == 0 and ds <= 0.5:
        return [0, 1, 2]
    if s == n - 2 and ds >= 0.5:
        return [n - 3, n - 2, n - 1]
    return [s - 1, s, s + 1] if ds < 0.5 else [s, s + 1, s + 2]


def lagrange_weights(nodes: np.ndarray, x: float) -> np.ndarray:
    """Weights of the polynomial through `nodes` evaluated at x (quadratic for three nodes)."""
    w = np.ones(len(nodes))
    for k in range(len(nodes)):
        for m in range(len(nodes)):
            if m != k:
                w[k] *= (x - nodes[m]) / (nodes[k] - nodes[m])
    return w


class OutsideAxis(ValueError):
    """A lookup outside the stored axes: the reader does not extrapolate."""


def _inside(name: str, axis: np.ndarray, x: float, unit: str) -> None:
    lo, hi = float(np.min(axis)), float(np.max(axis))
    tol = 1e-9 * max(abs(lo), abs(hi))     # floating-point rounding of a value read at an axis end, not a bound
    if not (lo - tol <= x <= hi + tol):
        raise OutsideAxis(f"{name} {x:g} {unit} is outside the side file's stored {name}s, {lo:g} to {hi:g} {unit}; "
                          "the reader does not extrapolate")


def crossing_times(ws: WaveformSet, arc_index: int, edge: str, supply: float, slew: float, load: float
                   ) -> np.ndarray:
    """Crossing times (one per fraction) at (supply, slew, load), inside the stored axes: quadratic in slew
    through the three nearest characterised slews, linear in load (its enclosing interval), at each of the
    three nearest characterised supplies, then quadratic in supply through them (supply_window picks both
    triples; linear where only two exist). A supply, slew or load outside the stored axes is refused.

    Quadratic, not linear, in supply: on lpflow_clkinvkapwr_1 at tt (plain and extracted netlists,
    supplies 1.8, 1.6 and 1.4 V), linear interpolation at 1.7 V missed the unseen-point bound by up to
    2.7 times at the largest slew and smallest load, where the crossing times bend most with supply;
    the quadratic stayed within it. Those two figures come from an exploration run over the default job's
    grid made before this function changed; its script is not in the tree.

    Quadratic, not linear, in slew: at ss (lpflow_clkinvkapwr_1, plain netlist, the refined 13 x 13 grid,
    supplies 1.6 to 1.2 V in 0.1 V steps), the side file read bilinearly in slew and load missed the
    unseen-point bound in the top supply interval (ratio 1.184 at 1.565 V, the largest slews, 2.4 to 5 ns,
    and the smallest load, the 10% crossing of the rising output), and was already at 0.593 of it at the
    stored 1.6 V, where no supply is interpolated: the slew axis, not the supply spacing, was the reason
    (0.05 V spacing left the top interval at 0.959). Read quadratically in slew, the same points gave
    0.558 at 1.565 V and 0.156 at 1.6 V (README, "Reading the side file", names the run). The unseen-point
    gate (checks.unseen.check_sidefile) measures the lookup at a supply drawn inside every interval between
    the characterised ones on every run of the job."""
    _inside("slew", ws.slews, float(slew), ws.units.time)
    at = _at_supply_and_load(ws, arc_index, edge, supply, load)              # (slew, fraction)
    slews = np.asarray(ws.slews, float)
    sidx = supply_window(slews, float(slew))
    sw = lagrange_weights(slews[sidx], float(slew))
    return np.einsum("k,kf->f", sw, at[sidx, :])


def crossing_times_at_stored_slews(ws: WaveformSet, arc_index: int, edge: str, supply: float, load: float
                                   ) -> np.ndarray:
    """Crossing times at (supply, load) for every stored slew, shape (slews, fractions): the same lookup as
    crossing_times, whose quadratic in slew is the stored value itself at a stored slew."""
    return _at_supply_and_load(ws, arc_index, edge, supply, load)


def _at_supply_and_load(ws: WaveformSet, arc_index: int, edge: str, supply: float, load: float) -> np.ndarray:
    """Quadratic in supply through the three nearest stored supplies, linear in load, at every stored slew."""
    if not 0 <= arc_index < len(ws.arcs):
        raise IndexError(f"{ws.cell}: no arc {arc_index} (has {len(ws.arcs)})")
    arc = ws.arcs[arc_index]
    if edge not in arc.edges:
        raise KeyError(f"{ws.cell} arc {arc.related_pin}->{arc.pin}: no {edge!r} edge (has {sorted(arc.edges)})")
    _inside("supply", ws.supplies, float(supply), "V")
    _inside("load", ws.loads, float(load), ws.units.capacitance)
    values = arc.edges[edge]
    # Supplies are stored from nominal down; the interval search runs on a rising axis.
    axis = ws.supplies[::-1]
    values = values[::-1]
    idx = supply_window(axis, float(supply))
    w = lagrange_weights(axis[idx], float(supply))
    j, d = tables._interval(np.asarray(ws.loads, float), float(load))
    at_supply = np.einsum("n,nkjf->kjf", w, values[idx])                    # (slew, load, fraction)
    return (1 - d) * at_supply[:, j, :] + d * at_supply[:, j + 1, :]
