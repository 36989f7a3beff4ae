"""The committed Liberty samples (libs/): one per roster cell, built corner (tt, ff, ss) and kit
lower-supply library of that corner (ff_n40C_1v76 ...), and netlist kind, where any of its arcs passed
every gate (a cell with no arc left has no file). Each is read strictly (the project's lint, OpenSTA,
Yosys), and for each cell, library and netlist kind the arcs it holds and the arcs UNMET.md lists as
misses are, between them, every arc the kit's file of that library lists, with none in both.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from usable_droop import arcs as arcs_mod, config, kit as kitmod
from usable_droop.checks import check_library
from usable_droop.unmet import read_unmet
from usable_droop.writers.liberty import read_liberty_cells

ROOT = Path(__file__).resolve().parents[1]
LIBS = ROOT / "libs"


def _libraries() -> dict[str, Path]:
    """Each library the job writes: a built corner by its name, and each kit lower-supply file of it."""
    kit = kitmod.find_kit()
    out = {}
    for corner in config.load()["build"]["corners_built"]:
        out[corner] = kitmod.corner_pairs(kit)[corner]
        out.update(kitmod.lower_supply_libs(kit, corner))
    return out


LIBRARIES = _libraries()


def _sample(cell: str, kind: str, library: str = "tt") -> Path:
    return LIBS / f"{cell}__{library}__{kind}.lib"


def _misses(cell: str, kind: str, library: str = "tt") -> set[str]:
    out = set()
    for r in read_unmet(ROOT / "UNMET.md"):
        if r["kind"] != "miss":
            continue
        head = f"{cell} "
        tail = f" arc, {kind} netlist, {library}"
        if r["item"].startswith(head) and r["item"].endswith(tail):
            out.add(r["item"][len(head):-len(tail)])
    return out


def test_only_roster_samples_are_committed():
    names = {p.name for p in LIBS.glob("*.lib")}
    allowed = {_sample(c, k, lib).name for c in kitmod.SPEC_CELLS for k in ("plain", "extracted") for lib in LIBRARIES}
    assert names <= allowed, sorted(names - allowed)


@pytest.mark.parametrize("library", sorted(LIBRARIES))
@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("cell", kitmod.SPEC_CELLS)
def test_each_kit_arc_is_in_the_sample_or_on_unmet(cell, kind, library):
    want = {a.name for a in arcs_mod.cell_arcs(kitmod.kit_cell(LIBRARIES[library], cell))}
    missed = _misses(cell, kind, library)
    path = _sample(cell, kind, library)
    held = set()
    if path.is_file():
        held = {arcs_mod.arc_name(a) for a in read_liberty_cells(path)[cell]["arcs"]}
        assert held, f"{path}: a sample is committed only where an arc passed"
    assert not held & missed, f"{cell} {kind}: {sorted(held & missed)} both published and on UNMET.md"
    assert held | missed == want, f"{cell} {kind}: the sample holds {sorted(held)}, UNMET.md lists {sorted(missed)}, " \
                                  f"the kit lists {sorted(want)}"


@pytest.mark.parametrize("path", sorted(LIBS.glob("*.lib")), ids=lambda p: p.name)
def test_each_sample_reads_strictly(path):
    check_library(path)
