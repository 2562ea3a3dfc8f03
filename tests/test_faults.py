"""Planted faults, each a patch on a copy (tests/faultrun.py, tests/faults/):
caught by this tree's unchanged harness, by value, on the fault's own arc.

The fixed list runs afresh: each fault's copy characterises its one cell at
hd tt 25 C on the schematic netlist (no session fixture needed). The verdict
and the catcher are tested on planted rows, without ngspice.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import faultrun as fr
from astel.check import sta
from astel.check.direct.rows import Row

NAMES = ("energy_x1000", "sense_negative", "pmos_l2x", "o21ai_1_swap")     # the fixed list, same on every run
FIRST = "Deliberate test bug (not a fix): "


@pytest.fixture(scope="module")
def fault_runs(tmp_path_factory):
    """One run per fault, made when a test first asks for it; the faults of the
    session share one deck store (decks a patch leaves unchanged run once)."""
    work = tmp_path_factory.mktemp("faults")
    store = work / "results"
    cin = fr.cin_inv()
    done: dict[str, fr.FaultRun | Exception] = {}

    def get(name: str) -> fr.FaultRun:
        if name not in done:        # a fault that fails, fails each of its tests, run once
            try:
                done[name] = fr.run_fault(fr.BY_NAME[name], work / name, store, cin)
            except Exception as e:
                done[name] = e
        if isinstance(done[name], Exception):
            raise done[name]
        return done[name]
    return get


def test_the_fixed_list():
    assert tuple(f.name for f in fr.FAULTS) == NAMES
    on_disk = sorted(p.stem for p in fr.FAULT_DIR.glob("*.patch"))
    assert on_disk == sorted(fr.BY_NAME), "every patch is a fault of the list"


@pytest.mark.parametrize("name", NAMES)
def test_fault_caught_on_its_own_arc(fault_runs, name):
    """Values out of tolerance, all on the fault's arc, in each entry it names;
    every other row of the cell checked and within tolerance."""
    r = fault_runs(name)
    assert r.problem is None, r.problem
    w = r.caught_by
    assert w is not None and w.ratio > 2 and np.isfinite(w.direct) and np.isfinite(w.lib)
    others = [x for x in r.rows if not fr.may_move(r.fault, x)]
    assert others and all(x.ok for x in others)


@pytest.mark.parametrize("name", NAMES)
def test_fault_moves_the_right_way(fault_runs, name):
    r = fault_runs(name)
    f = r.fault
    mine = [x for x in r.rows if fr.on_arc(f, x)]
    if name == "energy_x1000":
        # every rise_power written 1000x: a thousandth of it is within the tolerance of the direct run
        power = [x for x in mine if x.entry == "rise_power"]
        assert power and all(abs(x.lib / 1000 - x.direct) <= x.tol for x in power)
        assert all(not x.ok for x in power)
    elif name == "pmos_l2x":
        # the longer PMOS pulls Q up slower: every Q rise later than the direct run's
        rise = [x for x in mine if x.entry == "cell_rise"]
        assert rise and all(x.err > 0 and not x.ok for x in rise)
    elif name == "sense_negative":
        # a wrong sense pairs each output edge with the other input edge: every delay far off
        delay = [x for x in mine if x.entry in ("cell_rise", "cell_fall")]
        assert delay and all(not x.ok and x.ratio > 3 for x in delay)
    elif name == "o21ai_1_swap":
        # A1->Y rises slower than it falls at every point: cell_rise written with the fall
        # delay is short of the direct rise, cell_fall written with the rise is past it
        rise = [x for x in mine if x.entry == "cell_rise"]
        fall = [x for x in mine if x.entry == "cell_fall"]
        assert rise and all(x.err < 0 and not x.ok for x in rise)
        assert fall and all(x.err > 0 and not x.ok for x in fall)
    else:
        raise AssertionError(f"{name}: no direction stated")


@pytest.mark.parametrize("name", NAMES)
def test_opensta_reads_the_faulty_liberty_clean(fault_runs, name):
    r = fault_runs(name)
    assert fr.CORNER in r.candidate.name and r.candidate.parent.name == "candidates"
    assert sta.read_check([r.candidate]) == []


@pytest.mark.parametrize("name", [f.name for f in fr.FAULTS if f.target == "source"])
def test_copy_gates_leave_the_faulty_cell_out(fault_runs, name):
    """A bug in ASTEL's code: the copy's own gates (its harness, the kit's table)
    keep the faulty cell out of the library it writes, for a value on the
    fault's arc. (A kit fault is not among these: the copy's harness checks the
    copy against its own changed netlist; reports/faults.md records what the
    copy's gates did with it, and with the cell unpatched.)"""
    r = fault_runs(name)
    assert r.copy_left_it_out and r.written is None, f"{name}: the copy's gates wrote {r.fault.cell}"
    assert len(r.left_out) == 1 and f" {r.fault.arc} at " in r.left_out[0], r.left_out


# --- the patches ------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(fr.BY_NAME))
def test_patch_says_it_is_a_deliberate_bug(name):
    f = fr.BY_NAME[name]
    text = f.patch.read_text()
    head = text.split("\ndiff --git ", 1)[0]
    assert text.startswith(FIRST) and "\ndiff --git a/" in text
    assert f"Cell: {f.cell}. Arc: {f.arc}. Entries: " in head
    entries = re.search(r"Entries: ([\w, ]+)", head).group(1)
    assert [e.strip() for e in entries.split(",")] == list(f.entries)


def test_o21ai_1_patch_changes_a_copy_only(tmp_path):
    """The swap is in the copy's combinational arcs and nowhere in this tree."""
    f = fr.BY_NAME["o21ai_1_swap"]
    src, env = fr.planted_copy(f, tmp_path)
    text = (src / "astel" / "arcs" / "combinational.py").read_text()
    assert "__o21ai_1" in text and "r, f = f, r" in text
    assert "__o21ai_1" not in (fr.ROOT / "astel" / "arcs" / "combinational.py").read_text()


def test_pmos_patch_changes_a_copy_of_the_kit_only(tmp_path):
    f = fr.BY_NAME["pmos_l2x"]
    src, env = fr.planted_copy(f, tmp_path)
    (rel,) = fr.patched_paths(f.patch)
    ours = (tmp_path / "pdk" / rel).read_text()
    theirs = (Path(os.environ["PDK_ROOT"]) / rel).read_text()
    x11 = "X11 VPWR a_1059_315# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l="
    assert x11 + "300000u" in ours and x11 + "150000u" in theirs
    assert env["PDK_ROOT"] == str(tmp_path / "pdk") and not (tmp_path / "pdk" / rel).is_symlink()


@pytest.fixture(scope="module")
def pristine(tmp_path_factory):
    return fr.copy_project(tmp_path_factory.mktemp("pristine") / "src")


def _copy(pristine, tmp_path):
    return shutil.copytree(pristine, tmp_path / "src", symlinks=True)


def test_truncated_patch_fails_naming_it(pristine, tmp_path):
    good = fr.BY_NAME["energy_x1000"].patch.read_text()
    bad = tmp_path / "energy_x1000_truncated.patch"
    bad.write_text(good[: good.index("+    to_pj = 1e12") + 10])
    with pytest.raises(fr.FaultError, match="energy_x1000_truncated.patch: does not apply"):
        fr.apply(bad, _copy(pristine, tmp_path))


def test_wrong_context_patch_fails_naming_it(pristine, tmp_path):
    good = fr.BY_NAME["sense_negative"].patch.read_text()
    bad = tmp_path / "sense_negative_context.patch"
    bad.write_text(good.replace('         out.append(f"{d3}function : {_q(p.function)};")',
                                '         out.append(f"{d3}function : {_q(p.function)};;")'))
    assert bad.read_text() != good
    src = _copy(pristine, tmp_path)
    with pytest.raises(fr.FaultError, match="sense_negative_context.patch: does not apply"):
        fr.apply(bad, src)
    # nothing half-applied
    assert (src / "astel/liberty/write.py").read_text() == (pristine / "astel/liberty/write.py").read_text()


def test_patch_without_a_diff_or_file_fails_naming_it(tmp_path):
    bad = tmp_path / "header_only.patch"
    bad.write_text(FIRST + "nothing after the header.\n")
    with pytest.raises(fr.FaultError, match="header_only.patch"):
        fr.patched_paths(bad)
    with pytest.raises(fr.FaultError, match="header_only.patch: does not apply"):
        fr.apply(bad, tmp_path)
    with pytest.raises(fr.FaultError, match="missing.patch: no such patch"):
        fr.apply(tmp_path / "missing.patch", tmp_path)


# --- the verdict on planted rows (no ngspice) -------------------------------------

ENERGY = fr.BY_NAME["energy_x1000"]      # nand2_1 A->Y, names rise_power, moves rise_power
SENSE = fr.BY_NAME["sense_negative"]     # clkbuf_8 A->X, names cell_rise and cell_fall
CELL = {"energy_x1000": "sky130_fd_sc_hd__nand2_1", "sense_negative": "sky130_fd_sc_hd__clkbuf_8"}
TOL = 0.01
JUST_OUT, JUST_IN = 1.001, 0.999         # x the tolerance, each side of it


def row(fault, entry, arc, off: float, cls="comb_delay", point="0.1 ns, 10 fF"):
    """A row off its direct value by `off` x the tolerance (sign: which side)."""
    return Row(cls, entry, CELL[fault.name], arc, point, 1.0 + off * TOL, 1.0, TOL)


def energy_rows(side=1):
    """energy_x1000 caught as it must be: A->Y rise_power just out, the rest just in."""
    return [row(ENERGY, "rise_power", "A->Y", side * JUST_OUT, "comb_energy"),
            row(ENERGY, "fall_power", "A->Y", -side * JUST_IN, "comb_energy"),
            row(ENERGY, "cell_rise", "A->Y", side * JUST_IN),
            row(ENERGY, "cell_rise", "B->Y", -side * JUST_IN),
            row(ENERGY, "capacitance", "pin A", side * JUST_IN, "pin_capacitance")]


def sense_rows(side=1):
    return [row(SENSE, "cell_rise", "A->X", side * JUST_OUT),
            row(SENSE, "cell_fall", "A->X", -side * JUST_OUT),
            row(SENSE, "rise_transition", "A->X", side * JUST_IN, "comb_transition"),
            row(SENSE, "leakage_power", "when A", -side * JUST_IN, "leakage")]


@pytest.mark.parametrize("side", (1, -1))
def test_verdict_passes_a_fault_caught_as_it_must(side):
    assert fr.verdict(ENERGY, energy_rows(side)) is None
    assert fr.verdict(SENSE, sense_rows(side)) is None
    # an entry the fault moves but does not name may fail too (the sense pairs every table)
    moved = sense_rows(side)
    moved[2] = row(SENSE, "rise_transition", "A->X", side * JUST_OUT, "comb_transition")
    assert fr.verdict(SENSE, moved) is None


@pytest.mark.parametrize("side", (1, -1))
def test_verdict_fails_on_each_branch(side):
    """Each way the verdict fails, planted just past the tolerance."""
    # not caught: the fault's row just within
    rows = energy_rows(side)
    rows[0] = row(ENERGY, "rise_power", "A->Y", side * JUST_IN, "comb_energy")
    assert "not caught" in fr.verdict(ENERGY, rows)
    # caught off its arc only: the fault's row within, another arc's just out
    rows = energy_rows(side)
    rows[0] = row(ENERGY, "rise_power", "A->Y", side * JUST_IN, "comb_energy")
    rows[3] = row(ENERGY, "cell_rise", "B->Y", side * JUST_OUT)
    assert "caught off its arc" in fr.verdict(ENERGY, rows)
    rows[3] = row(ENERGY, "rise_power", "B->Y", side * JUST_OUT, "comb_energy")   # the entry, another arc
    assert "caught off its arc" in fr.verdict(ENERGY, rows)
    # an entry not caught: cell_fall on the arc just within
    rows = sense_rows(side)
    rows[1] = row(SENSE, "cell_fall", "A->X", -side * JUST_IN)
    assert "cell_fall on A->X not caught" in fr.verdict(SENSE, rows)
    # another row failing: off the arc (B->Y, pin A), or on it in an entry the fault does not move
    for i, bad in ((3, row(ENERGY, "cell_rise", "B->Y", -side * JUST_OUT)),
                   (3, row(ENERGY, "rise_power", "B->Y", side * JUST_OUT, "comb_energy")),
                   (4, row(ENERGY, "capacitance", "pin A", side * JUST_OUT, "pin_capacitance")),
                   (1, row(ENERGY, "fall_power", "A->Y", -side * JUST_OUT, "comb_energy")),
                   (2, row(ENERGY, "cell_rise", "A->Y", side * JUST_OUT))):
        rows = energy_rows(side)
        rows[i] = bad
        assert "another row out of tolerance" in fr.verdict(ENERGY, rows), bad
    rows = sense_rows(side)
    rows[3] = row(SENSE, "leakage_power", "when A", side * JUST_OUT, "leakage")
    assert "another row out of tolerance" in fr.verdict(SENSE, rows)
    # vacuous: nothing off the fault's arc and entries checked
    assert "vacuous" in fr.verdict(ENERGY, energy_rows(side)[:1])
    assert "vacuous" in fr.verdict(SENSE, sense_rows(side)[:3])
    # no rows at all
    assert "not caught" in fr.verdict(ENERGY, [])


def test_verdict_judges_the_fault_cell_only():
    """Rows of another cell are not the fault's: they neither catch it nor count as checked."""
    other = Row("comb_energy", "rise_power", "sky130_fd_sc_hd__inv_1", "A->Y", "p", 2.0, 1.0, TOL)
    assert "not caught" in fr.verdict(ENERGY, [other])
    assert "vacuous" in fr.verdict(ENERGY, energy_rows()[:1] + [Row(
        "comb_delay", "cell_rise", "sky130_fd_sc_hd__inv_1", "A->Y", "p", 1.0, 1.0, TOL)])


def test_catcher_takes_the_row_furthest_out():
    a = row(SENSE, "cell_rise", "A->X", 3.0)
    b = row(SENSE, "cell_fall", "A->X", -5.0)
    off = row(SENSE, "cell_rise", "when A", 9.0, "leakage")          # off the arc
    moved = row(SENSE, "rise_power", "A->X", 7.0, "comb_energy")    # moved, not named
    for rows in ([a, b, off, moved], [moved, off, b, a]):
        assert fr.catcher(SENSE, rows) is b
    for rows in ([a, row(SENSE, "cell_rise", "A->X", 4.0)], [row(SENSE, "cell_rise", "A->X", 4.0), a]):
        assert fr.catcher(SENSE, rows).ratio == pytest.approx(4.0)
    assert fr.catcher(SENSE, [off, moved]) is None
