"""The clear arc of a flop with an asynchronous clear: delay, transition and
internal energy of Q's fall (decks/clear_arc.sp), one point per deck.

The arc is the `timing ()` group on the stored output with `timing_type :
clear` (cell_fall, fall_transition) and the `internal_power ()` beside it with
the same related_pin (fall_power). The clearing edge of the related pin comes
from the written Liberty: its timing_sense (positive_unate: the pin falls as
Q falls) must agree with the ff group's `clear` expression ("!RESET_B": the
pin is active low); a disagreement is an error, not a guess.

Event: D high, CLK low, Q = 1 stored by an earlier clock pulse; the pin's
clearing edge, Q falls. Energy as for every output arc (timing.py): VPWR and
VPB from the edge's start to the next event (the pin going back), less half
C V^2 of the load. Points as for the CLK->Q arcs: the pin's transitions
between the grid's (and past its last midpoint) at 4, 16, 64 x Cin(inv_1).
The Liberty's energy of the event, in the kit's split (timing.pin_share):
the clear pin's own group for the state before the edge (Q high, D high,
CLK low) at the pin's transition, plus Q's fall_power.
"""
from __future__ import annotations

from ...calc.table import lookup
from ...liberty.read import Cell, Library, Timing
from ...netlist.schematic import CellNetlist
from . import run as runner
from .rows import Row, tol_for
from .timing import D_SLEW, RELTOL, T0, flop_points, maxstep_ps, pin_share, settle_ns
from .view import View, flop, nodes, pwl, view

ENTRIES = (("cell_fall", "delay"), ("fall_transition", "transition"), ("fall_power", "energy"))


def clear_groups(c: Cell) -> list[tuple[str, Timing]]:
    """(output, timing group) of every clear arc of a cell."""
    return [(o, tm) for o, p in c.pins.items() for tm in p.timing if tm.timing_type == "clear"]


def clearing_edge(c: Cell, tm: Timing) -> str:
    """FALL or RISE: the related pin's edge that clears, from the ff group, checked
    against the written timing_sense (Q falls)."""
    fl = flop(c)
    if tm.related_pin != fl.clear:
        raise runner.HarnessError(f"{c.name}: clear arc from {tm.related_pin}, but the ff group "
                                  f"clears on {fl.clear}")
    edge = "FALL" if fl.clear_off == 1 else "RISE"
    want = "positive_unate" if edge == "FALL" else "negative_unate"
    if tm.timing_sense != want:
        raise runner.HarnessError(f"{c.name} {tm.related_pin}->Q clear: timing_sense "
                                  f"{tm.timing_sense}, but the ff group's clear "
                                  f"{(c.ff or {}).get('clear')!r} makes it {want}")
    return edge


def clk_group(c: Cell) -> Timing:
    fl = flop(c)
    for tm in c.pins[fl.q].timing:
        if tm.timing_type == "rising_edge" and tm.related_pin == fl.clk:
            return tm
    raise runner.HarnessError(f"{c.name}: no rising_edge group {fl.clk}->{fl.q}")


def event_state(c: Cell, tm: Timing) -> dict[str, int]:
    """Every pin and Q just before deck()'s clearing edge: Q high, D high, the
    clock low, the pin at the level that leaves the flop alone."""
    fl = flop(c)
    return {**{p: 0 for p, x in c.pins.items() if x.direction == "input"},
            fl.d: 1, tm.related_pin: fl.clear_off, fl.q: 1}


def _pin_entry(c: Cell, tm: Timing) -> str:
    return "fall_power" if clearing_edge(c, tm) == "FALL" else "rise_power"


def deck(c: Cell, net: CellNetlist, models, v: View, out: str, tm: Timing,
         slew: float, load: float) -> runner.Deck:
    fl = flop(c)
    pin = tm.related_pin
    edge = clearing_edge(c, tm)
    ramp, rc = v.ramp_ns(slew), v.ramp_ns(D_SLEW)
    where = f"{c.name} {pin}->{out}"
    high = settle_ns(rc, clk_group(c), D_SLEW, load, f"{c.name} {fl.clk}->{out}")
    settle = settle_ns(ramp, tm, slew, load, where)
    c0 = T0
    t1 = c0 + high + rc + high         # a settle time after the clock's fall has ended
    t2 = t1 + settle
    stop = t2 + ramp + 0.05
    on, off = (0.0, v.vdd) if edge == "FALL" else (v.vdd, 0.0)
    src = [f"V{fl.clk} {fl.clk.lower()} 0 " + pwl([(0, 0), (c0, 0), (c0 + rc, v.vdd),
                                                   (c0 + high, v.vdd), (c0 + high + rc, 0)]),
           f"V{fl.d} {fl.d.lower()} 0 {v.vdd:.6g}",
           f"V{pin} {pin.lower()} 0 " + pwl([(0, off), (t1, off), (t1 + ramp, on), (t2, on),
                                              (t2 + ramp, off)])]
    title = f"{where} clear slew={slew:.4g}ns load={load:.4g}pF"
    text = runner.deck_text(
        "clear_arc.sp", title=title, cell=net.cell, pin=pin, pinn=pin.lower(), out=out.lower(), q=out,
        sense=tm.timing_sense, d=fl.d, clk=fl.clk, c0=c0, high=high, t1=t1, t2=t2,
        pin_edge=edge, pin_edge_word="falls" if edge == "FALL" else "rises", ramp=ramp,
        slew=slew, lower_pct=f"{v.lower * 100:g}", upper_pct=f"{v.upper * 100:g}",
        models=models, netlist=net.path, temp=v.temp, reltol=RELTOL, vdd=v.vdd,
        sources="\n".join(src), nodes=nodes(net.ports), load=load, stop=stop,
        maxstep=maxstep_ps(ramp), v50=v.v50 * v.vdd, vlo=v.lower * v.vdd, vhi=v.upper * v.vdd)
    return runner.Deck(title, text, ("v_before", "d_dn", "s_dn", "q_dn_vpwr", "q_dn_vpb", "v_dn"),
                       info=dict(cell=c, out=out, tm=tm, slew=slew, load=load))


def measured(d: runner.Deck, res: dict, v: View) -> dict[str, float]:
    if res["v_before"] < v.upper * v.vdd:
        raise runner.HarnessError(f"{d.title}: Q holds {res['v_before']:.3f} V before the clearing "
                                  f"edge, not 1: the loading clock pulse did not store D")
    if res["v_dn"] > v.lower * v.vdd:
        raise runner.HarnessError(f"{d.title}: Q at {res['v_dn']:.3f} V at the next event: not cleared")
    e = -v.vdd * (res["q_dn_vpwr"] + res["q_dn_vpb"]) * 1e12        # pJ
    return {"cell_fall": res["d_dn"] * 1e9, "fall_transition": abs(res["s_dn"]) * 1e9 / v.derate,
            "fall_power": e - 0.5 * d.info["load"] * v.vdd ** 2}


def decks(lib: Library, nets: list[CellNetlist], models, cin_inv: float,
          sample: bool = False) -> list[runner.Deck]:
    """Every held-out point of every clear arc; a sample: the middle slew at each load."""
    v = view(lib)
    out = []
    for net in nets:
        c = lib.cell(net.cell)
        for o, tm in clear_groups(c):
            pts = flop_points(tm, cin_inv, sample)
            out += [deck(c, net, models, v, o, tm, s, l) for s, l in pts]
    return out


def rows(lib: Library, decks: list[runner.Deck], results: list[dict]) -> list[Row]:
    v = view(lib)
    out = []
    for d, res in zip(decks, results):
        c, o, tm, s, l = (d.info[k] for k in ("cell", "out", "tm", "slew", "load"))
        got = measured(d, res, v)
        power = next((w for w in c.pins[o].internal_power if w.related_pin == tm.related_pin), None)
        for entry, q in ENTRIES:
            src = power if q == "energy" else tm
            if src is None or entry not in src.tables:
                raise runner.HarnessError(f"{c.name} {tm.related_pin}->{o} clear: no {entry} to check")
            val = lookup(src.tables[entry], s, l, f"{c.name} {tm.related_pin}->{o} {entry}")
            where = f"{s:.4g} ns, {l * 1e3:.4g} fF"
            if q == "energy":               # the event: the clear pin's share + Q's table
                share, when = pin_share(c, tm.related_pin, event_state(c, tm), _pin_entry(c, tm), s)
                val += share
                where += f" ({tm.related_pin} when {when} + {o})"
            out.append(Row("clear_" + q, entry, c.name, f"{tm.related_pin}->{o}",
                           where, val, got[entry], tol_for(q, got[entry]), at=(s, l)))
    return out


def submit(pool, lib: Library, nets: list[CellNetlist], models, cin_inv: float, then,
           sample: bool = False) -> None:
    ds = decks(lib, nets, models, cin_inv, sample)
    runner.submit(pool, ds, lambda res: then(rows(lib, ds, res)))


def check(lib: Library, nets: list[CellNetlist], models, cin_inv: float, sample: bool = False) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models, cin_inv, sample=sample)
