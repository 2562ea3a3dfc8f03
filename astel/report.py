"""reports/spine.md: Cin(inv_1), held-out worst errors, shipped-table medians,
histograms per arc class, the planted fault and the benchmark figures."""
from __future__ import annotations

from pathlib import Path

from .arcs.constraint import DEGRADE, STEPS
from .check import shipped as sh
from .fsutil import atomic_write
from .spine import SpineResult


def spine_report(res: SpineResult, reports: Path) -> Path:
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    L = ["# Spine report: sky130_fd_sc_hd, tt 25 C 1.80 V", "",
         "Cells inv_1, nand2_1, clkbuf_8, dfxtp_1; two netlists: the kit's schematic (plain) "
         "and Magic's extraction of the kit layout (checked against the schematic by netgen). "
         "Made by `python -m astel spine`; every number is from ASTEL's own ngspice runs.", "",
         "## Input capacitance of inv_1", ""]
    for kind, k in res.kinds.items():
        L.append(f"- {kind}: Cin(inv_1.A) = {k.cin_inv*1e3:.3f} fF; flop held-out loads "
                 f"4/16/64 x Cin = {', '.join(f'{m*k.cin_inv*1e3:.2f}' for m in (4, 16, 64))} fF")
    L += ["", "## Held-out points against direct ngspice", "",
          "Points the tables never saw (grid-cell centres; for dfxtp_1 Q the loads 4, 16, 64 x "
          "Cin(inv_1)), run directly on the same netlist. Bound: max(5 %, 2 ps) for delay and "
          "transition, max(5 %, 1 fJ) for internal energy.", "",
          "| netlist | arc class | points | out of bound | worst err / tol | worst point |",
          "|---|---|---|---|---|---|"]
    for kind, k in res.kinds.items():
        for cls, s in k.heldout_summary.items():
            w = s["worst"]
            L.append(f"| {kind} | {cls} | {s['n']} | {s['fails']} | {s['ratio']:.2f} | "
                     f"{w.cell.split('__')[-1]} {w.arc} {w.table} @ {w.slew:.3g} ns, "
                     f"{w.load*1e3:.3g} fF: {w.lib*1e3:.2f} vs {w.spice*1e3:.2f} (ps or fJ) |")
    L += ["", "## Against the kit's shipped tables", "",
          "Point for point on the kit's own grid (ASTEL's grids contain it). Bounds: delay and "
          "transition 25 % plain, 10 % extracted; internal power 50 %; setup/hold and pin "
          "capacitance are reported (setup/hold values cross zero).", "",
          "| netlist | arc class | points | median abs rel err | median signed | median abs | bound |",
          "|---|---|---|---|---|---|---|"]
    for kind, k in res.kinds.items():
        for cls, m in k.medians.items():
            b = sh.bound(cls, kind)
            L.append(f"| {kind} | {cls} | {m['n']} | {m['median_rel']*100:.1f} % | "
                     f"{m['median_signed']*100:+.1f} % | {m['median_abs']:.4g} | "
                     f"{'-' if b is None else f'{b*100:.0f} %'} |")
        files = sh.histograms(k.shipped, reports / f"spine_{kind}", f"hd tt {kind}")
        L += ["", f"Histograms ({kind}): " + ", ".join(f"[{Path(f).stem}]({Path(f).name})" for f in files), ""]
    L += ["Internal energy follows the kit's accounting (supply energy of the edge less "
          "leakage and half C V^2 of the load on each edge); the other common split (rise "
          "E - C V^2, fall E) moves each edge by C V^2 / 2 and sums the same over a cycle.", "",
          "## Setup and hold", "",
          f"Bisection on the D-to-CLK offset, {STEPS} steps after a bracket check (the lower "
          f"bracket must fail). Pass: Q crosses 50 % of its new value by CLK(50 %) + "
          f"{1+DEGRADE:.2f} x the CLK->Q delay with D far from the edge (the kit's "
          f"violation_delay_degrade_pct), and ends on the new value.", "",
          "## Planted fault", ""]
    bad = [r for r in res.fault_rows if not r.ok]
    by = sorted({(r.arc, r.table) for r in bad})
    L += [f"dfxtp_1 with its output PMOS channel length doubled, characterised and held out "
          f"against the unmodified kit netlist: {len(bad)}/{len(res.fault_rows)} values out of "
          f"tolerance, on {', '.join(f'{a} {t}' for a, t in by)}.", "",
          "## Benchmark", "",
          f"- ngspice processes started: {res.stats.processes}",
          f"- transients run: {res.stats.transients}",
          f"- ngspice CPU seconds: {res.stats.cpu_s:.0f}; whole job wall clock: {res.wall_s:.0f} s",
          f"- model + netlist loading: {res.load_cpu_s:.3f} CPU s a process, "
          f"{res.stats.processes*res.load_cpu_s/res.stats.cpu_s*100:.1f} % of the ngspice CPU time", ""]
    return atomic_write(reports / "spine.md", "\n".join(L))
