"""Flip-flop CLK->Q (rising_edge): delay, transition and internal power of
the clock edge that moves Q, plus CLK and D pin capacitance.

Per point the clock gives an initialising edge (D low), an edge that makes Q
rise and one that makes Q fall; D moves only while the clock is low, far
from the measured edges. Other inputs (reset) sit at their inactive level.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..cells import CellLogic
from ..corner import Conditions
from ..netlist.schematic import CellNetlist, port_nodes
from ..spice import Sweep, render, template
from .edges import edge_values, meas_block
from .stimulus import FLOP_INTRINSIC, T_START, options, tmax, tstep, window

HOLD_OFF = 0.5e-9
# D moves this long after the clock's fall has ended, so the flop's internal
# nodes have settled: at 0.1 ns the extracted dfxtp_1's D rise and fall
# capacitance moved by 5 % in opposite directions (their mean did not).
D_AFTER_CLK = 0.5e-9
SETUP_MARGIN = 1.0e-9


@dataclass(frozen=True)
class ClkPoint:
    slew: float    # ns, CLK transition
    load: float    # pF on Q


def inactive_levels(lg: CellLogic, vdd: float) -> dict[str, float]:
    """Pins other than clock and data held so the flop just clocks (reset off)."""
    out = {}
    for p in lg.inputs:
        if p in (lg.ff.clocked_on, lg.ff.next_state):
            continue
        out[p] = vdd if lg.ff.clear and lg.ff.clear.lstrip("!") == p and lg.ff.clear.startswith("!") else 0.0
    return out


def clk_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions, points: list[ClkPoint],
              title: str) -> Sweep:
    out = next(iter(lg.outputs))
    clk, d = lg.ff.clocked_on, lg.ff.next_state
    n = len(points)
    tr = np.array([cond.ramp(p.slew) * 1e-9 for p in points])
    trd = tr      # D ramps like the clock, far from its edges (D's pin capacitance point)
    cl = np.array([p.load for p in points])
    tp = window(tr, cl, net.cell, FLOP_INTRINSIC)
    c1 = np.full(n, T_START)
    # Q takes its initial value on c1 from whatever the DC point left; through a
    # heavy load that takes a window (at ss 100 C, ngspice set, dfxtp_4 at 1.16 pF
    # was still above 20 % when the measured edge c2 came 2.5 ns later)
    c1f = c1 + tr + np.maximum(HOLD_OFF + 0.5e-9, tp)
    d1 = c1f + tr + D_AFTER_CLK
    c2 = d1 + trd + SETUP_MARGIN
    c2f = c2 + tp
    d2 = c2f + tr + D_AFTER_CLK
    c3 = d2 + trd + SETUP_MARGIN
    tstop = c3 + tp + 0.05e-9   # past the last window so its end is inside the run
    pts = {"temp": np.full(n, cond.temp), "tr": tr, "cl": cl * 1e-12, "z": np.zeros(n),
           "hi": np.full(n, cond.vdd), "c1": c1, "c1r": c1 + tr, "c1f": c1f, "c1fr": c1f + tr,
           "c2": c2, "c2r": c2 + tr, "c2f": c2f, "c2fr": c2f + tr, "c3": c3, "c3r": c3 + tr,
           "d1": d1, "d1r": d1 + trd, "d2": d2, "d2r": d2 + trd,
           "tstep": tstep(tp), "tmax": tmax(tr), "tstop": tstop,
           # windows: 1 Q rises, 2 Q falls, 3 clock falls, 4 D rises, 5 D falls;
           # r = end of the input ramp
           "w1a": c2, "w1b": c2f, "w1c": c2 + 0.9 * tp, "w1r": c2 + tr,
           "w2a": c3, "w2b": c3 + tp, "w2c": c3 + 0.9 * tp,
           "w3a": c2f, "w3b": d2, "w3r": c2f + tr, "w4a": d1, "w4b": c2, "w4r": d1 + trd,
           "w5a": d2, "w5b": c3, "w5r": d2 + trd}
    pts = {k: [float(x) for x in v] for k, v in pts.items()}
    # clock: initialising edge c1 (captures D low), falls c1f; edge c2 (Q rises),
    # falls c2f; edge c3 (Q falls). D rises at d1 while the clock is low, falls at d2.
    pwl = {f"V_{clk}": (clk, ["z", "z", "c1", "z", "c1r", "hi", "c1f", "hi", "c1fr", "z",
                              "c2", "z", "c2r", "hi", "c2f", "hi", "c2fr", "z", "c3", "z", "c3r", "hi"]),
           f"V_{d}": (d, ["z", "z", "d1", "z", "d1r", "hi", "d2", "hi", "d2r", "z"])}
    sources = "\n".join(render(template("dc_source.sp"), pin=p, level=lv)
                        for p, lv in inactive_levels(lg, cond.vdd).items())
    meas = meas_block(cond, out)
    for e, pin in ((1, clk), (3, clk), (4, d), (5, d)):
        meas += "\n" + render(template("pin_charge.sp"), e=e, pin=pin)
    labels = [f"{clk}->{out} slew={p.slew:.4g}ns load={p.load:.4g}pF" for p in points]
    return Sweep(title, net.cell, port_nodes(net.ports), net.path, cond.models, cond.vdd, {},
                 sources, meas, pts, labels, pwl=pwl, caps={"CL": (out, "cl")},
                 options=options(), extra={"points": points})


def clk_results(sweep: Sweep, res: dict, cond: Conditions, lg: CellLogic) -> list[dict]:
    clk, d = lg.ff.clocked_on.lower(), lg.ff.next_state.lower()
    tr = np.asarray(sweep.points["tr"])
    cl = np.asarray(sweep.points["cl"])
    n = len(tr)
    e1 = edge_values(sweep, res, 1, cond, np.asarray(sweep.points["w1a"]) + tr * cond.th["delay"],
                     cl, np.ones(n, bool))
    e2 = edge_values(sweep, res, 2, cond, np.asarray(sweep.points["w2a"]) + tr * cond.th["delay"],
                     cl, np.zeros(n, bool))
    c = lambda key, i: abs(res[key][i]) / cond.vdd * 1e12
    return [{"cell_rise": e1["delay"][i], "cell_fall": e2["delay"][i],
             "rise_transition": e1["transition"][i], "fall_transition": e2["transition"][i],
             "rise_power": e1["energy"][i], "fall_power": e2["energy"][i],
             f"{clk}_rise_capacitance": c(f"qin_{clk}_1", i), f"{clk}_fall_capacitance": c(f"qin_{clk}_3", i),
             f"{d}_rise_capacitance": c(f"qin_{d}_4", i), f"{d}_fall_capacitance": c(f"qin_{d}_5", i)}
            for i in range(n)]
