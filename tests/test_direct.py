"""The independent harness catches what it is for, by value: a factor of 2,
a swapped edge, a shifted constraint (a wrong sense and the other planted
faults are in tests/test_faults.py); and its decks are plain
SPICE a user can run by hand. Checks run on the main job's freshly written
schematic Liberty (see conftest), changed in memory."""
from __future__ import annotations

import copy
import subprocess

import numpy as np
import pytest

from astel.check.direct import capacitance, constraint, timing
from astel.check.direct.rows import MARGIN
from astel.check.direct.view import view
from astel.kit import Kit
from astel.models import spiceinit

HD = Kit().library("hd")


def _cell(lib, name):
    return lib.cell(HD.cell_name(name))


def test_deck_is_plain_spice_a_user_can_run(written, tmp_path):
    lib, nets, models, _ = written
    arc = next(a for a in timing.arcs_of(lib, [nets["inv_1"]]))
    deck = timing.comb_deck(arc, view(lib), models, 0.1, 0.01)
    for word in (".include", ".temp", "PWL(", ".tran", ".meas tran d_up TRIG v(a)", "INTEG i(VPB)"):
        assert word in deck.text, word
    assert ".control" not in deck.text and "{" not in deck.text
    (tmp_path / "deck.sp").write_text(deck.text)
    (tmp_path / ".spiceinit").write_text(spiceinit(models))     # the model set's own options
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert "d_up" in out.stdout and "failed" not in out.stdout


def test_swapped_rise_and_fall_caught(written):
    lib, nets, models, cin = copy.deepcopy(written)
    t = _cell(lib, "inv_1").pins["Y"].timing[0].tables
    t["cell_rise"], t["cell_fall"] = t["cell_fall"], t["cell_rise"]
    rows = timing.check(lib, [nets["inv_1"]], models, cin)
    bad = [r for r in rows if not r.ok]
    assert {r.entry for r in bad} == {"cell_rise", "cell_fall"}
    assert len(bad) > len([r for r in rows if r.entry in ("cell_rise", "cell_fall")]) / 2


def test_doubled_capacitance_caught(written):
    lib, nets, models, _ = copy.deepcopy(written)
    a = _cell(lib, "inv_1").pins["A"]
    a.rise_capacitance *= 2
    rows = capacitance.check(lib, [nets["inv_1"]], models)
    by = {r.entry: r for r in rows}
    assert not by["rise_capacitance"].ok and by["fall_capacitance"].ok
    assert by["rise_capacitance"].lib == pytest.approx(2 * by["rise_capacitance"].direct, rel=0.05)


@pytest.mark.parametrize("shift", [-3, 3])
def test_shifted_setup_caught(written, shift):
    lib, nets, models, _ = copy.deepcopy(written)
    d = _cell(lib, "dfxtp_1").pins["D"]
    setup = next(t for t in d.timing if t.timing_type == "setup_rising")
    setup.tables["rise_constraint"].values = setup.tables["rise_constraint"].values.copy()
    setup.tables["rise_constraint"].values[1, 1] += shift * MARGIN
    only = lambda kind, table, i, j: kind == "setup_rising" and table == "rise_constraint" and \
        (i, j) in ((1, 1), (0, 0))
    rows = constraint.check(lib, [nets["dfxtp_1"]], models, only)
    by = {r.point: r for r in rows}
    assert len(rows) == 2
    assert [r.ok for r in rows] == [True, False]       # (0, 0) untouched, (1, 1) moved
    moved = rows[1]
    assert np.sign(moved.direct - moved.lib) == -np.sign(shift)
