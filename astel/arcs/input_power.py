"""Input-pin internal power of a combinational cell: the energy of an input
edge that leaves the output still, as internal_power under the input pin
(1-D over the pin's own transition), one group per side state with its
`when` (nand2_1 A with B low: "!B"; o21ai_1 A1: "!A2&!B1", "A2&!B1",
"A2&B1"; mux2i_1 S with A0 = A1).

Why a `when` on every group: an edge in a sensitising state is booked whole
on the output's arc (arcs/edges.py); a group without `when` would hold in
those states too and count the pin's share twice. OpenSTA weighs each group
by the probability of its `when` and counts a state no `when` covers as 0.
Pins every state of which moves the output (inv_1 A, clkbuf_8 A, xor2_1 A
and B) have no group.

Per point one transient: the pin rises, then falls, the other inputs held;
each edge's energy is the supply energy of its window less the leakage over
it (the output does not move: no C V^2 / 2 to take off). The output sits at
the first load of the cell's delay grid; an output that ends away from its
level is a failed point, named.
"""
from __future__ import annotations

import numpy as np

from ..cells import CellLogic, evaluate, when_of
from ..corner import Conditions
from ..netlist.schematic import CellNetlist, port_nodes
from ..spice import MeasurementError, Sweep, render, template
from .stimulus import COMB_OHMS, T_START, options, tmax, tstep, window


def input_power_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions, pin: str, out: str,
                      states: list[tuple[tuple[str, int], ...]], slews, load: float,
                      title: str) -> Sweep:
    """Every (state, transition) of one pin: states outer, transitions inner."""
    pts_state = [s for s in states for _ in slews]
    pts_slew = [float(x) for _ in states for x in slews]
    n = len(pts_state)
    ramp = np.array([cond.ramp(s) * 1e-9 for s in pts_slew])
    cl = np.full(n, load)
    tp = window(ramp, cl, net.cell, ohms=COMB_OHMS)
    pts = {"temp": np.full(n, cond.temp), "tr": ramp, "cl": cl * 1e-12, "tstep": tstep(tp),
           "tmax": tmax(ramp), "tstop": T_START + 2 * tp + ramp, "z": np.zeros(n),
           "t1": np.full(n, T_START), "t2": T_START + ramp, "t3": T_START + tp, "t4": T_START + tp + ramp,
           # window 1: the pin rises, 2: it falls; c: where the leakage is read
           "w1a": np.full(n, T_START), "w1b": T_START + tp, "w1c": T_START + 0.9 * tp,
           "w2a": T_START + tp, "w2b": T_START + 2 * tp, "w2c": T_START + 1.9 * tp}
    pwl = {}
    for p_in in lg.inputs:
        lo = [cond.vdd * dict(s).get(p_in, 0) for s in pts_state]
        hi = [cond.vdd if p_in == pin else x for x in lo]
        pts[f"v0_{p_in}"], pts[f"v1_{p_in}"] = lo, hi
        pwl[f"V_{p_in}"] = (p_in, ["z", f"v0_{p_in}", "t1", f"v0_{p_in}", "t2", f"v1_{p_in}",
                                   "t3", f"v1_{p_in}", "t4", f"v0_{p_in}"])
    pts = {k: [float(x) for x in v] for k, v in pts.items()}
    labels = [f"{pin} when({when_of(s)}) slew={x:.4g}ns" for s, x in zip(pts_state, pts_slew)]
    meas = "\n".join(render(template("hidden_meas.sp"), e=e, out=out) for e in (1, 2))
    return Sweep(title, net.cell, port_nodes(net.ports), net.path, cond.models, cond.vdd, {}, "",
                 meas, pts, labels, pwl=pwl, caps={"CL": (out, "cl")}, options=options(),
                 extra={"pin": pin, "out": out, "states": list(states),
                        "slews": np.asarray(slews, float),
                        "levels": [evaluate(lg.outputs[out], {**dict(s), pin: 0}) for s in pts_state]})


def input_power_results(sweep: Sweep, res: dict, cond: Conditions) -> dict[str, dict]:
    """when -> {"rise_power": per transition, "fall_power": per transition} (pJ).
    The output must sit at its level at the end of both windows."""
    v = cond.vdd
    level = np.asarray(sweep.extra["levels"], float) * v
    energy = {}
    for e, key in ((1, "rise_power"), (2, "fall_power")):
        bad = np.flatnonzero(np.abs(res[f"vend_{e}"] - level) > 0.02 * v)
        if bad.size:
            i = int(bad[0])
            raise MeasurementError(f"{sweep.title}: the output moved on the pin's "
                                   f"{'rise' if e == 1 else 'fall'} at point {sweep.labels[i]} "
                                   f"({res[f'vend_{e}'][i]:.3f} V): not a still state")
        wa, wb = np.asarray(sweep.points[f"w{e}a"]), np.asarray(sweep.points[f"w{e}b"])
        # seconds, joules -> pJ
        energy[key] = (-v * res[f"q_{e}"] + v * res[f"ilk_{e}"] * (wb - wa)) * 1e12
    k = len(sweep.extra["slews"])
    return {when_of(s): {key: np.asarray(energy[key][i * k:(i + 1) * k], float) for key in energy}
            for i, s in enumerate(sweep.extra["states"])}
