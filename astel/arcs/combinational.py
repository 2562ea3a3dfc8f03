"""Combinational arcs: cell_rise/cell_fall, rise/fall_transition, internal
power, and the input pin capacitance seen on the same runs.

Each point ramps one input 0->VDD then back (the sensitising state holds the
other inputs), so one transient gives both output edges.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..cells import CellLogic, Sensitization
from ..corner import Conditions
from ..netlist.schematic import CellNetlist, port_nodes
from ..spice import Sweep
from .edges import edge_values, meas_block
from .stimulus import COMB_OHMS, T_START, options, tmax, tstep, window


@dataclass(frozen=True)
class CombPoint:
    sens: Sensitization
    slew: float     # ns, table transition of the input
    load: float     # pF on the output


def comb_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions, points: list[CombPoint],
               title: str) -> Sweep:
    out, pin = points[0].sens.output, points[0].sens.pin
    if any((p.sens.output, p.sens.pin) != (out, pin) for p in points):
        raise ValueError(f"{title}: one arc (input pin, output) per sweep")
    ramp = np.array([cond.ramp(p.slew) * 1e-9 for p in points])
    cl = np.array([p.load for p in points])
    tp = window(ramp, cl, net.cell, ohms=COMB_OHMS)
    n = len(points)
    pts = {"temp": [cond.temp] * n, "tr": ramp, "cl": cl * 1e-12,
           "tstep": tstep(tp), "tmax": tmax(ramp), "tstop": T_START + 2 * tp + ramp,
           "z": np.zeros(n), "t1": np.full(n, T_START), "t2": T_START + ramp,
           "t3": T_START + tp, "t4": T_START + tp + ramp,
           # windows: 1 the input rises, 2 it falls; r = end of the input ramp
           "w1a": np.full(n, T_START), "w1b": T_START + tp, "w1c": T_START + 0.9 * tp,
           "w1r": T_START + ramp,
           "w2a": T_START + tp, "w2b": T_START + 2 * tp, "w2c": T_START + 1.9 * tp,
           "w2r": T_START + tp + ramp}
    pwl = {}
    for p_in in lg.inputs:
        v0, v1 = [], []
        for p in points:
            lo = cond.vdd * dict(p.sens.side).get(p_in, 0)
            v0.append(lo)
            v1.append(cond.vdd if p_in == pin else lo)
        pts[f"v0_{p_in}"], pts[f"v1_{p_in}"] = v0, v1
        # up at t1..t2, down at t3..t4 (a side input keeps v0 = v1)
        pwl[f"V_{p_in}"] = (p_in, ["z", f"v0_{p_in}", "t1", f"v0_{p_in}", "t2", f"v1_{p_in}",
                                   "t3", f"v1_{p_in}", "t4", f"v0_{p_in}"])
    pts = {k: [float(x) for x in v] for k, v in pts.items()}
    labels = [f"{p.sens.pin}->{out} when({p.sens.when() or '1'}) slew={p.slew:.4g}ns "
              f"load={p.load:.4g}pF" for p in points]
    return Sweep(title, net.cell, port_nodes(net.ports), net.path, cond.models, cond.vdd, {}, "",
                 meas_block(cond, out, pins=(pin,)), pts, labels, pwl=pwl,
                 caps={"CL": (out, "cl")}, options=options(), extra={"points": points})


def comb_results(sweep: Sweep, res: dict, cond: Conditions) -> list[dict]:
    """Per point: cell_rise, cell_fall, rise/fall_transition, rise/fall_power and
    the active pin's rise/fall capacitance (pF)."""
    pts: list[CombPoint] = sweep.extra["points"]
    ramp = np.asarray(sweep.points["tr"])
    cl = np.asarray(sweep.points["cl"])
    pos = np.array([p.sens.positive for p in pts])
    t50 = np.asarray(sweep.points["w1a"]) + ramp * cond.th["delay"]
    e1 = edge_values(sweep, res, 1, cond, t50, cl, pos)          # input rises
    t50b = np.asarray(sweep.points["w2a"]) + ramp * (1 - cond.th["delay"])
    e2 = edge_values(sweep, res, 2, cond, t50b, cl, ~pos)        # input falls
    out = []
    for i, p in enumerate(pts):
        r, f = (e1, e2) if p.sens.positive else (e2, e1)
        qa = res[f"qin_{p.sens.pin.lower()}_1"][i]
        qb = res[f"qin_{p.sens.pin.lower()}_2"][i]
        out.append({"cell_rise": r["delay"][i], "cell_fall": f["delay"][i],
                    "rise_transition": r["transition"][i], "fall_transition": f["transition"][i],
                    "rise_power": r["energy"][i], "fall_power": f["energy"][i],
                    "rise_capacitance": abs(qa) / cond.vdd * 1e12,
                    "fall_capacitance": abs(qb) / cond.vdd * 1e12})
    return out
