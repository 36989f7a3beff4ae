"""The study's figures (matplotlib, Agg): dVX against Vnoise per corner (the paper's Figure 2, redone in
sky130), the three corners at the paper's setting, and the waveforms of the paper's 1 GHz stimulus
(its Figure 3). Every figure's title names the run that made it."""
from __future__ import annotations

import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import pandas as pd  # noqa: E402


def _run(run: str) -> str:
    return "run: " + "\n".join(textwrap.wrap(run, 80))


def dvx_corner(df: pd.DataFrame, corner: str, run: str, path: Path) -> Path:
    """One corner: a panel per start delay, a line per width, dVX (mV) against Vnoise (mV)."""
    d = df[(df.corner == corner) & (df["mode"] == "dip+bump")]
    if d.empty:
        raise ValueError(f"no dip+bump rows for corner {corner}")
    starts = sorted(d.start_ns.unique())
    fig, axes = plt.subplots(1, len(starts), figsize=(3.2 * len(starts), 3.4), sharey=True, squeeze=False)
    for ax, s in zip(axes[0], starts):
        for w in sorted(d.width_ns.unique()):
            e = d[(d.start_ns == s) & (d.width_ns == w)].sort_values("vnoise_v")
            if not e.empty:
                ax.plot(e.vnoise_v * 1e3, e.dvx_v * 1e3, "o-", ms=3, label=f"{w * 1e3:g} ps")
        ax.set_title(f"start {s * 1e3:+g} ps", fontsize=9)
        ax.set_xlabel("Vnoise (mV)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("dVX (mV)")
    axes[0][-1].legend(title="flat top", fontsize=7, title_fontsize=7)
    fig.suptitle(f"dVX against Vnoise, {corner} (dip on KAPWR + equal bump on VGND)\n{_run(run)}", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return Path(path)


def dvx_corners(df: pd.DataFrame, start_ns: float, width_ns: float, run: str, path: Path) -> Path:
    """The paper's Figure 2: dVX against Vnoise at each corner, at one start delay and width."""
    fig, ax = plt.subplots(figsize=(5, 3.8))
    d = df[(df["mode"] == "dip+bump") & (df.start_ns == start_ns) & (df.width_ns == width_ns)]
    if d.empty:
        raise ValueError(f"no dip+bump rows at start {start_ns} ns, width {width_ns} ns")
    for corner in sorted(d.corner.unique()):
        e = d[d.corner == corner].sort_values("vnoise_v")
        ax.plot(e.vnoise_v * 1e3, e.dvx_v * 1e3, "o-", ms=4, label=corner)
    ax.set_xlabel("Vnoise = dip + bump (mV)")
    ax.set_ylabel("dVX (mV)")
    ax.grid(alpha=0.3)
    ax.legend()
    ax.set_title(f"dVX against Vnoise, {width_ns * 1e3:g} ps flat top from the clock edge "
                 f"{start_ns * 1e3:+g} ps\n{_run(run)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return Path(path)


def paper_waves(w: dict, corner: str, period_ns: float, noisy_cycles, vnoise_v: float, run: str, path: Path) -> Path:
    """The paper's Figure 3: clock, KAPWR, VGND and VX against time, noise in the cycles listed."""
    t = w["time"] * 1e9
    fig, axes = plt.subplots(4, 1, figsize=(7, 6.4), sharex=True)
    for ax, (name, label) in zip(axes, (("v(ck)", "CK (V)"), ("v(kapwr)", "KAPWR (V)"), ("v(vgnd)", "VGND (V)"))):
        ax.plot(t, w[name], lw=0.8)
        ax.set_ylabel(label, fontsize=8)
        ax.grid(alpha=0.3)
    axes[3].plot(t, (w["v(x)"] - w["v(vgnd)"]) * 1e3, lw=0.8, color="C3")
    axes[3].set_ylabel("VX - VGND (mV)", fontsize=8)
    axes[3].set_xlabel("time (ns)")
    axes[3].grid(alpha=0.3)
    fig.suptitle(f"{corner}: {1 / period_ns:g} GHz clock, Vnoise {vnoise_v * 1e3:g} mV (dip + equal bump) in "
                 f"cycles {list(noisy_cycles)}\n{_run(run)}",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return Path(path)
