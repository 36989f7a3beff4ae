"""What every command (run, monitor, predict) shares: the refusal, the exit codes, the check of a name
made from user input, and the count of worker processes.

Exit codes, one set for every command:
  0   the command ran to its end (its report or output says what passed and what did not);
  1   it failed: a check could not run, a run failed, or (predict) some case could not be predicted;
  2   it was refused: a bad request or input, a folder that is not the tool's own or is in use; nothing
      was written or removed;
  3   it stopped as asked after a count of finished units (run --stop-after-units); the same command resumes;
  130 it was interrupted (Ctrl-C);
  143 it was terminated (SIGTERM: `kill PID`, a cancelled job), stopped as cleanly as by Ctrl-C.
"""
from __future__ import annotations

import os
import re
import signal

EXIT_OK, EXIT_FAILED, EXIT_REFUSED, EXIT_STOPPED, EXIT_INTERRUPTED, EXIT_TERMINATED = 0, 1, 2, 3, 130, 143

# A plain name: letters, digits and _ . + - = only, not starting with a dot (nothing hidden, not . or ..),
# at most 120 characters. Case ids, cell, corner and stage names become folder and file names.
_PLAIN = re.compile(r"[A-Za-z0-9_+=-][A-Za-z0-9_.+=-]{0,119}")


class Refusal(Exception):
    """A request refused before anything is written or removed: one line, exit code 2."""


class Terminated(KeyboardInterrupt):
    """SIGTERM to the command. Raised in the main thread as Ctrl-C's KeyboardInterrupt is, so that it
    takes the same way out: the pool's workers and their ngspice runs ended, the folder's lock released,
    INCOMPLETE written, the previous results kept. Without it SIGTERM ended the command at once and left
    its pool workers, their ngspice runs and the folder's lock behind (seen on 2026-12-18: two ngspice
    runs still going 15 minutes after `kill` of a `run`)."""


def _terminated(signum, frame):
    raise Terminated()


def stop_on_sigterm() -> None:
    """Make SIGTERM raise Terminated in this process, unless SIGTERM is ignored here (as it was given)."""
    if signal.getsignal(signal.SIGTERM) == signal.SIG_DFL:
        signal.signal(signal.SIGTERM, _terminated)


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
