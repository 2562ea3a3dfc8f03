"""Small pieces: templates, measurement errors, atomic writes, gap list, logic."""
from __future__ import annotations

import os
from dataclasses import replace

import numpy as np
import pytest

from astel import gaps
from astel.arcs.combinational import CombPoint, comb_sweep
from astel.cells import LOGIC, evaluate, senses, sensitizations
from astel.corner import conditions
from astel.fsutil import atomic_write
from astel.kit import Kit
from astel.netlist.schematic import schematic
from astel.spice import MeasurementError, render, run_sweep


def test_render_refuses_missing_placeholder():
    with pytest.raises(KeyError, match="nope"):
        render("a {{nope}} b")


@pytest.fixture
def inv_sweep(tmp_path, monkeypatch):
    """One point of hd inv_1 A->Y at 0.1 ns and 10 fF."""
    monkeypatch.setenv("ASTEL_WORK", str(tmp_path))
    kit = Kit()
    hd = kit.library("hd")
    lg = LOGIC["inv_1"]
    sens = sensitizations(lg, "Y", "A")[0]
    return comb_sweep(schematic(hd, "inv_1"), lg, conditions(kit, hd, "tt_025C_1v80"),
                      [CombPoint(sens, 0.1, 0.01)], "hd inv_1 A->Y")


def test_failed_measurement_names_cell_arc_point(inv_sweep):
    sw = inv_sweep
    # a window that closes before the output moves: the 50 % crossing cannot be found
    sw = replace(sw, points={**sw.points, "w1b": [sw.points["w1a"][0] + 1e-12]})
    with pytest.raises(MeasurementError) as e:
        run_sweep(sw)
    msg = str(e.value)
    assert "hd inv_1 A->Y" in msg and "slew=0.1ns load=0.01pF" in msg and "\n" not in msg


def test_atomic_write_keeps_old_file_on_failure(tmp_path):
    p = tmp_path / "x.lib"
    atomic_write(p, "old")
    with pytest.raises(TypeError):
        atomic_write(p, 12345)          # not text: nothing written
    assert p.read_text() == "old"
    assert [f for f in os.listdir(tmp_path)] == ["x.lib"]


def test_logic_and_senses():
    assert evaluate("!(A&B)", {"A": 1, "B": 1}) == 0
    assert senses(sensitizations(LOGIC["xor2_1"], "X", "A")) == [True, False]
    assert senses(sensitizations(LOGIC["clkbuf_8"], "X", "A")) == [True]
    assert [s.when() for s in sensitizations(LOGIC["nand2_1"], "Y", "A")] == ["B"]


def test_single_point_sweep_runs(inv_sweep):
    sw = inv_sweep
    res, st = run_sweep(sw)
    assert st.processes == 1 and st.transients == 1
    assert 0.05e-9 < res["o50_1"][0] - sw.points["w1a"][0] < 0.5e-9
