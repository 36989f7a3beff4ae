"""The timed-path gate: a chain of the cell timed by OpenSTA with a written Liberty, against a direct
ngspice run of the same chain, within the specification's limit on whole timed paths
(project.toml [limits] timed_path_rel).

OpenSTA side: the chain's Verilog (templates/sta/chain.v), its SDC (templates/sta/chain.sdc, values
from project.toml [timed_path]: a virtual clock, input and output delays, the input port's
transition, the output port's load) and a Tcl script (templates/sta/timed_path.tcl) that reports the
worst path from each input edge of port `in` to port `out` with six digits, then prints a sentinel.
The run is strict: a non-zero exit, a time-out or any line starting with Warning or Error fails; so do
a missing report section, a missing 'data arrival time' line, a missing output line and a missing
sentinel.

ngspice side: the same chain (templates/spice/chain.sp) with the rails as usable_droop.decks.hookup
sets them for one stage, the swept rail at the model's supply; the input is a linear ramp whose 0-100%
time is the kit header's full ramp for the input transition, rising then falling; the last stage
loads a capacitor of the SDC's output load. The delays come from ngspice's own `meas tran ... trig
... targ ...` lines, read from the log (not from usable_droop.measurement); the output's edge from
its levels before and after each input edge, also measured by ngspice. A missing meas value fails.

Per input edge the result holds {sta_ns, spice_ns, rel_error, sta_out_edge, spice_out_edge, passed,
reason}; rel_error = (sta - spice) / spice. An edge passes when both tools show the same output edge
and |rel_error| <= the limit. `verdict` gives the worst of the two edges and fails if either fails.
A check that cannot run raises TimedPathError.
"""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

from .. import arcs as arcmod, config, decks, kit as kitmod, runs

STA = "sta"
STA_TIMEOUT_S = 120.0
MARKER = "usable-droop timed_path"
TOP = "chain"
IN_PORT, OUT_PORT = "in", "out"
CLOCK = "vclk"
EDGES = ("rise", "fall")
# First half window past the input ramp: the deck's stage count is checked on it; the runs then take
# WINDOW_ARRIVALS times OpenSTA's later path arrival past the ramp (at least MIN_PAST_RAMP_NS), doubled
# while the output has not settled (at most project.toml [sweep] settle_retries times).
WINDOW_PAST_RAMP_NS = 2.0
WINDOW_ARRIVALS = 4.0
MIN_PAST_RAMP_NS = 0.1
LOG_TAIL = 25


class TimedPathError(RuntimeError):
    """The timed-path check could not run, or its inputs or outputs were not what it needs."""


# --- comparison and verdict ------------------------------------------------------------------------

def compare_edge(sta_ns: float, spice_ns: float, sta_out_edge: str, spice_out_edge: str,
                 limit: float | None = None) -> dict:
    """One input edge: OpenSTA's path delay against ngspice's. Passes when both show the same output
    edge and |sta - spice| / spice <= limit (the specification's, from project.toml by default)."""
    limit = config.limits()["timed_path_rel"] if limit is None else float(limit)
    for name, v in (("sta_ns", sta_ns), ("spice_ns", spice_ns)):
        if v is None or not math.isfinite(float(v)):
            raise TimedPathError(f"{name} is {v!r}: the edge cannot be judged")
    if float(spice_ns) <= 0:
        raise TimedPathError(f"spice_ns is {spice_ns!r}: a path delay must be positive to be judged")
    for name, e in (("sta_out_edge", sta_out_edge), ("spice_out_edge", spice_out_edge)):
        if e not in EDGES:
            raise TimedPathError(f"{name} is {e!r}, not one of {EDGES}")
    rel = (float(sta_ns) - float(spice_ns)) / float(spice_ns)
    reasons = []
    if sta_out_edge != spice_out_edge:
        reasons.append(f"OpenSTA reports the output edge {sta_out_edge} where ngspice shows {spice_out_edge}")
    if not abs(rel) <= limit:
        reasons.append(f"|rel_error| {abs(rel):.6g} is past the specification's {limit:g}")
    return {"sta_ns": float(sta_ns), "spice_ns": float(spice_ns), "rel_error": rel,
            "sta_out_edge": sta_out_edge, "spice_out_edge": spice_out_edge, "passed": not reasons,
            "reason": "; ".join(reasons)}


def verdict(edges: dict) -> dict:
    """Over both input edges: {passed, worst_edge, worst_abs_rel_error, failed, reasons}. Fails if
    either edge fails; the worst edge is the one of greatest |rel_error|. A missing edge raises."""
    missing = [e for e in EDGES if e not in edges]
    if missing:
        raise TimedPathError(f"the result lacks input edge(s) {missing}")
    for e in EDGES:
        for k in ("rel_error", "passed"):
            if k not in edges[e]:
                raise TimedPathError(f"edge {e} lacks {k}")
    worst = EDGES[0]
    for e in EDGES[1:]:
        if abs(edges[e]["rel_error"]) > abs(edges[worst]["rel_error"]):
            worst = e
    failed = [e for e in EDGES if not edges[e]["passed"]]
    return {"passed": not failed, "worst_edge": worst, "worst_abs_rel_error": abs(edges[worst]["rel_error"]),
            "failed": failed, "reasons": {e: edges[e].get("reason", "") for e in failed}}


# --- OpenSTA ---------------------------------------------------------------------------------------

_STRICT = re.compile(r"^(Warning|Error)\b")


def strict_lines(text: str) -> list[str]:
    """The lines of an OpenSTA output that the strict check refuses."""
    return [ln for ln in text.splitlines() if _STRICT.match(ln)]


def run_sta(script: Path, timeout_s: float = STA_TIMEOUT_S) -> str:
    """OpenSTA on `script` in its folder (checks.sta.run_script); its output, also written beside the
    script as sta.log. Raises on a missing tool, a time-out, a non-zero exit or a Warning/Error line."""
    from . import sta
    if shutil.which(STA) is None:
        raise TimedPathError(f"OpenSTA ('{STA}') is not found on PATH; the timed path cannot be timed")
    script = Path(script)
    try:
        rc, text = sta.run_script(script, timeout_s)
    except sta.StaCheckError as e:
        raise TimedPathError(f"{e}; the timed path cannot be timed") from None
    log = script.parent / "sta.log"
    log.write_text(text)
    tail = "\n".join(text.splitlines()[-LOG_TAIL:])
    bad = strict_lines(text)
    if rc != 0 or bad:
        raise TimedPathError(f"OpenSTA failed on {script} (exit {rc}"
                             f"{'; ' + '; '.join(bad[:5]) if bad else ''}); log {log} tail:\n{tail}")
    return text


_ARRIVAL = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+data arrival time\s*$")
_EDGE_CHAR = {"^": "rise", "v": "fall"}


def _port_line(port: str) -> re.Pattern:
    return re.compile(r"^\s*(?:-?\d+(?:\.\d+)?\s+)+([\^v])\s+" + re.escape(port) + r"\s+\("
                      + re.escape(port) + r"\)\s*$")


def parse_sta_report(text: str, in_port: str = IN_PORT, out_port: str = OUT_PORT,
                     marker: str = MARKER) -> dict:
    """input edge -> {'arrival_ns', 'out_edge', 'in_edge'} from the Tcl script's output. Raises on a
    Warning/Error line, a missing sentinel, section, Startpoint/Endpoint, input or output line or
    'data arrival time' line."""
    bad = strict_lines(text)
    if bad:
        raise TimedPathError(f"OpenSTA output holds {bad[0]!r}")
    lines = text.splitlines()
    if f"{marker} done" not in (ln.strip() for ln in lines):
        raise TimedPathError(f"OpenSTA output lacks the sentinel line '{marker} done': the script did not "
                             "run to its end")
    out = {}
    for edge in EDGES:
        begin, end = f"{marker} begin {edge}", f"{marker} end {edge}"
        stripped = [ln.strip() for ln in lines]
        if stripped.count(begin) != 1 or stripped.count(end) != 1:
            raise TimedPathError(f"OpenSTA output lacks exactly one report section for the {edge} edge "
                                 f"('{begin}' ... '{end}')")
        i, j = stripped.index(begin), stripped.index(end)
        if j < i:
            raise TimedPathError(f"OpenSTA output: section {edge} ends before it begins")
        sec = lines[i + 1:j]
        where = f"OpenSTA report from the {edge} edge of {in_port}"
        if not any(re.match(r"^Startpoint:\s+" + re.escape(in_port) + r"\s", ln) for ln in sec):
            raise TimedPathError(f"{where}: no 'Startpoint: {in_port}' line (no path found?)")
        if not any(re.match(r"^Endpoint:\s+" + re.escape(out_port) + r"\s", ln) for ln in sec):
            raise TimedPathError(f"{where}: no 'Endpoint: {out_port}' line")
        ins = [m for m in map(_port_line(in_port).match, sec) if m]
        outs = [(k, m) for k, m in enumerate(map(_port_line(out_port).match, sec)) if m]
        if len(ins) != 1:
            raise TimedPathError(f"{where}: {len(ins)} lines for the input port, one expected")
        if len(outs) != 1:
            raise TimedPathError(f"{where}: {len(outs)} lines for the output port, one expected")
        in_edge = _EDGE_CHAR[ins[0].group(1)]
        if in_edge != edge:
            raise TimedPathError(f"{where}: the path starts with a {in_edge} edge")
        k, out_m = outs[0]
        # The path's arrival is the line right after the output port's line (the later 'data arrival
        # time' line of the slack summary is not read).
        arrival = _ARRIVAL.match(sec[k + 1]) if k + 1 < len(sec) else None
        if arrival is None:
            raise TimedPathError(f"{where}: no 'data arrival time' line after the output port's line")
        time_col = float(out_m.group(0).split()[-4])
        value = float(arrival.group(1))
        if not math.isclose(time_col, value, rel_tol=0, abs_tol=1e-9):
            raise TimedPathError(f"{where}: data arrival time {value} is not the output line's time {time_col}")
        out[edge] = {"arrival_ns": value, "out_edge": _EDGE_CHAR[out_m.group(1)], "in_edge": in_edge}
    return out


# --- ngspice ---------------------------------------------------------------------------------------

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
MEAS_NAMES = ("d_rise", "d_fall", "pre_rise", "post_rise", "pre_fall", "post_fall")


def parse_meas(log_text: str, names=MEAS_NAMES) -> dict[str, float]:
    """The values of ngspice's meas lines named `names`, from its log. A missing one raises."""
    found: dict[str, float] = {}
    for ln in log_text.splitlines():
        m = _MEAS.match(ln)
        if m and m.group(1).lower() in names:
            key = m.group(1).lower()
            if key in found:
                raise TimedPathError(f"ngspice log gives meas {key} twice")
            found[key] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise TimedPathError(f"ngspice log lacks the meas value(s) {missing}")
    return found


def _level(v: float, vlow: float, vhigh: float, settle: float) -> str | None:
    rail = vhigh - vlow
    if abs(v - vlow) <= settle * rail:
        return "low"
    if abs(v - vhigh) <= settle * rail:
        return "high"
    return None


def output_edge(pre: float, post: float, vlow: float, vhigh: float, settle: float) -> str | None:
    """'rise' or 'fall' when the output went from one rail to the other (within settle of the rail),
    None when it did not (not settled, or not switched)."""
    a, b = _level(pre, vlow, vhigh, settle), _level(post, vlow, vhigh, settle)
    if a is None or b is None or a == b:
        return None
    return "rise" if b == "high" else "fall"


# --- the check -------------------------------------------------------------------------------------

def _stage_count(text: str, pattern: str) -> int:
    return len(re.findall(pattern, text, re.M))


def check_stages(verilog: str, deck: str, stages: int) -> None:
    """The rendered chain holds `stages` instances in both the Verilog and the SPICE deck."""
    nv = _stage_count(verilog, r"^\s*\S+\s+u\d+\s*\(")
    ns = _stage_count(deck, r"^X\d+\s")
    if nv != stages or ns != stages:
        raise TimedPathError(f"the chain templates hold {nv} (Verilog) and {ns} (SPICE) instances; "
                             f"project.toml [timed_path] stages is {stages}")


def _one_arc(kc: kitmod.KitCell) -> arcmod.Arc:
    """The cell's one arc, for a call that names none; a cell with several must be given the arc."""
    found = arcmod.cell_arcs(kc)
    if len(found) != 1:
        raise TimedPathError(f"{kc.name}: the chain needs the arc to time; the cell has {len(found)} "
                             f"({', '.join(a.name for a in found)})")
    return found[0]


def verilog_side(arc: arcmod.Arc) -> str:
    """The side inputs of each stage, tied to constants in the Verilog netlist (OpenSTA propagates
    them), e.g. ", .SLEEP(1'b0)"."""
    return "".join(f", .{p}(1'b{int(v)})" for p, v in arc.side)


def _liberty_nom_voltage(path: Path) -> float:
    m = re.search(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", path.read_text(errors="replace"), re.M)
    if not m:
        raise TimedPathError(f"{path}: no nom_voltage; the supply of the Liberty cannot be checked")
    return float(m.group(1))


def _run_chain(item) -> None:
    text, folder = item
    runs.run_deck(text, Path(folder), expect_plots=1, name="chain", raw="chain.raw")


def check_timed_path(lib_path, kit: kitmod.Kit, corner: str, cell: str, netlist_path, subckt: str,
                     ports: list[str], supply: float, workdir, kind: str = "netlist",
                     arc: arcmod.Arc | None = None, kit_lib: Path | None = None) -> dict:
    """Time the chain with OpenSTA and the Liberty `lib_path`, simulate it with ngspice and the cell
    netlist `netlist_path` (subckt `subckt`, port order `ports`) at `supply` on the swept rail, and
    compare per input edge. The chain runs through `arc` (usable_droop.arcs.Arc; may be omitted for a
    cell with one arc): each stage's related pin driven by the stage before, its output driving the next,
    its other inputs held at the arc's side values (constants in the Verilog, rails in the deck).
    The rails other than the swept one, the thresholds and the temperature are those of the kit's Liberty
    `kit_lib` (by default the corner's own; a lower-supply library's for a chain at that supply).
    Raises TimedPathError when the check cannot run."""
    cfg = config.load()["timed_path"]
    limit = config.limits()["timed_path_rel"]
    sweep_cfg = config.sweep()
    lib_path, netlist_path, workdir = Path(lib_path), Path(netlist_path), Path(workdir)
    if not lib_path.is_file():
        raise TimedPathError(f"Liberty file {lib_path} does not exist")
    if not netlist_path.is_file():
        raise TimedPathError(f"netlist {netlist_path} does not exist")
    if shutil.which(STA) is None:
        raise TimedPathError(f"OpenSTA ('{STA}') is not found on PATH; the timed path cannot be timed")
    workdir.mkdir(parents=True, exist_ok=True)

    kit_lib = kitmod.corner_pairs(kit)[corner] if kit_lib is None else Path(kit_lib)
    header = kitmod.read_header(kit_lib)
    kc = kitmod.kit_cell(kit_lib, cell)
    arc = _one_arc(kc) if arc is None else arc
    if header.output_threshold_pct_rise != header.output_threshold_pct_fall:
        raise TimedPathError("the kit's output thresholds differ for rise and fall; not handled here")

    # OpenSTA
    sdc = decks.render("sta", "chain.sdc", clock=CLOCK, in_port=IN_PORT, out_port=OUT_PORT,
                       clock_period_ns=cfg["clock_period_ns"], input_delay_ns=cfg["input_delay_ns"],
                       output_delay_ns=cfg["output_delay_ns"], input_transition_ns=cfg["input_transition_ns"],
                       output_load_pf=cfg["output_load_pf"])
    verilog = decks.render("sta", "chain.v", top=TOP, cell=cell, in_pin=arc.related_pin, out_pin=arc.pin,
                           side=verilog_side(arc))
    v_path, sdc_path, tcl_path = workdir / "chain.v", workdir / "chain.sdc", workdir / "timed_path.tcl"
    v_path.write_text(verilog)
    sdc_path.write_text(sdc)
    tcl_path.write_text(decks.render("sta", "timed_path.tcl", read_liberty=f"read_liberty {{{lib_path.resolve()}}}",
                                     verilog=v_path.name,
                                     sdc=sdc_path.name, top=TOP, in_port=IN_PORT, out_port=OUT_PORT,
                                     marker=MARKER))

    # ngspice deck (rendered before either tool runs, so that the stage count is checked first)
    pg_voltage = {p: header.voltage_map[p] for p in kc.pg_pins}
    hook = decks.hookup(list(ports), pg_voltage, arc.pin, arc.related_pin, kc.related_power,
                        arcmod.side_nodes(arc, kc.related_power, kc.related_ground))
    rails_v = dict(hook.rails)
    rails_v[hook.swept] = float(supply)
    gnd_node = kc.related_ground.get(arc.pin)
    if gnd_node is None or gnd_node.lower() not in rails_v:
        raise TimedPathError(f"{cell}: output {arc.pin} has no related ground rail among {list(rails_v)}")
    out_rail = kc.related_power.get(arc.pin)
    if out_rail is None or out_rail.lower() not in rails_v:
        raise TimedPathError(f"{cell}: output {arc.pin} has no related power rail among {list(rails_v)}")
    vlow, vin_high, vout_high = rails_v[gnd_node.lower()], rails_v[hook.input_rail], rails_v[out_rail.lower()]
    ramp_s = header.full_ramp(cfg["input_transition_ns"] * 1e-9 / header.time_scale_s) * header.time_scale_s
    t0 = sweep_cfg["t0_ns"] * 1e-9
    tmax = sweep_cfg["tmax_reference_ns"] * 1e-9
    settle = sweep_cfg["settle_frac"]
    stage_nodes = [IN_PORT] + [f"n{k}" for k in range(1, cfg["stages"])] + [OUT_PORT]
    port_lines = {}
    for k in range(cfg["stages"]):
        nodes = dict(hook.nodes)
        nodes[arc.related_pin], nodes[arc.pin] = stage_nodes[k], stage_nodes[k + 1]
        port_lines[f"ports{k + 1}"] = " ".join(nodes[p] for p in hook.ports)
    rails = "\n".join(decks.render("spice", "rail.sp", rail=node.upper(), node=node,
                                   value=decks.fmt(rails_v[node])).rstrip() for node in hook.rails)

    def deck_text(half: float) -> str:
        th, tstop = t0 + half, t0 + 2 * half
        values = dict(
            cell=cell, kind=kind, corner=corner, rail=hook.swept.upper(), supply=decks.fmt(float(supply)),
            ramp=decks.fmt(ramp_s), models=kitmod.model_section(kit.model_lib, corner), netlist=netlist_path.resolve(),
            temperature=decks.fmt(header.temperature), rails=rails, vlow=decks.fmt(vlow),
            vhigh=decks.fmt(vin_high), t0=decks.fmt(t0), t0r=decks.fmt(t0 + ramp_s), th=decks.fmt(th),
            thr=decks.fmt(th + ramp_s), subckt=subckt, load_node=gnd_node.lower(),
            cl=decks.fmt(cfg["output_load_pf"] * 1e-12), tstep=decks.fmt(tmax), tstop=decks.fmt(tstop),
            tmax=decks.fmt(tmax), tend=decks.fmt(decks.before_end(tstop, tmax)),
            vin_rise=decks.fmt(vlow + header.input_threshold_pct_rise / 100 * (vin_high - vlow)),
            vin_fall=decks.fmt(vlow + header.input_threshold_pct_fall / 100 * (vin_high - vlow)),
            vout_th=decks.fmt(vlow + header.output_threshold_pct_rise / 100 * (vout_high - vlow)),
            raw="chain.raw", **port_lines)
        return decks.render("spice", "chain.sp", **values)

    half = ramp_s + WINDOW_PAST_RAMP_NS * 1e-9
    check_stages(verilog, deck_text(half), cfg["stages"])

    sta_text = run_sta(tcl_path)
    sta = parse_sta_report(sta_text)
    nom = _liberty_nom_voltage(lib_path)
    if not math.isclose(nom, float(supply), rel_tol=0, abs_tol=1e-9):
        raise TimedPathError(f"{lib_path}: nom_voltage {nom} V is not the simulated supply {supply} V")
    # the window from the path itself (its arrival as OpenSTA reads it from the library under test); a
    # library too fast for the cell leaves the output unsettled, and the window doubles, as before
    latest = max(max(float(sta[e]["arrival_ns"]) for e in EDGES), 0.0) * 1e-9
    half = ramp_s + max(WINDOW_ARRIVALS * latest, MIN_PAST_RAMP_NS * 1e-9)

    meas, spice_edges, folder = None, None, None
    for attempt in range(sweep_cfg["settle_retries"] + 1):
        folder = workdir / "spice" / f"try{attempt}"
        try:                 # through pool_map: in a job, on its one pool's workers
            runs.pool_map(_run_chain, [(deck_text(half), str(folder))], 1)
        except runs.RunError as e:
            raise TimedPathError(f"the ngspice run of the chain failed: {e}") from None
        meas = parse_meas((folder / "chain.log").read_text(errors="replace"))
        spice_edges = {e: output_edge(meas[f"pre_{e}"], meas[f"post_{e}"], vlow, vout_high, settle) for e in EDGES}
        if all(spice_edges.values()):
            break
        half *= 2
    else:
        raise TimedPathError(f"the chain's output did not switch and settle within {settle:g} of its rails "
                             f"after {sweep_cfg['settle_retries']} window doublings: levels "
                             f"{ {k: meas[k] for k in MEAS_NAMES[2:]} } (rails {vlow}, {vout_high}); "
                             f"run {folder}")

    edges = {}
    input_delay = float(cfg["input_delay_ns"])
    for e in EDGES:
        spice_ns = meas[f"d_{e}"] / 1e-9
        edges[e] = compare_edge(sta[e]["arrival_ns"] - input_delay, spice_ns, sta[e]["out_edge"], spice_edges[e],
                                limit)
        edges[e]["sta_arrival_ns"] = sta[e]["arrival_ns"]
    return {
        "cell": cell, "corner": corner, "kind": kind, "arc": arc.name, "liberty": str(lib_path), "netlist": str(netlist_path),
        "supply": float(supply), "rail": hook.swept.upper(), "stages": cfg["stages"], "limit": limit,
        "input_ramp_0_100_ns": ramp_s / 1e-9, "half_window_ns": half / 1e-9,
        "sdc": sdc, "sdc_path": str(sdc_path), "verilog_path": str(v_path), "sta_script": str(tcl_path),
        "sta_log": str(workdir / "sta.log"), "spice_deck": str(folder / "chain.sp"),
        "spice_log": str(folder / "chain.log"), "meas": meas,
        "edges": edges, "verdict": verdict(edges),
    }
