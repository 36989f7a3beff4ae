"""Checks of the Liberty files the project writes: its own lint (checks.lint), OpenSTA reading them
strictly (checks.sta) and at their own limits (checks.limits), and Yosys mapping a small design onto
them (checks.yosys).

A check that cannot run raises: a missing tool or file, a crash, a time-out or an unparsed line is a
failure, never a pass.
"""
from __future__ import annotations

from pathlib import Path


class LibraryCheckError(RuntimeError):
    """A library check failed or could not run."""


def check_library(path, timeout_s: float | None = None) -> dict:
    """Lint, OpenSTA (reading, and at the file's own limits) and Yosys on one written Liberty file; raises
    LibraryCheckError on any failure.

    Returns {"path", "lint": [], "sta": <checks.sta.read_libraries result>, "limits": <checks.limits.
    check_limits rows>, "yosys": <checks.yosys.map_library result>}.
    """
    from . import limits, lint, sta, yosys

    path = Path(path)
    if not path.is_file():
        raise LibraryCheckError(f"Liberty file {path} does not exist")
    lint.lint_or_raise(path)
    kw = {} if timeout_s is None else {"timeout_s": timeout_s}
    sta_result = sta.read_libraries([path], **kw)
    limit_rows = limits.check_limits(path, **kw)
    yosys_result = yosys.map_library(path, **kw)
    return {"path": str(path), "lint": [], "sta": sta_result, "limits": limit_rows, "yosys": yosys_result}
