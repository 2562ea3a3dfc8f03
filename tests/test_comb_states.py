"""Combinational cells under every sensitising state (astel/characterize.py,
astel/arcs/input_power.py): the states, the groups per sense, the largest over
states, the spread reported, and input-pin power per still state. No ngspice:
the per-state rows are made up, every value different, so a smallest taken
for a largest or a state booked under the wrong sense shows."""
from __future__ import annotations

import numpy as np
import pytest

from astel import characterize as ch
from astel.arcs.input_power import input_power_results, input_power_sweep
from astel.cells import LOGIC, senses, sensitizations, still_states, when_of
from astel.corner import conditions
from astel.kit import Kit
from astel.liberty.header import Grids
from astel.liberty.model import CellData
from astel.spice import MeasurementError

KEYS = ch.COMB_KEYS + ch.POWER_KEYS


def test_states_of_the_three_cells():
    ws = lambda c, p: [(s.when(), s.positive) for s in sensitizations(LOGIC[c], next(iter(LOGIC[c].outputs)), p)]
    still = lambda c, p: [when_of(s) for s in still_states(LOGIC[c], next(iter(LOGIC[c].outputs)), p)]
    assert ws("o21ai_1", "B1") == [("!A1&A2", False), ("A1&!A2", False), ("A1&A2", False)]
    assert ws("o21ai_1", "A1") == [("!A2&B1", False)]
    assert ws("xor2_1", "A") == [("!B", True), ("B", False)]
    assert ws("mux2i_1", "S") == [("!A0&A1", False), ("A0&!A1", True)]
    assert ws("mux2i_1", "A0") == [("!A1&!S", False), ("A1&!S", False)]
    assert still("o21ai_1", "A1") == ["!A2&!B1", "A2&!B1", "A2&B1"]
    assert still("o21ai_1", "B1") == ["!A1&!A2"]
    assert still("mux2i_1", "S") == ["!A0&!A1", "A0&A1"]
    assert still("nand2_1", "A") == ["!B"]
    assert still("xor2_1", "A") == [] and still("inv_1", "A") == []
    # a group per sense, in the order the states first show it
    assert senses(sensitizations(LOGIC["mux2i_1"], "Y", "S")) == [False, True]
    assert senses(sensitizations(LOGIC["o21ai_1"], "Y", "B1")) == [False]


def _tables(base: float, tilt: float) -> dict[str, np.ndarray]:
    """2 x 3 tables, every entry different; `tilt` > 0 makes this state larger at
    some points and smaller at others against a state of the same base."""
    g = np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])
    return {k: base * (i + 1) * g + tilt * np.array([[1, -1, 2], [-2, 3, -3]])
            for i, k in enumerate(KEYS)}


@pytest.mark.parametrize("order", ["a_first", "b_first"])
def test_largest_is_the_largest_point_by_point(order):
    a, b = _tables(1.0, 0.5), _tables(1.0, -0.5)
    tabs = [a, b] if order == "a_first" else [b, a]
    got = ch.largest(tabs, KEYS)
    for k in KEYS:
        assert np.array_equal(got[k], np.maximum(a[k], b[k]))
        assert not np.array_equal(got[k], np.minimum(a[k], b[k]))


@pytest.mark.parametrize("order", ["a_first", "b_first"])
def test_spread_names_the_widest_gap_and_the_largest_state(order):
    g = Grids(slews=np.array([0.1, 0.2]), loads=np.array([0.001, 0.002, 0.004]))
    a, b = {"cell_rise": np.array([[1.0, 1.0, 1.0], [1.0, 1.0, 1.5]])}, \
        {"cell_rise": np.array([[1.2, 1.0, 1.0], [1.0, 1.0, 1.0]])}
    states = [("A", a), ("B", b)] if order == "a_first" else [("B", b), ("A", a)]
    s = ch.spread(states, ("cell_rise",), g)["cell_rise"]
    assert s["gap"] == pytest.approx(0.5) and s["worst"] == "A" and s["n"] == 2
    assert (s["slew"], s["load"]) == (0.2, 0.004) and s["rel"] == pytest.approx(0.5 / 1.5)


def _rows(tabs: dict[str, np.ndarray]) -> list[dict]:
    """Per-point rows (slews outer, loads inner), as comb_results gives them."""
    n1, n2 = next(iter(tabs.values())).shape
    return [{k: float(v[i, j]) for k, v in tabs.items()} for i in range(n1) for j in range(n2)]


GRIDS = Grids(slews=np.array([0.01, 0.1]), loads=np.array([0.001, 0.01, 0.1]))


def test_xor_gets_a_group_per_sense_and_power_over_both():
    lg = LOGIC["xor2_1"]
    pos, neg = _tables(1.0, 0.0), _tables(2.0, 0.0)
    pos["rise_power"] = pos["rise_power"] * 10           # the positive state's energy is larger here
    cd = CellData("nokit_xor2_1", 1.0, [])
    ch._add_states(cd, GRIDS, lg, "A", "X", {"!B": _rows(pos), "B": _rows(neg)})
    groups = {t.timing_sense: t for t in cd.timing}
    assert list(groups) == ["positive_unate", "negative_unate"]
    for k in ch.COMB_KEYS:
        assert np.array_equal(groups["positive_unate"].tables[k], pos[k])
        assert np.array_equal(groups["negative_unate"].tables[k], neg[k])
    (pw,) = cd.power
    assert pw.related_pin == "A" and pw.when is None
    assert np.array_equal(pw.tables["rise_power"], np.maximum(pos["rise_power"], neg["rise_power"]))
    assert np.array_equal(pw.tables["fall_power"], neg["fall_power"])
    assert [(s["arc"], s["group"]) for s in cd.spread] == [("A->X", "positive_unate"), ("A->X", "negative_unate"),
                                                            ("A->X", "internal_power")]
    assert cd.spread[0]["cell_rise"]["n"] == 1 and cd.spread[2]["rise_power"]["n"] == 2


@pytest.mark.parametrize("order", ["first_larger", "second_larger"])
def test_one_sense_many_states_takes_the_largest(order):
    """o21ai_1 B1->Y: three negative states, one group, each table the largest
    point by point (the states cross, so neither the first nor the last state
    alone gives it)."""
    lg = LOGIC["o21ai_1"]
    a, b, c = _tables(1.0, 0.4), _tables(1.0, -0.4), _tables(0.5, 0.0)
    if order == "second_larger":
        a, b = b, a
    cd = CellData("nokit_o21ai_1", 1.0, [])
    ch._add_states(cd, GRIDS, lg, "B1", "Y", {"!A1&A2": _rows(a), "A1&!A2": _rows(b), "A1&A2": _rows(c)})
    (tm,) = cd.timing
    assert tm.timing_sense == "negative_unate"
    for k in ch.COMB_KEYS:
        assert np.array_equal(tm.tables[k], np.maximum(np.maximum(a[k], b[k]), c[k]))
    assert np.array_equal(cd.power[0].tables["fall_power"],
                          np.maximum(np.maximum(a["fall_power"], b["fall_power"]), c["fall_power"]))
    assert cd.spread[0]["cell_rise"]["n"] == 3


def _input_sweep(tmp_path, monkeypatch):
    monkeypatch.setenv("ASTEL_WORK", str(tmp_path))
    kit = Kit()
    hd = kit.library("hd")
    from astel.netlist.schematic import schematic
    lg = LOGIC["o21ai_1"]
    return input_power_sweep(schematic(hd, "o21ai_1"), lg, conditions(kit, hd, "tt_025C_1v80"), "A1", "Y",
                             still_states(lg, "Y", "A1"), [0.01, 0.1], 0.0005, "hd o21ai_1 A1 input power")


def test_input_power_books_each_state_under_its_when(tmp_path, monkeypatch):
    sw = _input_sweep(tmp_path, monkeypatch)
    cond = conditions(Kit(), Kit().library("hd"), "tt_025C_1v80")
    n = len(sw.labels)
    assert n == 3 * 2 and sw.labels[0].startswith("A1 when(!A2&!B1)")
    # Y's level in each still state: !A2&!B1 -> 1 (B1 low), A2&!B1 -> 1, A2&B1 -> 0
    levels = np.repeat([1.0, 1.0, 0.0], 2) * cond.vdd
    q = -np.arange(1, n + 1) * 1e-15            # a different charge at every point
    res = {"q_1": q, "q_2": 2 * q, "ilk_1": np.zeros(n), "ilk_2": np.zeros(n),
           "vend_1": levels, "vend_2": levels}
    got = input_power_results(sw, res, cond)
    assert list(got) == ["!A2&!B1", "A2&!B1", "A2&B1"]
    assert got["A2&!B1"]["rise_power"] == pytest.approx(cond.vdd * np.array([3, 4]) * 1e-3)
    assert got["A2&B1"]["fall_power"] == pytest.approx(cond.vdd * 2 * np.array([5, 6]) * 1e-3)
    # an output that moved: a named error, never a value
    res["vend_2"] = levels.copy()
    res["vend_2"][4] = cond.vdd - levels[4]
    with pytest.raises(MeasurementError, match=r"hd o21ai_1 A1 input power: the output moved on the "
                                               r"pin's fall at point A1 when\(A2&B1\) slew=0.01ns"):
        input_power_results(sw, res, cond)
