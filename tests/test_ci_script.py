"""The CI script (.ci/run) itself: its verdict on the README's test command, and on a run stopped by a
signal. Each test runs a copy of the script in a folder of its own, with stub commands in front of
PATH for python3 (version checks and `pip install`), ngspice, sta, yosys and magic, a made-up kit
folder, and a README whose test command is a shell line; nothing is installed and no test of the
project runs. A run stopped by a signal must fail and must end its test command with it."""
from __future__ import annotations

import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]

STUBS = {
    # version checks, `python3 -V` and `python3 -m pip install -q --no-cache-dir -e .` all succeed
    "python3": '#!/bin/sh\ncase "$1" in -V) echo "Python 3.11.7";; esac\nexit 0\n',
    "ngspice": '#!/bin/sh\necho "ngspice-45 : Circuit level simulation program"\n',
    "sta": '#!/bin/sh\necho 3.1.0\n',
    "yosys": '#!/bin/sh\necho "Yosys 0.69"\n',
    "magic": '#!/bin/sh\necho 8.3.629\n',
}


def _tree(tmp: Path, test_command: str, extra: dict | None = None) -> tuple[Path, dict]:
    root = tmp / "repo"
    (root / ".ci").mkdir(parents=True)
    shutil.copy2(REPO / ".ci" / "run", root / ".ci" / "run")
    (root / "README.md").write_text(f"# x\n\n<!-- test-command -->\n```\n{test_command}\n```\n<!-- /test-command -->\n")
    (root / "UNMET.md").write_text("# Unmet\n\n| item |\n|---|\n| a row |\n")
    bin_ = tmp / "bin"
    bin_.mkdir()
    for name, text in {**STUBS, **(extra or {})}.items():
        (bin_ / name).write_text(text)
        (bin_ / name).chmod(0o755)
    (tmp / "pdk" / "sky130A").mkdir(parents=True)
    env = {"PATH": f"{bin_}:{os.environ['PATH']}", "PDK_ROOT": str(tmp / "pdk"), "CI": "true", "HOME": "",
           "TMPDIR": str(tmp)}
    return root, env


def _run(tmp: Path, test_command: str, extra: dict | None = None) -> subprocess.CompletedProcess:
    root, env = _tree(tmp, test_command, extra)
    return subprocess.run(["bash", str(root / ".ci" / "run")], cwd=root, env=env, capture_output=True,
                          text=True, timeout=120)


def test_passing_test_command_passes(tmp_path):
    r = _run(tmp_path, "true")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "tests passed" in r.stdout and "exit status 0" in r.stdout and "| a row |" in r.stdout


@pytest.mark.parametrize("command, status, said", [
    ("exit 1", 1, "the test command exited 1"),
    ("exit 5", 1, "ran no test"),
])
def test_failing_test_command_fails(tmp_path, command, status, said):
    r = _run(tmp_path, command)
    assert r.returncode == status, r.stdout + r.stderr
    assert said in r.stdout and f"exit status {status}" in r.stdout and "| a row |" in r.stdout


@pytest.mark.parametrize("status", [124, 137])
def test_test_command_past_its_deadline_fails(tmp_path, status):
    """`timeout` (a stub here, exiting as GNU timeout does when the deadline passes, then after its
    --kill-after) ends the test command: the run fails."""
    r = _run(tmp_path, "true", {"timeout": f"#!/bin/sh\nexit {status}\n"})
    assert r.returncode == 1, r.stdout + r.stderr
    assert "did not end within" in r.stdout and "exit status 1" in r.stdout and "| a row |" in r.stdout


def test_missing_unmet_fails_a_passing_run(tmp_path):
    root, env = _tree(tmp_path, "true")
    (root / "UNMET.md").unlink()
    r = subprocess.run(["bash", str(root / ".ci" / "run")], cwd=root, env=env, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 1 and "UNMET.md is missing" in r.stderr


# The signals a run may be stopped by. A child inherits the dispositions of the process that starts
# it, and bash cannot trap a signal that was ignored when it started (the `trap` is silently not set):
# so a test suite run under `nohup` (SIGHUP ignored) or as a background job of a shell without job
# control (SIGINT and SIGQUIT ignored) would start a .ci/run that never sees the signal it is sent.
# subprocess's restore_signals=True resets only SIGPIPE, SIGXFZ and SIGXFSZ, so the script copy is
# started with these put back to their defaults (and unblocked), whatever started the tests.
STOP_SIGNALS = (signal.SIGTERM, signal.SIGINT, signal.SIGHUP, signal.SIGQUIT)


def _default_signals() -> None:
    """preexec_fn: the started child gets the default disposition of each of STOP_SIGNALS."""
    for sig in STOP_SIGNALS:
        signal.signal(sig, signal.SIG_DFL)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, STOP_SIGNALS)


def _stop_by_signal(tmp: Path, sig: int) -> tuple[int, str, str, int]:
    """Runs the script copy, signals its whole process group (as a cancelled job is) while the test
    command runs, and returns the run's exit status, its stdout and stderr, and the test command's pid."""
    pidfile = tmp / "test_command.pid"
    root, env = _tree(tmp, f"echo $$ > {pidfile}; exec sleep 60")
    log, errlog = tmp / "ci.log", tmp / "ci.err"
    with log.open("w") as fo, errlog.open("w") as fe:
        p = subprocess.Popen(["bash", str(root / ".ci" / "run")], cwd=root, env=env, stdout=fo, stderr=fe,
                             start_new_session=True, preexec_fn=_default_signals)
        try:
            for _ in range(600):                  # at most 600 polls, 0.05 s apart, for the test command to start
                if pidfile.is_file() and pidfile.read_text().strip():
                    break
                time.sleep(0.05)
            else:
                pytest.fail(f"the test command never started:\n{log.read_text()}")
            time.sleep(0.5)
            os.killpg(p.pid, sig)
            p.wait(timeout=60)
        finally:
            if p.poll() is None:
                os.killpg(p.pid, signal.SIGKILL)
    return p.returncode, log.read_text(), errlog.read_text(), int(pidfile.read_text())


def _assert_failed_by_signal(returncode: int, out: str, err: str, test_pid: int) -> None:
    assert returncode != 0, out + err
    assert "exit status 0" not in out and "FAIL" in out + err, out + err
    assert "| a row |" in out                     # UNMET.md is still printed
    with pytest.raises(ProcessLookupError):       # the test command was ended with the run
        os.kill(test_pid, 0)


@pytest.mark.parametrize("sig", [signal.SIGTERM, signal.SIGINT, signal.SIGHUP])
def test_run_stopped_by_a_signal_fails(tmp_path, sig):
    """The whole run's process group is signalled while the test command runs (as a cancelled job is):
    the run must fail, never report the status of the last command that ended."""
    _assert_failed_by_signal(*_stop_by_signal(tmp_path, sig))


# Run in a Python whose SIGINT and SIGHUP are ignored (as under `nohup`, or in a background job of a
# shell without job control): it loads this file and stops a run of the script copy by each signal.
_IGNORING_PARENT = """
import importlib.util, json, signal, subprocess, sys
from pathlib import Path
assert signal.getsignal(signal.SIGINT) == signal.SIG_IGN and signal.getsignal(signal.SIGHUP) == signal.SIG_IGN
spec = importlib.util.spec_from_file_location("ci_script_tests", sys.argv[1])
mod = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mod)
# the control: bash started from here, as it is, cannot trap SIGINT; with _default_signals it can
probe = ["bash", "-c", "trap 'exit 9' INT; kill -INT $$; exit 0"]
control = [subprocess.run(probe).returncode, subprocess.run(probe, preexec_fn=mod._default_signals).returncode]
runs = {}
for name in ("SIGINT", "SIGHUP"):
    tmp = Path(sys.argv[2]) / name
    tmp.mkdir()
    runs[name] = mod._stop_by_signal(tmp, getattr(signal, name))
print(json.dumps({"control": control, "runs": runs}))
"""


def _ignore_int_and_hup() -> None:
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGHUP, signal.SIG_IGN)


def test_run_stopped_by_a_signal_fails_under_a_parent_that_ignores_it(tmp_path):
    """However the tests were started: from a parent that ignores SIGINT and SIGHUP, a run of the script
    copy is still stopped by each, and fails."""
    r = subprocess.run([sys.executable, "-c", _IGNORING_PARENT, __file__, str(tmp_path)],
                       preexec_fn=_ignore_int_and_hup, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    result = json.loads(r.stdout.strip().splitlines()[-1])
    assert result["control"] == [0, 9], result     # the parent's ignored SIGINT reaches bash unless reset
    assert sorted(result["runs"]) == ["SIGHUP", "SIGINT"]
    for name, run in result["runs"].items():
        _assert_failed_by_signal(*run)
        assert f"stopped by {name}" in run[2], run[1] + run[2]
