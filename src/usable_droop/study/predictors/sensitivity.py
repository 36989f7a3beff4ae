"""Method (b): the chain delay from the linear DC sensitivity H0 of "Analysis of Power Supply Noise
Induced Jitter of I/O Subsystems with Multiple Power Domains" (section II, equation 1):

    H0 = (delay at Vmin - delay at Vmax) / (Vmax - Vmin)

from the project's own tables: the chain's delay at a constant supply is stepped through the same side
files as method (a) (predictors.stored), with the swept rails held at that supply, the input swinging
from 0 to it and every crossing read at half of it, as the characterisation measures a table point.

Which two supplies: Vmax is the nominal rail (the side files' first supply) and Vmin the lowest supply
that every stage's side file stores. The supply axis spans the study's deepest dip plus bump below the
nominal rail, so the secant between its ends is the DC sensitivity over the whole range of supplies the
study's cases reach; a narrower pair would be a local slope at the top of the range.

The prediction is the quiet delay (at the nominal rail) plus H0 times the supply deviation averaged over
the quiet delay's window, from the input's crossing of half the nominal rail to the quiet output's:
the time-domain form of the paper's sinc transfer function (its equations 2 and 3), whose DC value is H0
and whose averaging window is the delay itself. The deviation is the nominal rail minus (the swept rail
minus VGND) that the stages see, averaged over the stages.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import cells
from ..cases import ChainCase
from . import Context, PredictError, Prediction
from . import stored

METHOD = "b"
AVERAGE_POINTS = 2001      # samples of the supply deviation across the quiet delay's window


@dataclass(frozen=True)
class H0:
    vmin: float
    vmax: float
    delay_vmin_ns: float
    delay_vmax_ns: float
    h0_ns_per_v: float

    def delay_at(self, supply: float) -> float:
        """The delay the line through the pair gives at `supply` (ns)."""
        return self.delay_vmax_ns + self.h0_ns_per_v * (self.vmax - supply)


def supply_pair(stages: list[stored.StageModel]) -> tuple[float, float]:
    """(Vmin, Vmax): the lowest supply every stage's side file stores, and the nominal (highest) one."""
    vmax = min(float(s.ws.supplies.max()) for s in stages)
    vmin = max(float(s.ws.supplies.min()) for s in stages)
    if not vmin < vmax:
        raise PredictError(f"the stages' side files share no supply interval ({vmin} to {vmax} V)")
    return vmin, vmax


def swept_rails(stages: list[stored.StageModel]) -> set[str]:
    return {s.rail for s in stages}


def table_delay(case: ChainCase, stages: list[stored.StageModel], ctx: Context, supply: float) -> float:
    """The chain's delay (ns) with its swept rails held at `supply`, from the side files."""
    from .transient import check_bounded, dc_bench
    _, _, vnom = cells.corner_conditions(ctx.kit, case.corner)
    tm = check_bounded(case.quiet(), ctx)
    chain = stored.chain_of_bench(case, dc_bench(case, tm, vnom, supply, swept_rails(stages)), tm)
    _, marks = stored.step_chain(case, stages, chain)
    return marks[-1]


def h0(case: ChainCase, stages: list[stored.StageModel], ctx: Context) -> H0:
    """H0 of the case's chain (its slew, load and stages) from the side files."""
    vmin, vmax = supply_pair(stages)
    d_min = table_delay(case, stages, ctx, vmin)
    d_max = table_delay(case, stages, ctx, vmax)
    return H0(vmin, vmax, d_min, d_max, (d_min - d_max) / (vmax - vmin))


def mean_deviation(chain: stored.Chain, stages: list[stored.StageModel], vnom: float, window_ns: float) -> float:
    """The nominal rail minus the supply the stages see, averaged over [0, window_ns] and the stages."""
    t = np.linspace(0.0, window_ns, AVERAGE_POINTS)
    dev = np.mean([vnom - chain.rails.supply(s.rail, t) for s in stages], axis=0)
    return float(np.trapezoid(dev, t) / window_ns)


def predict(case: ChainCase, ctx: Context) -> Prediction:
    from .transient import check_bounded, noisy_bench
    _, _, vnom = cells.corner_conditions(ctx.kit, case.corner)
    tm = check_bounded(case, ctx)
    stages = stored.load_stages(case, ctx)
    s = h0(case, stages, ctx)
    quiet = s.delay_at(vnom)
    chain = stored.chain_of_bench(case, noisy_bench(case, tm, vnom), tm)
    dv = mean_deviation(chain, stages, vnom, quiet)
    out_edge = case.input.edge
    for st in stages:
        out_edge = {"rise": "fall", "fall": "rise"}[out_edge] if st.inverting else out_edge
    return Prediction(case.id, METHOD, case.corner, case.input.edge, out_edge, quiet + s.h0_ns_per_v * dv, [],
                      detail={"kind": ctx.kind, "vnom": vnom, "quiet_ns": quiet, "h0_ns_per_v": s.h0_ns_per_v,
                              "vmin": s.vmin, "vmax": s.vmax, "delay_vmin_ns": s.delay_vmin_ns,
                              "delay_vmax_ns": s.delay_vmax_ns, "mean_deviation_v": dv})
