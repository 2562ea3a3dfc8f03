"""Every Liberty entry type of some cells against the independent harness."""
from __future__ import annotations

from ...liberty.read import Library
from ...netlist.schematic import CellNetlist
from . import capacitance, clear, constraint, hidden, input_power, leakage, pulse, recovery, timing
from .rows import Row


def richest(lib: Library, nets: list[CellNetlist]) -> CellNetlist | None:
    """CI's few between entries go on one flop only: the one with the most kinds of
    timing group (every constraint kind, where the library has one), the first in
    order on a tie; None without a flop."""
    return max([n for n in nets if lib.cell(n.cell).ff], default=None,
               key=lambda n: len({t.timing_type for p in lib.cell(n.cell).pins.values() for t in p.timing}))


def submit(pool, lib: Library, nets: list[CellNetlist], models, cin_inv: float, then,
           sample: bool = False) -> None:
    """Delay, transition and internal energy (points between table entries, off
    the grid in both axes and in the last interval; flops' CLK->Q and clear arcs
    also at 4, 16, 64 x Cin(inv_1)), the sense pairing of combinational cells,
    hidden power (flops) and input-pin internal energy (combinational cells),
    both at index_1 midpoints per `when`, pin capacitance, setup/hold,
    recovery/removal and min_pulse_width probes at every entry and between
    entries, and leakage, all into the run's pool; then(rows) once every part
    is in. A sample (CI's check of a committed library) takes fewer timing
    points (4 per combinational arc, the last cell's among them; a flop's middle
    slew at each load multiple), the middle hidden-power and input-power point
    per `when`, the centre entry of every constraint table, and one point
    between entries (beyond the centre) on each constraint table of one flop:
    the one with the most constraint groups."""
    from ...pool import join
    rich = richest(lib, nets)
    few = [rich] if rich is not None else []
    parts = [
        lambda then: timing.submit(pool, lib, nets, models, cin_inv, then=then, sample=sample),
        lambda then: clear.submit(pool, lib, nets, models, cin_inv, then=then, sample=sample),
        lambda then: hidden.submit(pool, lib, nets, models, then=then, sample=sample),
        lambda then: input_power.submit(pool, lib, nets, models, then=then, sample=sample),
        lambda then: capacitance.submit(pool, lib, nets, models, then=then),
        lambda then: constraint.submit(pool, lib, nets, models, then=then,
                                       only=constraint.centre if sample else None),
        lambda then: recovery.submit(pool, lib, nets, models, then=then,
                                     only=constraint.centre if sample else None),
        lambda then: pulse.submit(pool, lib, nets, models, then=then,
                                  only=pulse.centre if sample else None),
        lambda then: leakage.submit(pool, lib, nets, models, then=then),
    ]
    if sample:
        parts += [
            lambda then: constraint.submit(pool, lib, few, models, then=then, only=constraint.sample_between),
            lambda then: recovery.submit(pool, lib, few, models, then=then, only=constraint.sample_between),
            lambda then: pulse.submit(pool, lib, few, models, then=then, only=pulse.sample_between),
        ]
    got = join(len(parts), lambda ps: then([r for p in ps for r in p]))
    for part, g in zip(parts, got):
        part(g)


def check(lib: Library, nets: list[CellNetlist], models, cin_inv: float, sample: bool = False) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models, cin_inv, sample=sample)
