"""Chain cases: the JSON files that the study's predictors read (README, "The study").

A case file holds one case, or a list of cases (the list form):

    {"id": "...", "corner": "tt", "stages": ["lpflow_clkinvkapwr_1", ...],
     "input": {"edge": "rise", "slew_ns": 0.05}, "load_pf": 0.005,
     "kapwr_dip": {"start_ns": -0.05, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02, "depth_v": 0.1},
     "vgnd_bump": {"start_ns": -0.05, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02, "height_v": 0.1}}

"id" is optional (the file's name, with the list index, stands in for it); it names the case's run
folder, so it must be a plain name (commands.plain_name: no separator, not . or .., nothing hidden).
Either trapezoid may be absent, null or of amplitude 0. Every other field is required; an unknown
field, a key given twice in one object, a wrong type, a value that is not finite, a negative slew,
load, width or amplitude, and a rise or fall that is not positive are refused with a CaseError that
names the file, the case and the field.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

from .. import config
from ..kit import LIBRARY, SPEC_CELLS

EDGES = ("rise", "fall")
CASE_KEYS = {"id", "corner", "stages", "input", "load_pf", "kapwr_dip", "vgnd_bump"}
REQUIRED = ("corner", "stages", "input", "load_pf")
INPUT_KEYS = ("edge", "slew_ns")
TRAP_TIMES = ("start_ns", "rise_ns", "width_ns", "fall_ns")
AMPLITUDE = {"kapwr_dip": "depth_v", "vgnd_bump": "height_v"}


class CaseError(ValueError):
    """A chain case that cannot be read: the message names the file, the case and the field."""


@dataclass(frozen=True)
class Trapezoid:
    """A trapezoid on a rail: it leaves the rail's nominal value at start_ns (from the reference
    instant), reaches its amplitude after rise_ns, stays there width_ns (the flat top) and returns
    after fall_ns. The amplitude is in volts, positive: a dip goes down by it, a bump up."""
    start_ns: float
    rise_ns: float
    width_ns: float
    fall_ns: float
    amplitude_v: float

    @property
    def end_ns(self) -> float:
        return self.start_ns + self.rise_ns + self.width_ns + self.fall_ns

    @property
    def active(self) -> bool:
        return self.amplitude_v > 0


@dataclass(frozen=True)
class InputEdge:
    edge: str          # rise or fall
    slew_ns: float     # the slew between the kit's slew thresholds


@dataclass(frozen=True)
class ChainCase:
    id: str
    corner: str
    stages: tuple[str, ...]        # kit cell names, with the library's prefix
    input: InputEdge
    load_pf: float
    kapwr_dip: Trapezoid | None = None
    vgnd_bump: Trapezoid | None = None

    @property
    def vnoise_v(self) -> float:
        """The paper's Vnoise: the sum of the dip's and the bump's amplitudes."""
        return sum(t.amplitude_v for t in (self.kapwr_dip, self.vgnd_bump) if t is not None)

    @property
    def noisy(self) -> bool:
        return any(t is not None and t.active for t in (self.kapwr_dip, self.vgnd_bump))

    def quiet(self) -> "ChainCase":
        """The same case without noise."""
        return replace(self, id=f"{self.id}.quiet", kapwr_dip=None, vgnd_bump=None)

    def as_json(self) -> dict:
        d = {"id": self.id, "corner": self.corner, "stages": [short_name(s) for s in self.stages],
             "input": {"edge": self.input.edge, "slew_ns": self.input.slew_ns}, "load_pf": self.load_pf}
        for key, t in (("kapwr_dip", self.kapwr_dip), ("vgnd_bump", self.vgnd_bump)):
            if t is not None:
                d[key] = {"start_ns": t.start_ns, "rise_ns": t.rise_ns, "width_ns": t.width_ns,
                          "fall_ns": t.fall_ns, AMPLITUDE[key]: t.amplitude_v}
        return d


def short_name(cell: str) -> str:
    return cell[len(LIBRARY) + 2:] if cell.startswith(LIBRARY + "__") else cell


def full_name(cell: str) -> str:
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


def _number(v, where: str, *, minimum: float | None = None, positive: bool = False) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise CaseError(f"{where} must be a number, not {json.dumps(v)}")
    x = float(v)
    if not math.isfinite(x):
        raise CaseError(f"{where} must be finite, not {v}")
    if positive and not x > 0:
        raise CaseError(f"{where} must be positive, not {v}")
    if minimum is not None and x < minimum:
        raise CaseError(f"{where} must not be negative, not {v}")
    return x


def _fields(d, key: str, need: tuple[str, ...], where: str, what: str) -> None:
    """`d` is the object `key` of a case and holds exactly the fields `need`."""
    if not isinstance(d, dict):
        raise CaseError(f"{where}: {key} must be {what}, not {json.dumps(d)}")
    unknown = sorted(set(d) - set(need))
    if unknown:
        raise CaseError(f"{where}: {key} has unknown field(s) {unknown}; its fields are {list(need)}")
    missing = [k for k in need if k not in d]
    if missing:
        raise CaseError(f"{where}: {key} lacks the field(s) {missing}")


def _trapezoid(d, key: str, where: str) -> Trapezoid | None:
    if d is None:
        return None
    amp = AMPLITUDE[key]
    _fields(d, key, TRAP_TIMES + (amp,), where, "an object or null")
    w = f"{where}: {key}."
    return Trapezoid(start_ns=_number(d["start_ns"], w + "start_ns"),
                     rise_ns=_number(d["rise_ns"], w + "rise_ns", positive=True),
                     width_ns=_number(d["width_ns"], w + "width_ns", minimum=0.0),
                     fall_ns=_number(d["fall_ns"], w + "fall_ns", positive=True),
                     amplitude_v=_number(d[amp], w + amp, minimum=0.0))


def parse_case(d, where: str, default_id: str) -> ChainCase:
    """One case from its JSON object; `where` names it in errors."""
    if not isinstance(d, dict):
        raise CaseError(f"{where}: a case must be a JSON object, not {type(d).__name__}")
    unknown = sorted(set(d) - CASE_KEYS)
    if unknown:
        raise CaseError(f"{where}: unknown field(s) {unknown}; a case's fields are {sorted(CASE_KEYS)}")
    missing = [k for k in REQUIRED if k not in d]
    if missing:
        raise CaseError(f"{where}: missing field(s) {missing}")
    cid = d.get("id", default_id)
    if not isinstance(cid, str) or not cid.strip():
        raise CaseError(f"{where}: id must be a non-empty string, not {json.dumps(cid)}")
    from ..commands import Refusal, plain_name
    try:
        plain_name(cid, "id")
    except Refusal as e:
        raise CaseError(f"{where}: {e}") from None
    corners = list(config.load()["corners"])
    if d["corner"] not in corners:
        raise CaseError(f"{where}: corner {json.dumps(d['corner'])} is not one of {corners}")
    st = d["stages"]
    if not isinstance(st, list) or not st or not all(isinstance(s, str) and s for s in st):
        raise CaseError(f"{where}: stages must be a non-empty list of cell names, not {json.dumps(st)}")
    stages = tuple(full_name(s) for s in st)
    off = [short_name(s) for s in stages if s not in SPEC_CELLS]
    if off:
        raise CaseError(f"{where}: stage(s) {off} are not cells of the project's roster "
                        f"({', '.join(short_name(c) for c in SPEC_CELLS)})")
    inp = d["input"]
    _fields(inp, "input", INPUT_KEYS, where, f"an object with {list(INPUT_KEYS)}")
    if inp["edge"] not in EDGES:
        raise CaseError(f"{where}: input.edge {json.dumps(inp['edge'])} is not one of {list(EDGES)}")
    edge = InputEdge(inp["edge"], _number(inp["slew_ns"], f"{where}: input.slew_ns", positive=True))
    load = _number(d["load_pf"], f"{where}: load_pf", minimum=0.0)
    return ChainCase(cid, d["corner"], stages, edge, load,
                     _trapezoid(d.get("kapwr_dip"), "kapwr_dip", where),
                     _trapezoid(d.get("vgnd_bump"), "vgnd_bump", where))


class DuplicateKey(ValueError):
    pass


def _no_duplicate_keys(pairs: list[tuple]) -> dict:
    """A JSON object's pairs as a dict; a key given twice is refused (json keeps the last silently)."""
    keys = [k for k, _ in pairs]
    dup = sorted({k for k in keys if keys.count(k) > 1})
    if dup:
        raise DuplicateKey(f"key(s) {dup} given more than once in one object")
    return dict(pairs)


def parse_cases(text: str, source: str = "the case file") -> tuple[list[ChainCase], bool]:
    """The cases of a file's text, and whether it was in the list form."""
    try:
        data = json.loads(text, object_pairs_hook=_no_duplicate_keys)
    except DuplicateKey as e:
        raise CaseError(f"{source}: {e}") from None
    except json.JSONDecodeError as e:
        raise CaseError(f"{source}: not valid JSON ({e.msg}; line {e.lineno}, column {e.colno}); "
                        f"the file may be truncated or garbled") from None
    stem = Path(source).stem
    if isinstance(data, list):
        if not data:
            raise CaseError(f"{source}: the list of cases is empty")
        cases = [parse_case(d, f"{source} case {k}", f"{stem}.{k}") for k, d in enumerate(data)]
        ids = [c.id for c in cases]
        dup = sorted({i for i in ids if ids.count(i) > 1})
        if dup:
            raise CaseError(f"{source}: case id(s) {dup} appear more than once")
        return cases, True
    return [parse_case(data, source, stem)], False


def load_cases(path) -> tuple[list[ChainCase], bool]:
    p = Path(path)
    if not p.is_file():
        raise CaseError(f"case file {p} does not exist")
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise CaseError(f"case file {p} cannot be read: {e}") from None
    return parse_cases(text, str(p))


def dump_cases(cases: list[ChainCase]) -> str:
    return json.dumps([c.as_json() for c in cases], indent=1) + "\n"
