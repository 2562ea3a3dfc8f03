"""Constraints of a pin against CLK's rising edge, by bisection (arcs/bisect.py):
setup_rising and hold_rising of D, recovery_rising and removal_rising of an
asynchronous clear (RESET_B).

Offsets are the constrained pin's 50 % point to CLK's 50 % point: before the
edge for setup and recovery, after it for hold and removal; passing grows
with the offset in each. Criteria (the kit's violation_delay_degrade_pct,
10 %):
- setup/hold: Q crosses 50 % toward the captured D by CLK(50 %) + 1.1 x the
  CLK->Q delay with D far from the edge, and ends on it;
- recovery: the clear released (RESET_B rising) before the edge with D high:
  Q rises by CLK(50 %) + 1.1 x the CLK->Q delay with the release far before;
- removal: the clear held through the edge and released after it with D high:
  Q never crosses 50 % (the edge must not be taken).
The lower bracket must fail, else the point is an error.

A clear's constraints depend on what it cleared: at hd tt (schematic,
dfrtp_1) a clear that had just pulled Q down from high needs its release
63-69 ps later for removal and allows it 21 ps later for recovery than one
held from the start. Each entry is found for both histories (HISTORIES) and
the worse (larger) value written.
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

D_KINDS = ("setup_rising", "hold_rising")
CLEAR_KINDS = ("recovery_rising", "removal_rising")
HISTORIES = (0, 1)      # the clear held from the start; Q loaded high, then cleared


@dataclass(frozen=True)
class ConstraintPoint:
    kind: str        # setup_rising / hold_rising / recovery_rising / removal_rising
    d_rise: bool     # constrained pin's edge rises (rise_constraint) or falls
    clk_slew: float  # ns
    d_slew: float    # ns, the constrained pin's transition
    load: float      # pF on Q
    history: int = 0  # the clear's: 0 held from the start (Q never high), 1 Q loaded high, then cleared


def _point(net: CellNetlist, cond: Conditions, p: ConstraintPoint) -> BisectPoint:
    v = cond.vdd
    tr, trd = cond.ramp(p.clk_slew) * 1e-9, cond.ramp(p.d_slew) * 1e-9
    before = p.kind in ("setup_rising", "recovery_rising")
    clear = p.kind in CLEAR_KINDS
    if clear and not p.d_rise:
        raise ValueError(f"{p.kind}: only the clear's release (rise_constraint) is a constraint")
    if not clear:
        # setup: D d0 -> d1 = its constrained edge, captured value d1.
        # hold: D goes to the captured value early, then its constrained edge after the clock.
        cap = v if p.d_rise == before else 0.0
        d0, d1, d2 = (v - cap, cap, cap) if before else (v - cap, cap, v - cap)
    hi = 1.0e-9 + trd + tr / 2 if before else 1.0e-9 + trd / 2 + tr / 2
    lo = -(0.5e-9 + tr / 2 + trd / 2) if before else -(0.8e-9 + trd / 2)
    c1 = T_START
    c1f = c1 + tr + 0.8e-9
    early = c1f + tr + 0.1e-9
    tq = float(window(np.array([tr]), np.array([p.load]), net.cell)[0])
    if clear:
        # the clear asserted at `early` (history 1: the first clock pulse loaded Q
        # high, so this clears it; history 0: it is low from the start), settled
        # before the offsets begin
        t_clr = early
        early = t_clr + trd + float(window(np.array([trd]), np.array([p.load]), net.cell)[0])
    c2m = early + max(hi + trd, 1.5 * trd - lo) + 0.3e-9
    tend = c2m + max(hi, 0.0) + trd + tq
    if clear:       # released at the offset: before the edge (recovery), after it (removal)
        e = (c2m - trd / 2, -1.0 if before else 1.0)
        first = v if p.history else 0.0
        moving = [(0.0, 0.0, first), (t_clr, 0.0, first), (t_clr + trd, 0.0, 0.0),
                  (e[0], e[1], 0.0), (e[0] + trd, e[1], v)]
    else:
        if before:      # the edge d0 -> d1 moves with the offset, 50 % at c2m - off
            e1 = (c2m - trd / 2, -1.0)
            e2 = (tend + 1e-9, 0.0)
        else:           # early to d1; the edge d1 -> d2 moves, 50 % at c2m + off
            e1 = (early, 0.0)
            e2 = (c2m - trd / 2, 1.0)
        moving = [(0.0, 0.0, d0), (e1[0], e1[1], d0), (e1[0] + trd, e1[1], d1),
                  (e2[0], e2[1], d1), (e2[0] + trd, e2[1], d2)]
    clk = [(0.0, 0.0), *bisect.clock_pulse(c1, tr, c1f - c1, v), (c2m - tr / 2, 0.0), (c2m + tr / 2, v)]
    removal = p.kind == "removal_rising"
    # Q's value after the event: the captured D (setup/hold), D high (recovery),
    # the clear's 0 held (removal)
    final = d1 if p.kind in D_KINDS else (v if not removal else 0.0)
    label = (f"{p.kind} {'rise' if p.d_rise else 'fall'} clk_slew={p.clk_slew:.4g}ns "
             f"pin_slew={p.d_slew:.4g}ns" + (f" history={p.history}" if clear else ""))
    return BisectPoint(label, moving, {"clk": clk}, lo, hi, hi,
                       c2m - (tr / 2 if removal else 0.0), 0.0, 1.0 if final > 0 else -1.0, tend,
                       p.load * 1e-12, float(tmax(np.array([min(tr, trd)]))[0]),
                       float(tstep(np.array([tq]))[0]), stay=removal, extra={"point": p})


def constraint_sweep(net: CellNetlist, lg: CellLogic, cond: Conditions,
                     points: list[ConstraintPoint], title: str) -> Sweep:
    """One deck's worth of points; all of D's kinds or all of the clear's."""
    clear = {p.kind in CLEAR_KINDS for p in points}
    if len(clear) != 1:
        raise ValueError(f"{title}: D's constraints and the clear's go in separate decks")
    out = next(iter(lg.outputs))
    held = inactive_levels(lg, cond.vdd)
    if clear.pop():
        mov = lg.ff.clear.lstrip("!")
        dc = {lg.ff.next_state: cond.vdd, **{p: lv for p, lv in held.items() if p != mov}}
    else:
        mov, dc = lg.ff.next_state, held
    bps = [_point(net, cond, p) for p in points]
    # the deck's clock source is named after the cell's clock pin
    for b in bps:
        b.fixed = {lg.ff.clocked_on: b.fixed.pop("clk")}
    return bisect.sweep(net, out, cond, mov, bps, dc, title)


def constraint_results(sweep: Sweep, res: dict) -> np.ndarray:
    """Constraint value (ns) per point."""
    return bisect.results(sweep, res)


def worse_over_histories(values) -> np.ndarray:
    """Per entry, the worse (larger) value over HISTORIES: `values` holds every
    entry for the first history, then every entry for the next (the order of
    characterize.plan's points)."""
    return np.asarray(values, float).reshape(len(HISTORIES), -1).max(axis=0)
