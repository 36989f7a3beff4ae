"""Leakage power per state (usable_droop.leakage): the states of the kit's leakage_power groups as full
input assignments; the DC operating point against an independent transient of the same state held
(the mean supply power over its last half), tight enough to catch a factor of 2; the rail (the KAPWR cell
leaks from KAPWR, not from VPWR); gmin low enough not to be the leakage; a garbled log or a missing
state fails; the writer's leakage groups and cell_leakage_power (the mean, on unequal states) read back."""
from __future__ import annotations

import re
import statistics
from pathlib import Path

import numpy as np
import pytest

from liberty_models import kit_header, kit_model
from usable_droop import decks, kit as kitmod, leakage, runs, sweep
from usable_droop.writers.liberty import read_liberty_cells, write_liberty

INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
NOR = "sky130_fd_sc_hd__nor2_1"


@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    work = tmp_path_factory.mktemp("leak")
    b = sweep.prepare(sweep.Spec(kitmod.find_kit(), "tt", INV, "plain"), work)
    return b, leakage.measure(b, work / "run"), work


def test_states_are_full_assignments():
    k = kitmod.find_kit()
    kc = kitmod.kit_cell(kitmod.corner_pairs(k)["tt"], NOR)
    st = leakage.states(kc)
    assert {s.when: s.values for s in st} == {"!A&B": {"A": 0, "B": 1}, "!A&!B": {"A": 0, "B": 0},
                                               "A&B": {"A": 1, "B": 1}, "A&!B": {"A": 1, "B": 0}}
    kc.leakage_whens = ["A"]                        # not a full assignment of two inputs
    with pytest.raises(leakage.LeakageError, match="holds for 2 input assignments"):
        leakage.states(kc)
    kc.leakage_whens = ["C&A"]
    with pytest.raises(leakage.LeakageError, match="not inputs"):
        leakage.states(kc)


def test_each_state_positive_and_from_the_kapwr_rail(inv):
    b, got, _ = inv
    assert set(got) == {"A", "!A"} and all(v > 0 for v in got.values())
    assert got["A"] != pytest.approx(got["!A"], rel=0.5)       # the states differ: a swap would show


def _tran_power(b, values: dict[str, int], folder: Path) -> float:
    """The same state held in a transient of 10 ns; the mean supply power over its last 5 ns (W)."""
    st = [leakage.State("x", values)]
    text, names = leakage.deck_text(b.cell, b.kind, b.corner, b.model_lib, b.netlist, b.subckt, list(b.ports),
                                    b.pg_voltage, b.kit_cell.related_power, b.header.temperature, st)
    control = "\n".join(ln for ln in text.split(".control")[1].split(".endc")[0].splitlines() if ln.startswith("alter"))
    body = text.split(".control")[0]
    deck = (body + ".control\nset filetype=binary\n" + control + "\ntran 10p 10n 0 10p\nwrite tr.raw "
            + " ".join(f"i({n})" for n in names) + "\n.endc\n.end\n")
    plot = runs.run_deck(deck, folder, expect_plots=1, name="tran", raw="tr.raw")[0]
    keep = plot.time >= 5e-9
    volts = {f"v{p.lower()}": float(b.pg_voltage[p]) for p in ("KAPWR", "VPWR", "VGND") if p in b.ports}
    p = -sum(volts[n] * plot[f"i({n})"][keep] for n in names)
    return float(np.mean(p))


@pytest.mark.parametrize("when, values", [("A", {"A": 1}), ("!A", {"A": 0})])
def test_against_an_independent_transient(inv, when, values):
    b, got, work = inv
    unit = kitmod._unit_scale(b.header.leakage_power_unit, "W")
    ref = _tran_power(b, values, work / f"tran_{when.replace('!', 'n')}")
    assert got[when] * unit == pytest.approx(ref, rel=0.02)


def test_the_rail_and_gmin_matter(inv):
    """All of the inverter's leakage comes from KAPWR (VPWR carries none), and the default gmin would add
    as much as the leakage itself."""
    b, got, work = inv
    log = (work / "run" / "leakage.log").read_text()
    vpwr = [float(m.group(1)) for m in re.finditer(r"^i\(vvpwr\)\s*=\s*(\S+)$", log, re.M)]
    kapwr = [float(m.group(1)) for m in re.finditer(r"^i\(vkapwr\)\s*=\s*(\S+)$", log, re.M)]
    assert all(abs(v) < 1e-3 * abs(k) for v, k in zip(vpwr, kapwr)) and all(k < 0 for k in kapwr)
    assert leakage.GMIN_S <= 1e-15 and 1.8 * leakage.GMIN_S < 1e-3 * min(got.values()) * 1e-9


@pytest.mark.parametrize("text, match", [
    ("usable-droop: state 0\ni(vkapwr) = -1e-12\n", "did not finish"),
    ("usable-droop: state 0\nusable-droop: leakage done\n", "no current printed"),
])
def test_a_garbled_log_fails(text, match):
    with pytest.raises(leakage.LeakageError, match=match):
        leakage.parse_log(text, 1, ["vkapwr"])


@pytest.mark.parametrize("order", [1, -1])
def test_writer_writes_each_state_and_the_mean(tmp_path, order):
    m = kit_model(NOR)
    vals = [0.001, 0.009, 0.002, 0.05][::order]
    m.leakage = dict(zip(kitmod.kit_cell(kitmod.corner_pairs(kitmod.find_kit())["tt"], NOR).leakage_whens, vals))
    c = read_liberty_cells(write_liberty([m], kit_header(), tmp_path / "n.lib", "ud_n"))[NOR]
    assert c["leakage"] == pytest.approx(m.leakage, rel=1e-9)
    assert c["cell_leakage_power"] == pytest.approx(statistics.mean(vals), rel=1e-9)
    assert c["cell_leakage_power"] not in (pytest.approx(min(vals)), pytest.approx(max(vals)))
    m.leakage = {"A&B": -1.0}
    with pytest.raises(Exception, match="not a positive number"):
        write_liberty([m], kit_header(), tmp_path / "bad.lib", "ud_b")
