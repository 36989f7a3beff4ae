"""usable-droop command line.

Exit codes: 0 the job ran to its end (the report's first line gives the verdict and names any arc left
out); 1 a check could not run or the job failed (nothing of that run is published; the error is in
INCOMPLETE and traceback.txt of the output folder); 2 the request was refused before anything was
written; 3 the sweep stopped as asked (--stop-after-units) and can be resumed; 130 interrupted.
"""
from __future__ import annotations

import argparse
import shlex
import sys
import traceback
from pathlib import Path

from . import config

EXIT_REFUSED, EXIT_STOPPED, EXIT_INTERRUPTED = 2, 3, 130


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="usable-droop")
    sub = ap.add_subparsers(dest="cmd")
    r = sub.add_parser("run", help="characterise and check (default: the project's default job)")
    d = config.load()["default_job"]
    r.add_argument("--cell", action="append", help=f"kit cell name, repeatable (default {d['cell']})")
    r.add_argument("--cells", help="comma-separated kit cell names, with or without the library's prefix, or "
                                   "'all' for every cell of the project's roster")
    r.add_argument("--any-cell", action="store_true", help="allow a kit cell that is not on the project's roster")
    r.add_argument("--corner", default=d["corner"],
                   help=f"model corner (default {d['corner']}; built: {', '.join(config.load()['build']['corners_built'])})")
    r.add_argument("--kind", action="append", help="netlist kind, plain or extracted, repeatable (default both)")
    r.add_argument("--out", default="build", help="output folder, one run at a time (default build)")
    r.add_argument("--jobs", type=int, default=None,
                   help="worker processes, 1 to the cores this process may use (default: those cores, at most 8)")
    r.add_argument("--slews", help="a slice START:STOP of the refined slew axis (default: all of it)")
    r.add_argument("--loads", help="a slice START:STOP of the refined load axis (default: all of it)")
    r.add_argument("--supply-count", type=int, help="supply values from nominal down the configured span (2 or more)")
    r.add_argument("--checks", default=",".join(_checks()), help="comma-separated checks to run (default: all)")
    r.add_argument("--keep-raw", action="store_true", help="keep ngspice's raw files (deleted once measured)")
    r.add_argument("--stop-after-units", type=int, metavar="N",
                   help="stop the sweep after N units have run; the same command resumes it")
    r.add_argument("--quiet", action="store_true", help="no progress lines on standard error")
    p = sub.add_parser("predict", help="the delay of a chain case (JSON) by a named predictor")
    p.add_argument("case", help="a chain case file: one case or a list of cases (README, 'The study')")
    p.add_argument("--method", required=True, help="the predictor: c (direct transient); a and b are not built yet")
    p.add_argument("--json", action="store_true", help="print the predictions as JSON")
    p.add_argument("--kind", default="plain", help="netlists of the cells: plain (default), extracted, or "
                   "extracted-where-passed (extracted where the cell's extracted arc passed every gate)")
    p.add_argument("--work", help="folder for the runs (default: a temporary folder, removed at the end)")
    m = sub.add_parser("monitor", help="the monitor study: dips and bumps, dVX against Vnoise, the checks")
    m.add_argument("--sample", default="full", help="full (the whole sweep at tt, ff and ss) or ci (the fixed "
                                                    "small sample CI runs)")
    m.add_argument("--corners", help="comma-separated corners (default: those of the sample)")
    m.add_argument("--out", default="build/study", help="output folder (default build/study)")
    m.add_argument("--jobs", type=int, default=None, help="worker processes (default: the cores, at most 8)")
    m.add_argument("--chains", help="chain case file of quiet chains timed by OpenSTA "
                                    "(default tests/cases/study/quiet_chains.json)")
    m.add_argument("--stages", help="the delay line's stages, comma-separated lpflow_clkinvkapwr cells "
                   "(default: project.toml [study.monitor] stages, three lpflow_clkinvkapwr_1)")
    m.add_argument("--netlists", default="plain", help="plain (default), or extracted-where-passed: a cell "
                   "uses its extracted netlist where its extracted arc passed every gate (its Liberty in libs/)")
    m.add_argument("--keep-raw", action="store_true", help="keep ngspice's raw files")
    return ap


def _checks():
    from .job import CHECKS
    return CHECKS


def main(argv=None) -> int:
    from . import job
    ap = parser()
    argv = sys.argv[1:] if argv is None else list(argv)
    a = ap.parse_args(argv)
    if a.cmd == "predict":
        return _predict(a)
    if a.cmd == "monitor":
        return _monitor(a, argv)
    if a.cmd not in (None, "run"):
        ap.print_help()
        return EXIT_REFUSED
    if a.cmd is None:
        a = ap.parse_args(["run"])
    d = config.load()["default_job"]
    cells = list(a.cell or [])
    if a.cells:
        cells += cell_list(a.cells)
    req = job.JobRequest(cells=list(dict.fromkeys(cells)) or [d["cell"]], corner=a.corner,
                         kinds=a.kind or list(d["kinds"]),
                         out=Path(a.out), jobs=a.jobs if a.jobs is not None else min(8, job.cores()),
                         checks=tuple(c for c in a.checks.split(",") if c), keep_raw=a.keep_raw,
                         stop_after=a.stop_after_units, any_cell=a.any_cell, progress=not a.quiet,
                         command="usable-droop " + shlex.join(argv))
    try:
        if a.slews or a.loads or a.supply_count is not None:
            _window(req, a)
        res = job.run_job(req)
    except job.Refusal as e:
        print(f"usable-droop: refused: {e}", file=sys.stderr)
        return EXIT_REFUSED
    except KeyboardInterrupt:
        print(f"usable-droop: interrupted; {req.out}/INCOMPLETE says what was started; the same command "
              f"resumes the sweep", file=sys.stderr)
        return EXIT_INTERRUPTED
    except Exception as e:  # noqa: BLE001 - every other error ends the job with its message, not a traceback
        from .sweep import SweepStopped
        if isinstance(e, SweepStopped):
            print(f"usable-droop: {e}", file=sys.stderr)
            return EXIT_STOPPED
        tb = Path(req.out) / "traceback.txt"
        try:
            tb.write_text(traceback.format_exc())
        except OSError:
            tb = None
        first = str(e).strip().splitlines()[0] if str(e).strip() else ""
        print(f"usable-droop: the job stopped: {type(e).__name__}: {first}"
              + (f" (details: {tb})" if tb else ""), file=sys.stderr)
        return 1
    print((Path(req.out) / "report.md").read_text())
    return 0


def _predict(a) -> int:
    """usable-droop predict CASE.json --method NAME [--json]: one line (or one JSON object) per case,
    the chain delay in ns.
    Exit 2 for a case file that cannot be read or a method that is unknown or not built, 1 for a
    prediction that failed."""
    import json
    import shutil
    import tempfile
    from .study import cases
    from .study.predictors import Context, NotBuilt, PredictError, UnknownMethod, predict
    try:
        found, listed = cases.load_cases(a.case)
    except cases.CaseError as e:
        print(f"usable-droop: refused: {e}", file=sys.stderr)
        return EXIT_REFUSED
    from .kit import KitError
    from .study.predictors import require
    try:
        require(a.method)                   # before the kit is looked for: a refusal runs nothing
    except (UnknownMethod, NotBuilt) as e:
        print(f"usable-droop: refused: {e}", file=sys.stderr)
        return EXIT_REFUSED
    work = Path(a.work) if a.work else Path(tempfile.mkdtemp(prefix="usable-droop-predict-"))
    out = []
    try:
        ctx = Context(work, kind=a.kind)
        for c in found:
            out.append(predict(c, a.method, ctx))
    except (PredictError, KitError) as e:
        print(f"usable-droop: the prediction failed: {e}", file=sys.stderr)
        return 1
    finally:
        if not a.work:
            shutil.rmtree(work, ignore_errors=True)
    if a.json:
        data = [p.as_json() for p in out]
        print(json.dumps(data if listed else data[0], indent=1))
    else:
        for p in out:
            print(f"{p.case_id}: method {p.method}, {p.corner}, input {p.in_edge} -> output {p.out_edge}: "
                  f"{p.delay_ns:.6f} ns")
    return 0


def _monitor(a, argv) -> int:
    """usable-droop monitor: the study's job (usable_droop.study.job); prints study.md. Exit 0 when the
    study ran to its end (the report's Verdict section says whether its checks passed), 1 when it
    stopped on an error, 2 for a refused request."""
    from . import job
    from .study import job as sj
    if a.sample not in sj.SAMPLES:
        print(f"usable-droop: refused: --sample {a.sample!r} is not one of {sj.SAMPLES}", file=sys.stderr)
        return EXIT_REFUSED
    corners = tuple(c for c in (a.corners or "").split(",") if c) or None
    known = list(config.load()["corners"])
    bad = [c for c in corners or () if c not in known]
    if bad:
        print(f"usable-droop: refused: corner(s) {bad} are not among {known}", file=sys.stderr)
        return EXIT_REFUSED
    kinds = ("plain", "extracted-where-passed")
    if a.netlists not in kinds:
        print(f"usable-droop: refused: --netlists {a.netlists!r} is not one of {kinds}", file=sys.stderr)
        return EXIT_REFUSED
    stages = tuple(x.strip() for x in (a.stages or "").split(",") if x.strip()) or None
    req = sj.StudyRequest(out=Path(a.out), sample=a.sample, corners=corners, kind=a.netlists, stages=stages,
                          jobs=a.jobs if a.jobs is not None else min(8, job.cores()), keep_raw=a.keep_raw,
                          command="usable-droop " + shlex.join(argv),
                          **({"chains": Path(a.chains)} if a.chains else {}))
    try:
        sj.run_study(req)
    except Exception as e:  # noqa: BLE001 - the job's error with its message, and its traceback in the folder
        tb = Path(req.out) / "traceback.txt"
        Path(req.out).mkdir(parents=True, exist_ok=True)
        tb.write_text(traceback.format_exc())
        print(f"usable-droop: the study stopped: {type(e).__name__}: {e} (details: {tb})", file=sys.stderr)
        return 1
    print((Path(req.out) / "study.md").read_text())
    return 0


def cell_list(text: str) -> list[str]:
    """The cells of --cells: 'all' (the project's roster) or names, each with or without the library's
    prefix (lpflow_isobufsrc_1 or sky130_fd_sc_hd__lpflow_isobufsrc_1)."""
    from . import kit as kitmod
    names = [c.strip() for c in text.split(",") if c.strip()]
    out = []
    for c in names:
        if c == "all":
            out += kitmod.SPEC_CELLS
        else:
            out.append(c if c.startswith(kitmod.LIBRARY + "__") else f"{kitmod.LIBRARY}__{c}")
    return out


def _window(req, a) -> None:
    """A window of each cell's own grid: slices of its refined axes and a supply count. The request's
    checks (run_job) refuse a window that leaves a cell fewer than two points on an axis."""
    from . import sweep
    given = {k: v for k, v in (("--slews", a.slews), ("--loads", a.loads), ("--supply-count", a.supply_count))
             if v is not None}
    req.window = sweep.Window(_slice(a.slews, "--slews"), _slice(a.loads, "--loads"), a.supply_count, given)


def _slice(text: str | None, what: str) -> slice | None:
    from .job import Refusal
    if not text:
        return None
    try:
        lo, hi = text.split(":")
        return slice(int(lo) if lo else None, int(hi) if hi else None)
    except ValueError:
        raise Refusal(f"{what} {text!r} is not a slice START:STOP") from None


if __name__ == "__main__":
    sys.exit(main())
