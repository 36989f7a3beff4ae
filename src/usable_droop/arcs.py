"""The arcs to characterise: each timing arc the kit's Liberty lists for a cell, once for each
assignment of the cell's other inputs that sensitises it, found by evaluating the kit's function string
(usable_droop.functions.sensitisations), never typed.

An arc that only some side values sensitise carries them as a Liberty `when` and an `sdf_cond`; an arc
with a single sensitising assignment (every arc of the project's roster) carries neither, as the kit's
own timing groups do. In the test bench a side input held at 1 is tied to its related power rail and one
held at 0 to its related ground rail (usable_droop.decks.hookup).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from . import functions
from .kit import KitArc, KitCell


class ArcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    side: tuple[tuple[str, int], ...]     # the other inputs and the values they are held at
    sense: str                            # the function's sense under these side values
    kit_sense: str                        # the kit's timing_sense of the arc
    when: str | None = None               # Liberty condition, where several side values sensitise it
    sdf_cond: str | None = None

    @property
    def side_values(self) -> dict[str, int]:
        return dict(self.side)

    @property
    def name(self) -> str:
        return arc_name(self)

    @property
    def folder(self) -> str:
        """A folder name for the arc's runs: A-Y, or A-Y.when-B_notC."""
        base = f"{self.related_pin}-{self.pin}"
        if not self.when:
            return base
        return base + ".when-" + re.sub(r"[^A-Za-z0-9_]+", "_", self.when.replace("!", "not"))


def arc_name(a) -> str:
    """The name an arc goes by in gates, reports and UNMET.md: "A->X", or "A->X when B&!C". Works on
    any object with related_pin and pin (and, optionally, when)."""
    base = f"{a.related_pin}->{a.pin}"
    when = getattr(a, "when", None)
    return f"{base} when {when}" if when else base


def cell_arcs(kc: KitCell) -> list[Arc]:
    """Every arc to characterise for the kit cell `kc`, in the kit's order of its timing groups."""
    if not kc.arcs:
        raise ArcError(f"{kc.name} has no timing arc in the kit's Liberty")
    inputs = list(kc.inputs)
    out: list[Arc] = []
    for ka in kc.arcs:
        out += arcs_of(kc, ka, inputs)
    names = [arc_name(a) for a in out]
    if len(set(names)) != len(names):
        raise ArcError(f"{kc.name}: arcs {names} are not distinct")
    return out


def arcs_of(kc: KitCell, ka: KitArc, inputs: list[str]) -> list[Arc]:
    if ka.pin not in kc.function:
        raise ArcError(f"{kc.name}: output {ka.pin} of arc {ka.related_pin}->{ka.pin} has no function")
    try:
        found = functions.sensitisations(kc.function[ka.pin], ka.related_pin, ka.pin, inputs)
    except functions.FunctionError as e:
        raise ArcError(f"{kc.name}: {e}") from None
    return [Arc(ka.related_pin, ka.pin, s.side, s.sense, ka.timing_sense, s.when, s.sdf_cond) for s in found]


def side_nodes(arc: Arc, related_power: dict[str, str], related_ground: dict[str, str]) -> dict[str, str]:
    """Bench node of each side input: its related power rail for a 1, its related ground rail for a 0
    (lower-case rail names, as decks.hookup names the rails' nodes)."""
    out = {}
    for p, v in arc.side:
        rail = (related_power if v else related_ground).get(p)
        if rail is None:
            raise ArcError(f"side input {p} has no related {'power' if v else 'ground'} pin to tie it to")
        out[p] = rail.lower()
    return out
