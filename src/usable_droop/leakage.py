"""Leakage power per state, from the project's own runs: for each state of the kit cell's leakage_power
groups (its `when`, a full assignment of the inputs), the cell at its DC operating point (ngspice `op` on
templates/spice/leakage.sp) with every input held at the state's value (on its related power rail's
voltage, or 0 V) and every rail at its voltage, wells on their rails. The leakage is the power the cell
draws from its rails, -sum(V x I) over the rail sources (a source that delivers current carries a negative
one in ngspice), in the library's leakage_power_unit; cell_leakage_power is the mean over the states, as
the kit's files give it (their cell_leakage_power is the mean of their states). The kit's leakage_power
groups name no related_pg_pin: the value is the cell's whole leakage, from every rail.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import decks, functions, kit as kitmod, runs

# ngspice's default gmin (1e-12 S across every junction) adds about V x 1e-12 A a node: on lpflow_clkinvkapwr_1
# at tt with A low, the KAPWR current was 1.84 pA with the default and 0.040 pA with 1e-18 S and with 1e-21 S
# (the same to the digits printed), so the deck sets 1e-18 S.
GMIN_S = 1e-18
MARK = re.compile(r"^usable-droop: state (\d+)$")
CURRENT = re.compile(r"^i\((v\w+)\)\s*=\s*(\S+)$")


class LeakageError(RuntimeError):
    pass


@dataclass(frozen=True)
class State:
    when: str
    values: dict[str, int]        # input pin -> 0 or 1


def states(kc: kitmod.KitCell) -> list[State]:
    """The kit's leakage states of the cell, each with the one input assignment its `when` holds at."""
    inputs = list(kc.inputs)
    out = []
    for when in kc.leakage_whens:
        tree = functions.parse_function(when)
        unknown = functions.function_names(when) - set(inputs)
        if unknown:
            raise LeakageError(f"{kc.name}: leakage when {when!r} names {sorted(unknown)}, not inputs of the cell")
        hits = []
        for k in range(2 ** len(inputs)):
            vals = {p: (k >> n) & 1 for n, p in enumerate(inputs)}
            if functions.evaluate(tree, vals):
                hits.append(vals)
        if len(hits) != 1:
            raise LeakageError(f"{kc.name}: leakage when {when!r} holds for {len(hits)} input assignments, not one")
        out.append(State(when, hits[0]))
    return out


def deck_text(cell: str, kind: str, corner: str, model_lib: Path, netlist: Path, subckt: str, ports: list[str],
              pg_voltage: dict[str, float], related_power: dict[str, str], temperature: float,
              st: list[State]) -> tuple[str, list[str]]:
    """The deck, and the names of its rail sources."""
    has_ka = "KAPWR" in ports
    rails = {p: float(pg_voltage[p]) for p in ("KAPWR", "VPWR", "VGND") if p in ports}
    nodes = {}
    for p in ports:
        if p in rails:
            nodes[p] = p.lower()
        elif p == "VPB":
            nodes[p] = "kapwr" if has_ka else "vpwr"
        elif p == "VNB":
            nodes[p] = "vgnd"
        else:
            nodes[p] = p.lower()
    inputs = [p for p in ports if p in related_power and nodes[p] == p.lower() and p not in rails and p in
              {q for s in st for q in s.values}]
    rail_lines = "\n".join(decks.render("spice", "rail.sp", rail=p.upper(), node=p.lower(),
                                        value=decks.fmt(v)).rstrip() for p, v in rails.items())
    in_lines = "\n".join(f"VIN_{p} {nodes[p]} 0 0" for p in inputs)
    blocks = []
    names = [f"v{p.lower()}" for p in rails]
    for k, s in enumerate(st):
        for p in inputs:
            v = pg_voltage[related_power[p]] if s.values[p] else 0.0
            blocks.append(f"alter vin_{p.lower()} dc={decks.fmt(v)}")
        blocks += ["op", f'echo "usable-droop: state {k}"', "print " + " ".join(f"i({n})" for n in names)]
    text = decks.render("spice", "leakage.sp", cell=cell, kind=kind, corner=corner, temperature=decks.fmt(temperature),
                        gmin=decks.fmt(GMIN_S),
                        models=kitmod.model_section(model_lib, corner), netlist=Path(netlist).resolve(), rails=rail_lines,
                        inputs=in_lines, ports=" ".join(nodes[p] for p in ports), subckt=subckt, states="\n".join(blocks))
    return text, names


def parse_log(text: str, n_states: int, names: list[str]) -> list[dict[str, float]]:
    """Each state's rail currents (A) from the log; a state or a current missing is an error."""
    out: list[dict[str, float]] = [dict() for _ in range(n_states)]
    k = None
    for ln in text.splitlines():
        ln = ln.strip()
        m = MARK.match(ln)
        if m:
            k = int(m.group(1))
            continue
        m = CURRENT.match(ln)
        if m and k is not None and k < n_states:
            out[k][m.group(1).lower()] = float(m.group(2))
    if "usable-droop: leakage done" not in text:
        raise LeakageError("the leakage run did not finish (no end marker in its log)")
    for k, d in enumerate(out):
        missing = [n for n in names if n not in d]
        if missing:
            raise LeakageError(f"state {k}: no current printed for {missing}")
    return out


def _run(item) -> str:
    """In a pool worker: run one leakage deck in its folder; its log's text."""
    text, folder = item
    runs.run_deck(text, Path(folder), expect_plots=0, name="leakage", raw=None)
    return (Path(folder) / "leakage.log").read_text(errors="replace")


def measure(bench, folder: Path) -> dict[str, float]:
    """{when: leakage in the library's leakage_power_unit} of a sweep Bench (or Characterisation) at its
    rails' voltages (pg_voltage), its run in `folder` (through runs.pool_map: in a job, on its one pool)."""
    st = states(bench.kit_cell)
    if not st:
        return {}
    unit_w = kitmod._unit_scale(bench.header.leakage_power_unit, "W")
    text, names = deck_text(bench.cell, bench.kind, bench.corner, bench.model_lib, bench.netlist, bench.subckt,
                            list(bench.ports), bench.pg_voltage, bench.kit_cell.related_power,
                            bench.header.temperature, st)
    try:
        log = runs.pool_map(_run, [(text, str(folder))], 1)[0]
    except runs.RunError as e:
        raise LeakageError(f"{bench.cell}: the leakage run failed: {e}") from None
    currents = parse_log(log, len(st), names)
    volts = {f"v{p.lower()}": float(bench.pg_voltage[p]) for p in ("KAPWR", "VPWR", "VGND") if p in bench.ports}
    out = {}
    for s, cur in zip(st, currents):
        p = -sum(volts[n] * cur[n] for n in names)
        if not p > 0:
            raise LeakageError(f"{bench.cell} state {s.when}: leakage {p!r} W is not positive")
        out[s.when] = p / unit_w
    return out
