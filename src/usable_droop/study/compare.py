"""The study's predictors judged on a set of chain cases (`usable-droop compare`): methods (a) and (b)
against the direct transient, method (c), run afresh on every case and on its quiet twin; method (a)'s
gate per corner; H0's DC check; histograms and a CSV of every error.

- Method (a)'s gate, per corner: its worst error against (c) over the corner's cases must be at most the
  specification's bound for unseen points, 5% or 2 ps, whichever is larger (the case's own bound, from
  its method-(c) delay). A corner that misses is not claimed for method (a); the report names the cases
  that missed. Also reported: the median error of the dip-induced change, (a - a's quiet delay) against
  (c - c's quiet delay).
- Method (b) is reported with the same figures and is not gated (the specification's "Method (b) is
  reported beside (a) with its own error histogram and is not gated").
- H0's DC check, on the first [study.caseset] dc_count cases of each corner (or all with --dc-all): the
  chain run at transistor level with its swept rails held at Vmin and at Vmax (predictors.transient.
  dc_delay) against the two delays that the table H0 line gives there (predictors.sensitivity.H0.
  delay_at), each within the same 5%-or-2-ps bound.
- With --reference, the fresh method-(c) delays are also compared with the committed ones
  (caseset.read_reference): they must agree within [study.caseset] reference_rel.

Errors are signed, (x - c) / c; a case's ratio is |x - c| / its bound (at most 1 passes).
"""
from __future__ import annotations

import csv
import json
import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from .. import config, runs
from .cases import ChainCase

FIELDS = ["case", "corner", "in_edge", "slew_ns", "load_pf", "dip_v", "bump_v", "vnoise_v", "c_ns", "c_quiet_ns",
          "a_ns", "a_quiet_ns", "b_ns", "h0_ns_per_v", "bound_ns", "a_err_rel", "a_ratio", "b_err_rel", "b_ratio",
          "change_c_ns", "change_a_ns", "change_err_rel"]
DC_FIELDS = ["case", "corner", "supply_v", "dc_ns", "table_ns", "bound_ns", "ratio", "h0_table_ns_per_v",
             "h0_dc_ns_per_v"]


def bound_ns(c_ns: float) -> float:
    """The specification's bound for points never seen: 5% or 2 ps, whichever is larger."""
    lim = config.limits()
    return max(lim["unseen_rel"] * c_ns, lim["unseen_abs_ns"])


def case_row(case: ChainCase, c: float, cq: float, a: float, aq: float, b: float, h0: float) -> dict:
    """One case's figures (delays in ns)."""
    bd = bound_ns(c)
    change_c, change_a = c - cq, a - aq
    return {
        "case": case.id, "corner": case.corner, "in_edge": case.input.edge, "slew_ns": case.input.slew_ns,
        "load_pf": case.load_pf, "dip_v": case.kapwr_dip.amplitude_v if case.kapwr_dip else 0.0,
        "bump_v": case.vgnd_bump.amplitude_v if case.vgnd_bump else 0.0, "vnoise_v": case.vnoise_v,
        "c_ns": c, "c_quiet_ns": cq, "a_ns": a, "a_quiet_ns": aq, "b_ns": b, "h0_ns_per_v": h0, "bound_ns": bd,
        "a_err_rel": (a - c) / c, "a_ratio": abs(a - c) / bd, "b_err_rel": (b - c) / c, "b_ratio": abs(b - c) / bd,
        "change_c_ns": change_c, "change_a_ns": change_a,
        "change_err_rel": (change_a - change_c) / abs(change_c) if change_c != 0 else math.inf,
    }


@dataclass
class CornerVerdict:
    corner: str
    cases: int
    a_worst_ratio: float
    a_worst_case: str
    a_worst_err_rel: float
    a_share_within: float
    a_missed: list[str]
    b_worst_ratio: float
    b_worst_err_rel: float
    b_share_within: float
    change_median_err_rel: float
    passed: bool

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def judge_corner(rows: list[dict], corner: str) -> CornerVerdict:
    """Method (a)'s gate on one corner's rows (the worst ratio at most 1), with (b)'s figures beside it."""
    mine = [r for r in rows if r["corner"] == corner]
    if not mine:
        raise ValueError(f"no case at corner {corner}")
    for r in mine:
        for k in ("a_ratio", "b_ratio", "a_err_rel", "b_err_rel"):
            if not math.isfinite(r[k]):
                raise ValueError(f"case {r['case']}: {k} is {r[k]}")
    worst_a = max(mine, key=lambda r: r["a_ratio"])
    worst_b = max(mine, key=lambda r: r["b_ratio"])
    missed = [r["case"] for r in mine if not r["a_ratio"] <= 1.0]
    changes = [abs(r["change_err_rel"]) for r in mine if math.isfinite(r["change_err_rel"])]
    return CornerVerdict(
        corner=corner, cases=len(mine), a_worst_ratio=worst_a["a_ratio"], a_worst_case=worst_a["case"],
        a_worst_err_rel=worst_a["a_err_rel"], a_share_within=sum(r["a_ratio"] <= 1 for r in mine) / len(mine),
        a_missed=missed, b_worst_ratio=worst_b["b_ratio"], b_worst_err_rel=worst_b["b_err_rel"],
        b_share_within=sum(r["b_ratio"] <= 1 for r in mine) / len(mine),
        change_median_err_rel=statistics.median(changes) if changes else math.nan, passed=not missed)


def dc_rows(case: ChainCase, h0, dc_min: float, dc_max: float) -> list[dict]:
    """H0's DC check on one case: the table line's delay at Vmin and at Vmax against the DC pair's."""
    h0_dc = (dc_min - dc_max) / (h0.vmax - h0.vmin)
    out = []
    for v, dc in ((h0.vmin, dc_min), (h0.vmax, dc_max)):
        table = h0.delay_at(v)
        bd = bound_ns(dc)
        out.append({"case": case.id, "corner": case.corner, "supply_v": v, "dc_ns": dc, "table_ns": table,
                    "bound_ns": bd, "ratio": abs(table - dc) / bd, "h0_table_ns_per_v": h0.h0_ns_per_v,
                    "h0_dc_ns_per_v": h0_dc})
    return out


def judge_dc(rows: list[dict]) -> dict:
    """The DC check passes when every supply of every checked case is within its bound."""
    if not rows:
        raise ValueError("no DC rows")
    worst = max(rows, key=lambda r: r["ratio"])
    for r in rows:
        if not math.isfinite(r["ratio"]):
            raise ValueError(f"case {r['case']}: DC ratio {r['ratio']}")
    return {"worst_ratio": worst["ratio"], "worst_case": worst["case"], "worst_supply_v": worst["supply_v"],
            "missed": sorted({f"{r['case']} at {r['supply_v']:g} V" for r in rows if not r["ratio"] <= 1.0}),
            "passed": all(r["ratio"] <= 1.0 for r in rows)}


# --- the runs ----------------------------------------------------------------------------------------

def _case_task(item) -> dict:
    """One case in a pool worker: (c) and (a) on the case and its quiet twin, (b) on the case."""
    case, work, waveforms, kind = item
    from .predictors import Context, predict
    from .predictors import sensitivity, stored
    ctx = Context(Path(work), kind=kind, waveforms=Path(waveforms))
    c = predict(case, "c", ctx).delay_ns
    cq = predict(case.quiet(), "c", ctx).delay_ns
    a = predict(case, "a", ctx).delay_ns
    aq = predict(case.quiet(), "a", ctx).delay_ns
    pb = predict(case, "b", ctx)
    return case_row(case, c, cq, a, aq, pb.delay_ns, pb.detail["h0_ns_per_v"])


def _dc_task(item) -> list[dict]:
    case, work, waveforms, kind = item
    from .predictors import Context
    from .predictors import sensitivity, stored, transient
    ctx = Context(Path(work), kind=kind, waveforms=Path(waveforms))
    stages = stored.load_stages(case, ctx)
    h0 = sensitivity.h0(case, stages, ctx)
    swept = sensitivity.swept_rails(stages)
    dc_min = transient.dc_delay(case, ctx, h0.vmin, swept).delay_ns
    dc_max = transient.dc_delay(case, ctx, h0.vmax, swept).delay_ns
    return dc_rows(case, h0, dc_min, dc_max)


def run_cases(cases: list[ChainCase], dc_cases: list[ChainCase], work: Path, waveforms: Path, kind: str,
              jobs: int) -> tuple[list[dict], list[dict]]:
    """Every case's row and every DC row, through one process pool."""
    tasks = [("case", (c, str(work / "cases"), str(waveforms), kind)) for c in cases] + \
            [("dc", (c, str(work / "dc"), str(waveforms), kind)) for c in dc_cases]
    done = runs.pool_map(_task, tasks, jobs)
    rows = [d for (k, _), d in zip(tasks, done) if k == "case"]
    dc = [r for (k, _), d in zip(tasks, done) if k == "dc" for r in d]
    return rows, dc


def _task(item):
    kind, payload = item
    return _case_task(payload) if kind == "case" else _dc_task(payload)


def write_csv(rows: list[dict], fields: list[str], path: Path) -> Path:
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=fields)
        w.writeheader()
        for r in rows:
            w.writerow({k: r[k] for k in fields})
    return path


def histogram(rows: list[dict], corner: str, method: str, run: str, path: Path) -> Path:
    """The signed errors (%) of `method` against (c) at one corner, with the bound's 5% marked."""
    import textwrap
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    errs = [100 * r[f"{method}_err_rel"] for r in rows if r["corner"] == corner]
    if not errs:
        raise ValueError(f"no {method} errors at {corner}")
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    ax.hist(errs, bins=20, color="C0" if method == "a" else "C1")
    rel = 100 * config.limits()["unseen_rel"]
    for x in (-rel, rel):
        ax.axvline(x, color="k", ls="--", lw=0.8)
    ax.set_xlabel(f"method ({method}) - method (c), % of (c)")
    ax.set_ylabel("cases")
    within = sum(r[f"{method}_ratio"] <= 1 for r in rows if r["corner"] == corner)
    ax.set_title(f"method ({method}) at {corner}: {within} of {len(errs)} cases within 5% or 2 ps\n"
                 + "run: " + "\n".join(textwrap.wrap(run, 80)), fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


# --- the command -------------------------------------------------------------------------------------

@dataclass
class CompareRequest:
    cases: list[Path]
    waveforms: str | Path
    out: Path
    kind: str = "plain"
    jobs: int | None = None
    reference: list[Path] = field(default_factory=list)
    first: int | None = None
    dc_count: int | None = None
    progress: bool = False
    command: str = "usable-droop compare"


@dataclass
class Checked:
    cases: list[ChainCase]
    dc_cases: list[ChainCase]
    corners: list[str]
    waveforms: Path
    reference: dict | None
    jobs: int
    notices: list[str]


def check_request(req: CompareRequest) -> Checked:
    """Every refusal before anything is written: the case file, the counts, the netlist kind, the side
    files of every case, the reference file, the output folder."""
    from .. import folders
    from ..commands import Refusal, workers
    from ..kit import KitError, find_kit
    from . import caseset
    from .cases import CaseError, load_cases
    from .predictors import Context, PredictError, check_case
    cases = []
    try:
        for p in req.cases:
            cases += load_cases(p)[0]
    except CaseError as e:
        raise Refusal(str(e)) from None
    ids = [c.id for c in cases]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise Refusal(f"case id(s) {dup} appear in more than one case file")
    for name in ("first", "dc_count"):
        v = getattr(req, name)
        if v is not None and v < (1 if name == "first" else 0):
            raise Refusal(f"--{name.replace('_', '-')} {v}: give {'1' if name == 'first' else '0'} or more")
    if req.kind not in ("plain", "extracted"):
        raise Refusal(f"--kind {req.kind!r} is not one of ('plain', 'extracted')")
    wf = Path(req.waveforms)
    if not wf.is_dir():
        raise Refusal(f"--waveforms {req.waveforms}: no such folder")
    corners = list(dict.fromkeys(c.corner for c in cases))
    if req.first is not None:
        cases = [c for k in corners for c in [x for x in cases if x.corner == k][:req.first]]
    n_dc = config.load()["study"]["caseset"]["dc_count"] if req.dc_count is None else req.dc_count
    dc_cases = [c for k in corners for c in [x for x in cases if x.corner == k][:n_dc]]
    try:
        kit = find_kit()
    except KitError as e:
        raise Refusal(str(e)) from None
    for c in cases:
        try:
            check_case(c, "a", Context(Path("."), kind=req.kind, kit=kit, waveforms=wf.resolve()))
        except PredictError as e:
            raise Refusal(str(e)) from None
    ref = None
    if req.reference:
        ref = {}
        try:
            for p in req.reference:
                ref.update(caseset.read_reference(p, []))
        except caseset.CaseSetError as e:
            raise Refusal(str(e)) from None
        missing = [c.id for c in cases if c.id not in ref]
        if missing:
            raise Refusal(f"--reference: no committed method-(c) delay for case(s) {missing}")
    jobs, notices = workers(req.jobs)
    folders.check_folder(req.out)
    return Checked(cases, dc_cases, corners, wf.resolve(), ref, jobs, notices)


def run_compare(req: CompareRequest) -> dict:
    """The comparison for a request, built in the output folder's building area and published whole."""
    from .. import folders
    ok = check_request(req)
    req.out = Path(req.out).resolve()
    rec = (f"usable-droop compare: command: {req.command}\ncases: {len(ok.cases)} at {', '.join(ok.corners)}\n"
           f"side files: {ok.waveforms}")
    return folders.build_and_publish(req.out, rec, ("compare.md", "summary.json"), "compare" if req.progress else None,
                                     lambda building: _compare(req, ok, building), ok.notices)


def reference_check(rows: list[dict], ref: dict, rel: float) -> dict:
    """The fresh method-(c) delays (and quiet delays) against the committed ones, each within `rel`."""
    worst, where, missed = 0.0, None, []
    for r in rows:
        for mine, theirs in (("c_ns", "delay_ns"), ("c_quiet_ns", "quiet_delay_ns")):
            d = abs(r[mine] - ref[r["case"]][theirs]) / ref[r["case"]][theirs]
            if d > worst:
                worst, where = d, f"{r['case']} {mine}"
            if not d <= rel:
                missed.append(f"{r['case']} {mine}")
    return {"worst_rel": worst, "worst": where, "limit_rel": rel, "missed": missed, "passed": not missed}


def _compare(req: CompareRequest, ok: Checked, out: Path) -> dict:
    run_name = f"{req.command} (side files {ok.waveforms})"
    rows, dc = run_cases(ok.cases, ok.dc_cases, out / "runs", ok.waveforms, req.kind, ok.jobs)
    from .. import folders
    folders.remove(out / "runs", out.parent)
    verdicts = [judge_corner(rows, k) for k in ok.corners]
    dc_verdict = judge_dc(dc) if dc else None
    ref = reference_check(rows, ok.reference, config.load()["study"]["caseset"]["reference_rel"]) \
        if ok.reference is not None else None
    write_csv(rows, FIELDS, out / "compare.csv")
    if dc:
        write_csv(dc, DC_FIELDS, out / "dc_check.csv")
    figs = []
    for k in ok.corners:
        for m in ("a", "b"):
            figs.append(histogram(rows, k, m, run_name, out / f"hist_{m}_{k}.png").name)
    summary = {"command": req.command, "side_files": str(ok.waveforms), "kind": req.kind,
               "corners": [v.as_dict() for v in verdicts], "dc_check": dc_verdict, "dc_rows": dc,
               "reference_check": ref, "rows": rows, "figures": figs,
               "passed": all(v.passed for v in verdicts) and (dc_verdict is None or dc_verdict["passed"])
               and (ref is None or ref["passed"])}
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    (out / "compare.md").write_text(report(summary, run_name))
    return summary


def verdict_line(summary: dict) -> str:
    claimed = [v["corner"] for v in summary["corners"] if v["passed"]]
    missed = [v for v in summary["corners"] if not v["passed"]]
    parts = []
    if missed:
        parts.append("method (a) not claimed at " + "; ".join(
            f"{v['corner']} (worst {v['a_worst_ratio']:.2f} times the bound, {len(v['a_missed'])} of {v['cases']} "
            f"cases missed: {', '.join(v['a_missed'])})" for v in missed))
    dc = summary["dc_check"]
    if dc is not None and not dc["passed"]:
        parts.append(f"H0's DC check missed ({', '.join(dc['missed'])}; worst {dc['worst_ratio']:.2f} times the bound)")
    ref = summary["reference_check"]
    if ref is not None and not ref["passed"]:
        parts.append(f"method (c) no longer gives the committed delays ({', '.join(ref['missed'])})")
    if not parts:
        return f"# usable-droop compare: PASS: method (a) within 5% or 2 ps on every case at {', '.join(claimed)}"
    head = "# usable-droop compare: PARTIAL: " + "; ".join(parts)
    return head + (f"; method (a) claimed at {', '.join(claimed)}" if claimed else "; method (a) claimed at no corner")


def report(summary: dict, run_name: str) -> str:
    lim = config.limits()
    lines = [verdict_line(summary), "",
             f"Run: {run_name}. Every figure below comes from this run: methods (a) and (b) read the side files "
             f"named above; method (c), the reference, ran afresh on every case and on its quiet twin.", "",
             f"Bound: the specification's, for points never seen: {100 * lim['unseen_rel']:g}% or "
             f"{1e3 * lim['unseen_abs_ns']:g} ps, whichever is larger, on each case's method-(c) delay. "
             "Method (a) is gated per corner on its worst case; method (b) is reported and not gated.", "",
             "## Per corner", "",
             "| corner | cases | (a) worst, x bound (case, error) | (a) within | (a) dip-induced change, median error "
             "| (b) worst, x bound (error) | (b) within | verdict for (a) |",
             "|---|---|---|---|---|---|---|---|"]
    for v in summary["corners"]:
        lines.append(f"| {v['corner']} | {v['cases']} | {v['a_worst_ratio']:.3f} ({v['a_worst_case']}, "
                     f"{100 * v['a_worst_err_rel']:+.2f}%) | {100 * v['a_share_within']:.0f}% | "
                     f"{100 * v['change_median_err_rel']:.1f}% | {v['b_worst_ratio']:.3f} "
                     f"({100 * v['b_worst_err_rel']:+.2f}%) | {100 * v['b_share_within']:.0f}% | "
                     f"{'PASS' if v['passed'] else 'MISS: ' + ', '.join(v['a_missed'])} |")
    lines += ["", "Histograms: " + ", ".join(summary["figures"]) + "; every case's figures: compare.csv.", ""]
    dc = summary["dc_check"]
    lines += ["## H0's DC check", ""]
    if dc is None:
        lines += ["Not run: --dc-count 0 asked for no case.", ""]
    else:
        lines += ["The chain run at transistor level with its swept rails held at Vmin and at Vmax, against the "
                  "delays the table H0 line gives at the same supplies, each within the bound.", "",
                  "| case | supply (V) | DC run (ns) | table (ns) | x bound | H0 table (ps/V) | H0 DC pair (ps/V) |",
                  "|---|---|---|---|---|---|---|"]
        for r in summary["dc_rows"]:
            lines.append(f"| {r['case']} | {r['supply_v']:.4g} | {r['dc_ns']:.6f} | {r['table_ns']:.6f} | "
                         f"{r['ratio']:.3f} | {1e3 * r['h0_table_ns_per_v']:.2f} | {1e3 * r['h0_dc_ns_per_v']:.2f} |")
        lines += ["", f"Verdict: {'PASS' if dc['passed'] else 'MISS: ' + ', '.join(dc['missed'])} (worst "
                      f"{dc['worst_ratio']:.3f} of the bound).", ""]
    ref = summary["reference_check"]
    lines += ["## Method (c) against the committed delays", ""]
    if ref is None:
        lines += ["Not run: no --reference file was given.", ""]
    else:
        lines += [f"Worst relative difference {ref['worst_rel']:.2e} ({ref['worst']}), limit {ref['limit_rel']:g}: "
                  f"{'PASS' if ref['passed'] else 'MISS: ' + ', '.join(ref['missed'])}.", ""]
    return "\n".join(lines) + "\n"
