"""What ASTEL uses and writes against the specification.

The spec is tests/fixtures/SPEC.toml, copied from ../shared/SPEC.toml (the
specification's shared copy) by `bash scripts/copy_spec.sh`. Compared: every value the code reads
(astel/spec.toml), corner names to process, temperature and supply, derate
and thresholds of every shipped header and of the written Liberty, its
max_transition/max_capacitance against the kit's grids, the all-cells design's
SDC, the flop loads and the cells. A difference fails, naming the value.
"""
from __future__ import annotations

import copy
import inspect
import tomllib
from pathlib import Path

import numpy as np
import pytest

from astel.check import spec as sc
from astel.check.agree import OUTPUTS, all_cells_sdc
from astel.corner import parse
from astel.flow import shipped_cells
from astel.kit import Kit
from astel.liberty import read as libread
from astel.liberty.header import read_header
from astel.job import KINDS

FIXTURE = Path(__file__).parent / "fixtures" / "SPEC.toml"
SOURCE = "../shared/SPEC.toml"          # copied by scripts/copy_spec.sh
KIT = Kit()


def load(path: Path = FIXTURE) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def test_fixture_is_the_shared_specification():
    """The fixture and the shared specification both exist and are the same text:
    a missing copy fails, never a comparison left out."""
    src = Path(__file__).parents[1] / SOURCE
    assert FIXTURE.is_file(), f"{FIXTURE} is missing: run scripts/copy_spec.sh"
    assert src.is_file(), f"{src.resolve()} is missing: the specification's shared copy"
    assert FIXTURE.read_text() == src.read_text(), "re-run scripts/copy_spec.sh"
    assert "[tolerances]" in FIXTURE.read_text()


def test_astel_reads_the_spec_values():
    assert sc.values(load()) == []


def test_corner_names_give_the_spec_conditions():
    assert sc.corners(load()) == []


def test_every_corner_rc_pair_names_kit_rules():
    """Each corner's RC corner is the spec's, and the kit holds its OpenRCX rules."""
    spec = load()
    assert sorted({c["rc"] for c in spec["corners"].values()}) == sorted(spec["rc"]["kinds"])
    for name in spec["corners"]:
        assert KIT.openrcx_rules(parse(name).rc).exists()


def test_extrapolation_marks_match_the_spec():
    """ASTEL's model range marks exactly the corners the spec calls extrapolation."""
    for name, c in load()["corners"].items():
        assert bool(parse(name).extrapolation) is bool(c.get("extrapolation")), name


@pytest.mark.parametrize("library", load()["libraries"]["names"])
def test_shipped_corners_agree_on_conventions(library):
    """Units, thresholds, derate and delay model: one value per library, whichever
    shipped corner ASTEL takes its header from."""
    lib = KIT.library(library)
    keys = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit",
            "delay_model", "slew_derate_from_library") + tuple(
        k for k in read_header(lib.shipped_header_text(lib.shipped_corners()[0]), "").attrs if "threshold" in k)
    seen = {}
    for c in lib.shipped_corners():
        h = read_header(lib.shipped_header_text(c), f"{library} {c}")
        seen.setdefault((tuple(float(h.attrs[k]) if k.endswith(("pct_rise", "pct_fall", "library")) else h.attrs[k]
                               for k in keys), h.capacitive_load_unit), []).append(c)
    assert len(seen) == 1, seen


@pytest.mark.parametrize("library", load()["libraries"]["names"])
def test_every_shipped_header_has_the_spec_derate_and_thresholds(library):
    lib = KIT.library(library)
    corners = lib.shipped_corners()
    assert corners
    diffs = [d for c in corners
             for d in sc.header(load(), library, read_header(lib.shipped_header_text(c), f"{library} {c}"))]
    assert diffs == []


@pytest.mark.parametrize("kind", KINDS)
def test_written_liberty_follows_the_spec(job_result, kind):
    spec = load()
    k = job_result.at(kind)
    text = k.built.liberty.read_text()
    h = read_header(text, str(k.built.liberty))
    assert sc.header(spec, "sky130_fd_sc_hd", h) == []
    corner = spec["corners"][k.built.liberty.stem.split("__")[1].removesuffix("_ext")]
    assert h.temperature == corner["temperature_C"] and h.voltage == corner["voltage_V"]
    assert h.num("nom_temperature") == corner["temperature_C"]
    assert h.num("nom_voltage") == corner["voltage_V"]
    assert sc.limits(k.ours, job_result.kit_libs[k.cond.name]) == []


@pytest.mark.parametrize("kind", KINDS)
def test_all_cells_sdc_follows_the_spec(job_result, kind, tmp_path):
    k = job_result.at(kind)
    path = all_cells_sdc(k.built.liberty, tmp_path / "all_cells.sdc")
    assert sc.sdc(load(), path, k.cin_inv, OUTPUTS) == []


def test_flop_loads_are_the_spec_multiples(job_result):
    for (corner, kind), k in job_result.groups.items():
        loads = sorted({round(r.at[1] / k.cin_inv, 6) for r in k.direct if r.cls.startswith("clk_q")})
        assert loads == load()["load_sensitive"]["load_multiples"], kind


@pytest.mark.parametrize("library", load()["libraries"]["names"])
def test_requested_cells_present_or_reported_missing(library):
    spec = load()
    lib = KIT.library(library)
    missing = spec["cells"]["missing"].get(library, [])
    for cell in spec["cells"]["requested"] + spec["cells"]["mapping_helpers"]:
        assert lib.has_cell(cell) is (cell not in missing), f"{library} {cell}"


# --- a changed value in a copy of the fixture fails -----------------------------------

def _every_difference(spec: dict, job_result, tmp_path) -> list[str]:
    k = job_result.at("schematic")
    out = sc.values(spec) + sc.corners(spec)
    for library in spec["libraries"]["names"]:
        lib = KIT.library(library)
        out += sc.header(spec, library, read_header(lib.shipped_header_text("tt_025C_1v80"), library))
    out += sc.sdc(spec, all_cells_sdc(k.built.liberty, tmp_path / "all_cells.sdc"), k.cin_inv, OUTPUTS)
    return out


CHANGES = [
    ("tolerances", "heldout_delay_rel", 0.06),
    ("tolerances", "dcalc_abs_ns", 0.001),
    ("sdc", "clock_period_ns", 4.0),
    ("sdc", "output_load_multiples", [4, 16, 32]),
    ("load_sensitive", "load_multiples", [4, 16, 65]),
    ("corners.ss_125C_1v60", "temperature_C", 120.0),
    ("libraries.derate", "sky130_fd_sc_hdll", 1.0),
    ("corners.tt_025C_1v80", "rc", "max"),
]


@pytest.mark.parametrize("section, key, value", CHANGES)
def test_a_changed_spec_value_fails(job_result, tmp_path, section, key, value):
    spec = copy.deepcopy(load())
    assert _every_difference(spec, job_result, tmp_path) == []
    where = spec
    for s in section.split("."):
        where = where[s]
    where[key] = value
    diffs = _every_difference(spec, job_result, tmp_path)
    assert diffs and all(f"{key}" in d for d in diffs), diffs


def test_corner_name_parse_is_the_kits_spelling():
    c = parse("ff_n40C_1v95")
    assert (c.process, c.temp, c.vdd) == ("ff", -40.0, 1.95)
    with pytest.raises(ValueError, match="tt_025C_1v80"):
        parse("tt_25C_1.8V")


# --- each comparison, one item changed, on committed and shipped files ----------------
# (no characterisation run: the committed tt sample is a Liberty ASTEL wrote)

E = 1e-3                      # "just": a thousandth of the limit past it or short of it
SIDES = [1, -1]
JUST = [("past", 1 + E), ("inside", 1 - E)]
# the relative tolerance of spec.py's comparisons where none is named (float noise)
SAME_REL = inspect.signature(sc._diff).parameters["rel"].default
SAMPLE = Path(__file__).parents[1] / "samples" / "astel_sky130_fd_sc_hd__tt_025C_1v80.lib"


def _just_off(value: float, rel: float, side: int, f: float) -> float:
    return value * (1 + side * rel * f)


@pytest.mark.parametrize("corner", list(load()["corners"]))
@pytest.mark.parametrize("field", ["temperature_C", "voltage_V"])
@pytest.mark.parametrize("side", SIDES, ids=["high", "low"])
@pytest.mark.parametrize("k, f", JUST)
def test_one_corner_condition_off_is_named_alone(corner, field, side, k, f):
    """A corner's temperature or supply in a copy of the spec just past (inside) the
    comparison's tolerance of what ASTEL parses from the corner's name: that
    corner's value alone differs (nothing does)."""
    spec = copy.deepcopy(load())
    spec["corners"][corner][field] = _just_off(spec["corners"][corner][field], SAME_REL, side, f)
    diffs = sc.corners(spec)
    if k == "inside":
        assert diffs == []
    else:
        assert len(diffs) == 1 and diffs[0].startswith(f"corners.{corner}.{field} = "), diffs


@pytest.mark.parametrize("corner", list(load()["corners"]))
@pytest.mark.parametrize("field", ["process", "rc"])
def test_one_corner_process_or_rc_pair_off_is_named_alone(corner, field):
    """A corner's process or RC corner changed to another the spec knows: that
    corner's pair alone differs."""
    spec = copy.deepcopy(load())
    kinds = ["tt", "ss", "ff"] if field == "process" else spec["rc"]["kinds"]
    for other in (x for x in kinds if x != spec["corners"][corner][field]):
        bent = copy.deepcopy(spec)
        bent["corners"][corner][field] = other
        diffs = sc.corners(bent)
        assert len(diffs) == 1 and diffs[0].startswith(f"corners.{corner}.{field} = {other!r}"), diffs


def _headers():
    spec = load()
    return {lib: read_header(KIT.library(lib).shipped_header_text(KIT.library(lib).shipped_corners()[0]),
                             f"{lib} header") for lib in spec["libraries"]["names"]}


HEADER_ATTRS = ["slew_derate_from_library", "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"]


@pytest.mark.parametrize("library", load()["libraries"]["names"])
@pytest.mark.parametrize("attr", HEADER_ATTRS)
@pytest.mark.parametrize("side", SIDES, ids=["high", "low"])
@pytest.mark.parametrize("k, f", JUST)
def test_one_header_value_off_is_named_alone(library, attr, side, k, f):
    """One library's derate or one threshold just past (inside) the comparison's
    tolerance of the spec, the other library's header untouched: that value of
    that header alone differs."""
    spec, hs = load(), _headers()
    h = copy.deepcopy(hs[library])
    h.attrs[attr] = repr(_just_off(float(h.attrs[attr]), SAME_REL, side, f))
    hs[library] = h
    diffs = [d for lib, x in hs.items() for d in sc.header(spec, lib, x)]
    if k == "inside":
        assert diffs == []
        return
    key = f"libraries.derate.{library}" if attr == "slew_derate_from_library" else \
        f"{library} header {attr}"
    assert len(diffs) == 1 and key in diffs[0], diffs


@pytest.mark.parametrize("library", load()["libraries"]["names"])
def test_one_spec_derate_off_is_named_alone(library):
    spec, hs = copy.deepcopy(load()), _headers()
    spec["libraries"]["derate"][library] += 0.25
    diffs = [d for lib, x in hs.items() for d in sc.header(spec, lib, x)]
    assert len(diffs) == 1 and diffs[0].startswith(f"libraries.derate.{library} = "), diffs


@pytest.fixture(scope="module")
def sample_cin() -> float:
    return libread.read(SAMPLE).cin_inv()


def test_all_cells_sdc_follows_the_spec_on_the_sample(sample_cin, tmp_path):
    path = all_cells_sdc(SAMPLE, tmp_path / "all_cells.sdc")
    assert sc.sdc(load(), path, sample_cin, OUTPUTS) == []


def _sdc_with(sample_cin, tmp_path, item: str, side: int, f: float) -> tuple[Path, str]:
    """The sample's SDC with one item just off: (path, the text every difference names)."""
    s = load()["sdc"]
    out = tmp_path / "all_cells.sdc"
    if item == "clock_period":
        return all_cells_sdc(SAMPLE, out, clock_period=repr(_just_off(s["clock_period_ns"], SAME_REL, side, f))), \
            "sdc.clock_period_ns = "
    if item == "clock_transition":
        v = _just_off(s["clock_transition_ns"], SAME_REL, side, f)
        return all_cells_sdc(SAMPLE, out, clock_transition=repr(v)), f"sdc.clock_transition_ns = "
    if item == "input_transition_b":
        path = all_cells_sdc(SAMPLE, out)
        v = _just_off(s["input_transition_ns"], SAME_REL, side, f)
        text = path.read_text().replace("[get_ports {a b c rst_n}]\n",
                                        f"[get_ports {{a b c rst_n}}]\nset_input_transition {v!r} [get_ports b]\n", 1)
        path.write_text(text)
        return path, f"{path} b "
    # one output load: the check reads loads to a ten-thousandth of a multiple
    y = OUTPUTS[1]
    m = s["output_load_multiples"][1] + side * 0.5e-4 * f
    return all_cells_sdc(SAMPLE, out, **{f"load_{y}": repr(m * sample_cin)}), "sdc.output_load_multiples = "


@pytest.mark.parametrize("item", ["clock_period", "clock_transition", "input_transition_b", "load_y1"])
@pytest.mark.parametrize("side", SIDES, ids=["high", "low"])
@pytest.mark.parametrize("k, f", JUST)
def test_one_sdc_value_off_is_named_alone(sample_cin, tmp_path, item, side, k, f):
    """The clock period, the clock's transition, one data port's input transition
    or one output's load just past (inside) the comparison's tolerance: that value
    alone differs (both edges of a transition), the others agree."""
    path, names = _sdc_with(sample_cin, tmp_path, item, side, f)
    diffs = sc.sdc(load(), path, sample_cin, OUTPUTS)
    if k == "inside":
        assert diffs == []
        return
    assert diffs and all(names in d for d in diffs), diffs
    assert len(diffs) == (2 if "transition" in item else 1), diffs


# --- limits: max_transition and max_capacitance against the kit's convention -----------

@pytest.fixture(scope="module")
def limits_pair():
    """(the committed tt sample, the kit's shipped cells of the same names)."""
    ours = libread.read(SAMPLE)
    return ours, shipped_cells(KIT.library("hd"), "tt_025C_1v80", [n.split("__")[-1] for n in ours.cells])


def _worst(p, cap: float, max_tr: float) -> float:
    """The output's worst transition at `cap` over input slews up to max_tr."""
    return max(float(np.interp(cap, t.tables[k].index_2, row)) for t in p.timing
               for k in ("rise_transition", "fall_transition") if k in t.tables
               for s_, row in zip(t.tables[k].index_1, t.tables[k].values) if s_ <= max_tr * (1 + 1e-9))


def _cap_for(p, target: float, max_tr: float, lo: float, hi: float) -> float:
    """The load where the worst transition reaches `target` (bisection; it grows with load)."""
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if _worst(p, mid, max_tr) < target else (lo, mid)
    return (lo + hi) / 2


def test_limits_hold_on_a_written_library(limits_pair):
    assert sc.limits(*limits_pair) == []


@pytest.mark.parametrize("side", SIDES, ids=["high", "low"])
@pytest.mark.parametrize("k, f", JUST)
def test_limits_default_max_transition_off(limits_pair, side, k, f):
    ours, kit = copy.deepcopy(limits_pair[0]), limits_pair[1]
    kit_tr = float(kit.attributes["default_max_transition"])
    ours.attributes["default_max_transition"] = repr(_just_off(kit_tr, SAME_REL, side, f))
    diffs = sc.limits(ours, kit)
    assert diffs == [] if k == "inside" else (len(diffs) == 1 and diffs[0].startswith("default_max_transition = "))


@pytest.mark.parametrize("side", SIDES, ids=["high", "low"])
@pytest.mark.parametrize("k, f", JUST)
def test_limits_one_input_max_transition_off(limits_pair, side, k, f):
    """One input pin's max_transition just past (inside) KIT_DIGITS_REL of the kit's
    default_max_transition: that pin alone is named."""
    ours, kit = copy.deepcopy(limits_pair[0]), limits_pair[1]
    name = next(n for n in ours.cells if n.endswith("__nand2_1"))
    pin = ours.cells[name].pins["B"]
    pin.max_transition = _just_off(pin.max_transition, sc.KIT_DIGITS_REL, side, f)
    diffs = sc.limits(ours, kit)
    assert diffs == [] if k == "inside" else (len(diffs) == 1 and diffs[0].startswith(f"{name}/B max_transition")), diffs


def test_limits_output_without_max_capacitance(limits_pair):
    ours, kit = copy.deepcopy(limits_pair[0]), limits_pair[1]
    name = next(n for n in ours.cells if n.endswith("__inv_1"))
    ours.cells[name].pins["Y"].max_capacitance = None
    assert sc.limits(ours, kit) == [f"{name}/Y: no max_capacitance in {ours.path}"]


def _grid_end_output(ours, kit):
    """An output whose max_capacitance is the kit grid's last load (its worst
    transition stays under max_transition there)."""
    for name, c in ours.cells.items():
        grid = next(t.tables["cell_rise"] for p in kit.cell(name).pins.values() for t in p.timing
                    if "cell_rise" in t.tables)
        for pname, p in c.pins.items():
            if p.direction == "output" and p.max_capacitance == pytest.approx(float(grid.index_2[-1]), rel=1e-9):
                return name, pname, float(grid.index_2[-1])
    raise AssertionError("no output at the kit grid's end in the sample")


@pytest.mark.parametrize("side", SIDES, ids=["high", "low"])
@pytest.mark.parametrize("k, f", JUST)
def test_limits_one_max_capacitance_off_the_grid_end(limits_pair, side, k, f):
    """At the grid's end: max_capacitance just past (inside) KIT_DIGITS_REL beyond the
    grid is named (passes); just past (inside) it below the end, where the worst
    transition is still under max_transition, is named (passes)."""
    ours, kit = copy.deepcopy(limits_pair[0]), limits_pair[1]
    name, pname, last = _grid_end_output(ours, kit)
    ours.cells[name].pins[pname].max_capacitance = _just_off(last, sc.KIT_DIGITS_REL, side, f)
    diffs = sc.limits(ours, kit)
    if k == "inside":
        assert diffs == []
        return
    assert diffs and all(d.startswith(f"{name}/{pname} max_capacitance") for d in diffs), diffs
    assert any(("past the kit's grid" if side > 0 else "its worst transition there") in d for d in diffs)


@pytest.mark.parametrize("side", SIDES, ids=["high", "low"])
@pytest.mark.parametrize("k, f", JUST)
def test_limits_one_max_capacitance_off_max_transition(limits_pair, side, k, f):
    """Inside the grid: max_capacitance moved so the output's worst transition there
    lies just past (inside) its MAX_TRANSITION_REL agreement with max_transition, above or below:
    that output alone is named."""
    ours, kit = copy.deepcopy(limits_pair[0]), limits_pair[1]
    max_tr = float(kit.attributes["default_max_transition"])
    rel = sc.MAX_TRANSITION_REL
    name = next(n for n in ours.cells if n.endswith("__inv_1"))
    p = ours.cells[name].pins["Y"]
    cap0 = p.max_capacitance
    assert _worst(p, cap0, max_tr) == pytest.approx(max_tr, rel=rel)
    target = max_tr * (1 + side * rel * f) if side < 0 else max_tr / (1 - rel * f)
    p.max_capacitance = _cap_for(p, target, max_tr, cap0 * 0.5, cap0 * 1.5)
    diffs = sc.limits(ours, kit)
    if k == "inside":
        assert diffs == [], diffs
    else:
        assert len(diffs) == 1 and diffs[0].startswith(f"{name}/Y max_capacitance") \
            and "its worst transition there" in diffs[0], diffs


def test_the_build_list_is_not_a_value_but_every_other_key_is():
    """The spec's [scope] (what to build) is checked by tests/test_scope.py, not
    copied into astel/spec.toml; a key of any other section missing from
    astel/spec.toml is still a difference, named."""
    spec = copy.deepcopy(load())
    spec["scope"]["formats"] = spec["scope"]["formats"] + ["vcd"]
    assert sc.values(spec) == []
    spec["sdc"]["nokit_key"] = 1.0
    assert sc.values(spec) == ["sdc.nokit_key = 1.0 in the spec, missing from astel/spec.toml"]
