"""The independent harness on the flop entry types (clear arc,
RESET_B capacitance, hidden power per `when`, recovery/removal,
min_pulse_width, the energy of an edge that switches Q in the kit's split:
the pin's share plus Q's arc) catches planted faults by value on their own entry, and
its decks are plain SPICE a user can run by hand. Checks run on the main job's
freshly written schematic Liberty (see conftest), changed in memory; each
runs only the few decks its fault touches."""
from __future__ import annotations

import copy
import subprocess

import numpy as np
import pytest

from astel.calc.table import lookup
from astel.check.direct import capacitance, clear, constraint, hidden, pulse, recovery, timing
from astel.check.direct import run as runner
from astel.check.direct.rows import MARGIN
from astel.check.direct.view import view
from astel.kit import Kit
from astel.models import spiceinit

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
    (tmp_path / ".spiceinit").write_text(spiceinit(models))     # the model set's own options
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
    # CLK x4 (both edges), D x2, RESET_B x2 ("!Q" both edges, "Q" the fall: the share)
    assert whens == 8
    assert len(clear.decks(lib, n, models, cin, sample=True)) == 3
    # one deck a group, and one more for CLK's two D != Q groups (the rise is the
    # clock's share, run with Q at D; the fall as stated)
    assert len(hidden.decks(lib, n, models, sample=True)) == whens + 2
    assert len(recovery.decks(lib, n, models, constraint.centre)) == 2
    assert len(pulse.decks(lib, n, models, pulse.centre)) == 3    # CLK high, CLK low, RESET_B low
    full = len(hidden.decks(lib, n, models))
    assert full == sum(len(hidden.points(g)) * len(hidden.runs(c, p, g)) for p, g in hidden.groups(c))
    assert len(recovery.decks(lib, n, models)) == 2 * (9 + 4)     # every entry, a point per cell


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
    """A `when` under which the pin's edge moves Q: in the kit's split its rise is
    the clock's share, run on the share's own event (Q already at D); the event's
    sum then finds two CLK groups holding before the edge, an error naming them;
    and a deck that lets Q move (the edge run in the stated state) is an error
    naming cell, pin and when."""
    lib, nets, models, _ = copy.deepcopy(written)
    g = _group(lib, "dfrtp_1", "CLK", "RESET_B&D&Q")
    g.when = "RESET_B&D"                        # Q low by the convention: the clock sets it
    c = _cell(lib, "dfrtp_1")
    assert hidden.share_q(c, "CLK", g, "rise_power") == 1
    assert hidden.share_q(c, "CLK", g, "fall_power") is None
    with pytest.raises(runner.HarnessError, match=r"RESET_B&D.*all hold"):
        timing.pin_share(c, "CLK", timing.clk_event_state(c, True), "rise_power", 0.1)
    s = hidden.points(g)[len(hidden.points(g)) // 2]
    ds = [hidden.deck(c, nets["dfrtp_1"], models, view(lib), "CLK", g, s, ("rise_power",), None, False)]
    with pytest.raises(runner.HarnessError, match=r"dfrtp_1 pin CLK when RESET_B&D: Q moved"):
        hidden.rows(lib, ds, runner.run(ds))


# --- the kit's split: a pin's share of an edge that switches Q ---------------------

def _q_power(lib, cell, related):
    return next(w for w in _cell(lib, cell).pins["Q"].internal_power if w.related_pin == related)


def _clk_energy_rows(lib, nets, models, cin, cell="dfxtp_1"):
    ds = timing.decks(lib, [nets[cell]], models, cin, sample=True)
    rows = [r for r in timing.rows(lib, ds, runner.run(ds)) if r.cls == "clk_q_energy"]
    assert len(rows) == 6                      # rise and fall at 4, 16, 64 x Cin(inv_1)
    return rows


def _share_at(g, entry, slew):
    return lookup(g.tables[entry], slew, 0.0, "test")


def test_clock_share_is_the_d_equal_q_edge(written):
    """CLK's D != Q groups hold rise_power, written as the D = Q edge with the same
    D (the share), on the CLK->Q arc's slews; the harness runs it on that edge."""
    lib, nets, models, _ = written
    for cell in ("dfxtp_1", "dfrtp_1"):
        on = "RESET_B&" if cell == "dfrtp_1" else ""
        q = _q_power(lib, cell, "CLK")
        for share_when, when in (("D&Q", "D&!Q"), ("!D&!Q", "!D&Q")):
            g, sh = _group(lib, cell, "CLK", on + when), _group(lib, cell, "CLK", on + share_when)
            assert np.array_equal(g.tables["rise_power"].values, sh.tables["rise_power"].values)
            assert np.array_equal(g.tables["rise_power"].index_1, q.tables["rise_power"].index_1)
    c = _cell(lib, "dfxtp_1")
    assert hidden.runs(c, "CLK", _group(lib, "dfxtp_1", "CLK", "D&!Q")) == \
        [(("fall_power",), None, True), (("rise_power",), 1, False)]
    c = _cell(lib, "dfrtp_1")
    assert hidden.runs(c, "RESET_B", _group(lib, "dfrtp_1", "RESET_B", "Q")) == \
        [(("fall_power",), 0, True)]
    clr = next(t for t in c.pins["Q"].timing if t.timing_type == "clear")
    q_high = _group(lib, "dfrtp_1", "RESET_B", "Q").tables["fall_power"]
    assert np.array_equal(q_high.index_1, clr.tables["cell_fall"].index_1)


def _moved_by(rows, entry, share, sign):
    """Rows of `entry` off by sign x the share at their slew (by value) and out of
    bound where the share passes the bound: at the heaviest load the event
    carries +-C V^2 / 2 (the kit's accounting), which widens the 5 % bound past
    the share (dfxtp_1 tt schematic: a 6.4 fJ share, 13 fJ bound at 64 x
    Cin(inv_1)), so the lighter loads catch it. Rows of other entries pass."""
    hit = [r for r in rows if r.entry == entry]
    assert hit
    for r in rows:
        if r.entry != entry:
            assert r.ok, r
            continue
        want = sign * _share_at(share, entry_of(share), r.at[0])
        assert r.err == pytest.approx(want, rel=0.2), r
        assert r.ok is (abs(r.err) <= r.tol)
    assert any(not r.ok for r in hit), hit
    assert all(not r.ok for r in hit if abs(_share_at(share, entry_of(share), r.at[0])) > 1.5 * r.tol)


def entry_of(g):
    """The one table a share group's entry is read from (its rise, else its fall)."""
    return "rise_power" if "rise_power" in g.tables else "fall_power"


def test_clock_share_booked_twice_caught(written):
    """The clock's share also left on Q (the whole edge on Q and the share under
    CLK): Q rising's event is off by the share, Q falling's is not."""
    lib, nets, models, cin = copy.deepcopy(written)
    share = _group(lib, "dfxtp_1", "CLK", "D&!Q")
    t = _q_power(lib, "dfxtp_1", "CLK").tables["rise_power"]
    t.values = t.values + share.tables["rise_power"].values[:, None]
    share = copy.deepcopy(share)
    del share.tables["fall_power"]
    _moved_by(_clk_energy_rows(lib, nets, models, cin), "rise_power", share, 1)


def test_clock_share_dropped_caught(written):
    """The clock's share neither on Q nor under CLK (no rise_power on "!D&Q"): Q
    falling's event is short by the share, Q rising's is whole."""
    lib, nets, models, cin = copy.deepcopy(written)
    g = _group(lib, "dfxtp_1", "CLK", "!D&Q")
    dropped = copy.deepcopy(g)
    del dropped.tables["fall_power"]
    del g.tables["rise_power"]
    _moved_by(_clk_energy_rows(lib, nets, models, cin), "fall_power", dropped, -1)


@pytest.fixture(scope="module")
def written_ext(job_result):
    """As conftest's `written`, from the fresh extracted library."""
    from astel.corner import conditions
    k = job_result.at("extracted")
    nets = {n.cell.split("__")[-1]: n for n in k.built.nets}
    # every cell as characterised, before any gate leaves one out (as `written`)
    lib = getattr(k, "candidate", k.ours)
    return lib, nets, conditions(Kit(), HD, "tt_025C_1v80").models, k.cin_inv


def test_q_table_with_the_other_d_share_moves_its_row(written):
    """Q's fall_power less the D = 1 share instead of the D = 0 one (CLK's group
    right): Q falling's event row moves by exactly the shares' difference, on
    that entry alone, and is judged by the energy bound. Measured at tt: the two
    shares differ by 0.3 fJ (schematic) and by 0.2-1.3 fJ (extracted), under the
    bound (max(5 %, 1 fJ) of a 25-40 fJ event), so this fault is within the
    bound there and not caught: the event is what the bound judges."""
    lib, nets, models, cin = copy.deepcopy(written)
    clean = copy.deepcopy(lib)
    s0, s1 = _group(lib, "dfxtp_1", "CLK", "!D&!Q"), _group(lib, "dfxtp_1", "CLK", "D&Q")
    t = _q_power(lib, "dfxtp_1", "CLK").tables["fall_power"]
    t.values = t.values + (s0.tables["rise_power"].values - s1.tables["rise_power"].values)[:, None]
    ds = timing.decks(lib, [nets["dfxtp_1"]], models, cin, sample=True)
    ds_clean = timing.decks(clean, [nets["dfxtp_1"]], models, cin, sample=True)
    assert [d.text for d in ds] == [d.text for d in ds_clean]    # the same direct runs
    res = runner.run(ds)
    energy = lambda l, d: [r for r in timing.rows(l, d, res) if r.cls == "clk_q_energy"]
    bad, good = energy(lib, ds), energy(clean, ds_clean)
    assert len(bad) == len(good) == 6 and all(r.ok for r in good)
    for b, g in zip(bad, good):
        diff = _share_at(s0, "rise_power", b.at[0]) - _share_at(s1, "rise_power", b.at[0])
        assert b.lib - g.lib == pytest.approx(diff if b.entry == "fall_power" else 0.0, abs=1e-12)
        assert b.direct == g.direct and b.ok is (abs(b.err) <= b.tol)


def test_clock_group_with_the_other_d_share_caught(written_ext):
    """CLK "!D&Q" rise_power holding the D = 1 share, extracted dfxtp_1 (where
    the two shares differ most, 1.3 fJ at tt against the 1 fJ floor): caught on
    that entry by its defining event (CLK rising, D = Q = 0); its fall and the
    D = Q groups pass."""
    lib, nets, models, _ = copy.deepcopy(written_ext)
    g = _group(lib, "dfxtp_1", "CLK", "!D&Q")
    g.tables["rise_power"].values = _group(lib, "dfxtp_1", "CLK", "D&Q").tables["rise_power"].values.copy()
    ds = [d for d in hidden.decks(lib, [nets["dfxtp_1"]], models, sample=True) if d.info["pin"] == "CLK"]
    rows = hidden.rows(lib, ds, runner.run(ds))
    assert len(rows) == 8
    bad = [(r.arc, r.entry) for r in rows if not r.ok]
    assert bad == [("CLK when !D&Q", "rise_power")], rows


@pytest.mark.parametrize("fault", ("twice", "dropped"))
def test_clear_share_twice_or_dropped_caught(written, fault):
    """The clear's own share (its fall with Q low) also on Q, or on neither: the
    clear's event is off by it; delay and transition pass."""
    lib, nets, models, cin = copy.deepcopy(written)
    c = _cell(lib, "dfrtp_1")
    g = _group(lib, "dfrtp_1", "RESET_B", "Q")
    share = copy.deepcopy(g)
    if fault == "twice":
        t = _q_power(lib, "dfrtp_1", "RESET_B").tables["fall_power"]
        t.values = t.values + g.tables["fall_power"].values[:, None]
    else:
        c.pins["RESET_B"].internal_power.remove(g)
    rows = clear.check(lib, [nets["dfrtp_1"]], models, cin, sample=True)
    assert len(rows) == 9
    _moved_by(rows, "fall_power", share, 1 if fault == "twice" else -1)


def test_clear_share_group_x2_caught(written):
    """RESET_B "Q" fall_power doubled: caught on that entry by its defining event
    (the clear falling with Q low); "!Q" passes."""
    lib, nets, models, _ = copy.deepcopy(written)
    g = _group(lib, "dfrtp_1", "RESET_B", "Q")
    g.tables["fall_power"].values = g.tables["fall_power"].values * 2
    ds = [d for d in hidden.decks(lib, [nets["dfrtp_1"]], models, sample=True)
          if d.info["pin"] == "RESET_B"]
    assert [d.info["q"] for d in ds] == [0, 0]
    rows = hidden.rows(lib, ds, runner.run(ds))
    assert [(r.arc, r.entry, r.ok) for r in rows] == [
        ("RESET_B when !Q", "rise_power", True), ("RESET_B when !Q", "fall_power", True),
        ("RESET_B when Q", "fall_power", False)]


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
