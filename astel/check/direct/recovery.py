"""recovery_rising and removal_rising of an asynchronous clear against the
clock, probed around the written value (decks/recovery_removal.sp: one deck
per table entry and per point between entries, one flop per offset), as
setup/hold are (constraint.py).

Only the release (the clear pin going inactive: RESET_B rising, the
rise_constraint) is constrained. D is high throughout, Q held low by the
clear. Offsets are between the 50 % points of the release and of CLK's rise.
Criteria, with the Liberty's own `violation_delay_degrade_pct`:
- recovery_rising: the release comes `value` ns before CLK's 50 %. Pass: Q
  crosses 50 % rising by CLK(50 %) + (1 + degrade/100) x the reference CLK->Q
  delay (the clear released long before the edge) and ends past 90 % of VDD.
- removal_rising: the release comes `value` ns after CLK's 50 % (the clear
  held through the edge). Pass: Q never crosses 50 % from the clear until a
  settle time after the release.
Larger offsets pass in both. The written value plus MARGIN must pass and
minus MARGIN must fail (rows.MARGIN, the spec's constraint margin).
"""
from __future__ import annotations

import numpy as np

from ...liberty.read import Cell, Library, Timing
from ...netlist.schematic import CellNetlist
from . import run as runner
from .clear import clk_group
from .constraint import END_FRACTION, MAXSTEP_PS, flop_groups, point_of, positions, probe_offsets
from .constraint import rows as constraint_rows
from .rows import MARGIN, Row
from .timing import RELTOL, T0, settle_ns
from .view import View, flop, nodes, pwl, view

KINDS = ("recovery_rising", "removal_rising")
# What the clear had done before its release moves both constraints by tens of
# ps (a clear that has just pulled Q down from high needs a later release for
# removal than one held from the start), so each offset is probed on a flop of
# each: one loaded high by the reference pulse and cleared, one whose clear is
# held from t = 0. The written value must be the worse: + MARGIN passes on
# both, - MARGIN fails on at least one.
HISTORIES = ("cleared", "held")


def _clear_group(c: Cell, pin: str) -> Timing:
    fl = flop(c)
    for tm in c.pins[fl.q].timing:
        if tm.timing_type == "clear" and tm.related_pin == pin:
            return tm
    raise runner.HarnessError(f"{c.name}: no clear group {pin}->{fl.q} to time the clear by")


def deck(c: Cell, net: CellNetlist, models, v: View, tm: Timing, pin: str,
         i: float, j: float) -> runner.Deck:
    """The deck at index positions i (CLK axis) and j (the pin's): an entry where
    both are integers, else a point between entries (constraint.point_of)."""
    fl = flop(c)
    if pin != fl.clear or fl.clear_off != 1:
        raise runner.HarnessError(f"{c.name} {pin} {tm.timing_type}: the harness times an active-low "
                                  f"clear (ff clear {(c.ff or {}).get('clear')!r})")
    table = "rise_constraint"
    if table not in tm.tables:
        raise runner.HarnessError(f"{c.name} {pin} {tm.timing_type}: no rise_constraint (the release)")
    if tm.related_pin != fl.clk:
        raise runner.HarnessError(f"{c.name} {pin} {tm.timing_type}: related_pin {tm.related_pin}, "
                                  f"not the clock {fl.clk}")
    if tm.degrade_pct is None:
        raise runner.HarnessError(f"{c.name} {pin} {tm.timing_type}: no violation_delay_degrade_pct")
    tab = tm.tables[table]
    clk_slew, pin_slew, value, between = point_of(tab, i, j)
    recovery = tm.timing_type == "recovery_rising"
    clkq, clr = clk_group(c), _clear_group(c, pin)
    load = float(clkq.tables["cell_rise"].index_2[0])
    r, rr = v.ramp_ns(clk_slew), v.ramp_ns(pin_slew)
    high = settle_ns(r, clkq, clk_slew, load, f"{c.name} {fl.clk}->{fl.q}")
    cleared = settle_ns(rr, clr, pin_slew, load, f"{c.name} {pin}->{fl.q}")
    offs = probe_offsets(value)
    gap = 1.5 + 2 * r + rr
    e1 = T0                                   # release long before the reference edge
    c1 = e1 + rr + gap
    e2 = c1 + high + r + 0.2                  # clear again, the clock low
    quiet = e2 + cleared                      # Q settled low
    # release ramps start at c3m -/+ off - rr/2; the earliest must come after `quiet`
    sign = -1.0 if recovery else 1.0
    rel = sign * offs                         # release 50 % relative to c3m
    c3 = quiet + 0.2 + max(0.0, -(rel.min() - rr / 2 + r / 2))
    c3m = c3 + r / 2
    tend = max(c3 + r, c3m + rel.max() + rr / 2) + high
    stop = tend + 0.05
    clk_wave = [(0, 0), (c1, 0), (c1 + r, v.vdd), (c1 + high, v.vdd), (c1 + high + r, 0),
                (c3, 0), (c3 + r, v.vdd)]
    port_nodes = nodes(net.ports).split()
    insts, probes = [], []
    n = len(rel)
    for k, x in enumerate(list(rel) * len(HISTORIES)):
        t = c3m + x - rr / 2
        if k < n:       # Q loaded high by the reference pulse, then cleared at e2
            wave = [(0, 0), (e1, 0), (e1 + rr, v.vdd), (e2, v.vdd), (e2 + rr, 0), (t, 0), (t + rr, v.vdd)]
        else:           # the clear held from the start: Q never high
            wave = [(0, 0), (t, 0), (t + rr, v.vdd)]
        here = [f"r_{k}" if n_ == pin.lower() else f"q_{k}" if n_ == fl.q.lower() else n_
                for n_ in port_nodes]
        insts += [f"V{pin}_{k} r_{k} 0 " + pwl(wave), f"X{k} {' '.join(here)} {net.cell}",
                  f"CL{k} q_{k} 0 {load:.6g}p"]
        if recovery:
            probes += [f".meas tran tq_{k} WHEN v(q_{k})={v.v50 * v.vdd:.6g} TD={quiet:.6g}n RISE=1",
                       f".meas tran ve_{k} FIND v(q_{k}) AT={tend:.6g}n"]
        else:
            probes += [f".meas tran qmax_{k} MAX v(q_{k}) FROM={quiet:.6g}n TO={tend:.6g}n"]
    push = 1 + tm.degrade_pct / 100
    crit = (f"A probe passes if its {fl.q} crosses 50 % rising by {c3m:.6g} ns + {push:g} x dref "
            f"and ends past {END_FRACTION * 100:g} % of VDD at {tend:.6g} ns." if recovery else
            f"A probe passes if its {fl.q} stays below 50 % from {quiet:.6g} to {tend:.6g} ns.")
    title = (f"{c.name} {pin} {tm.timing_type} {table} clk_slew={clk_slew:.4g}ns "
             f"{pin.lower()}_slew={pin_slew:.4g}ns value={value:.4g}ns")
    text = runner.deck_text(
        "recovery_removal.sp", title=title, cell=net.cell, kind=tm.timing_type, pin=pin, clk=fl.clk,
        clkn=fl.clk.lower(), d=fl.d, dn=fl.d.lower(), q=fl.q, nprobe=len(offs), value=value,
        e1=e1, c1=c1, e2=e2, c3=c3, c3m=c3m, ramp=r, rr=rr, clk_slew=clk_slew, pin_slew=pin_slew,
        criterion=crit, models=models, netlist=net.path, temp=v.temp, reltol=RELTOL, vdd=v.vdd,
        clk_pwl=pwl(clk_wave), instances="\n".join(insts), stop=stop, maxstep=MAXSTEP_PS,
        v50=v.v50 * v.vdd, quiet=quiet, probes="\n".join(probes))
    opt = tuple(f"{x}_{k}" for k in range(len(offs) * len(HISTORIES))
                for x in (("tq", "ve") if recovery else ("qmax",)))
    return runner.Deck(title, text, ("dref", "v_quiet"), cost=3.0 * len(offs), optional=opt,
                       info=dict(cell=c, pin=pin, tm=tm, table=table, value=value, offs=offs,
                                 recovery=recovery, c3m=c3m, push=push,
                                 point=f"CLK {clk_slew:.4g} ns, {pin} {pin_slew:.4g} ns"
                                 + (" (between entries)" if between else "")))


def passes(d: runner.Deck, res: dict, v: View) -> np.ndarray:
    i = d.info
    if res["v_quiet"] > v.lower * v.vdd:
        raise runner.HarnessError(f"{d.title}: Q at {res['v_quiet']:.3f} V before the probed edge: "
                                  f"the clear did not hold it low")
    out = []
    for k in range(len(i["offs"]) * len(HISTORIES)):
        if i["recovery"]:
            tq, ve = res.get(f"tq_{k}"), res.get(f"ve_{k}")
            ok = (tq is not None and tq <= i["c3m"] * 1e-9 + i["push"] * res["dref"]
                  and ve is not None and ve / v.vdd > END_FRACTION)
        else:
            qmax = res.get(f"qmax_{k}")
            ok = qmax is not None and qmax < v.v50 * v.vdd
        out.append(bool(ok))
    # an offset passes only if it passes under every history
    return np.array(out).reshape(len(HISTORIES), -1).all(axis=0)


def decks(lib: Library, nets: list[CellNetlist], models, only=None) -> list[runner.Deck]:
    """One deck per recovery/removal table entry and per point between entries
    (constraint.positions); `only(kind, table, i, j)` picks some."""
    v = view(lib)
    out = []
    for net, c, pin, tm in flop_groups(lib, nets, KINDS):
        if "fall_constraint" in tm.tables:
            raise runner.HarnessError(f"{c.name} {pin} {tm.timing_type}: a fall_constraint "
                                      f"(only the clear's release is constrained)")
        out += [deck(c, net, models, v, tm, pin, i, j) for i, j in positions(tm.tables["rise_constraint"])
                if only is None or only(tm.timing_type, "rise_constraint", i, j)]
    return out


def rows(lib: Library, decks: list[runner.Deck], results: list[dict]) -> list[Row]:
    return constraint_rows(lib, decks, results, judge=passes)


def submit(pool, lib: Library, nets: list[CellNetlist], models, then, only=None) -> None:
    ds = decks(lib, nets, models, only)
    runner.submit(pool, ds, lambda res: then(rows(lib, ds, res)))


def check(lib: Library, nets: list[CellNetlist], models, only=None) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models, only=only)
