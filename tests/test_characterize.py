"""The main job's sign-off checks on a fresh ngspice run (see conftest)."""
from __future__ import annotations

import numpy as np
import pytest

import copy
from dataclasses import replace

from astel import gaps, gate
from astel.check import sta
from astel.check import shipped as sh
from astel.check.agree import compare, disagreements, map_all_cells, all_cells_sdc, variant
from astel.calc import verilog
from astel.kit import Kit
from astel.liberty import read as libread
from astel.report import characterization_report
from astel.job import KINDS, write_judged

HD = Kit().library("hd")
from conftest import CI_CELLS  # noqa: E402  (CI's fixed sample)

CELLS = [HD.cell_name(c) for c in CI_CELLS]
# what Yosys maps the all-cells design to: dfflibmap takes the smaller-area dfxtp_1 for $_DFF_P_
MAPPED = [HD.cell_name(c) for c in ("inv_1", "nand2_1", "clkbuf_8", "dfxtp_1", "dfrtp_1")]


@pytest.mark.parametrize("kind", KINDS)
def test_opensta_reads_written_liberty_clean(job_result, kind):
    k = job_result.at(kind)
    assert k.built.liberty is not None and k.kept
    assert k.sta_lines == []
    assert sta.read_check([k.built.liberty]) == []


@pytest.mark.parametrize("kind", KINDS)
def test_liberty_carries_what_tools_need(job_result, kind):
    """The written library holds the cells the gates kept, with every group a tool
    needs; the flops' groups are checked on the candidate where the gates left
    every flop out of this kind's library."""
    k = job_result.at(kind)
    lib = libread.read(k.built.liberty)
    assert sorted(lib.cells) == sorted(k.kept)
    assert sorted(k.kept + [m.cell for m in k.left_out if m.check is None]) == sorted(CELLS)
    text = k.built.liberty.read_text()
    flops_written = any(c.ff for c in lib.cells.values())
    source = k.group.liberty.read_text()    # the candidate: a check the gates left out is in it
    for word in ("operating_conditions", "pg_pin", "related_pin", "timing_sense", "timing_type",
                 "internal_power", "leakage_power", "when", "function", "slew_derate_from_library"):
        assert word in text, word
    for word in ("ff (", "setup_rising", "hold_rising", "rising_edge", "violation_delay_degrade_pct"):
        assert word in source, word
    ff = (lib if flops_written else k.candidate).cell(HD.cell_name("dfxtp_1"))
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
def test_yosys_maps_and_dcalc_agrees_with_opensta(job_result, kind, tmp_path):
    k = job_result.at(kind)
    lib = k.built.liberty
    mapped = map_all_cells(lib, HD.cell_name("clkbuf_8"), tmp_path, **variant(k.ours))  # check -assert inside
    used = {i.cell for i in verilog.read(mapped).instances}
    assert used and used <= set(k.kept)
    pairs, wd, ws = compare(lib, mapped, all_cells_sdc(lib, tmp_path / "all_cells.sdc"))
    if set(MAPPED) <= set(k.kept):
        assert used == set(MAPPED)
        # 20 arcs x 2 edges (4 inv_1, 5 nand2_1 x 2 inputs, 5 CLK->Q, the buffer) + the clear's one
        assert len(pairs) == 41
    bad = disagreements(pairs)
    assert not bad, f"{kind}: {len(bad)} arcs off, first {bad[0]}"


ENTRY_TYPES = {
    ("comb_delay", "cell_rise"), ("comb_delay", "cell_fall"),
    ("comb_transition", "rise_transition"), ("comb_transition", "fall_transition"),
    ("comb_energy", "rise_power"), ("comb_energy", "fall_power"),
    ("comb_sense", "timing_sense"),
    ("input_energy", "rise_power"), ("input_energy", "fall_power"), ("input_states", "when"),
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
def test_harness_checks_every_entry_type(job_result, kind):
    s = job_result.at(kind).direct_summary
    assert set(s) == ENTRY_TYPES
    n = {k: v["n"] for k, v in s.items()}
    # CI's fixed sample (harness.submit sample=True): 4 points per combinational timing
    # group (inv_1, nand2_1 x2, xor2_1 x4: a group per sense of A and B, clkbuf_8; the
    # last cell among them), the output power once per related pin at the same 4
    # points (1 + 2 + 2 + 1), one sense-pairing row per (related pin, sense), a flop's
    # middle clock or clear slew at each of the 3 loads (between entries), every
    # pin, every leakage state, each constraint table's centre, one hidden-power
    # point per `when` and one input-power point per `when` (nand2_1 A "!B", B "!A")
    for q in ("delay", "transition"):
        assert all(n[k] == 8 * 4 for k in n if k[0] == f"comb_{q}"), n
    assert all(n[k] == 6 * 4 for k in n if k[0] == "comb_energy"), n
    assert n[("comb_sense", "timing_sense")] == 1 + 2 + 4 + 1
    assert n[("input_energy", "rise_power")] == n[("input_energy", "fall_power")] == 2
    assert n[("input_states", "when")] == 2          # one still state each of nand2_1's A and B
    assert all(n[k] == 3 * 2 for k in n if k[0].startswith("clk_q_")), n
    assert all(n[k] == 3 for k in n if k[0].startswith("clear_")), n
    assert n[("pin_capacitance", "rise_capacitance")] == 1 + 2 + 2 + 1 + 2 + 3     # every input pin
    assert n[("leakage", "leakage_power")] == 2 + 4 + 4 + 2 + 8 + 12      # every when
    # the centre of every table, and one point between entries on each of dfrtp_1's
    # (the flop with every constraint kind)
    assert all(n[(k, t)] == 2 + 1 for k in ("setup_rising", "hold_rising")
               for t in ("rise_constraint", "fall_constraint"))    # both flops
    assert n[("recovery_rising", "rise_constraint")] == n[("removal_rising", "rise_constraint")] == 1 + 1
    assert n[("min_pulse_width", "rise_constraint")] == 2 + 1      # CLK high, both flops
    assert n[("min_pulse_width", "fall_constraint")] == 3 + 2      # CLK low both, RESET_B low
    # hidden power, one point per `when`: CLK (4 whens), D (2), RESET_B (!Q and Q)
    # (CLK's four whens each with rise and fall since the clock's share is booked
    # under CLK; RESET_B's !Q with both, its Q with the fall only)
    assert n[("hidden_energy", "rise_power")] == (4 + 2) + (4 + 2 + 1)
    assert n[("hidden_energy", "fall_power")] == (4 + 2) + (4 + 2 + 2)


def test_written_figures_are_met(job_result):
    """Every gate's figure on what is written: the harness's worst value on points
    the tables never saw and the kit's median per gated class. A miss fails."""
    assert job_result.figures
    missed = [f"{f.id}: {f.measured} (bound {f.bound})" for f in job_result.figures if not f.met]
    assert missed == []
    for kind in KINDS:
        ids = [f.id for f in job_result.figures if f.id.startswith(f"written.tt_025C_1v80.{kind}.")]
        assert any(".direct." in i for i in ids) and any(".shipped." in i for i in ids), kind


def _covered(job_result):
    """A gap row's model is judged by this run: its corner, kind and cell (and, for
    a timing check, that check)."""
    ids = {gate.row_id("sky130_fd_sc_hd", c, kd, n, ch) for (c, kd) in job_result.groups
           for n in CELLS for ch in (None,) + gate.CHECKS}
    return lambda r: r in ids


def test_left_out_models_are_listed(job_result):
    """Each model this run left out is a row of GAPS.md, and each kit-gate row
    this run covers is left out by it too (CI's harness takes fewer points
    than the main job, so a harness-gate row may be written here)."""
    left = {gate.miss_id("sky130_fd_sc_hd", c, kd, m)
            for (c, kd), k in job_result.groups.items() for m in k.left_out}
    assert gaps.left_out_problems(left, _covered(job_result), gaps.models(), exact=False) == []


def _planted(k, cell, factor):
    """A copy of a library result whose harness has one value of `cell` at
    `factor` x its tolerance off (factor just past 1: out; just inside: in)."""
    k2 = copy.copy(k)
    r = next(r for r in k.direct if r.cell == cell and r.cls == "comb_delay")
    k2.direct = [x for x in k.direct if x is not r] + [replace(r, lib=r.direct + factor * r.tol)]
    return k2


@pytest.mark.parametrize("factor", [1.001, -1.001, 0.999, -0.999])
def test_a_planted_miss_leaves_its_cell_out_and_the_rest_written(job_result, tmp_path, factor):
    """One harness value of nand2_1 just past its tolerance (above, below): nand2_1
    is left out of the written file and named; every other cell the run kept is
    written as it was. Just inside: nothing changes."""
    k = job_result.at("extracted")
    cell = HD.cell_name("nand2_1")
    assert cell in k.kept
    k2 = _planted(k, cell, factor)
    write_judged(k.group, k2, tmp_path, job_result.kit_libs["tt_025C_1v80"], power=False)
    written = set(libread.read(k2.built.liberty).cells)
    if abs(factor) > 1:
        assert [m.cell for m in k2.left_out if m.gate == "harness" and m.check is None] == [cell]
        assert cell not in written
        assert written == set(k.kept) - {m.cell for m in k2.left_out if m.check is None}
        left = {gate.row_id("sky130_fd_sc_hd", "tt_025C_1v80", "extracted", cell)}
        assert gaps.left_out_problems(left, lambda r: True, {}, exact=True)       # not listed: fails
        row = gate.gaps_row("sky130_fd_sc_hd", "tt_025C_1v80", "extracted",
                            next(m for m in k2.left_out if m.cell == cell))
        assert gaps.left_out_problems(left, lambda r: True, {next(iter(left)): row}, exact=True) == []
        assert "left out by ASTEL's gates: nand2_1" in k2.built.liberty.read_text().split("\n", 4)[2]
    else:
        assert written == set(k.kept) and k2.left_out == k.left_out


def test_benchmark_counts(job_result):
    st = job_result.stats
    assert st.processes > 0 and st.transients > st.processes and st.cpu_s > 0
    assert 0 < job_result.load_cpu_s


@pytest.mark.parametrize("kind", KINDS)
def test_report_power_beside_the_kit_reconciles(job_result, kind):
    """report_power on the all-cells design with ASTEL's library and the kit's: every
    instance's internal power rebuilt group by group from the tables sums to
    OpenSTA's own figure, and OpenSTA counts ASTEL's hidden power (the CLK groups,
    per `when`) on every flop, as it counts the kit's CLK group."""
    k = job_result.at(kind)
    cmp = k.power
    assert cmp is not None
    if k.power_note:    # a cell all_cells.v needs was left out: the variant the library holds, said
        assert k.left_out and k.power_note.startswith("on the design")
    assert all(not rows for rows in cmp.off.values())
    for name, att in cmp.attributions.items():
        clk = {s.instance for s in att.shares if s.pin == "CLK" and s.related_pin is None
               and s.power > 0}
        assert clk == att.sequential, (name, sorted(att.sequential - clk))


def test_report_holds_every_section(job_result, tmp_path):
    """The report on CI's fresh run: models left out, every entry type against the
    harness, the kit per class with a histogram per class, the two energy
    accountings, leakage, setup and hold, and the benchmark."""
    text = characterization_report(job_result, tmp_path).read_text()
    for head in ("## Models left out", "## Every entry type against the independent harness",
                 "## Against the kit's shipped tables", "## Leakage per state", "## Setup and hold",
                 "## Benchmark", "energy accountings"):
        assert head in text, head
    for kind in KINDS:
        classes = sh.medians(job_result.at(kind).shipped)
        for cls in classes:
            assert (tmp_path / f"hist_tt_025C_1v80_{kind}_{cls}.png").is_file(), (kind, cls)
    for (c, kd), k in job_result.groups.items():
        for m in k.left_out:
            assert f"| {c} | {kd} | {m.short} | {m.gate} |" in text, m
    # the combinational section: xor2_1's A->X has a group per sense (one state each)
    # and one output power group over both states, whose spread is reported
    assert "## Combinational cells" in text and "### What the largest over states hides" in text
    for kd in KINDS:
        assert f"| tt_025C_1v80 | {kd} | xor2_1 | A->X | internal_power | 2 |" in text, kd
        assert f"| tt_025C_1v80 | {kd} | xor2_1 | A->X | positive_unate |" not in text, kd
