"""Everything the specification asks ASTEL to build (its `[scope]`, its cells,
corners and netlists), each item either built, named here with the test
that proves it, or a row of GAPS.md (`scope.<item>`) that says its state.

tests/test_scope.py fails when an item is neither, or both, or when a test
named here does not exist. An item is built only where it is built in full:
for every library the item covers, in every format it names.
"""
from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent      # the project, above tests/

JOB = "tests/test_characterize.py::"
SAMPLES = "tests/test_samples.py::"
ENTRY_TYPES = JOB + "test_harness_checks_every_entry_type"
WRITTEN_MET = JOB + "test_written_figures_are_met"
HD_CELL = SAMPLES + "test_sample_agrees_with_fresh_direct_runs"
FAULTS = "tests/test_faults.py::test_fault_caught_on_its_own_arc"   # patches on a copy

# item -> the test (file::function) that proves it built
BUILT: dict[str, str] = {
    **{f"cells.sky130_fd_sc_hd.{c}": HD_CELL
       for c in ("inv_1", "nand2_1", "o21ai_1", "xor2_1", "mux2i_1", "clkbuf_8", "dfxtp_1", "dfxtp_4",
                 "dfrtp_1")},
    **{f"corners.sky130_fd_sc_hd.{c}": SAMPLES + "test_samples_cover_the_spec_corners_and_are_small"
       for c in ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95", "ss_150C_1v60")},
    "netlists.sky130_fd_sc_hd.schematic": JOB + "test_opensta_reads_written_liberty_clean",
    "netlists.sky130_fd_sc_hd.extracted": "tests/test_extract.py::test_extract_and_lvs",
    **{f"liberty_groups.{g}": JOB + "test_liberty_carries_what_tools_need"
       for g in ("operating_conditions", "pg_pin", "related_pin", "timing_sense", "timing_type", "ff",
                 "when", "function")},
    **{f"arc_types.{a}": ENTRY_TYPES
       for a in ("combinational", "combinational_non_unate", "rising_edge", "clear", "setup_rising",
                 "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")},
    "power.output_internal_power": ENTRY_TYPES,
    "power.hidden_power_per_when": ENTRY_TYPES,
    "power.input_pin_internal_power": ENTRY_TYPES,
    "power.leakage_power_per_when": ENTRY_TYPES,
    "formats.liberty": SAMPLES + "test_sample_reads_maps_and_times",
    "calculator.per_instance_delay": JOB + "test_yosys_maps_and_dcalc_agrees_with_opensta",
    "calculator.per_instance_slew": JOB + "test_yosys_maps_and_dcalc_agrees_with_opensta",
    "calculator.agrees_with_report_dcalc": JOB + "test_yosys_maps_and_dcalc_agrees_with_opensta",
    "load_sensitive.loads_4_16_64_x_cin": "tests/test_spec.py::test_flop_loads_are_the_spec_multiples",
    "load_sensitive.unseen_points_delay_and_energy": WRITTEN_MET,
    "faults.energy_unit_x1000": FAULTS,
    "faults.negative_unate_on_non_inverting_arc": FAULTS,
    "faults.dfxtp_1_output_pmos_length_x2": FAULTS,
    "faults.o21ai_1_rise_fall_swapped": FAULTS,
    "ci_checks.fresh_ngspice_sample": ENTRY_TYPES,
    "ci_checks.yosys_maps_every_library": SAMPLES + "test_sample_reads_maps_and_times",
    "ci_checks.kit_median_per_arc_class": SAMPLES + "test_sample_meets_the_kit_at_its_corner",
    "ci_checks.unseen_points_worst": WRITTEN_MET,
    "ci_checks.faults_caught_by_value": FAULTS,
    # no test asserts a time: the measured CI time stands in the README and .ci/run prints it
    "ci_checks.within_60_minutes": "README.md::taskset -c 0,1",
    "reports.error_histograms_per_arc_class": JOB + "test_report_holds_every_section",
    "reports.energy_accountings_compared": JOB + "test_report_holds_every_section",
    "reports.extrapolation_marked": SAMPLES + "test_sample_follows_the_spec_at_its_corner",
}


def items(spec: dict) -> list[str]:
    """Every scope item of a spec (a dict read from SPEC.toml)."""
    out = []
    missing = spec["cells"].get("missing", {})
    for lib in spec["libraries"]["names"]:
        out += [f"cells.{lib}.{c}" for c in spec["cells"]["requested"] + spec["cells"]["mapping_helpers"]
                if c not in missing.get(lib, [])]
        out += [f"corners.{lib}.{c}" for c in spec["corners"]]
    for section, v in spec["scope"].items():
        if isinstance(v, dict):
            out += [f"{section}.{lib}.{k}" for lib, kinds in v.items() for k in kinds]
        else:
            out += [f"{section}.{x}" for x in v]
    return out


def proof_exists(proof: str, root: Path = ROOT) -> bool:
    """A test file::function defined in it, or file::text found in it."""
    path, _, what = proof.partition("::")
    f = root / path
    if not f.is_file() or not what:
        return False
    text = f.read_text()
    if path.endswith(".py"):
        return re.search(rf"^def {re.escape(what)}\(", text, re.M) is not None
    return what in text


def problems(spec: dict, gap_rows: dict[str, str], built: dict[str, str] = BUILT,
             root: Path = ROOT) -> list[str]:
    """One line per item that is neither built nor listed, both, or built by a
    test that does not exist; and per built or listed item the spec lacks."""
    out = []
    want = items(spec)
    for item in want:
        row = f"scope.{item}" in gap_rows
        if item in built and row:
            out.append(f"{item}: built ({built[item]}) and still a row of GAPS.md")
        elif item in built and not proof_exists(built[item], root):
            out.append(f"{item}: its proof {built[item]} does not exist")
        elif item not in built and not row:
            out.append(f"{item}: neither built nor a row of GAPS.md")
    known = set(want)
    out += [f"{item}: built here but not in the spec's scope" for item in built if item not in known]
    out += [f"{r}: a row of GAPS.md for an item not in the spec's scope" for r in gap_rows
            if r.startswith("scope.") and r.removeprefix("scope.") not in known]
    return out
