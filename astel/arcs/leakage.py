"""leakage_power per `when` state: every input combination (and, for a flop,
each stored Q), held still until the supply current has settled."""
from __future__ import annotations

import itertools

import numpy as np

from ..cells import CellLogic, evaluate
from ..corner import Conditions
from ..netlist.schematic import CellNetlist, port_nodes
from ..spice import MeasurementError, Sweep, render, template

T0, T1, TR = 0.2e-9, 1.5e-9, 20e-12
SETTLE = 1e-6     # after the last move; the mean is taken over the last third


def states(lg: CellLogic) -> list[dict[str, int]]:
    names = list(lg.inputs) + (["Q"] if lg.sequential else [])
    out = []
    for vals in itertools.product((0, 1), repeat=len(names)):
        st = dict(zip(names, vals))
        if lg.sequential and lg.ff.clear:
            # with the clear active Q is 0 whatever was stored
            pin = lg.ff.clear.lstrip("!")
            active = st[pin] == (0 if lg.ff.clear.startswith("!") else 1)
            if active and st["Q"] == 1:
                continue
        out.append(st)
    return out


def when_of(st: dict[str, int]) -> str:
    return "&".join(p if v else "!" + p for p, v in st.items())


def leakage_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions, title: str) -> Sweep:
    out = next(iter(lg.outputs))
    sts = states(lg)
    n = len(sts)
    v = cond.vdd
    pts = {"temp": np.full(n, cond.temp), "tstep": np.full(n, SETTLE / 200),
           "tstop": np.full(n, T1 + TR + SETTLE + 0.05e-9), "ma": np.full(n, T1 + TR + SETTLE * 2 / 3),
           "mb": np.full(n, T1 + TR + SETTLE)}
    sources = []
    for pin in lg.inputs:
        if lg.sequential and pin == lg.ff.clocked_on:
            sources.append(render(template("leak_clock.sp"), clk=pin, d=lg.ff.next_state))
            pts[f"b_{pin}"] = np.array([s[pin] * v for s in sts])
            continue
        sources.append(render(template("leak_source.sp"), pin=pin))
        if lg.sequential and pin == lg.ff.next_state:
            pts[f"a_{pin}"] = np.array([s["Q"] * v for s in sts])       # loaded at t0
        elif lg.sequential and lg.ff.clear and pin == lg.ff.clear.lstrip("!"):
            pts[f"a_{pin}"] = np.full(n, v if lg.ff.clear.startswith("!") else 0.0)  # inactive
        else:
            pts[f"a_{pin}"] = np.array([s[pin] * v for s in sts])
        pts[f"b_{pin}"] = np.array([s[pin] * v for s in sts])
    alter = {k: float(val[0]) for k, val in pts.items() if k.startswith(("a_", "b_"))}
    alter.update({"t0": T0, "t1": T1, "tr": TR})
    pts = {k: [float(x) for x in val] for k, val in pts.items()}
    labels = [when_of(s) for s in sts]
    return Sweep(title, net.cell, port_nodes(net.ports), net.path, cond.models, v, alter,
                 "\n".join(sources), "", render(template("leak_meas.sp"), out=out), pts, labels,
                 extra={"states": sts, "logic": lg, "output": out})


def leakage_results(sweep: Sweep, res: dict, cond: Conditions) -> list[tuple[str, float]]:
    """(when, leakage nW) per state; the output must sit at its logic value."""
    lg, out = sweep.extra["logic"], sweep.extra["output"]
    rows = []
    for i, st in enumerate(sweep.extra["states"]):
        want = st["Q"] if lg.sequential else evaluate(lg.outputs[out], st)
        got = res["vout"][i] > cond.vdd / 2
        if bool(want) != got:
            raise MeasurementError(f"{sweep.title}: {out} is {res['vout'][i]:.3f} V in state "
                                   f"{sweep.labels[i]}, expected {want}")
        rows.append((sweep.labels[i], abs(res["ileak"][i]) * cond.vdd * 1e9))
    return rows
