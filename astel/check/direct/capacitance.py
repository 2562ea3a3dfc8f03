"""Input pin capacitance by its stated definition (decks/pin_cap.sp).

rise_capacitance (fall_capacitance): the charge the pin's source delivers
over its linear 0 -> VDD (VDD -> 0) ramp, over VDD, at the middle entry of
both axes of the pin's delay table (its own timing group as related_pin; a
flop's CLK and D take the rising_edge group's), the output loaded with that
middle load; other inputs at the arc's sensitising state, a flop's D moved
with its clock low, its CLK rising with D high after an edge that stored D
low (Q rises after the measured edge). A flop's D moves a settle time
after the clock's fall has ended (characterisation: 0.5 ns): sooner, the
internal nodes still move and couple into the charge. `capacitance` is the
mean of rise and fall.

A flop's asynchronous clear (RESET_B): the middle transition and load of its
own clear timing group; CLK low, D high; its clearing edge with Q = 1 (a
clock pulse stored D first, and the edge clears Q), its releasing edge with
Q = 0 (after the clear), each a settle time after what came before.
"""
from __future__ import annotations

from ...liberty.read import Cell, Library, Timing
from ...netlist.schematic import CellNetlist
from . import run as runner
from .rows import Row, tol_for
from .timing import RELTOL, T0, delay_table, maxstep_ps, settle_ns
from .view import View, flop, inactive, nodes, pwl, side_state, view


def middle(tm: Timing) -> tuple[float, float]:
    t = delay_table(tm)
    return float(t.index_1[len(t.index_1) // 2]), float(t.index_2[len(t.index_2) // 2])


def _deck(c: Cell, net: CellNetlist, models, v: View, pin: str, out: str, tm: Timing) -> runner.Deck:
    slew, load = middle(tm)
    ramp = v.ramp_ns(slew)
    settle = settle_ns(ramp, tm, slew, load, f"{c.name} {pin}")
    src, held = [], inactive(c)
    ff = c.ff or {}
    if tm.timing_type == "clear":
        fl = flop(c)
        clkq = next(t for t in c.pins[out].timing if t.timing_type == "rising_edge")
        high = settle_ns(ramp, clkq, slew, load, f"{c.name} {fl.clk}->{out}")
        off, on = fl.clear_off * v.vdd, (1 - fl.clear_off) * v.vdd
        # a clock pulse stores D = 1; the pin clears Q, then releases with Q = 0
        c0 = T0
        ta = c0 + high + ramp + high           # a settle time after the clock's fall has ended
        tb = ta + ramp + settle
        stop = tb + ramp + settle
        src.append(f"V{fl.clk} {fl.clk.lower()} 0 " + pwl(
            [(0, 0), (c0, 0), (c0 + ramp, v.vdd), (c0 + high, v.vdd), (c0 + high + ramp, 0)]))
        src.append(f"V{fl.d} {fl.d.lower()} 0 {v.vdd:.6g}")
        src.append(f"V{pin} {pin.lower()} 0 " + pwl([(0, off), (ta, off), (ta + ramp, on),
                                                       (tb, on), (tb + ramp, off)]))
        # t1 is the rising edge, t3 the falling one, whichever comes first
        t1, t3 = (tb, ta) if fl.clear_off else (ta, tb)
        cond = (f"{fl.d} high, {fl.clk} pulses at {c0:.4g} ns (stores 1), {pin} clears {out} at "
                f"{ta:.4g} ns and releases at {tb:.4g} ns ({out} low)")
        held = {}
    elif tm.timing_type == "rising_edge":
        clk, d = ff["clocked_on"], ff["next_state"]
        # clock pulse that stores D low, then D rises, the clock pulses, D falls
        c0, d1 = T0, T0 + ramp + 2 * settle    # D moves a settle time after the clock fell
        c1 = d1 + ramp + settle
        d2 = c1 + ramp + settle + ramp + settle
        stop = d2 + ramp + settle
        src.append(f"V{clk} {clk.lower()} 0 " + pwl(
            [(0, 0), (c0, 0), (c0 + ramp, v.vdd), (c0 + settle, v.vdd), (c0 + settle + ramp, 0),
             (c1, 0), (c1 + ramp, v.vdd), (c1 + ramp + settle, v.vdd), (c1 + 2 * ramp + settle, 0)]))
        src.append(f"V{d} {d.lower()} 0 " + pwl(
            [(0, 0), (d1, 0), (d1 + ramp, v.vdd), (d2, v.vdd), (d2 + ramp, 0)]))
        t1, t3 = (c1, c1 + ramp + settle) if pin == clk else (d1, d2)
        cond = (f"{clk} pulses at {c0:.4g} and {c1:.4g} ns, {d} rises at {d1:.4g} ns and falls at "
                f"{d2:.4g} ns (clock low)")
    else:
        side, _ = side_state(c, out, pin, tm.when)
        t1 = T0
        t3 = t1 + ramp + settle
        stop = t3 + ramp + settle
        src.append(f"V{pin} {pin.lower()} 0 " + pwl(
            [(0, 0), (t1, 0), (t1 + ramp, v.vdd), (t3, v.vdd), (t3 + ramp, 0)]))
        src += [f"V{p} {p.lower()} 0 {x * v.vdd:.6g}" for p, x in side.items()]
        cond = "other inputs " + (", ".join(f"{p}={x}" for p, x in side.items()) or "none")
    src += [f"V{p} {p.lower()} 0 {x * v.vdd:.6g}" for p, x in held.items()]
    title = f"{c.name} pin {pin} capacitance slew={slew:.4g}ns load={load:.4g}pF"
    text = runner.deck_text("pin_cap.sp", title=title, cell=net.cell, pin=pin.lower(),
                            models=models, netlist=net.path, temp=v.temp, vdd=v.vdd,
                            reltol=RELTOL, nodes=nodes(net.ports), sources="\n".join(src),
                            out=out.lower(), load=load, slew=slew, ramp=ramp,
                            condition=cond, t1=t1, t2=t1 + ramp, t3=t3, t4=t3 + ramp,
                            stop=stop, maxstep=maxstep_ps(ramp))
    return runner.Deck(title, text, ("q_rise", "q_fall"), info=dict(pin=pin, cell=c))


def _arc_for(c: Cell, pin: str) -> tuple[str, Timing]:
    """The output and timing group whose middle point defines `pin`'s capacitance."""
    ff = c.ff or {}
    for oname, o in c.pins.items():
        for tm in o.timing:
            if pin in (ff.get("clocked_on"), ff.get("next_state")):
                if tm.timing_type == "rising_edge":
                    return oname, tm
            elif tm.related_pin == pin and tm.timing_type in ("combinational", "clear"):
                return oname, tm
    raise runner.HarnessError(f"{c.name}: no timing group defines pin {pin}'s capacitance point")


def decks(lib: Library, nets: list[CellNetlist], models) -> list[runner.Deck]:
    v = view(lib)
    out = []
    for net in nets:
        c = lib.cell(net.cell)
        for pname, p in c.pins.items():
            if p.direction == "input":
                o, tm = _arc_for(c, pname)
                out.append(_deck(c, net, models, v, pname, o, tm))
    return out


def rows(lib: Library, decks: list[runner.Deck], results: list[dict]) -> list[Row]:
    v = view(lib)
    out = []
    for d, res in zip(decks, results):
        c, pin = d.info["cell"], d.info["pin"]
        p = c.pins[pin]
        got = {"rise_capacitance": abs(res["q_rise"]) / v.vdd * 1e12,
               "fall_capacitance": abs(res["q_fall"]) / v.vdd * 1e12}
        got["capacitance"] = (got["rise_capacitance"] + got["fall_capacitance"]) / 2
        for entry, val in got.items():
            lib_val = getattr(p, entry)
            if lib_val is None:
                raise runner.HarnessError(f"{c.name} pin {pin}: no {entry} written")
            out.append(Row("pin_capacitance", entry, c.name, f"pin {pin}", d.title.split(" capacitance ")[1],
                           lib_val, val, tol_for("capacitance", val)))
    return out


def submit(pool, lib: Library, nets: list[CellNetlist], models, then) -> None:
    ds = decks(lib, nets, models)
    runner.submit(pool, ds, lambda res: then(rows(lib, ds, res)))


def check(lib: Library, nets: list[CellNetlist], models) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models)
