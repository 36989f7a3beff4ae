"""The study's predictors of a chain's delay under supply noise, chosen by name behind one call, as
OpenSTA chooses a delay calculator by name:

    predict(case, "c", context) -> Prediction

- "c": the direct transient (usable_droop.study.predictors.transient), the reference.
- "a": stepping through the stored waveforms (the side files) indexed by the instantaneous supply
  (usable_droop.study.predictors.stored); no transistor-level run.
- "b": the linear DC sensitivity H0 from the same side files (usable_droop.study.predictors.sensitivity).

A name that is registered but not built raises NotBuilt; an unknown name raises UnknownMethod.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..cases import ChainCase


class PredictError(RuntimeError):
    """A prediction that could not be made (a failed run, an output that never switched ...)."""


class UnknownMethod(PredictError):
    pass


class NotBuilt(PredictError):
    pass


class Unbounded(PredictError):
    """A case whose run would take more time steps than the project allows: refused before it runs."""


@dataclass
class Context:
    """What a predictor needs besides the case: the kit, a work folder (one folder per case under it),
    the netlist kind of the cells, whether raw files are kept, and (methods a and b) the folder holding
    the chain's side files (a `usable-droop run` output folder or its waveforms/ folder)."""
    work: Path
    kind: str = "plain"
    keep_raw: bool = False
    kit: object = None
    waveforms: Path | None = None

    def __post_init__(self):
        self.work = Path(self.work)
        if self.waveforms is not None:
            self.waveforms = Path(self.waveforms)
        if self.kit is None:
            from ...kit import find_kit
            self.kit = find_kit()


@dataclass
class Prediction:
    case_id: str
    method: str
    corner: str
    in_edge: str
    out_edge: str
    delay_ns: float                       # input's crossing of half the nominal rail to the last output's
    stage_crossings_ns: list[float] = field(default_factory=list)   # each stage output's, from the input's
    cpu_s: float | None = None            # the ngspice process (method c)
    wall_s: float | None = None
    detail: dict = field(default_factory=dict)

    def as_json(self) -> dict:
        return {"case": self.case_id, "method": self.method, "corner": self.corner, "in_edge": self.in_edge,
                "out_edge": self.out_edge, "delay_ns": self.delay_ns,
                "stage_crossings_ns": self.stage_crossings_ns, "cpu_s": self.cpu_s, "wall_s": self.wall_s,
                **self.detail}


def _transient(case, ctx):
    from .transient import predict as p
    return p(case, ctx)


def _stored(case, ctx):
    from .stored import predict as p
    return p(case, ctx)


def _sensitivity(case, ctx):
    from .sensitivity import predict as p
    return p(case, ctx)


PREDICTORS = {
    "a": _stored,
    "b": _sensitivity,
    "c": _transient,
}
BUILT = ("a", "b", "c")
NEEDS_WAVEFORMS = ("a", "b")


def require(method: str) -> None:
    """Raises UnknownMethod for a name that is not registered and NotBuilt for one not built yet."""
    if method not in PREDICTORS:
        raise UnknownMethod(f"no predictor named {method!r}; the names are {sorted(PREDICTORS)}")
    if method not in BUILT:
        PREDICTORS[method](None, None)


def check_case(case: ChainCase, method: str, ctx: Context) -> None:
    """Refusals of a case before any run: a trapezoid of half the nominal rail or more (PredictError), a
    case whose method-(c) run would take more time steps than allowed (Unbounded; methods a and b place
    the same stimulus), and for methods a and b a stage whose side file is missing or lacks its arc
    (stored.NoSideFile)."""
    require(method)
    from .transient import check_bounded
    check_bounded(case, ctx)
    if method in NEEDS_WAVEFORMS:
        from .stored import load_stages
        load_stages(case, ctx)


def predict(case: ChainCase, method: str, ctx: Context | None = None) -> Prediction:
    """The chain delay of `case` by the predictor named `method`."""
    require(method)
    if ctx is None:
        from ...folders import TemporaryFolder
        ctx = Context(TemporaryFolder("usable-droop-predict-").path)      # marked as the tool's; left in place
    return PREDICTORS[method](case, ctx)
