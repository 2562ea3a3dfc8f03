"""Hidden power of a flop: input edges, as internal_power on the input pin
(1-D over the pin's own transition), one group per `when`, in the kit's split
(the bookkeeping is stated once, in arcs/edges.py).

Measured here, each an edge that leaves Q as it is:
- CLK toggling with D held: `when` "!D&!Q" and "D&Q", rise and fall; "D&!Q"
  and "!D&Q", the fall (the clock high after D moved). With the clear's
  inactive level, "RESET_B&...", where there is one.
- D toggling with the clock held: `when` "!CLK" and "CLK" (Q low).
- The clear toggling with Q low: `when` "!Q" (CLK and D low), in a deck of
  its own on exactly the clear arc's slews (characterize.clear_axes gives
  both), so its fall is the clear arc's share point for point.
Written from those at assembly (split_groups): CLK "D&!Q" and "!D&Q" gain
rise_power, the clock's own share of the edge that switches Q (the D = Q
edge with the same D: "D&Q" and "!D&!Q" rise_power); RESET_B gains "Q" with
fall_power, the clear's own share (the "!Q" fall). So CLK's groups cover
every D, Q state on both edges and RESET_B's both Q states: OpenSTA weighs
each group by the probability of its `when` and counts a state no `when`
covers as 0. Convention (the harness states the same): the `when` gives the
state; pins it does not name sit low, Q included.

Each edge's energy: the supply energy of its window less the leakage over
it; Q does not move, so there is no C V^2 / 2 to take off. One deck per
part (clocked: CLK and D; clear) per flop and corner: one point per
transition, every pin ramping with that transition, the events in a row,
each given a window to settle in.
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


def events(lg: CellLogic, part: str = "clocked") -> list[Event]:
    """The edges of one point, in order, from every pin low (a clear inactive).
    part "clocked": CLK and D; "clear": the clear (a flop with one)."""
    clk, d = lg.ff.clocked_on, lg.ff.next_state
    rb = clear_pin(lg) if lg.ff.clear else None
    on = f"{rb}&" if rb else ""
    if part == "clear":
        if not rb:
            raise ValueError("a clear hidden-power part needs a flop with a clear")
        return [Event(clk, 1), Event(clk, 0),                           # Q = 0 (D low)
                Event(rb, 0),                                           # cleared: Q = 0
                Event(rb, 1, "!Q"), Event(rb, 0, "!Q"), Event(rb, 1)]
    if part != "clocked":
        raise ValueError(f"hidden power part {part!r}: 'clocked' or 'clear'")
    return [Event(clk, 1), Event(clk, 0),                               # Q = 0
            Event(clk, 1, f"{on}!{d}&!Q"), Event(clk, 0, f"{on}!{d}&!Q"),
            Event(d, 1, f"{on}!{clk}"), Event(d, 0, f"{on}!{clk}"),
            Event(clk, 1),
            Event(d, 1, f"{on}{clk}"), Event(d, 0, f"{on}{clk}"),
            Event(d, 1), Event(clk, 0, f"{on}{d}&!Q"),
            Event(clk, 1, q=1),                                         # Q rises: on Q
            Event(clk, 0, f"{on}{d}&Q", q=1), Event(clk, 1, f"{on}{d}&Q", q=1),
            Event(d, 0, q=1), Event(clk, 0, f"{on}!{d}&Q", q=1)]


def hidden_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions, slews, load: float,
                 title: str, part: str = "clocked") -> Sweep:
    out = next(iter(lg.outputs))
    ev = events(lg, part)
    # every input driven: a part's own pins first (the clocked part's deck as it
    # always was), then the others, held at their starting level
    pins = list(dict.fromkeys([e.pin for e in ev] + list(lg.inputs)))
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
                 caps={"CL": (out, "cl")}, options=options(),
                 extra={"events": ev, "slews": np.asarray(slews, float)})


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


# --- the kit's split (arcs/edges.py): each pin's own share of an edge that switches Q ---

def _on(lg: CellLogic) -> str:
    return f"{clear_pin(lg)}&" if lg.ff.clear else ""


def clock_shares(lg: CellLogic, hid: dict) -> dict[str, np.ndarray]:
    """Per CLK transition, the clock's own share of the edge that switches Q: for
    Q rising (D = 1) the "D&Q" CLK rise energy, for Q falling (D = 0) the
    "!D&!Q" one; keyed by Q's table it comes off."""
    clk, d, on = lg.ff.clocked_on, lg.ff.next_state, _on(lg)
    return {"rise_power": hid[(clk, f"{on}{d}&Q")]["rise_power"],
            "fall_power": hid[(clk, f"{on}!{d}&!Q")]["rise_power"]}


def clear_share(lg: CellLogic, hid: dict) -> np.ndarray:
    """Per clear transition, the clear's own share of the edge that clears a high Q:
    the clear's fall energy with Q low ("!Q")."""
    return hid[(clear_pin(lg), "!Q")]["fall_power"]


def split_groups(lg: CellLogic, hid: dict) -> dict[tuple[str, str], dict]:
    """The measured groups (hidden_results of every part) plus the shares:
    CLK "D&!Q" and "!D&Q" gain rise_power (clock_shares), the clear gains "Q"
    with fall_power (clear_share), so the groups cover every state."""
    clk, d, on = lg.ff.clocked_on, lg.ff.next_state, _on(lg)
    out = {k: dict(v) for k, v in hid.items()}
    sh = clock_shares(lg, hid)
    for when, share in ((f"{on}{d}&!Q", sh["rise_power"]), (f"{on}!{d}&Q", sh["fall_power"])):
        g = out[(clk, when)]
        if "rise_power" in g:
            raise ValueError(f"CLK when {when}: a rise was measured, but that edge switches Q")
        out[(clk, when)] = {"rise_power": np.array(share, float), **g}
    if lg.ff.clear:
        rb = clear_pin(lg)
        if (rb, "Q") in out:
            raise ValueError(f"{rb} when Q: measured, but the clear's fall switches a high Q")
        out[(rb, "Q")] = {"fall_power": np.array(clear_share(lg, hid), float)}
    return out
