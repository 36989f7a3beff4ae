"""SA and SB measured from a layout (usable_droop.layout), on a test layout of the project's own
(tests/cases/layout/sasb_test.mag) whose distances were drawn to known values, and the units in which
ngspice receives them.

The test layout (coordinates in the .mag's units of 5 nm: `magscale 1 2` of sky130A's 10 nm lambda),
each expected value worked out here from the drawn rectangles, not from the code under test:
- nfet, gate x 60..90 (L 0.15 um), width 84 (0.42 um): diffusion 0..60 on its left and 90..190 on its
  right: SA = 0.30, SB = 0.50 (asymmetric).
- two pfets on one diffusion 0..222 (width 100, 0.5 um): gates 52..82 and 136..166, diffusion between
  them 82..136. The first: SA = 52 units = 0.26, SB to the far end through the second gate
  (222 - 82 = 140 units) = 0.70; the second: SA = 136 units = 0.68, SB = 56 units = 0.28.
- nfet, gate x 400..430, width 100: its left diffusion reaches x 300 on the lower half of its width
  (y 0..50) and x 350 on the upper half (50..100), a diffusion that is not a rectangle; right side
  430..490. SA from BSIM4's form for irregular diffusion, with L/2 = 15 units:
  1/(SA + 15) = 0.5/(100 + 15) + 0.5/(50 + 15); SB = 60 units = 0.30.
- nfet with its channel along y: gate y 60..90, x 600..684; diffusion 0..60 below and 90..170 above:
  SA = 0.30, SB = 0.40.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usable_droop import kit as K
from usable_droop import layout as L
from usable_droop import netlists as N

ROOT = Path(__file__).resolve().parents[1]
TEST_MAG = ROOT / "tests" / "cases" / "layout" / "sasb_test.mag"
U = 0.005   # um per unit of the test layout
_IRREGULAR_SA = (1 / (0.5 / (100 + 15) + 0.5 / (50 + 15)) - 15) * U

# device location in the .ext (its gate's lower left corner) -> (SA, SB) in um, worked out above
EXPECTED = {
    (60, 0): (0.30, 0.50),
    (52, 300): (0.26, 0.70),
    (136, 300): (0.68, 0.28),
    (400, 0): (_IRREGULAR_SA, 0.30),
    (600, 60): (0.30, 0.40),
}
# the same devices by the gate node Magic names them by in its SPICE text
BY_GATE = {"a_60_n26#": (60, 0), "a_52_274#": (52, 300), "a_136_274#": (136, 300),
           "a_400_n26#": (400, 0), "a_574_60#": (600, 60)}


@pytest.fixture(scope="module")
def kit():
    return K.find_kit()


@pytest.fixture(scope="module")
def test_layout_extracted(kit, tmp_path_factory):
    """Magic's extraction of the test layout: (SPICE text, .mag copy, .ext file)."""
    return N.run_magic(kit, "sasb_test", TEST_MAG, tmp_path_factory.mktemp("sasb") / "magic")


def test_the_irregular_case_is_not_a_plain_average():
    """The irregular diffusion's SA lies strictly between its two strips' distances and differs from
    their plain mean, so a code that averages SA itself, or takes one strip, fails the test below."""
    assert 50 * U < _IRREGULAR_SA < 100 * U
    assert abs(_IRREGULAR_SA - 75 * U) > 0.02


def test_measured_distances_of_the_test_layout(test_layout_extracted):
    _, mag, ext = test_layout_extracted
    got = {(d.x, d.y): s for d, s in L.stresses(mag, ext)}
    assert set(got) == set(EXPECTED)
    for where, (sa, sb) in EXPECTED.items():
        assert got[where].sa == pytest.approx(sa, abs=1e-9), where
        assert got[where].sb == pytest.approx(sb, abs=1e-9), where
    # the irregular device is measured as two strips of 0.25 um, at 0.50 and 0.25 um
    strips = [x for strip in got[(400, 0)].strips for x in strip]
    assert strips == pytest.approx([0.25, 0.50, 0.30, 0.25, 0.25, 0.30])


def test_each_transistor_line_gets_its_own_device_values(test_layout_extracted):
    text, mag, ext = test_layout_extracted
    out = N.with_stress(text, "sasb_test", L.stresses(mag, ext), L.read_mag(mag).unit_um)
    lines = [ln for ln in out.splitlines() if ln.startswith("X")]
    assert len(lines) == len(EXPECTED)
    for ln in lines:
        gate = ln.split()[2]
        sa, sb = EXPECTED[BY_GATE[gate]]
        m = re.search(r" sa=(\S+) sb=(\S+)$", ln)
        assert m, ln
        assert float(m.group(1)) == pytest.approx(sa, abs=1e-6), ln
        assert float(m.group(2)) == pytest.approx(sb, abs=1e-6), ln
    # nothing else in the text changed
    assert re.sub(r" sa=\S+ sb=\S+$", "", out, flags=re.M) == text


def test_parallel_devices_of_the_same_nodes_and_sizes_are_matched_once_each():
    """Two .ext records that fit the same two X lines (devices in parallel, same nodes and sizes): each
    line gets one record, and both records are used."""
    text = (".subckt c A Y VGND VNB\n"
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n"
            "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n"
            ".ends\n")
    dev = [L.Device("sky130_fd_pr__nfet_01v8", x, 0, 30, 84, "VNB", "A", (("Y", 4000, 200), ("VGND", 4000, 200)))
           for x in (0, 100)]
    st = [L.Stress(0.26, 0.70, ()), L.Stress(0.68, 0.28, ())]
    out = N.with_stress(text, "c", list(zip(dev, st)), U)
    assert re.findall(r"sa=(\S+) sb=(\S+)", out) == [("0.26", "0.7"), ("0.68", "0.28")]


def _mag(tmp_path: Path, body: str) -> Path:
    p = tmp_path / "t.mag"
    p.write_text("magic\ntech sky130A\nmagscale 1 2\n" + body + "<< end >>\n")
    return p


ONE_NFET = ("<< nmos >>\nrect 60 0 90 84\n<< ndiff >>\nrect 0 0 60 84\nrect 90 0 190 84\n"
            "<< poly >>\nrect 60 -26 90 0\nrect 60 84 90 110\n")
NFET_RECORD = L.Device("sky130_fd_pr__nfet_01v8", 60, 0, 30, 84, "VSUBS", "g", (("s", 1, 1), ("d", 1, 1)))


def test_measure_on_a_layout_written_in_the_test(tmp_path):
    s = L.measure(L.read_mag(_mag(tmp_path, ONE_NFET)), NFET_RECORD)
    assert (s.sa, s.sb) == pytest.approx((0.30, 0.50))


@pytest.mark.parametrize("body, record, message", [
    (ONE_NFET.replace("rect 90 0 190 84\n", ""), NFET_RECORD, "diffusion on both ends"),   # one side bare
    (ONE_NFET, L.Device("sky130_fd_pr__nfet_01v8", 60, 0, 30, 90, "VSUBS", "g", (("s", 1, 1), ("d", 1, 1))),
     "diffusion on both ends"),                                                            # width not the gate's
    (ONE_NFET, L.Device("sky130_fd_pr__nfet_01v8", 60, 0, 40, 84, "VSUBS", "g", (("s", 1, 1), ("d", 1, 1))),
     "diffusion on both ends"),                                                            # length not the gate's
    (ONE_NFET, L.Device("sky130_fd_pr__nfet_01v8", 10, 10, 30, 84, "VSUBS", "g", (("s", 1, 1), ("d", 1, 1))),
     "no transistor layer"),                                                               # not on a gate
])
def test_measure_refuses(tmp_path, body, record, message):
    with pytest.raises(L.LayoutError, match=message):
        L.measure(L.read_mag(_mag(tmp_path, body)), record)


@pytest.mark.parametrize("body, message", [
    ("<< ndiff >>\nrect 0 0 60\n", "four integers"),
    ("<< ndiff >>\nrect 0 0 0 84\n", "non-empty"),
    ("<< ndiff >>\ntri 0 0 60 84 se\n", "non-Manhattan"),
    ("use sky130_fd_sc_hd__inv_1 inv_0\n", "subcell"),
    ("<< ndiff\n", "section"),
])
def test_read_mag_refuses_what_it_cannot_measure(tmp_path, body, message):
    with pytest.raises(L.LayoutError, match=message):
        L.read_mag(_mag(tmp_path, body))


def test_read_ext_refuses_an_unread_device_record(tmp_path):
    p = tmp_path / "t.ext"
    p.write_text('device msubckt m 0 0 1 1 l=30 w=84 "b" "g" 60 0 "s" 84 1,1\n')   # one terminal only
    with pytest.raises(L.LayoutError, match="not read here"):
        L.read_ext_devices(p)


# ---------------------------------------------------------------- what ngspice receives

def test_ngspice_receives_metres_under_the_models_scale(kit, tmp_path):
    """The extracted netlist writes sa and sb in um beside w and l; the combined models' `.option
    scale=1.0u` makes ngspice hold them in metres, the unit of the models' saref (1.1e-6 and up). Read
    back from ngspice itself for every transistor of lpflow_clkinvkapwr_1 at its DC operating point."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
    path, subckt, ports = N.extracted(kit, cell, tmp_path / "net")
    fets = N.transistors(path.read_text(), cell)
    written = {}
    for ln in path.read_text().splitlines():
        m = re.match(r"(X\S+) .* sa=(\S+) sb=(\S+)$", ln)
        if m:
            written[m.group(1).lower()] = (float(m.group(2)), float(m.group(3)))
    assert len(written) == len(fets) == 3
    supply = {"KAPWR": 1.8, "VPWR": 1.8, "VPB": 1.8, "VGND": 0, "VNB": 0, "A": 0}
    probes = " ".join(f"@m.xdut.{name.lower()}.m{model}[{p}]" for name, model, *_ in fets for p in ("sa", "sb"))
    deck = tmp_path / "units.sp"
    deck.write_text(
        "* what ngspice receives as sa and sb\n"
        f".lib {kit.model_lib} tt\n.include {path}\n"
        + "".join(f"V{n} {n.lower()} 0 {v}\n" for n, v in supply.items())
        + f"Xdut {' '.join(p.lower() for p in ports)} {subckt}\n"
        + ".control\nop\n" + f"print {probes}\n" + ".endc\n.end\n")
    r = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    got = {(a, b): float(v) for a, b, v in
           re.findall(r"@m\.xdut\.(\w+)\.m\w+\[(s[ab])\]\s*=\s*(\S+)", r.stdout)}
    assert len(got) == 6, r.stdout[-2000:]
    for name, (sa, sb) in written.items():
        assert got[(name, "sa")] == pytest.approx(sa * 1e-6, rel=1e-9)
        assert got[(name, "sb")] == pytest.approx(sb * 1e-6, rel=1e-9)
        assert 1e-7 < got[(name, "sa")] < 1e-5 and 1e-7 < got[(name, "sb")] < 1e-5
