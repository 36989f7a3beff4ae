"""How long an input must be held before an edge for the edge's delay and transition to stop moving: the
history effect of each roster arc (at tt, plain netlist, nominal supply), a lesson for the course.

For each arc and output edge, at a few points of its refined grid (the smallest slew with the smallest,
the middle and the largest load, and the largest slew with the smallest load): the measured input edge
follows the opposite input edge after a hold H (from the end of that edge's ramp to the start of the
measured one; H in HOLDS_NS), and is also run from the DC operating point with the input at its
starting value (ngspice's own, at t = 0: the settled state). Delay and transition are measured as the
sweep measures them (usable_droop.measurement), at a fixed 0.5 ps largest step in every run, so that
the step is the same in the runs compared. A hold after which the output has not yet settled within
the sweep's settle_frac of its rail when the measured edge starts is recorded as such, not measured. The
figure is each hold's difference from the settled value.

    python3 benchmarks/history_effect.py [--jobs N] [--cells a,b] [--out DIR]

Writes DIR/history_effect.csv (one row per arc, point, output edge and hold), DIR/history_effect.png
(delay difference against hold, a panel per arc) and prints, per arc, the largest difference at the
shortest hold and at each hold.
"""
from __future__ import annotations

import argparse
import csv
import time
from pathlib import Path

import numpy as np

from usable_droop import config, decks, kit as kitmod, runs, sweep
from usable_droop.arcs import arc_name
from usable_droop.measurement import MeasureError, delay_and_transition, edge

HOLDS_NS = [0.25, 0.5, 1.0, 2.0, 5.0, 10.0, 30.0]
STEP_S = 0.5e-12     # a fixed largest step: 1 ps kept delays within 0.24% of 0.1 ps (kit and tool facts)


def _points(b: sweep.Bench) -> list[tuple[float, float]]:
    s, c = b.slews, b.loads
    return [(float(s[0]), float(c[0])), (float(s[0]), float(c[len(c) // 2])), (float(s[0]), float(c[-1])),
            (float(s[-1]), float(c[0]))]


def _deck(d: decks.ArcDeck, blocks: list[str], first_pwl: str, first_load: float) -> str:
    return decks.render("spice", "arc.sp", cell=d.cell, kind=d.kind, related_pin=d.related_pin, pin=d.pin,
                        corner=d.corner, rail=d.hook.swept.upper(), supply=decks.fmt(d.supply), models=d.models(),
                        netlist=d.netlist, temperature=decks.fmt(d.temperature), pwl0=first_pwl,
                        load0=decks.fmt(first_load * d.cap_scale), rails=d.rails_text(), ports=d.hook.port_line(),
                        subckt=d.subckt, points="\n".join(blocks))


def one(task, arcs: list[str] | None = None, holds: list[float] | None = None, points: int | None = None
        ) -> list[dict]:
    """The rows of one cell (every arc, hold and point; `arcs`, `holds`, `points` take part of them)."""
    cell, folder = task
    holds = HOLDS_NS if holds is None else holds
    kit = kitmod.find_kit()
    b = sweep.prepare(sweep.Spec(kit, "tt", cell, "plain"), Path(folder))
    h = b.header
    fr = [float(f) for f in config.sweep()["fractions"]]
    lo, hi = h.slew_lower_threshold_pct_rise / 100, h.slew_upper_threshold_pct_rise / 100
    rows = []
    for ai, arc in enumerate(b.cell_arcs):
        if arcs is not None and arc_name(arc) not in arcs:
            continue
        d = sweep.arc_deck(arc, b, float(b.supplies[0]))
        v = d.input_swing()
        rails = d.rail_values()
        out_rail = b.kit_cell.related_power[arc.pin].lower()
        vlow, vhigh = rails["vgnd"], rails[out_rail]
        runs_ = []       # (slew, load, measured input direction, hold or None, pwl, t_start, t_stop)
        for s, c in _points(b)[:points]:
            tr = s * d.ramp_factor * d.time_scale
            tail = tr + 3e-9 + 60e-9 * c * d.cap_scale / 1e-12
            for in_dir in (+1, -1):
                a, z = (0.0, v) if in_dir > 0 else (v, 0.0)        # the measured edge goes from a to z
                t0 = d.t0
                runs_.append((s, c, in_dir, None, [(0, a), (t0, a), (t0 + tr, z)], t0, t0 + tail))
                for hold in holds:
                    # the opposite edge first (from z to a, starting from the DC point at z), then the hold
                    t1 = t0 + tr + hold * 1e-9
                    runs_.append((s, c, in_dir, hold, [(0, z), (t0, z), (t0 + tr, a), (t1, a), (t1 + tr, z)], t1,
                                  t1 + tail))
        blocks = []
        for k, (s, c, in_dir, _, knots, _, t_stop) in enumerate(runs_):
            pwl = " ".join(f"{decks.fmt(t)} {decks.fmt(x)}" for t, x in knots)
            blocks.append(decks.render("spice", "point.sp", index=k, edge="rise" if in_dir > 0 else "fall",
                                       slew=decks.fmt(s), load=decks.fmt(c),
                                       th=decks.fmt(t_stop), pwl=pwl, cl=decks.fmt(c * d.cap_scale),
                                       tstop=decks.fmt(t_stop), tmax=decks.fmt(STEP_S), raw="h.raw").rstrip())
        first = " ".join(f"{decks.fmt(t)} {decks.fmt(x)}" for t, x in runs_[0][4])
        plots = runs.run_deck(_deck(d, blocks, first, runs_[0][1]), Path(folder) / arc.folder, len(runs_), raw="h.raw")
        settled = {}
        for (s, c, in_dir, hold, _, t_start, t_stop), pl in zip(runs_, plots):
            try:
                e = edge(pl.time, pl["v(in)"], pl["v(out)"], pl["i(vin)"], t_start, t_stop, v, vlow, vhigh, in_dir,
                         (h.input_threshold_pct_rise if in_dir > 0 else h.input_threshold_pct_fall) / 100, fr,
                         config.sweep()["settle_frac"])
            except MeasureError as err:
                if hold is None:
                    raise
                rows.append(dict(cell=cell, arc=arc_name(arc), slew_ns=s, load_pf=c, output_edge="",
                                 hold_ns=hold, delay_ps=float("nan"), transition_ps=float("nan"),
                                 delay_minus_settled_ps=float("nan"), delay_minus_settled_pct=float("nan"),
                                 transition_minus_settled_pct=float("nan"), note=f"not measured: {err}"))
                continue
            oe = "rise" if e.out_dir > 0 else "fall"
            dl, tn = delay_and_transition(e.times, fr, e.out_dir, 0.5, lo, hi, h.slew_derate_from_library)
            key = (s, c, in_dir)
            if hold is None:
                settled[key] = (dl, tn)
            ref = settled[key]
            rows.append(dict(cell=cell, arc=arc_name(arc), slew_ns=s, load_pf=c, output_edge=oe,
                             hold_ns="settled" if hold is None else hold, delay_ps=dl * 1e12,     # edge() times are s
                             transition_ps=tn * 1e12,
                             delay_minus_settled_ps=(dl - ref[0]) * 1e12 if hold is not None else 0.0,
                             delay_minus_settled_pct=100 * (dl / ref[0] - 1) if hold is not None else 0.0,
                             transition_minus_settled_pct=100 * (tn / ref[1] - 1) if hold is not None else 0.0,
                             note=""))
    return rows


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--cells", default=",".join(kitmod.SPEC_CELLS))
    ap.add_argument("--out", default="build/history_effect")
    a = ap.parse_args()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cells = [c if c.startswith(kitmod.LIBRARY) else f"{kitmod.LIBRARY}__{c}" for c in a.cells.split(",")]
    started = time.strftime("%Y-%m-%dT%H:%M:%S")
    rows = [r for part in runs.pool_map(one, [(c, str(out / c)) for c in cells], a.jobs) for r in part]
    with open(out / "history_effect.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    from matplotlib.figure import Figure
    arcs = list(dict.fromkeys((r["cell"], r["arc"]) for r in rows))
    fig = Figure(figsize=(11, 2.6 * ((len(arcs) + 2) // 3)))
    for k, (cell, arc) in enumerate(arcs):
        ax = fig.add_subplot((len(arcs) + 2) // 3, 3, k + 1)
        series = {}
        for r in rows:
            if (r["cell"], r["arc"]) == (cell, arc) and r["hold_ns"] != "settled":
                if not np.isfinite(r["delay_minus_settled_pct"]):
                    continue
                series.setdefault((r["slew_ns"], r["load_pf"], r["output_edge"]), []).append(
                    (r["hold_ns"], r["delay_minus_settled_pct"]))
        for (s, c, oe), pts in series.items():
            ax.semilogx(*zip(*pts), marker=".", label=f"{oe}, {s:.3g} ns, {c:.3g} pF")
        ax.axhline(0, color="k", lw=0.5)
        ax.set_title(f"{cell.split('__')[1]} {arc}", fontsize=8)
        ax.set_xlabel("hold before the edge (ns)", fontsize=7)
        ax.set_ylabel("delay - settled (%)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.legend(fontsize=5)
    fig.suptitle(f"history effect at tt, plain, nominal supply (benchmarks/history_effect.py, {started})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "history_effect.png", dpi=90)
    print(f"history_effect.py, started {started}: delay of each output edge after a hold, minus the settled "
          f"delay (from the DC operating point), worst over the points, % (ps)\n")
    print("| cell | arc | " + " | ".join(f"{x:g} ns" for x in HOLDS_NS) + " |")
    print("|---|---|" + "---|" * len(HOLDS_NS))
    for cell, arc in arcs:
        cells_ = []
        for hold in HOLDS_NS:
            rs = [r for r in rows if (r["cell"], r["arc"], r["hold_ns"]) == (cell, arc, hold)
                  and np.isfinite(r["delay_minus_settled_pct"])]
            if not rs:
                cells_.append("not settled")
                continue
            w = max(rs, key=lambda r: abs(r["delay_minus_settled_pct"]))
            gone = sum(1 for r in rows if (r["cell"], r["arc"], r["hold_ns"]) == (cell, arc, hold)) - len(rs)
            cells_.append(f"{w['delay_minus_settled_pct']:+.2f}% ({w['delay_minus_settled_ps']:+.2f} ps, "
                          f"{w['output_edge']})" + (f", {gone} not settled" if gone else ""))
        print(f"| {cell.split('__')[1]} | {arc} | " + " | ".join(cells_) + " |")


if __name__ == "__main__":
    main()
