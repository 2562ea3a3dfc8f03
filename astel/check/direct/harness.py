"""Every Liberty entry type of some cells against the independent harness."""
from __future__ import annotations

from ...liberty.read import Library
from ...netlist.schematic import CellNetlist
from . import capacitance, clear, constraint, hidden, leakage, pulse, recovery, timing
from .rows import Row


def submit(pool, lib: Library, nets: list[CellNetlist], models, cin_inv: float, then,
           sample: bool = False) -> None:
    """Delay, transition and internal energy (held-out points; flops' CLK->Q and
    clear arcs at 4, 16, 64 x Cin(inv_1)), hidden power (index_1 midpoints, per
    `when`), pin capacitance, setup/hold, recovery/removal and min_pulse_width
    probes, and leakage, all into the run's pool; then(rows) once every part is
    in. A sample (CI's check of a committed library) takes fewer timing points
    (a flop's middle slew at each load), the middle hidden-power point per
    `when`, and the centre entry of every constraint table."""
    from ...pool import join
    parts = [
        lambda then: timing.submit(pool, lib, nets, models, cin_inv, then=then, sample=sample),
        lambda then: clear.submit(pool, lib, nets, models, cin_inv, then=then, sample=sample),
        lambda then: hidden.submit(pool, lib, nets, models, then=then, sample=sample),
        lambda then: capacitance.submit(pool, lib, nets, models, then=then),
        lambda then: constraint.submit(pool, lib, nets, models, then=then,
                                       only=constraint.centre if sample else None),
        lambda then: recovery.submit(pool, lib, nets, models, then=then,
                                     only=constraint.centre if sample else None),
        lambda then: pulse.submit(pool, lib, nets, models, then=then,
                                  only=pulse.centre if sample else None),
        lambda then: leakage.submit(pool, lib, nets, models, then=then),
    ]
    got = join(len(parts), lambda ps: then([r for p in ps for r in p]))
    for part, g in zip(parts, got):
        part(g)


def check(lib: Library, nets: list[CellNetlist], models, cin_inv: float, sample: bool = False) -> list[Row]:
    from ...pool import sync
    return sync(submit, lib, nets, models, cin_inv, sample=sample)
