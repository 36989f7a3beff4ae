"""usable-droop command line: `run` (characterise and check), `monitor` (the study), `predict` (the delay
of chain cases by a named predictor), `compare` (the predictors judged on a case set).

Exit codes, one set for every command (usable_droop.commands): 0 the command ran to its end (the
report's first line, or the output, gives the verdict); 1 it failed (a check could not run, or some
case could not be predicted; the previous results stay in place, and the error is in INCOMPLETE and
traceback.txt of the folder); 2 the request was refused before anything was written or removed (one
line on standard error, no traceback); 3 the sweep stopped as asked (--stop-after-units) and can be
resumed; 130 interrupted (Ctrl-C), 143 terminated (SIGTERM), each with one line.
"""
from __future__ import annotations

import argparse
import shlex
import sys
from contextlib import nullcontext
from pathlib import Path

from . import __version__, config
from .commands import (EXIT_FAILED, EXIT_INTERRUPTED, EXIT_OK, EXIT_REFUSED, EXIT_STOPPED, EXIT_TERMINATED, Refusal,
                       Terminated, stop_on_sigterm)


class Parser(argparse.ArgumentParser):
    """argparse with a bad argument refused in one line (exit 2), as every other refusal."""

    def error(self, message):
        raise Refusal(f"{self.prog}: {message}")


def parser() -> argparse.ArgumentParser:
    ap = Parser(prog="usable-droop", description="Characterise sky130_fd_sc_hd lpflow cells with ngspice across "
                "supply voltage, and study how supply noise becomes delay.",
                epilog="exit codes: 0 ran to its end, 1 failed, 2 refused, 3 stopped as asked, 130 interrupted, "
                       "143 terminated")
    ap.add_argument("--version", action="version", version=f"usable-droop {__version__}")
    sub = ap.add_subparsers(dest="cmd", parser_class=Parser)
    r = sub.add_parser("run", help="characterise and check (no options: the project's default job)")
    d = config.load()["default_job"]
    r.add_argument("--cell", action="append", help=f"kit cell name, repeatable (default {d['cell']})")
    r.add_argument("--cells", help="comma-separated kit cell names, with or without the library's prefix, or "
                                   "'all' for every cell of the project's roster")
    r.add_argument("--any-cell", action="store_true", help="allow a kit cell that is not on the project's roster")
    r.add_argument("--corner", default=d["corner"],
                   help=f"model corner (default {d['corner']}; built: {', '.join(config.load()['build']['corners_built'])})")
    r.add_argument("--kind", action="append", help="netlist kind, plain or extracted, repeatable (default both)")
    r.add_argument("--out", default="build", help="output folder: new, empty, or one this tool made; one run at a "
                                                  "time (default build)")
    r.add_argument("--jobs", type=int, default=None,
                   help="worker processes, 1 to the cores this process may use (default: those cores, at most 8)")
    r.add_argument("--slews", help="a slice START:STOP of the refined slew axis (default: all of it)")
    r.add_argument("--loads", help="a slice START:STOP of the refined load axis (default: all of it)")
    r.add_argument("--supply-count", type=int, help="supply values from nominal down the configured span (2 to "
                                                    "one per finest step of the study's dip amplitudes)")
    r.add_argument("--checks", default=",".join(_checks()), help="comma-separated checks to run (default: all)")
    r.add_argument("--keep-raw", action="store_true", help="keep ngspice's raw files (deleted once measured)")
    r.add_argument("--stop-after-units", type=int, metavar="N",
                   help="stop the sweep after N units have run; the same command resumes it")
    r.add_argument("--quiet", action="store_true", help="no progress lines on standard error")
    p = sub.add_parser("predict", help="the delay of chain cases (JSON) by a named predictor")
    p.add_argument("case", help="a chain case file: one case or a list of cases (README, 'The study')")
    p.add_argument("--method", required=True, help="the predictor: a (stepping through the stored waveforms), "
                   "b (H0, the DC sensitivity, from the same side files) or c (the direct transient)")
    p.add_argument("--waveforms", help="methods a and b: the folder of the chain cells' side files (a "
                   "`usable-droop run` output folder, or its waveforms/ folder)")
    p.add_argument("--json", action="store_true", help="print the predictions as JSON")
    p.add_argument("--kind", default="plain", help="netlists of the cells: plain (default), extracted, or "
                   "extracted-where-passed (extracted where the cell's extracted arc passed every gate)")
    p.add_argument("--work", help="folder for the runs, one folder per case: new, empty, or one this tool made "
                                  "(default: a temporary folder, removed at the end)")
    p.add_argument("--jobs", type=int, default=None, help="worker processes, one case each at a time (default: "
                                                          "the cores, at most 8)")
    p.add_argument("--quiet", action="store_true", help="no progress lines on standard error")
    c = sub.add_parser("compare", help="methods a and b against the direct transient on a set of chain cases: "
                       "method a's gate per corner, H0's DC check, histograms")
    c.add_argument("case", nargs="+", help="chain case files (the list form), e.g. tests/cases/study/unseen_tt.json")
    c.add_argument("--waveforms", required=True, help="the folder of the chain cells' side files (a `usable-droop "
                   "run` output folder, or its waveforms/ folder)")
    c.add_argument("--reference", action="append", help="a file of committed method-(c) delays of the cases, "
                   "checked against the fresh runs (repeatable)")
    c.add_argument("--first", type=int, help="only the first N cases of each corner (CI's sample)")
    c.add_argument("--dc-count", type=int, help="the first N cases of each corner get H0's DC check (default: "
                   "project.toml [study.caseset] dc_count)")
    c.add_argument("--kind", default="plain", help="netlists of the cells: plain (default) or extracted")
    c.add_argument("--out", default="build/compare", help="output folder: new, empty, or one this tool made "
                                                          "(default build/compare)")
    c.add_argument("--jobs", type=int, default=None, help="worker processes (default: the cores, at most 8)")
    c.add_argument("--quiet", action="store_true", help="no progress lines on standard error")
    m = sub.add_parser("monitor", help="the monitor study: dips and bumps, dVX against Vnoise, the checks")
    m.add_argument("--sample", default="full", help="full (the whole sweep at tt, ff and ss) or ci (the fixed "
                                                    "small sample CI runs)")
    m.add_argument("--corners", help="comma-separated corners (default: those of the sample)")
    m.add_argument("--out", default="build/study", help="output folder: new, empty, or one this tool made "
                                                        "(default build/study)")
    m.add_argument("--jobs", type=int, default=None, help="worker processes (default: the cores, at most 8)")
    m.add_argument("--chains", help="chain case file of quiet chains timed by OpenSTA "
                                    "(default tests/cases/study/quiet_chains.json)")
    m.add_argument("--stages", help="the delay line's stages, comma-separated lpflow_clkinvkapwr cells "
                   "(default: project.toml [study.monitor] stages, three lpflow_clkinvkapwr_1)")
    m.add_argument("--netlists", default="plain", help="plain (default), or extracted-where-passed: a cell "
                   "uses its extracted netlist where its extracted arc passed every gate (its Liberty in libs/)")
    m.add_argument("--keep-raw", action="store_true", help="keep ngspice's raw files")
    m.add_argument("--quiet", action="store_true", help="no progress lines on standard error")
    return ap


def _checks():
    from .job import CHECKS
    return CHECKS


def _say(text: str) -> None:
    print(f"usable-droop: {text}", file=sys.stderr, flush=True)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    stop_on_sigterm()
    try:
        try:
            ap = parser()
            a = ap.parse_args(argv)
            if a.cmd is None:
                ap.print_usage(sys.stderr)
                _say("refused: no command given; the commands are run, monitor, predict and compare (--help says more)")
                return EXIT_REFUSED
            return {"run": _run, "predict": _predict, "monitor": _monitor, "compare": _compare}[a.cmd](a, argv)
        except Refusal as e:
            _say(f"refused: {e}")
            return EXIT_REFUSED
    except Terminated:
        _say("terminated (SIGTERM); the folder's INCOMPLETE says what was started, and its previous results "
             "stand as they were")
        return EXIT_TERMINATED
    except KeyboardInterrupt:
        _say("interrupted (Ctrl-C); the folder's INCOMPLETE says what was started, and its previous results "
             "stand as they were")
        return EXIT_INTERRUPTED


def _failed(what: str, e: BaseException, out: Path | None) -> int:
    """One line for a command that failed; the traceback is in the folder's traceback.txt when the
    command wrote it there."""
    tb = Path(out) / "traceback.txt" if out is not None else None
    first = str(e).strip().splitlines()[0] if str(e).strip() else ""
    _say(f"{what}: {type(e).__name__}: {first}" + (f" (details: {tb})" if tb is not None and tb.is_file() else "")
         + "; the previous results stand as they were")
    return EXIT_FAILED


def _run(a, argv) -> int:
    from . import job
    d = config.load()["default_job"]
    cells = list(a.cell or [])
    if a.cells is not None:
        listed = cell_list(a.cells)
        if not listed:
            raise Refusal(f"--cells {a.cells!r} names no cell")
        cells += listed
    req = job.JobRequest(cells=list(dict.fromkeys(cells)) or [d["cell"]], corner=a.corner,
                         kinds=a.kind or list(d["kinds"]), out=a.out, jobs=a.jobs,
                         checks=tuple(c for c in a.checks.split(",") if c), keep_raw=a.keep_raw,
                         stop_after=a.stop_after_units, any_cell=a.any_cell, progress=not a.quiet,
                         command="usable-droop " + shlex.join(argv))
    if a.slews or a.loads or a.supply_count is not None:
        _window(req, a)
    try:
        job.run_job(req)
    except (Refusal, KeyboardInterrupt):
        raise
    except Exception as e:  # noqa: BLE001 - every other error ends the job with its message, not a traceback
        from .sweep import SweepStopped
        if isinstance(e, SweepStopped):
            _say(str(e))
            return EXIT_STOPPED
        return _failed("the job stopped", e, req.out if Path(str(req.out)).is_absolute() else None)
    print((Path(req.out) / "report.md").read_text())
    return EXIT_OK


def _predict_task(item) -> dict:
    """One case in a pool worker: {'ok': True, 'prediction': ...} or {'ok': False, 'case', 'reason'}."""
    from .study.predictors import Context, predict
    case, method, work, kind, kit, waveforms = item
    try:
        return {"ok": True, "prediction": predict(case, method, Context(work, kind=kind, kit=kit,
                                                                        waveforms=waveforms)).as_json()}
    except Exception as e:  # noqa: BLE001 - a case that fails is reported by id; the others go on
        return {"ok": False, "case": case.id, "reason": f"{type(e).__name__}: {e}".splitlines()[0]}


def _predict(a, argv) -> int:
    """usable-droop predict CASE.json --method NAME [--json]: one line (or one JSON object) per case,
    the chain delay in ns. Every case is checked before any runs; the cases run in a pool, each in a
    folder of its own; a case that fails is named with its reason while the others complete (exit 1)."""
    import json
    from . import folders, runs
    from .commands import workers
    from .kit import KitError, find_kit
    from .study import cases
    from .study.predictors import Context, PredictError, check_case, require
    try:
        found, listed = cases.load_cases(a.case)
    except cases.CaseError as e:
        raise Refusal(str(e)) from None
    try:
        require(a.method)                   # before the kit is looked for: a refusal runs nothing
    except PredictError as e:
        raise Refusal(str(e)) from None
    from .study.cells import CHOICES
    if a.kind not in CHOICES:
        raise Refusal(f"--kind {a.kind!r} is not one of {CHOICES}")
    jobs, notices = workers(a.jobs)
    try:
        kit = find_kit()
    except KitError as e:
        raise Refusal(str(e)) from None
    if a.work is not None:
        folders.check_folder(a.work, "work folder")
    waveforms = _waveforms_folder(a.waveforms) if a.waveforms is not None else None
    for c in found:
        try:
            check_case(c, a.method, Context(Path("."), kind=a.kind, kit=kit, waveforms=waveforms))
        except PredictError as e:
            raise Refusal(str(e)) from None
    for n in notices:
        _say(n)
    record = f"usable-droop predict: command: usable-droop {shlex.join(argv)}\ncases: {', '.join(c.id for c in found)}"
    place = folders.OwnFolder(a.work, record, "work folder", building=False) if a.work is not None else \
        folders.TemporaryFolder("usable-droop-predict-")
    try:
        with place, (place.ending() if a.work is not None else nullcontext()):
            with runs.watching(None if a.quiet else "predict"):
                done = runs.pool_map(_predict_task, [(c, a.method, place.path, a.kind, kit, waveforms) for c in found],
                                     jobs)
    except (Refusal, KeyboardInterrupt):
        raise
    except Exception as e:  # noqa: BLE001 - the error's first line; its traceback in the work folder
        return _failed("the predictions stopped", e, place.path if a.work is not None else None)
    failed = [r for r in done if not r["ok"]]
    got = [r["prediction"] for r in done if r["ok"]]
    if a.work is None:                   # the temporary folder is gone: name nothing in it
        for p in got:
            p.pop("deck", None)
    if a.json:
        data = [r["prediction"] if r["ok"] else {"case": r["case"], "method": a.method, "error": r["reason"]}
                for r in done]
        print(json.dumps(data if listed else data[0], indent=1))
    else:
        for p in got:
            print(f"{p['case']}: method {p['method']}, {p['corner']}, input {p['in_edge']} -> output {p['out_edge']}: "
                  f"{p['delay_ns']:.6f} ns")
    for r in failed:
        _say(f"case {r['case']} failed: {r['reason']}")
    if failed:
        _say(f"{len(failed)} of {len(done)} cases failed; the others are above")
        return EXIT_FAILED
    return EXIT_OK


def _waveforms_folder(text: str) -> Path:
    p = Path(text)
    if not p.is_dir():
        raise Refusal(f"--waveforms {text}: no such folder")
    return p.resolve()


def _compare(a, argv) -> int:
    """usable-droop compare CASES.json --waveforms DIR: the predictors judged on the cases (study.compare);
    prints compare.md. Exit 0 when every case ran (the report's first line gives method a's verdict per
    corner), 1 when a run failed, 2 for a refused request."""
    from .study import compare
    req = compare.CompareRequest(cases=[Path(x) for x in a.case], waveforms=a.waveforms, out=Path(a.out), kind=a.kind,
                                 jobs=a.jobs, reference=[Path(x) for x in a.reference or []], first=a.first,
                                 dc_count=a.dc_count, progress=not a.quiet,
                                 command="usable-droop " + shlex.join(argv))
    try:
        compare.run_compare(req)
    except (Refusal, KeyboardInterrupt):
        raise
    except Exception as e:  # noqa: BLE001 - the error's first line; its traceback in the folder
        return _failed("the comparison stopped", e, req.out if req.out.is_absolute() else None)
    print((req.out / "compare.md").read_text())
    return EXIT_OK


def _monitor(a, argv) -> int:
    """usable-droop monitor: the study's job (usable_droop.study.job); prints study.md. Exit 0 when the
    study ran to its end (the report's Verdict section says whether its checks passed), 1 when it
    stopped on an error (the previous study stays in place), 2 for a refused request."""
    from .study import job as sj
    corners = tuple(c.strip() for c in a.corners.split(",") if c.strip()) if a.corners is not None else None
    stages = tuple(x.strip() for x in a.stages.split(",") if x.strip()) if a.stages is not None else None
    req = sj.StudyRequest(out=a.out, sample=a.sample, corners=corners, kind=a.netlists, stages=stages,
                          jobs=a.jobs, keep_raw=a.keep_raw, command="usable-droop " + shlex.join(argv),
                          progress=not a.quiet, **({"chains": Path(a.chains)} if a.chains is not None else {}))
    try:
        sj.run_study(req)
    except (Refusal, KeyboardInterrupt):
        raise
    except Exception as e:  # noqa: BLE001 - the job's error with its message, and its traceback in the folder
        return _failed("the study stopped", e, req.out if Path(str(req.out)).is_absolute() else None)
    print((Path(req.out) / "study.md").read_text())
    return EXIT_OK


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
    if not text:
        return None
    try:
        lo, hi = text.split(":")
        return slice(int(lo) if lo else None, int(hi) if hi else None)
    except ValueError:
        raise Refusal(f"{what} {text!r} is not a slice START:STOP") from None


if __name__ == "__main__":
    sys.exit(main())
