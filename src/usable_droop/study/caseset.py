"""The project's fixed-seed sets of chain cases for judging the study's predictors (method (a) against
the direct transient, method (c)), and the file of their method-(c) delays.

A set is drawn by `draw(corner, count, seed, axes)`: the monitor's delay line ([study.monitor] stages)
with an input edge (rise and fall in turn), a slew and a load drawn log-uniformly inside the side file's
stored axes away from every stored grid value (at least [study.caseset] off_grid apart, relative), and
a KAPWR dip, a VGND bump or both (in turn), each a trapezoid whose start, rise, width, fall and
amplitude are drawn uniformly from [study.caseset]; the dip's depth plus the bump's height stays at most
[study.caseset] depth_share of the supply axis's span below the nominal rail, so that every supply a
stage sees lies inside the stored axis.

Two sets are kept apart (tests/cases/study/): the development set (seed [study.caseset] dev_seed),
on which method (a)'s choices were tried, and the unseen set (seed unseen_seed), drawn once and used
for no choice in method (a): its cases are judged only.

A reference file holds, for each case of a set, its method-(c) delay and the delay of its quiet twin
(the same case without noise), with the command and commit that made them.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config
from .cases import ChainCase, InputEdge, Trapezoid

REFERENCE_FORMAT = "usable-droop method-(c) delays"
REFERENCE_VERSION = 1


class CaseSetError(ValueError):
    pass


@dataclass(frozen=True)
class Axes:
    """The stored axes the cases must fall inside: slews (ns) and loads (pF) of the chain's side file
    grid, the nominal rail and the lowest stored supply (V)."""
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    vnom: float
    vlow: float


def _off_grid(rng, grid, lo, hi, gap) -> float:
    """A log-uniform draw in [lo, hi] at least `gap` (relative) from every grid value."""
    for _ in range(10000):
        x = float(np.exp(rng.uniform(np.log(lo), np.log(hi))))
        if all(abs(x / g - 1) > gap for g in grid):
            return x
    raise CaseSetError(f"no value in [{lo}, {hi}] lies {gap} away from the grid")


def draw(corner: str, count: int, seed: int, axes: Axes, prefix: str) -> list[ChainCase]:
    """`count` cases at `corner`, the same for the same seed and axes."""
    cs = config.load()["study"]["caseset"]
    stages = tuple(config.load()["study"]["monitor"]["stages"])
    rng = np.random.default_rng(seed)
    slews, loads = sorted(axes.slews), sorted(axes.loads)
    slew_lo, slew_hi = cs["slew_ns"]
    load_lo, load_hi = cs["load_pf"]
    slew_lo, slew_hi = max(slew_lo, slews[0]), min(slew_hi, slews[-1])
    load_lo, load_hi = max(load_lo, loads[0]), min(load_hi, loads[-1])
    depth = cs["depth_share"] * (axes.vnom - axes.vlow)
    out = []
    for k in range(count):
        edge = ("rise", "fall")[k % 2]
        which = ("dip", "bump", "both")[k % 3]
        slew = _off_grid(rng, slews, slew_lo, slew_hi, cs["off_grid"])
        load = _off_grid(rng, loads, load_lo, load_hi, cs["off_grid"])
        total = rng.uniform(cs["min_total_v"], depth)
        share = 1.0 if which == "dip" else 0.0 if which == "bump" else rng.uniform(0.2, 0.8)

        def trap(amp):
            return Trapezoid(start_ns=round(float(rng.uniform(*cs["start_ns"])), 4),
                             rise_ns=round(float(rng.uniform(*cs["edge_ns"])), 4),
                             width_ns=round(float(rng.uniform(*cs["width_ns"])), 4),
                             fall_ns=round(float(rng.uniform(*cs["edge_ns"])), 4),
                             amplitude_v=round(float(amp), 4))
        dip = trap(total * share) if share > 0 else None
        bump = trap(total * (1 - share)) if share < 1 else None
        out.append(ChainCase(f"{prefix}.{corner}.{k:03d}", corner, stages, InputEdge(edge, round(slew, 6)),
                             round(load, 6), dip, bump))
    return out


def axes_of(ws) -> Axes:
    """The axes of a side file (usable_droop.writers.sidefile.WaveformSet) in ns and pF."""
    from ..kit import _unit_scale
    tn = _unit_scale(ws.units.time, "s") / 1e-9
    cp = _unit_scale(ws.units.capacitance, "f") / 1e-12
    return Axes(tuple(float(x) * tn for x in ws.slews), tuple(float(x) * cp for x in ws.loads),
                float(ws.supplies.max()), float(ws.supplies.min()))


# --- the reference file ---------------------------------------------------------------------------

def write_reference(path: Path, rows: list[dict], made_by: str) -> Path:
    """rows: {"case", "delay_ns", "quiet_delay_ns"} per case."""
    for r in rows:
        if set(r) != {"case", "delay_ns", "quiet_delay_ns"}:
            raise CaseSetError(f"a reference row must hold case, delay_ns and quiet_delay_ns: {r}")
    doc = {"format": REFERENCE_FORMAT, "version": REFERENCE_VERSION, "made_by": made_by, "rows": rows}
    Path(path).write_text(json.dumps(doc, indent=1) + "\n")
    return Path(path)


def read_reference(path: Path, cases: list[ChainCase]) -> dict[str, dict]:
    """The reference delays of `cases` by id; every case must have one, with finite positive delays."""
    p = Path(path)
    try:
        doc = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise CaseSetError(f"{p}: cannot be read as JSON ({e})") from None
    if not isinstance(doc, dict) or doc.get("format") != REFERENCE_FORMAT or doc.get("version") != REFERENCE_VERSION:
        raise CaseSetError(f"{p}: not a {REFERENCE_FORMAT!r} file of version {REFERENCE_VERSION}")
    rows = doc.get("rows")
    if not isinstance(rows, list):
        raise CaseSetError(f"{p}: 'rows' is not a list")
    by = {}
    for r in rows:
        if not isinstance(r, dict) or set(r) != {"case", "delay_ns", "quiet_delay_ns"}:
            raise CaseSetError(f"{p}: a row must hold case, delay_ns and quiet_delay_ns: {r}")
        for k in ("delay_ns", "quiet_delay_ns"):
            v = r[k]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v) or not v > 0:
                raise CaseSetError(f"{p}: case {r['case']}: {k} {v!r} is not a positive finite number")
        if r["case"] in by:
            raise CaseSetError(f"{p}: case {r['case']} appears twice")
        by[r["case"]] = r
    missing = [c.id for c in cases if c.id not in by]
    if missing:
        raise CaseSetError(f"{p}: no reference delay for case(s) {missing}")
    return by


# --- writing the committed files ---------------------------------------------------------------------

def main(argv=None) -> int:
    """python3 -m usable_droop.study.caseset draw WAVEFORMS_DIR OUT_DIR
           writes dev_<corner>.json and unseen_<corner>.json for every corner whose side file of the
           monitor's first stage (plain netlist) is in WAVEFORMS_DIR;
       python3 -m usable_droop.study.caseset reference SUMMARY_JSON OUT_FILE
           writes the method-(c) delays of a `usable-droop compare` run (its summary.json)."""
    import argparse
    import subprocess
    from ..writers import sidefile as sf
    from .cases import dump_cases
    ap = argparse.ArgumentParser(prog="python3 -m usable_droop.study.caseset")
    sub = ap.add_subparsers(dest="what", required=True)
    d = sub.add_parser("draw")
    d.add_argument("waveforms")
    d.add_argument("out")
    r = sub.add_parser("reference")
    r.add_argument("summary")
    r.add_argument("out")
    a = ap.parse_args(argv)
    if a.what == "draw":
        cs = config.load()["study"]["caseset"]
        cell = config.load()["study"]["monitor"]["stages"][0]
        for corner in config.load()["corners"]:
            p = Path(a.waveforms) / f"{cell}__{corner}__plain.waveforms.json"
            if not p.is_file():
                print(f"no side file {p}: corner {corner} not drawn")
                continue
            ax = axes_of(sf.read_sidefile(p))
            for name, seed, n in (("dev", cs["dev_seed"], cs["dev_count"]), ("unseen", cs["unseen_seed"], cs["count"])):
                path = Path(a.out) / f"{name}_{corner}.json"
                path.write_text(dump_cases(draw(corner, n, seed + ["tt", "ff", "ss"].index(corner), ax, name)))
                print(f"wrote {path}")
        return 0
    summary = json.loads(Path(a.summary).read_text())
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=Path(__file__).parent).stdout.strip()
    except OSError:
        commit = "?"
    rows = [{"case": x["case"], "delay_ns": x["c_ns"], "quiet_delay_ns": x["c_quiet_ns"]} for x in summary["rows"]]
    write_reference(Path(a.out), rows, f"{summary['command']} at commit {commit or '?'}")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
