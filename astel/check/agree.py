"""ASTEL's table calculator against OpenSTA report_dcalc on a Yosys-mapped design."""
from __future__ import annotations

from pathlib import Path

from ..calc import dcalc, verilog
from ..liberty import read as libread
from . import sta, yosys

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
DESIGN, TOP, SDC = CASES / "spine.v", "spine", CASES / "spine.sdc"
REL, ABS = 0.01, 0.0005          # agreement: max(1 %, 0.5 ps), in ns


def map_spine(liberty: Path, buffer_cell: str, workdir: Path) -> Path:
    # insbuf puts the buffer on the port feed-through, so clkbuf_8 is timed too.
    return yosys.map_design(DESIGN, liberty, TOP, Path(workdir) / "spine_mapped.v",
                            buffer=(buffer_cell, "A", "X"))


def compare(liberty: Path, netlist_path: Path, sdc: Path):
    """(pairs of (sta, astel) records, worst delay diff, worst slew diff); same arcs asserted."""
    lib = libread.read(liberty)
    nl = verilog.read(netlist_path)
    ref = {r.key: r for r in sta.run_dcalc(liberty, netlist_path, TOP, sdc,
                                           sta.delay_arcs(nl, lib))}
    ours = {r.key: r for r in dcalc.compute(nl, lib, dcalc.read_sdc(sdc, nl.ports))}
    if set(ref) != set(ours):
        raise AssertionError(f"arc sets differ: {sorted(set(ref) ^ set(ours))[:4]}")
    pairs = [(ref[k], ours[k]) for k in sorted(ref)]
    wd = max(abs(a.delay - b.delay) for a, b in pairs)
    ws = max(abs(a.slew - b.slew) for a, b in pairs)
    return pairs, wd, ws


def disagreements(pairs) -> list:
    return [(a.key, a.delay, b.delay, a.slew, b.slew) for a, b in pairs
            if abs(a.delay - b.delay) > max(REL * abs(a.delay), ABS)
            or abs(a.slew - b.slew) > max(REL * abs(a.slew), ABS)]
