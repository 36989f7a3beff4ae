"""OpenSTA at a written library's own limits: for every timing arc of every cell, the cell alone between
a primary input and output, the input driven with its pin's max_transition (the largest slew the tables
hold) and the output loaded with its pin's max_capacitance (the largest load), each one part in a
million under the limit (OpenSTA's single precision), and OpenSTA's worst
max-slew and max-capacitance checks must both be MET. An output's max_transition below the transition its
own tables give there (the largest input slew was written before) shows as a VIOLATED max slew.

The check fails on: a missing `sta` or file, a non-zero exit, a time-out, any Warning or Error line, a
missing check section or sentinel, an unparsed slack line, and any VIOLATED slack.
"""
from __future__ import annotations

import re
from importlib.resources import files
from pathlib import Path
from string import Template

from . import LibraryCheckError
from .sta import MESSAGE, run_script
from ..writers.liberty import read_liberty_cells

SECTIONS = ("max slew", "max capacitance")
SLACK = re.compile(r"^Slack\s+(-?[0-9.]+)\s+\((MET|VIOLATED)\)$")
SENTINEL = "usable-droop: limits done"
# The slew and load are set one part in a million under the written limits: OpenSTA holds them in single
# precision, and a load set exactly at max_capacitance came out "slack 0 (VIOLATED)" on some files.
UNDER = 1e-6


class LimitsError(LibraryCheckError):
    pass


def _template(name: str) -> Template:
    return Template(files("usable_droop").joinpath("templates", "sta", name).read_text())


def parse_report(text: str, returncode: int) -> dict[str, tuple[float, str]]:
    """{section: (slack, MET|VIOLATED)} from one run's output; raises LimitsError on anything else."""
    if returncode != 0:
        raise LimitsError(f"OpenSTA exited {returncode}:\n{text[-2000:]}")
    lines = [ln.strip() for ln in text.splitlines()]
    msgs = [ln for ln in lines if MESSAGE.match(ln)]
    if msgs:
        raise LimitsError(f"OpenSTA printed: {msgs[0]}")
    if SENTINEL not in lines:
        raise LimitsError("OpenSTA's limit report lacks its sentinel line (the script did not finish)")
    out, section = {}, None
    for ln in lines:
        if ln in SECTIONS:
            section = ln
        elif ln.startswith("Slack"):
            m = SLACK.match(ln)
            if not m or section is None:
                raise LimitsError(f"unparsed slack line {ln!r}")
            out[section] = (float(m.group(1)), m.group(2))
    missing = [s for s in SECTIONS if s not in out]
    if missing:
        raise LimitsError(f"OpenSTA reported no {', '.join(missing)} check")
    return out


def check_limits(path, timeout_s: float = 300.0) -> list[dict]:
    """One row per cell and arc: {cell, from, to, slew, load, max slew, max capacitance}; raises
    LimitsError naming every arc whose check was VIOLATED."""
    path = Path(path).resolve()
    if not path.is_file():
        raise LimitsError(f"Liberty file {path} does not exist")
    from ..folders import TemporaryFolder
    rows, bad = [], []
    with TemporaryFolder("ud-limits-") as tmp:         # the tool's own, marked, removed at the end
        work = tmp.path
        for cell, c in read_liberty_cells(path).items():
            for a in c["arcs"]:
                slew, load = c["max_transition"].get(a.related_pin), c["max_capacitance"].get(a.pin)
                if slew is None or load is None:
                    raise LimitsError(f"{path}: {cell} {a.related_pin} -> {a.pin}: no max_transition on the input "
                                      f"or no max_capacitance on the output")
                v = work / "one.v"
                v.write_text(_template("one_cell.v").substitute(top="top", cell=cell, in_port="a", out_port="y",
                                                               in_pin=a.related_pin, out_pin=a.pin))
                script = work / "limits.tcl"
                script.write_text(_template("limits.tcl").substitute(liberty=str(path), verilog=str(v), top="top",
                                                                     in_port="a", out_port="y",
                                                                     slew=repr(slew * (1 - UNDER)),
                                                                     load=repr(load * (1 - UNDER))))
                rc, text = run_script(script, timeout_s)
                got = parse_report(text, rc)
                row = {"cell": cell, "from": a.related_pin, "to": a.pin, "slew": slew, "load": load, **got}
                rows.append(row)
                if any(verdict == "VIOLATED" for _, verdict in got.values()):
                    bad.append(f"{cell} {a.related_pin} -> {a.pin}: " + "; ".join(
                        f"{s} slack {sl:g} ({verdict})" for s, (sl, verdict) in got.items()))
    if bad:
        raise LimitsError(f"{path}: OpenSTA finds the file's own limits violated at its own largest slew and load: "
                          + "; ".join(bad))
    return rows
