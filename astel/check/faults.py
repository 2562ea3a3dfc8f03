"""Planted faults: copies of a cell netlist with one thing wrong, each to be
caught by a value out of tolerance on its own arc."""
from __future__ import annotations

import re

from ..cells import logic
from ..netlist.schematic import CellNetlist, save


def output_pmos_long(net: CellNetlist, factor: float = 2.0) -> CellNetlist:
    """The PMOS that drives the output, with its channel length multiplied."""
    out = next(iter(logic(net.cell).outputs))
    lines, hits = [], 0
    for line in net.text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "XxMm" and any("pfet" in t for t in tok) and out in tok[1:4:2]:
            line, n = re.subn(r"\bl=([\d.eE+-]+)(u?)",
                              lambda m: f"l={float(m.group(1)) * factor:.6g}{m.group(2)}", line)
            hits += n
        lines.append(line)
    if hits == 0:
        raise ValueError(f"{net.cell}: no PMOS with drain or source on {out} in {net.path}")
    return save(net.cell, "\n".join(lines) + "\n", f"fault_pmos_l{factor:g}x")
