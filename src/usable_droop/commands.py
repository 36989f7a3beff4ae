"""What every command (run, monitor, predict) shares: the refusal, the exit codes, the check of a name
made from user input, and the count of worker processes.

Exit codes, one set for every command:
  0   the command ran to its end (its report or output says what passed and what did not);
  1   it failed: a check could not run, a run failed, or (predict) some case could not be predicted;
  2   it was refused: a bad request or input, a folder that is not the tool's own or is in use; nothing
      was written or removed;
  3   it stopped as asked after a count of finished units (run --stop-after-units); the same command resumes;
  130 it was interrupted (Ctrl-C).
"""
from __future__ import annotations

import os
import re

EXIT_OK, EXIT_FAILED, EXIT_REFUSED, EXIT_STOPPED, EXIT_INTERRUPTED = 0, 1, 2, 3, 130

# A plain name: letters, digits and _ . + - = only, not starting with a dot (nothing hidden, not . or ..),
# at most 120 characters. Case ids, cell, corner and stage names become folder and file names.
_PLAIN = re.compile(r"[A-Za-z0-9_+=-][A-Za-z0-9_.+=-]{0,119}")


class Refusal(Exception):
    """A request refused before anything is written or removed: one line, exit code 2."""


def plain_name(text, what: str) -> str:
    """`text` when it is one plain name (no path separator, not '.' or '..', nothing hidden, no space
    or control character); else Refusal naming `what`."""
    if not isinstance(text, str) or not _PLAIN.fullmatch(text):
        raise Refusal(f"{what} {text!r} is not a plain name (letters, digits and _ . + - = only, not "
                      f"starting with a dot, at most 120 characters): it would name a folder or file")
    return text


def cores() -> int:
    """The cores this process may use."""
    return len(os.sched_getaffinity(0))


def workers(jobs: int | None, default_cap: int = 8) -> tuple[int, list[str]]:
    """(the worker count, notices to print) for a --jobs value: None gives the cores (at most
    default_cap); below 1 is refused; above the cores is capped at them, with a notice."""
    if jobs is None:
        return min(default_cap, cores()), []
    if jobs < 1:
        raise Refusal(f"--jobs {jobs}: give 1 or more worker processes")
    if jobs > cores():
        return cores(), [f"--jobs {jobs} is more than the {cores()} cores this process may use; using {cores()}"]
    return jobs, []
