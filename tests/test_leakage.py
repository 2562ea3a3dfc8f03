"""Leakage from a DC operating point: characterisation against the independent
harness on hd tt inv_1 and dfxtp_1 (schematic), the flop's stored state in
every `when`, and a doubled value caught as a failing row."""
from __future__ import annotations

import numpy as np
import pytest

from astel.cells import logic
from astel.characterize import characterize
from astel.check.direct import leakage as direct
from astel.corner import conditions
from astel.flow import grids_for
from astel.kit import Kit
from astel.liberty import read as libread
from astel.netlist.schematic import internal_nodes, schematic

CORNER = "tt_025C_1v80"
CELLS = ("inv_1", "dfxtp_1")


def liberty(cond, leak: dict[str, list[tuple[str, float]]], cell_mean: dict[str, float]) -> libread.Library:
    """A small Liberty holding only what the leakage harness reads: the header's
    voltage and temperature, pins, functions, the ff group, leakage groups."""
    out = ["library (leak_test) {", f"  nom_voltage : {cond.vdd:g};",
           f"  nom_temperature : {cond.temp:g};", "  input_threshold_pct_rise : 50;",
           "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
           "  slew_derate_from_library : 1;"]
    for name, vals in leak.items():
        lg = logic(name)
        out += [f'  cell ("{name}") {{', f"    cell_leakage_power : {cell_mean[name]:.6g};"]
        for when, v in vals:
            out += ["    leakage_power () {", f"      value : {v:.6g};", f'      when : "{when}";', "    }"]
        if lg.sequential:
            out += ['    ff ("IQ", "IQ_N") {', f'      clocked_on : "{lg.ff.clocked_on}";',
                    f'      next_state : "{lg.ff.next_state}";', "    }"]
        out += [f"    pin ({p}) {{\n      direction : input;\n    }}" for p in lg.inputs]
        out += [f'    pin ({o}) {{\n      direction : output;\n      function : "{f}";\n    }}'
                for o, f in lg.outputs.items()]
        out.append("  }")
    out.append("}")
    return libread.parse("\n".join(out) + "\n", "leak_test")


@pytest.fixture(scope="module")
def leak(tmp_path_factory):
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("ASTEL_WORK", str(tmp_path_factory.mktemp("leak_runs")))
        kit = Kit()
        hd = kit.library("hd")
        cond = conditions(kit, hd, CORNER)
        nets = [schematic(hd, c) for c in CELLS]
        data = characterize(hd, cond, nets, grids_for(hd, CORNER, nets), what=("leakage",))
        leak = {d.name: d.leakage for d in data}
        mean = {n: float(np.mean([v for _, v in vals])) for n, vals in leak.items()}
        lib = liberty(cond, leak, mean)
        states = direct.measure(lib, nets, cond.models)
        yield dict(cond=cond, nets=nets, leak=leak, mean=mean, states=states,
                   rows=direct.rows_of(states))


def test_harness_agrees_with_characterisation(leak):
    rows = leak["rows"]
    assert [(r.cell.split("__")[-1], r.entry) for r in rows].count(("dfxtp_1", "leakage_power")) == 8
    assert len(rows) == 2 + 1 + 8 + 1
    bad = [(r.cell, r.arc, r.lib, r.direct) for r in rows if not r.ok]
    assert not bad, bad
    for r in rows:
        assert r.direct > 0


def test_every_flop_state_holds_its_stored_value(leak):
    vdd = leak["cond"].vdd
    flop = [s for s in leak["states"] if s["cell"].name.endswith("dfxtp_1")]
    assert len(flop) == 8
    for s in flop:
        q = 1 if "!Q" not in s["when"].split("&") else 0
        assert abs(s["vout"] - q * vdd) < 0.01 * vdd, (s["when"], s["vout"])


def test_doubled_leakage_fails_its_row(leak):
    name = next(n for n in leak["leak"] if n.endswith("dfxtp_1"))
    target = "!CLK&D&Q"
    vals = [(w, 2 * v if w == target else v) for w, v in leak["leak"][name]]
    lib = liberty(leak["cond"], {name: vals}, leak["mean"])     # cell_leakage_power as measured
    net = next(n for n in leak["nets"] if n.cell == name)
    rows = direct.check(lib, [net], leak["cond"].models)
    failed = [r.arc for r in rows if not r.ok]
    assert failed == [f"when {target}"]
    row = next(r for r in rows if r.arc == f"when {target}")
    assert row.lib / row.direct == pytest.approx(2, rel=0.01)


def test_internal_nodes_are_the_non_port_nodes():
    hd = Kit().library("hd")
    net = schematic(hd, "dfxtp_1")
    nodes = internal_nodes(net)
    assert len(nodes) == 11 and "a_1059_315#" in nodes
    assert not {n.lower() for n in nodes} & {p.lower() for p in net.ports}
    assert internal_nodes(schematic(hd, "inv_1")) == []
