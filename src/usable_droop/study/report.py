"""The study's report, study.md, from the job's summary (usable_droop.study.job)."""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from .. import config


def _mv(v) -> str:
    return "n/a" if v is None else f"{v * 1e3:.2f}"


def _f(v, fmt="{:.4g}") -> str:
    return "n/a" if v is None else fmt.format(v)


def verdict_lines(s: dict) -> list[str]:
    out = []
    dv = s["dvx_check"]
    out.append(f"- Independent estimate of dVX (factor {config.load()['study']['checks']['dvx_factor']:g}, sign): "
               + ("PASS at every corner" if dv["passed"] else f"MISS at {', '.join(dv['failed_corners'])}"))
    timed = [r for r in s["quiet_chains"] if r["status"] in ("passed", "failed")]
    failed = [r["case"] for r in timed if r["status"] == "failed"]
    nolib = [r["case"] for r in s["quiet_chains"] if r["status"] == "no_liberty"]
    if s["quiet_chains"]:
        out.append(f"- Quiet chains against OpenSTA (the specification's {config.limits()['timed_path_rel']:.0%} on "
                   f"whole timed paths): {len(timed) - len(failed)} of {len(timed)} timed cases pass"
                   + (f"; FAIL: {', '.join(failed)}" if failed else "")
                   + (f"; not timed, no Liberty for a stage (UNMET.md): {', '.join(nolib)}" if nolib else ""))
    else:
        out.append("- Quiet chains against OpenSTA: no chain case file given; not run")
    return out


def passed(s: dict) -> bool:
    """The study's checks passed: the dVX estimate at every corner, and every timed quiet chain (at
    least one must be timed when a chain case file was given)."""
    timed = [r for r in s["quiet_chains"] if r["status"] in ("passed", "failed")]
    if s["quiet_chains"] and not timed:
        return False          # no case could be timed: the OpenSTA check did not run
    return s["dvx_check"]["passed"] and all(r["status"] == "passed" for r in timed)


def write_report(s: dict, df: pd.DataFrame, out: Path) -> Path:
    sw = config.load()["study"]["sweep"]
    L = ["# The monitor study", "", f"Run: {s['run']}, sample '{s['sample']}', corners {', '.join(s['corners'])}, "
         f"{s['kind']} netlists; {s['monitor_runs']} monitor runs and {s['method_c_time']['runs']} method-(c) runs "
         f"in {s['wall_s']:.0f} s wall on {s['host']}.", "", "## Verdict", ""]
    L += verdict_lines(s)
    d = s["design"]
    L += ["", "## The monitor", "",
          f"Delay line: {', '.join(d['stages'])}; control gate {d['control_gate']} (CTRL low). "
          f"MP1 {d['wp1_um']:g}/{d['lp1_um']:g} um, MP2 {d['wp2_um']:g}/{d['lp2_um']:g} um, "
          f"MP3 {d['wp3_um']:g}/{d['lp3_um']:g} um (pfet_01v8), MN1 {d['wn1_um']:g}/{d['ln1_um']:g} um (nfet_01v8), "
          f"CY {d['cy_pf'] * 1e3:g} fF, CX {d['cx_pf'] * 1e3:g} fF.", "",
          "| corner | VX quiet (V) | window CK->line (ps) | window NOR->line (ps) | VY at the read (V) | "
          "NOR output slew (ns) | VX range over the runs (V) | least VY at the read (V) | runs outside the useful range | "
          "dVX per ps of window change (mV/ps) | dVX per mV of Vnoise (mV/mV) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in s["corners"]:
        q, r, se = s["quiet"][c], s["vx_range"][c], s["sensitivity"][c]
        L.append(f"| {c} | {q['vx_v']:.4f} | {q['window_ck_ps']:.1f} | {q['window_g_ps']:.1f} | {q['vy_v']:.4f} | "
                 f"{q['slew_ns']:.4f} | {r['vx_min_v']:.4f} to {r['vx_max_v']:.4f} | {r['vy_min_v']:.4f} | "
                 f"{len(r['outside'])} (VX <= 0 or above VY - {r['headroom_v']:g} V) | {_f(se['mv_per_ps'], '{:.3f}')} "
                 f"({se['runs']} runs) | {_f(se['mv_per_mv'], '{:.3f}')} ({se['paper_runs']} runs at the paper's setting) |")
    L += ["", "Netlists: " + "; ".join(f"{c}: " + ", ".join(f"{cell} {k}" for cell, k in n.items())
                                    for c, n in s["netlists"].items()) + "."]
    L += ["", "VX is VX - VGND read at the end of the sampling window (the delay line's output crossing half the "
          "rail, MP2 opening), in each run; dVX = VX with noise - VX of the quiet run of the same corner. The held "
          "sample, 20 ps before the clock's falling ramp starts (before MN1 discharges CX), is in dvx.csv too "
          "(vx_held_v, dvx_held_v); the useful range is judged on both readings.", ""]
    L += ["## dVX against Vnoise", "", "dVX in mV; rows Vnoise = dip + bump (mV); columns the flat top (ps). "
          "Trapezoid edges " f"{sw['rise_ns'] * 1e3:g} ps; start measured from the clock's 50% crossing. "
          "All rows are in dvx.csv.", ""]
    for c in s["corners"]:
        dc = df[(df.corner == c) & (df["mode"] == "dip+bump")]
        for start in sorted(dc.start_ns.unique()):
            e = dc[dc.start_ns == start]
            pv = e.pivot_table(index="vnoise_v", columns="width_ns", values="dvx_v")
            L += [f"**{c}, start {start * 1e3:+g} ps**", "",
                  "| Vnoise (mV) | " + " | ".join(f"{w * 1e3:g} ps" for w in pv.columns) + " |",
                  "|---|" + "---|" * len(pv.columns)]
            for vn, row in pv.iterrows():
                L.append(f"| {vn * 1e3:g} | " + " | ".join(f"{x * 1e3:.2f}" for x in row.values) + " |")
            L.append("")
        other = df[(df.corner == c) & (df["mode"] != "dip+bump")]
        if len(other):
            L += [f"**{c}, dip only and bump only** (start {sw['paper_start_ns'] * 1e3:+g} ps, "
                  f"{sw['paper_width_ns'] * 1e3:g} ps)", "", "| mode | amplitude (mV) | dVX (mV) |", "|---|---|---|"]
            for _, r in other.sort_values(["mode", "vnoise_v"]).iterrows():
                L.append(f"| {r['mode']} | {r['vnoise_v'] * 1e3:g} | {r['dvx_v'] * 1e3:.2f} |")
            L.append("")
    L += ["## The independent estimate of dVX", "",
          "Estimate = (the delay line's delay with the point's noise - without it, both by method c on the line "
          "alone: its stages driven by a linear ramp of the NOR output's slew, loaded by "
          f"{config.load()['study']['checks']['line_load_pf'] * 1e3:g} fF for MP2's gate, the noise moved by the "
          "clock-to-NOR delay) x (CX's charging rate at the quiet window's close, in a quiet run with MP2 held on). "
          f"A point whose |dVX| is under {config.load()['study']['checks']['dvx_floor_v'] * 1e3:g} mV is not judged. "
          "All points are in dvx_check.csv.", "",
          "| corner | points | judged | not judged | failed | worst estimate/measured (point) | median abs error |",
          "|---|---|---|---|---|---|---|"]
    for c, v in s["dvx_check"]["corners"].items():
        L.append(f"| {c} | {v['points']} | {v['judged']} | {v['not_judged']} | {len(v['failed'])} | "
                 f"{_f(v['worst_ratio'], '{:.3f}')} ({v['worst_id']}) | {_f(v['median_abs_error'], '{:.1%}')} |")
    fails = [(c, v["failed"]) for c, v in s["dvx_check"]["corners"].items() if v["failed"]]
    for c, ids in fails:
        L.append(f"\nMissed at {c}: {', '.join(ids)}")
    L += ["", "## Quiet chains: OpenSTA on the project's tt Liberty against method (c)", ""]
    if s["quiet_chains"]:
        L += ["| case | status | OpenSTA (ns) | method c (ns) | error | reason |", "|---|---|---|---|---|---|"]
        for r in s["quiet_chains"]:
            L.append(f"| {r['case']} | {r['status']} | {_f(r.get('sta_ns'), '{:.6f}')} | {_f(r.get('spice_ns'), '{:.6f}')} | "
                     f"{_f(r.get('rel_error'), '{:+.2%}')} | {r.get('reason', '')} |")
    else:
        L.append("Not run: no chain case file was given.")
    L += ["", "## The paper's 1 GHz stimulus", ""]
    if not s["paper_stimulus"]:
        L.append("Not run in this sample (it runs in the full study, `usable-droop monitor`).")
    for c, entries in s["paper_stimulus"].items():
        for p in entries:
            L.append(f"- **{c}**, Vnoise {p['vnoise_v'] * 1e3:g} mV (dip + equal bump), {p['width_ns'] * 1e3:g} ps flat "
                     f"top, {1 / p['period_ns']:g} GHz clock, noise in every other cycle: "
                     + ("resolved" if p["resolved"] else "NOT resolved (" + "; ".join(p["reasons"]) + ")")
                     + (f"; sampling windows {min(p['windows_ck_ps']):.0f} to {max(p['windows_ck_ps']):.0f} ps against "
                        f"a half period of {p['half_period_ps']:.0f} ps; CX holds at most {p['worst_reset_vx_v'] * 1e3:.2f} "
                        f"mV and the line's output {p['worst_reset_line_v']:.3f} V at a rising edge; noisy cycles' dVX "
                        f"{', '.join(f'{x * 1e3:.1f}' for x in p['dvx_v'])} mV against {_mv(p['single_edge_dvx_v'])} mV "
                        "for a single edge" if "windows_ck_ps" in p else ""))
            for t in p["slower_tried"]:
                L.append(f"  - {t['period_ns']:g} ns: "
                         + ("resolved" if t["resolved"] else "not resolved: " + "; ".join(t["reasons"])))
            for n in p["narrower"]:
                L.append(f"  - {n['width_ns'] * 1e3:g} ps flat top at {p['resolving_period_ns']:g} ns: "
                         + ("resolved" if n["resolved"] else "not resolved: " + "; ".join(n["reasons"]))
                         + (f" (dVX {', '.join(f'{x * 1e3:.1f}' for x in n['dvx_v'])} mV)" if n.get("dvx_v") else ""))
    if s["paper_stimulus"]:
        pp = config.load()["study"]["paper"]
        L += ["", f"Criteria (the project's own, [study.paper]): CX at most {pp['reset_vx_v'] * 1e3:g} mV and the "
              f"line's output below {pp['reset_line_frac']:g} of the rail at every rising edge; each noisy cycle's "
              f"dVX (against the mean of its quiet neighbours) at least {pp['min_dvx_v'] * 1e3:g} mV and within "
              f"{pp['single_edge_rel']:.0%} of the single-edge dVX. The first of the {pp['cycles']} cycles carries "
              "no noise: it starts from the DC operating point."]
    t = s["method_c_time"]
    L += ["", "## Time per method-(c) prediction", "",
          f"{t['runs']} runs: median {_f(t['median_cpu_s'], '{:.2f}')} CPU s and {_f(t['median_wall_s'], '{:.2f}')} s "
          "wall per prediction (one ngspice process each, model section included).", "",
          "## Not built or not run", "",
          "- The comparator of section 2's last paragraph (optional in the issue) is not built: there is no VOUT.",
          "- The monitor's cells use the netlists listed under 'The monitor' (choice: " + s["kind"] + "); the pfet_01v8 and nfet_01v8 devices carry no "
          "AD/AS/PD/PS or SA/SB, and CY and CX are ideal capacitors.",
          "", "Figures: " + ", ".join(s["figures"]) + "; tables: " + ", ".join(s["csv"]) + "."]
    path = Path(out) / "study.md"
    path.write_text("\n".join(L) + "\n")
    return path
