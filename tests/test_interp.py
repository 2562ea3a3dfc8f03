"""Every table ASTEL reads between (or beyond) its entries, against the
bilinear formula written out here, on tables whose corners all differ and
are not of the form a + b x + c y (a cross term and curvature), so a wrong
cell, a wrong weight or swapped axes gives a different number.

What is read where:
- calc/table.py lookup / interp2 / interp1 (OpenSTA's TableModel rule): the
  calculator (calc/dcalc.py), power (check/power.py), the harness's written
  values between entries (check/direct/timing.py, hidden.py, pulse.py,
  constraint.py written_at) and the kit comparison (check/shipped.py);
- numpy.interp (linear between loads, the end value beyond them: a clamp):
  characterize.max_capacitance and check/spec.py limits.

Beyond the grid calc/table.py extrapolates linearly from the end interval of
each axis, as OpenSTA does; test_opensta_reads_the_tables_as_astel_does holds
that to OpenSTA's report_dcalc on a one-cell Liberty (no ngspice; a missing
`sta` fails it).
"""
from __future__ import annotations

import shutil

import numpy as np
import pytest

from libtext import HEADER

from astel.calc import dcalc
from astel.calc import verilog
from astel.calc.table import interp1, interp2, lookup
from astel.characterize import max_capacitance
from astel.check import shipped as sh
from astel.check import spec, sta
from astel.check.direct import constraint
from astel.liberty import read as libread
from astel.liberty.model import CellData, PinData, TimingArc

SLEW, LOAD = "input_net_transition", "total_output_net_capacitance"

# 4 slews x 3 loads; every entry differs, no plane through any four of a cell.
S = [0.01, 0.1, 0.5, 1.5]
L = [0.001, 0.01, 0.05]
V = [[0.031, 0.072, 0.215],
     [0.048, 0.093, 0.247],
     [0.105, 0.161, 0.338],
     [0.262, 0.344, 0.583]]


def bilinear(x0, x1, y0, y1, v00, v10, v01, v11, x, y):
    """The bilinear formula on the cell [x0, x1] x [y0, y1] (v10: x1, y0); outside
    the cell, the same formula is the linear extrapolation of that cell."""
    t, u = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (1 - t) * (1 - u) * v00 + t * (1 - u) * v10 + (1 - t) * u * v01 + t * u * v11


def on_cell(i, j, x, y, v=V, xs=S, ys=L):
    """bilinear on cell (i, j), chosen by hand in each case below."""
    return bilinear(xs[i], xs[i + 1], ys[j], ys[j + 1], v[i][j], v[i + 1][j], v[i][j + 1],
                    v[i + 1][j + 1], x, y)


# (slew, load, cell (i, j) that holds or extrapolates it, what). Weights are
# unequal (t != u, neither 1/2) off the grid.
CASES = [
    (0.2, 0.04, (1, 1), "inside: t 0.25, u 0.75"),
    (0.9, 0.02, (2, 1), "last interval of both axes: t 0.4, u 0.25"),
    (0.9, 0.0028, (2, 0), "last slew interval, first load interval: t 0.4, u 0.2"),
    (0.04, 0.02, (0, 1), "first slew interval, last load interval: t 1/3, u 0.25"),
    (2.0, 0.07, (2, 1), "beyond both ends high: t 1.5, u 1.5"),
    (0.005, 0.0007, (0, 0), "below both ends: t -1/18, u -1/30"),
    (2.3, 0.0004, (2, 0), "slew beyond high, load below: t 1.8, u -1/15"),
    (0.002, 0.09, (0, 1), "slew below, load beyond high: t -4/45, u 2"),
    (1.5, 0.05, (2, 1), "the last entry"),
    (0.01, 0.001, (0, 0), "the first entry"),
    (0.5, 0.01, (2, 1), "an inner entry (the last interval's lower corner)"),
]
IDS = [c[3] for c in CASES]


def table(transposed: bool = False, values=V):
    v = np.array(values, float)
    if transposed:
        return libread.Table("t", (LOAD, SLEW), np.array(L), np.array(S), v.T.copy())
    return libread.Table("t", (SLEW, LOAD), np.array(S), np.array(L), v)


@pytest.mark.parametrize("x, y, cell, what", CASES, ids=IDS)
def test_nldm_lookup_is_bilinear_on_the_right_cell(x, y, cell, what):
    """calc.table.lookup at (input slew, load), in both axis orders of the
    template (index_1 slew and index_2 load, and the transposed one)."""
    want = on_cell(*cell, x, y)
    assert lookup(table(), x, y) == pytest.approx(want, rel=1e-12, abs=1e-15)
    assert lookup(table(transposed=True), x, y) == pytest.approx(want, rel=1e-12, abs=1e-15)
    assert interp2(S, L, V, x, y) == pytest.approx(want, rel=1e-12, abs=1e-15)


def test_cases_cover_every_region():
    """The cases above take each axis off the grid with unequal weights, inside
    its last interval, and beyond each end (a guard on this file's own list)."""
    def where(v, axis):
        if v < axis[0]:
            return "below"
        if v > axis[-1]:
            return "above"
        if v in axis:
            return "entry"
        return "last" if v > axis[-2] else "inner"
    for k, axis in ((0, S), (1, L)):
        assert {where(c[k], axis) for c in CASES} == {"below", "above", "entry", "last", "inner"}


# 1-D: 5 entries, unequal spacing, not linear.
X1 = [0.01, 0.05, 0.2, 0.6, 1.5]
Y1 = [0.80, 0.83, 0.95, 1.31, 2.47]
CASES_1D = [
    (0.1, 1, "inside: t 1/3"),
    (1.2, 3, "last interval: t 2/3"),
    (2.0, 3, "beyond high: t 14/9"),
    (0.004, 0, "below: t -0.15"),
    (1.5, 3, "the last entry"),
    (0.01, 0, "the first entry"),
]


def line(i, x, xs=X1, ys=Y1):
    t = (x - xs[i]) / (xs[i + 1] - xs[i])
    return (1 - t) * ys[i] + t * ys[i + 1]


@pytest.mark.parametrize("x, i, what", CASES_1D, ids=[c[2] for c in CASES_1D])
def test_interp1_is_linear_on_the_right_interval(x, i, what):
    """interp1 (1-D tables: hidden power, min_pulse_width, the kit split's share)
    and lookup of a 1-D table over either variable."""
    want = line(i, x)
    assert interp1(X1, Y1, x) == pytest.approx(want, rel=1e-12)
    over_slew = libread.Table("t", ("input_transition_time",), np.array(X1), None, np.array(Y1))
    over_load = libread.Table("t", (LOAD,), np.array(X1), None, np.array(Y1))
    assert lookup(over_slew, x, 123.0) == pytest.approx(want, rel=1e-12)
    assert lookup(over_load, 123.0, x) == pytest.approx(want, rel=1e-12)


def test_one_point_axes_and_scalars():
    """A one-entry axis is constant along it; the other axis still interpolates
    (and extrapolates); a scalar table is its value everywhere."""
    assert interp1([0.3], [7.0], 99.0) == 7.0
    row = libread.Table("t", (SLEW, LOAD), np.array([0.3]), np.array(L), np.array([V[2]]))
    col = libread.Table("t", (SLEW, LOAD), np.array(S), np.array([0.02]), np.array(V)[:, 1:2])
    for y, j in ((0.02, 1), (0.0005, 0), (0.09, 1)):
        u = (y - L[j]) / (L[j + 1] - L[j])
        assert lookup(row, 5.0, y) == pytest.approx((1 - u) * V[2][j] + u * V[2][j + 1], rel=1e-12)
    for x, i in ((0.9, 2), (2.0, 2), (0.005, 0)):
        t = (x - S[i]) / (S[i + 1] - S[i])
        assert lookup(col, x, 5.0) == pytest.approx((1 - t) * V[i][1] + t * V[i + 1][1], rel=1e-12)
    assert lookup(libread.Table("scalar", (), None, None, np.array(0.25)), 9.0, 9.0) == 0.25


def test_an_axis_that_is_neither_slew_nor_load_is_refused():
    t = libread.Table("t", ("normalized_voltage", LOAD), np.array(S), np.array(L), np.array(V))
    with pytest.raises(ValueError, match="not a slew or a load"):
        lookup(t, 0.2, 0.02, "nokit")


# --- the harness's constraint tables, read between entries ------------------------

CLK, PIN = "related_pin_transition", "constrained_pin_transition"


@pytest.mark.parametrize("x, y, cell, what", CASES[:4] + CASES[8:9], ids=IDS[:4] + IDS[8:9])
def test_constraint_written_at_either_axis_order(x, y, cell, what):
    """constraint.written_at(CLK transition, pin transition): bilinear whether the
    template puts CLK or the constrained pin on index_1; point_of gives an
    entry's own value in both orders."""
    want = on_cell(*cell, x, y)
    clk_first = libread.Table("t", (CLK, PIN), np.array(S), np.array(L), np.array(V))
    pin_first = libread.Table("t", (PIN, CLK), np.array(L), np.array(S), np.array(V).T.copy())
    assert constraint.written_at(clk_first, x, y) == pytest.approx(want, rel=1e-12)
    assert constraint.written_at(pin_first, x, y) == pytest.approx(want, rel=1e-12)
    for tab in (clk_first, pin_first):
        assert constraint.point_of(tab, 3.0, 2.0)[2] == V[3][2]
        assert constraint.point_of(tab, 1.0, 0.0)[2] == V[1][0]


# --- the kit comparison: ours read at the kit's grid points -------------------------

def test_kit_comparison_reads_ours_at_the_kits_points():
    """shipped._compare_table: our table read at each of the kit's grid points,
    off our grid and beyond it; axes in another order are refused."""
    kit_s, kit_l = [0.2, 0.9, 2.0], [0.04, 0.07]
    kit = libread.Table("t", (SLEW, LOAD), np.array(kit_s), np.array(kit_l), np.ones((3, 2)))
    pts = []
    sh._compare_table(pts, "comb_delay", "nokit_buf", "A->X cell_rise", table(), kit)
    cells = {0.2: 1, 0.9: 2, 2.0: 2}
    want = [on_cell(cells[x], 1, x, y) for x in kit_s for y in kit_l]
    assert [p.ours for p in pts] == pytest.approx(want, rel=1e-12)
    assert [p.kit for p in pts] == [1.0] * 6
    with pytest.raises(ValueError, match="differ"):
        sh._compare_table([], "comb_delay", "nokit_buf", "x", table(transposed=True), kit)
    one = libread.Table("t", ("input_transition_time",), np.array(X1), None, np.array(Y1))
    kit1 = libread.Table("t", ("input_transition_time",), np.array([1.2, 2.0]), None, np.ones(2))
    pts = []
    sh._compare_table(pts, "hidden_energy", "nokit_dff", "CLK rise_power", one, kit1)
    assert [p.ours for p in pts] == pytest.approx([line(3, 1.2), line(3, 2.0)], rel=1e-12)


# --- numpy.interp: max_capacitance and its check --------------------------------------

LOADS = [0.001, 0.02, 0.1]
SLEWS = [0.01, 1.0]


def _cd(row_rise, row_fall):
    tabs = {"rise_transition": np.array([[0.05, 0.1, 0.2], row_rise]),
            "fall_transition": np.array([[0.05, 0.1, 0.2], row_fall])}
    return CellData("nokit_buf", 1.0, [PinData("A", "input"), PinData("X", "output")],
                    timing=[TimingArc("A", "X", "positive_unate", "combinational",
                                      np.array(SLEWS), np.array(LOADS), tabs)])


def test_max_capacitance_is_linear_between_loads():
    """characterize.max_capacitance: each row linear between its loads (numpy.interp);
    a crossing in the first and in the last load interval, by hand. It never reads
    beyond the grid: the last load where the limit is never reached, an error
    where the lightest load already passes it."""
    # first interval: 0.9 + (L - 0.001) / 0.019 x 0.8 = 1.5 at L = 0.001 + 0.75 x 0.019
    assert max_capacitance(_cd([0.9, 1.7, 2.5], [0.3, 0.5, 0.8]), "X", 1.5) == \
        pytest.approx(0.001 + 0.75 * 0.019, rel=1e-9)
    # last interval (fall the worse): 1.1 + (L - 0.02) / 0.08 x 0.6 = 1.5 at L = 0.02 + 0.08 x 2/3
    assert max_capacitance(_cd([0.3, 0.5, 0.8], [0.6, 1.1, 1.7]), "X", 1.5) == \
        pytest.approx(0.02 + 0.08 * 2 / 3, rel=1e-9)
    assert max_capacitance(_cd([0.3, 0.5, 1.4], [0.6, 1.1, 1.45]), "X", 1.5) == LOADS[-1]
    with pytest.raises(ValueError, match="lightest load"):
        max_capacitance(_cd([1.6, 1.7, 1.8], [0.6, 1.1, 1.45]), "X", 1.5)


def _limits(max_cap, row):
    t = lambda v: libread.Table("t", (SLEW, LOAD), np.array(SLEWS), np.array(LOADS), np.array(v, float))
    tm = libread.Timing("A", "positive_unate", "combinational", None, {
        "cell_rise": t([[0.1] * 3, [0.2] * 3]), "rise_transition": t([[0.05, 0.1, 0.2], row]),
        "fall_transition": t([[0.05, 0.1, 0.2], [0.1, 0.2, 0.3]])})
    lib = lambda mc: libread.Library("nokit", "nokit.lib", {"default_max_transition": "1.5"}, {}, {
        "nokit_buf": libread.Cell("nokit_buf", 1.0, {
            "A": libread.Pin("A", "input", None, None, None, None, False, None, 1.5),
            "X": libread.Pin("X", "output", None, None, None, "A", False, mc, None, [tm])},
            None, [], None)})
    return spec.limits(lib(max_cap), lib(LOADS[-1]))


def test_written_max_capacitance_is_read_linearly_between_loads():
    """check/spec.py limits reads the written transitions with numpy.interp: in the
    last load interval by hand (1.1 + (L - 0.02) / 0.08 x 0.6 = 1.5 at L =
    0.02 + 0.08 x 2/3); below the first load numpy.interp holds the first
    load's value (a clamp, where OpenSTA would extrapolate): a max_capacitance
    there is judged by the first load's transition."""
    assert _limits(0.02 + 0.08 * 2 / 3, [0.6, 1.1, 1.7]) == []
    assert _limits(0.02 + 0.08 * 0.6, [0.6, 1.1, 1.7]) != []
    assert _limits(0.0005, [1.5, 1.7, 1.9]) == []          # clamp: 1.5 at the first load
    assert _limits(0.0005, [1.4, 1.7, 1.9]) != []


# --- OpenSTA report_dcalc on a one-cell Liberty --------------------------------------

RISE_DELAY = V
FALL_DELAY = [[0.027, 0.069, 0.231],
              [0.041, 0.088, 0.262],
              [0.094, 0.150, 0.357],
              [0.240, 0.329, 0.611]]
RISE_TR = [[0.015, 0.061, 0.262],
           [0.034, 0.079, 0.281],
           [0.121, 0.170, 0.366],
           [0.352, 0.409, 0.622]]
FALL_TR = [[0.012, 0.048, 0.207],
           [0.029, 0.065, 0.223],
           [0.103, 0.139, 0.301],
           [0.298, 0.343, 0.529]]
TABLES = {"cell_rise": RISE_DELAY, "cell_fall": FALL_DELAY,
          "rise_transition": RISE_TR, "fall_transition": FALL_TR}

LIB_HEADER = HEADER



def _rows(values) -> str:
    return ", ".join('"' + ", ".join(f"{x:.6g}" for x in r) + '"' for r in values)


def _template(name, v1, v2, i1, i2) -> str:
    return (f"  lu_table_template ({name}) {{\n    variable_1 : {v1};\n    variable_2 : {v2};\n"
            f'    index_1 ("{", ".join(map(str, i1))}");\n    index_2 ("{", ".join(map(str, i2))}");\n  }}\n')


def _buffer(name, template, transposed) -> str:
    tabs = "".join(f"        {k} ({template}) {{ values ({_rows(np.array(v).T if transposed else v)}); }}\n"
                   for k, v in TABLES.items())
    return f"""  cell ({name}) {{
    area : 1;
    pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (X) {{
      direction : output;
      function : "A";
      timing () {{
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
{tabs}      }}
    }}
  }}
"""


def nokit_liberty() -> str:
    """One buffer with slew on index_1 and load on index_2 (the sky130 hd
    template's order), one with the transposed template; sky130 hd units."""
    return (LIB_HEADER + _template("slew_load", SLEW, LOAD, S, L) + _template("load_slew", LOAD, SLEW, L, S)
            + _buffer("nokit_buf", "slew_load", False) + _buffer("nokit_buf_t", "load_slew", True) + "}\n")


# Input ports: (rise, fall) transition; output loads per port, pF. Port a: both
# axes in their last interval (and the fall slew in the first); b: beyond both
# ends high; c: below both ends.
PORTS = {"a": ((0.9, 0.2), 0.02), "b": ((2.0, 1.8), 0.07), "c": ((0.005, 0.008), 0.0005)}


def _cell_of(v, axis):
    """Hand choice of the interval holding or extrapolating v: OpenSTA's (the last
    index <= v, clamped to the first and last interval)."""
    return max(0, min(len(axis) - 2, max(k for k in range(len(axis)) if axis[k] <= v) if v >= axis[0] else 0))


def test_opensta_reads_the_tables_as_astel_does(tmp_path):
    """report_dcalc of OpenSTA and ASTEL's calculator on the same one-cell Liberty,
    at input slews and loads in the last interval, beyond both ends and below
    both, for both template orders: each delay and slew within 0.5 % of the
    bilinear formula by hand (and so of each other). sta must be on PATH."""
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    lib = tmp_path / "nokit.lib"
    lib.write_text(nokit_liberty())
    outs = [f"x{p}{k}" for p in PORTS for k in (1, 2)]
    v = tmp_path / "nokit_top.v"
    v.write_text("module nokit_top (" + ", ".join(list(PORTS) + outs) + ");\n"
                 + "".join(f"  input {p};\n" for p in PORTS) + "".join(f"  output {o};\n" for o in outs)
                 + "".join(f"  nokit_buf u{p}1 (.A({p}), .X(x{p}1));\n"
                           f"  nokit_buf_t u{p}2 (.A({p}), .X(x{p}2));\n" for p in PORTS)
                 + "endmodule\n")
    sdc = tmp_path / "nokit_top.sdc"
    sdc.write_text("".join(f"set_input_transition -rise {r} [get_ports {p}]\n"
                           f"set_input_transition -fall {f} [get_ports {p}]\n"
                           f"set_load {load} [get_ports {{x{p}1 x{p}2}}]\n"
                           for p, ((r, f), load) in PORTS.items()))
    nl = verilog.read(v)
    library = libread.read(lib)
    ref = {r.key: r for r in sta.run_dcalc(lib, v, "nokit_top", sdc, sta.delay_arcs(nl, library))}
    ours = {r.key: r for r in dcalc.compute(nl, library, dcalc.read_sdc(sdc, nl.ports))}
    assert len(ref) == len(ours) == 12 and set(ref) == set(ours)
    for (inst, _, _, edge, out_edge), r in ref.items():
        (rise, fall), load = PORTS[inst[1]]
        x = rise if edge == "rise" else fall
        assert r.in_slew == pytest.approx(x, rel=1e-5) and r.load == pytest.approx(load, rel=1e-5), inst
        i, j = _cell_of(x, S), _cell_of(load, L)
        want_d = on_cell(i, j, x, load, TABLES[f"cell_{out_edge}"])
        want_s = on_cell(i, j, x, load, TABLES[f"{out_edge}_transition"])
        o = ours[r.key]
        for what, got, want in (("OpenSTA delay", r.delay, want_d), ("OpenSTA slew", r.slew, want_s),
                                ("ASTEL delay", o.delay, want_d), ("ASTEL slew", o.slew, want_s)):
            assert got == pytest.approx(want, rel=5e-3), f"{what} of {inst} {edge}: {got} vs {want}"
        assert o.delay == pytest.approx(r.delay, rel=5e-3) and o.slew == pytest.approx(r.slew, rel=5e-3)


def test_report_reads_a_kit_energy_table_as_a_timing_tool_does():
    """The report's kit column (hidden power at ASTEL's middle transition): linear
    inside the last interval and extrapolated beyond either end, as OpenSTA reads
    a 1-D table, never held at the end value."""
    from types import SimpleNamespace as NS
    from astel.report import fj_at
    tab = NS(index_1=np.array([0.01, 0.1, 0.5, 1.5]), values=np.array([0.004, 0.005, 0.009, 0.020]))
    # inside the last interval, weights 0.7 / 0.3: 0.009 + 0.3 * 0.011 = 0.0123 pJ
    assert fj_at(0.8, tab) == "12.30"
    # beyond the grid on either side: the end interval's line
    assert fj_at(2.0, tab) == f"{(0.020 + 0.5 * 0.011) * 1e3:.2f}"
    assert fj_at(0.0, tab) == f"{(0.004 - 0.01 / 0.09 * 0.001) * 1e3:.2f}"
    assert fj_at(0.8, None) == "-"
