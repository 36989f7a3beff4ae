"""SA and SB of each transistor of the roster cells, measured from the kit's layouts as the extracted
netlist measures them (usable_droop.layout, on Magic's extraction of a copy of each .mag), beside the
values the kit's CDL netlist gives the same cell's devices.

    python3 benchmarks/layout_stress.py [--cells a,b] [--out FILE.md]

For each cell: one row per extracted transistor (its SPICE name, model, w and l in um, SA and SB in um,
and the number of strips of constant distances its width was cut into), then the set of (sa, sb, sd)
values of the cell's devices in the kit's CDL netlist. Prints the table, and writes it to FILE.md if
given. Runs Magic once per cell in a temporary folder of the tool's own; reads the kit, writes nothing
into it.
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

from usable_droop import kit as kitmod, layout, netlists
from usable_droop.folders import TemporaryFolder


def cdl_values(kit: kitmod.Kit, cell: str) -> list[tuple[str, str, str]]:
    """The (sa, sb, sd) of each device line of `cell` in the kit's CDL netlist, as written."""
    cdl = next((kit.ref / "cdl").glob("*.cdl"))
    text = cdl.read_text(errors="replace")
    m = re.search(r"^\.SUBCKT " + re.escape(cell) + r"\s.*?^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise SystemExit(f"{cell} is not in the kit's CDL netlist {cdl}")
    block = re.sub(r"\n\+", " ", m.group(0))
    out = []
    for ln in block.splitlines():
        if ln[:1] in "Mm":
            p = dict(re.findall(r"(\w+)=(\S+)", ln))
            out.append((p.get("sa", "-"), p.get("sb", "-"), p.get("sd", "-")))
    return out


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", default=",".join(kitmod.SPEC_CELLS))
    ap.add_argument("--out", type=Path)
    a = ap.parse_args()
    kit = kitmod.find_kit()
    cells = [c if c.startswith(kitmod.LIBRARY) else f"{kitmod.LIBRARY}__{c}" for c in a.cells.split(",")]
    lines = ["| cell | device | model | w (um) | l (um) | SA (um) | SB (um) | strips |",
             "|---|---|---|---|---|---|---|---|"]
    cdl_lines = ["| cell | devices in the kit's CDL | their (sa, sb, sd) (um) |", "|---|---|---|"]
    with TemporaryFolder("usable-droop-layout-stress-") as tmp:
        for cell in cells:
            path, _, _ = netlists.extracted(kit, cell, tmp.path / "net")
            scratch = tmp.path / "net" / f"{cell}.magic"
            measured = layout.stresses(scratch / f"{cell}.mag", scratch / f"{cell}.ext")
            strips = {(d.x, d.y): len(s.strips) for d, s in measured}
            rows = []
            for ln in path.read_text().splitlines():
                m = re.match(r"(X\S+) (?:\S+ ){4}(\S+) .*w=(\S+) l=(\S+) sa=(\S+) sb=(\S+)$", ln)
                if m:
                    rows.append(m.groups())
            assert len(rows) == len(measured), cell
            short = cell.split("__", 1)[1]
            # the strip count of each line: its device's, found by the same values
            by_values = {}
            for d, s in measured:
                by_values.setdefault((f"{round(s.sa, 6):.6g}", f"{round(s.sb, 6):.6g}"), []).append(len(s.strips))
            for name, model, w, l, sa, sb in rows:
                n = by_values[(sa, sb)].pop(0)
                lines.append(f"| {short} | {name} | {model.replace('sky130_fd_pr__', '')} | {w} | {l} | {sa} | {sb} | {n} |")
            vals = cdl_values(kit, cell)
            cdl_lines.append(f"| {short} | {len(vals)} | {', '.join(sorted(set(f'({x}, {y}, {z})' for x, y, z in vals)))} |")
    text = "\n".join(lines + [""] + cdl_lines) + "\n"
    print(text)
    if a.out:
        a.out.write_text(text)


if __name__ == "__main__":
    main()
