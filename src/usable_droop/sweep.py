"""The sweep: an arc's slew x load grid at several supply values, for one cell, corner and netlist kind.

The grid is the kit's own index points for the cell, refined (every kit point kept, geometric points
added inside each interval). Each task is one ngspice process looping over its points with
alterparam/reset/tran; a point whose output has not settled is re-run with its window doubled, a fixed
number of times, then the sweep raises.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import config, decks, kit as kitmod, netlists, runs
from .measurement import MeasureError, delay_and_transition, edge
from .tables import ArcModel, CellModel, Table, refine_axis


@dataclass
class ArcCrossings:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    crossings: dict[str, np.ndarray]   # output edge 'rise'/'fall' -> (S, I, J, F), library time unit
    charge: dict[str, np.ndarray]      # input edge 'rise'/'fall' -> (S, I, J) C drawn from the input


@dataclass
class Characterisation:
    cell: str
    corner: str
    kind: str
    kit_lib: Path
    header: kitmod.LibertyHeader
    kit_cell: kitmod.KitCell
    supplies: np.ndarray
    slews: np.ndarray
    loads: np.ndarray
    fractions: np.ndarray
    rail: str
    pg_voltage: dict[str, float]
    arcs: list[ArcCrossings]
    transients: int = 0
    wall_s: float = 0.0
    netlist: Path | None = None
    subckt: str = ""
    ports: list[str] = field(default_factory=list)
    model_lib: Path | None = None

    def deck(self, arc_index: int, supply: float, tmax_ns: float | None = None) -> decks.ArcDeck:
        """The bench of one arc at one supply, as the sweep builds it (for the checks' own runs)."""
        return arc_deck(self.kit_cell.arcs[arc_index], self.cell, self.kind, self.corner, self.model_lib,
                        self.netlist, self.subckt, self.ports, self.pg_voltage, self.kit_cell, self.header,
                        supply, tmax_ns)


def arc_deck(arc, cell, kind, corner, model_lib, netlist, subckt, ports, pg_voltage, kc, h, supply,
             tmax_ns=None) -> decks.ArcDeck:
    cfg = config.sweep()
    hook = decks.hookup(ports, pg_voltage, arc.pin, arc.related_pin, kc.related_power)
    return decks.ArcDeck(cell=cell, kind=kind, corner=corner, related_pin=arc.related_pin, pin=arc.pin,
                         model_lib=model_lib, netlist=netlist, subckt=subckt,
                         temperature=h.temperature, hook=hook, supply=float(supply),
                         time_scale=h.time_scale_s, cap_scale=h.cap_scale_farad,
                         ramp_factor=h.full_ramp(1.0),
                         tmax=(cfg["tmax_ns"] if tmax_ns is None else tmax_ns) * 1e-9,
                         t0=cfg["t0_ns"] * 1e-9)


def supplies(nominal: float, count: int | None = None) -> np.ndarray:
    """Nominal, then down in equal steps to nominal minus the configured span."""
    cfg = config.sweep()
    return np.linspace(nominal, nominal - cfg["supply_span_v"], cfg["supply_count"] if count is None else count)


def default_axes(kit, corner: str, cell: str) -> tuple[np.ndarray, np.ndarray, float]:
    """The refined slew and load axes of the cell's first arc, and the nominal voltage of its swept
    rail, at a corner."""
    lib = kitmod.corner_pairs(kit)[corner]
    h = kitmod.read_header(lib)
    kc = kitmod.kit_cell(lib, cell)
    s_ax, l_ax = grid(kc.arcs[0], config.sweep()["refine"])
    rail = "KAPWR" if "KAPWR" in kc.pg_pins else "VPWR"
    return s_ax, l_ax, h.voltage_map[rail]


def grid(kit_arc: kitmod.KitArc, splits: int) -> tuple[np.ndarray, np.ndarray]:
    """Refined slew and load axes from the kit's own index points of the arc (all four tables must
    share them)."""
    t0 = kit_arc.tables["cell_rise"]
    for name, t in kit_arc.tables.items():
        if not (np.array_equal(t.index_1, t0.index_1) and np.array_equal(t.index_2, t0.index_2)):
            raise ValueError(f"kit table {name} has other index points than cell_rise")
    return refine_axis(t0.index_1, splits), refine_axis(t0.index_2, splits)


def _half_guess(deck: decks.ArcDeck, slew: float, load: float) -> float:
    """A first window; points whose output has not settled are re-run with it doubled."""
    tr = slew * deck.ramp_factor * deck.time_scale
    return 2 * tr + 2e-10 + 40e-9 * (load * deck.cap_scale / 1e-12)


def _task(task: dict) -> dict:
    """One ngspice process over a list of points, with the settle retries. Runs in a pool worker."""
    deck: decks.ArcDeck = task["deck"]
    pts = [decks.PointSpec(s, c, _half_guess(deck, s, c)) for (s, c) in task["points"]]
    out: dict[int, tuple] = {}
    todo = list(range(len(pts)))
    n_tran, attempt = 0, 0
    while todo:
        folder = Path(task["folder"]) / f"try{attempt}"
        sub = [pts[k] for k in todo]
        plots = runs.run_deck(deck.text(sub, "out.raw"), folder, expect_plots=len(sub))
        n_tran += len(sub)
        retry, errors = [], {}
        for k, pl in zip(todo, plots):
            try:
                out[k] = _measure(deck, pts[k], pl, task)
            except MeasureError as e:
                retry.append(k)
                errors[k] = str(e)
        if retry and attempt >= task["retries"]:
            k = retry[0]
            raise MeasureError(f"{task['folder']}: point slew {pts[k].slew} load {pts[k].load} failed after "
                               f"{attempt} window doublings: {errors[k]}")
        for k in retry:
            pts[k].half *= 2
        todo, attempt = retry, attempt + 1
    return {"results": [out[k] for k in range(len(pts))], "transients": n_tran}


def _measure(deck: decks.ArcDeck, p: decks.PointSpec, pl, task: dict):
    t, vin, vout, iin = pl.time, pl["v(in)"], pl["v(out)"], pl["i(vin)"]
    rails = deck.rail_values()
    vlow, vhigh = rails["vgnd"], rails[task["out_rail"]]
    h = task["thresholds"]
    t0 = deck.t0
    e1 = edge(t, vin, vout, iin, t0, t0 + p.half, deck.input_swing(), vlow, vhigh, +1, h["in_rise"],
              task["fractions"], task["settle"])
    e2 = edge(t, vin, vout, iin, t0 + p.half, t0 + 2 * p.half, deck.input_swing(), vlow, vhigh, -1,
              h["in_fall"], task["fractions"], task["settle"])
    return e1, e2


def _split(tasks: list[dict], chunk: int) -> list[dict]:
    """Each task cut into tasks of at most `chunk` points, each with its own run folder."""
    out = []
    for t in tasks:
        si, ai, vi, _ = t["key"]
        for ci in range(0, len(t["points"]), chunk):
            out.append(dict(t, key=(si, ai, vi, ci), points=t["points"][ci:ci + chunk],
                            folder=str(Path(t["folder"]) / f"c{ci // chunk}")))
    return out


def characterise(kit: kitmod.Kit, corner: str, cell: str, kind: str, workdir: Path, jobs: int = 1,
                 supply_values: np.ndarray | None = None, slews: np.ndarray | None = None,
                 loads: np.ndarray | None = None, chunk: int | None = None) -> Characterisation:
    return characterise_many([dict(kit=kit, corner=corner, cell=cell, kind=kind, supply_values=supply_values,
                                   slews=slews, loads=loads)], workdir, jobs, chunk)[0]


def prepare(kit, corner, cell, kind, workdir, supply_values=None, slews=None, loads=None):
    lib = kitmod.corner_pairs(kit)[corner]
    header = kitmod.read_header(lib)
    kc = kitmod.kit_cell(lib, cell)
    net, subckt, ports = netlists.netlist(kit, cell, kind, Path(workdir) / "netlists" / kind)
    pg_voltage = {p: header.voltage_map[p] for p in kc.pg_pins}
    cfg = config.sweep()
    rail = "KAPWR" if "KAPWR" in ports else "VPWR"
    sup = supplies(pg_voltage[rail]) if supply_values is None else np.asarray(supply_values, float)
    if not kc.arcs:
        raise ValueError(f"{cell} has no timing arc in {lib.name}")
    s_ax, l_ax = grid(kc.arcs[0], cfg["refine"])
    s_ax = s_ax if slews is None else np.asarray(slews, float)
    l_ax = l_ax if loads is None else np.asarray(loads, float)
    return dict(lib=lib, header=header, kc=kc, net=net, subckt=subckt, ports=ports, pg_voltage=pg_voltage,
                rail=rail, sup=sup, s_ax=s_ax, l_ax=l_ax)


def characterise_many(specs: list[dict], workdir: Path, jobs: int = 1, chunk: int | None = None) -> list[Characterisation]:
    """Every (cell, corner, kind) of `specs` in one process pool. Points are split into tasks of `chunk`
    points (by default about two tasks per worker, at least 20 points a task: each task loads the
    models once)."""
    cfg = config.sweep()
    start = time.monotonic()
    tasks, plans = [], []
    for si, sp in enumerate(specs):
        kit, corner, cell, kind = sp["kit"], sp["corner"], sp["cell"], sp["kind"]
        base = Path(workdir) / f"{cell}.{corner}.{kind}"
        pr = prepare(kit, corner, cell, kind, base, sp.get("supply_values"), sp.get("slews"), sp.get("loads"))
        h = pr["header"]
        fr = np.asarray(cfg["fractions"], float)
        plans.append((sp, pr, fr))
        points = [(s, c) for s in pr["s_ax"] for c in pr["l_ax"]]
        for ai, arc in enumerate(pr["kc"].arcs):
            for vi, v in enumerate(pr["sup"]):
                deck = arc_deck(arc, cell, kind, corner, kit.model_lib, pr["net"], pr["subckt"], pr["ports"],
                                pr["pg_voltage"], pr["kc"], h, v)
                out_rail = pr["kc"].related_power.get(arc.pin, pr["rail"]).lower()
                tasks.append(dict(
                    key=(si, ai, vi, 0), deck=deck, points=points,
                    folder=str(base / "runs" / f"{arc.related_pin}-{arc.pin}" / f"v{vi}"),
                    retries=cfg["settle_retries"], settle=cfg["settle_frac"], fractions=list(fr),
                    out_rail=out_rail,
                    thresholds=dict(in_rise=h.input_threshold_pct_rise / 100, in_fall=h.input_threshold_pct_fall / 100)))
    if chunk is None:
        total = sum(len(t["points"]) for t in tasks)
        chunk = max(20, -(-total // (2 * max(jobs, 1))))
    tasks = _split(tasks, chunk)
    results = runs.pool_map(_task, tasks, jobs)
    wall = time.monotonic() - start
    out = []
    for si, (sp, pr, fr) in enumerate(plans):
        h = pr["header"]
        S, I, J, F = len(pr["sup"]), len(pr["s_ax"]), len(pr["l_ax"]), len(fr)
        arcs, n_tran = [], 0
        for ai, arc in enumerate(pr["kc"].arcs):
            cross = {"rise": np.full((S, I, J, F), np.nan), "fall": np.full((S, I, J, F), np.nan)}
            charge = {"rise": np.full((S, I, J), np.nan), "fall": np.full((S, I, J), np.nan)}
            dirs = set()
            for task, res in zip(tasks, results):
                tsi, tai, vi, ci = task["key"]
                if (tsi, tai) != (si, ai):
                    continue
                n_tran += res["transients"]
                for k, (e1, e2) in enumerate(res["results"]):
                    flat = ci + k
                    i, j = divmod(flat, J)
                    for e, in_edge in ((e1, "rise"), (e2, "fall")):
                        oe = "rise" if e.out_dir > 0 else "fall"
                        dirs.add((in_edge, oe))
                        cross[oe][vi, i, j] = e.times / h.time_scale_s
                        charge[in_edge][vi, i, j] = e.charge
            if dirs == {("rise", "fall"), ("fall", "rise")}:
                sense = "negative_unate"
            elif dirs == {("rise", "rise"), ("fall", "fall")}:
                sense = "positive_unate"
            else:
                raise MeasureError(f"{sp['cell']} {arc.related_pin}->{arc.pin}: edges {sorted(dirs)} are not unate")
            for a in cross.values():
                if np.isnan(a).any():
                    raise MeasureError(f"{sp['cell']} {arc.related_pin}->{arc.pin}: points left unmeasured")
            arcs.append(ArcCrossings(arc.related_pin, arc.pin, sense, "combinational", cross, charge))
        out.append(Characterisation(sp["cell"], sp["corner"], sp["kind"], pr["lib"], h, pr["kc"], pr["sup"],
                                    pr["s_ax"], pr["l_ax"], fr, pr["rail"], pr["pg_voltage"], arcs,
                                    n_tran, wall, pr["net"], pr["subckt"], pr["ports"], sp["kit"].model_lib))
    return out


def arc_tables(ch: Characterisation, arc: ArcCrossings, vi: int) -> dict[str, Table]:
    """NLDM tables of one arc at supply index vi, from the stored crossing times."""
    h = ch.header
    tabs = {}
    for oe, dname, tname, thr, lo, hi in (
            ("rise", "cell_rise", "rise_transition", h.output_threshold_pct_rise, h.slew_lower_threshold_pct_rise,
             h.slew_upper_threshold_pct_rise),
            ("fall", "cell_fall", "fall_transition", h.output_threshold_pct_fall, h.slew_lower_threshold_pct_fall,
             h.slew_upper_threshold_pct_fall)):
        c = arc.crossings[oe][vi]
        d = np.empty(c.shape[:2])
        tr = np.empty(c.shape[:2])
        sgn = 1 if oe == "rise" else -1
        for i in range(c.shape[0]):
            for j in range(c.shape[1]):
                d[i, j], tr[i, j] = delay_and_transition(c[i, j], ch.fractions, sgn, thr / 100, lo / 100, hi / 100,
                                                         h.slew_derate_from_library)
        tabs[dname] = Table(ch.slews, ch.loads, d)
        tabs[tname] = Table(ch.slews, ch.loads, tr)
    return tabs


def rail_voltages(ch: Characterisation, vi: int) -> dict[str, float]:
    """Each pg pin's voltage in the runs at supply index vi: the swept rail at that supply, the wells on
    their rails (VPB on KAPWR where the cell has it, else on VPWR; VNB on VGND), the rest at the kit's
    voltage (decks.hookup wires the bench the same way)."""
    v = dict(ch.pg_voltage)
    v[ch.rail] = float(ch.supplies[vi])
    if "VPB" in v:
        v["VPB"] = v["KAPWR"] if "KAPWR" in v else v["VPWR"]
    if "VNB" in v:
        v["VNB"] = v["VGND"]
    return v


def input_capacitance(ch: Characterisation, vi: int) -> dict[str, float]:
    """Input pin capacitance (library unit) from the charge the input source delivered, median over the
    grid at supply index vi, rising and falling edges averaged, over the input's swing."""
    rails = rail_voltages(ch, vi)
    caps = {}
    for arc in ch.arcs:
        swing = rails[ch.kit_cell.related_power[arc.related_pin]]
        q = 0.5 * (np.abs(arc.charge["rise"][vi]) + np.abs(arc.charge["fall"][vi]))
        caps[arc.related_pin] = float(np.median(q) / swing / ch.header.cap_scale_farad)
    return caps


def cell_model(ch: Characterisation, vi: int, arcs: list[ArcCrossings] | None = None) -> CellModel:
    """The CellModel at supply index vi; `arcs` chooses which arcs go in (all by default)."""
    kc = ch.kit_cell
    chosen = ch.arcs if arcs is None else arcs
    area = float(str(kitmod.read_cell(ch.kit_lib, ch.cell)["area"]))
    return CellModel(
        name=ch.cell, corner=ch.corner, kind=ch.kind, supply=float(ch.supplies[vi]), area=area,
        pg_pins=dict(kc.pg_pins), pg_voltage=rail_voltages(ch, vi),
        inputs=input_capacitance(ch, vi), functions=dict(kc.function),
        related_power=dict(kc.related_power), related_ground=dict(kc.related_ground),
        arcs=[ArcModel(a.related_pin, a.pin, a.timing_sense, a.timing_type, arc_tables(ch, a, vi)) for a in chosen])
