"""Hidden power: `internal_power ()` groups on a flop's input pins (no
related_pin), 1-D rise_power / fall_power over the pin's own transition, each
with a `when` (decks/hidden_power.sp), one transition per deck.

Convention (ASTEL's, stated the same there): the `when` gives the state; a
pin it does not name sits low, Q included. A group without `when` (the
kit's) is therefore the all-low state. The pin's edge leaves Q as it is:
CLK toggles with D equal to Q, D with the clock held, RESET_B with Q low. Q
moving at all (past the slew thresholds toward the other rail) is an error
naming cell, pin and when: the state the Liberty states is not a hidden one.

Energy per edge: VDD x the charge VPWR and VPB deliver from the edge's start
until everything has settled (the next edge's start, a settle time later);
no C V^2/2 term (Q does not move); the pin's own source is not a supply and
is not counted. Rising edge -> rise_power, falling -> fall_power. Checked at
transitions the table never saw: the geometric midpoints of index_1.

The kit's split: where the group's state makes the pin's edge switch Q (the
clock rising with D != Q and the clear off; the clear's active edge with Q
high), the entry is the pin's own share of that event, defined as the same
edge with Q already at the value the edge gives it (the rest is on Q's arc;
timing.py and clear.py check the sum against the whole event). Such an entry
is run on that defining event, in a deck of its own (share_q).

The state is loaded as for leakage (leakage.loading_levels): the clock rises
with D at the stored value and the clear off, goes to its level, then the
other inputs move to theirs; only then does the pin toggle.
"""
from __future__ import annotations

from ...calc.table import lookup
from ...liberty.read import Cell, InternalPower, Library
from ...netlist.schematic import CellNetlist
from . import run as runner
from .clear import clk_group
from .leakage import loading_levels
from .rows import Row, tol_for
from .timing import D_SLEW, RELTOL, T0, maxstep_ps, off_grid, settle_ns
from .view import View, flop, hidden_state, nodes, pwl, view

ENTRIES = ("rise_power", "fall_power")


def groups(c: Cell) -> list[tuple[str, InternalPower]]:
    """(pin, group) of every input pin's internal_power without related_pin."""
    return [(n, g) for n, p in c.pins.items() if p.direction == "input"
            for g in p.internal_power if not g.related_pin]


def when_text(g: InternalPower) -> str:
    return g.when or "(none: all low)"


def points(g: InternalPower) -> list[float]:
    t = next((g.tables[k] for k in ENTRIES if k in g.tables), None)
    if t is None or t.values.ndim != 1:
        raise runner.HarnessError(f"internal_power when {when_text(g)}: no 1-D rise_power/fall_power")
    return [float(s) for s in off_grid(t.index_1)]


def share_q(c: Cell, pin: str, g: InternalPower, entry: str) -> int | None:
    """Q after the pin's edge (rise_power: rising, fall_power: falling) in the
    group's state, where that edge switches Q; None where Q stays."""
    fl = flop(c)
    st = hidden_state(c, pin, g.when)
    q, level = st[fl.q], int(entry == "rise_power")
    clear_on = fl.clear is not None and st.get(fl.clear, fl.clear_off) != fl.clear_off
    if pin == fl.clk and level == 1 and not clear_on:
        after = st[fl.d]
    elif pin == fl.clear and level != fl.clear_off:
        after = 0
    else:
        return None
    return after if after != q else None


def runs(c: Cell, pin: str, g: InternalPower) -> list[tuple[tuple[str, ...], int | None, bool]]:
    """The decks one group needs: (entries each measures, Q's override, fall only).
    Entries that leave Q as it is share one deck (rise then fall, or the fall
    alone where the group has no rise_power); a share runs on its defining event."""
    own = tuple(e for e in ENTRIES if e in g.tables and share_q(c, pin, g, e) is None)
    out = [(own, None, "rise_power" not in own)] if own else []
    for e in ENTRIES:
        if e in g.tables and e not in own:
            out.append(((e,), share_q(c, pin, g, e), e == "fall_power"))
    return out


def deck(c: Cell, net: CellNetlist, models, v: View, pin: str, g: InternalPower,
         slew: float, entries: tuple[str, ...] = ENTRIES, q_at: int | None = None,
         fall_only: bool | None = None) -> runner.Deck:
    fl = flop(c)
    state = hidden_state(c, pin, g.when)
    q = state.pop(fl.q)
    share = q_at is not None
    if share:                # a share: its defining event, Q already at its value after the edge
        q = q_at
    # the toggling pin starts low and rises, then falls; a group with only
    # fall_power (CLK when D != Q: its rise would switch Q) starts high and only falls
    if fall_only is None:
        fall_only = "rise_power" not in g.tables
    final = {**state, pin: int(fall_only)}
    lv = loading_levels(c, final, q)
    clkq = clk_group(c)
    load = float(clkq.tables["cell_rise"].index_2[0]) if "cell_rise" in clkq.tables else 0.0
    ramp, rc = v.ramp_ns(slew), v.ramp_ns(D_SLEW)
    where = f"{c.name} pin {pin} when {when_text(g)}" + (f" ({'/'.join(entries)}: the share, "
                                                         f"{fl.q}={q})" if share else "")
    high = settle_ns(rc, clkq, D_SLEW, load, where)
    settle = settle_ns(ramp, clkq, slew, load, where)
    c_up = T0
    c_final = c_up + high
    moves = c_final + rc + high
    t1 = moves + rc + high            # a settle time after the last loading move
    t3 = t1 + settle
    t5 = t3 + settle
    stop = t5 + 0.05
    lvl = lambda x: x * v.vdd
    clk_end = lvl(final[fl.clk])
    clk_wave = [(0, 0), (c_up, 0), (c_up + rc, v.vdd), (c_final, v.vdd), (c_final + rc, clk_end)]
    toggle = [(t3, v.vdd), (t3 + ramp, 0)] if fall_only else \
        [(t1, 0), (t1 + ramp, v.vdd), (t3, v.vdd), (t3 + ramp, 0)]
    if pin == fl.clk:
        clk_wave += toggle
    src = [f"V{fl.clk} {fl.clk.lower()} 0 " + pwl(clk_wave)]
    for p, a in lv.items():
        wave = [(0, lvl(a)), (moves, lvl(a)), (moves + rc, lvl(final[p]))]
        if p == pin:
            wave += toggle
        src.append(f"V{p} {p.lower()} 0 " + pwl(wave) if wave[0][1] != wave[2][1] or p == pin
                   else f"V{p} {p.lower()} 0 {lvl(a):.6g}")
    levels = ", ".join(f"{p}={x}" for p, x in state.items())
    title = f"{where} hidden power slew={slew:.4g}ns"
    text = runner.deck_text(
        "hidden_power.sp", title=title, cell=net.cell, pin=pin, state=when_text(g), q=fl.q,
        levels=levels or "no other inputs", qv=q, clk=fl.clk,
        loading=", ".join(f"{p}={x}" for p, x in lv.items()) or "no other inputs",
        clk_final=final[fl.clk], c_up=c_up, c_final=c_final, moves=moves, t1=t1, t3=t3, t5=t5,
        ramp=ramp, slew=slew, models=models, netlist=net.path, temp=v.temp, reltol=RELTOL,
        vdd=v.vdd, sources="\n".join(src), nodes=nodes(net.ports), out=fl.q.lower(), load=load,
        stop=stop, maxstep=maxstep_ps(ramp))
    return runner.Deck(title, text, ("q_at", "q_min", "q_max", "q_up_vpwr", "q_up_vpb",
                                     "q_dn_vpwr", "q_dn_vpb"),
                       info=dict(cell=c, pin=pin, group=g, slew=slew, q=q, entries=entries,
                                 share=share))


def held(v: View, level: int, at: float, vmin: float, vmax: float) -> bool:
    """An output that must not move held `level`: at its rail (within the lower
    slew threshold) at the first edge, and never past the far slew threshold."""
    lo, hi = v.lower * v.vdd, v.upper * v.vdd
    kept = (vmin > hi) if level else (vmax < lo)
    return kept and abs(at - level * v.vdd) <= lo


def edge_energies(res: dict, v: View) -> dict[str, float]:
    """rise_power and fall_power (pJ): VDD x the charge VPWR and VPB deliver in each
    edge's window (q_up_*, q_dn_*)."""
    e = lambda k: -v.vdd * (res[f"q_{k}_vpwr"] + res[f"q_{k}_vpb"]) * 1e12
    return {"rise_power": e("up"), "fall_power": e("dn")}


def measured(d: runner.Deck, res: dict, v: View) -> dict[str, float]:
    """rise_power and fall_power (pJ); Q must hold its state through both edges."""
    q = d.info["q"]
    if not held(v, q, res["q_at"], res["q_min"], res["q_max"]):
        c, g = d.info["cell"], d.info["group"]
        raise runner.HarnessError(
            f"{c.name} pin {d.info['pin']} when {when_text(g)}: Q moved (stored {q}: "
            f"{res['q_at']:.3f} V at the edge, {res['q_min']:.3f} to {res['q_max']:.3f} V after): "
            f"not a hidden-power state ({d.title})")
    return edge_energies(res, v)


def decks(lib: Library, nets: list[CellNetlist], models, sample: bool = False) -> list[runner.Deck]:
    """Every index_1 midpoint of every group; a sample: the middle one per group (per when)."""
    v = view(lib)
    out = []
    for net in nets:
        c = lib.cell(net.cell)
        if not c.ff:
            continue
        for pin, g in groups(c):
            pts = points(g)
            if sample:
                pts = [pts[len(pts) // 2]]
            out += [deck(c, net, models, v, pin, g, s, ents, q_at, fo)
                    for ents, q_at, fo in runs(c, pin, g) for s in pts]
    return out


def rows(lib: Library, decks: list[runner.Deck], results: list[dict]) -> list[Row]:
    v = view(lib)
    out = []
    for d, res in zip(decks, results):
        c, pin, g, s = (d.info[k] for k in ("cell", "pin", "group", "slew"))
        got = measured(d, res, v)
        if not any(e in g.tables for e in ENTRIES):
            raise runner.HarnessError(f"{c.name} pin {pin} when {when_text(g)}: no rise_power "
                                      f"or fall_power")
        for entry in d.info["entries"]:
            if entry not in g.tables:
                continue
            val = lookup(g.tables[entry], s, 0.0, f"{c.name} pin {pin} {entry}")
            at = f"{s:.4g} ns" + (f" (share: {flop(c).q}={d.info['q']})" if d.info["share"] else "")
            out.append(Row("hidden_energy", entry, c.name, f"{pin} when {when_text(g)}",
                           at, val, got[entry], tol_for("energy", got[entry]), at=(s,)))
    return out


def submit(pool, lib: Library, nets: list[CellNetlist], models, then, sample: bool = False) -> None:
    ds = decks(lib, nets, models, sample)
    runner.submit(pool, ds, lambda res: then(rows(lib, ds, res)))


def check(lib: Library, nets: list[CellNetlist], models, sample: bool = False) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models, sample=sample)
