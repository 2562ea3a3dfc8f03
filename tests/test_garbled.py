"""Garbled or missing input fails: each gate, its input removed or garbled (a
missing Liberty, a table or group removed, a report section missing, a line
OpenSTA or ngspice printed that does not parse, a tool not on PATH, a tool
that crashes, a tool that hangs), raises an error naming what is wrong or
returns a failure; never a pass, a zero or a skip. And what a comparison
cannot pair is an error, not a silent drop: the kit comparison's unmatched
groups and tables, a missing gap list, a value ASTEL holds that the
specification lacks.

Tools are stood in for by executables on PATH (tests write them): `sta`,
`yosys` and `ngspice` that print garbled output, exit non-zero or sleep. One
small ngspice deck runs for real (a measurement that fails).
"""
from __future__ import annotations

import copy
import json
import os
import stat
import textwrap
import tomllib
from pathlib import Path

import numpy as np
import pytest

from libtext import block

from astel import bounds, gaps, spice
from astel.calc.dcalc import DcalcError
from astel.check import agree, power, sta, yosys
from astel.check import shipped as sh
from astel.check import spec as sc
from astel.check.direct import run as runner
from astel.kit import Kit
from astel.liberty import read as libread
from astel.liberty.text import LibertyError

HERE = Path(__file__).parent
CELLS = ("inv_1", "nand2_1", "clkbuf_8", "dfxtp_1", "dfrtp_1")
ARC = [("u1", "sky130_fd_sc_hd__inv_1", "A", "Y")]


@pytest.fixture(scope="module")
def kit_liberty(tmp_path_factory) -> Path:
    """The kit's shipped hd tt Liberty cut to five cells (a work file)."""
    hd = Kit().library("hd")
    path = tmp_path_factory.mktemp("garbled") / "kit_hd_tt.lib"
    path.write_text(libread.extract_cells(hd.shipped_liberty_text("tt_025C_1v80"),
                                          [hd.cell_name(c) for c in CELLS], "kit hd tt"))
    return path


@pytest.fixture
def fake_bin(tmp_path, monkeypatch):
    """make(name, script): an executable `name` first on PATH."""
    d = tmp_path / "bin"
    d.mkdir()
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")

    def make(name: str, script: str) -> Path:
        p = d / name
        p.write_text(textwrap.dedent(script).lstrip())
        p.chmod(p.stat().st_mode | stat.S_IXUSR)
        return p
    return make


@pytest.fixture
def no_tools(tmp_path, monkeypatch):
    """PATH holding no tool at all."""
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))


_block = block


def _without(text: str, cell: str, head: str, after: str | None = None) -> str:
    """`text` without the first group `head` inside `cell` (after `after`, if given)."""
    c = text.index(f'cell ("{cell}")')
    s, e = _block(text, text.index(head, text.index(after, c) if after else c))
    return text[:s] + text[e:]


def _sta(liberty, tmp_path, **kw):
    v, s = tmp_path / "n.v", tmp_path / "s.sdc"
    v.write_text("module t(); endmodule\n")
    s.write_text("\n")
    return sta.run_dcalc(liberty, v, "t", s, ARC, **kw)


# --- a missing Liberty -------------------------------------------------------------------

def test_missing_liberty_fails_every_reader(tmp_path):
    gone = tmp_path / "astel_sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(LibertyError, match="cannot read"):
        libread.read(gone)
    lines = sta.read_check([gone])
    assert lines and any(gone.name in x for x in lines), lines
    with pytest.raises(yosys.YosysError, match="not found"):
        yosys.map_design(HERE / "cases" / "one_driver.v", gone, "one_driver", tmp_path / "o.v")
    with pytest.raises(LibertyError, match="cannot read"):
        agree.compare(gone, tmp_path / "n.v", tmp_path / "s.sdc")


# --- a Liberty with a table or group removed ------------------------------------------------

INV, DFR = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"
REMOVED = {
    # (which side loses it, cell, group head, after): the words the error must name
    "ours-cell_rise": ("ours", INV, "cell_rise", None, ["inv_1", "pin Y", "A->Y combinational",
                                                        "cell_rise", "only in the kit's"]),
    "kit-fall_transition": ("kit", INV, "fall_transition", None,
                            ["inv_1", "pin Y", "fall_transition", "only in ASTEL's"]),
    "kit-timing": ("kit", DFR, "timing", 'pin ("Q")', ["dfrtp_1", "pin Q", "CLK->Q rising_edge",
                                                       "no counterpart"]),
    "kit-internal_power": ("kit", INV, "internal_power", None,
                           ["inv_1", "pin Y", "internal_power group A->Y", "no counterpart"]),
    "kit-rise_power": ("kit", INV, "rise_power", None,
                       ["inv_1", "pin Y", "internal_power group A->Y", "rise_power", "not in the kit's"]),
}


@pytest.mark.parametrize("case", sorted(REMOVED))
def test_kit_comparison_names_what_it_cannot_pair(kit_liberty, case):
    """The kit gate's comparison on a Liberty (or a kit) with one table or group
    removed: an UnmatchedError naming cell, pin, group and table, not a median
    taken over fewer tables."""
    side, cell, head, after, words = REMOVED[case]
    text = kit_liberty.read_text()
    whole = libread.parse(text, "whole")
    cut = libread.parse(_without(text, cell, head, after), "cut")
    assert sh.compare(whole, whole)                       # the same Liberty pairs whole
    ours, kit = (cut, whole) if side == "ours" else (whole, cut)
    with pytest.raises(sh.UnmatchedError) as e:
        sh.compare(ours, kit)
    for w in words:
        assert w in str(e.value), (w, str(e.value))


def test_kit_comparison_names_a_pin_the_kit_lacks(kit_liberty):
    text = kit_liberty.read_text()
    c = text.index(f'cell ("{INV}")')
    renamed = text[:c] + text[c:].replace('pin ("A")', 'pin ("A_x")', 1)
    with pytest.raises(sh.UnmatchedError, match="inv_1 pin A_x"):
        sh.compare(libread.parse(renamed, "ours"), libread.parse(text, "kit"))


def test_kit_comparison_pairs_tables_across_when_split_groups():
    """hdll's kit splits dfrtp_1's CLK->Q by `when` (cell_rise under D&RESET_B,
    cell_fall under !D&RESET_B, likewise its power): a dfrtp_1 of one group per
    arc (hd's kit cell, named as hdll's) is compared on every table it holds,
    the falling ones too, not on the first group's alone."""
    k = Kit()
    hd, hdll = k.library("hd"), k.library("hdll")
    text = libread.extract_cells(hd.shipped_liberty_text("tt_025C_1v80"), [hd.cell_name("dfrtp_1")], "hd")
    ours = libread.parse(text.replace(hd.cell_name("dfrtp_1"), hdll.cell_name("dfrtp_1")), "one group per arc")
    kit = libread.parse(libread.extract_cells(hdll.shipped_liberty_text("tt_025C_1v80"),
                                              [hdll.cell_name("dfrtp_1")], "hdll"), "hdll kit")
    assert sum(t.timing_type == "rising_edge" for t in kit.cells[hdll.cell_name("dfrtp_1")].pins["Q"].timing) == 2
    got = {(pt.cls, pt.what.split()[-1]) for pt in sh.compare(ours, kit)}
    for want in [("clk_q_delay", "cell_rise"), ("clk_q_delay", "cell_fall"),
                 ("clk_q_transition", "rise_transition"), ("clk_q_transition", "fall_transition"),
                 ("clk_q_energy", "rise_power"), ("clk_q_energy", "fall_power"),
                 ("clear_delay", "cell_fall"), ("clear_energy", "fall_power")]:
        assert want in got, want


def test_kit_comparison_pairs_by_when():
    """Groups of one arc split by `when` are each paired with the kit's group of the
    same `when`: the kit against itself is off by nothing (its four clear groups
    of dfrtp_1 differ by up to 7 ps)."""
    hdll = Kit().library("hdll")
    kit = libread.parse(libread.extract_cells(hdll.shipped_liberty_text("tt_025C_1v80"),
                                              [hdll.cell_name(c) for c in ("dfrtp_1", "xor2_1", "mux2i_1")],
                                              "hdll"), "hdll kit")
    clear = [t.tables["cell_fall"].values for t in kit.cells[hdll.cell_name("dfrtp_1")].pins["Q"].timing
             if t.timing_type == "clear"]
    assert len(clear) == 4 and max(float(np.max(np.abs(v - clear[0]))) for v in clear) > 1e-3
    pts = sh.compare(kit, kit)
    assert pts and max(abs(pt.rel) for pt in pts) == 0.0


def test_kit_comparison_pairs_by_sense():
    """A related pin with a positive_unate and a negative_unate group (hd xor2_1 A
    and B, mux2i_1 S) is paired group by group on its timing_sense: the kit
    against itself is off by nothing, though the two groups of each pin differ."""
    hd = Kit().library("hd")
    kit = libread.parse(libread.extract_cells(hd.shipped_liberty_text("tt_025C_1v80"),
                                              [hd.cell_name(c) for c in ("xor2_1", "mux2i_1")], "hd"),
                        "hd kit")
    for cell, out, pin in (("xor2_1", "X", "A"), ("xor2_1", "X", "B"), ("mux2i_1", "Y", "S")):
        groups = [t for t in kit.cells[hd.cell_name(cell)].pins[out].timing if t.related_pin == pin]
        assert sorted(t.timing_sense for t in groups) == ["negative_unate", "positive_unate"]
        a, b = (t.tables["cell_rise"].values for t in groups)
        assert float(np.max(np.abs(a - b))) > 1e-3, (cell, pin)
    pts = sh.compare(kit, kit)
    assert len([p for p in pts if p.cls == "comb_delay"]) == (4 + 4) * 2 * 49
    assert max(abs(pt.rel) for pt in pts) == 0.0


def test_liberty_with_a_table_removed_fails_the_calculator_gate(kit_liberty, tmp_path):
    """inv_1 without its cell_rise: OpenSTA warns on reading it, and report_dcalc
    gives that edge no Delay, which is an error naming the arc (ASTEL's calculator
    is never compared on fewer edges)."""
    bad = tmp_path / "no_cell_rise.lib"
    bad.write_text(_without(kit_liberty.read_text(), INV, "cell_rise"))
    assert any("missing cell_rise" in x for x in sta.read_check([bad]))
    mapped = agree.map_all_cells(bad, "sky130_fd_sc_hd__clkbuf_8", tmp_path)
    with pytest.raises(sta.StaError, match=r"A v -> Y \^ without its Delay line"):
        agree.compare(bad, mapped, agree.all_cells_sdc(bad, tmp_path / "s.sdc"))


def test_liberty_with_a_table_removed_stops_astels_calculator(kit_liberty, tmp_path):
    """ASTEL's own calculator on the same Liberty: an edge the arc makes with no
    table is an error naming cell, arc and table, never an edge left out."""
    from astel.calc import dcalc, verilog
    bad = tmp_path / "no_cell_rise.lib"
    bad.write_text(_without(kit_liberty.read_text(), INV, "cell_rise"))
    mapped = agree.map_all_cells(bad, "sky130_fd_sc_hd__clkbuf_8", tmp_path)
    nl = verilog.read(mapped)
    with pytest.raises(DcalcError, match=r"sky130_fd_sc_hd__inv_1 A->Y .*no cell_rise table"):
        dcalc.compute(nl, libread.read(bad), dcalc.read_sdc(agree.all_cells_sdc(bad, tmp_path / "s.sdc"),
                                                             nl.ports))


# --- a missing report section; an unparsed OpenSTA line -------------------------------------

GOOD_BLOCK = """\
ASTEL_ARC u1 A Y
Library: x
Cell: sky130_fd_sc_hd__inv_1
A ^ -> Y v
------- input_net_transition = 0.038836
|       total_output_net_capacitance = 0.002254
Table value = 0.030349
Delay = 0.030349

------- input_net_transition = 0.038836
Slew = 0.018766
Driver waveform slew = 0.018766
A v -> Y ^
------- input_net_transition = 0.024951
|       total_output_net_capacitance = 0.002375
Delay = 0.037646
Slew = 0.029904
"""
CELLS_OF = {"u1": INV}
GARBLED = {
    "delay-not-a-number": (("Delay = 0.037646", "Delay = 0.03x646"), "unparsed line 'Delay = 0.03x646'"),
    "slew-missing": (("Slew = 0.029904", ""), r"A v -> Y \^ without its Slew line"),
    "delay-missing": (("Delay = 0.030349", ""), r"A \^ -> Y v without its Delay line"),
    "edge-unparsed": (("A v -> Y ^", "A v => Y ^"), "outside an arc edge"),
    "slew-twice": (("Slew = 0.029904", "Slew = 0.029904\nSlew = 0.03"), "'Slew = 0.03' outside an arc edge"),
    "delay-twice": (("Delay = 0.037646", "Delay = 0.037646\nDelay = 0.04"), "a second Delay line"),
    "mark-unparsed": (("ASTEL_ARC u1 A Y", "ASTEL_ARC u1 A"), "unparsed arc mark"),
    "axis-unparsed": (("input_net_transition = 0.024951", "input_net_transition = 0.02a"),
                      "unparsed line"),
    "no-edge": (None, "no arc edge with a Delay and a Slew"),
}


def test_report_dcalc_read_whole():
    recs = sta.parse_dcalc(GOOD_BLOCK, CELLS_OF)
    assert [(r.from_edge, r.to_edge, r.delay, r.slew, r.in_slew, r.load) for r in recs] == [
        ("rise", "fall", 0.030349, 0.018766, 0.038836, 0.002254),
        ("fall", "rise", 0.037646, 0.029904, 0.024951, 0.002375)]


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_report_dcalc_garbled_is_an_error(case):
    """A report_dcalc block with a line garbled or a section (Delay, Slew, an edge)
    missing: a StaError naming the arc, never fewer records."""
    change, match = GARBLED[case]
    text = "ASTEL_ARC u1 A Y\nLibrary: x\n" if change is None else GOOD_BLOCK.replace(*change, 1)
    with pytest.raises(sta.StaError, match=match) as e:
        sta.parse_dcalc(text, CELLS_OF)
    if case != "mark-unparsed":
        assert "u1/A -> u1/Y" in str(e.value)


def test_run_dcalc_garbled_output_fails(fake_bin, tmp_path):
    """sta printing a garbled report_dcalc: run_dcalc raises naming the arc."""
    fake_bin("sta", "#!/bin/sh\ncat <<'EOF'\n" + GOOD_BLOCK.replace("Delay = 0.037646", "Delay = n/a")
             + "EOF\n")
    with pytest.raises(sta.StaError, match="u1/A -> u1/Y: unparsed line 'Delay = n/a'"):
        _sta(tmp_path / "x.lib", tmp_path)


def test_run_dcalc_without_a_report_fails(fake_bin, tmp_path):
    """sta printing nothing for an arc: an error naming it."""
    fake_bin("sta", "#!/bin/sh\necho 'Startup'\n")
    with pytest.raises(sta.StaError, match="no delay for u1/A -> u1/Y"):
        _sta(tmp_path / "x.lib", tmp_path)


def test_report_power_missing_a_group_fails(fake_bin, tmp_path):
    """report_power's JSON without its Sequential group: a PowerError naming it."""
    groups = {g: {c: "0" for c in power.COMPONENTS} for g in power.GROUPS if g != "Sequential"}
    fake_bin("sta", f"""\
        #!/usr/bin/env python3
        import re, sys
        tcl = open(sys.argv[-1]).read()
        g, i = re.findall(r"-format json > {{(.*?)}}", tcl)
        open(g, "w").write({json.dumps(json.dumps(groups))})
        open(i, "w").write("[]")
        """)
    with pytest.raises(power.PowerError, match="lacks group.s. Sequential"):
        power.run_power(tmp_path / "x.lib", tmp_path / "n.v", "t", tmp_path / "s.sdc")


def test_report_power_without_json_fails(fake_bin, tmp_path):
    fake_bin("sta", "#!/bin/sh\necho done\n")
    with pytest.raises(power.PowerError, match="no readable JSON"):
        power.run_power(tmp_path / "x.lib", tmp_path / "n.v", "t", tmp_path / "s.sdc")


def test_liberty_header_missing_an_attribute_fails(kit_liberty):
    """The spec check of a header that lost its derate: an error naming it."""
    from astel.liberty.header import read_header
    text = kit_liberty.read_text()
    cut = "\n".join(l for l in text.splitlines() if "slew_derate_from_library" not in l)
    with pytest.raises(LibertyError, match="slew_derate_from_library missing"):
        read_header(cut, "cut")


def test_sdc_missing_or_garbled_fails(tmp_path):
    """The spec check of a design's SDC: a missing file or a line astel's reader
    does not know is an error naming the file, never an empty difference list."""
    spec = tomllib.load(open(HERE / "fixtures" / "SPEC.toml", "rb"))
    with pytest.raises(DcalcError, match="cannot read"):
        sc.sdc(spec, tmp_path / "none.sdc", 0.002, agree.OUTPUTS)
    bad = tmp_path / "bad.sdc"
    bad.write_text("create_clock -name clk -period 5 [get_ports clk]\nset_wire_load_model big\n")
    with pytest.raises(DcalcError, match="bad.sdc:2"):
        sc.sdc(spec, bad, 0.002, agree.OUTPUTS)


# --- an unparsed ngspice measurement line ---------------------------------------------------

MODELS_HEAD = "* ASTEL trimmed sky130 models, set ngspice, a stand-in for a test\n"


def _sweep(tmp_path) -> spice.Sweep:
    models = tmp_path / "models.lib"
    models.write_text(MODELS_HEAD)
    return spice.Sweep(title="inv_1 A->Y test sweep", cell="inv", ports=["A", "Y"],
                       netlist=tmp_path / "inv.spice", models=models, vdd=1.8, alter={},
                       sources="", meas="  meas tran tpd TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1",
                       points={"temp": [25.0, 25.0], "tstep": [1e-12] * 2, "tstop": [1e-9] * 2,
                               "tmax": [1e-12] * 2},
                       labels=["slew 0.01 load 0.001", "slew 0.05 load 0.004"])


def _ngspice_writing(fake_bin, results: str | None, code: int = 0):
    """A stand-in ngspice that writes results.txt (wrdata's columns: index, value)."""
    body = "#!/bin/sh\n"
    if results is not None:
        body += f"cat > results.txt <<'EOF'\n{results}EOF\n"
    fake_bin("ngspice", body + f"exit {code}\n")


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setenv("ASTEL_WORK", str(tmp_path / "runs"))


def test_sweep_results_read_whole(fake_bin, tmp_path, work):
    _ngspice_writing(fake_bin, "0 1.5e-11\n1 2.5e-11\n2 2.5e-11\n")
    res, _ = spice.run_sweep(_sweep(tmp_path))
    assert list(res) == ["tpd"] and res["tpd"].tolist() == [1.5e-11, 2.5e-11]


SWEEP_GARBLED = {
    "not-a-number": ("0 1.5e-11\n1 2.5e-1x\n2 2.5e-11\n", "inv_1 A->Y test sweep"),
    "not-a-value": ("0 1.5e-11\n1 nan\n2 nan\n", "slew 0.05 load 0.004"),
    "short-row": ("0 1.5e-11\n1\n2 2.5e-11\n", "inv_1 A->Y test sweep"),
    "one-row-short": ("0 1.5e-11\n1 2.5e-11\n", "shape"),
    "failed-measurement": ("0 1.5e-11\n1 1e+30\n2 1e+30\n", "measurement tpd failed at point slew 0.05"),
    "no-results": (None, "ngspice failed"),
}


@pytest.mark.parametrize("case", sorted(SWEEP_GARBLED))
def test_sweep_results_garbled_is_a_measurement_error(fake_bin, tmp_path, work, case):
    """ngspice's results unparsed, short, NaN, the failed-measurement sentinel or
    absent: a MeasurementError naming the sweep (and the point, where one is at
    fault), never a value."""
    results, match = SWEEP_GARBLED[case]
    _ngspice_writing(fake_bin, results)
    with pytest.raises(spice.MeasurementError, match=match):
        spice.run_sweep(_sweep(tmp_path))


def _deck(need=("dref",)) -> runner.Deck:
    return runner.Deck("dfxtp_1 CLK->Q test deck", "* a deck\n.end\n", need)


@pytest.mark.parametrize("printed", ["dref = 1.2x-10", "dref = failed", "dref: 1.2e-10", ""])
def test_harness_result_unparsed_is_a_harness_error(fake_bin, tmp_path, work, printed):
    """A needed .meas result printed garbled or not at all: a HarnessError naming
    the deck and the result."""
    fake_bin("ngspice", f"#!/bin/sh\necho '{printed}'\necho 'other = 1.0'\n")
    with pytest.raises(runner.HarnessError, match="dfxtp_1 CLK->Q test deck: no dref"):
        runner.run_one(_deck())


def test_real_ngspice_failed_measurement_is_a_harness_error(tmp_path, work):
    """One small deck in ngspice itself: a .meas whose crossing never comes prints
    no value, and the run is a HarnessError naming the deck and the measurement."""
    text = textwrap.dedent("""\
        * RC whose output never reaches 1.5 V
        V1 in 0 PULSE(0 1 0.1n 10p 10p 1n 2n)
        R1 in out 1k
        C1 out 0 1p
        .tran 1p 2n
        .meas tran tcross WHEN v(out)=1.5 RISE=1
        .meas tran vmax MAX v(out)
        .end
        """)
    d = runner.Deck("rc never crossing", text, ("vmax", "tcross"))
    with pytest.raises(runner.HarnessError, match="rc never crossing: no tcross"):
        runner.run_one(d)
    vals, _ = runner.run_one(runner.Deck("rc max", text, ("vmax",), optional=("tcross",)))
    assert 0.5 < vals["vmax"] < 1.0 and "tcross" not in vals


# --- a missing tool, a crash, a time-out ----------------------------------------------------

def test_missing_sta_fails_naming_it(no_tools, tmp_path):
    with pytest.raises(sta.StaError, match="sta is not on PATH"):
        _sta(tmp_path / "x.lib", tmp_path)
    lines = sta.read_check([tmp_path / "x.lib"])
    assert len(lines) == 1 and "sta is not on PATH" in lines[0]
    with pytest.raises(sta.StaError, match="sta is not on PATH"):
        power.run_power(tmp_path / "x.lib", tmp_path / "n.v", "t", tmp_path / "s.sdc")


def test_missing_yosys_fails_naming_it(kit_liberty, no_tools, tmp_path):
    with pytest.raises(yosys.YosysError, match="yosys is not on PATH"):
        yosys.map_design(HERE / "cases" / "one_driver.v", kit_liberty, "one_driver", tmp_path / "o.v")


def test_missing_ngspice_fails_naming_it(no_tools, tmp_path, work):
    with pytest.raises((spice.MeasurementError, OSError), match="ngspice"):
        spice.run_sweep(_sweep(tmp_path))
    with pytest.raises((runner.HarnessError, OSError), match="ngspice"):
        runner.run_one(_deck())


def test_sta_crash_fails(fake_bin, tmp_path):
    fake_bin("sta", "#!/bin/sh\necho 'Error: segmentation fault in report_dcalc'\nexit 139\n")
    with pytest.raises(sta.StaError, match="segmentation fault"):
        _sta(tmp_path / "x.lib", tmp_path)
    lines = sta.read_check([tmp_path / "x.lib"])
    assert lines and "segmentation fault" in lines[0]
    fake_bin("sta", "#!/bin/sh\nexit 3\n")
    with pytest.raises(sta.StaError, match="exit 3"):
        _sta(tmp_path / "x.lib", tmp_path)
    assert sta.read_check([tmp_path / "x.lib"]) != []


def test_yosys_crash_fails(kit_liberty, fake_bin, tmp_path):
    fake_bin("yosys", "#!/bin/sh\necho 'ERROR: abc crashed' >&2\nexit 1\n")
    with pytest.raises(yosys.YosysError, match="ERROR: abc crashed"):
        yosys.map_design(HERE / "cases" / "one_driver.v", kit_liberty, "one_driver", tmp_path / "o.v")


def test_yosys_exit_zero_without_netlist_fails(kit_liberty, fake_bin, tmp_path):
    fake_bin("yosys", "#!/bin/sh\nexit 0\n")
    with pytest.raises(yosys.YosysError, match="cannot map"):
        yosys.map_design(HERE / "cases" / "one_driver.v", kit_liberty, "one_driver", tmp_path / "o.v")


def test_ngspice_crash_fails(fake_bin, tmp_path, work):
    _ngspice_writing(fake_bin, "0 1.5e-11\n1 2.5e-11\n2 2.5e-11\n", code=1)
    with pytest.raises(spice.MeasurementError, match="exit 1"):
        spice.run_sweep(_sweep(tmp_path))
    fake_bin("ngspice", "#!/bin/sh\necho 'dref = 1e-10'\nexit 1\n")
    with pytest.raises(runner.HarnessError, match="exit 1"):
        runner.run_one(_deck())


# A hung tool: `exec` so the time-out's kill reaches the sleeping process itself.
HANG = "#!/bin/sh\nexec sleep 60\n"


def test_sta_time_out_fails(fake_bin, tmp_path):
    fake_bin("sta", HANG)
    with pytest.raises(sta.StaError, match="no result after"):
        _sta(tmp_path / "x.lib", tmp_path, timeout=0.5)
    lines = sta.read_check([tmp_path / "x.lib"], timeout=0.5)
    assert len(lines) == 1 and "no result after" in lines[0]
    with pytest.raises(sta.StaError, match="no result after"):
        power.run_power(tmp_path / "x.lib", tmp_path / "n.v", "t", tmp_path / "s.sdc", timeout=0.5)


def test_yosys_time_out_fails(kit_liberty, fake_bin, tmp_path):
    fake_bin("yosys", HANG)
    with pytest.raises(yosys.YosysError, match="no result after"):
        yosys.map_design(HERE / "cases" / "one_driver.v", kit_liberty, "one_driver", tmp_path / "o.v",
                         timeout=0.5)


def test_ngspice_time_out_fails(fake_bin, tmp_path, work, monkeypatch):
    """spice.py and direct/run.py take their time-out from a module constant (no
    parameter): set small here."""
    fake_bin("ngspice", HANG)
    monkeypatch.setattr(spice, "TIMEOUT_S", 0.5)
    monkeypatch.setattr(runner, "TIMEOUT_S", 0.5)
    with pytest.raises(spice.MeasurementError, match="gave no result"):
        spice.run_sweep(_sweep(tmp_path))
    with pytest.raises(runner.HarnessError, match="gave no result"):
        runner.run_one(_deck())


# --- silent drops become errors --------------------------------------------------------------

def test_missing_gap_list_is_an_error(tmp_path):
    """A missing GAPS.md is an error, never an empty list of gaps."""
    with pytest.raises(gaps.GapsError, match="missing"):
        gaps.listed(tmp_path / "GAPS.md")
    with pytest.raises(gaps.GapsError, match="missing"):
        gaps.models(tmp_path / "GAPS.md")
    assert gaps.GAPS.is_file() and gaps.listed() is not None


def _spec() -> dict:
    return tomllib.load(open(HERE / "fixtures" / "SPEC.toml", "rb"))


def test_a_value_astel_holds_that_the_spec_lacks_is_reported():
    """A key of astel/spec.toml outside [project] that the specification lacks is a
    difference naming it; [project] holds ASTEL's own decisions and is not."""
    spec = _spec()
    assert sc.values(spec) == []
    ours = copy.deepcopy(bounds.SPEC)
    ours["tolerances"]["heldout_slew_rel"] = 0.05
    ours["corners"]["tt_025C_1v80"]["rc_extra"] = "nom"
    diffs = sc.values(spec, ours)
    assert sorted(diffs) == ["corners.tt_025C_1v80.rc_extra = 'nom' in astel/spec.toml, missing from the spec",
                             "tolerances.heldout_slew_rel = 0.05 in astel/spec.toml, missing from the spec"]
    gone = copy.deepcopy(spec)
    del gone["sdc"]["input_transition_ns"]
    assert sc.values(gone) == ["sdc.input_transition_ns = 0.05 in astel/spec.toml, missing from the spec"]
    ours = copy.deepcopy(bounds.SPEC)
    ours["project"]["a_new_decision"] = 1.0
    assert sc.values(spec, ours) == []


def test_a_value_the_spec_holds_that_astel_lacks_is_reported():
    ours = copy.deepcopy(bounds.SPEC)
    del ours["tolerances"]["path_rel"]
    assert sc.values(_spec(), ours) == ["tolerances.path_rel = 0.1 in the spec, missing from astel/spec.toml"]
