"""The grid study behind astel/characterize.py's CLEAR_SPLIT and CONSTRAINT_SPLIT
(reports/grids.md). Three steps, each its own command (ASTEL_JOBS caps the pool):

  python3 scripts/grid_study.py characterize OUT
      dfrtp_1, schematic netlist, the clear arc split in 4 at tt_025C_1v80,
      ff_n40C_1v95 and ss_125C_1v60; at ss also every constraint and
      min_pulse_width interval wider than 100x split in 4 (so the kit's grid and
      the split in 2 are sub-grids of what is written). Keeps a store in OUT.
  python3 scripts/grid_study.py subgrid OUT/*.lib
      each sub-grid read (bilinear, as a timing tool reads it) at the points it
      leaves out, against the characterised value there, in units of the bound
      (held-out tolerance; the constraint probe margin).
  python3 scripts/grid_study.py between OUT.json CORNER=LIB ... [--cells a,b] [--parts c,r,p,clear]
      the independent harness's probes between entries (astel/check/direct) on
      the given libraries, schematic netlists.
"""
from __future__ import annotations

import json
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

STUDY_SPLIT = 4


def characterize(out: Path) -> None:
    import astel.characterize as ch
    from astel.flow import plan_run
    from astel.kit import Kit
    from astel.pool import Pool
    from astel.store import Store
    ch.CLEAR_SPLIT = STUDY_SPLIT
    orig = ch.plan

    def plan(lib, cond, net, grids, what=("arcs", "constraints", "leakage")):
        if grids.constraint is not None:
            fine = lambda a: ch.refine_wide(a, 100.0, STUDY_SPLIT)
            grids = replace(grids, constraint=tuple(fine(a) for a in grids.constraint),
                            pulse=fine(grids.pulse))
        return orig(lib, cond, net, grids, what)      # no interval of these is wider than 100x
    ch.plan = plan
    pool = Pool(store=Store(out / "results"))
    kit = Kit()
    groups = plan_run(pool, kit, ["hd"], ["ss_125C_1v60"], ["schematic"], ["dfrtp_1"], out)
    groups += plan_run(pool, kit, ["hd"], ["tt_025C_1v80", "ff_n40C_1v95"], ["schematic"], ["dfrtp_1"],
                       out, what=("arcs", "leakage"))
    pool.run()
    for g in groups:
        print(g.liberty)


def _worst(tab, keep1, keep2, bound):
    from astel.calc.table import interp2
    a1, a2, v = np.asarray(tab.index_1), np.asarray(tab.index_2), np.asarray(tab.values)
    worst = (0.0, None)
    for i in range(len(a1)):
        for j in range(len(a2)):
            if i in keep1 and j in keep2:
                continue
            got = interp2(a1[keep1], a2[keep2], v[np.ix_(keep1, keep2)], a1[i], a2[j])
            r = abs(got - v[i, j]) / bound(v[i, j])
            if r > worst[0]:
                worst = (r, (a1[i], a2[j], got, v[i, j]))
    return worst


def subgrid(paths: list[str]) -> None:
    from astel.bounds import CONSTRAINT_MARGIN, HELDOUT
    from astel.calc.table import interp1
    from astel.liberty import read as libread
    every, half, quarter = list(range(25)), list(range(0, 25, 2)), list(range(0, 25, 4))
    for path in paths:
        lib = libread.read(path)
        print("==", path)
        for cn, c in lib.cells.items():
            for pn, p in c.pins.items():
                groups = [(t.timing_type, t.related_pin, t.tables) for t in p.timing] + \
                    [("power", w.related_pin, w.tables) for w in p.internal_power if w.related_pin]
                for tt, rel, tabs in groups:
                    for k, tab in tabs.items():
                        v = np.asarray(tab.values)
                        if tt == "min_pulse_width" and v.shape == (6,):
                            a = np.asarray(tab.index_1)
                            for name, keep in (("kit", [0, 4, 5]), ("split 2", [0, 2, 4, 5])):
                                r, x = max((abs(interp1(a[keep], v[keep], a[i]) - v[i]) / CONSTRAINT_MARGIN, a[i])
                                           for i in range(6) if i not in keep)
                                print(f"{cn} {pn} min_pulse_width {k}: {name}: worst {r:.2f}x at {x:.4g} ns")
                            continue
                        if v.ndim != 2:
                            continue
                        if tt.endswith("_rising") and tt != "rising_edge" and v.shape == (6, 6):
                            bound = lambda ref: CONSTRAINT_MARGIN
                            cands = {"kit": ([0, 4, 5], [0, 4, 5]), "split 2": ([0, 2, 4, 5], [0, 2, 4, 5])}
                        elif (tt == "clear" or (tt == "power" and rel == "RESET_B")) and v.shape == (25, 25):
                            q = {"cell_fall": "delay", "fall_transition": "transition"}.get(k, "energy")
                            bound = HELDOUT[q].tol
                            cands = {"kit": (quarter, quarter), "split 2": (half, half),
                                     "slews 4, loads 2": (every, half), "slews 2, loads 4": (half, every)}
                        else:
                            continue
                        for name, (k1, k2) in cands.items():
                            r, at = _worst(tab, k1, k2, bound)
                            print(f"{cn} {pn} {tt} {rel} {k}: {name}: worst {r:.2f}x"
                                  + ("" if at is None else
                                     f" at ({at[0]:.4g} ns, {at[1]:.4g}): read {at[2]:.5g}, characterised {at[3]:.5g}"))


def between(args: list[str]) -> None:
    from astel.check.direct import clear, constraint, pulse, recovery
    from astel.corner import conditions
    from astel.kit import Kit
    from astel.liberty import read as libread
    from astel.netlist.schematic import schematic
    from astel.pool import Pool
    out = Path(args.pop(0))
    cells, parts = ["dfxtp_1", "dfrtp_1"], ["c", "r", "p"]
    for flag in ("--cells", "--parts"):
        if flag in args:
            i = args.index(flag)
            val = args[i + 1].split(",")
            del args[i:i + 2]
            cells, parts = (val, parts) if flag == "--cells" else (cells, val)
    kit = Kit()
    hd = kit.library("hd")
    pool, rows = Pool(), {}
    for spec in args:
        corner, path = spec.split("=")
        lib = libread.read(path)
        # the set the library was made with (named in its comment; "combined" before it was named)
        named = re.search(r"models: (\w+) set", Path(path).read_text().split("\n", 1)[0])
        models = conditions(kit, hd, corner, named.group(1) if named else "combined").models
        nets = [schematic(hd, c) for c in cells]
        clr = [n for n in nets if lib.cell(n.cell).ff and "clear" in lib.cell(n.cell).ff]
        got = rows.setdefault(corner, [])
        if "c" in parts:
            constraint.submit(pool, lib, nets, models, then=got.extend, only=constraint.between)
        if "r" in parts:
            recovery.submit(pool, lib, clr, models, then=got.extend, only=constraint.between)
        if "p" in parts:
            pulse.submit(pool, lib, nets, models, then=got.extend,
                         only=lambda pin, table, i: not float(i).is_integer())
        if "clear" in parts:       # Cin(inv_1) from the committed sample of the corner
            cin = libread.read(Path(__file__).parents[1] / "samples" /
                               f"astel_sky130_fd_sc_hd__{corner}.lib").cin_inv()
            clear.submit(pool, lib, clr, models, cin, then=got.extend)
    pool.run()
    json.dump({c: [dict(cls=r.cls, entry=r.entry, cell=r.cell, arc=r.arc, point=r.point, lib=r.lib,
                        direct=r.direct, tol=r.tol, ok=r.ok) for r in rs] for c, rs in rows.items()},
              open(out, "w"), indent=1)
    for c, rs in rows.items():
        bad = [r for r in rs if not r.ok]
        print(c, len(rs), "rows,", len(bad), "out of bound")
        for r in bad:
            print("  ", r.cls, r.entry, r.cell.split("__")[-1], r.arc, r.point,
                  f"written {r.lib:.4f}, direct {r.direct:.4f}")


if __name__ == "__main__":
    cmd, rest = sys.argv[1], sys.argv[2:]
    if cmd == "characterize":
        characterize(Path(rest[0]))
    elif cmd == "subgrid":
        subgrid(rest)
    elif cmd == "between":
        between(rest)
    else:
        sys.exit(f"grid_study: unknown step {cmd!r} (characterize, subgrid, between)")
