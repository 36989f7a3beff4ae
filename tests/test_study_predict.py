"""Method (c), the direct transient of a chain case, run in ngspice (usable_droop.study.predictors).

The delays are judged against OpenSTA with the project's own Liberty in tests/test_study_job.py (the
quiet chains); here the conventions: the output edge from the stages' senses, the noise placed from
the input's 50% crossing, the side inputs at their non-controlling values on the rails the README
names, a dip and a bump each slowing the chain, noise after the chain has switched changing nothing,
the amplitude limit, and the command line. Methods (a) and (b), chosen by the same call, are refused
without side files here; tests/test_study_compare.py runs them on side files built for the purpose.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
from dataclasses import replace

import pytest

from usable_droop.study import cases
from usable_droop.study.predictors import Context, PredictError, UnknownMethod, predict
from usable_droop.study.predictors.stored import NoSideFile

EXAMPLE = {"id": "example", "corner": "tt",
           "stages": ["lpflow_clkinvkapwr_1", "lpflow_clkinvkapwr_4", "lpflow_clkinvkapwr_1"],
           "input": {"edge": "rise", "slew_ns": 0.05}, "load_pf": 0.005,
           "kapwr_dip": {"start_ns": -0.05, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02, "depth_v": 0.1},
           "vgnd_bump": {"start_ns": -0.05, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02, "height_v": 0.1}}


def case(**changes) -> cases.ChainCase:
    d = json.loads(json.dumps(EXAMPLE))
    d.update(changes)
    return cases.parse_case(d, "test case", "t")


@pytest.fixture(scope="module")
def ctx(tmp_path_factory):
    return Context(tmp_path_factory.mktemp("predict"))


@pytest.fixture(scope="module")
def example(ctx):
    c = case()
    return predict(c, "c", ctx), predict(c.quiet(), "c", ctx)


def test_example_edges_and_order(example):
    noisy, quiet = example
    for p in (noisy, quiet):
        assert (p.in_edge, p.out_edge) == ("rise", "fall")       # three inverters
        assert p.stage_crossings_ns == sorted(p.stage_crossings_ns)
        assert p.stage_crossings_ns[-1] == p.delay_ns
        assert 0.03 < p.delay_ns < 1.0
    # a 100 mV dip with a 100 mV bump over the switching slows the chain, by well under a factor 2
    assert quiet.delay_ns < noisy.delay_ns < 1.5 * quiet.delay_ns


@pytest.mark.parametrize("which", ["kapwr_dip", "vgnd_bump"])
def test_dip_alone_and_bump_alone_each_move_the_delay(ctx, example, which):
    """Each trapezoid alone moves the delay by more than 0.5 ps. Its sign is not asserted: a dip alone
    made this chain about 2 ps faster when this test was written (its falling outputs start from the
    dipped rail, nearer the fixed half-rail level), which is part of what the study shows."""
    other = "vgnd_bump" if which == "kapwr_dip" else "kapwr_dip"
    p = predict(case(**{other: None}, id=f"only.{which}"), "c", ctx)
    assert abs(p.delay_ns - example[1].delay_ns) > 0.5e-3
    assert abs(p.delay_ns - example[0].delay_ns) > 0.5e-3


def test_noise_after_the_chain_has_switched_changes_nothing(ctx, example):
    late = {"start_ns": 1.0, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02}
    p = predict(case(id="late", kapwr_dip={**late, "depth_v": 0.1}, vgnd_bump={**late, "height_v": 0.1}), "c", ctx)
    assert p.delay_ns == pytest.approx(example[1].delay_ns, abs=1e-5)


def test_trapezoids_placed_from_the_input_50_percent_crossing(ctx, example):
    deck = (ctx.work / "example" / "chain.sp").read_text()
    t50 = float(re.search(r"50% crossing \(at (\S+) s\)", deck).group(1))
    kap = re.search(r"^VKAPWR kapwr 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    gnd = re.search(r"^VGND vgnd 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    vin = re.search(r"^VIN n0 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    kt, kv = [float(x) for x in kap[0::2]], [float(x) for x in kap[1::2]]
    gt, gv = [float(x) for x in gnd[0::2]], [float(x) for x in gnd[1::2]]
    it, iv = [float(x) for x in vin[0::2]], [float(x) for x in vin[1::2]]
    assert kt[1:] == pytest.approx([t50 - 0.05e-9, t50 - 0.03e-9, t50 + 0.07e-9, t50 + 0.09e-9], abs=1e-15)
    assert kv == pytest.approx([1.8, 1.8, 1.7, 1.7, 1.8])
    assert gt == kt and gv == pytest.approx([0, 0, 0.1, 0.1, 0])
    # the input ramp: 0-100% in slew / 0.6, centred on t50
    assert iv == pytest.approx([0, 0, 1.8])
    assert (it[1] + it[2]) / 2 == pytest.approx(t50, abs=1e-15)
    assert it[2] - it[1] == pytest.approx(0.05e-9 / 0.6, rel=1e-9)
    assert re.search(r"^CL n3 0 ", deck, re.M)                    # the load on the global ground


def test_side_inputs_and_wells(ctx):
    c = case(id="mixed", stages=["lpflow_clkbufkapwr_2", "lpflow_isobufsrc_1", "nor2_1", "lpflow_inputiso1p_1"],
             kapwr_dip=None, vgnd_bump=None)
    p = predict(c, "c", ctx)
    assert (p.in_edge, p.out_edge) == ("rise", "fall")           # buffer, AND-NOT, NOR, OR
    deck = (ctx.work / "mixed" / "chain.sp").read_text()
    lines = {m.group(1): m.group(2).split() for m in re.finditer(r"^(X\d) (.*)$", deck, re.M)}
    # clkbufkapwr_2: A KAPWR VGND VNB VPB VPWR X
    assert lines["X1"][:7] == ["n0", "kapwr", "vgnd", "vgnd", "kapwr", "vpwr", "n1"]
    # isobufsrc_1: A SLEEP VGND VNB VPB VPWR X; SLEEP held at 0 on the global ground, VPB on VPWR
    assert lines["X2"][:7] == ["n1", "0", "vgnd", "vgnd", "vpwr", "vpwr", "n2"]
    # nor2_1: A B VGND VNB VPB VPWR Y; B at 0
    assert lines["X3"][:7] == ["n2", "0", "vgnd", "vgnd", "vpwr", "vpwr", "n3"]
    # inputiso1p_1: A SLEEP VGND VNB VPB VPWR X; SLEEP at 0
    assert lines["X4"][:7] == ["n3", "0", "vgnd", "vgnd", "vpwr", "vpwr", "n4"]


def test_amplitude_of_half_the_rail_refused(ctx):
    c = case(id="deep", kapwr_dip={**EXAMPLE["kapwr_dip"], "depth_v": 0.9})
    with pytest.raises(PredictError, match="not under half the nominal rail"):
        predict(c, "c", ctx)


def test_methods_by_name(ctx, tmp_path):
    """a and b are chosen by name and read side files: none given, or an empty folder, is refused by name."""
    for m in ("a", "b"):
        with pytest.raises(NoSideFile, match="--waveforms"):
            predict(case(), m, ctx)
        with pytest.raises(NoSideFile, match="no side file for sky130_fd_sc_hd__lpflow_clkinvkapwr_1 at tt"):
            predict(case(), m, Context(ctx.work, waveforms=tmp_path))
    with pytest.raises(UnknownMethod, match="no predictor named"):
        predict(case(), "d", ctx)


def test_command_line_json_matches_the_call(tmp_path, example):
    f = tmp_path / "one.json"
    f.write_text(json.dumps(EXAMPLE))
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "predict", str(f), "--method", "c", "--json"],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    got = json.loads(r.stdout)
    assert got["case"] == "example" and got["method"] == "c" and got["out_edge"] == "fall"
    assert got["delay_ns"] == pytest.approx(example[0].delay_ns, rel=1e-9)
    # the list form gives a list, one entry per case
    f2 = tmp_path / "two.json"
    q = dict(EXAMPLE, id="quiet")
    q.pop("kapwr_dip"), q.pop("vgnd_bump")
    f2.write_text(json.dumps([EXAMPLE, q]))
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "predict", str(f2), "--method", "c"],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.strip().splitlines()
    assert [ln.split(":")[0] for ln in lines] == ["example", "quiet"]
    ns = [float(re.search(r"([\d.]+) ns$", ln).group(1)) for ln in lines]
    assert ns[0] == pytest.approx(example[0].delay_ns, abs=1e-6)
    assert ns[1] == pytest.approx(example[1].delay_ns, abs=1e-6)


def test_quiet_keeps_everything_else():
    c = case()
    q = c.quiet()
    assert q.kapwr_dip is None and q.vgnd_bump is None and not q.noisy
    assert replace(q, id=c.id, kapwr_dip=c.kapwr_dip, vgnd_bump=c.vgnd_bump) == c
