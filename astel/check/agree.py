"""ASTEL's table calculator against OpenSTA report_dcalc on a Yosys-mapped design.

How the arcs pair, a pin with two timing groups included (files cited are
OpenSTA's source, github.com/The-OpenROAD-Project/OpenSTA; the behaviour
checked on the installed OpenSTA 3.1.0). OpenSTA makes one timing arc set,
and one graph edge, per Liberty timing group
(liberty/LibertyBuilder.cc, makeCombinationalArcs), its arcs by the group's
timing_sense: positive_unate rise->rise and fall->fall, negative_unate
rise->fall and fall->rise, each looked up in that group's own cell_<out edge>
and <out edge>_transition tables. A pin written as the kit writes xor2_1 A,
B and mux2i_1 S (a positive_unate and a negative_unate group, no `when`) is
two edges from the pin to the output. report_dcalc -from -to walks every graph
edge between the two pins and prints, per edge, `Arc sense: <the group's
timing_sense>` (liberty/TimingArc.cc: TimingArcSet::sense is the group's
attribute), then every arc of it (dcalc/DelayCalc.tcl, report_dcalc_cmd and
report_edge_dcalc): both groups, four arcs, rise->rise and fall->fall from the
positive group, rise->fall and fall->rise from the negative one, each with its
own Delay and Slew (seen on OpenSTA 3.1.0, which prints the negative_unate
edge first for sky130 hd xor2_1 A->X). The output pin's slew per edge is the
largest over all arcs into it, both groups' included.

ASTEL's calculator takes each group on its own the same way
(astel/calc/dcalc.py, _edge_pairs), so for such a pin each of the four
(input edge, output edge) pairs comes from exactly one group on each side.
pair() pairs records by (instance, from pin, to pin, input edge, output edge)
and fails where the pairing is not one to one: an arc edge on one side only
(missing on either side), a key twice on one side (two groups giving one pin
the same edges, e.g. groups split by `when`, which report_dcalc does not name),
or a record whose timing_sense differs between the sides or does not fit its
edges.
"""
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
# The three-gate design: o21ai_1, xor2_1 and mux2i_1 instantiated by name
# (sky130 hd's in the file), a little RTL around them; same outputs as all_cells.v.
GATES3, GATES3_TOP, GATES3_SDC = CASES / "gates3.v", "gates3", CASES / "gates3.sdc.in"
GATES3_CELLS = ("o21ai_1", "xor2_1", "mux2i_1")
GATES3_PREFIX = "sky130_fd_sc_hd__"     # the cell prefix gates3.v is written with
GATES3_NO_RTL = "GATES3_NO_RTL"         # gates3.v's macro: the three cells alone


def _sdc(template: Path, design: str, liberty: Path, out: Path, **override) -> Path:
    cin = libread.read(liberty).cin_inv()
    mult = SPEC_SDC["output_load_multiples"]
    if len(mult) != len(OUTPUTS):
        raise ValueError(f"spec: {len(mult)} output_load_multiples for {len(OUTPUTS)} outputs of {design}")
    fields = dict(library=Path(liberty).name, cin=f"{cin:.9g}",
                  clock_period=SPEC_SDC["clock_period_ns"],
                  clock_transition=SPEC_SDC["clock_transition_ns"],
                  input_transition=SPEC_SDC["input_transition_ns"],
                  **{f"load_{y}": f"{m * cin:.9g}" for y, m in zip(OUTPUTS, mult)})
    fields.update(override)
    return atomic_write(Path(out), Template(template.read_text()).substitute(fields))


def all_cells_sdc(liberty: Path, out: Path, **override) -> Path:
    """all_cells.sdc for one library: the spec's clock and transitions, and output
    loads of the spec's multiples of that library's Cin(inv_1.A)."""
    return _sdc(SDC_TEMPLATE, DESIGN.name, liberty, out, **override)


def gates3_sdc(liberty: Path, out: Path, **override) -> Path:
    """gates3.sdc for one library: the spec's clock period and input transition
    (a virtual clock), output loads as all_cells_sdc's."""
    return _sdc(GATES3_SDC, GATES3.name, liberty, out, **override)


def gates3_missing(lib: libread.Library) -> list[str]:
    """Which of o21ai_1, xor2_1, mux2i_1 the library does not hold (by name suffix)."""
    return [c for c in GATES3_CELLS if not any(n.endswith(f"__{c}") for n in lib.cells)]


def gates3_design(lib: libread.Library, out: Path) -> Path:
    """gates3.v with the library's own names for the three cells: one prefix
    before `__<cell>` for all three (sky130_fd_sc_hd__ leaves it as written)."""
    missing = gates3_missing(lib)
    if missing:
        raise ValueError(f"{lib.path}: no {', '.join(missing)} cell for {GATES3.name}")
    prefixes = {n[: -len(c)] for c in GATES3_CELLS for n in lib.cells if n.endswith(f"__{c}")}
    if len(prefixes) != 1:
        raise ValueError(f"{lib.path}: {GATES3.name}'s cells under {len(prefixes)} prefixes "
                         f"({', '.join(sorted(prefixes))}); one is needed")
    (prefix,) = prefixes
    return atomic_write(Path(out), GATES3.read_text().replace(GATES3_PREFIX, prefix))


def map_gates3(liberty: Path, workdir: Path, *, rtl: bool | None = None) -> Path:
    """gates3.v mapped onto `liberty` by Yosys; the netlist path. rtl=None keeps the
    RTL where the library holds an inverter (ABC needs one) and leaves it out
    (GATES3_NO_RTL) where it does not; a library without a buffer is mapped
    with ABC's older mapper (yosys.OLD_MAPPER)."""
    lib = libread.read(liberty)
    if rtl is None:
        rtl = has_inverter(lib)
    design = gates3_design(lib, Path(workdir) / "gates3.v")
    return yosys.map_design(design, liberty, GATES3_TOP, Path(workdir) / "gates3_mapped.v",
                            defines=() if rtl else (GATES3_NO_RTL,),
                            abc_script=None if has_buffer(lib) else yosys.OLD_MAPPER)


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


def has_buffer(lib: libread.Library) -> bool:
    """A cell whose output is its one input: ABC's default mapper needs one (yosys.OLD_MAPPER)."""
    for c in lib.cells.values():
        ins = [p for p, x in c.pins.items() if x.direction == "input"]
        if not c.ff and len(ins) == 1 and any(
                x.direction == "output" and (x.function or "").strip("() ") == ins[0]
                for x in c.pins.values()):
            return True
    return False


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
    inverter, which ABC needs. A library without a buffer (no buffer_cell to
    insert) is mapped with ABC's older mapper (yosys.OLD_MAPPER).
    """
    lib = libread.read(liberty)
    abc = None if has_buffer(lib) else yosys.OLD_MAPPER
    if structural:
        design = structural_all_cells(lib, Path(workdir) / "all_cells_chain.v")
        return yosys.map_design(design, liberty, TOP, Path(workdir) / "all_cells_mapped.v",
                                buffer=(buffer_cell, "A", "X") if buffer_cell in lib.cells else None,
                                dont_use=dont_use, abc_script=abc)
    # insbuf puts the buffer on the port feed-through, so clkbuf_8 is timed too.
    try:
        return yosys.map_design(DESIGN, liberty, TOP, Path(workdir) / "all_cells_mapped.v",
                                buffer=(buffer_cell, "A", "X") if buffer_cell else None,
                                dont_use=dont_use, abc_script=abc,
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


def compare(liberty: Path, netlist_path: Path, sdc: Path, top: str = TOP):
    """(pairs of (sta, astel) records, worst delay diff, worst slew diff); same arcs asserted."""
    lib = libread.read(liberty)
    nl = verilog.read(netlist_path)
    ref = sta.run_dcalc(liberty, netlist_path, top, sdc, sta.delay_arcs(nl, lib))
    ours = dcalc.compute(nl, lib, dcalc.read_sdc(sdc, nl.ports))
    pairs = pair(ref, ours)
    return (pairs, *worst_differences(pairs))


# The edges an arc set of each timing_sense makes (LibertyBuilder, makeCombinationalArcs).
_SENSE_EDGES = {"positive_unate": lambda i, o: i == o, "negative_unate": lambda i, o: i != o}


def pair(ref, ours) -> list:
    """(sta, astel) record pairs, one per arc edge, keyed by (instance, from pin,
    to pin, input edge, output edge) (module docstring). An AssertionError where
    the pairing is not one to one or the timing_sense of a pair does not agree."""
    def index(records, side):
        out, twice = {}, []
        for r in records:
            if r.key in out:
                twice.append(r.key)
            out[r.key] = r
        if twice:
            raise AssertionError(f"{side}: {len(twice)} arc edge(s) given twice, first {twice[0]}: "
                                 f"two timing groups of one pin make the same edges, "
                                 f"which report_dcalc does not tell apart")
        return out
    a, b = index(ref, "report_dcalc"), index(ours, "astel dcalc")
    only_ref, only_ours = sorted(set(a) - set(b)), sorted(set(b) - set(a))
    if only_ref or only_ours:
        raise AssertionError(f"arc sets differ: {len(only_ref)} arc edge(s) only in report_dcalc "
                             f"{only_ref[:4]}, {len(only_ours)} arc edge(s) only in astel dcalc {only_ours[:4]}")
    bad = []
    for k in sorted(a):
        x, y = a[k].sense, b[k].sense
        fits = [_SENSE_EDGES[s](k[3], k[4]) for s in (x, y) if s in _SENSE_EDGES]
        if (x and y and x != y) or not all(fits):
            bad.append((k, x, y))
    if bad:
        raise AssertionError(f"{len(bad)} arc edge(s) whose timing_sense differs between report_dcalc "
                             f"and astel dcalc or does not fit the edges, first {bad[0]}")
    return [(a[k], b[k]) for k in sorted(a)]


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
