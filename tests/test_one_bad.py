"""One bad item among good ones: every check that judges several cells, arcs,
pins, states, classes or instances, given one item just past its limit and
the rest inside, fails naming that item and no other; the same item just
inside its limit passes. Each side (ASTEL above, below) and each term of the
verdict (relative where the reference is large, absolute where it is small,
the ramp floor of a pulse width) is planted.

Limits are read from astel/bounds.py (astel/spec.toml) or, where a check
keeps its own, from the check's module; no number is copied here. Inputs are
constructed (rows, kit points, report_dcalc records, DC operating points,
probe results, report_power figures): no ngspice, OpenSTA or Yosys run.
"""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from astel import bounds, gate
from astel.check import power
from astel.check import shipped as sh
from astel.check.agree import disagreements
from astel.check.direct import constraint, leakage, pulse, recovery
from astel.check.direct import run as runner
from astel.check.direct.rows import Row, summary, tol_for
from astel.check.direct.view import View
from astel.check.sta import DcalcRecord
from astel.liberty.read import Library

E = 1e-3            # "just": a thousandth of the limit past it or short of it
SIDES = [(1, "high"), (-1, "low")]
JUST = [("past", 1 + E), ("inside", 1 - E)]
KIND = "extracted"
MARGIN = bounds.CONSTRAINT_MARGIN


def refs(bound, term: str) -> float:
    """A reference where the named term of max(rel x ref, abs) governs, by 10x."""
    if term == "rel":
        return 10 * bound.abs / bound.rel if bound.abs else 1.0
    return 0.1 * bound.abs / bound.rel


def planted(bound, term: str, side: int, f: float) -> tuple[float, float]:
    """(value, reference) with |value - reference| = f x the bound's tolerance."""
    ref = refs(bound, term)
    return ref + side * bound.tol(ref) * f, ref


def terms(bound) -> list[str]:
    return ["rel", "abs"] if bound.abs else ["rel"]


def ids(p):
    return "-".join(str(x[1] if isinstance(x, tuple) else x) for x in p)


# --- the held-out harness: Row.ok, summary, gate.judge, gate.figures ----------------

# a harness class of each quantity, and two Liberty entries of it
QUANTITY_ROWS = {
    "delay": ("comb_delay", ("cell_rise", "cell_fall")),
    "transition": ("clk_q_transition", ("rise_transition", "fall_transition")),
    "energy": ("comb_energy", ("rise_power", "fall_power")),
    "capacitance": ("pin_capacitance", ("rise_capacitance", "fall_capacitance")),
    "leakage": ("leakage", ("leakage_power", "cell_leakage_power")),
}
CELLS = ["cellA", "cellB", "cellC"]
ARCS = ["A1->Y", "A2->Y"]
POINTS = ["slew 0.1 load 0.01", "slew 0.4 load 0.02"]


def _harness_cases():
    out = []
    for q in QUANTITY_ROWS:
        for term in terms(bounds.HELDOUT[q]):
            for side in SIDES:
                for just in JUST:
                    out.append((q, term, side, just))
    return out


def _harness_rows(q: str, term: str, side: int, f: float) -> tuple[list[Row], Row]:
    """Rows of three cells x two arcs x two points x two entries, each well inside
    (alternately above and below, a third of the tolerance); one, cellB's second
    entry on its second arc at its second point, f x its tolerance off."""
    cls, entries = QUANTITY_ROWS[q]
    b = bounds.HELDOUT[q]
    ref = refs(b, term)
    rows, bad = [], None
    n = 0
    for cell in CELLS:
        for arc in ARCS:
            for point in POINTS:
                for entry in entries:
                    n += 1
                    if (cell, entry, arc, point) == ("cellB", entries[1], ARCS[1], POINTS[1]):
                        value = ref + side * b.tol(ref) * f
                        bad = Row(cls, entry, cell, arc, point, value, ref, tol_for(q, ref))
                        rows.append(bad)
                        continue
                    value = ref + (-1) ** n * b.tol(ref) / 3
                    rows.append(Row(cls, entry, cell, arc, point, value, ref, tol_for(q, ref)))
    return rows, bad


@pytest.mark.parametrize("q, term, side, just", _harness_cases(), ids=ids)
def test_harness_one_bad_value(q, term, side, just):
    """Row.ok, summary, gate.judge and gate.figures on one value just past (inside)
    the held-out bound of its quantity among values well inside it."""
    sign, _ = side
    k, f = just
    cls, entries = QUANTITY_ROWS[q]
    rows, bad = _harness_rows(q, term, sign, f)
    assert bad.tol == pytest.approx(bounds.HELDOUT[q].tol(bad.direct))
    if term == "abs":
        assert bad.tol == bounds.HELDOUT[q].abs
    failing = [r for r in rows if not r.ok]
    s = summary(rows)
    kept, miss = gate.judge(CELLS, None, rows, KIND)
    figs = {x.id: x for x in gate.figures("lib", CELLS, None, rows, KIND)}
    assert set(figs) == {f"lib.direct.{cls}.{e}" for e in entries}
    if k == "inside":
        assert failing == []
        assert all(v["fails"] == 0 for v in s.values())
        assert kept == CELLS and miss == []
        assert all(x.met for x in figs.values())
        return
    assert failing == [bad]
    assert s[(cls, entries[1])]["fails"] == 1 and s[(cls, entries[1])]["worst"] is bad
    assert s[(cls, entries[0])]["fails"] == 0
    assert kept == ["cellA", "cellC"]
    assert [(m.cell, m.gate, m.check) for m in miss] == [("cellB", "harness", None)]
    assert miss[0].what == f"{cls} {entries[1]}"
    assert f"{ARCS[1]} at {POINTS[1]}" in miss[0].text and "1 value(s) out" in miss[0].text
    assert miss[0].value == pytest.approx(f, rel=1e-6)
    unmet = [x for x in figs.values() if not x.met]
    assert [x.id for x in unmet] == [f"lib.direct.{cls}.{entries[1]}"]
    assert f"cellB {ARCS[1]} at {POINTS[1]}" in unmet[0].measured and "1/12 out" in unmet[0].measured


# --- the kit's medians per arc class --------------------------------------------------

GATED = [c for c in sh.CLASSES if sh.bound(c, KIND) is not None]


def _kit_points(bad_cls: str, side: int, median: float) -> list[sh.Point]:
    """Three cells, every gated class. In each class but `bad_cls` every point sits
    a tenth of the class's bound off the kit; in `bad_cls` cellB has five points
    `median` off (ASTEL above the kit for side 1, below for -1), cellA and cellC
    two points each a tenth of the bound off: the class's median is cellB's."""
    pts = []
    for cls in GATED:
        b = sh.bound(cls, KIND)
        for cell in CELLS:
            if cls == bad_cls and cell == "cellB":
                errs = [median] * 5
            elif cls == bad_cls:
                errs = [0.1 * b] * 2
            else:
                errs = [0.1 * b] * 3
            for i, e in enumerate(errs):
                kit = 0.05 * (i + 1)
                pts.append(sh.Point(cls, cell, f"{cls} p{i}", kit * (1 + side * e), kit))
    return pts


@pytest.mark.parametrize("cls", GATED)
@pytest.mark.parametrize("side", SIDES, ids=lambda s: s[1])
@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
def test_kit_median_one_bad_class(cls, side, just):
    """One class's median just past (inside) its relative bound, ASTEL above or below
    the kit, the other classes well inside: the kit gate leaves out the one cell
    furthest off in that class (none), and only that class's figure misses."""
    sign, _ = side
    k, f = just
    b = sh.bound(cls, KIND)
    pts = _kit_points(cls, sign, b * f)
    med = sh.medians(pts)
    assert med[cls]["median_rel"] == pytest.approx(b * f, rel=1e-9)
    assert [c for c, m in med.items() if not sh.met(m["median_rel"], c, KIND)] == \
        ([cls] if k == "past" else [])
    kept, miss = gate.judge(CELLS, pts, checked(CELLS), KIND)
    figs = gate.figures("lib", CELLS, pts, [], KIND)
    assert {x.id for x in figs} == {f"lib.shipped.{c}" for c in GATED}
    if k == "inside":
        assert kept == CELLS and miss == [] and all(x.met for x in figs)
        return
    assert kept == ["cellA", "cellC"]
    assert [(m.cell, m.gate, m.what) for m in miss] == [("cellB", "kit", cls)]
    tail = miss[0].text.split("past their bound: ")[1]
    assert tail.startswith(f"{cls} ") and tail.count("%") == 1, miss[0].text
    assert [x.id for x in figs if not x.met] == [f"lib.shipped.{cls}"]
    # over what the gate keeps, every class is met
    assert all(x.met for x in gate.figures("lib", kept, pts, [], KIND))


# --- the calculator against report_dcalc ------------------------------------------------

ARC_KEYS = [("u1", "inv_1", "A", "Y", "rise", "fall"), ("u1", "inv_1", "A", "Y", "fall", "rise"),
            ("u2", "nand2_1", "A", "Y", "rise", "fall"), ("u2", "nand2_1", "B", "Y", "fall", "rise"),
            ("u3", "dfxtp_1", "CLK", "Q", "rise", "rise"), ("u3", "dfxtp_1", "CLK", "Q", "rise", "fall")]


@pytest.mark.parametrize("what", ["delay", "slew"])
@pytest.mark.parametrize("term", terms(bounds.DCALC))
@pytest.mark.parametrize("side", SIDES, ids=lambda s: s[1])
@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
@pytest.mark.parametrize("bad", range(len(ARC_KEYS)))
def test_dcalc_one_bad_arc(what, term, side, just, bad):
    """ASTEL's delay or slew of one arc edge just past (inside) the DCALC bound of
    OpenSTA's, the other arcs well inside: disagreements names that edge only."""
    sign, _ = side
    k, f = just
    ref = refs(bounds.DCALC, term)
    tol = bounds.DCALC.tol(ref)
    pairs = []
    for i, (inst, cell, a, y, ea, ey) in enumerate(ARC_KEYS):
        sta_rec = DcalcRecord(inst, cell, a, y, ea, ey, ref, ref, None, None)
        ours = DcalcRecord(inst, cell, a, y, ea, ey, ref + (-1) ** i * tol / 3,
                           ref - (-1) ** i * tol / 3, None, None)
        if i == bad:
            setattr(ours, what, ref + sign * tol * f)
        pairs.append((sta_rec, ours))
    got = [d[0] for d in disagreements(pairs)]
    assert got == ([pairs[bad][0].key] if k == "past" else [])


# --- leakage per `when` -----------------------------------------------------------------

WHENS = {"cellL1": ["!A&!B", "!A&B", "A&!B", "A&B"], "cellL2": ["!A", "A"]}
BAD_WHEN = ("cellL1", "A&!B")


def _leak_states(ref: float, planted_lib: float | None) -> list[dict]:
    states = []
    for name, whens in WHENS.items():
        directs = [ref * (1 + 0.01 * i) for i in range(len(whens))]
        cell = SimpleNamespace(name=name, leakage=float(np.mean(directs)))
        for w, d in zip(whens, directs):
            lib = d
            if (name, w) == BAD_WHEN and planted_lib is not None:
                lib = planted_lib(d)
            states.append(dict(cell=cell, when=w, lib=lib, direct=d))
    return states


@pytest.mark.parametrize("term", terms(bounds.HELDOUT["leakage"]))
@pytest.mark.parametrize("side", SIDES, ids=lambda s: s[1])
@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
def test_leakage_one_bad_when(term, side, just):
    """leakage_power of one `when` just past (inside) the leakage bound, the other
    states and both cells' cell_leakage_power exact: that state's row alone fails,
    and the harness gate leaves out its cell alone, naming the state."""
    sign, _ = side
    k, f = just
    b = bounds.HELDOUT["leakage"]
    ref = refs(b, term)
    rows = leakage.rows_of(_leak_states(ref, lambda d: d + sign * b.tol(d) * f))
    assert len(rows) == sum(len(w) + 1 for w in WHENS.values())
    failing = [(r.cell, r.entry, r.arc) for r in rows if not r.ok]
    kept, miss = gate.judge(list(WHENS), None, rows, KIND)
    if k == "inside":
        assert failing == [] and kept == list(WHENS) and miss == []
        return
    assert failing == [("cellL1", "leakage_power", "when A&!B")]
    assert kept == ["cellL2"] and [m.cell for m in miss] == ["cellL1"]
    assert "when A&!B" in miss[0].text
    assert not any(f"when {w} " in miss[0].text for w in WHENS["cellL1"] if w != "A&!B")


VIEW = View(vdd=1.8, temp=25.0, v50=0.5, lower=0.2, upper=0.8, derate=1.0)


def _op(nw: float, vdd: float = VIEW.vdd) -> dict:
    """One DC operating point's printed currents for a leakage of `nw` nW, half
    through VPWR and half through VPB, the grounds taking the same."""
    i = nw / (vdd * 1e9)
    return {"i(vpwr)": -i / 2, "i(vpb)": -i / 2, "i(vgnd)": i / 2, "i(vnb)": i / 2, "v(y)": 0.0}


def _gmin_inputs(ref: float, bad_small_gmin):
    states, ops, res = [], [], []
    for name, whens in WHENS.items():
        cell = SimpleNamespace(name=name)
        for w in whens:
            states.append(dict(cell=cell, when=w))
            small = bad_small_gmin(ref) if (name, w) == BAD_WHEN else ref
            for g, nw in ((leakage.GMIN, ref), (leakage.GMIN / leakage.GMIN_STEP, small)):
                ops.append(runner.Deck(f"{name} leakage when {w} gmin={g:g}", "", (),
                                       info=dict(out="y", want=0)))
                res.append(_op(nw))
    return states, ops, res


@pytest.mark.parametrize("term", ["rel", "abs"])
@pytest.mark.parametrize("side", SIDES, ids=lambda s: s[1])
@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
def test_leakage_gmin_one_bad_state(term, side, just):
    """The op at GMIN / GMIN_STEP of one state just past (inside) its agreement with
    the op at GMIN (max(GMIN_AGREE relative, the leakage bound's absolute floor)),
    the other states agreeing exactly: a HarnessError naming that state alone
    (every state measured)."""
    sign, _ = side
    k, f = just
    floor = bounds.HELDOUT["leakage"].abs
    ref = 10 * floor / leakage.GMIN_AGREE if term == "rel" else 0.1 * floor / leakage.GMIN_AGREE

    def small(r):
        # |a - b| = f x max(GMIN_AGREE x |b|, floor), b the small-gmin value
        if term == "abs":
            return r - sign * floor * f
        return r / (1 + sign * leakage.GMIN_AGREE * f)
    states, ops, res = _gmin_inputs(ref, small)
    if k == "inside":
        out = leakage._values(states, ops, res, VIEW)
        assert [s["direct"] for s in out] == pytest.approx([ref] * len(out), rel=1e-9)
        return
    with pytest.raises(runner.HarnessError, match="gmin matters") as e:
        leakage._values(states, ops, res, VIEW)
    msg = str(e.value)
    assert msg.startswith("cellL1 leakage when A&!B:")
    assert not any(f"when {w}:" in msg for n, ws in WHENS.items() for w in ws if (n, w) != BAD_WHEN)


# --- setup/hold, recovery/removal and min_pulse_width probes ----------------------------

LIB = Library("probes", "probes.lib", {"nom_voltage": "1.8", "nom_temperature": "25",
                                       "input_threshold_pct_rise": "50",
                                       "slew_lower_threshold_pct_rise": "20",
                                       "slew_upper_threshold_pct_rise": "80",
                                       "slew_derate_from_library": "1"}, {}, {})
FLOPS = ["flopA", "flopB"]
C3M, PUSH, DREF = 10.0, 1.1, 1e-10      # ns, 1 + degrade, s


def _needs(value: float, off: float) -> float:
    """The flop's own boundary: `off` margins from the written value (0: on it)."""
    return value + off * MARGIN


def _on_time(ok: bool) -> float:
    limit = C3M * 1e-9 + PUSH * DREF
    return limit * (1 - 1e-3) if ok else limit + DREF


SETUP_ITEMS = [(c, kind, table, p) for c in FLOPS for kind in constraint.KINDS
               for table in ("rise_constraint", "fall_constraint") for p in (0, 1)]
SETUP_BAD = ("flopB", "hold_rising", "fall_constraint", 1)


def _setup_case(off: float):
    decks, results = [], []
    for cell, kind, table, p in SETUP_ITEMS:
        value = 0.05 + 0.02 * p - 0.1 * (kind == "hold_rising")
        offs = constraint.probe_offsets(value)
        need = _needs(value, off if (cell, kind, table, p) == SETUP_BAD else 0.0)
        d1 = int(table == "rise_constraint")
        res = {"dref": DREF}
        for i, o in enumerate(offs):
            ok = o >= need
            res[f"tq_{i}"] = _on_time(ok)
            res[f"ve_{i}"] = (VIEW.vdd if d1 else 0.0) if ok else (0.0 if d1 else VIEW.vdd)
        decks.append(runner.Deck(f"{cell} {kind} {table} p{p}", "", (), info=dict(
            cell=SimpleNamespace(name=cell), pin="D", tm=SimpleNamespace(timing_type=kind),
            table=table, value=value, offs=offs, d1=d1, c3m=C3M, push=PUSH, point=f"point {p}")))
        results.append(res)
    return decks, results


def _probe_verdicts(rows, bad_cell, bad_cls, bad_entry, bad_point, k):
    failing = [(r.cell, r.cls, r.entry, r.point) for r in rows if not r.ok]
    cells = sorted({r.cell for r in rows})
    kept, miss = gate.judge(cells, None, rows, KIND)
    if k == "inside":
        assert failing == [] and kept == cells and miss == []
        assert all(x.met for x in gate.figures("lib", cells, None, rows, KIND))
        return
    assert failing == [(bad_cell, bad_cls, bad_entry, bad_point)]
    # a timing check that misses goes alone: the flop stays, without that check
    assert kept == cells and [(m.cell, m.check) for m in miss] == [(bad_cell, bad_cls)]
    assert f"at {bad_point}:" in miss[0].text and "1 value(s) out" in miss[0].text
    figs = gate.figures("lib", cells, None, rows, KIND)
    assert [x.id for x in figs if not x.met] == [f"lib.direct.{bad_cls}.{bad_entry}"]
    assert all(x.met for x in gate.figures("lib", cells, None, rows, KIND, miss))


@pytest.mark.parametrize("side", SIDES, ids=lambda s: s[1])
@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
def test_setup_hold_one_bad_entry(side, just):
    """One setup/hold entry whose flop needs the written value +- just past (inside)
    the margin, every other entry of both flops right on its written value: that
    entry's row alone fails, and only that check of that flop is left out."""
    sign, _ = side
    k, f = just
    decks, results = _setup_case(sign * f)
    rows = constraint.rows(LIB, decks, results)
    assert len(rows) == len(SETUP_ITEMS)
    _probe_verdicts(rows, "flopB", "hold_rising", "fall_constraint", "point 1", k)


RECOVERY_ITEMS = [(c, kind, p) for c in FLOPS for kind in recovery.KINDS for p in (0, 1, 2)]


def _recovery_case(bad, off: float, history: int):
    """Decks and printed results; the planted item's probes fail below its own
    boundary under `history` only (0 cleared, 1 held), the other history passing
    every probe."""
    decks, results = [], []
    for cell, kind, p in RECOVERY_ITEMS:
        value = 0.1 + 0.05 * p
        offs = constraint.probe_offsets(value)
        is_bad = (cell, kind, p) == bad
        need = _needs(value, off if is_bad else 0.0)
        rec = kind == "recovery_rising"
        res = {"dref": DREF, "v_quiet": 0.0}
        for h in range(len(recovery.HISTORIES)):
            for i, o in enumerate(offs):
                ok = o >= need if (not is_bad or h == history) else True
                n = h * len(offs) + i
                if rec:
                    res[f"tq_{n}"] = _on_time(ok)
                    res[f"ve_{n}"] = VIEW.vdd if ok else 0.0
                else:
                    res[f"qmax_{n}"] = 0.0 if ok else VIEW.vdd
        decks.append(runner.Deck(f"{cell} {kind} p{p}", "", (), info=dict(
            cell=SimpleNamespace(name=cell), pin="RESET_B", tm=SimpleNamespace(timing_type=kind),
            table="rise_constraint", value=value, offs=offs, recovery=rec, c3m=C3M, push=PUSH,
            point=f"point {p}")))
        results.append(res)
    return decks, results


@pytest.mark.parametrize("kind", recovery.KINDS)
@pytest.mark.parametrize("history", range(len(recovery.HISTORIES)),
                         ids=lambda h: recovery.HISTORIES[h])
@pytest.mark.parametrize("side", SIDES, ids=lambda s: s[1])
@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
def test_recovery_removal_one_bad_entry(kind, history, side, just):
    """One recovery or removal entry whose flop, under one history of its clear,
    needs the written value +- just past (inside) the margin; every other entry
    right on its value: that entry's row alone fails, that check alone goes."""
    sign, _ = side
    k, f = just
    bad = ("flopA", kind, 1)
    decks, results = _recovery_case(bad, sign * f, history)
    rows = recovery.rows(LIB, decks, results)
    assert len(rows) == len(RECOVERY_ITEMS)
    _probe_verdicts(rows, "flopA", kind, "rise_constraint", "point 1", k)


# min_pulse_width: CLK high and low pulses (both data values) and the clear's low pulse
PULSE_ITEMS = [(c, pin, table, mode, p) for c in FLOPS
               for pin, table, mode in (("CLK", "rise_constraint", "high"),
                                        ("CLK", "fall_constraint", "low"),
                                        ("RESET_B", "fall_constraint", "clear"))
               for p in (0, 1)]
FLOOR = 0.05          # ns: each pulse's full ramp in these decks


def _pulse_deck(item, value: float, need: float):
    cell, pin, table, mode, p = item
    ws, below = pulse.widths(value, FLOOR)
    dirs = (1, 0) if mode != "clear" else (0,)
    limits = [C3M for _ in ws]
    res = {}
    for dv in dirs:
        res[f"vpre_{dv}"] = (1 - dv) * VIEW.vdd
        res[f"dref_{dv}"] = DREF
        for i, w in enumerate(ws):
            ok = w >= need
            res[f"tq_{i}_{dv}"] = _on_time(ok)
            res[f"ve_{i}_{dv}"] = ((VIEW.vdd if dv else 0.0) if ok else (0.0 if dv else VIEW.vdd))
    d = runner.Deck(f"{cell} {pin} {table} p{p}", "", (), info=dict(
        cell=SimpleNamespace(name=cell), pin=pin, table=table, mode=mode, value=value,
        widths=ws, floor=FLOOR, minus_below=below, dirs=dirs, limits=limits, push=PUSH,
        point=f"point {p}"))
    return d, res


PULSE_BAD = ("flopB", "CLK", "fall_constraint", "low", 1)


def _pulse_case(bad_value: float, bad_need: float):
    decks, results = [], []
    for item in PULSE_ITEMS:
        value = 0.3 + 0.1 * item[4]
        d, res = _pulse_deck(item, *((bad_value, bad_need) if item == PULSE_BAD else (value, value)))
        decks.append(d)
        results.append(res)
    return decks, results


def _pulse_rows(decks, results):
    rows = pulse.rows(LIB, decks, results)
    assert len(rows) == len(PULSE_ITEMS)
    return rows


@pytest.mark.parametrize("side", SIDES, ids=lambda s: s[1])
@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
def test_pulse_width_one_bad_entry(side, just):
    """Away from the floor: one entry whose flop needs the written width +- just
    past (inside) the margin, the others right on their value."""
    sign, _ = side
    k, f = just
    value = 0.4
    decks, results = _pulse_case(value, _needs(value, sign * f))
    assert not decks[PULSE_ITEMS.index(PULSE_BAD)].info["minus_below"]
    _probe_verdicts(_pulse_rows(decks, results), "flopB", "min_pulse_width", "fall_constraint",
                    "point 1", k)


@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
def test_pulse_width_one_bad_entry_at_the_floor_high(just):
    """Written on the floor (minus the margin cannot be probed): the flop needing
    the written width + just past (inside) the margin fails (passes)."""
    k, f = just
    decks, results = _pulse_case(FLOOR, _needs(FLOOR, f))
    bad = decks[PULSE_ITEMS.index(PULSE_BAD)]
    assert bad.info["minus_below"]
    rows = _pulse_rows(decks, results)
    assert "lies below the floor" in rows[PULSE_ITEMS.index(PULSE_BAD)].point
    _probe_verdicts(rows, "flopB", "min_pulse_width", "fall_constraint",
                    rows[PULSE_ITEMS.index(PULSE_BAD)].point, k)


@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
def test_pulse_width_one_bad_entry_below_the_floor(just):
    """Written below the floor by just more (less) than the margin, the flop working
    at the floor: more than the margin below fails (the pulse.py rule: a written
    value more than MARGIN below the floor fails); less passes."""
    k, f = just
    value = FLOOR - MARGIN * f
    decks, results = _pulse_case(value, FLOOR)
    rows = _pulse_rows(decks, results)
    _probe_verdicts(rows, "flopB", "min_pulse_width", "fall_constraint",
                    rows[PULSE_ITEMS.index(PULSE_BAD)].point, k)


# --- the power comparison: ASTEL's groups against report_power ------------------------

INSTANCES = ["u1", "u2", "u3", "u4"]
SEQUENTIAL = {"u3", "u4"}


def _power(ref: float, bad: str, what: str, ours_bad: float):
    figs = {i: power.Figures(ref * (1 + 0.1 * n), ref * (1 + 0.2 * n), 0.0, 0.0)
            for n, i in enumerate(INSTANCES)}
    seq = sum(figs[i].internal for i in SEQUENTIAL)
    groups = {g: power.Figures(0.0, 0.0, 0.0, 0.0) for g in power.GROUPS}
    groups["Sequential"] = power.Figures(seq, 0.0, 0.0, 0.0)
    run = power.PowerRun("l.lib", "n.v", "s.sdc", groups, figs, {}, 0.2, {})
    tol = power.RECONCILE.tol
    shares, switching = [], {}
    for n, i in enumerate(INSTANCES):
        internal = figs[i].internal + (-1) ** n * tol(figs[i].internal) / 3
        sw = figs[i].switching - (-1) ** n * tol(figs[i].switching) / 3
        if i == bad and what == "internal":
            internal = ours_bad(figs[i].internal)
        if i == bad and what == "switching":
            sw = ours_bad(figs[i].switching)
        # two groups per instance, the figure split between them
        shares += [power.Share(i, "c", p, None, None, 0.0, 1.0, 1.0, internal * s)
                   for p, s in (("A", 0.25), ("B", 0.75))]
        switching[i] = sw
    return run, power.Attribution(shares, switching, set(SEQUENTIAL))


POWER_CASES = [(inst, what, term) for inst in ("u2", "u3") for what in ("internal", "switching")
               for term in terms(power.RECONCILE)
               # the abs term on a flop also moves the Sequential group past its own bound
               if not (inst in SEQUENTIAL and term == "abs" and what == "internal")]


@pytest.mark.parametrize("inst, what, term", POWER_CASES, ids=ids)
@pytest.mark.parametrize("side", SIDES, ids=lambda s: s[1])
@pytest.mark.parametrize("just", JUST, ids=lambda j: j[0])
def test_power_one_bad_instance(inst, what, term, side, just):
    """One instance's rebuilt internal (switching) power just past (inside)
    RECONCILE of report_power's, the others well inside: reconcile names that
    figure alone (a flop's too: the Sequential group keeps inside its bound)."""
    sign, _ = side
    k, f = just
    ref = refs(power.RECONCILE, term)
    run, att = _power(ref, inst, what, lambda r: r + sign * power.RECONCILE.tol(r) * f)
    got = [row[0] for row in power.reconcile(run, att)]
    assert got == ([f"{inst} {what}"] if k == "past" else [])


def checked(cells):
    """One harness value within tolerance per cell: the harness ran on each (a cell
    with none is left out as not checked), so the kit gate alone decides."""
    from astel.check.direct.rows import Row
    return [Row("comb_delay", "cell_rise", c, "A->Y", "p", 1.0, 1.0, 0.05) for c in cells]
