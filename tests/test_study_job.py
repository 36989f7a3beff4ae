"""The study's fixed CI sample, written afresh on every run: `usable-droop monitor --sample ci` (three
dips at tt and one at ss, at the paper's start and width; project.toml [study.ci]), with its CSV, its
figures, its report and its two checks:

- the quiet chains of tests/cases/study/quiet_chains.json timed by OpenSTA on the project's tt Liberty
  against method (c), within the specification's 10% (a case whose stage has no Liberty arc must stand
  on UNMET.md);
- dVX against the independent estimate (delay change of the line alone by method c, times CX's charging
  rate from a separate quiet run with MP2 held on): within a factor of 2 and of the same sign.

Each figure of the report is compared here with a second, independent measurement: the quiet window
with the line's delay by method (c), the dVX-per-ps sensitivity with the charging rate of the separate
run, dVX with the estimate (above), method (c)'s quiet delays with OpenSTA (above).
"""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from usable_droop import config
from usable_droop.study import job as sj
from usable_droop.unmet import read_unmet

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    out = tmp_path_factory.mktemp("study")
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "monitor", "--sample", "ci", "--out", str(out),
                        "--jobs", "2"], capture_output=True, text=True, timeout=1200)
    assert r.returncode == 0, r.stderr[-3000:]
    return out, json.loads((out / "summary.json").read_text()), r.stdout


def test_report_sections(study):
    out, s, stdout = study
    text = (out / "study.md").read_text()
    assert stdout.strip() == text.strip()
    for head in ("## Verdict", "## The monitor", "## dVX against Vnoise", "## The independent estimate of dVX",
                 "## Quiet chains: OpenSTA on the project's tt Liberty against method (c)",
                 "## The paper's 1 GHz stimulus", "## Time per method-(c) prediction", "## Not built or not run"):
        assert head in text
    assert "Run: usable-droop monitor --sample ci" in text
    assert s["sample"] == "ci" and s["corners"] == ["tt", "ss"]


def test_csv_read_by_pandas(study):
    out, s, _ = study
    df = pd.read_csv(out / "dvx.csv")
    ci = config.load()["study"]["ci"]
    sw = config.load()["study"]["sweep"]
    assert sorted(df[df.corner == "tt"].dip_v) == sorted(ci["tt_amplitude_v"])
    assert sorted(df[df.corner == "ss"].dip_v) == sorted(ci["ss_amplitude_v"])
    assert (df.dip_v == df.bump_v).all() and (df["mode"] == "dip+bump").all()
    assert (df.start_ns == sw["paper_start_ns"]).all() and (df.width_ns == sw["paper_width_ns"]).all()
    assert df.vnoise_v.tolist() == pytest.approx((df.dip_v + df.bump_v).tolist())
    assert df.dvx_v.tolist() == pytest.approx((df.vx_v - df.vx_quiet_v).tolist())
    assert df.dvx_held_v.tolist() == pytest.approx((df.vx_held_v - df.vx_held_quiet_v).tolist())
    assert df.run.str.startswith("usable-droop monitor --sample ci").all()
    # dVX is positive and grows with Vnoise at tt (the paper's Figure 2 at one corner)
    tt = df[df.corner == "tt"].sort_values("vnoise_v")
    assert (tt.dvx_v > 0.005).all()
    assert tt.dvx_v.is_monotonic_increasing
    for c in s["corners"]:
        q = s["quiet"][c]
        assert (df[df.corner == c].vx_quiet_v == q["vx_v"]).all()


def test_figures_written_and_named(study):
    out, s, _ = study
    assert s["figures"] == ["dvx_tt.png", "dvx_ss.png", "dvx_corners.png"]
    for f in s["figures"]:
        data = (out / f).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 10_000


def test_dvx_check_passes_on_the_sample(study):
    _, s, _ = study
    v = s["dvx_check"]
    assert v["passed"], v
    assert v["corners"]["tt"]["judged"] == 3 and v["corners"]["ss"]["judged"] == 1
    for c in ("tt", "ss"):
        assert 0.5 < v["corners"][c]["worst_ratio"] < 2


def test_quiet_chains_against_opensta(study):
    _, s, _ = study
    rows = {r["case"]: r for r in s["quiet_chains"]}
    assert set(rows) == {"tt.example.rise", "tt.example.fall", "tt.monitor_line", "tt.mixed", "tt.clkbuf8",
                         "tt.isobufsrckapwr16"}
    for cid, r in rows.items():
        if cid == "tt.isobufsrckapwr16":
            assert r["status"] == "no_liberty"
            continue
        assert r["status"] == "passed", r
        assert abs(r["rel_error"]) <= config.limits()["timed_path_rel"]
        assert r["sta_out_edge"] == r["spice_out_edge"]
    # the case that could not be timed stands on UNMET.md by name
    items = " ".join(row["item"] for row in read_unmet(REPO / "UNMET.md"))
    assert "tt.isobufsrckapwr16" in items


def test_quiet_window_against_the_line_alone(study):
    """The monitor's quiet window (NOR output to line output) against the line's delay by method (c)
    on the line alone: within 15%, which a factor of 2 or a swapped edge would break."""
    _, s, _ = study
    for c in s["corners"]:
        q = s["quiet"][c]
        assert q["window_g_ps"] == pytest.approx(q["line_quiet_delay_ps"], rel=0.15)
        assert q["window_ck_ps"] > q["window_g_ps"] > 0


def test_sensitivity_against_the_charging_rate(study):
    """dVX per ps of window change (a fit over the sample's runs) against CX's charging rate in the
    separate quiet run with MP2 held on: within a factor of 2."""
    _, s, _ = study
    for c in s["corners"]:
        assert 0.5 < s["sensitivity"][c]["mv_per_ps"] / s["quiet"][c]["rate_mv_per_ps"] < 2


def test_vx_range_holds_every_run(study):
    out, s, _ = study
    df = pd.read_csv(out / "dvx.csv")
    for c in s["corners"]:
        d = df[df.corner == c]
        r = s["vx_range"][c]
        both = list(d.vx_v) + list(d.vx_held_v) + [d.vx_quiet_v.iloc[0], d.vx_held_quiet_v.iloc[0]]
        assert r["vx_min_v"] == min(both) and r["vx_max_v"] == max(both)
        # the held sample is the later reading of the same charge: it is the greater in every run
        assert (d.vx_held_v > d.vx_v).all() and d.vx_held_quiet_v.iloc[0] > d.vx_quiet_v.iloc[0]
        assert r["outside"] == []
        assert r["vx_max_v"] < r["vy_min_v"] - r["headroom_v"]


def test_method_c_time_reported(study):
    _, s, _ = study
    t = s["method_c_time"]
    assert t["runs"] == 4 + 2 + 6           # the line: 4 noisy + 2 quiet; the six quiet chains
    assert 0 < t["median_cpu_s"] < 30


def test_noisy_chain_case_refused_by_the_opensta_check(tmp_path):
    f = tmp_path / "noisy.json"
    f.write_text(json.dumps([{"id": "n", "corner": "tt", "stages": ["lpflow_clkinvkapwr_1"],
                              "input": {"edge": "rise", "slew_ns": 0.05}, "load_pf": 0.005,
                              "kapwr_dip": {"start_ns": 0, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02,
                                            "depth_v": 0.1}}]))
    from usable_droop.commands import Refusal
    with pytest.raises(Refusal, match="carries noise"):
        sj.run_study(sj.StudyRequest(out=tmp_path / "o", sample="ci", corners=("tt",), chains=f))
    assert not (tmp_path / "o").exists()


def _quiet_example():
    from usable_droop.study import cases
    return cases.parse_cases(json.dumps({"id": "q", "corner": "tt", "stages": ["lpflow_clkinvkapwr_1"],
                                         "input": {"edge": "rise", "slew_ns": 0.05}, "load_pf": 0.005}))[0][0]


def test_opensta_check_without_its_liberty_fails(tmp_path):
    from usable_droop.checks.timed_path import TimedPathError
    from usable_droop.study import sta_check
    with pytest.raises(TimedPathError, match="no Liberty"):
        sta_check.check_case(_quiet_example(), 0.05, "fall", tmp_path, tmp_path / "w")


def test_opensta_check_with_a_garbled_liberty_fails(tmp_path):
    from usable_droop.checks.timed_path import TimedPathError
    from usable_droop.study import sta_check
    cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
    src = sta_check.liberty_path(sta_check.LIBS, cell).read_text()
    sta_check.liberty_path(tmp_path, cell).write_text(src[: len(src) // 2])      # truncated
    with pytest.raises(TimedPathError, match="cannot be read"):
        sta_check.check_case(_quiet_example(), 0.05, "fall", tmp_path, tmp_path / "w")


def test_opensta_check_just_past_the_limit_fails(tmp_path):
    """The same quiet chain judged against a method-(c) delay placed just past the 10% limit on each
    side of OpenSTA's figure fails; just inside it passes."""
    from usable_droop.study import sta_check
    c = _quiet_example()
    sta = sta_check.sta_delay(c, sta_check.LIBS, tmp_path / "sta")["arrival_ns"]
    lim = config.limits()["timed_path_rel"]
    for spice, ok in ((sta / (1 + lim * 1.0001), False), (sta / (1 + lim * 0.9999), True),
                      (sta / (1 - lim * 1.0001), False), (sta / (1 - lim * 0.9999), True)):
        r = sta_check.check_case(c, spice, "fall", sta_check.LIBS, tmp_path / f"w{spice}")
        assert r["passed"] is ok and r["status"] == ("passed" if ok else "failed"), (spice, r)
    # the wrong output edge fails at any delay
    assert not sta_check.check_case(c, sta, "rise", sta_check.LIBS, tmp_path / "edge")["passed"]
