"""The quiet chain timed by OpenSTA with the project's own Liberty (libs/, tt, plain netlists) against
method (c), within the specification's limit on whole timed paths (project.toml [limits]
timed_path_rel).

OpenSTA side: the case's stages as a Verilog netlist (templates/sta/study_chain.v; side inputs tied to
the constants of each stage's chain arc), the SDC of the timed path (templates/sta/chain.sdc) with the
case's slew as the input transition and its load as the output load, and a Tcl script
(templates/sta/timed_path.tcl, the timed-path gate's) that reads one Liberty per distinct cell and reports the worst path
from each input edge (usable_droop.checks.timed_path parses it, strictly). The case's input edge is
judged; its output edge must be the one ngspice shows.

A case with a cell whose Liberty holds no timing arc from the chain pin is not timed: its result says so
('no_liberty'), and it stands on UNMET.md. A cell whose arcs all missed a gate has no Liberty file at
all (the job writes none): its absence is accepted only where UNMET.md lists the cell's chain arc as a
miss at that corner and netlist kind. Any other absent, and every unreadable, Liberty file fails the
check (TimedPathError).
"""
from __future__ import annotations

from pathlib import Path

from .. import config, decks, kit as kitmod
from ..checks import timed_path as tp
from .cases import ChainCase

TOP = "chain"
MARKER = "usable-droop study chain"
REPO = Path(__file__).resolve().parents[3]
LIBS = REPO / "libs"


def liberty_path(libs: Path, cell: str, corner: str = "tt", kind: str = "plain") -> Path:
    return Path(libs) / f"{cell}__{corner}__{kind}.lib"


def missing_liberty(case: ChainCase, libs: Path, kind: str = "plain") -> list[str]:
    """The stages whose Liberty (at the case's corner) has no timing arc from the chain pin: a file
    without that arc, or no file where UNMET.md lists the chain arc as left out (left_out_on_unmet).
    Any other absent Liberty file, and one that does not parse, raises TimedPathError: the check
    cannot run."""
    pin = config.load()["study"]["chain_pin"]
    out = []
    for cell in dict.fromkeys(case.stages):
        p = liberty_path(libs, cell, case.corner, kind)
        if not p.is_file():
            if left_out_on_unmet(cell, case.corner, kind):
                out.append(cell)
                continue
            raise tp.TimedPathError(f"case {case.id}: no Liberty {p} for {cell}, and UNMET.md does not list its "
                                    f"chain arc as left out; the chain cannot be timed")
        try:
            kc = kitmod.kit_cell(p, cell)
        except Exception as e:  # noqa: BLE001 - liberty-parser's errors have no common base
            raise tp.TimedPathError(f"case {case.id}: {p} cannot be read: {e}") from None
        if not any(a.related_pin == pin for a in kc.arcs):
            out.append(cell)
    return out


def left_out_on_unmet(cell: str, corner: str, kind: str) -> bool:
    """UNMET.md lists the cell's chain arc (from [study] chain_pin) as a miss at `corner` from `kind`
    netlists: the arc was left out of the written library."""
    from ..unmet import read_unmet
    from . import cells
    kit = kitmod.find_kit()
    arc = cells.chain_arc(kitmod.kit_cell(kitmod.corner_pairs(kit)[corner], cell))
    item = f"{cell} {arc.name} arc, {kind} netlist, {corner}"
    return any(r["kind"] == "miss" and r["item"] == item for r in read_unmet(REPO / "UNMET.md"))


def sta_delay(case: ChainCase, libs: Path, workdir: Path, kind: str = "plain") -> dict:
    """OpenSTA's path delay of the quiet chain, from the case's input edge: {arrival_ns, out_edge, ...}."""
    from . import cells
    cfg = config.load()["timed_path"]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kit = kitmod.find_kit()
    kit_lib = kitmod.corner_pairs(kit)[case.corner]
    insts = []
    nodes = ["in"] + [f"n{k}" for k in range(1, len(case.stages))] + ["out"]
    for k, cell in enumerate(case.stages):
        arc = cells.chain_arc(kitmod.kit_cell(kit_lib, cell))
        insts.append(f"  {cell} u{k + 1} (.{arc.related_pin}({nodes[k]}), .{arc.pin}({nodes[k + 1]})"
                     f"{tp.verilog_side(arc)});")
    wires = [f"  wire {n};" for n in nodes[1:-1]]
    v = decks.render("sta", "study_chain.v", case_id=case.id, top=TOP, wires="\n".join(wires),
                     instances="\n".join(insts))
    sdc = decks.render("sta", "chain.sdc", clock="vclk", in_port="in", out_port="out",
                       clock_period_ns=cfg["clock_period_ns"], input_delay_ns=0.0, output_delay_ns=0.0,
                       input_transition_ns=case.input.slew_ns, output_load_pf=case.load_pf)
    libs_read = "\n".join(f"read_liberty {{{liberty_path(libs, c, case.corner, kind).resolve()}}}"
                          for c in dict.fromkeys(case.stages))
    (workdir / "chain.v").write_text(v)
    (workdir / "chain.sdc").write_text(sdc)
    tcl = workdir / "timed_path.tcl"
    tcl.write_text(decks.render("sta", "timed_path.tcl", read_liberty=libs_read,
                                verilog="chain.v", sdc="chain.sdc", top=TOP, in_port="in", out_port="out",
                                marker=MARKER))
    text = tp.run_sta(tcl)
    rep = tp.parse_sta_report(text, marker=MARKER)
    return rep[case.input.edge]


def check_case(case: ChainCase, spice_delay_ns: float, spice_out_edge: str, libs: Path, workdir: Path,
               kind: str = "plain") -> dict:
    """One quiet case: OpenSTA against method (c). {status: passed|failed|no_liberty, ...}."""
    if case.noisy:
        raise tp.TimedPathError(f"case {case.id} carries noise; OpenSTA times only the quiet chain")
    gone = missing_liberty(case, libs, kind)
    if gone:
        return {"case": case.id, "status": "no_liberty", "cells": gone, "passed": False,
                "reason": f"no {case.corner} Liberty with a timing arc for {', '.join(gone)}"}
    sta = sta_delay(case, libs, workdir, kind)
    r = tp.compare_edge(sta["arrival_ns"], spice_delay_ns, sta["out_edge"], spice_out_edge)
    r.update(case=case.id, status="passed" if r["passed"] else "failed")
    return r
