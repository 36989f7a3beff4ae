"""Decks (usable_droop.decks) and runs (usable_droop.runs): template rendering, the bench hookup of a cell's
ports, the arc deck's window check; ngspice runs that fail (error in the deck, no raw file, too few plots)
and one that passes; the process pool's order and error propagation."""
from __future__ import annotations

import re
import time
from pathlib import Path

import pytest

from liberty_models import kit_header, kit_lib
from usable_droop import runs
from usable_droop.decks import ArcDeck, DeckError, PointSpec, before_end, fmt, hookup, render
from usable_droop.kit import SPEC_CELLS, cells_in_spice, find_kit, kit_cell

INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
ISOKA = "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"


def _ports(cell: str) -> list[str]:
    return cells_in_spice(find_kit())[cell]


def _pg_voltage(cell: str) -> dict[str, float]:
    """Kit voltages of the cell's rails, from the kit Liberty header's voltage_map."""
    vmap = kit_header().voltage_map
    return {p: vmap[p] for p in ("KAPWR", "VPWR", "VGND") if p in kit_cell(kit_lib(), cell).pg_pins}


# --- render() --------------------------------------------------------------------------------------
def test_render_fills_every_placeholder():
    text = render("spice", "rail.sp", rail="KAPWR", node="kapwr", value="{vsup}")
    assert text.strip() == "VKAPWR kapwr 0 {vsup}"


def test_render_missing_placeholder_raises():
    with pytest.raises(DeckError, match="value"):
        render("spice", "rail.sp", rail="KAPWR", node="kapwr")


def test_render_missing_template_raises():
    with pytest.raises(DeckError, match="no template"):
        render("spice", "no_such_template.sp", rail="KAPWR")


# --- hookup() --------------------------------------------------------------------------------------
def test_hookup_kapwr_cell_wells_follow_kapwr():
    ports = _ports(INV)
    assert "KAPWR" in ports
    kc = kit_cell(kit_lib(), INV)
    pgv = _pg_voltage(INV)
    h = hookup(ports, pgv, "Y", "A", kc.related_power)
    assert h.nodes["VPB"] == "kapwr" and h.nodes["VNB"] == "vgnd"
    assert h.nodes["KAPWR"] == "kapwr" and h.nodes["VPWR"] == "vpwr" and h.nodes["VGND"] == "vgnd"
    assert h.nodes["Y"] == "out" and h.nodes["A"] == "in"
    assert h.swept == "kapwr"
    assert h.rails == {"kapwr": pgv["KAPWR"], "vpwr": pgv["VPWR"], "vgnd": pgv["VGND"]}
    assert h.input_rail == kc.related_power["A"].lower()
    assert h.port_line().split() == [h.nodes[p] for p in ports]


def test_hookup_cell_without_kapwr_wells_follow_vpwr():
    ports = _ports(ISO)
    assert "KAPWR" not in ports
    kc = kit_cell(kit_lib(), ISO)
    h = hookup(ports, _pg_voltage(ISO), "X", "A", kc.related_power, side={"SLEEP": "vgnd"})
    assert h.nodes["VPB"] == "vpwr" and h.nodes["VNB"] == "vgnd"
    assert h.swept == "vpwr" and "kapwr" not in h.rails
    assert h.nodes["SLEEP"] == "vgnd" and h.nodes["X"] == "out" and h.nodes["A"] == "in"


def test_hookup_unknown_port_raises():
    kc = kit_cell(kit_lib(), INV)
    with pytest.raises(DeckError, match="FOO"):
        hookup(_ports(INV) + ["FOO"], _pg_voltage(INV), "Y", "A", kc.related_power)


def test_hookup_side_input_without_a_value_raises():
    kc = kit_cell(kit_lib(), ISO)
    with pytest.raises(DeckError, match="SLEEP"):
        hookup(_ports(ISO), _pg_voltage(ISO), "X", "A", kc.related_power)


def test_hookup_rail_without_voltage_raises():
    kc = kit_cell(kit_lib(), INV)
    pgv = _pg_voltage(INV)
    del pgv["KAPWR"]
    with pytest.raises(DeckError, match="KAPWR"):
        hookup(_ports(INV), pgv, "Y", "A", kc.related_power)


def test_hookup_arc_pin_not_among_the_ports_raises():
    """An arc whose output pin is not a port of the subckt would leave the bench's `out` node unconnected;
    hookup must refuse it."""
    ports = [p for p in _ports(INV) if p != "Y"]
    kc = kit_cell(kit_lib(), INV)
    with pytest.raises(DeckError):
        hookup(ports, _pg_voltage(INV), "Y", "A", kc.related_power)


@pytest.mark.parametrize("cell", SPEC_CELLS)
def test_every_arc_pin_is_a_port_of_the_kit_netlist(cell):
    """The port list read from the kit's SPICE netlist holds every pin of every kit arc of the cell, so
    the deck's subckt line connects the output to `out` (a .subckt line continued on a '+' line included)."""
    ports = _ports(cell)
    for a in kit_cell(kit_lib(), cell).arcs:
        assert a.pin in ports and a.related_pin in ports, f"{cell}: ports {ports}, arc {a.related_pin}->{a.pin}"


# --- ArcDeck.text() --------------------------------------------------------------------------------
def _arc_deck() -> ArcDeck:
    h = kit_header()
    kc = kit_cell(kit_lib(), INV)
    hook = hookup(_ports(INV), _pg_voltage(INV), "Y", "A", kc.related_power)
    kit = find_kit()
    return ArcDeck(cell=INV, kind="plain", corner="tt", related_pin="A", pin="Y", model_lib=kit.model_lib,
                   netlist=kit.spice_netlist, subckt=INV, temperature=h.temperature, hook=hook,
                   supply=h.voltage - 0.1, time_scale=h.time_scale_s, cap_scale=h.cap_scale_farad,
                   ramp_factor=h.full_ramp(1.0))


def test_arc_deck_text_renders_points_and_rails():
    d = _arc_deck()
    slew = 0.1
    tr = slew * d.ramp_factor * d.time_scale
    text = d.text([PointSpec(slew, 0.005, 3 * tr), PointSpec(2 * slew, 0.01, 5 * tr)], "x.raw")
    assert "${" not in text
    assert text.count("\ntran ") == 4 and text.count("write x.raw") == 4       # two input edges a point
    # each input edge from the DC operating point: the rising one starts low, the falling one high
    v = d.input_swing()
    assert f"alter @vin[pwl] = [ 0 0 {fmt(d.t0)} 0 {fmt(d.t0 + tr)} {fmt(v)} ]" in text
    assert f"alter @vin[pwl] = [ 0 {fmt(v)} {fmt(d.t0)} {fmt(v)} {fmt(d.t0 + tr)} 0 ]" in text
    assert f"tran {fmt(1e-12)} {fmt(d.t0 + 3 * tr)} 0" in text
    assert "VKAPWR kapwr 0 {vsup}" in text
    assert f"XDUT {d.hook.port_line()} {INV}" in text


def test_arc_deck_refuses_a_half_window_not_past_the_ramp():
    d = _arc_deck()
    slew = 0.1
    tr = slew * d.ramp_factor * d.time_scale
    for half in (0.5 * tr, tr):
        with pytest.raises(DeckError, match="half window"):
            d.text([PointSpec(slew, 0.005, 4 * tr), PointSpec(slew, 0.005, half)], "x.raw")
    d.text([PointSpec(slew, 0.005, 1.001 * tr)], "x.raw")


def test_arc_deck_without_points_raises():
    with pytest.raises(DeckError):
        _arc_deck().text([], "x.raw")


# --- runs.run_deck() -------------------------------------------------------------------------------
RC_HEAD = """* usable-droop run test: an RC low-pass
V1 a 0 PWL(0 0 10p 1 1 1)
R1 a b 1k
C1 b 0 0.1p
"""
TRAN = "tran 2p 2n 0 2p\nwrite out.raw v(a) v(b)\n"


def _deck(extra_netlist: str = "", control: str = "set filetype=binary\nset appendwrite\n" + TRAN + TRAN) -> str:
    return RC_HEAD + extra_netlist + ".control\n" + control + ".endc\n.end\n"


def test_run_deck_good_deck_passes(tmp_path):
    plots = runs.run_deck(_deck(), tmp_path / "good", 2)
    assert len(plots) == 2
    for p in plots:
        assert p.names == ["time", "v(a)", "v(b)"]
        assert p.time[-1] == pytest.approx(2e-9, rel=1e-9)
        assert p["v(b)"][-1] == pytest.approx(1.0, abs=0.01)
    # a second run in the same folder starts from an empty raw file (appendwrite would add to an old one)
    assert len(runs.run_deck(_deck(), tmp_path / "good", 2)) == 2


def _assert_names_deck_and_tail(err: pytest.ExceptionInfo, folder: Path, in_tail: str):
    msg = str(err.value)
    assert str(folder / "deck.sp") in msg
    assert "log tail:" in msg
    tail = msg.split("log tail:", 1)[1]
    assert in_tail in tail


def test_run_deck_unknown_subckt_raises(tmp_path):
    folder = tmp_path / "subckt"
    with pytest.raises(runs.RunError) as err:
        runs.run_deck(_deck("X1 b 0 no_such_subckt\n"), folder, 2)
    _assert_names_deck_and_tail(err, folder, "no_such_subckt")


def test_run_deck_syntax_error_raises(tmp_path):
    folder = tmp_path / "syntax"
    with pytest.raises(runs.RunError) as err:
        runs.run_deck(_deck(".param x={1+}\nR2 b 0 {x}\n"), folder, 2)
    _assert_names_deck_and_tail(err, folder, "1+")


def test_run_deck_without_raw_file_raises(tmp_path):
    folder = tmp_path / "noraw"
    with pytest.raises(runs.RunError, match="no raw file") as err:
        runs.run_deck(_deck(control="tran 2p 2n 0 2p\n"), folder, 1)
    _assert_names_deck_and_tail(err, folder, "Circuit:")


def test_run_deck_fewer_plots_than_expected_raises(tmp_path):
    folder = tmp_path / "short"
    with pytest.raises(runs.RunError, match="1 plots, 2 expected") as err:
        runs.run_deck(_deck(control="set filetype=binary\nset appendwrite\n" + TRAN), folder, 2)
    _assert_names_deck_and_tail(err, folder, "Circuit:")


def test_run_deck_ascii_raw_raises(tmp_path):
    folder = tmp_path / "ascii"
    with pytest.raises(runs.RunError, match="ASCII") as err:
        runs.run_deck(_deck(control="set filetype=ascii\n" + TRAN), folder, 1)
    _assert_names_deck_and_tail(err, folder, "Circuit:")


# --- a measure at a transient's end (decks.before_end) -----------------------------------------------
END_TSTOP, END_STEP = 1.40306453333e-08, 5e-13      # the window of the chain that stopped the ss run


def _end_deck(at: float) -> str:
    return RC_HEAD + (".control\nset filetype=binary\n"
                      f"tran {fmt(END_STEP)} {fmt(END_TSTOP)} 0 {fmt(END_STEP)}\n"
                      f"meas tran v_end find v(b) at={fmt(at)}\nwrite out.raw v(b)\n.endc\n.end\n")


def test_ngspice_refuses_a_measure_at_the_transients_last_point(tmp_path):
    """Why before_end exists: ngspice 45 answers 'out of interval' to `find ... at=` tstop itself."""
    with pytest.raises(runs.RunError, match="out of interval"):
        runs.run_deck(_end_deck(END_TSTOP), tmp_path / "at_end", 1)


def test_a_measure_half_a_step_before_the_end_is_found(tmp_path):
    at = before_end(END_TSTOP, END_STEP)
    assert END_TSTOP - END_STEP < at < END_TSTOP
    runs.run_deck(_end_deck(at), tmp_path / "before_end", 1)
    log = (tmp_path / "before_end" / "deck.log").read_text()
    value = float(re.search(r"^v_end\s*=\s*(\S+)", log, re.M).group(1))
    assert value == pytest.approx(1.0, abs=0.01)        # the RC has settled at the source's 1 V


@pytest.mark.parametrize("tstop, tmax", [(1e-9, 0.0), (1e-9, -1e-12), (1e-12, 1e-12), (1e-9, float("nan"))])
def test_before_end_refuses_a_window_without_a_last_step(tstop, tmax):
    with pytest.raises(DeckError, match="no last step"):
        before_end(tstop, tmax)


# --- runs.pool_map() -------------------------------------------------------------------------------
def _slow_square(k: int) -> int:
    time.sleep(0.02 * (5 - k))          # later tasks finish first
    return k * k


def _fails_on_three(k: int) -> int:
    if k == 3:
        raise ValueError("task three failed")
    return k


@pytest.mark.parametrize("jobs", [1, 2])
def test_pool_map_keeps_task_order(jobs):
    assert runs.pool_map(_slow_square, list(range(6)), jobs) == [k * k for k in range(6)]


@pytest.mark.parametrize("jobs", [1, 2])
def test_pool_map_raises_a_workers_error(jobs):
    with pytest.raises(ValueError, match="task three failed"):
        runs.pool_map(_fails_on_three, list(range(6)), jobs)
