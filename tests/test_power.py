"""OpenSTA report_power on all_cells.v, read and then rebuilt group by group from
the Liberty tables (astel.check.power), on the kit's shipped hd tt Liberty (a
6-cell extract cut at run time, never committed) and on every committed
sample; the committed tt sample side by side with the kit's cells.

The rebuilding follows OpenSTA's own bookkeeping, so it must meet
report_power to RECONCILE on every instance; libraries with planted `when`
groups show, by the same measurement, how OpenSTA weighs them.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from libtext import block

from astel.calc import verilog
from astel.check import power
from astel.check.agree import TOP, map_all_cells, all_cells_sdc, variant
from astel.kit import Kit
from astel.liberty import read as libread

ROOT = Path(__file__).parents[1]
SAMPLES = sorted((ROOT / "samples").glob("*.lib"))
TT_SAMPLE = ROOT / "samples" / "astel_sky130_fd_sc_hd__tt_025C_1v80_ext.lib"
CELLS = ("inv_1", "nand2_1", "clkbuf_8", "dfxtp_1", "dfxtp_4", "dfrtp_1")
E = 1e-3          # "just": a thousandth of the bound past it or short of it


@pytest.fixture(scope="module")
def hd():
    return Kit().library("hd")


@pytest.fixture(scope="module")
def kit(hd, tmp_path_factory):
    """(Liberty, mapped all_cells.v, all_cells.sdc) with the kit's shipped cells."""
    d = tmp_path_factory.mktemp("kit")
    lib = d / "kit_hd_tt.lib"
    lib.write_text(libread.extract_cells(hd.shipped_liberty_text("tt_025C_1v80"),
                                         [hd.cell_name(c) for c in CELLS],
                                         str(hd.shipped_liberty("tt_025C_1v80"))))
    return lib, map_all_cells(lib, hd.cell_name("clkbuf_8"), d), all_cells_sdc(lib, d / "all_cells.sdc")


@pytest.fixture(scope="module")
def kit_run(kit):
    run = power.run_power(*kit[:2], TOP, kit[2])
    return run, power.attribute(run)


_block = block


def _power_group(text: str, cell: str, pin: str) -> tuple[int, int]:
    c = text.index(f'cell ("{cell}")')
    return _block(text, text.index("internal_power", text.index(f'pin ("{pin}")', c)))


def _with_when(text: str, cell: str, pin: str, other_cell: str, whens: tuple[str, str]) -> str:
    """`cell`'s internal_power group on `pin` split in two: its own tables under
    whens[0], `other_cell`'s tables for the same pin under whens[1]."""
    s, e = _power_group(text, cell, pin)
    os_, oe = _power_group(text, other_cell, pin)
    head = "internal_power () {"
    split = (text[s:e].replace(head, f'{head}\n when : "{whens[0]}";', 1) + "\n"
             + text[os_:oe].replace(head, f'{head}\n when : "{whens[1]}";', 1))
    return text[:s] + split + text[e:]


# --- report_power read -------------------------------------------------------------

def test_report_power_is_read_whole(kit, kit_run):
    run, _ = kit_run
    nl = verilog.read(kit[1])
    assert set(run.instances) == {i.name for i in nl.instances}
    for c in power.COMPONENTS:
        parts = sum(getattr(run.groups[g], c) for g in power.GROUPS if g != "Total")
        assert parts == pytest.approx(getattr(run.groups["Total"], c), rel=1e-6), c
    assert sum(f.total for f in run.instances.values()) == \
        pytest.approx(run.groups["Total"].total, rel=1e-6)
    # The spec's clock (5 ns): 2 transitions a period on every CLK pin, duty 0.5;
    # the data inputs 0.2 a period; rst_n held.
    clk = [v for k, v in run.activity.items() if k.endswith("/CLK")]
    assert len(clk) == 5 and all(v[:2] == (pytest.approx(4e8), 0.5) for v in clk)
    (rst,) = [v for k, v in run.activity.items() if k.endswith("/RESET_B")]
    assert rst[:2] == (0.0, 1.0)
    on_a = [run.activity[f"{i.name}/{p}"] for i in nl.instances for p, n in i.pins.items()
            if n == nl.net("a")]
    assert on_a and all(v[:2] == (pytest.approx(0.2 / 5e-9), 0.5) for v in on_a)


def test_bad_port_activity_is_one_line(kit):
    with pytest.raises(power.PowerError) as e:
        power.run_power(*kit[:2], TOP, kit[2], port_activity={"rst_n": (0.0, 1.5)})
    assert "rst_n" in str(e.value) and "\n" not in str(e.value)


# --- the groups rebuilt --------------------------------------------------------------

def test_kit_groups_meet_report_power(kit, kit_run):
    run, att = kit_run
    assert power.reconcile(run, att) == []
    nl = verilog.read(kit[1])
    assert att.checked_duties == sum(n is not None for i in nl.instances for n in i.pins.values())
    # The kit puts most of a flop's energy on CLK's own internal_power.
    for inst in att.sequential:
        sh = {s.label: s.power for s in att.shares if s.instance == inst}
        assert sh["CLK"] > 0.8 * sum(sh.values()), inst


@pytest.mark.parametrize("rst", [(0.0, 1.0), (0.2, 0.5)], ids=["held", "toggling"])
def test_reset_groups(kit, rst):
    """RESET_B's pin group and RESET_B->Q: nothing while rst_n is held, their
    share once it toggles; report_power met either way."""
    run = power.run_power(*kit[:2], TOP, kit[2], port_activity={"rst_n": rst})
    att = power.attribute(run)
    assert power.reconcile(run, att) == []
    sh = {s.label: s for s in att.shares if s.cell.endswith("dfrtp_1")}
    if rst[0] == 0.0:
        assert sh["RESET_B"].power == 0.0 and sh["RESET_B->Q"].weight == 0.0
    else:
        assert sh["RESET_B"].power != 0.0 and 0.0 < sh["RESET_B->Q"].weight < 1.0
        assert sh["RESET_B->Q"].weight + sh["CLK->Q"].weight == pytest.approx(1.0)


def test_when_on_input_pin_is_weighted_by_its_probability(kit, tmp_path):
    """dfxtp_1's CLK group split in two `when` groups with different tables:
    report_power is met only if each counts with P(when) (pins independent,
    Q at its own duty: P(D&Q) = P(D) P(Q)); counting each whole, or the
    probabilities of D and Q as one state, misses it."""
    lib, mapped, sdc = kit
    planted = tmp_path / "when_clk.lib"
    planted.write_text(_with_when(lib.read_text(), "sky130_fd_sc_hd__dfxtp_1", "CLK",
                                  "sky130_fd_sc_hd__dfxtp_4", ("D&Q", "!D|!Q")))
    run = power.run_power(planted, mapped, TOP, sdc)
    att = power.attribute(run)
    assert power.reconcile(run, att) == []
    split = [s for s in att.shares if s.label == "CLK" and s.when]
    assert len(split) == 2 * 4 and {s.when for s in split} == {"D&Q", "!D|!Q"}
    for inst in {s.instance for s in split}:
        w = sorted(s.weight for s in split if s.instance == inst)
        assert sum(w) == pytest.approx(1.0) and 0.0 < w[0] < w[1] < 1.0
    # Whole groups (weight 1 each) do not meet report_power.
    whole = power.Attribution([power.Share(**{**s.__dict__, "weight": 1.0,
                                              "power": s.power / s.weight if s.when else s.power})
                               for s in att.shares], att.switching, att.sequential)
    assert {r[0].split()[1] for r in power.reconcile(run, whole)} >= {"internal"}


def _scaled(group: str, f: float) -> str:
    """An internal_power group's text with every table value times f."""
    return re.sub(r'values\("([^"]*)"\)',
                  lambda m: 'values("' + ", ".join(f"{float(x) * f:.10f}" for x in m.group(1).split(","))
                  + '")', group)


def _kit_split_groups(text: str, cell: str, pin: str, groups) -> str:
    """`cell`'s internal_power group on `pin` replaced by one group per (when,
    factor, tables kept): its tables times the factor, under that `when`."""
    s, e = _power_group(text, cell, pin)
    head = "internal_power () {"
    out = []
    for when, f, keep in groups:
        g = _scaled(text[s:e], f).replace(head, f'{head}\n when : "{when}";', 1)
        for t in ("rise_power", "fall_power"):
            if t not in keep:
                a, b = _block(g, g.index(f"{t} ("))
                g = g[:a] + g[b:]
        out.append(g)
    return text[:s] + "\n".join(out) + text[e:]


@pytest.mark.parametrize("rst", [(0.0, 1.0), (0.2, 0.5)], ids=["held", "toggling"])
def test_kit_split_groups_meet_report_power(kit, tmp_path, rst):
    """The groups ASTEL writes in the kit's split, planted on the kit's dfrtp_1 with
    unequal tables: CLK one group per D, Q state with rise and fall (the rise of
    D != Q is the clock's share), RESET_B "!Q" with rise and fall and "Q" with
    fall only (the clear's share). report_power is met: each group counts with
    P(when) and the table a group lacks counts as 0 in its mean; CLK's four
    whens weigh P(RESET_B) in all, RESET_B's two 1."""
    lib, mapped, sdc = kit
    both = ("rise_power", "fall_power")
    text = _kit_split_groups(lib.read_text(), "sky130_fd_sc_hd__dfrtp_1", "CLK",
                             [("RESET_B&!D&!Q", 1.0, both), ("RESET_B&D&Q", 1.5, both),
                              ("RESET_B&D&!Q", 0.7, both), ("RESET_B&!D&Q", 1.2, both)])
    text = _kit_split_groups(text, "sky130_fd_sc_hd__dfrtp_1", "RESET_B",
                             [("!Q", 1.0, both), ("Q", 2.0, ("fall_power",))])
    planted = tmp_path / "kit_split.lib"
    planted.write_text(text)
    run = power.run_power(planted, mapped, TOP, sdc, port_activity={"rst_n": rst})
    att = power.attribute(run)
    assert power.reconcile(run, att) == []
    (inst,) = {s.instance for s in att.shares if s.cell.endswith("dfrtp_1")}
    sh = {(s.label, s.when): s for s in att.shares if s.instance == inst}
    clk = [s for (label, _), s in sh.items() if label == "CLK"]
    rb = [s for (label, _), s in sh.items() if label == "RESET_B"]
    assert len(clk) == 4 and len(rb) == 2
    assert sum(s.weight for s in clk) == pytest.approx(run.activity[f"{inst}/RESET_B"][1],
                                                      abs=power.DUTY_PRINTED)
    assert sum(s.weight for s in rb) == pytest.approx(1.0)
    assert len({s.energy for s in clk}) == 4
    q, not_q = sh[("RESET_B", "Q")], sh[("RESET_B", "!Q")]
    assert q.energy != 0 and (q.power == 0) is (rst[0] == 0.0)


def test_when_on_output_group_is_weighted(kit, tmp_path):
    """dfxtp_1's CLK->Q group split by `when` D / !D: weights P(when) x density
    over their sum, as findOutputInternalPower does."""
    lib, mapped, sdc = kit
    planted = tmp_path / "when_q.lib"
    planted.write_text(_with_when(lib.read_text(), "sky130_fd_sc_hd__dfxtp_1", "Q",
                                  "sky130_fd_sc_hd__dfxtp_4", ("D", "!D")))
    run = power.run_power(planted, mapped, TOP, sdc)
    att = power.attribute(run)
    assert power.reconcile(run, att) == []
    q = [s for s in att.shares if s.label == "CLK->Q" and s.when]
    assert len(q) == 8
    for s in q:
        d = run.activity[f"{s.instance}/D"][1]
        assert s.weight == pytest.approx(d if s.when == "D" else 1 - d, abs=power.DUTY_PRINTED)


def test_tied_reset_counts_as_an_input_in_opensta(hd, tmp_path):
    """dfrtp_1 as the only flop (hdll's case): Yosys ties RESET_B of the plain
    flops high, yet OpenSTA 3.1.0 gives that pin the input default activity,
    so RESET_B's pin group and RESET_B->Q take a share. Measured here and
    followed by the rebuild, which must still meet report_power."""
    lib = tmp_path / "dfrtp_only.lib"
    lib.write_text(libread.extract_cells(hd.shipped_liberty_text("tt_025C_1v80"),
                                         [hd.cell_name(c) for c in
                                          ("inv_1", "nand2_1", "clkbuf_8", "dfrtp_1")],
                                         str(hd.shipped_liberty("tt_025C_1v80"))))
    mapped = map_all_cells(lib, hd.cell_name("clkbuf_8"), tmp_path)
    nl = verilog.read(mapped)
    run = power.run_power(lib, mapped, TOP, all_cells_sdc(lib, tmp_path / "all_cells.sdc"))
    att = power.attribute(run)
    assert power.reconcile(run, att) == []
    tied = [i.name for i in nl.instances if i.pins.get("RESET_B") in nl.constants]
    assert len(tied) == 4
    for inst in tied:
        assert run.activity[f"{inst}/RESET_B"][:2] == (pytest.approx(0.2 / 5e-9), 0.5)
        sh = {s.label: s for s in att.shares if s.instance == inst}
        assert sh["RESET_B->Q"].weight > 0 and sh["RESET_B"].power != 0


@pytest.mark.parametrize("path", SAMPLES, ids=lambda p: p.name)
def test_sample_groups_meet_report_power(path, tmp_path):
    """Each sample, in the design variant it holds the cells for (no flop, no clear
    flop or no inverter where the gates left them out): the group rebuild meets
    report_power, and flops, where written, carry sequential internal power."""
    lib = libread.read(path)
    how = variant(lib)
    buf = next((n for n in lib.cells if n.endswith("__clkbuf_8")), None)
    mapped = map_all_cells(path, buf, tmp_path, **how)
    run = power.run_power(path, mapped, TOP, all_cells_sdc(path, tmp_path / "all_cells.sdc"))
    att = power.attribute(run, lib)
    assert power.reconcile(run, att) == []
    assert bool(att.sequential) is how["flops"]
    assert (run.groups["Sequential"].internal > 0) is how["flops"]


def test_tt_sample_side_by_side_with_the_kit(tmp_path):
    """The committed tt sample and the kit's same cells on one netlist and SDC:
    the group attribution adds up, library by library, to report_power's
    Sequential internal, so the table's last row is the whole difference."""
    c = power.compare_all_cells(TT_SAMPLE, tmp_path)
    assert c.off == {"ASTEL": [], "kit": []}
    md = c.markdown()
    seq = {n: r.groups["Sequential"].internal for n, r in c.runs.items()}
    last = next(l for l in md.splitlines() if l.startswith("| **all** |  | **all groups** |"))
    got = [float(x) for x in last.strip("| ").split(" | ")[3:]]
    assert got[0] == pytest.approx(seq["ASTEL"] * 1e6, rel=1e-3)
    assert got[1] == pytest.approx(seq["kit"] * 1e6, rel=1e-3)
    assert got[2] == pytest.approx((seq["ASTEL"] - seq["kit"]) * 1e6, rel=1e-3, abs=1e-3)
    row = next(l for l in md.splitlines() if l.startswith("| Sequential | internal |"))
    assert row.split(" | ")[2] == power._uw(seq["ASTEL"])
    assert "| **all** |  | CLK |" in md and "CLK->Q" in md


# --- gates: just inside passes, just past fails ------------------------------------

def _shifted(att: power.Attribution, inst: str, delta: float) -> power.Attribution:
    s0 = next(s for s in att.shares if s.instance == inst)
    moved = power.Share(**{**s0.__dict__, "power": s0.power + delta})
    return power.Attribution([moved if s is s0 else s for s in att.shares],
                             att.switching, att.sequential)


@pytest.mark.parametrize("side", (1, -1), ids=("high", "low"))
def test_reconcile_gate(kit_run, side):
    """An instance's rebuilt internal power just inside RECONCILE of report_power
    passes, just past fails, above and below; relative governs for a flop."""
    run, att = kit_run
    inst = sorted(att.sequential)[0]
    ours = att.internal()[inst]
    ref = run.instances[inst].internal
    tol = power.RECONCILE.tol(ref)
    assert tol > power.RECONCILE.abs          # relative governs here
    for f, must_pass in ((1 - E, True), (1 + E, False)):
        moved = _shifted(att, inst, ref + side * tol * f - ours)
        off = [r for r in power.reconcile(run, moved) if r[0] == f"{inst} internal"]
        assert (off == []) is must_pass, (side, f)


def test_reconcile_gate_absolute(kit_run):
    """Where report_power's figure is tiny, the absolute term (1 pW) governs."""
    run, att = kit_run
    run_small = power.PowerRun(**{**run.__dict__,
                                  "instances": {**run.instances}})
    inst = sorted(att.sequential)[0]
    ours = att.internal()[inst]
    ref = 0.1 * power.RECONCILE.abs / power.RECONCILE.rel      # rel x ref = abs / 10
    run_small.instances[inst] = power.Figures(ref, run.instances[inst].switching, 0.0, 0.0)
    for side in (1, -1):
        for f, must_pass in ((1 - E, True), (1 + E, False)):
            moved = _shifted(att, inst, ref + side * power.RECONCILE.abs * f - ours)
            off = [r for r in power.reconcile(run_small, moved) if r[0] == f"{inst} internal"]
            assert (off == []) is must_pass, (side, f)


@pytest.mark.parametrize("side", (1, -1), ids=("high", "low"))
def test_duty_gate(kit_run, side):
    """The exact duty of a pin against OpenSTA's 3-decimal print: just inside
    half a thousandth passes, just past is a one-line error naming the pin."""
    run, _ = kit_run
    pin, (dens, duty, origin) = next((k, v) for k, v in sorted(run.activity.items())
                                     if (v[1] * 8).is_integer() and 0 < v[1] < 1)
    for f, must_pass in ((1 - E, True), (1 + E, False)):
        bent = power.PowerRun(**{**run.__dict__, "activity": {
            **run.activity, pin: (dens, duty + side * power.DUTY_PRINTED * f, origin)}})
        if must_pass:
            power.attribute(bent)
        else:
            with pytest.raises(power.PowerError, match=re.escape(pin)) as e:
                power.attribute(bent)
            assert "\n" not in str(e.value)
