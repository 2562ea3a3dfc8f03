"""The decisions a seeded draw of mutants (max/min, median/mean, comparison
boundaries, [0]/[-1], + 1/- 1 on the tokens of astel/) found untested, each
tested on the decision itself, with no ngspice: tests/mutants/ plants each
mutant (named <file>_<line>_<operator>, the line at the draw's commit) and
tests/test_mutants.py checks these tests fail on it.

The harness decks here are built, never run: from the committed ss 125 C
sample's dfrtp_1 (its CLK->Q and clear groups as written), with setup,
recovery and min_pulse_width groups planted on it (the committed samples
hold none), so only a deck's shape is judged, no figure. The model file a
deck includes is a name only (`nokit_models.spice`).
"""
from __future__ import annotations

import copy
import math
import re
from pathlib import Path
from types import SimpleNamespace as NS

import numpy as np
import pytest

from astel import spice
from astel.arcs import bisect
from astel.arcs.constraint import D_KINDS, ConstraintPoint, _point
from astel.arcs.stimulus import tmax
from astel.characterize import max_capacitance
from astel.check import power
from astel.check.direct import constraint, leakage, pulse, recovery, timing
from astel.check.direct import run as runner
from astel.check.direct.constraint import END_FRACTION
from astel.check.direct.rows import MARGIN
from astel.check.direct.view import View, view
from astel.kit import Kit
from astel.liberty import read as libread
from astel.liberty.read import Table, Timing
from astel.netlist import extract
from astel.netlist.schematic import CellNetlist, internal_nodes, schematic

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "samples" / "astel_sky130_fd_sc_hd__ss_125C_1v60.lib"
HD = Kit().library("hd")
MODELS = "nokit_models.spice"
# a power-of-two VDD: a fraction of it and back is exact, so a probe can sit on a limit
V2 = View(vdd=2.0, temp=25.0, v50=0.5, lower=0.2, upper=0.8, derate=1.0)


@pytest.fixture(scope="module")
def sample():
    return libread.read(SAMPLE)


def _t2(values) -> Table:
    return Table("planted", ("related_pin_transition", "constrained_pin_transition"),
                 np.array([0.06, 0.4, 1.5]), np.array([0.05, 0.35, 1.2]), np.array(values, float))


def _t1(values) -> Table:
    return Table("planted", ("related_pin_transition",), np.array([0.06, 0.4, 1.5]), None,
                 np.array(values, float))


@pytest.fixture(scope="module")
def flop(sample):
    """(library, dfrtp_1, its netlist) with setup/hold, recovery/removal and min_pulse_width
    groups planted (values of the right shape and size, never judged)."""
    lib = copy.deepcopy(sample)
    c = lib.cell(HD.cell_name("dfrtp_1"))
    grid = [[0.15, 0.2, 0.4], [0.18, 0.23, 0.45], [0.3, 0.35, 0.6]]
    c.pins["D"].timing += [Timing("CLK", None, kind, None,
                                  {"rise_constraint": _t2(grid), "fall_constraint": _t2(grid)}, 10.0)
                           for kind in ("setup_rising", "hold_rising")]
    c.pins["RESET_B"].timing += [*(Timing("CLK", None, kind, None, {"rise_constraint": _t2(grid)}, 10.0)
                                   for kind in ("recovery_rising", "removal_rising")),
                                 Timing("RESET_B", None, "min_pulse_width", None,
                                        {"fall_constraint": _t1([0.3, 0.6, 1.9])}, 10.0)]
    c.pins["CLK"].timing += [Timing("CLK", None, "min_pulse_width", None,
                                    {"rise_constraint": _t1([0.3, 0.6, 1.9]),
                                     "fall_constraint": _t1([0.3, 0.6, 1.9])}, 10.0)]
    return lib, c, schematic(HD, "dfrtp_1")


def _deck(**info) -> runner.Deck:
    return runner.Deck("planted", "", (), info=info)


# --- harness decks ------------------------------------------------------------------

def test_flop_decks_load_q_with_the_clk_q_tables_lightest_load(flop):
    """Every flop constraint deck loads Q as characterisation does: the CLK->Q
    table's first (lightest) load (characterize.py: load0 = the grid's first)."""
    lib, c, net = flop
    loads = next(t for t in c.pins["Q"].timing if t.timing_type == "rising_edge").tables["cell_rise"].index_2
    assert loads[0] < loads[-1]
    decks = (pulse.decks(lib, [net], MODELS, pulse.centre)
             + recovery.decks(lib, [net], MODELS, constraint.centre)
             + constraint.decks(lib, [net], MODELS, constraint.centre))
    assert len(decks) == 3 + 2 + 4
    for d in decks:
        caps = re.findall(r"^CL\S* q_\S+ 0 (\S+)p$", d.text, re.M)
        assert caps, d.title
        assert [float(x) for x in caps] == pytest.approx([loads[0]] * len(caps), rel=1e-5), d.title


def test_recovery_probes_each_history_once(flop):
    """Per offset, one flop with Q loaded high and cleared before the release (the
    first len(offs), HISTORIES[0]) and one with the clear held from the start."""
    lib, c, net = flop
    decks = recovery.decks(lib, [net], MODELS, constraint.centre)
    assert {d.info["recovery"] for d in decks} == {True, False}
    for d in decks:
        n = len(d.info["offs"])
        waves = {int(k): w.split() for k, w in
                 re.findall(r"^VRESET_B_(\d+) r_\d+ 0 PWL\((.*)\)$", d.text, re.M)}
        assert sorted(waves) == list(range(2 * n)), d.title
        assert [len(waves[k]) // 2 for k in range(2 * n)] == [7] * n + [3] * n, d.title
        # the cleared history: RESET_B released early, Q loaded, cleared again
        assert all(float(waves[k][3]) == 0 and float(waves[k][5]) > 0 for k in range(n))


def _s_meas(text: str, tag: str) -> tuple[float, str, float]:
    m = re.search(rf"^\.meas tran s_{tag} TRIG v\((\w+)\) VAL=(\S+) (RISE|FALL)=1 "
                  rf"TARG v\(\1\) VAL=(\S+) \3=1$", text, re.M)
    assert m, tag
    return float(m[2]), m[3], float(m[4])


@pytest.mark.parametrize("cell", ["inv_1", "clkbuf_8"])     # negative and positive unate
def test_comb_deck_times_a_transition_from_the_threshold_crossed_first(sample, cell):
    v = view(sample)
    arc = timing.arcs_of(sample, [schematic(HD, cell)])[0]
    d = timing.comb_deck(arc, v, MODELS, 0.1, 0.01)
    lo, hi = v.lower * v.vdd, v.upper * v.vdd
    assert d.info["rise_on_up"] == (cell == "clkbuf_8")
    for tag in ("up", "dn"):
        first, edge, last = _s_meas(d.text, tag)
        assert edge == ("RISE" if d.info["rise_on_up"] == (tag == "up") else "FALL")
        assert (first, last) == pytest.approx((lo, hi) if edge == "RISE" else (hi, lo))


def test_flop_sample_takes_the_middle_slew_at_each_load(sample):
    """CI's sample of CLK->Q points: the middle of the full check's slews, at each
    load multiple (flop_points' docstring)."""
    tm = next(t for t in sample.cell(HD.cell_name("dfxtp_1")).pins["Q"].timing
              if t.timing_type == "rising_edge")
    cin = sample.cin_inv()
    loads = [cin * m for m in timing.FLOP_LOADS]
    slews = sorted({s for s, ld in timing.flop_points(tm, cin) if ld in loads})
    assert len(slews) >= 3
    assert timing.flop_points(tm, cin, sample=True) == [(slews[len(slews) // 2], ld) for ld in loads]


# --- harness verdicts ----------------------------------------------------------------

@pytest.mark.parametrize("d1", [1, 0])
def test_setup_probe_must_end_past_90_percent(d1):
    """A probe passes only if Q ends past END_FRACTION of its rail: on the limit
    itself it fails, one ulp past it passes; on time at the limit time passes."""
    edge = END_FRACTION * V2.vdd if d1 else (1 - END_FRACTION) * V2.vdd
    assert (edge / V2.vdd == END_FRACTION) if d1 else (edge / V2.vdd == 1 - END_FRACTION)
    past = math.nextafter(edge, math.inf if d1 else -math.inf)
    d = _deck(c3m=10.0, push=1.1, offs=constraint.probe_offsets(0.1)[:4], d1=d1)
    on_time = 10.0 * 1e-9 + 1.1 * 2e-10
    res = {"dref": 2e-10, "tq_0": on_time, "ve_0": edge, "tq_1": on_time, "ve_1": past,
           "tq_2": math.nextafter(on_time, math.inf), "ve_2": past, "tq_3": None, "ve_3": past}
    assert list(constraint.passes(d, res, V2)) == [False, True, False, False]


def test_constraint_boundary_beyond_the_probes_is_a_step_out():
    offs = constraint.probe_offsets(0.2)
    step = offs[1] - offs[0]
    T, F = True, False
    assert constraint.boundary(offs, np.array([T] * 5)) == pytest.approx(offs[0] - step)
    assert constraint.boundary(offs, np.array([F] * 5)) == pytest.approx(offs[-1] + step)
    assert constraint.boundary(offs, np.array([F, F, T, T, T])) == pytest.approx(offs[2])
    assert constraint.boundary(offs, np.array([T, F, F, T, T])) == pytest.approx(offs[3])


def _pulse(value: float, floor: float):
    ws, below = pulse.widths(value, floor)
    return _deck(widths=ws, value=value, floor=floor, minus_below=below), ws


def test_pulse_judge_verdict_and_boundary():
    T, F = True, False
    d, ws = _pulse(0.2, 0.0167)                     # five probes, none at the floor
    assert len(ws) == 5
    assert pulse.judge(d, np.array([F, F, T, T, T])) == (True, ws[2])
    assert pulse.judge(d, np.array([F, F, F, F, T])) == (True, ws[4])
    assert pulse.judge(d, np.array([F, T, F, T, T])) == (True, ws[3])
    assert pulse.judge(d, np.array([T] * 5)) == (False, pytest.approx(ws[0] - MARGIN / 2))
    assert pulse.judge(d, np.array([F] * 5)) == (False, pytest.approx(ws[-1] + MARGIN / 2))
    assert pulse.judge(d, np.array([T, T, T, T, F])) == (False, pytest.approx(ws[-1] + MARGIN / 2))


def test_pulse_boundary_is_never_below_the_floor():
    """Where the narrowest probe is the floor (the pin's full ramp) and every probe
    passes, the boundary is the floor itself: no narrower pulse exists."""
    T, F = True, False
    floor = 0.5 / 0.6
    d, ws = _pulse(floor + 0.004, floor)
    assert d.info["minus_below"] and ws[0] == floor and len(ws) == 4
    assert pulse.judge(d, np.array([T] * 4)) == (True, floor)
    assert pulse.judge(d, np.array([F, T, T, T])) == (True, ws[1])
    assert pulse.judge(d, np.array([T, T, T, F])) == (False, pytest.approx(ws[-1] + MARGIN / 2))


def test_leakage_output_within_a_tenth_of_vdd():
    v = View(vdd=1.8, temp=25.0, v50=0.5, lower=0.2, upper=0.8, derate=1.0)
    res = {"i(vpwr)": -1e-9, "i(vpb)": -1e-12, "i(vgnd)": 1e-9, "i(vnb)": 1e-12}
    low = _deck(out="q", want=0)
    assert leakage._op_value(low, {**res, "v(q)": 0.1 * v.vdd}, v)["vout"] == 0.1 * v.vdd   # on the bound
    with pytest.raises(runner.HarnessError, match="sits at"):
        leakage._op_value(low, {**res, "v(q)": math.nextafter(0.1 * v.vdd, 1.0)}, v)
    high = _deck(out="q", want=1)
    leakage._op_value(high, {**res, "v(q)": 0.91 * v.vdd}, v)
    with pytest.raises(runner.HarnessError, match="sits at"):
        leakage._op_value(high, {**res, "v(q)": 0.89 * v.vdd}, v)


# --- characterisation stimulus ------------------------------------------------------

COND = NS(vdd=1.8, ramp=lambda slew_ns: slew_ns / 0.6)     # 20-80 % thresholds, derate 1
FLOP_NET = NS(cell="sky130_fd_sc_hd__dfxtp_1")


@pytest.mark.parametrize("kind", D_KINDS)
@pytest.mark.parametrize("d_rise", [True, False])
@pytest.mark.parametrize("slews", [(0.1, 0.4), (0.4, 0.1)])
def test_setup_hold_point_moves_d_by_the_offset(kind, d_rise, slews):
    """D's constrained edge has its 50 % point at CLK's 50 % - offset (setup) or +
    offset (hold) at every offset of the bracket, its breakpoints in time order;
    the time step is set by the faster of the two ramps."""
    b = _point(FLOP_NET, COND, ConstraintPoint(kind, d_rise, slews[0], slews[1], 0.005))
    tr, trd = (COND.ramp(s) * 1e-9 for s in slews)
    (t1, _), (t2, _) = b.fixed["clk"][-2:]
    c2m = (t1 + t2) / 2
    edge = (1, 2) if kind == "setup_rising" else (3, 4)
    sign = -1.0 if kind == "setup_rising" else 1.0
    for off in (b.lo, b.ref, 0.0, b.hi):
        t = [ta + tb * off for ta, tb, _ in b.moving]
        assert all(x < y for x, y in zip(t, t[1:])), (off, t)
        a, z = (b.moving[k] for k in edge)
        assert a[2] != z[2]
        assert t[edge[1]] - t[edge[0]] == pytest.approx(trd)
        assert (t[edge[0]] + t[edge[1]]) / 2 == pytest.approx(c2m + sign * off, abs=1e-15)
    assert b.tmax == tmax(np.array([min(tr, trd)]))[0]
    assert b.tmax < tmax(np.array([max(tr, trd)]))[0]


def _bp(stay: bool = False) -> bisect.BisectPoint:
    return bisect.BisectPoint("p", [(0.0, 0.0, 0.0)], {}, -1e-9, 1e-9, 1e-9, 0.0, 0.0, 1.0, 1e-9,
                              1e-15, 1e-12, 1e-12, stay=stay)


def test_bisection_needs_a_positive_reference_delay():
    res = lambda dref: {"lofail": np.ones(2), "dref": np.array([2e-11, dref]),
                        "off": np.array([1e-11, 2e-11])}
    sw = NS(title="planted", labels=["a", "b"], extra={"points": [_bp(), _bp()]})
    assert bisect.results(sw, res(1e-13)) == pytest.approx([0.01, 0.02])
    for dref in (0.0, -1e-13):
        with pytest.raises(spice.MeasurementError, match="no reference delay at b"):
            bisect.results(sw, res(dref))
    removal = NS(title="planted", labels=["a", "b"], extra={"points": [_bp(), _bp(stay=True)]})
    assert bisect.results(removal, res(0.0)) == pytest.approx([0.01, 0.02])


# --- max_capacitance -----------------------------------------------------------------

def _cd(slews, loads, rows, kind="rise_transition"):
    return NS(name="nokit_cell", timing=[NS(pin="Y", slews=np.array(slews, float),
                                           loads=np.array(loads, float),
                                           tables={kind: np.array(rows, float)})])


def test_max_capacitance_is_the_last_load_where_none_passes():
    cd = _cd([0.01, 1.5], [0.0005, 0.01, 0.15], [[0.02, 0.2, 0.9], [0.3, 0.5, 1.2]])
    assert max_capacitance(cd, "Y", 1.5) == 0.15


@pytest.mark.parametrize("last", [0.15, 0.3, 0.17, 0.18])   # odd and even binary mantissas
def test_max_capacitance_at_max_transition_exactly_is_the_last_load(last):
    cd = _cd([0.01], [0.0005, 0.01, last], [[0.02, 0.3, 1.5]])
    assert max_capacitance(cd, "Y", 1.5) == last


def test_max_capacitance_counts_slews_up_to_max_transition_within_rounding():
    """Slews up to max_transition x (1 + 1e-9) count (a grid slew written rounded);
    one ulp past that they do not."""
    rows = [[0.05, 0.3, 0.8], [0.3, 1.0, 2.0]]
    edge = 1.5 * (1 + 1e-9)
    assert max_capacitance(_cd([0.01, edge], [0.001, 0.05, 0.15], rows), "Y", 1.5) == pytest.approx(0.1)
    past = math.nextafter(edge, math.inf)
    assert max_capacitance(_cd([0.01, past], [0.001, 0.05, 0.15], rows), "Y", 1.5) == 0.15


# --- netlists -------------------------------------------------------------------------

MAGIC = """* NGSPICE file created from nokit_cell.ext - technology: nokit

.subckt nokit_cell A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nokit_nfet ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB nokit_pfet ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VPB 0.01774f
.ends
"""


def test_magic_netlist_takes_the_schematic_port_order():
    out = extract._reorder_ports(MAGIC, "nokit_cell", ["Y", "A", "VGND", "VNB", "VPB", "VPWR"], "planted")
    lines = out.splitlines()
    assert lines[0] == ".subckt nokit_cell Y A VGND VNB VPB VPWR" and lines[-1] == ".ends"
    assert "X0 Y A VGND VNB nokit_nfet" in out and "NGSPICE" not in out
    with pytest.raises(RuntimeError, match="differ from schematic"):
        extract._reorder_ports(MAGIC, "nokit_cell", ["B", "A", "VGND", "VNB", "VPB", "VPWR"], "planted")


def _pins_report(pairs) -> str:
    return ("Netlists match uniquely with port errors.\n\nSubcircuit pins:\n"
            "Circuit 1: c |Circuit 2: c\n------|------\n"
            + "".join(f"{a} |{b}\n" for a, b in pairs)
            + "------\nFinal result: Circuits match uniquely.\n")


def test_lvs_pins_paired_under_other_names_fail():
    ok, summary = extract.parse_lvs_report(_pins_report([("A", "A"), ("Y", "Y")]))
    assert ok and "port order only" in summary
    ok, summary = extract.parse_lvs_report(_pins_report([("A", "A"), ("Y", "Z")]))
    assert not ok and "Y vs Z" in summary


def test_internal_nodes_take_magic_floating_capacitors(tmp_path):
    """Magic's ext2spice marks a capacitor to a node no device touches with a
    trailing `**FLOATING`; the line is a capacitor, its nodes count."""
    path = tmp_path / "nokit_cell.spice"
    path.write_text("* nokit_cell, extracted\n.subckt nokit_cell A VGND VNB VPB VPWR Y\n"
                    "X0 Y A VGND VNB nokit_nfet w=0.65 l=0.15\nX1 n1 A VPWR VPB nokit_pfet w=1 l=0.15\n"
                    "* C9 n9 VGND 1f\nC0 Y VSUBS 0.69f **FLOATING\nC1 n1 VPWR 0.1f\n.ends\n")
    net = CellNetlist("nokit_cell", path, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "extracted")
    assert internal_nodes(net) == ["n1", "VSUBS"]


# --- power ----------------------------------------------------------------------------

def test_port_activity_limits_hold_and_past_them_fail():
    ok = {"rst_n": (0.0, 1.0), "a": (1e6, 0.0), "b": (0.0, 0.0)}
    assert power.port_activities(ok) == ok
    assert power.port_activities(None) == power.PORT_ACTIVITY
    for bad in ({"a": (-1e-9, 0.5)}, {"a": (1.0, -1e-12)}, {"a": (1.0, 1 + 1e-12)}, {"1a": (1.0, 0.5)}):
        with pytest.raises(power.PowerError, match="port activity"):
            power.port_activities(bad)


@pytest.mark.parametrize("duty", [0.3, 2e-12, 1e-12])
def test_flop_chain_settles_to_its_port_duty(sample, duty):
    """Three flops in a chain, listed last first: each pass moves the duty one flop
    on. At a port duty of 1e-12 a pass changes a duty by exactly the tolerance,
    which is not yet settled: the last flop still takes the port's duty."""
    ff = HD.cell_name("dfxtp_1")
    inst = lambda n, d, q: NS(name=n, cell=ff, pins={"CLK": "clk", "D": d, "Q": q})
    nl = NS(module="chain", instances=[inst("f3", "q2", "q3"), inst("f2", "q1", "q2"),
                                        inst("f1", "din", "q1")])
    got = power.net_duties(nl, sample, {"din": duty, "clk": 0.5})
    assert [got[q] for q in ("q1", "q2", "q3")] == [duty] * 3


# --- the pool ---------------------------------------------------------------------------

def test_pool_takes_the_cores_this_process_may_use_capped_by_astel_jobs(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.delenv("ASTEL_JOBS", raising=False)
    assert spice.workers() == 8
    for jobs, want in (("3", 3), ("16", 8), ("1", 1), ("0", 1)):
        monkeypatch.setenv("ASTEL_JOBS", jobs)
        assert spice.workers() == want, jobs
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.delenv("ASTEL_JOBS")
    assert spice.workers() == 2


class _Points:
    """A sweep's length, min_points and split, no deck."""

    def __init__(self, n: int, min_points: int):
        self.n, self.min_points = n, min_points

    def __len__(self):
        return self.n

    def split(self, k: int) -> list[int]:
        return list(range(k))


@pytest.mark.parametrize("n, min_points, workers, want",
                         [(10, 1, 4, 4), (10, 1, 16, 10), (10, 3, 8, 3), (10, 3, 2, 2), (2, 5, 8, 1)])
def test_sweep_cut_into_the_workers_each_of_at_least_min_points(n, min_points, workers, want):
    assert len(spice.pieces(_Points(n, min_points), workers)) == want
