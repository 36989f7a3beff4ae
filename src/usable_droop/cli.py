"""usable-droop command line."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import config


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="usable-droop")
    sub = ap.add_subparsers(dest="cmd")
    r = sub.add_parser("run", help="characterise and check (default: the project's default job)")
    d = config.load()["default_job"]
    r.add_argument("--cell", action="append", help=f"kit cell name (default {d['cell']})")
    r.add_argument("--corner", default=d["corner"], choices=sorted(config.load()["corners"]))
    r.add_argument("--kind", action="append", choices=["plain", "extracted"], help="netlist kind (default both)")
    r.add_argument("--out", default="build")
    r.add_argument("--jobs", type=int, default=min(8, len(os.sched_getaffinity(0))),
                   help="worker processes (default: the cores this process may use, at most 8)")
    r.add_argument("--slews", help="a slice START:STOP of the refined slew axis (default: all of it)")
    r.add_argument("--loads", help="a slice START:STOP of the refined load axis (default: all of it)")
    r.add_argument("--supply-count", type=int, help="supply values from nominal down the configured span")
    r.add_argument("--checks", default="kit,library,unseen,playback,timed_path",
                   help="comma-separated checks to run (default: all)")
    a = ap.parse_args(argv)
    if a.cmd in (None, "run"):
        if a.cmd is None:
            a = r.parse_args([])
        from .job import run_job
        cells = a.cell or [d["cell"]]
        slews = loads = sup = None
        if a.slews or a.loads or a.supply_count:
            from . import kit as kitmod, sweep
            s_ax, l_ax, nominal = sweep.default_axes(kitmod.find_kit(), a.corner, cells[0])
            slews = s_ax[_slice(a.slews)] if a.slews else None
            loads = l_ax[_slice(a.loads)] if a.loads else None
            sup = sweep.supplies(nominal, a.supply_count) if a.supply_count else None
        res = run_job(cells, a.corner, a.kind or list(d["kinds"]), Path(a.out), a.jobs, slews=slews, loads=loads,
                      supply_values=sup, checks=tuple(c for c in a.checks.split(",") if c))
        print((Path(a.out) / "report.md").read_text())
        if not res.passed:
            print("usable-droop: a gate failed (see the report above)", file=sys.stderr)
            return 1
        return 0
    ap.print_help()
    return 2


def _slice(text: str) -> slice:
    try:
        lo, hi = text.split(":")
        return slice(int(lo) if lo else None, int(hi) if hi else None)
    except ValueError:
        raise SystemExit(f"usable-droop: {text!r} is not a slice START:STOP") from None


if __name__ == "__main__":
    sys.exit(main())
