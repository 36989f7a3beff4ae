"""Decks: SPICE deck templates (templates/spice/*.sp, named placeholders) rendered per arc and point."""
from __future__ import annotations

import string
from dataclasses import dataclass
from pathlib import Path

from .kit import model_section

TEMPLATES = Path(__file__).with_name("templates")


class DeckError(RuntimeError):
    pass


def template(tool: str, name: str) -> string.Template:
    path = TEMPLATES / tool / name
    if not path.exists():
        raise DeckError(f"no template {path}")
    return string.Template(path.read_text())


def render(tool: str, template_name: str, **values) -> str:
    """Fill a template; a placeholder without a value raises (never a silent blank)."""
    try:
        return template(tool, template_name).substitute(**{k: str(v) for k, v in values.items()})
    except KeyError as e:
        raise DeckError(f"template {tool}/{template_name}: no value for placeholder {e}") from None


def fmt(x: float) -> str:
    """A number for SPICE, in SI units, with 12 significant digits."""
    return f"{x:.12g}"


def before_end(tstop: float, tmax: float) -> float:
    """The time of a measure taken at a transient's end: half the largest step before `tstop`.

    ngspice 45's `meas tran ... find v(x) at=T` answers "out of interval" for a T within a rounding
    error of the last time point, tstop itself included (seen on an RC deck with tstop 1.40306453333e-08 s
    and a 0.5 ps step, tests/test_decks_runs.py), so no deck measures at tstop. Half a step back lies inside
    the last step, where ngspice interpolates between two solved points."""
    if not tmax > 0 or not tstop > tmax:
        raise DeckError(f"a transient to {tstop} s with a largest step of {tmax} s has no last step to measure in")
    return tstop - tmax / 2


@dataclass
class Hookup:
    """How a cell's ports meet the test bench: node per port, rail voltages, the swept rail."""
    ports: list[str]                 # the subckt's port order
    nodes: dict[str, str]            # port -> bench node
    rails: dict[str, float]          # bench node -> V (the swept rail at its nominal here)
    swept: str                       # bench node of the swept rail
    input_rail: str                  # bench node the switching input swings to

    def port_line(self) -> str:
        return " ".join(self.nodes[p] for p in self.ports)


def hookup(ports: list[str], pg_voltage: dict[str, float], pin: str, related_pin: str,
           related_power: dict[str, str], side: dict[str, str] | None = None) -> Hookup:
    """The bench of one arc. The swept rail is the output pin's related_power_pin (KAPWR for the KAPWR
    cells, VPWR for the others); every other rail stays at its kit voltage. Wells follow their rails: VPB
    on the KAPWR node where the cell has KAPWR (else VPWR), VNB on VGND. `side` gives the bench node of
    each other input (usable_droop.arcs.side_nodes: a rail node)."""
    side = side or {}
    for need in (pin, related_pin):
        if need not in ports:
            raise DeckError(f"arc pin {need} is not a port of the subckt ({ports})")
    has_ka = "KAPWR" in ports
    nodes = {}
    for p in ports:
        if p == pin:
            nodes[p] = "out"
        elif p == related_pin:
            nodes[p] = "in"
        elif p in ("KAPWR", "VPWR", "VGND"):
            nodes[p] = p.lower()
        elif p == "VPB":
            nodes[p] = "kapwr" if has_ka else "vpwr"
        elif p == "VNB":
            nodes[p] = "vgnd"
        elif p in side:
            nodes[p] = side[p]
        else:
            raise DeckError(f"port {p} has no bench node: give it a side value")
    rails = {}
    for p in ("KAPWR", "VPWR", "VGND"):
        if p in ports:
            if p not in pg_voltage:
                raise DeckError(f"no voltage for rail {p}")
            rails[p.lower()] = pg_voltage[p]
    for p, node in side.items():
        if p in ports and node not in rails:
            raise DeckError(f"side input {p} is tied to {node!r}, which is not a rail of the bench {list(rails)}")
    out_rail = related_power.get(pin)
    if out_rail is None or out_rail.lower() not in rails:
        raise DeckError(f"output {pin} has no related power rail among {list(rails)}")
    swept = out_rail.lower()
    inp = related_power.get(related_pin)
    if inp is None or inp.lower() not in rails:
        raise DeckError(f"input {related_pin} has no related power rail among {list(rails)}")
    return Hookup(list(ports), nodes, rails, swept, inp.lower())


EDGES = ("rise", "fall")        # the input edges of a point, each a transient of its own, in this order


@dataclass
class PointSpec:
    slew: float       # library time unit
    load: float       # library capacitance unit
    half: float       # s: each input edge's transient, from t = 0 (it starts at the deck's t0)
    tmax: float = 0.0 # s: the largest time step of this point's transient (0: the deck's default)


@dataclass
class ArcDeck:
    cell: str
    kind: str
    corner: str
    related_pin: str
    pin: str
    model_lib: Path
    netlist: Path
    subckt: str
    temperature: float
    hook: Hookup
    supply: float                    # V on the swept rail
    time_scale: float                # s per library time unit
    cap_scale: float                 # F per library capacitance unit
    ramp_factor: float = 1.0         # 0-100% ramp duration per unit of table slew (kit thresholds, derate)
    t0: float = 1e-11
    tmax: float = 1e-12

    def rail_values(self) -> dict[str, float]:
        v = dict(self.hook.rails)
        v[self.hook.swept] = self.supply
        return v

    def input_swing(self) -> float:
        return self.rail_values()[self.hook.input_rail]

    def models(self) -> str:
        """The model library's section of this corner, as include lines (usable_droop.kit.model_section)."""
        return model_section(self.model_lib, self.corner)

    def rails_text(self) -> str:
        """One source per rail; the swept one follows the deck's vsup parameter."""
        return "\n".join(
            render("spice", "rail.sp", rail=node.upper(), node=node,
                   value="{vsup}" if node == self.hook.swept else fmt(v)).rstrip()
            for node, v in self.hook.rails.items())

    def ramp(self, p: PointSpec) -> float:
        """s: the 0-100% duration of the input ramp of point p."""
        return p.slew * self.ramp_factor * self.time_scale

    def pwl(self, p: PointSpec, edge: str = "rise") -> str:
        """The input source's knots for one input edge of point p, from a settled start: held at its
        starting level from t = 0 (ngspice's DC operating point), then a linear ramp at t0."""
        tr, v = self.ramp(p), self.input_swing()
        a, b = (0.0, v) if edge == "rise" else (v, 0.0)
        knots = [(0.0, a), (self.t0, a), (self.t0 + tr, b)]
        return " ".join(f"{fmt(t)} {fmt(x)}" for t, x in knots)

    def text(self, points: list[PointSpec], raw: str) -> str:
        """The deck of a list of points: two transients each, one per input edge (rising, then falling),
        each from the DC operating point with the input at its starting value, so that every measured
        edge starts from a settled state; the input ramp and the load changed with `alter` (the deck is
        not parsed again), each with its own largest step (PointSpec.tmax, or the deck's tmax where it is
        0), each over its half window. The raw file holds two plots per point, in that order."""
        if not points:
            raise DeckError("a deck needs one point or more")
        blocks = []
        for k, p in enumerate(points):
            tr = self.ramp(p)
            if p.half <= tr:
                raise DeckError(f"point {k}: half window {p.half} not past the ramp {tr}")
            tmax = p.tmax or self.tmax
            if not tmax > 0:
                raise DeckError(f"point {k}: largest step {tmax} is not positive")
            for edge in EDGES:
                blocks.append(render("spice", "point.sp", index=k, edge=edge, slew=fmt(p.slew), load=fmt(p.load),
                                     th=fmt(p.half), pwl=self.pwl(p, edge), cl=fmt(p.load * self.cap_scale),
                                     tstop=fmt(self.t0 + p.half), tmax=fmt(tmax), raw=raw).rstrip())
        p0 = points[0]
        return render("spice", "arc.sp", cell=self.cell, kind=self.kind, related_pin=self.related_pin,
                      pin=self.pin, corner=self.corner, rail=self.hook.swept.upper(), supply=fmt(self.supply),
                      models=self.models(), netlist=self.netlist, temperature=fmt(self.temperature),
                      pwl0=self.pwl(p0), load0=fmt(p0.load * self.cap_scale), rails=self.rails_text(),
                      ports=self.hook.port_line(), subckt=self.subckt, points="\n".join(blocks))
