"""The timed-path gate: three lpflow_clkinvkapwr_1 in a chain, timed by OpenSTA with a Liberty written
by the project, against a direct ngspice run of the same chain, within the specification's limit on
whole timed paths.

The Liberty is built here from the plain netlist at tt on the kit's own 7x7 index points (read from the
kit's Liberty), at the nominal supply. Faults are planted in copies of it: the timing sense flipped, the
pin capacitances (capacitance, rise_ and fall_capacitance) multiplied by 1000, a file cut short, a table row short of a value, a missing file.
The comparison and the verdict are tested on given numbers just past the limit on each side; the
report parser on planted OpenSTA output and ngspice logs in tests/cases/timed_path/.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from usable_droop import config, kit, netlists, sweep
from usable_droop.checks import timed_path as tp
from usable_droop.writers.liberty import write_liberty

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
CORNER = "tt"
CASES = Path(__file__).parent / "cases" / "timed_path"
LIMIT = config.limits()["timed_path_rel"]


# --- the real gate ---------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A Liberty of the cell from the plain netlist at tt, on the kit's 7x7 points, at nominal supply."""
    work = tmp_path_factory.mktemp("timed_path")
    k = kit.find_kit()
    lib = kit.corner_pairs(k)[CORNER]
    header = kit.read_header(lib)
    kt = kit.kit_cell(lib, CELL).arcs[0].tables["cell_rise"]
    nominal = header.voltage_map["KAPWR"]
    ch = sweep.characterise(k, CORNER, CELL, "plain", work / "sweep", jobs=2, slews=kt.index_1,
                            loads=kt.index_2, supply_values=[nominal])
    m = sweep.cell_model(ch, 0)
    lib_path = write_liberty([m], ch.header, work / "chain_cell.lib", "usable_droop_timed_path_test")
    net, subckt, ports = netlists.netlist(k, CELL, "plain", work / "netlist")
    return dict(kit=k, lib=lib_path, net=net, subckt=subckt, ports=ports, supply=nominal, work=work,
                kit_sense=kit.kit_cell(lib, CELL).arcs[0].timing_sense)


def _run(built, lib, name):
    return tp.check_timed_path(lib, built["kit"], CORNER, CELL, built["net"], built["subckt"], built["ports"],
                               built["supply"], built["work"] / name, kind="plain")


@pytest.fixture(scope="module")
def gate(built):
    return _run(built, built["lib"], "gate")


def test_gate_passes_plain_tt(gate, built):
    v = tp.verdict(gate["edges"])
    for e in tp.EDGES:
        r = gate["edges"][e]
        print(f"timed path, input {e}: OpenSTA {r['sta_ns']:.6f} ns ({r['sta_out_edge']}), ngspice "
              f"{r['spice_ns']:.6f} ns ({r['spice_out_edge']}), rel_error {r['rel_error']:+.5f}")
    assert v["passed"], v
    assert gate["verdict"] == v
    # Three stages of the kit's timing sense: the output edge both tools show for each input edge.
    stages = config.load()["timed_path"]["stages"]
    inverting = built["kit_sense"] == "negative_unate" and stages % 2 == 1
    for e in tp.EDGES:
        want = ({"rise": "fall", "fall": "rise"}[e]) if inverting else e
        assert gate["edges"][e]["sta_out_edge"] == want
        assert gate["edges"][e]["spice_out_edge"] == want
        assert gate["edges"][e]["spice_ns"] > 0


def test_chain_deck_measures_its_end_inside_the_last_step(gate, built):
    """The settled level after the falling input is measured half a step before the transient's end
    (decks.before_end), never at tstop, which ngspice answers with 'out of interval'."""
    deck = (built["work"] / "gate" / "spice" / "try0" / "chain.sp").read_text()
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    tmax, tstop = float(tran.group(3)), float(tran.group(2))
    at = float(re.search(r"^meas tran post_fall find v\(out\) at=(\S+)$", deck, re.M).group(1))
    assert at == pytest.approx(tstop - tmax / 2, rel=1e-11)


def test_report_sdc_states_project_toml(gate):
    """The SDC kept in the report states project.toml [timed_path]'s values, read back here."""
    cfg = config.load()["timed_path"]
    sdc = gate["sdc"]
    assert Path(gate["sdc_path"]).read_text() == sdc

    def one(rx):
        ms = re.findall(rx, sdc, re.M)
        assert len(ms) == 1, (rx, sdc)
        return float(ms[0])

    assert re.search(r"^set_units -time ns -capacitance pF$", sdc, re.M)
    assert one(r"^create_clock -name \S+ -period (\S+)$") == cfg["clock_period_ns"]
    assert re.search(r"^create_clock -name \S+ -period \S+$", sdc, re.M), "the clock must be virtual (no source)"
    assert one(r"^set_input_delay (\S+) -clock \S+ \[get_ports in\]$") == cfg["input_delay_ns"]
    assert one(r"^set_output_delay (\S+) -clock \S+ \[get_ports out\]$") == cfg["output_delay_ns"]
    assert one(r"^set_input_transition (\S+) \[get_ports in\]$") == cfg["input_transition_ns"]
    assert one(r"^set_load (\S+) \[get_ports out\]$") == cfg["output_load_pf"]
    assert gate["stages"] == cfg["stages"]
    assert len(re.findall(r"^X\d+ ", Path(gate["spice_deck"]).read_text(), re.M)) == cfg["stages"]


def _copy_with(built, name, fn):
    text = Path(built["lib"]).read_text()
    new = fn(text)
    assert new != text
    path = built["work"] / name
    path.write_text(new)
    return path


def test_flipped_timing_sense_fails_by_edge(built):
    lib = _copy_with(built, "flipped.lib", lambda t: t.replace("timing_sense : negative_unate;",
                                                               "timing_sense : positive_unate;"))
    r = _run(built, lib, "flipped")
    v = tp.verdict(r["edges"])
    assert not v["passed"]
    for e in tp.EDGES:
        x = r["edges"][e]
        assert x["sta_out_edge"] != x["spice_out_edge"]
        assert not x["passed"]
        assert "output edge" in x["reason"]


def test_pin_capacitance_x1000_fails_by_value(built):
    def times_1000(t):
        # every capacitance a reader may use: OpenSTA takes rise_capacitance and fall_capacitance, where a
        # pin has them, over capacitance
        return re.sub(r"^(\s*(?:rise_|fall_)?capacitance : )([-+0-9.eE]+);",
                      lambda m: f"{m.group(1)}{float(m.group(2)) * 1000:.12g};", t, flags=re.M)
    lib = _copy_with(built, "cap_x1000.lib", times_1000)
    r = _run(built, lib, "cap_x1000")
    assert not tp.verdict(r["edges"])["passed"]
    for e in tp.EDGES:
        x = r["edges"][e]
        assert x["sta_out_edge"] == x["spice_out_edge"], "this fault must fail by value, not by edge"
        assert abs(x["rel_error"]) > LIMIT
        assert not x["passed"]


def test_missing_liberty_fails(built):
    with pytest.raises(tp.TimedPathError, match="does not exist"):
        _run(built, built["work"] / "no_such.lib", "missing")


def test_cut_short_liberty_fails(built):
    text = Path(built["lib"]).read_text()
    path = built["work"] / "cut.lib"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(tp.TimedPathError, match="OpenSTA failed"):
        _run(built, path, "cut")


def test_table_row_short_of_a_value_fails(built):
    def drop_value(t):
        m = re.search(r'values \("([^"]*)"', t)
        row = m.group(1).split(", ")
        return t[: m.start(1)] + ", ".join(row[:-1]) + t[m.end(1):]
    lib = _copy_with(built, "short_row.lib", drop_value)
    with pytest.raises(tp.TimedPathError, match="OpenSTA failed"):
        _run(built, lib, "short_row")


def test_missing_sta_fails(built, monkeypatch, tmp_path):
    empty = tmp_path / "empty_path"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert shutil.which("sta") is None
    with pytest.raises(tp.TimedPathError, match="'sta'"):
        _run(built, built["lib"], "no_sta")


# --- the comparison and the verdict on given numbers -----------------------------------------------

@pytest.mark.parametrize("sta_ns, spice_ns, passes", [
    (1.1001, 1.0, False),   # sta > spice, rel +0.1001
    (1.0999, 1.0, True),    # sta > spice, rel +0.0999
    (0.8999, 1.0, False),   # sta < spice, rel -0.1001
    (0.9001, 1.0, True),    # sta < spice, rel -0.0999
])
def test_compare_edge_just_past_limit(sta_ns, spice_ns, passes):
    assert LIMIT == 0.10
    r = tp.compare_edge(sta_ns, spice_ns, "fall", "fall")
    assert r["passed"] is passes
    assert r["rel_error"] == pytest.approx((sta_ns - spice_ns) / spice_ns)


def test_compare_edge_mismatch_fails_at_equal_delay():
    r = tp.compare_edge(0.15, 0.15, "rise", "fall")
    assert not r["passed"]
    assert "output edge rise" in r["reason"] and "fall" in r["reason"]


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None])
def test_compare_edge_cannot_judge(bad):
    with pytest.raises(tp.TimedPathError):
        tp.compare_edge(bad, 0.15, "fall", "fall")
    with pytest.raises(tp.TimedPathError):
        tp.compare_edge(0.15, bad, "fall", "fall")


def test_compare_edge_refuses_nonpositive_spice_and_unknown_edges():
    with pytest.raises(tp.TimedPathError):
        tp.compare_edge(0.15, 0.0, "fall", "fall")
    with pytest.raises(tp.TimedPathError):
        tp.compare_edge(0.15, 0.15, "fall", "")


def _edge(rel, sta_edge="fall", spice_edge="fall"):
    return tp.compare_edge(1.0 + rel, 1.0, sta_edge, spice_edge)


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("failing", ["rise", "fall"])
def test_verdict_one_edge_past_limit(side, failing):
    """One edge just past the limit (each side), the other well within: the verdict fails on it."""
    edges = {e: _edge(side * 0.1001 if e == failing else side * 0.02) for e in tp.EDGES}
    v = tp.verdict(edges)
    assert not v["passed"]
    assert v["failed"] == [failing]
    assert v["worst_edge"] == failing
    ok = {e: _edge(side * 0.0999 if e == failing else side * 0.02) for e in tp.EDGES}
    assert tp.verdict(ok)["passed"]


@pytest.mark.parametrize("failing", ["rise", "fall"])
def test_verdict_one_edge_mismatched(failing):
    """One edge with the wrong output edge (the verdict's other term), both delays equal: fails on it."""
    edges = {e: _edge(0.0, "rise" if e == failing else "fall", "fall") for e in tp.EDGES}
    v = tp.verdict(edges)
    assert not v["passed"]
    assert v["failed"] == [failing]
    assert "output edge" in v["reasons"][failing]


@pytest.mark.parametrize("a, b", [(0.03, -0.07), (0.05, 0.12), (-0.0999, 0.0998)])
def test_verdict_worst_of_two_edges_both_orders(a, b):
    """The worst edge is the one of greatest |rel_error|, whichever order the edges come in."""
    big = a if abs(a) > abs(b) else b
    for rise, fall in ((a, b), (b, a)):
        v = tp.verdict({"rise": _edge(rise), "fall": _edge(fall)})
        assert v["worst_abs_rel_error"] == pytest.approx(abs(big))
        assert v["worst_edge"] == ("rise" if rise == big else "fall")
        assert v["passed"] is (abs(big) <= LIMIT)


def test_verdict_missing_edge_fails():
    with pytest.raises(tp.TimedPathError, match="lacks"):
        tp.verdict({"rise": _edge(0.0)})


# --- parsers on planted text -----------------------------------------------------------------------

def test_parse_sta_report_good():
    text = (CASES / "sta_report_good.txt").read_text()
    r = tp.parse_sta_report(text)
    # Arrival and edge read here by a pattern of this test's own: the output port's line.
    outs = re.findall(r"^\s+\S+\s+(\S+) ([\^v]) out \(out\)$", text, re.M)
    assert len(outs) == 2
    for e, (t, ch) in zip(tp.EDGES, outs):
        assert r[e]["arrival_ns"] == float(t)
        assert r[e]["out_edge"] == {"^": "rise", "v": "fall"}[ch]
        assert r[e]["in_edge"] == e


@pytest.mark.parametrize("case, match", [
    ("sta_report_no_arrival.txt", "data arrival time"),
    ("sta_report_no_sentinel.txt", "sentinel"),
    ("sta_report_no_paths.txt", "Startpoint"),
    ("sta_report_warning.txt", "Warning 1259"),
])
def test_parse_sta_report_planted_faults(case, match):
    with pytest.raises(tp.TimedPathError, match=match):
        tp.parse_sta_report((CASES / case).read_text())


def test_parse_sta_report_empty_fails():
    with pytest.raises(tp.TimedPathError):
        tp.parse_sta_report("")


def test_parse_meas_good_and_missing():
    good = tp.parse_meas((CASES / "chain_log_good.txt").read_text())
    assert set(good) == set(tp.MEAS_NAMES)
    assert good["d_rise"] > 0 and good["d_fall"] > 0
    with pytest.raises(tp.TimedPathError, match="d_fall"):
        tp.parse_meas((CASES / "chain_log_no_d_fall.txt").read_text())


def test_output_edge_levels():
    assert tp.output_edge(0.0, 1.8, 0.0, 1.8, 0.01) == "rise"
    assert tp.output_edge(1.8, 0.0, 0.0, 1.8, 0.01) == "fall"
    assert tp.output_edge(1.8, 1.8, 0.0, 1.8, 0.01) is None      # not switched
    assert tp.output_edge(1.8, 0.9, 0.0, 1.8, 0.01) is None      # not settled
    assert tp.output_edge(0.9, 1.8, 0.0, 1.8, 0.01) is None      # did not start on a rail


def test_stage_count_mismatch_fails():
    v = "module chain (in, out);\n  c u1 (.A(in), .Y(out));\nendmodule\n"
    d = "X1 in kapwr vgnd vgnd kapwr vpwr out c\n"
    tp.check_stages(v, d, 1)
    with pytest.raises(tp.TimedPathError, match="stages"):
        tp.check_stages(v, d, 3)


# --- the OpenSTA run's strictness ------------------------------------------------------------------

def test_run_sta_refuses_warning_line_with_exit_0(tmp_path):
    script = tmp_path / "warn.tcl"
    script.write_text('puts "Warning 9999: a line planted by this test"\nputs "usable-droop timed_path done"\n')
    with pytest.raises(tp.TimedPathError, match="Warning 9999"):
        tp.run_sta(script)


def test_run_sta_time_out_fails(tmp_path):
    script = tmp_path / "slow.tcl"
    script.write_text("after 20000\n")
    with pytest.raises(tp.TimedPathError, match="did not finish"):
        tp.run_sta(script, timeout_s=1.0)


def test_run_sta_tcl_error_fails(tmp_path):
    script = tmp_path / "bad.tcl"
    script.write_text("no_such_command_here\n")
    with pytest.raises(tp.TimedPathError, match="OpenSTA failed"):
        tp.run_sta(script)
