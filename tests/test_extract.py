"""Layout leg: Magic extraction of kit cells and netgen LVS against the schematic."""
from __future__ import annotations

import re

import pytest

from astel.kit import Kit
from astel.netlist.extract import extract_cell, lvs, parse_lvs_report, schematic_subckt

CELLS = ["inv_1", "nand2_1", "o21ai_1", "xor2_1", "mux2i_1", "clkbuf_8", "dfxtp_1", "dfxtp_4", "dfrtp_1"]


@pytest.fixture(scope="module")
def hd():
    kit = Kit()
    return kit, kit.library("hd")


def _top_subckt(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert m, f"no .subckt {name}"
    return [m.group(1).split(), m.group(2).splitlines()]


@pytest.mark.parametrize("cell", CELLS)
def test_extract_and_lvs(hd, cell, tmp_path):
    kit, lib = hd
    name = lib.cell_name(cell)
    out = extract_cell(kit, lib, cell, tmp_path)
    assert out.is_file() and out.parent == tmp_path.resolve()
    text = out.read_text()

    ports, body = _top_subckt(text, name)
    _, sch_ports = schematic_subckt(lib, name)
    assert ports == sch_ports

    devs = [ln.split() for ln in body if ln[:1] and ln[0] in "Xx"]
    assert devs
    models = {d[5] for d in devs}
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                      "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt"}
    for d in devs:
        params = dict(p.split("=", 1) for p in d[6:])
        assert float(params["ad"]) > 0 and float(params["as"]) > 0
        # geometry in um without suffix (kit models use .option scale=1.0u)
        assert 0.1 < float(params["w"]) < 10 and 0.1 < float(params["l"]) < 1

    caps = [ln.split() for ln in body if ln[:1] and ln[0] in "Cc"]
    assert caps
    assert sum(float(c[3].rstrip("fF")) for c in caps) > 0

    ok, summary = lvs(kit, lib, cell, out, tmp_path / "lvs")
    assert ok, summary
    assert "match uniquely" in summary


def test_lvs_report_parsing():
    good = "Netlists match uniquely.\nFinal result: Circuits match uniquely.\n.\n"
    assert parse_lvs_report(good)[0]
    prop = ("Netlists match uniquely with property errors.\n"
            "Final result: Circuits match uniquely.\nProperty errors were found.\n")
    assert not parse_lvs_report(prop)[0]
    bad = "Netlists do not match.\nFinal result: Top level cell failed pin matching.\n"
    assert not parse_lvs_report(bad)[0]
    pins = ("Netlists match uniquely with port errors.\n\nSubcircuit pins:\n"
            "Circuit 1: c |Circuit 2: c\n------|------\nA |A\nZ |(no matching pin)\n------\n"
            "Final result: Circuits match uniquely.\n")
    assert not parse_lvs_report(pins)[0]
    assert not parse_lvs_report("nothing here")[0]


def test_missing_layout_is_one_line_error(hd, tmp_path):
    kit, lib = hd
    with pytest.raises(LookupError):
        extract_cell(kit, lib, "no_such_cell_1", tmp_path)
