"""Independent reference runs: the cell at given points, on its own deck (templates/spice/reference.sp),
with a finer time step than the table runs, measured by ngspice's own `meas` statements (parsed from
the log), not by usable_droop.measurement.

For each point and each half window (input rising, then falling) it gives the output's edge and the
times, after the input crosses the kit's input threshold, at which the output crosses the requested
fractions of the rail.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config, decks, runs

MEAS_LINE = re.compile(r"^\s*(p\d+_[a-z0-9_]+)\s*=\s*([-+0-9.eE]+)", re.M)


class ReferenceError(RuntimeError):
    pass


@dataclass
class RefHalf:
    in_edge: str          # 'rise' | 'fall'
    out_edge: str         # 'rise' | 'fall'
    times: np.ndarray     # library time unit, per fraction
    charge: float = float("nan")   # C drawn from the input source over the half window (ngspice integ)


def _half_guess(deck: decks.ArcDeck, slew: float, load: float) -> float:
    tr = slew * deck.ramp_factor * deck.time_scale
    return 2 * tr + 2e-10 + 80e-9 * (load * deck.cap_scale / 1e-12)


def run_reference(deck: decks.ArcDeck, points: list[tuple[float, float]], fractions, folder: Path,
                  in_threshold: tuple[float, float]) -> list[tuple[RefHalf, RefHalf]]:
    """Run every (slew, load) point; fractions of the rail at which to time the output."""
    cfg = config.sweep()
    tmax = cfg["tmax_reference_ns"] * 1e-9
    rails = deck.rail_values()
    vin = deck.input_swing()
    vlow, vhigh = rails["vgnd"], rails[deck.hook.swept]
    blocks, specs = [], []
    for k, (s, c) in enumerate(points):
        half = _half_guess(deck, s, c)
        tr = s * deck.ramp_factor * deck.time_scale
        t1 = deck.t0 + half
        meas = []
        for hi, (td, in_edge, thr) in enumerate(((deck.t0, "rise", in_threshold[0]),
                                                 (t1, "fall", in_threshold[1]))):
            for fi, f in enumerate(fractions):
                meas.append(decks.render("spice", "refmeas.sp", name=f"p{k}_h{hi}_f{fi}", vtrig=decks.fmt(thr * vin),
                                         td=decks.fmt(td), in_edge=in_edge,
                                         vtarg=decks.fmt(vlow + f * (vhigh - vlow))).rstrip())
        blocks.append(decks.render("spice", "refpoint.sp", index=k, slew=decks.fmt(s), load=decks.fmt(c),
                                   tr=decks.fmt(tr), th=decks.fmt(half), cl=decks.fmt(c * deck.cap_scale),
                                   tmax=decks.fmt(tmax), tstop=decks.fmt(deck.t0 + 2 * half), p=f"p{k}",
                                   t_start1=decks.fmt(deck.t0), t_end1=decks.fmt(t1 - 1e-13), t_end2=decks.fmt(deck.t0 + 2 * half - 1e-13),
                                   measures="\n".join(meas), raw="ref.raw").rstrip())
        specs.append(half)
    s0, c0 = points[0]
    text = decks.render("spice", "reference.sp", cell=deck.cell, kind=deck.kind, related_pin=deck.related_pin,
                        pin=deck.pin, corner=deck.corner, rail=deck.hook.swept.upper(), supply=decks.fmt(deck.supply),
                        models=deck.models(), netlist=deck.netlist, temperature=decks.fmt(deck.temperature),
                        vin=decks.fmt(vin), t0=decks.fmt(deck.t0),
                        tr0=decks.fmt(s0 * deck.ramp_factor * deck.time_scale), th0=decks.fmt(specs[0]),
                        load0=decks.fmt(c0 * deck.cap_scale),
                        rails=deck.rails_text(), ports=deck.hook.port_line(), subckt=deck.subckt,
                        points="\n".join(blocks))
    runs.run_deck(text, folder, expect_plots=len(points), name="reference", raw="ref.raw")
    log = (Path(folder) / "reference.log").read_text(errors="replace")
    vals = {m.group(1): float(m.group(2)) for m in MEAS_LINE.finditer(log)}
    out = []
    for k in range(len(points)):
        halves = []
        for hi, in_edge in enumerate(("rise", "fall")):
            end = _need(vals, f"p{k}_v{hi + 1}", folder)
            if abs(end - vlow) <= 0.05 * (vhigh - vlow):
                out_edge = "fall"
            elif abs(end - vhigh) <= 0.05 * (vhigh - vlow):
                out_edge = "rise"
            else:
                raise ReferenceError(f"{folder}: point {k} half {hi}: output not settled ({end:.4g} V)")
            times = np.array([_need(vals, f"p{k}_h{hi}_f{fi}", folder) for fi in range(len(fractions))])
            halves.append(RefHalf(in_edge, out_edge, times / deck.time_scale,
                                  _need(vals, f"p{k}_q{hi + 1}", folder)))
        out.append(tuple(halves))
    return out


def _need(vals: dict, name: str, folder) -> float:
    if name not in vals:
        raise ReferenceError(f"{folder}: ngspice printed no value for measure {name}")
    return vals[name]

