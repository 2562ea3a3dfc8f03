"""Every gate tried just inside its bound (must pass) and just past it (must
fail), on each side (too high, too low) and of each kind (relative where the
reference is large, absolute where it is small).

Bounds are taken from the specification (tests/fixtures/SPEC.toml) where it
names them, so a gate whose bound drifted from the spec, or whose comparison
has its sign flipped, fails here. Pin capacitance, leakage and the
constraint margin are ASTEL's own decisions (astel/spec.toml [project]).
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import numpy as np
import pytest

from astel import bounds, gaps, gate
from astel.check import sta, yosys
from astel.check import shipped as sh
from astel.check.agree import disagreements
from astel.check.direct import constraint, pulse
from astel.check.direct import run as runner
from astel.check.direct.rows import Row, tol_for
from astel.check.sta import DcalcRecord
from astel.kit import Kit
from astel.liberty import read as libread

HERE = Path(__file__).parent
SPEC = tomllib.load(open(HERE / "fixtures" / "SPEC.toml", "rb"))
T = SPEC["tolerances"]
P = bounds.SPEC["project"]
E = 1e-3          # "just": a thousandth of the bound past it or short of it


def cases(rel: float, abs_: float = 0.0):
    """(id, value, reference, must_pass): inside and past, high and low, per kind."""
    out = []
    ref_rel = 10 * abs_ / rel if abs_ else 1.0       # rel x ref = 10 x abs: relative governs
    ref_abs = 0.1 * abs_ / rel                       # rel x ref = abs / 10: absolute governs
    for side, name in ((1, "high"), (-1, "low")):
        for k, f in (("inside", 1 - E), ("past", 1 + E)):
            out.append((f"rel-{name}-{k}", ref_rel * (1 + side * rel * f), ref_rel, k == "inside"))
            if abs_:
                out.append((f"abs-{name}-{k}", ref_abs + side * abs_ * f, ref_abs, k == "inside"))
    return out


def _ids(cs):
    return [c[0] for c in cs]


# --- held-out values against the independent harness -------------------------------

HELDOUT = {
    "delay": (T["heldout_delay_rel"], T["heldout_delay_abs_ns"]),
    "transition": (T["heldout_delay_rel"], T["heldout_delay_abs_ns"]),
    "energy": (T["heldout_energy_rel"], T["heldout_energy_abs_pJ"]),
    "capacitance": (P["heldout_capacitance_rel"], 0.0),
    "leakage": (P["heldout_leakage_rel"], P["heldout_leakage_abs_nW"]),
}


@pytest.mark.parametrize("quantity", sorted(HELDOUT))
def test_heldout_gate(quantity):
    rel, abs_ = HELDOUT[quantity]
    cs = cases(rel, abs_)
    assert len(cs) == (8 if abs_ else 4)
    for cid, value, ref, must in cs:
        row = Row("x", "x", "cell", "A->Y", "here", value, ref, tol_for(quantity, ref))
        assert row.ok is must, f"{quantity} {cid}: {value} against {ref}"


# --- setup/hold probes ------------------------------------------------------------

@pytest.mark.parametrize("cid, boundary_off, must", [
    ("abs-high-inside", 1 - E, True), ("abs-high-past", 1 + E, False),
    ("abs-low-inside", -(1 - E), True), ("abs-low-past", -(1 + E), False)])
def test_constraint_gate(cid, boundary_off, must):
    """The flop's true boundary sits just inside or just past the written value +-
    the margin (fixture: ASTEL's margin); probes pass where the offset reaches it."""
    margin = P["constraint_margin_ns"]
    assert bounds.CONSTRAINT_MARGIN == margin
    written = 0.123
    offs = constraint.probe_offsets(written)
    true = written + boundary_off * margin
    ok = offs >= true
    assert constraint.verdict(ok) is must, cid


@pytest.mark.parametrize("cid, boundary_off, must", [
    ("abs-high-inside", 1 - E, True), ("abs-high-past", 1 + E, False),
    ("abs-low-inside", -(1 - E), True), ("abs-low-past", -(1 + E), False)])
def test_pulse_width_gate(cid, boundary_off, must):
    """min_pulse_width probes, away from the ramp floor: as setup/hold."""
    margin = P["constraint_margin_ns"]
    value, floor = 0.2, 0.0167
    w, below = pulse.widths(value, floor)
    ok = w >= value + boundary_off * margin
    d = runner.Deck("gate", "", (), info=dict(widths=w, value=value, floor=floor, minus_below=below))
    assert pulse.judge(d, ok)[0] is must, cid


@pytest.mark.parametrize("cid, boundary_off, must", [
    ("floor-high-inside", 1 - E, True), ("floor-high-past", 1 + E, False)])
def test_pulse_width_gate_at_the_floor(cid, boundary_off, must):
    """Written at the ramp floor: no narrower pulse exists, so only value + margin
    is judged; a flop needing more than that fails."""
    margin = P["constraint_margin_ns"]
    floor = 0.5 / 0.6
    w, below = pulse.widths(floor, floor)
    assert below
    ok = w >= floor + boundary_off * margin
    d = runner.Deck("gate", "", (), info=dict(widths=w, value=floor, floor=floor, minus_below=below))
    assert pulse.judge(d, ok)[0] is must, cid


# --- medians against the kit's shipped tables ----------------------------------------

SHIPPED = [("comb_delay", "schematic", T["shipped_delay_plain"]),
           ("clk_q_transition", "extracted", T["shipped_delay_extracted"]),
           ("comb_energy", "schematic", T["shipped_internal_power"]),
           ("clk_q_energy", "extracted", T["shipped_internal_power"])]


@pytest.mark.parametrize("cls, kind, b", SHIPPED)
def test_shipped_median_gate(cls, kind, b):
    """Relative only: the bound is on the median |relative error|."""
    for cid, value, ref, must in cases(b):
        kit = np.array([0.05, 0.1, 0.2, 0.4, 0.8])
        pts = [sh.Point(cls, "c", "t", float(k * value / ref), float(k)) for k in kit]
        m = sh.medians(pts)[cls]["median_rel"]
        assert sh.met(m, cls, kind) is must, f"{cls} {kind} {cid}: median {m}"


# --- the calculator against OpenSTA report_dcalc -------------------------------------

@pytest.mark.parametrize("what", ["delay", "slew"])
def test_dcalc_gate(what):
    for cid, value, ref, must in cases(T["dcalc_rel"], T["dcalc_abs_ns"]):
        sta_rec = DcalcRecord("u1", "inv", "A", "Y", "rise", "fall", ref, ref, None, None)
        ours = DcalcRecord("u1", "inv", "A", "Y", "rise", "fall", ref, ref, None, None)
        setattr(ours, what, value)
        assert (disagreements([(sta_rec, ours)]) == []) is must, f"{what} {cid}"


# --- OpenSTA warnings and Yosys check --------------------------------------------------

@pytest.fixture(scope="module")
def inv_liberty(tmp_path_factory) -> Path:
    hd = Kit().library("hd")
    text = libread.extract_cells(hd.shipped_liberty_text("tt_025C_1v80"),
                                 [hd.cell_name(c) for c in ("inv_1", "nand2_1", "clkbuf_8", "dfxtp_1")],
                                 "hd tt")
    path = tmp_path_factory.mktemp("gate") / "hd_tt_4.lib"
    path.write_text(text)
    return path


def test_opensta_warning_gate(inv_liberty, tmp_path):
    """Inside: the kit's own cells read clean. Past: one value OpenSTA warns on."""
    assert sta.read_check([inv_liberty]) == []
    text = inv_liberty.read_text()
    warn = tmp_path / "warn.lib"
    warn.write_text(text.replace("default_max_transition : 1.5000000000;",
                                 "default_max_transition : 0;", 1))
    lines = sta.read_check([warn])
    assert len(lines) == 1 and lines[0].startswith("Warning") and "warn.lib" in lines[0]


def test_yosys_check_gate(inv_liberty, tmp_path):
    """Inside: one driver on a net maps. Past: two drivers, which `check -assert` refuses."""
    yosys.map_design(HERE / "cases" / "one_driver.v", inv_liberty, "one_driver", tmp_path / "one.v")
    with pytest.raises(yosys.YosysError, match="check -assert"):
        yosys.map_design(HERE / "cases" / "two_drivers.v", inv_liberty, "two_drivers", tmp_path / "two.v")


# --- the gates that leave a model out (astel/gate.py) -----------------------------------

def _kit_points(errs: dict[str, float], cls="clk_q_delay", n=3):
    """n kit points per cell, each `err` off the kit (relative)."""
    return [sh.Point(cls, cell, f"p{i}", 1.0 + e, 1.0) for cell, e in errs.items() for i in range(n)]


@pytest.mark.parametrize("kind", ["schematic", "extracted"])
@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("k, f", [("past", 1 + E), ("inside", 1 - E)])
def test_kit_gate_leaves_out_the_worse_cell(kind, side, k, f):
    """Two cells of one class whose pooled median sits just past (inside) the
    bound: the worse cell is left out (nothing is), in either order of the cells,
    ASTEL above or below the kit; the class is then met over what is kept."""
    b = sh.bound("clk_q_delay", kind)
    good, bad = 0.2 * b, 2 * b * f - 0.2 * b        # median of the pooled six = (good + bad) / 2
    for order in (["A", "B"], ["B", "A"]):
        pts = _kit_points({c: side * (bad if c == "B" else good) for c in order})
        kept, miss = gate.judge(order, pts, checked(order), kind)
        if k == "past":
            assert [m.cell for m in miss] == ["B"] and kept == ["A"], order
            assert miss[0].gate == "kit" and miss[0].what == "clk_q_delay"
            assert miss[0].value == pytest.approx(bad)
        else:
            assert miss == [] and kept == order


def test_kit_gate_judges_each_class_and_spares_the_ungated():
    """A class whose median misses among several classes and cells: the cell
    furthest off goes and the class is met over the rest (the cell at 1.5x the
    bound stays: the class is a median, not a per-cell bound); constraint
    classes (reported, not gated) leave nothing out."""
    b = sh.bound("comb_delay", "extracted")
    pts = (_kit_points({"inv": 0.0, "nand": 0.0, "buf": 0.0}, "comb_transition")
           + _kit_points({"inv": 0.0, "nand": 3 * b, "buf": 1.5 * b}, "comb_delay")
           + _kit_points({"inv": 5.0, "nand": 5.0, "buf": 5.0}, "setup_rising"))
    kept, miss = gate.judge(["inv", "nand", "buf"], pts, checked(["inv", "nand", "buf"]), "extracted")
    assert kept == ["inv", "buf"] and [m.cell for m in miss] == ["nand"]


def _row(cell, lib, direct, tol):
    return Row("comb_delay", "cell_rise", cell, "A->Y", "p", lib, direct, tol)


@pytest.mark.parametrize("cid, value, ref, must", cases(T["heldout_delay_rel"], T["heldout_delay_abs_ns"]),
                         ids=_ids(cases(T["heldout_delay_rel"], T["heldout_delay_abs_ns"])))
def test_harness_gate_leaves_out_one_cell_among_good_ones(cid, value, ref, must):
    """One cell's value just past (inside) its tolerance, high and low, relative
    and absolute, among cells well inside: that cell alone goes (nothing goes)."""
    rows = [_row("A", ref, ref, tol_for("delay", ref)), _row("B", value, ref, tol_for("delay", ref)),
            _row("C", ref * 1.001, ref, tol_for("delay", ref))]
    kept, miss = gate.judge(["A", "B", "C"], None, rows, "extracted")
    assert (kept == ["A", "B", "C"] and miss == []) if must else \
        (kept == ["A", "C"] and [m.cell for m in miss] == ["B"] and miss[0].gate == "harness")


def _check_row(cell, cls, ok):
    return Row(cls, "rise_constraint", cell, "D vs CLK", "p", 0.1, 0.1, 0.01, verdict=ok)


@pytest.mark.parametrize("check", gate.CHECKS)
def test_a_timing_check_that_misses_goes_alone(check):
    """A flop whose only misses are one timing check's probes keeps its other
    models; the check is left out of it (the other flop keeps everything). A
    flop that also misses an arc goes whole, and no check of it is listed."""
    rows = [_check_row("F", check, False), _check_row("F", check, True), _check_row("G", check, True),
            _row("F", 1.0, 1.0, 0.05), _row("G", 1.0, 1.0, 0.05)]
    kept, miss = gate.judge(["F", "G"], None, rows, "extracted")
    assert kept == ["F", "G"] and [(m.cell, m.check) for m in miss] == [("F", check)]
    assert gate.checks_left_out(miss) == {"F": {check}}
    assert all(f.met for f in gate.figures("x", kept, None, rows, "extracted", miss))
    assert not all(f.met for f in gate.figures("x", kept, None, rows, "extracted", []))
    rows.append(_row("F", 2.0, 1.0, 0.05))
    kept, miss = gate.judge(["F", "G"], None, rows, "extracted")
    assert kept == ["G"] and [(m.cell, m.check) for m in miss] == [("F", None)]


def test_judge_without_kit_tables_uses_the_harness_alone():
    kept, miss = gate.judge(["A"], None, [_row("A", 1.0, 1.0, 0.05)], "schematic")
    assert kept == ["A"] and miss == []


def test_figures_on_what_is_written_miss_when_a_kept_cell_misses():
    """The figures judge the kept cells only: a cell left out does not count; a
    kept one out of tolerance is a missed figure (exit non-zero)."""
    rows = [_row("A", 1.0, 1.0, 0.05), _row("B", 2.0, 1.0, 0.05)]
    assert all(f.met for f in gate.figures("x", ["A"], None, rows, "extracted"))
    assert not all(f.met for f in gate.figures("x", ["A", "B"], None, rows, "extracted"))
    pts = _kit_points({"A": 0.0, "B": 1.0})
    assert all(f.met for f in gate.figures("x", ["A"], pts, [], "extracted"))
    assert not all(f.met for f in gate.figures("x", ["A", "B"], pts, [], "extracted"))


# --- the gap list ---------------------------------------------------------------------

def _gaps(tmp_path, rows: str):
    p = tmp_path / "GAPS.md"
    p.write_text("| id | gate | measured |\n|---|---|---|\n" + rows)
    return p


def test_left_out_models_against_the_gap_list(tmp_path):
    """A model left out needs its row; a row whose model a run wrote is stale
    (every row for an exact run; the kit gate's rows for a sampled one)."""
    kit = "| model.L.c.k.inv_1 | left out by the kit gate | x |\n"
    har = "| model.L.c.k.nand2_1 | left out by the harness gate | x |\n"
    rows = gaps.models(_gaps(tmp_path, kit + har))
    all_ = lambda r: True
    assert gaps.left_out_problems({"model.L.c.k.inv_1", "model.L.c.k.nand2_1"}, all_, rows, True) == []
    assert gaps.left_out_problems({"model.L.c.k.inv_1", "model.L.c.k.buf"}, all_, rows, False) != []
    assert gaps.left_out_problems({"model.L.c.k.nand2_1"}, all_, rows, False) != []     # kit row stale
    assert gaps.left_out_problems({"model.L.c.k.inv_1"}, all_, rows, False) == []       # sampled run
    assert gaps.left_out_problems({"model.L.c.k.inv_1"}, all_, rows, True) != []        # exact run
    assert gaps.left_out_problems(set(), lambda r: False, rows, True) == []             # not covered


def test_gap_list_missing_or_garbled_fails(tmp_path):
    with pytest.raises(gaps.GapsError, match="missing"):
        gaps.listed(tmp_path / "nothing.md")
    with pytest.raises(gaps.GapsError, match="neither"):
        gaps.listed(_gaps(tmp_path, "| written.shipped.tt.x | a median | 30 % |\n"))


def checked(cells):
    """One harness value within tolerance per cell: the harness ran on each (a cell
    with none is left out as not checked), so the kit gate alone decides."""
    from astel.check.direct.rows import Row
    return [Row("comb_delay", "cell_rise", c, "A->Y", "p", 1.0, 1.0, 0.05) for c in cells]


def test_a_cell_the_harness_did_not_check_is_left_out():
    """The harness gave values for A and C but none for B: B goes as not checked,
    whatever the kit says; A and C stay."""
    rows = [r for r in checked(["A", "B", "C"]) if r.cell != "B"]
    for order in (["A", "B", "C"], ["C", "B", "A"]):
        kept, miss = gate.judge(order, None, rows, "extracted")
        assert kept == [c for c in order if c != "B"]
        assert [(m.cell, m.what) for m in miss] == [("B", "not checked")]
