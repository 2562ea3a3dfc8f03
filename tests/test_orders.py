"""Every worst, least or greatest value ASTEL judges, reports or writes, on
unequal inputs in both orders: each test fails when min and max (or a median
and a mean, a worst and a best) change places. No ngspice: each value is
taken from the pure function that chooses it, on hand-made inputs.

The values, and where they are chosen:
- the kit-median per arc class (check/shipped.py medians; gate.py judges it)
  and the kit split's medians (shipped.clk_q_energy_kit_split);
- the cell the kit gate leaves out (the furthest off) and the harness gate's
  worst value per cell (gate.py);
- the harness summary's worst row (check/direct/rows.py summary) and the
  report's worst figure (report.py _worst, _probes);
- a bound: |err| <= tol is met at the bound itself (rows.Row.ok, shipped.met,
  bounds.Bound.tol = max(rel x |ref|, abs));
- recovery/removal: the worse (larger) of the clear's histories written
  (arcs/constraint.py), an offset passing only under every history (harness);
- min_pulse_width: the larger of Q rising and Q falling written
  (arcs/pulse_width.py), a width passing only for both data values (harness);
- the harness's own boundary (the smallest probe from which every larger one
  passes) and the -MARGIN / +MARGIN probes of the verdict;
- max_capacitance: the load where the worst output transition reaches
  default_max_transition (characterize.py) and its check on a written
  Liberty (check/spec.py limits);
- a net's worst slew in the calculator (calc/dcalc.py);
- the switching load (the larger of a net's rise and fall loads) and the
  duty propagation's convergence (check/power.py);
- the nearest shipped corner (corner.py); the flop CI samples between
  entries (the one with the most timing kinds, check/direct/harness.py);
  hidden power's held-state check (check/direct/hidden.py); the gmin
  agreement of a leakage state, max(1 % relative, the leakage bound's
  absolute part) (check/direct/leakage.py).
"""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from libtext import HEADER as NOKIT_HEADER

from astel import bounds, corner, gate
from astel.arcs.constraint import HISTORIES, worse_over_histories
from astel.arcs.pulse_width import DATA, larger_over_data
from astel.calc import dcalc
from astel.calc.verilog import Instance, Netlist
from astel.characterize import max_capacitance
from astel.check import power, spec
from astel.check import shipped as sh
from astel.check.direct import constraint, hidden, leakage, pulse, recovery
from astel.check.direct import run as runner
from astel.check.direct.harness import richest
from astel.check.direct.rows import MARGIN, Row, summary
from astel.check.direct.view import View
from astel.liberty import read as libread
from astel.liberty.model import CellData, PinData, TimingArc

# --- hand-made Liberty structures -----------------------------------------------

SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")


def tab(values, i1=None, i2=None, variables=()):
    return libread.Table("t", tuple(variables), None if i1 is None else np.array(i1, float),
                         None if i2 is None else np.array(i2, float), np.array(values, float))


def lpin(name, direction, function=None, timing=(), power_=(), rise=None, fall=None,
         max_cap=None, max_tr=None):
    return libread.Pin(name, direction, None, rise, fall, function, False, max_cap, max_tr,
                       list(timing), list(power_))


def lcell(name, pins, ff=None):
    return libread.Cell(name, 1.0, {p.name: p for p in pins}, None, [], ff)


def llib(cells, attrs=None, path="nokit.lib"):
    return libread.Library("nokit", path, dict(attrs or {}), {}, {c.name: c for c in cells})


# Odd and even sets of unequal, skewed |relative errors|: mean, max and min all
# differ from the median. Odd: median 0.03 (mean 0.272, max 0.9, min 0.01);
# even: median (0.02 + 0.04) / 2 = 0.03 (mean 0.2425). Signs alternate.
ODD = [-0.01, 0.02, -0.03, 0.40, -0.90]
EVEN = [0.01, -0.02, 0.04, -0.90]
SIGNED_MEDIAN = {"odd": -0.01, "even": (-0.02 + 0.01) / 2}   # sorted: [-.9 -.03 -.01 .02 .4], [-.9 -.02 .01 .04]
KIT = 2.0


def _points(errs, cls="comb_delay", cell="X"):
    return [sh.Point(cls, cell, f"p{i}", KIT * (1 + e), KIT) for i, e in enumerate(errs)]


@pytest.mark.parametrize("name, errs", [("odd", ODD), ("even", EVEN)])
@pytest.mark.parametrize("order", ["given", "reversed", "shuffled"])
def test_kit_median_is_the_median(name, errs, order):
    """shipped.medians: the median |relative error| (not the mean, max or min),
    the median |difference| and the median signed error, in any point order."""
    e = {"given": list(errs), "reversed": errs[::-1], "shuffled": errs[1::2] + errs[0::2]}[order]
    m = sh.medians(_points(e))["comb_delay"]
    assert m["n"] == len(errs)
    assert m["median_rel"] == pytest.approx(0.03, rel=1e-9)
    assert m["median_abs"] == pytest.approx(KIT * 0.03, rel=1e-9)
    assert m["median_signed"] == pytest.approx(SIGNED_MEDIAN[name], rel=1e-9)


# Per-class sets around a bound b: "inside" has its median inside b but its mean
# and max past it; "past" has its median past b but its min inside it.
def _around(b):
    return {
        ("odd", "inside"): [0.1 * b, -0.2 * b, 0.5 * b, -3 * b, 9 * b],      # median 0.5b, mean 2.56b
        ("odd", "past"): [-0.1 * b, 1.5 * b, -1.6 * b, 1.7 * b, 1.8 * b],    # median 1.6b, min 0.1b
        ("even", "inside"): [0.1 * b, -0.2 * b, 0.6 * b, 9 * b],             # median 0.4b, mean 2.475b
        ("even", "past"): [-0.1 * b, 1.4 * b, 1.6 * b, -1.8 * b],            # median 1.5b, min 0.1b
    }


@pytest.mark.parametrize("kind", ["schematic", "extracted"])
@pytest.mark.parametrize("count", ["odd", "even"])
@pytest.mark.parametrize("where", ["inside", "past"])
def test_kit_gate_judges_the_median(kind, count, where):
    """The kit gate on one class: a median inside its bound keeps the cell
    whatever the mean or max; a median past it leaves the cell out whatever the
    min. Both orders of the points; the figure on what is written agrees."""
    b = sh.bound("comb_delay", kind)
    errs = _around(b)[(count, where)]
    for e in (errs, errs[::-1]):
        pts = _points(e, "comb_delay", "X")
        kept, miss = gate.judge(["X"], pts, checked(["X"]), kind)
        fig = [f for f in gate.figures("L", ["X"], pts, [], kind) if f.id == "L.shipped.comb_delay"]
        assert len(fig) == 1
        if where == "inside":
            assert kept == ["X"] and miss == [], e
            assert fig[0].met
        else:
            assert kept == [] and [m.cell for m in miss] == ["X"], e
            assert miss[0].value == pytest.approx(float(np.median(np.abs(e))), rel=1e-9)
            assert not fig[0].met


def test_kit_gate_leaves_out_the_furthest_cell():
    """Three cells, one class past its bound: the cell furthest off goes, not the
    nearest, in every order of the library."""
    b = sh.bound("clk_q_delay", "extracted")
    per = {"A": 0.2 * b, "B": 5.0 * b, "C": 1.1 * b}
    for order in (["A", "B", "C"], ["C", "B", "A"], ["B", "C", "A"]):
        pts = [p for c in order for p in _points([per[c]] * 3, "clk_q_delay", c)]
        kept, miss = gate.judge(order, pts, checked(order), "extracted")
        assert [m.cell for m in miss] == ["B"], order
        assert kept == [c for c in order if c != "B"]
        assert miss[0].value == pytest.approx(5.0 * b)


def _row(ratio, cell="A", entry="cell_rise", cls="comb_delay", verdict=None):
    """A Row whose |err| / tol is `ratio` (tol 0.01 ns)."""
    return Row(cls, entry, cell, "A->Y", f"r{ratio}", 1.0 + ratio * 0.01, 1.0, 0.01, verdict)


def test_harness_gate_names_a_cell_by_its_worst_value():
    """A cell with several values out of tolerance is named by the worst one."""
    rows = [_row(1.5), _row(4.0), _row(2.0), _row(0.3)]
    for rs in (rows, rows[::-1]):
        miss = gate.harness_misses(["A"], rs)
        assert len(miss) == 1 and miss[0].value == pytest.approx(4.0), [r.ratio for r in rs]
        assert "4.00x" in miss[0].text


def test_summary_takes_the_worst_row():
    """rows.summary per (class, entry): the worst row (out of bound first, then the
    largest |err| / tol), not the best, in both orders; a constraint row whose
    verdict fails beats one that passes with a larger distance."""
    ok_rows = [_row(0.2), _row(0.9), _row(0.5)]
    for rs in (ok_rows, ok_rows[::-1]):
        s = summary(rs)[("comb_delay", "cell_rise")]
        assert s["n"] == 3 and s["fails"] == 0
        assert s["worst"].ratio == pytest.approx(0.9)
    bad = [_row(0.2), _row(3.0), _row(1.2), _row(0.7)]
    for rs in (bad, bad[::-1]):
        s = summary(rs)[("comb_delay", "cell_rise")]
        assert s["fails"] == 2 and s["worst"].ratio == pytest.approx(3.0)
    checks = [_row(5.0, cls="setup_rising", verdict=True), _row(0.5, cls="setup_rising", verdict=False),
              _row(2.0, cls="setup_rising", verdict=True)]
    for rs in (checks, checks[::-1]):
        s = summary(rs)[("setup_rising", "cell_rise")]
        assert s["fails"] == 1 and not s["worst"].ok and s["worst"].ratio == pytest.approx(0.5)
    figs = gate.figures("L", ["A"], None, ok_rows, "extracted")
    assert [f.measured.split(" (")[0] for f in figs] == ["worst 0.90x tol"]


def test_report_names_the_worst_row():
    """The report's harness columns: the worst |err| / tol (report._worst) and the
    widest distance of a probe boundary (report._probes), in both orders."""
    from astel import report
    rows = [_row(0.2), _row(0.9), _row(0.5)]
    for rs in (rows, rows[::-1]):
        assert report._worst(rs) == "0.90 (3)"
        assert report._probes(rs) == "3/3, 9 ps"
    rows = [_row(0.2), _row(1.5), _row(3.0)]
    for rs in (rows, rows[::-1]):
        assert report._worst(rs) == "3.00 (3, 2 out)"


@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
def test_a_value_at_the_bound_is_met(side):
    """The spec's bounds are met at the bound itself (|err| <= tol): a harness
    value exactly at its tolerance is kept, its figure met; just past it is not.
    Values chosen exact in binary (1 +- 0.5, tol 0.5)."""
    at = Row("comb_delay", "cell_rise", "A", "A->Y", "p", 1.0 + side * 0.5, 1.0, 0.5)
    past = Row("comb_delay", "cell_rise", "B", "A->Y", "p", 1.0 + side * 0.5000001, 1.0, 0.5)
    assert at.ok and not past.ok
    kept, miss = gate.judge(["A", "B"], None, [at, past], "extracted")
    assert kept == ["A"] and [m.cell for m in miss] == ["B"]
    assert all(f.met for f in gate.figures("L", ["A"], None, [at], "extracted"))
    for cls, kind in (("comb_delay", "schematic"), ("comb_delay", "extracted"), ("clk_q_energy", "extracted")):
        b = sh.bound(cls, kind)
        assert sh.met(b, cls, kind) and not sh.met(b * (1 + 1e-9), cls, kind)


def test_bound_is_the_larger_of_relative_and_absolute():
    """Bound.tol = max(rel x |ref|, abs): relative for a large reference, absolute
    for a small one, whichever sign."""
    b = bounds.Bound(0.05, 0.002)
    assert b.tol(1.0) == pytest.approx(0.05) and b.tol(-1.0) == pytest.approx(0.05)
    assert b.tol(0.01) == pytest.approx(0.002) and b.tol(-0.01) == pytest.approx(0.002)
    assert b.ok(1.04, 1.0) and not b.ok(1.06, 1.0)
    assert b.ok(0.0115, 0.01) and not b.ok(0.0125, 0.01)


# --- recovery/removal and min_pulse_width: the worse value written --------------

def test_recovery_removal_writes_the_worse_history():
    """Per entry, the larger value over the clear's histories, whichever history
    gives it (here each wins at some entries), in either order of the histories."""
    assert len(HISTORIES) == 2
    h0 = np.array([0.10, -0.05, 0.30, 0.02])
    h1 = np.array([0.12, -0.08, 0.25, 0.07])
    want = np.array([0.12, -0.05, 0.30, 0.07])
    assert worse_over_histories(np.concatenate([h0, h1])) == pytest.approx(want)
    assert worse_over_histories(np.concatenate([h1, h0])) == pytest.approx(want)


def test_min_pulse_width_writes_the_larger_of_q_rising_and_falling():
    """Per transition, the larger width over Q rising and Q falling (DATA), each
    larger at some transitions, in either order; a clear's single row stays."""
    assert DATA == (1, 0)
    rise = np.array([0.20, 0.41, 0.83])
    fall = np.array([0.25, 0.40, 0.90])
    want = np.array([0.25, 0.41, 0.90])
    assert larger_over_data(np.concatenate([rise, fall]), 3) == pytest.approx(want)
    assert larger_over_data(np.concatenate([fall, rise]), 3) == pytest.approx(want)
    assert larger_over_data(rise, 3) == pytest.approx(rise)


VIEW = View(vdd=1.8, temp=25.0, v50=0.5, lower=0.2, upper=0.8, derate=1.0)


def _recovery_deck(recovery_kind: bool, n: int = 5):
    return runner.Deck("nokit recovery", "", (), info=dict(
        offs=np.arange(n) * 0.005, recovery=recovery_kind, c3m=10.0, push=1.1))


def _recovery_res(patterns, recovery_kind: bool):
    """Results for probes k (history-major, as recovery.deck orders them)
    passing where the pattern says."""
    res = {"v_quiet": 0.0, "dref": 0.2e-9}
    for k, ok in enumerate(x for p in patterns for x in p):
        if recovery_kind:
            res[f"tq_{k}"] = (10.0e-9 + 1.1 * 0.2e-9) * (0.99 if ok else 1.01)
            res[f"ve_{k}"] = 1.8
        else:
            res[f"qmax_{k}"] = 0.1 if ok else 1.5
    return res


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_recovery_offset_passes_only_under_every_history(kind):
    """The harness's recovery/removal probe passes only where it passes under both
    histories (the worse judges), whichever history fails."""
    rec = kind == "recovery"
    cleared = [False, False, True, True, True]
    held = [False, True, False, True, True]
    want = [False, False, False, True, True]
    for pats in ((cleared, held), (held, cleared)):
        got = recovery.passes(_recovery_deck(rec), _recovery_res(pats, rec), VIEW)
        assert list(got) == want, pats


def _pulse_deck(dirs=(1, 0), n=5):
    return runner.Deck("nokit pulse", "", (), info=dict(dirs=dirs, limits=[10.0] * n, push=1.1))


def _pulse_res(patterns):
    res = {}
    for dv, pat in zip((1, 0), patterns):
        res[f"vpre_{dv}"] = 0.0 if dv else 1.8           # Q holds the other value before
        res[f"dref_{dv}"] = 0.2e-9
        for k, ok in enumerate(pat):
            res[f"tq_{k}_{dv}"] = (10.0e-9 + 1.1 * 0.2e-9) * (0.99 if ok else 1.01)
            res[f"ve_{k}_{dv}"] = 1.8 if dv else 0.0
    return res


def test_pulse_width_passes_only_for_both_data_values():
    """A clock pulse width passes only where Q rising and Q falling both pass,
    whichever of the two fails."""
    a = [False, True, False, True, True]
    b = [True, False, False, True, True]
    for pats in ((a, b), (b, a)):
        assert list(pulse.passes(_pulse_deck(), _pulse_res(pats), VIEW)) == \
            [False, False, False, True, True], pats


def test_constraint_boundary_is_the_smallest_probe_from_which_all_pass():
    """constraint.boundary: the smallest offset from which every larger one passes
    (not the largest); a step below the probes where all pass, a step beyond
    where none does. The verdict reads +MARGIN and -MARGIN, not the other way."""
    offs = 0.2 + constraint.STEPS * MARGIN
    step = MARGIN / 2
    cases = [([False, True, False, True, True], offs[3]),
             ([False, False, True, True, True], offs[2]),
             ([True, True, True, True, True], offs[0] - step),
             ([False, False, False, False, False], offs[-1] + step)]
    for ok, want in cases:
        assert constraint.boundary(offs, np.array(ok)) == pytest.approx(want), ok
    assert constraint.verdict(np.array([False, True, True, True, True]))
    assert not constraint.verdict(np.array([True, True, True, True, False]))
    assert not constraint.verdict(np.array([True, True, True, True, True]))


def test_pulse_boundary_is_the_smallest_width_from_which_all_pass():
    ws, below = pulse.widths(0.3, 0.1)
    assert not below and len(ws) == 5
    d = runner.Deck("nokit", "", (), info=dict(widths=ws, value=0.3, floor=0.1, minus_below=False))
    cases = [([False, True, False, True, True], True, ws[3]),
             ([False, False, True, True, True], True, ws[2]),
             ([True, True, True, True, True], False, ws[0] - MARGIN / 2)]
    for ok, verdict, want in cases:
        v, bound = pulse.judge(d, np.array(ok))
        assert v == verdict and bound == pytest.approx(want), ok


# --- max_capacitance -----------------------------------------------------------------

LOADS = [0.001, 0.05, 0.1]
SLEWS = [0.01, 1.0, 2.0]
MAX_TR = 1.5
# Rows per slew. The worst row within max_transition (slew 1.0) reaches 1.5 ns
# between 0.05 and 0.1 pF: 1.1 + (L - 0.05) / 0.05 x 0.8 = 1.5 at L = 0.075 pF.
# The other table never reaches it; the slew-2.0 row (past max_transition) is
# not counted (it passes 1.5 ns at the lightest load).
WORST = [[0.1, 0.3, 0.6], [0.5, 1.1, 1.9], [1.6, 2.5, 3.5]]
MILD = [[0.1, 0.2, 0.4], [0.4, 0.9, 1.3], [0.6, 1.0, 1.4]]
CROSSING = 0.075


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_max_capacitance_is_where_the_worst_transition_reaches_the_limit(worse):
    """characterize.max_capacitance: the load at which the worst (largest) output
    transition, rise or fall, over input slews up to max_transition, reaches
    default_max_transition; whichever table is the worse."""
    tables = {"rise_transition": np.array(WORST if worse == "rise" else MILD),
              "fall_transition": np.array(MILD if worse == "rise" else WORST)}
    cd = CellData("nokit_buf", 1.0, [PinData("A", "input"), PinData("X", "output")],
                  timing=[TimingArc("A", "X", "positive_unate", "combinational",
                                    np.array(SLEWS), np.array(LOADS), tables)])
    assert max_capacitance(cd, "X", MAX_TR) == pytest.approx(CROSSING, rel=1e-9)
    # both tables mild: never reached, the grid's last load
    mild = {k: np.array(MILD) for k in tables}
    cd.timing[0].tables = mild
    assert max_capacitance(cd, "X", MAX_TR) == pytest.approx(LOADS[-1])


def _limits_libs(worse: str, max_cap: float):
    t = lambda v: tab(v, SLEWS, LOADS, SLEW_LOAD)
    tm = libread.Timing("A", "positive_unate", "combinational", None, {
        "cell_rise": t(WORST), "rise_transition": t(WORST if worse == "rise" else MILD),
        "fall_transition": t(MILD if worse == "rise" else WORST)})
    attrs = {"default_max_transition": str(MAX_TR)}
    mk = lambda mc: llib([lcell("nokit_buf", [lpin("A", "input", max_tr=MAX_TR),
                                              lpin("X", "output", "A", [tm], max_cap=mc)])], attrs)
    return mk(max_cap), mk(LOADS[-1])


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_written_max_capacitance_is_checked_at_the_worst_transition(worse):
    """check/spec.py limits on a written Liberty: max_capacitance where the worst
    transition reaches max_transition passes; where only a milder table would,
    or at the grid's end with the worst past the limit, it does not."""
    written, kit = _limits_libs(worse, CROSSING)
    assert spec.limits(written, kit) == []
    for wrong in (LOADS[-1], 0.09, 0.06):
        written, kit = _limits_libs(worse, wrong)
        assert spec.limits(written, kit) != [], wrong


# --- the calculator: a net's worst slew -----------------------------------------------

def _nand(slew_a: float, slew_b: float):
    """A two-input cell whose A->Y and B->Y arcs give the scalar output slews given."""
    arc = lambda rel, s: libread.Timing(rel, "negative_unate", "combinational", None, {
        "cell_rise": tab(0.1), "cell_fall": tab(0.1),
        "rise_transition": tab(s), "fall_transition": tab(s / 2)})
    return lcell("nokit_nand2", [lpin("A", "input", rise=0.002, fall=0.002),
                                 lpin("B", "input", rise=0.002, fall=0.002),
                                 lpin("Y", "output", "!(A&B)", [arc("A", slew_a), arc("B", slew_b)])])


def _buf():
    """A buffer whose delay is its input slew (1-D over input_net_transition)."""
    t = tab([0.0, 1.0], [0.0, 1.0], None, ("input_net_transition",))
    return lcell("nokit_buf", [lpin("A", "input", rise=0.003, fall=0.003),
                               lpin("X", "output", "A", [libread.Timing(
                                   "A", "positive_unate", "combinational", None,
                                   {"cell_rise": t, "cell_fall": t,
                                    "rise_transition": tab(0.05), "fall_transition": tab(0.05)})])])


@pytest.mark.parametrize("a, b", [(0.30, 0.50), (0.50, 0.30)])
def test_net_slew_is_the_worst_of_its_arcs(a, b):
    """dcalc: a net driven through several arcs takes the largest slew per edge,
    and the next stage looks its tables up with it, whichever arc gives it."""
    lib = llib([_nand(a, b), _buf()])
    nl = Netlist("top", {"a": "input", "b": "input", "z": "output"},
                 [Instance("u1", "nokit_nand2", {"A": "a", "B": "b", "Y": "y"}),
                  Instance("u2", "nokit_buf", {"A": "y", "X": "z"})])
    prop = dcalc.propagate(nl, lib, dcalc.Constraints(input_transition={"a": {"rise": 0.1, "fall": 0.1},
                                                                          "b": {"rise": 0.1, "fall": 0.1}}))
    assert prop.slews["y"]["rise"] == pytest.approx(0.50)
    assert prop.slews["y"]["fall"] == pytest.approx(0.25)
    u2 = {r.from_edge: r for r in prop.results if r.instance == "u2"}
    assert u2["rise"].in_slew == pytest.approx(0.50) and u2["rise"].delay == pytest.approx(0.50)
    assert u2["fall"].in_slew == pytest.approx(0.25) and u2["fall"].delay == pytest.approx(0.25)


# --- power: the switching load, the duties ------------------------------------------

HEADER = NOKIT_HEADER + """  lu_table_template (del_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }
"""


def _power_liberty(rise_cap: float, fall_cap: float) -> str:
    tables = "".join(f'      {k} (del_2x2) {{ values ("0.1, 0.2", "0.3, 0.4"); }}\n'
                     for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    return HEADER + f"""  cell (nokit_buf) {{
    area : 1;
    pin (A) {{ direction : input; rise_capacitance : {rise_cap}; fall_capacitance : {fall_cap}; }}
    pin (X) {{
      direction : output; function : "A";
      timing () {{
        related_pin : "A"; timing_sense : positive_unate;
{tables}      }}
    }}
  }}
}}
"""


@pytest.mark.parametrize("rise_cap, fall_cap", [(0.010, 0.004), (0.004, 0.010)])
def test_switching_power_takes_the_larger_load(tmp_path, rise_cap, fall_cap):
    """power.attribute: switching power C VDD^2 / 2 x density on the larger of the
    net's rise and fall loads (the sink pin's rise_ or fall_capacitance,
    whichever is larger). No sta: the activities are given."""
    lib = tmp_path / "nokit.lib"
    lib.write_text(_power_liberty(rise_cap, fall_cap))
    v = tmp_path / "top.v"
    v.write_text("module top (a, z);\n  input a;\n  output z;\n  wire y;\n"
                 "  nokit_buf u1 (.A(a), .X(y));\n  nokit_buf u2 (.A(y), .X(z));\nendmodule\n")
    sdc = tmp_path / "top.sdc"
    sdc.write_text("set_input_transition 0.1 [get_ports a]\n")
    dens = {"u1/A": 1e8, "u1/X": 2e8, "u2/A": 2e8, "u2/X": 3e8}
    run = power.PowerRun(lib, v, sdc, {}, {}, {k: (d, 0.5, "x") for k, d in dens.items()}, 0.2, {})
    att = power.attribute(run)
    assert att.switching["u1"] == pytest.approx(0.5 * 0.010e-12 * 1.8 ** 2 * 2e8, rel=1e-9)
    assert att.switching["u2"] == pytest.approx(0.0, abs=1e-30)     # no load on z


@pytest.mark.parametrize("order", ["driver first", "load first"])
def test_net_duties_settle_whatever_the_instance_order(order):
    """power.net_duties iterates until the largest change of a pass is nil: with
    the inverters listed load first, the first pass sees an unset input and
    more passes must follow."""
    inv = lcell("nokit_inv", [lpin("A", "input"), lpin("Y", "output", "!A")])
    insts = [Instance("u1", "nokit_inv", {"A": "a", "Y": "n1"}),
             Instance("u2", "nokit_inv", {"A": "n1", "Y": "z"})]
    if order == "load first":
        insts = insts[::-1]
    nl = Netlist("top", {"a": "input", "z": "output"}, insts)
    duty = power.net_duties(nl, llib([inv]), {"a": 0.3})
    assert duty["n1"] == pytest.approx(0.7) and duty["z"] == pytest.approx(0.3)


# --- corners, samples, hidden power ------------------------------------------

SHIPPED = ["tt_025C_1v80", "tt_100C_1v80", "tt_n40C_1v60", "tt_025C_1v95", "ss_085C_1v80",
           "ff_085C_1v80"]


@pytest.mark.parametrize("want, got", [("tt_085C_1v80", "tt_100C_1v80"),
                                       ("tt_000C_1v80", "tt_025C_1v80"),
                                       ("tt_025C_1v70", "tt_025C_1v80"),
                                       ("tt_n40C_1v70", "tt_n40C_1v60"),
                                       ("tt_n40C_1v62", "tt_n40C_1v60"),
                                       ("tt_100C_1v90", "tt_025C_1v95")])
def test_nearest_shipped_corner(want, got):
    """The grids come from the shipped corner of the same process nearest in supply,
    then in temperature (the least distance, not the greatest), in either listing
    order."""
    for names in (SHIPPED, SHIPPED[::-1]):
        lib = SimpleNamespace(name="nokit", shipped_corners=lambda n=names: list(n))
        assert corner.nearest_shipped(lib, corner.parse(want)) == got, names


def test_ci_samples_between_entries_on_the_richest_flop():
    """harness.richest: the flop with the most kinds of timing group (not the
    fewest), whatever the order; the first on a tie; none without a flop."""
    def flop_cell(name, kinds):
        return lcell(name, [lpin("CLK", "input"), lpin("Q", "output", "IQ", [
            libread.Timing("CLK", None, k, None, {}) for k in kinds])], ff={"clocked_on": "CLK"})
    lib = llib([flop_cell("nokit_dfxtp", ["rising_edge", "setup_rising", "hold_rising", "min_pulse_width"]),
                flop_cell("nokit_dfrtp", ["rising_edge", "setup_rising", "hold_rising", "min_pulse_width",
                                          "clear", "recovery_rising", "removal_rising"]),
                flop_cell("nokit_dfrtp2", ["rising_edge", "setup_rising", "hold_rising", "min_pulse_width",
                                           "clear", "recovery_rising", "removal_rising"]),
                lcell("nokit_inv", [lpin("A", "input"), lpin("Y", "output", "!A")])])
    net = {n: SimpleNamespace(cell=n) for n in lib.cells}
    for order in (["nokit_inv", "nokit_dfxtp", "nokit_dfrtp"], ["nokit_dfrtp", "nokit_dfxtp", "nokit_inv"]):
        assert richest(lib, [net[n] for n in order]).cell == "nokit_dfrtp", order
    assert richest(lib, [net["nokit_dfrtp2"], net["nokit_dfrtp"]]).cell == "nokit_dfrtp2"
    assert richest(lib, [net["nokit_inv"]]) is None


@pytest.mark.parametrize("q", [1, 0])
def test_hidden_power_state_must_hold(q):
    """hidden.measured: Q stored high must stay above the upper threshold (its
    minimum), stored low below the lower one (its maximum); a dip the other
    extreme would hide is an error."""
    g = SimpleNamespace(when="D&!Q", tables={})
    d = runner.Deck("nokit", "", (), info=dict(q=q, cell=SimpleNamespace(name="nokit_dff"), pin="CLK",
                                                 group=g))
    base = {"q_at": q * 1.8, "q_up_vpwr": -1e-15, "q_up_vpb": 0.0, "q_dn_vpwr": -2e-15, "q_dn_vpb": 0.0}
    held = {"q_min": 1.75, "q_max": 1.8} if q else {"q_min": 0.0, "q_max": 0.05}
    moved = {"q_min": 1.0, "q_max": 1.8} if q else {"q_min": 0.0, "q_max": 0.9}
    got = hidden.measured(d, {**base, **held}, VIEW)
    assert got["rise_power"] == pytest.approx(1.8e-3) and got["fall_power"] == pytest.approx(3.6e-3)
    with pytest.raises(runner.HarnessError, match="Q moved"):
        hidden.measured(d, {**base, **moved}, VIEW)


# --- the kit split's medians ---------------------------------------------------------

def _split_libs(rise_errs, fall_errs, share_rise, share_fall):
    """A flop whose CLK->Q rise_power/fall_power are the kit's x (1 + err) on the
    kit's own 2x2 grid, and whose CLK groups hold a constant share."""
    axes = ([0.1, 1.0], [0.01, 0.1])
    e2 = lambda errs: tab(1.0 + np.array(errs, float).reshape(2, 2), *axes, ("input_transition_time",
                                                                             "total_output_net_capacitance"))
    share = lambda s: tab([s, s], axes[0], None, ("input_transition_time",))
    ff = {"clocked_on": "CLK", "next_state": "D", "names": ["IQ", "IQ_N"]}

    def flop(q_power, clk_power):
        return llib([lcell("nokit_dff", [
            lpin("CLK", "input", power_=clk_power), lpin("D", "input"),
            lpin("Q", "output", "IQ", power_=[libread.InternalPower("CLK", None, q_power)])], ff)])
    ours = flop({"rise_power": e2(rise_errs), "fall_power": e2(fall_errs)},
                [libread.InternalPower(None, "D&!Q", {"rise_power": share(share_rise)}),
                 libread.InternalPower(None, "!D&Q", {"rise_power": share(share_fall)})])
    kit = flop({"rise_power": e2([0, 0, 0, 0]), "fall_power": e2([0, 0, 0, 0])}, [])
    return ours, kit


def test_kit_split_reports_medians():
    """shipped.clk_q_energy_kit_split: the median of 8 skewed errors (not the mean,
    max or min), as written and with the clock's share put back on Q, whichever
    edge holds the large errors."""
    small, large = [0.01, 0.02, 0.03, 0.05], [0.07, 0.5, 0.9, 2.0]
    # written: sorted .01 .02 .03 .05 .07 .5 .9 2.0 -> (0.05 + 0.07) / 2 = 0.06 (mean 0.4475)
    # whole, shares 0.1 on rise and 0.2 on fall:
    #   small on rise: .11 .12 .13 .15 | .27 .7 1.1 2.2 -> (0.15 + 0.27) / 2 = 0.21
    #   large on rise: .17 .6 1.0 2.1 | .21 .22 .23 .25 -> (0.23 + 0.25) / 2 = 0.24
    for rise, fall, whole in ((small, large, 0.21), (large[::-1], small[::-1], 0.24)):
        ours, kit = _split_libs(rise, fall, 0.1, 0.2)
        got = sh.clk_q_energy_kit_split(ours, kit)
        assert got["n"] == 8
        assert got["written"] == pytest.approx(0.06, rel=1e-9)
        assert got["whole_on_q"] == pytest.approx(whole, rel=1e-9)


# --- leakage: the two gmins must agree --------------------------------------------

def _op(nw: float):
    """An op deck's results giving `nw` nW from a 1.8 V supply, output at its value."""
    amps = nw / (1.8 * 1e9)
    return {"v(y)": 1.8, "i(vpwr)": -amps, "i(vpb)": 0.0, "i(vgnd)": amps, "i(vnb)": 0.0}


@pytest.mark.parametrize("a, b, agree", [(10.0, 10.05, True), (10.0, 10.2, False),
                                         (1.0e-7, 1.5e-7, True), (1.0e-7, 2.5e-7, False)])
def test_leakage_gmin_agreement_is_the_larger_bound(a, b, agree):
    """leakage._values: the ops at GMIN and GMIN / 1000 agree within max(1 % of
    the second, the leakage bound's absolute part): relative for a large
    leakage, absolute for a tiny one; either gmin the larger."""
    deck = runner.Deck("nokit op", "", (), info=dict(out="y", want=1))
    for x, y in ((a, b), (b, a)):
        state = [dict(cell=SimpleNamespace(name="nokit_inv"), when="A")]
        if agree:
            got = leakage._values(state, [deck, deck], [_op(x), _op(y)], VIEW)
            assert got[0]["direct"] == pytest.approx(x) and got[0]["small_gmin"] == pytest.approx(y)
        else:
            with pytest.raises(runner.HarnessError, match="gmin matters"):
                leakage._values(state, [deck, deck], [_op(x), _op(y)], VIEW)


# --- the calculator's worst difference against report_dcalc and the report's constraint median ---

def test_worst_dcalc_difference_is_the_largest_in_either_order():
    from types import SimpleNamespace as NS
    from astel.check.agree import worst_differences
    a = (NS(delay=0.100, slew=0.050), NS(delay=0.101, slew=0.050))    # 1 ps delay, 0 slew
    b = (NS(delay=0.200, slew=0.080), NS(delay=0.190, slew=0.083))    # 10 ps delay, 3 ps slew
    c = (NS(delay=0.300, slew=0.020), NS(delay=0.302, slew=0.027))    # 2 ps delay, 7 ps slew
    for pairs in ([a, b, c], [c, b, a]):
        wd, ws = worst_differences(pairs)
        assert wd == pytest.approx(0.010) and ws == pytest.approx(0.007)
    with pytest.raises(ValueError, match="no arc timed"):
        worst_differences([])


def test_report_constraint_column_is_the_median_of_astel_minus_kit():
    from types import SimpleNamespace as NS
    from astel.report import median_difference_ps
    # differences (ps): +1, +2, +30 (median 2, mean 11, max 30, min 1), and another cell's +100
    pts = [NS(cell="f", cls="setup_rising", ours=o, kit=0.0) for o in (0.030, 0.001, 0.002)]
    pts.append(NS(cell="g", cls="setup_rising", ours=0.1, kit=0.0))
    assert median_difference_ps(pts, "f", "setup_rising") == "+2 (3)"
    assert median_difference_ps(list(reversed(pts)), "f", "setup_rising") == "+2 (3)"
    assert median_difference_ps(pts, "f", "hold_rising") == "-"


def checked(cells):
    """One harness value within tolerance per cell: the harness ran on each (a cell
    with none is left out as not checked), so the kit gate alone decides."""
    from astel.check.direct.rows import Row
    return [Row("comb_delay", "cell_rise", c, "A->Y", "p", 1.0, 1.0, 0.05) for c in cells]
