"""How much leakage moves with gmin (and the op's tolerances): every state of
the main cells at several corners, each setting against the tightest.

    python3 scripts/leak_gmin.py [corner ...]

Prints one line per (corner, cell, setting): the worst relative change over
the cell's states and the state where it happens.
"""
from __future__ import annotations

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from astel.arcs.leakage import leakage_results, leakage_sweep  # noqa: E402
from astel.cells import logic  # noqa: E402
from astel.corner import conditions  # noqa: E402
from astel.flow import MAIN_CELLS  # noqa: E402
from astel.kit import Kit  # noqa: E402
from astel.netlist.schematic import schematic  # noqa: E402
from astel.spice import run_all  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
REFERENCE = "gmin=1e-21"
SETTINGS = ("gmin=1e-12", "gmin=1e-15", "gmin=1e-18", "gmin=1e-18 reltol=1e-6 abstol=1e-18",
            "gmin=1e-24", REFERENCE)


def study(corners=CORNERS, cells=MAIN_CELLS, settings=SETTINGS):
    kit = Kit()
    hd = kit.library("hd")
    jobs = []
    for corner in corners:
        cond = conditions(kit, hd, corner)
        for cell in cells:
            net = schematic(hd, cell)
            for s in settings:
                sw = leakage_sweep(net, logic(net.cell), cond, f"{corner} {cell} {s}")
                jobs.append((corner, cell, s, cond, replace(sw, options=f"reltol=1e-4 trtol=1 {s}")))
    outs = run_all([j[-1] for j in jobs], chunks=1)
    vals = {}
    for (corner, cell, s, cond, sw), res in zip(jobs, outs):
        vals[corner, cell, s] = dict(leakage_results(sw, res, cond))
    lines = []
    for corner in corners:
        for cell in cells:
            ref = vals[corner, cell, REFERENCE]
            for s in settings:
                got = vals[corner, cell, s]
                rel = {w: got[w] / ref[w] - 1 for w in ref}
                w = max(rel, key=lambda k: abs(rel[k]))
                lines.append(f"{corner} {cell:9s} {s:26s} worst {rel[w]*100:+9.4f} % at {w:14s} "
                             f"(min {min(ref.values())*1e3:.4g} pW, max {max(ref.values())*1e3:.4g} pW)")
    return lines


if __name__ == "__main__":
    print("\n".join(study(tuple(sys.argv[1:]) or CORNERS)))
