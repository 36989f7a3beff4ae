#!/usr/bin/env python3
"""What a table point costs: one ngspice process per point against the project's sweep.

A benchmark script, not a test. It runs the default sweep (the project's default cell and corner, plain
netlist, the refined grid, every supply) two ways in one run, alternating:

- one process per point, the straightforward deck (benchmarks/one_point.sp): one ngspice process per
  table point, the models loaded with the model library's `.lib "<kit>/libs.tech/combined/sky130.lib.spice"
  <corner>` line, one transient at a fixed 1 ps step (`tran 1p <tstop> 0 1p`). A second row runs the
  sweep's own deck (decks.ArcDeck.text: the library's section as include lines, the per-point step of
  sweep.first_points) one process per point, so that the model loading and the step can be told apart
  from the sharing of one process by a unit's points;
- the sweep: sweep.run_unit on the units of sweep.plan, one ngspice process per arc and supply running
  every grid point with `alter` (and its re-runs), in a fresh folder so that nothing is read back; the
  arc is probed first (sweep.fit_units), as the sweep does, and the probes' cost is printed apart.

Per-point processes for the whole grid would cost hours of CPU, so they run on a fixed sample of each
supply's (slew, load) points (`--sample`, evenly strided over the slew-major list); the sweep runs the
whole grid. CPU per point is taken over what each way ran. The rounds go supply by supply: that supply's
sweep unit and its per-point sample, the order swapped each round, so that a drift in the machine's load
touches both.

CPU is the ngspice process's own, from os.wait4 in runs.run_deck (user + system, GNU time's small
process around it included). Peak memory is ngspice's own peak resident set as runs.run_deck measures
it: it runs ngspice under GNU `time -f %M` and puts the figure in RunStats.maxrss_kb (a sweep unit's
stats["maxrss_kb"] is the greatest of its runs'). Without GNU time run_deck measures no peak, and this
script stops rather than print a figure it does not have. The transient solve's time is ngspice's own
`rusage trantime` line.

`--library` instead estimates the full library's wall time with as many workers as cores: it runs
sweep.characterise_many on every roster cell (each arc sensitised from its function, usable_droop.arcs)
at every corner, both netlist kinds, or on the window given, times it, and scales it by table points to
the whole roster (every cell, arc, corner and kind). The measured figure in benchmarks/README.md was
made before the sweep could drive cells of two inputs, on the four single-input cells, and scaled. Its peak memory per ngspice process is read from the
`<name>.peak_kb` file that runs.run_deck leaves in each run folder (deck.peak_kb beside deck.log).

Usage:
    python3 benchmarks/sweep_cost.py --jobs 4 --sample 10 [--work DIR] [--json PATH]
    python3 benchmarks/sweep_cost.py --library [--json PATH]
"""
from __future__ import annotations

import argparse
import json
import os
import resource
import shutil
import string
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from usable_droop import arcs as arcs_mod, config, decks, kit as K, runs, sweep
from usable_droop.measurement import MeasureError, delay_and_transition

HERE = Path(__file__).resolve().parent
ONE_POINT = HERE / "one_point.sp"
PEAK_FILE = "deck.peak_kb"  # GNU time's %M, written by runs.run_deck beside deck.log in each run folder
KIND = "plain"
FIXED_STEP_S = 1e-12        # the table runs' step before the per-point step (tran 1p tstop 0 1p)
TARGET_RATIO = 60.0         # the issue: at least 60 times less CPU per point than one process per point
TARGET_TRAN_SHARE = 0.85    # the issue: at least 85% of the sweep's CPU in the transient solve
WAYS = ("lib_fixed", "section_step")
WAY_TITLE = {
    "lib_fixed": "one process per point, .lib line, fixed 1 ps step",
    "section_step": "one process per point, the sweep's deck (section includes, per-point step)",
    "sweep": "the sweep (one process per supply, alter between points)",
}
MIB = 1024.0                # GNU time's %M is in kB


def render(path: Path, **values) -> str:
    """A template of this folder filled as decks.render fills the project's: a placeholder without a
    value raises."""
    try:
        return string.Template(path.read_text()).substitute(**{k: str(v) for k, v in values.items()})
    except KeyError as e:
        raise decks.DeckError(f"template {path}: no value for placeholder {e}") from None


def need_gnu_time() -> str:
    """GNU time's path, as runs.run_deck finds it; stop when it is absent, since run_deck then measures
    no peak memory and this script would have none to print."""
    found = runs.gnu_time()
    if found is None:
        raise SystemExit("sweep_cost: GNU time (/usr/bin/time, or `time` on PATH, answering --version as GNU) "
                         "was not found. usable_droop.runs.run_deck measures ngspice's peak memory with it "
                         "(time -f %M), and this benchmark reports that memory, so it does not run without it. "
                         "Install GNU time (the Debian/Ubuntu package `time`) and run it again.")
    return found


def measured_kb(kb, what: str) -> int:
    """A peak memory figure (kB) that run_deck measured; stop when it is None (not measured)."""
    if kb is None:
        raise SystemExit(f"sweep_cost: no peak memory for {what}: GNU time wrote no figure "
                         f"(runs.RunStats.maxrss_kb is None)")
    return int(kb)


def peak_file_kb(path: Path) -> int:
    """ngspice's peak resident memory, kB, from a run folder's <name>.peak_kb (GNU time's -o file, whose
    last line is %M)."""
    lines = [ln.strip() for ln in Path(path).read_text().splitlines() if ln.strip()]
    if not lines or not lines[-1].isdigit():
        raise SystemExit(f"sweep_cost: {path} holds no peak memory figure (GNU time's %M)")
    return int(lines[-1])


def one_point_deck(unit: sweep.Unit, p: decks.PointSpec, raw: str) -> str:
    """The straightforward deck of one point: the unit's own bench (rails, input ramp, load, window),
    the models through the library's .lib line, two transients (one per input edge, each from the DC
    operating point) at FIXED_STEP_S."""
    d = unit.deck
    return render(ONE_POINT, cell=d.cell, kind=d.kind, related_pin=d.related_pin, pin=d.pin, corner=d.corner,
                            rail=d.hook.swept.upper(), supply=decks.fmt(d.supply), slew=decks.fmt(p.slew),
                            load=decks.fmt(p.load), model_lib=d.model_lib, netlist=d.netlist,
                            temperature=decks.fmt(d.temperature), rails=d.rails_text(), pwl_rise=d.pwl(p, "rise"),
                            pwl_fall=d.pwl(p, "fall"),
                            cl=decks.fmt(p.load * d.cap_scale), ports=d.hook.port_line(), subckt=d.subckt,
                            step=decks.fmt(FIXED_STEP_S), tstop=decks.fmt(d.t0 + p.half), raw=raw)


# ---------------------------------------------------------------------------------------------------
# One process per point (in a pool worker)

@dataclass
class PointTask:
    way: str
    supply_index: int
    point_index: int            # index into the unit's points (slew-major)
    unit: sweep.Unit
    point: decks.PointSpec
    text: str
    folder: str


def run_point(task: PointTask) -> dict:
    """One ngspice process on one point's deck; its CPU (wait4) and peak memory (GNU time, None when not
    measured; the parent stops on it), and its delays measured by the sweep's own code (None when its
    output had not settled in the window)."""
    st = runs.RunStats()
    plots = runs.run_deck(task.text, Path(task.folder), expect_plots=2, stats=st)
    (Path(task.folder) / "out.raw").unlink()
    try:
        edges = sweep.measure_point(task.unit, task.point, sweep.point_plots(plots)[0])
    except MeasureError:
        edges = None
    return dict(way=task.way, supply_index=task.supply_index, point_index=task.point_index, cpu_s=st.cpu_s,
                tran_s=st.tran_s, maxrss_kb=st.maxrss_kb, wall_s=st.wall_s, folder=task.folder,
                delays=None if edges is None else delays_of(task.unit, edges))


def delays_of(unit: sweep.Unit, edges) -> dict[str, float]:
    """Output edge 'rise'/'fall' -> delay, s, at 50% of the rail (window-independent)."""
    out = {}
    for e in edges:
        lo, hi = unit.slew_fractions
        out["rise" if e.out_dir > 0 else "fall"] = delay_and_transition(e.times, unit.fractions, e.out_dir, 0.5,
                                                                         lo, hi, unit.derate)[0]
    return out


def sample_indices(n_points: int, n: int) -> np.ndarray:
    """A fixed, evenly strided sample of n of a unit's n_points (slew-major) points, first and last kept."""
    n = min(n, n_points)
    return np.unique(np.round(np.linspace(0, n_points - 1, n)).astype(int))


def point_tasks(unit: sweep.Unit, vi: int, idx: np.ndarray, base: Path) -> list[PointTask]:
    """Both per-point ways of the sampled points, interleaved, each in a run folder of its own."""
    pts = sweep.first_points(unit)
    tasks = []
    for k in idx:
        k = int(k)
        p = pts[k]
        fixed = decks.PointSpec(p.slew, p.load, p.half, FIXED_STEP_S)
        for way, spec, text in (("lib_fixed", fixed, one_point_deck(unit, fixed, "out.raw")),
                                ("section_step", p, unit.deck.text([p], "out.raw"))):
            tasks.append(PointTask(way, vi, k, unit, spec, text, str(base / f"v{vi}" / f"{way}-{k:03d}")))
    return tasks


# ---------------------------------------------------------------------------------------------------
# Figures

def mib(kb) -> np.ndarray:
    return np.asarray(kb, float) / MIB


def way_figures(cpu_s, tran_s, rss_kb, points: int, processes: int, wall_s: float) -> dict:
    """cpu_s, tran_s, rss_kb: per unit of work (a per-point process, or a sweep unit; a unit's peak is
    the greatest of its processes', from its stats)."""
    cpu, tran, rss = np.asarray(cpu_s, float), np.asarray(tran_s, float), mib(rss_kb)
    return dict(points=int(points), processes=int(processes), cpu_s=float(cpu.sum()),
                cpu_s_per_point=float(cpu.sum() / points), tran_s=float(tran.sum()),
                tran_share=float(tran.sum() / cpu.sum()),
                maxrss_mib_max=float(rss.max()), maxrss_mib_median=float(np.median(rss)),
                wall_s=float(wall_s))


def delay_agreement(point_rows: list[dict], sweep_delays: dict) -> dict:
    """Per way: the largest relative difference of the sampled points' delays from the sweep's, and
    how many points had not settled in the sweep's first window."""
    out = {}
    for way in WAYS:
        rel, unsettled = [], 0
        for r in point_rows:
            if r["way"] != way:
                continue
            if r["delays"] is None:
                unsettled += 1
                continue
            ref = sweep_delays[(r["supply_index"], r["point_index"])]
            rel.extend(abs(r["delays"][oe] / ref[oe] - 1) for oe in ("rise", "fall"))
        out[way] = dict(max_rel=float(np.max(rel)) if rel else float("nan"), unsettled=unsettled)
    return out


def fresh_folder(work: str | None) -> tuple[Path, bool]:
    """A new, empty folder for this run (under `work` when given, kept; else a temporary one): the
    sweep never finds a result of an earlier run to read back."""
    if work is None:
        return Path(tempfile.mkdtemp(prefix="sweep_cost-")), True
    Path(work).mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="sweep_cost-", dir=work)), False


def cores() -> int:
    return len(os.sched_getaffinity(0))


def say(line: str = "") -> None:
    print(line, flush=True)


# ---------------------------------------------------------------------------------------------------
# The comparison

def compare(args) -> dict:
    kit = K.find_kit()
    job = config.load()["default_job"]
    cell, corner = job["cell"], job["corner"]
    need_gnu_time()
    folder, temporary = fresh_folder(args.work)
    start = time.monotonic()
    load_before = os.getloadavg()
    benches, units = sweep.plan([sweep.Spec(kit, corner, cell, KIND)], folder / "sweep")
    probe_cost = sweep.fit_units(units, args.jobs)[0]      # the arc's probes first, as the sweep runs it
    say(f"  probes: {probe_cost['units']} units, {probe_cost['transients']} transients, "
        f"{probe_cost['cpu_s']:.1f} ngspice CPU s (not in the sweep's rows)")
    if len(benches[0].kit_cell.arcs) != 1:
        raise SystemExit(f"{cell} has {len(benches[0].kit_cell.arcs)} arcs; the rounds assume one arc per supply")
    n_points = len(units[0].points)
    idx = sample_indices(n_points, args.sample)
    b = benches[0]
    say(f"sweep_cost: {cell}, corner {corner}, {KIND} netlist, {len(b.slews)} x {len(b.loads)} grid, "
        f"{len(units)} supplies ({', '.join(f'{v:.3f}' for v in b.supplies)} V on {b.rail})")
    say(f"  per-point ways on a fixed sample of {len(idx)} of the {n_points} points at each supply "
        f"(indices {idx.tolist()}, slew-major), the sweep on all {n_points}; {args.jobs} per-point workers, "
        f"{cores()} cores; work folder {folder}")

    sweep_rows, point_rows, sweep_delays = [], [], {}
    wall = dict(sweep=0.0, points=0.0)
    py_cpu = 0.0
    for vi, unit in enumerate(units):
        order = ("sweep", "points") if vi % 2 == 0 else ("points", "sweep")
        for what in order:
            t0 = time.monotonic()
            if what == "sweep":
                self0, child0 = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
                res = sweep.run_unit(unit)
                self1, child1 = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
                if res.resumed:
                    raise SystemExit(f"{unit.name}: results were read back from {unit.folder}; the folder is not fresh")
                os_cpu = (child1.ru_utime + child1.ru_stime) - (child0.ru_utime + child0.ru_stime)
                py_cpu += (self1.ru_utime + self1.ru_stime) - (self0.ru_utime + self0.ru_stime)
                sweep_rows.append(dict(supply=float(unit.deck.supply), points=len(unit.points),
                                       transients=res.transients, runs=int(res.stats["runs"]),
                                       cpu_s=float(res.stats["cpu_s"]), tran_s=float(res.stats["tran_s"]),
                                       maxrss_kb=measured_kb(res.stats["maxrss_kb"], f"sweep unit {unit.folder}"),
                                       children_cpu_s=os_cpu))
                for k in idx:
                    sweep_delays[(vi, int(k))] = delays_of(unit, res.results[int(k)])
            else:
                rows = runs.pool_map(run_point, point_tasks(unit, vi, idx, folder / "points"), args.jobs)
                for r in rows:
                    r["maxrss_kb"] = measured_kb(r["maxrss_kb"], f"the run in {r['folder']}")
                point_rows += rows
            wall[what] += time.monotonic() - t0
        r = sweep_rows[-1]
        say(f"  round {vi + 1}/{len(units)} ({'sweep first' if order[0] == 'sweep' else 'per-point first'}): "
            f"{r['supply']:.3f} V, sweep {r['cpu_s']:.1f} CPU s for {r['points']} points "
            f"({r['transients']} transients, {r['runs']} ngspice process{'es' if r['runs'] != 1 else ''}); "
            f"{time.monotonic() - start:.0f} s so far")

    figures = {}
    for way in WAYS:
        rows = [r for r in point_rows if r["way"] == way]
        figures[way] = way_figures([r["cpu_s"] for r in rows], [r["tran_s"] for r in rows],
                                   [r["maxrss_kb"] for r in rows], len(rows), len(rows), wall["points"])
    # the sweep's peak memory is per unit: the greatest of its runs' (a unit's re-runs are processes of their own)
    figures["sweep"] = way_figures([r["cpu_s"] for r in sweep_rows], [r["tran_s"] for r in sweep_rows],
                                   [r["maxrss_kb"] for r in sweep_rows], sum(r["points"] for r in sweep_rows),
                                   sum(r["runs"] for r in sweep_rows), wall["sweep"])
    figures["sweep"]["transients"] = int(sum(r["transients"] for r in sweep_rows))
    figures["sweep"]["children_cpu_s"] = float(sum(r["children_cpu_s"] for r in sweep_rows))
    figures["sweep"]["python_cpu_s"] = float(py_cpu)
    sw = figures["sweep"]["cpu_s_per_point"]
    ratio = {way: figures[way]["cpu_s_per_point"] / sw for way in WAYS}
    agree = delay_agreement(point_rows, sweep_delays)
    total_wall = time.monotonic() - start
    load_after = os.getloadavg()

    say()
    say("CPU per table point (ngspice's own user + system CPU from wait4; Python's is not counted):")
    for way in (*WAYS, "sweep"):
        f = figures[way]
        say(f"  {WAY_TITLE[way]}:")
        say(f"    {f['cpu_s_per_point']:.4g} CPU s per point over {f['points']} points, {f['processes']} ngspice "
            f"processes; {f['cpu_s']:.1f} CPU s in all, {100 * f['tran_share']:.1f}% of it in the transient solve "
            f"({f['cpu_s_per_point'] * f['tran_share']:.4g} s per point; the rest of ngspice's CPU, "
            f"{f['cpu_s_per_point'] * (1 - f['tran_share']):.4g} s per point, is loading the models and the deck, "
            f"setup and writing the raw file)")
        per = "per sweep unit (the greatest of its processes')" if way == "sweep" else "per ngspice process"
        say(f"    peak memory {per}, GNU time %M in runs.run_deck: max {f['maxrss_mib_max']:.1f} MiB, "
            f"median {f['maxrss_mib_median']:.1f} MiB")
    s = figures["sweep"]
    say(f"  the sweep ran {s['transients']} transients for its {s['points']} points (re-runs included); "
        f"the operating system counted {s['children_cpu_s']:.1f} CPU s to its ngspice processes "
        f"(wait4 summed: {s['cpu_s']:.1f}); its measurement in Python took {s['python_cpu_s']:.1f} CPU s more")
    say()
    say("Ratios of CPU per point:")
    say(f"  one process per point (.lib, 1 ps) / sweep: {ratio['lib_fixed']:.1f}  "
        f"(target at least {TARGET_RATIO:.0f}: {'met' if ratio['lib_fixed'] >= TARGET_RATIO else 'missed'})")
    say(f"  one process per point (sweep's deck) / sweep: {ratio['section_step']:.1f}")
    say(f"  .lib and 1 ps / sweep's deck, both one process per point: "
        f"{figures['lib_fixed']['cpu_s_per_point'] / figures['section_step']['cpu_s_per_point']:.1f}")
    say(f"Sweep's share of CPU in the transient solve: {100 * s['tran_share']:.1f}%  (target at least "
        f"{100 * TARGET_TRAN_SHARE:.0f}%: {'met' if s['tran_share'] >= TARGET_TRAN_SHARE else 'missed'})")
    say()
    say("Same bench check: largest relative difference of the sampled points' 50% delays from the sweep's:")
    for way in WAYS:
        a = agree[way]
        say(f"  {WAY_TITLE[way]}: {100 * a['max_rel']:.3f}%"
            + (f"; {a['unsettled']} points not settled in the sweep's first window (not compared)"
               if a["unsettled"] else ""))
    say()
    say(f"Wall time: {total_wall:.1f} s in all; sweep units {wall['sweep']:.1f} s (one at a time, one process "
        f"each), per-point samples {wall['points']:.1f} s ({args.jobs} workers, both per-point ways). "
        f"Load average (1 min) {load_before[0]:.2f} before, {load_after[0]:.2f} after.")

    if temporary and not args.keep:
        shutil.rmtree(folder)
    return dict(mode="compare", command=" ".join([Path(sys.argv[0]).name, *sys.argv[1:]]),
                date=time.strftime("%Y-%m-%d %H:%M:%S %Z"), cell=cell, corner=corner, kind=KIND,
                grid=[len(b.slews), len(b.loads)], supplies=[float(v) for v in b.supplies],
                sample=[int(k) for k in idx], jobs=args.jobs, cores=cores(), fixed_step_s=FIXED_STEP_S,
                ways=figures, ratio=ratio, targets=dict(ratio=TARGET_RATIO, tran_share=TARGET_TRAN_SHARE,
                                                         ratio_met=bool(ratio["lib_fixed"] >= TARGET_RATIO),
                                                         tran_share_met=bool(s["tran_share"] >= TARGET_TRAN_SHARE)),
                delay_agreement=agree, wall_s=dict(total=total_wall, **wall),
                load_average_1min=dict(before=load_before[0], after=load_after[0]),
                sweep_units=sweep_rows, work=None if (temporary and not args.keep) else str(folder))


# ---------------------------------------------------------------------------------------------------
# The full library's wall time

def library_points(kit: K.Kit, cells: list[str], corners: list[str], kinds: list[str]) -> tuple[int, dict]:
    """Table points (one transient each, both edges) of cells x corners x kinds, each arc on its own
    refined grid of the kit's index points at the configured number of supplies; and the kit's arcs of
    the cells at each corner."""
    cfg = config.sweep()
    pairs = K.corner_pairs(kit)
    points, arcs = 0, {}
    for corner in corners:
        arcs[corner] = 0
        for cell in cells:
            kc = K.kit_cell(pairs[corner], cell)
            for _ in arcs_mod.cell_arcs(kc):        # each arc once per sensitising assignment of its side inputs
                s_ax, l_ax = sweep.grid(kc.arcs[0], cfg["refine"])
                points += len(kinds) * len(s_ax) * len(l_ax) * cfg["supply_count"]
                arcs[corner] += 1
    return points, arcs


def library(args) -> dict:
    need_gnu_time()
    kit = K.find_kit()
    pairs = K.corner_pairs(kit)
    all_corners, all_kinds = list(pairs), ["plain", "extracted"]
    drivable = list(K.SPEC_CELLS)
    short = {c.split("__")[-1]: c for c in drivable}
    cells = drivable if args.cells is None else [short.get(c, c) for c in args.cells]
    corners = all_corners if args.corners is None else args.corners
    kinds = all_kinds if args.kinds is None else args.kinds
    for what, given, known in (("cell", cells, drivable), ("corner", corners, all_corners),
                               ("kind", kinds, all_kinds)):
        if not given or set(given) - set(known):
            raise SystemExit(f"--library: {what}s {given} are not among those the sweep drives: {known}")
    jobs = args.jobs if args.jobs is not None else cores()
    windowed = args.cells is not None or args.corners is not None or args.kinds is not None \
        or args.grid is not None or args.supplies is not None
    specs = []
    for corner in corners:
        for cell in cells:
            s_ax, l_ax, nominal = sweep.default_axes(kit, corner, cell)
            sup = None
            if args.grid is not None:
                s_ax = s_ax[sample_indices(len(s_ax), args.grid)]
                l_ax = l_ax[sample_indices(len(l_ax), args.grid)]
            if args.supplies is not None:
                sup = sweep.supplies(nominal)[:args.supplies]
            for kind in kinds:
                specs.append(sweep.Spec(kit, corner, cell, kind, sup, s_ax, l_ax))
    lib_pts, lib_arcs = library_points(kit, K.SPEC_CELLS, all_corners, all_kinds)
    say(f"sweep_cost --library: {len(cells)} cells ({', '.join(cells)}), corners "
        f"{', '.join(corners)}, kinds {', '.join(kinds)}; {jobs} workers on {cores()} cores"
        + ("; WINDOWED (a trial of the script, not the estimate)" if windowed else ""))
    folder, temporary = fresh_folder(args.work)
    load_before = os.getloadavg()
    t0 = time.monotonic()
    chars = sweep.characterise_many(specs, folder / "library", jobs, progress=args.progress)
    wall = time.monotonic() - t0
    load_after = os.getloadavg()
    planned = sum(len(ch.arcs) * len(ch.supplies) * len(ch.slews) * len(ch.loads) for ch in chars)
    ran = sum(ch.transients for ch in chars)
    resumed = sum(ch.stats.get("resumed", 0) for ch in chars)
    if resumed:
        raise SystemExit(f"{resumed} units were read back from an earlier run; the folder is not fresh")
    cpu = np.array([ch.stats["cpu_s"] for ch in chars])
    tran = np.array([ch.stats["tran_s"] for ch in chars])
    runs_done = sum(ch.stats["runs"] for ch in chars)
    # per process: the deck.peak_kb that runs.run_deck left in each run folder (one per ngspice run)
    peak_files = sorted((folder / "library").rglob(PEAK_FILE))
    if len(peak_files) != runs_done:
        raise SystemExit(f"sweep_cost: {len(peak_files)} {PEAK_FILE} files (GNU time) for {runs_done} ngspice runs")
    rss_kb = [peak_file_kb(f) for f in peak_files]
    stats_kb = [measured_kb(ch.stats["maxrss_kb"], f"{ch.cell} {ch.corner} {ch.kind}") for ch in chars]
    if max(rss_kb) != max(stats_kb):
        raise SystemExit(f"sweep_cost: the {PEAK_FILE} files' greatest peak, {max(rss_kb)} kB, is not the "
                         f"characterisations' (stats maxrss_kb), {max(stats_kb)} kB")
    rss = mib(rss_kb)
    scaled = wall * lib_pts / planned
    say(f"  measured: {planned} table points ({ran} transients with re-runs) in {wall:.1f} s wall with "
        f"--jobs {jobs}, netlist extraction included; {cpu.sum():.1f} ngspice CPU s "
        f"({cpu.sum() / planned:.4g} s per point), {100 * tran.sum() / cpu.sum():.1f}% in the transient solve; "
        f"peak memory per ngspice process (GNU time %M in runs.run_deck, from the {rss.size} {PEAK_FILE} file{'s' if rss.size != 1 else ''}) "
        f"max {rss.max():.1f} MiB, median {np.median(rss):.1f} MiB")
    arcs_text = ", ".join(f"{n} at {c}" for c, n in lib_arcs.items())
    say(f"  the whole roster: {len(K.SPEC_CELLS)} cells, arcs {arcs_text}, {len(all_kinds)} netlist kinds: "
        f"{lib_pts} table points")
    say(f"  full-library wall time, SCALED from the measured run by table points ({lib_pts} / {planned}): "
        f"{scaled:.0f} s ({scaled / 60:.1f} min) with --jobs {jobs}"
        + (" (from a WINDOWED run: not an estimate)" if windowed else ""))
    say(f"  load average (1 min) {load_before[0]:.2f} before, {load_after[0]:.2f} after")
    if temporary and not args.keep:
        shutil.rmtree(folder)
    return dict(mode="library", command=" ".join([Path(sys.argv[0]).name, *sys.argv[1:]]),
                date=time.strftime("%Y-%m-%d %H:%M:%S %Z"), windowed=windowed, cells=cells, corners=corners,
                kinds=kinds, jobs=jobs, cores=cores(), measured=dict(points=planned, transients=ran, wall_s=wall,
                                                                    cpu_s=float(cpu.sum()),
                                                                    tran_share=float(tran.sum() / cpu.sum()),
                                                                    processes=int(rss.size),
                                                                    maxrss_mib_max=float(rss.max()),
                                                                    maxrss_mib_median=float(np.median(rss))),
                library=dict(cells=len(K.SPEC_CELLS), arcs_per_corner=lib_arcs, corners=all_corners,
                             kinds=all_kinds, points=lib_pts),
                scaled_wall_s=scaled, load_average_1min=dict(before=load_before[0], after=load_after[0]),
                work=None if (temporary and not args.keep) else str(folder))


# ---------------------------------------------------------------------------------------------------

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=None,
                    help="worker processes: for the per-point processes (default: the cores), or for the "
                         "library run (default: the cores). CPU per point is from wait4 and does not depend on it")
    ap.add_argument("--sample", type=int, default=25, help="per-point sample size at each supply (default 25)")
    ap.add_argument("--work", default=None,
                    help="a folder in which a fresh run folder is made and kept (default: a temporary folder, "
                         "removed at the end)")
    ap.add_argument("--keep", action="store_true", help="keep the temporary run folder")
    ap.add_argument("--json", default=None, help="write the figures to this file")
    ap.add_argument("--library", action="store_true",
                    help="estimate the full library's wall time instead (sweep.characterise_many, jobs = cores)")
    lib = ap.add_argument_group("a window of the --library run, for a short trial of the script "
                                "(its scaled figure is then no estimate)")
    lib.add_argument("--cells", type=lambda s: s.split(","), default=None,
                     help="comma list of cells (short names such as lpflow_clkinvkapwr_1)")
    lib.add_argument("--corners", type=lambda s: s.split(","), default=None, help="comma list of corners")
    lib.add_argument("--kinds", type=lambda s: s.split(","), default=None, help="comma list: plain, extracted")
    lib.add_argument("--grid", type=int, default=None, help="N slews x N loads, strided from the refined grid")
    lib.add_argument("--supplies", type=int, default=None, help="the first N supplies")
    lib.add_argument("--progress", action="store_true", help="a line on standard error as each unit ends")
    args = ap.parse_args(argv)
    if args.sample < 1:
        ap.error("--sample must be 1 or more")
    if args.jobs is not None and args.jobs < 1:
        ap.error("--jobs must be 1 or more")
    if not args.library:
        if any(v is not None for v in (args.cells, args.corners, args.kinds, args.grid, args.supplies)):
            ap.error("--cells, --corners, --kinds, --grid and --supplies apply to --library only")
        args.jobs = cores() if args.jobs is None else args.jobs
    doc = library(args) if args.library else compare(args)
    if args.json:
        Path(args.json).write_text(json.dumps(doc, indent=2, default=str) + "\n")
        say(f"figures written to {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
