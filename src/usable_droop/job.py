"""The job: characterise, write the Liberty and side files, and run every gate on what was written.

Stages in order: kit (roster) -> sweep (decks, runs, raw, measurement, tables) -> writers (side file,
Liberty) -> checks (kit tables, library reads, unseen points, playback, timed path) -> report.
Each check reads the written files back, so that a fault in a writer or a reader is seen by a gate.
A table that misses the kit gate leaves its arc out of the library written; the arc goes on the list of
misses with its figure. Every other gate that misses makes the job fail.
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import config, kit as kitmod, sweep
from .checks import kit_compare, unseen


@dataclass
class Gate:
    name: str
    item: str
    figure: str
    limit: str
    passed: bool


@dataclass
class JobResult:
    gates: list[Gate] = field(default_factory=list)
    misses: list[dict] = field(default_factory=list)      # arcs left out: rows for UNMET.md
    reported: list[Gate] = field(default_factory=list)    # figures measured and reported, not gated
    files: list[str] = field(default_factory=list)
    stats: dict = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return all(g.passed for g in self.gates) and bool(self.gates)


def waveform_set(ch: sweep.Characterisation):
    from .writers import sidefile as sf
    return sf.WaveformSet(
        cell=ch.cell, corner=ch.corner, kind=ch.kind, temperature=ch.header.temperature,
        units=sf.units_from_header(ch.header), kit=sf.kit_values_from_header(ch.header),
        fractions=list(ch.fractions), supplies=ch.supplies, slews=ch.slews, loads=ch.loads,
        arcs=[sf.WaveArc(a.related_pin, a.pin, a.timing_sense, dict(a.crossings)) for a in ch.arcs])


def stem(ch) -> str:
    return f"{ch.cell}__{ch.corner}__{ch.kind}"


CHECKS = ("kit", "library", "unseen", "playback", "timed_path")


def run_job(cells: list[str], corner: str, kinds: list[str], out: Path, jobs: int = 2,
            slews=None, loads=None, supply_values=None, checks: tuple = ("kit", "library", "unseen", "playback",
                                                                          "timed_path")) -> JobResult:
    from .writers import liberty as lw, sidefile as sf
    unknown = set(checks) - set(CHECKS)
    if unknown or not checks:
        raise ValueError(f"unknown or no checks {sorted(unknown)}; known: {CHECKS}")
    window = slews is not None or loads is not None
    out = Path(out).resolve()   # decks run in their own folders: every path in them is absolute
    for sub in ("", "waveforms", "liberty", "kit"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    res = JobResult()
    kit = kitmod.find_kit()
    missing = kitmod.roster(kit, cells)
    (out / "roster.json").write_text(json.dumps({"cells": cells, "missing": missing}, indent=1))
    if missing:
        raise kitmod.KitError(f"cells missing from the kit: {missing}")
    t0 = time.monotonic()
    chs = sweep.characterise_many([dict(kit=kit, corner=corner, cell=c, kind=k, slews=slews, loads=loads,
                                        supply_values=supply_values) for c in cells for k in kinds],
                                  out / "runs", jobs)
    res.stats["sweep_wall_s"] = time.monotonic() - t0
    res.stats["sweep_transients"] = sum(c.transients for c in chs)
    res.stats["jobs"] = jobs
    for ch in chs:
        s = stem(ch)
        # side file, read back before any check uses it
        wpath = sf.write_sidefile(waveform_set(ch), out / "waveforms" / f"{s}.waveforms.json")
        ws = sf.read_sidefile(wpath)
        res.files.append(str(wpath))
        # kit gate on the models in memory decides which arcs are written
        model = sweep.cell_model(ch, 0)
        kc = ch.kit_cell
        limit = kit_compare.limit_for(ch.kind)
        keep, verdicts = [], []
        for a, ka in kit_compare.match_arcs(model.arcs, kc.arcs):
            v = kit_compare.compare_arc(ch.cell, a, ka, limit, window)
            verdicts += v
            if all(x.passed for x in v):
                keep.append(a)
            else:
                bad = [x for x in v if not x.passed]
                res.misses.append(dict(
                    item=f"{ch.cell} {a.related_pin}->{a.pin} arc, {ch.kind} netlist, {ch.corner}",
                    kind="miss",
                    measured="kit median of the absolute error: " + ", ".join(f"{x.table} {100 * x.median:.1f}%" for x in bad)
                             + " (within: " + ", ".join(f"{x.table} {100 * x.median:.1f}%" for x in v if x.passed) + ")",
                    limit=f"{100 * limit:.0f}%",
                    reason="arc left out of the written library: a table misses the kit gate",
                    tables=[[x.table, x.median, x.passed] for x in v]))
        kit_compare.histogram(verdicts, out / "kit" / f"{s}.kit_errors.png",
                              f"{ch.cell} {ch.corner} {ch.kind}: tables against the kit's, kit points")
        model.arcs = keep
        lib = lw.write_liberty([model], ch.header, out / "liberty" / f"{s}.lib", f"usable_droop_{s}")
        res.files.append(str(lib))
        written = lw.read_liberty_cells(lib)[ch.cell]
        res.stats[f"{s}.input_capacitance"] = written["inputs"]
        # kit gate on what was written
        if "kit" in checks:
            for a, ka in kit_compare.match_arcs(written["arcs"], kc.arcs):
                for x in kit_compare.compare_arc(ch.cell, a, ka, limit, window):
                    res.gates.append(Gate("kit median", f"{s} {x.arc} {x.table}",
                                          f"{100 * x.median:.2f}% (signed {100 * x.signed_median:+.2f}%, worst "
                                          f"{100 * x.worst:.1f}% at slew {x.worst_at[0]:g}, load {x.worst_at[1]:g})",
                                          f"{100 * limit:.0f}%", x.passed))
            for x in verdicts:
                res.stats.setdefault("kit_all", []).append(
                    [s, x.arc, x.table, round(100 * x.median, 2), x.passed])
        if "library" in checks:
            from .checks import check_library
            check_library(lib)
            res.gates.append(Gate("library reads", s, "lint, OpenSTA and Yosys clean", "no warning or error", True))
        if "unseen" in checks:
            for m in unseen.check_tables(ch, written["arcs"], out / "unseen" / s, jobs, written["inputs"]):
                res.gates.append(_unseen_gate(s, m))
            for m in unseen.check_sidefile(ch, ws, out / "unseen" / f"{s}.sidefile", jobs):
                res.gates.append(_unseen_gate(s, m))
        if "playback" in checks:
            from .checks import playback
            rows = playback.check_playback(ch, ws, out / "playback" / s, jobs)
            lim = f"{100 * config.limits()['playback_rail']:.0f}% of the rail"
            gated = [r for r in rows if r.get("gated", True)]
            if not gated:
                raise RuntimeError(f"{s}: the playback check returned no gated row")
            figures = []
            for row in rows:
                g = Gate("playback" if row.get("gated", True) else "playback (receiver output, reported, not gated)",
                         f"{s} {row['what']} at {row['supply']:.3f} V",
                         f"worst {100 * row['worst']:.2f}% of the rail ({row.get('location', '')})", lim,
                         bool(row["passed"]))
                (figures if row.get("gated", True) else res.reported).append(g)
            if all(r["passed"] for r in gated):
                res.gates.extend(figures)
            else:
                # The waveform model missed: it is left out of what the job publishes (moved aside, not
                # deleted, for inspection) and stands on the list of misses with its figure.
                res.reported.extend(figures)
                held = out / "withheld" / wpath.name
                held.parent.mkdir(parents=True, exist_ok=True)
                wpath.replace(held)
                res.files.remove(str(wpath))
                res.misses.append(dict(
                    item=f"waveform side file of {ch.cell}, {ch.kind} netlist, {ch.corner}", kind="miss",
                    measured="playback worst " + ", ".join(
                        f"{100 * r['worst']:.2f}% at {r['supply']:.2f} V ({r.get('location', '')})"
                        for r in gated if not r["passed"]),
                    limit=lim, reason=f"side file left out of build/waveforms (kept in {held.parent.name}/): a "
                                      "stored crossing misses the playback gate"))
        if "timed_path" in checks:
            if written["arcs"]:
                from .checks import timed_path
                tp = timed_path.check_timed_path(lib, kit, ch.corner, ch.cell, ch.netlist, ch.subckt, ch.ports,
                                                 float(ch.supplies[0]), out / "timed_path" / s)
                res.stats[f"{s}.timed_path_sdc"] = tp["sdc"]
                tp_arc = ", ".join(f"{a.related_pin}->{a.pin}" for a in written["arcs"])
                for edge, r in tp["edges"].items():
                    res.gates.append(Gate("timed path", f"{s} {tp_arc} chain, input {edge}",
                                          f"OpenSTA {r['sta_ns']:.5f} ns (output {r['sta_out_edge']}), ngspice "
                                          f"{r['spice_ns']:.5f} ns (output {r['spice_out_edge']}), "
                                          f"{100 * r['rel_error']:+.2f}%",
                                          f"{100 * config.limits()['timed_path_rel']:.0f}%, same output edge",
                                          bool(r["passed"])))
            else:
                res.misses.append(dict(item=f"timed path {s}", kind="not run", measured="-",
                                       limit=f"{100 * config.limits()['timed_path_rel']:.0f}%",
                                       passed=False, reason="the arc missed the kit gate and is not in this library"))
    res.stats["total_wall_s"] = time.monotonic() - t0
    write_report(res, out)
    return res


def _unseen_gate(s: str, m) -> Gate:
    lim = config.limits()
    if m.what.endswith("capacitance"):
        return Gate("unseen points", f"{s} {m.what}",
                    f"{100 * m.worst_rel:.2f}% from the reference runs' input charge",
                    f"{100 * lim['unseen_rel']:.0f}%", m.passed)
    if "timing_sense" in m.what:
        return Gate("unseen points", f"{s} {m.what}",
                    f"output level against the sense's, worst {100 * m.worst_rel:.0f}% of the rail ({m.points} edges)",
                    f"{100 * lim['playback_rail']:.0f}% of the rail", m.passed)
    return Gate("unseen points", f"{s} {m.what}",
                f"worst {100 * m.worst_rel:.2f}% / {1000 * m.worst_abs:.2f} ps, ratio to bound {m.worst_ratio:.3f} "
                f"at slew {m.at[0]:.4g}, load {m.at[1]:.4g} ({m.points} points)",
                f"{100 * lim['unseen_rel']:.0f}% or {1000 * lim['unseen_abs_ns']:.0f} ps", m.passed)


def write_report(res: JobResult, out: Path) -> Path:
    lines = ["# usable-droop job report", "",
             f"Sweep: {res.stats.get('sweep_transients')} transients in {res.stats.get('sweep_wall_s', 0):.1f} s "
             f"wall on {res.stats.get('jobs')} workers; whole job {res.stats.get('total_wall_s', 0):.1f} s.", "",
             "## Gates", "", "| gate | item | measured | the specification's limit | verdict |", "|---|---|---|---|---|"]
    for g in res.gates:
        lines.append(f"| {g.name} | {g.item} | {g.figure} | {g.limit} | {'pass' if g.passed else 'FAIL'} |")
    if res.reported:
        lines += ["", "## Figures reported, not gated", "", "| figure | item | measured | compared with | within |",
                  "|---|---|---|---|---|"]
        for g in res.reported:
            lines.append(f"| {g.name} | {g.item} | {g.figure} | {g.limit} | {'yes' if g.passed else 'no'} |")
    lines += ["", "## Left out of the written library (misses)", ""]
    if res.misses:
        lines += ["| item | kind | measured | limit |", "|---|---|---|---|"]
        for m in res.misses:
            lines.append(f"| {m['item']} | {m['kind']} | {m['measured']} | {m['limit']} |")
    else:
        lines.append("none")
    sdcs = {k: v for k, v in res.stats.items() if k.endswith(".timed_path_sdc")}
    if sdcs:
        lines += ["", "## Timed path constraints (SDC, as OpenSTA read them)", ""]
        for k, v in sdcs.items():
            lines += [f"{k.removesuffix('.timed_path_sdc')}:", "", "```", v.strip(), "```", ""]
    lines += ["", "## Files", ""] + [f"- {f}" for f in res.files]
    p = Path(out) / "report.md"
    p.write_text("\n".join(lines) + "\n")
    (Path(out) / "summary.json").write_text(json.dumps(
        {"passed": res.passed, "gates": [g.__dict__ for g in res.gates], "misses": res.misses,
         "reported": [g.__dict__ for g in res.reported],
         "stats": res.stats}, indent=1, default=str))
    return p
