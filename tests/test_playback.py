"""The playback gate: stored waveforms played back as PWL sources into a transistor-level load.

A small real characterisation of lpflow_clkinvkapwr_1 (plain netlist, tt; three of the kit's slew
points, three of its load points including the largest two, at nominal and nominal - 0.4 V) is written
to a side file and read back; the gate runs on what was read. Planted cases, each just past the
specification's limit on each side, use the real plan with waveforms built here, so that each term of
the verdict is judged at each supply without another run. The stored verdict decides passed(); the
receiver verdict is measured and reported (gated=False) and does not.
"""
from __future__ import annotations

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from usable_droop import config, decks, sweep
from usable_droop import kit as K
from usable_droop.checks import playback as PB
from usable_droop.job import waveform_set
from usable_droop.measurement import crossing
from usable_droop.raw import Plot, read_raw
from usable_droop.writers import sidefile as SF

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
PATCH = Path(__file__).parent / "faults" / "supply_axis_reversed.patch"
LIMIT = config.limits()["playback_rail"]
JOBS = 3


# ---------------------------------------------------------------- the real characterisation

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    kit = K.find_kit()
    lib = K.corner_pairs(kit)["tt"]
    h = K.read_header(lib)
    t = K.kit_cell(lib, CELL).arcs[0].tables["cell_rise"]
    s, c = t.index_1, t.index_2
    nominal = h.voltage_map["KAPWR"]
    base = tmp_path_factory.mktemp("playback")
    ch = sweep.characterise(kit, "tt", CELL, "plain", base / "sweep", jobs=JOBS,
                            slews=s[[0, s.size // 2, s.size - 1]], loads=c[[0, c.size - 2, c.size - 1]],
                            supply_values=[nominal, nominal - 0.4])
    side = SF.write_sidefile(waveform_set(ch), base / "waveforms.json")     # as the job builds it
    work = base / "gate"
    rows = PB.check_playback_file(ch, side, work, JOBS)
    return SimpleNamespace(ch=ch, side=side, ws=SF.read_sidefile(side), rows=rows, work=work, base=base)


def _report(rows) -> str:
    return "\n".join(PB.describe(r) for r in rows)


def test_real_rows_cover_each_supply_and_verdict(real):
    print("\n" + _report(real.rows))
    got = [(r["what"], r["supply"], r["verdict"], r["gated"]) for r in real.rows]
    assert got == [(f"A->Y {d}", float(v), d, d == "stored") for v in real.ch.supplies for d in PB.VERDICTS]
    n_points = [len(PB.plan_supply(real.ch, real.ws, 0, vi)) for vi in range(len(real.ch.supplies))]
    for r, n in zip(real.rows, np.repeat(n_points, len(PB.VERDICTS))):
        assert r["figures"] == n * len(real.ch.fractions)      # every stored crossing of each judged edge
        assert r["limit"] == LIMIT
        assert np.isfinite(r["worst"]) and r["worst"] >= 0
        assert r["passed"] is bool(r["worst"] <= LIMIT)
        assert r["location"].startswith("A->Y at ")


def test_real_characterisation_passes_the_stored_verdict(real):
    rows = [r for r in real.rows if r["verdict"] == "stored"]
    assert rows and all(r["passed"] and r["gated"] for r in rows), "\n" + _report(real.rows)
    assert PB.passed(real.rows)


def test_real_receiver_verdict_is_measured_and_not_gated(real):
    rows = [r for r in real.rows if r["verdict"] == "receiver"]
    assert len(rows) == len(real.ch.supplies)
    assert all(not r["gated"] and np.isfinite(r["worst"]) for r in rows)


def test_playing_back_run_1s_own_crossings_passes(real, tmp_path):
    """The PWL built from run 1's own output crossings (in place of the stored ones) into the same
    receiver: what the playback itself loses, apart from the difference between the stored waveform
    and the output under the transistor-level load."""
    fr = list(real.ws.fractions)
    done1, done2 = PB.replan(real.ch, real.ws, real.work)
    tasks = PB.plan(real.ch, real.ws, tmp_path / "self", PB.receiver_capacitances(done1, real.ch.header.cap_scale_farad))
    for task, done in zip(tasks, done2):
        plots = read_raw(Path(done.folder) / PB.RAW)
        for p, pl in zip(task.points, plots):
            for ep in [p.edges[p.judged]]:           # each run holds its judged edge only
                d = 1 if ep.out_edge == "rise" else -1
                ep.times = np.array([crossing(pl.time, pl["v(out)"], p.vlow + f * (p.vhigh - p.vlow), d, ep.t_start)
                                     for f in fr]) - ep.t_in
                ep.knots = PB.edge_knots(ep.t_in, ep.times, fr, p.vlow, p.vhigh, ep.out_edge)
        task.text = PB.render_deck(real.ch, task.arc_index, task.supply_index, task.points)
    PB.run(tasks, JOBS)
    rows = PB.rows(PB.measure(tasks, fr), real.ch.supplies)
    print("\n" + _report(rows))
    assert PB.passed(rows)
    # run 1 is the same circuit; only its time points move with the new PWL knots
    assert all(r["worst"] < 1e-4 for r in rows if r["verdict"] == "stored")


def test_sample_is_first_middle_last_slew_and_two_qualifying_loads(real):
    ch = real.ch
    for vi in range(len(ch.supplies)):
        c_in = sweep.input_capacitance(ch, vi)["A"]
        pts = PB.plan_supply(ch, real.ws, 0, vi)
        q = [j for j, c in enumerate(ch.loads) if c >= 4 * c_in]
        assert sorted({p.slew_index for p in pts}) == [0, len(ch.slews) // 2, len(ch.slews) - 1]
        assert sorted({p.load_index for p in pts}) == sorted({q[0], q[len(q) // 2]})
        assert len(pts) == 2 * len({(p.slew_index, p.load_index) for p in pts})   # one transient per output edge
        for p in pts:
            edge = p.edges[p.judged].out_edge
            # the receiver's input rises with the driver's output: the sweep's input charge of that edge
            rails = dict(ch.pg_voltage, **{ch.rail: float(ch.supplies[vi])})
            swing = rails[ch.kit_cell.related_power["A"]]
            c_edge = np.median(np.abs(ch.arcs[0].charge[edge][vi])) / swing / ch.header.cap_scale_farad
            assert p.c_in == pytest.approx(c_edge, rel=1e-12)
            assert p.c_extra == pytest.approx(p.load - p.c_in, rel=1e-12)
            assert p.load >= 4 * c_in
        assert {p.judged for p in pts} == {0}                 # the judged edge first, from the DC point
        assert {p.edges[0].in_dir for p in pts} == {+1, -1}   # the rising and the falling input edge
        fall = [p.c_in for p in pts if p.edges[p.judged].out_edge == "fall"]
        rise = [p.c_in for p in pts if p.edges[p.judged].out_edge == "rise"]
        assert fall[0] != rise[0] and 0.5 * (fall[0] + rise[0]) == pytest.approx(c_in, rel=0.2)


def test_pass_2_uses_c1_and_c2_measured_in_pass_1(real):
    h = real.ch.header
    t1, t2 = PB.replan(real.ch, real.ws, real.work)
    caps = PB.receiver_capacitances(t1, h.cap_scale_farad)
    assert len(caps) == sum(len(t.points) for t in t1)
    for a, b in zip(t1, t2):
        assert [(p.slew_index, p.load_index, p.judged) for p in a.points] == \
               [(p.slew_index, p.load_index, p.judged) for p in b.points]
        for p1, p2 in zip(a.points, b.points):
            e = p2.edges[p2.judged].out_edge
            c = caps[(p2.arc_index, p2.supply_index, p2.slew_index, p2.load_index, e)]
            assert (p2.c_in, p2.c_in_after) == (c["C1"], c["C2"])
            assert p2.c_extra == pytest.approx(p2.load - c["C1"], rel=1e-12)
            assert p2.c_extra_after == pytest.approx(p2.load - c["C2"], rel=1e-12)
            assert p1.c_in_after == p1.c_in and p2.c_in != p1.c_in
            # the thresholds are the kit's, in the edge's order
            if e == "rise":
                assert p2.thresholds == (h.slew_lower_threshold_pct_rise / 100, h.input_threshold_pct_rise / 100,
                                         h.slew_upper_threshold_pct_rise / 100)
            else:
                assert p2.thresholds == (h.slew_upper_threshold_pct_fall / 100, h.input_threshold_pct_fall / 100,
                                         h.slew_lower_threshold_pct_fall / 100)
            print(f"{p2.supply} V slew {p2.slew:g} load {p2.load:g} {e}: pass 1 C_in,edge {p1.c_in:.6g}, "
                  f"C1 {c['C1']:.6g}, C2 {c['C2']:.6g}")
    # each C1 and C2 is of the order of the receiver's charge-averaged input capacitance; on the fall
    # of its input the receiver takes less charge before it switches than after (C1 < C2)
    for (ai, vi, i, j, e), c in caps.items():
        for name in PB.CCS:
            assert c[name] == pytest.approx(sweep.input_capacitance(real.ch, vi)["A"], rel=0.5)
        assert e == "rise" or c["C1"] < c["C2"]


def _split_charge(p, plot):
    """Charge into CX1 (i(vcx1)) over the voltage change, between the judged edge's start slew threshold
    and its delay threshold, and between the delay threshold and its end slew threshold."""
    ep = p.edges[p.judged]
    t, v, i = plot.time, plot["v(out)"], plot["i(vcx1)"]
    d = 1 if ep.out_edge == "rise" else -1
    lv = [p.vlow + f * (p.vhigh - p.vlow) for f in p.thresholds]
    ta = crossing(t, v, lv[0], d, ep.t_start)
    tm = crossing(t, v, lv[1], d, ta)
    tb = crossing(t, v, lv[2], d, tm)
    return PB._charge(t, i, ta, tm) / (lv[1] - lv[0]), PB._charge(t, i, tm, tb) / (lv[2] - lv[1])


@pytest.mark.parametrize("which", [0, 1])
def test_the_added_capacitor_is_load_less_c1_then_load_less_c2(real, which):
    """Measured in the real runs: the added capacitor on the driven node takes load - C1 (pass 2) or
    load - C_in,edge (pass 1) until the delay threshold, and load - C2 (pass 2) or the same (pass 1)
    after it, for every point (its values reach each transient of the deck)."""
    cs = real.ch.header.cap_scale_farad
    tasks = PB.replan(real.ch, real.ws, real.work)[which]
    for task in tasks:
        for p, pl in zip(task.points, read_raw(Path(task.folder) / PB.RAW)):
            before, after = _split_charge(p, pl)
            assert before / cs == pytest.approx(p.c_extra, rel=2e-3)
            assert after / cs == pytest.approx(p.c_extra_after, rel=2e-3)


def test_rows_keep_pass_1(real):
    for r in real.rows:
        assert set(f"pass1_{k}" for k in PB.PASS1) <= set(r)
        assert r["pass1_passed"] is bool(r["pass1_worst"] <= r["limit"])
        assert r["pass1_location"].startswith("A->Y at ")


def _ramp_plot(p, c1_lib, c2_lib, cap_scale):
    """v(out) a ramp through the judged edge, i(vrx1) = C dV/dt with C = c1_lib library units until the
    driven node reaches the delay threshold and c2_lib after it."""
    ep = p.edges[p.judged]
    v0, v1 = (p.vlow, p.vhigh) if ep.out_edge == "rise" else (p.vhigh, p.vlow)
    ta, tb = ep.t_start + 1e-11, ep.t_start + 2e-10
    t = np.linspace(0.0, ep.t_start + 1e-9, 5001)
    v = np.interp(t, [ta, tb], [v0, v1])
    tm = ta + (tb - ta) * abs(p.vlow + p.thresholds[1] * (p.vhigh - p.vlow) - v0) / abs(v1 - v0)
    t = np.union1d(t, [tm, tm + 1e-17])     # the step of the current lies within 1e-17 s
    v = np.interp(t, [ta, tb], [v0, v1])
    slope = (v1 - v0) / (tb - ta) * cap_scale
    i = np.where((t > ta) & (t < tb), np.where(t <= tm, c1_lib, c2_lib) * slope, 0.0)
    names = ["time", "v(out)", "i(vrx1)"]
    return Plot("ramp", "Transient Analysis", names, np.column_stack([t, v, i]))


def _pass2_plans(real, scale=(0.9, 1.1)):
    """Pass-2 points of every supply, planned with C1, C2 = the pass-1 C_in,edge times `scale`."""
    out = []
    for vi, pts in enumerate(_plans(real)):
        caps = {(p.arc_index, p.supply_index, p.slew_index, p.load_index, p.edges[p.judged].out_edge):
                dict(C1=scale[0] * p.c_in, C2=scale[1] * p.c_in) for p in pts}
        out.append(PB.plan_supply(real.ch, real.ws, 0, vi, caps))
    return out


def test_receiver_capacitances_of_a_known_charge(real):
    cs = real.ch.header.cap_scale_farad
    pts = _pass2_plans(real)[0]
    assert {p.edges[p.judged].out_edge for p in pts[:4]} == {"rise", "fall"}
    for p in pts[:4]:
        got = PB.receiver_capacitance(p, _ramp_plot(p, 0.0021, 0.0034, cs), cs)
        assert got["C1"] == pytest.approx(0.0021, rel=2e-3) and got["C2"] == pytest.approx(0.0034, rel=2e-3)
        for c1, c2, bad in ((-0.0021, 0.0034, "C1"), (0.0021, -0.0034, "C2")):
            with pytest.raises(PB.PlaybackError, match=f"{bad} .*not positive"):
                PB.receiver_capacitance(p, _ramp_plot(p, c1, c2, cs), cs)
        pl = _ramp_plot(p, 0.0021, 0.0034, cs)
        pl.names = ["time", "v(out)", "i(other)"]
        with pytest.raises(PB.PlaybackError, match="i\\(vrx1\\)"):
            PB.receiver_capacitance(p, pl, cs)


def test_receiver_thresholds_are_the_kits_in_the_edges_order(real):
    h = real.ch.header
    rise, fall = PB.receiver_thresholds(h, "rise"), PB.receiver_thresholds(h, "fall")
    assert rise == (h.slew_lower_threshold_pct_rise / 100, h.input_threshold_pct_rise / 100,
                    h.slew_upper_threshold_pct_rise / 100)
    assert fall == (h.slew_upper_threshold_pct_fall / 100, h.input_threshold_pct_fall / 100,
                    h.slew_lower_threshold_pct_fall / 100)
    assert rise[0] < rise[1] < rise[2] and fall[0] > fall[1] > fall[2]
    bad = SimpleNamespace(**{k: getattr(h, k) for k in dir(h) if "threshold_pct" in k})
    bad.input_threshold_pct_rise = bad.slew_upper_threshold_pct_rise
    with pytest.raises(PB.PlaybackError, match="rise edge"):
        PB.receiver_thresholds(bad, "rise")
    with pytest.raises(PB.PlaybackError, match="neither"):
        PB.receiver_thresholds(h, "up")
    # the added capacitor's value on each side of the delay threshold follows the edge's direction
    for p in _pass2_plans(real)[0]:
        above, below, vth = p.extra_by_level()
        assert vth == pytest.approx(p.vlow + p.thresholds[1] * (p.vhigh - p.vlow))
        if p.edges[p.judged].out_edge == "rise":
            assert (above, below) == (p.c_extra_after, p.c_extra)
        else:
            assert (above, below) == (p.c_extra, p.c_extra_after)


# ---------------------------------------------------------------- faults in the input

def _patched_reader(tmp: Path):
    """A copy of the side file reader with tests/faults/supply_axis_reversed.patch applied by `git apply`
    to a copy of the package's file, loaded as a module of the package (so that its relative imports
    resolve)."""
    target = tmp / "copy" / "src" / "usable_droop" / "writers" / "sidefile.py"
    target.parent.mkdir(parents=True)
    shutil.copyfile(Path(SF.__file__), target)
    assert "deliberate test bug" in PATCH.read_text().lower()
    r = subprocess.run(["git", "apply", str(PATCH)], cwd=tmp / "copy", capture_output=True, text=True)
    assert r.returncode == 0, f"{PATCH} did not apply: {r.stderr}"
    assert target.read_text() != Path(SF.__file__).read_text()
    name = "usable_droop.writers._sidefile_reversed_supply"
    spec = importlib.util.spec_from_file_location(name, target)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    try:
        spec.loader.exec_module(mod)
    finally:
        del sys.modules[name]
    return mod


def test_side_file_read_with_its_supply_axis_reversed_fails(real, tmp_path):
    bad = _patched_reader(tmp_path).read_sidefile(real.side)
    assert not np.array_equal(bad.arcs[0].edges["rise"], real.ws.arcs[0].edges["rise"])
    rows = PB.check_playback(real.ch, bad, tmp_path / "gate", JOBS)
    print("\n" + _report(rows))
    assert not PB.passed(rows)
    stored = [r for r in rows if r["verdict"] == "stored"]
    assert len(stored) == len(real.ch.supplies)
    assert not any(r["passed"] for r in stored)          # caught by a value, at every supply


def test_missing_side_file_fails(real, tmp_path):
    with pytest.raises(SF.SideFileError, match="cannot be read"):
        PB.check_playback_file(real.ch, tmp_path / "absent.json", tmp_path / "gate", JOBS)
    assert not (tmp_path / "gate").exists()


def test_garbled_side_file_fails(real, tmp_path):
    text = real.side.read_text()
    cut = tmp_path / "cut.json"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(SF.SideFileError, match="not valid JSON"):
        PB.check_playback_file(real.ch, cut, tmp_path / "gate", JOBS)
    word = tmp_path / "word.json"
    word.write_text(text.replace('"supplies": [', '"supplies": ["x", ', 1))
    with pytest.raises(SF.SideFileError, match="supplies"):
        PB.check_playback_file(real.ch, word, tmp_path / "gate", JOBS)
    assert not (tmp_path / "gate").exists()


def test_side_file_off_the_sweeps_grid_fails(real, tmp_path):
    ws = SF.read_sidefile(real.side)
    ws.slews = ws.slews * 1.001
    with pytest.raises(PB.PlaybackError, match="slew"):
        PB.check_playback(real.ch, ws, tmp_path / "gate", JOBS)
    ws = SF.read_sidefile(real.side)
    ws.supplies = ws.supplies - 0.01
    with pytest.raises(PB.PlaybackError, match="supply"):
        PB.check_playback(real.ch, ws, tmp_path / "gate", JOBS)


def _copied_tasks(real, tmp: Path):
    shutil.copytree(real.work, tmp / "gate")
    return PB.replan(real.ch, real.ws, tmp / "gate")


def test_measure_on_a_copy_of_the_runs_gives_the_same_rows(real, tmp_path):
    t1, t2 = _copied_tasks(real, tmp_path)
    assert PB.judge(t1, t2, real.ws.fractions, real.ch.supplies) == real.rows


@pytest.mark.parametrize("which", [0, 1])
def test_missing_raw_file_fails(real, tmp_path, which):
    tasks = _copied_tasks(real, tmp_path)[which]
    (Path(tasks[-1].folder) / PB.RAW).unlink()
    with pytest.raises(PB.PlaybackError, match="missing"):
        PB.measure(tasks, real.ws.fractions)
    if which == 0:     # pass 2 is planned from pass 1's raw files
        with pytest.raises(PB.PlaybackError, match="missing"):
            PB.replan(real.ch, real.ws, tmp_path / "gate")


@pytest.mark.parametrize("which", [0, 1])
def test_short_raw_file_fails(real, tmp_path, which):
    tasks = _copied_tasks(real, tmp_path)[which]
    raw = Path(tasks[0].folder) / PB.RAW
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    with pytest.raises(PB.PlaybackError, match="raw file"):
        PB.measure(tasks, real.ws.fractions)
    if which == 0:
        with pytest.raises(PB.PlaybackError, match="raw file"):
            PB.replan(real.ch, real.ws, tmp_path / "gate")


# ---------------------------------------------------------------- the worst value

def test_worst_on_unequal_inputs_in_both_orders():
    assert PB.worst([0.004, -0.013]) == 1
    assert PB.worst([-0.013, 0.004]) == 0
    assert PB.worst([0.013, -0.004]) == 0
    assert PB.worst([-0.004, 0.013]) == 1
    for bad in ([], [0.01, float("nan")]):
        with pytest.raises(PB.PlaybackError):
            PB.worst(bad)


def _fig(verdict, supply, dev, fraction=0.5, slew=0.1):
    return PB.Figure(verdict, "A->Y", supply, slew, 0.07, "fall", fraction, dev)


@pytest.mark.parametrize("order", [1, -1])
def test_rows_report_the_greatest_deviation_in_both_orders(order):
    figs = [_fig(v, s, d, fraction=f)
            for v in PB.VERDICTS for s in (1.8, 1.4)
            for d, f in ((0.003, 0.2), (-0.011, 0.7), (0.007, 0.9))][::order]
    for r in PB.rows(figs, [1.8, 1.4]):
        assert r["worst"] == pytest.approx(0.011) and r["signed"] == pytest.approx(-0.011)
        assert r["at"]["fraction"] == 0.7


@pytest.mark.parametrize("verdict", PB.VERDICTS)
@pytest.mark.parametrize("sign", [1, -1])
def test_rows_just_past_the_limit(verdict, sign):
    other = [v for v in PB.VERDICTS if v != verdict][0]
    for dev, ok in ((0.0201, False), (0.0199, True)):
        figs = [_fig(verdict, 1.8, sign * dev), _fig(verdict, 1.8, 0.001), _fig(other, 1.8, 0.001)]
        rows = PB.rows(figs, [1.8])
        r = [x for x in rows if x["verdict"] == verdict][0]
        assert r["passed"] is ok and r["worst"] == pytest.approx(dev)
        assert r["gated"] is (verdict == "stored") and r["what"] == f"A->Y {verdict}"
        # only the stored verdict decides the gate
        assert PB.passed(rows) is (ok or verdict == "receiver")


def test_a_receiver_verdict_miss_alone_does_not_fail_the_gate():
    figs = [_fig("stored", 1.8, 0.0199), _fig("receiver", 1.8, 0.15)]
    rows = PB.rows(figs, [1.8])
    assert [(r["verdict"], r["gated"], r["passed"]) for r in rows] == [("stored", True, True),
                                                                       ("receiver", False, False)]
    assert PB.passed(rows)


def test_a_stored_verdict_miss_fails_the_gate():
    figs = [_fig("stored", 1.8, -0.0201), _fig("receiver", 1.8, 0.0)]
    rows = PB.rows(figs, [1.8])
    assert [(r["verdict"], r["gated"], r["passed"]) for r in rows] == [("stored", True, False),
                                                                       ("receiver", False, True)]
    assert not PB.passed(rows)
    # receiver rows alone never make a passing gate
    assert not PB.passed([r for r in rows if not r["gated"]])


def test_rows_without_a_figure_for_a_supply_or_verdict_fail():
    with pytest.raises(PB.PlaybackError, match="1.4"):
        PB.rows([_fig(v, 1.8, 0.0) for v in PB.VERDICTS], [1.8, 1.4])
    with pytest.raises(PB.PlaybackError, match="receiver"):
        PB.rows([_fig("stored", 1.8, 0.0)], [1.8])
    with pytest.raises(PB.PlaybackError, match="no figure"):
        PB.rows([], [1.8])
    assert not PB.passed([])


# ---------------------------------------------------------------- planted waveforms on the real plan

NAMES = ["time", "v(in)", "v(out)", "v(rout1)", "v(pout)", "v(rout2)"]


def _edge(ep, p, fractions, plant):
    """Output knots through the stored crossings; receiver knots through its own crossings (run 1),
    and the same with one planted level (run 2). plant: (verdict, fraction index, deviation) or None."""
    fr = np.asarray(fractions, float)
    rail = p.vhigh - p.vlow
    lv = {+1: p.vhigh, -1: p.vlow}
    d_out = 1 if ep.out_edge == "rise" else -1
    out = [ep.knots[0], ep.knots[-1]]
    for k, f in enumerate(fr):
        dv = plant[2] if plant and plant[0] == "stored" and plant[1] == k else 0.0
        out.append((ep.t_in + ep.times[k], p.vlow + (f + dv) * rail))
    t_c = ep.t_in + float(np.median(ep.times))
    step = 2e-12
    order = np.arange(fr.size) if ep.rx_dir > 0 else np.arange(fr.size)[::-1]
    r1 = [(t_c - 5e-12, lv[-ep.rx_dir]), (t_c + fr.size * step + 5e-12, lv[ep.rx_dir])]
    r2 = list(r1)
    for pos, k in enumerate(order):
        tk, vk = t_c + pos * step, p.vlow + fr[k] * rail
        r1.append((tk, vk))
        dv = plant[2] if plant and plant[0] == "receiver" and plant[1] == k else 0.0
        r2.append((tk, vk + dv * rail))
    return out, r1, r2, d_out


def synthetic_plot(p, fractions, plant=None, plant_edge=None) -> Plot:
    plant_edge = p.judged if plant_edge is None else plant_edge
    t_end = p.edges[1].t_start + p.half
    series = {"out": [(0.0, p.edges[0].knots[0][1])], "r1": [], "r2": []}
    for n, ep in enumerate(p.edges):
        o, r1, r2, _ = _edge(ep, p, fractions, plant if n == plant_edge else None)
        series["out"] += o
        series["r1"] += r1
        series["r2"] += r2
    start = {"r1": p.vlow if p.edges[0].rx_dir > 0 else p.vhigh}
    series["r1"].insert(0, (0.0, start["r1"]))
    series["r2"].insert(0, (0.0, start["r1"]))
    knots_t = sorted({k[0] for s in series.values() for k in s})
    t = np.union1d(np.linspace(0.0, t_end, 20001), [x for x in knots_t if x <= t_end])
    cols = {}
    for name, s in series.items():
        s = sorted(s)
        cols[name] = np.interp(t, [a for a, _ in s], [b for _, b in s])
    data = np.column_stack([t, np.zeros_like(t), cols["out"], cols["r1"], cols["out"], cols["r2"]])
    return Plot("synthetic", "Transient Analysis", NAMES, data)


def _plans(real):
    return [PB.plan_supply(real.ch, real.ws, 0, vi) for vi in range(len(real.ch.supplies))]


def test_synthetic_waveforms_without_a_plant_measure_zero(real):
    fr = list(real.ws.fractions)
    figs = [f for pts in _plans(real) for p in pts for f in PB.measure_point(p, synthetic_plot(p, fr), fr)]
    assert max(abs(f.deviation) for f in figs) < 1e-9
    assert PB.passed(PB.rows(figs, real.ch.supplies))


@pytest.mark.parametrize("verdict", PB.VERDICTS)
@pytest.mark.parametrize("sign", [1, -1])
def test_one_supply_just_past_the_limit_fails_while_the_others_pass(real, verdict, sign):
    fr = list(real.ws.fractions)
    plans = _plans(real)
    fi = len(fr) // 2 + 1
    for bad in range(len(plans)):
        figs = []
        for vi, pts in enumerate(plans):
            for n, p in enumerate(pts):
                dev = 0.0201 if vi == bad else 0.0199
                plant = (verdict, fi, sign * dev) if n == len(pts) - 1 else None
                figs += PB.measure_point(p, synthetic_plot(p, fr, plant), fr)
        rows = PB.rows(figs, real.ch.supplies)
        assert PB.passed(rows) is (verdict != "stored")      # the receiver verdict is reported, not gated
        for r in rows:
            if r["verdict"] != verdict:
                assert r["passed"] and r["worst"] < 1e-9
                continue
            vi = [k for k, v in enumerate(real.ch.supplies) if float(v) == r["supply"]][0]
            dev = 0.0201 if vi == bad else 0.0199
            assert r["worst"] == pytest.approx(dev, abs=1e-9)
            assert np.sign(r["signed"]) == sign
            assert r["passed"] is (vi != bad)
            p = plans[vi][-1]
            assert p.judged == 0 and p.edges[0].in_dir == -1     # the falling input edge, first in its run
            assert r["at"] == dict(arc=p.arc, supply=p.supply, slew=p.slew, load=p.load,
                                   edge=p.edges[0].out_edge, fraction=fr[fi])


def test_a_step_not_smaller_than_the_linear_part_fails(real):
    p = _pass2_plans(real)[0][0]
    p.c_extra_after = 0.4 * p.c_extra
    with pytest.raises(PB.PlaybackError, match="not smaller than its linear part"):
        p.extra_parts()
    with pytest.raises(PB.PlaybackError, match="not smaller than its linear part"):
        PB.render_deck(real.ch, 0, 0, [p])


def test_pass_2_without_c1_or_c2_fails(real):
    caps = {k: {"C1": 0.002} for k in [(0, 0, p.slew_index, p.load_index, p.edges[p.judged].out_edge)
                                        for p in _plans(real)[0]]}
    with pytest.raises(PB.PlaybackError, match="no pass-1 C2"):
        PB.plan_supply(real.ch, real.ws, 0, 0, caps)
    for k in caps:
        caps[k] = {"C1": 0.002, "C2": -0.001}
    with pytest.raises(PB.PlaybackError, match="C2 .*not positive"):
        PB.plan_supply(real.ch, real.ws, 0, 0, caps)


def test_an_output_that_did_not_settle_fails(real):
    fr = list(real.ws.fractions)
    p = _plans(real)[0][1]
    assert p.judged == 0 and p.edges[0].in_dir == -1
    pl = synthetic_plot(p, fr)
    k = int(np.searchsorted(pl.time, p.edges[1].t_start))        # the end of the judged edge's half
    pl.data[k - 2:k + 2, NAMES.index("v(rout2)")] = 0.5 * (p.vlow + p.vhigh)
    with pytest.raises(PB.PlaybackError, match="not settled"):
        PB.measure_point(p, pl, fr)


def test_a_plot_without_a_signal_fails(real):
    fr = list(real.ws.fractions)
    p = _plans(real)[0][0]
    pl = synthetic_plot(p, fr)
    pl.names = [n if n != "v(rout1)" else "v(other)" for n in pl.names]
    with pytest.raises(PB.PlaybackError, match="v\\(rout1\\)"):
        PB.measure_point(p, pl, fr)


# ---------------------------------------------------------------- the PWL and the sample

def test_edge_knots_extrapolate_both_ends():
    fr = [0.1, 0.5, 0.9]
    rise = PB.edge_knots(10.0, np.array([1.0, 2.0, 3.0]), fr, 0.0, 2.0, "rise")
    assert rise == [(10.75, 0.0), (11.0, 0.2), (12.0, 1.0), (13.0, 1.8), (13.25, 2.0)]
    fall = PB.edge_knots(10.0, np.array([3.0, 2.0, 1.0]), fr, 0.0, 2.0, "fall")
    assert fall == [(10.75, 2.0), (11.0, 1.8), (12.0, 1.0), (13.0, 0.2), (13.25, 0.0)]
    with pytest.raises(PB.PlaybackError):
        PB.edge_knots(10.0, np.array([1.0, 1.0, 3.0]), fr, 0.0, 2.0, "rise")


def test_sample_indices():
    ch = SimpleNamespace(slews=np.arange(1.0, 8.0), loads=np.arange(1.0, 8.0))
    assert PB.sample_indices(ch, 0.25) == ([0, 3, 6], [0, 3])
    assert PB.sample_indices(ch, 0.25 + 1e-9) == ([0, 3, 6], [1, 4])
    assert PB.sample_indices(ch, 7.0 / 4.0) == ([0, 3, 6], [6])
    with pytest.raises(PB.PlaybackError, match="cannot run"):
        PB.sample_indices(ch, 7.0 / 4.0 + 1e-9)


def test_deck_is_rendered_from_the_templates(real):
    every = PB.plan_supply(real.ch, real.ws, 0, 0)
    with pytest.raises(PB.PlaybackError, match="same input edge"):
        PB.render_deck(real.ch, 0, 0, every)                    # one deck, one first input edge
    pts = [p for p in every if p.edges[0].in_dir < 0]
    text = PB.render_deck(real.ch, 0, 0, pts)
    assert "${" not in text
    assert text.count("\ntran ") == len(pts)
    assert "VIN in 0 PWL(0 {va} {t0} {va} {t0+tr} {vb}" in text and f"va={decks.fmt(pts[0].vhigh)}" in text
    assert "VPLAY pout 0 PWL(" in text and "XR1 " in text and "XR2 " in text
    assert "\nVRX1 out rin1 0\n" in text and "\nVRX2 pout rin2 0\n" in text and "i(vrx1)" in text
    assert "\nVCX1 out cx1 0\nCX1 cx1 vgnd {cx}\n" in text and "\nCX2 pout vgnd {cx}\n" in text
    assert "\nBX1 cx1 vgnd I=ddt({csh}*max(v(cx1,vgnd)-{vth},0)+{csl}*min(v(cx1,vgnd)-{vth},0))\n" in text
    assert "\nBX2 pout vgnd I=ddt({csh}*max(v(pout,vgnd)-{vth},0)+{csl}*min(v(pout,vgnd)-{vth},0))\n" in text
    cs = real.ch.header.cap_scale_farad
    for p2 in [p for p in _pass2_plans(real)[0] if p.edges[0].in_dir > 0], pts:
        text = PB.render_deck(real.ch, 0, 0, p2)
        blocks = text.split("* playback point ")[1:]
        assert len(blocks) == len(p2)
        for p, b in zip(p2, blocks):
            above, below, vth = p.extra_by_level()
            cx, csh, csl = p.extra_parts()
            assert (cx + csh, cx + csl) == pytest.approx((above, below), rel=1e-12) and min(csh, csl) == 0
            for name, value in (("cx", cx * cs), ("csh", csh * cs), ("csl", csl * cs), ("vth", vth)):
                assert f"\nalterparam {name}={decks.fmt(value)}\n" in b


def test_no_input_knot_falls_at_the_end_of_a_transient(real):
    """Each transient ends at t0 + th (its half window); the input source holds its level until one
    ramp after that, so no knot of it lies at or a hair before the transient's last time point (one
    that rounding put 1e-21 s before it stopped ngspice with "Timestep too small" on
    lpflow_clkbufkapwr_8, extracted, tt, 2026-12-18)."""
    every = PB.plan_supply(real.ch, real.ws, 0, 0)
    for first in (+1, -1):
        pts = [p for p in every if p.edges[0].in_dir == first]
        text = PB.render_deck(real.ch, 0, 0, pts)
        vin = next(ln for ln in text.splitlines() if ln.startswith("VIN "))
        assert vin == "VIN in 0 PWL(0 {va} {t0} {va} {t0+tr} {vb} {t0+th+tr} {vb} {t0+th+2*tr} {va})"
        t0 = float(re.search(r"\bt0=(\S+)", text).group(1))
        for p, b in zip(pts, text.split("* playback point ")[1:]):
            tstop = float(re.search(r"\ntran \S+ (\S+) ", b).group(1))
            th = float(re.search(r"\nalterparam th=(\S+)", b).group(1))
            tr = float(re.search(r"\nalterparam tr=(\S+)", b).group(1))
            assert tstop == pytest.approx(t0 + th, rel=1e-9)
            knots = [0.0, t0, t0 + tr, t0 + th + tr, t0 + th + 2 * tr]
            assert min(abs(k - tstop) for k in knots) >= 0.99 * tr
