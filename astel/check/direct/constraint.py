"""setup_rising and hold_rising, probed around the written value
(decks/setup_hold.sp: one deck per table entry and per point between
entries, one flop per offset).

Between entries (one point inside every cell of the table, view.cell_positions)
the written value is the table read as a timing tool reads it (written_at:
bilinear in the transitions) and judged as at an entry: a table right at its
entries but wrong between them (a coarse grid over a bent constraint) costs
the cell as surely as a wrong entry.

Criterion, read from the Liberty under test: its `violation_delay_degrade_pct`
(the kit's 10 %): with D's edge at the offset, Q must cross 50 % toward the
captured value by CLK(50 %) + (1 + degrade) x the CLK->Q delay with D settled
long before, and end on that value. Offsets are D(50 %) to CLK(50 %): before
the edge for setup, after it for hold; passing grows with the offset.

The written value plus MARGIN must pass and minus MARGIN must fail. MARGIN
is 10 ps: ASTEL bisects to under 0.5 ps, and the harness's own boundary sat
on the written value or one probe (5 ps) later on every dfxtp_1 entry of
both netlists at tt (reports/characterization.md). A factor of 2 or setup written as
hold moves a value by 30 ps or more; swapped rise and fall tables show on
the entries where the two differ by over 10 ps (17 of 18 at hd tt: one
setup entry has them 6.6 ps apart). Probes sit at
MARGIN/2 steps over +-MARGIN, so the report also gives where the harness's
own boundary lies (to MARGIN/2; beyond the probes it is MARGIN out).
"""
from __future__ import annotations

import numpy as np

from ...calc.table import interp2
from ...liberty.read import Cell, Library, Timing
from ...netlist.schematic import CellNetlist
from . import run as runner
from .rows import MARGIN, Row
from .timing import RELTOL, T0, settle_ns
from .view import View, at_position, cell_positions, inactive, nodes, pwl, view

STEPS = np.arange(-2, 3) / 2         # probe offsets, in MARGIN: -1, -1/2, 0, 1/2, 1
# Max step: 5 ps gave the same verdict on every probe as 0.5 ps (six dfxtp_1
# decks at tt, each 4-8x the CPU); 20 ps moved one boundary by a probe.
MAXSTEP_PS = 5.0
END_FRACTION = 0.9                   # Q ends past 90 % of its rail
KINDS = ("setup_rising", "hold_rising")


def _axes(tab) -> tuple[np.ndarray, np.ndarray]:
    """(related CLK transitions, constrained D transitions) whatever the axis order."""
    if tab.variables[:2] == ("related_pin_transition", "constrained_pin_transition"):
        return tab.index_1, tab.index_2
    if tab.variables[:2] == ("constrained_pin_transition", "related_pin_transition"):
        return tab.index_2, tab.index_1
    raise runner.HarnessError(f"constraint table axes {tab.variables} are not CLK and D transitions")


def written_at(tab, clk_slew: float, pin_slew: float) -> float:
    """The written constraint at (CLK transition, constrained pin transition), as a
    timing tool reads it: bilinear in the transitions between entries
    (calc.table.interp2, OpenSTA's rule), whatever the axis order."""
    if tab.variables[:2] == ("related_pin_transition", "constrained_pin_transition"):
        return interp2(tab.index_1, tab.index_2, tab.values, clk_slew, pin_slew)
    if tab.variables[:2] == ("constrained_pin_transition", "related_pin_transition"):
        return interp2(tab.index_1, tab.index_2, tab.values, pin_slew, clk_slew)
    raise runner.HarnessError(f"constraint table axes {tab.variables} are not CLK and pin transitions")


def point_of(tab, x1: float, x2: float) -> tuple[float, float, float, bool]:
    """(CLK transition, pin transition, written value, between entries?) at index
    positions x1 on the CLK axis and x2 on the pin's (view.at_position): an
    entry's own value where both are integers, else the table read between."""
    cs, ds = _axes(tab)
    clk_slew, pin_slew = at_position(cs, x1), at_position(ds, x2)
    if float(x1).is_integer() and float(x2).is_integer():
        i, j = int(x1), int(x2)
        value = float(tab.values[i, j] if tab.variables[0] == "related_pin_transition"
                      else tab.values[j, i])
        return clk_slew, pin_slew, value, False
    return clk_slew, pin_slew, written_at(tab, clk_slew, pin_slew), True


def positions(tab) -> list[tuple[float, float]]:
    """Every entry, then one point inside every cell (view.cell_positions)."""
    cs, ds = _axes(tab)
    return [(float(i), float(j)) for i in range(len(cs)) for j in range(len(ds))] + \
        cell_positions(len(cs), len(ds))


def _deck(c: Cell, net: CellNetlist, models, v: View, tm: Timing, clkq: Timing, pin: str,
          table: str, i: float, j: float, load: float) -> runner.Deck:
    tab = tm.tables[table]
    clk_slew, d_slew, value, between = point_of(tab, i, j)
    degrade = tm.degrade_pct
    if degrade is None:
        raise runner.HarnessError(f"{c.name} {pin} {tm.timing_type}: no violation_delay_degrade_pct "
                                  f"to take the criterion from")
    setup = tm.timing_type == "setup_rising"
    rising = table == "rise_constraint"
    # setup: D moves d0 -> d1 (its constrained edge) before the clock, d1 is captured;
    # hold: D sits at d1 (captured), its constrained edge d1 -> d0 comes after the clock
    d1 = (1 if rising else 0) if setup else (0 if rising else 1)
    d0 = 1 - d1
    r, rd = v.ramp_ns(clk_slew), v.ramp_ns(d_slew)
    high = settle_ns(r, clkq, clk_slew, load, f"{c.name} CLK->Q")
    offs = probe_offsets(value)
    gap = 1.5 + 2 * r + rd
    c0 = T0
    e1 = c0 + high + r + 0.2                  # D -> d1, long before c1
    c1 = e1 + rd + gap
    e2 = c1 + high + r + 0.2                  # D -> d0, long before c2
    c2 = e2 + rd + gap
    e3 = c2 + high + r + 0.2                  # clock low again; hold probes go to d1 here
    pre = gap + max(0.0, offs.max()) + max(0.0, -offs.min()) + rd
    c3 = e3 + pre
    c3m = c3 + r / 2
    tend = c3 + r + max(0.0, offs.max()) + rd + high
    stop = tend + 0.05
    clk_wave = [(0, 0)]
    for a in (c0, c1, c2):
        clk_wave += [(a, 0), (a + r, v.vdd), (a + high, v.vdd), (a + high + r, 0)]
    clk_wave += [(c3, 0), (c3 + r, v.vdd)]
    ff = c.ff or {}
    clk, d = ff["clocked_on"], ff["next_state"]
    lv = lambda x: x * v.vdd
    insts, probes = [], []
    qname = c.pins[[n for n, p in c.pins.items() if p.direction == "output"][0]].name
    port_nodes = nodes(net.ports).split()
    qedge = "RISE" if d1 else "FALL"
    for k, off in enumerate(offs):
        wave = [(0, lv(d0)), (e1, lv(d0)), (e1 + rd, lv(d1)), (e2, lv(d1)), (e2 + rd, lv(d0))]
        if setup:
            t = c3m - off - rd / 2            # d0 -> d1 with its 50 % at c3m - off
            wave += [(t, lv(d0)), (t + rd, lv(d1))]
        else:
            t = c3m + off - rd / 2            # d1 -> d0 with its 50 % at c3m + off
            wave += [(e3, lv(d0)), (e3 + rd, lv(d1)), (t, lv(d1)), (t + rd, lv(d0))]
        here = [f"d_{k}" if n == d.lower() else f"q_{k}" if n == qname.lower() else n
                for n in port_nodes]
        insts += [f"V{d}_{k} d_{k} 0 " + pwl(wave), f"X{k} {' '.join(here)} {net.cell}",
                  f"CL{k} q_{k} 0 {load:.6g}p"]
        probes += [f".meas tran tq_{k} WHEN v(q_{k})={v.v50 * v.vdd:.6g} TD={c3:.6g}n {qedge}=1",
                   f".meas tran ve_{k} FIND v(q_{k}) AT={tend:.6g}n"]
    title = (f"{c.name} {pin} {tm.timing_type} {table} clk_slew={clk_slew:.4g}ns "
             f"d_slew={d_slew:.4g}ns value={value:.4g}ns")
    text = runner.deck_text(
        "setup_hold.sp", title=title, cell=net.cell, kind=tm.timing_type, d=d, clk=clk,
        clkn=clk.lower(), q=qname, edge="rise" if rising else "fall", nprobe=len(offs),
        value=value, c0=c0, c1=c1, c2=c2, c3=c3, c3m=c3m, ramp=r, rd=rd, clk_slew=clk_slew,
        d_slew=d_slew, d1v="VDD" if d1 else "0 V", push=1 + degrade / 100,
        end_pct=f"{END_FRACTION * 100:g}", tend=tend, models=models, netlist=net.path,
        temp=v.temp, reltol=RELTOL, vdd=v.vdd, clk_pwl=pwl(clk_wave),
        held="\n".join(f"V{p} {p.lower()} 0 {x * v.vdd:.6g}" for p, x in inactive(c).items()),
        instances="\n".join(insts), stop=stop, maxstep=MAXSTEP_PS,
        v50=v.v50 * v.vdd, qedge=qedge, probes="\n".join(probes))
    return runner.Deck(title, text, ("dref",), cost=3.0 * len(offs),
                       optional=tuple(f"{x}_{k}" for k in range(len(offs)) for x in ("tq", "ve")),
                       info=dict(cell=c, pin=pin, tm=tm, table=table, value=value, offs=offs,
                                 d1=d1, c3m=c3m, push=1 + degrade / 100,
                                 point=f"CLK {clk_slew:.4g} ns, D {d_slew:.4g} ns"
                                 + (" (between entries)" if between else "")))


def probe_offsets(value: float) -> np.ndarray:
    return value + STEPS * MARGIN


def passes(deck: runner.Deck, res: dict, v: View) -> np.ndarray:
    i = deck.info
    limit = i["c3m"] * 1e-9 + i["push"] * res["dref"]
    out = []
    for k in range(len(i["offs"])):
        tq, ve = res.get(f"tq_{k}"), res.get(f"ve_{k}")
        on_time = tq is not None and tq <= limit
        end = ve is not None and (ve / v.vdd > END_FRACTION if i["d1"] else ve / v.vdd < 1 - END_FRACTION)
        out.append(bool(on_time and end))
    return np.array(out)


def flop_groups(lib: Library, nets: list[CellNetlist], kinds):
    """(net, cell, pin, timing group) of every flop timing group of one of `kinds`."""
    for net in nets:
        c = lib.cell(net.cell)
        if not c.ff:
            continue
        for pin, p in c.pins.items():
            for tm in p.timing:
                if tm.timing_type in kinds:
                    yield net, c, pin, tm


def decks(lib: Library, nets: list[CellNetlist], models, only=None) -> list[runner.Deck]:
    """One deck per setup/hold table entry and per point between entries
    (positions); `only(kind, table, i, j)` picks some (i, j: index positions on the
    CLK and D axes, integers at entries)."""
    v = view(lib)
    out = []
    for net, c, pin, tm in flop_groups(lib, nets, KINDS):
        clkq = next(t for p in c.pins.values() for t in p.timing if t.timing_type == "rising_edge")
        load = float(clkq.tables["cell_rise"].index_2[0])
        for table in ("rise_constraint", "fall_constraint"):
            out += [_deck(c, net, models, v, tm, clkq, pin, table, i, j, load)
                    for i, j in positions(tm.tables[table])
                    if only is None or only(tm.timing_type, table, i, j)]
    return out


def rows(lib: Library, decks: list[runner.Deck], results: list[dict], judge=None) -> list[Row]:
    """A row per probed entry; `judge(deck, results, view)` gives the pass per probe
    (this module's `passes`; recovery/removal bring their own)."""
    v = view(lib)
    out = []
    for d, res in zip(decks, results):
        i = d.info
        ok = (judge or passes)(d, res, v)
        out.append(Row(i["tm"].timing_type, i["table"], i["cell"].name, f"{i['pin']} vs CLK",
                       i["point"], i["value"], boundary(i["offs"], ok), MARGIN, verdict(ok)))
    return out


def centre(kind, table, i, j) -> bool:
    """A sample's choice: the middle entry of every 3x3 table."""
    return (i, j) == (1, 1)


SAMPLE_BETWEEN = cell_positions(3, 3)[-1]      # (1 + 1/3, 1 + 2/3): inside cell (1, 1)


def sample_between(kind, table, i, j) -> bool:
    """CI's few between entries: the point inside the cell beyond the middle entry
    (the last cell of a 3x3 table)."""
    return (i, j) == SAMPLE_BETWEEN


def at_entry(kind, table, i, j) -> bool:
    return float(i).is_integer() and float(j).is_integer()


def between(kind, table, i, j) -> bool:
    return not at_entry(kind, table, i, j)


def submit(pool, lib: Library, nets: list[CellNetlist], models, then, only=None) -> None:
    ds = decks(lib, nets, models, only)
    runner.submit(pool, ds, lambda res: then(rows(lib, ds, res)))


def check(lib: Library, nets: list[CellNetlist], models, only=None) -> list[Row]:
    """Rows for every setup/hold table entry and point between entries; `only(kind,
    table, i, j)` picks some."""
    from ...pool import sync
    return sync(submit, lib, nets, models, only=only)


def verdict(ok: np.ndarray) -> bool:
    """The gate: the probe at the written value + MARGIN passes, the one at - MARGIN fails."""
    minus, plus = int(np.argmin(np.abs(STEPS + 1))), int(np.argmin(np.abs(STEPS - 1)))
    return bool(ok[plus] and not ok[minus])


def boundary(offs: np.ndarray, ok: np.ndarray) -> float:
    """The harness's own boundary: the smallest probe from which every larger one
    passes; a step beyond the probes where there is none."""
    step = float(offs[1] - offs[0])
    good = [k for k in range(len(ok)) if ok[k:].all()]
    if not good:
        return float(offs[-1] + step)
    if good[0] == 0:
        return float(offs[0] - step)      # passes even at -MARGIN: at least a step early
    return float(offs[good[0]])
