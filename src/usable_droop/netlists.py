"""A kit cell's transistor netlist, of one of two kinds, written into a given folder.

- plain: the cell's .subckt copied from the kit's SPICE netlist, with every subckt it instantiates;
- extracted: from the kit's layout with Magic, capacitances only, as "Facts about the kit and the tools on this machine" describes
  ("Magic: a cell's netlist from its layout"), and checked against the plain netlist (same ports, same
  transistor count, at least one capacitor); each transistor is given the SA and SB measured from the
  layout (`usable_droop.layout`), which Magic does not write.

Each returns (path, subckt name, port list); the port order is always the plain netlist's. Every netlist
is written by `_write`, the one place a netlist file is made; an extracted one has its capacitor lines put
in a canonical order first (`canonical_capacitors`), so that the same layout gives the same text.
"""
from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from string import Template

from . import layout as layout_stress
from .kit import Kit

KINDS = ("plain", "extracted")
MAGIC = "magic"
MAGIC_TIMEOUT_S = 120.0
TEMPLATE = Path(__file__).with_name("templates") / "magic" / "extract.tcl"
LOG_TAIL_LINES = 25


class NetlistError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------------
# Reading SPICE text

@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[str]      # body, one logical line each (continuations joined, comments dropped)
    text: str             # the raw text from .subckt to .ends, inclusive
    header: str           # the raw .subckt line and its continuation lines


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix, as ngspice reads it (trailing unit letters ignored)."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


def _strip_comment(line: str) -> str:
    for mark in (" $", "\t$", ";"):
        k = line.find(mark)
        if k >= 0:
            line = line[:k]
    return line.rstrip()


def _logical(raw_lines: list[str]) -> list[str]:
    out: list[str] = []
    for raw in raw_lines:
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"continuation line with nothing to continue: {s!r}")
            out[-1] += " " + _strip_comment(s[1:]).strip()
        else:
            out.append(_strip_comment(s))
    return out


def subckts(text: str, source: str = "netlist") -> dict[str, Subckt]:
    """Every .subckt ... .ends block of `text`, by name. Raises on nesting, a missing .ends or a
    name defined twice."""
    raw = text.splitlines(keepends=True)
    out: dict[str, Subckt] = {}
    i = 0
    while i < len(raw):
        if not raw[i].lstrip().lower().startswith(".subckt"):
            i += 1
            continue
        start = i
        i += 1
        while i < len(raw) and raw[i].lstrip().startswith("+"):
            i += 1
        header = "".join(raw[start:i])
        body_start = i
        while i < len(raw) and not raw[i].lstrip().lower().startswith(".ends"):
            if raw[i].lstrip().lower().startswith(".subckt"):
                raise NetlistError(f"{source}: .subckt inside another at line {i + 1}")
            i += 1
        if i == len(raw):
            raise NetlistError(f"{source}: .subckt at line {start + 1} has no .ends")
        head = _logical(header.splitlines())[0].split()
        if len(head) < 2:
            raise NetlistError(f"{source}: .subckt without a name at line {start + 1}")
        name = head[1]
        if name in out:
            raise NetlistError(f"{source}: subckt {name} is defined twice")
        out[name] = Subckt(name, head[2:], _logical(raw[body_start:i]), "".join(raw[start:i + 1]), header)
        i += 1
    return out


def _instance(line: str) -> tuple[str, list[str], str, dict[str, str]]:
    """An X or M line: (name, nodes, model, parameters)."""
    tokens = line.split()
    if "=" in tokens:
        raise NetlistError(f"parameter with spaces around '=' is not read here: {line!r}")
    k = next((n for n, t in enumerate(tokens) if "=" in t), len(tokens))
    if k < 3:
        raise NetlistError(f"instance line without nodes and model: {line!r}")
    params = {}
    for t in tokens[k:]:
        if "=" not in t:
            raise NetlistError(f"positional token after parameters: {line!r}")
        key, val = t.split("=", 1)
        params[key.lower()] = val
    return tokens[0], tokens[1:k - 1], tokens[k - 1], params


def _is_transistor(model: str) -> bool:
    return re.search(r"(^|_)[np]fet", model, re.I) is not None


def transistors(netlist_text: str, cell: str) -> list[tuple[str, str, float, float, list[str]]]:
    """(name, model, w, l, nodes) of each transistor of subckt `cell`, w and l as the SPICE numbers
    written (the kit's models read them in um)."""
    blocks = subckts(netlist_text)
    if cell not in blocks:
        raise NetlistError(f"no subckt {cell} in the netlist")
    out = []
    for line in blocks[cell].lines:
        if line[0] not in "XxMm":
            continue
        name, nodes, model, params = _instance(line)
        if model in blocks or not _is_transistor(model):
            continue
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{cell}: transistor without w or l: {line!r}")
        out.append((name, model, spice_number(params["w"]), spice_number(params["l"]), nodes))
    return out


def capacitors(netlist_text: str, cell: str) -> list[str]:
    blocks = subckts(netlist_text)
    if cell not in blocks:
        raise NetlistError(f"no subckt {cell} in the netlist")
    return [line for line in blocks[cell].lines if line[0] in "Cc"]


@lru_cache(maxsize=4)
def _kit_subckts(path: str, mtime: float) -> dict[str, Subckt]:
    return subckts(Path(path).read_text(), source=path)


def kit_subckts(kit: Kit) -> dict[str, Subckt]:
    p = kit.spice_netlist
    if not p.is_file():
        raise NetlistError(f"the kit's SPICE netlist {p} is missing")
    return _kit_subckts(str(p), p.stat().st_mtime)


def _with_dependencies(blocks: dict[str, Subckt], cell: str) -> list[Subckt]:
    """The cell's block, then each subckt it instantiates (at any depth), each once."""
    order: list[str] = []
    todo = [cell]
    while todo:
        name = todo.pop(0)
        if name in order:
            continue
        order.append(name)
        for line in blocks[name].lines:
            if line[0] in "Xx":
                model = _instance(line)[2]
                if model in blocks and model not in order:
                    todo.append(model)
    return [blocks[n] for n in order]


# ---------------------------------------------------------------------------------------------------
# Writing

def _capacitor_key(line: str) -> tuple:
    tokens = line.split()
    if len(tokens) < 4:
        raise NetlistError(f"capacitor line without two nodes and a value: {line!r}")
    try:
        value = spice_number(tokens[3])
    except NetlistError:
        value = float("inf")      # not a plain number: ordered after the numbers, by its text below
    return tokens[1], tokens[2], value, " ".join(tokens[3:])


def canonical_capacitors(text: str) -> str:
    """`text` with the capacitor lines of each .subckt block sorted by (first node, second node, value)
    and renamed C0, C1, ... in that order, in the places the capacitor lines had; every other line is
    kept as it is.

    Why: Magic writes the capacitor lines of one layout in a different order on each run. Measured by
    extracting lpflow_clkinvkapwr_1 10 times, nor2_1 and lpflow_inputisolatch_1 6 times each and
    dfxtp_1 4 times (`extract_layout` into separate folders, before this function was applied) gave 8,
    4, 5 and 4 different files, and between runs of a cell the only difference was the order of the C
    lines, hence their names, which Magic numbers C0, C1, ... as written. The set of
    (first node, second node, value) of the C lines was the same in every run, each line's two nodes
    in the same order; the transistor lines, the node names and the other lines were identical.

    Why the circuit is kept: each capacitor line keeps its nodes and value; only its name and its
    place among the capacitor lines change. The order of element lines in a SPICE netlist does not
    change the circuit, and the names stay unique (all the capacitor lines of a block are renamed
    together, and only capacitor lines start with C). A capacitor line followed by a continuation line
    is refused (Magic wrote none in the runs above) rather than sorted without its continuation."""
    lines = text.splitlines(keepends=True)
    inside = False
    block: list[int] = []        # indices of the capacitor lines of the current block

    def flush():
        ordered = sorted((lines[i] for i in block), key=_capacitor_key)
        for n, (i, line) in enumerate(zip(block, ordered)):
            end = line[len(line.rstrip("\r\n")):]
            lines[i] = f"C{n} " + " ".join(line.split()[1:]) + end
        block.clear()

    for i, raw in enumerate(lines):
        s = raw.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            inside = True
        elif low.startswith(".ends"):
            flush()
            inside = False
        elif inside and s[:1] in ("C", "c"):
            if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
                raise NetlistError(f"capacitor line with a continuation line is not sorted here: {s!r}")
            block.append(i)
    if block:
        raise NetlistError("a .subckt block with capacitors has no .ends")
    return "".join(lines)


def _write(out_dir: Path, cell: str, kind: str, text: str) -> Path:
    """The one place a netlist file is written: <out_dir>/<cell>.<kind>.spice."""
    path = Path(out_dir) / f"{cell}.{kind}.spice"
    path.write_text(text)
    return path


def plain(kit: Kit, cell: str, out_dir: Path) -> tuple[Path, str, list[str]]:
    blocks = kit_subckts(kit)
    if cell not in blocks:
        raise NetlistError(f"cell {cell} has no subckt in the kit's SPICE netlist {kit.spice_netlist}")
    parts = _with_dependencies(blocks, cell)
    text = (f"* {cell}: plain netlist, copied from the kit's SPICE netlist {kit.spice_netlist}\n"
            + (f"* with the subckts it instantiates: {' '.join(b.name for b in parts[1:])}\n"
               if len(parts) > 1 else "")
            + "\n" + "\n".join(b.text.rstrip("\n") + "\n" for b in parts))
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    return _write(out_dir, cell, "plain", text), cell, list(blocks[cell].ports)


def _tail(text: str, n: int = LOG_TAIL_LINES) -> str:
    return "\n".join(text.splitlines()[-n:])


def _run(cmd: list[str], cwd: Path, timeout: float) -> tuple[int, str, bool]:
    """Run `cmd` in its own process group; on time-out stop that group. (exit code, output, timed out)"""
    proc = subprocess.Popen(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, start_new_session=True)
    try:
        out, _ = proc.communicate(timeout=timeout)
        return proc.returncode, out.decode(errors="replace"), False
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        out, _ = proc.communicate()
        return proc.returncode, out.decode(errors="replace"), True


def extracted(kit: Kit, cell: str, out_dir: Path, *, timeout: float = MAGIC_TIMEOUT_S
              ) -> tuple[Path, str, list[str]]:
    return extract_layout(kit, cell, kit.mag_dir / f"{cell}.mag", out_dir, timeout=timeout)


def run_magic(kit: Kit, cell: str, layout: Path, scratch: Path, *, timeout: float = MAGIC_TIMEOUT_S
              ) -> tuple[str, Path, Path]:
    """Run Magic's extraction of `cell` on a read-only copy of `layout` in the folder `scratch`, which it
    makes afresh. Returns (the SPICE text Magic wrote, the copied .mag, Magic's .ext file of the cell)."""
    layout = Path(layout)
    if not layout.is_file():
        raise NetlistError(f"cell {cell} has no layout: {layout} is missing")
    uses = [ln.split()[1] if len(ln.split()) > 1 else ln for ln in layout.read_text(errors="replace").splitlines()
            if ln.startswith("use ")]
    if uses:
        # Magic writes the .ext file of each subcell beside the layout it loads it from, which for a
        # subcell is the kit's own folder: a hierarchical layout is refused before Magic runs.
        raise NetlistError(f"cell {cell}: layout {layout} instantiates subcells ({', '.join(uses)}); "
                           "only a flat layout is extracted here")
    magic = shutil.which(MAGIC)
    if magic is None:
        raise NetlistError(f"cell {cell}: '{MAGIC}' is not found on PATH; the extracted netlist needs Magic")
    if not kit.magicrc.is_file():
        raise NetlistError(f"cell {cell}: the kit's Magic startup file {kit.magicrc} is missing")
    scratch = Path(scratch)
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)
    mag = scratch / f"{cell}.mag"
    shutil.copyfile(layout, mag)
    os.chmod(mag, 0o444)
    result = f"{cell}.ext.spice"
    script = Template(TEMPLATE.read_text()).substitute(cell=cell, output=result)
    (scratch / "extract.tcl").write_text(script)
    log_path = scratch / "magic.log"
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), "extract.tcl"]
    rc, log, timed_out = _run(cmd, scratch, timeout)
    log_path.write_text(log)
    if timed_out:
        raise NetlistError(f"cell {cell}: Magic did not finish within {timeout} s and was stopped; "
                           f"log {log_path} tail:\n{_tail(log)}")

    def fail(why: str):
        raise NetlistError(f"cell {cell}: extraction with Magic failed: {why}; log {log_path} tail:\n{_tail(log)}")

    if rc != 0:
        fail(f"exit code {rc}")
    bad = [ln for ln in log.splitlines() if re.search(r"\berror\b", ln, re.I)]
    if bad:
        fail(f"the log reports {bad[0]!r}")
    out_file = scratch / result
    if not out_file.is_file():
        fail(f"no {result} written")
    ext = scratch / f"{cell}.ext"
    if not ext.is_file():
        fail(f"no {ext.name} written")
    return out_file.read_text(), mag, ext


def extract_layout(kit: Kit, cell: str, layout: Path, out_dir: Path, *, timeout: float = MAGIC_TIMEOUT_S
                   ) -> tuple[Path, str, list[str]]:
    """Extract `cell` with Magic from the layout file `layout` (the kit's, or another for a test), and
    give each transistor the SA and SB measured from the layout (`usable_droop.layout`)."""
    blocks = kit_subckts(kit)
    if cell not in blocks:
        raise NetlistError(f"cell {cell} has no subckt in the kit's SPICE netlist {kit.spice_netlist}: "
                           "the extracted netlist is checked against it")
    ref_ports = list(blocks[cell].ports)
    ref_fets = transistors(blocks[cell].text, cell)
    out_dir = Path(out_dir)
    scratch = out_dir / f"{cell}.magic"
    text, mag, ext = run_magic(kit, cell, layout, scratch, timeout=timeout)
    out_file = scratch / f"{cell}.ext.spice"
    log_path = scratch / "magic.log"

    def fail(why: str):
        log = log_path.read_text() if log_path.is_file() else ""
        raise NetlistError(f"cell {cell}: extraction with Magic failed: {why}; log {log_path} tail:\n{_tail(log)}")

    try:
        got = subckts(text, source=str(out_file))
        fets = transistors(text, cell) if cell in got else []
    except NetlistError as e:
        fail(str(e))
    if cell not in got:
        fail(f"no subckt {cell} in {out_file}")
    ports = got[cell].ports
    if len(set(ports)) != len(ports) or set(ports) != set(ref_ports):
        fail(f"ports {ports} are not the plain netlist's {ref_ports}")
    if len(fets) != len(ref_fets):
        fail(f"{len(fets)} transistors where the plain netlist has {len(ref_fets)}")
    if not capacitors(text, cell):
        fail("no capacitor in the extracted netlist")
    try:
        measured = layout_stress.stresses(mag, ext)
        text = with_stress(text, cell, measured, layout_stress.read_mag(mag).unit_um)
    except (layout_stress.LayoutError, NetlistError) as e:
        raise NetlistError(f"cell {cell}: SA/SB not measured from the layout: {e}") from None

    header = f".subckt {cell} {' '.join(ref_ports)}\n"
    body = text.replace(subckts(text)[cell].header, header, 1)
    try:
        body = canonical_capacitors(body)
    except NetlistError as e:
        fail(str(e))
    note = (f"* {cell}: extracted from the kit's layout {Path(layout).name} with Magic, capacitances only;\n"
            "* each transistor's sa and sb (um) measured from the layout (usable_droop.layout)\n"
            + ("* the .subckt line is put in the plain netlist's port order\n" if ports != ref_ports else ""))
    return _write(out_dir, cell, "extracted", note + body), cell, ref_ports


def _close(a: float, b: float) -> bool:
    """Two sizes equal as Magic prints them (six significant digits)."""
    return abs(a - b) <= 1e-5 * max(abs(a), abs(b), 1e-9)


def with_stress(text: str, cell: str, measured: list, unit_um: float) -> str:
    """`text` (Magic's SPICE output) with ` sa=... sb=...` (um) added to each transistor line of `cell`.

    Each X line is matched to its .ext record by model, gate, bulk, w, l and its two source/drain
    terminals (node, area, perimeter, in either order). Records that match the same line are devices in
    parallel with the same nodes and sizes, so which of them gets which distances does not change the
    circuit; they are taken in the .ext file's order. A line or a record left without a partner, a
    transistor line continued over several lines, or one that already has sa or sb, is refused."""
    lines = text.splitlines(keepends=True)
    blocks = subckts(text)
    if cell not in blocks:
        raise NetlistError(f"no subckt {cell} in the netlist")
    start = next(i for i, ln in enumerate(lines) if ln.lstrip().lower().startswith(".subckt")
                 and ln.split()[1:2] == [cell])
    free = list(measured)
    out = list(lines)
    i = start + 1
    while i < len(lines) and not lines[i].lstrip().lower().startswith(".ends"):
        raw = lines[i]
        if raw[:1] in "Xx":
            name, nodes, model, params = _instance(_strip_comment(raw.strip()))
            if _is_transistor(model):
                if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
                    raise NetlistError(f"transistor line {name} is continued on the next line; not read here")
                if "sa" in params or "sb" in params:
                    raise NetlistError(f"transistor line {name} already has sa or sb")
                d, g, s_, b = nodes
                size = {k: spice_number(params[k]) for k in ("w", "l", "ad", "as", "pd", "ps")}
                k = next((n for n, (dev, _) in enumerate(free) if _matches(dev, model, d, g, s_, b, size, unit_um)),
                         None)
                if k is None:
                    raise NetlistError(f"transistor line {name} ({model}, gate {g}) matches no device of "
                                       "Magic's .ext file")
                st = free.pop(k)[1]
                out[i] = raw.rstrip("\r\n") + f" sa={_um(st.sa)} sb={_um(st.sb)}\n"
        i += 1
    if free:
        dev = free[0][0]
        raise NetlistError(f"{len(free)} device(s) of Magic's .ext file match no transistor line, the first "
                           f"{dev.model} at ({dev.x}, {dev.y})")
    return "".join(out)


def _um(x: float) -> str:
    return f"{round(x, 6):.6g}"


def _matches(dev, model: str, d: str, g: str, s: str, b: str, size: dict, u: float) -> bool:
    if dev.model != model or dev.gate != g or dev.bulk != b:
        return False
    if not (_close(dev.w * u, size["w"]) and _close(dev.l * u, size["l"])):
        return False
    (n1, a1, p1), (n2, a2, p2) = dev.terminals

    def term(node, area, perim, n, a, p):
        return node == n and _close(area, a * u * u) and _close(perim, p * u)
    return ((term(d, size["ad"], size["pd"], n1, a1, p1) and term(s, size["as"], size["ps"], n2, a2, p2))
            or (term(d, size["ad"], size["pd"], n2, a2, p2) and term(s, size["as"], size["ps"], n1, a1, p1)))


def netlist(kit: Kit, cell: str, kind: str, out_dir: Path) -> tuple[Path, str, list[str]]:
    if kind == "plain":
        return plain(kit, cell, out_dir)
    if kind == "extracted":
        return extracted(kit, cell, out_dir)
    raise NetlistError(f"netlist kind {kind!r} is not one of {KINDS}")
