"""The folders the commands write into: one implementation of the rules that `run`, `monitor` and
`predict` all keep.

- **Own folders only.** A folder is the tool's own when it holds MARKER, written when the tool makes the
  folder (or takes an empty one). A path that is empty, the filesystem root, a file, or a folder that
  exists, is not empty and holds no MARKER is refused (commands.Refusal) before anything is written.
  Nothing is ever removed outside an own folder (`remove`).
- **One command per folder.** A lock (fcntl, exclusive) on LOCK, which holds the process id, for as
  long as the command runs; a second command into the folder is refused naming that id.
- **A record of what is under way.** INCOMPLETE says what was started, when and by which command; it
  is removed when the command has published its results, and says how the command ended otherwise.
- **Replace last.** A command builds its results in BUILDING inside the folder and publishes them with
  `publish` only once they are complete: the previous results (the names listed in PUBLISHED_LIST, and
  those the new results replace) are moved aside, the new ones moved in, and the old ones removed.
  A command that fails or is interrupted leaves the previous results as they were.
"""
from __future__ import annotations

import datetime as dt
import fcntl
import os
import shutil
import tempfile
import traceback
from contextlib import contextmanager
from pathlib import Path

from .commands import Refusal

MARKER = ".usable-droop-folder"
LOCK = ".usable-droop.lock"
INCOMPLETE = "INCOMPLETE"
BUILDING = ".building"
PREVIOUS = ".previous"
PUBLISHED_LIST = ".published"
RESERVED = (MARKER, LOCK, INCOMPLETE, BUILDING, PREVIOUS, PUBLISHED_LIST)
TRACEBACK = "traceback.txt"      # a failed command's traceback, in its folder beside the results


def now() -> str:
    return dt.datetime.now().astimezone().isoformat(timespec="seconds")


def is_own(path: Path) -> bool:
    return (Path(path) / MARKER).is_file()


def lock_holder(path: Path) -> str | None:
    """The process id written in the folder's lock file while another process holds the lock; None
    when the folder is free. Opens the lock file read-only: nothing is written."""
    lock = Path(path) / LOCK
    if not lock.is_file():
        return None
    with open(lock) as fh:
        try:
            fcntl.flock(fh, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return fh.read().strip() or "?"
        fcntl.flock(fh, fcntl.LOCK_UN)
    return None


def check_folder(path, what: str = "output folder") -> Path:
    """The folder's absolute path when a command may use it as its own; else Refusal naming what is
    wrong. Writes nothing."""
    text = "" if path is None else str(path)
    if not text.strip():
        raise Refusal(f"{what}: an empty path; give a new folder, an empty one, or one this tool made")
    p = Path(text).resolve()
    if p == Path(p.anchor):
        raise Refusal(f"{what} {text!r} is the filesystem root; give a folder of its own")
    if p.exists() and not p.is_dir():
        raise Refusal(f"{what} {text} is a file")
    if p.is_dir() and not is_own(p) and any(p.iterdir()):
        raise Refusal(f"{what} {text} exists, is not empty and was not made by this tool (it holds no "
                      f"{MARKER}); give a new folder, an empty one, or one this tool made")
    holder = lock_holder(p)
    if holder is not None:
        raise Refusal(f"{what} {text} is in use by process {holder}; one command per folder")
    return p


def owner(path: Path) -> Path | None:
    """The nearest folder above `path` (not `path` itself) that is the tool's own; None when there is none."""
    p = Path(path).parent.resolve() / Path(path).name
    for up in p.parents:
        if is_own(up):
            return up
    return None


def remove(path: Path, own: Path | None = None) -> None:
    """Remove `path` (a file or a folder) when it lies inside an own folder (`own`, or the nearest own
    folder above it); anything else is an error, never a removal."""
    path = Path(path)
    target = path.parent.resolve() / path.name        # the entry itself, not where a link points
    own = owner(target) if own is None else Path(own).resolve()
    if own is None or not is_own(own):
        raise RuntimeError(f"{path} lies in no folder of this tool's (none above it holds {MARKER}); "
                           f"it is not removed")
    if own not in target.parents:
        raise RuntimeError(f"{path} lies outside the tool's folder {own}; it is not removed")
    if target.is_symlink() or target.is_file():
        target.unlink()
    elif target.is_dir():
        shutil.rmtree(target)


def child(own: Path, name: str) -> Path:
    """A path `own/name` for a plain name already checked (commands.plain_name); refuses any other."""
    from .commands import plain_name
    return Path(own) / plain_name(name, "name")


class OwnFolder:
    """A command's folder for the length of the command: made (and marked) if new, locked, with an
    INCOMPLETE record, a fresh BUILDING area for the new results, and `publish` to replace the
    previous results once the new ones are complete.

    `record` is the text of INCOMPLETE (what was started and by which command); `last` are the names
    published after every other (a report written last)."""

    def __init__(self, path, record: str, what: str = "output folder", last: tuple[str, ...] = (),
                 building: bool = True):
        self.path = check_folder(path, what)
        self.what, self.record, self.last, self.use_building = what, record, tuple(last), building
        self.fh = None

    @property
    def building(self) -> Path:
        return self.path / BUILDING

    def __enter__(self) -> "OwnFolder":
        fresh = not self.path.exists()
        self.path.mkdir(parents=True, exist_ok=True)
        if not is_own(self.path):
            if not fresh and any(self.path.iterdir()):      # filled since it was checked
                raise Refusal(f"{self.what} {self.path} is not empty and was not made by this tool")
            (self.path / MARKER).write_text(
                f"This folder was made by usable-droop on {now()}. The tool writes and removes files only "
                f"inside folders that hold this file.\n")
        self.fh = open(self.path / LOCK, "a+")
        try:
            fcntl.flock(self.fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self.fh.seek(0)
            holder = self.fh.read().strip() or "?"
            self.fh.close()
            self.fh = None
            raise Refusal(f"{self.what} {self.path} is in use by process {holder}; one command per folder") from None
        self.fh.seek(0)
        self.fh.truncate()
        self.fh.write(f"{os.getpid()}\n")
        self.fh.flush()
        had = [n for n in self.published_names() if (self.path / n).exists()]
        (self.path / INCOMPLETE).write_text(
            f"{self.record.rstrip()}\nstarted {now()} by process {os.getpid()} and not finished.\n"
            + (f"The results of the run before it ({', '.join(sorted(had))}) stay as they were until this one "
               f"publishes its own.\n" if had else "")
            + "This file is removed when the new results are published.\n")
        if self.use_building:
            if self.building.exists():               # an earlier command's unfinished results
                remove(self.building, self.path)
            self.building.mkdir()
        return self

    def published_names(self) -> list[str]:
        """The names the last publish put in place (PUBLISHED_LIST)."""
        lst = self.path / PUBLISHED_LIST
        if not lst.is_file():
            return []
        return [n for n in lst.read_text().splitlines() if n and n not in RESERVED and "/" not in n
                and n not in (".", "..")]

    def publish(self, also_replace: tuple[str, ...] = ()) -> list[str]:
        """Put the complete new results (everything in BUILDING) in place of the previous ones (the names
        of the last publish, and `also_replace`); the names in `last` go in after every other. Returns
        the names published."""
        new = sorted(p.name for p in self.building.iterdir())
        new = [n for n in new if n not in self.last] + [n for n in self.last if n in new]
        old = [n for n in dict.fromkeys([*self.last, *self.published_names(), *also_replace, *new])
               if n not in RESERVED and (self.path / n).exists()]
        prev = self.path / PREVIOUS
        if prev.exists():
            remove(prev, self.path)
        prev.mkdir()
        for n in old:                                 # the report first, so that no old report stands
            os.replace(self.path / n, prev / n)       # beside new results
        (self.path / PUBLISHED_LIST).write_text("".join(f"{n}\n" for n in new))
        for n in new:                                 # the report last
            os.replace(self.building / n, self.path / n)
        remove(prev, self.path)
        self.building.rmdir()
        return new

    def note(self, name: str, text: str) -> Path:
        """Write a file of the folder's own (traceback.txt) outside the results."""
        p = child(self.path, name)
        p.write_text(text)
        return p

    @contextmanager
    def ending(self, stopped: tuple[type, ...] = ()):
        """Around a command's work in its folder: an earlier failure's traceback.txt goes first; a stop
        asked for (an exception of `stopped`), Ctrl-C, or an error is written into INCOMPLETE (an error's
        traceback into traceback.txt) and raised again; INCOMPLETE is removed when the work ends."""
        if (self.path / TRACEBACK).exists():
            remove(self.path / TRACEBACK, self.path)
        try:
            yield self
        except stopped as e:
            self.ended(str(e))
            raise
        except KeyboardInterrupt as e:
            self.ended("terminated (SIGTERM)" if type(e).__name__ == "Terminated" else "interrupted (Ctrl-C)")
            raise
        except BaseException as e:
            self.ended(f"{type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}")
            self.note(TRACEBACK, traceback.format_exc())
            raise
        self.finished()

    def ended(self, why: str) -> None:
        """The command ended without publishing: say so in the record, which stays."""
        with open(self.path / INCOMPLETE, "a") as fh:
            fh.write(f"ended {now()} without finishing: {why}\n")

    def finished(self) -> None:
        (self.path / INCOMPLETE).unlink(missing_ok=True)

    def __exit__(self, *exc):
        if self.fh is not None:
            (self.path / LOCK).unlink(missing_ok=True)
            fcntl.flock(self.fh, fcntl.LOCK_UN)
            self.fh.close()
            self.fh = None
        return False


class TemporaryFolder:
    """A folder of the tool's own under $TMPDIR, made and marked here and removed at the end (predict
    without --work)."""

    def __init__(self, prefix: str):
        self.path = Path(tempfile.mkdtemp(prefix=prefix))
        (self.path / MARKER).write_text(f"A temporary folder of usable-droop, made {now()}; removed at the end.\n")

    def __enter__(self) -> "TemporaryFolder":
        return self

    def __exit__(self, *exc):
        if is_own(self.path):
            shutil.rmtree(self.path)
        return False


def build_and_publish(out, record: str, last: tuple[str, ...], watch: str | None, build, notices=()) -> object:
    """A command's results, once its request has been checked: its notices said on standard error, then
    `build(building_area)` run in OUT (an OwnFolder, its INCOMPLETE record `record`, progress lines
    labelled `watch` unless None), and the results published only when `build` returns; what it returns
    is returned. An error or a stop leaves the previous results in place (OwnFolder.ending)."""
    import sys
    from . import runs
    for n in notices:
        print(f"usable-droop: {n}", file=sys.stderr)
    with OwnFolder(out, record, last=last) as folder, folder.ending():
        with runs.watching(watch):
            result = build(folder.building)
        folder.publish()
    return result
