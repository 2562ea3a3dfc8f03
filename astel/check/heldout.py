"""Held-out check: points the tables never saw, run directly in ngspice on a
reference netlist, against the Liberty's interpolated value.

Bounds: delay and transition within max(5 %, 2 ps); internal energy within
max(5 %, 1 fJ). A fault is caught here as a value out of tolerance on its own
arc, never as a simulator error.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..arcs.clk_to_q import ClkPoint, clk_results, clk_sweep
from ..arcs.combinational import CombPoint, comb_results, comb_sweep
from ..calc.table import lookup
from ..cells import logic, sensitizations
from ..corner import Conditions
from ..liberty.read import Library
from ..netlist.schematic import CellNetlist
from ..spice import run_all

REL = 0.05
ABS = {"delay": 0.002, "transition": 0.002, "energy": 0.001}   # ns, ns, pJ
FLOP_LOADS = (4, 16, 64)
COMB_POINTS = 36              # per combinational arc, drawn from the grid midpoints
SEED = 130      # x Cin(inv_1), the load-sensitive method's loads
QUANTITY = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
            "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy"}


@dataclass
class Row:
    cell: str
    arc: str
    table: str
    cls: str
    slew: float
    load: float
    lib: float
    spice: float

    @property
    def tol(self) -> float:
        return max(REL * abs(self.spice), ABS[QUANTITY[self.table]])

    @property
    def err(self) -> float:
        return self.lib - self.spice

    @property
    def ok(self) -> bool:
        return abs(self.err) <= self.tol


def off_grid(axis: np.ndarray) -> np.ndarray:
    """Geometric midpoints of each grid interval: as far from the grid as it gets."""
    a = np.asarray(axis, float)
    return np.sqrt(a[:-1] * a[1:])


def flop_slews(axis: np.ndarray) -> np.ndarray:
    a = np.asarray(axis, float)
    return np.append(off_grid(a), a[-2] ** 0.25 * a[-1] ** 0.75)


def sample(slews, loads, n: int = COMB_POINTS) -> list[tuple[float, float]]:
    """n grid-cell centres (midpoint slew, midpoint load), drawn with a fixed seed."""
    cells = [(s, l) for s in off_grid(slews) for l in off_grid(loads)]
    pick = np.random.default_rng(SEED).choice(len(cells), size=min(n, len(cells)), replace=False)
    return [cells[i] for i in sorted(pick)]


def _cls(seq: bool, table: str) -> str:
    q = QUANTITY[table]
    if q == "energy":
        return "internal_energy"
    return ("clk_q_" if seq else "comb_") + q


def heldout(lib: Library, nets: list[CellNetlist], cond: Conditions, cin_inv: float) -> list[Row]:
    """`lib` is the Liberty read back; `nets` the netlists run directly."""
    jobs = []
    for net in nets:
        lg = logic(net.cell)
        cell = lib.cell(net.cell)
        if lg.sequential:
            out, clk = next(iter(lg.outputs)), lg.ff.clocked_on
            t = next(t for t in cell.pins[out].timing if t.related_pin == clk)
            pts = [ClkPoint(float(s), cin_inv * m) for s in flop_slews(t.tables["cell_rise"].index_1)
                   for m in FLOP_LOADS]
            jobs.append((net, lg, clk, out, pts, clk_sweep(net, lg, cond, pts, f"held-out {net.cell} CLK->Q")))
            continue
        for out in lg.outputs:
            for pin in lg.inputs:
                t = next(t for t in cell.pins[out].timing if t.related_pin == pin)
                sens = sensitizations(lg, out, pin)[0]
                pts = [CombPoint(sens, float(s), float(l)) for s, l in
                       sample(t.tables["cell_rise"].index_1, t.tables["cell_rise"].index_2)]
                jobs.append((net, lg, pin, out, pts,
                             comb_sweep(net, lg, cond, pts, f"held-out {net.cell} {pin}->{out}")))
    results = run_all([j[-1] for j in jobs])
    rows = []
    for (net, lg, pin, out, pts, sw), res in zip(jobs, results):
        meas = clk_results(sw, res, cond, lg) if lg.sequential else comb_results(sw, res, cond)
        cell = lib.cell(net.cell)
        timing = next(t for t in cell.pins[out].timing if t.related_pin == pin)
        power = next(p for p in cell.pins[out].internal_power if p.related_pin == pin)
        for p, m in zip(pts, meas):
            for table in QUANTITY:
                src = power if QUANTITY[table] == "energy" else timing
                val = lookup(src.tables[table], p.slew, p.load, f"{net.cell} {table}")
                rows.append(Row(net.cell, f"{pin}->{out}", table, _cls(lg.sequential, table),
                                p.slew, p.load, val, float(m[table])))
    return rows


def summary(rows: list[Row]) -> dict[str, dict]:
    """Per arc class: points, worst |err|/tol, the worst row."""
    out = {}
    for r in rows:
        s = out.setdefault(r.cls, {"n": 0, "worst": None, "ratio": 0.0, "fails": 0})
        s["n"] += 1
        ratio = abs(r.err) / r.tol
        s["fails"] += not r.ok
        if ratio >= s["ratio"]:
            s["ratio"], s["worst"] = ratio, r
    return out
