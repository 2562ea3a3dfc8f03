"""Every Liberty entry type of some cells against the independent harness."""
from __future__ import annotations

from ...liberty.read import Library
from ...netlist.schematic import CellNetlist
from . import capacitance, constraint, leakage, timing
from .rows import Row


def check(lib: Library, nets: list[CellNetlist], models, cin_inv: float) -> list[Row]:
    """Delay, transition and internal energy (held-out points; flops at 4, 16,
    64 x Cin(inv_1)), pin capacitance, setup/hold probes and leakage."""
    return (timing.check(lib, nets, models, cin_inv)
            + capacitance.check(lib, nets, models)
            + constraint.check(lib, nets, models)
            + leakage.check(lib, nets, models))
