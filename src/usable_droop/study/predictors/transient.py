"""Method (c): the chain delay by a direct transient run of the chain at transistor level (ngspice on
templates/spice/chain_case.sp), the reference of the study.

Conventions (README, "The study"):
- the input is an ideal linear ramp from 0 to the corner's nominal rail (or back) on the global ground,
  its 0-100% time the case's slew divided by the kit's slew-threshold span (and multiplied by its slew
  derate), centred on its 50% crossing;
- the trapezoids are timed from that 50% crossing: the dip takes KAPWR down from the nominal rail, the
  bump takes VGND up from 0 V;
- wells follow their rails (VPB on KAPWR, or on VPWR in a cell without KAPWR; VNB on VGND); VPWR stays
  at the nominal rail; a side input stays at its non-controlling value, on VPWR (1) or the global
  ground (0);
- the load capacitor goes to the global ground;
- the delay runs from the input's crossing of half the nominal rail to the last output's crossing of
  half the nominal rail (a fixed voltage), on the edge the stages' senses give.

The crossings are read from ngspice's binary raw file with NumPy (usable_droop.measurement). Every
output must cross half the rail once, in its expected direction, after the input has; a trapezoid of
half the nominal rail or more is refused, since it would move a settled output across that level. The
run is repeated with a doubled window while the last output has not settled.

Bounded work: a case whose first run would need more than [study] max_steps time steps of [study]
tmax_ns (its lead, input ramp and trapezoids, and the first window) is refused before ngspice starts,
naming its longest time field (check_bounded).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ... import config, decks, folders, kit as kitmod, runs
from ...decks import fmt
from ...measurement import MeasureError, only_crossing
from .. import cells, stimulus
from ..cases import ChainCase
from . import Context, PredictError, Prediction, Unbounded

TEMPLATE = "chain_case.sp"
METHOD = "c"


def stage_nodes(stage: cells.Stage, n_in: str, n_out: str) -> dict[str, str]:
    nodes = {stage.arc.related_pin: n_in, stage.arc.pin: n_out, "KAPWR": "kapwr", "VPWR": "vpwr",
             "VGND": "vgnd", "VPB": "kapwr" if stage.has_kapwr else "vpwr", "VNB": "vgnd"}
    for pin, value in stage.arc.side:
        nodes[pin] = "vpwr" if value else "0"
    return nodes


@dataclass(frozen=True)
class Timing:
    """When a case's first run places its events (s): the input ramp's 0-100% time, its 50% crossing,
    the latest event (ramp end or trapezoid end), and the first run's stop time and step count."""
    full: float
    t50: float
    latest: float
    tstop: float
    steps: int


def timing(case: ChainCase, header: kitmod.LibertyHeader) -> Timing:
    st = config.load()["study"]
    full = header.full_ramp(case.input.slew_ns * 1e-9 / header.time_scale_s) * header.time_scale_s
    starts = [t.start_ns * 1e-9 for t in (case.kapwr_dip, case.vgnd_bump) if t is not None and t.active]
    margin = 0.01e-9
    t50 = max(st["lead_ns"] * 1e-9, full / 2 + margin, *(margin - s for s in starts))
    latest = max(t50 + full / 2, stimulus.end_time(t50, case.kapwr_dip), stimulus.end_time(t50, case.vgnd_bump))
    tstop = latest + st["window_ns"] * 1e-9
    return Timing(full, t50, latest, tstop, int(round(tstop / (st["tmax_ns"] * 1e-9))))


def time_fields(case: ChainCase) -> dict[str, float]:
    """The case's time fields (ns) by name, as its file names them."""
    f = {"input.slew_ns": case.input.slew_ns}
    for key, t in (("kapwr_dip", case.kapwr_dip), ("vgnd_bump", case.vgnd_bump)):
        if t is not None and t.active:
            f.update({f"{key}.{n}": getattr(t, n) for n in ("start_ns", "rise_ns", "width_ns", "fall_ns")})
    return f


def check_bounded(case: ChainCase, ctx: Context) -> Timing:
    """The case's Timing when it can be run: each trapezoid under half the nominal rail (else
    PredictError), and its first run at most [study] max_steps steps (else Unbounded, naming the time
    field of largest magnitude)."""
    try:
        _, header, vnom = cells.corner_conditions(ctx.kit, case.corner)
    except cells.CellError as e:
        raise PredictError(str(e)) from None
    for name, t in (("kapwr_dip.depth_v", case.kapwr_dip), ("vgnd_bump.height_v", case.vgnd_bump)):
        if t is not None and not t.amplitude_v < vnom / 2:
            raise PredictError(f"case {case.id}: {name} {t.amplitude_v} V is not under half the nominal rail "
                               f"({vnom / 2} V at {case.corner}); the delay is read at that level")
    tm = timing(case, header)
    st = config.load()["study"]
    if tm.steps > st["max_steps"]:
        name, value = max(time_fields(case).items(), key=lambda kv: abs(kv[1]))
        raise Unbounded(f"case {case.id}: {name} {value:g} makes its first run {tm.tstop * 1e9:.4g} ns long, "
                        f"{tm.steps} steps of {st['tmax_ns'] * 1e3:g} ps, more than the {st['max_steps']} allowed "
                        f"(project.toml [study] max_steps)")
    return tm


@dataclass(frozen=True)
class Bench:
    """The sources of one chain run and where its crossings are read: the input's and each rail's PWL
    knots (s, V), the level (V, on the global ground) that every crossing is read at, and the rail the
    last output settles to when it rises."""
    vin: stimulus.Knots
    kapwr: stimulus.Knots
    vpwr: stimulus.Knots
    vgnd: stimulus.Knots
    level: float
    high: float


def noisy_bench(case: ChainCase, tm: Timing, vnom: float) -> Bench:
    """The case as the study runs it: the input from 0 to the nominal rail (or back), the case's KAPWR dip
    and VGND bump, VPWR at the nominal rail; crossings read at half the nominal rail."""
    rising = case.input.edge == "rise"
    return Bench(vin=stimulus.ramp(tm.t50, tm.full, 0.0 if rising else vnom, vnom if rising else 0.0),
                 kapwr=stimulus.trapezoids(vnom, -1, [stimulus.Placed(tm.t50, case.kapwr_dip)] if case.kapwr_dip else []),
                 vpwr=[(0.0, vnom)],
                 vgnd=stimulus.trapezoids(0.0, +1, [stimulus.Placed(tm.t50, case.vgnd_bump)] if case.vgnd_bump else []),
                 level=vnom / 2, high=vnom)


def dc_bench(case: ChainCase, tm: Timing, vnom: float, supply: float, swept: set[str]) -> Bench:
    """The case's chain with its supply held at `supply` (H0's DC check): each rail in `swept` (the rails
    the stages' side files sweep: KAPWR, or VPWR for a cell without KAPWR) at `supply`, any other at the
    nominal rail, VGND at 0 V; the input swings from 0 to `supply` and crossings are read at half of it,
    as the characterisation at that supply measures them. No dip or bump."""
    rising = case.input.edge == "rise"
    rail = {r: supply if r.upper() in swept else vnom for r in ("KAPWR", "VPWR")}
    return Bench(vin=stimulus.ramp(tm.t50, tm.full, 0.0 if rising else supply, supply if rising else 0.0),
                 kapwr=[(0.0, rail["KAPWR"])], vpwr=[(0.0, rail["VPWR"])], vgnd=[(0.0, 0.0)],
                 level=supply / 2, high=supply)


def predict(case: ChainCase, ctx: Context) -> Prediction:
    """Method (c): the case's chain run at transistor level with its dip and bump."""
    _, header, vnom = _conditions(case, ctx)
    tm = check_bounded(case, ctx)
    return run_chain(case, ctx, noisy_bench(case, tm, vnom), tm, folder_id=case.id)


def dc_delay(case: ChainCase, ctx: Context, supply: float, swept: set[str]) -> Prediction:
    """The case's chain delay with its supply held at `supply` (no noise): one run of H0's DC pair."""
    _, header, vnom = _conditions(case, ctx)
    tm = check_bounded(case.quiet(), ctx)
    return run_chain(case.quiet(), ctx, dc_bench(case, tm, vnom, supply, swept), tm,
                     folder_id=f"{case.id}.dc_{supply:.4f}V")


def _conditions(case: ChainCase, ctx: Context):
    try:
        return cells.corner_conditions(ctx.kit, case.corner)
    except cells.CellError as e:
        raise PredictError(str(e)) from None


def run_chain(case: ChainCase, ctx: Context, bench: Bench, tm: Timing, folder_id: str) -> Prediction:
    """One transistor-level run of the case's chain on `bench`; the delay from the input's crossing of
    bench.level to the last output's."""
    st = config.load()["study"]
    sw = config.sweep()
    kit_lib, header, vnom = _conditions(case, ctx)
    folder = ctx.work / cells.folder_name(folder_id)
    if folder.exists():
        folders.remove(folder)
    folder.mkdir(parents=True)
    try:
        stages = [cells.load_stage(ctx.kit, kit_lib, c, cells.netlist_kind(ctx.kind, c, case.corner), folder / "netlists") for c in case.stages]
    except (cells.CellError, kitmod.KitError) as e:
        raise PredictError(f"case {case.id}: {e}") from None

    full, t50, latest = tm.full, tm.t50, tm.latest
    rising = case.input.edge == "rise"
    nodes = [f"n{k}" for k in range(len(stages) + 1)]
    lines = [cells.instance(f"X{k + 1}", s, stage_nodes(s, nodes[k], nodes[k + 1])) for k, s in enumerate(stages)]
    directions, d = [], 1 if rising else -1
    for s in stages:
        d = -d if s.inverting else d
        directions.append(d)
    tmax = st["tmax_ns"] * 1e-9
    window = st["window_ns"] * 1e-9
    settle = sw["settle_frac"]
    stats = runs.RunStats()
    for attempt in range(sw["settle_retries"] + 1):
        tstop = latest + window
        text = decks.render(
            "spice", TEMPLATE, case_id=folder_id, corner=case.corner, temperature=fmt(header.temperature),
            vnom=fmt(vnom), kind=ctx.kind, t50=fmt(t50), models=kitmod.model_section(ctx.kit.model_lib, case.corner),
            includes=cells.includes(stages), in_pwl=stimulus.pwl_text(bench.vin), kapwr_pwl=stimulus.pwl_text(bench.kapwr),
            vpwr_pwl=stimulus.pwl_text(bench.vpwr), vgnd_pwl=stimulus.pwl_text(bench.vgnd),
            stage_lines="\n".join(lines), out_node=nodes[-1],
            cl=fmt(case.load_pf * 1e-12), tstep=fmt(tmax), tstop=fmt(tstop), tmax=fmt(tmax), raw="chain.raw",
            saved=" ".join(f"v({n})" for n in nodes + ["kapwr", "vgnd"]))
        try:
            plot = runs.run_deck(text, folder, expect_plots=1, name="chain", raw="chain.raw", stats=stats)[0]
        except runs.RunError as e:
            raise PredictError(f"case {case.id}: the ngspice run failed: {e}") from None
        t = plot.time
        final = float(plot[f"v({nodes[-1]})"][-1])
        target = bench.high if directions[-1] > 0 else 0.0
        if abs(final - target) <= settle * bench.high:
            break
        window *= 2
    else:
        raise PredictError(f"case {case.id}: the last output did not settle within {settle:g} of its rail "
                           f"({final:.4g} V against {target} V) after {sw['settle_retries']} window doublings; "
                           f"run {folder}")
    half = bench.level
    try:
        t_in = only_crossing(t, plot["v(n0)"], half, 1 if rising else -1, 0.0, f"case {case.id}: the input")
        marks = [only_crossing(t, plot[f"v({n})"], half, dd, t_in, f"case {case.id}: stage {k + 1} output")
                 for k, (n, dd) in enumerate(zip(nodes[1:], directions))]
    except MeasureError as e:
        raise PredictError(f"{e} (run {folder})") from None
    if not ctx.keep_raw:
        (folder / "chain.raw").unlink(missing_ok=True)
    return Prediction(case.id, METHOD, case.corner, case.input.edge, "rise" if directions[-1] > 0 else "fall",
                      (marks[-1] - t_in) / 1e-9, [(m - t_in) / 1e-9 for m in marks], stats.cpu_s, stats.wall_s,
                      {"kind": ctx.kind, "vnom": vnom, "level_v": half, "input_ramp_0_100_ns": full / 1e-9,
                       "tmax_ns": tmax / 1e-9, "tstop_ns": tstop / 1e-9, "deck": str(folder / "chain.sp")})
