"""The study's predictors judged (usable_droop.study.compare, `usable-droop compare`): methods (a) and (b)
against method (c), the direct transient.

- The judgement on given numbers: the specification's bound (5% or 2 ps, whichever is larger) just past on
  each side, for each sign; one corner missing while the others pass; the worst case found in either
  order; H0's DC check at each of its two supplies; the committed method-(c) delays; a figure that is not
  a number fails.
- Method (a) on a side file under a constant supply and a ramp input gives back the stored crossing
  times (within a stated share of the bound).
- CI's sample of the unseen set, written afresh: side files of lpflow_clkinvkapwr_1 (plain netlist) built
  here at tt, ff and ss by `usable-droop run --checks kit` (the side file's own gates, unseen points and
  playback, run on CI's default job at tt and on the roster runs, not here); the first
  [study.caseset] ci_count cases of each corner's unseen set run by (a), (b) and (c); method (a)'s gate
  per corner, with every corner that misses on UNMET.md naming the cases; H0's DC check on the first
  [study.caseset] dc_count cases of each corner; the fresh method-(c) delays against the committed ones.
- Planted faults in copies: Vmin and Vmax swapped in H0 (caught by the DC check as a value) and the side
  file read with its supply axis reversed (caught by method (a)'s gate), each beside an unpatched copy
  on the same cases that passes.
- Refusals: no side file, a garbled reference file, a reference without a case.
"""
from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from usable_droop import config
from usable_droop.study import caseset, compare
from usable_droop.study.cases import load_cases, parse_case
from usable_droop.unmet import read_unmet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
FAULTS = ROOT / "tests" / "faults"
CORNERS = ("tt", "ff", "ss")
CELL = config.load()["study"]["monitor"]["stages"][0]
CS = config.load()["study"]["caseset"]
LIM = config.limits()


# --- the judgement on given numbers ----------------------------------------------------------------

def _case(cid="x", corner="tt"):
    return parse_case({"id": cid, "corner": corner, "stages": ["lpflow_clkinvkapwr_1"] * 3,
                       "input": {"edge": "rise", "slew_ns": 0.03}, "load_pf": 0.002,
                       "kapwr_dip": {"start_ns": 0.0, "rise_ns": 0.02, "width_ns": 0.05, "fall_ns": 0.02,
                                     "depth_v": 0.1}}, "t", "t")


def _row(cid, corner, c, a, b=None, cq=None, aq=None):
    return compare.case_row(_case(cid, corner), c, cq if cq is not None else 0.9 * c,
                            a, aq if aq is not None else 0.9 * c, b if b is not None else c, 0.1)


def test_bound_is_five_percent_or_two_ps_whichever_is_larger():
    assert compare.bound_ns(0.1) == pytest.approx(0.005)          # 5% of 100 ps
    assert compare.bound_ns(0.02) == pytest.approx(0.002)         # 5% of 20 ps is 1 ps: 2 ps stands
    assert compare.bound_ns(0.04) == pytest.approx(0.002)         # the crossing point
    assert LIM["unseen_rel"] == 0.05 and LIM["unseen_abs_ns"] == 0.002


@pytest.mark.parametrize("c", [0.1, 0.02])                        # the relative and the absolute term
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_gate_just_past_the_bound_on_each_side(c, sign, factor, passes):
    a = c + sign * factor * compare.bound_ns(c)
    v = compare.judge_corner([_row("one", "tt", c, a), _row("two", "tt", c, c)], "tt")
    assert v.passed is passes
    assert v.a_missed == ([] if passes else ["one"])
    assert v.a_worst_case == "one" and v.a_worst_ratio == pytest.approx(factor)


@pytest.mark.parametrize("failing", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_corner_misses_while_the_others_pass(failing, sign):
    rows = []
    for k in CORNERS:
        f = 1.001 if k == failing else 0.999
        rows += [_row(f"{k}.0", k, 0.1, 0.1 + sign * f * 0.005), _row(f"{k}.1", k, 0.1, 0.1)]
    for k in CORNERS:
        v = compare.judge_corner(rows, k)
        assert v.passed is (k != failing), (k, v)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_in_either_order(order):
    rows = [_row("small", "tt", 0.1, 0.102), _row("large", "tt", 0.1, 0.094)]
    v = compare.judge_corner(rows if order == 0 else rows[::-1], "tt")
    assert v.a_worst_case == "large" and v.a_worst_ratio == pytest.approx(1.2)
    assert v.a_worst_err_rel == pytest.approx(-0.06)
    assert v.a_share_within == 0.5
    b = compare.judge_corner([_row("p", "tt", 0.1, 0.1, b=0.101), _row("q", "tt", 0.1, 0.1, b=0.08)][::(1 if order else -1)], "tt")
    assert b.b_worst_ratio == pytest.approx(4.0) and b.b_worst_err_rel == pytest.approx(-0.2)
    assert b.passed                                 # (b) is reported, never gated


def test_dip_induced_change_median():
    rows = [_row("a", "tt", 0.11, 0.112, cq=0.1, aq=0.1),        # change 10 ps against 12 ps: +20%
            _row("b", "tt", 0.11, 0.109, cq=0.1, aq=0.1),        # 9 ps against 10 ps: -10%
            _row("c", "tt", 0.11, 0.115, cq=0.1, aq=0.1)]        # 15 ps against 10 ps: +50%
    assert compare.judge_corner(rows, "tt").change_median_err_rel == pytest.approx(0.2)


@pytest.mark.parametrize("key", ["a_ratio", "b_ratio", "a_err_rel"])
def test_a_figure_that_is_not_a_number_fails(key):
    r = _row("x", "tt", 0.1, 0.1)
    r[key] = math.nan
    with pytest.raises(ValueError, match=key):
        compare.judge_corner([r], "tt")
    with pytest.raises(ValueError, match="no case"):
        compare.judge_corner([r], "ff")


class _H0:
    """A table line: delay_at(v) = d_vmax + h0 (vmax - v)."""
    def __init__(self, d_vmax: float, h0: float):
        self.vmin, self.vmax, self.h0_ns_per_v, self.d = 1.4, 1.8, h0, d_vmax

    def delay_at(self, v):
        return self.d + self.h0_ns_per_v * (self.vmax - v)


def _dc_just_past(table: float, sign: int, factor: float) -> float:
    """A DC delay whose distance from `table` is `factor` times the bound at the DC delay itself."""
    rel, ab = LIM["unseen_rel"], LIM["unseen_abs_ns"]
    dc = table / (1 + sign * factor * rel)          # the relative term: |table - dc| = factor x rel x dc
    if rel * dc >= ab:
        return dc
    return table - sign * factor * ab                 # the absolute term


@pytest.mark.parametrize("line", [_H0(0.1, 0.25), _H0(0.012, 0.005)], ids=["relative term", "absolute term"])
@pytest.mark.parametrize("where", ["vmin", "vmax"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_dc_check_just_past_at_each_supply(line, where, sign, factor, passes):
    """One of the two supplies just past the bound while the other agrees exactly."""
    t_min, t_max = line.delay_at(1.4), line.delay_at(1.8)
    dc_min = _dc_just_past(t_min, sign, factor) if where == "vmin" else t_min
    dc_max = _dc_just_past(t_max, sign, factor) if where == "vmax" else t_max
    rows = compare.dc_rows(_case(), line, dc_min, dc_max)
    v = compare.judge_dc(rows)
    at = 1.4 if where == "vmin" else 1.8
    r = [x for x in rows if x["supply_v"] == at][0]
    assert r["ratio"] == pytest.approx(factor, rel=1e-6)
    assert v["passed"] is passes and v["worst_supply_v"] == at
    assert [x for x in rows if x["supply_v"] != at][0]["ratio"] == pytest.approx(0.0, abs=1e-9)


def test_dc_check_h0_from_the_pair():
    rows = compare.dc_rows(_case(), _H0(0.1, 0.25), 0.2, 0.1)
    assert rows[0]["h0_dc_ns_per_v"] == pytest.approx(0.25) and rows[0]["h0_table_ns_per_v"] == 0.25
    with pytest.raises(ValueError, match="no DC rows"):
        compare.judge_dc([])


@pytest.mark.parametrize("key", ["c_ns", "c_quiet_ns"])
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_reference_check_just_past(key, factor, passes):
    rel = CS["reference_rel"]
    r = _row("x", "tt", 0.1, 0.1, cq=0.09)
    ref = {"x": {"case": "x", "delay_ns": 0.1, "quiet_delay_ns": 0.09}}
    r[key] = r[key] * (1 + factor * rel)
    v = compare.reference_check([r], ref, rel)
    assert v["passed"] is passes and v["worst"] == f"x {key}"


def test_reference_file_round_trip_and_refusals(tmp_path):
    cases = [_case("x")]
    p = caseset.write_reference(tmp_path / "r.json", [{"case": "x", "delay_ns": 0.1, "quiet_delay_ns": 0.09}], "test")
    assert caseset.read_reference(p, cases)["x"]["delay_ns"] == 0.1
    with pytest.raises(caseset.CaseSetError, match="no reference delay"):
        caseset.read_reference(p, cases + [_case("y")])
    doc = json.loads(p.read_text())
    doc["rows"][0]["delay_ns"] = -1
    p.write_text(json.dumps(doc))
    with pytest.raises(caseset.CaseSetError, match="positive finite"):
        caseset.read_reference(p, cases)
    p.write_text(p.read_text()[:40])
    with pytest.raises(caseset.CaseSetError, match="cannot be read"):
        caseset.read_reference(p, cases)


# --- the committed case sets -----------------------------------------------------------------------

def test_unseen_sets_are_as_drawn_and_large_enough(side_files):
    """Each corner's sets are what caseset.draw gives for their seeds and the side file's axes; the unseen
    set has at least 40 cases, none of its slews or loads on a stored grid value, every supply a stage
    sees inside the stored axis."""
    from usable_droop.writers import sidefile as sf
    from usable_droop.study.cases import dump_cases
    for k, corner in enumerate(CORNERS):
        ax = caseset.axes_of(sf.read_sidefile(side_files / f"{CELL}__{corner}__plain.waveforms.json"))
        for name, seed, n in (("dev", CS["dev_seed"], CS["dev_count"]), ("unseen", CS["unseen_seed"], CS["count"])):
            path = CASES / f"{name}_{corner}.json"
            assert path.read_text() == dump_cases(caseset.draw(corner, n, seed + k, ax, name)), path
        cases = load_cases(CASES / f"unseen_{corner}.json")[0]
        assert len(cases) >= 40
        for c in cases:
            assert all(abs(c.input.slew_ns / g - 1) > CS["off_grid"] * 0.99 for g in ax.slews), c.id
            assert all(abs(c.load_pf / g - 1) > CS["off_grid"] * 0.99 for g in ax.loads), c.id
            assert ax.vnom - c.vnoise_v >= ax.vlow, c.id
        assert {c.input.edge for c in cases} == {"rise", "fall"}
        assert any(c.kapwr_dip and not c.vgnd_bump for c in cases) and any(c.vgnd_bump and not c.kapwr_dip for c in cases)


def test_committed_reference_covers_every_unseen_case():
    cases = [c for k in CORNERS for c in load_cases(CASES / f"unseen_{k}.json")[0]]
    ref = caseset.read_reference(CASES / "unseen.reference.json", cases)
    assert len(ref) == len(cases)


# --- runs ------------------------------------------------------------------------------------------

def _env(src: Path = ROOT / "src") -> dict:
    return dict(os.environ, PYTHONPATH=str(src), MPLBACKEND="Agg")


def _jobs() -> str:
    return str(len(os.sched_getaffinity(0)))


@pytest.fixture(scope="module")
def side_files(tmp_path_factory):
    """lpflow_clkinvkapwr_1's side file (plain netlist) at tt, ff and ss, in one folder."""
    base = tmp_path_factory.mktemp("side_files")
    all_ = base / "all"
    all_.mkdir()
    for corner in CORNERS:
        out = base / corner
        r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "run", "--cells", CELL, "--kind", "plain",
                            "--corner", corner, "--checks", "kit", "--jobs", _jobs(), "--quiet", "--out", str(out)],
                           capture_output=True, text=True, env=_env())
        side = out / "waveforms" / f"{CELL}__{corner}__plain.waveforms.json"
        assert side.is_file(), f"exit {r.returncode}\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}"
        shutil.copy(side, all_ / side.name)
    return all_


def _compare(src: Path, files: list[Path], waveforms: Path, out: Path, *extra: str) -> dict:
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "compare", *map(str, files), "--waveforms",
                        str(waveforms), "--out", str(out), "--jobs", _jobs(), "--quiet", *extra],
                       capture_output=True, text=True, env=_env(src), cwd=src.parent)
    summary = out / "summary.json"
    return {"rc": r.returncode, "stdout": r.stdout, "stderr": r.stderr,
            "summary": json.loads(summary.read_text()) if summary.is_file() else None}


@pytest.fixture(scope="module")
def sample(side_files, tmp_path_factory):
    """CI's sample of the unseen set, written afresh."""
    out = tmp_path_factory.mktemp("compare") / "out"
    r = _compare(ROOT / "src", [CASES / f"unseen_{k}.json" for k in CORNERS], side_files, out,
                 "--first", str(CS["ci_count"]), "--dc-count", str(CS["dc_count"]),
                 "--reference", str(CASES / "unseen.reference.json"))
    assert r["summary"] is not None, f"exit {r['rc']}\n{r['stdout'][-3000:]}\n{r['stderr'][-3000:]}"
    r["out"] = out
    return r


def test_sample_ran_every_case_and_wrote_its_files(sample):
    assert sample["rc"] == 0, sample["stderr"][-3000:]
    s, out = sample["summary"], sample["out"]
    assert [v["corner"] for v in s["corners"]] == list(CORNERS)
    assert all(v["cases"] == CS["ci_count"] for v in s["corners"])
    assert CS["ci_count"] >= 8
    for k in CORNERS:
        for m in ("a", "b"):
            png = out / f"hist_{m}_{k}.png"
            assert png.is_file() and png.stat().st_size > 1000, png
    lines = (out / "compare.csv").read_text().splitlines()
    assert len(lines) == 1 + 3 * CS["ci_count"]
    md = (out / "compare.md").read_text()
    for section in ("## Per corner", "## H0's DC check", "## Method (c) against the committed delays"):
        assert section in md
    assert md.splitlines()[0].startswith("# usable-droop compare: ")


def test_sample_reproduces_the_committed_method_c_delays(sample):
    ref = sample["summary"]["reference_check"]
    assert ref is not None and ref["passed"], ref


def test_h0_dc_check_ran_and_each_miss_is_on_unmet(sample):
    """H0's DC check (the specification's "H0 must agree with a separate pair of DC-supply runs") ran on the
    first cases of each corner, at both supplies; its verdict is its worst ratio against 1, and each case
    and supply that missed stands on UNMET.md's row for it (the full set's row names every one)."""
    s = sample["summary"]
    dc = s["dc_check"]
    assert dc is not None and len(s["dc_rows"]) == 2 * 3 * CS["dc_count"]
    assert dc["passed"] is all(r["ratio"] <= 1 for r in s["dc_rows"])
    assert dc["worst_ratio"] == max(r["ratio"] for r in s["dc_rows"])
    row = [r for r in read_unmet(ROOT / "UNMET.md") if r["item"].startswith("H0's DC check")]
    for r in s["dc_rows"]:
        if r["ratio"] > 1:
            assert row, "H0's DC check missed and is not on UNMET.md"
            part = [p for p in row[0]["measured"].split(";") if p.strip().startswith(f"{r['corner']} at {r['supply_v']:g} V:")]
            assert part and r["case"].split(".")[-1] in part[0], (r["case"], r["supply_v"], row[0]["measured"])


def test_method_a_gate_and_unmet(sample):
    """Each corner's verdict is its worst ratio against 1; a corner that misses stands on UNMET.md with
    every case of this sample that missed (the full set's row names them all)."""
    rows = read_unmet(ROOT / "UNMET.md")
    for v in sample["summary"]["corners"]:
        assert v["passed"] is (v["a_worst_ratio"] <= 1.0)
        if not v["passed"]:
            row = [r for r in rows if r["item"].startswith(f"method (a) at {v['corner']}")]
            assert row, f"method (a) at {v['corner']} missed and is not on UNMET.md"
            for cid in v["a_missed"]:
                assert cid in row[0]["measured"], (cid, row[0]["measured"])


def test_method_a_starts_no_transistor_level_run(side_files, tmp_path):
    """predict --method a with a PATH that has no ngspice still predicts (it reads only the side files)."""
    f = tmp_path / "one.json"
    f.write_text(json.dumps(json.loads((CASES / "fault_sample.json").read_text())[0]))
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    os.symlink(sys.executable, bin_ / "python3")
    env = dict(_env(), PATH=str(bin_))
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "predict", str(f), "--method", "a", "--waveforms",
                        str(side_files), "--json"], capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    assert json.loads(r.stdout)["delay_ns"] > 0


def test_stepping_gives_back_the_stored_times_under_a_constant_supply(side_files):
    """One stage, no noise, a ramp input at stored grid slews and loads: method (a)'s crossings against the
    stored ones, within a third of the bound (measured worst on this grid: 0.29 of it, at the largest slew)."""
    import tempfile
    from usable_droop.writers import sidefile as sf
    from usable_droop.study.predictors import Context, stored
    from usable_droop.study.predictors.transient import check_bounded, noisy_bench
    ws = sf.read_sidefile(side_files / f"{CELL}__tt__plain.waveforms.json")
    ctx = Context(Path(tempfile.mkdtemp()), waveforms=side_files)
    worst = 0.0
    for i in (0, 6, 12):
        for j in (0, 6, 12):
            for edge in ("rise", "fall"):
                c = parse_case({"id": "one", "corner": "tt", "stages": ["lpflow_clkinvkapwr_1"],
                                "input": {"edge": edge, "slew_ns": float(ws.slews[i])},
                                "load_pf": float(ws.loads[j])}, "t", "t")
                tm = check_bounded(c, ctx)
                chain = stored.chain_of_bench(c, noisy_bench(c, tm, float(ws.supplies[0])), tm)
                res, _ = stored.step_chain(c, stored.load_stages(c, ctx), chain)
                want = ws.arcs[0].edges["fall" if edge == "rise" else "rise"][0, i, j]
                worst = max(worst, float(np.max(np.abs(res[0].times - want))) / compare.bound_ns(abs(float(want[4]))))
    assert worst < 1 / 3, worst


def test_refused_without_side_files_and_with_a_bad_reference(tmp_path, side_files):
    empty = tmp_path / "empty"
    empty.mkdir()
    r = _compare(ROOT / "src", [CASES / "fault_sample.json"], empty, tmp_path / "o1")
    assert r["rc"] == 2 and "no side file" in r["stderr"] and "Traceback" not in r["stderr"], r["stderr"]
    bad = tmp_path / "ref.json"
    bad.write_text("{\"format\": ")
    r = _compare(ROOT / "src", [CASES / "fault_sample.json"], side_files, tmp_path / "o2", "--reference", str(bad))
    assert r["rc"] == 2 and "cannot be read" in r["stderr"], r["stderr"]
    r = _compare(ROOT / "src", [CASES / "fault_sample.json"], side_files, tmp_path / "o3", "--reference",
                 str(CASES / "unseen.reference.json"))
    assert r["rc"] == 2 and "no committed method-(c) delay for case(s) ['fault.tt.0'" in r["stderr"], r["stderr"]
    assert not (tmp_path / "o1").exists() and not (tmp_path / "o2").exists() and not (tmp_path / "o3").exists()


def test_predict_refuses_a_waveforms_folder_that_does_not_exist(tmp_path):
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "predict", str(CASES / "fault_sample.json"),
                        "--method", "a", "--waveforms", str(tmp_path / "nothere")], capture_output=True, text=True,
                       env=_env())
    assert r.returncode == 2 and "--waveforms" in r.stderr and "no such folder" in r.stderr, r.stderr
    assert "Traceback" not in r.stderr and r.stdout == ""


# --- planted faults ----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fault_runs(side_files, tmp_path_factory):
    """The fault sample (two cases at tt, copied from the development set: dev.tt.003 and dev.tt.006, on which
    the unpatched method (a) and H0's DC check pass) by an unpatched copy and by each patched copy, the DC
    check on the first."""
    base = tmp_path_factory.mktemp("study_faults")
    res = {}
    for name in ("baseline", "h0_vmin_vmax_swapped", "supply_axis_reversed"):
        work = base / name
        shutil.copytree(ROOT / "src", work / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        if name != "baseline":
            patch = FAULTS / f"{name}.patch"
            assert any("deliberate test bug" in ln.lower() for ln in patch.read_text().splitlines()[:5])
            r = subprocess.run(["git", "apply", str(patch)], cwd=work, capture_output=True, text=True)
            assert r.returncode == 0, r.stderr
        res[name] = _compare(work / "src", [CASES / "fault_sample.json"], side_files, work / "out", "--dc-count", "1")
    return res


def test_fault_baseline_passes(fault_runs):
    r = fault_runs["baseline"]
    assert r["rc"] == 0 and r["summary"]["passed"], (r["stderr"][-2000:], r["summary"] and r["summary"]["corners"])


def test_h0_swap_caught_by_the_dc_check(fault_runs):
    r, base = fault_runs["h0_vmin_vmax_swapped"], fault_runs["baseline"]
    assert r["rc"] == 0, r["stderr"][-2000:]
    dc = r["summary"]["dc_check"]
    assert not dc["passed"] and dc["worst_supply_v"] < 1.8 and dc["worst_ratio"] > 3, dc
    assert r["summary"]["rows"][0]["h0_ns_per_v"] < 0 < base["summary"]["rows"][0]["h0_ns_per_v"]
    assert r["summary"]["corners"][0]["passed"]          # method (a) does not use H0


def test_supply_axis_reversal_fails_method_a_gate(fault_runs):
    r = fault_runs["supply_axis_reversed"]
    assert r["rc"] == 0, r["stderr"][-2000:]
    v = r["summary"]["corners"][0]
    assert not v["passed"] and v["a_worst_ratio"] > 3, v
