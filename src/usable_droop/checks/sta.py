"""OpenSTA reads Liberty files strictly, and sees what the files hold.

`sta -no_init -no_splash -exit script.tcl` runs the template templates/sta/read_liberty.tcl, which reads
every file given, prints one record a line for each library, cell, port and timing arc OpenSTA holds, and
ends with a sentinel line. The check fails on: a missing `sta` binary or input file, a non-zero exit
(1 on a Tcl error; a crash shows as 139 or as a signal), a time-out, any line matching
^(Warning|Error)\\b (OpenSTA prints every message on standard output and warnings never change its exit
code), any line that is not one of its records, a missing or wrong sentinel, and any difference between
the cells, ports, functions and arcs OpenSTA reports and those the files hold (read with liberty-parser),
so that a cell OpenSTA drops without a word fails.
"""
from __future__ import annotations

import os
import re
import shutil
import signal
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
BINARY = "sta"
SENTINEL = re.compile(r"^usable-droop: read (\d+) libraries$")
MESSAGE = re.compile(r"^(Warning|Error)\b")
RECORDS = {
    "library": re.compile(r"^usable-droop: library (\S+)$"),
    "cell": re.compile(r"^usable-droop: cell (\S+) (\S+)$"),
    "port": re.compile(r"^usable-droop: port (\S+) (\S+) (\S+) (\S+) ([01]) ?(.*)$"),
    "arc": re.compile(r"^usable-droop: arc (\S+) (\S+) (\S+) (\S+) (\S+)((?: \w+>\w+)*) cond=(.*)$"),
}
PG_DIRECTION = {"primary_power": "power", "backup_power": "power", "internal_power": "power",
                "primary_ground": "ground", "backup_ground": "ground", "internal_ground": "ground",
                "nwell": "bias", "pwell": "bias", "deepnwell": "bias", "deeppwell": "bias"}
SENSE_EDGES = {"negative_unate": {"rise>fall", "fall>rise"}, "positive_unate": {"rise>rise", "fall>fall"},
               "non_unate": {"rise>rise", "rise>fall", "fall>rise", "fall>fall"}}


class StaCheckError(LibraryCheckError):
    pass


def template_text() -> str:
    return files("usable_droop").joinpath("templates", "sta", "read_liberty.tcl").read_text()


def render_script(paths: list[Path]) -> str:
    for p in paths:
        if re.search(r'[{}\\\n"\[\]$]', str(p)):
            raise StaCheckError(f"path {p} holds a character that cannot stand in a Tcl list")
    return Template(template_text()).substitute(liberty_files=" ".join("{" + str(p) + "}" for p in paths))


def find_binary(environ=None) -> str:
    env = os.environ if environ is None else environ
    exe = shutil.which(BINARY, path=env.get("PATH", ""))
    if exe is None:
        raise StaCheckError(f"OpenSTA binary '{BINARY}' not found on PATH ({env.get('PATH', '')}); "
                            "the OpenSTA check cannot run")
    return exe


# --- what the files hold -------------------------------------------------------------------------
def _s(v) -> str:
    return str(v).strip('"')


def expected_content(path: Path) -> tuple[str, dict]:
    """(library name, {cell: {"ports": {name: (direction, pg, function)}, "arcs": {(from, to, sdf_cond):
    edges}, "inputs": [input pins]}}) as liberty-parser reads the file (sdf_cond "" for an arc without)."""
    try:
        lib = parse_liberty(Path(path).read_text())
    except Exception as e:  # liberty-parser raises several kinds
        raise StaCheckError(f"{path}: liberty-parser cannot read the file ({type(e).__name__}: {e})") from e
    cells = {}
    for c in lib.get_groups("cell"):
        ports, arcs, inputs = {}, {}, []
        for g in c.get_groups("pg_pin"):
            typ = _s(g["pg_type"])
            if typ not in PG_DIRECTION:
                raise StaCheckError(f"{path}: cell {_s(c.args[0])} pg_pin {_s(g.args[0])} pg_type {typ!r}")
            ports[_s(g.args[0])] = (PG_DIRECTION[typ], 1, None)
        for p in c.get_groups("pin"):
            name, direction = _s(p.args[0]), _s(p["direction"])
            ports[name] = (direction, 0, _s(p["function"]) if p["function"] is not None else None)
            if direction == "input":
                inputs.append(name)
            for t in p.get_groups("timing"):
                ttype = _s(t["timing_type"]) if t["timing_type"] is not None else "combinational"
                cond = _s(t["sdf_cond"]) if t["sdf_cond"] is not None else ""
                arcs[(_s(t["related_pin"]), name, cond)] = (ttype, SENSE_EDGES.get(_s(t["timing_sense"]), {"?"}))
        cells[_s(c.args[0])] = {"ports": ports, "arcs": arcs, "inputs": inputs}
    return _s(lib.args[0]), cells


# --- what OpenSTA printed ------------------------------------------------------------------------
def parse_output(text: str, returncode: int, n_files: int) -> dict:
    """OpenSTA's records as {library: {cell: {"ports": {...}, "arcs": {...}}}}; raises StaCheckError on a
    non-zero exit, a Warning/Error line, an unparsed line, or a missing or wrong sentinel."""
    lines = text.splitlines()
    excerpt = "\n".join(lines[:40])
    if returncode == 139 or returncode < 0:
        raise StaCheckError(f"OpenSTA crashed (exit {returncode}):\n{excerpt}")
    if returncode != 0:
        raise StaCheckError(f"OpenSTA exited {returncode}:\n{excerpt}")
    messages = [ln for ln in lines if MESSAGE.match(ln)]
    if messages:
        raise StaCheckError(f"OpenSTA printed {len(messages)} warning/error lines:\n" + "\n".join(messages[:20]))
    libs: dict[str, dict] = {}
    sentinel = None
    for k, ln in enumerate(lines, 1):
        m = SENTINEL.match(ln)
        if m:
            if sentinel is not None or k != len(lines):
                raise StaCheckError(f"OpenSTA output line {k}: the sentinel is not the last line, or repeated")
            sentinel = int(m.group(1))
            continue
        for kind, rx in RECORDS.items():
            m = rx.match(ln)
            if m:
                break
        else:
            raise StaCheckError(f"OpenSTA output line {k} is not one of the script's records: {ln!r}")
        g = m.groups()
        if kind == "library":
            if g[0] in libs:
                raise StaCheckError(f"OpenSTA holds two libraries named {g[0]}")
            libs[g[0]] = {}
            continue
        if g[0] not in libs:
            raise StaCheckError(f"OpenSTA output line {k}: library {g[0]} was not announced")
        cells = libs[g[0]]
        if kind == "cell":
            cells[g[1]] = {"ports": {}, "arcs": {}}
            continue
        if g[1] not in cells:
            raise StaCheckError(f"OpenSTA output line {k}: cell {g[1]} was not announced")
        if kind == "port":
            cells[g[1]]["ports"][g[2]] = (g[3], int(g[4]), g[5].strip() or None)
        else:
            key = (g[2], g[3], g[6].strip())
            if key in cells[g[1]]["arcs"]:
                raise StaCheckError(f"OpenSTA output line {k}: arc {key} given twice")
            cells[g[1]]["arcs"][key] = (g[4], set(g[5].split()))
    if sentinel is None:
        raise StaCheckError("OpenSTA output lacks the sentinel line 'usable-droop: read N libraries': "
                            f"the script did not run to its end\n{excerpt}")
    if sentinel != n_files:
        raise StaCheckError(f"OpenSTA read {sentinel} libraries, {n_files} were given")
    if len(libs) != n_files:
        raise StaCheckError(f"OpenSTA holds {len(libs)} libraries ({sorted(libs)}), {n_files} were given")
    return libs


def _same_function(a: str | None, b: str | None, inputs: list[str]) -> bool:
    if a is None or b is None:
        return a is None and b is None
    try:
        return truth_table(a, inputs) == truth_table(b, inputs)
    except FunctionError:
        return False


def _arc_text(arc: tuple) -> str:
    return f"{arc[0]} -> {arc[1]}" + (f" (sdf_cond {arc[2]})" if len(arc) > 2 and arc[2] else "")


def compare(expected: dict[str, dict], seen: dict[str, dict]) -> list[str]:
    """Differences between what the files hold and what OpenSTA reported."""
    diffs = []
    for lib in sorted(set(expected) | set(seen)):
        if lib not in seen:
            diffs.append(f"library {lib} is in the files but OpenSTA does not hold it")
            continue
        if lib not in expected:
            diffs.append(f"OpenSTA holds library {lib}, which no file names")
            continue
        exp, got = expected[lib], seen[lib]
        for cell in sorted(set(exp) | set(got)):
            if cell not in got:
                diffs.append(f"{lib}: cell {cell} is in the file but OpenSTA dropped it")
                continue
            if cell not in exp:
                diffs.append(f"{lib}: OpenSTA holds cell {cell}, which the file lacks")
                continue
            e, g = exp[cell], got[cell]
            for port in sorted(set(e["ports"]) | set(g["ports"])):
                if port not in g["ports"]:
                    diffs.append(f"{lib}/{cell}: port {port} is in the file but not in OpenSTA")
                elif port not in e["ports"]:
                    diffs.append(f"{lib}/{cell}: OpenSTA holds port {port}, which the file lacks")
                else:
                    (ed, ep, ef), (gd, gp, gf) = e["ports"][port], g["ports"][port]
                    if (ed, ep) != (gd, gp):
                        diffs.append(f"{lib}/{cell}/{port}: file direction {ed} pg {ep}, OpenSTA {gd} pg {gp}")
                    if not _same_function(ef, gf, e["inputs"]):
                        diffs.append(f"{lib}/{cell}/{port}: file function {ef!r}, OpenSTA {gf!r}")
            for arc in sorted(set(e["arcs"]) | set(g["arcs"])):
                if arc not in g["arcs"]:
                    diffs.append(f"{lib}/{cell}: arc {_arc_text(arc)} is in the file but not in OpenSTA")
                elif arc not in e["arcs"]:
                    diffs.append(f"{lib}/{cell}: OpenSTA holds arc {_arc_text(arc)}, which the file lacks")
                elif e["arcs"][arc] != g["arcs"][arc]:
                    diffs.append(f"{lib}/{cell}: arc {_arc_text(arc)} file {e['arcs'][arc]}, "
                                 f"OpenSTA {g['arcs'][arc]}")
    return diffs


def run_script(script: Path, timeout_s: float = TIMEOUT_S) -> tuple[int, str]:
    """`sta -no_init -no_splash -exit SCRIPT` in the script's own folder, in its own process group (stopped
    whole on a time-out, which raises); (exit code, standard output and error). The one place OpenSTA is
    started."""
    exe = find_binary()
    script = Path(script)
    proc = subprocess.Popen([exe, "-no_init", "-no_splash", "-exit", script.name], cwd=script.parent,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            start_new_session=True)
    try:
        out, _ = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.communicate()
        raise StaCheckError(f"OpenSTA did not finish {script} within {timeout_s} s (time-out)") from e
    return proc.returncode, out.decode(errors="replace")


def run(script: str, timeout_s: float = TIMEOUT_S) -> tuple[int, str]:
    """Run OpenSTA on `script` text in its own scratch folder; (exit code, standard output and error)."""
    work = Path(tempfile.mkdtemp(prefix="ud-sta-", dir="/tmp"))
    try:
        (work / "script.tcl").write_text(script)
        return run_script(work / "script.tcl", timeout_s)
    finally:
        shutil.rmtree(work, ignore_errors=True)


def read_libraries(paths, timeout_s: float = TIMEOUT_S) -> dict:
    """OpenSTA reads every file in `paths` with no message, and holds what they hold.

    Returns {"files": [...], "libraries": {lib: {cell: {"ports", "arcs"}}}, "seconds": float}."""
    paths = [Path(p).resolve() for p in paths]
    if not paths:
        raise StaCheckError("no Liberty file given to the OpenSTA check")
    expected = {}
    for p in paths:
        if not p.is_file():
            raise StaCheckError(f"Liberty file {p} does not exist")
        name, cells = expected_content(p)
        if name in expected:
            raise StaCheckError(f"two files name library {name}; OpenSTA would hold them under one name")
        expected[name] = cells
    script = render_script(paths)
    t0 = time.monotonic()
    rc, out = run(script, timeout_s)
    seen = parse_output(out, rc, len(paths))
    diffs = compare(expected, seen)
    if diffs:
        raise StaCheckError("OpenSTA does not hold what the files hold:\n  " + "\n  ".join(diffs[:30]))
    return {"files": [str(p) for p in paths], "libraries": seen, "seconds": time.monotonic() - t0}
