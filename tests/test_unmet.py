"""UNMET.md: the committed list parses strictly, names every part of the specification not built yet,
and a garbled copy fails to parse."""
from __future__ import annotations

from pathlib import Path

import pytest

from usable_droop.unmet import COLUMNS, add_rows, parse_unmet, read_unmet, write_unmet

REPO = Path(__file__).resolve().parents[1]
UNMET = REPO / "UNMET.md"

# Parts of the specification not built yet, each matched by substring in the item column. A part
# leaves this list only when it is built and passes; then its row leaves UNMET.md together with it.
# Every roster cell is characterised at tt, ff and ss and at the kit's lower supplies of ff and ss (each
# of its arcs is in its committed sample or stands here as a miss by name: tests/test_libs.py).
EXPECTED_ITEMS = [
    "method (a) at tt",
    "method (a) at ff",
    "method (a) at ss",
    "H0's DC check",
    "independent estimate of dVX",
    "tt.isobufsrckapwr16",
    "sinusoidal supply sweeps",
    "period jitter",
    "lab handouts",
    "Liberty power",
    "synthesis that does not misuse",
    "committed Liberty samples (libs/) without",
    "SPEF",
    "SDF",
]


def _text() -> str:
    if not UNMET.is_file():
        pytest.fail(f"{UNMET} is missing: the list of unmet parts must be committed")
    return UNMET.read_text(encoding="utf-8")


def _row(item="x", kind="not built", measured="not measured", limit="none", run="no run", reason="r"):
    return {"item": item, "kind": kind, "measured": measured, "the specification's limit": limit,
            "run": run, "reason": reason}


def test_committed_list_parses():
    rows = read_unmet(UNMET)
    assert rows, "UNMET.md has no rows"
    for r in rows:
        assert tuple(r) == COLUMNS


@pytest.mark.parametrize("name", EXPECTED_ITEMS)
def test_names_each_unbuilt_part(name):
    items = [r["item"] for r in read_unmet(UNMET)]
    hits = [i for i in items if name in i]
    assert hits, f"UNMET.md names no item containing {name!r}"
    assert all(r["kind"] in ("not built", "not run", "miss") for r in read_unmet(UNMET) if name in r["item"])


def test_expected_substrings_pick_distinct_rows():
    # A substring that matched several rows could hide a missing one.
    items = [r["item"] for r in read_unmet(UNMET)]
    for name in EXPECTED_ITEMS:
        assert sum(name in i for i in items) == 1, name


def _lines():
    return _text().splitlines()


def _table_start(lines):
    return next(i for i, ln in enumerate(lines) if ln.startswith("|"))


def test_garbled_missing_column_fails():
    lines = _lines()
    s = _table_start(lines)
    for i in range(s, len(lines)):
        if lines[i].startswith("|"):
            cells = lines[i].strip().strip("|").split("|")
            del cells[2]
            lines[i] = "|" + "|".join(cells) + "|"
    with pytest.raises(ValueError, match="header"):
        parse_unmet("\n".join(lines))


def test_garbled_extra_cell_fails():
    lines = _lines()
    s = _table_start(lines)
    lines[s + 3] = lines[s + 3] + " extra |"
    with pytest.raises(ValueError, match="7 cells, expected 6"):
        parse_unmet("\n".join(lines))


def test_garbled_short_row_fails():
    lines = _lines()
    s = _table_start(lines)
    cells = lines[s + 2].strip().strip("|").split("|")
    lines[s + 2] = "|" + "|".join(cells[:5]) + "|"
    with pytest.raises(ValueError, match="5 cells, expected 6"):
        parse_unmet("\n".join(lines))


@pytest.mark.parametrize("header", [
    "| item | kind | measured | the spec's limit | run | reason |",
    "| kind | item | measured | the specification's limit | run | reason |",
    "| item | kind | measured | the specification's limit | run | reason | note |",
    "| Item | kind | measured | the specification's limit | run | reason |",
])
def test_garbled_bad_header_fails(header):
    lines = _lines()
    lines[_table_start(lines)] = header
    with pytest.raises(ValueError, match="header"):
        parse_unmet("\n".join(lines))


@pytest.mark.parametrize("text", ["", "\n\n  \n"])
def test_empty_file_fails(text, tmp_path):
    p = tmp_path / "UNMET.md"
    p.write_text(text)
    with pytest.raises(ValueError, match="empty"):
        read_unmet(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_unmet(tmp_path / "UNMET.md")


def test_preamble_only_fails():
    with pytest.raises(ValueError, match="no Markdown table"):
        parse_unmet("# Unmet\n\nA list with no table.\n")


def test_header_only_fails():
    lines = _lines()
    s = _table_start(lines)
    with pytest.raises(ValueError, match="no rows"):
        parse_unmet("\n".join(lines[: s + 2]))


def test_missing_separator_fails():
    lines = _lines()
    del lines[_table_start(lines) + 1]
    with pytest.raises(ValueError, match="'---'"):
        parse_unmet("\n".join(lines))


def test_text_after_table_fails():
    with pytest.raises(ValueError, match="after the table"):
        parse_unmet(_text() + "\nA line after the table.\n")


def test_second_table_fails():
    lines = _lines()
    s = _table_start(lines)
    text = "\n".join(lines) + "\n\n" + "\n".join(lines[s:]) + "\n"
    with pytest.raises(ValueError, match="after the table"):
        parse_unmet(text)


def test_blank_item_fails():
    text = write_text_of([_row(item="a"), _row(item="b")]).replace("| b |", "|  |")
    with pytest.raises(ValueError, match="blank 'item'"):
        parse_unmet(text)


def test_bad_kind_fails():
    text = write_text_of([_row(kind="not built")]).replace("| not built |", "| waived |")
    with pytest.raises(ValueError, match="kind 'waived'"):
        parse_unmet(text)


def test_miss_without_measured_figure_fails():
    text = write_text_of([_row(kind="not built", measured="x")]).replace("| not built | x |", "| miss |  |")
    with pytest.raises(ValueError, match="measured figure"):
        parse_unmet(text)


def test_duplicate_item_fails():
    text = write_text_of([_row(item="a"), _row(item="b")]).replace("| b |", "| a |")
    with pytest.raises(ValueError, match="already stands"):
        parse_unmet(text)


def write_text_of(rows):
    from usable_droop.unmet import format_unmet
    return format_unmet(rows)


def test_write_read_round_trip(tmp_path):
    rows = read_unmet(UNMET)
    rows.append(_row(item="cell_fall A->Y plain tt", kind="miss", measured="median 27.1% | 41 points",
                     limit="median at most 25%", run="usable-droop run", reason="a pipe | in a cell"))
    p = tmp_path / "UNMET.md"
    write_unmet(rows, p)
    assert read_unmet(p) == rows


def test_add_rows_appends_and_replaces(tmp_path):
    p = tmp_path / "UNMET.md"
    p.write_text(_text(), encoding="utf-8")
    before = read_unmet(p)
    first = before[0]["item"]
    miss = _row(item=first, kind="miss", measured="median 12.0%", limit="10%", run="r1", reason="measured")
    new = _row(item="new miss", kind="miss", measured="worst 6.0%", limit="5% or 2 ps", run="r1", reason="measured")
    after = add_rows(p, [miss, new])
    assert read_unmet(p) == after
    assert len(after) == len(before) + 1
    assert after[0] == miss and after[-1] == new
    assert p.read_text(encoding="utf-8").startswith(_text().split("\n|", 1)[0])


def test_add_rows_rejects_bad_row(tmp_path):
    p = tmp_path / "UNMET.md"
    p.write_text(_text(), encoding="utf-8")
    with pytest.raises(ValueError, match="kind"):
        add_rows(p, [_row(item="y", kind="passed")])
    assert p.read_text(encoding="utf-8") == _text()


def test_write_rejects_line_break_and_empty(tmp_path):
    with pytest.raises(ValueError, match="line break"):
        write_unmet([_row(reason="two\nlines")], tmp_path / "u.md")
    with pytest.raises(ValueError, match="no rows"):
        write_unmet([], tmp_path / "u.md")
