"""Job control, through the command line run as a subprocess on the small window (plain netlist, 5 x 5
points, 3 supplies, the kit gate; 3 sweep units): progress lines, a sweep stopped after a count of
finished units and resumed, the INCOMPLETE marker, report.md and summary.json written last, result
files that are garbled or made from other inputs, and one run per output folder."""
from __future__ import annotations

import fcntl
import json
import os
import re
import signal
import subprocess
import time
from pathlib import Path

import pytest

from cli_helpers import CELL, SMALL, assert_refused, cli_command, run_cli, snapshot, unit_results
from usable_droop import folders, job

PUBLISHED_GLOBS = ("liberty/*.lib", "waveforms/*.json")


def published(out: Path) -> dict[str, bytes]:
    """The published Liberty and side files of an output folder: relative path -> bytes."""
    return {str(p.relative_to(out)): p.read_bytes() for g in PUBLISHED_GLOBS for p in sorted(out.glob(g))}


def result_files(out: Path) -> list[Path]:
    return unit_results(out)


def processes_under(folder: Path) -> list[str]:
    """The processes (pid and command) whose working folder lies under `folder`: ngspice runs of a job
    that outlived it."""
    folder = Path(folder).resolve()
    out = []
    for d in Path("/proc").glob("[0-9]*"):
        try:
            cwd = Path(os.readlink(d / "cwd"))
            cmd = (d / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        except OSError:
            continue
        if cwd == folder or folder in cwd.parents:
            out.append(f"{d.name} {cmd}")
    return out


def summary(out: Path) -> dict:
    return json.loads((out / "summary.json").read_text())


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Folder A: the small job run through. Folder B: the same job stopped after one finished unit
    (--stop-after-units 1), then the same command without the stop, which resumes it. Before the resume
    a stale lock file (a process id, no lock held, as a killed run leaves it) is put in B."""
    base = tmp_path_factory.mktemp("job_control")
    a, b = base / "A", base / "B"
    ra = run_cli(*SMALL, "--jobs", 1, "--out", a, cwd=base)
    rb1 = run_cli(*SMALL, "--jobs", 1, "--stop-after-units", 1, "--out", b, cwd=base)
    stopped = dict(
        left_running=processes_under(b),
        names=sorted(p.name for p in b.iterdir()),
        incomplete=(b / job.INCOMPLETE).read_text() if (b / job.INCOMPLETE).exists() else None,
        results={str(p.relative_to(b)): p.read_bytes() for p in result_files(b)},
    )
    (b / job.LOCK).write_text("999999999\n")
    rb2 = run_cli(*SMALL, "--jobs", 1, "--out", b, cwd=base)
    return dict(base=base, a=a, b=b, ra=ra, rb1=rb1, rb2=rb2, stopped=stopped)


def test_the_run_through_passes(runs):
    r, a = runs["ra"], runs["a"]
    assert r.returncode == 0, r.stderr
    assert "Traceback" not in r.stderr
    assert summary(a)["passed"] is True
    assert summary(a)["stats"]["sweep"]["units"] == 3
    assert summary(a)["stats"]["sweep"]["resumed"] == 0
    assert not (a / job.INCOMPLETE).exists() and not (a / job.LOCK).exists()
    assert sorted(published(a)) == [f"liberty/{CELL}__tt__plain.lib", f"waveforms/{CELL}__tt__plain.waveforms.json"]


def test_progress_lines_on_standard_error(runs):
    """Each unit's line gives units done of all, the rate in transients a second, and the time left
    (while units are left)."""
    lines = [ln for ln in runs["ra"].stderr.splitlines() if " units " in ln]
    assert [re.search(r"(\d+)/3 units", ln).group(1) for ln in lines] == ["1", "2", "3"], runs["ra"].stderr
    assert all("transients/s" in ln for ln in lines)
    assert all("left" in ln for ln in lines[:-1]), lines
    assert "transients/s" not in runs["ra"].stdout      # progress goes to standard error only


def test_quiet_prints_no_progress(tmp_path):
    r = run_cli(*SMALL, "--jobs", 1, "--stop-after-units", 1, "--quiet", "--out", tmp_path / "out", cwd=tmp_path)
    assert r.returncode == 3, r.stderr
    assert "transients/s" not in r.stderr


def test_a_stopped_sweep_leaves_the_incomplete_marker_and_no_report(runs):
    r, st = runs["rb1"], runs["stopped"]
    assert r.returncode == 3, r.stderr
    assert "Traceback" not in r.stderr
    assert st["left_running"] == [], st["left_running"]      # no ngspice outlives the job
    assert "stopped after 1 units" in r.stderr
    text = st["incomplete"]
    assert text is not None, st["names"]
    assert re.search(r"started \d{4}-\d\d-\d\dT\d\d:\d\d:\d\d", text), text     # when
    assert CELL in text and "--stop-after-units 1" in text and "corner: tt" in text, text   # what
    assert re.search(r"ended \d{4}-\d\d-\d\dT\d\d:\d\d:\d\d\S* without finishing: stopped after 1 units", text), text
    assert "report.md" not in st["names"] and "summary.json" not in st["names"], st["names"]
    assert job.LOCK not in st["names"], st["names"]
    assert len(st["results"]) == 1, st["results"].keys()


def test_the_resume_finishes_and_writes_report_and_summary_last(runs):
    r, b = runs["rb2"], runs["b"]
    assert r.returncode == 0, r.stderr
    assert "Traceback" not in r.stderr
    assert not (b / job.INCOMPLETE).exists()
    assert not (b / job.LOCK).exists()          # the stale lock file did not stop the run; it is gone
    rep, summ = b / "report.md", b / "summary.json"
    assert rep.is_file() and summ.is_file()
    assert r.stdout.strip() == rep.read_text().strip()
    others = [p for p in b.rglob("*") if p.is_file() and p not in (rep, summ)
              and p.name not in folders.RESERVED]       # the folder's own records, not results
    assert others
    latest = max(p.stat().st_mtime_ns for p in others)
    assert latest <= rep.stat().st_mtime_ns <= summ.stat().st_mtime_ns


def test_the_resume_reads_the_finished_unit_back_and_runs_the_rest(runs):
    b, st = runs["b"], runs["stopped"]
    sw = summary(b)["stats"]["sweep"]
    assert sw["units"] == 3
    assert sw["resumed"] == len(st["results"]) == 1
    assert "(1 read back)" in runs["rb2"].stderr
    for rel, data in st["results"].items():        # the finished unit's file is read, not written again
        assert (b / rel).read_bytes() == data
    assert len(result_files(b)) == 3


def test_a_resumed_sweep_publishes_byte_identical_files(runs):
    a, b = published(runs["a"]), published(runs["b"])
    assert a and sorted(a) == sorted(b)
    for name in a:
        assert a[name] == b[name], f"{name} differs between the run through and the resumed run"


def test_a_garbled_result_file_fails_the_rerun_naming_it(tmp_path):
    """A result file that does not parse refuses the rerun before anything runs or is removed (exit 2,
    the file named), neither run again nor skipped: it is left as it was and no later unit runs."""
    out = tmp_path / "out"
    r = run_cli(*SMALL, "--jobs", 1, "--stop-after-units", 1, "--quiet", "--out", out, cwd=tmp_path)
    assert r.returncode == 3, r.stderr
    [res] = result_files(out)
    res.write_text('{"version": 2, "digest": "')
    before = snapshot(out)
    r = run_cli(*SMALL, "--jobs", 1, "--quiet", "--out", out, cwd=tmp_path)
    assert_refused(r, str(res.resolve()), "does not parse")
    assert res.read_text() == '{"version": 2, "digest": "'
    assert result_files(out) == [res]
    assert snapshot(out) == before
    assert not (out / "report.md").exists() and not (out / "summary.json").exists()
    assert "without finishing" in (out / job.INCOMPLETE).read_text()      # the stopped run's record
    assert not (out / job.LOCK).exists()


def test_a_result_file_of_other_inputs_is_not_reused(tmp_path, runs):
    """A finished unit's result file whose digest of inputs differs from the unit's is run again (and
    its file rewritten with the right digest); the published files match the run through."""
    out = tmp_path / "out"
    r = run_cli(*SMALL, "--jobs", 1, "--stop-after-units", 1, "--quiet", "--out", out, cwd=tmp_path)
    assert r.returncode == 3, r.stderr
    [res] = result_files(out)
    doc = json.loads(res.read_text())
    digest = doc["digest"]
    doc["digest"] = "0" * len(digest)
    res.write_text(json.dumps(doc))
    r = run_cli(*SMALL, "--jobs", 1, "--quiet", "--out", out, cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    assert summary(out)["stats"]["sweep"]["resumed"] == 0
    assert json.loads(res.read_text())["digest"] == digest
    assert published(out) == published(runs["a"])


# ---------------------------------------------------------------------------------------------------
# One run per output folder

def test_a_folder_whose_lock_is_held_is_refused_naming_the_holder(tmp_path):
    """The test holds the folder's lock (fcntl, exclusive) with its own process id written in the lock
    file; the run is refused naming that id, and the folder is unchanged, byte for byte."""
    out = tmp_path / "out"
    (out / "liberty").mkdir(parents=True)
    (out / folders.MARKER).write_text("made by usable-droop\n")       # the tool's own folder
    (out / "liberty" / "earlier.lib").write_text("library (earlier) { }\n")
    (out / "report.md").write_text("# an earlier report\n")
    (out / job.INCOMPLETE).write_text("usable-droop run started by another process and not finished.\n")
    pid = os.getpid()
    with open(out / job.LOCK, "a+") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        fh.write(f"{pid}\n")
        fh.flush()
        before = snapshot(out)
        r = run_cli(*SMALL, "--jobs", 1, "--out", out, cwd=tmp_path)
        after = snapshot(out)
    assert_refused(r, f"process {pid}", "in use", str(out))
    assert after == before


def _group_stopped(pgid: int) -> bool:
    """Every process of the process group is stopped (or has ended)."""
    found = False
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        state, pgrp = fields[0], int(fields[2])
        if pgrp == pgid:
            found = True
            if state not in ("T", "t", "Z", "X"):
                return False
    return found


def _poll(cond, proc: subprocess.Popen, what: str, timeout: float = 300.0) -> None:
    """Wait until cond() holds; fail when `proc` ends first or after `timeout` seconds."""
    end = time.monotonic() + timeout
    while not cond():
        assert proc.poll() is None, f"the first job ended (exit {proc.returncode}) before {what}"
        assert time.monotonic() < end, f"no {what} after {timeout} s"
        time.sleep(0.02)


def test_a_second_job_into_a_folder_in_use_is_refused_and_the_first_finishes(tmp_path):
    """A real job runs in the background; once its lock file holds its process id (the lock is taken
    before the id is written), its process group is stopped (SIGSTOP, so that it is surely still under
    way and its folder does not change), a second job into the same folder is refused naming the first's
    id with the folder unchanged, the first is continued (SIGCONT) and it finishes and passes."""
    out = tmp_path / "out"
    args = [*SMALL, "--jobs", 2, "--out", out]
    with open(tmp_path / "first.stdout", "w") as so, open(tmp_path / "first.stderr", "w") as se:
        first = subprocess.Popen(cli_command(*args), cwd=tmp_path, stdout=so, stderr=se, stdin=subprocess.DEVNULL,
                                 start_new_session=True)
    try:
        lock = out / job.LOCK
        _poll(lambda: lock.exists() and lock.read_text() == f"{first.pid}\n", first, "lock file with its id")
        os.killpg(first.pid, signal.SIGSTOP)
        _poll(lambda: _group_stopped(first.pid), first, "stop of its process group")
        assert (out / job.INCOMPLETE).exists()
        before = snapshot(out)
        second = run_cli(*args, cwd=tmp_path)
        after = snapshot(out)
        assert_refused(second, f"process {first.pid}", "in use")
        assert after == before
        os.killpg(first.pid, signal.SIGCONT)
        rc = first.wait(timeout=600)
    finally:
        if first.poll() is None:
            os.killpg(first.pid, signal.SIGKILL)     # the first job's group: it, its workers, their ngspice
            first.wait()
    err = (tmp_path / "first.stderr").read_text()
    assert rc == 0, err
    assert "Traceback" not in err
    assert summary(out)["passed"] is True
    assert not (out / job.INCOMPLETE).exists() and not (out / job.LOCK).exists()
    assert sorted(published(out)) == [f"liberty/{CELL}__tt__plain.lib",
                                      f"waveforms/{CELL}__tt__plain.waveforms.json"]
    assert (tmp_path / "first.stdout").read_text().strip() == (out / "report.md").read_text().strip()
