"""One arc fails, the other passes: a two-arc cell (lpflow_isobufsrc_1, arcs A->X and SLEEP->X, read
from the kit) with one arc planted just past a gate's limit and the other just inside it, for each side
of each limit and each term of each verdict, in both roles (A->X failing, then SLEEP->X failing).

Each case runs the gate's own judging code (checks.kit_compare, checks.unseen, checks.playback,
checks.timed_path), turns its figures into gates with the job's builders (job.kit_gates,
job.unseen_gate, job.playback_gates, job.timed_path_gates) and asks job.arcs_to_publish which arcs are
published: exactly the arc inside the limit, with the failing arc's missed gates named.

The library-read gate (lint, OpenSTA, Yosys) judges a whole file, not an arc: a file it cannot read
stops the job (tests/test_job_control.py, tests/test_sta_read.py); it has no per-arc case here.
"""
from __future__ import annotations

import numpy as np
import pytest

from usable_droop import arcs as arcs_mod, config, job, kit as kitmod
from usable_droop.checks import kit_compare, playback, timed_path, unseen
from usable_droop.kit import TABLE_NAMES
from usable_droop.tables import ArcModel, Table

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
S = f"{CELL}__tt__plain"
D = 1e-4          # how far past (or inside) a limit each planted figure is, as a fraction


@pytest.fixture(scope="module")
def kit_arcs():
    lib = kitmod.corner_pairs(kitmod.find_kit())["tt"]
    kc = kitmod.kit_cell(lib, CELL)
    names = [a.name for a in arcs_mod.cell_arcs(kc)]
    assert names == ["A->X", "SLEEP->X"]
    return kc.arcs, names


def _published(gates, names):
    keep, missed = job.arcs_to_publish(names, gates)
    return keep, {a: sorted({g.name for g in m}) for a, m in missed.items()}


ROLES = [0, 1]          # which arc of the two is planted past the limit
SIDES = [+1, -1]        # ours above the reference, or below it


# ---------------------------------------------------------------------------------------------------
# Kit median: the median |error| over the kit's points, against 25% (plain) or 10% (extracted)

@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("bad", ROLES)
def test_kit_median_one_arc_past_the_limit(kit_arcs, kind, side, bad):
    karcs, names = kit_arcs
    limit = kit_compare.limit_for(kind)
    verdicts = []
    for k, ka in enumerate(karcs):
        r = limit + D if k == bad else limit - D
        tables = {t: Table(ka.tables[t].index_1, ka.tables[t].index_2, ka.tables[t].values * (1 + side * r))
                  for t in TABLE_NAMES}
        ours = ArcModel(ka.related_pin, ka.pin, ka.timing_sense, "combinational", tables)
        verdicts += kit_compare.compare_arc(CELL, ours, ka, limit)
    gates = job.kit_gates(S, verdicts, "ns", "pF")
    keep, missed = _published(gates, names)
    assert keep == [names[1 - bad]]
    assert missed == {names[bad]: ["kit median"]}
    failed = [g for g in gates if not g.passed]
    assert len(failed) == 4 and all(abs(g.value - (limit + D)) < 1e-9 for g in failed)


# ---------------------------------------------------------------------------------------------------
# Unseen points: worst |error| against max(5% of the reference, 2 ps); both terms, both signs

REF_REL = np.array([0.40, 0.50, 0.60])       # ns: the relative term (5%: 20 to 30 ps) governs
REF_ABS = np.array([0.010, 0.012, 0.014])    # ns: the absolute term (2 ps) governs


def _predicted(ref, term: str, side: int, past: bool) -> np.ndarray:
    """The reference with its middle point moved just past (or just inside) the bound."""
    lim = config.limits()
    p = ref.copy()
    if term == "relative":
        p[1] = ref[1] * (1 + side * lim["unseen_rel"] * (1 + (D if past else -D)))
    else:
        p[1] = ref[1] + side * lim["unseen_abs_ns"] * (1 + (D if past else -D))
    p[[0, 2]] = ref[[0, 2]] * (1 + 0.5 * side * lim["unseen_rel"])   # well inside
    return p


@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("term", ["relative", "absolute"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("bad", ROLES)
def test_unseen_point_one_arc_past_the_bound(kit_arcs, table, term, side, bad):
    _, names = kit_arcs
    ref = REF_REL if term == "relative" else REF_ABS
    where = [(0.1, 0.01), (0.2, 0.02), (0.3, 0.03)]
    misses = [unseen.judge(f"{n} {table}", _predicted(ref, term, side, k == bad), ref, where)
              for k, n in enumerate(names)]
    assert [m.passed for m in misses] == [k != bad for k in range(2)]
    assert misses[bad].at == where[1] and abs(misses[bad].worst_ratio - (1 + D)) < 1e-6
    gates = [job.unseen_gate(S, m, names, "ns", "pF") for m in misses]
    assert [g.table for g in gates] == [table, table]
    keep, missed = _published(gates, names)
    assert keep == [names[1 - bad]] and missed == {names[bad]: ["unseen points"]}


@pytest.mark.parametrize("what", ["capacitance", "rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("bad", ROLES)
def test_input_capacitance_one_pin_past_the_bound(kit_arcs, side, bad, what):
    _, names = kit_arcs
    rel = config.limits()["unseen_rel"]
    pins = [n.split("->")[0] for n in names]
    misses = [unseen.judge_ratio(f"{p} {what}", 0.002 * (1 + side * rel * (1 + (D if k == bad else -D))), 0.002)
              for k, p in enumerate(pins)]
    gates = [job.unseen_gate(S, m, names, "ns", "pF") for m in misses]
    assert [g.arcs for g in gates] == [[names[0]], [names[1]]]
    keep, missed = _published(gates, names)
    assert keep == [names[1 - bad]] and missed == {names[bad]: ["unseen points"]}


@pytest.mark.parametrize("bad", ROLES)
def test_timing_sense_one_arc_wrong(kit_arcs, bad):
    _, names = kit_arcs
    lim = config.limits()["playback_rail"]
    misses = [unseen.Miss(f"{n} timing_sense positive_unate", (1.0 if k == bad else 0.0) / lim,
                          1.0 if k == bad else 0.0, 1.0 if k == bad else 0.0, (0.1, 0.01), 10)
              for k, n in enumerate(names)]
    keep, missed = _published([job.unseen_gate(S, m, names, "ns", "pF") for m in misses], names)
    assert keep == [names[1 - bad]] and missed == {names[bad]: ["unseen points"]}


# ---------------------------------------------------------------------------------------------------
# Playback: the stored crossings within 2% of the rail (gated); the receiver's output (reported)

def _figures(names, bad: int, side: int, verdict: str, supplies) -> list:
    lim = config.limits()["playback_rail"]
    figs = []
    for k, n in enumerate(names):
        for v in supplies:
            for f, dev in ((0.3, 0.5 * lim), (0.5, lim * (1 + D) if (k == bad and v == supplies[-1]) else lim * (1 - D)),
                           (0.7, -0.25 * lim)):
                for vd in playback.VERDICTS:
                    figs.append(playback.Figure(vd, n, v, 0.1, 0.01, "rise", f,
                                                side * dev if vd == verdict else 0.1 * lim))
    return figs


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("bad", ROLES)
def test_playback_one_arc_past_the_rail_limit_at_one_supply(kit_arcs, side, bad):
    _, names = kit_arcs
    supplies = [1.8, 1.6, 1.4]
    rows = playback.rows(_figures(names, bad, side, "stored", supplies), supplies)
    gated, reported = job.playback_gates(S, rows, "ns", "pF")
    failed = [g for g in gated if not g.passed]
    assert len(failed) == 1 and failed[0].arcs == [names[bad]] and "1.400 V" in failed[0].item
    assert abs(failed[0].value - 0.02 * (1 + D)) < 1e-12
    assert all(g.passed for g in reported)
    keep, missed = _published(gated, names)
    assert keep == [names[1 - bad]] and missed == {names[bad]: ["playback"]}


@pytest.mark.parametrize("bad", ROLES)
def test_playback_receiver_past_the_limit_is_reported_not_gated(kit_arcs, bad):
    _, names = kit_arcs
    supplies = [1.8, 1.4]
    rows = playback.rows(_figures(names, bad, +1, "receiver", supplies), supplies)
    gated, reported = job.playback_gates(S, rows, "ns", "pF")
    assert all(g.passed for g in gated)
    assert [g.arcs for g in reported if not g.passed] == [[names[bad]]]
    keep, missed = _published(gated, names)
    assert keep == names and missed == {}


# ---------------------------------------------------------------------------------------------------
# Timed path: |OpenSTA - ngspice| / ngspice within 10%, and the same output edge

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("bad", ROLES)
def test_timed_path_one_arc_past_the_limit(kit_arcs, edge, side, bad):
    _, names = kit_arcs
    lim = config.limits()["timed_path_rel"]
    gates = []
    for k, n in enumerate(names):
        r = lim * (1 + D) if k == bad else lim * (1 - D)
        edges = {e: timed_path.compare_edge(0.3 * (1 + side * (r if e == edge else 0.2 * lim)), 0.3, "fall", "fall")
                 for e in timed_path.EDGES}
        gates += job.timed_path_gates(S, n, {"edges": edges}, "ns")
    failed = [g for g in gates if not g.passed]
    assert len(failed) == 1 and failed[0].arcs == [names[bad]] and failed[0].item.endswith(f"input {edge}")
    keep, missed = _published(gates, names)
    assert keep == [names[1 - bad]] and missed == {names[bad]: ["timed path"]}


@pytest.mark.parametrize("bad", ROLES)
def test_timed_path_one_arc_with_the_wrong_output_edge(kit_arcs, bad):
    _, names = kit_arcs
    gates = []
    for k, n in enumerate(names):
        edges = {e: timed_path.compare_edge(0.3, 0.3, "rise" if (k == bad and e == "fall") else "fall", "fall")
                 for e in timed_path.EDGES}
        gates += job.timed_path_gates(S, n, {"edges": edges}, "ns")
    keep, missed = _published(gates, names)
    assert keep == [names[1 - bad]] and missed == {names[bad]: ["timed path"]}


def test_a_gate_naming_no_arc_of_the_cell_is_an_error(kit_arcs):
    _, names = kit_arcs
    g = job.Gate("kit median", f"{S} B->X cell_rise", "1%", "25%", True, ["B->X"], S)
    with pytest.raises(RuntimeError, match="not among"):
        job.arcs_to_publish(names, [g])
    with pytest.raises(RuntimeError, match="names no arc"):
        job.unseen_gate(S, unseen.Miss("Z capacitance", 0.1, 0.01, 0.0, (), 1), names, "ns", "pF")
