"""The independent harness on the flop entry types of issue 8 (clear arc,
RESET_B capacitance, hidden power per `when`, recovery/removal,
min_pulse_width) catches planted faults by value on their own entry, and
its decks are plain SPICE a user can run by hand. Checks run on the spine's
freshly written schematic Liberty (see conftest), changed in memory; each
runs only the few decks its fault touches."""
from __future__ import annotations

import copy
import subprocess

import numpy as np
import pytest

from astel.check.direct import capacitance, clear, constraint, hidden, pulse, recovery
from astel.check.direct import run as runner
from astel.check.direct.rows import MARGIN
from astel.check.direct.view import view
from astel.kit import Kit

HD = Kit().library("hd")


def _cell(lib, name):
    return lib.cell(HD.cell_name(name))


def _group(lib, cell, pin, when):
    return next(g for g in _cell(lib, cell).pins[pin].internal_power
                if not g.related_pin and g.when == when)


def _timing(lib, cell, pin, kind):
    return next(t for t in _cell(lib, cell).pins[pin].timing if t.timing_type == kind)


# --- what a user sees ------------------------------------------------------------

def test_new_decks_are_plain_spice_a_user_can_run(written, tmp_path):
    lib, nets, models, cin = written
    v = view(lib)
    c = _cell(lib, "dfrtp_1")
    decks = [clear.decks(lib, [nets["dfrtp_1"]], models, cin, sample=True)[0],
             hidden.decks(lib, [nets["dfrtp_1"]], models, sample=True)[0],
             recovery.decks(lib, [nets["dfrtp_1"]], models, constraint.centre)[0],
             pulse.decks(lib, [nets["dfrtp_1"]], models, pulse.centre)[0]]
    assert len(decks) == 4 and c.ff["clear"] == "!RESET_B"
    for d in decks:
        for word in (".include", ".temp", "PWL(", ".tran", ".meas tran"):
            assert word in d.text, (word, d.title)
        assert ".control" not in d.text and "{" not in d.text and "$" not in d.text
    (tmp_path / "deck.sp").write_text(decks[1].text)          # hidden power, by hand
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    got = runner.parse(out.stdout)
    assert {"q_up_vpwr", "q_dn_vpb", "q_min", "q_max"} <= set(got)
    assert hidden.measured(decks[1], got, v)["rise_power"] != 0


def test_sample_takes_a_fixed_small_subset(written):
    """A sample: the middle slew at each load for the clear arc, one hidden point per
    `when`, the centre entry of every recovery/removal and min_pulse_width table."""
    lib, nets, models, cin = written
    n = [nets["dfrtp_1"]]
    c = _cell(lib, "dfrtp_1")
    whens = len(hidden.groups(c))
    # CLK x4 (D, Q equal: both edges; D != Q: the fall only), D x2, RESET_B x1
    assert whens == 7
    assert len(clear.decks(lib, n, models, cin, sample=True)) == 3
    assert len(hidden.decks(lib, n, models, sample=True)) == whens
    assert len(recovery.decks(lib, n, models, constraint.centre)) == 2
    assert len(pulse.decks(lib, n, models, pulse.centre)) == 3    # CLK high, CLK low, RESET_B low
    full = len(hidden.decks(lib, n, models))
    assert full == sum(len(hidden.points(g)) for _, g in hidden.groups(c))
    assert len(recovery.decks(lib, n, models)) == 18


def test_pulse_floor_probes():
    """Widths below the pin's full ramp are never probed; where value - MARGIN lies
    below that floor, only value + MARGIN is judged (the floor itself is probed too)."""
    floor = 0.5 / 0.6                                     # 0.5 ns at 20-80 %, derate 1
    for value in (0.8333333, 0.8333343):                  # the kit's and ASTEL's floor
        w, below = pulse.widths(value, floor)
        assert below and w[0] == floor and len(w) == 3
        assert w[-1] == value + MARGIN
    w, below = pulse.widths(floor + 0.004, floor)
    assert below and w[0] == floor and len(w) == 4
    w, below = pulse.widths(0.2, 0.0167)
    assert not below and np.allclose(w, 0.2 + np.array([-1, -0.5, 0, 0.5, 1]) * MARGIN)


# --- planted faults, caught by value on their own entry --------------------------

def test_clear_cell_fall_doubled_caught(written):
    lib, nets, models, cin = copy.deepcopy(written)
    tm = _timing(lib, "dfrtp_1", "Q", "clear")
    tm.tables["cell_fall"].values = tm.tables["cell_fall"].values * 2
    rows = clear.check(lib, [nets["dfrtp_1"]], models, cin, sample=True)
    assert len(rows) == 9
    for r in rows:
        if r.entry == "cell_fall":
            assert not r.ok and r.lib == pytest.approx(2 * r.direct, rel=0.1)
        else:
            assert r.ok, r


def test_reset_b_capacitance_doubled_caught(written):
    lib, nets, models, _ = copy.deepcopy(written)
    p = _cell(lib, "dfrtp_1").pins["RESET_B"]
    p.fall_capacitance *= 2
    rows = [r for r in capacitance.check(lib, [nets["dfrtp_1"]], models) if r.arc == "pin RESET_B"]
    by = {r.entry: r for r in rows}
    assert not by["fall_capacitance"].ok and by["rise_capacitance"].ok
    assert by["fall_capacitance"].lib == pytest.approx(2 * by["fall_capacitance"].direct, rel=0.1)


def test_hidden_power_x1000_caught(written):
    lib, nets, models, _ = copy.deepcopy(written)
    g = _group(lib, "dfrtp_1", "D", "RESET_B&!CLK")
    g.tables["rise_power"].values = g.tables["rise_power"].values * 1000
    ds = [d for d in hidden.decks(lib, [nets["dfrtp_1"]], models, sample=True)
          if d.info["pin"] == "D"]
    rows = hidden.rows(lib, ds, runner.run(ds))
    assert len(rows) == 4
    bad = [r for r in rows if not r.ok]
    assert [(r.arc, r.entry) for r in bad] == [("D when RESET_B&!CLK", "rise_power")]
    assert bad[0].lib == pytest.approx(1000 * bad[0].direct, rel=0.1)


def test_swapped_when_pair_caught(written):
    """D's two states differ by far more than the bound (the master latch moves only
    with the clock low): swapped, all four entries are off."""
    lib, nets, models, _ = copy.deepcopy(written)
    lo, hi = _group(lib, "dfrtp_1", "D", "RESET_B&!CLK"), _group(lib, "dfrtp_1", "D", "RESET_B&CLK")
    lo.when, hi.when = hi.when, lo.when
    ds = [d for d in hidden.decks(lib, [nets["dfrtp_1"]], models, sample=True)
          if d.info["pin"] == "D"]
    rows = hidden.rows(lib, ds, runner.run(ds))
    assert len(rows) == 4 and not any(r.ok for r in rows)


def test_hidden_state_that_moves_q_is_an_error(written):
    """A `when` under which the pin's edge moves Q is not hidden power: an error naming it."""
    lib, nets, models, _ = copy.deepcopy(written)
    g = _group(lib, "dfrtp_1", "CLK", "RESET_B&D&Q")
    g.when = "RESET_B&D"                        # Q low by the convention: the clock sets it
    ds = [d for d in hidden.decks(lib, [nets["dfrtp_1"]], models, sample=True)
          if d.info["group"] is g]
    with pytest.raises(runner.HarnessError, match=r"dfrtp_1 pin CLK when RESET_B&D: Q moved"):
        hidden.rows(lib, ds, runner.run(ds))


def test_recovery_written_as_removal_caught(written):
    lib, nets, models, _ = copy.deepcopy(written)
    rec = _timing(lib, "dfrtp_1", "RESET_B", "recovery_rising")
    rem = _timing(lib, "dfrtp_1", "RESET_B", "removal_rising")
    rec.tables, rem.tables = rem.tables, rec.tables
    rows = recovery.check(lib, [nets["dfrtp_1"]], models, constraint.centre)
    assert [r.cls for r in rows] == ["recovery_rising", "removal_rising"]
    assert not any(r.ok for r in rows)
    rec_row, rem_row = rows
    # recovery now holds removal's (later) release: it passes even at - MARGIN, the
    # harness's own boundary lies below; removal holds recovery's: fails at + MARGIN
    assert rec_row.direct < rec_row.lib - MARGIN and rem_row.direct > rem_row.lib + MARGIN


def test_min_pulse_width_halved_caught(written):
    lib, nets, models, _ = copy.deepcopy(written)
    tm = _timing(lib, "dfxtp_1", "CLK", "min_pulse_width")
    tab = tm.tables["rise_constraint"]
    tab.values = tab.values.copy()
    tab.values[0] /= 2
    only = lambda pin, table, i: table == "rise_constraint" and i in (0, 1)
    rows = pulse.check(lib, [nets["dfxtp_1"]], models, only)
    assert [r.point.split(" (")[0] for r in rows] == ["CLK 0.01 ns", "CLK 0.5 ns"]
    assert [r.ok for r in rows] == [False, True]      # halved, untouched
    assert rows[0].direct > rows[0].lib + MARGIN
