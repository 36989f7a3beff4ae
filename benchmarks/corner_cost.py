"""What a corner costs with the old and the new checks, side by side on the same cores, in one run.

Runs the same `usable-droop run` request (every gate) with two source trees: OLD, a commit checked out by
`git worktree` into a scratch folder outside the repository (by default the commit before the checks
were sized to the point, 3201912), and NEW, this tree. Each tree's job runs `--repeat` times, the two
alternating (old, new, old, new ...), each into a fresh output folder, pinned to the same cores
(`--cores`, taskset) with `--jobs` workers. For each run it reads the job's own report (summary.json:
the sweep's wall time and ngspice CPU, the whole job's wall time, and, in the new tree, each check's
wall time and ngspice CPU) and measures the CPU of the whole process tree (getrusage of the children).

    python3 benchmarks/corner_cost.py --cores 2-7 --jobs 6 [--repeat 1] [--old 3201912] [--out DIR] -- RUN ARGS

RUN ARGS are the `usable-droop run` options after `--` (cells, kinds, window; not --out or --jobs).
Prints a Markdown table and writes DIR/corner_cost.json. DIR is a folder of the tool's own
(usable_droop.folders: new, empty, or made by it); nothing outside it is removed.
"""
from __future__ import annotations

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from usable_droop import folders

REPO = Path(__file__).resolve().parents[1]


def children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def worktree(commit: str, where: Path) -> Path:
    if where.exists():
        subprocess.run(["git", "-C", str(REPO), "worktree", "remove", "--force", str(where)], check=False,
                       capture_output=True)
        if where.exists():
            folders.remove(where)           # inside the benchmark's own folder, or an error
    subprocess.run(["git", "-C", str(REPO), "worktree", "add", "--detach", str(where), commit], check=True,
                   capture_output=True)
    return where


def one(src: Path, args: list[str], out: Path, cores: str, jobs: int) -> dict:
    env = dict(os.environ, PYTHONPATH=str(src / "src"), MPLBACKEND="Agg")
    cmd = ["taskset", "-c", cores, sys.executable, "-m", "usable_droop.cli", "run", *args, "--jobs", str(jobs),
           "--quiet", "--out", str(out)]
    c0, t0 = children_cpu(), time.monotonic()
    r = subprocess.run(cmd, env=env, capture_output=True, text=True, cwd=out.parent)
    wall, cpu = time.monotonic() - t0, children_cpu() - c0
    if r.returncode != 0:
        raise SystemExit(f"{' '.join(cmd)} exited {r.returncode}:\n{r.stderr[-2000:]}")
    s = json.loads((out / "summary.json").read_text())
    st = s["stats"]
    return dict(wall_s=wall, tree_cpu_s=cpu, job_wall_s=st.get("total_wall_s"), sweep_wall_s=st.get("sweep_wall_s"),
                sweep_cpu_s=st.get("sweep", {}).get("cpu_s"), probe_cpu_s=st.get("sweep", {}).get("probe_cpu_s"),
                checks=st.get("checks"), verdict=s["verdict"],
                gates={g["item"]: g.get("value") for g in s["gates"]})


def main() -> None:
    argv = sys.argv[1:]
    run_args = argv[argv.index("--") + 1:] if "--" in argv else []
    argv = argv[:argv.index("--")] if "--" in argv else argv
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cores", required=True, help="taskset's list, e.g. 2-7")
    ap.add_argument("--jobs", type=int, required=True)
    ap.add_argument("--repeat", type=int, default=1)
    ap.add_argument("--old", default="3201912")
    ap.add_argument("--out", default=str(REPO / "build" / "corner_cost"))
    a = ap.parse_args(argv)
    from usable_droop.commands import Refusal
    try:
        own = folders.OwnFolder(a.out, "benchmarks/corner_cost.py", building=False)
    except Refusal as e:
        print(f"corner_cost.py: refused: {e}", file=sys.stderr)
        raise SystemExit(2) from None
    with own:
        run(a, run_args, own.path)
        own.finished()


def run(a, run_args: list[str], out: Path) -> None:
    old = worktree(a.old, out / "old-tree")
    started = time.strftime("%Y-%m-%dT%H:%M:%S")
    rows = []
    for k in range(a.repeat):
        for name, src in (("old", old), ("new", REPO)):
            folder = out / f"{name}-{k}"
            if folder.exists():
                folders.remove(folder, out)
            r = one(src, run_args, folder, a.cores, a.jobs)
            r.update(tree=name, repeat=k)
            rows.append(r)
            print(f"{name} {k}: {r['wall_s']:.1f} s wall, {r['tree_cpu_s']:.1f} s CPU", file=sys.stderr, flush=True)
    subprocess.run(["git", "-C", str(REPO), "worktree", "remove", "--force", str(old)], check=False,
                   capture_output=True)
    doc = {"started": started, "old": a.old, "cores": a.cores, "jobs": a.jobs, "run": run_args, "rows": rows}
    (out / "corner_cost.json").write_text(json.dumps(doc, indent=1))
    print(f"corner_cost.py, started {started}: usable-droop run {' '.join(run_args)} --jobs {a.jobs}, cores "
          f"{a.cores}; old = {a.old}, new = this tree\n")
    print("| tree | run | wall s | CPU s (whole tree) | sweep wall s | sweep ngspice CPU s | checks after the sweep, "
          "wall s | checks (new tree: wall / ngspice CPU s) |")
    print("|---|---|---|---|---|---|---|---|")
    for r in rows:
        ch = "; ".join(f"{k} {v['wall_s']:.0f} / {v['cpu_s']:.0f}" for k, v in (r["checks"] or {}).items()) or "not reported"
        print(f"| {r['tree']} | {r['repeat']} | {r['wall_s']:.1f} | {r['tree_cpu_s']:.1f} | {r['sweep_wall_s']:.1f} | "
              f"{r['sweep_cpu_s']:.1f} | {r['job_wall_s'] - r['sweep_wall_s']:.1f} | {ch} |")
    o = [r for r in rows if r["tree"] == "old"]
    n = [r for r in rows if r["tree"] == "new"]
    ratio = sum(r["wall_s"] for r in o) / sum(r["wall_s"] for r in n)
    print(f"\nWall time, old / new: {ratio:.2f}; whole-tree CPU, old / new: "
          f"{sum(r['tree_cpu_s'] for r in o) / sum(r['tree_cpu_s'] for r in n):.2f}")


if __name__ == "__main__":
    main()
