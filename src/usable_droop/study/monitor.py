"""The charge-sampling supply-noise monitor of "Power Supply Noise Monitor for Signal Integrity Faults"
(section 2, Figure 1) in sky130: one run's deck (templates/spice/monitor.sp), its ngspice run, and its
measurement from the binary raw file with NumPy.

The connections and the sentence of section 2 that each rests on are in the README ("The monitor").
Measured per clock cycle k (its rising ramp starts at r_k):
- t_ck50, t_g50, t_line50: the clock's, the NOR output's and the delay line's output crossings of half
  the nominal rail (rising, falling, rising);
- window_ck = t_line50 - t_ck50, the sampling window from the clock edge; window_g = t_line50 - t_g50,
  the part in which MP3 is closed (it charges CX);
- vx: VX - VGND at the end of the sampling window (t_line50, MP2 opening), the reading dVX is made of;
  vx_held: the same at the end of the clock's high phase, READ_BEFORE_S before its falling ramp starts
  (MN1 has not begun to discharge CX), the sample a comparator would see: charge left between MP2 and
  MP3, and MP2 still partly on past t_line50, add some tens of mV to it;
- vy, vy_min: VY - VGND at that moment, and its least value from t_ck50 on;
- reset_vx, reset_line: VX - VGND and the line's output at the start of the next rising ramp (r_k + T),
  where CX must have been discharged and the line's output be back low.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from .. import config, decks, folders, kit as kitmod, runs
from ..decks import fmt
from ..measurement import MeasureError, crossing
from . import cells, stimulus
from .cases import Trapezoid, full_name

TEMPLATE = "monitor.sp"
READ_BEFORE_S = 20e-12
RATE_FIT_S = 5e-12     # half-width of the least-squares line that gives VX's slope in the charging-rate run


class MonitorError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    """The monitor's parts: the delay line's stages, the control gate, the device sizes (um) and the
    capacitors (pF), and the netlist kind of the cells."""
    stages: tuple[str, ...]
    control_gate: str
    wp1_um: float
    lp1_um: float
    wp2_um: float
    lp2_um: float
    wp3_um: float
    lp3_um: float
    wn1_um: float
    ln1_um: float
    cy_pf: float
    cx_pf: float
    kind: str = "plain"

    @classmethod
    def from_config(cls, kind: str = "plain", stages: list[str] | None = None) -> "Design":
        m = config.load()["study"]["monitor"]
        st = tuple(full_name(s) for s in (stages or m["stages"]))
        return cls(st, full_name(m["control_gate"]), *(float(m[k]) for k in (
            "wp1_um", "lp1_um", "wp2_um", "lp2_um", "wp3_um", "lp3_um", "wn1_um", "ln1_um", "cy_pf", "cx_pf")),
            kind=kind)


@dataclass(frozen=True)
class Clock:
    period_ns: float
    ramp_ns: float
    start_ns: float
    cycles: int = 1

    @classmethod
    def single_edge(cls) -> "Clock":
        m = config.load()["study"]["monitor"]
        return cls(m["clock_period_ns"], m["clock_ramp_ns"], m["clock_start_ns"], 1)

    def rise_start(self, k: int) -> float:
        """s: the start of cycle k's rising ramp."""
        return (self.start_ns + k * self.period_ns) * 1e-9

    def t50(self, k: int) -> float:
        return self.rise_start(k) + self.ramp_ns * 1e-9 / 2


@dataclass(frozen=True)
class Noise:
    """The dip on KAPWR and the bump on VGND, each timed from the clock's 50% crossing of every cycle
    listed in `cycles`."""
    dip: Trapezoid | None = None
    bump: Trapezoid | None = None
    cycles: tuple[int, ...] = (0,)

    @property
    def vnoise_v(self) -> float:
        return sum(t.amplitude_v for t in (self.dip, self.bump) if t is not None)


@dataclass(frozen=True)
class MonitorRun:
    id: str
    corner: str
    design: Design
    clock: Clock
    noise: Noise = field(default_factory=Noise)
    mp2_gate: str = "line"                 # "line" (operation) or "vgnd" (the charging-rate run)
    rate_at_s: tuple[float, ...] = ()      # the charging-rate run: times at which VX's slope is read
    keep_raw: bool = False


@dataclass
class Cycle:
    k: int
    t_ck50: float
    t_g50: float
    t_line50: float
    window_ck_ps: float
    window_g_ps: float
    vx_v: float              # at the end of the sampling window (nan in the charging-rate run)
    vx_held_v: float         # at the end of the clock's high phase
    vy_v: float
    vy_min_v: float
    reset_vx_v: float
    reset_line_v: float


@dataclass
class Result:
    id: str
    corner: str
    vnom: float
    cycles: list[Cycle]
    rates_v_per_s: list[float]
    cpu_s: float
    wall_s: float
    folder: str

    def as_dict(self) -> dict:
        return asdict(self)


def _nodes(stage: cells.Stage, n_in: str, n_out: str, local_vpwr: bool) -> dict[str, str]:
    nodes = {stage.arc.related_pin: n_in, stage.arc.pin: n_out, "KAPWR": "kapwr",
             "VPWR": "kapwr" if local_vpwr else "vpwr", "VGND": "vgnd", "VPB": "kapwr", "VNB": "vgnd"}
    return nodes


def line_inverts(stages: list[cells.Stage]) -> bool:
    inv = False
    for s in stages:
        inv ^= s.inverting
    return inv


def deck(run: MonitorRun, kit: kitmod.Kit, folder: Path) -> tuple[str, float, list[cells.Stage]]:
    """The deck of `run`, the corner's nominal rail, and the delay line's stages."""
    if run.mp2_gate not in ("line", "vgnd"):
        raise MonitorError(f"mp2_gate {run.mp2_gate!r} is not 'line' or 'vgnd'")
    d = run.design
    netdir = Path(folder) / "netlists"     # each run its own: runs in a pool write them at once
    try:
        kit_lib, header, vnom = cells.corner_conditions(kit, run.corner)
        line = [cells.load_stage(kit, kit_lib, c, cells.netlist_kind(d.kind, c, run.corner), netdir) for c in d.stages]
        nor = cells.load_stage(kit, kit_lib, d.control_gate, cells.netlist_kind(d.kind, d.control_gate, run.corner), netdir)
    except (cells.CellError, kitmod.KitError) as e:
        raise MonitorError(str(e)) from None
    off = [s.cell for s in line if not s.has_kapwr]
    if off:
        raise MonitorError(f"the delay line's stages must be KAPWR cells; {off} are not")
    if not line_inverts(line):
        raise MonitorError("the delay line must invert (its output rises when the NOR's output falls, "
                           "opening MP2): give it an odd number of inverting stages")
    if nor.inverting is False or set(nor.arc.side_values.values()) != {0}:
        raise MonitorError(f"the control gate {nor.cell} must be a NOR: its arc from A inverts with the "
                           "other input at 0")
    ctrl_pin = next(iter(nor.arc.side_values))
    nor_nodes = _nodes(nor, "ck", "g", local_vpwr=True)
    nor_nodes[ctrl_pin] = "ctrl"
    nor_nodes["VPB"] = "kapwr"
    ln = [f"d{k + 1}" for k in range(len(line))]
    line_lines = [cells.instance(f"XD{k + 1}", s, _nodes(s, (["g"] + ln)[k], ln[k], local_vpwr=False))
                  for k, s in enumerate(line)]
    c, n = run.clock, run.noise
    for k in n.cycles:
        if not 0 <= k < c.cycles:
            raise MonitorError(f"noise cycle {k} is not a cycle of the run (0 .. {c.cycles - 1})")
    ck = stimulus.clock(c.rise_start(0), c.ramp_ns * 1e-9, c.period_ns * 1e-9, c.cycles, vnom)
    kap = stimulus.trapezoids(vnom, -1, [stimulus.Placed(c.t50(k), n.dip) for k in n.cycles] if n.dip else [])
    gnd = stimulus.trapezoids(0.0, +1, [stimulus.Placed(c.t50(k), n.bump) for k in n.cycles] if n.bump else [])
    for t in (n.dip, n.bump):
        if t is not None and t.active and not t.amplitude_v < vnom / 2:
            raise MonitorError(f"a trapezoid of {t.amplitude_v} V is not under half the nominal rail ({vnom} V)")
    st = config.load()["study"]
    tmax = st["tmax_ns"] * 1e-9
    tstop = c.rise_start(c.cycles)
    text = decks.render(
        "spice", TEMPLATE, kind=d.kind, corner=run.corner, temperature=fmt(header.temperature), vnom=fmt(vnom),
        line_out=ln[-1], mp2_gate=ln[-1] if run.mp2_gate == "line" else "vgnd",
        models=kitmod.model_section(kit.model_lib, run.corner), includes=cells.includes(line + [nor]),
        ck_pwl=stimulus.pwl_text(ck), kapwr_pwl=stimulus.pwl_text(kap), vgnd_pwl=stimulus.pwl_text(gnd),
        nor_line=cells.instance("XNOR", nor, nor_nodes), line_lines="\n".join(line_lines),
        wp1=fmt(d.wp1_um), lp1=fmt(d.lp1_um), wp2=fmt(d.wp2_um), lp2=fmt(d.lp2_um),
        wp3=fmt(d.wp3_um), lp3=fmt(d.lp3_um), wn1=fmt(d.wn1_um), ln1=fmt(d.ln1_um),
        cy=fmt(d.cy_pf * 1e-12), cx=fmt(d.cx_pf * 1e-12), tstep=fmt(tmax), tstop=fmt(tstop), tmax=fmt(tmax),
        raw="monitor.raw", saved=" ".join(f"v({x})" for x in ["ck", "g", *ln, "y", "m", "x", "kapwr", "vgnd"]))
    return text, vnom, line


def slope(t: np.ndarray, v: np.ndarray, at: float, half: float = RATE_FIT_S) -> float:
    """V/s: the least-squares slope of v over [at - half, at + half]."""
    sel = (t >= at - half) & (t <= at + half)
    if np.count_nonzero(sel) < 5:
        raise MeasureError(f"fewer than 5 points within {half:g} s of {at:g} s for a slope")
    return float(np.polyfit(t[sel] - at, v[sel], 1)[0])


def measure(plot, run: MonitorRun, vnom: float, line_out: str) -> tuple[list[Cycle], list[float]]:
    t = plot.time
    ck, g, dl = plot["v(ck)"], plot["v(g)"], plot[f"v({line_out})"]
    vg = plot["v(vgnd)"]
    vx, vy = plot["v(x)"] - vg, plot["v(y)"] - vg
    half = vnom / 2
    c = run.clock
    out = []
    for k in range(c.cycles):
        r0 = c.rise_start(k)
        t_ck = crossing(t, ck, half, +1, r0)
        t_g = crossing(t, g, half, -1, t_ck)
        t_read = r0 + c.period_ns * 1e-9 / 2 - READ_BEFORE_S
        if run.mp2_gate == "line":
            t_line = crossing(t, dl, half, +1, t_g)
            if t_line >= t_read:
                raise MeasureError(f"cycle {k}: the delay line's output crosses half the rail at {t_line:.6g} s, "
                                   f"after the sample is read ({t_read:.6g} s)")
        else:
            t_line = float("nan")
        r1 = c.rise_start(k + 1)
        i = np.searchsorted(t, t_ck)
        j = np.searchsorted(t, t_read)
        at = lambda w, x: float(np.interp(x, t, w))  # noqa: E731
        out.append(Cycle(k, t_ck, t_g, t_line, (t_line - t_ck) / 1e-12, (t_line - t_g) / 1e-12,
                         at(vx, t_line) if t_line == t_line else float("nan"), at(vx, t_read), at(vy, t_read),
                         float(np.min(vy[i:j + 1])), at(vx, min(r1, t[-1])), at(dl, min(r1, t[-1]))))
    rates = [slope(t, vx, a) for a in run.rate_at_s]
    return out, rates


def run_one(run: MonitorRun, kit: kitmod.Kit, folder: Path) -> Result:
    """Render, run and measure one monitor run in its own folder (an earlier one there is removed, only
    inside a folder of the tool's own: usable_droop.folders.remove)."""
    folder = Path(folder)
    if folder.exists():
        folders.remove(folder)
    folder.mkdir(parents=True)
    text, vnom, line = deck(run, kit, folder)
    stats = runs.RunStats()
    try:
        plot = runs.run_deck(text, folder, expect_plots=1, name="monitor", raw="monitor.raw", stats=stats)[0]
    except runs.RunError as e:
        raise MonitorError(f"run {run.id}: {e}") from None
    try:
        cyc, rates = measure(plot, run, vnom, f"d{len(line)}")
    except MeasureError as e:
        raise MonitorError(f"run {run.id}: {e} (folder {folder})") from None
    if not run.keep_raw:
        (folder / "monitor.raw").unlink(missing_ok=True)
    return Result(run.id, run.corner, vnom, cyc, rates, stats.cpu_s, stats.wall_s, str(folder))


def waveforms(folder: Path) -> dict[str, np.ndarray]:
    """The kept raw file of a run, as name -> array (for the figures)."""
    p = runs.read_plots(Path(folder) / "monitor.raw", 1)[0]
    return {n: p.data[:, k] for k, n in enumerate(p.names)}
