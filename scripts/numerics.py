"""Numerics study: which transient settings keep characterisation converged.

For each candidate setting (reltol, max time step) ASTEL's own sweeps run on
every point of the kit's 7x7 grid of each arc (hd tt, schematic netlists),
and each value is compared with the independent harness at the same point
(its own decks at reltol 1e-6 and a max step of a fortieth of the edge,
within 0.5-5 ps). First the harness itself is shown converged against
reltol 1e-7 and a max step four times smaller. Constraints, which the
harness checks only by probes, are compared with the tightest setting.

    python3 scripts/numerics.py [--out reports/numerics.md] [--cells inv_1 ...]

Writes a short markdown report; prints progress. CPU seconds are ngspice's.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from astel import spice  # noqa: E402
from astel.arcs import stimulus  # noqa: E402
from astel.arcs.clk_to_q import ClkPoint, clk_results, clk_sweep  # noqa: E402
from astel.arcs.combinational import CombPoint, comb_results, comb_sweep  # noqa: E402
from astel.arcs.constraint import ConstraintPoint, constraint_results, constraint_sweep  # noqa: E402
from astel.cells import logic, sensitizations  # noqa: E402
from astel.check.direct import run as hrun  # noqa: E402
from astel.check.direct import timing as htiming  # noqa: E402
from astel.check.direct.rows import tol_for  # noqa: E402
from astel.check.direct.view import view  # noqa: E402
from astel.corner import conditions  # noqa: E402
from astel.flow import grids_for  # noqa: E402
from astel.fsutil import atomic_write  # noqa: E402
from astel.kit import Kit  # noqa: E402
from astel.liberty import read as libread  # noqa: E402
from astel.netlist.schematic import schematic  # noqa: E402

CORNER = "tt_025C_1v80"
SAMPLE = Path(__file__).resolve().parents[1] / "samples" / f"astel_sky130_fd_sc_hd__{CORNER}.lib"
ENTRIES = dict(htiming.ENTRIES)

# name -> (reltol comb, reltol flop, max step rule); "window" is the main job's
# old rule (window / 200 within 2-50 ps, with trtol=1)
VARIANTS = {
    "main job's (1e-4, window/200)": ("1e-4 trtol=1", "1e-4 trtol=1", "window"),
    "1e-5, edge/20 in 5-50 ps": (1e-5, 1e-5, (20, 5e-12, 50e-12)),
    "1e-6, edge/20 in 5-50 ps": (1e-6, 1e-6, (20, 5e-12, 50e-12)),
    "1e-6, edge/20 in 1-50 ps": (1e-6, 1e-6, (20, 1e-12, 50e-12)),
    "1e-6/1e-5, edge/20 in 5-50 ps": (1e-6, 1e-5, (20, 5e-12, 50e-12)),
}
REFERENCE_CONSTRAINT = (1e-6, 1e-6, (40, 0.5e-12, 5e-12))


def chosen(variant) -> str:
    """' (chosen)' for the setting astel.arcs.stimulus uses."""
    rc, rf, rule = variant
    return " (chosen)" if rc == rf == stimulus.RELTOL and rule == stimulus.MAXSTEP else ""


def apply(variant, sweep, sequential: bool):
    rc, rf, rule = variant
    rel = rf if sequential else rc
    opts = f"reltol={rel}" if isinstance(rel, str) else f"reltol={rel:g}"
    pts = dict(sweep.points)
    tr = np.asarray(pts["tr"]) if "trd" not in pts else np.minimum(pts["tr"], pts["trd"])
    if rule == "window":
        pts["tmax"] = list(pts["tstep"])
    else:
        per, lo, hi = rule
        pts["tmax"] = [float(x) for x in np.clip(tr / per, lo, hi)]
    return replace(sweep, options=opts, points=pts)


def cpu(f):
    c0 = spice.STATS.cpu_s
    out = f()
    return out, spice.STATS.cpu_s - c0


def harness_values(lib, nets, models, grids):
    """Per (cell, arc, side state, slew, load) on the kit grid: the harness's measured
    entries (a gate's arc in every state that sensitises it; side None on a flop)."""
    v = view(lib)
    decks = []
    for arc in htiming.arcs_of(lib, nets):
        seq = arc.tm.timing_type == "rising_edge"
        make = htiming.clk_deck if seq else htiming.comb_deck
        g = grids[arc.cell.name]
        decks += [make(arc, v, models, float(s), float(l)) for s in g.slews for l in g.loads]
    res = hrun.run(decks)
    return {_key(d): htiming.measured(d, r, v) for d, r in zip(decks, res)}, decks


def _key(d):
    a = d.info["arc"]
    return a.cell.name, a.tm.related_pin, a.side, d.info["slew"], d.info["load"]


def tighten(deck):
    """The same deck at reltol 1e-7 and a max step four times smaller."""
    def sub(m):
        return f"{m.group(1)}{float(m.group(2)) / 4:.6g}p"
    text = re.sub(r"(\.tran 1p \S+ 0 )([\d.eE+-]+)p", sub, deck.text)
    text = re.sub(r"\.options reltol=\S+", ".options reltol=1e-7", text)
    return replace(deck, text=text, title=deck.title + " [tight]")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="reports/numerics.md")
    ap.add_argument("--cells", nargs="+", default=["inv_1", "nand2_1", "clkbuf_8", "dfxtp_1"])
    a = ap.parse_args(argv)
    kit = Kit()
    hd = kit.library("hd")
    cond = conditions(kit, hd, CORNER)
    nets = [schematic(hd, c) for c in a.cells]
    lib = libread.read(SAMPLE)
    grids = grids_for(hd, CORNER, nets)
    L = ["# Numerics study: hd tt, schematic netlists", "",
         f"Cells {', '.join(a.cells)}; every point of the kit's 7x7 grid of every arc. Made by "
         "`python3 scripts/numerics.py`. Error / tol is |ASTEL - harness| over the held-out bound "
         "(max(5 %, 2 ps) for delay and transition, max(5 %, 1 fJ) for energy). The setting "
         "marked (chosen) is the one `astel/arcs/stimulus.py` uses, which states why.", ""]

    # 1. the harness against itself, tighter
    t0 = time.time()
    (ref, decks), hc = cpu(lambda: harness_values(lib, nets, cond.models, grids))
    pick = decks[::7]
    tight, tc = cpu(lambda: hrun.run([tighten(d) for d in pick]))
    worst = {}
    for d, r in zip(pick, tight):
        got = htiming.measured(d, r, view(lib))
        base = ref[_key(d)]
        for k, q in ENTRIES.items():
            e = abs(base[k] - got[k]) / tol_for(q, got[k])
            if e >= worst.get(k, (0, ""))[0]:
                worst[k] = (e, d.title)
    print(f"harness: {len(decks)} decks, {hc:.0f} CPU s; tight check {len(pick)} decks {tc:.0f} CPU s",
          flush=True)
    L += ["## The harness is converged", "",
          f"{len(pick)} of its {len(decks)} grid decks rerun at reltol 1e-7 and a max step four "
          f"times smaller ({tc:.0f} CPU s against {hc * len(pick) / len(decks):.0f}):", "",
          "| entry | worst change / tol | where |", "|---|---|---|"]
    L += [f"| {k} | {e:.3f} | {w} |" for k, (e, w) in worst.items()]

    # 2. characterisation settings against the harness
    L += ["", "## Characterisation settings against the harness", "",
          "| setting | class | points | worst err / tol | worst point | ngspice CPU s |",
          "|---|---|---|---|---|---|"]
    for name, var in VARIANTS.items():
        sweeps, owners = [], []
        for net in nets:
            lg = logic(net.cell)
            g = grids[net.cell]
            if lg.sequential:
                pts = [ClkPoint(float(s), float(l)) for s in g.slews for l in g.loads]
                sweeps.append(apply(var, clk_sweep(net, lg, cond, pts, f"{net.cell} CLK->Q"), True))
                owners.append((net, lg, lg.ff.clocked_on, None, True))
                continue
            for out in lg.outputs:
                for pin in lg.inputs:
                    for sens in sensitizations(lg, out, pin):
                        pts = [CombPoint(sens, float(s), float(l)) for s in g.slews for l in g.loads]
                        sweeps.append(apply(var, comb_sweep(net, lg, cond, pts,
                                                            f"{net.cell} {pin} when({sens.when()})"), False))
                        owners.append((net, lg, pin, tuple(sens.side), False))
        res, c = cpu(lambda: spice.run_all(sweeps))
        per_cls = {}
        for sw, (net, lg, pin, side, seq), r in zip(sweeps, owners, res):
            rows = clk_results(sw, r, cond, lg) if seq else comb_results(sw, r, cond)
            for p, row in zip(sw.extra["points"], rows):
                h = ref[(net.cell, pin, side, p.slew, p.load)]
                for k, q in ENTRIES.items():
                    cls = ("clk_q_" if seq else "comb_") + q
                    e = abs(row[k] - h[k]) / tol_for(q, h[k])
                    s = per_cls.setdefault(cls, [0, 0.0, ""])
                    s[0] += 1
                    if e >= s[1]:
                        s[1], s[2] = e, (f"{net.cell.split('__')[-1]} {pin} {k} @ {p.slew:.3g} ns, "
                                         f"{p.load * 1e3:.3g} fF: {row[k]:.5g} vs {h[k]:.5g}")
        for cls, (n, e, w) in per_cls.items():
            L.append(f"| {name}{chosen(var)} | {cls} | {n} | {e:.2f} | {w} | {c:.0f} |")
        print(f"{name}: {c:.0f} CPU s; " + ", ".join(f"{k} {v[1]:.2f}" for k, v in per_cls.items()),
              flush=True)

    # 3. constraints: each setting against the tightest
    flops = [n for n in nets if logic(n.cell).sequential]
    if flops:
        L += ["", "## Setup and hold against the tightest setting", "",
              f"Reference: reltol 1e-6, max step a fortieth of the edge within 0.5-5 ps.", "",
              "| setting | points | worst diff (ps) | ngspice CPU s |", "|---|---|---|---|"]

        def run_constraints(var):
            sws = []
            for net in flops:
                lg = logic(net.cell)
                cs, ds = grids[net.cell].constraint
                pts = [ConstraintPoint(k, r, float(x), float(y), float(grids[net.cell].loads[0]))
                       for k in ("setup_rising", "hold_rising") for r in (True, False)
                       for x in cs for y in ds]
                sws.append(apply(var, constraint_sweep(net, lg, cond, pts, f"{net.cell} setup/hold"), True))
            res = spice.run_all(sws)
            return np.concatenate([constraint_results(s, r) for s, r in zip(sws, res)])

        base, bc = cpu(lambda: run_constraints(REFERENCE_CONSTRAINT))
        L.append(f"| reference | {len(base)} | 0 | {bc:.0f} |")
        for name, var in VARIANTS.items():
            vals, c = cpu(lambda: run_constraints(var))
            L.append(f"| {name}{chosen(var)} | {len(vals)} | {np.max(np.abs(vals - base)) * 1e3:.2f} | {c:.0f} |")
            print(f"constraints {name}: {c:.0f} CPU s, worst {np.max(np.abs(vals - base)) * 1e3:.2f} ps",
                  flush=True)
    L += ["", f"Study wall clock: {time.time() - t0:.0f} s on {spice.workers()} workers.", ""]
    atomic_write(a.out, "\n".join(L))
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
