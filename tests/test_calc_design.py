"""The calculator on the all-cells design: Yosys maps all_cells.v, OpenSTA times every arc with
report_dcalc, and astel's own dcalc must agree arc by arc, dfrtp_1's clear arc
(RESET_B->Q) included.

The Liberty is a 6-cell extract of the kit's shipped hd tt library, cut at run
time (shipped text is never committed). Every helper takes the Liberty path, so
the same checks run on ASTEL's own written Liberty.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from astel.calc import dcalc, table, verilog
from astel.check import sta, yosys
from astel.kit import Kit
from astel.liberty import read as libread

from astel.check.agree import DESIGN, TOP, compare, disagreements, map_all_cells, all_cells_sdc, variant

CELLS = ("inv_1", "nand2_1", "clkbuf_8", "dfxtp_1", "dfxtp_4", "dfrtp_1")
MAPPED = {"inv_1", "nand2_1", "clkbuf_8", "dfxtp_1", "dfrtp_1"}    # dfxtp_4: see below
# Arcs on all_cells.v: 4 inv_1 + 5 nand2_1 (2 arcs each) + 5 flops' CLK->Q + 1 clkbuf_8
# = 20 arcs of 2 edges, and the clear arc RESET_B->Q of one edge (fall).
ARCS = 41
ARCS_NO_RESET = 40      # the variant without q4's reset: no clear arc

# SDC variants of the spec's all_cells.sdc (fields overridden, then text changed): the
# default times the flops off a propagated clock; "ideal" uses set_clock_transition;
# "extreme" pushes input slews (rst_n's too) and one load beyond the table grids so
# extrapolation is checked too; "preset_clear" lets the clear arc's slew (2 ns on
# RESET_B) into Q's, as OpenSTA does only with sta_preset_clear_arcs_enabled.
PRESET_CLEAR_ON = "set sta_preset_clear_arcs_enabled 1\n"
SDC_VARIANTS = {
    "propagated": ({}, lambda s: s),
    "ideal_clock": ({}, lambda s: s.replace("set_propagated_clock [all_clocks]",
                                            "set_clock_transition 0.03 [all_clocks]")),
    "ideal_zero": ({}, lambda s: s.replace("set_propagated_clock [all_clocks]", "")),
    "extreme": ({"input_transition": 2.0, "load_y1": 0.3}, lambda s: s),
    "preset_clear": ({"input_transition": 2.0}, lambda s: s + PRESET_CLEAR_ON),
}


@pytest.fixture(scope="module")
def hd():
    return Kit().library("hd")


def _extract(hd, cells, path: Path) -> Path:
    text = hd.shipped_liberty_text("tt_025C_1v80")
    path.write_text(libread.extract_cells(text, [hd.cell_name(c) for c in cells],
                                          str(hd.shipped_liberty("tt_025C_1v80"))))
    return path


@pytest.fixture(scope="module")
def liberty(hd, tmp_path_factory) -> Path:
    """6-cell extract of the shipped hd tt Liberty."""
    return _extract(hd, CELLS, tmp_path_factory.mktemp("lib") / "all_cells_hd_tt.lib")


@pytest.fixture(scope="module")
def liberty_no_dfrtp(hd, tmp_path_factory) -> Path:
    """The extract without dfrtp_1 (and dfxtp_4), as ASTEL's older libraries are."""
    return _extract(hd, CELLS[:4], tmp_path_factory.mktemp("lib4") / "all_cells_hd_tt_4.lib")


@pytest.fixture(scope="module")
def liberty_dfrtp_only(hd, tmp_path_factory) -> Path:
    """A library whose only flop is dfrtp_1, as hdll is (it has no dfxtp)."""
    return _extract(hd, ("inv_1", "nand2_1", "clkbuf_8", "dfrtp_1"),
                    tmp_path_factory.mktemp("libr") / "all_cells_hd_tt_dfrtp.lib")


@pytest.fixture(scope="module")
def mapped(liberty, hd, tmp_path_factory) -> Path:
    return map_all_cells(liberty, hd.cell_name("clkbuf_8"), tmp_path_factory.mktemp("map"))


def _sdc(liberty, tmp_path, variant):
    fields, edit = SDC_VARIANTS[variant]
    sdc = all_cells_sdc(liberty, tmp_path / f"all_cells_{variant}.sdc", **fields)
    sdc.write_text(edit(sdc.read_text()))
    return sdc


def test_sta_reads_extract_clean(liberty):
    assert sta.read_check([liberty]) == []


def test_read_check_sees_a_bad_liberty(liberty, tmp_path):
    # Guards the check above against passing vacuously.
    bad = tmp_path / "bad.lib"
    bad.write_text(liberty.read_text().replace('direction : "input";', 'direction : "inptu";', 1))
    lines = sta.read_check([bad])
    assert lines and all("bad.lib" in l for l in lines)


def test_mapped_netlist_uses_the_cells(mapped, hd):
    nl = verilog.read(mapped)
    used = {i.cell for i in nl.instances}
    assert used == {hd.cell_name(c) for c in MAPPED}
    assert sum(i.cell == hd.cell_name("dfxtp_1") for i in nl.instances) == 4
    (rst,) = [i for i in nl.instances if i.cell == hd.cell_name("dfrtp_1")]
    assert rst.pins["RESET_B"] == nl.net("rst_n")


def test_dfflibmap_takes_the_smaller_plain_flop(liberty, hd, tmp_path):
    """dfxtp_1 and dfxtp_4 both match $_DFF_P_ with the same pin count; Yosys
    dfflibmap then keeps the smaller area, dfxtp_1. With dfxtp_1 kept out,
    dfxtp_4 maps and is timed like the others."""
    lib = libread.read(liberty)
    assert lib.cell(hd.cell_name("dfxtp_1")).area < lib.cell(hd.cell_name("dfxtp_4")).area
    m4 = map_all_cells(liberty, hd.cell_name("clkbuf_8"), tmp_path, dont_use=(hd.cell_name("dfxtp_1"),))
    cells = [i.cell for i in verilog.read(m4).instances]
    assert cells.count(hd.cell_name("dfxtp_4")) == 4 and hd.cell_name("dfxtp_1") not in cells
    pairs, _, _ = compare(liberty, m4, _sdc(liberty, tmp_path, "propagated"))
    assert len(pairs) == ARCS and disagreements(pairs) == []


@pytest.mark.parametrize("variant", sorted(SDC_VARIANTS))
def test_dcalc_agrees_with_report_dcalc(liberty, mapped, tmp_path, variant):
    pairs, wd, ws = compare(liberty, mapped, _sdc(liberty, tmp_path, variant))
    assert len(pairs) == ARCS
    bad = disagreements(pairs)
    assert not bad, f"{variant}: {len(bad)} arcs off, first {bad[0]}"
    # The loads and input slews OpenSTA used are ours too (to its printed 6 digits).
    for a, b in pairs:
        assert a.load == pytest.approx(b.load, abs=1e-6), a.key
        assert a.in_slew == pytest.approx(b.in_slew, abs=1e-6), a.key


def test_clear_arc_is_one_edge_and_compared(liberty, mapped, hd, tmp_path):
    """RESET_B->Q: positive_unate with cell_fall only, so OpenSTA makes the one
    arc RESET_B fall -> Q fall; both sides list it, at rst_n's input slew."""
    pairs, _, _ = compare(liberty, mapped, _sdc(liberty, tmp_path, "propagated"))
    clear = [(a, b) for a, b in pairs if a.from_pin == "RESET_B"]
    assert [(a.cell, a.to_pin, a.from_edge, a.to_edge) for a, _ in clear] == \
        [(hd.cell_name("dfrtp_1"), "Q", "fall", "fall")]
    a, b = clear[0]
    assert a.in_slew == b.in_slew == pytest.approx(0.05)        # the spec's input transition
    assert a.delay > 0 and disagreements([(a, b)]) == []


def test_clear_arc_slew_reaches_q_only_when_enabled(liberty, mapped, tmp_path):
    """Q's fall slew at q4's load: CLK->Q's alone by default (OpenSTA leaves
    preset/clear arcs out), the larger clear slew once enabled. Both sides agree
    in both modes (test above); here the two modes must differ, or that
    agreement would prove nothing about the clear arc."""
    nl = verilog.read(mapped)
    q4 = next(i for i in nl.instances if "RESET_B" in i.pins)
    loads = {i.name: p for i in nl.instances for p, n in i.pins.items()
             if n == q4.pins["Q"] and i is not q4}

    def slews(variant):
        pairs, _, _ = compare(liberty, mapped, _sdc(liberty, tmp_path, variant))
        into = {a.in_slew for a, _ in pairs if a.from_edge == "fall"
                and loads.get(a.instance) == a.from_pin}
        own = {(a.from_pin, a.to_edge): a.slew for a, _ in pairs if a.instance == q4.name}
        return into, own[("CLK", "fall")], own[("RESET_B", "fall")]

    (off,), clk_q, clear = slews("extreme")
    (on,), _, clear_on = slews("preset_clear")
    assert clear > clk_q and off == pytest.approx(clk_q, abs=1e-6)
    assert on == pytest.approx(clear_on, abs=1e-6)


def test_all_cells_without_dfrtp(liberty_no_dfrtp, hd, tmp_path):
    """A library without a flop with a clear: all_cells.v as written is one line
    naming the Yosys cell and the library; the variant without the reset maps
    and agrees."""
    with pytest.raises(yosys.YosysError) as e:
        map_all_cells(liberty_no_dfrtp, hd.cell_name("clkbuf_8"), tmp_path)
    msg = str(e.value)
    assert "$_DFF_PN0_" in msg and liberty_no_dfrtp.name in msg and "\n" not in msg
    m = map_all_cells(liberty_no_dfrtp, hd.cell_name("clkbuf_8"), tmp_path, async_reset=False)
    cells = [i.cell for i in verilog.read(m).instances]
    assert cells.count(hd.cell_name("dfxtp_1")) == 5
    pairs, _, _ = compare(liberty_no_dfrtp, m, _sdc(liberty_no_dfrtp, tmp_path, "propagated"))
    assert len(pairs) == ARCS_NO_RESET and disagreements(pairs) == []


def test_dfrtp_as_plain_flop(liberty_dfrtp_only, hd, tmp_path):
    """With dfrtp_1 the only flop, Yosys maps every flop onto it, RESET_B tied
    high but on q4. OpenSTA disables an arc from a tied pin; neither side
    times it, so the one clear arc left is q4's."""
    m = map_all_cells(liberty_dfrtp_only, hd.cell_name("clkbuf_8"), tmp_path)
    nl = verilog.read(m)
    flops = [i for i in nl.instances if i.cell == hd.cell_name("dfrtp_1")]
    assert len(flops) == 5
    assert sum(i.pins["RESET_B"] in nl.constants for i in flops) == 4
    pairs, _, _ = compare(liberty_dfrtp_only, m, _sdc(liberty_dfrtp_only, tmp_path, "propagated"))
    assert len(pairs) == ARCS and disagreements(pairs) == []
    assert len([a for a, _ in pairs if a.from_pin == "RESET_B"]) == 1


def test_yosys_cell_left_unmapped_is_refused(liberty, tmp_path):
    """Past the mapping's limit: a $display passes synthesis and `check` as a
    Yosys $print cell, which no Liberty defines and OpenSTA cannot link;
    map_design refuses the netlist in one line (read from Yosys's JSON) instead
    of writing it. (An unmappable flop or latch Yosys refuses itself, above.)"""
    design = tmp_path / "printing.v"
    design.write_text("module printing(input clk, input d, output reg q);\n"
                      "  always @(posedge clk) begin q <= d; $display(\"%b\", d); end\n"
                      "endmodule\n")
    with pytest.raises(yosys.YosysError) as e:
        yosys.map_design(design, liberty, "printing", tmp_path / "printing_mapped.v")
    msg = str(e.value)
    assert "no library cell for $print" in msg and liberty.name in msg and "\n" not in msg
    assert not (tmp_path / "printing_mapped.v").exists()
    # Inside: the same flop without the $display maps.
    design.write_text("module printing(input clk, input d, output reg q);\n"
                      "  always @(posedge clk) q <= d;\nendmodule\n")
    yosys.map_design(design, liberty, "printing", tmp_path / "printing_mapped.v")


def test_sdc_preset_clear_variable(liberty, mapped, tmp_path):
    ports = verilog.read(mapped).ports
    on = _sdc(liberty, tmp_path, "preset_clear")
    assert dcalc.read_sdc(on, ports).preset_clear_arcs is True
    assert dcalc.read_sdc(_sdc(liberty, tmp_path, "propagated"), ports).preset_clear_arcs is False
    # The SDC-standard name is not traced by OpenSTA 3.1.0: refused, file and line named.
    std = tmp_path / "std.sdc"
    std.write_text(on.read_text().replace(PRESET_CLEAR_ON, "set timing_enable_preset_clear_arcs true\n"))
    n = len(std.read_text().splitlines())
    with pytest.raises(dcalc.DcalcError, match=rf"std.sdc:{n}: .*timing_enable_preset_clear_arcs"):
        dcalc.read_sdc(std, ports)


# --- pieces ----------------------------------------------------------------------

def test_table_interpolation_and_extrapolation():
    ax1, ax2 = np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0])
    v = np.array([[1.0, 2.0], [3.0, 5.0], [4.0, 9.0]])
    assert table.interp2(ax1, ax2, v, 2.0, 20.0) == 5.0                   # grid point
    assert table.interp2(ax1, ax2, v, 1.5, 15.0) == pytest.approx(2.75)  # bilinear
    assert table.interp2(ax1, ax2, v, 0.0, 10.0) == pytest.approx(-1.0)  # linear below
    assert table.interp2(ax1, ax2, v, 6.0, 30.0) == pytest.approx(21.0)  # d1 = d2 = 2 past the last cell
    assert table.interp1([1.0], [7.0], 3.0) == 7.0


def test_extract_cells_missing_cell_names_it(liberty):
    with pytest.raises(libread.LibertyError, match="no_such_cell"):
        libread.extract_cells(liberty.read_text(), ["no_such_cell"], str(liberty))


def test_liberty_reader_structures(liberty, hd):
    lib = libread.read(liberty)
    nand = lib.cell(hd.cell_name("nand2_1"))
    y = nand.pins["Y"]
    assert y.direction == "output" and y.function == "(!A) | (!B)"
    arc = next(t for t in y.timing if t.related_pin == "A")
    assert arc.timing_sense == "negative_unate"
    cr = arc.tables["cell_rise"]
    assert cr.values.shape == (len(cr.index_1), len(cr.index_2)) == (7, 7)
    ff = lib.cell(hd.cell_name("dfxtp_1"))
    assert ff.ff["clocked_on"] == "CLK"
    assert any(t.timing_type == "rising_edge" for t in ff.pins["Q"].timing)
    rff = lib.cell(hd.cell_name("dfrtp_1"))
    assert rff.ff["clear"] == "!RESET_B"
    (clear,) = [t for t in rff.pins["Q"].timing if t.timing_type == "clear"]
    assert (clear.related_pin, clear.timing_sense) == ("RESET_B", "positive_unate")
    assert set(clear.tables) == {"cell_fall", "fall_transition"}
    assert nand.leakage > 0 and nand.pins["A"].internal_power


def test_malformed_liberty_is_one_line(liberty, tmp_path):
    text = liberty.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(libread.LibertyError) as e:
        libread.read(cut)
    assert "cut.lib" in str(e.value) and "\n" not in str(e.value)
    ragged = tmp_path / "ragged.lib"
    at = text.index("cell_rise")        # a table inside a cell, which the reader parses
    ragged.write_text(text[:at] + text[at:].replace('values("', 'values("x', 1))
    with pytest.raises(libread.LibertyError, match=r"ragged.lib: cell .* non-number"):
        libread.read(ragged)


def test_yosys_failure_names_design_and_library(liberty, tmp_path):
    with pytest.raises(yosys.YosysError) as e:
        yosys.map_design(DESIGN, liberty, "not_a_module", tmp_path / "x.v")
    msg = str(e.value)
    assert "all_cells.v" in msg and liberty.name in msg and "\n" not in msg


def test_verilog_parser_errors_name_line(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module m(a);\n  input a;\n  cellx u1 (.A({a, a}));\nendmodule\n")
    with pytest.raises(verilog.VerilogError, match=r"bad.v:3"):
        verilog.read(bad)


@pytest.mark.parametrize("cells, want", [
    (("nand2_1", "clkbuf_8", "dfxtp_1", "dfrtp_1"), {"flops": True, "async_reset": True, "structural": True}),
    (("inv_1", "nand2_1", "clkbuf_8"), {"flops": False, "async_reset": False, "structural": False}),
    (("inv_1", "nand2_1", "clkbuf_8", "dfxtp_1"), {"flops": True, "async_reset": False, "structural": False})])
def test_each_library_the_gates_leave_maps_and_times(hd, tmp_path, cells, want):
    """What the gates may leave of a library: with no inverter (ABC cannot map)
    the design is the library's own cells in a chain; with no flop the logic
    alone; with no clear flop q4 plain. Each maps and the calculator agrees
    with report_dcalc on it; Cin(inv_1.A) comes from the comment without inv_1."""
    lib_path = _extract(hd, cells, tmp_path / "cut.lib")
    if "inv_1" not in cells:
        head, rest = lib_path.read_text().split("{", 1)      # the library group's opening brace
        lib_path.write_text(head + '{\n  comment : "ASTEL; Cin(inv_1.A) 0.00231 pF";' + rest)
    lib = libread.read(lib_path)
    assert variant(lib) == want
    assert lib.cin_inv() == pytest.approx(0.00231 if "inv_1" not in cells else lib.cin_inv())
    m = map_all_cells(lib_path, hd.cell_name("clkbuf_8"), tmp_path, **variant(lib))
    used = {i.cell for i in verilog.read(m).instances}
    assert used <= set(lib.cells) and (used == set(lib.cells) if want["structural"] else used)
    pairs, _, _ = compare(lib_path, m, all_cells_sdc(lib_path, tmp_path / "all_cells.sdc"))
    assert pairs and disagreements(pairs) == []


def test_cin_without_inv_1_or_its_figure_is_an_error(hd, tmp_path):
    lib = libread.read(_extract(hd, ("nand2_1",), tmp_path / "n.lib"))
    with pytest.raises(libread.LibertyError, match="Cin"):
        lib.cin_inv()
