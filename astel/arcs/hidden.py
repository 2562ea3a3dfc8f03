"""Hidden power of a flop: input edges that leave Q as it is, as internal_power
on the input pin (1-D over the pin's own transition), one group per `when`.

- CLK toggling with D held: `when` "!D&!Q" and "D&Q" with rise_power and
  fall_power, "D&!Q" and "!D&Q" with fall_power only (with the clear's
  inactive level, "RESET_B&...", where there is one). The rising edge with
  D != Q switches Q and is booked on Q (the CLK->Q arc), never here; the
  falling edge after it has D = Q, so its energy is booked here, under CLK's
  fall_power of that state. OpenSTA weighs each group by the probability of
  its `when` and counts a state no `when` covers as 0, so the four cover
  every D, Q state.
- D toggling with the clock held: `when` "!CLK" and "CLK" (Q low).
- The clear toggling with Q low: `when` "!Q" (CLK and D low). The clear's
  fall with Q high is the clear arc's event, booked on Q.
Convention (the harness states the same): the `when` gives the state; pins
it does not name sit low, Q included.

Bookkeeping as on every output arc (arcs/edges.py): the supply energy of the
edge's window less the leakage over it; Q does not move, so there is no
C V^2 / 2 to take off. One deck per flop and corner: one point per
transition of the kit's grid, every pin ramping with that transition, the
events in a row, each given a window to settle in.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..cells import CellLogic
from ..corner import Conditions
from ..netlist.schematic import CellNetlist, port_nodes
from ..spice import MeasurementError, Sweep, render, template
from .clear import clear_pin
from .stimulus import FLOP_INTRINSIC, T_START, options, tmax, tstep, window


@dataclass(frozen=True)
class Event:
    pin: str
    level: int                 # the pin's level after the edge
    when: str | None = None    # measured: the group's `when` (else a set-up edge)
    q: int = 0                 # Q after the edge (it equals Q before on a measured edge)


def events(lg: CellLogic) -> list[Event]:
    """The edges of one point, in order, from every pin low (a clear inactive)."""
    clk, d = lg.ff.clocked_on, lg.ff.next_state
    rb = clear_pin(lg) if lg.ff.clear else None
    on = f"{rb}&" if rb else ""
    ev = [Event(clk, 1), Event(clk, 0),                                 # Q = 0
          Event(clk, 1, f"{on}!{d}&!Q"), Event(clk, 0, f"{on}!{d}&!Q"),
          Event(d, 1, f"{on}!{clk}"), Event(d, 0, f"{on}!{clk}"),
          Event(clk, 1),
          Event(d, 1, f"{on}{clk}"), Event(d, 0, f"{on}{clk}"),
          Event(d, 1), Event(clk, 0, f"{on}{d}&!Q"),
          Event(clk, 1, q=1),                                           # Q rises: on Q
          Event(clk, 0, f"{on}{d}&Q", q=1), Event(clk, 1, f"{on}{d}&Q", q=1),
          Event(d, 0, q=1), Event(clk, 0, f"{on}!{d}&Q", q=1)]
    if rb:
        ev += [Event(rb, 0),                                            # cleared: Q = 0
               Event(rb, 1, "!Q"), Event(rb, 0, "!Q"), Event(rb, 1)]
    return ev


def hidden_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions, slews, load: float,
                 title: str) -> Sweep:
    out = next(iter(lg.outputs))
    ev = events(lg)
    pins = list(dict.fromkeys(e.pin for e in ev))
    n = len(slews)
    tr = np.array([cond.ramp(s) * 1e-9 for s in slews])
    cl = np.full(n, load)
    tw = window(tr, cl, net.cell, FLOP_INTRINSIC)
    t = [T_START + k * tw for k in range(len(ev))]
    pts = {"temp": np.full(n, cond.temp), "tr": tr, "cl": cl * 1e-12, "z": np.zeros(n),
           "hi": np.full(n, cond.vdd), "tstep": tstep(tw), "tmax": tmax(tr),
           "tstop": t[-1] + tw + 0.05e-9}   # the last window ends inside the run
    level = {p: (1 if p == (clear_pin(lg) if lg.ff.clear else None) else 0) for p in pins}
    pwl = {p: ["z", "hi" if level[p] else "z"] for p in pins}
    meas = []
    for k, e in enumerate(ev):
        pts[f"e{k}"], pts[f"e{k}r"] = t[k], t[k] + tr
        a, b = ("hi", "z") if level[e.pin] else ("z", "hi")
        pwl[e.pin] += [f"e{k}", a, f"e{k}r", b]
        level[e.pin] = e.level
        if e.when is not None:
            pts[f"w{k}a"], pts[f"w{k}b"], pts[f"w{k}c"] = t[k], t[k] + tw, t[k] + 0.9 * tw
            meas.append(render(template("hidden_meas.sp"), e=k, out=out))
    pts = {k: [float(x) for x in np.broadcast_to(v, (n,))] for k, v in pts.items()}
    labels = [f"hidden power slew={s:.4g}ns" for s in slews]
    return Sweep(title, net.cell, port_nodes(net.ports), net.path, cond.models, cond.vdd, {},
                 "", "\n".join(meas), pts, labels,
                 pwl={f"V_{p}": (p, keys) for p, keys in pwl.items()},
                 caps={"CL": (out, "cl")}, options=options(), extra={"events": ev})


def hidden_results(sweep: Sweep, res: dict, cond: Conditions) -> dict[tuple[str, str], dict]:
    """(pin, when) -> {"rise_power": per point, "fall_power": per point} (pJ).
    Q must sit at its value at the end of every measured window."""
    v = cond.vdd
    out: dict[tuple[str, str], dict] = {}
    for k, e in enumerate(sweep.extra["events"]):
        if e.when is None:
            continue
        vend = res[f"vend_{k}"]
        bad = np.flatnonzero(np.abs(vend - e.q * v) > 0.02 * v)
        if bad.size:
            raise MeasurementError(f"{sweep.title}: Q moved on {e.pin} "
                                   f"{'rise' if e.level else 'fall'} when {e.when} at point "
                                   f"{sweep.labels[bad[0]]} (Q={vend[bad[0]]:.3f} V)")
        wa, wb = np.asarray(sweep.points[f"w{k}a"]), np.asarray(sweep.points[f"w{k}b"])
        energy = -v * res[f"q_{k}"] - (-v * res[f"ilk_{k}"] * (wb - wa))
        out.setdefault((e.pin, e.when), {})["rise_power" if e.level else "fall_power"] = energy * 1e12
    return out
