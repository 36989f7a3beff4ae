"""Yosys maps a small design onto a written Liberty library, with no warning.

The design (templates/yosys/chain.v) holds one module for each function class of the characterised
cells: inverter, buffer, NOR, AND with one input inverted, OR. The check reads the library's cells and
their functions, takes the first class the library holds in the order of CLASSES (an inverter first),
and runs `yosys -q -e '.*'` (any warning is an error) on templates/yosys/map.ys (function matching;
ABC's read_lib refuses a library with fewer than three cell classes, which a one-cell file always is)
or, for a buffer, templates/yosys/map_buffer.ys (insbuf). It then reads the statistics (`stat -json
-liberty`) and the written netlist, and fails unless both list the same instances, at least one, every
one a cell of the library whose function is the class mapped, and no Yosys internal cell.

Each run has its own scratch folder and TMPDIR (Yosys caches compiled libraries under $TMPDIR).
A missing binary or file, a non-zero exit, a time-out, a warning line or a missing output fails.
"""
from __future__ import annotations

import itertools
import json
import os
import re
import shutil
import subprocess
import tempfile
import time
from importlib.resources import files
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from . import LibraryCheckError
from ..functions import FunctionError, truth_table

TIMEOUT_S = 300.0
BINARY = "yosys"

# (class, input count, function of the inputs, design module)
CLASSES = (
    ("inverter", 1, lambda a: 1 - a, "chain_inv"),
    ("nor", 2, lambda a, b: 1 - (a | b), "chain_nor"),
    ("andnot", 2, lambda a, b: a & (1 - b), "chain_andnot"),
    ("or", 2, lambda a, b: a | b, "chain_or"),
    ("buffer", 1, lambda a: a, "chain_buf"),
)
MESSAGE = re.compile(r"warning|error", re.I)


class YosysCheckError(LibraryCheckError):
    pass


def find_binary(environ=None) -> str:
    env = os.environ if environ is None else environ
    exe = shutil.which(BINARY, path=env.get("PATH", ""))
    if exe is None:
        raise YosysCheckError(f"Yosys binary '{BINARY}' not found on PATH ({env.get('PATH', '')}); "
                              "the Yosys check cannot run")
    return exe


def _template(name: str) -> str:
    return files("usable_droop").joinpath("templates", "yosys", name).read_text()


def design_path() -> Path:
    return Path(str(files("usable_droop").joinpath("templates", "yosys", "chain.v")))


def _s(v) -> str:
    return str(v).strip('"')


def classify(function: str, inputs: list[str]) -> str | None:
    """The class of CLASSES whose function equals `function` for some order of `inputs`, or None."""
    try:
        table = truth_table(function, inputs)
    except FunctionError:
        return None
    for name, n, f, _ in CLASSES:
        if n != len(inputs):
            continue
        for perm in itertools.permutations(range(n)):
            want = tuple(f(*(bits[k] for k in perm)) for bits in itertools.product((0, 1), repeat=n))
            if want == table:
                return name
    return None


def library_cells(path: Path) -> dict[str, dict]:
    """cell -> {"inputs": [...], "outputs": {pin: function}, "class": class or None}."""
    try:
        lib = parse_liberty(Path(path).read_text())
    except Exception as e:  # liberty-parser raises several kinds
        raise YosysCheckError(f"{path}: liberty-parser cannot read the file to choose a design "
                              f"({type(e).__name__}: {e})") from e
    out = {}
    for c in lib.get_groups("cell"):
        inputs, outputs = [], {}
        for p in c.get_groups("pin"):
            direction = _s(p["direction"])
            if direction == "input":
                inputs.append(_s(p.args[0]))
            elif direction == "output" and p["function"] is not None:
                outputs[_s(p.args[0])] = _s(p["function"])
        cls = classify(next(iter(outputs.values())), inputs) if len(outputs) == 1 else None
        out[_s(c.args[0])] = {"inputs": inputs, "outputs": outputs, "class": cls}
    return out


def choose_design(cells: dict[str, dict]) -> tuple[str, str, list[str]]:
    """(class, design module, cells of that class) for the first class of CLASSES the library holds."""
    for name, _, _, module in CLASSES:
        members = [c for c, d in cells.items() if d["class"] == name]
        if members:
            return name, module, members
    listing = ", ".join(f"{c} {d['outputs']}" for c, d in cells.items()) or "no cell"
    raise YosysCheckError(f"the library holds no usable cell for the design (classes "
                          f"{[c[0] for c in CLASSES]}): {listing}")


_INSTANCE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\($")


def netlist_instances(text: str) -> dict[str, int]:
    """Cell type -> count of the instances in a netlist written by `write_verilog -noattr -noexpr`."""
    counts: dict[str, int] = {}
    for ln in text.splitlines():
        m = _INSTANCE.match(ln)
        if m and m.group(1) != "module":
            t = m.group(1).lstrip("\\")
            counts[t] = counts.get(t, 0) + 1
    return counts


def run(script: str, work: Path, timeout_s: float = TIMEOUT_S) -> tuple[int, str]:
    exe = find_binary()
    tmp = work / "tmp"
    tmp.mkdir()
    env = dict(os.environ, TMPDIR=str(tmp))
    if env.get("TERM", "dumb") in ("", "dumb"):
        env["TERM"] = "xterm"
    (work / "map.ys").write_text(script)
    try:
        proc = subprocess.run([exe, "-q", "-e", ".*", "-s", "map.ys"], cwd=work, env=env,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise YosysCheckError(f"Yosys did not finish within {timeout_s} s (time-out)") from e
    return proc.returncode, proc.stdout


def map_library(path, timeout_s: float = TIMEOUT_S, top: str | None = None) -> dict:
    """Map the design onto the library at `path`; `top` forces a design module (tests).

    Returns {"library", "class", "top", "cells": {type: count}, "area", "seconds"}."""
    path = Path(path).resolve()
    find_binary()
    if not path.is_file():
        raise YosysCheckError(f"Liberty file {path} does not exist")
    if re.search(r'["\s]', str(path)):
        raise YosysCheckError(f"path {path} holds a quote or a blank, which a Yosys script cannot quote")
    lib_cells = set(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', path.read_text(), re.M))
    if top is None:
        cells = library_cells(path)
        cls, top, members = choose_design(cells)
    else:
        cls, members = None, sorted(lib_cells)
    work = Path(tempfile.mkdtemp(prefix="ud-ys-", dir="/tmp"))
    try:
        subs = {"liberty": str(path), "design": str(design_path()), "top": top,
                "stat_file": str(work / "stat.json"), "netlist_file": str(work / "netlist.v")}
        if cls == "buffer":
            cell = members[0]
            pins = cells[cell]
            subs.update(cell=cell, in_pin=pins["inputs"][0], out_pin=next(iter(pins["outputs"])))
            script = Template(_template("map_buffer.ys")).substitute(subs)
        else:
            script = Template(_template("map.ys")).substitute(subs)
        t0 = time.monotonic()
        rc, out = run(script, work, timeout_s)
        excerpt = "\n".join(out.splitlines()[:40])
        if rc != 0:
            raise YosysCheckError(f"Yosys exited {rc} mapping {top} onto {path.name}:\n{excerpt}")
        messages = [ln for ln in out.splitlines() if MESSAGE.search(ln)]
        if messages:
            raise YosysCheckError("Yosys printed warning/error lines:\n" + "\n".join(messages[:20]))
        for f in ("stat.json", "netlist.v"):
            if not (work / f).is_file():
                raise YosysCheckError(f"Yosys wrote no {f} mapping {top} onto {path.name}")
        try:
            stat = json.loads((work / "stat.json").read_text())
            by_type = stat["design"]["num_cells_by_type"]
            area = float(stat["design"]["area"]) if "area" in stat["design"] else None
        except (ValueError, KeyError, TypeError) as e:
            raise YosysCheckError(f"Yosys statistics cannot be read: {e}") from e
        instances = netlist_instances((work / "netlist.v").read_text())
    finally:
        shutil.rmtree(work, ignore_errors=True)
    if instances != by_type:
        raise YosysCheckError(f"Yosys statistics {by_type} and written netlist {instances} disagree")
    if not instances:
        raise YosysCheckError(f"Yosys mapped {top} onto {path.name} with no cell")
    foreign = sorted(t for t in instances if t not in members)
    if foreign:
        raise YosysCheckError(f"the netlist mapped onto {path.name} uses {foreign}, not cells of the library "
                              f"of class {cls or 'any'} ({members})")
    if area is None or not area > 0:
        raise YosysCheckError(f"Yosys reports no area for the mapped netlist ({area})")
    return {"library": str(path), "class": cls, "top": top, "cells": instances, "area": area,
            "seconds": time.monotonic() - t0}
