"""Netlists of a kit cell: plain (copied from the kit's SPICE netlist) and extracted (Magic)."""
from __future__ import annotations

import re
import stat
import sys
from collections import Counter
from pathlib import Path

import pytest

from usable_droop import kit as K
from usable_droop import netlists as N

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
NESTED = "sky130_fd_sc_hd__macro_sparecell"   # a kit subckt that instantiates other kit subckts
MADE_UP = "sky130_fd_sc_hd__nocell_1"


@pytest.fixture(scope="module")
def kit():
    return K.find_kit()


def kit_block(kit, cell: str) -> list[str]:
    """The raw lines of the cell's block in the kit file, read here with a plain regex."""
    text = kit.spice_netlist.read_text()
    m = re.search(r"^\.subckt " + re.escape(cell) + r"\s.*?^\.ends", text, re.M | re.S)
    assert m, f"{cell} not in the kit file"
    return m.group(0).splitlines()


def kit_ports(kit, cell: str) -> list[str]:
    lines = kit_block(kit, cell)
    head = [lines[0]] + [ln[1:] for ln in lines[1:] if ln.startswith("+")]
    return " ".join(head).split()[2:]


def kit_fet_count(kit, cell: str) -> int:
    return sum(1 for ln in kit_block(kit, cell) if re.match(r"X\S*\s.*\ssky130_fd_pr__\w*[np]fet\w*\s", ln))


# ---------------------------------------------------------------- plain

def test_plain_copies_cell(kit, tmp_path):
    path, name, ports = N.plain(kit, CELL, tmp_path)
    assert path.parent == tmp_path and path.is_file()
    assert name == CELL
    assert ports == kit_ports(kit, CELL)
    text = path.read_text()
    assert "\n".join(kit_block(kit, CELL)) in text   # copied as it stands
    n = kit_fet_count(kit, CELL)
    assert n == 3
    fets = N.transistors(text, CELL)
    assert len(fets) == n
    for name_, model, w, l, nodes in fets:
        assert len(nodes) == 4 and model.startswith("sky130_fd_pr__")
        assert 0.1 < l < 1.0 and 0.1 < w < 10.0   # um, as the models read them


def test_plain_brings_instantiated_subckts(kit, tmp_path):
    text = kit.spice_netlist.read_text()
    names = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M))
    joined = "\n".join(kit_block(kit, NESTED)).replace("\n+", " ")
    used = set()
    for ln in joined.splitlines():
        if ln.startswith("X"):
            model = [t for t in ln.split() if "=" not in t][-1]
            if model in names:
                used.add(model)
    assert used, "the nested kit cell instantiates no subckt"
    path, _, _ = N.plain(kit, NESTED, tmp_path)
    written = set(N.subckts(path.read_text()))
    assert written == used | {NESTED}


def test_plain_made_up_cell_raises(kit, tmp_path):
    with pytest.raises(N.NetlistError, match=MADE_UP):
        N.plain(kit, MADE_UP, tmp_path)


def test_netlist_dispatch(kit, tmp_path):
    p, name, ports = N.netlist(kit, CELL, "plain", tmp_path)
    assert p.name == f"{CELL}.plain.spice" and name == CELL
    with pytest.raises(N.NetlistError, match="parasitic"):
        N.netlist(kit, CELL, "parasitic", tmp_path)
    with pytest.raises(N.NetlistError, match=MADE_UP):
        N.netlist(kit, MADE_UP, "extracted", tmp_path)


# ---------------------------------------------------------------- reading SPICE text

def test_spice_number():
    assert N.spice_number("840000u") == pytest.approx(0.84)
    assert N.spice_number("1e+06u") == pytest.approx(1.0)
    assert N.spice_number("0.15") == 0.15
    assert N.spice_number("2meg") == 2e6
    assert N.spice_number("0.5f") == pytest.approx(0.5e-15)
    for bad in ("", "u", "w=1", "1.2.3"):
        with pytest.raises(N.NetlistError):
            N.spice_number(bad)


def test_subckts_garbled():
    with pytest.raises(N.NetlistError, match="no .ends"):
        N.subckts(".subckt a x y\nX0 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(N.NetlistError, match="twice"):
        N.subckts(".subckt a x\n.ends\n.subckt a x\n.ends\n")
    with pytest.raises(N.NetlistError, match="inside"):
        N.subckts(".subckt a x\n.subckt b y\n.ends\n.ends\n")
    with pytest.raises(N.NetlistError, match="no subckt"):
        N.transistors(".subckt a x\n.ends\n", "b")
    with pytest.raises(N.NetlistError, match="without w or l"):
        N.transistors(".subckt a x\nX0 x x 0 0 sky130_fd_pr__nfet_01v8 w=1\n.ends\n", "a")


def test_transistors_reads_continuations():
    text = ".subckt a x\n+ y\nX0 x y 0\n+ 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ c\nC0 x y 1f\n.ends\n"
    assert N.subckts(text)["a"].ports == ["x", "y"]
    assert N.transistors(text, "a") == [("X0", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, ["x", "y", "0", "0"])]
    assert N.capacitors(text, "a") == ["C0 x y 1f"]


# ---------------------------------------------------------------- extracted, with Magic

def kit_layout_names(kit) -> set[str]:
    return {p.name for p in kit.mag_dir.iterdir()}


@pytest.fixture(scope="module")
def extracted_once(kit, tmp_path_factory):
    before = kit_layout_names(kit)
    out = tmp_path_factory.mktemp("extracted")
    res = N.extracted(kit, CELL, out)
    assert kit_layout_names(kit) == before, "the extraction wrote into the kit"
    global REAL_EXT
    REAL_EXT = out / f"{CELL}.magic" / f"{CELL}.ext"
    return res


def test_extracted_matches_plain(kit, tmp_path, extracted_once):
    path, name, ports = extracted_once
    ppath, pname, pports = N.plain(kit, CELL, tmp_path)
    assert name == pname == CELL
    assert ports == pports
    text = path.read_text()
    assert N.subckts(text)[CELL].ports == pports
    assert len(N.transistors(text, CELL)) == len(N.transistors(ppath.read_text(), CELL)) == kit_fet_count(kit, CELL)
    assert len(N.capacitors(text, CELL)) >= 1
    assert (path.parent / f"{CELL}.magic" / "magic.log").is_file()


def test_extracted_without_magic_on_path(kit, tmp_path, monkeypatch):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(N.NetlistError, match="'magic' is not found on PATH"):
        N.extracted(kit, CELL, tmp_path / "out")


def test_extracted_missing_layout(kit, tmp_path):
    with pytest.raises(N.NetlistError, match="no layout"):
        N.extract_layout(kit, CELL, tmp_path / "absent.mag", tmp_path / "out")


def test_extracted_garbled_layout(kit, tmp_path):
    src = (kit.mag_dir / f"{CELL}.mag").read_text()
    bad = tmp_path / "garbled.mag"
    bad.write_text(src[:300] + "\ngarbage {{{ rect x y\n")
    with pytest.raises(N.NetlistError, match="extraction with Magic failed") as e:
        N.extract_layout(kit, CELL, bad, tmp_path / "out")
    assert "Magic" in str(e.value) and CELL in str(e.value)


def test_extracted_relabelled_port(kit, tmp_path):
    src = (kit.mag_dir / f"{CELL}.mag").read_text()
    relabelled = re.sub(r"^(flabel .* )Y$", r"\1Z", src, flags=re.M)
    assert relabelled != src
    bad = tmp_path / "relabelled.mag"
    bad.write_text(relabelled)
    with pytest.raises(N.NetlistError, match="ports"):
        N.extract_layout(kit, CELL, bad, tmp_path / "out")


def test_hierarchical_layout_refused_before_magic(kit, tmp_path):
    before = kit_layout_names(kit)
    with pytest.raises(N.NetlistError, match="subcells"):
        N.extracted(kit, NESTED, tmp_path)
    assert not (tmp_path / f"{NESTED}.magic").exists()
    assert kit_layout_names(kit) == before


def fet_lines(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln.startswith("X")]


def cap_tuples(text: str, cell: str) -> Counter:
    """The capacitors of `cell` as a multiset of (first node, second node, value) as written."""
    return Counter(tuple(c.split()[1:]) for c in N.capacitors(text, cell))


@pytest.mark.parametrize("cell", [CELL, "sky130_fd_sc_hd__nor2_1"])
def test_extracted_twice_is_byte_identical(kit, tmp_path, cell):
    """Magic writes the capacitor lines in a different order on each run; the written file must not."""
    first, _, _ = N.extracted(kit, cell, tmp_path / "first")
    second, _, _ = N.extracted(kit, cell, tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()
    for path in (first, second):   # the same circuit as Magic's own output of that run
        raw = (path.parent / f"{cell}.magic" / f"{cell}.ext.spice").read_text()
        assert cap_tuples(path.read_text(), cell) == cap_tuples(raw, cell)
        # each transistor line is Magic's, with the layout's sa and sb added at its end
        written = fet_lines(path.read_text())
        assert all(re.search(r" sa=[0-9.]+ sb=[0-9.]+$", ln) for ln in written), written
        assert [re.sub(r" sa=\S+ sb=\S+$", "", ln) for ln in written] == fet_lines(raw)


CANON_CAPS = [("A", "Y", "0.12f"), ("VPWR", "A", "0.03f"), ("Y", "VGND", "0"), ("A", "VGND", "0.5f"),
              ("A", "VGND", "0.05f"), ("A", "Y", "1.2e-16"), ("VPWR", "VGND", "2f")]


def canon_netlist(caps: list[tuple[str, str, str]], names: list[str]) -> str:
    """A made-up extracted netlist: two transistors, then the capacitors in the order given."""
    return ("* made-up netlist text for this test\n"
            ".subckt cell_x A Y VGND VPWR\n"
            "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.1 ps=1.1 w=0.42 l=0.15\n"
            "X1 VPWR A Y VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.2 as=0.2 ps=2.2 w=0.84 l=0.15\n"
            + "".join(f"{n} {a} {b} {v}\n" for n, (a, b, v) in zip(names, caps))
            + ".ends\n")


def test_canonical_capacitors_same_text_for_two_orders():
    n = len(CANON_CAPS)
    one = canon_netlist(CANON_CAPS, [f"C{i}" for i in range(n)])
    other_order = [CANON_CAPS[i] for i in (4, 2, 6, 0, 5, 1, 3)]
    two = canon_netlist(other_order, [f"C{i}" for i in range(n)])
    three = canon_netlist(list(reversed(CANON_CAPS)), [f"Cpar{9 - i}" for i in range(n)])  # other names too
    assert len({one, two, three}) == 3
    out = N.canonical_capacitors(one)
    assert N.canonical_capacitors(two) == out
    assert N.canonical_capacitors(three) == out
    assert N.canonical_capacitors(out) == out
    # every capacitor kept (nodes as written and value), every transistor line unchanged, nothing else moved
    assert cap_tuples(out, "cell_x") == Counter(CANON_CAPS)
    assert fet_lines(out) == fet_lines(one)
    assert [ln for ln in out.splitlines() if not ln.startswith("C")] == \
        [ln for ln in one.splitlines() if not ln.startswith("C")]
    assert [c.split()[0] for c in N.capacitors(out, "cell_x")] == [f"C{i}" for i in range(n)]
    assert N.subckts(out)["cell_x"].ports == ["A", "Y", "VGND", "VPWR"]


def test_canonical_capacitors_refuses_a_continued_capacitor():
    text = ".subckt a x y\nC0 x y\n+ 1f\n.ends\n"
    with pytest.raises(N.NetlistError, match="continuation"):
        N.canonical_capacitors(text)


# ---------------------------------------------------------------- each check, on a stand-in for Magic

REAL_EXT = None   # Magic's .ext file of CELL from the module's real extraction, which the stand-in writes too


def fake_magic(tmp_path: Path, monkeypatch, *, output: str | None, log: str = "", rc: int = 0,
               sleep: float = 0.0, ext: Path | None = None) -> None:
    """A stand-in `magic` on PATH that writes `output` as the cell's .ext.spice (and `ext`, by default
    the real extraction's .ext file, as the cell's .ext) and prints `log`."""
    bin_dir = tmp_path / "fakebin"
    bin_dir.mkdir()
    data = tmp_path / "fake_output.spice"
    ext_data = tmp_path / "fake_output.ext"
    if output is not None:
        data.write_text(output)
        ext_data.write_text((ext or REAL_EXT).read_text())
    script = bin_dir / "magic"
    script.write_text(
        f"#!{sys.executable}\n"
        "import shutil, sys, time\n"
        f"print({log!r})\n"
        "sys.stdout.flush()\n"
        f"time.sleep({sleep!r})\n"
        + (f"shutil.copyfile({str(data)!r}, {CELL + '.ext.spice'!r})\n"
           f"shutil.copyfile({str(ext_data)!r}, {CELL + '.ext'!r})\n" if output is not None else "")
        + f"sys.exit({rc})\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(bin_dir))


def test_stand_in_passes_on_the_real_output(kit, tmp_path, monkeypatch, extracted_once):
    good = (extracted_once[0].parent / f"{CELL}.magic" / f"{CELL}.ext.spice").read_text()
    fake_magic(tmp_path, monkeypatch, output=good)
    path, _, ports = N.extracted(kit, CELL, tmp_path / "out")
    assert ports == kit_ports(kit, CELL)


def _garble(kit, extracted_once, how: str) -> str:
    text = (extracted_once[0].parent / f"{CELL}.magic" / f"{CELL}.ext.spice").read_text()
    ports = kit_ports(kit, CELL)
    head = f".subckt {CELL} {' '.join(ports)}"
    assert head in text
    if how == "renamed port":
        return text.replace(head, head.replace(" Y", " Z"))
    if how == "missing port":
        return text.replace(head, f".subckt {CELL} {' '.join(ports[:-1])}")
    if how == "one transistor less":
        return re.sub(r"^X0 .*\n", "", text, count=1, flags=re.M)
    if how == "no capacitor":
        return re.sub(r"^C\d+ .*\n", "", text, flags=re.M)
    if how == "other cell":
        return text.replace(f".subckt {CELL} ", ".subckt sky130_fd_sc_hd__other_1 ")
    if how == "no .ends":
        return text.replace(".ends", "")
    if how == "reordered ports":
        return text.replace(head, f".subckt {CELL} {' '.join(reversed(ports))}")
    raise AssertionError(how)


@pytest.mark.parametrize("how, message", [
    ("renamed port", "ports"), ("missing port", "ports"), ("one transistor less", "transistors"),
    ("no capacitor", "no capacitor"), ("other cell", "no subckt"), ("no .ends", "no .ends")])
def test_stand_in_garbled_output_raises(kit, tmp_path, monkeypatch, extracted_once, how, message):
    fake_magic(tmp_path, monkeypatch, output=_garble(kit, extracted_once, how), log="magic stand-in log line")
    with pytest.raises(N.NetlistError, match=message) as e:
        N.extracted(kit, CELL, tmp_path / "out")
    assert "magic stand-in log line" in str(e.value)   # the log tail comes with the error


def test_stand_in_reordered_ports_are_put_back(kit, tmp_path, monkeypatch, extracted_once):
    fake_magic(tmp_path, monkeypatch, output=_garble(kit, extracted_once, "reordered ports"))
    path, _, ports = N.extracted(kit, CELL, tmp_path / "out")
    assert ports == kit_ports(kit, CELL)
    assert N.subckts(path.read_text())[CELL].ports == kit_ports(kit, CELL)
    assert "port order" in path.read_text()


def test_stand_in_exit_code_raises(kit, tmp_path, monkeypatch, extracted_once):
    good = (extracted_once[0].parent / f"{CELL}.magic" / f"{CELL}.ext.spice").read_text()
    fake_magic(tmp_path, monkeypatch, output=good, rc=3)
    with pytest.raises(N.NetlistError, match="exit code 3"):
        N.extracted(kit, CELL, tmp_path / "out")


def test_stand_in_error_in_log_raises(kit, tmp_path, monkeypatch, extracted_once):
    good = (extracted_once[0].parent / f"{CELL}.magic" / f"{CELL}.ext.spice").read_text()
    fake_magic(tmp_path, monkeypatch, output=good, log="File x contained format error")
    with pytest.raises(N.NetlistError, match="format error"):
        N.extracted(kit, CELL, tmp_path / "out")


def test_stand_in_no_output_raises(kit, tmp_path, monkeypatch, extracted_once):
    fake_magic(tmp_path, monkeypatch, output=None)
    with pytest.raises(N.NetlistError, match="no .*ext.spice written"):
        N.extracted(kit, CELL, tmp_path / "out")


def test_stand_in_time_out_raises(kit, tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, output=None, sleep=30.0, log="started")
    with pytest.raises(N.NetlistError, match="did not finish within 1.0 s") as e:
        N.extract_layout(kit, CELL, kit.mag_dir / f"{CELL}.mag", tmp_path / "out", timeout=1.0)
    assert "started" in str(e.value)


def partial_kit(kit, tmp_path, with_netlist: bool) -> K.Kit:
    """A kit folder in tmp_path with (or without) the kit's SPICE netlist and without Magic's startup file."""
    root = tmp_path / kit.name
    spice_dir = root / "libs.ref" / K.LIBRARY / "spice"
    spice_dir.mkdir(parents=True)
    if with_netlist:
        (spice_dir / kit.spice_netlist.name).symlink_to(kit.spice_netlist)
    return K.Kit(root, kit.name)


def test_missing_magic_startup_file_raises(kit, tmp_path):
    part = partial_kit(kit, tmp_path, with_netlist=True)
    with pytest.raises(N.NetlistError, match="Magic startup file"):
        N.extract_layout(part, CELL, kit.mag_dir / f"{CELL}.mag", tmp_path / "out")


def test_missing_kit_netlist_raises(kit, tmp_path):
    part = partial_kit(kit, tmp_path, with_netlist=False)
    with pytest.raises(N.NetlistError, match="SPICE netlist .* is missing"):
        N.plain(part, CELL, tmp_path / "out")
    with pytest.raises(N.NetlistError, match="SPICE netlist .* is missing"):
        N.extract_layout(part, CELL, kit.mag_dir / f"{CELL}.mag", tmp_path / "out")


def test_stand_in_without_ext_file_raises(kit, tmp_path, monkeypatch, extracted_once):
    """Magic wrote its SPICE text but no .ext file: SA/SB cannot be measured, so no netlist."""
    good = (extracted_once[0].parent / f"{CELL}.magic" / f"{CELL}.ext.spice").read_text()
    empty = tmp_path / "no_devices.ext"
    empty.write_text("tech sky130A\n")
    fake_magic(tmp_path, monkeypatch, output=good, ext=empty)
    with pytest.raises(N.NetlistError, match="SA/SB not measured.*no device record"):
        N.extracted(kit, CELL, tmp_path / "out")


@pytest.mark.parametrize("how", ["width", "gate node", "device dropped", "location off the gate"])
def test_stand_in_ext_file_that_does_not_match_raises(kit, tmp_path, monkeypatch, extracted_once, how):
    """A .ext file whose devices are not those of the SPICE text, or not on a gate of the layout."""
    good = (extracted_once[0].parent / f"{CELL}.magic" / f"{CELL}.ext.spice").read_text()
    lines = REAL_EXT.read_text().splitlines(keepends=True)
    k = next(i for i, ln in enumerate(lines) if ln.startswith("device "))
    if how == "width":
        lines[k] = re.sub(r" w=(\d+) ", lambda m: f" w={int(m.group(1)) * 2} ", lines[k])
    elif how == "gate node":
        lines[k] = lines[k].replace('"A"', '"Y"', 1)
    elif how == "device dropped":
        del lines[k]
    else:
        parts = lines[k].split()
        lines[k] = " ".join(parts[:3] + ["-500", "-500", "-499", "-499"] + parts[7:]) + "\n"
    bad = tmp_path / "garbled.ext"
    bad.write_text("".join(lines))
    fake_magic(tmp_path, monkeypatch, output=good, ext=bad)
    with pytest.raises(N.NetlistError, match="SA/SB not measured"):
        N.extracted(kit, CELL, tmp_path / "out")
