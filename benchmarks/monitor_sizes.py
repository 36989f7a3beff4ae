"""What each of the monitor's size choices gives: the chosen design (project.toml [study.monitor])
against one change at a time, at tt, ff and ss. Not a test: it prints a Markdown table that the
README's "The monitor" cites.

For each design and corner, three runs of usable_droop.study.monitor:
- quiet, one clock edge: VX (at the end of the sampling window, and held) and the window;
- the sweep's largest noise (a 200 mV dip and a 200 mV bump, 200 ps flat top from the clock edge): VX,
  and VY's least value; the held VX (the greater) against VY minus the useful range's headroom;
- the paper's clock (1 GHz, 7 cycles) with Vnoise 200 mV in every other cycle from the second: the most
  charge left on CX, and the line's output, at a rising edge.

    python3 benchmarks/monitor_sizes.py [--jobs N] [--out DIR]
"""
from __future__ import annotations

import argparse
import sys
import tempfile
from dataclasses import replace
from pathlib import Path

from usable_droop import config, runs
from usable_droop.kit import find_kit
from usable_droop.study import job as sj, monitor as mon

VARIANTS = {
    "chosen": {},
    "MP1 1 um": {"wp1_um": 1.0},
    "MN1 0.42 um": {"wn1_um": 0.42},
    "CX 10 fF": {"cx_pf": 0.01},
    "CY 0.5 pF": {"cy_pf": 0.5},
}


def task(item):
    run, folder = item
    try:
        return mon.run_one(run, find_kit(), folder).as_dict()
    except mon.MonitorError as e:
        return {"error": str(e).splitlines()[0]}


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    out = Path(a.out or tempfile.mkdtemp(prefix="monitor-sizes-"))
    from usable_droop import folders                 # a folder of the tool's own: runs are removed only there
    from usable_droop.commands import Refusal
    try:
        own = folders.OwnFolder(out, "benchmarks/monitor_sizes.py", building=False)
    except Refusal as e:
        print(f"monitor_sizes.py: refused: {e}", file=sys.stderr)
        raise SystemExit(2) from None
    with own:
        measure(a, out)
        own.finished()


def measure(a, out: Path) -> None:
    base = mon.Design.from_config()
    big = sj.trapezoid(0.0, 0.2, 0.2)
    head = config.load()["study"]["monitor"]["vx_headroom_v"]
    items, keys = [], []
    for name, change in VARIANTS.items():
        d = replace(base, **change)
        for c in config.load()["study"]["sweep"]["corners"]:
            tag = f"{name.replace(' ', '_')}.{c}"
            items += [(mon.MonitorRun(f"{tag}.quiet", c, d, mon.Clock.single_edge()), out / tag / "quiet"),
                      (mon.MonitorRun(f"{tag}.big", c, d, mon.Clock.single_edge(), mon.Noise(big, big)), out / tag / "big"),
                      (replace(sj.clock_run(c, d, 1.0, 0.1, 0.2), id=f"{tag}.clock"), out / tag / "clock")]
            keys.append((name, c))
    res = runs.pool_map(task, items, a.jobs)
    print("| design | corner | VX quiet, end of window / held (V) | window CK->line (ps) | VX at 200+200 mV, 200 ps, "
          f"end of window / held (V) | least VY there (V) | held VX below VY - {head:g} V | most VX left at a 1 GHz "
          "edge (mV) | line output at a 1 GHz edge (V) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for k, (name, c) in enumerate(keys):
        q, b, ck = res[3 * k: 3 * k + 3]
        if any("error" in r for r in (q, b, ck)):
            print(f"| {name} | {c} | " + "; ".join(r.get("error", "") for r in (q, b, ck)) + " |||||||")
            continue
        qc, bc = q["cycles"][0], b["cycles"][0]
        left = max(x["reset_vx_v"] for x in ck["cycles"]) * 1e3
        line = max(x["reset_line_v"] for x in ck["cycles"])
        print(f"| {name} | {c} | {qc['vx_v']:.4f} / {qc['vx_held_v']:.4f} | {qc['window_ck_ps']:.1f} | "
              f"{bc['vx_v']:.4f} / {bc['vx_held_v']:.4f} | {bc['vy_min_v']:.4f} | "
              f"{'yes' if bc['vx_held_v'] < bc['vy_v'] - head else 'NO'} | {left:.2f} | {line:.3f} |")
    print(f"\nruns in {out}")


if __name__ == "__main__":
    main()
