"""The calculator on the three-gate design (tests/cases/gates3.v): o21ai_1, xor2_1
and mux2i_1 instantiated by name, a little RTL around them that Yosys/ABC maps
onto the library, every input pin of the three on a timed path and the outputs
loaded with the spec's multiples of Cin(inv_1.A). OpenSTA's report_dcalc and
ASTEL's calculator must pair one to one, arc edge by arc edge, and agree within
the spec's dcalc bound (astel/bounds.py DCALC), the non-unate pins (xor2_1 A and
B, mux2i_1 S: a positive_unate and a negative_unate timing group each, as the kit
writes them) included. How the two groups pair: astel/check/agree.py's docstring.

Libraries: a nokit Liberty written here (the three cells shaped as the kit
writes them, with an inverter and a nand2 for the RTL; every table's corners
different, each group's tables its own), and every committed sample
(samples/*.lib) that holds the three cells. OpenSTA and Yosys must be on PATH;
no ngspice.
"""
from __future__ import annotations

import dataclasses
import re
import shutil
import tomllib
import warnings
from pathlib import Path

import numpy as np
import pytest

from libtext import HEADER

from astel.bounds import DCALC
from astel.calc import dcalc, verilog
from astel.check import agree, sta
from astel.check import spec as sc
from astel.liberty import read as libread

ROOT = Path(__file__).parents[1]
SAMPLES = sorted((ROOT / "samples").glob("*.lib"))
SPEC = tomllib.load(open(ROOT / "tests" / "fixtures" / "SPEC.toml", "rb"))

# --- the nokit Liberty ----------------------------------------------------------------

PREFIX = "nokit__"
SLEWS = (0.01, 0.1, 0.6)          # ns; index_1 (input_net_transition)
LOADS = (0.001, 0.02, 0.12)       # pF; index_2; y2's 64 x Cin lies beyond the last
# cell: (output pin, function, {input pin: (rise, fall) capacitance pF}, [(related pin, timing_sense)])
CELLS = {
    "inv_1": ("Y", "!A", {"A": (0.00231, 0.00225)}, [("A", "negative_unate")]),
    "nand2_1": ("Y", "!(A&B)", {"A": (0.00238, 0.00231), "B": (0.00242, 0.00236)},
                [("A", "negative_unate"), ("B", "negative_unate")]),
    "xor2_1": ("X", "(A&!B)|(!A&B)", {"A": (0.00452, 0.00431), "B": (0.00417, 0.00402)},
               [("A", "positive_unate"), ("A", "negative_unate"),
                ("B", "positive_unate"), ("B", "negative_unate")]),
    "o21ai_1": ("Y", "(!A1&!B1)|(!A2&!B1)",
                {"A1": (0.00239, 0.00228), "A2": (0.00236, 0.00233), "B1": (0.00241, 0.00229)},
                [("A1", "negative_unate"), ("A2", "negative_unate"), ("B1", "negative_unate")]),
    "mux2i_1": ("Y", "(!A0&!S)|(!A1&S)",
                {"A0": (0.00221, 0.00215), "A1": (0.00226, 0.00218), "S": (0.00349, 0.00337)},
                [("A0", "negative_unate"), ("A1", "negative_unate"),
                 ("S", "positive_unate"), ("S", "negative_unate")]),
}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# The planted groups: xor2_1 A's negative_unate cell_fall, whose rise->fall delay
# is large (the relative bound governs), and B's, kept small (the absolute one).
LARGE = ("xor2_1", "A", "negative_unate", "cell_fall")
SMALL = ("xor2_1", "B", "negative_unate", "cell_fall")


def _values(n: int, table: str) -> np.ndarray:
    """Table n of the library: a + b s + r c + q s c + 0.05 s^2 (slew s ns, load c pF),
    each table its own coefficients, so no two corners and no two groups agree."""
    s, c = np.meshgrid(SLEWS, LOADS, indexing="ij")
    if table.endswith("transition"):
        a, b, r, q = 0.008 + 0.0013 * n, 0.62 + 0.011 * n, 7.1 + 0.23 * n, 0.9 + 0.07 * n
    else:
        a, b, r, q = 0.031 + 0.0027 * n, 0.34 + 0.019 * n, 4.2 + 0.17 * n, 0.6 + 0.05 * n
    return a + b * s + r * c + q * s * c + 0.05 * s * s


def _small(n: int) -> np.ndarray:
    s, c = np.meshgrid(SLEWS, LOADS, indexing="ij")
    return 0.003 + 1e-5 * n + 0.05 * s + 0.31 * c + 0.2 * s * c


def nokit_tables() -> dict:
    """{(cell, related pin, timing_sense, table): values} of the nokit library."""
    out, n = {}, 0
    for cell, (_, _, _, groups) in CELLS.items():
        for rel, sense in groups:
            for t in TABLES:
                key = (cell, rel, sense, t)
                out[key] = _small(n) if key == SMALL else _values(n, t)
                n += 1
    return out


def _rows(v) -> str:
    return ", ".join('"' + ", ".join(f"{x:.9g}" for x in r) + '"' for r in v)


def nokit_liberty(change=None, drop=()) -> str:
    """The nokit Liberty; change: {(cell, pin, sense, table): f(values)} planted on
    a copy of the tables; drop: (cell, pin, sense) timing groups left out."""
    tabs = nokit_tables()
    for k, f in (change or {}).items():
        tabs[k] = f(tabs[k].copy())
    text = HEADER + ("  lu_table_template (slew_load) {\n"
                     "    variable_1 : input_net_transition;\n"
                     "    variable_2 : total_output_net_capacitance;\n"
                     f'    index_1 ("{", ".join(map(str, SLEWS))}");\n'
                     f'    index_2 ("{", ".join(map(str, LOADS))}");\n  }}\n')
    for cell, (out, func, caps, groups) in CELLS.items():
        text += f'  cell ("{PREFIX}{cell}") {{\n    area : {3.75 * (1 + len(caps)):.4g};\n'
        for p, (cr, cf) in caps.items():
            text += (f'    pin ("{p}") {{\n      direction : input;\n'
                     f"      capacitance : {(cr + cf) / 2:.6g};\n"
                     f"      rise_capacitance : {cr:.6g};\n      fall_capacitance : {cf:.6g};\n    }}\n")
        text += f'    pin ("{out}") {{\n      direction : output;\n      function : "{func}";\n'
        for rel, sense in groups:
            if (cell, rel, sense) in drop:
                continue
            text += (f'      timing () {{\n        related_pin : "{rel}";\n'
                     f"        timing_sense : {sense};\n        timing_type : combinational;\n")
            for t in TABLES:
                text += f"        {t} (slew_load) {{\n          values ({_rows(tabs[(cell, rel, sense, t)])});\n        }}\n"
            text += "      }\n"
        text += "    }\n  }\n"
    return text + "}\n"


# --- fixtures -------------------------------------------------------------------------

@dataclasses.dataclass
class Setup:
    liberty: Path
    mapped: Path
    sdc: Path
    netlist: verilog.Netlist


def _setup(liberty: Path, work: Path, rtl: bool | None = None) -> Setup:
    mapped = agree.map_gates3(liberty, work, rtl=rtl)
    return Setup(liberty, mapped, agree.gates3_sdc(liberty, work / "gates3.sdc"), verilog.read(mapped))


@pytest.fixture(scope="module")
def nokit(tmp_path_factory) -> Setup:
    work = tmp_path_factory.mktemp("gates3_nokit")
    lib = work / "nokit.lib"
    lib.write_text(nokit_liberty())
    return _setup(lib, work)


@pytest.fixture(scope="module")
def nokit_ref(nokit) -> list:
    """report_dcalc's records on the nokit library, every arc of the design."""
    lib = libread.read(nokit.liberty)
    return sta.run_dcalc(nokit.liberty, nokit.mapped, agree.GATES3_TOP, nokit.sdc,
                         sta.delay_arcs(nokit.netlist, lib))


def _ours(s: Setup, liberty_text: str | None, tmp_path: Path) -> list:
    """ASTEL's calculator on the mapped design, reading `liberty_text` (the setup's
    own Liberty when None)."""
    path = s.liberty
    if liberty_text is not None:
        path = tmp_path / "astel_side.lib"
        path.write_text(liberty_text)
    return dcalc.compute(s.netlist, libread.read(path), dcalc.read_sdc(s.sdc, s.netlist.ports))


# --- what each arc edge set must be, by hand ---------------------------------------------

EDGES = [(i, o) for i in ("rise", "fall") for o in ("rise", "fall")]
SENSE_OF = {True: "positive_unate", False: "negative_unate"}


def expected_edges(netlist, lib) -> set:
    """(instance, from pin, to pin, from edge, to edge, sense) of every arc edge:
    per timing group, positive_unate the same edges, negative_unate the opposite."""
    out = set()
    for inst in netlist.instances:
        cell = lib.cell(inst.cell)
        for pin in cell.pins.values():
            for t in pin.timing:
                for i, o in EDGES:
                    if SENSE_OF[i == o] == t.timing_sense:
                        out.add((inst.name, t.related_pin, pin.name, i, o, t.timing_sense))
    return out


def check_agreement(s: Setup):
    """The whole check on one setup: the three cells mapped as written, every
    input pin of theirs timed, the arc edges by hand on both sides, the senses,
    loads and input slews the same, and no arc edge outside the bound."""
    assert shutil.which("sta") and shutil.which("yosys"), "sta and yosys must be on PATH"
    lib = libread.read(s.liberty)
    assert sta.read_check([s.liberty]) == []
    three = {i.name: i for i in s.netlist.instances if i.name in ("u_xor", "u_mux", "u_oai")}
    assert {k: i.cell.split("__")[-1] for k, i in three.items()} == \
        {"u_xor": "xor2_1", "u_mux": "mux2i_1", "u_oai": "o21ai_1"}
    for i in three.values():          # every input pin of the three on a timed path
        ins = [p for p, x in lib.cell(i.cell).pins.items() if x.direction == "input"]
        assert all(i.pins.get(p) and i.pins[p] not in s.netlist.constants for p in ins), i
    pairs, _, _ = agree.compare(s.liberty, s.mapped, s.sdc, top=agree.GATES3_TOP)
    got = {(a.instance, a.from_pin, a.to_pin, a.from_edge, a.to_edge, a.sense) for a, _ in pairs}
    assert got == {(b.instance, b.from_pin, b.to_pin, b.from_edge, b.to_edge, b.sense) for _, b in pairs}
    assert got == expected_edges(s.netlist, lib)
    # xor2_1 A, B and mux2i_1 S: all four edges, two from each group
    for inst, pin in (("u_xor", "A"), ("u_xor", "B"), ("u_mux", "S")):
        mine = sorted((i, o, se) for n, p, _, i, o, se in got if (n, p) == (inst, pin))
        assert mine == [("fall", "fall", "positive_unate"), ("fall", "rise", "negative_unate"),
                        ("rise", "fall", "negative_unate"), ("rise", "rise", "positive_unate")]
    assert sum(n in three for n, *_ in got) == 8 + 8 + 6
    for a, b in pairs:
        assert a.load == pytest.approx(b.load, abs=1e-6), a.key
        assert a.in_slew == pytest.approx(b.in_slew, abs=1e-6), a.key
    bad = agree.disagreements(pairs)
    assert bad == [], f"{len(bad)} arc edges off, first {bad[0]}"
    return pairs


# --- the nokit library ----------------------------------------------------------------------

def test_nokit_liberty_is_as_the_kit_writes_the_three():
    """Every table's corners differ, no two tables agree, and the non-unate pins
    hold a positive_unate and a negative_unate group without `when`."""
    tabs = nokit_tables()
    assert all(len(set(np.round(v, 9).ravel())) == v.size for v in tabs.values())
    assert len({tuple(np.round(v, 9).ravel()) for v in tabs.values()}) == len(tabs)
    lib = libread.parse(nokit_liberty(), "nokit")
    for cell, pin in (("xor2_1", "A"), ("xor2_1", "B"), ("mux2i_1", "S")):
        c = lib.cell(PREFIX + cell)
        ts = [t for p in c.pins.values() for t in p.timing if t.related_pin == pin]
        assert sorted(t.timing_sense for t in ts) == ["negative_unate", "positive_unate"]
        assert all(t.when is None for t in ts)


def test_gates3_sdc_follows_the_spec(nokit):
    cin = libread.read(nokit.liberty).cin_inv()
    assert cin == pytest.approx((0.00231 + 0.00225) / 2)
    assert sc.sdc(SPEC, nokit.sdc, cin, agree.OUTPUTS) == []


def test_gates3_maps_the_rtl_with_the_library(nokit):
    """Yosys maps the RTL (nand2 and inverters) onto the library beside the three."""
    cells = sorted(i.cell for i in nokit.netlist.instances)
    assert cells == sorted(PREFIX + c for c in ("inv_1", "inv_1", "nand2_1", "xor2_1", "mux2i_1", "o21ai_1"))


def test_dcalc_agrees_with_report_dcalc_on_every_arc(nokit):
    pairs = check_agreement(nokit)
    assert len(pairs) == 2 * 2 + 2 * 2 + 8 + 8 + 6      # two inverters, nand2, the three


def test_gates3_without_its_rtl_agrees(tmp_path):
    """The variant for a library without an inverter (GATES3_NO_RTL): the three
    cells alone, ports in the RTL's place, every arc edge paired and agreeing."""
    lib = tmp_path / "nokit.lib"
    lib.write_text(nokit_liberty())
    s = _setup(lib, tmp_path, rtl=False)
    assert sorted(i.cell for i in s.netlist.instances) == sorted(PREFIX + c for c in agree.GATES3_CELLS)
    assert len(check_agreement(s)) == 8 + 8 + 6


# Plants on ASTEL's side only: (table, scale or shift, which bound governs).
# Just past the bound each way fails that one arc edge; just inside passes.
PLANTS = {f"{kind}-{side}-{where}": (key, kind, sign, f)
          for kind, key in (("relative", LARGE), ("absolute", SMALL))
          for side, sign in (("high", 1), ("low", -1))
          for where, f in (("past", 1.02), ("inside", 0.98))}


@pytest.mark.parametrize("case", sorted(PLANTS))
def test_planted_negative_group_fails_alone(nokit, nokit_ref, case, tmp_path):
    """One non-unate pin's negative_unate group's cell_fall changed in the Liberty
    ASTEL reads (OpenSTA reads the original): relative cases scale the table by
    1 +- f x rel (a large delay: the relative bound governs), absolute ones shift
    it by +- f x abs (a small delay: the absolute bound governs). Bilinear lookup
    carries either change to the interpolated delay unchanged, and cell_fall
    feeds no slew, so only that group's rise->fall arc edge moves."""
    key, kind, sign, f = PLANTS[case]
    pin = key[1]
    arc = ("u_xor", pin, "X", "rise", "fall")
    (ref,) = [r for r in nokit_ref if r.key == arc]
    assert ref.sense == "negative_unate"
    if kind == "relative":
        assert DCALC.rel * ref.delay > 1.1 * DCALC.abs, ref.delay
        change = {key: lambda v: v * (1 + sign * f * DCALC.rel)}
    else:
        assert DCALC.rel * ref.delay < DCALC.abs / 1.1, ref.delay
        change = {key: lambda v: v + sign * f * DCALC.abs}
    pairs = agree.pair(nokit_ref, _ours(nokit, nokit_liberty(change), tmp_path))
    (planted,) = [(a, b) for a, b in pairs if a.key == arc]
    assert np.sign(planted[1].delay - planted[0].delay) == sign
    bad = [k for k, *_ in agree.disagreements(pairs)]
    assert bad == ([arc] if f > 1 else [])


@pytest.mark.parametrize("side", ["astel", "report_dcalc"])
@pytest.mark.parametrize("group", [("xor2_1", "A", "negative_unate"), ("mux2i_1", "S", "positive_unate")])
def test_an_arc_missing_on_either_side_fails(nokit, nokit_ref, side, group, tmp_path):
    """One non-unate pin's group left out of the Liberty one side reads: its two
    arc edges are on the other side only, and the comparison fails naming them."""
    short = nokit_liberty(drop=(group,))
    inst = {"xor2_1": "u_xor", "mux2i_1": "u_mux"}[group[0]]
    if side == "astel":
        ref, ours = nokit_ref, _ours(nokit, short, tmp_path)
    else:
        lib = tmp_path / "short.lib"
        lib.write_text(short)
        ref = sta.run_dcalc(lib, nokit.mapped, agree.GATES3_TOP, nokit.sdc,
                            sta.delay_arcs(nokit.netlist, libread.read(lib)))
        ours = _ours(nokit, None, tmp_path)
    only = "only in report_dcalc" if side == "astel" else "only in astel dcalc"
    with pytest.raises(AssertionError, match=rf"arc sets differ: .*2 arc edge\(s\) {only} "
                                             rf"\[\('{inst}', '{group[1]}'"):
        agree.pair(ref, ours)


def test_pair_refuses_an_arc_edge_twice_on_either_side(nokit, nokit_ref, tmp_path):
    """Two records of one key on one side (two groups of one pin with the same
    edges): the pairing cannot be one to one, an error, never one dropped."""
    ours = _ours(nokit, None, tmp_path)
    agree.pair(nokit_ref, ours)       # as computed, one to one
    for ref, mine, side in ((nokit_ref + nokit_ref[:1], ours, "report_dcalc"),
                            (nokit_ref, ours + ours[-1:], "astel dcalc")):
        with pytest.raises(AssertionError, match=rf"{side}: 1 arc edge\(s\) given twice"):
            agree.pair(ref, mine)


@pytest.mark.parametrize("sense", ["positive_unate", "non_unate"])
@pytest.mark.parametrize("which", ["report_dcalc", "astel"])
def test_pair_refuses_a_sense_that_differs_or_does_not_fit(nokit, nokit_ref, which, sense, tmp_path):
    """A record of xor2_1 A's negative group said, on one side, to come from a
    positive_unate group (the senses differ, and it does not fit rise->fall) or a
    non_unate one (the senses differ, though it fits any edges): an error naming
    the arc edge. Said on both sides, positive_unate still does not fit."""
    ours = _ours(nokit, None, tmp_path)
    arc = ("u_xor", "A", "X", "rise", "fall")

    def flip(recs, to):
        return [dataclasses.replace(r, sense=to) if r.key == arc else r for r in recs]
    ref, mine = (flip(nokit_ref, sense), ours) if which == "report_dcalc" else (nokit_ref, flip(ours, sense))
    with pytest.raises(AssertionError, match=r"1 arc edge\(s\) whose timing_sense .* first \(\('u_xor', 'A'"):
        agree.pair(ref, mine)
    both = (flip(nokit_ref, "positive_unate"), flip(ours, "positive_unate"))
    with pytest.raises(AssertionError, match="does not fit the edges"):
        agree.pair(*both)
    assert len(agree.pair(flip(nokit_ref, "non_unate"), flip(ours, "non_unate"))) == len(nokit_ref)


GARBLE = {
    # (text in u_xor A->X's report, replacement, the error's words)
    "sense-unparsed": ("Arc sense: negative_unate", "Arc sense: negative-unate",
                       "unparsed line 'Arc sense: negative-unate'"),
    "sense-unknown-word": ("Arc sense: positive_unate", "Arc sense: positive_unatex",
                           "unparsed line 'Arc sense: positive_unatex'"),
    "delay-garbled": ("Delay = ", "Delay = x", "unparsed line 'Delay = x"),
    "slew-missing": ("Slew = ", "Slw = ", "without its Slew line"),
}


@pytest.mark.parametrize("case", sorted(GARBLE))
def test_garbled_report_dcalc_on_a_non_unate_arc_fails(nokit, case):
    """A line of xor2_1 A->X's real report_dcalc garbled or lost: a StaError
    naming the arc, never a record fewer."""
    lib = libread.read(nokit.liberty)
    arcs = [a for a in sta.delay_arcs(nokit.netlist, lib) if a[0] == "u_xor" and a[2] == "A"]
    text = sta.dcalc_text(nokit.liberty, nokit.mapped, agree.GATES3_TOP, nokit.sdc, arcs)
    assert len(sta.records(text, arcs)) == 4
    old, new, words = GARBLE[case]
    assert old in text
    with pytest.raises(sta.StaError, match=re.escape(words)) as e:
        sta.records(text.replace(old, new, 1), arcs)
    assert "u_xor/A -> u_xor/X" in str(e.value)


def test_report_dcalc_without_one_group_fails_the_pairing(nokit, nokit_ref, tmp_path):
    """report_dcalc's text for xor2_1 A->X with its second graph edge (timing
    group) cut out: the records parse, and the pairing fails on the two edges
    ASTEL has alone."""
    lib = libread.read(nokit.liberty)
    arcs = sta.delay_arcs(nokit.netlist, lib)
    text = sta.dcalc_text(nokit.liberty, nokit.mapped, agree.GATES3_TOP, nokit.sdc, arcs)
    head = f"{sta.MARK} u_xor A X\n"
    start = text.index(head)
    second = text.index("Library:", text.index("Library:", start) + 1)
    end = text.index(sta.MARK, second)
    cut = text[:second] + text[end:]
    ref = sta.records(cut, arcs)
    assert len(ref) == len(nokit_ref) - 2
    with pytest.raises(AssertionError, match=r"2 arc edge\(s\) only in astel dcalc \[\('u_xor', 'A'"):
        agree.pair(ref, _ours(nokit, None, tmp_path))


# --- the kit's own shapes; a library without a buffer ----------------------------------------

KIT_CELLS = ("inv_1", "nand2_1", "o21ai_1", "xor2_1", "mux2i_1")


def _kit_extract(cells, path: Path) -> Path:
    """The kit's shipped hd tt Liberty cut to `cells` (a work file, never committed)."""
    from astel.kit import Kit
    hd = Kit().library("hd")
    path.write_text(libread.extract_cells(hd.shipped_liberty_text("tt_025C_1v80"),
                                          [hd.cell_name(c) for c in cells], "kit hd tt"))
    return path


@pytest.mark.parametrize("buffer", [True, False], ids=["with_clkbuf_8", "no_buffer"])
def test_dcalc_agrees_on_the_kit_shipped_cells(buffer, tmp_path):
    """The same check on the kit's shipped hd tt tables of the three cells (their
    non-unate pins written as two groups each, without `when`), mapped with ABC's
    default mapper where the library holds a buffer and its older one where not."""
    lib = _kit_extract(KIT_CELLS + (("clkbuf_8",) if buffer else ()), tmp_path / "kit.lib")
    assert agree.has_buffer(libread.read(lib)) is buffer
    s = _setup(lib, tmp_path)
    assert ("map;topo" in s.mapped.with_suffix(".ys").read_text()) is not buffer
    check_agreement(s)


def test_a_library_without_a_buffer_stops_abcs_default_mapper(tmp_path):
    """Yosys's default ABC script on a library without a buffer: ABC dies (status
    B, SIGSEGV) and map_design says so in one line naming design and library,
    with the way out; the older mapper maps the same design (test above)."""
    from astel.check import yosys
    lib = _kit_extract(KIT_CELLS, tmp_path / "kit.lib")
    design = agree.gates3_design(libread.read(lib), tmp_path / "gates3.v")
    with pytest.raises(yosys.YosysError) as e:
        yosys.map_design(design, lib, agree.GATES3_TOP, tmp_path / "m.v")
    msg = str(e.value)
    assert "status B" in msg and "without a buffer cell" in msg and "kit.lib" in msg and "\n" not in msg
    with pytest.raises(yosys.YosysError, match="is not"):
        yosys.map_design(design, lib, agree.GATES3_TOP, tmp_path / "m.v", abc_script='map"; exec')


def test_all_cells_maps_a_library_without_a_buffer(tmp_path):
    """all_cells.v's logic on the same buffer-less library (what an ASTEL library
    of inv_1, nand2_1 and the three gates is): mapped with the older mapper, no
    buffer inserted, and the calculator agrees on every arc."""
    lib = _kit_extract(KIT_CELLS, tmp_path / "kit.lib")
    v = agree.variant(libread.read(lib))
    assert v == {"flops": False, "async_reset": False, "structural": False}
    m = agree.map_all_cells(lib, None, tmp_path, **v)
    assert "map;topo" in m.with_suffix(".ys").read_text() and "insbuf" not in m.with_suffix(".ys").read_text()
    pairs, _, _ = agree.compare(lib, m, agree.all_cells_sdc(lib, tmp_path / "all_cells.sdc"))
    assert len(pairs) == 8 and agree.disagreements(pairs) == []


def test_abc_refusing_a_library_says_why(tmp_path):
    """A library of two cell classes (inv_1 and nand2_1): ABC refuses it under
    either mapper, and the one-line error carries ABC's own reason."""
    from astel.check import yosys
    lib = _kit_extract(("inv_1", "nand2_1"), tmp_path / "two.lib")
    for script in (None, yosys.OLD_MAPPER):
        with pytest.raises(yosys.YosysError) as e:
            yosys.map_design(agree.DESIGN, lib, agree.TOP, tmp_path / "m.v",
                             defines=(agree.NO_FLOPS,), abc_script=script)
        msg = str(e.value)
        assert "(ABC: Library with only 2 cell classes cannot be used.)" in msg and "two.lib" in msg
        assert "\n" not in msg


def test_gates3_design_names_what_a_library_lacks(tmp_path):
    lib = libread.parse(nokit_liberty(drop=()), "nokit")
    del lib.cells[PREFIX + "mux2i_1"]
    assert agree.gates3_missing(lib) == ["mux2i_1"]
    with pytest.raises(ValueError, match="no mux2i_1 cell for gates3.v"):
        agree.gates3_design(lib, tmp_path / "g.v")


# --- the committed samples --------------------------------------------------------------------

@pytest.mark.parametrize("path", SAMPLES, ids=lambda p: p.name)
def test_sample_gates3_agrees(path, tmp_path):
    """Each committed sample that holds the three cells: the whole check above.
    A sample without one of them (not built, or left out by the gates) cannot
    be given gates3.v: it says which, by name, in a warning, and
    test_some_library_holds_the_three_cells fails if no library holds them."""
    missing = agree.gates3_missing(libread.read(path))
    if missing:
        warnings.warn(f"{path.name}: no {', '.join(missing)}; gates3 not timed on it")
        return
    check_agreement(_setup(path, tmp_path))


def test_some_library_holds_the_three_cells():
    """The check runs on at least one library holding the three cells: the nokit
    one (test_dcalc_agrees_with_report_dcalc_on_every_arc) and each sample that
    holds them; the samples that lack some are listed, with what they lack."""
    libs = {"nokit": libread.parse(nokit_liberty(), "nokit")} | {p.name: libread.read(p) for p in SAMPLES}
    missing = {n: agree.gates3_missing(lib) for n, lib in libs.items()}
    lacking = {n: m for n, m in missing.items() if m}
    if lacking:
        warnings.warn("libraries without the three cells: "
                      + "; ".join(f"{n} lacks {', '.join(m)}" for n, m in sorted(lacking.items())))
    assert [n for n, m in missing.items() if not m], "no library holds o21ai_1, xor2_1 and mux2i_1"
