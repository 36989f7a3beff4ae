"""sweep: the tables and input capacitance made from stored crossing times and charges, on synthetic
characterisations whose values all differ (no ngspice run here; tests/test_job.py runs the real sweep)."""
from __future__ import annotations

import numpy as np
import pytest
from types import SimpleNamespace

from usable_droop import arcs as arcs_mod, kit as kitmod, sweep

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"


@pytest.fixture(scope="module")
def kitbits():
    k = kitmod.find_kit()
    lib = kitmod.corner_pairs(k)["tt"]
    return lib, kitmod.read_header(lib), kitmod.kit_cell(lib, CELL)


def synthetic(kitbits, charge_rise, charge_fall, supplies=(1.8, 1.6)):
    lib, h, kc = kitbits
    fr = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    S, I, J = len(supplies), 2, 3
    rng = np.arange(S * I * J, dtype=float).reshape(S, I, J)
    base = 0.01 + 0.001 * rng
    rise = base[..., None] + 0.002 * fr[None, None, None, :]          # times rise with the fraction
    fall = 2 * base[..., None] + 0.003 * (1 - fr)[None, None, None, :]  # times rise as the fraction falls
    arc = sweep.ArcCrossings("A", "Y", "negative_unate", "combinational", {"rise": rise, "fall": fall},
                             {"rise": np.asarray(charge_rise, float), "fall": np.asarray(charge_fall, float)})
    pg = {p: h.voltage_map[p] for p in kc.pg_pins}
    return sweep.Characterisation(
        cell=CELL, corner="tt", kind="plain", kit_lib=lib, header=h, kit_cell=kc,
        cell_arcs=arcs_mod.cell_arcs(kc), model_lib=None, netlist=None,
        subckt="", ports=[], pg_voltage=pg, rail="KAPWR", supplies=np.array(supplies), slews=np.array([0.01, 0.1]),
        loads=np.array([0.001, 0.01, 0.1]), library="tt", fractions=fr, arcs=[arc])


def test_tables_from_crossings(kitbits):
    q = np.full((2, 2, 3), 1e-15)
    ch = synthetic(kitbits, q, q)
    for vi in (0, 1):
        t = sweep.arc_tables(ch, ch.arcs[0], vi)
        c = ch.arcs[0].crossings
        # delay: the output at 50%; transition: 20% to 80% (rise), 80% to 20% (fall), derate 1
        np.testing.assert_allclose(t["cell_rise"].values, c["rise"][vi, :, :, 4])
        np.testing.assert_allclose(t["cell_fall"].values, c["fall"][vi, :, :, 4])
        np.testing.assert_allclose(t["rise_transition"].values, c["rise"][vi, :, :, 7] - c["rise"][vi, :, :, 1])
        np.testing.assert_allclose(t["fall_transition"].values, c["fall"][vi, :, :, 1] - c["fall"][vi, :, :, 7])
    # the two supplies give different tables: the supply index is honoured
    assert not np.allclose(sweep.arc_tables(ch, ch.arcs[0], 0)["cell_rise"].values,
                           sweep.arc_tables(ch, ch.arcs[0], 1)["cell_rise"].values)


@pytest.mark.parametrize("order", [1, -1])
def test_input_capacitance_is_the_median_on_unequal_inputs(kitbits, order):
    """Charges on the grid all differ; the median (not the least or the greatest) over the grid,
    rise and fall averaged, divided by the input swing, in library units; both orders of the values."""
    vals = np.array([1.0, 9.0, 2.0, 8.0, 3.0, 50.0])[::order] * 1e-15
    qr = np.stack([vals.reshape(2, 3), 2 * vals.reshape(2, 3)])
    qf = -qr  # the falling edge draws charge the other way
    ch = synthetic(kitbits, qr, qf)
    cap = sweep.input_capacitance(ch, 0)["A"]
    swing = ch.supplies[0]
    want = np.median(vals) / swing / ch.header.cap_scale_farad
    assert cap == pytest.approx(want, rel=1e-12)
    assert cap != pytest.approx(vals.max() / swing / ch.header.cap_scale_farad)
    assert cap != pytest.approx(vals.min() / swing / ch.header.cap_scale_farad)
    # at the second supply the charge doubled and the swing is the second supply
    assert sweep.input_capacitance(ch, 1)["A"] == pytest.approx(2 * np.median(vals) / ch.supplies[1]
                                                                / ch.header.cap_scale_farad, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_rise_and_fall_capacitance_are_each_edges_own_median(kitbits, order):
    """rise_capacitance from the rising input's charge, fall_capacitance from the falling input's, each the
    median over the grid (unequal values, both orders); the two edges differ, so a swap fails."""
    vals = np.array([1.0, 9.0, 2.0, 8.0, 3.0, 50.0])[::order] * 1e-15
    qr = np.stack([vals.reshape(2, 3), vals.reshape(2, 3)])
    qf = -3 * qr
    ch = synthetic(kitbits, qr, qf)
    rise, fall = sweep.input_capacitance_by_edge(ch, 0)["A"]
    unit = ch.supplies[0] * ch.header.cap_scale_farad
    assert rise == pytest.approx(np.median(vals) / unit, rel=1e-12)
    assert fall == pytest.approx(3 * np.median(vals) / unit, rel=1e-12)
    m = sweep.cell_model(ch, 0)
    assert m.edge_capacitance["A"] == (rise, fall)


def test_supplies_run_from_nominal_down_the_span():
    s = sweep.supplies(1.8, 5)
    assert s[0] == 1.8 and np.all(np.diff(s) < 0) and s.size == 5
    from usable_droop import config
    assert s[0] - s[-1] == pytest.approx(config.sweep()["supply_span_v"])


def test_grid_keeps_every_kit_point(kitbits):
    lib, h, kc = kitbits
    s_ax, l_ax = sweep.grid(kc.arcs[0], 1)
    for kt in kc.arcs[0].tables.values():
        assert all(np.isclose(s_ax, v).any() for v in kt.index_1)
        assert all(np.isclose(l_ax, v).any() for v in kt.index_2)
    assert s_ax.size == 2 * kc.arcs[0].tables["cell_rise"].index_1.size - 1


def test_rail_voltages_follow_the_swept_rail(kitbits):
    q = np.full((2, 2, 3), 1e-15)
    ch = synthetic(kitbits, q, q, supplies=(1.8, 1.6))
    v = sweep.rail_voltages(ch, 1)
    assert v["KAPWR"] == 1.6 and v["VPB"] == 1.6 and v["VNB"] == v["VGND"]
    assert v["VPWR"] == ch.pg_voltage["VPWR"]     # VPWR stays at the kit's voltage
    m = sweep.cell_model(ch, 1)
    assert m.supply == 1.6 and m.pg_voltage == v


@pytest.mark.parametrize("order", [1, -1])
def test_pin_limits_are_the_largest_slew_and_load_on_unequal_inputs(order):
    slews, loads = np.array([0.01, 1.5, 0.2, 0.05])[::order], np.array([0.0005, 0.3, 1.7, 0.02])[::order]
    assert sweep.pin_limits(slews, loads) == (1.5, 1.7)


def test_cell_model_writes_the_grid_ends_as_pin_limits(kitbits):
    q = np.full((2, 2, 3), 1e-15)
    ch = synthetic(kitbits, q, q)
    m = sweep.cell_model(ch, 0)
    assert (m.max_transition, m.max_capacitance) == (0.1, 0.1) and m.swept_rail == "KAPWR"
    assert m.power_down == {"Y": ch.kit_cell.power_down["Y"]}


@pytest.mark.parametrize("order", [1, -1])
def test_a_pin_with_several_arcs_gets_the_median_of_their_capacitances(kitbits, order):
    """Three arcs from pin A (several side values), unequal charges, both orders: the median arc's value."""
    ch = synthetic(kitbits, np.full((2, 2, 3), 1e-15), np.full((2, 2, 3), -1e-15))
    base = ch.arcs[0]
    arcs = []
    for k, scale in enumerate(np.array([1.0, 7.0, 2.0])[::order]):
        arcs.append(sweep.ArcCrossings("A", "Y", base.timing_sense, "combinational", base.crossings,
                                       {e: base.charge[e] * scale for e in ("rise", "fall")}, (("B", k % 2),),
                                       f"w{k}", f"c{k}"))
    ch.arcs = arcs
    one = 1e-15 / ch.supplies[0] / ch.header.cap_scale_farad
    assert sweep.input_capacitance(ch, 0)["A"] == pytest.approx(2.0 * one, rel=1e-12)


# --- the arc's probed drive (sweep.DriveFit) --------------------------------------------------------
def test_drive_fit_is_bilinear_on_a_table_whose_corners_all_differ_and_held_outside():
    """need and fastest at the four corners of two supplies, all different: the corners come back
    exactly, a point off the grid in both axes and in the last interval of supply is interpolated
    bilinearly in slew and load and linearly in supply, and a point beyond the grid is held at its end."""
    fit = sweep.DriveFit((1.8, 1.4), (0.1, 1.1), (0.01, 0.21),
                         (((1.0, 2.0), (3.0, 5.0)), ((2.0, 4.0), (7.0, 11.0))),
                         (((0.1, 0.2), (0.3, 0.4)), ((0.5, 0.6), (0.7, 0.9))))
    for vi, v in enumerate((1.8, 1.4)):
        for i, s in enumerate((0.1, 1.1)):
            for j, c in enumerate((0.01, 0.21)):
                assert fit.estimate(v, s, c) == pytest.approx((fit.need[vi][i][j], fit.fastest[vi][i][j]))
    # off the grid: slew 0.35 (x = 0.25), load 0.16 (y = 0.75), supply 1.5 (w = 0.75)
    def bil(t, x, y):
        return t[0][0] * (1 - x) * (1 - y) + t[1][0] * x * (1 - y) + t[0][1] * (1 - x) * y + t[1][1] * x * y
    want = [0.25 * bil(a[0], 0.25, 0.75) + 0.75 * bil(a[1], 0.25, 0.75) for a in (fit.need, fit.fastest)]
    assert fit.estimate(1.5, 0.35, 0.16) == pytest.approx(tuple(want))
    assert fit.estimate(2.0, 5.0, 1.0) == pytest.approx((5.0, 0.4))          # held at the nominal, largest corner
    assert fit.estimate(1.0, 0.0, 0.0) == pytest.approx((2.0, 0.5))          # held at the lowest, smallest corner


def test_drive_fit_point_takes_the_window_and_the_smaller_step():
    from usable_droop import config
    cfg = config.sweep()
    fit = sweep.DriveFit((1.8, 1.4), (0.1, 1.1), (0.01, 0.21),
                         (((1e-9, 1e-9), (1e-9, 1e-9)),) * 2, (((50e-12, 50e-12), (50e-12, 50e-12)),) * 2)
    d = SimpleNamespace(supply=1.8, ramp_factor=1 / 0.6, time_scale=1e-9)
    p = fit.point(d, 0.1, 0.01)
    assert p.half == pytest.approx(cfg["fit_window_factor"] * 1e-9)
    assert p.tmax == pytest.approx(min(2 * p.half / cfg["step_divisor"], 50e-12 / cfg["fit_steps_per_transition"]))
    slow = fit.point(d, 12.0, 0.01)           # a ramp longer than the need: the window covers it
    assert slow.half == pytest.approx(12.0 / 0.6 * 1e-9 + 2e-11)
