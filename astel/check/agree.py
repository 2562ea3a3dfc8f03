"""ASTEL's table calculator against OpenSTA report_dcalc on a Yosys-mapped design."""
from __future__ import annotations

from pathlib import Path
from string import Template

from ..bounds import DCALC, SDC as SPEC_SDC
from ..fsutil import atomic_write
from ..calc import dcalc, verilog
from ..liberty import read as libread
from . import sta, yosys

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
DESIGN, TOP, SDC_TEMPLATE = CASES / "all_cells.v", "all_cells", CASES / "all_cells.sdc.in"
OUTPUTS = ("y0", "y1", "y2")     # loaded with the spec's output_load_multiples, in order


def all_cells_sdc(liberty: Path, out: Path, **override) -> Path:
    """all_cells.sdc for one library: the spec's clock and transitions, and output
    loads of the spec's multiples of that library's Cin(inv_1.A)."""
    cin = libread.read(liberty).cin_inv()
    mult = SPEC_SDC["output_load_multiples"]
    if len(mult) != len(OUTPUTS):
        raise ValueError(f"spec: {len(mult)} output_load_multiples for {len(OUTPUTS)} outputs of all_cells.v")
    fields = dict(library=Path(liberty).name, cin=f"{cin:.9g}",
                  clock_period=SPEC_SDC["clock_period_ns"],
                  clock_transition=SPEC_SDC["clock_transition_ns"],
                  input_transition=SPEC_SDC["input_transition_ns"],
                  **{f"load_{y}": f"{m * cin:.9g}" for y, m in zip(OUTPUTS, mult)})
    fields.update(override)
    return atomic_write(Path(out), Template(SDC_TEMPLATE.read_text()).substitute(fields))


NO_ASYNC_RESET = "ALL_CELLS_NO_ASYNC_RESET"     # all_cells.v's macro: q4 without its reset
NO_FLOPS = "ALL_CELLS_NO_FLOPS"                 # all_cells.v's macro: the logic alone, inputs for registers


def structural_all_cells(lib: libread.Library, out: Path) -> Path:
    """A design of all_cells.v's ports made of the library's own cells, for a library
    ABC cannot map onto (the gates left out its inverter): every cell once, in
    library order, in one chain from `a`; a gate's first input takes the chain,
    its others b and c in turn; a flop's clock takes clk, its clear rst_n, its
    data the chain. y0 is the chain's end, y1 and y2 the first two cell outputs."""
    lines, chain, outs, n = [], "a", [], 0
    for name, c in lib.cells.items():
        ins = [p for p, x in c.pins.items() if x.direction == "input"]
        q = next(p for p, x in c.pins.items() if x.direction == "output")
        n += 1
        net = f"s{n}"
        ff = c.ff or {}
        conn, side = {}, iter(("b", "c") * len(ins))
        for p in ins:
            if p == ff.get("clocked_on"):
                conn[p] = "clk"
            elif ff.get("clear") and p == ff["clear"].lstrip("!"):
                conn[p] = "rst_n"
            elif chain is not None and (not ff or p == ff.get("next_state")):
                conn[p], chain = chain, None
            else:
                conn[p] = next(side)
        conn[q] = chain = net
        outs.append(net)
        lines.append(f"    {name} u{n} (" + ", ".join(f".{p}({v})" for p, v in conn.items()) + ");")
    if not outs:
        raise ValueError(f"{lib.path}: no cell to build a design from")
    ys = [chain] + (outs + outs)[:2]
    text = ("// Made by astel/check/agree.py structural_all_cells: the library's own cells in one chain.\n"
            "module all_cells (input wire clk, input wire rst_n, input wire a, input wire b, input wire c,\n"
            "              output wire y0, output wire y1, output wire y2);\n"
            f"    wire {', '.join(outs)};\n" + "\n".join(lines) + "\n"
            + "".join(f"    assign {y} = {v};\n" for y, v in zip(OUTPUTS, ys)) + "endmodule\n")
    return atomic_write(Path(out), text)


def has_inverter(lib: libread.Library) -> bool:
    """ABC maps onto a library only with an inverter in it (KIT_NOTES, Yosys)."""
    return any(p.function in ("!A", "(!A)") for c in lib.cells.values() if not c.ff
               for p in c.pins.values() if p.direction == "output")


def map_all_cells(liberty: Path, buffer_cell: str | None, workdir: Path, *, async_reset: bool = True,
              flops: bool = True, structural: bool = False, dont_use=()) -> Path:
    """all_cells.v mapped onto `liberty` by Yosys; the netlist path.

    async_reset=True maps q4 as written, a flop with an asynchronous clear
    (dfrtp_1): a library without such a flop is a one-line YosysError naming
    $_DFF_PN0_. async_reset=False maps the variant where q4 is a plain flop
    (rst_n stays an unused port, so all_cells.sdc serves both), for libraries that
    hold no dfrtp_1. flops=False maps the logic alone, for a library whose
    flops were all left out. structural=True maps a design made of the
    library's own cells (structural_all_cells), for a library that holds no
    inverter, which ABC needs.
    """
    if structural:
        lib = libread.read(liberty)
        design = structural_all_cells(lib, Path(workdir) / "all_cells_chain.v")
        return yosys.map_design(design, liberty, TOP, Path(workdir) / "all_cells_mapped.v",
                                buffer=(buffer_cell, "A", "X") if buffer_cell in lib.cells else None,
                                dont_use=dont_use)
    # insbuf puts the buffer on the port feed-through, so clkbuf_8 is timed too.
    try:
        return yosys.map_design(DESIGN, liberty, TOP, Path(workdir) / "all_cells_mapped.v",
                                buffer=(buffer_cell, "A", "X"), dont_use=dont_use,
                                defines=(NO_FLOPS,) if not flops else
                                () if async_reset else (NO_ASYNC_RESET,))
    except yosys.YosysError as e:
        if async_reset and "$_DFF_PN0_" in str(e):
            raise yosys.YosysError(f"{e}; map_all_cells(..., async_reset=False) maps all_cells.v "
                                   f"without it") from None
        raise


def variant(lib: libread.Library) -> dict:
    """map_all_cells's variant for what a library holds: the logic alone where it
    holds no flop, q4 without its reset where it holds no flop with a clear, the
    library's own cells in a chain where it holds no inverter."""
    ffs = [c.ff for c in lib.cells.values() if c.ff]
    return {"flops": bool(ffs), "async_reset": any("clear" in f for f in ffs),
            "structural": not has_inverter(lib)}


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
    return (pairs, *worst_differences(pairs))


def worst_differences(pairs) -> tuple[float, float]:
    """The largest |delay| and |slew| difference over (sta, astel) pairs (ns)."""
    if not pairs:
        raise ValueError("no arc timed: nothing to compare with report_dcalc")
    return (max(abs(a.delay - b.delay) for a, b in pairs),
            max(abs(a.slew - b.slew) for a, b in pairs))


def disagreements(pairs) -> list:
    """The gate: ASTEL's delay and slew within the DCALC bound of OpenSTA's, arc by arc."""
    return [(a.key, a.delay, b.delay, a.slew, b.slew) for a, b in pairs
            if not (DCALC.ok(b.delay, a.delay) and DCALC.ok(b.slew, a.slew))]
