"""leakage_power per `when` and cell_leakage_power, from DC operating points
(decks/leak_load.sp, decks/leak_op.sp), one state per deck (or deck pair).

The states come from the Liberty under test: each leakage_power group's
`when` gives every input's level and, for a flop, the stored output. A flop's
DC problem has a solution per stored value, so a first deck loads it with a
transient (CLK rises with the flop's next_state at the stored value, CLK
goes to its final level, then the other inputs move) and prints every
internal node at its end; the op deck starts from those values (`.nodeset`).
A combinational cell needs the op deck only. The output must sit at the
value the `when` implies, else a HarnessError names cell and state.

Leakage = VDD x (current out of VPWR + current out of VPB); the n-well (VPB)
carries most of it where the PMOS are off. The ground side (VGND + VNB)
takes the same current: the inputs are gates and the models have no gate
tunnelling. Measured on hd tt (inv_1, nand2_1, clkbuf_8, dfxtp_1, schematic
and extracted) the two sides differ by 1e-17 to 6e-16 A: at most 0.19 % on
the smallest states (nand2_1 !A&!B, 0.018-0.059 pW) and under 0.02 % on
every state above 1 pW. A difference over 1 % + 1e-15 A is an op that did
not converge, and is an error.

gmin: every op runs at GMIN and at GMIN / 1000; if the two differ by more
than 1 % and more than the leakage bound's absolute floor (0.1 fW, the DC
solution's resolution), gmin still matters and the state is a HarnessError ("gmin
matters"), not a row. GMIN is 1e-18 S: at 1e-15 S the smallest hd tt states
move by up to 6 % (nand2_1 !A&!B schematic), while 1e-18 S and 1e-21 S agree
within 0.23 % on every hd tt state (worst nand2_1 !A&!B extracted, 0.018 pW).

Bound: tol_for("leakage") (max(2 %, 0.1 fW), astel/spec.toml): both sides are DC solutions of the
same netlist; on hd tt they agree within 1e-4 on every state above 1 pW and
within 0.6 % on the smallest (nand2_1 !A&!B extracted, 0.018 pW). A factor
of 2 is 50 % off. Two swapped `when`s show only where their values differ by
more than 2 %: most do, but dfxtp_1 !CLK&D&!Q and CLK&D&Q (0.3 % apart) and
!CLK&!D&Q and CLK&!D&!Q (0.8 %) do not.
"""
from __future__ import annotations

import itertools
import re

import numpy as np

from ...liberty.read import Cell, Library
from ...netlist.schematic import CellNetlist, internal_nodes
from . import run as runner
from ...bounds import HELDOUT, LEAKAGE_KCL
from .rows import Row, tol_for
from .view import View, inactive, inputs, nodes, pwl, state_of, value_of, view

GMIN = 1e-18          # S
GMIN_STEP = 1000      # the second op's gmin is GMIN / GMIN_STEP
GMIN_AGREE = 0.01     # relative; beyond it gmin matters
KCL_REL, KCL_ABS = LEAKAGE_KCL    # supply vs ground side of one op (astel/spec.toml [project])
RAMP = 0.05           # ns, loading edges
C_UP, C_FINAL, MOVES, AT, STOP = 0.3, 1.3, 2.3, 3.3, 3.4   # ns, the loading sequence


# --- what the Liberty says -------------------------------------------------------

def outputs(cell: Cell) -> dict[str, str]:
    """Output pin -> function, as written."""
    return {n: p.function for n, p in cell.pins.items()
            if p.direction == "output" and p.function}


def _flop(cell: Cell) -> tuple[str, str, str]:
    """(clock pin, next_state expression, the output that shows the stored value)."""
    ff = cell.ff or {}
    clk, nxt = ff.get("clocked_on"), ff.get("next_state")
    if not clk or not nxt or not re.fullmatch(r"\w+", clk.strip()):
        raise runner.HarnessError(f"{cell.name}: ff group without a single clocked_on pin and "
                                  f"a next_state (clocked_on {clk!r}, next_state {nxt!r})")
    names = ff.get("names") or []
    stored = [o for o, f in outputs(cell).items() if names and f.strip() == names[0]]
    if not stored:
        raise runner.HarnessError(f"{cell.name}: no output whose function is the ff's "
                                  f"state variable {names[:1]}")
    return clk.strip(), nxt, stored[0]


def expected(cell: Cell, when: str) -> tuple[dict[str, int], dict[str, int]]:
    """(input levels, output values) the `when` state implies."""
    st = state_of(when)
    ins = inputs(cell)
    missing = [p for p in ins if p not in st]
    if missing:
        raise runner.HarnessError(f"{cell.name} when {when}: input {missing[0]} has no level")
    levels = {p: st[p] for p in ins}
    if cell.ff:
        _, _, q = _flop(cell)
        if q not in st:
            raise runner.HarnessError(f"{cell.name} when {when}: no stored value of {q}")
        return levels, {q: st[q]}
    return levels, {o: value_of(f, levels) for o, f in outputs(cell).items()}


def loading_levels(cell: Cell, final: dict[str, int], q: int) -> dict[str, int]:
    """Levels of the non-clock inputs while CLK rises: next_state equal to the
    stored value, asynchronous pins off, as few pins away from their final
    level as possible."""
    clk, nxt, _ = _flop(cell)
    off = inactive(cell)
    free = [p for p in inputs(cell) if p != clk and p not in off]
    best = None
    for vals in itertools.product((0, 1), repeat=len(free)):
        lv = {**dict(zip(free, vals)), **off}
        if value_of(nxt, {**lv, clk: 1}) != q:
            continue
        moved = sum(lv[p] != final[p] for p in free)
        if best is None or moved < best[0]:
            best = (moved, lv)
    if best is None:
        raise runner.HarnessError(f"{cell.name}: next_state {nxt} never gives {q}")
    return best[1]


# --- decks -----------------------------------------------------------------------

def _common(v: View, net: CellNetlist, models, title: str, gmin: float) -> dict:
    return dict(title=title, models=models, netlist=net.path, temp=v.temp, vdd=v.vdd,
                nodes=nodes(net.ports), cell=net.cell, gmin=f"{gmin:g}")


def load_deck(cell: Cell, net: CellNetlist, v: View, models, when: str) -> runner.Deck:
    clk, _, qpin = _flop(cell)
    final, outs = expected(cell, when)
    q = outs[qpin]
    lv = loading_levels(cell, final, q)
    src = [f"V{clk} {clk.lower()} 0 " + pwl([(0, 0), (C_UP, 0), (C_UP + RAMP, v.vdd), (C_FINAL, v.vdd),
                                               (C_FINAL + RAMP, final[clk] * v.vdd)])]
    for p, a in lv.items():
        b = final[p]
        src.append(f"V{p} {p.lower()} 0 " + pwl([(0, a * v.vdd), (MOVES, a * v.vdd),
                                                  (MOVES + RAMP, b * v.vdd)]))
    guess = [f"x1.{n}" for n in internal_nodes(net)] + [o.lower() for o in outputs(cell)]
    reads = "\n".join(f".meas tran node{i} FIND v({g}) AT={AT}n" for i, g in enumerate(guess))
    title = f"{cell.name} leakage when {when}: loading {qpin}={q}"
    text = runner.deck_text("leak_load.sp", **_common(v, net, models, title, GMIN),
                            out=qpin, q=q, clk=clk, c_up=C_UP, c_final=C_FINAL, moves=MOVES,
                            at=AT, stop=STOP, clk_final=final[clk],
                            loading=", ".join(f"{p}={x}" for p, x in lv.items()),
                            finals=", ".join(f"{p}={x}" for p, x in final.items() if p != clk),
                            sources="\n".join(src), reads=reads)
    return runner.Deck(title, text, tuple(f"node{i}" for i in range(len(guess))),
                       info=dict(guess=guess, out=qpin.lower(), q=q))


def op_deck(cell: Cell, net: CellNetlist, v: View, models, when: str, gmin: float,
            guess: dict[str, float] | None) -> runner.Deck:
    levels, outs = expected(cell, when)
    src = [f"V{p} {p.lower()} 0 {x * v.vdd:.6g}" for p, x in levels.items()]
    if guess:
        nodeset = ".nodeset " + " ".join(f"v({n})={x:.6g}" for n, x in guess.items())
        note = "The stored state comes from the loading deck's node voltages."
    else:
        nodeset, note = "", "No stored state: no starting guess."
    out = next(iter(outs))
    title = f"{cell.name} leakage when {when} gmin={gmin:g}"
    text = runner.deck_text("leak_op.sp", **_common(v, net, models, title, gmin),
                            state=when, sources="\n".join(src), nodeset=nodeset,
                            guess_note=note, out=out.lower())
    return runner.Deck(title, text, ("i(vpwr)", "i(vpb)", "i(vgnd)", "i(vnb)", f"v({out.lower()})"),
                       info=dict(when=when, gmin=gmin, out=out.lower(), want=outs[out]))


# --- results ---------------------------------------------------------------------

def _op_value(deck: runner.Deck, res: dict, v: View) -> dict:
    """Supply and ground side (nW) of one op; the output must sit at its value."""
    out, want = deck.info["out"], deck.info["want"]
    vout = res[f"v({out})"]
    if abs(vout - want * v.vdd) > 0.1 * v.vdd:
        raise runner.HarnessError(f"{deck.title}: {out} sits at {vout:.3f} V, not {want}")
    supply = -(res["i(vpwr)"] + res["i(vpb)"])          # A out of VPWR and VPB
    ground = res["i(vgnd)"] + res["i(vnb)"]             # A into VGND and VNB
    if supply <= 0 or abs(supply - ground) > KCL_REL * supply + KCL_ABS:
        raise runner.HarnessError(f"{deck.title}: supplies give {supply:.4g} A, grounds take "
                                  f"{ground:.4g} A: no converged DC solution")
    return dict(nw=supply * v.vdd * 1e9, ground_nw=ground * v.vdd * 1e9, vout=vout,
                vpb_share=-res["i(vpb)"] / supply)


def _states(lib: Library, nets: list[CellNetlist]) -> list[dict]:
    states = []
    for net in nets:
        c = lib.cell(net.cell)
        if not c.leakage_when:
            raise runner.HarnessError(f"{c.name}: no leakage_power groups to check")
        for when, val in c.leakage_when:
            if not when:
                raise runner.HarnessError(f"{c.name}: a leakage_power group without when")
            states.append(dict(cell=c, net=net, when=when, lib=val, guess=None))
    return states


def submit_measure(pool, lib: Library, nets: list[CellNetlist], models, then) -> None:
    """Per cell and `when` of the Liberty: the direct values (nW) at both gmins;
    a flop's state first from a loading transient, then the DC operating points."""
    v = view(lib)
    states = _states(lib, nets)
    flops = [s for s in states if s["cell"].ff]
    loads = [load_deck(s["cell"], s["net"], v, models, s["when"]) for s in flops]

    def loaded(results):
        for s, deck, res in zip(flops, loads, results):
            g = {n: res[f"node{i}"] for i, n in enumerate(deck.info["guess"])}
            if abs(g[deck.info["out"]] - deck.info["q"] * v.vdd) > 0.1 * v.vdd:
                raise runner.HarnessError(f"{deck.title}: {deck.info['out']} ends at "
                                          f"{g[deck.info['out']]:.3f} V, not {deck.info['q']}")
            s["guess"] = g
        ops = [op_deck(s["cell"], s["net"], v, models, s["when"], g, s["guess"])
               for s in states for g in (GMIN, GMIN / GMIN_STEP)]
        runner.submit(pool, ops, lambda res: then(_values(states, ops, res, v)))
    runner.submit(pool, loads, loaded)


def _values(states: list[dict], ops, res, v) -> list[dict]:
    for i, s in enumerate(states):
        a = _op_value(ops[2 * i], res[2 * i], v)
        b = _op_value(ops[2 * i + 1], res[2 * i + 1], v)
        if abs(a["nw"] - b["nw"]) > max(GMIN_AGREE * abs(b["nw"]), HELDOUT["leakage"].abs):
            raise runner.HarnessError(f"{s['cell'].name} leakage when {s['when']}: gmin matters "
                                      f"({a['nw']*1e3:.4g} pW at {GMIN:g} S, {b['nw']*1e3:.4g} pW "
                                      f"at {GMIN / GMIN_STEP:g} S)")
        s.update(direct=a["nw"], small_gmin=b["nw"], ground=a["ground_nw"], vout=a["vout"],
                 vpb_share=a["vpb_share"])
    return states


def measure(lib: Library, nets: list[CellNetlist], models) -> list[dict]:
    from ...pool import sync
    return sync(submit_measure, lib, nets, models)


def rows_of(states: list[dict]) -> list[Row]:
    """One leakage_power row per `when` and one cell_leakage_power row per cell."""
    rows = []
    for name in dict.fromkeys(s["cell"].name for s in states):
        mine = [s for s in states if s["cell"].name == name]
        c = mine[0]["cell"]
        for s in mine:
            rows.append(Row("leakage", "leakage_power", c.name, f"when {s['when']}",
                            f"DC, gmin {GMIN:g} S", s["lib"], s["direct"],
                            tol_for("leakage", s["direct"])))
        if c.leakage is None:
            raise runner.HarnessError(f"{c.name}: no cell_leakage_power to check")
        mean = float(np.mean([s["direct"] for s in mine]))
        rows.append(Row("leakage", "cell_leakage_power", c.name, "cell",
                        f"mean of {len(mine)} when states", c.leakage, mean,
                        tol_for("leakage", mean)))
    return rows


def submit(pool, lib: Library, nets: list[CellNetlist], models, then) -> None:
    submit_measure(pool, lib, nets, models, lambda states: then(rows_of(states)))


def check(lib: Library, nets: list[CellNetlist], models) -> list[Row]:
    """Rows for every leakage_power group and cell_leakage_power of `nets`' cells in `lib`."""
    return rows_of(measure(lib, nets, models))


# --- beside the kit --------------------------------------------------------------

def _key(when: str | None) -> frozenset:
    return frozenset(state_of(when).items()) if when else frozenset()


def kit_table(ours: Library, kit: Library | None, rows: list[Row]) -> list[str]:
    """Markdown: per cell and state, ASTEL's leakage_power, the harness's and the
    kit's shipped value (pW; none where the kit ships no table), and the ratio."""
    direct = {(r.cell, _key(r.arc[len("when "):])): r.direct for r in rows
              if r.cls == "leakage" and r.entry == "leakage_power"}
    cells = sorted({r.cell for r in rows if r.cls == "leakage"})
    out = ["| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |",
           "|---|---|---:|---:|---:|---:|"]
    fmt = lambda x: "-" if x is None else f"{x * 1e3:.4g}"
    for name in cells:
        c = ours.cell(name)
        shipped = {_key(w): val for w, val in kit.cell(name).leakage_when} \
            if kit is not None and name in kit.cells else {}
        for when, val in c.leakage_when:
            kit_val = shipped.get(_key(when))
            ratio = f"{val / kit_val:.3g}" if kit_val else "-"
            out.append(f"| {name.split('__')[-1]} | {when} | {fmt(val)} | "
                       f"{fmt(direct.get((name, _key(when))))} | {fmt(kit_val)} | {ratio} |")
        kit_cell = kit.cells.get(name) if kit is not None else None
        out.append(f"| {name.split('__')[-1]} | cell_leakage_power | {fmt(c.leakage)} | "
                   f"{fmt(next((r.direct for r in rows if r.cell == name and r.entry == 'cell_leakage_power'), None))} | "
                   f"{fmt(kit_cell.leakage if kit_cell else None)} | "
                   f"{(f'{c.leakage / kit_cell.leakage:.3g}' if kit_cell and kit_cell.leakage else '-')} |")
    return out
