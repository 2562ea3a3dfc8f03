"""Points between table entries: the harness reads a table between its entries
as a timing tool does, probes there by a fixed rule (off the grid in both
axes, the last interval included), and so catches a table that is right at
every entry but wrong between them."""
from __future__ import annotations

import copy
from pathlib import Path

import numpy as np
import pytest

from astel.calc.table import lookup
from astel.check.direct import constraint, pulse, recovery, timing
from astel.check.direct.rows import MARGIN
from astel.check.direct.view import (FRACTIONS, at_position, cell_positions, interval_positions,
                                     lattice_positions)
from astel.liberty.read import Table, Timing

ROOT = Path(__file__).parents[1]
AX1 = np.array([0.01, 0.5, 1.5])      # the kit's hd tt constraint axis
AX2 = np.array([0.02, 0.3, 2.5])
# corners (and every entry) all differ; bent, so bilinear differs from any plane
VALS = np.array([[0.10, 0.25, 0.70],
                 [0.05, 0.40, 0.90],
                 [0.20, 0.35, 1.60]])


def _bilinear(a1, a2, v, x1, x2):
    """By hand: the grid cell holding (x1, x2), its four corners weighted linearly."""
    i = min(max(int(np.searchsorted(a1, x1, side="right")) - 1, 0), len(a1) - 2)
    j = min(max(int(np.searchsorted(a2, x2, side="right")) - 1, 0), len(a2) - 2)
    t = (x1 - a1[i]) / (a1[i + 1] - a1[i])
    u = (x2 - a2[j]) / (a2[j + 1] - a2[j])
    return ((1 - t) * (1 - u) * v[i, j] + t * (1 - u) * v[i + 1, j]
            + (1 - t) * u * v[i, j + 1] + t * u * v[i + 1, j + 1])


def _ctab(related_first=True):
    if related_first:
        return Table("t", ("related_pin_transition", "constrained_pin_transition"), AX1, AX2, VALS)
    return Table("t", ("constrained_pin_transition", "related_pin_transition"), AX2, AX1, VALS.T)


# (CLK, pin) off the grid in both axes: the first cell, an inner one, the last
# interval of both axes, and the last of one with the first of the other
OFF = [(0.1, 0.05), (0.7, 0.9), (1.2, 2.0), (1.2, 0.05), (0.02, 2.2)]


@pytest.mark.parametrize("related_first", [True, False])
@pytest.mark.parametrize("clk, pin", OFF)
def test_constraint_read_between_entries(related_first, clk, pin):
    want = _bilinear(AX1, AX2, VALS, clk, pin)
    assert constraint.written_at(_ctab(related_first), clk, pin) == pytest.approx(want, rel=1e-12)


def test_constraint_read_at_entries_and_by_position():
    tab = _ctab(False)          # swapped axis order: positions still count (CLK, pin)
    for i in range(3):
        for j in range(3):
            c, p, v, between = constraint.point_of(tab, i, j)
            assert (c, p, v, between) == (AX1[i], AX2[j], VALS[i, j], False)
    c, p, v, between = constraint.point_of(tab, 1 + 1 / 3, 1 + 2 / 3)     # the last cell
    assert between and c == pytest.approx(0.5 * 3 ** (1 / 3)) and p == pytest.approx(0.3 * (2.5 / 0.3) ** (2 / 3))
    assert v == pytest.approx(_bilinear(AX1, AX2, VALS, c, p))
    # swapping the axes' meaning (CLK read as the pin) gives another value: the order matters
    assert constraint.written_at(_ctab(), p, c) != pytest.approx(v, rel=1e-3)


@pytest.mark.parametrize("slew, load", [(0.1, 0.05), (1.2, 2.0), (1.2, 0.05), (0.02, 2.2)])
def test_timing_read_between_entries(slew, load):
    """The timing tables (input transition, load) are read by calc.table.lookup."""
    tab = Table("t", ("input_net_transition", "total_output_net_capacitance"), AX1, AX2, VALS)
    assert lookup(tab, slew, load) == pytest.approx(_bilinear(AX1, AX2, VALS, slew, load), rel=1e-12)
    swapped = Table("t", ("total_output_net_capacitance", "input_net_transition"), AX2, AX1, VALS.T)
    assert lookup(swapped, slew, load) == pytest.approx(_bilinear(AX1, AX2, VALS, slew, load), rel=1e-12)


@pytest.mark.parametrize("x", [0.2, 0.9, 1.4])
def test_pulse_width_read_between_entries(x):
    """1-D: a rising then a falling interval (0.2 in the first, 1.4 in the last)."""
    vals = np.array([0.30, 0.55, 0.45])
    i = 0 if x < AX1[1] else 1
    want = vals[i] + (x - AX1[i]) / (AX1[i + 1] - AX1[i]) * (vals[i + 1] - vals[i])
    tab = Table("p", ("related_pin_transition",), AX1, None, vals)
    assert lookup(tab, x, 0.0) == pytest.approx(want, rel=1e-12)


def test_positions_by_rule():
    # an axis position is the entry itself at an integer, geometric between
    assert at_position(AX1, 2) == AX1[2] and at_position(AX1, 0) == AX1[0]
    assert at_position(AX1, 1.5) == pytest.approx(np.sqrt(0.5 * 1.5))
    with pytest.raises(Exception):
        at_position(AX1, 2.5)
    # one point inside every cell, never on a grid line, both fractions on each axis
    ps = cell_positions(3, 4)
    assert len(ps) == 2 * 3
    assert {(int(a), int(b)) for a, b in ps} == {(i, j) for i in range(2) for j in range(3)}
    frac = lambda x: min(FRACTIONS, key=lambda f: abs(x % 1 - f))
    assert all(np.isclose(a % 1, frac(a)) and np.isclose(b % 1, frac(b)) for a, b in ps)
    assert {frac(a) for a, _ in ps} == set(FRACTIONS) == {frac(b) for _, b in ps}
    assert (1 + 1 / 3, 2 + 2 / 3) in ps or (1 + 2 / 3, 2 + 1 / 3) in ps      # the last cell
    assert interval_positions(3) == pytest.approx([1 / 3, 2 / 3, 4 / 3, 5 / 3])
    # the lattice: fixed (the same twice), off the grid, spread over every slew
    # interval of a 7x7 table, and the last cell always among them
    lat = lattice_positions(7, 7, 36)
    assert lat == lattice_positions(7, 7, 36) and len(lat) == 36
    assert all(0.2 <= a % 1 <= 0.8 and 0.2 <= b % 1 <= 0.8 for a, b in lat)
    assert {int(a) for a, _ in lat} == set(range(6)) == {int(b) for _, b in lat}
    assert lat[-1] == (5 + 2 / 3, 5 + 2 / 3)
    assert lattice_positions(25, 13, 4)[-1] == (23 + 2 / 3, 11 + 2 / 3)


def _tm(n1, n2):
    tab = Table("t", ("input_net_transition", "total_output_net_capacitance"),
                np.geomspace(0.01, 1.5, n1), np.geomspace(5e-4, 0.17, n2), np.zeros((n1, n2)))
    return Timing("A", "positive_unate", "combinational", None, {"cell_rise": tab})


def test_timing_points_between_entries_in_the_last_interval():
    tm = _tm(7, 7)
    a1, a2 = tm.tables["cell_rise"].index_1, tm.tables["cell_rise"].index_2
    for pts in (timing.comb_points(tm), timing.comb_points(tm, timing.SAMPLE_POINTS)):
        assert not any(np.isclose(s, a1).any() or np.isclose(l, a2).any() for s, l in pts)
        assert any(s > a1[-2] and l > a2[-2] for s, l in pts)      # the last cell
    cin = 2.3e-3
    pts = timing.flop_points(tm, cin)
    assert not any(np.isclose(s, a1).any() for s, _ in pts)
    assert any(s > a1[-2] and l > a2[-2] for s, l in pts)
    off_load = [p for p in pts if not any(np.isclose(p[1], cin * m) for m in timing.FLOP_LOADS)]
    assert off_load and not any(np.isclose(l, a2).any() for _, l in off_load)
    few = timing.flop_points(tm, cin, sample=True)
    assert len(few) == len(timing.FLOP_LOADS) and len({s for s, _ in few}) == 1
    assert set(few) < set(pts) and not np.isclose(few[0][0], a1).any()


def test_sample_picks_a_few_between_entries():
    """CI's sample between entries: one point per constraint table, inside the cell
    beyond the centre entry; per pulse-width table one in the last interval."""
    ps = [(float(i), float(j)) for i in range(3) for j in range(3)] + cell_positions(3, 3)
    assert [p for p in ps if constraint.sample_between("setup_rising", "rise_constraint", *p)] == \
        [constraint.SAMPLE_BETWEEN] == [cell_positions(3, 3)[-1]]
    assert constraint.between("k", "t", *constraint.SAMPLE_BETWEEN)
    assert [p for p in ps if constraint.centre("setup_rising", "rise_constraint", *p)] == [(1.0, 1.0)]
    xs = [0.0, 1.0, 2.0] + interval_positions(3)
    assert [x for x in xs if pulse.sample_between("CLK", "rise_constraint", x)] == [pulse.SAMPLE_BETWEEN]
    assert pulse.SAMPLE_BETWEEN == pytest.approx(5 / 3)


# --- a table right at every entry, wrong between: fresh ngspice runs ------------------

@pytest.fixture(scope="module")
def tt_sample(written):
    """CI's fresh tt schematic library as characterised (conftest's `written`:
    every cell before the gates; the committed sample holds no dfrtp_1, which
    the kit gate left out), dfrtp_1's schematic netlist and the corner's models."""
    lib, nets, models, _ = written
    return lib, nets["dfrtp_1"], models


def test_table_wrong_only_between_entries_caught_between(tt_sample):
    """dfrtp_1's recovery table with its middle CLK row taken out: every entry left
    is the characterised one (right), but read between 0.01 and 1.5 ns the table
    now runs straight where the constraint bends. The probes at its entries pass;
    the point inside the cell where the bend is largest fails."""
    lib, net, models = copy.deepcopy(tt_sample)
    c = lib.cell(net.cell)
    tm = next(t for t in c.pins["RESET_B"].timing if t.timing_type == "recovery_rising")
    full = copy.deepcopy(tm.tables["rise_constraint"])
    tab = tm.tables["rise_constraint"]
    assert tab.variables[0] == "related_pin_transition" and len(tab.index_1) == 3
    tab.index_1, tab.values = tab.index_1[[0, 2]], tab.values[[0, 2], :]
    # how far the cut table runs from the full one inside each cell (must be a fault)
    cells = cell_positions(2, 3)
    off = [constraint.point_of(tab, *p)[2] - constraint.written_at(full, *constraint.point_of(tab, *p)[:2])
           for p in cells]
    worst = cells[int(np.argmax(np.abs(off)))]
    assert abs(max(off, key=abs)) > 3 * MARGIN, off
    near = [(0.0, float(j)) for j in (int(worst[1]), int(worst[1]) + 1)] + \
        [(1.0, float(j)) for j in (int(worst[1]), int(worst[1]) + 1)]
    pick = lambda kind, table, i, j: kind == "recovery_rising" and ((i, j) in near or (i, j) == worst)
    rows = recovery.check(lib, [net], models, pick)
    at_entry = [r for r in rows if "between" not in r.point]
    between = [r for r in rows if "between" in r.point]
    assert len(at_entry) == 4 and len(between) == 1
    assert all(r.ok for r in at_entry), [r for r in at_entry if not r.ok]
    assert not between[0].ok, between[0]
    # the cut table reads later than the constraint there: the harness's own boundary is earlier
    assert np.sign(between[0].direct - between[0].lib) == -np.sign(max(off, key=abs))
