"""The unseen-point reference runs (usable_droop.checks.reference) against a much finer fixed step, and
what they cost against the runs they replace (a fixed 0.5 ps step over a window of 80 ns per pF).

For each roster cell (its first arc, plain netlist) at tt and ss, nominal supply, at five points that no
table uses (the first and last unseen slew x the first and last unseen load, and the middle one): the
reference as the checks run it (probe, then the fitted window and step), the same windows at a fixed
step of min(0.1 ps, the fitted step / 10) (the truth here), and the old runs. Each crossing time of both
output edges is compared with the truth; the figure is the worst ratio of the error to a tenth of the
specification's unseen-point bound (0.5% or 0.2 ps, whichever is larger): at most 1 is within it.

    python3 benchmarks/reference_accuracy.py [--jobs N] [--cells a,b] [--corners tt,ss] [--skip-old] [--out DIR]

Prints one Markdown row per cell and corner and writes them to DIR/reference_accuracy.json.
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

import numpy as np

from usable_droop import config, kit as kitmod, runs, sweep
from usable_droop.checks import reference as ref
from usable_droop.tables import unseen_axis

FINE_S = 0.1e-12
OLD_S = 0.5e-12


def sample(b: sweep.Bench) -> list[tuple[float, float]]:
    s, c = unseen_axis(b.slews), unseen_axis(b.loads)
    pts = [(s[0], c[0]), (s[0], c[-1]), (s[-1], c[0]), (s[-1], c[-1]), (s[len(s) // 2], c[len(c) // 2])]
    return [(float(a), float(b_)) for a, b_ in pts]


def _cpu(fn):
    c0, t0 = runs._cpu_now(), time.monotonic()
    r = fn()
    return r, runs._cpu_now() - c0, time.monotonic() - t0


def worst_ratio(got, truth) -> tuple[float, float, float]:
    """(worst ratio to a tenth of the bound over every crossing, worst relative error of the 50% time,
    worst absolute error in ps) over the points' two halves."""
    lim = config.limits()
    worst, rel50, absw = 0.0, 0.0, 0.0
    k50 = [round(f, 12) for f in config.sweep()["fractions"]].index(0.5)
    for g, t in zip(got, truth):
        for gh, th in zip(g, t):
            err = np.abs(gh.times - th.times)
            allowed = np.maximum(lim["unseen_rel"] * np.abs(th.times), lim["unseen_abs_ns"]) / 10
            worst = max(worst, float(np.max(err / allowed)))
            rel50 = max(rel50, float(err[k50] / abs(th.times[k50])))
            absw = max(absw, float(np.max(err)) * 1e3)
    return worst, rel50, absw


def one(task) -> dict:
    cell, corner, folder, skip_old = task
    kit = kitmod.find_kit()
    b = sweep.prepare(sweep.Spec(kit, corner, cell, "plain"), Path(folder))
    arc = b.cell_arcs[0]
    deck = sweep.arc_deck(arc, b, float(b.supplies[0]))
    h = b.header
    thr = (h.input_threshold_pct_rise / 100, h.input_threshold_pct_fall / 100)
    slew = (h.slew_lower_threshold_pct_rise / 100, h.slew_upper_threshold_pct_rise / 100)
    fr = [float(f) for f in config.sweep()["fractions"]]
    pts = sample(b)
    new, cpu_new, wall_new = _cpu(lambda: ref.run_reference(deck, pts, fr, Path(folder) / "new", thr, slew))
    plans = ref.probed_plans(deck, pts, Path(folder) / "probe", thr, slew)
    fine_plans = [ref.Plan(p.half, min(FINE_S, p.tmax / 10)) for p in plans]
    fine = ref.run_pass(deck, pts, fr, Path(folder) / "fine", thr, fine_plans, config.sweep()["settle_frac"])
    old_plans = [ref.Plan(ref._half_guess(deck, s, c), OLD_S) for s, c in pts]
    try:         # the old runs' window could be too short for an edge (it had no probe)
        if skip_old:
            raise ref.ReferenceError("not run (--skip-old)")
        old, cpu_old, wall_old = _cpu(lambda: ref.run_pass(deck, pts, fr, Path(folder) / "old", thr, old_plans, 0.05))
        w_old, r_old, a_old = worst_ratio(old, fine)
        old_note = ""
    except (runs.RunError, ref.ReferenceError) as e:
        cpu_old = wall_old = w_old = r_old = a_old = float("nan")
        old_note = f"the old runs could not run: {str(e).splitlines()[0][:160]}"
    w_new, r_new, a_new = worst_ratio(new, fine)
    return dict(cell=cell, corner=corner, arc=arc.name, points=pts, worst_ratio_new=w_new, rel50_new=r_new,
                abs_ps_new=a_new, worst_ratio_old=w_old, rel50_old=r_old, abs_ps_old=a_old, cpu_new_s=cpu_new,
                cpu_old_s=cpu_old, wall_new_s=wall_new, wall_old_s=wall_old, old_note=old_note,
                steps_new=[round(2 * p.half / p.tmax) for p in plans],
                steps_old=[round(2 * p.half / p.tmax) for p in old_plans])


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--cells", default=",".join(kitmod.SPEC_CELLS))
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--out", default="build/reference_accuracy")
    ap.add_argument("--skip-old", action="store_true", help="do not run the old runs (their cost and accuracy)")
    a = ap.parse_args()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cells = [c if c.startswith(kitmod.LIBRARY) else f"{kitmod.LIBRARY}__{c}" for c in a.cells.split(",")]
    tasks = [(c, k, str(out / f"{c}.{k}"), a.skip_old) for c in cells for k in a.corners.split(",")]
    started = time.strftime("%Y-%m-%dT%H:%M:%S")
    rows = runs.pool_map(one, tasks, a.jobs)
    (out / "reference_accuracy.json").write_text(json.dumps({"started": started, "rows": rows}, indent=1))
    print(f"reference_accuracy.py, started {started}; ratio: worst error over every crossing / a tenth of the "
          f"bound (0.5% or 0.2 ps) against a fixed step of min(0.1 ps, fitted / 10)\n")
    print("| cell | corner | arc | new: ratio | new: worst 50% error | old: ratio | new CPU s | old CPU s | "
          "steps a point, new | steps a point, old | note |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        print(f"| {r['cell'].split('__')[1]} | {r['corner']} | {r['arc']} | {r['worst_ratio_new']:.3f} | "
              f"{100 * r['rel50_new']:.3f}% | {r['worst_ratio_old']:.3f} | {r['cpu_new_s']:.1f} | {r['cpu_old_s']:.1f} | "
              f"{min(r['steps_new'])}-{max(r['steps_new'])} | {min(r['steps_old'])}-{max(r['steps_old'])} | "
              f"{r['old_note']} |")


if __name__ == "__main__":
    main()
