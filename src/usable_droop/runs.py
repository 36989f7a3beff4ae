"""Runs: ngspice in batch on a rendered deck, one thread per run, one folder per run; a thin process pool.

A run whose raw file is missing or short, or whose log shows an error, raises with the deck's path and
the log's tail. No value is ever defaulted.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .raw import Plot, RawError, read_raw

ERROR_LINE = re.compile(r"(^|\W)(error|fatal)\b|timestep too small|singular matrix|no such file", re.I)


class RunError(RuntimeError):
    pass


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise RunError("ngspice is not on PATH")
    return exe


def run_deck(text: str, folder: Path, expect_plots: int, name: str = "deck", raw: str = "out.raw") -> list[Plot]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log, rawp = folder / f"{name}.sp", folder / f"{name}.log", folder / raw
    if rawp.exists():
        rawp.unlink()          # appendwrite would add to an old file
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as fh:
        proc = subprocess.run([ngspice(), "-b", deck.name], cwd=folder, stdout=fh, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=env)
    lines = log.read_text(errors="replace").splitlines()
    tail = "\n".join(lines[-25:])
    bad = [ln for ln in lines if ERROR_LINE.search(ln)]
    if proc.returncode != 0 or bad:
        raise RunError(f"ngspice failed on {deck} (exit {proc.returncode}); "
                       f"{'error lines: ' + '; '.join(bad[:5]) if bad else ''}\nlog tail:\n{tail}")
    return read_plots(rawp, expect_plots, f"{deck}", f"\nlog tail:\n{tail}")


def read_plots(rawp: Path, expect_plots: int, what: str = "", tail: str = "") -> list[Plot]:
    """The plots of a run's raw file: it must exist, parse, hold `expect_plots` plots of 10 points or
    more. Raises RunError naming `what` (the deck) with `tail` (the log's tail) appended."""
    what = what or str(rawp)
    if not Path(rawp).exists():
        raise RunError(f"ngspice wrote no raw file {rawp} for {what}{tail}")
    try:
        plots = read_raw(rawp)
    except RawError as e:
        raise RunError(f"{what}: {e}{tail}") from None
    if len(plots) != expect_plots:
        raise RunError(f"{what}: raw file holds {len(plots)} plots, {expect_plots} expected{tail}")
    for k, p in enumerate(plots):
        if p.data.shape[0] < 10:
            raise RunError(f"{what}: plot {k} is short ({p.data.shape[0]} points){tail}")
    return plots


def pool_map(fn, tasks: list, jobs: int) -> list:
    """fn over tasks in a process pool of `jobs` workers; results in task order. An error in any task
    is raised here."""
    if jobs <= 1 or len(tasks) <= 1:
        return [fn(t) for t in tasks]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(fn, tasks))
