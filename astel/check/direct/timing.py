"""Delay, transition and internal energy of combinational and rising_edge
arcs, one point per deck (decks/comb_arc.sp, decks/clk_arc.sp).

Edges are paired from the written Liberty: for a combinational group its
timing_sense says which output edge an input edge makes (positive_unate:
the same; negative_unate: the other; non_unate: the function under the side
state); for rising_edge the clock's rise. A wrong sense or type therefore
measures the wrong output edge and shows as a value far off.

Internal energy, the kit's bookkeeping restated: the energy every supply
(VPWR and VPB) delivers from the start of the input edge to the start of the
next one, less half C V^2 of the external load, which tools add back as
switching power. Leakage over that window is not taken off: at most ~1e-17 J
(10 nW over 1 ns), a ten-thousandth of the 1 fJ bound.

A flop's clock edge that switches Q is one event booked in two places (the
kit's split): the clock pin's own internal_power group for the state before
the edge (the one whose `when` holds there; none: 0, as OpenSTA counts a
state no `when` covers; a group without `when` holds everywhere) at the
clock's transition, plus Q's CLK->Q table. Their sum (pin_share) is the
Liberty's energy per event, checked against the direct run of the event; a
share booked twice or dropped, or the other D's share, is off by its size.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ...bounds import FLOP_LOAD_MULTIPLES
from ...calc.table import lookup
from ...liberty.read import Cell, Library, Timing
from ...netlist.schematic import CellNetlist
from . import run as runner
from .rows import Row, tol_for
from .view import (FRACTIONS, View, at_position, flop, inactive, lattice_positions, nodes, pwl,
                   side_state, value_of, view)

RELTOL = 1e-6
T0 = 0.1          # ns, first edge
D_SLEW = 0.05     # ns, the flop's D edges, far from the clock
SETUP_GAP = 1.0   # ns from D's ramp end to CLK's ramp start
FLOP_LOADS = FLOP_LOAD_MULTIPLES   # x Cin(inv_1): the load-sensitive method (the spec's)
COMB_POINTS = 36  # per combinational arc, between entries (view.lattice_positions)
SAMPLE_POINTS = 4  # per combinational arc in a sample check (CI on committed libraries)


def maxstep_ps(ramp_ns: float) -> float:
    """Tight: a fortieth of the input ramp, between 0.5 and 5 ps."""
    return float(np.clip(ramp_ns * 1e3 / 40, 0.5, 5.0))


def settle_ns(ramp: float, tm: Timing, slew: float, load: float, where: str) -> float:
    """Time after an edge's start by which the output has surely settled:
    four times the Liberty's own delay plus transition there, and the ramp.
    A group with one output edge only (clear: cell_fall, fall_transition) takes that."""
    d = max(abs(lookup(tm.tables[k], slew, load, where)) for k in ("cell_rise", "cell_fall")
            if k in tm.tables)
    t = max(abs(lookup(tm.tables[k], slew, load, where))
            for k in ("rise_transition", "fall_transition") if k in tm.tables)
    return ramp + 4 * (d + t) + 0.3


def delay_table(tm: Timing):
    """The group's first delay table (cell_rise, else cell_fall): its axes are the group's."""
    for k in ("cell_rise", "cell_fall"):
        if k in tm.tables:
            return tm.tables[k]
    raise runner.HarnessError(f"timing group from {tm.related_pin} ({tm.timing_type}): no delay table")


# --- points ----------------------------------------------------------------------

def off_grid(axis) -> np.ndarray:
    a = np.asarray(axis, float)
    return np.sqrt(a[:-1] * a[1:])


def comb_points(tm: Timing, n: int = COMB_POINTS) -> list[tuple[float, float]]:
    """n points between the delay table's entries, off the grid in both axes,
    spread by a fixed rule (view.lattice_positions), the last cell's among them."""
    t = delay_table(tm)
    return [(at_position(t.index_1, x1), at_position(t.index_2, x2))
            for x1, x2 in lattice_positions(len(t.index_1), len(t.index_2), n)]


def flop_points(tm: Timing, cin_inv: float, sample: bool = False) -> list[tuple[float, float]]:
    """The load-sensitive method (the spec's): 4, 16, 64 x Cin(inv_1) at a slew in
    every interval of the table (1/3 and 2/3 alternating, the last interval at
    both); and as many points again spread between entries of both axes
    (view.lattice_positions, the last cell's among them), where the loads too
    fall between the table's. A sample (CI's few): the middle of those slews at
    each load multiple."""
    t = delay_table(tm)
    n1, n2 = len(t.index_1), len(t.index_2)
    xs = [i + FRACTIONS[i % 2] for i in range(n1 - 1)] + [n1 - 2 + FRACTIONS[(n1 - 1) % 2]]
    if sample:
        xs = [sorted(xs)[len(xs) // 2]]
    pts = [(at_position(t.index_1, x), cin_inv * m) for x in xs for m in FLOP_LOADS]
    if sample:
        return pts
    return pts + [(at_position(t.index_1, x1), at_position(t.index_2, x2))
                  for x1, x2 in lattice_positions(n1, n2, max(n1, n2) - 1)]


# --- decks -----------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    cell: Cell
    net: CellNetlist
    pin: str          # output
    tm: Timing


def _common(v: View, net: CellNetlist, models, title: str) -> dict:
    return dict(title=title, models=models, netlist=net.path, temp=v.temp, vdd=v.vdd,
                reltol=RELTOL, nodes=nodes(net.ports), cell=net.cell, v50=v.v50 * v.vdd,
                lower_pct=f"{v.lower*100:g}", upper_pct=f"{v.upper*100:g}")


def comb_deck(arc: Arc, v: View, models, slew: float, load: float) -> runner.Deck:
    c, tm = arc.cell, arc.tm
    side, follows = side_state(c, arc.pin, tm.related_pin, tm.when)
    if tm.timing_sense in ("positive_unate", "negative_unate"):
        follows = tm.timing_sense == "positive_unate"     # pair edges as written
    ramp = v.ramp_ns(slew)
    where = f"{c.name} {tm.related_pin}->{arc.pin}"
    settle = settle_ns(ramp, tm, slew, load, where)
    t1, t3 = T0, T0 + settle
    t5 = t3 + settle
    stop = t5 + 0.05
    src = [f"V{tm.related_pin} {tm.related_pin.lower()} 0 "
           + pwl([(0, 0), (t1, 0), (t1 + ramp, v.vdd), (t3, v.vdd), (t3 + ramp, 0)])]
    src += [f"V{p} {p.lower()} 0 {lv * v.vdd:.6g}" for p, lv in side.items()]
    up, dn = ("RISE", "FALL") if follows else ("FALL", "RISE")
    lo, hi = v.lower * v.vdd, v.upper * v.vdd
    fr = lambda e: (lo, hi) if e == "RISE" else (hi, lo)
    title = (f"{where} {tm.timing_sense} when({tm.when or ','.join(f'{k}={x}' for k, x in side.items()) or '1'})"
             f" slew={slew:.4g}ns load={load:.4g}pF")
    text = runner.deck_text("comb_arc.sp", **_common(v, arc.net, models, title),
                            related=tm.related_pin.lower(), pin=arc.pin, out=arc.pin.lower(),
                            sense=tm.timing_sense, side=side or "none", t1=t1, t3=t3, t5=t5, stop=stop,
                            ramp=ramp, slew=slew, sources="\n".join(src), load=load,
                            maxstep=maxstep_ps(ramp), up=up, dn=dn,
                            up_from=fr(up)[0], up_to=fr(up)[1], dn_from=fr(dn)[0], dn_to=fr(dn)[1])
    return runner.Deck(title, text, ("d_up", "s_up", "q_up_vpwr", "q_up_vpb", "v_up",
                                     "d_dn", "s_dn", "q_dn_vpwr", "q_dn_vpb", "v_dn"),
                       info=dict(arc=arc, slew=slew, load=load, rise_on_up=(up == "RISE")))


def clk_deck(arc: Arc, v: View, models, slew: float, load: float) -> runner.Deck:
    c, tm = arc.cell, arc.tm
    if tm.timing_type != "rising_edge":
        raise runner.HarnessError(f"{c.name} {tm.related_pin}->{arc.pin}: the harness times "
                                  f"rising_edge flops, not {tm.timing_type}")
    clk, d = tm.related_pin, (c.ff or {}).get("next_state")
    if not d:
        raise runner.HarnessError(f"{c.name}: no ff next_state to drive")
    ramp, rd = v.ramp_ns(slew), v.ramp_ns(D_SLEW)
    where = f"{c.name} {clk}->{arc.pin}"
    high = settle_ns(ramp, tm, slew, load, where)
    c0 = T0
    c0f = c0 + high
    dr = c0f + ramp + 0.2
    c1 = dr + rd + SETUP_GAP
    c1f = c1 + high
    df = c1f + ramp + 0.2
    c2 = df + rd + SETUP_GAP
    c2f = c2 + high
    stop = c2f + ramp + 0.1
    wave = [(0, 0)]
    for a, b in ((c0, c0f), (c1, c1f), (c2, c2f)):
        wave += [(a, 0), (a + ramp, v.vdd), (b, v.vdd), (b + ramp, 0)]
    src = [f"V{clk} {clk.lower()} 0 " + pwl(wave),
           f"V{d} {d.lower()} 0 " + pwl([(0, 0), (dr, 0), (dr + rd, v.vdd), (df, v.vdd), (df + rd, 0)])]
    held = inactive(c)
    src += [f"V{p} {p.lower()} 0 {lv * v.vdd:.6g}" for p, lv in held.items()]
    title = f"{where} rising_edge slew={slew:.4g}ns load={load:.4g}pF"
    text = runner.deck_text("clk_arc.sp", **_common(v, arc.net, models, title),
                            clk=clk.lower(), d=d.lower(), out=arc.pin.lower(),
                            timing_type=tm.timing_type,
                            held=", ".join(f"{p}={x}" for p, x in held.items()) or "no other inputs",
                            c0=c0, c1=c1, c2=c2, c1f=c1f, c2f=c2f, high=high, stop=stop,
                            ramp=ramp, slew=slew, sources="\n".join(src), load=load,
                            maxstep=maxstep_ps(ramp), vlo=v.lower * v.vdd, vhi=v.upper * v.vdd)
    return runner.Deck(title, text, ("d_up", "s_up", "q_up_vpwr", "q_up_vpb", "v_up",
                                     "d_dn", "s_dn", "q_dn_vpwr", "q_dn_vpb", "v_dn"),
                       info=dict(arc=arc, slew=slew, load=load, rise_on_up=True))


# --- rows ------------------------------------------------------------------------

def pin_share(c: Cell, pin: str, before: dict[str, int], entry: str, slew: float) -> tuple[float, str]:
    """The input pin's own share of an event, as the Liberty books it: `entry`
    (rise_power / fall_power: the pin's edge) at the pin's transition, of the
    pin's one internal_power group without related_pin whose `when` holds in
    `before` (every pin's level and Q's before the edge). (0, "none") where no
    `when` holds, as OpenSTA counts it; two that hold are an error."""
    held = []
    for g in c.pins[pin].internal_power:
        if g.related_pin:
            continue
        try:
            on = g.when is None or value_of(g.when, before) == 1
        except (KeyError, SyntaxError) as e:
            raise runner.HarnessError(f"{c.name} pin {pin} when {g.when}: not a function of "
                                      f"{', '.join(before)} ({e})") from None
        if on:
            held.append(g)
    if len(held) > 1:
        raise runner.HarnessError(f"{c.name} pin {pin}: whens {[g.when for g in held]} all hold "
                                  f"in {before}: the event's share is ambiguous")
    if not held:
        return 0.0, "none"
    g = held[0]
    val = lookup(g.tables[entry], slew, 0.0, f"{c.name} pin {pin} {entry}") if entry in g.tables else 0.0
    return val, g.when or "(none)"


def clk_event_state(c: Cell, q_rises: bool) -> dict[str, int]:
    """Every pin and Q just before clk_deck's clock edge that makes Q rise (D
    high, Q low) or fall (D low, Q high); the clock low, other pins inactive."""
    fl = flop(c)
    return {**{p: 0 for p, x in c.pins.items() if x.direction == "input"}, **inactive(c),
            fl.d: int(q_rises), fl.q: int(not q_rises)}


ENTRIES = (("cell_rise", "delay"), ("cell_fall", "delay"), ("rise_transition", "transition"),
           ("fall_transition", "transition"), ("rise_power", "energy"), ("fall_power", "energy"))


def measured(deck: runner.Deck, res: dict, v: View) -> dict[str, float]:
    """Liberty quantities (ns, pJ) of the output's rise and fall from one deck."""
    load = deck.info["load"]
    out = {}
    for e in ("up", "dn"):
        end = res[f"v_{e}"] / v.vdd
        if 0.1 < end < 0.9:
            raise runner.HarnessError(f"{deck.title}: output still moving at the end of the "
                                      f"{e} edge ({res[f'v_{e}']:.3f} V)")
        rises = deck.info["rise_on_up"] == (e == "up")
        k = "rise" if rises else "fall"
        e_supply = -v.vdd * (res[f"q_{e}_vpwr"] + res[f"q_{e}_vpb"]) * 1e12     # pJ
        out[f"cell_{k}"] = res[f"d_{e}"] * 1e9
        out[f"{k}_transition"] = abs(res[f"s_{e}"]) * 1e9 / v.derate
        out[f"{k}_power"] = e_supply - 0.5 * load * v.vdd ** 2
    return out


def arcs_of(lib: Library, nets: list[CellNetlist]) -> list[Arc]:
    out = []
    for net in nets:
        c = lib.cell(net.cell)
        for pname, p in c.pins.items():
            for tm in p.timing:
                if tm.timing_type in ("combinational", "rising_edge"):
                    out.append(Arc(c, net, pname, tm))
    return out


def decks(lib: Library, nets: list[CellNetlist], models, cin_inv: float,
          sample: bool = False) -> list[runner.Deck]:
    """Every held-out point; a sample: SAMPLE_POINTS per combinational arc and a
    flop's middle clock slew at each load multiple."""
    v = view(lib)
    out = []
    for arc in arcs_of(lib, nets):
        seq = arc.tm.timing_type == "rising_edge"
        if seq:
            pts = flop_points(arc.tm, cin_inv, sample)
        else:
            pts = comb_points(arc.tm, SAMPLE_POINTS if sample else COMB_POINTS)
        make = clk_deck if seq else comb_deck
        out += [make(arc, v, models, s, l) for s, l in pts]
    return out


def rows(lib: Library, decks: list[runner.Deck], results: list[dict]) -> list[Row]:
    v = view(lib)
    out = []
    for deck, res in zip(decks, results):
        arc, s, l = deck.info["arc"], deck.info["slew"], deck.info["load"]
        got = measured(deck, res, v)
        seq = arc.tm.timing_type == "rising_edge"
        power = next((w for w in arc.cell.pins[arc.pin].internal_power
                      if w.related_pin == arc.tm.related_pin and w.when == arc.tm.when), None)
        for entry, q in ENTRIES:
            src = power if q == "energy" else arc.tm
            if src is None or entry not in src.tables:
                raise runner.HarnessError(f"{arc.cell.name} {arc.tm.related_pin}->{arc.pin}: "
                                          f"no {entry} table to check")
            val = lookup(src.tables[entry], s, l, f"{arc.cell.name} {entry}")
            where = f"{s:.4g} ns, {l*1e3:.4g} fF"
            if seq and q == "energy":       # the event: the clock's share + Q's table
                share, when = pin_share(arc.cell, arc.tm.related_pin,
                                        clk_event_state(arc.cell, entry == "rise_power"),
                                        "rise_power", s)
                val += share
                where += f" ({arc.tm.related_pin} when {when} + {arc.pin})"
            out.append(Row(("clk_q_" if seq else "comb_") + q, entry, arc.cell.name,
                           f"{arc.tm.related_pin}->{arc.pin}" + (f" when {arc.tm.when}" if arc.tm.when else ""),
                           where, val, got[entry], tol_for(q, got[entry]), at=(s, l)))
    return out


def submit(pool, lib: Library, nets: list[CellNetlist], models, cin_inv: float, then,
           sample: bool = False) -> None:
    """Rows for every combinational and rising_edge arc of `nets`' cells in `lib`, at
    points the tables never saw (between entries of both axes, the last interval
    included; flops also at 4/16/64 x Cin(inv_1))."""
    ds = decks(lib, nets, models, cin_inv, sample)
    runner.submit(pool, ds, lambda res: then(rows(lib, ds, res)))


def check(lib: Library, nets: list[CellNetlist], models, cin_inv: float) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models, cin_inv)
