"""The waveform side file: round trip, lookup, and a clear error for each kind of garbled file."""
from __future__ import annotations

import copy
import json
import math

import numpy as np
import pytest

from usable_droop import config
from usable_droop import kit as K
from usable_droop.writers import sidefile as SF


@pytest.fixture(scope="module")
def header():
    return K.read_header(K.corner_pairs(K.find_kit())["tt"])


def monotonic(rng, shape, edge):
    """Crossing times that rise with the fraction (rise) or fall with it (fall); every value differs."""
    steps = rng.uniform(0.005, 0.05, shape)
    t = np.cumsum(steps, axis=-1) - 0.1
    return t if edge == "rise" else t[..., ::-1].copy()


def make_ws(header, seed=1) -> SF.WaveformSet:
    rng = np.random.default_rng(seed)
    supplies = np.array([1.8, 1.6, 1.4])
    slews = np.array([0.01, 0.05, 0.2, 1.5])
    loads = np.array([0.0005, 0.005, 0.05])
    fractions = config.sweep()["fractions"]
    shape = (supplies.size, slews.size, loads.size, len(fractions))
    arcs = [SF.WaveArc("A", "Y", "negative_unate", {e: monotonic(rng, shape, e) for e in SF.EDGES}, {"B": 0}),
            SF.WaveArc("B", "Y", "positive_unate", {e: monotonic(rng, shape, e) for e in SF.EDGES}, {"A": 1, "C": 0},
                       "A&!C")]
    return SF.WaveformSet(cell="sky130_fd_sc_hd__lpflow_clkinvkapwr_1", corner="tt", kind="plain",
                          temperature=header.temperature, units=SF.units_from_header(header),
                          kit=SF.kit_values_from_header(header), fractions=fractions, supplies=supplies,
                          slews=slews, loads=loads, arcs=arcs, swept_rail="KAPWR", held={"VPWR": 1.8, "VGND": 0.0},
                          input_capacitance={"A": [0.0023, 0.0022, 0.0021], "B": [0.0031, 0.0030, 0.0029]},
                          input_capacitance_to_threshold={"A": [0.0015, 0.0014, 0.0013], "B": [0.0021, 0.002, 0.0019]})


def assert_same(a: SF.WaveformSet, b: SF.WaveformSet):
    for name in ("cell", "corner", "kind", "temperature", "units", "kit", "fractions", "reference", "swept_rail", "held",
                 "input_capacitance", "input_capacitance_to_threshold"):
        assert getattr(a, name) == getattr(b, name), name
    for name in ("supplies", "slews", "loads"):
        assert np.array_equal(getattr(a, name), getattr(b, name)), name
    assert len(a.arcs) == len(b.arcs)
    for x, y in zip(a.arcs, b.arcs):
        assert (x.related_pin, x.pin, x.timing_sense, x.side, x.when) == (y.related_pin, y.pin, y.timing_sense, y.side,
                                                                            y.when)
        assert sorted(x.edges) == sorted(y.edges)
        for e in x.edges:
            assert np.array_equal(x.edges[e], y.edges[e])


# ---------------------------------------------------------------- header values

def test_units_and_kit_values_come_from_the_kit_header(header):
    u = SF.units_from_header(header)
    assert u.time == header.time_unit and u.voltage == header.voltage_unit
    value, unit = header.capacitive_load_unit
    assert K._unit_scale(u.capacitance, "f") == pytest.approx(value * K._unit_scale("1" + unit, "f"))
    kv = SF.kit_values_from_header(header)
    assert kv.liberty_file == header.path.name
    assert kv.operating_conditions == header.operating_conditions
    for name in SF.KitValues.__dataclass_fields__:
        if name not in ("liberty_file", "operating_conditions"):
            assert getattr(kv, name) == getattr(header, name)


# ---------------------------------------------------------------- round trip

def test_round_trip_exact(header, tmp_path):
    ws = make_ws(header)
    ws.slews = np.array([0.1 + 0.2, 0.7, 1.5])                 # 0.30000000000000004
    ws.loads = np.array([1e-17, 0.1 + 0.2, 0.7 * 3])
    ws.supplies = np.array([1.8, 1.8 - 0.1 - 0.2, 1.4 + 1e-17, 1.0 / 3.0])
    ws.temperature = 25.0 + 1e-14
    ws.input_capacitance = {"A": [0.1 + 0.2, 1e-17, 0.0023, 1.0 / 3.0], "B": [0.0031, 0.003, 0.0029, 0.7 * 3]}
    ws.input_capacitance_to_threshold = {"A": [0.2, 0.1 + 0.2, 1e-17, 0.5], "B": [0.1, 0.2, 0.3, 0.4]}
    rng = np.random.default_rng(7)
    shape = ws.shape
    for a in ws.arcs:
        a.edges = {e: monotonic(rng, shape, e) for e in SF.EDGES}
    a = ws.arcs[0].edges["rise"]
    a[0, 0, 0, :] = [1e-17, 0.1 + 0.2] + [0.31 + 0.01 * n for n in range(shape[-1] - 2)]
    p = SF.write_sidefile(ws, tmp_path / "w.json")
    back = SF.read_sidefile(p)
    assert_same(ws, back)
    assert back.slews[0] == 0.1 + 0.2 and back.loads[0] == 1e-17
    assert back.arcs[0].edges["rise"][0, 0, 0, 1] == 0.1 + 0.2
    assert back.input_capacitance["A"][:2] == [0.1 + 0.2, 1e-17]
    doc = json.loads(p.read_text())
    assert doc["format"] == SF.FORMAT and doc["version"] == SF.VERSION


def test_supplies_are_stored_descending(header, tmp_path):
    ws = make_ws(header)
    p = SF.write_sidefile(ws, tmp_path / "w.json")
    s = json.loads(p.read_text())["supplies"]
    assert s == sorted(s, reverse=True) and s[0] == max(s)


# ---------------------------------------------------------------- lookup

def _lagrange(nodes, x):
    """The quadratic Lagrange weights through three nodes, written out here."""
    a, b, c = nodes
    return [(x - b) * (x - c) / ((a - b) * (a - c)), (x - a) * (x - c) / ((b - a) * (b - c)),
            (x - a) * (x - b) / ((c - a) * (c - b))]


def hand(ws, arc, edge, v, x, y, i3, j):
    """Worked out here: linear in load over the interval j, quadratic in slew through the slews i3 (three
    indices), at each of the three stored supplies, then the quadratic through the three supplies (the
    test set has exactly three)."""
    T = ws.arcs[arc].edges[edge]
    S, X, Y = ws.supplies, ws.slews, ws.loads
    c = (y - Y[j]) / (Y[j + 1] - Y[j])
    ls = _lagrange([X[i] for i in i3], x)
    at = [sum(w * ((1 - c) * T[n, i, j] + c * T[n, i, j + 1]) for w, i in zip(ls, i3)) for n in range(3)]
    lv = _lagrange(list(S), v)
    return sum(w * a for w, a in zip(lv, at))


@pytest.mark.parametrize("edge", SF.EDGES)
@pytest.mark.parametrize("arc", [0, 1])
@pytest.mark.parametrize("v, x, y, i3, j", [
    (1.5, 0.9, 0.03, (1, 2, 3), 1),       # last interval of every stored axis (slews 0.2 .. 1.5)
    (1.7, 0.02, 0.001, (0, 1, 2), 0),     # first interval of every axis
    (1.43, 0.15, 0.004, (1, 2, 3), 0),    # inner slew interval 0.05 .. 0.2, nearer its upper end
    (1.62, 0.07, 0.004, (0, 1, 2), 0),    # the same interval nearer its lower end: the other triple
])
def test_crossing_times_off_grid(header, arc, edge, v, x, y, i3, j):
    ws = make_ws(header)
    T = ws.arcs[arc].edges[edge]
    corners = T[:, list(i3), j:j + 2, :].reshape(18, -1)
    assert all(len(set(corners[:, f])) == 18 for f in range(corners.shape[1])), "the points used must all differ"
    got = SF.crossing_times(ws, arc, edge, v, x, y)
    want = hand(ws, arc, edge, v, x, y, i3, j)
    assert got.shape == (len(ws.fractions),)
    np.testing.assert_allclose(got, want, rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("v, x, y, what", [
    (1.9, 0.9, 0.03, "supply"), (1.3, 0.9, 0.03, "supply"),        # past the nominal, below the lowest
    (1.5, 2.0, 0.03, "slew"), (1.5, 0.005, 0.03, "slew"),
    (1.5, 0.9, 0.06, "load"), (1.5, 0.9, 0.0002, "load"),
    (1.8 + 1e-6, 0.9, 0.03, "supply"),                              # just past the stored end
])
def test_crossing_times_outside_the_stored_axes_are_refused(header, v, x, y, what):
    ws = make_ws(header)
    with pytest.raises(SF.OutsideAxis, match=f"{what} .* outside the side file's stored {what}s"):
        SF.crossing_times(ws, 0, "rise", v, x, y)


def test_crossing_times_at_the_stored_ends_are_read(header):
    ws = make_ws(header)
    got = SF.crossing_times(ws, 0, "fall", ws.supplies[-1], ws.slews[-1], ws.loads[0])
    np.testing.assert_allclose(got, ws.arcs[0].edges["fall"][-1, -1, 0], rtol=1e-12, atol=1e-15)


def test_crossing_times_on_grid(header):
    ws = make_ws(header)
    for k, v in enumerate(ws.supplies):
        for i, x in enumerate(ws.slews):
            for j, y in enumerate(ws.loads):
                np.testing.assert_allclose(SF.crossing_times(ws, 1, "fall", v, x, y),
                                           ws.arcs[1].edges["fall"][k, i, j], rtol=1e-12, atol=1e-15)


def test_reversed_supply_axis_reads_differently(header):
    """A reading with the supply axis reversed gives other values off the grid and on it."""
    ws = make_ws(header)
    rev = copy.deepcopy(ws)
    for a in rev.arcs:
        a.edges = {e: t[::-1].copy() for e, t in a.edges.items()}
    for v in (1.5, 1.75, ws.supplies[0], ws.supplies[-1]):
        good = SF.crossing_times(ws, 0, "rise", v, 0.9, 0.03)
        bad = SF.crossing_times(rev, 0, "rise", v, 0.9, 0.03)
        assert np.max(np.abs(good - bad)) > 1e-3


def test_crossing_times_unknown_arc_or_edge(header):
    ws = make_ws(header)
    with pytest.raises(IndexError):
        SF.crossing_times(ws, 2, "rise", 1.5, 0.1, 0.01)
    ws.arcs[0].edges.pop("fall")
    with pytest.raises(KeyError):
        SF.crossing_times(ws, 0, "fall", 1.5, 0.1, 0.01)


# ---------------------------------------------------------------- garbled files

def _set(path, value):
    def f(doc):
        obj = doc
        for key in path[:-1]:
            obj = obj[key]
        obj[path[-1]] = value(obj[path[-1]]) if callable(value) else value
    return f


def _drop(path):
    def f(doc):
        obj = doc
        for key in path[:-1]:
            obj = obj[key]
        del obj[path[-1]]
    return f


def _swap_fractions_in_rise(doc):
    row = doc["arcs"][1]["edges"]["rise"][2][3][1]
    row[3], row[4] = row[4], row[3]


def _fall_rising(doc):
    row = doc["arcs"][0]["edges"]["fall"][0][1][2]
    row[-1] = row[-2] + 0.01


def _ragged(doc):
    doc["arcs"][0]["edges"]["rise"][1][1].pop()


GARBLES = [
    ("wrong format", _set(["format"], "some other format"), "format"),
    ("wrong version", _set(["version"], 1), "version"),
    ("version as text", _set(["version"], "2"), "version"),
    ("swept rail empty", _set(["swept_rail"], ""), "swept_rail"),
    ("swept rail among the held", _set(["held", "KAPWR"], 1.8), "held"),
    ("held voltage as text", _set(["held", "VPWR"], "1.8"), "held"),
    ("side value 2", _set(["arcs", 0, "side", "B"], 2), "side must map"),
    ("side value true", _set(["arcs", 0, "side", "B"], True), "side must map"),
    ("side holds the related pin", _set(["arcs", 0, "side", "A"], 1), "related pin is among the side"),
    ("when empty", _set(["arcs", 1, "when"], ""), "when must be"),
    ("when a number", _set(["arcs", 1, "when"], 1), "when must be"),
    ("wrong axes", _set(["axes"], ["slew", "supply", "load", "fraction"]), "axes"),
    ("unknown field", _set(["extra"], 1), "unknown field 'extra'"),
    ("unknown kit field", _set(["kit", "extra"], 1), "unknown field 'kit.extra'"),
    ("bad kind", _set(["kind"], "parasitic"), "kind"),
    ("bad corner", _set(["corner"], "nokit"), "corner"),
    ("bad timing sense", _set(["arcs", 0, "timing_sense"], "unate"), "timing_sense"),
    ("bad edge name", _set(["arcs", 0, "edges", "up"], [[[[0.1]]]]), "edges"),
    ("no edge", _set(["arcs", 0, "edges"], {}), "edges"),
    ("no arc", _set(["arcs"], []), "no arc"),
    ("pin not a string", _set(["arcs", 1, "pin"], 3), "pin"),
    ("threshold as text", _set(["kit", "output_threshold_pct_rise"], "50"), "output_threshold_pct_rise"),
    ("threshold out of range", _set(["kit", "slew_upper_threshold_pct_fall"], 180.0), "slew_upper"),
    ("temperature as text", _set(["temperature"], "25"), "temperature"),
    ("units not an object", _set(["units"], "1ns"), "units"),
    ("shape: a load dropped", _set(["loads"], lambda v: v[:-1]), "shape"),
    ("shape: a fraction dropped", _set(["fractions"], lambda v: v[:-1]), "shape"),
    ("shape: a supply added", _set(["supplies"], lambda v: v + [1.2]), "shape"),
    ("ragged array", _ragged, "rectangular"),
    ("text in an array", _set(["slews"], lambda v: [str(x) for x in v]), "rectangular"),
    ("bool in an array", _set(["loads"], lambda v: [True] + v[1:]), "rectangular"),
    ("fractions as a table", _set(["fractions"], lambda v: [v, v]), "fractions"),
    ("slews not rising", _set(["slews"], lambda v: [v[0], v[2], v[1], v[3]]), "slews must rise"),
    ("slews repeated", _set(["slews"], lambda v: [v[0], v[0]] + v[2:]), "slews must rise"),
    ("loads falling", _set(["loads"], lambda v: v[::-1]), "loads must rise"),
    ("supplies rising", _set(["supplies"], lambda v: v[::-1]), "supplies must fall"),
    ("fractions not rising", _set(["fractions"], lambda v: [v[1], v[0]] + v[2:]), "fractions must rise"),
    ("fraction zero", _set(["fractions"], lambda v: [0.0] + v[1:]), r"\(0, 1\)"),
    ("fraction one", _set(["fractions"], lambda v: v[:-1] + [1.0]), r"\(0, 1\)"),
    ("fraction above one", _set(["fractions"], lambda v: v[:-1] + [1.2]), r"\(0, 1\)"),
    ("rise not rising with fraction", _swap_fractions_in_rise, "rise: crossing times do not rise"),
    ("fall rising with fraction", _fall_rising, "fall: crossing times do not rise as the fraction falls"),
    ("input capacitance of a pin missing", _drop(["input_capacitance", "B"]), r"lacks the arcs' input pin\(s\) \['B'\]"),
    ("input capacitance one value short", _set(["input_capacitance", "A"], lambda v: v[:-1]), "one per stored supply"),
    ("input capacitance zero", _set(["input_capacitance", "A"], lambda v: [0.0] + v[1:]), "positive finite"),
    ("input capacitance negative", _set(["input_capacitance", "B"], lambda v: v[:-1] + [-v[-1]]), "positive finite"),
    ("input capacitance as text", _set(["input_capacitance", "A"], lambda v: [str(x) for x in v]), "positive finite"),
    ("input capacitance not an object", _set(["input_capacitance"], [0.002]), "input_capacitance must map"),
    ("threshold capacitance of a pin missing", _drop(["input_capacitance_to_threshold", "A"]),
     r"input_capacitance_to_threshold lacks the arcs' input pin\(s\) \['A'\]"),
    ("threshold capacitance one value short", _set(["input_capacitance_to_threshold", "B"], lambda v: v[:-1]),
     "input_capacitance_to_threshold of pin 'B' must be 3"),
    ("threshold capacitance zero", _set(["input_capacitance_to_threshold", "A"], lambda v: [0.0] + v[1:]), "positive finite"),
]
for _field in SF._TOP:
    GARBLES.append((f"missing {_field}", _drop([_field]), "format" if _field == "format" else
                    "version" if _field == "version" else f"missing field '{_field}'"))
for _field in ("time", "capacitance", "voltage"):
    GARBLES.append((f"missing units.{_field}", _drop(["units", _field]), f"missing field 'units.{_field}'"))
for _field in SF.KitValues.__dataclass_fields__:
    GARBLES.append((f"missing kit.{_field}", _drop(["kit", _field]), f"missing field 'kit.{_field}'"))
for _field in ("related_pin", "pin", "timing_sense", "side", "when", "edges"):
    GARBLES.append((f"missing arcs[1].{_field}", _drop(["arcs", 1, _field]), f"missing field 'arcs\\[1\\].{_field}'"))


@pytest.fixture()
def good_file(header, tmp_path):
    return SF.write_sidefile(make_ws(header), tmp_path / "good.json")


def test_good_file_reads(good_file, header):
    assert_same(SF.read_sidefile(good_file), make_ws(header))


@pytest.mark.parametrize("name, garble, message", GARBLES, ids=[g[0] for g in GARBLES])
def test_garbled_file_raises(good_file, name, garble, message):
    doc = json.loads(good_file.read_text())
    garble(doc)
    good_file.write_text(json.dumps(doc))
    with pytest.raises(SF.SideFileError, match=message) as e:
        SF.read_sidefile(good_file)
    assert str(good_file) in str(e.value)


@pytest.mark.parametrize("text, message", [
    (lambda t: t[: len(t) // 2], "not valid JSON"),
    (lambda t: "", "not valid JSON"),
    (lambda t: "[1, 2]", "not a JSON object"),
    (lambda t: t.replace('"slews": [\n  0.01', '"slews": [\n  NaN', 1), "non-finite"),
    (lambda t: t.replace('"supplies": [\n  1.8', '"supplies": [\n  Infinity', 1), "non-finite"),
    (lambda t: t.replace('"loads": [\n  0.0005', '"loads": [\n  1e999', 1), "loads holds a non-finite"),
])
def test_garbled_text_raises(good_file, text, message):
    t = good_file.read_text()
    g = text(t)
    assert g != t
    good_file.write_text(g)
    with pytest.raises(SF.SideFileError, match=message) as e:
        SF.read_sidefile(good_file)
    assert str(good_file) in str(e.value)


def test_non_finite_crossing_time_raises(good_file):
    doc = json.loads(good_file.read_text())
    text = json.dumps(doc)
    first = repr(doc["arcs"][0]["edges"]["rise"][0][0][0][0])
    assert text.count(first) >= 1
    good_file.write_text(text.replace(first, "1e999", 1))
    with pytest.raises(SF.SideFileError, match="non-finite") as e:
        SF.read_sidefile(good_file)
    assert str(good_file) in str(e.value)


def test_missing_file_raises(tmp_path):
    with pytest.raises(SF.SideFileError, match="cannot be read"):
        SF.read_sidefile(tmp_path / "absent.json")


@pytest.mark.parametrize("spoil, message", [
    (lambda ws: ws.arcs[0].edges["rise"].__setitem__((1, 1, 1, 1), math.nan), "non-finite"),
    (lambda ws: setattr(ws, "supplies", ws.supplies[::-1].copy()), "supplies must fall"),
    (lambda ws: setattr(ws, "kind", "nokit"), "kind"),
])
def test_writer_refuses_a_bad_set(header, tmp_path, spoil, message):
    ws = make_ws(header)
    spoil(ws)
    with pytest.raises(SF.SideFileError, match=message):
        SF.write_sidefile(ws, tmp_path / "bad.json")
    assert not (tmp_path / "bad.json").exists()
