"""Time per prediction of method (a) (stepping through the side files) and method (c) (the direct
transient), each run as a whole `usable-droop predict` process on one case, alternating a, c, a, c ...
in one run, so that both meet the same machine load.

    python3 benchmarks/predict_speed.py WAVEFORMS_DIR [--cases FILE ...] [--count 100]

WAVEFORMS_DIR holds the chain cells' side files (a `usable-droop run` output folder or its waveforms/
folder). The cases are the first COUNT of the given files (default: the unseen sets of
tests/cases/study/, tt then ff then ss), each written to a one-case file. Prints, for each method, the
median and mean wall time of a whole process (Python's start and imports included) and the median
child CPU time, and the ratio (c) / (a) of the medians. A benchmark, not a test: nothing is judged.
"""
from __future__ import annotations

import argparse
import json
import resource
import statistics
import subprocess
import sys
import time
from pathlib import Path

from usable_droop.folders import TemporaryFolder

ROOT = Path(__file__).resolve().parents[1]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("waveforms")
    ap.add_argument("--cases", nargs="+", default=[str(ROOT / "tests" / "cases" / "study" / f"unseen_{k}.json")
                                                   for k in ("tt", "ff", "ss")])
    ap.add_argument("--count", type=int, default=100)
    a = ap.parse_args()
    cases = [c for f in a.cases for c in json.loads(Path(f).read_text())][:a.count]
    times = {"a": [], "c": []}
    cpu = {"a": [], "c": []}
    with TemporaryFolder("usable-droop-bench-") as tmp:
        for k, case in enumerate(cases):
            f = tmp.path / f"case{k}.json"
            f.write_text(json.dumps(case))
            for m in ("a", "c"):
                before = resource.getrusage(resource.RUSAGE_CHILDREN)
                t0 = time.perf_counter()
                r = subprocess.run([sys.executable, "-m", "usable_droop.cli", "predict", str(f), "--method", m,
                                    "--waveforms", a.waveforms, "--jobs", "1", "--quiet"],
                                   capture_output=True, text=True)
                wall = time.perf_counter() - t0
                after = resource.getrusage(resource.RUSAGE_CHILDREN)
                if r.returncode != 0:
                    print(f"case {case.get('id', k)} by ({m}) failed: {r.stderr.strip().splitlines()[-1:]}")
                    return 1
                times[m].append(wall)
                cpu[m].append((after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))
    n = len(cases)
    for m in ("a", "c"):
        print(f"method ({m}): {n} predictions, wall per prediction median {statistics.median(times[m]):.3f} s, "
              f"mean {statistics.mean(times[m]):.3f} s; child CPU median {statistics.median(cpu[m]):.3f} s")
    print(f"ratio (c) / (a), medians: wall {statistics.median(times['c']) / statistics.median(times['a']):.2f}, "
          f"CPU {statistics.median(cpu['c']) / statistics.median(cpu['a']):.2f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
