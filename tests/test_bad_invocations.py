"""Bad and unusual invocations of `run`, `monitor` and `predict`, each run as a subprocess in a sandbox of
its own: the findings of the issue "Nothing lost, nothing hung" (the tool deleted folders outside its
own, removed earlier results before an error was found, hung on unbounded stimuli, accepted meaningless
requests, and fell below `run`'s standard in `monitor` and `predict`).

Every sandbox holds sentinel files above, beside and (where the folder exists) inside the folder given
to the command, and its own TMPDIR with a sentinel. A refusal must exit 2 with exactly one line on
standard error naming what is wrong, no traceback, and leave the sandbox byte for byte as it was. Every
other invocation here asserts its exit status, its message, and that every sentinel survived.
"""
from __future__ import annotations

import fcntl
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from cli_helpers import SMALL, snapshot, unit_results
from usable_droop import config, folders

BASE_CASE = {"corner": "tt", "stages": ["lpflow_clkinvkapwr_1"], "input": {"edge": "rise", "slew_ns": 0.05},
             "load_pf": 0.005}
TRAP = {"start_ns": 0.0, "rise_ns": 0.02, "width_ns": 0.1, "fall_ns": 0.02, "depth_v": 0.1}
SENTINELS = ("above.txt", "beside/keep.txt", "tmp/keep.txt", "tmp/usable-droop-predict-old/keep.txt")


class Sandbox:
    """A folder with sentinels, a TMPDIR of its own, and the command run in it."""

    def __init__(self, root: Path):
        self.root = root
        for rel in SENTINELS:
            p = root / rel
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(f"sentinel {rel}\n")
        (root / "work").mkdir()
        self.env = dict(os.environ, TMPDIR=str(root / "tmp"), MPLBACKEND="Agg")

    def case(self, name: str, obj) -> Path:
        p = self.root / name
        p.write_text(obj if isinstance(obj, str) else json.dumps(obj))
        return p

    def ud(self, *args, env: dict | None = None, timeout: float = 600) -> subprocess.CompletedProcess:
        return subprocess.run([sys.executable, "-m", "usable_droop.cli", *map(str, args)], cwd=self.root / "work",
                              env=self.env if env is None else env, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL)

    def popen(self, *args) -> subprocess.Popen:
        return subprocess.Popen([sys.executable, "-m", "usable_droop.cli", *map(str, args)], cwd=self.root / "work",
                                env=self.env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                stdin=subprocess.DEVNULL, start_new_session=True)

    def sentinels_survive(self) -> None:
        for rel in SENTINELS:
            p = self.root / rel
            assert p.is_file() and p.read_text() == f"sentinel {rel}\n", f"sentinel {rel} was lost"


@pytest.fixture
def sb(tmp_path) -> Sandbox:
    return Sandbox(tmp_path)


def one_line(r: subprocess.CompletedProcess, code: int, *names: str) -> str:
    """Exit `code`, exactly one line on standard error naming each of `names`, no traceback."""
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode == code, f"exit {r.returncode}, {code} expected\n{r.stderr}"
    assert "Traceback" not in r.stderr + r.stdout, r.stderr
    assert len(lines) == 1, f"{len(lines)} lines on standard error, one expected:\n{r.stderr}"
    for n in names:
        assert n in lines[0], f"{n!r} not named in: {lines[0]}"
    return lines[0]


def refused(sb: Sandbox, *args, names=(), env=None) -> str:
    """The invocation is refused in one line, naming `names`, and the sandbox is unchanged."""
    before = snapshot(sb.root)
    r = sb.ud(*args, env=env)
    line = one_line(r, 2, "usable-droop: refused:", *names)
    assert snapshot(sb.root) == before, "a refused invocation changed the sandbox"
    sb.sentinels_survive()
    return line


def own_folder(path: Path, files: dict[str, str]) -> dict[str, bytes]:
    """A folder the tool made (its marker) holding an earlier run's `files`; their bytes."""
    path.mkdir(parents=True)
    (path / folders.MARKER).write_text("made by usable-droop\n")
    for rel, text in files.items():
        (path / rel).parent.mkdir(parents=True, exist_ok=True)
        (path / rel).write_text(text)
    (path / folders.PUBLISHED_LIST).write_text("".join(f"{rel.split('/')[0]}\n" for rel in files))
    return {rel: (path / rel).read_bytes() for rel in files}


PREVIOUS_STUDY = {"study.md": "# the previous study\n", "summary.json": '{"run": "previous"}\n'}


# ---------------------------------------------------------------------------------------------------
# predict: ids that would name a folder outside the work folder, and the work folder itself

@pytest.mark.parametrize("cid", ["..", ".", "x/../../y", ".hidden", "a/b", ""])
@pytest.mark.parametrize("work", ["--work", "temporary"])
def test_predict_refuses_a_case_id_that_is_not_a_plain_name(sb, cid, work):
    f = sb.case("case.json", {**BASE_CASE, "id": cid})
    args = ["predict", f, "--method", "c"] + (["--work", sb.root / "beside" / "a" / "b"] if work == "--work" else [])
    refused(sb, *args, names=("id",))


def test_predict_refuses_a_work_folder_not_its_own(sb):
    f = sb.case("case.json", {**BASE_CASE, "id": "ok"})
    refused(sb, "predict", f, "--method", "c", "--work", sb.root / "beside", names=("work folder", "not made by"))


def test_predict_refuses_a_work_folder_in_use(sb):
    f = sb.case("case.json", {**BASE_CASE, "id": "ok"})
    work = sb.root / "w"
    own_folder(work, {})
    with open(work / folders.LOCK, "a+") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        fh.write(f"{os.getpid()}\n")
        fh.flush()
        refused(sb, "predict", f, "--method", "c", "--work", work, names=(f"process {os.getpid()}", "in use"))


# ---------------------------------------------------------------------------------------------------
# Unbounded stimuli: refused before ngspice starts, naming the field

@pytest.mark.parametrize("field,value", [("kapwr_dip.start_ns", 1e6), ("kapwr_dip.width_ns", 1e5),
                                         ("kapwr_dip.start_ns", -1000.0), ("vgnd_bump.fall_ns", 50.0),
                                         ("input.slew_ns", 1e4)])
def test_predict_refuses_a_case_past_the_step_count(sb, field, value):
    key, name = field.split(".")
    case = {**BASE_CASE, "id": "long", "kapwr_dip": dict(TRAP),
            "vgnd_bump": {**{k: v for k, v in TRAP.items() if k != "depth_v"}, "height_v": 0.1}}
    case[key] = {**case[key], name: value}
    f = sb.case("case.json", case)
    t0 = time.monotonic()
    line = refused(sb, "predict", f, "--method", "c", names=(field, f"{config.load()['study']['max_steps']} allowed"))
    assert time.monotonic() - t0 < 60, line


def test_every_case_of_the_study_is_within_the_step_count():
    """The bound refuses nothing the study itself runs: the quiet chains and the delay line's case of
    every noise point of the full sweep, at its longest (the latest start, the widest flat top)."""
    from usable_droop.kit import find_kit
    from usable_droop.study import job as sj, monitor as mon
    from usable_droop.study.cases import load_cases
    from usable_droop.study.predictors import Context
    from usable_droop.study.predictors.transient import check_bounded
    ctx = Context(Path("."), kit=find_kit())
    found, _ = load_cases(sj.DEFAULT_CHAINS)
    design = mon.Design.from_config()
    req = sj.StudyRequest(out=Path("unused"))
    for c in config.load()["study"]["sweep"]["corners"]:
        found += [sj.line_case(c, design, 0.2, 0.1, p) for p in sj.points(req, c)]
    steps = [check_bounded(cc, ctx).steps for cc in found]
    assert max(steps) <= config.load()["study"]["max_steps"] / 3, max(steps)


def test_predict_refuses_an_amplitude_of_half_the_rail_before_any_run(sb):
    f = sb.case("case.json", {**BASE_CASE, "id": "deep", "kapwr_dip": {**TRAP, "depth_v": 0.95}})
    refused(sb, "predict", f, "--method", "c", names=("kapwr_dip.depth_v", "half the nominal rail"))


def test_predict_refuses_a_duplicate_key(sb):
    text = json.dumps({**BASE_CASE, "id": "d"})[:-1] + ', "load_pf": 0.5}'
    f = sb.case("case.json", text)
    refused(sb, "predict", f, "--method", "c", names=("load_pf", "more than once"))


@pytest.mark.parametrize("args,names", [
    (["--method", "z"], ["'z'"]),
    (["--method", "c", "--kind", "nokind"], ["--kind", "nokind"]),
    (["--method", "c", "--jobs", "0"], ["--jobs 0"]),
    (["--method", "c", "--jobs", "many"], ["--jobs", "many"]),
])
def test_predict_refuses_bad_options(sb, args, names):
    f = sb.case("case.json", {**BASE_CASE, "id": "ok"})
    refused(sb, "predict", f, *args, names=names)


def test_predict_refuses_when_the_kit_is_missing(sb):
    f = sb.case("case.json", {**BASE_CASE, "id": "ok"})
    env = {k: v for k, v in sb.env.items() if k != "PDK_ROOT"}
    refused(sb, "predict", f, "--method", "c", names=("PDK_ROOT",), env=env)


# ---------------------------------------------------------------------------------------------------
# predict: a batch with a failing case, --json with the temporary folder, Ctrl-C

def test_predict_reports_a_failing_case_by_id_and_completes_the_rest(sb):
    """The middle case's output never settles (a 200 pF load): it is named with its reason, the other two
    print, and the exit status is 1."""
    f = sb.case("batch.json", [{**BASE_CASE, "id": "one"}, {**BASE_CASE, "id": "two", "load_pf": 200.0},
                               {**BASE_CASE, "id": "three", "input": {"edge": "fall", "slew_ns": 0.05}}])
    r = sb.ud("predict", f, "--method", "c", "--jobs", 2, "--quiet", "--work", sb.root / "w")
    assert r.returncode == 1, r.stderr
    assert "Traceback" not in r.stderr
    assert re.search(r"^one: method c, tt, input rise -> output fall: \d\.\d{6} ns$", r.stdout, re.M), r.stdout
    assert re.search(r"^three: method c, tt, input fall -> output rise: \d\.\d{6} ns$", r.stdout, re.M), r.stdout
    assert "two:" not in r.stdout
    err = [ln for ln in r.stderr.splitlines() if ln.strip() and not ln.startswith("usable-droop: --jobs ")]
    assert err[0].startswith("usable-droop: case two failed: ") and "did not settle" in err[0], err
    assert err[-1] == "usable-droop: 1 of 3 cases failed; the others are above", err
    assert not (sb.root / "w" / folders.INCOMPLETE).exists() and not (sb.root / "w" / folders.LOCK).exists()
    sb.sentinels_survive()


def test_predict_json_names_no_folder_that_is_gone(sb):
    f = sb.case("case.json", {**BASE_CASE, "id": "one"})
    r = sb.ud("predict", f, "--method", "c", "--json", "--quiet")
    assert r.returncode == 0, r.stderr
    data = json.loads(r.stdout)
    assert data["case"] == "one" and data["delay_ns"] > 0
    text = json.dumps(data)
    assert "deck" not in data and str(sb.root / "tmp") not in text, text
    assert sorted(p.name for p in (sb.root / "tmp").iterdir()) == ["keep.txt", "usable-droop-predict-old"]
    sb.sentinels_survive()


def test_predict_json_with_a_work_folder_names_its_decks(sb):
    f = sb.case("case.json", {**BASE_CASE, "id": "one"})
    r = sb.ud("predict", f, "--method", "c", "--json", "--quiet", "--work", sb.root / "w")
    assert r.returncode == 0, r.stderr
    assert Path(json.loads(r.stdout)["deck"]).is_file()


def _interrupt(proc: subprocess.Popen, ready, what: str, timeout: float = 300, sig: int = signal.SIGINT,
               group: bool = True) -> tuple[int, str, str]:
    """`sig` (SIGINT by default) to the process group (or, group=False, to the command's own process, as
    `kill PID` sends it) once ready() holds; (exit code, stdout, stderr)."""
    end = time.monotonic() + timeout
    while not ready():
        assert proc.poll() is None, f"{what} ended (exit {proc.returncode}) before it could be interrupted: " \
                                    f"{proc.communicate()[1]}"
        assert time.monotonic() < end, f"{what} not ready after {timeout} s"
        time.sleep(0.05)
    if group:
        os.killpg(proc.pid, sig)
    else:
        os.kill(proc.pid, sig)
    try:
        out, err = proc.communicate(timeout=120)
    finally:
        if proc.poll() is None:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
    return proc.returncode, out, err


def _interrupted_line(err: str) -> None:
    last = [ln for ln in err.splitlines() if ln.strip()][-1]
    assert last.startswith("usable-droop: interrupted (Ctrl-C)"), err
    assert "Traceback" not in err and sum("interrupted" in ln for ln in err.splitlines()) == 1, err


def test_predict_ctrl_c_ends_with_one_line(sb):
    f = sb.case("batch.json", [{**BASE_CASE, "id": f"c{k}"} for k in range(30)])
    w = sb.root / "w"
    proc = sb.popen("predict", f, "--method", "c", "--jobs", 1, "--work", w)
    rc, _, err = _interrupt(proc, lambda: (w / "c1").is_dir(), "predict")
    assert rc == 130, err
    _interrupted_line(err)
    assert "interrupted" in (w / folders.INCOMPLETE).read_text()
    assert not (w / folders.LOCK).exists()
    sb.sentinels_survive()


# ---------------------------------------------------------------------------------------------------
# run: the output folder, meaningless requests

def test_run_refuses_an_empty_output_path_and_keeps_the_current_folder(sb):
    work = sb.root / "work"
    (work / "report.md").write_text("# somebody's report\n")
    for d in ("liberty", "kit"):
        (work / d).mkdir()
        (work / d / "keep.txt").write_text("keep\n")
    refused(sb, "run", "--out", "", names=("empty path",))


def test_run_refuses_a_folder_it_did_not_make(sb):
    refused(sb, "run", "--out", sb.root / "beside", names=("not made by this tool", str(sb.root / "beside")))


def test_run_refuses_the_filesystem_root(sb):
    refused(sb, "run", "--out", "/", names=("filesystem root",))


@pytest.mark.parametrize("args,names", [
    (["--cells", ","], ["--cells ','", "no cell"]),
    (["--cells", ""], ["--cells ''", "no cell"]),
    (["--cell", "../x"], ["cell '../x'", "plain name"]),
    (["--cell", ".hidden"], ["plain name"]),
    (["--corner", "../tt"], ["corner '../tt'", "plain name"]),
    (["--supply-count", "100"], ["--supply-count 100", "2 to 17"]),
    (["--supply-count", "18"], ["--supply-count 18", "2 to 17"]),
    (["--jobs", "abc"], ["--jobs", "abc"]),
    (["--stop-after-units", "0"], ["--stop-after-units 0"]),
])
def test_run_refuses_a_meaningless_request(sb, args, names):
    refused(sb, "run", "--kind", "plain", "--checks", "kit", *args, "--out", sb.root / "out", names=names)


def test_the_supply_count_bound_follows_the_study():
    """17 = the 0.4 V span in 25 mV steps, the study's finest step between dip amplitudes, plus one."""
    from usable_droop import sweep
    amps = sorted(config.load()["study"]["sweep"]["amplitude_v"])
    step = min(b - a for a, b in zip([0.0] + amps, amps))
    assert sweep.max_supply_count() == round(config.sweep()["supply_span_v"] / step) + 1 == 17
    sweep.Window(supply_count=17).apply([1, 2], [1, 2], 1.8, "c")
    with pytest.raises(sweep.WindowError):
        sweep.Window(supply_count=18).apply([1, 2], [1, 2], 1.8, "c")


def test_bare_command_prints_usage_and_starts_nothing(sb):
    before = snapshot(sb.root)
    r = sb.ud(timeout=60)
    assert r.returncode == 2, r.stderr
    assert r.stderr.startswith("usage: usable-droop"), r.stderr
    assert "refused: no command given" in r.stderr and "Traceback" not in r.stderr
    assert snapshot(sb.root) == before


def test_version(sb):
    import usable_droop
    r = sb.ud("--version", timeout=60)
    assert r.returncode == 0 and r.stdout.strip() == f"usable-droop {usable_droop.__version__}", r


# ---------------------------------------------------------------------------------------------------
# run: check first, replace last

@pytest.fixture(scope="module")
def finished(tmp_path_factory):
    """A small job run through into a folder of the tool's own: its published files, as bytes."""
    base = tmp_path_factory.mktemp("finished")
    out = base / "out"
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "run", *SMALL, "--jobs", "2", "--quiet", "--out",
                        str(out)], capture_output=True, text=True, cwd=base, timeout=900)
    assert r.returncode == 0, r.stderr
    return out


def _published(out: Path) -> dict:
    return {k: v for k, v in snapshot(out).items() if not k.startswith("runs")}


def test_a_garbled_result_refuses_the_rerun_and_keeps_the_last_results(tmp_path, finished):
    import shutil
    out = tmp_path / "out"
    shutil.copytree(finished, out)
    res = unit_results(out)[0]
    res.write_text(res.read_text()[:20])
    before = snapshot(out)
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "run", *SMALL, "--jobs", "1", "--out", str(out)],
                       capture_output=True, text=True, cwd=tmp_path, timeout=600)
    one_line(r, 2, "refused", str(res), "does not parse")
    assert snapshot(out) == before


def test_a_rerun_that_stops_early_keeps_the_last_results(tmp_path, finished):
    """A rerun with one more supply (new units) stopped after one unit: the previous report, Liberty and
    side file stay, byte for byte; INCOMPLETE says the run stopped and that they stand."""
    import shutil
    out = tmp_path / "out"
    shutil.copytree(finished, out)
    before = _published(out)
    args = [a if a != "3" else "4" for a in SMALL]
    r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "run", *args, "--jobs", "1", "--quiet",
                        "--stop-after-units", "1", "--out", str(out)], capture_output=True, text=True, cwd=tmp_path,
                       timeout=600)
    assert r.returncode == 3, r.stderr
    after = _published(out)
    for name, data in before.items():
        assert after.get(name) == data, f"{name} of the previous run changed"
    text = (out / folders.INCOMPLETE).read_text()
    assert "stay as they were" in text and "without finishing: stopped after 1 units" in text, text


# ---------------------------------------------------------------------------------------------------
# run: every unit resumes, plain and extracted, after Ctrl-C

def test_ctrl_c_then_rerun_reruns_no_finished_unit_of_either_kind(sb):
    """A job over both netlist kinds (four supplies each) is interrupted once five units have finished
    (the four plain ones and an extracted one; every arc's probes ran before them); the same command
    again reads every finished unit and probe back (their result files unchanged) and runs only the
    rest."""
    out = sb.root / "out"
    window = ["--slews", "4:9", "--loads", "4:9", "--supply-count", "4", "--checks", "kit,unseen"]
    args = ["run", "--kind", "plain", "--kind", "extracted", *window, "--jobs", 1, "--out", out]
    proc = sb.popen(*args)
    rc, _, err = _interrupt(proc, lambda: len(unit_results(out)) >= 5, "the job")
    assert rc == 130, err
    _interrupted_line(err)
    done = {p: p.read_bytes() for p in unit_results(out)}
    probes = {p: p.read_bytes() for p in out.rglob("result.json") if p not in done}
    kind = lambda p: p.relative_to(out / "runs").parts[0].rsplit(".", 1)[1]  # noqa: E731
    assert {kind(p) for p in done} == {"plain", "extracted"}, sorted(done)
    assert {kind(p) for p in probes} == {"plain", "extracted"} and len(probes) == 4, sorted(probes)
    r = sb.ud(*args, "--quiet")
    assert r.returncode == 0, r.stderr
    sw = json.loads((out / "summary.json").read_text())["stats"]["sweep"]
    assert sw["resumed"] == len(done) and sw["units"] == 8, sw
    assert sw["probe_resumed"] == sw["probe_units"] == 4, sw
    for p, data in {**done, **probes}.items():
        assert p.read_bytes() == data, f"{p} was run again"
    sb.sentinels_survive()


# ---------------------------------------------------------------------------------------------------
# monitor: the request checked first, the previous study kept

@pytest.mark.parametrize("args,names", [
    (["--jobs", "0"], ["--jobs 0"]),
    (["--chains", "/nonexistent/chains.json"], ["--chains", "/nonexistent/chains.json", "does not exist"]),
    (["--stages", "nocell_1"], ["nocell_1"]),
    (["--stages", "../x"], ["stage '../x'", "plain name"]),
    (["--stages", "lpflow_clkinvkapwr_1,lpflow_clkinvkapwr_1"], ["must invert"]),
    (["--corners", "ff,nocorner"], ["nocorner"]),
    (["--corners", ""], ["corner"]),
    (["--sample", "most"], ["--sample 'most'"]),
    (["--netlists", "all"], ["--netlists 'all'"]),
])
def test_monitor_refuses_a_bad_request_and_keeps_the_previous_study(sb, args, names):
    out = sb.root / "study"
    own_folder(out, PREVIOUS_STUDY)
    refused(sb, "monitor", "--sample", "ci", *args, "--out", out, names=names)


def test_monitor_refuses_when_the_kit_is_missing(sb):
    out = sb.root / "study"
    own_folder(out, PREVIOUS_STUDY)
    env = {k: v for k, v in sb.env.items() if k != "PDK_ROOT"}
    refused(sb, "monitor", "--sample", "ci", "--out", out, names=("PDK_ROOT",), env=env)


def test_monitor_refuses_a_folder_it_did_not_make(sb):
    refused(sb, "monitor", "--sample", "ci", "--out", sb.root / "beside", names=("not made by this tool",))


def test_monitor_refuses_a_folder_in_use(sb):
    out = sb.root / "study"
    own_folder(out, PREVIOUS_STUDY)
    with open(out / folders.LOCK, "a+") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        fh.write(f"{os.getpid()}\n")
        fh.flush()
        refused(sb, "monitor", "--sample", "ci", "--out", out, names=(f"process {os.getpid()}", "in use"))


def test_monitor_caps_jobs_at_the_cores_with_a_notice():
    from usable_droop.commands import cores
    from usable_droop.study import job as sj
    req = sj.StudyRequest(out=Path("unused-out"), sample="ci", corners=("tt",), jobs=999, chains=None)
    ok = sj.check_request(req)
    assert req.jobs == cores()
    assert ok.notices == [f"--jobs 999 is more than the {cores()} cores this process may use; using {cores()}"]
    assert not Path("unused-out").exists()


def test_a_monitor_that_fails_keeps_the_previous_study(sb):
    """A quiet chain whose output never settles (a 200 pF load) fails the study after its runs have
    started: exit 1 in one line, the previous study.md and summary.json unchanged, INCOMPLETE says how it
    ended, the traceback is in the folder."""
    out = sb.root / "study"
    kept = own_folder(out, PREVIOUS_STUDY)
    chains = sb.case("chains.json", [{**BASE_CASE, "id": "heavy", "load_pf": 200.0}])
    r = sb.ud("monitor", "--sample", "ci", "--corners", "tt", "--chains", chains, "--jobs", 1, "--quiet",
              "--out", out)
    line = one_line(r, 1, "the study stopped", "previous results stand")
    assert str(out / "traceback.txt") in line
    for rel, data in kept.items():
        assert (out / rel).read_bytes() == data
    assert "without finishing" in (out / folders.INCOMPLETE).read_text()
    assert not (out / folders.LOCK).exists()
    sb.sentinels_survive()


def test_monitor_ctrl_c_ends_with_one_line_and_keeps_the_previous_study(sb):
    out = sb.root / "study"
    kept = own_folder(out, PREVIOUS_STUDY)
    proc = sb.popen("monitor", "--sample", "ci", "--corners", "tt", "--jobs", 2, "--chains",
                    sb.case("none.json", [{**BASE_CASE, "id": "q"}]), "--out", out)
    rc, _, err = _interrupt(proc, lambda: (out / folders.BUILDING / "runs" / "tt" / "quiet").is_dir(), "monitor")
    assert rc == 130, err
    _interrupted_line(err)
    for rel, data in kept.items():
        assert (out / rel).read_bytes() == data
    assert "interrupted" in (out / folders.INCOMPLETE).read_text()
    sb.sentinels_survive()


def _ngspice_under(folder: Path) -> list[int]:
    """The ngspice processes whose working folder lies under `folder`."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            if (d / "comm").read_text().strip() == "ngspice" and str(Path(os.readlink(d / "cwd"))).startswith(str(folder)):
                out.append(int(d.name))
        except OSError:
            continue
    return out


def test_run_sigterm_ends_its_workers_and_ngspice_runs_with_one_line(sb):
    """SIGTERM to the command's own process (not its group: as `kill PID` sends it) ends it as Ctrl-C
    does: exit 143, one line, INCOMPLETE saying so, the lock released, and no ngspice run of its left
    behind (before, SIGTERM ended the command at once and its pool workers and their ngspice runs went
    on)."""
    out = sb.root / "out"
    proc = sb.popen("run", "--kind", "plain", "--slews", "4:9", "--loads", "4:9", "--supply-count", "4",
                    "--checks", "kit", "--jobs", 2, "--out", out)
    rc, _, err = _interrupt(proc, lambda: bool(_ngspice_under(out)), "the job", sig=signal.SIGTERM, group=False)
    assert rc == 143, err
    last = [ln for ln in err.splitlines() if ln.strip()][-1]
    assert last.startswith("usable-droop: terminated (SIGTERM)") and "Traceback" not in err, err
    assert "terminated (SIGTERM)" in (out / folders.INCOMPLETE).read_text()
    assert not (out / folders.LOCK).exists()
    deadline = time.monotonic() + 30        # the pool's workers end their runs as they exit
    while _ngspice_under(out) and time.monotonic() < deadline:
        time.sleep(0.2)
    assert not _ngspice_under(out), "ngspice runs of the terminated job are still going"
    sb.sentinels_survive()
