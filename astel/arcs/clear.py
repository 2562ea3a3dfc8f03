"""An asynchronous clear's arc (timing_type clear, positive_unate): RESET_B
falls, Q falls. cell_fall, fall_transition and the event's internal energy
(fall_power on Q, related_pin RESET_B), plus RESET_B's pin capacitance.

Per point: D high, a clock pulse loads Q = 1 and the clock stays low; the
clear falls (window 1: Q falls) and rises again (window 2: Q stays low).
RESET_B's fall capacitance is its source's charge over the falling ramp of
window 1, its rise capacitance over the rising ramp of window 2, both over
VDD (the harness, astel/check/direct/capacitance.py, states the same).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..cells import CellLogic
from ..corner import Conditions
from ..netlist.schematic import CellNetlist, port_nodes
from ..spice import Sweep, render, template
from .clk_to_q import inactive_levels
from .edges import edge_values, meas_block
from .stimulus import FLOP_INTRINSIC, T_START, options, tmax, tstep, window

SETTLE = 0.8e-9      # s, between the set-up events


@dataclass(frozen=True)
class ClearPoint:
    slew: float    # ns, the clear pin's transition
    load: float    # pF on Q


def clear_pin(lg: CellLogic) -> str:
    if not lg.ff or not lg.ff.clear or not lg.ff.clear.startswith("!"):
        raise ValueError("an active-low clear is needed for a clear arc")
    return lg.ff.clear.lstrip("!")


def clear_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions, points: list[ClearPoint],
                title: str) -> Sweep:
    out = next(iter(lg.outputs))
    clk, d, rb = lg.ff.clocked_on, lg.ff.next_state, clear_pin(lg)
    n = len(points)
    tr = np.array([cond.ramp(p.slew) * 1e-9 for p in points])
    trc = np.full(n, cond.ramp(0.05) * 1e-9)        # the loading clock pulse: a fixed, sharp edge
    cl = np.array([p.load for p in points])
    tp = window(tr, cl, net.cell, FLOP_INTRINSIC)
    c1 = np.full(n, T_START)
    c1f = c1 + trc + SETTLE
    r1 = c1 + trc + window(trc, cl, net.cell, FLOP_INTRINSIC)        # Q has risen; the clear falls: Q falls
    r1 = np.maximum(r1, c1f + trc + SETTLE)
    r2 = r1 + tp                                     # the clear rises: Q stays low
    pts = {"temp": np.full(n, cond.temp), "tr": tr, "cl": cl * 1e-12, "z": np.zeros(n),
           "hi": np.full(n, cond.vdd), "c1": c1, "c1r": c1 + trc, "c1f": c1f, "c1fr": c1f + trc,
           "r1": r1, "r1r": r1 + tr, "r2": r2, "r2r": r2 + tr,
           "tstep": tstep(tp), "tmax": tmax(tr), "tstop": r2 + tp,
           # windows: 1 the clear falls (Q falls), 2 it rises; r = end of its ramp
           "w1a": r1, "w1b": r2, "w1c": r1 + 0.9 * tp, "w1r": r1 + tr,
           "w2a": r2, "w2b": r2 + tp, "w2c": r2 + 0.9 * tp, "w2r": r2 + tr}
    pts = {k: [float(x) for x in val] for k, val in pts.items()}
    pwl = {f"V_{clk}": (clk, ["z", "z", "c1", "z", "c1r", "hi", "c1f", "hi", "c1fr", "z"]),
           f"V_{rb}": (rb, ["z", "hi", "r1", "hi", "r1r", "z", "r2", "z", "r2r", "hi"])}
    held = {p: lv for p, lv in inactive_levels(lg, cond.vdd).items() if p != rb}
    sources = "\n".join(render(template("dc_source.sp"), pin=p, level=lv)
                        for p, lv in {**held, d: cond.vdd}.items())
    meas = meas_block(cond, out, edges=(1,), pins=(rb,)) + "\n" + \
        render(template("pin_charge.sp"), e=2, pin=rb)
    labels = [f"{rb}->{out} clear slew={p.slew:.4g}ns load={p.load:.4g}pF" for p in points]
    return Sweep(title, net.cell, port_nodes(net.ports), net.path, cond.models, cond.vdd, {},
                 sources, meas, pts, labels, pwl=pwl, caps={"CL": (out, "cl")},
                 options=options(), extra={"points": points, "pin": rb})


def clear_results(sweep: Sweep, res: dict, cond: Conditions) -> list[dict]:
    """Per point: cell_fall, fall_transition, fall_power and the clear pin's
    rise/fall capacitance (pF)."""
    rb = sweep.extra["pin"].lower()
    tr = np.asarray(sweep.points["tr"])
    cl = np.asarray(sweep.points["cl"])
    n = len(tr)
    t50 = np.asarray(sweep.points["w1a"]) + tr * (1 - cond.th["delay"])
    e = edge_values(sweep, res, 1, cond, t50, cl, np.zeros(n, bool))
    c = lambda key, i: abs(res[key][i]) / cond.vdd * 1e12
    return [{"cell_fall": e["delay"][i], "fall_transition": e["transition"][i],
             "fall_power": e["energy"][i],
             "rise_capacitance": c(f"qin_{rb}_2", i), "fall_capacitance": c(f"qin_{rb}_1", i)}
            for i in range(n)]
