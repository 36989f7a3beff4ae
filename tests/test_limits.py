"""OpenSTA at a written library's own limits (usable_droop.checks.limits): a committed sample passes; a
copy whose output max_transition is set just under the transition its own tables give at its largest
slew and load fails, and one just over passes; a copy with the old rule (the largest input slew on the
output) fails; the report parser refuses every kind of garbled output; a missing file or tool fails."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from usable_droop.checks import limits
from usable_droop.tables import interpolate
from usable_droop.writers.liberty import read_liberty_cells

ROOT = Path(__file__).resolve().parents[1]
NOR = ROOT / "libs" / "sky130_fd_sc_hd__nor2_1__tt__plain.lib"
CELL = "sky130_fd_sc_hd__nor2_1"


def _with_output_limit(tmp_path: Path, value: float) -> Path:
    text = NOR.read_text()
    head, out_pin = text.split('pin ("Y") {', 1)
    out_pin = re.sub(r"max_transition : [0-9.e+-]+;", f"max_transition : {value!r};", out_pin, count=1)
    p = tmp_path / NOR.name
    p.write_text(head + 'pin ("Y") {' + out_pin)
    return p


def _slew_at_the_corner() -> float:
    """The largest output transition OpenSTA can see there: the tables at (largest slew, largest load)."""
    c = read_liberty_cells(NOR)[CELL]
    slew, load = c["max_transition"]["A"], c["max_capacitance"]["Y"]
    return max(interpolate(a.tables[k].index_1, a.tables[k].index_2, a.tables[k].values, slew, load)
               for a in c["arcs"] for k in ("rise_transition", "fall_transition"))


def test_the_committed_sample_passes():
    rows = limits.check_limits(NOR)
    assert [(r["from"], r["to"]) for r in rows] == [("A", "Y"), ("B", "Y")]
    assert all(r["max slew"][1] == "MET" and r["max capacitance"][1] == "MET" for r in rows)


@pytest.mark.parametrize("factor, passes", [(0.999, False), (1.001, True)])
def test_output_limit_just_past_the_tables_own_transition(tmp_path, factor, passes):
    p = _with_output_limit(tmp_path, _slew_at_the_corner() * factor)
    if passes:
        limits.check_limits(p)
    else:
        with pytest.raises(limits.LimitsError, match="max slew slack -"):
            limits.check_limits(p)


def test_the_old_rule_fails(tmp_path):
    """The largest input slew written on the output (the rule before), 1.5 ns against 1.81 ns."""
    with pytest.raises(limits.LimitsError, match="VIOLATED"):
        limits.check_limits(_with_output_limit(tmp_path, 1.5))


GOOD = "max slew\n\nPin u0/Y ^\nSlack 0.1 (MET)\n\nmax capacitance\n\nSlack 0.0 (MET)\n\nusable-droop: limits done\n"


@pytest.mark.parametrize("text, rc, match", [
    (GOOD.replace("usable-droop: limits done\n", ""), 0, "sentinel"),
    ("Warning: something\n" + GOOD, 0, "OpenSTA printed"),
    (GOOD.replace("max capacitance\n", "other check\n"), 0, "no max capacitance"),
    (GOOD.replace("Slack 0.1 (MET)", "Slack lots (MET)"), 0, "unparsed slack"),
    (GOOD, 1, "exited 1"),
])
def test_a_garbled_report_fails(text, rc, match):
    with pytest.raises(limits.LimitsError, match=match):
        limits.parse_report(text, rc)


def test_the_good_report_parses():
    assert limits.parse_report(GOOD, 0) == {"max slew": (0.1, "MET"), "max capacitance": (0.0, "MET")}


def test_a_missing_file_or_tool_fails(tmp_path, monkeypatch):
    with pytest.raises(limits.LimitsError, match="does not exist"):
        limits.check_limits(tmp_path / "none.lib")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Exception, match="sta"):
        limits.check_limits(NOR)
