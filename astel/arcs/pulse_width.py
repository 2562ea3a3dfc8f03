"""min_pulse_width of CLK (high and low) and of an asynchronous clear (low),
by bisection on the pulse width, 50 % to 50 % (arcs/bisect.py).

- CLK high (rise_constraint): D set to the value Q lacks long before; the
  narrowest high pulse after which Q has taken it by CLK(50 %) + 1.1 x the
  CLK->Q delay of a wide pulse, and holds it.
- CLK low (fall_constraint): the clock high, D changes to the value Q lacks
  while it is high; the narrowest low pulse whose closing rise still makes Q
  take it by that rise's 50 % + 1.1 x the delay after a wide low pulse.
- Both CLK pulses for Q rising and for Q falling (DATA), the larger written:
  at hd tt the low pulse binds on Q falling (about 0.13 ns against 0.095 ns
  for Q rising), the high pulse on Q rising.
- clear low (fall_constraint on RESET_B): Q high, CLK low, D high; the
  narrowest low pulse that makes Q fall by the pulse's falling 50 % + 1.1 x
  the clear delay of a wide pulse, and leaves Q low.
The 1.1 is the kit's violation_delay_degrade_pct (10 %). A pulse narrower
than its pin's full 0-100 % ramp never reaches the rail, so that ramp is the
lower bracket: where the flop already works there, it is the value (the
kit writes the same floor: 0.8333 ns at a 0.5 ns transition, 2.5 ns at
1.5 ns).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..cells import CellLogic
from ..corner import Conditions
from ..netlist.schematic import CellNetlist
from ..spice import Sweep
from . import bisect
from .bisect import BisectPoint
from .clk_to_q import inactive_levels
from .stimulus import T_START, tmax, tstep, window

SPAN = 2.0e-9        # s, bracket above the ramp floor: a wide pulse
SETTLE = 0.8e-9      # s, between set-up events
DATA = (1, 0)        # Q rising, Q falling


@dataclass(frozen=True)
class PulsePoint:
    pin: str         # the pulsing pin: CLK or the clear
    high: bool       # a high pulse (rise_constraint) or a low one (fall_constraint)
    slew: float      # ns, the pin's transition
    load: float      # pF on Q
    data: int = 1    # CLK pulses: the value D brings, so Q rises (1) or falls (0)


def _point(net: CellNetlist, lg: CellLogic, cond: Conditions, p: PulsePoint) -> BisectPoint:
    v = cond.vdd
    tr = cond.ramp(p.slew) * 1e-9
    tq = float(window(np.array([tr]), np.array([p.load]), net.cell)[0])
    lo, hi = tr + 1e-15, tr + SPAN          # breakpoints stay in order above the floor
    c1 = T_START
    clk = lg.ff.clocked_on
    dv = v if p.data else 0.0                   # D's new value; the first edge stores the other
    if p.pin == clk and p.high:
        c1f = c1 + tr + SETTLE
        d1 = c1f + tr + SETTLE                  # D moves with the clock low
        c2 = d1 + tr + SETTLE
        moving = [(0, 0, 0), (c1, 0, 0), (c1 + tr, 0, v), (c1f, 0, v), (c1f + tr, 0, 0),
                  (c2, 0, 0), (c2 + tr, 0, v), (c2, 1, v), (c2 + tr, 1, 0)]
        fixed = {lg.ff.next_state: [(0, v - dv), (d1, v - dv), (d1 + tr, dv)]}
        tca, tcb, dc = c2 + tr / 2, 0.0, {}
    elif p.pin == clk:
        d1 = c1 + tr + SETTLE                   # D moves with the clock high
        c2 = d1 + tr + SETTLE                   # the clock falls, low for `mid`, rises
        moving = [(0, 0, 0), (c1, 0, 0), (c1 + tr, 0, v), (c2, 0, v), (c2 + tr, 0, 0),
                  (c2, 1, 0), (c2 + tr, 1, v)]
        fixed = {lg.ff.next_state: [(0, v - dv), (d1, v - dv), (d1 + tr, dv)]}
        tca, tcb, dc = c2 + tr / 2, 1.0, {}
    else:
        if not lg.ff.clear or p.pin != lg.ff.clear.lstrip("!") or p.high:
            raise ValueError(f"{net.cell}: min_pulse_width of {p.pin} {'high' if p.high else 'low'} "
                             f"is not a pulse this flop has")
        c1f = c1 + tr + SETTLE                  # a clock pulse loads Q = 1
        r = c1f + tr + SETTLE
        moving = [(0, 0, v), (r, 0, v), (r + tr, 0, 0), (r, 1, 0), (r + tr, 1, v)]
        fixed = {clk: [(0, 0), *bisect.clock_pulse(c1, tr, c1f - c1, v)]}
        tca, tcb, dc = r + tr / 2, 0.0, {lg.ff.next_state: v}
        dv, c2 = 0.0, r                         # Q must fall
    tend = c2 + hi + tr + tq
    label = (f"min_pulse_width {p.pin} {'high' if p.high else 'low'} slew={p.slew:.4g}ns"
             + (f" Q->{p.data}" if p.pin == clk else ""))
    bp = BisectPoint(label, moving, fixed, lo, hi, hi, tca, tcb, 1.0 if dv else -1.0, tend, p.load * 1e-12,
                     float(tmax(np.array([tr]))[0]), float(tstep(np.array([tq]))[0]),
                     floor=True, extra={"point": p})
    bp.extra["dc"] = dc
    return bp


def pulse_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions, points: list[PulsePoint],
                title: str) -> Sweep:
    """One deck per pulsing pin and polarity."""
    if len({(p.pin, p.high) for p in points}) != 1:
        raise ValueError(f"{title}: one pin and polarity per deck")
    bps = [_point(net, lg, cond, p) for p in points]
    held = {k: lv for k, lv in inactive_levels(lg, cond.vdd).items() if k != points[0].pin}
    return bisect.sweep(net, next(iter(lg.outputs)), cond, points[0].pin, bps,
                        {**held, **bps[0].extra["dc"]}, title)


def pulse_results(sweep: Sweep, res: dict) -> np.ndarray:
    return bisect.results(sweep, res)


def larger_over_data(values, n: int) -> np.ndarray:
    """Per transition, the larger width over the DATA values probed (Q rising and
    Q falling for a clock pulse; the clear's one): `values` holds the n
    transitions of each DATA value in turn (the order of characterize.plan's
    points)."""
    return np.asarray(values, float).reshape(-1, n).max(axis=0)
