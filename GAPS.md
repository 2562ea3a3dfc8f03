# Gaps: what is not met or not built

The one list of what ASTEL does not yet do. No release is tagged while it
holds a row (`scripts/release.sh` refuses). Accuracy gates are not rows here:
a gate that misses on a written library fails CI and makes
`python -m astel characterize` exit non-zero. What misses is left out of the written
Liberty instead, and named below until it passes.

## Models left out

A cell at a corner and netlist kind, left out of the written Liberty by
`astel/gate.py` and named with its measured error. The kit gate's figure is
the cell's own median |relative error| over the kit's grid in the class that
missed (the library's class figure beside it); the harness gate's is the
worst value out of tolerance against a direct ngspice run (a timing check's
probes report the harness's own boundary, found in 5 ps steps beyond the
10 ps margin). Rows from the main job, `bash scripts/main.sh`, run from
nothing at commit 670c853 on 2026-12-17 (ngspice model set), which wrote the
committed samples; `tests/test_characterize.py` checks CI's fresh run
against these rows and `tests/test_samples.py` that no sample holds a model
listed here.

| id | gate | measured, and why |
|---|---|---|
| model.sky130_fd_sc_hd.tt_025C_1v80.schematic.dfrtp_1 | left out by the kit gate | clk_q_delay 39.9 % from the kit's table, bound 25 % (the library's class at 36.1 %); the cell's classes past their bound: clk_q_delay 39.9 %, clear_transition 26.1 %, hidden_energy 53.2 %; the kit's schematic netlist has no wiring parasitics or junction areas (ASTEL's CLK->Q faster than the kit's table at every point; on the extracted netlist the class is within its 10 % bound) |
| model.sky130_fd_sc_hd.tt_025C_1v80.schematic.dfxtp_1 | left out by the kit gate | clk_q_delay 37.3 % from the kit's table, bound 25 % (the library's class at 35.5 %); the cell's classes past their bound: clk_q_delay 37.3 %, hidden_energy 58.0 %; the kit's schematic netlist has no wiring parasitics or junction areas (ASTEL's CLK->Q faster than the kit's table at every point; on the extracted netlist the class is within its 10 % bound) |
| model.sky130_fd_sc_hd.tt_025C_1v80.schematic.dfxtp_4 | left out by the kit gate | clk_q_delay 34.8 % from the kit's table, bound 25 % (the library's class at 34.8 %); the cell's classes past their bound: clk_q_delay 34.8 %, clk_q_transition 26.5 %, hidden_energy 57.4 %; the kit's schematic netlist has no wiring parasitics or junction areas (ASTEL's CLK->Q faster than the kit's table at every point; on the extracted netlist the class is within its 10 % bound) |
| model.sky130_fd_sc_hd.ff_n40C_1v95.schematic.dfrtp_1 | left out by the kit gate | clk_q_delay 41.1 % from the kit's table, bound 25 % (the library's class at 38.4 %); the cell's classes past their bound: clk_q_delay 41.1 %; the kit's schematic netlist has no wiring parasitics or junction areas (ASTEL's CLK->Q faster than the kit's table at every point; on the extracted netlist the class is within its 10 % bound) |
| model.sky130_fd_sc_hd.ff_n40C_1v95.schematic.dfxtp_1 | left out by the kit gate | clk_q_delay 39.9 % from the kit's table, bound 25 % (the library's class at 37.9 %); the cell's classes past their bound: clk_q_delay 39.9 %; the kit's schematic netlist has no wiring parasitics or junction areas (ASTEL's CLK->Q faster than the kit's table at every point; on the extracted netlist the class is within its 10 % bound) |
| model.sky130_fd_sc_hd.ff_n40C_1v95.schematic.dfxtp_4 | left out by the kit gate | clk_q_delay 37.2 % from the kit's table, bound 25 % (the library's class at 37.2 %); the cell's classes past their bound: clk_q_delay 37.2 %, clk_q_transition 26.8 %, hidden_energy 51.2 %; the kit's schematic netlist has no wiring parasitics or junction areas (ASTEL's CLK->Q faster than the kit's table at every point; on the extracted netlist the class is within its 10 % bound) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfxtp_1.setup_rising | left out by the harness gate | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.12, direct 1.105 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfxtp_1.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.42788, direct -0.41288 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfxtp_1.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.28946, direct 0.27446 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfxtp_4.setup_rising | left out by the harness gate | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.1172, direct 1.1022 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfxtp_4.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.43381, direct -0.41881 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 3 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfxtp_4.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.32028, direct 0.30528 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfrtp_1.setup_rising | left out by the harness gate | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.1358, direct 1.1208 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfrtp_1.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.44366, direct -0.42866 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfrtp_1.recovery_rising | left out by the harness gate | recovery_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.114, direct 1.099 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfrtp_1.removal_rising | left out by the harness gate | removal_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.281, direct 1.296 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 2 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.schematic.dfrtp_1.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.23379, direct 0.21879 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 6 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfxtp_1.setup_rising | left out by the harness gate | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.0342, direct 1.0192 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfxtp_1.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.40539, direct -0.39039 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfxtp_1.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.28588, direct 0.27088 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfxtp_4.setup_rising | left out by the harness gate | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.0314, direct 1.0164 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfxtp_4.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.4106, direct -0.3956 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfxtp_4.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.31765, direct 0.30265 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfrtp_1.setup_rising | left out by the harness gate | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.0495, direct 1.0345 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfrtp_1.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.41965, direct -0.40465 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfrtp_1.recovery_rising | left out by the harness gate | recovery_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.097, direct 1.082 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfrtp_1.removal_rising | left out by the harness gate | removal_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.2019, direct 1.2169 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 2 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_150C_1v60.schematic.dfrtp_1.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.23355, direct 0.21855 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 6 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfxtp_1.setup_rising | left out by the harness gate | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.368, direct 1.353 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfxtp_1.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): written -0.1438, direct -0.1588 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfxtp_1.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.41323, direct 0.39823 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfxtp_4.setup_rising | left out by the harness gate | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.3505, direct 1.3355 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfxtp_4.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): written -0.14668, direct -0.16168 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfxtp_4.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.43832, direct 0.42332 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfrtp_1.setup_rising | left out by the harness gate | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.3751, direct 1.3601 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfrtp_1.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): written -0.15988, direct -0.17488 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfrtp_1.recovery_rising | left out by the harness gate | recovery_rising rise_constraint RESET_B vs CLK at CLK 3.969 ns, RESET_B 0.063 ns (between entries): written -1.2664, direct -1.2814 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfrtp_1.removal_rising | left out by the harness gate | removal_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.5675, direct 1.5825 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ss_125C_1v60.extracted.dfrtp_1.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.39388, direct 0.37888 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 6 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.tt_025C_1v80.extracted.dfxtp_1.setup_rising | left out by the harness gate | setup_rising rise_constraint D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): written 0.17471, direct 0.15971 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 2 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.tt_025C_1v80.extracted.dfxtp_1.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): written -0.05056, direct -0.06556 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 1 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.tt_025C_1v80.extracted.dfxtp_1.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.03684 ns (between entries): written 0.18902, direct 0.17402 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.tt_025C_1v80.extracted.dfrtp_1 | left out by the kit gate | clear_transition 13.2 % from the kit's table, bound 10 % (the library's class at 13.2 %); the cell's classes past their bound: clear_transition 13.2 %; with the ngspice model set the clear's fall transition runs 11-14 % faster than the kit's table at every shipped corner (reports/model_sets.md) |
| model.sky130_fd_sc_hd.tt_025C_1v80.extracted.dfxtp_4 | left out by the kit gate | clk_q_transition 14.7 % from the kit's table, bound 10 % (the library's class at 10.7 %); the cell's classes past their bound: clk_q_transition 14.7 %; with the ngspice model set the flop's Q transition runs faster than the kit's table (reports/model_sets.md) |
| model.sky130_fd_sc_hd.ff_n40C_1v95.extracted.dfxtp_1.setup_rising | left out by the harness gate | setup_rising rise_constraint D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): written 0.067002, direct 0.052002 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 1 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ff_n40C_1v95.extracted.dfxtp_1.hold_rising | left out by the harness gate | hold_rising rise_constraint D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): written -0.02308, direct -0.03808 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 1 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ff_n40C_1v95.extracted.dfxtp_1.min_pulse_width | left out by the harness gate | min_pulse_width rise_constraint CLK high pulse at CLK 0.1357 ns (between entries): written 0.2792, direct 0.2642 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out; the kit's 3x3 constraint grid read between its entries misses the 10 ps probe margin (reports/grids.md: a timing tool's bilinear read of a curve that bends like log(transition); 10-16 points an axis would be needed at ss) |
| model.sky130_fd_sc_hd.ff_n40C_1v95.extracted.dfrtp_1 | left out by the kit gate | clear_transition 11.3 % from the kit's table, bound 10 % (the library's class at 11.3 %); the cell's classes past their bound: clear_transition 11.3 %; with the ngspice model set the clear's fall transition runs 11-14 % faster than the kit's table at every shipped corner (reports/model_sets.md) |
| model.sky130_fd_sc_hd.ff_n40C_1v95.extracted.dfxtp_4 | left out by the kit gate | clk_q_transition 16.8 % from the kit's table, bound 10 % (the library's class at 12.0 %); the cell's classes past their bound: clk_q_transition 16.8 %; with the ngspice model set the flop's Q transition runs faster than the kit's table (reports/model_sets.md) |
| model.sky130_fd_sc_hd.ff_n40C_1v95.extracted.o21ai_1 | left out by the harness gate | leakage leakage_power when !A1&!A2&!B1 at DC, gmin 1e-18 S: written 1.4478e-06, direct 1.7108e-06 (2.63x the tolerance, max(2 %, 0.0001 pW)); 1 value(s) out; the state leaks 1.4-1.7 fW, a supply current of 7.4-8.8e-16 A at -40 C, where a double-precision op resolves ~1e-16 A and the two sides of a DC point differ by up to 5e-17 A (astel/arcs/leakage.py): the 0.1 fW floor of the bound sits at that resolution |

## Not built yet

Each item of the specification's `[scope]` (and its cells, corners and
netlists) that ASTEL does not build yet, with its state. `tests/scope_items.py`
names the test that proves each built item; `tests/test_scope.py` fails on
an item that is neither built nor listed.

| id | state | reason |
|---|---|---|
| scope.cells.sky130_fd_sc_hdll.inv_1 | not characterised | hdll ships CDL only: its conversion to a simulation netlist is not built |
| scope.cells.sky130_fd_sc_hdll.o21ai_1 | not characterised | as hdll inv_1 (every sensitising state is built, as for hd o21ai_1) |
| scope.cells.sky130_fd_sc_hdll.xor2_1 | not characterised | as hdll inv_1 (a group per sense is built, as for hd xor2_1) |
| scope.cells.sky130_fd_sc_hdll.mux2i_1 | not characterised | as hdll inv_1 (a group per sense is built, as for hd mux2i_1) |
| scope.cells.sky130_fd_sc_hdll.clkbuf_8 | not characterised | as hdll inv_1 |
| scope.cells.sky130_fd_sc_hdll.dfrtp_1 | not characterised | as hdll inv_1 |
| scope.cells.sky130_fd_sc_hdll.nand2_1 | not characterised | as hdll inv_1 |
| scope.corners.sky130_fd_sc_hdll.tt_025C_1v80 | not run | no hdll netlist yet (CDL conversion) |
| scope.corners.sky130_fd_sc_hdll.ss_125C_1v60 | not run | no hdll netlist yet (CDL conversion) |
| scope.corners.sky130_fd_sc_hdll.ff_n40C_1v95 | not run | no hdll netlist yet (CDL conversion) |
| scope.corners.sky130_fd_sc_hdll.ss_150C_1v60 | not run | no hdll netlist yet (CDL conversion) |
| scope.netlists.sky130_fd_sc_hdll.schematic | not built | the kit's hdll CDL is not yet converted (join lines, M to X with model names, narrow nfets to the special model, sa/sb/sd measured) |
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
| scope.reports.model_set_compared | built for six cells | `reports/model_sets.md` (`scripts/model_sets.py`, made at 879f538) compares the two model sets on inv_1, nand2_1, clkbuf_8 and the three flops; o21ai_1, xor2_1, mux2i_1 and the input_energy class (input-pin power of gates) came after it and are not in it (`tests/test_models.py` checks every other gated class) |
| scope.ci_checks.opensta_reads_every_liberty_spef_sdf | Liberty only | every written Liberty reads clean in OpenSTA; no SDF or SPEF is written yet |
| scope.ci_checks.ngspice_playback_of_models_no_tool_reads | not built | every Liberty entry type is played back by the harness, but the logical-effort model, which no tool reads, is not built |
| scope.ci_checks.whole_timed_paths | not built | no whole timed path is simulated in ngspice |

## Planted cases a check cannot catch

A planted case whose test stays in, states what it measures and does not
fail CI, with the measured reason.

| id | state | measured |
|---|---|---|
| check.clk_q_energy_other_d_share | not caught by value | a CLK->Q energy table holding the clock's share of the other D (D&Q's rise instead of !D&!Q's, or back): the two shares differ by 0.2-1.3 fJ at tt (dfxtp_1, dfxtp_4, dfrtp_1, both netlists; measured on the samples committed as they stood at b1ecc79, 2026-12-17, and not measured again on those of 670c853), under the energy bound max(5 %, 1 fJ); `tests/test_direct_flops.py::test_q_table_with_the_other_d_share_moves_its_row` checks the row moves by the difference. A CLK group holding the other D's share is caught only on extracted dfxtp_1 (1.3 fJ) |
| check.comb_energy_smallest_state | not caught by value where the states differ by less than the bound | a gate's output internal_power written as the smallest over the related pin's sensitising states instead of the largest: the harness takes the largest over its own runs of every state, so it catches the swap only where the states differ by more than max(5 %, 1 fJ). At tt, schematic (the main job's candidate library at commit 9cb77d6 with this change's edits, 2026-12-17; `pytest -s tests/test_states.py::test_output_power_smallest_state_caught` prints it): mux2i_1 A0->Y rise_power never (0.61-0.79 fJ apart), its fall_power and o21ai_1 B1->Y at the 51-70 fF loads not (1.5-2.2 fJ against 4.1-6.0 fJ); caught at the light loads (1.5-2.0 fJ against 1 fJ) and on xor2_1 at every point (6.8-21 fJ) |
| check.comb_delay_smallest_state | not caught by value where the states differ by less than the bound | the same for a timing table: `tests/test_states.py::test_smallest_state_table_caught` takes only points where the states differ by more than max(5 %, 2 ps) (mux2i_1 A0->Y 6.2-24.1 ps, o21ai_1 B1->Y 8.3-83.2 ps at tt, schematic); o21ai_1 B1->Y cell_rise is not among them: its three states lie at most 5.0 ps (2 %) apart over the grid (tt, schematic; `reports/characterization.md`, 'What the largest over states hides'), and at the harness's sample points under max(5 %, 2 ps), so written as the smallest it would pass there |
| check.mutant.pulse_265_first_last | equivalent mutant | `tests/mutants/pulse_265_first_last.patch` (min_pulse_width's verdict where value - MARGIN lies below the floor reads its plus-MARGIN probe as `ok[plus[-1]]` for `ok[plus[0]]`, check/direct/pulse.py judge) cannot change behaviour: the probed widths are a sorted set, so at most one equals value + MARGIN and `plus` holds one index; `tests/test_mutants.py` checks it still survives |
| check.power_rebuild_toggle_flop | not handled | the report_power rebuild (`astel/check/power.py` `net_duties`) propagates duties by passes to a fixed point; a flop whose D is its own Q inverted (a divide-by-two or counter bit) flips its Q duty between 0 and 1 every pass and the rebuild stops with `PowerError` ("net duties ... do not settle in 100 passes") instead of giving a duty (seen on a constructed netlist, 2026-12-17); no test design holds such a flop. OpenSTA's `Power::ensureActivities` (Power.cc) propagates register passes up to a fixed count (`max_activity_passes_`, 100 or 50 by version) and keeps what the last pass leaves, with no warning; that is not matched |
