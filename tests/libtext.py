"""Text for the small made-up Liberty files tests write: the library `nokit`
with sky130 hd's units, thresholds and typical operating conditions, and the
brace-group finder the tests use to cut groups out of Liberty text."""

HEADER = """library (nokit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  default_max_transition : 1.5;
  default_operating_conditions : tt_025C_1v80;
  operating_conditions (tt_025C_1v80) {
    voltage : 1.8;
    process : 1;
    temperature : 25;
    tree_type : balanced_tree;
  }
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0.0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
"""


def block(text: str, start: int) -> tuple[int, int]:
    """(start, end) of the brace group whose head starts at `start`."""
    depth = 0
    for j in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return start, j + 1
    raise ValueError("unbalanced braces")
