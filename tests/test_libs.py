"""The committed Liberty samples (libs/): one per roster cell at tt from each netlist kind where any of
its arcs passed every gate (a cell with no arc left has no file). Each is read strictly (the project's
lint, OpenSTA, Yosys), and for each cell and netlist kind the arcs it holds and the arcs UNMET.md lists
as misses are, between them, every arc the kit lists, with none in both.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from usable_droop import arcs as arcs_mod, kit as kitmod
from usable_droop.checks import check_library
from usable_droop.unmet import read_unmet
from usable_droop.writers.liberty import read_liberty_cells

ROOT = Path(__file__).resolve().parents[1]
LIBS = ROOT / "libs"


@pytest.fixture(scope="module")
def kit_lib():
    return kitmod.corner_pairs(kitmod.find_kit())["tt"]


def _sample(cell: str, kind: str) -> Path:
    return LIBS / f"{cell}__tt__{kind}.lib"


def _misses(cell: str, kind: str) -> set[str]:
    out = set()
    for r in read_unmet(ROOT / "UNMET.md"):
        if r["kind"] != "miss":
            continue
        head = f"{cell} "
        tail = f" arc, {kind} netlist, tt"
        if r["item"].startswith(head) and r["item"].endswith(tail):
            out.add(r["item"][len(head):-len(tail)])
    return out


def test_only_roster_samples_are_committed():
    names = {p.name for p in LIBS.glob("*.lib")}
    allowed = {_sample(c, k).name for c in kitmod.SPEC_CELLS for k in ("plain", "extracted")}
    assert names <= allowed, sorted(names - allowed)


@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("cell", kitmod.SPEC_CELLS)
def test_each_kit_arc_is_in_the_sample_or_on_unmet(kit_lib, cell, kind):
    want = {a.name for a in arcs_mod.cell_arcs(kitmod.kit_cell(kit_lib, cell))}
    missed = _misses(cell, kind)
    path = _sample(cell, kind)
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
