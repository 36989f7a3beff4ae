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
    return ap


def _checks():
    from .job import CHECKS
    return CHECKS


def main(argv=None) -> int:
    from . import job
    ap = parser()
    argv = sys.argv[1:] if argv is None else list(argv)
    a = ap.parse_args(argv)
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
