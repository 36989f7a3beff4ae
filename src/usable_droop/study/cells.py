"""The cells the study's decks instantiate: each with its netlist, port order and the arc a chain takes
through it (entered at [study] chain_pin, its side inputs at the values that sensitise that arc, read
from the kit's function by usable_droop.arcs)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import arcs as arcmod, config, kit as kitmod, netlists


class CellError(RuntimeError):
    pass


CHOICES = ("plain", "extracted", "extracted-where-passed")


def folder_name(name: str) -> str:
    """A run's folder name made from a case or run id: characters other than letters, digits and
    _ . - become _, and the result must be a plain name (commands.plain_name: not . or .., nothing
    hidden), else commands.Refusal."""
    from ..commands import plain_name
    return plain_name(re.sub(r"[^A-Za-z0-9_.-]+", "_", name), "run folder name")


def corner_conditions(kit: kitmod.Kit, corner: str) -> tuple[Path, kitmod.LibertyHeader, float]:
    """The corner's kit Liberty, its header, and its nominal rail (which its voltage map must give to
    every power rail the study uses)."""
    kit_lib = kitmod.corner_pairs(kit)[corner]
    header = kitmod.read_header(kit_lib)
    vnom = header.nom_voltage
    for rail in ("KAPWR", "VPWR"):
        v = header.voltage_map.get(rail)
        if v is None or abs(v - vnom) > 1e-9:
            raise CellError(f"{kit_lib}: voltage_map {rail} is {v}, not the nominal {vnom} V")
    return kit_lib, header, vnom


def netlist_kind(choice: str, cell: str, corner: str) -> str:
    """The netlist a cell uses under a choice: plain, extracted, or 'extracted-where-passed': its
    extracted netlist where the project's Liberty from that netlist (libs/, at this corner) holds the
    cell's chain arc, i.e. where the extracted arc passed every gate of the characterisation; else its
    plain netlist."""
    if choice in ("plain", "extracted"):
        return choice
    if choice != "extracted-where-passed":
        raise CellError(f"netlist choice {choice!r} is not one of {CHOICES}")
    from .sta_check import LIBS, liberty_path
    p = liberty_path(LIBS, cell, corner, "extracted")
    if not p.is_file():
        return "plain"
    pin = config.load()["study"]["chain_pin"]
    return "extracted" if any(a.related_pin == pin for a in kitmod.kit_cell(p, cell).arcs) else "plain"


@dataclass(frozen=True)
class Stage:
    cell: str
    kind: str
    netlist: Path
    subckt: str
    ports: tuple[str, ...]
    arc: arcmod.Arc
    related_power: dict
    related_ground: dict

    @property
    def has_kapwr(self) -> bool:
        return "KAPWR" in self.ports

    @property
    def inverting(self) -> bool:
        if self.arc.sense not in ("positive_unate", "negative_unate"):
            raise CellError(f"{self.cell}: arc {self.arc.name} is {self.arc.sense}; a chain needs a unate arc")
        return self.arc.sense == "negative_unate"


def chain_arc(kc: kitmod.KitCell, pin: str | None = None) -> arcmod.Arc:
    """The arc a chain takes through the cell: the one from `pin` ([study] chain_pin by default)."""
    pin = pin or config.load()["study"]["chain_pin"]
    found = [a for a in arcmod.cell_arcs(kc) if a.related_pin == pin]
    if len(found) != 1:
        raise CellError(f"{kc.name}: {len(found)} arcs from pin {pin} "
                        f"({', '.join(a.name for a in arcmod.cell_arcs(kc))}); a chain stage needs one")
    return found[0]


def load_stage(kit: kitmod.Kit, kit_lib: Path, cell: str, kind: str, folder: Path) -> Stage:
    """The cell's netlist of `kind` written into `folder` (usable_droop.netlists) and its chain arc."""
    kc = kitmod.kit_cell(kit_lib, cell)
    try:
        path, subckt, ports = netlists.netlist(kit, cell, kind, Path(folder))
    except netlists.NetlistError as e:
        raise CellError(str(e)) from None
    return Stage(cell, kind, Path(path), subckt, tuple(ports), chain_arc(kc), dict(kc.related_power),
                 dict(kc.related_ground))


def instance(name: str, stage: Stage, nodes: dict[str, str]) -> str:
    """The instance line of `stage`, its ports in the subckt's order; `nodes` gives every port's node."""
    missing = [p for p in stage.ports if p not in nodes]
    if missing:
        raise CellError(f"{stage.cell}: no node for port(s) {missing}")
    return f"{name} {' '.join(nodes[p] for p in stage.ports)} {stage.subckt}"


def includes(stages) -> str:
    """One .include line per distinct netlist file."""
    seen = list(dict.fromkeys(str(s.netlist.resolve()) for s in stages))
    return "\n".join(f'.include "{p}"' for p in seen)
