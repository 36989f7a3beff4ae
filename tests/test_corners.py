"""Corners ff and ss, and the kit's lower-supply Liberty files of each as extra libraries: which files
they are, the bench of one (its own grid, every rail at its supply, its one supply), H0 between two
supplies, and a single library just past a gate's limit left out while the other libraries of the same
corner pass."""
from __future__ import annotations

import shutil
from pathlib import Path

import numpy as np
import pytest

from usable_droop import config, job, kit as kitmod, sweep
from usable_droop.checks import h0
from usable_droop.tables import Table, refine_axis


@pytest.fixture(scope="module")
def the_kit():
    return kitmod.find_kit()


# ---------------------------------------------------------------- which files

def test_lower_supply_files_of_each_corner(the_kit):
    got = {c: list(kitmod.lower_supply_libs(the_kit, c)) for c in ("tt", "ff", "ss")}
    assert got == {"tt": [], "ff": ["ff_n40C_1v76", "ff_n40C_1v65", "ff_n40C_1v56"], "ss": ["ss_100C_1v40"]}
    for c, names in got.items():
        for n in names:
            p = kitmod.lower_supply_libs(the_kit, c)[n]
            assert p.name == f"{kitmod.LIBRARY}__{n}.lib"
            assert kitmod.read_header(p).nom_voltage == pytest.approx(kitmod.name_voltage(n))
            # the same process corner and temperature as the corner's own file
            own = kitmod.read_header(kitmod.corner_pairs(the_kit)[c])
            assert kitmod.read_header(p).temperature == own.temperature
            assert kitmod.read_header(p).nom_process == own.nom_process


def _fake_kit(tmp_path: Path, the_kit, extra: dict[str, str]) -> kitmod.Kit:
    """A copy of the kit's folders this code reads (links), its lib folder holding the corner's own files
    and the files in `extra` (name -> text)."""
    root = tmp_path / the_kit.name
    for rel in ("libs.tech/openlane", "libs.tech/combined", "libs.ref/sky130_fd_sc_hd/spice"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).symlink_to(the_kit.root / rel)
    lib = root / "libs.ref" / kitmod.LIBRARY / "lib"
    lib.mkdir(parents=True)
    for p in kitmod.corner_pairs(the_kit).values():
        (lib / p.name).symlink_to(p)
    for name, text in extra.items():
        (lib / name).write_text(text)
    return kitmod.Kit(root, the_kit.name)


def test_a_suffixed_file_is_not_a_lower_supply_library(tmp_path, the_kit):
    ff = kitmod.corner_pairs(the_kit)["ff"]
    low = kitmod.lower_supply_libs(the_kit, "ff")["ff_n40C_1v65"]
    k = _fake_kit(tmp_path, the_kit, {f"{kitmod.LIBRARY}__ff_n40C_1v65_ccsnoise.lib": low.read_text(),
                                      f"{kitmod.LIBRARY}__ff_100C_1v65.lib": low.read_text(),
                                      f"{kitmod.LIBRARY}__ff_n40C_1v65.lib": low.read_text()})
    assert kitmod.corner_pairs(k)["ff"].name == ff.name
    assert list(kitmod.lower_supply_libs(k, "ff")) == ["ff_n40C_1v65"]   # other temperature, suffix: not it


def test_a_file_whose_name_and_nom_voltage_differ_is_refused(tmp_path, the_kit):
    low = kitmod.lower_supply_libs(the_kit, "ff")["ff_n40C_1v65"]
    k = _fake_kit(tmp_path, the_kit, {f"{kitmod.LIBRARY}__ff_n40C_1v66.lib": low.read_text()})
    with pytest.raises(kitmod.KitError, match="states 1.66 V, its nom_voltage is 1.65 V"):
        kitmod.lower_supply_libs(k, "ff")


# ---------------------------------------------------------------- the bench of a lower-supply library

def test_the_bench_of_a_lower_supply_library(the_kit, tmp_path):
    cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
    path = kitmod.lower_supply_libs(the_kit, "ff")["ff_n40C_1v56"]
    b = sweep.prepare(sweep.Spec(the_kit, "ff", cell, "plain", library="ff_n40C_1v56"), tmp_path)
    kc = kitmod.kit_cell(path, cell)
    t = kc.arcs[0].tables["cell_rise"]
    assert b.corner == "ff" and b.library == "ff_n40C_1v56" and b.kit_lib == path
    np.testing.assert_allclose(b.slews, refine_axis(t.index_1, config.sweep()["refine"]))
    np.testing.assert_allclose(b.loads, refine_axis(t.index_2, config.sweep()["refine"]))
    assert list(b.supplies) == [1.56]
    assert all(b.pg_voltage[p] in (0.0, 1.56) for p in b.pg_voltage) and b.pg_voltage["VPWR"] == 1.56
    # the corner's own bench: its own grid, other loads
    own = sweep.prepare(sweep.Spec(the_kit, "ff", cell, "plain"), tmp_path)
    assert own.library == "ff" and len(own.supplies) == config.sweep()["supply_count"]
    assert not np.allclose(own.loads, b.loads)
    deck = sweep.arc_deck(b.cell_arcs[0], b, 1.56)
    assert deck.corner == "ff" and deck.supply == 1.56


def test_an_unknown_lower_supply_library_is_refused(the_kit, tmp_path):
    with pytest.raises(kitmod.KitError, match="ff_n40C_1v11 is not a lower-supply Liberty of corner ff"):
        sweep.prepare(sweep.Spec(the_kit, "ff", "sky130_fd_sc_hd__nor2_1", "plain", library="ff_n40C_1v11"),
                      tmp_path)


def test_the_supply_span_is_the_studys_deepest_dip_plus_bump():
    """The sweep's axis spans nominal down by the deepest dip on KAPWR plus the equal bump on VGND that
    the study applies ([study.sweep] amplitude_v, the same amplitude on both rails)."""
    amps = config.load()["study"]["sweep"]["amplitude_v"]
    assert config.sweep()["supply_span_v"] == pytest.approx(2 * max(amps))


def test_every_lower_supply_is_inside_the_span(the_kit):
    """Each kit file of a lower supply lies within the study's span below its corner's nominal."""
    span = config.sweep()["supply_span_v"]
    for c in ("ff", "ss"):
        nominal = kitmod.name_voltage(kitmod.liberty_corner_name(kitmod.corner_pairs(the_kit)[c]))
        for n in kitmod.lower_supply_libs(the_kit, c):
            assert nominal - span - 1e-9 <= kitmod.name_voltage(n) < nominal


# ---------------------------------------------------------------- H0 between two supplies

def _t(values, i1=(0.1, 0.2, 0.4), i2=(0.01, 0.02, 0.05)) -> Table:
    return Table(np.array(i1), np.array(i2), np.array(values, float))


NOM = _t([[1.0, 1.3, 2.1], [1.1, 1.45, 2.3], [1.35, 1.7, 2.6]])
LOW = _t([[1.4, 1.9, 3.0], [1.5, 2.1, 3.3], [1.9, 2.4, 3.8]])


def test_h0_at_grid_points_against_values_written_out_in_the_test():
    pts = [(0.1, 0.01), (0.4, 0.05), (0.2, 0.02)]
    got = h0.h0_pair(NOM, LOW, 1.95, 1.56, pts)
    want = [(1.4 - 1.0) / 0.39, (3.8 - 2.6) / 0.39, (2.1 - 1.45) / 0.39]
    np.testing.assert_allclose(got, want, rtol=1e-12)
    assert np.all(got > 0)          # the lower supply is slower: H0 is positive


def test_h0_off_the_grid_in_both_axes_and_in_the_last_interval():
    """Both tables interpolated bilinearly at a point off the grid in both axes, in the last interval,
    on tables whose corners all differ."""
    x1, x2 = 0.3, 0.04
    a, b = (0.3 - 0.2) / 0.2, (0.04 - 0.02) / 0.03
    nom = (1 - a) * (1 - b) * 1.45 + (1 - a) * b * 2.3 + a * (1 - b) * 1.7 + a * b * 2.6
    low = (1 - a) * (1 - b) * 2.1 + (1 - a) * b * 3.3 + a * (1 - b) * 2.4 + a * b * 3.8
    got = h0.h0_pair(NOM, LOW, 1.6, 1.4, [(x1, x2)])
    assert got[0] == pytest.approx((low - nom) / 0.2, rel=1e-12)


def test_h0_with_the_supplies_in_the_wrong_order_or_off_the_grid_is_refused():
    with pytest.raises(h0.H0Error, match="not above"):
        h0.h0_pair(NOM, LOW, 1.56, 1.95, [(0.1, 0.01)])
    with pytest.raises(h0.H0Error, match="not extrapolated"):
        h0.h0_pair(NOM, LOW, 1.95, 1.56, [(0.5, 0.01)])


@pytest.mark.parametrize("order", [0, 1])
def test_h0_rows_median_of_unequal_points_in_both_orders(order):
    """The reported figure is the median over the points (three unequal values here), whichever table
    holds the larger change; the project's and the kit's are not swapped."""
    pair = [(NOM, LOW), (LOW, _t(np.array(LOW.values) + np.array([[0.1, 0.2, 0.3], [0.4, 0.5, 0.6],
                                                                   [0.7, 0.8, 0.9]])))]
    ours, kits = pair[order], pair[1 - order]
    d = lambda t: {"A->Y": {"cell_rise": t, "cell_fall": t}}  # noqa: E731
    rows = h0.h0_rows(d(ours[0]), d(ours[1]), d(kits[0]), d(kits[1]), 1.95, 1.56)
    assert [r.table for r in rows] == ["cell_rise", "cell_fall"] and rows[0].points == 9
    want_ours = np.median((np.array(ours[1].values) - np.array(ours[0].values)) / 0.39)
    want_kit = np.median((np.array(kits[1].values) - np.array(kits[0].values)) / 0.39)
    assert want_ours != pytest.approx(want_kit)
    assert rows[0].project == pytest.approx(want_ours) and rows[0].kit == pytest.approx(want_kit)
    assert rows[0].ratio == pytest.approx(want_ours / want_kit)


def test_h0_rows_refuse_an_arc_missing_from_one_file():
    d = {"A->Y": {"cell_rise": NOM, "cell_fall": NOM}}
    with pytest.raises(h0.H0Error, match="not in the kit's lower-supply file"):
        h0.h0_rows(d, d, d, {}, 1.95, 1.56)


# ---------------------------------------------------------------- one library of a corner fails alone

LIBS = ["ff", "ff_n40C_1v76", "ff_n40C_1v65", "ff_n40C_1v56"]


def _gates_of(lib: str, kind: str, fail: str | None, side: float):
    """The gates of one library's arc A->Y: every figure just inside its limit, or, for the gate `fail`,
    just past it on the side `side` (+1: above the bound; the figures of the other gates unchanged)."""
    from usable_droop.checks.kit_compare import TableVerdict
    from usable_droop.checks.unseen import Miss
    lim = config.limits()
    s = f"sky130_fd_sc_hd__lpflow_clkinvkapwr_1__{lib}__{kind}"
    kit_lim = lim["kit_median_extracted"] if kind == "extracted" else lim["kit_median_plain"]
    eps = 1e-4
    km = kit_lim * (1 + side * eps) if fail == "kit" else kit_lim * (1 - eps)
    gates = job.kit_gates(s, [TableVerdict(s, "A->Y", t, km, km, km, (0.1, 0.01), kit_lim, np.array([km]))
                              for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")], "ns", "pF")
    ratio = 1 + side * eps if fail == "unseen" else 1 - eps
    gates.append(job.unseen_gate(s, Miss("A->Y cell_rise", ratio, 0.05 * ratio, 0.002 * ratio, (0.1, 0.01), 12),
                                 ["A->Y"], "ns", "pF"))
    rel = lim["timed_path_rel"] * (1 + eps if fail == "timed_path" else 1 - eps) * side
    edges = {"rise": dict(sta_ns=0.1 * (1 + rel), spice_ns=0.1, sta_out_edge="fall", spice_out_edge="fall",
                          rel_error=rel, passed=abs(rel) <= lim["timed_path_rel"])}
    gates += job.timed_path_gates(s, "A->Y", {"edges": edges}, "ns")
    return gates


@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("fail", ["kit", "unseen", "timed_path"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("bad", LIBS)
def test_one_library_just_past_a_limit_is_left_out_while_the_others_publish(kind, fail, side, bad):
    """Each library of a corner is published from its own gates (job._one runs once per library): with
    one library just past a gate's limit, that library alone leaves its arc out. Below the limit (side -1
    for the kit median and the unseen ratio, which have one side) every library publishes."""
    one_sided = fail in ("kit", "unseen")
    for lib in LIBS:
        gates = _gates_of(lib, kind, fail if lib == bad else None, side)
        keep, missed = job.arcs_to_publish(["A->Y"], gates)
        should_fail = lib == bad and not (one_sided and side < 0)
        assert (keep == []) == should_fail, (lib, fail, side, [g.figure for g in gates if not g.passed])
        if should_fail:
            assert {g.name for g in missed["A->Y"]} == {"kit median" if fail == "kit" else
                                                        "unseen points" if fail == "unseen" else "timed path"}
