"""Runs: `ngspice -b` on a rendered deck in a run folder of its own, and a process pool of such runs.

A run fails (RunError) on a non-zero exit, on an error line in the log, or on a missing, short or
garbled raw file: after a fatal error ngspice can still end with "ngspice-45 done" ("Facts about the
kit and the tools on this machine", section "ngspice 45").

What a run costs (RunStats): its CPU time from the operating system when it ends (wait4); its
transient time from ngspice's own rusage line; its peak resident memory from GNU time (`time -f %M`),
which starts ngspice from its own small process. wait4's ru_maxrss cannot give the latter: a process
started from Python keeps Python's peak across exec, so wait4 reports the larger of the two (about
98 MiB for every run on this machine, where ngspice's own peak was 24 MiB; benchmarks/README.md). Where
GNU time is absent the peak is not measured (None), never guessed.

The pool: `jobs` worker processes, each running one task at a time, one ngspice run (one thread) per
worker. When the parent stops the pool (an error in a task, Ctrl-C, or a stop asked by the caller),
every worker is ended and ends its ngspice run first, so no ngspice outlives the pool.
"""
from __future__ import annotations

import multiprocessing
import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .raw import Plot, RawError, read_raw

ERROR_LINE = re.compile(r"(^|\W)(error|fatal)\b|timestep too small|singular matrix|no such file", re.I)
RUSAGE_LINE = re.compile(r"^\s*(Transient analysis time|Transient timepoints|Transient iterations)\s*=\s*([-+0-9.eE]+)",
                         re.M)

_CHILD: subprocess.Popen | None = None      # the ngspice run of this process, ended on SIGTERM


class RunError(RuntimeError):
    pass


@dataclass
class RunStats:
    """What one ngspice process cost, from the operating system and from ngspice's own rusage line."""
    cpu_s: float = 0.0          # user + system CPU of the ngspice process (and of GNU time around it), wait4
    maxrss_kb: int | None = None  # its peak resident memory, kB, from GNU time; None where not measured
    wall_s: float = 0.0
    tran_s: float = float("nan")        # ngspice's "Transient analysis time" (all transients of the run)
    tran_points: float = float("nan")   # ngspice's "Transient timepoints"

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise RunError("ngspice is not on PATH")
    return exe


def _child_signals():       # in the ngspice child, before exec: Ctrl-C ends it as it ends the job
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGTERM, signal.SIGINT})   # held back by run_deck


@lru_cache(maxsize=1)
def gnu_time() -> str | None:
    """The path of GNU time (/usr/bin/time, or `time` on PATH), when it is GNU's; else None."""
    for cand in ("/usr/bin/time", shutil.which("time")):
        if cand and os.access(cand, os.X_OK):
            try:
                out = subprocess.run([cand, "--version"], capture_output=True, text=True, timeout=10)
            except (OSError, subprocess.SubprocessError):
                continue
            if "GNU" in out.stdout + out.stderr:
                return cand
    return None


def _peak_kb(path: Path) -> int | None:
    """GNU time's %M (kB), the last line of its output file; None when it wrote none."""
    try:
        lines = [ln.strip() for ln in path.read_text().splitlines() if ln.strip()]
    except OSError:
        return None
    return int(lines[-1]) if lines and lines[-1].isdigit() else None


def _kill(proc: subprocess.Popen) -> None:
    """End the run: GNU time and ngspice under it share a process group of their own."""
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run_deck(text: str, folder: Path, expect_plots: int, name: str = "deck", raw: str | None = "out.raw",
             stats: RunStats | None = None) -> list[Plot]:
    """Write the deck into `folder`, run ngspice on it, and return the raw file's plots. `stats`, when
    given, is filled with the run's CPU time, peak memory and ngspice's transient time."""
    global _CHILD
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    rawp = folder / raw if raw is not None else None      # None: a run that writes no raw file (its log is read)
    if rawp is not None and rawp.exists():
        rawp.unlink()          # appendwrite would add to an old file
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    cmd = [ngspice(), "-b", deck.name]
    mem = folder / f"{name}.peak_kb"
    mem.unlink(missing_ok=True)
    if gnu_time():
        cmd = [gnu_time(), "-f", "%M", "-o", mem.name] + cmd
    start = time.monotonic()
    with open(log, "w") as fh:
        # SIGTERM (a pool worker being ended) and SIGINT (Ctrl-C) are held back while the run starts: until
        # it is known as _CHILD, a worker's handler could not end it and it would outlive the job; and a
        # Ctrl-C landing in the fork's own after-fork handlers was swallowed there ("Exception ignored"),
        # so that the command ran on. Held back, either arrives once the run is known, and ends it.
        old = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGTERM, signal.SIGINT})
        try:
            proc = subprocess.Popen(cmd, cwd=folder, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=env, preexec_fn=_child_signals, process_group=0)
        except BaseException:
            signal.pthread_sigmask(signal.SIG_SETMASK, old)
            raise
        _CHILD = proc
        try:
            signal.pthread_sigmask(signal.SIG_SETMASK, old)     # a signal held back is acted on here
            _, status, ru = os.wait4(proc.pid, 0)
        except BaseException:
            _kill(proc)
            proc.wait()
            raise
        finally:
            _CHILD = None
        proc.returncode = os.waitstatus_to_exitcode(status)
    lines = log.read_text(errors="replace").splitlines()
    _ran(ru.ru_utime + ru.ru_stime)
    if stats is not None:
        stats.cpu_s = ru.ru_utime + ru.ru_stime
        stats.maxrss_kb = _peak_kb(mem) if gnu_time() else None
        stats.wall_s = time.monotonic() - start
        found = dict((m.group(1), float(m.group(2))) for m in RUSAGE_LINE.finditer("\n".join(lines)))
        stats.tran_s = found.get("Transient analysis time", float("nan"))
        stats.tran_points = found.get("Transient timepoints", float("nan"))
    tail = "\n".join(lines[-25:])
    bad = [ln for ln in lines if ERROR_LINE.search(ln)]
    if proc.returncode != 0 or bad:
        raise RunError(f"ngspice failed on {deck} (exit {proc.returncode}); "
                       f"{'error lines: ' + '; '.join(bad[:5]) if bad else ''}\nlog tail:\n{tail}")
    if rawp is None:
        return []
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


# ---------------------------------------------------------------------------------------------------
# The pool

class Stop(Exception):
    """Raised by a pool's `on_done` to stop the pool: the tasks not finished are dropped."""


def _end_child_and_exit(signum, frame):
    child = _CHILD
    if child is not None:
        _kill(child)
    os._exit(128 + signum)


def _worker_init():
    signal.signal(signal.SIGINT, signal.SIG_IGN)        # the parent handles Ctrl-C and ends the workers
    signal.signal(signal.SIGTERM, _end_child_and_exit)


def _cpu_now() -> float:
    """CPU seconds of this process and of the children it has waited for."""
    import resource
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


_TL = threading.local()     # per thread: the task being run (its ngspice CPU), what is watched, what is costed


def _stack(name: str) -> list:
    if not hasattr(_TL, name):
        setattr(_TL, name, [])
    return getattr(_TL, name)


def _ran(cpu: float) -> None:
    """An ngspice run ended having used `cpu` s (wait4): counted to the task it ran in, or, outside any
    task, to every `costing` open in this thread."""
    task = getattr(_TL, "task_cpu", None)
    if task is not None:
        task[0] += cpu
    else:
        _count(cpu, tasks=0)


def _call(item):
    """One task: (its index, its result, the CPU of the ngspice runs it made, from wait4)."""
    fn, k, task = item
    _TL.task_cpu = [0.0]
    try:
        r = fn(task)
        return k, r, _TL.task_cpu[0]
    finally:
        _TL.task_cpu = None


@contextmanager
def watching(what: str | None):
    """While inside, every pool_map of this thread prints a line on standard error as each of its
    tasks ends (RunMeter), labelled `what`. None: no lines."""
    if what is None:
        yield
        return
    _stack("watch").append(what)
    try:
        yield
    finally:
        _stack("watch").pop()


@contextmanager
def costing():
    """Yields a dict that, on leaving, holds what the pools of this thread started inside took: cpu_s
    (the CPU of the ngspice runs of their tasks, and of the runs made in this thread, from wait4), tasks,
    and wall_s (the time inside)."""
    cost = {"cpu_s": 0.0, "tasks": 0, "wall_s": 0.0}
    _stack("cost").append(cost)
    t0 = time.monotonic()
    try:
        yield cost
    finally:
        cost["wall_s"] = time.monotonic() - t0
        _stack("cost").pop()


def _count(cpu: float, tasks: int = 1) -> None:
    for c in _stack("cost"):
        c["cpu_s"] += cpu
        c["tasks"] += tasks


class RunMeter:
    """A line on standard error as each run of a pool ends: runs done of all, the rate, and the time
    left estimated from the runs so far."""

    def __init__(self, total: int, what: str, stream=None):
        self.total, self.what, self.done = total, what, 0
        self.stream = sys.stderr if stream is None else stream
        self.start = time.monotonic()

    def update(self) -> str:
        self.done += 1
        el = time.monotonic() - self.start
        left = self.total - self.done
        line = (f"usable-droop: {self.what}: {self.done}/{self.total} runs, {self.done / el if el > 0 else 0:.2f} "
                f"runs/s, {_clock(el)} so far" + (f", about {_clock(el / self.done * left)} left" if left else ""))
        print(line, file=self.stream, flush=True)
        return line


def end_pool(pool, grace_s: float = 20.0) -> None:
    """End a pool's workers at once with the pool's own terminate (SIGTERM to each: its handler ends the
    worker's ngspice run and exits); a worker still alive `grace_s` later is killed (SIGKILL), so that
    the pool's join cannot wait on it for good (seen once in CI: a worker blocked on a lock through
    SIGTERM, and the job, or the test, waiting on it until the deadline)."""
    workers = list(getattr(pool, "_pool", []))
    done = threading.Event()

    def reap():
        if not done.wait(grace_s):
            for p in workers:
                if p.exitcode is None:
                    p.kill()

    threading.Thread(target=reap, daemon=True).start()
    try:
        pool.terminate()
        pool.join()
    finally:
        done.set()


class PoolClosed(RuntimeError):
    """The shared pool was ended (an error elsewhere, Ctrl-C) while this thread waited on it."""


class SharedPool:
    """One pool of `jobs` worker processes for a whole job: while it is `sharing`, every pool_map call,
    from any thread of this process, runs its tasks here, so that sweep units and check runs share the
    workers. Leaving it ends the workers and their ngspice runs (as pool_map does), and any thread still
    waiting on it gets PoolClosed."""

    def __init__(self, jobs: int):
        if jobs < 1:
            raise ValueError(f"jobs must be 1 or more, not {jobs}")
        ctx = multiprocessing.get_context("fork" if sys.platform.startswith("linux") else "spawn")
        self.jobs = jobs
        self.pool = ctx.Pool(jobs, initializer=_worker_init)
        self.closed = threading.Event()

    def map(self, fn, tasks: list, on_done=None) -> list:
        results: list = [None] * len(tasks)
        q: queue.Queue = queue.Queue()
        for k, t in enumerate(tasks):
            self.pool.apply_async(_call, ((fn, k, t),), callback=q.put, error_callback=lambda e: q.put(("error", e)))
        for _ in tasks:
            while True:
                if self.closed.is_set():
                    raise PoolClosed("the job's pool was ended while this check waited on it")
                try:
                    item = q.get(timeout=0.2)
                    break
                except queue.Empty:
                    continue
            if item[0] == "error":
                raise item[1]
            k, r, cpu = item
            results[k] = r
            _count(cpu)
            if on_done is not None:
                on_done(k, r)
        return results

    def close(self, ok: bool) -> None:
        self.closed.set()
        if ok:
            self.pool.close()
            self.pool.join()
        else:
            end_pool(self.pool)


@contextmanager
def sharing(jobs: int):
    """A SharedPool of `jobs` workers for everything inside (module docstring)."""
    pool = SharedPool(jobs)
    _SHARED.append(pool)
    ok = False
    try:
        yield pool
        ok = True
    finally:
        _SHARED.remove(pool)
        pool.close(ok)


_SHARED: list[SharedPool] = []


def pool_map(fn, tasks: list, jobs: int, on_done=None) -> list:
    """fn over tasks in a process pool of at most `jobs` workers; results in task order. `on_done(k,
    result)` is called in this process as each task ends (in the order they end); it may raise Stop, or
    anything else, to stop the pool. An error in any task is raised here; the pool's workers and their
    ngspice runs are ended before it is. Inside `watching`, a progress line as each task ends."""
    if jobs < 1:
        raise ValueError(f"jobs must be 1 or more, not {jobs}")
    results: list = [None] * len(tasks)
    watched = _stack("watch")
    meter = RunMeter(len(tasks), watched[-1]) if watched and tasks else None
    if meter is not None:
        user = on_done

        def on_done(k, r):  # noqa: F811 - the caller's, after the progress line
            meter.update()
            if user is not None:
                user(k, r)
    if _SHARED:                              # the job's one pool, whatever `jobs` says
        return _SHARED[-1].map(fn, tasks, on_done)
    if jobs == 1 or len(tasks) <= 1:
        for k, t in enumerate(tasks):
            _, results[k], cpu = _call((fn, k, t))
            _count(cpu)
            if on_done is not None:
                on_done(k, results[k])
        return results
    ctx = multiprocessing.get_context("fork" if sys.platform.startswith("linux") else "spawn")
    pool = ctx.Pool(min(jobs, len(tasks)), initializer=_worker_init)
    try:
        for k, r, cpu in pool.imap_unordered(_call, [(fn, k, t) for k, t in enumerate(tasks)]):
            results[k] = r
            _count(cpu)
            if on_done is not None:
                on_done(k, r)
    except BaseException:
        end_pool(pool)
        raise
    pool.close()
    pool.join()
    return results


class Progress:
    """A line on standard error as each unit of a long run ends: units done of all, transients, the
    rate, and the time left estimated from the units run so far (units read back from an earlier run
    are counted as done and left out of the rate)."""

    def __init__(self, units: int, transients: int, what: str, stream=None):
        self.units, self.transients, self.what = units, transients, what
        self.stream = sys.stderr if stream is None else stream
        self.start = time.monotonic()
        self.done = self.ran = self.done_tran = self.ran_tran = 0

    def update(self, transients: int, resumed: bool, ran_transients: int | None = None) -> str:
        self.done += 1
        self.done_tran += transients
        if not resumed:
            self.ran += 1
            self.ran_tran += transients if ran_transients is None else ran_transients
        el = time.monotonic() - self.start
        rate = self.ran_tran / el if el > 0 else 0.0
        left = self.units - self.done
        eta = (el / self.ran * left) if self.ran else float("nan")
        line = (f"usable-droop: {self.what}: {self.done}/{self.units} units ({self.done - self.ran} read back), "
                f"{self.done_tran}/{self.transients} points, {self.ran_tran} transients run, "
                f"{rate:.1f} transients/s, {_clock(el)} so far"
                + (f", about {_clock(eta)} left" if left and self.ran else ""))
        print(line, file=self.stream, flush=True)
        return line


def _clock(s: float) -> str:
    if s != s:
        return "?"
    s = int(round(s))
    return f"{s // 3600}h{s % 3600 // 60:02d}m" if s >= 3600 else (f"{s // 60}m{s % 60:02d}s" if s >= 60 else f"{s}s")
