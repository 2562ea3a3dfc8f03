"""The independent harness on every sensitising state of a combinational
cell (check/direct/timing.py, input_power.py): a timing group's tables are the
largest over every side state that shows its sense, the output's
internal_power the largest over every state of the related pin (both
senses), each (related pin, output, sense) the function implies has exactly
one group (the sense pairing), and input-pin internal_power is checked in the
states that leave the output still.

The pure parts (the states a function gives, the largest, the pairing, the
rows a set of runs gives, the input-power state and bound) run on hand-made
`nokit` cells with no ngspice; the rest runs ngspice at a few points on the
committed tt schematic sample (the main job's Liberty; `sample_tt` below),
changed in memory: o21ai_1 (B1->Y, three states of one sense), mux2i_1 (A0->Y, two),
xor2_1 (a group per sense) and o21ai_1's input-pin groups."""
from __future__ import annotations

import copy
from pathlib import Path
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from astel.calc.table import lookup
from astel.check.direct import input_power, timing
from astel.check.direct import run as runner
from astel.check.direct.rows import bound_text, tol_for
from astel.check.direct.view import value_of, view
from astel.kit import Kit
from astel.liberty import read as libread
from astel.models import spiceinit

HD = Kit().library("hd")

# --- hand-made nokit cells ---------------------------------------------------------

SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")
AX1, AX2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
TIMING_ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ATTRS = dict(nom_voltage="1.8", nom_temperature="25", input_threshold_pct_rise="50",
             slew_lower_threshold_pct_rise="20", slew_upper_threshold_pct_rise="80",
             slew_derate_from_library="1")
O21AI = "!((A1|A2)&B1)"
XOR = "(A&!B)|(!A&B)"
MUX2I = "!((A0&!S)|(A1&S))"


def tab2(value: float) -> libread.Table:
    return libread.Table("t2", SLEW_LOAD, np.array(AX1), np.array(AX2), np.full((3, 3), value))


def tab1(values) -> libread.Table:
    v = np.asarray(values, float)
    return libread.Table("t1", ("input_transition_time",), np.geomspace(0.01, 1.5, len(v)), None, v)


def group(rel: str, sense: str, when: str | None = None) -> libread.Timing:
    return libread.Timing(rel, sense, "combinational", when,
                          {k: tab2(0.1 * (i + 1)) for i, k in enumerate(TIMING_ENTRIES)})


def power(rel: str) -> libread.InternalPower:
    return libread.InternalPower(rel, None, {"rise_power": tab2(0.01), "fall_power": tab2(0.02)})


def comb_lib(name: str, ins: list[str], out: str, function: str, groups, in_power=None):
    """A nokit library of one combinational cell: `groups` its output's timing
    groups, an internal_power group without when per related pin; in_power:
    pin -> input-pin internal_power groups."""
    pins = [libread.Pin(p, "input", 0.002, 0.002, 0.002, None, False, None, None, [],
                        list((in_power or {}).get(p, []))) for p in ins]
    rels = list(dict.fromkeys(g.related_pin for g in groups))
    pins.append(libread.Pin(out, "output", None, None, None, function, False, None, None,
                            list(groups), [power(r) for r in rels]))
    c = libread.Cell(name, 1.0, {p.name: p for p in pins}, None, [], None)
    lib = libread.Library("nokit", "nokit.lib", dict(ATTRS), {}, {name: c})
    net = SimpleNamespace(cell=name, path="nokit.spice",
                          ports=tuple(ins + [out, "VGND", "VNB", "VPB", "VPWR"]))
    return lib, net


def o21ai(groups=None, in_power=None):
    return comb_lib("nokit_o21ai", ["A1", "A2", "B1"], "Y", O21AI,
                    groups if groups is not None else
                    [group("A1", "negative_unate"), group("A2", "negative_unate"),
                     group("B1", "negative_unate")], in_power)


def xor(groups=None):
    return comb_lib("nokit_xor", ["A", "B"], "X", XOR,
                    groups if groups is not None else
                    [group("A", "positive_unate"), group("A", "negative_unate"),
                     group("B", "positive_unate"), group("B", "negative_unate")])


# --- the states a function gives ----------------------------------------------------

def test_states_from_the_function():
    lib, _ = o21ai()
    c = lib.cell("nokit_o21ai")
    assert timing.sense_states(c, "Y", "B1") == {
        "positive_unate": [],
        "negative_unate": [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]}
    assert timing.sense_states(c, "Y", "A1") == {"positive_unate": [],
                                                 "negative_unate": [{"A2": 0, "B1": 1}]}
    lib, _ = xor()
    c = lib.cell("nokit_xor")
    assert timing.sense_states(c, "X", "A") == {"positive_unate": [{"B": 0}],
                                                "negative_unate": [{"B": 1}]}
    lib, _ = comb_lib("nokit_mux2i", ["A0", "A1", "S"], "Y", MUX2I, [])
    c = lib.cell("nokit_mux2i")
    assert timing.sense_states(c, "Y", "S") == {"positive_unate": [{"A0": 1, "A1": 0}],
                                                "negative_unate": [{"A0": 0, "A1": 1}]}
    assert timing.sense_states(c, "Y", "A0") == {"positive_unate": [],
                                                 "negative_unate": [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]}


def test_a_sense_no_state_shows_runs_as_written():
    """o21ai B1->Y written positive_unate: run in every state of the sense the
    function shows (negative), the edges paired as written, so its values come
    out far off; the pairing fails both senses. A pin that moves the output in
    no state is an error naming cell, arc and sense."""
    lib, net = o21ai([group("A1", "negative_unate"), group("A2", "negative_unate"),
                      group("B1", "positive_unate")])
    arcs = [a for a in timing.arcs_of(lib, [net]) if a.tm.related_pin == "B1"]
    assert [(dict(a.side), a.follows) for a in arcs] == [
        ({"A1": 0, "A2": 1}, True), ({"A1": 1, "A2": 0}, True), ({"A1": 1, "A2": 1}, True)]
    ds = [d for d in timing.decks(lib, [net], "nokit.lib", 0.002, sample=True)
          if d.info["arc"].tm.related_pin == "B1"]
    timed = [d for d in ds if d.info["groups"]]
    power = [d for d in ds if d.info["power"]]
    assert len(timed) == len(power) == 3 * timing.SAMPLE_POINTS
    assert not set(map(id, timed)) & set(map(id, power))        # paired otherwise: decks of their own
    assert all(d.info["rise_on_up"] for d in timed) and not any(d.info["rise_on_up"] for d in power)
    assert _bad(timing.pairing(lib, [net])) == [("B1->Y", "positive_unate", 1.0, 0.0),
                                                ("B1->Y", "negative_unate", 0.0, 1.0)]
    lib, net = comb_lib("nokit_b", ["A", "B"], "Y", "!B", [group("A", "negative_unate")])
    with pytest.raises(runner.HarnessError, match=r"nokit_b A->Y: no side state moves Y = !B, "
                                                  r"for the group's negative_unate"):
        timing.arcs_of(lib, [net])


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_largest_over_states(order):
    vals = [3.0, 1.0, 2.0] if order == "largest first" else [2.0, 1.0, 3.0]
    names = ["s0", "s1", "s2"]
    cands = [(n, {"cell_rise": v, "cell_fall": -v}) for n, v in zip(names, vals)]
    assert timing.largest(cands, "cell_rise") == (3.0, names[vals.index(3.0)])
    assert timing.largest(cands, "cell_fall") == (-1.0, "s1")
    with pytest.raises(runner.HarnessError):
        timing.largest([], "cell_rise")


# --- the rows a set of runs gives ------------------------------------------------------

def _fake(decks, value) -> list[dict]:
    """ngspice results for every deck: delay, transition and supply energy of both
    edges `value(state text, rising output)` (ns, ns, pJ), the output at a rail."""
    out = []
    for d in decks:
        st = timing.state_text(dict(d.info["arc"].side))
        r = {}
        for e in ("up", "dn"):
            rises = d.info["rise_on_up"] == (e == "up")
            x = value(st, rises)
            r.update({f"d_{e}": x * 1e-9, f"s_{e}": x * 1e-9, f"q_{e}_vpwr": -x * 1e-12 / 1.8,
                      f"q_{e}_vpb": 0.0, f"v_{e}": 1.8 if rises else 0.0})
        out.append(r)
    return out


@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_timing_rows_take_the_largest_state(order):
    """o21ai B1->Y, three states of one sense, unequal: every timing row's direct
    value is the largest state's (named in the point), whichever state it is."""
    lib, net = o21ai()
    ds = [d for d in timing.decks(lib, [net], "nokit.lib", 0.002, sample=True)
          if d.info["arc"].tm.related_pin == "B1"]
    states = ["A1=0,A2=1", "A1=1,A2=0", "A1=1,A2=1"]
    base = dict(zip(states, [0.3, 0.1, 0.2] if order == "largest first" else [0.2, 0.1, 0.3]))
    top = max(base, key=base.get)
    rows = timing.rows(lib, ds, _fake(ds, lambda st, rises: base[st] + (0.01 if rises else 0)))
    got = [r for r in rows if r.arc == "B1->Y" and r.cls in ("comb_delay", "comb_transition")]
    assert len(got) == 4 * timing.SAMPLE_POINTS
    for r in got:
        rising = r.entry in ("cell_rise", "rise_transition")
        assert r.direct == pytest.approx(base[top] + (0.01 if rising else 0)), r
        assert f"worst of 3 states: {top}" in r.point and "negative_unate" in r.point


@pytest.mark.parametrize("order", ["positive largest", "negative largest"])
def test_output_power_takes_the_largest_state_of_either_sense(order):
    """xor A->X: the positive state (B=0) and the negative one (B=1) unequal; the
    output internal_power's direct value is the larger, per output edge, and
    checked once per point (not once per timing group)."""
    lib, net = xor()
    ds = [d for d in timing.decks(lib, [net], "nokit.lib", 0.002, sample=True)
          if d.info["arc"].tm.related_pin == "A"]
    hi, lo = ("B=0", "B=1") if order == "positive largest" else ("B=1", "B=0")
    e = {hi: 0.05, lo: 0.02}
    rows = timing.rows(lib, ds, _fake(ds, lambda st, rises: e[st] * (2 if rises else 1)))
    pw = [r for r in rows if r.cls == "comb_energy"]
    assert len(pw) == 2 * timing.SAMPLE_POINTS
    for r in pw:
        half_cv2 = 0.5 * r.at[1] * 1.8 ** 2
        assert r.direct == pytest.approx(e[hi] * (2 if r.entry == "rise_power" else 1) - half_cv2), r
        assert f"worst of 2 states: {hi}" in r.point
    # each group's timing rows: its own state only
    for sense, st in (("positive_unate", "B=0"), ("negative_unate", "B=1")):
        mine = [r for r in rows if r.cls == "comb_delay" and sense in r.point]
        assert len(mine) == 2 * timing.SAMPLE_POINTS and all(f"state {st}" in r.point for r in mine)


def test_a_state_deck_pairs_edges_by_the_function():
    lib, net = xor()
    ds = timing.decks(lib, [net], "nokit.lib", 0.002, sample=True)
    for d in ds:
        a = d.info["arc"]
        side = dict(a.side)
        follows = value_of(XOR, {**side, a.tm.related_pin: 1}) == 1
        assert d.info["rise_on_up"] == follows == (a.tm.timing_sense == "positive_unate")
        assert f"when({timing.state_text(side)})" in d.title


# --- the sense pairing ----------------------------------------------------------------

def _bad(rows):
    return [(r.arc, r.point.split(":")[0], r.lib, r.direct) for r in rows if not r.ok]


def test_pairing_passes_as_the_function_implies():
    for lib, net in (o21ai(), xor()):
        rows = timing.pairing(lib, [net])
        assert rows and all(r.ok and r.cls == "comb_sense" and r.entry == "timing_sense" for r in rows)
    lib, net = xor()
    assert len(timing.pairing(lib, [net])) == 4
    assert bound_text("comb_sense").startswith("one group without when")


def test_pairing_fails_a_missing_group():
    lib, net = xor([group("A", "positive_unate"), group("B", "positive_unate"),
                    group("B", "negative_unate")])
    assert _bad(timing.pairing(lib, [net])) == [("A->X", "negative_unate", 0.0, 1.0)]
    lib, net = o21ai([group("A1", "negative_unate"), group("B1", "negative_unate")])
    assert _bad(timing.pairing(lib, [net])) == [("A2->Y", "negative_unate", 0.0, 1.0)]


@pytest.mark.parametrize("extra", ["negative_unate", "positive_unate", "non_unate"])
def test_pairing_fails_an_extra_group(extra):
    lib, net = o21ai([group("A1", "negative_unate"), group("A2", "negative_unate"),
                      group("B1", "negative_unate"), group("B1", extra)])
    written, implied = (2.0, 1.0) if extra == "negative_unate" else (1.0, 0.0)
    assert _bad(timing.pairing(lib, [net])) == [("B1->Y", extra, written, implied)]


def test_a_group_with_when_runs_its_state_alone():
    lib, net = o21ai([group("A1", "negative_unate"), group("A2", "negative_unate"),
                      group("B1", "negative_unate"), group("B1", "negative_unate", "A1&!A2")])
    ds = [d for d in timing.decks(lib, [net], "nokit.lib", 0.002, sample=True)
          if d.info["arc"].tm.when]
    assert len(ds) == timing.SAMPLE_POINTS
    assert all("groups" not in d.info and d.info["arc"].side is None and "when(A1&!A2)" in d.title
               and "VA1 a1 0 1.8" in d.text and "VA2 a2 0 0" in d.text and not d.info["rise_on_up"]
               for d in ds)


def test_pairing_leaves_a_group_with_when_to_its_state():
    lib, net = o21ai([group("A1", "negative_unate"), group("A2", "negative_unate"),
                      group("B1", "negative_unate"), group("B1", "negative_unate", "A1&!A2")])
    assert _bad(timing.pairing(lib, [net])) == []


# --- input-pin internal_power, pure -----------------------------------------------------

def _in_lib(fall=(0.002, 0.002, 0.002)):
    g = lambda when: libread.InternalPower(None, when, {"rise_power": tab1([0.001] * 3),
                                                       "fall_power": tab1(fall)})
    return o21ai(in_power={"A1": [g("A2&B1"), g("A2&!B1"), g("!A2&!B1")], "B1": [g(None)]})


def test_input_power_state_from_the_when():
    lib, _ = _in_lib()
    c = lib.cell("nokit_o21ai")
    gs = input_power.groups(c)
    assert [(p, g.when) for p, g in gs] == [("A1", "A2&B1"), ("A1", "A2&!B1"), ("A1", "!A2&!B1"),
                                            ("B1", None)]
    assert input_power.state(c, "A1", gs[0][1]) == {"A2": 1, "B1": 1}
    assert input_power.state(c, "B1", gs[3][1]) == {"A1": 0, "A2": 0}      # unnamed: low
    for when, why in (("A1&B1", "names the toggling pin"), ("A2&Q", "Q is not another input")):
        with pytest.raises(runner.HarnessError, match=why):
            input_power.state(c, "A1", libread.InternalPower(None, when, {}))


def _cover(lib):
    return [(r.arc, r.point, r.lib) for r in input_power.coverage(lib, [SimpleNamespace(cell="nokit_o21ai")])]


def test_input_power_covers_every_still_state():
    """A group per state the function leaves the output still in: A1 and A2 in
    three each, B1 in one (A1 = A2 = 0); _in_lib writes A1's three and B1's
    (without when: all low), so A2's three rows fail and the rest pass."""
    lib, _ = _in_lib()
    got = _cover(lib)
    assert got == [("pin A1", "when !A2&!B1", 1.0), ("pin A1", "when A2&!B1", 1.0),
                   ("pin A1", "when A2&B1", 1.0), ("pin A2", "when !A1&!B1", 0.0),
                   ("pin A2", "when A1&!B1", 0.0), ("pin A2", "when A1&B1", 0.0),
                   ("pin B1", "when !A1&!A2", 1.0)]
    rows = input_power.coverage(lib, [SimpleNamespace(cell="nokit_o21ai")])
    assert [r.arc for r in rows if not r.ok] == ["pin A2"] * 3


def test_input_power_submit_gives_the_coverage_rows():
    """A cell whose pins have no input-pin group at all runs no deck, and the check
    still gives one failing coverage row per still state (7 for o21ai)."""
    lib, net = o21ai()
    pool = SimpleNamespace(gather=lambda tasks, then: then([None] * len(tasks)))
    got = []
    input_power.submit(pool, lib, [net], "nokit.lib", then=got.extend)
    assert [(r.cls, r.ok) for r in got] == [("input_states", False)] * 7


@pytest.mark.parametrize("change", ["dropped", "twice"])
def test_input_power_coverage_fails_one_group_dropped_or_twice(change):
    lib, _ = _in_lib()
    pin = lib.cell("nokit_o21ai").pins["A1"]
    g = pin.internal_power[1]                       # A2&!B1
    if change == "dropped":
        pin.internal_power.remove(g)
    else:
        pin.internal_power.append(copy.deepcopy(g))
    bad = [(r.arc, r.point, r.lib) for r in input_power.coverage(lib, [SimpleNamespace(cell="nokit_o21ai")])
           if not r.ok and r.arc == "pin A1"]
    assert bad == [("pin A1", "when A2&!B1", 0.0 if change == "dropped" else 2.0)]


@pytest.mark.parametrize("high", [True, False])
def test_input_power_output_must_hold(high):
    """The output at the rail it holds must stay past the threshold on that side:
    its minimum when high, its maximum when low; a move the other extreme would
    hide is an error naming cell, pin and when."""
    lib, net = _in_lib()
    d = input_power.decks(lib, [net], "nokit.lib", sample=True)[0]
    v = view(lib)
    base = {"out_at": 1.8 if high else 0.0, "q_up_vpwr": -1e-15, "q_up_vpb": 0.0,
            "q_dn_vpwr": -2e-15, "q_dn_vpb": 0.0}
    held = {"out_min": 1.75, "out_max": 1.85} if high else {"out_min": -0.05, "out_max": 0.05}
    moved = {"out_min": 1.0, "out_max": 1.85} if high else {"out_min": -0.05, "out_max": 0.9}
    got = input_power.measured(d, {**base, **held}, v)
    assert got == pytest.approx({"rise_power": 1.8e-3, "fall_power": 3.6e-3})
    with pytest.raises(runner.HarnessError, match="nokit_o21ai pin A1 when A2&B1: Y moved"):
        input_power.measured(d, {**base, **moved}, v)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("kind", ["relative", "absolute"])
def test_input_power_bound_just_past_fails(side, kind):
    """One group's table just past the bound (max(5 %, 1 fJ)) on one side fails,
    just inside passes, the untouched groups pass: relative where 5 % is the
    larger (a 100 fJ edge), absolute where 1 fJ is (a 4 fJ edge)."""
    direct = 0.1 if kind == "relative" else 0.004          # pJ
    lib, net = _in_lib()
    ds = input_power.decks(lib, [net], "nokit.lib", sample=True)
    res = [{"out_at": 1.8, "out_min": 1.79, "out_max": 1.81, "q_up_vpwr": -direct * 1e-12 / 1.8,
            "q_up_vpb": 0.0, "q_dn_vpwr": -direct * 1e-12 / 1.8, "q_dn_vpb": 0.0} for _ in ds]
    tol = tol_for("energy", direct)
    assert tol == pytest.approx(0.05 * direct if kind == "relative" else 0.001)
    g = input_power.groups(lib.cell("nokit_o21ai"))[1][1]              # A1 when A2&!B1
    for x in ("rise_power", "fall_power"):
        for other in input_power.groups(lib.cell("nokit_o21ai")):
            other[1].tables[x] = tab1([direct] * 3)
    for step, ok in ((1.02, False), (0.98, True)):
        g.tables["fall_power"] = tab1([direct + side * step * tol] * 3)
        rows = input_power.rows(lib, ds, res)
        assert len(rows) == 2 * len(ds) and {r.cls for r in rows} == {"input_energy"}
        bad = [(r.arc, r.entry) for r in rows if not r.ok]
        assert bad == ([] if ok else [("A1 when A2&!B1", "fall_power")]), (step, bad)


# --- ngspice: the committed tt schematic sample, changed in memory ----------------------

SAMPLE_TT = Path(__file__).resolve().parents[1] / "samples" / "astel_sky130_fd_sc_hd__tt_025C_1v80.lib"
STATE_CELLS = ("o21ai_1", "xor2_1", "mux2i_1")


@pytest.fixture(scope="module")
def sample_tt():
    """(library, netlists by short name, models, Cin(inv_1)) of the committed tt
    schematic sample; a sample without the three cells fails, never a skip."""
    from astel.corner import conditions
    from astel.flow import model_set_of
    from astel.kit import Kit
    from astel.liberty import read as libread
    from astel.netlist.schematic import schematic
    lib = libread.read(SAMPLE_TT)
    missing = [c for c in STATE_CELLS if HD.cell_name(c) not in lib.cells]
    assert not missing, f"{SAMPLE_TT.name} lacks {', '.join(missing)}"
    kit = Kit()
    hd = kit.library("hd")
    nets = {c: schematic(hd, c) for c in STATE_CELLS}
    models = conditions(kit, hd, "tt_025C_1v80", model_set_of(SAMPLE_TT.read_text())).models
    return lib, nets, models, lib.cin_inv()


def _cell(lib, name):
    return lib.cell(HD.cell_name(name))


@pytest.fixture(scope="module")
def state_runs(sample_tt):
    """(cell, related pin or None: every pin) -> (library copy, the decks at the
    sample's points, every state, and their results), each run once."""
    done = {}

    def get(cell: str, rel: str | None = None):
        if (cell, rel) not in done:
            lib, nets, models, cin = copy.deepcopy(sample_tt)
            ds = [d for d in timing.decks(lib, [nets[cell]], models, cin, sample=True)
                  if rel is None or d.info["arc"].tm.related_pin == rel]
            done[cell, rel] = lib, ds, runner.run(ds)
        return done[cell, rel]
    return get


def _per_state(lib, ds, res):
    """{(related, sense or None, slew, load): [(state, measured)]} in enumeration order."""
    v = view(lib)
    out: dict = {}
    for d, r in zip(ds, res):
        a = d.info["arc"]
        got = timing.measured(d, r, v)
        for tm in d.info["groups"]:
            out.setdefault((a.tm.related_pin, tm.timing_sense, d.info["slew"], d.info["load"]),
                           []).append((timing.state_text(dict(a.side)), got))
        if d.info["power"]:
            out.setdefault((a.tm.related_pin, None, d.info["slew"], d.info["load"]), []).append(
                (timing.state_text(dict(a.side)), got))
    return out


def _shift_to(tables: dict, entry: str, at: tuple, want: float):
    """The table's value at `at` (slew, load) made `want`: the corners of the grid
    cell around it moved by one constant (bilinear weights sum to 1), so a point
    in another cell keeps its value."""
    t = tables[entry]
    v = t.values.copy()
    cell = tuple(slice(i, i + 2) for i in
                 [int(np.searchsorted(ax, x, side="right")) - 1
                  for ax, x in zip((t.index_1, t.index_2)[:v.ndim], at)])
    v[cell] += want - lookup(t, *at)
    tables[entry] = libread.Table(t.template, t.variables, t.index_1, t.index_2, v)
    assert lookup(tables[entry], *at) == pytest.approx(want, abs=1e-12)


def _row(rows, cls, arc, entry, at):
    return next(r for r in rows if r.cls == cls and r.arc == arc and r.entry == entry and r.at == at)


@pytest.mark.parametrize("cell, rel, states", [("o21ai_1", "B1", 3), ("mux2i_1", "A0", 2)])
def test_as_written_passes(state_runs, cell, rel, states):
    lib, ds, res = state_runs(cell, rel)
    rows = timing.rows(lib, ds, res)
    assert len(rows) == 6 * timing.SAMPLE_POINTS
    assert all(f"worst of {states} states" in r.point for r in rows)
    assert [(r.entry, r.point, r.lib, r.direct) for r in rows if not r.ok] == []


# where the largest state stands in the enumeration (pins in the cell's order):
# mux2i_1 A0->Y (S=0; A1=0, then A1=1) has values where each is the largest;
# o21ai_1 B1->Y (A1A2 = 01, 10, 11) has its largest at 10, the middle
ORDERS = [("mux2i_1", "A0", "first"), ("mux2i_1", "A0", "last"), ("o21ai_1", "B1", "middle")]


@pytest.mark.parametrize("cell, rel, order", ORDERS)
def test_smallest_state_table_caught(state_runs, cell, rel, order):
    """A timing group written as the smallest over its states at an (entry,
    point) where the states differ by more than the bound and the largest is the
    first (last, middle) state enumerated: each such value is caught and only
    it, the table as written passing there."""
    lib0, ds0, res = state_runs(cell, rel)
    per = _per_state(lib0, ds0, res)
    cases = []
    for (r, sense, s, l), cands in per.items():
        if sense is None:
            continue
        for entry, q in timing.ENTRIES[:4]:
            vals = [g[entry] for _, g in cands]
            top, low = max(vals), min(vals)
            pos = {"first": 0, "last": len(vals) - 1, "middle": 1}[order]
            if vals.index(top) == pos and top - low > tol_for(q, top):
                cases.append((entry, (s, l), low, top - low, cands[pos][0]))
    print(f"{cell} {rel} {order}:", [(e, f"{at[0]:.4g} ns", f"{d*1e3:.1f} ps", st)
                                     for e, at, _, d, st in cases])
    assert cases, f"no {cell} {rel} value whose largest state is the {order} by more than the bound"
    for entry, at, low, _, state in cases:
        lib, ds = copy.deepcopy((lib0, ds0))
        tm = next(t for t in _cell(lib, cell).pins["Y"].timing if t.related_pin == rel)
        _shift_to(tm.tables, entry, at, low)
        rows = timing.rows(lib, ds, res)
        bad = [(r.entry, r.at) for r in rows if not r.ok]
        assert bad == [(entry, at)], (entry, at, bad)
        cls = "comb_delay" if entry.startswith("cell") else "comb_transition"
        r = _row(rows, cls, f"{rel}->Y", entry, at)
        assert r.lib == pytest.approx(low) and f"states: {state}" in r.point


def test_xor_swapped_senses_caught(state_runs):
    """xor2_1's A groups with their senses swapped (the positive group's tables
    written under negative_unate and back): A's timing values fail, B's pass,
    and the pairing, a count, does not see it."""
    lib0, ds0, res = state_runs("xor2_1")
    assert all(r.ok for r in timing.rows(lib0, ds0, res))
    lib, ds = copy.deepcopy((lib0, ds0))
    a = [t for t in _cell(lib, "xor2_1").pins["X"].timing if t.related_pin == "A"]
    assert sorted(t.timing_sense for t in a) == ["negative_unate", "positive_unate"]
    a[0].tables, a[1].tables = a[1].tables, a[0].tables
    rows = timing.rows(lib, ds, res)
    mine = [r for r in rows if r.arc == "A->X" and r.cls in ("comb_delay", "comb_transition")]
    bad = [r for r in mine if not r.ok]
    print(f"A->X swapped: {len(bad)}/{len(mine)} out")
    assert len(bad) > len(mine) / 2
    assert all(r.ok for r in rows if r.arc == "B->X" or r.cls == "comb_energy")
    assert all(r.ok for r in timing.pairing(lib, [SimpleNamespace(cell=HD.cell_name("xor2_1"))]))


def test_written_pairing_fails_a_missing_and_an_extra_group(sample_tt):
    lib, nets, _, _ = copy.deepcopy(sample_tt)
    net = nets["xor2_1"]
    assert all(r.ok for r in timing.pairing(lib, [net]))
    x = _cell(lib, "xor2_1").pins["X"]
    neg = next(t for t in x.timing if t.related_pin == "A" and t.timing_sense == "negative_unate")
    x.timing.remove(neg)
    assert _bad(timing.pairing(lib, [net])) == [("A->X", "negative_unate", 0.0, 1.0)]
    x.timing += [neg, copy.deepcopy(neg)]
    assert _bad(timing.pairing(lib, [net])) == [("A->X", "negative_unate", 2.0, 1.0)]


@pytest.mark.parametrize("cell, only", [("o21ai_1", "B1"), ("mux2i_1", "A0"), ("xor2_1", None)])
def test_output_power_smallest_state_caught(state_runs, cell, only):
    """The output internal_power written as the smallest over the related pin's
    states: caught wherever the states differ by more than the bound; where none
    does, not caught (the measured difference printed, a gap)."""
    lib0, ds0, res = state_runs(cell, only)
    per = _per_state(lib0, ds0, res)
    cases, spread = [], []
    for (rel, sense, s, l), cands in per.items():
        if sense is not None:
            continue
        for entry in ("rise_power", "fall_power"):
            vals = [g[entry] for _, g in cands]
            d = max(vals) - min(vals)
            spread.append((rel, entry, (s, l), d, tol_for("energy", max(vals))))
            cases.append((rel, entry, (s, l), min(vals), d > tol_for("energy", max(vals))))
    widest = max(spread, key=lambda x: x[3] / x[4])
    print(f"{cell}: widest state spread {widest[0]} {widest[1]} at {widest[2]}: "
          f"{widest[3]*1e3:.2f} fJ, bound {widest[4]*1e3:.2f} fJ")
    for rel, entry, at, low, caught in cases:
        lib, ds = copy.deepcopy((lib0, ds0))
        out = input_power.output(_cell(lib, cell))
        pw = next(w for w in _cell(lib, cell).pins[out].internal_power
                  if w.related_pin == rel and w.when is None)
        _shift_to(pw.tables, entry, at, low)
        rows = timing.rows(lib, ds, res)
        r = _row(rows, "comb_energy", f"{rel}->{out}", entry, at)
        assert r.lib == pytest.approx(low)
        assert (not r.ok) == caught, (rel, entry, at, r.lib, r.direct)
        assert [(x.arc, x.entry, x.at) for x in rows if not x.ok] == \
            ([(f"{rel}->{out}", entry, at)] if caught else [])
        print(f"  {rel}->{out} {entry} at {at[0]:.4g} ns {at[1]*1e3:.4g} fF: states differ by "
              f"{(r.direct - low)*1e3:.2f} fJ, bound {r.tol*1e3:.2f} fJ: "
              f"{'caught' if caught else 'not caught'}")
    if cell == "xor2_1":
        assert any(c[-1] for c in cases)


@pytest.fixture(scope="module")
def input_run(sample_tt):
    """o21ai_1's input-pin internal_power, the middle index_1 midpoint per group."""
    lib, nets, models, _ = copy.deepcopy(sample_tt)
    ds = input_power.decks(lib, [nets["o21ai_1"]], models, sample=True)
    return lib, ds, runner.run(ds)


def test_input_power_as_written_passes(input_run):
    lib, ds, res = input_run
    rows = input_power.rows(lib, ds, res)
    c = _cell(lib, "o21ai_1")
    assert {(p, g.when) for p, g in input_power.groups(c)} >= {
        ("A1", "A2&B1"), ("A1", "A2&!B1"), ("A1", "!A2&!B1")}
    assert len(rows) == 2 * len(ds) and {r.cls for r in rows} == {"input_energy"}
    print([(r.arc, r.entry, f"{r.direct*1e3:.2f} fJ") for r in rows])
    assert [(r.arc, r.entry, r.lib, r.direct) for r in rows if not r.ok] == []


def test_input_power_deck_is_plain_spice_a_user_can_run(sample_tt, tmp_path):
    lib, nets, models, _ = sample_tt
    d = input_power.decks(lib, [nets["o21ai_1"]], models, sample=True)[0]
    for word in (".include", ".temp", "PWL(", ".tran", ".meas tran out_min MIN v(y)", "INTEG i(VPB)"):
        assert word in d.text, word
    assert ".control" not in d.text and "{" not in d.text and "$" not in d.text
    (tmp_path / "deck.sp").write_text(d.text)
    (tmp_path / ".spiceinit").write_text(spiceinit(models))     # the model set's own options
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    got = runner.parse(out.stdout)
    assert {"out_at", "out_min", "out_max", "q_up_vpwr", "q_dn_vpb"} <= set(got), out.stdout[-2000:]
    assert input_power.measured(d, got, view(lib))["fall_power"] != 0


def test_input_power_sensitising_when_raises(sample_tt):
    lib, nets, models, _ = copy.deepcopy(sample_tt)
    g = input_power.groups(_cell(lib, "o21ai_1"))[0][1]
    g.when = "!A2&B1"                    # A1 moves Y there
    d = input_power.deck(_cell(lib, "o21ai_1"), nets["o21ai_1"], models, view(lib), "A1", g,
                         input_power.points(_cell(lib, "o21ai_1"), "A1", g)[0])
    with pytest.raises(runner.HarnessError, match=r"o21ai_1 pin A1 when !A2&B1: Y moved"):
        input_power.rows(lib, [d], runner.run([d]))


def test_input_power_doubled_fall_caught(input_run):
    lib0, ds0, res = input_run
    lib, ds = copy.deepcopy((lib0, ds0))
    pin, g = input_power.groups(_cell(lib, "o21ai_1"))[1]
    t = g.tables["fall_power"]
    g.tables["fall_power"] = libread.Table(t.template, t.variables, t.index_1, t.index_2, t.values * 2)
    rows = input_power.rows(lib, ds, res)
    bad = [(r.arc, r.entry) for r in rows if not r.ok]
    assert bad == [(f"{pin} when {g.when}", "fall_power")]


@pytest.mark.parametrize("side", [1, -1])
def test_input_power_just_past_bound_caught(input_run, side):
    """From a run's direct value d and its bound max(5 %, 1 fJ): one group's table
    at d +- 1.02 x bound fails, at d +- 0.98 x bound passes, the rest pass."""
    lib0, ds0, res = input_run
    rows0 = input_power.rows(lib0, ds0, res)
    i = 1                                    # the second group (deck), its rise_power
    r0 = rows0[2 * i]
    kind = "relative" if 0.05 * abs(r0.direct) > 1e-3 else "absolute"
    print(f"{r0.arc} {r0.entry}: direct {r0.direct*1e3:.3f} fJ, bound {r0.tol*1e3:.3f} fJ ({kind})")
    for step, ok in ((1.02, False), (0.98, True)):
        lib, ds = copy.deepcopy((lib0, ds0))
        d = ds[i]
        g = d.info["group"]
        _shift_to(g.tables, r0.entry, (d.info["slew"], 0.0), r0.direct + side * step * r0.tol)
        rows = input_power.rows(lib, ds, res)
        bad = [(r.arc, r.entry) for r in rows if not r.ok]
        assert bad == ([] if ok else [(r0.arc, r0.entry)]), (step, bad)
