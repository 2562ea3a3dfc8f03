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

Every sensitising state (a combinational cell's group without `when`): the
written function, evaluated through view.value_of, gives every side state
(each other input's level) in which the related pin moves the output, and the
sense it moves it with (sense_states). A positive_unate or negative_unate
group's tables hold, point by point, the largest value over every state that
shows its sense: each such state is its own deck at the group's points, and
the row's direct value is the largest of them (the point names the state
that gave it). A group whose sense no state shows is run in every state of
the other sense with its edges paired as written: its values come out far
off, as a wrong sense always did here, and the sense pairing fails it too.
The output's internal_power group of the related pin (no
`when`) holds the largest over every state of that pin, both senses
together, per output edge: checked once per (related pin, output), at the
points of its first timing group. A group with `when` is run in that state
alone; a non_unate group without `when`, in the first sensitising state (as
before the states were enumerated); a flop's groups as ever.

Sense pairing (pairing): for every (related pin, output) of a combinational
cell, each sense some state shows must have exactly one group without `when`,
and no group without `when` may carry a sense no state shows (non_unate
included): row class comb_sense, entry timing_sense, the Liberty's count of
groups beside the count the function implies (1 or 0). A missing or extra
group fails the row, and a failing row leaves the cell out at the gate.
Groups with `when` are state-specific and stand outside the pairing (each is
still run in its own state, which must move the output).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np

from ...bounds import FLOP_LOAD_MULTIPLES
from ...calc.table import lookup
from ...liberty.read import Cell, Library, Timing
from ...netlist.schematic import CellNetlist
from . import run as runner
from .rows import Row, tol_for
from .view import (FRACTIONS, View, at_position, flop, inactive, inputs, lattice_positions, nodes,
                   pwl, side_state, value_of, view)

RELTOL = 1e-6
T0 = 0.1          # ns, first edge
D_SLEW = 0.05     # ns, the flop's D edges, far from the clock
SETUP_GAP = 1.0   # ns from D's ramp end to CLK's ramp start
FLOP_LOADS = FLOP_LOAD_MULTIPLES   # x Cin(inv_1): the load-sensitive method (the spec's)
COMB_POINTS = 36  # per combinational arc, between entries (view.lattice_positions)
SAMPLE_POINTS = 4  # per combinational arc in a sample check (CI on committed libraries)
SENSES = ("positive_unate", "negative_unate")
PAIRING_TOL = 0.5  # the sense pairing's group counts are whole: |written - implied| <= 0.5 is equal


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
    side: tuple | None = None   # ((pin, level), ...): the side state run; None: as the group says
    follows: bool | None = None  # with side: the output follows the related pin (positive_unate)


# --- sensitising states ------------------------------------------------------------

def state_text(side: dict[str, int]) -> str:
    return ",".join(f"{p}={x}" for p, x in side.items()) or "no other inputs"


def sense_states(cell: Cell, out: str, related: str) -> dict[str, list[dict[str, int]]]:
    """Every side state (each other input's level; pins in the cell's order,
    the first the slowest to change, 0 before 1) in which `related` moves
    `out`, under the sense it moves it with: the written function's, through
    view.value_of."""
    f = cell.pins[out].function
    if not f:
        raise runner.HarnessError(f"{cell.name} {related}->{out}: no function to find its states")
    others = [p for p in inputs(cell) if p != related]
    got: dict[str, list[dict[str, int]]] = {s: [] for s in SENSES}
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        try:
            lo, hi = value_of(f, {**side, related: 0}), value_of(f, {**side, related: 1})
        except (KeyError, SyntaxError) as e:
            raise runner.HarnessError(f"{cell.name} {out} = {f}: not a function of its inputs "
                                      f"{', '.join(inputs(cell))} ({e})") from None
        if lo != hi:
            got["positive_unate" if hi else "negative_unate"].append(side)
    return got


def by_states(tm: Timing) -> bool:
    """A group run over every state of its sense: combinational, no `when`,
    positive_unate or negative_unate."""
    return tm.timing_type == "combinational" and tm.when is None and tm.timing_sense in SENSES


def largest(cands: list[tuple[str, dict[str, float]]], entry: str) -> tuple[float, str]:
    """The largest `entry` over (state, measured) pairs, and the state that gave it
    (the first such state on a tie)."""
    if not cands:
        raise runner.HarnessError(f"no state measured for {entry}")
    best = max(range(len(cands)), key=lambda i: (cands[i][1][entry], -i))
    return cands[best][1][entry], cands[best][0]


def pairing(lib: Library, nets: list[CellNetlist]) -> list[Row]:
    """The sense pairing of every combinational cell of `nets` (see the module's
    text): per (related pin, output) and sense, the groups written without
    `when` beside the groups the function implies."""
    out = []
    for net in nets:
        c = lib.cell(net.cell)
        if c.ff:
            continue
        for oname, o in c.pins.items():
            if o.direction != "output" or not o.function:
                continue
            comb = [t for t in o.timing if t.timing_type == "combinational" and t.when is None]
            related = inputs(c) + [r for r in dict.fromkeys(t.related_pin for t in comb)
                                   if r not in inputs(c)]
            for rel in related:
                states = sense_states(c, oname, rel) if rel in inputs(c) else {}
                mine = [t for t in comb if t.related_pin == rel]
                senses = list(SENSES) + [s for s in dict.fromkeys(str(t.timing_sense) for t in mine)
                                         if s not in SENSES]
                for sense in senses:
                    written = sum(str(t.timing_sense) == sense for t in mine)
                    shown = states.get(sense, [])
                    if not written and not shown:
                        continue
                    if not written:       # a sense the function implies, no group for it
                        text = f"{sense}: no group; the function implies one"
                    elif not shown:
                        text = f"{sense}: {written} group(s); no state shows it"
                    else:
                        text = f"{sense}: {written} group(s) for {len(shown)} state(s)"
                    if shown:
                        text += f" ({'; '.join(state_text(x) for x in shown)})"
                    out.append(Row("comb_sense", "timing_sense", c.name, f"{rel}->{oname}", text,
                                   float(written), float(bool(shown)), PAIRING_TOL))
    return out



def _common(v: View, net: CellNetlist, models, title: str) -> dict:
    return dict(title=title, models=models, netlist=net.path, temp=v.temp, vdd=v.vdd,
                reltol=RELTOL, nodes=nodes(net.ports), cell=net.cell, v50=v.v50 * v.vdd,
                lower_pct=f"{v.lower*100:g}", upper_pct=f"{v.upper*100:g}")


def comb_deck(arc: Arc, v: View, models, slew: float, load: float) -> runner.Deck:
    c, tm = arc.cell, arc.tm
    if arc.side is not None:         # one of every sensitising state, edges paired as the arc says
        side = dict(arc.side)
        f = c.pins[arc.pin].function
        lo, hi = (value_of(f, {**side, tm.related_pin: x}) for x in (0, 1))
        if lo == hi:
            raise runner.HarnessError(f"{c.name} {tm.related_pin}->{arc.pin}: {state_text(side)} "
                                      f"does not sensitise {arc.pin} = {f}")
        follows = hi == 1 if arc.follows is None else arc.follows
    else:
        side, follows = side_state(c, arc.pin, tm.related_pin, tm.when)
        if tm.timing_sense in SENSES:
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


def stated(c: Cell, tm: Timing) -> bool:
    """A group checked over every state of its sense: a combinational cell's (no
    `ff`) combinational group without `when`, positive_unate or negative_unate."""
    return not c.ff and by_states(tm)


def arcs_of(lib: Library, nets: list[CellNetlist]) -> list[Arc]:
    """Every combinational and rising_edge group; a group run over states, once per
    state that shows its sense, edges paired as its sense says. A sense no state
    shows (clkbuf_8 written negative_unate): once per state of the other sense,
    edges still paired as written, so its values come out far off (as they did
    before the states were enumerated) beside the sense pairing's failing row; a
    related pin that moves the output in no state is an error."""
    out = []
    for net in nets:
        c = lib.cell(net.cell)
        for pname, p in c.pins.items():
            for tm in p.timing:
                if tm.timing_type not in ("combinational", "rising_edge"):
                    continue
                if not stated(c, tm):
                    out.append(Arc(c, net, pname, tm))
                    continue
                states = sense_states(c, pname, tm.related_pin)
                sides = states[tm.timing_sense] or [x for s in SENSES for x in states[s]]
                if not sides:
                    raise runner.HarnessError(
                        f"{c.name} {tm.related_pin}->{pname}: no side state moves {pname} = "
                        f"{p.function}, for the group's {tm.timing_sense}")
                out += [Arc(c, net, pname, tm, tuple(side.items()), tm.timing_sense == SENSES[0])
                        for side in sides]
    return out


def _key(arc: Arc, slew: float, load: float) -> tuple:
    return arc.cell.name, arc.pin, arc.tm.related_pin, arc.side, arc.follows, slew, load


def decks(lib: Library, nets: list[CellNetlist], models, cin_inv: float,
          sample: bool = False) -> list[runner.Deck]:
    """Every held-out point; a sample: SAMPLE_POINTS per combinational arc and a
    flop's middle clock slew at each load multiple. A group run over states: one
    deck per state at each of its points (info groups: the groups whose timing
    rows it feeds); the related pin's output internal_power: every state of
    either sense at its first group's points (info power), a deck the timing
    groups already run shared."""
    v = view(lib)
    n = SAMPLE_POINTS if sample else COMB_POINTS
    out: list[runner.Deck] = []
    keyed: dict[tuple, runner.Deck] = {}
    firsts: dict[tuple, Arc] = {}          # (cell, output, related) -> its first stated arc
    for arc in arcs_of(lib, nets):
        seq = arc.tm.timing_type == "rising_edge"
        if seq:
            out += [clk_deck(arc, v, models, s, l) for s, l in flop_points(arc.tm, cin_inv, sample)]
            continue
        if arc.side is None:
            out += [comb_deck(arc, v, models, s, l) for s, l in comb_points(arc.tm, n)]
            continue
        firsts.setdefault((arc.cell.name, arc.pin, arc.tm.related_pin), arc)
        for s, l in comb_points(arc.tm, n):
            k = _key(arc, s, l)
            if k in keyed:
                keyed[k].info["groups"].append(arc.tm)
                continue
            d = comb_deck(arc, v, models, s, l)
            d.info.update(groups=[arc.tm], power=False)
            keyed[k] = d
            out.append(d)
    for first in firsts.values():
        c, rel = first.cell, first.tm.related_pin
        groups = [t for t in c.pins[first.pin].timing if t.related_pin == rel and stated(c, t)]
        pts = comb_points(first.tm, n)
        for sense, sides in sense_states(c, first.pin, rel).items():
            tm = next((t for t in groups if t.timing_sense == sense), first.tm)
            for side in sides:
                arc = Arc(c, first.net, first.pin, tm, tuple(side.items()), sense == SENSES[0])
                for s, l in pts:
                    k = _key(arc, s, l)
                    if k not in keyed:
                        d = comb_deck(arc, v, models, s, l)
                        d.info.update(groups=[], power=False)
                        keyed[k] = d
                        out.append(d)
                    keyed[k].info["power"] = True
    return out


def _where(s: float, l: float) -> str:
    return f"{s:.4g} ns, {l*1e3:.4g} fF"


def _states_text(cands: list, who: str) -> str:
    return f"worst of {len(cands)} states: {who}" if len(cands) > 1 else f"state {who}"


def _group_rows(arc: Arc, s: float, l: float, got: dict[str, float]) -> list[Row]:
    """A group run in one state (its `when`'s, a non_unate group's first, a flop's)."""
    out = []
    seq = arc.tm.timing_type == "rising_edge"
    power = next((w for w in arc.cell.pins[arc.pin].internal_power
                  if w.related_pin == arc.tm.related_pin and w.when == arc.tm.when), None)
    for entry, q in ENTRIES:
        src = power if q == "energy" else arc.tm
        if src is None or entry not in src.tables:
            raise runner.HarnessError(f"{arc.cell.name} {arc.tm.related_pin}->{arc.pin}: "
                                      f"no {entry} table to check")
        val = lookup(src.tables[entry], s, l, f"{arc.cell.name} {entry}")
        where = _where(s, l)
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


def rows(lib: Library, decks: list[runner.Deck], results: list[dict]) -> list[Row]:
    """A group run in one state: its rows from that deck. A group run over states:
    per point and entry, the largest over its states' decks; the output
    internal_power of a related pin: per point and entry, the largest over every
    state of either sense."""
    v = view(lib)
    out = []
    timed: dict[int, tuple[Timing, Arc, dict]] = {}
    powered: dict[tuple, tuple[Arc, dict]] = {}
    for deck, res in zip(decks, results):
        arc, s, l = deck.info["arc"], deck.info["slew"], deck.info["load"]
        got = measured(deck, res, v)
        if "groups" not in deck.info:
            out += _group_rows(arc, s, l, got)
            continue
        st = state_text(dict(arc.side))
        for tm in deck.info["groups"]:
            timed.setdefault(id(tm), (tm, arc, {}))[2].setdefault((s, l), []).append((st, got))
        if deck.info["power"]:
            powered.setdefault((arc.cell.name, arc.pin, arc.tm.related_pin),
                               (arc, {}))[1].setdefault((s, l), []).append((st, got))
    for tm, arc, pts in timed.values():
        name, path = arc.cell.name, f"{tm.related_pin}->{arc.pin}"
        for (s, l), cands in pts.items():
            for entry, q in ENTRIES:
                if q == "energy":
                    continue
                if entry not in tm.tables:
                    raise runner.HarnessError(f"{name} {path} {tm.timing_sense}: no {entry} table to check")
                direct, who = largest(cands, entry)
                val = lookup(tm.tables[entry], s, l, f"{name} {path} {entry}")
                out.append(Row("comb_" + q, entry, name, path,
                               f"{_where(s, l)}, {tm.timing_sense}, {_states_text(cands, who)}",
                               val, direct, tol_for(q, direct), at=(s, l)))
    for arc, pts in powered.values():
        name, rel, path = arc.cell.name, arc.tm.related_pin, f"{arc.tm.related_pin}->{arc.pin}"
        power = next((w for w in arc.cell.pins[arc.pin].internal_power
                      if w.related_pin == rel and w.when is None), None)
        for (s, l), cands in pts.items():
            for entry in ("rise_power", "fall_power"):
                if power is None or entry not in power.tables:
                    raise runner.HarnessError(f"{name} {path}: no {entry} table (internal_power "
                                              f"without when) to check")
                direct, who = largest(cands, entry)
                val = lookup(power.tables[entry], s, l, f"{name} {path} {entry}")
                out.append(Row("comb_energy", entry, name, path,
                               f"{_where(s, l)}, {_states_text(cands, who)}",
                               val, direct, tol_for("energy", direct), at=(s, l)))
    return out


def submit(pool, lib: Library, nets: list[CellNetlist], models, cin_inv: float, then,
           sample: bool = False) -> None:
    """Rows for every combinational and rising_edge arc of `nets`' cells in `lib`, at
    points the tables never saw (between entries of both axes, the last interval
    included; flops also at 4/16/64 x Cin(inv_1)), and the sense pairing of
    every combinational cell."""
    ds = decks(lib, nets, models, cin_inv, sample)
    paired = pairing(lib, nets)
    runner.submit(pool, ds, lambda res: then(rows(lib, ds, res) + paired))


def check(lib: Library, nets: list[CellNetlist], models, cin_inv: float) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models, cin_inv)
