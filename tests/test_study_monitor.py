"""The monitor's deck and measurement (usable_droop.study.monitor), without ngspice: the connections the
README lists, each read back from the rendered deck; the design refusals; the measurement of one cycle
on made-up waveforms whose crossings and levels are known; the slope of the charging-rate run."""
from __future__ import annotations

import re

import numpy as np
import pytest

from usable_droop import config
from usable_droop.kit import find_kit
from usable_droop.raw import Plot
from usable_droop.study import monitor as mon
from usable_droop.study.cases import Trapezoid


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def render(kit, tmp_path, **kw):
    design = kw.pop("design", mon.Design.from_config())
    run = mon.MonitorRun("t", kw.pop("corner", "tt"), design, kw.pop("clock", mon.Clock.single_edge()), **kw)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    text, vnom, line = mon.deck(run, kit, folder)
    return text, vnom


def lines(text: str) -> dict[str, list[str]]:
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^([XVC]\w+) (.*)$", text, re.M)}


def test_connections_as_the_readme_lists_them(kit, tmp_path):
    text, vnom = render(kit, tmp_path)
    ln = lines(text)
    m = config.load()["study"]["monitor"]
    assert ln["XMP1"][:5] == ["y", "ck", "kapwr", "y", "sky130_fd_pr__pfet_01v8"]
    assert ln["XMP2"][:5] == ["m", "d3", "y", "y", "sky130_fd_pr__pfet_01v8"]
    assert ln["XMP3"][:5] == ["x", "g", "m", "y", "sky130_fd_pr__pfet_01v8"]
    assert ln["XMN1"][:5] == ["x", "g", "vgnd", "vgnd", "sky130_fd_pr__nfet_01v8"]
    assert ln["XMP1"][5:] == [f"w={m['wp1_um']:g}", f"l={m['lp1_um']:g}"]
    assert ln["XMN1"][5:] == [f"w={m['wn1_um']:g}", f"l={m['ln1_um']:g}"]
    assert ln["CY"] == ["y", "vgnd", f"{m['cy_pf'] * 1e-12:.12g}"]
    assert ln["CX"] == ["x", "vgnd", f"{m['cx_pf'] * 1e-12:.12g}"]
    # nor2_1 ports A B VGND VNB VPB VPWR Y: CK and CTRL in, on the local rails, out on g
    assert ln["XNOR"] == ["ck", "ctrl", "vgnd", "vgnd", "kapwr", "kapwr", "g", "sky130_fd_sc_hd__nor2_1"]
    # lpflow_clkinvkapwr_1 ports A KAPWR VGND VNB VPB VPWR Y
    assert ln["XD1"] == ["g", "kapwr", "vgnd", "vgnd", "kapwr", "vpwr", "d1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"]
    assert ln["XD2"][0] == "d1" and ln["XD2"][6] == "d2"
    assert ln["XD3"][0] == "d2" and ln["XD3"][6] == "d3"
    assert ln["VCTRL"] == ["ctrl", "vgnd", "0"]
    assert ln["VPWR"] == ["vpwr", "0", f"{vnom:.12g}"]
    assert vnom == 1.8


def test_charging_rate_run_holds_mp2_on(kit, tmp_path):
    text, _ = render(kit, tmp_path, mp2_gate="vgnd", rate_at_s=(1.1e-9,))
    assert lines(text)["XMP2"][:4] == ["m", "vgnd", "y", "y"]


def test_corner_sets_temperature_rail_and_models(kit, tmp_path):
    text, vnom = render(kit, tmp_path, corner="ss")
    assert vnom == 1.6 and re.search(r"^\.temp 100$", text, re.M)
    text, vnom = render(kit, tmp_path, corner="ff")
    assert vnom == 1.95 and re.search(r"^\.temp -40$", text, re.M)


@pytest.mark.parametrize("stages, what", [
    (["lpflow_clkinvkapwr_1", "lpflow_clkinvkapwr_1"], "must invert"),
    (["lpflow_clkbufkapwr_2"] * 3, "must invert"),
    (["lpflow_clkinvkapwr_1", "lpflow_isobufsrc_1", "lpflow_clkinvkapwr_1"], "must be KAPWR cells"),
])
def test_delay_lines_refused(kit, tmp_path, stages, what):
    with pytest.raises(mon.MonitorError, match=what):
        render(kit, tmp_path, design=mon.Design.from_config(stages=stages))


def test_control_gate_must_be_a_nor(kit, tmp_path):
    d = mon.Design.from_config()
    from dataclasses import replace
    with pytest.raises(mon.MonitorError, match="must be a NOR"):
        render(kit, tmp_path, design=replace(d, control_gate="sky130_fd_sc_hd__lpflow_clkinvkapwr_1"))


def test_noise_refusals(kit, tmp_path):
    tr = Trapezoid(0.0, 0.02, 0.1, 0.02, 0.05)
    with pytest.raises(mon.MonitorError, match="not a cycle of the run"):
        render(kit, tmp_path, noise=mon.Noise(tr, tr, (1,)))
    deep = Trapezoid(0.0, 0.02, 0.1, 0.02, 0.9)
    with pytest.raises(mon.MonitorError, match="half the nominal rail"):
        render(kit, tmp_path, noise=mon.Noise(deep, None))
    with pytest.raises(mon.MonitorError, match="mp2_gate"):
        render(kit, tmp_path, mp2_gate="d2")


def test_noise_placed_from_each_cycle_edge(kit, tmp_path):
    clock = mon.Clock(1.0, 0.05, 1.0, 3)
    tr = Trapezoid(0.01, 0.02, 0.1, 0.03, 0.05)
    text, vnom = render(kit, tmp_path, clock=clock, noise=mon.Noise(tr, tr, (1,)))
    kap = [float(x) for x in re.search(r"^VKAPWR kapwr 0 PWL\((.*)\)$", text, re.M).group(1).split()]
    t, v = kap[0::2], kap[1::2]
    a = clock.t50(1) + 0.01e-9
    assert t[1:] == pytest.approx([a, a + 0.02e-9, a + 0.12e-9, a + 0.15e-9], abs=1e-16)
    assert v == pytest.approx([1.8, 1.8, 1.75, 1.75, 1.8])


def _plot(t, **waves) -> Plot:
    names = ["time"] + [f"v({k})" for k in waves]
    return Plot("t", "Transient Analysis", names, np.column_stack([t] + list(waves.values())))


def test_measure_one_cycle_on_known_waveforms():
    """Made-up waveforms: the clock crosses 0.9 V at 1.025 ns, the NOR output at 1.07 ns, the line's
    output at 1.16 ns; VX ramps linearly 0 -> 0.3 V between 1.07 and 1.16 ns, on to 0.35 V by 1.3 ns,
    and then holds; VY sits at 1.79 V with a dip to 1.78 V; VGND is 0."""
    t = np.arange(0, 2.0001e-9, 1e-12)
    ramp = lambda a, b, v0, v1: np.clip((t - a) / (b - a), 0, 1) * (v1 - v0) + v0  # noqa: E731
    ck = ramp(1.0e-9, 1.05e-9, 0, 1.8) - ramp(1.5e-9, 1.55e-9, 0, 1.8)
    g = ramp(1.06e-9, 1.08e-9, 1.8, 0) + ramp(1.55e-9, 1.57e-9, 0, 1.8)
    d3 = ramp(1.15e-9, 1.17e-9, 0, 1.8) - ramp(1.7e-9, 1.72e-9, 0, 1.8)
    x = ramp(1.07e-9, 1.16e-9, 0, 0.3) + ramp(1.16e-9, 1.3e-9, 0, 0.05) - ramp(1.6e-9, 1.62e-9, 0, 0.35)
    y = 1.79 - 0.01 * ((t > 1.1e-9) & (t < 1.2e-9))
    vg = np.zeros_like(t)
    run = mon.MonitorRun("m", "tt", mon.Design.from_config(), mon.Clock(1.0, 0.05, 1.0, 1))
    cyc, rates = mon.measure(_plot(t, ck=ck, g=g, d3=d3, x=x, y=y, vgnd=vg), run, 1.8, "d3")
    c = cyc[0]
    assert c.t_ck50 == pytest.approx(1.025e-9, abs=1e-15)
    assert c.t_g50 == pytest.approx(1.07e-9, abs=1e-15)
    assert c.t_line50 == pytest.approx(1.16e-9, abs=1e-15)
    assert c.window_ck_ps == pytest.approx(135.0, abs=1e-3)
    assert c.window_g_ps == pytest.approx(90.0, abs=1e-3)
    assert c.vx_v == pytest.approx(0.3)                  # at the end of the sampling window, 1.16 ns
    assert c.vx_held_v == pytest.approx(0.35)            # held, read at 1.48 ns
    assert c.vy_v == pytest.approx(1.79) and c.vy_min_v == pytest.approx(1.78)
    assert c.reset_vx_v == pytest.approx(0.0, abs=1e-12) and c.reset_line_v == pytest.approx(0.0, abs=1e-12)
    assert rates == []


def test_measure_refuses_a_window_past_the_read():
    t = np.arange(0, 2.0001e-9, 1e-12)
    ramp = lambda a, b, v0, v1: np.clip((t - a) / (b - a), 0, 1) * (v1 - v0) + v0  # noqa: E731
    ck = ramp(1.0e-9, 1.05e-9, 0, 1.8) - ramp(1.5e-9, 1.55e-9, 0, 1.8)
    g = ramp(1.06e-9, 1.08e-9, 1.8, 0)
    d3 = ramp(1.49e-9, 1.5e-9, 0, 1.8)                    # crosses after the read at 1.48 ns
    z = np.zeros_like(t)
    run = mon.MonitorRun("m", "tt", mon.Design.from_config(), mon.Clock(1.0, 0.05, 1.0, 1))
    from usable_droop.measurement import MeasureError
    with pytest.raises(MeasureError, match="after the sample is read"):
        mon.measure(_plot(t, ck=ck, g=g, d3=d3, x=z, y=z + 1.8, vgnd=z), run, 1.8, "d3")


def test_slope_of_a_known_line():
    t = np.arange(0, 1e-9, 1e-13)
    v = 3.5e9 * t + 0.1                                    # 3.5 mV/ps
    assert mon.slope(t, v, 0.5e-9) == pytest.approx(3.5e9, rel=1e-9)
    with pytest.raises(Exception, match="fewer than 5 points"):
        mon.slope(t[:3], v[:3], 0.5e-9)
