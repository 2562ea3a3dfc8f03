# Gaps: what is not met or not built

The one list of what ASTEL does not yet do. No release is tagged while it
holds a row (`scripts/release.sh` refuses). Accuracy gates are not rows here:
a gate that misses on a written library fails CI and makes `astel spine` and
`astel characterize` exit non-zero. What misses is left out of the written
Liberty instead, and named below until it passes.

## Models left out

A cell at a corner and netlist kind, left out of the written Liberty by
`astel/gate.py` and named with its measured error. The kit gate's figure is
the cell's own median |relative error| over the kit's grid in the class that
missed (the library's class figure beside it); the harness gate's is the
worst value out of tolerance against a direct ngspice run. The committed
samples were made by the main job (`bash scripts/main.sh`), whose run and
commit `reports/spine.md` names; `tests/test_spine.py` checks CI's fresh run
against these rows and `tests/test_samples.py` that no sample holds a model
listed here.

| id | gate | measured, and why |
|---|---|---|

## Not built yet

Each item of the specification's `[scope]` (and its cells, corners and
netlists) that ASTEL does not build yet, with its state. `astel/scope.py`
names the test that proves each built item; `tests/test_scope.py` fails on
an item that is neither built nor listed.

| id | state | reason |
|---|---|---|
| scope.cells.sky130_fd_sc_hd.o21ai_1 | not characterised | needs every sensitising state of each input (a timing group per sense) and input-pin internal power |
| scope.cells.sky130_fd_sc_hd.xor2_1 | not characterised | non-unate: a positive_unate and a negative_unate group per input, as the kit writes them |
| scope.cells.sky130_fd_sc_hd.mux2i_1 | not characterised | S is non-unate (two groups, as the kit writes them); A0/A1 need every state |
| scope.cells.sky130_fd_sc_hdll.inv_1 | not characterised | hdll ships CDL only: its conversion to a simulation netlist is not built |
| scope.cells.sky130_fd_sc_hdll.o21ai_1 | not characterised | as hdll inv_1, and every sensitising state as hd o21ai_1 |
| scope.cells.sky130_fd_sc_hdll.xor2_1 | not characterised | as hdll inv_1, and non-unate groups as hd xor2_1 |
| scope.cells.sky130_fd_sc_hdll.mux2i_1 | not characterised | as hdll inv_1, and non-unate groups as hd mux2i_1 |
| scope.cells.sky130_fd_sc_hdll.clkbuf_8 | not characterised | as hdll inv_1 |
| scope.cells.sky130_fd_sc_hdll.dfrtp_1 | not characterised | as hdll inv_1 |
| scope.cells.sky130_fd_sc_hdll.nand2_1 | not characterised | as hdll inv_1 |
| scope.corners.sky130_fd_sc_hdll.tt_025C_1v80 | not run | no hdll netlist yet (CDL conversion) |
| scope.corners.sky130_fd_sc_hdll.ss_125C_1v60 | not run | no hdll netlist yet (CDL conversion) |
| scope.corners.sky130_fd_sc_hdll.ff_n40C_1v95 | not run | no hdll netlist yet (CDL conversion) |
| scope.corners.sky130_fd_sc_hdll.ss_150C_1v60 | not run | no hdll netlist yet (CDL conversion) |
| scope.netlists.sky130_fd_sc_hdll.schematic | not built | the kit's hdll CDL is not yet converted (join lines, M to X with model names, narrow nfets to the special model, sa/sb/sd measured) |
| scope.arc_types.combinational_non_unate | not built | xor2_1 and mux2i_1 S: no cell with a non-unate combinational arc is characterised |
| scope.power.input_pin_internal_power | built for flops only | flops' input pins carry hidden power per `when`; combinational cells carry no input-pin internal_power (the kit writes it on every input) |
| scope.formats.sdf | not built | no SDF is written |
| scope.formats.spef | not built | no SPEF is written (OpenRCX with the kit's rules is the intended source) |
| scope.calculator.per_instance_energy | not built | the calculator computes delay and slew per instance, no energy |
| scope.calculator.logical_effort_fast_mode | not built | no logical-effort fit per arc |
| scope.calculator.logical_effort_residuals | not built | follows the fast mode |
| scope.calculator.whole_paths_vs_ngspice | not built | no whole timed path is simulated in ngspice beside the calculator |
| scope.load_sensitive.cin_inv_1_per_library | hd only | Cin(inv_1.A) is measured in hd; hdll is not characterised |
| scope.load_sensitive.fixed_input_driver | not built | flops are driven by ideal ramps; the test bench of Load-Sensitive Flip-Flop Characterization (slide 10) with a fixed driver is not built |
| scope.load_sensitive.clock_buffer_equal_rise_fall | not built | as the fixed input driver |
| scope.load_sensitive.energy_input_plus_internal_plus_clock_minus_output | not built | the method's energy bookkeeping (slide 12) needs the test bench |
| scope.study.hd_vs_hdll | not built | needs hdll |
| scope.study.dfxtp_1_vs_dfxtp_1_plus_buffer_vs_dfxtp_4 | not built | the ranking study is not built |
| scope.study.electrical_effort_4_16_64 | not built | the ranking study is not built |
| scope.study.big_driver_16x_into_64x | not built | the ranking study is not built |
| scope.study.temperature | not built | the ranking study is not built |
| scope.study.energy_delay_plots | not built | the ranking study is not built |
| scope.faults.o21ai_1_rise_fall_swapped | not built | o21ai_1 is not characterised |
| scope.ci_checks.opensta_reads_every_liberty_spef_sdf | Liberty only | every written Liberty reads clean in OpenSTA; no SDF or SPEF is written yet |
| scope.ci_checks.ngspice_playback_of_models_no_tool_reads | not built | every Liberty entry type is played back by the harness, but the logical-effort model, which no tool reads, is not built |
| scope.ci_checks.whole_timed_paths | not built | no whole timed path is simulated in ngspice |

## Planted cases a check cannot catch

A planted case whose test stays in, states what it measures and does not
fail CI, with the measured reason.

| id | state | measured |
|---|---|---|
| check.clk_q_energy_other_d_share | not caught by value | a CLK->Q energy table holding the clock's share of the other D (D&Q's rise instead of !D&!Q's, or back): the two shares differ by 0.2-1.3 fJ at tt (dfxtp_1, dfxtp_4, dfrtp_1, both netlists, 2026-12-17), under the energy bound max(5 %, 1 fJ); `tests/test_direct_flops.py::test_q_table_with_the_other_d_share_moves_its_row` checks the row moves by the difference. A CLK group holding the other D's share is caught only on extracted dfxtp_1 (1.3 fJ) |
