"""Chain case files (usable_droop.study.cases): the issue's example, the optional trapezoids, the list
form, and the bad files of tests/cases/study/bad/, each refused by load_cases and by
`usable-droop predict` (exit 2, "refused" and the reason on standard error).

Pure Python: the command-line tests stop at the refusal, before any ngspice run.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from usable_droop.kit import LIBRARY
from usable_droop.study.cases import (CaseError, ChainCase, InputEdge, Trapezoid, dump_cases, load_cases,
                                      parse_case, parse_cases)

HERE = Path(__file__).resolve().parent
BAD = HERE / "cases" / "study" / "bad"
QUIET_CHAINS = HERE / "cases" / "study" / "quiet_chains.json"

# The example case.
EXAMPLE = {"corner": "tt", "stages": ["lpflow_clkinvkapwr_1", "lpflow_clkinvkapwr_4", "lpflow_clkinvkapwr_1"],
           "input": {"edge": "rise", "slew_ns": 0.05}, "load_pf": 0.005,
           "kapwr_dip": {"start_ns": -0.05, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02, "depth_v": 0.1},
           "vgnd_bump": {"start_ns": -0.05, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02, "height_v": 0.1}}

# Each bad file and a distinctive part of the message load_cases gives for it.
BAD_FILES = {
    "truncated.json": "not valid JSON",
    "garbled.json": "not valid JSON",
    "missing_field.json": "missing field(s) ['load_pf']",
    "negative_width.json": "kapwr_dip.width_ns must not be negative",
    "negative_slew.json": "input.slew_ns must be positive",
    "zero_slew.json": "input.slew_ns must be positive, not 0",
    "negative_depth.json": "kapwr_dip.depth_v must not be negative",
    "zero_rise.json": "vgnd_bump.rise_ns must be positive, not 0",
    "unknown_field.json": "unknown field(s) ['supply_v']",
    "unknown_corner.json": 'corner "xx" is not one of',
    "non_roster_stage.json": "stage(s) ['inv_1'] are not cells of the project's roster",
    "empty_list.json": "the list of cases is empty",
    "duplicate_ids.json": "case id(s) ['dup'] appear more than once",
}


def _copy(d: dict) -> dict:
    return json.loads(json.dumps(d))


def _write(tmp_path: Path, name: str, data) -> Path:
    p = tmp_path / name
    p.write_text(json.dumps(data))
    return p


# --- the example ------------------------------------------------------------------------------

def test_example_case_parses_with_its_fields(tmp_path):
    cases, listed = load_cases(_write(tmp_path, "example.json", EXAMPLE))
    assert listed is False
    assert len(cases) == 1
    c = cases[0]
    assert c.id == "example"          # no "id": the file's stem stands in
    assert c.corner == "tt"
    assert c.stages == (f"{LIBRARY}__lpflow_clkinvkapwr_1", f"{LIBRARY}__lpflow_clkinvkapwr_4",
                        f"{LIBRARY}__lpflow_clkinvkapwr_1")
    assert c.input == InputEdge("rise", 0.05)
    assert c.load_pf == 0.005
    assert c.kapwr_dip == Trapezoid(start_ns=-0.05, rise_ns=0.02, width_ns=0.1, fall_ns=0.02, amplitude_v=0.1)
    assert c.vgnd_bump == Trapezoid(start_ns=-0.05, rise_ns=0.02, width_ns=0.1, fall_ns=0.02, amplitude_v=0.1)
    assert c.noisy is True
    assert c.vnoise_v == pytest.approx(0.2, abs=1e-15)


def test_stage_names_with_the_prefix_are_accepted_as_given():
    d = _copy(EXAMPLE)
    d["stages"] = [f"{LIBRARY}__nor2_1", "lpflow_isobufsrc_1"]
    c = parse_case(d, "here", "x")
    assert c.stages == (f"{LIBRARY}__nor2_1", f"{LIBRARY}__lpflow_isobufsrc_1")


def test_given_id_is_kept():
    d = _copy(EXAMPLE)
    d["id"] = "my.case"
    assert parse_case(d, "here", "default").id == "my.case"


# --- the optional trapezoids ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["kapwr_dip", "vgnd_bump"])
@pytest.mark.parametrize("how", ["absent", "null", "zero"])
def test_one_trapezoid_absent_null_or_zero_is_accepted(key, how):
    d = _copy(EXAMPLE)
    other = "vgnd_bump" if key == "kapwr_dip" else "kapwr_dip"
    amp = "depth_v" if key == "kapwr_dip" else "height_v"
    if how == "absent":
        del d[key]
    elif how == "null":
        d[key] = None
    else:
        d[key][amp] = 0
    c = parse_case(d, "here", "x")
    t = getattr(c, key)
    if how == "zero":
        assert t is not None and t.amplitude_v == 0.0 and t.active is False
    else:
        assert t is None
    assert getattr(c, other).amplitude_v == 0.1
    assert c.noisy is True            # the other trapezoid is still there
    assert c.vnoise_v == pytest.approx(0.1, abs=1e-15)


@pytest.mark.parametrize("how", ["absent", "null", "zero"])
def test_both_trapezoids_absent_null_or_zero_is_not_noisy(how):
    d = _copy(EXAMPLE)
    if how == "absent":
        del d["kapwr_dip"], d["vgnd_bump"]
    elif how == "null":
        d["kapwr_dip"] = d["vgnd_bump"] = None
    else:
        d["kapwr_dip"]["depth_v"] = 0
        d["vgnd_bump"]["height_v"] = 0.0
    c = parse_case(d, "here", "x")
    assert c.noisy is False
    assert c.vnoise_v == 0


def test_vnoise_is_the_sum_of_depth_and_height():
    d = _copy(EXAMPLE)
    d["kapwr_dip"]["depth_v"] = 0.03
    d["vgnd_bump"]["height_v"] = 0.07
    c = parse_case(d, "here", "x")
    assert c.vnoise_v == pytest.approx(0.10, abs=1e-15)
    assert c.kapwr_dip.amplitude_v == 0.03 and c.vgnd_bump.amplitude_v == 0.07


def test_quiet_drops_the_noise_and_keeps_the_rest():
    c = parse_case(_copy(EXAMPLE), "here", "ex")
    q = c.quiet()
    assert q.kapwr_dip is None and q.vgnd_bump is None
    assert q.noisy is False and q.vnoise_v == 0
    assert q.id == "ex.quiet"
    assert (q.corner, q.stages, q.input, q.load_pf) == (c.corner, c.stages, c.input, c.load_pf)
    assert c.noisy is True            # the original is unchanged


# --- as_json and the list form ------------------------------------------------------------------------

def test_as_json_round_trip():
    d = _copy(EXAMPLE)
    d["id"] = "rt"
    d["vgnd_bump"]["height_v"] = 0.07
    c = parse_case(d, "here", "x")
    j = c.as_json()
    assert j["stages"] == EXAMPLE["stages"]        # written back without the library's prefix
    assert parse_case(json.loads(json.dumps(j)), "again", "y") == c


def test_as_json_round_trip_of_a_quiet_case_leaves_out_the_trapezoids():
    c = parse_case(_copy(EXAMPLE), "here", "x").quiet()
    j = c.as_json()
    assert "kapwr_dip" not in j and "vgnd_bump" not in j
    assert parse_case(j, "again", "y") == c


def test_list_form_returns_listed_true_and_default_ids(tmp_path):
    a, b = _copy(EXAMPLE), _copy(EXAMPLE)
    b["input"]["edge"] = "fall"
    cases, listed = load_cases(_write(tmp_path, "pair.json", [a, b]))
    assert listed is True
    assert [c.id for c in cases] == ["pair.0", "pair.1"]
    assert [c.input.edge for c in cases] == ["rise", "fall"]


def test_list_of_one_is_still_the_list_form(tmp_path):
    cases, listed = load_cases(_write(tmp_path, "one.json", [EXAMPLE]))
    assert listed is True and len(cases) == 1


def test_dump_cases_round_trip():
    d1, d2 = _copy(EXAMPLE), _copy(EXAMPLE)
    d1["id"], d2["id"] = "one", "two"
    del d2["kapwr_dip"]
    cases = [parse_case(d1, "a", "a"), parse_case(d2, "b", "b")]
    again, listed = parse_cases(dump_cases(cases), "dumped.json")
    assert listed is True
    assert again == cases


def test_the_projects_quiet_chains_file_loads_quiet():
    cases, listed = load_cases(QUIET_CHAINS)
    assert listed is True and cases
    assert all(isinstance(c, ChainCase) and not c.noisy for c in cases)


# --- bad files -------------------------------------------------------------------------------------------

def test_the_bad_folder_holds_exactly_the_listed_files():
    assert sorted(p.name for p in BAD.iterdir()) == sorted(BAD_FILES)


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_is_refused_with_a_message_naming_the_problem(name):
    path = BAD / name
    with pytest.raises(CaseError) as e:
        load_cases(path)
    msg = str(e.value)
    assert BAD_FILES[name] in msg
    assert str(path) in msg           # the message names the file


def test_truncated_and_garbled_messages_say_so():
    for name in ("truncated.json", "garbled.json"):
        with pytest.raises(CaseError, match="truncated or garbled"):
            load_cases(BAD / name)


def test_duplicate_ids_file_holds_the_duplicates_apart():
    # The refusal itself is tested above; this pins the file's layout (the duplicates are not adjacent).
    data = json.loads((BAD / "duplicate_ids.json").read_text())
    assert [d["id"] for d in data] == ["dup", "unique", "dup"]


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(CaseError, match="does not exist"):
        load_cases(tmp_path / "nowhere.json")


@pytest.mark.parametrize("edit, fragment", [
    (lambda d: d.update(load_pf=-0.001), "load_pf must not be negative"),
    (lambda d: d["input"].update(edge="up"), 'input.edge "up" is not one of'),
    (lambda d: d["input"].update(slew_ns="0.05"), "input.slew_ns must be a number"),
    (lambda d: d["input"].update(slew_ns=True), "input.slew_ns must be a number"),
    (lambda d: d["kapwr_dip"].update(fall_ns=0), "kapwr_dip.fall_ns must be positive"),
    (lambda d: d["vgnd_bump"].update(height_v=-0.01), "vgnd_bump.height_v must not be negative"),
    (lambda d: d["vgnd_bump"].update(depth_v=0.1), "vgnd_bump has unknown field(s) ['depth_v']"),
    (lambda d: d["kapwr_dip"].pop("start_ns"), "kapwr_dip lacks the field(s) ['start_ns']"),
    (lambda d: d.update(stages=[]), "stages must be a non-empty list"),
    (lambda d: d.update(id=""), "id must be a non-empty string"),
])
def test_other_bad_fields_are_refused(edit, fragment):
    d = _copy(EXAMPLE)
    edit(d)
    with pytest.raises(CaseError) as e:
        parse_case(d, "where.json", "x")
    assert fragment in str(e.value)
    assert "where.json" in str(e.value)


def test_a_value_that_is_not_finite_is_refused():
    text = json.dumps(EXAMPLE).replace('"load_pf": 0.005', '"load_pf": NaN')
    with pytest.raises(CaseError, match="load_pf must be finite"):
        parse_cases(text, "nan.json")


def test_an_error_in_the_list_form_names_the_case():
    bad = _copy(EXAMPLE)
    bad["corner"] = "xx"
    with pytest.raises(CaseError, match=r"list\.json case 1: corner"):
        parse_cases(json.dumps([EXAMPLE, bad]), "list.json")


# --- the command line ----------------------------------------------------------------------------------

# The bad files also run through `python3 -m usable_droop.cli` in a subprocess: three kinds of refusal
# (the JSON, a field's value, the list form). Each subprocess costs about 1.5 s of imports, so every bad
# file runs through cli.main in this process as well (test_cli_main_refuses_a_bad_file).
CLI_BAD = ["truncated.json", "zero_slew.json", "duplicate_ids.json"]


def _predict(case: Path, method: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "usable_droop.cli", "predict", str(case), "--method", method],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
                          env=dict(os.environ) if env is None else env)


@pytest.fixture(scope="module")
def cli_results(tmp_path_factory):
    """`python3 -m usable_droop.cli predict`: on the CLI_BAD files (--method c), on a good case (--method
    a and b without --waveforms, and z), and on the good case with z without PDK_ROOT; run side by side to
    keep the time down."""
    good = _write(tmp_path_factory.mktemp("good"), "good.json", EXAMPLE)
    no_kit = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    jobs = {("bad", n): (BAD / n, "c") for n in CLI_BAD}
    jobs.update({("method", m): (good, m) for m in ("a", "b", "z")})
    jobs[("no_kit", "z")] = (good, "z", no_kit)
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        futures = {k: ex.submit(_predict, *v) for k, v in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


def _assert_refused(code: int, stdout: str, stderr: str, *fragments: str):
    assert code == 2, f"exit {code}\nstdout:\n{stdout}\nstderr:\n{stderr}"
    assert "Traceback" not in stderr, stderr
    assert "refused" in stderr, stderr
    for f in fragments:
        assert f in stderr, stderr


@pytest.mark.parametrize("name", CLI_BAD)
def test_cli_refuses_a_bad_file(cli_results, name):
    r = cli_results[("bad", name)]
    _assert_refused(r.returncode, r.stdout, r.stderr, BAD_FILES[name])
    assert r.stdout == ""


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_cli_main_refuses_a_bad_file(capsys, name):
    from usable_droop import cli
    code = cli.main(["predict", str(BAD / name), "--method", "c"])
    out, err = capsys.readouterr()
    _assert_refused(code, out, err, BAD_FILES[name])
    assert out == ""


@pytest.mark.parametrize("method", ["a", "b"])
def test_cli_refuses_a_stored_waveform_method_without_side_files(cli_results, method):
    """Methods a and b read side files; without --waveforms the request is refused before any run."""
    r = cli_results[("method", method)]
    _assert_refused(r.returncode, r.stdout, r.stderr, "--waveforms")


def test_cli_refuses_an_unknown_method(cli_results):
    r = cli_results[("method", "z")]
    _assert_refused(r.returncode, r.stdout, r.stderr, "no predictor named 'z'")


def test_cli_refuses_an_unknown_method_without_a_kit(cli_results):
    r = cli_results[("no_kit", "z")]
    _assert_refused(r.returncode, r.stdout, r.stderr, "no predictor named 'z'")
