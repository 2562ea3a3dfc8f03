"""Every committed Liberty sample (samples/*.lib, one per corner and netlist):
OpenSTA reads it with no error or warning, Yosys maps the all-cells design with
it, ASTEL's calculator agrees with OpenSTA report_dcalc on it under the
spec's SDC, it follows the spec at its corner, and a fixed set of
independent-harness points (fresh ngspice runs at the sample's corner, on
the sample's netlist kind) agrees with it."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from astel import gaps, gate
from astel.calc import verilog
from astel.check import shipped as sh
from astel.check import sta
from astel.check import spec as sc
from astel.check.agree import compare, disagreements, map_all_cells, all_cells_sdc, variant
from astel.check.direct import harness
from astel.corner import conditions
from astel.flow import extract_task, model_set_of, parse_library_name, shipped_cells
from astel.kit import Kit
from astel.liberty import read as libread
from astel.liberty.header import read_header
from astel.netlist.schematic import schematic
from astel.pool import Pool

ROOT = Path(__file__).parents[1]
SAMPLES = sorted((ROOT / "samples").glob("*.lib"))
SPEC = tomllib.load(open(ROOT / "tests" / "fixtures" / "SPEC.toml", "rb"))
KIT = Kit()


def test_samples_cover_the_spec_corners_and_are_small():
    names = {parse_library_name(p.stem)[1:] for p in SAMPLES}
    for corner, c in SPEC["corners"].items():
        assert (corner, "schematic") in names, corner
        if not c.get("extrapolation"):
            assert (corner, "extracted") in names, corner
    assert all(p.stat().st_size < 1_000_000 for p in SAMPLES)


@pytest.mark.parametrize("path", SAMPLES, ids=lambda p: p.name)
def test_sample_reads_maps_and_times(path, tmp_path):
    assert sta.read_check([path]) == []
    lib = libread.read(path)
    buf = next((n for n in lib.cells if n.endswith("__clkbuf_8")), None)
    # a library without an async-clear flop maps the design's reset-free variant
    mapped = map_all_cells(path, buf, tmp_path, **variant(lib))
    assert {i.cell for i in verilog.read(mapped).instances} <= set(lib.cells)
    pairs, _, _ = compare(path, mapped, all_cells_sdc(path, tmp_path / "all_cells.sdc"))
    assert pairs and disagreements(pairs) == []
    assert sc.sdc(SPEC, all_cells_sdc(path, tmp_path / "all_cells.sdc"), lib.cin_inv(), ("y0", "y1", "y2")) == []


@pytest.mark.parametrize("path", SAMPLES, ids=lambda p: p.name)
def test_sample_follows_the_spec_at_its_corner(path):
    lname, corner, kind = parse_library_name(path.stem)
    text = path.read_text()
    h = read_header(text, str(path))
    assert sc.header(SPEC, lname, h) == []
    c = SPEC["corners"][corner]
    assert (h.temperature, h.voltage) == (c["temperature_C"], c["voltage_V"])
    assert (h.num("nom_temperature"), h.num("nom_voltage")) == (c["temperature_C"], c["voltage_V"])
    assert ("MODEL EXTRAPOLATION" in text.split("\n", 3)[2]) is bool(c.get("extrapolation")), \
        "the extrapolation mark belongs in the comment of an extrapolated corner's Liberty, only there"
    lib = KIT.library(lname)
    ours = libread.read(path)
    grid_from = conditions(KIT, lib, corner).grid_source
    assert f"grids from the kit's {grid_from}" in text
    assert sc.limits(ours, shipped_cells(lib, grid_from, [n.split("__")[-1] for n in ours.cells])) == []


@pytest.mark.parametrize("path", SAMPLES, ids=lambda p: p.name)
def test_sample_meets_the_kit_at_its_corner(path):
    """Where the kit ships the sample's corner, every gated class's median against
    its table is within the bound of the netlist kind, and the kit gate would
    leave out nothing the sample holds. A corner the kit does not ship says so."""
    lname, corner, kind = parse_library_name(path.stem)
    lib = KIT.library(lname)
    ours = libread.read(path)
    if corner not in lib.shipped_corners():
        assert corner not in ("tt_025C_1v80", "ff_n40C_1v95"), corner      # hd ships both
        return
    pts = sh.compare(ours, shipped_cells(lib, corner, [n.split("__")[-1] for n in ours.cells]))
    assert {p.cell for p in pts} == set(ours.cells)
    missed = [f"{f.id}: {f.measured} (bound {f.bound})"
              for f in gate.figures(path.stem, list(ours.cells), pts, [], kind) if not f.met]
    assert missed == []
    assert gate.kit_misses(list(ours.cells), pts, kind) == []


@pytest.mark.parametrize("path", SAMPLES, ids=lambda p: p.name)
def test_no_sample_holds_a_model_left_out(path):
    """A model GAPS.md lists as left out is not in the sample of its corner and kind."""
    lname, corner, kind = parse_library_name(path.stem)
    rows = gaps.models()
    lib = libread.read(path)
    held = [n for n in lib.cells if gate.row_id(lname, corner, kind, n) in rows]
    held += [(n, t) for n, c in lib.cells.items() for p in c.pins.values() for t in p.timing
             if gate.row_id(lname, corner, kind, n, t.timing_type) in rows]
    assert held == []


@pytest.fixture(scope="module")
def harness_rows():
    """A fixed set of harness points for every sample, all in one pool."""
    pool, out = Pool(), {}
    extracted: dict[str, list] = {}
    for path in SAMPLES:
        lname, corner, kind = parse_library_name(path.stem)
        lib = KIT.library(lname)
        ours = libread.read(path)
        models = conditions(KIT, lib, corner, model_set_of(path.read_text())).models   # the set that made it
        cells = [n.split("__")[-1] for n in ours.cells]
        rows = out.setdefault(path.name, [])

        def go(nets, ours=ours, models=models, rows=rows):
            harness.submit(pool, ours, nets, models, ours.cin_inv(), then=rows.extend, sample=True)
        if kind == "schematic":
            go([schematic(lib, c) for c in cells])
        else:    # each (library, cells) extracted once, for every corner that needs it
            extracted.setdefault((lname, tuple(cells)), []).append(go)
    for (lname, cells), waiting in extracted.items():
        lib = KIT.library(lname)
        pool.gather([(extract_task, (KIT, lib, c), 1e12, None) for c in cells],
                    lambda nets, waiting=waiting: [go(nets) for go in waiting])
    pool.run()
    return out


def entry_types(lib) -> set:
    """Every (class, entry) the harness checks on what a library holds: the
    main job's 30 where it holds gates and flops with a clear and every check."""
    out = {("pin_capacitance", t) for t in ("capacitance", "rise_capacitance", "fall_capacitance")}
    out |= {("leakage", "leakage_power"), ("leakage", "cell_leakage_power")}
    for c in lib.cells.values():
        if not c.ff:
            out |= {(f"comb_{q}", t) for q, ts in (("delay", ("cell_rise", "cell_fall")),
                                                    ("transition", ("rise_transition", "fall_transition")),
                                                    ("energy", ("rise_power", "fall_power"))) for t in ts}
            out.add(("comb_sense", "timing_sense"))
            if any(not w.related_pin for p in c.pins.values() for w in p.internal_power):
                out |= {("input_energy", "rise_power"), ("input_energy", "fall_power"),
                        ("input_states", "when")}
            continue
        out |= {(f"clk_q_{q}", t) for q, ts in (("delay", ("cell_rise", "cell_fall")),
                                                 ("transition", ("rise_transition", "fall_transition")),
                                                 ("energy", ("rise_power", "fall_power"))) for t in ts}
        out |= {("hidden_energy", "rise_power"), ("hidden_energy", "fall_power")}
        if "clear" in c.ff:
            out |= {("clear_delay", "cell_fall"), ("clear_transition", "fall_transition"),
                    ("clear_energy", "fall_power")}
        out |= {(t.timing_type, name) for p in c.pins.values() for t in p.timing
                if t.timing_type in gate.CHECKS for name in t.tables}
    return out


@pytest.mark.parametrize("path", SAMPLES, ids=lambda p: p.name)
def test_sample_agrees_with_fresh_direct_runs(harness_rows, path):
    rows = harness_rows[path.name]
    kinds = {(r.cls, r.entry) for r in rows}
    assert kinds == entry_types(libread.read(path)), sorted(kinds)
    assert {r.cell for r in rows} == set(libread.read(path).cells)
    bad = [r for r in rows if not r.ok]
    assert not bad, f"{len(bad)} out, first {bad[0]}"
