"""The sweep's units and how ngspice is driven: the model library's section in the deck, the result
file of a unit (written whole or not at all, read back only for the same inputs), the check that a
point's own input reached the run, the pool's stop, and what a run costs (RunStats)."""
from __future__ import annotations

import dataclasses
import io
import json
import os
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from usable_droop import config, decks, kit as K, runs, sweep
from usable_droop.raw import read_raw

CELL = config.load()["default_job"]["cell"]


# --- the model library's section -------------------------------------------------------------------
def test_model_section_is_the_library_section_with_absolute_includes():
    kit = K.find_kit()
    text = K.model_section(kit.model_lib, "tt")
    lines = kit.model_lib.read_text().splitlines()
    body = lines[lines.index(".lib tt") + 1:lines.index(".endl tt")]
    got = text.splitlines()
    assert len(got) == len(body)
    for mine, theirs in zip(got, body):
        if theirs.strip().startswith(".include"):
            name = theirs.split()[1].strip('"')
            assert mine == f'.include "{(kit.model_lib.parent / name).resolve()}"'
        else:
            assert mine == theirs
    assert K.model_section(kit.model_lib, "ss") != text


def _fake_library(tmp: Path, section_body: str) -> Path:
    (tmp / "sub").mkdir(parents=True, exist_ok=True)
    (tmp / "sub" / "a.spice").write_text(".param a=1\n.include \"b.spice\"\n")
    (tmp / "sub" / "b.spice").write_text(".param b=2\n")
    lib = tmp / "models.lib.spice"
    lib.write_text(f"* fake\n.lib tt\n{section_body}\n.endl tt\n")
    return lib


def test_model_section_refuses_an_absent_section_a_missing_include_and_a_nested_lib(tmp_path):
    lib = _fake_library(tmp_path / "ok", ".include sub/a.spice")
    assert K.model_section(lib, "tt").endswith(f'.include "{(lib.parent / "sub" / "a.spice").resolve()}"')
    with pytest.raises(K.KitError, match="no single section"):
        K.model_section(lib, "nocorner")
    with pytest.raises(K.KitError, match="does not exist"):
        K.model_section(_fake_library(tmp_path / "missing", ".include sub/none.spice"), "tt")
    with pytest.raises(K.KitError, match="nested .lib"):
        K.model_section(_fake_library(tmp_path / "nested", '.lib "other.lib" tt'), "tt")


def test_model_digest_follows_nested_includes(tmp_path):
    lib = _fake_library(tmp_path, ".include sub/a.spice")
    assert [f.name for f in K.model_files(lib, "tt")] == ["a.spice", "b.spice"]
    before = K.model_digest(lib, "tt")
    (tmp_path / "sub" / "b.spice").write_text(".param b=3\n")     # a file included by an included file
    K.model_digest.cache_clear()
    assert K.model_digest(lib, "tt") != before


RC_CELL = """* a deck that loads the models both ways and runs the cell once
{models}
.include "{netlist}"
VK kapwr 0 1.8
VG vgnd 0 0
VIN in 0 PWL(0 0 10p 0 60p 1.8 1n 1.8 1.05n 0)
CL out vgnd 5f
XDUT {ports} {subckt}
.control
set filetype=binary
set num_threads=1
tran 1p 2n 0 1p
write out.raw v(in) v(out) i(vin)
.endc
.end
"""


def test_section_lines_and_dot_lib_give_byte_identical_runs(tmp_path):
    """The reason for model_section: the same results as `.lib <library> tt`, at a fraction of the load
    time. Raw files compared byte for byte after their headers (which hold the date)."""
    from usable_droop import netlists
    kit = K.find_kit()
    net, subckt, ports = netlists.netlist(kit, CELL, "plain", tmp_path / "net")
    nodes = {"A": "in", "Y": "out", "KAPWR": "kapwr", "VPB": "kapwr", "VPWR": "kapwr", "VGND": "vgnd", "VNB": "vgnd"}
    port_line = " ".join(nodes[p] for p in ports)
    data, stats = [], []
    for name, models in (("lib", f'.lib "{kit.model_lib}" tt'), ("section", K.model_section(kit.model_lib, "tt"))):
        st = runs.RunStats()
        runs.run_deck(RC_CELL.format(models=models, netlist=net, ports=port_line, subckt=subckt), tmp_path / name, 1,
                      stats=st)
        buf = (tmp_path / name / "out.raw").read_bytes()
        data.append(buf[buf.index(b"Binary:\n"):])
        stats.append(st)
    assert data[0] == data[1]
    assert stats[1].cpu_s < stats[0].cpu_s / 3, (stats[0].cpu_s, stats[1].cpu_s)


# --- run statistics --------------------------------------------------------------------------------
def test_run_stats_hold_cpu_memory_and_the_transient_time(tmp_path):
    kit = K.find_kit()
    _, units = sweep.plan([sweep.Spec(kit, "tt", CELL, "plain", [1.8], [0.01, 0.1], [0.001, 0.01])], tmp_path)
    st = runs.RunStats()
    u = units[0]
    runs.run_deck(u.deck.text(sweep.first_points(u), "out.raw"), tmp_path / "one", 2 * len(u.points), stats=st)
    assert st.cpu_s > 0 and st.wall_s > 0
    assert 10_000 < st.maxrss_kb < 2_000_000          # an ngspice process, not this Python's
    # ngspice's transient analysis time is its own wall-clock figure (not CPU): within the run's wall time,
    # whatever the machine's load
    assert 0 < st.tran_s <= st.wall_s
    assert st.tran_points > 4 * 100


# --- a unit's result file --------------------------------------------------------------------------
@pytest.fixture(scope="module")
def small(tmp_path_factory):
    kit = K.find_kit()
    base = tmp_path_factory.mktemp("units")
    specs = [sweep.Spec(kit, "tt", CELL, "plain", [1.8, 1.6], [0.01, 0.1], [0.001, 0.01])]
    _, units = sweep.plan(specs, base)
    return dict(kit=kit, base=base, specs=specs, units=units, first=[sweep.run_unit(u) for u in units])


def test_a_unit_writes_its_result_whole_and_reads_it_back(small):
    u, first = small["units"][0], small["first"][0]
    assert not first.resumed and first.transients == 2 * len(u.points)     # one transient per input edge
    assert (Path(u.folder) / sweep.RESULT).is_file()
    assert not list(Path(u.folder).glob(".*.tmp"))
    again = sweep.run_unit(u)
    assert again.resumed
    for (a1, a2), (b1, b2) in zip(first.results, again.results):
        for a, b in ((a1, b1), (a2, b2)):
            assert np.array_equal(a.times, b.times) and a.charge == b.charge and a.t_in == b.t_in
    assert again.windows == first.windows


def test_raw_files_are_deleted_unless_kept(small, tmp_path):
    u = small["units"][0]
    assert not list(Path(u.folder).rglob("*.raw"))
    kept = dataclasses.replace(u, folder=str(tmp_path / "kept"), keep_raw=True)
    sweep.run_unit(kept)
    assert list(Path(kept.folder).rglob("*.raw"))


@pytest.mark.parametrize("change", ["deck", "inputs", "fractions"])
def test_a_changed_input_is_never_reused(small, change):
    u = small["units"][0]
    if change == "deck":
        other = dataclasses.replace(u, deck=dataclasses.replace(u.deck, temperature=u.deck.temperature + 1))
    elif change == "inputs":
        other = dataclasses.replace(u, digest_of_inputs=u.digest_of_inputs + "x")
    else:
        other = dataclasses.replace(u, fractions=[f + 0.0 for f in u.fractions[:-1]] + [0.85])
    assert sweep.unit_digest(other) != sweep.unit_digest(u)
    assert sweep.read_result(Path(u.folder), sweep.unit_digest(other)) is None


def test_the_digest_of_inputs_covers_the_netlist(small, tmp_path):
    _, units = sweep.plan(small["specs"], small["base"])
    assert units[0].digest_of_inputs == small["units"][0].digest_of_inputs
    net = Path(units[0].deck.netlist)
    assert net.read_bytes() and sweep._netlist_digest(net) in units[0].digest_of_inputs


def test_a_garbled_result_file_is_an_error_not_a_rerun(small, tmp_path):
    u = small["units"][1]
    copy = tmp_path / "copy"
    shutil.copytree(u.folder, copy)
    (copy / sweep.RESULT).write_text("{ not json")
    with pytest.raises(sweep.SweepError, match=str(copy / sweep.RESULT)):
        sweep.run_unit(dataclasses.replace(u, folder=str(copy)))
    doc = json.loads((Path(u.folder) / sweep.RESULT).read_text())
    del doc["windows"]
    (copy / sweep.RESULT).write_text(json.dumps(doc))
    with pytest.raises(sweep.SweepError, match="not a result file"):
        sweep.run_unit(dataclasses.replace(u, folder=str(copy)))


def test_the_points_input_must_reach_the_run(small, tmp_path):
    """A deck whose second point lacks its alter of the input runs that point with the first point's
    ramp: the measured input slew differs from the point's, and the unit stops with an error."""
    u = small["units"][0]
    pts = sweep.first_points(u)
    text = u.deck.text(pts, "out.raw")
    blocks = text.split("alter @vin[pwl]")
    assert len(blocks) == 2 * len(pts) + 1                   # one alter per input edge of each point
    slews = {p.slew for p in pts}
    k = next(i for i, p in enumerate(pts) if p.slew != pts[0].slew)
    lines = text.splitlines()
    alters = [i for i, ln in enumerate(lines) if ln.startswith("alter @vin[pwl]")]
    del lines[alters[2 * k]]                                 # point k's rising edge keeps the ramp before it
    pairs = sweep.point_plots(runs.run_deck("\n".join(lines) + "\n", tmp_path / "noalter", 2 * len(pts)))
    sweep.measure_point(u, pts[0], pairs[0])                 # the first point is its own
    with pytest.raises(sweep.SweepError, match="did not apply"):
        sweep.measure_point(u, pts[k], pairs[k])
    assert len(slews) > 1


# --- the sweep over specs: stop and resume -------------------------------------------------------
def test_stop_after_a_count_of_units_then_resume(small, tmp_path):
    specs = small["specs"]
    with pytest.raises(sweep.SweepStopped, match="after 1 units"):
        sweep.characterise_many(specs, tmp_path, jobs=1, stop_after=1)
    done = [p for p in tmp_path.rglob(sweep.RESULT) if not p.parent.name.startswith("probe")]
    assert len(done) == 1                       # and the arc's probes, which run before any unit
    ch = sweep.characterise_many(specs, tmp_path, jobs=1)[0]
    assert ch.stats["resumed"] == 1 and ch.stats["units"] == 2
    whole = sweep.characterise_many(specs, tmp_path / "whole", jobs=1)[0]
    for a, b in zip(ch.arcs, whole.arcs):
        for e in ("rise", "fall"):
            assert np.array_equal(a.crossings[e], b.crossings[e])
            assert np.array_equal(a.charge[e], b.charge[e])


# --- the pool --------------------------------------------------------------------------------------
def _touch_then_sleep(arg):
    folder, k = arg
    Path(folder, f"started{k}").write_text("")
    time.sleep(0.2)
    return k


@pytest.mark.parametrize("jobs", [1, 2])
def test_pool_stop_drops_the_tasks_not_finished(tmp_path, jobs):
    seen = []

    def on_done(k, r):
        seen.append(k)
        if len(seen) == 2:
            raise runs.Stop()

    with pytest.raises(runs.Stop):
        runs.pool_map(_touch_then_sleep, [(str(tmp_path), k) for k in range(12)], jobs, on_done)
    assert len(seen) == 2
    assert len(list(tmp_path.glob("started*"))) < 12


LONG_DECK = """* a long transient
V1 a 0 PWL(0 0 10p 1)
R1 a b 1k
C1 b 0 1p
.control
tran 0.1p 1u 0 0.1p
.endc
.end
"""


def _long_run(folder):
    runs.run_deck(LONG_DECK, Path(folder), 1)
    return 0


def _ngspice_under(pid: int) -> list[int]:
    out = subprocess.run(["ps", "-e", "-o", "pid=,ppid=,comm="], capture_output=True, text=True).stdout
    rows = [ln.split(None, 2) for ln in out.splitlines() if ln.strip()]
    children = {}
    for p, pp, comm in rows:
        children.setdefault(int(pp), []).append((int(p), comm.strip()))
    found, todo = [], [pid]
    while todo:
        for p, comm in children.get(todo.pop(), []):
            todo.append(p)
            if comm.startswith("ngspice"):
                found.append(p)
    return found


def test_stopping_the_pool_ends_the_ngspice_runs_of_its_workers(tmp_path):
    """Two workers each in a long ngspice run; a third task ends at once and its on_done stops the pool:
    no ngspice run is left under this process."""
    def on_done(k, r):
        deadline = time.monotonic() + 30
        while len(_ngspice_under(os.getpid())) < 2 and time.monotonic() < deadline:
            time.sleep(0.05)
        raise runs.Stop()

    tasks = [str(tmp_path / "a"), str(tmp_path / "b")]
    with pytest.raises(runs.Stop):
        runs.pool_map(_long_or_quick, [("long", tasks[0]), ("long", tasks[1]), ("quick", "")], 3, on_done)
    assert _ngspice_under(os.getpid()) == []


def _long_or_quick(arg):
    what, folder = arg
    if what == "long":
        return _long_run(folder)
    return 1


def test_progress_lines_count_units_and_estimate_what_is_left():
    buf = io.StringIO()
    p = runs.Progress(4, 40, "sweep", stream=buf)
    p.update(10, resumed=True)
    line = p.update(10, resumed=False)
    assert "2/4 units (1 read back)" in line and "20/40 points" in line and "transients/s" in line and "left" in line
    p.update(10, resumed=False)
    last = p.update(10, resumed=False)
    assert "4/4 units" in last and "left" not in last
    assert len(buf.getvalue().splitlines()) == 4


# --- worst and least values, on unequal inputs in both orders ---------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_summed_run_statistics_keep_the_greatest_peak_memory(order):
    from usable_droop.job import _sum_stats
    rows = [dict(units=1, cpu_s=1.0, tran_s=0.9, maxrss_kb=70_000), dict(units=2, cpu_s=3.0, tran_s=2.5, maxrss_kb=90_000),
            dict(units=1, cpu_s=2.0, tran_s=1.5, maxrss_kb=80_000)][::order]
    total = _sum_stats(rows)
    assert total["maxrss_kb"] == 90_000
    assert total["units"] == 4 and total["cpu_s"] == pytest.approx(6.0) and total["tran_s"] == pytest.approx(4.9)
    # a run whose peak was not measured leaves the whole figure unmeasured, never a smaller one
    rows[1] = dict(rows[1], maxrss_kb=None)
    assert _sum_stats(rows)["maxrss_kb"] is None


def test_peak_memory_is_ngspices_own_not_the_starting_processes(tmp_path):
    """A process started from Python keeps Python's peak in wait4's ru_maxrss; the figure is GNU time's,
    ngspice's own: with 400 MiB held by this process, a small run's peak stays far below it."""
    assert runs.gnu_time(), "GNU time is needed to measure a run's peak memory (.ci/run installs it)"
    ballast = bytearray(400 * 2**20)
    ballast[::4096] = b"x" * len(ballast[::4096])        # touched: resident
    st = runs.RunStats()
    runs.run_deck(RC_PLAIN, tmp_path, 1, stats=st)
    assert st.maxrss_kb is not None and 1_000 < st.maxrss_kb < 100 * 1024, st.maxrss_kb
    del ballast


RC_PLAIN = """* an RC low-pass
V1 a 0 PWL(0 0 10p 1 1 1)
R1 a b 1k
C1 b 0 0.1p
.control
set filetype=binary
tran 2p 2n 0 2p
write out.raw v(a) v(b)
.endc
.end
"""


def _ramp_unit(tmp_path):
    kit = K.find_kit()
    _, units = sweep.plan([sweep.Spec(kit, "tt", CELL, "plain", [1.8], [0.01, 0.1], [0.001, 0.01])], tmp_path)
    return units[0]


@pytest.mark.parametrize("factor,ok", [(1 + 0.5e-6, True), (1 - 0.5e-6, True), (1 + 2e-6, False), (1 - 2e-6, False)])
def test_input_ramp_check_just_inside_and_just_past_its_tolerance(tmp_path, factor, ok):
    """check_input_ramp accepts a ramp whose measured slew is within 1e-6 of the point's, on either
    side, and refuses one just past it, on either side."""
    u = _ramp_unit(tmp_path)
    p = sweep.first_points(u)[0]
    ramp = u.deck.ramp(p) * factor
    t = np.linspace(0, 2 * p.half, 4001)
    t = np.unique(np.concatenate([t, [u.deck.t0, u.deck.t0 + ramp]]))
    vin = np.interp(t, [0, u.deck.t0, u.deck.t0 + ramp, 1], [0, 0, u.deck.input_swing(), u.deck.input_swing()])
    vfall = u.deck.input_swing() - vin                      # the falling edge's own transient
    if ok:
        sweep.check_input_ramp(u, p, t, vin)
        sweep.check_input_ramp(u, p, t, vfall, -1)
    else:
        with pytest.raises(sweep.SweepError, match="did not apply"):
            sweep.check_input_ramp(u, p, t, vin)
        with pytest.raises(sweep.SweepError, match="did not apply"):
            sweep.check_input_ramp(u, p, t, vfall, -1)


# --- the published library against the checked candidate -----------------------------------------
def test_published_library_must_hold_the_kept_arcs_with_the_candidates_tables(tmp_path):
    """job._same_tables: the same file passes; a file without the kept arc, or whose table differs
    in one entry, fails."""
    import copy
    from liberty_models import INV, kit_header, kit_model
    from usable_droop.job import _same_tables
    from usable_droop.tables import Table
    from usable_droop.writers.liberty import write_liberty
    h = kit_header()
    m = kit_model(INV)
    cand = write_liberty([m], h, tmp_path / "cand.lib", "cand")
    _same_tables(cand, cand, INV, ["A->Y"])
    empty = copy.deepcopy(m)
    empty.arcs = []
    with pytest.raises(RuntimeError, match="holds arcs"):
        _same_tables(write_liberty([empty], h, tmp_path / "empty.lib", "empty"), cand, INV, ["A->Y"])
    with pytest.raises(RuntimeError, match="holds arcs"):
        _same_tables(cand, cand, INV, [])
    other = copy.deepcopy(m)
    t = other.arcs[0].tables["cell_fall"]
    v = t.values.copy()
    v[-1, -1] *= 1.001
    other.arcs[0].tables["cell_fall"] = Table(t.index_1, t.index_2, v)
    with pytest.raises(RuntimeError, match="cell_fall differs"):
        _same_tables(write_liberty([other], h, tmp_path / "other.lib", "other"), cand, INV, ["A->Y"])


@pytest.mark.parametrize("order", [1, -1])
def test_one_arc_missing_one_gate_is_left_out_and_the_other_published(order):
    """Two arcs, every gate passed but one gate of one arc: only that arc is left out, with that gate;
    in both orders of the arcs and of the gates."""
    from usable_droop.job import Gate, arcs_to_publish
    arcs = ["A->X", "SLEEP->X"][::order]
    gates = [Gate("kit median", "A->X cell_rise", "9.9%", "10%", True, ["A->X"]),
             Gate("unseen points", "SLEEP->X cell_fall", "ratio 1.001", "5% or 2 ps", False, ["SLEEP->X"]),
             Gate("timed path", "A->X, SLEEP->X chain", "+1%", "10%", True, ["A->X", "SLEEP->X"]),
             Gate("kit median", "SLEEP->X cell_rise", "9.9%", "10%", True, ["SLEEP->X"])][::order]
    keep, missed = arcs_to_publish(arcs, gates)
    assert keep == ["A->X"]
    assert list(missed) == ["SLEEP->X"] and [g.name for g in missed["SLEEP->X"]] == ["unseen points"]
    # a gate of both arcs that fails leaves both out
    both = gates + [Gate("timed path", "chain, input fall", "-11%", "10%", False, ["A->X", "SLEEP->X"])]
    keep, missed = arcs_to_publish(arcs, both)
    assert keep == [] and set(missed) == {"A->X", "SLEEP->X"}
    with pytest.raises(RuntimeError, match="judges arcs"):
        arcs_to_publish(arcs, gates + [Gate("playback", "B->X", "1%", "2%", True, ["B->X"])])
    with pytest.raises(RuntimeError, match="judges arcs"):
        arcs_to_publish(arcs, gates + [Gate("playback", "?", "1%", "2%", True, [])])


def test_a_point_whose_step_is_coarse_for_its_output_runs_again_finer(small, tmp_path, monkeypatch):
    """With a first step of half window / 20, the unit runs the points again whose output transition
    spans fewer than min_steps_per_transition steps, at that transition / steps_per_transition; the
    steps it ends with each satisfy the check, and the re-runs are counted."""
    u = dataclasses.replace(small["units"][0], folder=str(tmp_path / "coarse"))
    coarse = [dataclasses.replace(p, tmax=p.half / 20) for p in sweep.first_points(u)]
    monkeypatch.setattr(sweep, "first_points", lambda unit: [dataclasses.replace(p) for p in coarse])
    res = sweep.run_unit(u)
    cfg = config.sweep()
    assert res.attempts >= 2 and res.transients > len(u.points)
    finer = 0
    for (half, tmax), p, edges in zip(res.windows, coarse, res.results):
        fastest = min(sweep.transition_of(u, e) for e in edges)
        assert fastest >= cfg["min_steps_per_transition"] * tmax, (p, tmax, fastest)
        finer += tmax < p.tmax
    assert finer >= 1


def test_the_window_of_a_rerun_is_cut_to_what_its_edges_need(small):
    """settled_half: for each edge (its own transient, its input edge at t0), from t0 to the output's last
    stored crossing plus 1.5 times the span of the crossings; the longer decides (either order); never
    under the ramp plus 0.2 ns, never over the window the point had."""
    from usable_droop.measurement import Edge
    u = small["units"][0]
    d = u.deck
    p = decks.PointSpec(0.01, 0.01, 4e-9, 1e-12)
    fr = np.asarray(u.fractions)
    rise = Edge(+1, -1, d.t0 + 1e-11, (1 - fr) * 100e-12, 0.0)                 # span 80 ps, last at 90 ps
    fall = Edge(-1, +1, d.t0 + 1e-11, fr * 300e-12, 0.0)                       # span 240 ps, last at 270 ps
    want = 1e-11 + 270e-12 + 1.5 * 240e-12
    assert sweep.settled_half(d, p, (rise, fall)) == pytest.approx(want)
    rise2 = Edge(+1, -1, d.t0 + 1e-11, (1 - fr) * 300e-12, 0.0)
    fall2 = Edge(-1, +1, d.t0 + 1e-11, fr * 100e-12, 0.0)
    assert sweep.settled_half(d, p, (rise2, fall2)) == pytest.approx(want)
    tiny = Edge(+1, -1, d.t0, (1 - fr) * 1e-12, 0.0)
    assert sweep.settled_half(d, p, (tiny, tiny)) == pytest.approx(d.ramp(p) + 2e-10)
    huge = Edge(+1, -1, d.t0, (1 - fr) * 1e-8, 0.0)
    assert sweep.settled_half(d, p, (huge, huge)) == p.half
