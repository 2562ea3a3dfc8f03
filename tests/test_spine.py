"""The spine's sign-off checks on a fresh ngspice run (see conftest)."""
from __future__ import annotations

import numpy as np
import pytest

from astel import gaps
from astel.check import faults, sta
from astel.check import shipped as sh
from astel.check.faults import FAULTS
from astel.check.agree import compare, disagreements, map_spine, spine_sdc
from astel.calc import verilog
from astel.kit import Kit
from astel.liberty import read as libread
from astel.spine import KINDS

HD = Kit().library("hd")
from conftest import CI_CELLS  # noqa: E402  (CI's fixed sample)

CELLS = [HD.cell_name(c) for c in CI_CELLS]
# what Yosys maps the spine design to: dfflibmap takes the smaller-area dfxtp_1 for $_DFF_P_
MAPPED = [HD.cell_name(c) for c in ("inv_1", "nand2_1", "clkbuf_8", "dfxtp_1", "dfrtp_1")]


@pytest.mark.parametrize("kind", KINDS)
def test_opensta_reads_written_liberty_clean(spine_result, kind):
    k = spine_result.at(kind)
    assert k.sta_lines == []
    assert sta.read_check([k.built.liberty]) == []


def test_opensta_reads_fault_liberties_clean(spine_result):
    assert sta.read_check([f.liberty for f in spine_result.faults]) == []


@pytest.mark.parametrize("kind", KINDS)
def test_liberty_carries_what_tools_need(spine_result, kind):
    lib = libread.read(spine_result.at(kind).built.liberty)
    assert sorted(lib.cells) == sorted(CELLS)
    text = spine_result.at(kind).built.liberty.read_text()
    for word in ("operating_conditions", "pg_pin", "related_pin", "timing_sense", "timing_type",
                 "internal_power", "leakage_power", "when", "function", "ff (", "setup_rising",
                 "hold_rising", "rising_edge", "slew_derate_from_library",
                 "violation_delay_degrade_pct"):
        assert word in text, word
    ff = lib.cell(HD.cell_name("dfxtp_1"))
    assert ff.ff["clocked_on"] == "CLK" and ff.ff["next_state"] == "D"
    assert len(ff.leakage_when) == 8
    for c in lib.cells.values():
        for p in c.pins.values():
            for t in p.timing + p.internal_power:
                for tab in t.tables.values():
                    assert np.isfinite(tab.values).all()
            if p.direction == "input":
                assert 0.5e-3 < p.cap("rise") < 10e-3 and 0.5e-3 < p.cap("fall") < 10e-3


@pytest.mark.parametrize("kind", KINDS)
def test_yosys_maps_and_dcalc_agrees_with_opensta(spine_result, kind, tmp_path):
    lib = spine_result.at(kind).built.liberty
    mapped = map_spine(lib, HD.cell_name("clkbuf_8"), tmp_path)      # check -assert inside
    used = {i.cell for i in verilog.read(mapped).instances}
    assert used == set(MAPPED)
    pairs, wd, ws = compare(lib, mapped, spine_sdc(lib, tmp_path / "spine.sdc"))
    # 20 arcs x 2 edges (4 inv_1, 5 nand2_1 x 2 inputs, 5 CLK->Q, the buffer) + the clear's one
    assert len(pairs) == 41
    bad = disagreements(pairs)
    assert not bad, f"{kind}: {len(bad)} arcs off, first {bad[0]}"


ENTRY_TYPES = {
    ("comb_delay", "cell_rise"), ("comb_delay", "cell_fall"),
    ("comb_transition", "rise_transition"), ("comb_transition", "fall_transition"),
    ("comb_energy", "rise_power"), ("comb_energy", "fall_power"),
    ("clk_q_delay", "cell_rise"), ("clk_q_delay", "cell_fall"),
    ("clk_q_transition", "rise_transition"), ("clk_q_transition", "fall_transition"),
    ("clk_q_energy", "rise_power"), ("clk_q_energy", "fall_power"),
    ("clear_delay", "cell_fall"), ("clear_transition", "fall_transition"),
    ("clear_energy", "fall_power"),
    ("hidden_energy", "rise_power"), ("hidden_energy", "fall_power"),
    ("pin_capacitance", "capacitance"), ("pin_capacitance", "rise_capacitance"),
    ("pin_capacitance", "fall_capacitance"), ("leakage", "leakage_power"),
    ("leakage", "cell_leakage_power"), ("setup_rising", "rise_constraint"),
    ("setup_rising", "fall_constraint"), ("hold_rising", "rise_constraint"),
    ("hold_rising", "fall_constraint"), ("recovery_rising", "rise_constraint"),
    ("removal_rising", "rise_constraint"), ("min_pulse_width", "rise_constraint"),
    ("min_pulse_width", "fall_constraint")}


@pytest.mark.parametrize("kind", KINDS)
def test_harness_checks_every_entry_type(spine_result, kind):
    s = spine_result.at(kind).direct_summary
    assert set(s) == ENTRY_TYPES
    n = {k: v["n"] for k, v in s.items()}
    # CI's fixed sample (harness.submit sample=True): 4 points per combinational arc
    # (inv_1, nand2_1 x2, clkbuf_8), a flop's middle clock or clear slew at each of
    # the 3 loads, every pin, every leakage state, each constraint table's centre,
    # one hidden-power point per `when`
    assert all(n[k] == 4 * 4 for k in n if k[0].startswith("comb_")), n
    assert all(n[k] == 3 * 2 for k in n if k[0].startswith("clk_q_")), n
    assert all(n[k] == 3 for k in n if k[0].startswith("clear_")), n
    assert n[("pin_capacitance", "rise_capacitance")] == 1 + 2 + 1 + 2 + 3     # every input pin
    assert n[("leakage", "leakage_power")] == 2 + 4 + 2 + 8 + 12      # every when
    assert all(n[(k, t)] == 2 for k in ("setup_rising", "hold_rising")
               for t in ("rise_constraint", "fall_constraint"))    # both flops
    assert n[("recovery_rising", "rise_constraint")] == n[("removal_rising", "rise_constraint")] == 1
    assert n[("min_pulse_width", "rise_constraint")] == 2          # CLK high, both flops
    assert n[("min_pulse_width", "fall_constraint")] == 3          # CLK low both, RESET_B low
    # hidden power, one point per `when`: CLK (4 whens, 2 with a rise), D (2), RESET_B (1)
    assert n[("hidden_energy", "rise_power")] == (2 + 2) + (2 + 2 + 1)
    assert n[("hidden_energy", "fall_power")] == (4 + 2) + (4 + 2 + 1)


def test_figures_agree_with_gap_list(spine_result):
    """Held-out worst error and shipped medians: a miss needs its GAPS.md row,
    a met figure must not keep one."""
    gated = [c for c in sh.CLASSES if sh.bound(c, "schematic") is not None]
    # delay, transition, energy of combinational, CLK->Q and clear arcs; hidden energy
    assert len(gated) == 10
    assert len(spine_result.figures) == 2 * (len(ENTRY_TYPES) + len(gated))
    problems = [gaps.verdict(f.id, f.met, f.measured) for f in spine_result.figures]
    assert [p for p in problems if p] == []


def test_no_stale_gap_rows(spine_result):
    """Every spine row at a corner this run covers names a figure it computed
    (rows at other corners are the main job's, checked by its own run)."""
    known = {f.id for f in spine_result.figures}
    here = [r for r in gaps.listed() if r.startswith("spine.") and r.split(".")[2] in spine_result.corners]
    assert set(here) <= known


@pytest.mark.parametrize("name", [f.name for f in FAULTS])
def test_planted_fault_caught_on_its_own_arc(spine_result, name):
    """Each fault shows as values out of tolerance on its own arc only, by value."""
    f = next(x for x in spine_result.faults if x.fault.name == name)
    assert faults.verdict(f.fault, f.rows) is None
    w = faults.catcher(f.fault, f.rows)
    assert w.ratio > 2 and np.isfinite(w.direct)


def test_planted_faults_move_the_right_way(spine_result):
    by = {f.fault.name: f.rows for f in spine_result.faults}
    power = [r for r in by["energy_x1000"] if not r.ok]
    assert all(r.entry == "rise_power" for r in power)
    assert all(r.lib == pytest.approx(1000 * r.direct, rel=0.05) for r in power if r.direct > 0.01)
    # the Q rise is driven by the PMOS: slower, not a garbage number
    rise = [r for r in by["pmos_l2x"] if not r.ok and r.entry == "cell_rise"]
    assert rise and min(r.err for r in rise) > 0
    # a wrong sense pairs the output edge with the wrong input edge: every delay far off
    delay = [r for r in by["sense_negative"] if r.entry in ("cell_rise", "cell_fall")]
    assert delay and all(not r.ok and r.ratio > 3 for r in delay)


def test_benchmark_counts(spine_result):
    st = spine_result.stats
    assert st.processes > 0 and st.transients > st.processes and st.cpu_s > 0
    assert 0 < spine_result.load_cpu_s


@pytest.mark.parametrize("kind", KINDS)
def test_report_power_beside_the_kit_reconciles(spine_result, kind):
    """report_power on the spine design with ASTEL's library and the kit's: every
    instance's internal power rebuilt group by group from the tables sums to
    OpenSTA's own figure, and OpenSTA counts ASTEL's hidden power (the CLK groups,
    per `when`) on every flop, as it counts the kit's CLK group."""
    cmp = spine_result.at(kind).power
    assert cmp is not None and all(not rows for rows in cmp.off.values())
    for name, att in cmp.attributions.items():
        clk = {s.instance for s in att.shares if s.pin == "CLK" and s.related_pin is None
               and s.power > 0}
        assert clk == att.sequential, (name, sorted(att.sequential - clk))
