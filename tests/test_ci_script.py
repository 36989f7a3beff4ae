"""The CI script (.ci/run) itself: its verdict on the README's test command, and on a run stopped by a
signal. Each test runs a copy of the script in a folder of its own, with stub commands in front of
PATH for python3 (version checks and `pip install`), ngspice, sta, yosys and magic, a made-up kit
folder, and a README whose test command is a shell line; nothing is installed and no test of the
project runs. A run stopped by a signal must fail and must end its test command with it."""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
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


@pytest.mark.parametrize("sig", [signal.SIGTERM, signal.SIGINT, signal.SIGHUP])
def test_run_stopped_by_a_signal_fails(tmp_path, sig):
    """The whole run's process group is signalled while the test command runs (as a cancelled job is):
    the run must fail, never report the status of the last command that ended."""
    pidfile = tmp_path / "test_command.pid"
    root, env = _tree(tmp_path, f"echo $$ > {pidfile}; exec sleep 60")
    log, errlog = tmp_path / "ci.log", tmp_path / "ci.err"
    with log.open("w") as fo, errlog.open("w") as fe:
        p = subprocess.Popen(["bash", str(root / ".ci" / "run")], cwd=root, env=env, stdout=fo, stderr=fe,
                             start_new_session=True)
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
    out, err = log.read_text(), errlog.read_text()
    assert p.returncode != 0, out + err
    assert "exit status 0" not in out and "FAIL" in out + err
    assert "| a row |" in out                     # UNMET.md is still printed
    with pytest.raises(ProcessLookupError):       # the test command was ended with the run
        os.kill(int(pidfile.read_text()), 0)
