"""Helpers for the tests that run the `usable-droop` command as a subprocess."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
# The small window: plain netlist, 5 x 5 points of the refined grid, 3 supplies, the kit gate only.
SMALL = ["--kind", "plain", "--slews", "4:9", "--loads", "4:9", "--supply-count", "3", "--checks", "kit"]
# Arguments of a request that is cheap to check (nothing but the request is looked at before a refusal).
CHEAP = ["--kind", "plain", "--checks", "kit"]


def cli_command(*args) -> list[str]:
    return [sys.executable, "-m", "usable_droop.cli", "run", *map(str, args)]


def run_cli(*args, env: dict | None = None, cwd: Path | None = None, timeout: float = 600) -> subprocess.CompletedProcess:
    """`usable-droop run ARGS` in a subprocess; its exit code, standard output and standard error."""
    return subprocess.run(cli_command(*args), env=dict(os.environ) if env is None else env, cwd=cwd,
                          capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)


def unit_results(folder: Path) -> list[Path]:
    """The sweep units' result files under `folder`, without the probes' (each arc's probes run first
    and keep result files of their own, in probe-v<k> folders)."""
    return sorted(p for p in Path(folder).rglob("result.json") if not p.parent.name.startswith("probe-"))


def snapshot(folder: Path) -> dict[str, bytes | None]:
    """Every entry under `folder` (relative path -> bytes of a file, None for a folder)."""
    out: dict[str, bytes | None] = {}
    for p in sorted(Path(folder).rglob("*")):
        rel = str(p.relative_to(folder))
        out[rel] = None if p.is_dir() else p.read_bytes()
    return out


def assert_refused(r: subprocess.CompletedProcess, *names: str) -> str:
    """Exit code 2, a refusal in one line naming each of `names` on standard error, no traceback.
    Returns stderr."""
    err = r.stderr
    assert r.returncode == 2, f"exit {r.returncode}, 2 expected\nstdout:\n{r.stdout}\nstderr:\n{err}"
    assert "Traceback" not in err and "Traceback" not in r.stdout, err
    assert "refused" in err, err
    assert len([ln for ln in err.splitlines() if ln.strip()]) == 1, f"a refusal in more than one line:\n{err}"
    for n in names:
        assert n in err, f"{n!r} not named in the refusal:\n{err}"
    return err
