"""UNMET.md: the one list of the specification's parts not built, not run, or measured outside the
specification's limit.

The file is a short preamble followed by a single Markdown table whose header is exactly COLUMNS.
read_unmet() parses it strictly and raises ValueError on any departure from that format;
write_unmet() and add_rows() write the same format, so a job can add the misses it measured.
"""
from __future__ import annotations

import re
from pathlib import Path

COLUMNS = ("item", "kind", "measured", "the specification's limit", "run", "reason")
KINDS = frozenset({"not built", "miss", "not run"})

PREAMBLE = """\
# Unmet

This is the project's one list of the parts of the specification that are not built yet, that were
not run, or that were run and measured outside the specification's limit (a miss, with its measured
figure). The test suite parses this table; `.ci/run` prints this file at the end of every run, after
a pass or a failure. A row leaves the list only when its part is built and passes.
"""

# An unescaped pipe: a cell may hold a literal pipe written as "\|".
_SPLIT = re.compile(r"(?<!\\)\|")
_SEPARATOR_CELL = re.compile(r":?-{3,}:?")


def _cells(line: str, lineno: int, path) -> list[str]:
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|") and not s.endswith("\\|")) or len(s) < 2:
        raise ValueError(f"{path}:{lineno}: a table line must start and end with '|': {line!r}")
    return [c.strip().replace("\\|", "|") for c in _SPLIT.split(s[1:-1])]


def _split(text: str, path) -> tuple[str, list[tuple[int, str]]]:
    """(preamble, numbered table lines). Exactly one table, and nothing after it but blank lines."""
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.lstrip().startswith("|")), None)
    if start is None:
        raise ValueError(f"{path}: no Markdown table found")
    end = start
    while end < len(lines) and lines[end].lstrip().startswith("|"):
        end += 1
    rest = [ln for ln in lines[end:] if ln.strip()]
    if rest:
        raise ValueError(f"{path}:{end + 1}: text after the table (the file holds a single table "
                         f"at its end): {rest[0]!r}")
    return "\n".join(lines[:start]), [(i + 1, lines[i]) for i in range(start, end)]


def parse_unmet(text: str, path="UNMET.md") -> list[dict]:
    """The table's rows as dicts keyed by COLUMNS; ValueError on anything but the exact format."""
    if not text.strip():
        raise ValueError(f"{path}: the file is empty")
    _, table = _split(text, path)
    if len(table) < 2:
        raise ValueError(f"{path}: the table has no separator line under its header")
    (hno, header), (sno, sep) = table[0], table[1]
    got = tuple(_cells(header, hno, path))
    if got != COLUMNS:
        raise ValueError(f"{path}:{hno}: header is {list(got)}, expected exactly {list(COLUMNS)}")
    sep_cells = _cells(sep, sno, path)
    if len(sep_cells) != len(COLUMNS) or not all(_SEPARATOR_CELL.fullmatch(c) for c in sep_cells):
        raise ValueError(f"{path}:{sno}: the line under the header must be {len(COLUMNS)} '---' cells: {sep!r}")
    rows, seen = [], {}
    for no, line in table[2:]:
        cells = _cells(line, no, path)
        if len(cells) != len(COLUMNS):
            raise ValueError(f"{path}:{no}: {len(cells)} cells, expected {len(COLUMNS)}: {line!r}")
        row = dict(zip(COLUMNS, cells))
        _check_row(row, f"{path}:{no}")
        if row["item"] in seen:
            raise ValueError(f"{path}:{no}: item {row['item']!r} already stands on line {seen[row['item']]}")
        seen[row["item"]] = no
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: the table has no rows")
    return rows


def _check_row(row: dict, where: str) -> None:
    if set(row) != set(COLUMNS):
        raise ValueError(f"{where}: a row needs exactly the keys {list(COLUMNS)}, got {sorted(row)}")
    for k in COLUMNS:
        if not isinstance(row[k], str):
            raise ValueError(f"{where}: {k!r} must be text, got {type(row[k]).__name__}")
        if "\n" in row[k] or "\r" in row[k]:
            raise ValueError(f"{where}: {k!r} holds a line break")
    for k in ("item", "kind", "reason"):
        if not row[k].strip():
            raise ValueError(f"{where}: blank {k!r}")
    if row["kind"] not in KINDS:
        raise ValueError(f"{where}: kind {row['kind']!r} is not one of {sorted(KINDS)}")
    if row["kind"] == "miss" and not row["measured"].strip():
        raise ValueError(f"{where}: a miss must give its measured figure ({row['item']!r})")


def read_unmet(path) -> list[dict]:
    path = Path(path)
    return parse_unmet(path.read_text(encoding="utf-8"), path)


def format_unmet(rows: list[dict], preamble: str = PREAMBLE) -> str:
    seen = set()
    for i, row in enumerate(rows):
        _check_row(row, f"row {i + 1}")
        if row["item"] in seen:
            raise ValueError(f"row {i + 1}: item {row['item']!r} given twice")
        seen.add(row["item"])
    if not rows:
        raise ValueError("no rows to write")
    esc = lambda s: s.strip().replace("|", "\\|")  # noqa: E731
    out = [preamble.rstrip("\n"), "", "| " + " | ".join(COLUMNS) + " |",
           "|" + "|".join("---" for _ in COLUMNS) + "|"]
    out += ["| " + " | ".join(esc(row[k]) for k in COLUMNS) + " |" for row in rows]
    return "\n".join(out) + "\n"


def write_unmet(rows: list[dict], path, preamble: str = PREAMBLE) -> None:
    """Write rows (dicts keyed by COLUMNS) as the table; the written file reads back equal."""
    text = format_unmet(rows, preamble)
    parse_unmet(text, path)
    Path(path).write_text(text, encoding="utf-8")


def add_rows(path, rows: list[dict]) -> list[dict]:
    """Add rows to the list at path, keeping its preamble. A row whose item already stands on the
    list replaces that row in place (a built part now measured as a miss, say); others go at the end.
    Returns the rows written."""
    path = Path(path)
    text = path.read_text(encoding="utf-8")
    current = parse_unmet(text, path)
    preamble, _ = _split(text, path)
    index = {r["item"]: i for i, r in enumerate(current)}
    for row in rows:
        _check_row(row, f"new row {row.get('item')!r}")
        if row["item"] in index:
            current[index[row["item"]]] = dict(row)
        else:
            index[row["item"]] = len(current)
            current.append(dict(row))
    write_unmet(current, path, preamble)
    return current
