"""The job: characterise, write candidate Liberty and side files, run every gate on them, and publish
only the arcs that passed every gate.

Stages in order: request checked (nothing is written or removed before it passes: its values, the
kit, the tools, the output folder and the result files already in it) -> output folder made or
taken, locked (usable_droop.folders) -> sweep (decks, runs, raw, measurement, tables; runs/ in the
output folder, kept for a resume) -> candidates (side file, Liberty; staging/) -> checks (kit tables,
library reads, unseen points, playback, timed path; each reads the candidate files back, so that a
fault in a writer or a reader is seen by a gate) -> published files (liberty/, waveforms/) holding the
arcs that passed every gate -> report.md and summary.json, written last.

Everything but runs/ is built in the folder's building area and replaces the previous run's results
only once it is complete (folders.OwnFolder.publish): a run that fails or is interrupted leaves the
previous results as they were, and its INCOMPLETE record says so.

An arc that misses any gate is left out of its Liberty and its side file; a cell with no arc left gets
neither file. summary.json lists each arc left out with every gate it missed, and the report's first
line names it with its missed figures and limits. A check that cannot run stops the job: nothing of
that run is published.
"""
from __future__ import annotations

import json
import statistics
import os
import shutil
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs as arcs_mod, config, folders, kit as kitmod, runs as runs_mod, sweep
from .arcs import arc_name
from .commands import Refusal, plain_name  # noqa: F401 - Refusal is the job's API too (job.Refusal)

CHECKS = ("kit", "library", "unseen", "playback", "timed_path")
KINDS = ("plain", "extracted")
LOCK, INCOMPLETE = folders.LOCK, folders.INCOMPLETE
LAST = ("report.md", "summary.json")
# Names an earlier run of the tool (before the folder kept a list of what it published) may have left.
EARLIER = ("liberty", "waveforms", "kit", "staging", "unseen", "playback", "timed_path", "roster.json",
           "traceback.txt")


# ---------------------------------------------------------------------------------------------------
# The request and its checks

@dataclass
class JobRequest:
    cells: list[str]
    corner: str
    kinds: list[str]
    out: Path
    jobs: int = 1
    window: sweep.Window | None = None  # part of each cell's own grid (None: all of it)
    checks: tuple = CHECKS
    keep_raw: bool = False
    stop_after: int | None = None       # stop after this many sweep units have run (a resume follows)
    any_cell: bool = False              # allow a kit cell that is not on the project's roster
    progress: bool = False              # progress lines on standard error
    command: str = ""                   # the command line, for the INCOMPLETE marker and the report

    @property
    def windowed(self) -> bool:
        """True when the tables cover part of the grid's slews or loads (the kit gate then compares the
        kit's points inside it)."""
        return self.window is not None and (self.window.slews is not None or self.window.loads is not None)


def built_corners() -> list[str]:
    return list(config.load()["build"]["corners_built"])


def tools_needed(req: JobRequest) -> list[str]:
    need = ["ngspice"]
    if "extracted" in req.kinds:
        need.append("magic")
    if "library" in req.checks:
        need += ["sta", "yosys"]
    elif "timed_path" in req.checks:
        need.append("sta")
    return need


def check_request(req: JobRequest) -> tuple[kitmod.Kit, list[str]]:
    """Every refusal, before anything is written or removed: (the kit, notices to print). Raises
    Refusal. The request's values, the kit, the tools, the output folder (usable_droop.folders) and the
    result files an earlier run left in it are all checked here."""
    notices = []
    out = folders.check_folder(req.out)
    unknown = set(req.checks) - set(CHECKS)
    if unknown or not req.checks:
        raise Refusal(f"unknown or no checks {sorted(unknown)}; known: {', '.join(CHECKS)}")
    bad_kinds = [k for k in req.kinds if k not in KINDS] or ([] if req.kinds else ["(none)"])
    if bad_kinds:
        raise Refusal(f"unknown netlist kind {bad_kinds}; known: {', '.join(KINDS)}")
    from .commands import workers
    req.jobs, said = workers(req.jobs)
    notices += said
    if req.stop_after is not None and req.stop_after < 1:
        raise Refusal(f"--stop-after-units {req.stop_after}: give 1 or more")
    corners = config.load()["corners"]
    plain_name(req.corner, "corner")
    if req.corner not in corners:
        raise Refusal(f"unknown corner {req.corner!r}; the configuration pairs {', '.join(corners)}")
    if req.corner not in built_corners():
        raise Refusal(f"corner {req.corner} is not built yet (built: {', '.join(built_corners())}; UNMET.md lists "
                      f"the rest)")
    missing = [t for t in tools_needed(req) if shutil.which(t) is None]
    if missing:
        raise Refusal(f"not on PATH: {', '.join(missing)} (needed by this run: {', '.join(tools_needed(req))})")
    try:
        kit = kitmod.find_kit()
        pairs = kitmod.corner_pairs(kit)
        lib = pairs[req.corner]
        kitmod.read_header(lib)
    except kitmod.KitError as e:
        raise Refusal(str(e)) from None
    if not req.cells:
        raise Refusal("no cell given")
    for cell in req.cells:
        plain_name(cell, "cell")
        where = kitmod.roster(kit, [cell], {req.corner: lib})
        if where:
            raise Refusal(f"unknown cell {cell}: not in the kit's " + ", ".join(w["where"] for w in where))
        if cell not in kitmod.SPEC_CELLS and not req.any_cell:
            raise Refusal(f"{cell} is a kit cell but not on the project's roster ({', '.join(kitmod.SPEC_CELLS)}); "
                          f"--any-cell characterises it anyway")
        try:
            kc = kitmod.kit_cell(lib, cell)
        except kitmod.KitError as e:
            raise Refusal(str(e)) from None
        if not kc.arcs:
            raise Refusal(f"{cell} has no timing arc in {lib}")
        try:
            arcs_mod.cell_arcs(kc)
            rail = sweep.swept_rail(kc)
            if req.window is not None:
                s_ax, l_ax = sweep.grid(kc.arcs[0], config.sweep()["refine"])
                req.window.apply(s_ax, l_ax, kitmod.read_header(lib).voltage_map[rail], cell)
        except (arcs_mod.ArcError, kitmod.KitError, sweep.WindowError, ValueError) as e:
            raise Refusal(str(e)) from None
    check_results(out)
    return kit, notices


def check_results(out: Path) -> None:
    """Every result file an earlier run left under the folder's runs/ parses as JSON: a garbled one is
    refused here, naming it, before anything is removed (the sweep reads the ones whose inputs match)."""
    for path in sorted((Path(out) / "runs").rglob(sweep.RESULT)) if (Path(out) / "runs").is_dir() else []:
        try:
            json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
            raise Refusal(f"result file {path} of an earlier run does not parse ({type(e).__name__}); remove it "
                          f"to run its unit again") from None


# ---------------------------------------------------------------------------------------------------
# The output folder: usable_droop.folders (one implementation for every command)

def record(req: JobRequest) -> str:
    """The INCOMPLETE record of a run: what was started and by which command."""
    return (f"usable-droop run: command: {req.command or '(from Python)'}\ncells: {', '.join(req.cells)}\n"
            f"corner: {req.corner}\nnetlist kinds: {', '.join(req.kinds)}\nchecks: {', '.join(req.checks)}")


def now() -> str:
    return folders.now()


# ---------------------------------------------------------------------------------------------------
# Results

@dataclass
class Gate:
    name: str
    item: str
    figure: str
    limit: str
    passed: bool
    arcs: list[str] = field(default_factory=list)   # the arcs ("A->Y") this verdict judges
    stem: str = ""                                   # cell__corner__kind
    value: float | None = None                       # the judged figure as a number, where one is read back
    table: str = ""                                  # the NLDM table judged (cell_rise ...), where one is


@dataclass
class JobResult:
    gates: list[Gate] = field(default_factory=list)
    misses: list[dict] = field(default_factory=list)      # arcs left out, and other parts not run: for UNMET.md
    reported: list[Gate] = field(default_factory=list)    # figures measured and reported, not gated
    files: list[str] = field(default_factory=list)
    stats: dict = field(default_factory=dict)
    left_out: list[dict] = field(default_factory=list)    # each arc left out, with the gates it missed
    units: dict = field(default_factory=dict)             # library units, for the report
    coverage: list[dict] = field(default_factory=list)    # per cell and kind: arcs characterised, published
    command: str = ""                                     # the run that made every figure of the report
    started: str = ""

    @property
    def passed(self) -> bool:
        """Every check ran; every arc published passed every gate (arcs that missed are left out)."""
        return bool(self.gates)


def waveform_set(ch: sweep.Characterisation, arcs=None):
    from .writers import sidefile as sf
    chosen = ch.arcs if arcs is None else arcs
    return sf.WaveformSet(
        cell=ch.cell, corner=ch.corner, kind=ch.kind, temperature=ch.header.temperature,
        units=sf.units_from_header(ch.header), kit=sf.kit_values_from_header(ch.header),
        fractions=list(ch.fractions), supplies=ch.supplies, slews=ch.slews, loads=ch.loads,
        arcs=[sf.WaveArc(a.related_pin, a.pin, a.timing_sense, dict(a.crossings), dict(a.side), a.when) for a in chosen],
        swept_rail=ch.rail, held=held_rails(ch), input_capacitance=input_capacitance(ch, chosen),
        input_capacitance_to_threshold=input_capacitance(ch, chosen, sweep.input_capacitance_to_threshold))


def input_capacitance(ch: sweep.Characterisation, arcs, measure=sweep.input_capacitance) -> dict[str, list[float]]:
    """Each chosen arc's input pin: its capacitance at every supply of the sweep, by `measure`
    (sweep.input_capacitance, as the Liberty of that supply writes it, by default)."""
    per = [measure(ch, vi) for vi in range(len(ch.supplies))]
    return {p: [c[p] for c in per] for p in dict.fromkeys(a.related_pin for a in arcs)}


def held_rails(ch) -> dict[str, float]:
    """The supply and ground rails other than the swept one, at the voltages the runs held them at (the
    wells follow their rails: usable_droop.decks.hookup)."""
    return {p: float(v) for p, v in ch.pg_voltage.items() if p in ("KAPWR", "VPWR", "VGND") and p != ch.rail}


def stem(ch) -> str:
    return f"{ch.cell}__{ch.library}__{ch.kind}"


def time_unit(h) -> str:
    """The library's time unit as a reader writes it, e.g. ns."""
    v = h.time_unit.strip().lstrip("0123456789.")
    return v or h.time_unit


def cap_unit(h) -> str:
    value, unit = h.capacitive_load_unit
    u = unit.lower()
    name = {"ff": "fF", "pf": "pF", "nf": "nF", "f": "F"}.get(u, unit)
    return name if value == 1 else f"{value:g} {name}"


# ---------------------------------------------------------------------------------------------------
# The job

def run_job(req: JobRequest) -> JobResult:
    """The whole job for a request; raises Refusal before writing anything when the request is refused,
    sweep.SweepStopped when asked to stop early, and the error of a check that could not run (its
    traceback is then in the folder's traceback.txt). The previous run's results are replaced only when
    this run's are complete."""
    kit, notices = check_request(req)
    for n in notices:
        print(f"usable-droop: {n}", file=sys.stderr)
    out = Path(req.out).resolve()   # decks run in their own folders: every path in them is absolute
    req.out = out
    with folders.OwnFolder(out, record(req), last=LAST) as folder, folder.ending(stopped=(sweep.SweepStopped,)):
        res = _run(req, kit, out, folder.building)
        res.files = [str(out / Path(f).relative_to(folder.building)) for f in res.files]
        write_report(res, folder.building)
        folder.publish(also_replace=EARLIER)
    return res


def _say(req: JobRequest, text: str) -> None:
    if req.progress:
        print(f"usable-droop: {text}", file=sys.stderr, flush=True)


class CheckSteps:
    """Progress and cost of the checks: a line as each check step starts (step k of all, time so far,
    the time left estimated from the steps done), and, inside a step, a line as each of its runs ends
    (runs.watching); each step's wall time and the CPU of its ngspice runs (wait4; runs.costing), summed
    per check in `cost`. The library reads' OpenSTA and Yosys runs (about 0.1 s each) are not counted.
    Steps of several cells run at once (one thread each), so their wall times overlap."""

    def __init__(self, req: JobRequest, total: int):
        self.req, self.total, self.done, self.start = req, total, 0, time.monotonic()
        self.cost: dict[str, dict] = {}
        self.lock = threading.Lock()

    @contextmanager
    def step(self, check: str, label: str):
        with self.lock:
            el = time.monotonic() - self.start
            left = f", about {runs_mod._clock(el / self.done * (self.total - self.done))} left" if self.done else ""
            self.done += 1
            _say(self.req, f"checks: step {self.done}/{self.total}: {check}, {label} ({runs_mod._clock(el)} so far{left})")
        with runs_mod.costing() as cost, runs_mod.watching(f"checks: {check}, {label}" if self.req.progress else None):
            yield
        with self.lock:
            c = self.cost.setdefault(check, {"wall_s": 0.0, "cpu_s": 0.0, "steps": 0})
            c["wall_s"] += cost["wall_s"]
            c["cpu_s"] += cost["cpu_s"]
            c["steps"] += 1


class _CheckThread(threading.Thread):
    """The checks of one cell and netlist kind, started as soon as its sweep units have ended."""

    def __init__(self, fn):
        super().__init__(daemon=True)
        self.fn, self.error = fn, None

    def run(self):
        try:
            self.fn()
        except BaseException as e:  # noqa: BLE001 - raised again in the job's thread
            self.error = e


def _merge(res: JobResult, part: JobResult) -> None:
    for name in ("gates", "misses", "reported", "files", "left_out", "coverage"):
        getattr(res, name).extend(getattr(part, name))
    for k, v in part.stats.items():
        if isinstance(v, list):
            res.stats.setdefault(k, []).extend(v)
        else:
            res.stats[k] = v


def check_steps(req: JobRequest, kit: kitmod.Kit) -> int:
    """How many check steps the job has: per cell and netlist kind, the leakage run, one for each of the
    kit, library, unseen and playback checks asked for and one timed path per arc; and for each lower-supply
    library of the corner (kit.lower_supply_libs) the same but playback (it has no side file)."""
    lib = kitmod.corner_pairs(kit)[req.corner]
    per = 1 + sum(c in req.checks for c in ("kit", "library", "unseen", "playback"))
    per_lower = 1 + sum(c in req.checks for c in ("kit", "library", "unseen"))
    lower = len(kitmod.lower_supply_libs(kit, req.corner))
    arcs = {c: len(arcs_mod.cell_arcs(kitmod.kit_cell(lib, c))) for c in req.cells}
    tp = "timed_path" in req.checks
    return sum(per + tp * arcs[c] + lower * (per_lower + tp * arcs[c]) for c in req.cells for _ in req.kinds)


def _run(req: JobRequest, kit: kitmod.Kit, own: Path, out: Path) -> JobResult:
    """The job's work: the sweep's runs in `own`/runs (kept for a resume), every result in `out` (the
    folder's building area, published when complete)."""
    for sub in ("waveforms", "liberty", "kit", "staging/liberty", "staging/waveforms"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    res = JobResult(command=req.command or "usable_droop.job.run_job (from Python)", started=now())
    (out / "roster.json").write_text(json.dumps({"cells": req.cells, "missing": kitmod.roster(kit, req.cells)},
                                                indent=1))
    t0 = time.monotonic()
    specs = [sweep.Spec(kit, req.corner, c, k, window=req.window, library=lib_name)
             for c in req.cells for k in req.kinds for lib_name in [None, *kitmod.lower_supply_libs(kit, req.corner)]]
    header = kitmod.read_header(kitmod.corner_pairs(kit)[req.corner])
    res.units = dict(time=time_unit(header), cap=cap_unit(header))
    steps = CheckSteps(req, check_steps(req, kit))
    parts: dict[tuple, JobResult] = {}
    threads: list[_CheckThread] = []

    def ready(ch: sweep.Characterisation) -> None:        # a cell's sweep has ended: its checks start
        part = parts[(ch.cell, ch.library, ch.kind)] = JobResult(units=res.units)
        t = _CheckThread(lambda: _one(req, kit, ch, out, part, steps))
        threads.append(t)
        t.start()

    # One pool for the sweep's units and every check's runs; a cell's checks start as soon as its units
    # have ended. With --stop-after-units the sweep may stop early, so no check starts before it ends.
    try:
        with runs_mod.sharing(req.jobs):
            chs = sweep.characterise_many(specs, own / "runs", req.jobs, keep_raw=req.keep_raw,
                                          stop_after=req.stop_after, progress=req.progress,
                                          on_ready=None if req.stop_after is not None else ready)
            res.stats["sweep_wall_s"] = time.monotonic() - t0
            for ch in chs if req.stop_after is not None else ():
                ready(ch)
            while any(t.is_alive() for t in threads):
                bad = [t.error for t in threads if t.error is not None]
                if bad:
                    raise bad[0]
                time.sleep(0.1)
    finally:
        # On an error or Ctrl-C the pool is closed by now, so a thread waiting on it ends (PoolClosed); a
        # thread is waited for before the job goes on, so that none is cut off at the interpreter's exit
        # (matplotlib drawing in a thread then aborted the process).
        for t in threads:
            t.join(timeout=300)
    bad = [t.error for t in threads if t.error is not None]
    if bad:
        raise bad[0]
    res.stats["sweep_transients"] = sum(c.transients for c in chs)
    res.stats["jobs"] = req.jobs
    res.stats["sweep"] = _sum_stats([c.stats for c in chs])
    for ch in chs:                                          # the report's order: the request's
        _merge(res, parts[(ch.cell, ch.library, ch.kind)])
    res.stats["checks"] = steps.cost
    res.stats["checks_wall_s"] = time.monotonic() - t0 - res.stats["sweep_wall_s"]
    res.stats["h0"] = supply_h0(req, kit, out)
    if not req.keep_raw:       # the checks' raw files, measured by now (the sweep deletes its own as it goes)
        for raw in out.rglob("*.raw"):
            raw.unlink()
    res.stats["total_wall_s"] = time.monotonic() - t0
    res.stats["disk_bytes"] = disk_use(own)
    return res


def supply_h0(req: JobRequest, kit: kitmod.Kit, out: Path) -> list[dict]:
    """H0 between the corner's nominal supply and each of the kit's lower supplies of that corner
    (checks.h0), per cell, netlist kind and arc, from the candidate Liberty files of the two (every arc)
    and from the kit's two files. Reported, not gated."""
    from .checks import h0, kit_compare
    from .writers import liberty as lw
    nominal = kitmod.corner_pairs(kit)[req.corner]
    v_nom = kitmod.name_voltage(kitmod.liberty_corner_name(nominal))
    rows = []
    for name, low in kitmod.lower_supply_libs(kit, req.corner).items():
        v_low = kitmod.name_voltage(name)
        for cell in req.cells:
            kit_nom, kit_low = kitmod.kit_cell(nominal, cell).arcs, kitmod.kit_cell(low, cell).arcs
            for kind in req.kinds:
                paths = [out / "staging" / "liberty" / f"{cell}__{c}__{kind}.lib" for c in (req.corner, name)]
                ours = [lw.read_liberty_tables(p)[cell] for p in paths]
                pairs = [{arc_name(a): (a.tables, k.tables) for a, k in kit_compare.match_arcs(o, kc)}
                         for o, kc in zip(ours, (kit_nom, kit_low))]
                names = sorted(pairs[0])
                for r in h0.h0_rows({a: pairs[0][a][0] for a in names}, {a: pairs[1][a][0] for a in names},
                                    {a: pairs[0][a][1] for a in names}, {a: pairs[1][a][1] for a in names},
                                    v_nom, v_low):
                    rows.append(dict(cell=cell, kind=kind, library=name, v_nominal=v_nom, v_low=v_low, arc=r.arc,
                                     table=r.table, project_ns_per_v=r.project, kit_ns_per_v=r.kit,
                                     ratio=r.ratio, points=r.points))
    return rows


def _sum_stats(rows: list[dict]) -> dict:
    total = dict(units=0, resumed=0, runs=0, reruns=0, cpu_s=0.0, wall_s=0.0, tran_s=0.0, tran_points=0.0, maxrss_kb=0,
                 probe_units=0, probe_resumed=0, probe_transients=0, probe_cpu_s=0.0)
    for r in rows:
        for k in total:
            total[k] = sweep.peak(total[k], r.get(k)) if k == "maxrss_kb" else total[k] + r.get(k, 0)
    return total


def disk_use(folder: Path) -> int:
    n = 0
    for root, _, files in os.walk(folder):
        for f in files:
            try:
                n += os.lstat(os.path.join(root, f)).st_size
            except OSError:
                pass
    return n


def _one(req: JobRequest, kit: kitmod.Kit, ch: sweep.Characterisation, out: Path, res: JobResult,
         steps: CheckSteps) -> None:
    """Candidates, gates and published files of one cell, corner and netlist kind. A lower-supply library
    of the corner (one supply: sweep.Spec.library) gets a Liberty file and its gates, and no side file:
    the side file of the corner's own sweep spans the supplies."""
    from .checks import kit_compare, unseen
    from .writers import liberty as lw, sidefile as sf
    s = stem(ch)
    tu, cu = res.units["time"], res.units["cap"]
    staged = out / "staging"
    side_file = ch.library == ch.corner
    # candidates: every arc, read back before any check uses them
    if side_file:
        wpath = sf.write_sidefile(waveform_set(ch), staged / "waveforms" / f"{s}.waveforms.json")
        ws = sf.read_sidefile(wpath)
    model = sweep.cell_model(ch, 0)
    from . import leakage
    with steps.step("leakage", s):
        model.leakage = leakage.measure(ch, out / "leakage" / s)
    kit_leak = kitmod.kit_leakage(ch.kit_lib, ch.cell)
    for when, v in model.leakage.items():
        res.stats.setdefault("leakage", []).append({"stem": s, "when": when, "project": v, "kit": kit_leak.get(when)})
    lib = lw.write_liberty([model], ch.header, staged / "liberty" / f"{s}.lib", f"usable_droop_{s}")
    written = lw.read_liberty_cells(lib)[ch.cell]
    res.stats[f"{s}.input_capacitance"] = written["inputs"]
    kc = ch.kit_cell
    gates: list[Gate] = []
    names = [arc_name(a) for a in ch.arcs]

    if "kit" in req.checks:   # on the candidate library; a table the kit's cell lacks cannot be compared
        with steps.step("kit", s):
            limit = kit_compare.limit_for(ch.kind)
            verdicts = []
            for a, ka in kit_compare.match_arcs(written["arcs"], kc.arcs):
                verdicts += kit_compare.compare_arc(ch.cell, a, ka, limit, req.windowed)
            png = out / "kit" / f"{s}.kit_errors.png"
            kit_compare.histogram(verdicts, png, f"{ch.cell} {ch.library} {ch.kind}: tables against the kit's, kit "
                                                 f"points (run: {req.command or 'usable_droop.job.run_job'})")
        gates += kit_gates(s, verdicts, tu, cu)
        res.files.append(str(png))
        for x in verdicts:
            res.stats.setdefault("kit_all", []).append([s, x.arc, x.table, round(100 * x.median, 2), x.passed])
    if "library" in req.checks:
        from .checks import check_library
        with steps.step("library", f"lint, OpenSTA, Yosys, candidate {s}"):
            check_library(lib)
        gates.append(Gate("library reads", f"{s} candidate library", "lint, OpenSTA and Yosys clean",
                          "no warning or error", True, [arc_name(a) for a in written["arcs"]], s))
    if "unseen" in req.checks:
        with steps.step("unseen", s):
            misses = unseen.check_tables(ch, written["arcs"], out / "unseen" / s, req.jobs, written["inputs"],
                                         written["edge_capacitance"])
            side = unseen.check_sidefile(ch, ws, out / "unseen" / f"{s}.sidefile", req.jobs) if side_file else []
        misses += side
        if side_file:
            res.stats[f"{s}.sidefile_intervals"] = {k: list(v) for k, v in unseen.worst_by_interval(side).items()}
        gates += [unseen_gate(s, m, names, tu, cu) for m in misses]
    if "playback" in req.checks and side_file:
        from .checks import playback
        with steps.step("playback", s):
            rows = playback.check_playback(ch, ws, out / "playback" / s, req.jobs)
        gated, reported = playback_gates(s, rows, tu, cu)
        gates += gated
        res.reported += reported
    if "timed_path" in req.checks:
        from .checks import timed_path
        for a in written["arcs"]:
            k = names.index(arc_name(a))
            with steps.step("timed_path", f"{s} {names[k]}"):
                tp = timed_path.check_timed_path(lib, kit, ch.corner, ch.cell, ch.netlist, ch.subckt, ch.ports,
                                                 float(ch.supplies[0]), out / "timed_path" / s / ch.cell_arcs[k].folder,
                                                 arc=ch.cell_arcs[k], kit_lib=ch.kit_lib)
            res.stats[f"{s}.timed_path_sdc"] = tp["sdc"]
            gates += timed_path_gates(s, names[k], tp, tu)
    res.gates.extend(gates)

    # what is published: the arcs that passed every gate
    keep, missed = arcs_to_publish([arc_name(a) for a in ch.arcs], gates)
    for a, bad in missed.items():
        _left_out(res, ch, a, bad, [g for g in gates if a in g.arcs and g.passed])
    res.coverage.append(dict(stem=s, cell=ch.cell, kind=ch.kind, corner=ch.library, arcs=names, published=keep,
                             kit_arcs=[arc_name(a) for a in kc.arcs]))
    if not keep:        # a cell with no arc left: neither its Liberty nor its side file is written
        res.stats[f"{s}.liberty"] = "not published: no arc passed every gate"
        if side_file:
            res.stats[f"{s}.sidefile"] = "not published: no arc passed every gate"
        return
    model.arcs = [m for m in model.arcs if arc_name(m) in keep]
    final = lw.write_liberty([model], ch.header, out / "liberty" / f"{s}.lib", f"usable_droop_{s}")
    if "library" in req.checks:
        from .checks import check_library
        check_library(final)
        res.gates.append(Gate("library reads", f"{s} published library", "lint, OpenSTA and Yosys clean",
                              "no warning or error", True, keep, s))
    _same_tables(final, lib, ch.cell, keep)
    res.files.append(str(final))
    if not side_file:
        return
    kept_arcs = [a for a in ch.arcs if arc_name(a) in keep]
    side = sf.write_sidefile(waveform_set(ch, kept_arcs), out / "waveforms" / f"{s}.waveforms.json")
    sf.read_sidefile(side)
    res.files.append(str(side))


# ---------------------------------------------------------------------------------------------------
# Gates: each check's figures as verdicts on named arcs

def kit_gates(s: str, verdicts, tu: str, cu: str) -> list[Gate]:
    """One gate per arc and table: the kit median (checks.kit_compare.TableVerdict) against its limit."""
    return [Gate("kit median", f"{s} {x.arc} {x.table}",
                 f"{100 * x.median:.2f}% (signed {100 * x.signed_median:+.2f}%, worst {100 * x.worst:.1f}% at "
                 f"slew {x.worst_at[0]:g} {tu}, load {x.worst_at[1]:g} {cu})",
                 f"{100 * x.limit:.0f}%", x.passed, [x.arc], s, x.median, x.table) for x in verdicts]


def unseen_gate(s: str, m, arc_names: list[str], tu: str, cu: str) -> Gate:
    """The gate of one unseen-point figure (checks.unseen.Miss); its `what` begins with the arc's name,
    or, for an input capacitance, with the pin's (which judges every arc from that pin)."""
    lim = config.limits()
    arcs = [a for a in arc_names if m.what.startswith(a + " ")] or \
           [a for a in arc_names if m.what.startswith(a.split("->")[0] + " ")]
    if not arcs:
        raise RuntimeError(f"{s}: unseen-point figure {m.what!r} names no arc of the cell ({arc_names})")
    if m.what.endswith("capacitance"):
        return Gate("unseen points", f"{s} {m.what}", f"{100 * m.worst_rel:.2f}% from the reference runs' input charge",
                    f"{100 * lim['unseen_rel']:.0f}%", m.passed, arcs, s, m.worst_rel)
    if "timing_sense" in m.what:
        return Gate("unseen points", f"{s} {m.what}",
                    f"output level against the sense's, worst {100 * m.worst_rel:.0f}% of the rail ({m.points} edges)",
                    f"{100 * lim['playback_rail']:.0f}% of the rail", m.passed, arcs, s, m.worst_rel)
    return Gate("unseen points", f"{s} {m.what}",
                f"worst {100 * m.worst_rel:.2f}% / {1000 * m.worst_abs:.2f} ps, ratio to the bound {m.worst_ratio:.3f} "
                f"at slew {m.at[0]:.4g} {tu}, load {m.at[1]:.4g} {cu} ({m.points} points)",
                f"{100 * lim['unseen_rel']:.0f}% or {1000 * lim['unseen_abs_ns']:.0f} ps", m.passed, arcs, s,
                m.worst_ratio, next((t for t in kitmod.TABLE_NAMES if m.what.endswith(" " + t)), ""))


def playback_gates(s: str, rows: list[dict], tu: str, cu: str) -> tuple[list[Gate], list[Gate]]:
    """(gates, figures reported and not gated) of the playback check's rows (checks.playback.rows)."""
    lim = f"{100 * config.limits()['playback_rail']:.0f}% of the rail"
    if not [r for r in rows if r.get("gated", True)]:
        raise RuntimeError(f"{s}: the playback check returned no gated row")
    gated, reported = [], []
    for row in rows:
        at = row["at"]
        where = (f"slew {at['slew']:.6g} {tu}, load {at['load']:.6g} {cu}, output {at['edge']}, "
                 f"fraction {at['fraction']:g}")
        g = Gate("playback" if row.get("gated", True) else "playback (receiver output, reported, not gated)",
                 f"{s} {row['what']} at {row['supply']:.3f} V", f"worst {100 * row['worst']:.2f}% of the rail ({where})",
                 lim, bool(row["passed"]), [row["arc"]], s, float(row["worst"]))
        (gated if row.get("gated", True) else reported).append(g)
    return gated, reported


def timed_path_gates(s: str, arc: str, tp: dict, tu: str) -> list[Gate]:
    """One gate per input edge of the chain through `arc` (checks.timed_path.check_timed_path)."""
    lim = f"{100 * config.limits()['timed_path_rel']:.0f}%, same output edge"
    return [Gate("timed path", f"{s} {arc} chain, input {edge}",
                 f"OpenSTA {r['sta_ns']:.5f} {tu} (output {r['sta_out_edge']}), ngspice {r['spice_ns']:.5f} {tu} "
                 f"(output {r['spice_out_edge']}), {100 * r['rel_error']:+.2f}%", lim, bool(r["passed"]), [arc], s,
                 float(r["rel_error"])) for edge, r in tp["edges"].items()]


def arcs_to_publish(arcs: list[str], gates: list[Gate]) -> tuple[list[str], dict[str, list[Gate]]]:
    """(the arcs that passed every gate that judged them, in their order; each other arc -> the gates
    it missed). A gate that names no arc of the cell is an error: its verdict would judge nothing."""
    for g in gates:
        if not g.arcs or not set(g.arcs) <= set(arcs):
            raise RuntimeError(f"gate {g.name} {g.item} judges arcs {g.arcs}, not among the cell's {arcs}")
    missed = {a: [g for g in gates if a in g.arcs and not g.passed] for a in arcs}
    return [a for a in arcs if not missed[a]], {a: m for a, m in missed.items() if m}


def _same_tables(final: Path, candidate: Path, cell: str, keep: list[str]) -> None:
    """The published library holds exactly the kept arcs, each with the candidate's tables."""
    from .writers import liberty as lw
    got = {arc_name(a): a for a in lw.read_liberty_cells(final)[cell]["arcs"]}
    was = {arc_name(a): a for a in lw.read_liberty_cells(candidate)[cell]["arcs"]}
    if sorted(got) != sorted(keep):
        raise RuntimeError(f"{final}: holds arcs {sorted(got)}, {sorted(keep)} expected")
    for a in keep:
        for name, t in was[a].tables.items():
            if not lw.tables_equal(got[a].tables[name], t):
                raise RuntimeError(f"{final}: {a} {name} differs from the checked candidate's")


def _left_out(res: JobResult, ch, arc: str, missed: list[Gate], passed: list[Gate]) -> None:
    item = f"{ch.cell} {arc} arc, {ch.kind} netlist, {ch.library}"
    res.left_out.append(dict(cell=ch.cell, arc=arc, kind=ch.kind, corner=ch.library,
                             gates=[dict(name=g.name, item=g.item, figure=g.figure, limit=g.limit) for g in missed]))
    kit_miss = [g for g in missed if g.name == "kit median"]
    measured = "; ".join(f"{g.name} {g.item.split(' ', 1)[1]}: {g.figure.split(' (')[0]}" for g in missed)
    within = [g for g in passed if g.name == "kit median"]
    if within:
        measured += " (within: " + ", ".join(f"{g.item.split()[-1]} {g.figure.split(' (')[0]}" for g in within) + ")"
    res.misses.append(dict(
        item=item, kind="miss", measured=measured,
        limit="; ".join(sorted({f"{g.name} {g.limit}" for g in missed})),
        reason="arc left out of the published Liberty and side file: it missed "
               + ", ".join(sorted({g.name for g in missed})),
        tables=[[g.item.split()[-1], g.value, g.passed] for g in kit_miss + within]))


# ---------------------------------------------------------------------------------------------------
# The report

def missed_text(g: dict) -> str:
    """One missed gate of an arc left out, for the verdict line: the gate, the table where it judges one,
    the figure (its short form) and the limit."""
    what = g["name"] + (f" {g['item'].split()[-1]}" if g["name"] == "kit median" else "")
    fig = g["figure"].split(" (")[0].split(" at slew")[0]
    return f"{what} {fig} (limit {g['limit']})"


def verdict(res: JobResult) -> str:
    """The report's first line: PASS when every arc was published; else PARTIAL, naming what was
    published and each arc left out with every gate it missed, its figure and limit."""
    pub = [(c["cell"], a, c["kind"], c["corner"]) for c in res.coverage for a in c["published"]]
    total = sum(len(c["arcs"]) for c in res.coverage)
    short = lambda cell: cell.split("__", 1)[-1]  # noqa: E731
    published = "; ".join(f"{short(c)} {a} ({k}, {co})" for c, a, k, co in pub) or "none"
    if not res.left_out:
        return f"PASS: every arc passed every gate and was published ({len(pub)} of {total}: {published})"
    names = "; ".join(f"{x['cell']} {x['arc']} ({x['kind']}, {x['corner']}: missed "
                      + ", ".join(missed_text(g) for g in x["gates"]) + ")" for x in res.left_out)
    return (f"PARTIAL: published {len(pub)} of {total} arcs ({published}); left out {len(res.left_out)}: {names}")


def summary_rows(res: JobResult) -> list[dict]:
    """Per cell, netlist kind, arc and table: the kit median and the worst unseen-point ratio (None where
    that check did not run) and whether the arc was published."""
    published = {(c["stem"], a) for c in res.coverage for a in c["published"]}
    rows: dict[tuple, dict] = {}
    for c in res.coverage:
        for a in c["arcs"]:
            for tname in kitmod.TABLE_NAMES:
                rows[(c["stem"], a, tname)] = dict(cell=c["cell"], kind=c["kind"], corner=c["corner"], arc=a,
                                                   table=tname, kit_median=None, kit_passed=None, unseen_ratio=None,
                                                   unseen_passed=None, published=(c["stem"], a) in published)
    for g in res.gates:
        if not g.table or len(g.arcs) != 1 or (g.stem, g.arcs[0], g.table) not in rows:
            continue
        r = rows[(g.stem, g.arcs[0], g.table)]
        if g.name == "kit median":
            r["kit_median"], r["kit_passed"] = g.value, g.passed
        elif g.name == "unseen points":
            r["unseen_ratio"], r["unseen_passed"] = g.value, g.passed
    return list(rows.values())


def coverage_rows(res: JobResult) -> list[dict]:
    """Per corner and netlist kind: arcs published out of the arcs the kit lists for the cells run."""
    out: dict[tuple, dict] = {}
    for c in res.coverage:
        r = out.setdefault((c["corner"], c["kind"]), dict(corner=c["corner"], kind=c["kind"], published=0, kit=0,
                                                          cells=0))
        r["cells"] += 1
        r["kit"] += len(c["kit_arcs"])
        r["published"] += len({a.split(" when ")[0] for a in c["published"]})
    return list(out.values())


def _pct(v) -> str:
    return "not run" if v is None else f"{100 * v:.2f}%"


def write_report(res: JobResult, out: Path) -> Path:
    st = res.stats
    sw = st.get("sweep", {})
    share = (sw.get("tran_s", 0) / sw["wall_s"]) if sw.get("wall_s") else float("nan")
    checks = st.get("checks", {})
    lines = [f"# usable-droop: {verdict(res)}", "", f"Run: `{res.command}`, started {res.started}. Every figure below comes from this run.", "",
             f"Sweep: {sw.get('units', 0)} units ({sw.get('resumed', 0)} read back from an earlier run), "
             f"{st.get('sweep_transients')} transients ({sw.get('reruns', 0)} unit re-runs), "
             f"{st.get('sweep_wall_s', 0):.1f} s wall on {st.get('jobs')} workers; ngspice CPU of the runs behind these "
             f"results (read-back units included, as they ran) {sw.get('cpu_s', 0):.1f} s, "
             f"ngspice's own transient analysis time (its rusage figure, a wall-clock time, not CPU) "
             f"{sw.get('tran_s', 0):.1f} s, {100 * share:.1f}% of the runs' wall time; peak memory of one ngspice run "
             + (f"{sw['maxrss_kb'] / 1024:.0f} MiB (GNU time)" if sw.get("maxrss_kb") else
                "not measured (GNU time not found)")
             + f". Each arc was probed first (the grid's corners at the nominal and the lowest supply, to fit "
             f"its windows and steps): {sw.get('probe_units', 0)} probe units ({sw.get('probe_resumed', 0)} read "
             f"back), {sw.get('probe_transients', 0)} transients, {sw.get('probe_cpu_s', 0):.1f} ngspice CPU s, "
             f"not counted above. The checks of each cell started when its units had ended, in the same pool, "
             f"and ended {st.get('checks_wall_s', 0):.1f} s after the sweep. Whole job "
             f"{st.get('total_wall_s', 0):.1f} s; output folder "
             f"{st.get('disk_bytes', 0) / 2**20:.1f} MiB.", "",
             "Checks (each check's wall time, summed over its steps, which overlap when several cells are "
             "checked at once; and the CPU of its ngspice runs, from wait4; the library reads' OpenSTA and Yosys "
             "runs are not counted): " + ("; ".join(f"{k} {v['wall_s']:.1f} s wall, {v['cpu_s']:.1f} s CPU ({v['steps']} "
                                              f"steps)" for k, v in checks.items()) or "none run") + ".", "",
             f"Units: time {res.units.get('time', '?')}, capacitance {res.units.get('cap', '?')} (the kit's Liberty "
             f"header), voltages V.", "",
             "## Gates", "", "| gate | item | measured | the specification's limit | verdict |", "|---|---|---|---|---|"]
    for g in res.gates:
        lines.append(f"| {g.name} | {g.item} | {g.figure} | {g.limit} | {'pass' if g.passed else 'FAIL'} |")
    if res.reported:
        lines += ["", "## Figures reported, not gated", "", "| figure | item | measured | compared with | within |",
                  "|---|---|---|---|---|"]
        for g in res.reported:
            lines.append(f"| {g.name} | {g.item} | {g.figure} | {g.limit} | {'yes' if g.passed else 'no'} |")
    if res.coverage:
        lines += ["", "## Coverage", "", "| corner | netlist | cells | arcs published | arcs the kit lists |",
                  "|---|---|---|---|---|"]
        for c in coverage_rows(res):
            lines.append(f"| {c['corner']} | {c['kind']} | {c['cells']} | {c['published']} | {c['kit']} |")
        lines += ["", "## Summary by cell, arc and table", "",
                  "Kit median: the median |error| against the kit's table on its own points; unseen: the worst ratio "
                  "of the error to the specification's bound over points no table used (above 1 misses).", "",
                  "| cell | corner | netlist | arc | table | kit median | unseen, worst ratio | published |",
                  "|---|---|---|---|---|---|---|---|"]
        for r in summary_rows(res):
            km = _pct(r["kit_median"]) + ("" if r["kit_passed"] in (None, True) else " (miss)")
            un = ("not run" if r["unseen_ratio"] is None else f"{r['unseen_ratio']:.3f}") + \
                ("" if r["unseen_passed"] in (None, True) else " (miss)")
            lines.append(f"| {r['cell']} | {r['corner']} | {r['kind']} | {r['arc']} | {r['table']} | {km} | {un} | "
                         f"{'yes' if r['published'] else 'no'} |")
    intervals = {k.removesuffix(".sidefile_intervals"): v for k, v in st.items() if k.endswith(".sidefile_intervals")}
    if intervals:
        lines += ["", "## Side file, worst ratio per supply interval", "",
                  "Crossing times read back from the side file at a supply drawn inside each interval between the "
                  "characterised supplies (fixed seed), at points no table uses, against reference runs: the worst "
                  "ratio to the specification's bound over both edges and every fraction (above 1 misses).", "",
                  "| cell, corner, netlist | arc and supply interval | worst ratio | passed |", "|---|---|---|---|"]
        for stem_, rows in intervals.items():
            for key, (w, ok) in rows.items():
                lines.append(f"| {stem_} | {key} | {w:.3f} | {'yes' if ok else 'NO'} |")
    if st.get("h0"):
        lines += ["", "## H0 between the nominal and each lower supply (reported, not gated)", "",
                  "The change of each delay per volt, (d(V_low) - d(V_nominal)) / (V_nominal - V_low), median over the "
                  "lower-supply kit file's index points inside every grid compared (checks.h0): from this run's two "
                  "candidate Liberty files, and from the kit's two files.", "",
                  "| cell | netlist | arc | table | supplies (V) | project (ns/V) | kit (ns/V) | project / kit | points |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for r in st["h0"]:
            lines.append(f"| {r['cell']} | {r['kind']} | {r['arc']} | {r['table']} | {r['v_nominal']:g} to "
                         f"{r['v_low']:g} | {r['project_ns_per_v']:.5f} | {r['kit_ns_per_v']:.5f} | {r['ratio']:.3f} | "
                         f"{r['points']} |")
    if st.get("leakage"):
        rows = st["leakage"]
        ratios = [r["project"] / r["kit"] for r in rows if r["kit"]]
        med = f"{statistics.median(ratios):.3f}" if ratios else "none (the kit gives no value)"
        lines += ["", "## Leakage power per state (reported, not gated)", "",
                  "Each state of the kit's leakage_power groups at its DC operating point (usable_droop.leakage), in the "
                  "library's leakage_power_unit, beside the kit's value of the same state. Not gated: the "
                  "specification's kit gate names timing tables. Median of project / kit over the rows: "
                  f"{med}.", "",
                  "| cell, corner, netlist | when | project | kit | project / kit |", "|---|---|---|---|---|"]
        for r in rows:
            kit_v, proj = r["kit"], r["project"]
            kit_text = "-" if kit_v is None else f"{kit_v:.6g}"
            ratio = "-" if not kit_v else f"{proj / kit_v:.3f}"
            lines.append(f"| {r['stem']} | {r['when']} | {proj:.6g} | {kit_text} | {ratio} |")
    lines += ["", "## Left out of the published Liberty and side files", ""]
    if res.misses:
        lines += ["| item | kind | measured | limit |", "|---|---|---|---|"]
        for m in res.misses:
            lines.append(f"| {m['item']} | {m['kind']} | {m['measured']} | {m['limit']} |")
    else:
        lines.append("none")
    sdcs = {k: v for k, v in st.items() if k.endswith(".timed_path_sdc")}
    if sdcs:
        lines += ["", "## Timed path constraints (SDC, as OpenSTA read them)", ""]
        for k, v in sdcs.items():
            lines += [f"{k.removesuffix('.timed_path_sdc')}:", "", "```", v.strip(), "```", ""]
    lines += ["", "## Files written", ""] + [f"- {f}" for f in res.files]
    for suffix, ext in ((".liberty", ".lib"), (".sidefile", ".waveforms.json")):
        lines += [f"- {k.removesuffix(suffix)}{ext}: {v}" for k, v in st.items() if k.endswith(suffix)]
    lines += ["", "Candidates (every arc, as checked) are in staging/; run folders with decks and logs in runs/."]
    p = Path(out) / "report.md"
    p.write_text("\n".join(lines) + "\n")
    (Path(out) / "summary.json").write_text(json.dumps(
        {"passed": res.passed, "verdict": verdict(res), "left_out": res.left_out,
         "gates": [g.__dict__ for g in res.gates], "misses": res.misses,
         "reported": [g.__dict__ for g in res.reported], "files": res.files, "units": res.units,
         "command": res.command, "started": res.started, "coverage": res.coverage, "summary": summary_rows(res),
         "stats": st}, indent=1, default=str))
    return p
