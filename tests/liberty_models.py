"""Synthetic CellModels for the Liberty writer and library-check tests.

Pin names, pg pins and their types, functions, related power/ground pins, timing senses and areas are
read from the kit's Liberty (usable_droop.kit); the tables and capacitances are made up here, every
entry different from every other, so that a swapped axis, row or table shows.
"""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import numpy as np

from usable_droop.kit import TABLE_NAMES, corner_pairs, find_kit, kit_cell, read_cell, read_header
from usable_droop.tables import ArcModel, CellModel, Table
from usable_droop.writers.liberty import write_liberty

INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
BUF = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"

POWER_LIKE = ("primary_power", "backup_power", "internal_power", "nwell")


def kit_lib(corner: str = "tt"):
    return corner_pairs(find_kit())[corner]


def kit_header(corner: str = "tt"):
    return read_header(kit_lib(corner))


def synthetic_table(n1: int, n2: int, salt: float) -> Table:
    i1 = 0.01 * 2.7 ** np.arange(n1)          # input slew, ns
    i2 = 0.0005 * 3.1 ** np.arange(n2)        # load, pF
    s, c = np.meshgrid(i1, i2, indexing="ij")
    k = np.arange(n1 * n2).reshape(n1, n2)
    values = 0.02 + salt + 0.31 * s + 4.3 * c + 0.77 * s * c + 1.0e-4 * np.pi * k
    return Table(i1, i2, values)


def kit_model(cell: str = INV, corner: str = "tt", supply: float | None = None, shape=(7, 7),
              with_arcs: bool = True) -> CellModel:
    lib = kit_lib(corner)
    header = read_header(lib)
    kc = kit_cell(lib, cell)
    supply = header.voltage if supply is None else supply
    pg_voltage = {pg: (supply if typ in POWER_LIKE else 0.0) for pg, typ in kc.pg_pins.items()}
    inputs = {pin: 0.0011 + 0.00037 * n for n, pin in enumerate(kc.inputs)}
    arcs = []
    if with_arcs:
        for n, a in enumerate(kc.arcs):
            tables = {t: synthetic_table(*shape, salt=0.013 * (4 * n + m)) for m, t in enumerate(TABLE_NAMES)}
            arcs.append(ArcModel(a.related_pin, a.pin, a.timing_sense, a.timing_type, tables))
    ends = synthetic_table(*shape, salt=0.0)
    return CellModel(name=cell, corner=corner, kind="plain", supply=supply,
                     area=float(read_cell(lib, cell)["area"]), pg_pins=dict(kc.pg_pins),
                     pg_voltage=pg_voltage, inputs=inputs, functions=dict(kc.function),
                     related_power=dict(kc.related_power), related_ground=dict(kc.related_ground), arcs=arcs,
                     power_down=dict(kc.power_down), max_transition=float(ends.index_1[-1]),
                     max_capacitance=float(ends.index_2[-1]), swept_rail=kc.related_power[next(iter(kc.function))],
                     edge_capacitance={p: (c * 1.04, c * 0.96) for p, c in inputs.items()},
                     cell_attributes=dict(kc.cell_attributes),
                     pin_attributes={p: dict(a) for p, a in kc.pin_attributes.items()},
                     pg_attributes={p: dict(a) for p, a in kc.pg_attributes.items()},
                     leakage={w: 0.0011 * (k + 1) for k, w in enumerate(kc.leakage_whens)})


# --- planted faults (tests/cases/liberty/planted.toml) --------------------------------------------
CASES = Path(__file__).parent / "cases" / "liberty"


def plants() -> list[dict]:
    with open(CASES / "planted.toml", "rb") as fh:
        return tomllib.load(fh)["plant"]


def plant(text: str, entry: dict) -> str:
    """`text` with the planted fault; fails unless its pattern matches exactly once."""
    new, n = re.subn(entry["pattern"], entry["replace"], text)
    if n != 1:
        raise AssertionError(f"plant {entry['name']}: pattern matched {n} times, not once")
    return new


def write_planted(entry: dict, folder: Path) -> Path:
    path = write_liberty([kit_model(entry["cell"])], kit_header(), folder / f"{entry['name']}.lib",
                         f"ud_{entry['name']}")
    path.write_text(plant(path.read_text(), entry))
    return path
