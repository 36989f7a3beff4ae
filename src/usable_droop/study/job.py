"""The study's job (`usable-droop monitor`): the monitor swept over dips and bumps at each corner, dVX
against Vnoise (CSV and figures), the paper's 1 GHz stimulus, and the two checks (the independent
estimate of dVX, and the quiet chains timed by OpenSTA against method c). Its report is study.md in
the output folder; summary.json holds the same figures.

Runs go through one process pool (usable_droop.runs.pool_map), each in its own folder: first the
quiet run of each corner (the chain cases of the delay line need its clock-to-NOR delay and the NOR's
output slew), then every other run at once.

The request is checked whole before anything is written (check_request: the sample, corners, netlist
choice, stages, the chains file, the kit, the tools, the output folder); the study is then built in
the output folder's building area and replaces the previous study only once it is complete
(usable_droop.folders).
"""
from __future__ import annotations

import json
import math
import platform
import statistics
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd

from .. import config, folders, kit as kitmod, runs
from ..commands import Refusal, plain_name, workers
from ..measurement import crossing
from . import cells, checks, figures, monitor as mon, sta_check
from .cases import ChainCase, InputEdge, Trapezoid, load_cases
from .predictors import Context, PredictError, predict

REPO = Path(__file__).resolve().parents[3]
DEFAULT_CHAINS = REPO / "tests" / "cases" / "study" / "quiet_chains.json"
SAMPLES = ("full", "ci")


class StudyError(RuntimeError):
    pass


@dataclass
class StudyRequest:
    out: Path
    sample: str = "full"
    corners: tuple[str, ...] | None = None
    jobs: int | None = 1                 # None: the cores (at most 8)
    kind: str = "plain"
    stages: tuple[str, ...] | None = None
    keep_raw: bool = False
    command: str = "usable-droop monitor"
    chains: Path | None = DEFAULT_CHAINS
    libs: Path = sta_check.LIBS
    progress: bool = False               # a line on standard error as each run ends
    started: str = field(default_factory=lambda: time.strftime("%Y-%m-%dT%H:%M:%S"))

    @property
    def run_name(self) -> str:
        return f"{self.command} (started {self.started})"


# --- the runs ----------------------------------------------------------------------------------------

def _task(item):
    """One run of the pool: ('monitor', MonitorRun, folder) or ('chain', ChainCase, work, kind)."""
    what = item[0]
    kit = kitmod.find_kit()
    if what == "monitor":
        _, run, folder = item
        return mon.run_one(run, kit, folder).as_dict()
    if what == "clock":
        _, run, folder = item
        try:
            return {"ok": True, **mon.run_one(run, kit, folder).as_dict()}
        except mon.MonitorError as e:
            return {"ok": False, "id": run.id, "corner": run.corner, "reason": str(e)}
    if what == "chain":
        _, case, work, kind = item
        p = predict(case, "c", Context(Path(work), kind=kind, kit=kit))
        return p.as_json()
    raise StudyError(f"unknown task {what!r}")


def trapezoid(start: float, width: float, amp: float) -> Trapezoid:
    sw = config.load()["study"]["sweep"]
    return Trapezoid(start, sw["rise_ns"], width, sw["fall_ns"], amp)


def points(req: StudyRequest, corner: str) -> list[dict]:
    """The noise points of a corner: {id, mode, start_ns, width_ns, dip_v, bump_v}."""
    sw = config.load()["study"]["sweep"]
    ps, pw = sw["paper_start_ns"], sw["paper_width_ns"]
    out = []

    def add(mode, s, w, a):
        dip, bump = (a if mode != "bump" else 0.0), (a if mode != "dip" else 0.0)
        out.append({"id": f"{corner}.{mode}.s{s * 1e3:+g}.w{w * 1e3:g}.a{a * 1e3:g}", "corner": corner,
                    "mode": {"both": "dip+bump", "dip": "dip only", "bump": "bump only"}[mode],
                    "start_ns": s, "width_ns": w, "dip_v": dip, "bump_v": bump})
    if req.sample == "ci":
        amps = config.load()["study"]["ci"].get(f"{corner}_amplitude_v", [])
        for a in amps:
            add("both", ps, pw, a)
        return out
    for s in sw["start_ns"]:
        for w in sw["width_ns"]:
            for a in sw["amplitude_v"]:
                add("both", s, w, a)
    for mode in ("dip", "bump"):
        for a in sw["amplitude_v"]:
            add(mode, ps, pw, a)
    return out


def _noise(p: dict) -> mon.Noise:
    return mon.Noise(trapezoid(p["start_ns"], p["width_ns"], p["dip_v"]) if p["dip_v"] > 0 else None,
                     trapezoid(p["start_ns"], p["width_ns"], p["bump_v"]) if p["bump_v"] > 0 else None)


def g_slew_ns(w: dict, cyc: dict, vnom: float, header: kitmod.LibertyHeader) -> float:
    """The NOR output's falling slew between the kit's slew thresholds, divided by its derate."""
    t, g = w["time"], w["v(g)"]
    hi, lo = header.slew_upper_threshold_pct_fall / 100, header.slew_lower_threshold_pct_fall / 100
    a = crossing(t, g, hi * vnom, -1, cyc["t_ck50"] - 50e-12)
    b = crossing(t, g, lo * vnom, -1, a)
    return (b - a) / 1e-9 * header.slew_derate_from_library


def line_case(corner: str, design: mon.Design, slew_ns: float, shift_ns: float, p: dict | None) -> ChainCase:
    """The delay line alone as a chain case: input = the NOR's output (falling), load = MP2's gate;
    the noise of point p moved by the clock-to-NOR delay, as the chain's times count from its input."""
    load = config.load()["study"]["checks"]["line_load_pf"]
    if p is None:
        return ChainCase(f"line.{corner}.quiet", corner, design.stages, InputEdge("fall", slew_ns), load)
    n = _noise(p)
    mv = lambda t: None if t is None else replace(t, start_ns=t.start_ns - shift_ns)  # noqa: E731
    return ChainCase(f"line.{p['id']}", corner, design.stages, InputEdge("fall", slew_ns), load, mv(n.dip), mv(n.bump))


@dataclass
class Checked:
    """A study request that passed check_request: what the run needs."""
    kit: kitmod.Kit
    design: mon.Design
    corners: tuple[str, ...]
    chain_cases: list
    notices: list[str]


def check_request(req: StudyRequest) -> Checked:
    """Every refusal (commands.Refusal), before anything is written or removed."""
    jobs, notices = workers(req.jobs)
    req.jobs = jobs
    if req.sample not in SAMPLES:
        raise Refusal(f"--sample {req.sample!r} is not one of {SAMPLES}")
    st = config.load()["study"]
    known = list(config.load()["corners"])
    for c in req.corners or ():
        plain_name(c, "corner")
    bad = [c for c in req.corners or () if c not in known]
    if bad or (req.corners is not None and not req.corners):
        raise Refusal(f"corner(s) {bad or '(none)'} are not among {known}")
    corners = tuple(req.corners or (st["sweep"]["corners"] if req.sample == "full" else
                                    [c for c in st["sweep"]["corners"] if st["ci"].get(f"{c}_amplitude_v")]))
    kinds = ("plain", "extracted-where-passed")
    if req.kind not in kinds:
        raise Refusal(f"--netlists {req.kind!r} is not one of {kinds}")
    for s_ in req.stages or ():
        plain_name(s_, "stage")
    if req.stages is not None and not req.stages:
        raise Refusal("--stages names no stage")
    chain_cases = []
    if req.chains is not None:
        from .cases import CaseError
        try:
            chain_cases, _ = load_cases(req.chains)
        except CaseError as e:
            raise Refusal(f"--chains: {e}") from None
        for cc in chain_cases:
            if cc.noisy:
                raise Refusal(f"{req.chains}: case {cc.id} carries noise; the OpenSTA check times quiet chains")
    import shutil
    need = ["ngspice"] + (["sta"] if chain_cases else [])
    missing = [t for t in need if shutil.which(t) is None]
    if missing:
        raise Refusal(f"not on PATH: {', '.join(missing)} (needed by the study: {', '.join(need)})")
    try:
        kit = kitmod.find_kit()
    except kitmod.KitError as e:
        raise Refusal(str(e)) from None
    design = mon.Design.from_config(kind=req.kind, stages=list(req.stages) if req.stages else None)
    with folders.TemporaryFolder("usable-droop-monitor-check-") as tmp:    # the deck's own checks
        for c in corners:
            try:
                mon.deck(mon.MonitorRun(f"{c}.check", c, design, mon.Clock.single_edge()), kit, tmp.path / c)
            except (mon.MonitorError, kitmod.KitError) as e:
                raise Refusal(f"the monitor at {c}: {e}") from None
    folders.check_folder(req.out)
    return Checked(kit, design, corners, chain_cases, notices)


def run_study(req: StudyRequest) -> dict:
    """The whole study for a request: refused (commands.Refusal) before anything is written, else
    built in the output folder's building area and published when complete. Returns the summary."""
    ok = check_request(req)
    req.out = Path(req.out).resolve()
    rec = (f"usable-droop monitor: command: {req.command}\nsample: {req.sample}\ncorners: {', '.join(ok.corners)}\n"
           f"netlists: {req.kind}")
    return folders.build_and_publish(req.out, rec, ("study.md", "summary.json"), "monitor" if req.progress else None,
                                     lambda building: _study(req, ok, building), ok.notices)


def _study(req: StudyRequest, ok: Checked, out: Path) -> dict:
    """The study's runs, tables, checks, figures and report, into `out`."""
    st = config.load()["study"]
    corners, chain_cases, kit = ok.corners, ok.chain_cases, ok.kit
    design = ok.design
    clock = mon.Clock.single_edge()
    t0 = time.monotonic()

    # 1. the quiet run of each corner (raw kept: the NOR's output slew is read from it)
    quiet_runs = [("monitor", mon.MonitorRun(f"{c}.quiet", c, design, clock, keep_raw=True), out / "runs" / c / "quiet")
                  for c in corners]
    quiet = dict(zip(corners, runs.pool_map(_task, quiet_runs, req.jobs)))
    line = {}
    for c in corners:
        q = quiet[c]
        cyc = q["cycles"][0]
        header = kitmod.read_header(kitmod.corner_pairs(kit)[c])
        w = mon.waveforms(Path(q["folder"]))
        line[c] = {"slew_ns": g_slew_ns(w, cyc, q["vnom"], header), "shift_ns": (cyc["t_g50"] - cyc["t_ck50"]) / 1e-9,
                   "t_close": cyc["t_line50"]}
        if not req.keep_raw:
            (Path(q["folder"]) / "monitor.raw").unlink(missing_ok=True)

    # 2. everything else at once
    tasks, tags = [], []
    pts = {c: points(req, c) for c in corners}
    for c in corners:
        for p in pts[c]:
            tasks.append(("monitor", mon.MonitorRun(p["id"], c, design, clock, _noise(p)), out / "runs" / c / p["id"]))
            tags.append(("point", c, p["id"]))
        tasks.append(("monitor", mon.MonitorRun(f"{c}.rate", c, design, clock, mp2_gate="vgnd",
                                                rate_at_s=(line[c]["t_close"],)), out / "runs" / c / "rate"))
        tags.append(("rate", c, None))
        lc = line_case(c, design, line[c]["slew_ns"], line[c]["shift_ns"], None)
        tasks.append(("chain", lc, out / "chains", req.kind))
        tags.append(("line", c, None))
        for p in pts[c]:
            tasks.append(("chain", line_case(c, design, line[c]["slew_ns"], line[c]["shift_ns"], p), out / "chains", req.kind))
            tags.append(("line", c, p["id"]))
    paper = config.load()["study"]["paper"]
    if req.sample == "full":
        for c in corners:
            for r in paper_runs(c, design):
                tasks.append(("clock", r, out / "runs" / c / r.id))
                tags.append(("clock", c, r.id))
    for cc in chain_cases:
        tasks.append(("chain", cc, out / "quiet_chains", "plain"))     # against the plain Liberty
        tags.append(("quiet_chain", cc.corner, cc.id))
    results = runs.pool_map(_task, tasks, req.jobs)
    by = {}
    for tag, r in zip(tags, results):
        by[tag] = r

    # 3. tables
    rows = []
    for c in corners:
        q = quiet[c]["cycles"][0]
        for p in pts[c]:
            r = by[("point", c, p["id"])]
            cy = r["cycles"][0]
            rows.append({"run": req.run_name, **p, "rise_ns": st["sweep"]["rise_ns"], "fall_ns": st["sweep"]["fall_ns"],
                         "vnoise_v": p["dip_v"] + p["bump_v"], "vx_v": cy["vx_v"], "vx_quiet_v": q["vx_v"],
                         "dvx_v": cy["vx_v"] - q["vx_v"], "vx_held_v": cy["vx_held_v"],
                         "vx_held_quiet_v": q["vx_held_v"], "dvx_held_v": cy["vx_held_v"] - q["vx_held_v"],
                         "window_ck_ps": cy["window_ck_ps"],
                         "window_g_ps": cy["window_g_ps"], "dwindow_g_ps": cy["window_g_ps"] - q["window_g_ps"],
                         "vy_v": cy["vy_v"], "vy_min_v": cy["vy_min_v"], "cpu_s": r["cpu_s"]})
    df = pd.DataFrame(rows)
    df.to_csv(out / "dvx.csv", index=False)

    # the two checks
    chk_rows, dvx_verdict = dvx_check(rows, by, corners, req.run_name)
    pd.DataFrame(chk_rows).to_csv(out / "dvx_check.csv", index=False)
    sta_rows = quiet_chain_check(chain_cases, by, req, out)

    # 4. the paper's 1 GHz stimulus
    clock_report = {}
    if req.sample == "full":
        clock_report = paper_stimulus(req, corners, design, by, df, out)

    # 5. figures
    figs = []
    for c in corners:
        figs.append(figures.dvx_corner(df, c, req.run_name, out / f"dvx_{c}.png").name)
    sw = st["sweep"]
    figs.append(figures.dvx_corners(df, sw["paper_start_ns"], sw["paper_width_ns"], req.run_name,
                                    out / "dvx_corners.png").name)
    for c, entries in clock_report.items():
        figs += [e["figure"] for e in entries if e.get("figure")]

    chain_times = [r for t, r in by.items() if t[0] in ("line", "quiet_chain")]
    summary = {
        "run": req.run_name, "sample": req.sample, "corners": list(corners), "kind": req.kind,
        "design": design.__dict__,
        "netlists": {c: {cell: cells.netlist_kind(design.kind, cell, c) for cell in (*design.stages, design.control_gate)}
                     for c in corners},
        "wall_s": time.monotonic() - t0, "host": platform.node(),
        "quiet": {c: {**quiet[c]["cycles"][0], "vnom": quiet[c]["vnom"], **line[c],
                      "line_quiet_delay_ps": by[("line", c, None)]["delay_ns"] * 1e3,
                      "rate_mv_per_ps": by[("rate", c, None)]["rates_v_per_s"][0] * 1e-9} for c in corners},
        "vx_range": {c: vx_range(df, c) for c in corners},
        "sensitivity": {c: sensitivity(df, c) for c in corners},
        "dvx_check": dvx_verdict,
        "quiet_chains": sta_rows,
        "paper_stimulus": clock_report,
        "method_c_time": {"runs": len(chain_times),
                          "median_cpu_s": statistics.median(r["cpu_s"] for r in chain_times) if chain_times else None,
                          "median_wall_s": statistics.median(r["wall_s"] for r in chain_times) if chain_times else None},
        "monitor_runs": len(quiet_runs) + sum(t[0] in ("monitor", "clock") for t in tasks),
        "figures": figs, "csv": ["dvx.csv", "dvx_check.csv"],
    }
    (out / "summary.json").write_text(json.dumps(summary, indent=1, default=_json))
    from .report import write_report
    write_report(summary, df, out)
    return summary


def dvx_check(rows: list[dict], by: dict, corners, run_name: str) -> tuple[list[dict], dict]:
    """The independent estimate of each row's dVX (usable_droop.study.checks): the line's delay change
    by method (c) times CX's charging rate from the corner's quiet run with MP2 held on. The rows of
    dvx_check.csv, and the verdict over corners."""
    chk_rows, by_corner = [], {}
    for c in corners:
        rate = by[("rate", c, None)]["rates_v_per_s"][0]
        d_q = by[("line", c, None)]["delay_ns"]
        pc = []
        for row in (r for r in rows if r["corner"] == c):
            dd = by[("line", c, row["id"])]["delay_ns"] - d_q
            est = rate * dd * 1e-9
            j = checks.judge_dvx(est, row["dvx_v"])
            pc.append({"id": row["id"], **j})
            chk_rows.append({"run": run_name, "corner": c, "id": row["id"], "mode": row["mode"],
                             "start_ns": row["start_ns"], "width_ns": row["width_ns"], "vnoise_v": row["vnoise_v"],
                             "dvx_v": row["dvx_v"], "line_delay_change_ps": dd * 1e3, "rate_mv_per_ps": rate * 1e-9,
                             "estimate_v": est, **{k: j[k] for k in ("judged", "passed", "ratio", "reason")}})
        by_corner[c] = pc
    return chk_rows, checks.verdict(by_corner)


def quiet_chain_check(chain_cases: list[ChainCase], by: dict, req: StudyRequest, out: Path) -> list[dict]:
    """Each quiet chain case at tt timed by OpenSTA on the project's plain Liberty against its method-(c)
    delay (usable_droop.study.sta_check); a case at another corner is not timed (no Liberty there)."""
    rows = []
    for cc in chain_cases:
        p = by[("quiet_chain", cc.corner, cc.id)]
        if cc.corner != "tt":
            rows.append({"case": cc.id, "status": "not_timed", "passed": None,
                         "reason": f"the project has Liberty only at tt; corner {cc.corner} is not timed",
                         "spice_ns": p["delay_ns"]})
            continue
        r = sta_check.check_case(cc, p["delay_ns"], p["out_edge"], req.libs, out / "sta" / cc.id, "plain")
        r["spice_ns"] = p["delay_ns"]
        rows.append(r)
    return rows


def _json(o):
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    if isinstance(o, tuple):
        return list(o)
    raise TypeError(f"{type(o)} is not JSON")


# --- figures of a corner ---------------------------------------------------------------------------

def vx_range(df: pd.DataFrame, corner: str) -> dict:
    """VX's least and greatest values over the corner's runs (the quiet one included), VY's least at
    the held sample, and the runs outside the useful range (VX <= 0, or VX above VY minus the
    headroom). Both readings count where the table has them: VX at the end of the sampling window and
    the held VX at the end of the clock's high phase (the greater)."""
    head = config.load()["study"]["monitor"]["vx_headroom_v"]
    d = df[df.corner == corner]
    if d.empty:
        raise StudyError(f"no runs at corner {corner}")
    pairs = [(a, b) for a, b in (("vx_v", "vx_quiet_v"), ("vx_held_v", "vx_held_quiet_v")) if a in d and b in d]
    vx = [x for a, b in pairs for x in list(d[a]) + [float(d[b].iloc[0])]]
    bad = np.zeros(len(d), bool)
    for a, _ in pairs:
        bad |= ((d[a] <= 0) | (d[a] > d.vy_v - head)).to_numpy()
    outside = d[bad]
    return {"vx_min_v": min(vx), "vx_max_v": max(vx), "vy_min_v": float(d.vy_v.min()), "headroom_v": head,
            "outside": list(outside.id)}


def _slope0(x, y) -> float | None:
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size == 0 or not np.any(x != 0):
        return None
    return float(np.dot(x, y) / np.dot(x, x))


def sensitivity(df: pd.DataFrame, corner: str) -> dict:
    """Least-squares slopes through the origin: dVX per ps of the sampling window's change (all runs
    of the corner) and dVX per mV of Vnoise (dip+bump at the paper's start and width)."""
    sw = config.load()["study"]["sweep"]
    d = df[df.corner == corner]
    p = d[(d["mode"] == "dip+bump") & (d.start_ns == sw["paper_start_ns"]) & (d.width_ns == sw["paper_width_ns"])]
    return {"mv_per_ps": _slope0(d.dwindow_g_ps, d.dvx_v * 1e3),
            "mv_per_mv": _slope0(p.vnoise_v * 1e3, p.dvx_v * 1e3), "runs": len(d), "paper_runs": len(p)}


# --- the paper's 1 GHz stimulus --------------------------------------------------------------------

def clock_run(corner: str, design: mon.Design, period_ns: float, width_ns: float, vnoise_v: float,
              keep_raw: bool = False) -> mon.MonitorRun:
    """A multi-cycle run ([study.paper] cycles): a dip and an equal bump of vnoise_v / 2 each, from the
    clock's 50% crossing, in the cycles of noisy_cycles()."""
    paper = config.load()["study"]["paper"]
    m = config.load()["study"]["monitor"]
    n = paper["cycles"]
    tr = trapezoid(config.load()["study"]["sweep"]["paper_start_ns"], width_ns, vnoise_v / 2)
    return mon.MonitorRun(f"{corner}.clock.p{period_ns * 1e3:g}.w{width_ns * 1e3:g}.v{vnoise_v * 1e3:g}", corner,
                          design, mon.Clock(period_ns, m["clock_ramp_ns"], m["clock_start_ns"], n),
                          mon.Noise(tr, tr, noisy_cycles()), keep_raw=keep_raw)


def paper_runs(corner: str, design: mon.Design) -> list[mon.MonitorRun]:
    """The runs of the paper's stimulus that go into the job's pool: at its clock, each Vnoise at its
    width and at each narrower width."""
    paper = config.load()["study"]["paper"]
    period = 1.0 / paper["clock_ghz"]
    out = []
    for v in paper["vnoise_v"]:
        out.append(clock_run(corner, design, period, paper["width_ns"], v, keep_raw=True))
        out += [clock_run(corner, design, period, w, v) for w in paper["narrower_widths_ns"]]
    return out
def noisy_cycles() -> tuple[int, ...]:
    """The cycles of the multi-cycle runs that carry noise: every other one from the second, so that
    each has a quiet cycle on both sides and the first cycle (which starts from the DC operating
    point, not from a cycle before it) carries none."""
    return tuple(range(1, config.load()["study"]["paper"]["cycles"], 2))


def judge_clock(res: dict, single_dvx_v: float | None, noisy: tuple[int, ...] | None = None) -> dict:
    """Whether a multi-cycle run resolves its noise (the report's criteria, [study.paper]): CX reset
    and the line's output back low at every rising edge; each noisy cycle's dVX against the mean of
    its quiet neighbours at least min_dvx_v and within single_edge_rel of the single-edge dVX."""
    p = config.load()["study"]["paper"]
    if not res.get("ok", True):
        return {"resolved": False, "reasons": [res["reason"]]}
    cyc = res["cycles"]
    vnom = res["vnom"]
    bad = [(c.get("k", k), key) for k, c in enumerate(cyc) for key in ("vx_v", "reset_vx_v", "reset_line_v")
           if not isinstance(c.get(key), (int, float)) or not math.isfinite(c[key])]
    if bad or not cyc:
        return {"resolved": False, "reasons": [f"cycle values that are missing or not finite: {bad or 'no cycle'}"]}
    if single_dvx_v is not None and not (math.isfinite(single_dvx_v) and single_dvx_v != 0):
        return {"resolved": False, "reasons": [f"the single-edge dVX {single_dvx_v!r} cannot be compared with"]}
    reasons = []
    worst_vx = max(c["reset_vx_v"] for c in cyc)
    worst_line = max(c["reset_line_v"] for c in cyc)
    if worst_vx > p["reset_vx_v"]:
        reasons.append(f"CX holds {worst_vx * 1e3:.3g} mV at a rising edge (limit {p['reset_vx_v'] * 1e3:g} mV)")
    if worst_line >= p["reset_line_frac"] * vnom:          # back below the limit: equal to it fails
        reasons.append(f"the line's output is at {worst_line:.3g} V at a rising edge "
                       f"(limit {p['reset_line_frac']:g} of the rail)")
    dvx = []
    noisy = noisy_cycles() if noisy is None else tuple(noisy)
    for k in noisy:
        nb = [cyc[j]["vx_v"] for j in (k - 1, k + 1) if 0 <= j < len(cyc) and j not in noisy]
        if not nb:
            raise StudyError(f"noisy cycle {k} has no quiet neighbour among {len(cyc)} cycles")
        dvx.append(cyc[k]["vx_v"] - statistics.mean(nb))
    if min(dvx) < p["min_dvx_v"]:
        reasons.append(f"a noisy cycle's dVX is {min(dvx) * 1e3:.3g} mV (at least {p['min_dvx_v'] * 1e3:g} mV)")
    if single_dvx_v is not None:
        off = max(abs(d - single_dvx_v) / abs(single_dvx_v) for d in dvx)
        if off > p["single_edge_rel"]:
            reasons.append(f"a noisy cycle's dVX is {off:.1%} off the single-edge dVX (limit {p['single_edge_rel']:.0%})")
    return {"resolved": not reasons, "reasons": reasons, "dvx_v": dvx, "worst_reset_vx_v": worst_vx,
            "worst_reset_line_v": worst_line, "windows_ck_ps": [c["window_ck_ps"] for c in cyc]}


def paper_stimulus(req: StudyRequest, corners, design: mon.Design, by: dict, df: pd.DataFrame, out: Path) -> dict:
    """corner -> one entry per Vnoise of [study.paper]: resolved at its clock or not (judge_clock), the
    slower clocks tried when not, and the narrower dips at the clock that resolves it."""
    paper = config.load()["study"]["paper"]
    sw = config.load()["study"]["sweep"]
    period = 1.0 / paper["clock_ghz"]
    rep = {}
    for c in corners:
        rep[c] = []
        for vn in paper["vnoise_v"]:
            single = df[(df.corner == c) & (df["mode"] == "dip+bump") & (df.start_ns == sw["paper_start_ns"])
                        & (df.width_ns == paper["width_ns"]) & np.isclose(df.vnoise_v, vn)]
            if len(single) != 1:
                raise StudyError(f"{c}: the sweep holds {len(single)} single-edge runs at Vnoise {vn} V, "
                                 f"{paper['width_ns']} ns from {sw['paper_start_ns']} ns; one is needed")
            single_dvx = float(single.dvx_v.iloc[0])
            r = by[("clock", c, clock_run(c, design, period, paper["width_ns"], vn).id)]
            j = judge_clock(r, single_dvx)
            entry = {"period_ns": period, "width_ns": paper["width_ns"], "vnoise_v": vn,
                     "single_edge_dvx_v": single_dvx, **j, "half_period_ps": period / 2 * 1e3}
            if r.get("ok", True):
                w = mon.waveforms(Path(r["folder"]))
                entry["figure"] = figures.paper_waves(w, c, period, noisy_cycles(), vn, req.run_name,
                                                      out / f"paper_{c}_{vn * 1e3:g}mV.png").name
                if not req.keep_raw:
                    (Path(r["folder"]) / "monitor.raw").unlink(missing_ok=True)
            # slower clocks when the paper's does not resolve it; narrower dips at the clock that does
            resolving = period if j["resolved"] else None
            tried = []
            if resolving is None:
                for p in paper["slower_periods_ns"]:
                    run = clock_run(c, design, p, paper["width_ns"], vn)
                    jj = judge_clock(_task(("clock", run, out / "runs" / c / run.id)), single_dvx)
                    tried.append({"period_ns": p, "resolved": jj["resolved"], "reasons": jj["reasons"]})
                    if jj["resolved"]:
                        resolving = p
                        break
            narrow = []
            if resolving is not None:
                for wd in paper["narrower_widths_ns"]:
                    run = clock_run(c, design, resolving, wd, vn)
                    rr = by.get(("clock", c, run.id)) or _task(("clock", run, out / "runs" / c / run.id))
                    jj = judge_clock(rr, None)
                    narrow.append({"width_ns": wd, "resolved": jj["resolved"], "reasons": jj["reasons"],
                                   "dvx_v": jj.get("dvx_v")})
            entry.update(slower_tried=tried, resolving_period_ns=resolving, narrower=narrow)
            rep[c].append(entry)
    return rep
