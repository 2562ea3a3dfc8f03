"""Input-pin internal energy of combinational cells (no `ff`): `internal_power
()` groups under an input pin without related_pin, 1-D rise_power /
fall_power over the pin's own transition, each for a side state in which the
pin's edges leave the output still (decks/input_power.sp).

Convention (the one hidden.py states for flops): the `when` gives every
other input's level; a pin it does not name sits low, so a group without
`when` is the all-low state. Those levels are DC sources; the pin rises at
T0 and falls a settle time later. The output is loaded with the first load
of its delay table (its first timing group from the pin, else its first)
and must not move: past the slew thresholds toward the other rail from the
level it holds at the first edge (its min and max until everything has
settled), or not at a rail then, is an error naming cell, pin and when: the
state the Liberty states is not one that leaves the output still.

Energy per edge: VDD x the charge VPWR and VPB deliver from the edge's start
until the next edge's start, everything settled by then; nothing is taken
off (no output moves, no C V^2/2 to add back); the pin's own source is not a
supply and is not counted. Rising edge -> rise_power, falling -> fall_power.
Checked at transitions the table never saw: the geometric midpoints of
index_1 (a sample: the middle one per group). Bound: the energy bound,
max(5 %, 1 fJ), row class input_energy.

Coverage (row class input_states): every state the written function leaves
the output still in needs exactly one group of the pin (coverage()).

Independent of characterisation (astel/arcs/): its own deck, stimulus and
measures, the state read from the written `when`; the written function only
lists the still states a pin needs a group for.
"""
from __future__ import annotations

import itertools

from ...calc.table import lookup
from ...liberty.read import Cell, InternalPower, Library, Timing
from ...netlist.schematic import CellNetlist
from . import run as runner
from .hidden import ENTRIES, edge_energies, groups, held, when_text
from .rows import Row, tol_for
from .timing import RELTOL, T0, delay_table, maxstep_ps, off_grid, settle_ns
from .view import View, inputs, nodes, pwl, state_of, value_of, view

CLASS = "input_energy"
COVERAGE = "input_states"      # a group for every still state: whole counts, equal within 0.5


def state(c: Cell, pin: str, g: InternalPower) -> dict[str, int]:
    """Every other input's level in the group's state: the `when`'s, a pin it
    does not name low."""
    st = state_of(g.when) if g.when else {}
    others = [p for p in inputs(c) if p != pin]
    if pin in st:
        raise runner.HarnessError(f"{c.name} pin {pin} when {g.when}: the when names the toggling pin")
    extra = sorted(set(st) - set(others))
    if extra:
        raise runner.HarnessError(f"{c.name} pin {pin} when {g.when}: {extra[0]} is not another input")
    return {p: st.get(p, 0) for p in others}


def output(c: Cell) -> str:
    outs = [n for n, p in c.pins.items() if p.direction == "output"]
    if len(outs) != 1:
        raise runner.HarnessError(f"{c.name}: the input-power check loads one output, "
                                  f"the cell has {outs or 'none'}")
    return outs[0]


def out_group(c: Cell, pin: str) -> Timing:
    """The output's timing group whose first load loads the output: its first
    group from `pin`, else its first."""
    ts = c.pins[output(c)].timing
    if not ts:
        raise runner.HarnessError(f"{c.name}: output {output(c)} has no timing group to take a load from")
    return next((t for t in ts if t.related_pin == pin), ts[0])


def points(c: Cell, pin: str, g: InternalPower) -> list[float]:
    t = next((g.tables[k] for k in ENTRIES if k in g.tables), None)
    if t is None or t.values.ndim != 1 or t.index_1 is None:
        raise runner.HarnessError(f"{c.name} pin {pin} when {when_text(g)}: no 1-D rise_power/fall_power")
    return [float(s) for s in off_grid(t.index_1)]


def deck(c: Cell, net: CellNetlist, models, v: View, pin: str, g: InternalPower,
         slew: float) -> runner.Deck:
    st = state(c, pin, g)
    out = output(c)
    tm = out_group(c, pin)
    load = float(delay_table(tm).index_2[0])
    ramp = v.ramp_ns(slew)
    where = f"{c.name} pin {pin} when {when_text(g)}"
    settle = settle_ns(ramp, tm, slew, load, where)
    t1 = T0
    t3 = t1 + settle
    t5 = t3 + settle
    stop = t5 + 0.05
    src = [f"V{pin} {pin.lower()} 0 " + pwl([(0, 0), (t1, 0), (t1 + ramp, v.vdd), (t3, v.vdd),
                                              (t3 + ramp, 0)])]
    src += [f"V{p} {p.lower()} 0 {x * v.vdd:.6g}" for p, x in st.items()]
    levels = ", ".join(f"{p}={x}" for p, x in st.items()) or "no other inputs"
    title = f"{where} input power slew={slew:.4g}ns"
    text = runner.deck_text(
        "input_power.sp", title=title, cell=net.cell, pin=pin, state=when_text(g), levels=levels,
        out=out, out_node=out.lower(), load=load, t1=t1, t3=t3, t5=t5, stop=stop, ramp=ramp,
        slew=slew, models=models, netlist=net.path, temp=v.temp, reltol=RELTOL, vdd=v.vdd,
        sources="\n".join(src), nodes=nodes(net.ports), maxstep=maxstep_ps(ramp))
    return runner.Deck(title, text, ("out_at", "out_min", "out_max", "q_up_vpwr", "q_up_vpb",
                                     "q_dn_vpwr", "q_dn_vpb"),
                       info=dict(cell=c, pin=pin, group=g, slew=slew, out=out, load=load))


def measured(d: runner.Deck, res: dict, v: View) -> dict[str, float]:
    """rise_power and fall_power (pJ); the output must hold its level through both edges."""
    high = int(res["out_at"] > v.vdd / 2)
    if not held(v, high, res["out_at"], res["out_min"], res["out_max"]):
        c, g = d.info["cell"], d.info["group"]
        raise runner.HarnessError(
            f"{c.name} pin {d.info['pin']} when {when_text(g)}: {d.info['out']} moved "
            f"({res['out_at']:.3f} V at the first edge, {res['out_min']:.3f} to "
            f"{res['out_max']:.3f} V after): not a state that leaves the output still ({d.title})")
    return edge_energies(res, v)


def decks(lib: Library, nets: list[CellNetlist], models, sample: bool = False) -> list[runner.Deck]:
    """Every index_1 midpoint of every group of every combinational cell; a sample:
    the middle one per group (per when)."""
    v = view(lib)
    out = []
    for net in nets:
        c = lib.cell(net.cell)
        if c.ff:
            continue
        for pin, g in groups(c):
            pts = points(c, pin, g)
            if sample:
                pts = [pts[len(pts) // 2]]
            out += [deck(c, net, models, v, pin, g, s) for s in pts]
    return out


def rows(lib: Library, decks: list[runner.Deck], results: list[dict]) -> list[Row]:
    v = view(lib)
    out = []
    for d, res in zip(decks, results):
        c, pin, g, s = (d.info[k] for k in ("cell", "pin", "group", "slew"))
        got = measured(d, res, v)
        for entry in ENTRIES:
            if entry not in g.tables:
                continue
            val = lookup(g.tables[entry], s, 0.0, f"{c.name} pin {pin} {entry}")
            out.append(Row(CLASS, entry, c.name, f"{pin} when {when_text(g)}",
                           f"{s:.4g} ns", val, got[entry], tol_for("energy", got[entry]), at=(s,)))
    return out


def still_states(c: Cell, pin: str) -> list[dict[str, int]]:
    """Every side state (each other input's level, pins in the cell's order, 0
    before 1) in which `pin` leaves the output as it is: from the written
    function, through view.value_of."""
    out_pin = output(c)
    f = c.pins[out_pin].function
    if not f:
        raise runner.HarnessError(f"{c.name} {out_pin}: no function to find {pin}'s still states")
    others = [p for p in inputs(c) if p != pin]
    return [side for levels in itertools.product((0, 1), repeat=len(others))
            for side in [dict(zip(others, levels))]
            if value_of(f, {**side, pin: 0}) == value_of(f, {**side, pin: 1})]


def coverage(lib: Library, nets: list[CellNetlist]) -> list[Row]:
    """Per input pin of each combinational cell and each state the function
    leaves the output still in: the number of the pin's groups for that state
    beside the one it needs (row class input_states, entry when). A missing
    group fails, and so does one written twice; a group for a state that
    moves the output stops its deck (an error naming it)."""
    out = []
    for net in nets:
        c = lib.cell(net.cell)
        if c.ff:
            continue
        for pin in inputs(c):
            written = [state(c, pin, g) for p, g in groups(c) if p == pin]
            for side in still_states(c, pin):
                text = "&".join(p if x else f"!{p}" for p, x in side.items())
                out.append(Row(COVERAGE, "when", c.name, f"pin {pin}", f"when {text}",
                               float(sum(w == side for w in written)), 1.0, 0.5))
    return out


def submit(pool, lib: Library, nets: list[CellNetlist], models, then, sample: bool = False) -> None:
    ds = decks(lib, nets, models, sample)
    covered = coverage(lib, nets)
    runner.submit(pool, ds, lambda res: then(rows(lib, ds, res) + covered))


def check(lib: Library, nets: list[CellNetlist], models, sample: bool = False) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models, sample=sample)
