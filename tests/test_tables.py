"""NLDM tables (usable_droop.tables): bilinear interpolation and extrapolation against computations written out in this file
and against OpenSTA's own table lookup (report_dcalc); table validation; axis refinement and unseen axes.

The table is 3x4 and made up here; every entry differs from every other and the values are not bilinear
in the table, so a wrong interval, a swapped axis or a swapped weight changes the answer."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path
from string import Template

import numpy as np
import pytest

from liberty_models import kit_header, kit_model
from usable_droop.checks import sta
from usable_droop.kit import TABLE_NAMES
from usable_droop.tables import Table, interpolate, refine_axis, unseen_axis
from usable_droop.writers.liberty import write_liberty

CASES = Path(__file__).parent / "cases" / "tables"

I1 = np.array([0.01, 0.05, 0.3])                  # input slew, ns
I2 = np.array([0.001, 0.004, 0.02, 0.08])         # load, pF
V = np.array([[0.11, 0.19, 0.43, 1.07],
              [0.16, 0.23, 0.52, 1.31],
              [0.37, 0.41, 0.66, 1.58]])          # ns


def test_table_entries_all_differ():
    assert np.unique(V).size == V.size
    corners = [V[0, 0], V[0, -1], V[-1, 0], V[-1, -1]]
    assert len(set(corners)) == 4


# Computations written out: with d1 = (x1 - I1[i]) / (I1[i+1] - I1[i]) and d2 likewise on I2 in the interval
# [i, i+1] x [j, j+1], value = (1-d1)(1-d2) V[i,j] + d1 (1-d2) V[i+1,j] + (1-d1) d2 V[i,j+1] + d1 d2 V[i+1,j+1].
HAND = [
    # first interval of both axes: d1 = 0.01/0.04 = 0.25, d2 = 0.0015/0.003 = 0.5
    # 0.375*0.11 + 0.125*0.16 + 0.375*0.19 + 0.125*0.23
    ((0.02, 0.0025), 0.04125 + 0.02 + 0.07125 + 0.02875),
    # last interval of index_1, middle of index_2: d1 = 0.05/0.25 = 0.2, d2 = 0.004/0.016 = 0.25
    # 0.6*0.23 + 0.15*0.41 + 0.2*0.52 + 0.05*0.66
    ((0.1, 0.008), 0.138 + 0.0615 + 0.104 + 0.033),
    # first interval of index_1, last of index_2: d1 = 0.03/0.04 = 0.75, d2 = 0.045/0.06 = 0.75
    # 0.0625*0.43 + 0.1875*0.52 + 0.1875*1.07 + 0.5625*1.31
    ((0.04, 0.065), 0.026875 + 0.0975 + 0.200625 + 0.736875),
    # last interval of both axes: d1 = 0.1875/0.25 = 0.75, d2 = 0.012/0.06 = 0.2
    # 0.2*0.52 + 0.6*0.66 + 0.05*1.31 + 0.15*1.58
    ((0.2375, 0.032), 0.104 + 0.396 + 0.0655 + 0.237),
]
# Extrapolation from the end intervals.
HAND_EXTRA = [
    # below both ends: d1 = -0.01/0.04 = -0.25, d2 = -0.001/0.003 = -1/3 (first intervals)
    # (1.25)(4/3)*0.11 + (-0.25)(4/3)*0.16 + (1.25)(-1/3)*0.19 + (-0.25)(-1/3)*0.23 = 0.07
    ((0.0, 0.0), 0.07),
    # above both ends: d1 = 0.5/0.25 = 2, d2 = 0.12/0.06 = 2 (last intervals)
    # (-1)(-1)*0.52 + 2(-1)*0.66 + (-1)2*1.31 + 2*2*1.58 = 2.9
    ((0.55, 0.14), 2.9),
    # below index_1, above index_2: d1 = -0.25, d2 = 2 (first interval of index_1, last of index_2)
    # (1.25)(-1)*0.43 + (-0.25)(-1)*0.52 + (1.25)(2)*1.07 + (-0.25)(2)*1.31 = 1.6125
    ((0.0, 0.14), -0.5375 + 0.13 + 2.675 - 0.655),
]


@pytest.mark.parametrize("point,expected", HAND, ids=[f"{p}" for p, _ in HAND])
def test_interpolate_off_grid_matches_written_out_computation(point, expected):
    assert interpolate(I1, I2, V, *point) == pytest.approx(expected, abs=1e-12)
    assert Table(I1, I2, V).at(*point) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("point,expected", HAND_EXTRA, ids=[f"{p}" for p, _ in HAND_EXTRA])
def test_extrapolation_past_the_ends_matches_hand_computation(point, expected):
    assert interpolate(I1, I2, V, *point) == pytest.approx(expected, abs=1e-12)


def test_interpolate_on_every_grid_point_returns_the_entry():
    for i, x1 in enumerate(I1):
        for j, x2 in enumerate(I2):
            assert interpolate(I1, I2, V, x1, x2) == pytest.approx(V[i, j], abs=1e-15)


def test_interpolate_transposed_table_differs():
    """Swapping the roles of the axes gives another answer (guards the test table against symmetry)."""
    x1, x2 = HAND[3][0]
    assert abs(interpolate(I1, I2, V, x1, x2) - interpolate(I1, I2, V[::-1, ::-1], x1, x2)) > 0.05


def test_table_rejects_a_mismatched_shape():
    with pytest.raises(ValueError):
        Table(I1, I2, V.T)
    with pytest.raises(ValueError):
        Table(I1, I2[:-1], V)


@pytest.mark.parametrize("axis", [np.array([0.01, 0.3, 0.05]), np.array([0.01, 0.05, 0.05]),
                                  np.array([0.3, 0.05, 0.01])])
def test_table_rejects_a_non_rising_axis(axis):
    with pytest.raises(ValueError):
        Table(axis, I2, V)
    with pytest.raises(ValueError):
        Table(I1, np.append(axis, 0.5), V)


def test_table_rejects_a_one_point_axis():
    with pytest.raises(ValueError):
        Table([0.01], I2, V[:1])


# --- refine_axis / unseen_axis ---------------------------------------------------------------------
def test_refine_axis_keeps_every_point_and_adds_geometric_midpoints():
    r = refine_axis(I1, 1)
    assert r.size == 2 * I1.size - 1
    assert np.array_equal(r[::2], I1)
    assert r[1::2] == pytest.approx(np.sqrt(I1[:-1] * I1[1:]), rel=1e-12)
    assert np.all(np.diff(r) > 0)


def test_refine_axis_two_splits_are_geometric():
    r = refine_axis(I2, 2)
    assert r.size == 3 * (I2.size - 1) + 1
    assert np.array_equal(r[::3], I2)
    for k in range(I2.size - 1):
        a, b = I2[k], I2[k + 1]
        assert r[3 * k + 1] == pytest.approx(a ** (2 / 3) * b ** (1 / 3), rel=1e-12)
        assert r[3 * k + 2] == pytest.approx(a ** (1 / 3) * b ** (2 / 3), rel=1e-12)


def test_unseen_axis_one_point_strictly_inside_every_interval():
    for axis in (I1, I2, refine_axis(I1, 1), refine_axis(I2, 1)):
        u = unseen_axis(axis)
        assert u.size == axis.size - 1
        assert np.all(u > axis[:-1]) and np.all(u < axis[1:])
        # neither a table point nor a refinement point of the axis it came from
        assert not np.any(np.isclose(u[:, None], refine_axis(axis, 1)[None, :], rtol=1e-6, atol=0))


# --- against OpenSTA -------------------------------------------------------------------------------
STA_POINTS = [p for p, _ in HAND] + [((0.002, 0.0004))] + [p for p, _ in HAND_EXTRA[1:]]
EDGE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
VALUE = re.compile(r"^Table value = (-?[0-9.]+(?:e[-+]?\d+)?)$")
KIND = re.compile(r"^(Delay|Slew) = ")
AXIS = re.compile(r"^.*?(input_net_transition|total_output_net_capacitance) = (-?[0-9.]+)$")


def _tables() -> dict[str, Table]:
    """Four tables for one arc, each distinct from the others and from V."""
    return {name: Table(I1, I2, V * (1 + 0.1 * k) + 0.003 * k) for k, name in enumerate(TABLE_NAMES)}


def parse_dcalc(text: str, points: list[tuple[float, float]]) -> list[dict[str, float]]:
    """{table name: value} per point from the script's output; fails on anything unexpected."""
    lines = text.splitlines()
    assert lines and lines[-1] == "usable-droop dcalc done", "the script did not run to its end"
    blocks, cur = [], None
    for ln in lines[:-1]:
        if ln.startswith("usable-droop dcalc begin "):
            assert cur is None
            cur = [ln]
        elif ln == "usable-droop dcalc end":
            blocks.append(cur)
            cur = None
        elif cur is not None:
            cur.append(ln)
        else:
            raise AssertionError(f"line outside a marked block: {ln!r}")
    assert len(blocks) == len(points)
    out = []
    for (s, c), blk in zip(points, blocks):
        x = blk[0].split()
        assert float(x[3]) == pytest.approx(s, rel=1e-12) and float(x[4]) == pytest.approx(c, rel=1e-12)
        vals, edge, pending = {}, None, None
        for ln in blk[1:]:
            ln = ln.strip()
            m = EDGE.match(ln)
            if m:
                edge = "fall" if m.group(4) == "v" else "rise"
                continue
            m = AXIS.match(ln)
            if m:
                want = s if m.group(1) == "input_net_transition" else c
                assert float(m.group(2)) == pytest.approx(want, abs=1e-6), ln
                continue
            m = VALUE.match(ln)
            if m:
                pending = float(m.group(1))
                continue
            m = KIND.match(ln)
            if m and pending is not None:
                name = f"cell_{edge}" if m.group(1) == "Delay" else f"{edge}_transition"
                assert name not in vals, f"{name} printed twice"
                vals[name] = pending
                pending = None
        assert set(vals) == set(TABLE_NAMES), f"point {(s, c)}: OpenSTA printed {sorted(vals)}"
        out.append(vals)
    return out


def test_interpolate_matches_opensta(tmp_path):
    model = kit_model(shape=(I1.size, I2.size))
    assert len(model.arcs) == 1
    arc = dataclasses.replace(model.arcs[0], tables=_tables())
    model = dataclasses.replace(model, arcs=[arc])
    lib = write_liberty([model], kit_header(), tmp_path / "dcalc.lib", "ud_dcalc").resolve()
    names = dict(top="top", cell=model.name, in_port="a", out_port="y", in_pin=arc.related_pin,
                 out_pin=arc.pin, instance="u1")
    netlist = tmp_path / "one_cell.v"
    netlist.write_text(Template((CASES / "one_cell.v").read_text()).substitute(**names))
    points = STA_POINTS
    script = Template((CASES / "dcalc.tcl").read_text()).substitute(
        liberty=str(lib), verilog=str(netlist.resolve()), top="top", in_port="a", out_port="y",
        from_pin=f"u1/{arc.related_pin}", to_pin=f"u1/{arc.pin}",
        points=" ".join(f"{{{s!r} {c!r}}}" for s, c in points))
    rc, out = sta.run(script, timeout_s=60)
    assert rc == 0, out[-3000:]
    messages = [ln for ln in out.splitlines() if sta.MESSAGE.match(ln)]
    assert not messages, "\n".join(messages)
    seen = parse_dcalc(out, points)
    tables = _tables()
    for (s, c), vals in zip(points, seen):
        for name in TABLE_NAMES:
            ours = tables[name].at(s, c)
            assert abs(ours - vals[name]) <= 1e-5, f"{name} at {(s, c)}: interpolate {ours}, OpenSTA {vals[name]}"
    # the points used lie off the grid in both axes, one in the last interval of both, and past both ends
    assert any(I1[-2] < s < I1[-1] and I2[-2] < c < I2[-1] for s, c in points)
    assert all(not np.any(np.isclose(s, I1)) and not np.any(np.isclose(c, I2)) for s, c in points)
    assert any(s < I1[0] and c < I2[0] for s, c in points) and any(s > I1[-1] and c > I2[-1] for s, c in points)


def test_parse_dcalc_fails_on_a_missing_value():
    """The parser of OpenSTA's output fails, rather than passes, when a table value line is absent."""
    text = "\n".join(["usable-droop dcalc begin 0.1 0.01", "A ^ -> Y v", "Table value = 1.0", "Delay = 1.0",
                      "usable-droop dcalc end", "usable-droop dcalc done"])
    with pytest.raises(AssertionError):
        parse_dcalc(text, [(0.1, 0.01)])
    with pytest.raises(AssertionError):
        parse_dcalc(text.rsplit("\n", 1)[0], [(0.1, 0.01)])
