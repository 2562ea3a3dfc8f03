# Characterisation report: sky130_fd_sc_hd at tt_025C_1v80, ss_125C_1v60, ff_n40C_1v95, ss_150C_1v60

Cells clkbuf_8, dfrtp_1, dfxtp_1, dfxtp_4, inv_1, mux2i_1, nand2_1, o21ai_1, xor2_1; two netlists: the kit's schematic (plain) and Magic's extraction of the kit layout (checked against the schematic by netgen). Made by `python -m astel characterize --out build/characterize --samples samples --reports reports` (the main job, `scripts/main.sh`; ASTEL_JOBS=7) on 2026-12-17 from the tree committed as c888eb1 (the run stamped it 9cb77d6 with uncommitted changes: the edits were committed after the run), on a result store two earlier passes of the same command had filled (README: the main job); every number is from ASTEL's own ngspice runs. This header line, and the sentence on the rise/fall swap (reworded in `astel/report.py` after the run), were edited by hand; no figure was changed.

## Corners

| corner | process | temperature | supply | netlists | grids from | kit's tables | mark |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 25 C | 1.8 V | schematic, extracted | tt_025C_1v80 | shipped | - |
| ss_125C_1v60 | ss | 125 C | 1.6 V | schematic, extracted | ss_100C_1v60 | no shipped table | - |
| ff_n40C_1v95 | ff | -40 C | 1.95 V | schematic, extracted | ff_n40C_1v95 | shipped | - |
| ss_150C_1v60 | ss | 150 C | 1.6 V | schematic | ss_100C_1v60 | no shipped table | MODEL EXTRAPOLATION: 150 C IS OUTSIDE -40..125 C |

Models are meant for -40..125 C and supplies up to 1.95 V (`astel/corner.py` says where that comes from); a corner outside is marked MODEL EXTRAPOLATION here and in its Liberty's comment. Where the kit ships no table at a corner, its figures rest on the independent harness alone.

## Models left out

Every cell is characterised and judged before it is written (`astel/gate.py`): a cell with any harness value out of tolerance, or the cell furthest off in an arc class whose median against the kit's table misses its bound (until the class meets it), is left out of the written Liberty and named in GAPS.md.

| corner | netlist | cell | gate | why |
|---|---|---|---|---|
| tt_025C_1v80 | schematic | dfrtp_1 | kit | clk_q_delay 39.9 % from the kit's table, bound 25 % (the library's class at 36.1 %); the cell's classes past their bound: clk_q_delay 39.9 %, clear_transition 26.1 %, hidden_energy 53.2 % |
| tt_025C_1v80 | schematic | dfxtp_1 | kit | clk_q_delay 37.3 % from the kit's table, bound 25 % (the library's class at 35.5 %); the cell's classes past their bound: clk_q_delay 37.3 %, hidden_energy 58.0 % |
| tt_025C_1v80 | schematic | dfxtp_4 | kit | clk_q_delay 34.8 % from the kit's table, bound 25 % (the library's class at 34.8 %); the cell's classes past their bound: clk_q_delay 34.8 %, clk_q_transition 26.5 %, hidden_energy 57.4 % |
| tt_025C_1v80 | extracted | dfxtp_1 setup_rising | harness | setup_rising rise_constraint D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): written 0.17471, direct 0.15971 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 2 value(s) out |
| tt_025C_1v80 | extracted | dfxtp_1 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): written -0.05056, direct -0.06556 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 1 value(s) out |
| tt_025C_1v80 | extracted | dfxtp_1 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.03684 ns (between entries): written 0.18902, direct 0.17402 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out |
| tt_025C_1v80 | extracted | dfrtp_1 | kit | clear_transition 13.2 % from the kit's table, bound 10 % (the library's class at 13.2 %); the cell's classes past their bound: clear_transition 13.2 % |
| tt_025C_1v80 | extracted | dfxtp_4 | kit | clk_q_transition 14.7 % from the kit's table, bound 10 % (the library's class at 10.7 %); the cell's classes past their bound: clk_q_transition 14.7 % |
| ss_125C_1v60 | schematic | dfxtp_1 setup_rising | harness | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.12, direct 1.105 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_125C_1v60 | schematic | dfxtp_1 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.42788, direct -0.41288 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out |
| ss_125C_1v60 | schematic | dfxtp_1 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.28946, direct 0.27446 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out |
| ss_125C_1v60 | schematic | dfxtp_4 setup_rising | harness | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.1172, direct 1.1022 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_125C_1v60 | schematic | dfxtp_4 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.43381, direct -0.41881 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 3 value(s) out |
| ss_125C_1v60 | schematic | dfxtp_4 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.32028, direct 0.30528 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out |
| ss_125C_1v60 | schematic | dfrtp_1 setup_rising | harness | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.1358, direct 1.1208 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_125C_1v60 | schematic | dfrtp_1 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.44366, direct -0.42866 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out |
| ss_125C_1v60 | schematic | dfrtp_1 recovery_rising | harness | recovery_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.114, direct 1.099 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_125C_1v60 | schematic | dfrtp_1 removal_rising | harness | removal_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.281, direct 1.296 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 2 value(s) out |
| ss_125C_1v60 | schematic | dfrtp_1 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.23379, direct 0.21879 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 6 value(s) out |
| ss_125C_1v60 | extracted | dfxtp_1 setup_rising | harness | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.368, direct 1.353 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out |
| ss_125C_1v60 | extracted | dfxtp_1 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): written -0.1438, direct -0.1588 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out |
| ss_125C_1v60 | extracted | dfxtp_1 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.41323, direct 0.39823 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out |
| ss_125C_1v60 | extracted | dfxtp_4 setup_rising | harness | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.3505, direct 1.3355 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out |
| ss_125C_1v60 | extracted | dfxtp_4 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): written -0.14668, direct -0.16168 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_125C_1v60 | extracted | dfxtp_4 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.43832, direct 0.42332 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out |
| ss_125C_1v60 | extracted | dfrtp_1 setup_rising | harness | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.3751, direct 1.3601 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out |
| ss_125C_1v60 | extracted | dfrtp_1 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): written -0.15988, direct -0.17488 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out |
| ss_125C_1v60 | extracted | dfrtp_1 recovery_rising | harness | recovery_rising rise_constraint RESET_B vs CLK at CLK 3.969 ns, RESET_B 0.063 ns (between entries): written -1.2664, direct -1.2814 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_125C_1v60 | extracted | dfrtp_1 removal_rising | harness | removal_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.5675, direct 1.5825 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_125C_1v60 | extracted | dfrtp_1 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.39388, direct 0.37888 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 6 value(s) out |
| ff_n40C_1v95 | schematic | dfrtp_1 | kit | clk_q_delay 41.1 % from the kit's table, bound 25 % (the library's class at 38.4 %); the cell's classes past their bound: clk_q_delay 41.1 % |
| ff_n40C_1v95 | schematic | dfxtp_1 | kit | clk_q_delay 39.9 % from the kit's table, bound 25 % (the library's class at 37.9 %); the cell's classes past their bound: clk_q_delay 39.9 % |
| ff_n40C_1v95 | schematic | dfxtp_4 | kit | clk_q_delay 37.2 % from the kit's table, bound 25 % (the library's class at 37.2 %); the cell's classes past their bound: clk_q_delay 37.2 %, clk_q_transition 26.8 %, hidden_energy 51.2 % |
| ff_n40C_1v95 | extracted | o21ai_1 | harness | leakage leakage_power when !A1&!A2&!B1 at DC, gmin 1e-18 S: written 1.4478e-06, direct 1.7108e-06 (2.63x the tolerance, max(2 %, 0.0001 pW)); 1 value(s) out |
| ff_n40C_1v95 | extracted | dfxtp_1 setup_rising | harness | setup_rising rise_constraint D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): written 0.067002, direct 0.052002 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 1 value(s) out |
| ff_n40C_1v95 | extracted | dfxtp_1 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): written -0.02308, direct -0.03808 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 1 value(s) out |
| ff_n40C_1v95 | extracted | dfxtp_1 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.1357 ns (between entries): written 0.2792, direct 0.2642 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out |
| ff_n40C_1v95 | extracted | dfrtp_1 | kit | clear_transition 11.3 % from the kit's table, bound 10 % (the library's class at 11.3 %); the cell's classes past their bound: clear_transition 11.3 % |
| ff_n40C_1v95 | extracted | dfxtp_4 | kit | clk_q_transition 16.8 % from the kit's table, bound 10 % (the library's class at 12.0 %); the cell's classes past their bound: clk_q_transition 16.8 % |
| ss_150C_1v60 | schematic | dfxtp_1 setup_rising | harness | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.0342, direct 1.0192 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_150C_1v60 | schematic | dfxtp_1 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.40539, direct -0.39039 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_150C_1v60 | schematic | dfxtp_1 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.28588, direct 0.27088 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out |
| ss_150C_1v60 | schematic | dfxtp_4 setup_rising | harness | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.0314, direct 1.0164 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_150C_1v60 | schematic | dfxtp_4 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.4106, direct -0.3956 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_150C_1v60 | schematic | dfxtp_4 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.31765, direct 0.30265 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out |
| ss_150C_1v60 | schematic | dfrtp_1 setup_rising | harness | setup_rising fall_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written 1.0495, direct 1.0345 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_150C_1v60 | schematic | dfrtp_1 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): written -0.41965, direct -0.40465 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 5 value(s) out |
| ss_150C_1v60 | schematic | dfrtp_1 recovery_rising | harness | recovery_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.097, direct 1.082 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 4 value(s) out |
| ss_150C_1v60 | schematic | dfrtp_1 removal_rising | harness | removal_rising rise_constraint RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): written 1.2019, direct 1.2169 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 2 value(s) out |
| ss_150C_1v60 | schematic | dfrtp_1 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.063 ns (between entries): written 0.23355, direct 0.21855 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 6 value(s) out |

## Input capacitance of inv_1 and the flop loads

| corner | netlist | Cin(inv_1.A) | flop held-out loads 4/16/64 x Cin |
|---|---|---|---|
| tt_025C_1v80 | schematic | 2.002 fF | 8.01, 32.04, 128.15 fF |
| tt_025C_1v80 | extracted | 2.331 fF | 9.32, 37.30, 149.19 fF |
| ss_125C_1v60 | schematic | 1.984 fF | 7.93, 31.74, 126.94 fF |
| ss_125C_1v60 | extracted | 2.313 fF | 9.25, 37.00, 148.01 fF |
| ff_n40C_1v95 | schematic | 2.015 fF | 8.06, 32.24, 128.96 fF |
| ff_n40C_1v95 | extracted | 2.362 fF | 9.45, 37.79, 151.17 fF |
| ss_150C_1v60 | schematic | 2.003 fF | 8.01, 32.05, 128.22 fF |

## Every entry type against the independent harness

The harness (`astel/check/direct/`) writes its own decks as a SPICE user would (written-out PWL sources, `.meas` in the deck, `.op` for DC), one point per deck, and shares no template, stimulus or measurement code with the characterisation. Timing and energy are checked at points the tables never saw, by fixed rule (`astel/check/direct/view.py`: a lattice off the grid in both axes with the last cell always among it; for the flops the loads 4, 16, 64 x Cin(inv_1) at a slew in every interval), pairing edges from the written timing_sense; capacitance at its defining point; setup, hold, recovery, removal and min_pulse_width by probes at the written value +- 10 ps, at every entry and inside every cell of each table; leakage by DC operating points. A timing check that misses is left out of the written Liberty; any other miss leaves its cell out (see 'Models left out').

| corner | netlist | class | entry | points | out of bound | worst err / tol | bound | worst point |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | clk_q_delay | cell_rise | 81 | 0 | 0.35 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 8.01 fF: 0.3185 vs 0.32417 |
| tt_025C_1v80 | schematic | clk_q_delay | cell_fall | 81 | 0 | 0.42 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 32.04 fF: 0.3334 vs 0.34052 |
| tt_025C_1v80 | schematic | clk_q_transition | rise_transition | 81 | 0 | 0.17 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 32.04 fF: 0.082809 vs 0.082099 |
| tt_025C_1v80 | schematic | clk_q_transition | fall_transition | 81 | 0 | 0.18 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.8596 ns, 8.01 fF: 0.026528 vs 0.026892 |
| tt_025C_1v80 | schematic | clk_q_energy | rise_power | 81 | 0 | 0.04 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.3688 ns, 1.252 fF (CLK when D&!Q + Q): 0.035566 vs 0.035492 |
| tt_025C_1v80 | schematic | clk_q_energy | fall_power | 81 | 0 | 0.24 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01321 ns, 32.04 fF (CLK when !D&Q + Q): -0.015074 vs -0.014834 |
| tt_025C_1v80 | schematic | comb_delay | cell_rise | 540 | 0 | 0.16 | max(5 %, 2 ps) | inv_1 A->Y at 0.5894 ns, 19.13 fF, negative_unate, state no other inputs: 0.40737 vs 0.41065 |
| tt_025C_1v80 | schematic | comb_delay | cell_fall | 540 | 0 | 0.62 | max(5 %, 2 ps) | inv_1 A->Y at 1.378 ns, 3.107 fF, negative_unate, state no other inputs: 0.017918 vs 0.019152 |
| tt_025C_1v80 | schematic | comb_transition | rise_transition | 540 | 0 | 0.20 | max(5 %, 2 ps) | inv_1 A->Y at 0.2986 ns, 11.43 fF, negative_unate, state no other inputs: 0.13907 vs 0.13769 |
| tt_025C_1v80 | schematic | comb_transition | fall_transition | 540 | 0 | 0.21 | max(5 %, 2 ps) | inv_1 A->Y at 0.3854 ns, 47.46 fF, negative_unate, state no other inputs: 0.21665 vs 0.21441 |
| tt_025C_1v80 | schematic | comb_energy | rise_power | 432 | 0 | 0.12 | max(5 %, 1 fJ) | o21ai_1 A2->Y at 1.068 ns, 0.8382 fF, state A1=0,B1=1: 0.010772 vs 0.010893 |
| tt_025C_1v80 | schematic | comb_energy | fall_power | 432 | 0 | 0.11 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.091 ns, 34.57 fF, state no other inputs: -0.016168 vs -0.016061 |
| tt_025C_1v80 | schematic | comb_sense | timing_sense | 15 | 0 | 0.00 | one group without when per (related pin, output, sense) the function implies, none for a sense it does not | inv_1 A->Y at negative_unate: 1 group(s) for 1 state(s) (no other inputs): 1 vs 1 |
| tt_025C_1v80 | schematic | clear_delay | cell_fall | 51 | 0 | 0.14 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.204 ns, 8.17 fF: 0.56858 vs 0.57257 |
| tt_025C_1v80 | schematic | clear_transition | fall_transition | 51 | 0 | 0.18 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.305 ns, 32.04 fF: 0.1296 vs 0.12842 |
| tt_025C_1v80 | schematic | clear_energy | fall_power | 51 | 0 | 0.02 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.1066 ns, 8.01 fF (RESET_B when Q + Q): 0.0037387 vs 0.0037626 |
| tt_025C_1v80 | schematic | hidden_energy | rise_power | 120 | 0 | 0.05 | max(5 %, 1 fJ) | dfxtp_1 CLK when !D&!Q at 0.988 ns: 0.0070511 vs 0.0069996 |
| tt_025C_1v80 | schematic | hidden_energy | fall_power | 132 | 0 | 0.48 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 0.988 ns: 0.012133 vs 0.011652 |
| tt_025C_1v80 | schematic | input_energy | rise_power | 360 | 0 | 0.14 | max(5 %, 1 fJ) | o21ai_1 B1 when !A1&!A2 at 1.351 ns: -0.0020924 vs -0.0019555 |
| tt_025C_1v80 | schematic | input_energy | fall_power | 360 | 0 | 0.05 | max(5 %, 1 fJ) | mux2i_1 S when A0&A1 at 0.03885 ns: 0.011296 vs 0.011349 |
| tt_025C_1v80 | schematic | input_states | when | 15 | 0 | 0.00 | one input-pin group per state the function leaves the output still in | nand2_1 pin A at when !B: 1 vs 1 |
| tt_025C_1v80 | schematic | pin_capacitance | rise_capacitance | 19 | 0 | 0.04 | 5 % | dfrtp_1 pin RESET_B at slew=0.1225ns load=0.009351pF: 0.0019938 vs 0.0019975 |
| tt_025C_1v80 | schematic | pin_capacitance | fall_capacitance | 19 | 0 | 0.03 | 5 % | dfxtp_4 pin CLK at slew=0.1225ns load=0.01653pF: 0.0012657 vs 0.0012635 |
| tt_025C_1v80 | schematic | pin_capacitance | capacitance | 19 | 0 | 0.03 | 5 % | clkbuf_8 pin A at slew=0.1225ns load=0.02132pF: 0.0033588 vs 0.0033532 |
| tt_025C_1v80 | schematic | setup_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): 0.1147 vs 0.099702 |
| tt_025C_1v80 | schematic | setup_rising | fall_constraint | 39 | 0 | 1.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.7211 ns, D 1.04 ns (between entries): 0.34787 vs 0.35787 |
| tt_025C_1v80 | schematic | hold_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): -0.035599 vs -0.050599 |
| tt_025C_1v80 | schematic | hold_rising | fall_constraint | 39 | 0 | 1.00 | value + 10 ps passes, - 10 ps fails | dfrtp_1 D vs CLK at CLK 1.04 ns, D 0.03684 ns (between entries): 0.028818 vs 0.038818 |
| tt_025C_1v80 | schematic | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 1.04 ns, RESET_B 0.03684 ns (between entries): -0.17889 vs -0.19389 |
| tt_025C_1v80 | schematic | removal_rising | rise_constraint | 13 | 2 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.1357 ns, RESET_B 0.7211 ns (between entries): 0.40313 vs 0.41813 |
| tt_025C_1v80 | schematic | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.1357 ns (between entries): 0.28174 vs 0.26674 |
| tt_025C_1v80 | schematic | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.03684 ns (between entries): 0.15786 vs 0.14286 |
| tt_025C_1v80 | schematic | leakage | leakage_power | 56 | 0 | 0.12 | max(2 %, 0.0001 pW) | o21ai_1 when !A1&!A2&!B1 at DC, gmin 1e-18 S: 7.2009e-05 vs 7.2178e-05 |
| tt_025C_1v80 | schematic | leakage | cell_leakage_power | 9 | 0 | 0.01 | max(2 %, 0.0001 pW) | o21ai_1 cell at mean of 8 when states: 0.00055847 vs 0.00055858 |
| tt_025C_1v80 | extracted | clk_q_delay | cell_rise | 81 | 0 | 0.30 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 9.325 fF: 0.48801 vs 0.49548 |
| tt_025C_1v80 | extracted | clk_q_delay | cell_fall | 81 | 0 | 0.33 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 37.3 fF: 0.53454 vs 0.54344 |
| tt_025C_1v80 | extracted | clk_q_transition | rise_transition | 81 | 0 | 0.18 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.1447 ns, 25.22 fF: 0.073997 vs 0.073329 |
| tt_025C_1v80 | extracted | clk_q_transition | fall_transition | 81 | 0 | 0.20 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.07019 ns, 9.325 fF: 0.035086 vs 0.035485 |
| tt_025C_1v80 | extracted | clk_q_energy | rise_power | 81 | 0 | 0.05 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.01596 ns, 2.661 fF (CLK when RESET_B&D&!Q + Q): 0.041097 vs 0.041192 |
| tt_025C_1v80 | extracted | clk_q_energy | fall_power | 81 | 0 | 0.21 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01321 ns, 37.3 fF (CLK when !D&Q + Q): -0.0015966 vs -0.0013834 |
| tt_025C_1v80 | extracted | comb_delay | cell_rise | 540 | 0 | 0.15 | max(5 %, 2 ps) | inv_1 A->Y at 1.163 ns, 32.02 fF, negative_unate, state no other inputs: 0.75238 vs 0.75821 |
| tt_025C_1v80 | extracted | comb_delay | cell_fall | 540 | 0 | 0.49 | max(5 %, 2 ps) | inv_1 A->Y at 1.378 ns, 3.107 fF, negative_unate, state no other inputs: 0.039306 vs 0.040295 |
| tt_025C_1v80 | extracted | comb_transition | rise_transition | 540 | 0 | 0.20 | max(5 %, 2 ps) | inv_1 A->Y at 0.2986 ns, 11.43 fF, negative_unate, state no other inputs: 0.14466 vs 0.14326 |
| tt_025C_1v80 | extracted | comb_transition | fall_transition | 540 | 0 | 0.18 | max(5 %, 2 ps) | inv_1 A->Y at 0.3854 ns, 47.46 fF, negative_unate, state no other inputs: 0.21861 vs 0.21666 |
| tt_025C_1v80 | extracted | comb_energy | rise_power | 432 | 0 | 0.22 | max(5 %, 1 fJ) | o21ai_1 A2->Y at 1.068 ns, 0.8382 fF, state A1=0,B1=1: 0.014263 vs 0.014488 |
| tt_025C_1v80 | extracted | comb_energy | fall_power | 432 | 0 | 0.26 | max(5 %, 1 fJ) | mux2i_1 A1->Y at 1.068 ns, 0.8247 fF, worst of 2 states: A0=0,S=1: 0.0010961 vs 0.0013583 |
| tt_025C_1v80 | extracted | comb_sense | timing_sense | 15 | 0 | 0.00 | one group without when per (related pin, output, sense) the function implies, none for a sense it does not | inv_1 A->Y at negative_unate: 1 group(s) for 1 state(s) (no other inputs): 1 vs 1 |
| tt_025C_1v80 | extracted | clear_delay | cell_fall | 51 | 0 | 0.12 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.204 ns, 8.17 fF: 0.66018 vs 0.6642 |
| tt_025C_1v80 | extracted | clear_transition | fall_transition | 51 | 0 | 0.20 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.204 ns, 8.17 fF: 0.090198 vs 0.09113 |
| tt_025C_1v80 | extracted | clear_energy | fall_power | 51 | 0 | 0.05 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.3212 ns, 20.16 fF (RESET_B when Q + Q): -0.0041053 vs -0.0040525 |
| tt_025C_1v80 | extracted | hidden_energy | rise_power | 120 | 0 | 0.07 | max(5 %, 1 fJ) | dfxtp_1 CLK when !D&!Q at 0.4286 ns: 0.018508 vs 0.018439 |
| tt_025C_1v80 | extracted | hidden_energy | fall_power | 132 | 0 | 0.76 | max(5 %, 1 fJ) | dfxtp_4 CLK when D&Q at 0.988 ns: 0.023236 vs 0.022384 |
| tt_025C_1v80 | extracted | input_energy | rise_power | 360 | 0 | 0.26 | max(5 %, 1 fJ) | o21ai_1 B1 when !A1&!A2 at 1.351 ns: -0.0015236 vs -0.00126 |
| tt_025C_1v80 | extracted | input_energy | fall_power | 360 | 0 | 0.02 | max(5 %, 1 fJ) | o21ai_1 A2 when A1&!B1 at 0.0111 ns: 0.004218 vs 0.0042358 |
| tt_025C_1v80 | extracted | input_states | when | 15 | 0 | 0.00 | one input-pin group per state the function leaves the output still in | nand2_1 pin A at when !B: 1 vs 1 |
| tt_025C_1v80 | extracted | pin_capacitance | rise_capacitance | 19 | 0 | 0.03 | 5 % | dfrtp_1 pin RESET_B at slew=0.1225ns load=0.009351pF: 0.0038806 vs 0.0038861 |
| tt_025C_1v80 | extracted | pin_capacitance | fall_capacitance | 19 | 0 | 0.04 | 5 % | mux2i_1 pin A0 at slew=0.1225ns load=0.00586pF: 0.0020895 vs 0.0020857 |
| tt_025C_1v80 | extracted | pin_capacitance | capacitance | 19 | 0 | 0.02 | 5 % | mux2i_1 pin A0 at slew=0.1225ns load=0.00586pF: 0.0022028 vs 0.0022007 |
| tt_025C_1v80 | extracted | setup_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): 0.17471 vs 0.15971 |
| tt_025C_1v80 | extracted | setup_rising | fall_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 1.04 ns, D 0.03684 ns (between entries): -0.029631 vs -0.044631 |
| tt_025C_1v80 | extracted | hold_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): -0.05056 vs -0.06556 |
| tt_025C_1v80 | extracted | hold_rising | fall_constraint | 39 | 0 | 1.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 1.04 ns, D 0.03684 ns (between entries): 0.095908 vs 0.10591 |
| tt_025C_1v80 | extracted | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.03684 ns, RESET_B 0.1357 ns (between entries): -0.13688 vs -0.15188 |
| tt_025C_1v80 | extracted | removal_rising | rise_constraint | 13 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.03684 ns, RESET_B 0.1357 ns (between entries): 0.31009 vs 0.29509 |
| tt_025C_1v80 | extracted | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.03684 ns (between entries): 0.18902 vs 0.17402 |
| tt_025C_1v80 | extracted | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.03684 ns (between entries): 0.24671 vs 0.23171 |
| tt_025C_1v80 | extracted | leakage | leakage_power | 56 | 0 | 0.27 | max(2 %, 0.0001 pW) | nand2_1 when !A&!B at DC, gmin 1e-18 S: 1.5294e-05 vs 1.5212e-05 |
| tt_025C_1v80 | extracted | leakage | cell_leakage_power | 9 | 0 | 0.01 | max(2 %, 0.0001 pW) | clkbuf_8 cell at mean of 2 when states: 0.0077032 vs 0.0077018 |
| ss_125C_1v60 | schematic | clk_q_delay | cell_rise | 81 | 0 | 0.53 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 3.54 ns, 7.934 fF: 0.97208 vs 0.99871 |
| ss_125C_1v60 | schematic | clk_q_delay | cell_fall | 81 | 0 | 0.60 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 3.54 ns, 7.934 fF: 0.86858 vs 0.89554 |
| ss_125C_1v60 | schematic | clk_q_transition | rise_transition | 81 | 0 | 0.20 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.2751 ns, 38.48 fF: 0.16009 vs 0.15854 |
| ss_125C_1v60 | schematic | clk_q_transition | fall_transition | 81 | 0 | 0.18 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01786 ns, 4.567 fF: 0.038905 vs 0.039264 |
| ss_125C_1v60 | schematic | clk_q_energy | rise_power | 81 | 0 | 0.06 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.0562 ns, 7.934 fF (CLK when RESET_B&D&!Q + Q): 0.024523 vs 0.024595 |
| ss_125C_1v60 | schematic | clk_q_energy | fall_power | 81 | 0 | 0.24 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.2751 ns, 38.48 fF (CLK when !D&Q + Q): -0.020387 vs -0.02015 |
| ss_125C_1v60 | schematic | comb_delay | cell_rise | 540 | 0 | 0.24 | max(5 %, 2 ps) | inv_1 A->Y at 2.658 ns, 11.26 fF, negative_unate, state no other inputs: 0.93893 vs 0.95056 |
| ss_125C_1v60 | schematic | comb_delay | cell_fall | 540 | 0 | 0.28 | max(5 %, 2 ps) | inv_1 A->Y at 2.658 ns, 11.26 fF, negative_unate, state no other inputs: 0.64542 vs 0.65464 |
| ss_125C_1v60 | schematic | comb_transition | rise_transition | 540 | 0 | 0.28 | max(5 %, 2 ps) | inv_1 A->Y at 0.6753 ns, 17.62 fF, negative_unate, state no other inputs: 0.32821 vs 0.32364 |
| ss_125C_1v60 | schematic | comb_transition | fall_transition | 540 | 0 | 0.24 | max(5 %, 2 ps) | inv_1 A->Y at 0.1127 ns, 5.45 fF, negative_unate, state no other inputs: 0.051351 vs 0.050745 |
| ss_125C_1v60 | schematic | comb_energy | rise_power | 432 | 0 | 0.16 | max(5 %, 1 fJ) | o21ai_1 A1->Y at 0.3232 ns, 0.6593 fF, state A2=0,B1=1: 0.0090612 vs 0.0092261 |
| ss_125C_1v60 | schematic | comb_energy | fall_power | 432 | 0 | 0.14 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.01525 ns, 45.34 fF, state no other inputs: -0.024867 vs -0.024696 |
| ss_125C_1v60 | schematic | comb_sense | timing_sense | 15 | 0 | 0.00 | one group without when per (related pin, output, sense) the function implies, none for a sense it does not | inv_1 A->Y at negative_unate: 1 group(s) for 1 state(s) (no other inputs): 1 vs 1 |
| ss_125C_1v60 | schematic | clear_delay | cell_fall | 51 | 0 | 0.20 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 3.805 ns, 11.76 fF: 1.5989 vs 1.6148 |
| ss_125C_1v60 | schematic | clear_transition | fall_transition | 51 | 0 | 0.34 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.4282 ns, 0.5979 fF: 0.035574 vs 0.034895 |
| ss_125C_1v60 | schematic | clear_energy | fall_power | 51 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.248 ns, 6.592 fF (RESET_B when Q + Q): 0.0043136 vs 0.0043517 |
| ss_125C_1v60 | schematic | hidden_energy | rise_power | 120 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 D when RESET_B&!CLK at 2.979 ns: 0.0065874 vs 0.0065453 |
| ss_125C_1v60 | schematic | hidden_energy | fall_power | 132 | 0 | 0.37 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 0.3753 ns: 0.008892 vs 0.0085238 |
| ss_125C_1v60 | schematic | input_energy | rise_power | 360 | 0 | 0.18 | max(5 %, 1 fJ) | o21ai_1 B1 when !A1&!A2 at 2.02 ns: -0.0018728 vs -0.0016916 |
| ss_125C_1v60 | schematic | input_energy | fall_power | 360 | 0 | 0.08 | max(5 %, 1 fJ) | mux2i_1 S when A0&A1 at 0.02475 ns: 0.0095162 vs 0.0096007 |
| ss_125C_1v60 | schematic | input_states | when | 15 | 0 | 0.00 | one input-pin group per state the function leaves the output still in | nand2_1 pin A at when !B: 1 vs 1 |
| ss_125C_1v60 | schematic | pin_capacitance | rise_capacitance | 19 | 0 | 0.04 | 5 % | clkbuf_8 pin A at slew=0.2236ns load=0.03155pF: 0.0035275 vs 0.0035209 |
| ss_125C_1v60 | schematic | pin_capacitance | fall_capacitance | 19 | 0 | 0.06 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0018919 vs 0.0018974 |
| ss_125C_1v60 | schematic | pin_capacitance | capacitance | 19 | 0 | 0.04 | 5 % | clkbuf_8 pin A at slew=0.2236ns load=0.03155pF: 0.0034055 vs 0.0033995 |
| ss_125C_1v60 | schematic | setup_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): 0.15002 vs 0.16502 |
| ss_125C_1v60 | schematic | setup_rising | fall_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): 1.12 vs 1.105 |
| ss_125C_1v60 | schematic | hold_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): -0.42788 vs -0.41288 |
| ss_125C_1v60 | schematic | hold_rising | fall_constraint | 39 | 7 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): -0.17066 vs -0.18566 |
| ss_125C_1v60 | schematic | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.114 vs 1.099 |
| ss_125C_1v60 | schematic | removal_rising | rise_constraint | 13 | 2 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.281 vs 1.296 |
| ss_125C_1v60 | schematic | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.063 ns (between entries): 0.28946 vs 0.27446 |
| ss_125C_1v60 | schematic | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.063 ns (between entries): 0.34991 vs 0.33491 |
| ss_125C_1v60 | schematic | leakage | leakage_power | 56 | 0 | 0.01 | max(2 %, 0.0001 pW) | nand2_1 when !A&!B at DC, gmin 1e-18 S: 0.00048611 vs 0.00048604 |
| ss_125C_1v60 | schematic | leakage | cell_leakage_power | 9 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 cell at mean of 12 when states: 0.013202 vs 0.013201 |
| ss_125C_1v60 | extracted | clk_q_delay | cell_rise | 81 | 0 | 0.45 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 3.54 ns, 9.25 fF: 1.5163 vs 1.5512 |
| ss_125C_1v60 | extracted | clk_q_delay | cell_fall | 81 | 0 | 0.48 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 3.54 ns, 37 fF: 1.4768 vs 1.5131 |
| ss_125C_1v60 | extracted | clk_q_transition | rise_transition | 81 | 0 | 0.24 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.8897 ns, 37 fF: 0.16843 vs 0.16645 |
| ss_125C_1v60 | extracted | clk_q_transition | fall_transition | 81 | 0 | 0.21 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.8897 ns, 148 fF: 0.3051 vs 0.3019 |
| ss_125C_1v60 | extracted | clk_q_energy | rise_power | 81 | 0 | 0.10 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.01786 ns, 3.309 fF (CLK when RESET_B&D&!Q + Q): 0.034145 vs 0.034309 |
| ss_125C_1v60 | extracted | clk_q_energy | fall_power | 81 | 0 | 0.33 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 2.507 ns, 37 fF (CLK when !D&Q + Q): -0.00088736 vs -0.00056169 |
| ss_125C_1v60 | extracted | comb_delay | cell_rise | 540 | 0 | 0.22 | max(5 %, 2 ps) | inv_1 A->Y at 3.648 ns, 56.93 fF, negative_unate, state no other inputs: 2.2479 vs 2.2734 |
| ss_125C_1v60 | extracted | comb_delay | cell_fall | 540 | 0 | 0.25 | max(5 %, 2 ps) | inv_1 A->Y at 2.658 ns, 11.26 fF, negative_unate, state no other inputs: 0.67248 vs 0.68091 |
| ss_125C_1v60 | extracted | comb_transition | rise_transition | 540 | 0 | 0.48 | max(5 %, 2 ps) | mux2i_1 A1->Y at 0.03185 ns, 0.5825 fF, negative_unate, worst of 2 states: A0=0,S=1: 0.12903 vs 0.13223 |
| ss_125C_1v60 | extracted | comb_transition | fall_transition | 540 | 0 | 0.23 | max(5 %, 2 ps) | inv_1 A->Y at 0.262 ns, 9.798 fF, negative_unate, state no other inputs: 0.10892 vs 0.10767 |
| ss_125C_1v60 | extracted | comb_energy | rise_power | 432 | 0 | 0.35 | max(5 %, 1 fJ) | o21ai_1 A1->Y at 0.03185 ns, 0.5848 fF, state A2=0,B1=1: 0.011837 vs 0.012188 |
| ss_125C_1v60 | extracted | comb_energy | fall_power | 432 | 0 | 0.33 | max(5 %, 1 fJ) | mux2i_1 A1->Y at 0.7513 ns, 1.073 fF, worst of 2 states: A0=0,S=1: -2.2149e-06 vs 0.00032614 |
| ss_125C_1v60 | extracted | comb_sense | timing_sense | 15 | 0 | 0.00 | one group without when per (related pin, output, sense) the function implies, none for a sense it does not | inv_1 A->Y at negative_unate: 1 group(s) for 1 state(s) (no other inputs): 1 vs 1 |
| ss_125C_1v60 | extracted | clear_delay | cell_fall | 51 | 0 | 0.20 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 3.805 ns, 11.76 fF: 1.8899 vs 1.9092 |
| ss_125C_1v60 | extracted | clear_transition | fall_transition | 51 | 0 | 0.22 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 4.207 ns, 9.25 fF: 0.22025 vs 0.22265 |
| ss_125C_1v60 | extracted | clear_energy | fall_power | 51 | 0 | 0.08 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.5301 ns, 9.25 fF (RESET_B when Q + Q): 0.010634 vs 0.010714 |
| ss_125C_1v60 | extracted | hidden_energy | rise_power | 120 | 0 | 0.07 | max(5 %, 1 fJ) | dfxtp_1 CLK when !D&!Q at 0.3753 ns: 0.015017 vs 0.014951 |
| ss_125C_1v60 | extracted | hidden_energy | fall_power | 132 | 0 | 0.72 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 2.979 ns: 0.019919 vs 0.019198 |
| ss_125C_1v60 | extracted | input_energy | rise_power | 360 | 0 | 0.37 | max(5 %, 1 fJ) | o21ai_1 B1 when !A1&!A2 at 2.02 ns: -0.0013631 vs -0.00099492 |
| ss_125C_1v60 | extracted | input_energy | fall_power | 360 | 0 | 0.04 | max(5 %, 1 fJ) | o21ai_1 A2 when A1&!B1 at 0.01475 ns: 0.0034921 vs 0.0035315 |
| ss_125C_1v60 | extracted | input_states | when | 15 | 0 | 0.00 | one input-pin group per state the function leaves the output still in | nand2_1 pin A at when !B: 1 vs 1 |
| ss_125C_1v60 | extracted | pin_capacitance | rise_capacitance | 19 | 0 | 0.05 | 5 % | nand2_1 pin A at slew=0.2236ns load=0.01264pF: 0.0022697 vs 0.0022639 |
| ss_125C_1v60 | extracted | pin_capacitance | fall_capacitance | 19 | 0 | 0.05 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0037909 vs 0.0038003 |
| ss_125C_1v60 | extracted | pin_capacitance | capacitance | 19 | 0 | 0.03 | 5 % | nand2_1 pin A at slew=0.2236ns load=0.01264pF: 0.0022775 vs 0.0022744 |
| ss_125C_1v60 | extracted | setup_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): 0.24279 vs 0.25779 |
| ss_125C_1v60 | extracted | setup_rising | fall_constraint | 39 | 9 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): 1.368 vs 1.353 |
| ss_125C_1v60 | extracted | hold_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): -0.1438 vs -0.1588 |
| ss_125C_1v60 | extracted | hold_rising | fall_constraint | 39 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): -0.1743 vs -0.1893 |
| ss_125C_1v60 | extracted | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 3.969 ns, RESET_B 0.063 ns (between entries): -1.2664 vs -1.2814 |
| ss_125C_1v60 | extracted | removal_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.5675 vs 1.5825 |
| ss_125C_1v60 | extracted | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.063 ns (between entries): 0.41323 vs 0.39823 |
| ss_125C_1v60 | extracted | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.063 ns (between entries): 0.54895 vs 0.53395 |
| ss_125C_1v60 | extracted | leakage | leakage_power | 56 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 when !CLK&D&RESET_B&Q at DC, gmin 1e-18 S: 0.11607 vs 0.11607 |
| ss_125C_1v60 | extracted | leakage | cell_leakage_power | 9 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 cell at mean of 12 when states: 0.12818 vs 0.12818 |
| ff_n40C_1v95 | schematic | clk_q_delay | cell_rise | 81 | 0 | 0.61 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 8.06 fF: 0.11072 vs 0.11422 |
| ff_n40C_1v95 | schematic | clk_q_delay | cell_fall | 81 | 0 | 0.80 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 1.136 ns, 8.06 fF: 0.084023 vs 0.087541 |
| ff_n40C_1v95 | schematic | clk_q_transition | rise_transition | 81 | 0 | 0.17 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01321 ns, 8.06 fF: 0.021427 vs 0.021079 |
| ff_n40C_1v95 | schematic | clk_q_transition | fall_transition | 81 | 0 | 0.25 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01321 ns, 129 fF: 0.093083 vs 0.091914 |
| ff_n40C_1v95 | schematic | clk_q_energy | rise_power | 81 | 0 | 0.09 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.3688 ns, 1.118 fF (CLK when RESET_B&D&!Q + Q): 0.023298 vs 0.023199 |
| ff_n40C_1v95 | schematic | clk_q_energy | fall_power | 81 | 0 | 0.21 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01321 ns, 32.24 fF (CLK when !D&Q + Q): -0.017891 vs -0.017685 |
| ff_n40C_1v95 | schematic | comb_delay | cell_rise | 540 | 0 | 0.16 | max(5 %, 2 ps) | inv_1 A->Y at 0.5894 ns, 22.58 fF, negative_unate, state no other inputs: 0.36055 vs 0.36346 |
| ff_n40C_1v95 | schematic | comb_delay | cell_fall | 540 | 0 | 0.68 | max(5 %, 2 ps) | nand2_1 B->Y at 0.9013 ns, 8.461 fF, negative_unate, state A=1: 0.018001 vs 0.019353 |
| ff_n40C_1v95 | schematic | comb_transition | rise_transition | 540 | 0 | 0.24 | max(5 %, 2 ps) | clkbuf_8 A->X at 1.163 ns, 120.3 fF, positive_unate, state no other inputs: 0.11971 vs 0.11828 |
| ff_n40C_1v95 | schematic | comb_transition | fall_transition | 540 | 0 | 0.17 | max(5 %, 2 ps) | clkbuf_8 A->X at 0.9013 ns, 18.4 fF, positive_unate, state no other inputs: 0.044119 vs 0.04449 |
| ff_n40C_1v95 | schematic | comb_energy | rise_power | 432 | 0 | 0.10 | max(5 %, 1 fJ) | o21ai_1 A2->Y at 1.068 ns, 0.8687 fF, state A1=0,B1=1: 0.017621 vs 0.017716 |
| ff_n40C_1v95 | schematic | comb_energy | fall_power | 432 | 0 | 0.23 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.9013 ns, 18.4 fF, state no other inputs: 0.019397 vs 0.019164 |
| ff_n40C_1v95 | schematic | comb_sense | timing_sense | 15 | 0 | 0.00 | one group without when per (related pin, output, sense) the function implies, none for a sense it does not | inv_1 A->Y at negative_unate: 1 group(s) for 1 state(s) (no other inputs): 1 vs 1 |
| ff_n40C_1v95 | schematic | clear_delay | cell_fall | 51 | 0 | 0.13 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.3245 ns, 8.06 fF: 0.21151 vs 0.21289 |
| ff_n40C_1v95 | schematic | clear_transition | fall_transition | 51 | 0 | 0.18 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.3212 ns, 24.01 fF: 0.071293 vs 0.070667 |
| ff_n40C_1v95 | schematic | clear_energy | fall_power | 51 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.7479 ns, 8.06 fF (RESET_B when Q + Q): 0.0065813 vs 0.0065398 |
| ff_n40C_1v95 | schematic | hidden_energy | rise_power | 120 | 0 | 0.15 | max(5 %, 1 fJ) | dfxtp_1 CLK when !D&!Q at 0.988 ns: 0.012478 vs 0.012324 |
| ff_n40C_1v95 | schematic | hidden_energy | fall_power | 132 | 0 | 0.63 | max(5 %, 1 fJ) | dfxtp_4 CLK when D&Q at 0.988 ns: 0.018384 vs 0.017754 |
| ff_n40C_1v95 | schematic | input_energy | rise_power | 360 | 0 | 0.11 | max(5 %, 1 fJ) | o21ai_1 B1 when !A1&!A2 at 1.351 ns: -0.0022179 vs -0.0021042 |
| ff_n40C_1v95 | schematic | input_energy | fall_power | 360 | 0 | 0.05 | max(5 %, 1 fJ) | mux2i_1 S when A0&A1 at 0.8901 ns: 0.020005 vs 0.019955 |
| ff_n40C_1v95 | schematic | input_states | when | 15 | 0 | 0.00 | one input-pin group per state the function leaves the output still in | nand2_1 pin A at when !B: 1 vs 1 |
| ff_n40C_1v95 | schematic | pin_capacitance | rise_capacitance | 19 | 0 | 0.02 | 5 % | dfxtp_4 pin D at slew=0.1225ns load=0.01904pF: 0.0011754 vs 0.0011769 |
| ff_n40C_1v95 | schematic | pin_capacitance | fall_capacitance | 19 | 0 | 0.03 | 5 % | dfxtp_1 pin CLK at slew=0.1225ns load=0.01039pF: 0.0013353 vs 0.0013372 |
| ff_n40C_1v95 | schematic | pin_capacitance | capacitance | 19 | 0 | 0.02 | 5 % | dfxtp_1 pin CLK at slew=0.1225ns load=0.01039pF: 0.001376 vs 0.0013772 |
| ff_n40C_1v95 | schematic | setup_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): 0.030221 vs 0.015221 |
| ff_n40C_1v95 | schematic | setup_rising | fall_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 1.04 ns, D 0.03684 ns (between entries): 0.20425 vs 0.18925 |
| ff_n40C_1v95 | schematic | hold_rising | rise_constraint | 39 | 0 | 1.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): -0.002547 vs 0.007453 |
| ff_n40C_1v95 | schematic | hold_rising | fall_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.7211 ns, D 1.04 ns (between entries): -0.28486 vs -0.29986 |
| ff_n40C_1v95 | schematic | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.1357 ns, RESET_B 0.7211 ns (between entries): 0.15987 vs 0.14487 |
| ff_n40C_1v95 | schematic | removal_rising | rise_constraint | 13 | 1 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.1357 ns, RESET_B 0.7211 ns (between entries): 0.29832 vs 0.31332 |
| ff_n40C_1v95 | schematic | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.1357 ns (between entries): 0.24943 vs 0.23443 |
| ff_n40C_1v95 | schematic | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.1357 ns (between entries): 0.26813 vs 0.25313 |
| ff_n40C_1v95 | schematic | leakage | leakage_power | 56 | 0 | 0.30 | max(2 %, 0.0001 pW) | o21ai_1 when A1&A2&!B1 at DC, gmin 1e-18 S: 5.3475e-05 vs 5.3801e-05 |
| ff_n40C_1v95 | schematic | leakage | cell_leakage_power | 9 | 0 | 0.01 | max(2 %, 0.0001 pW) | o21ai_1 cell at mean of 8 when states: 0.0014791 vs 0.0014793 |
| ff_n40C_1v95 | extracted | clk_q_delay | cell_rise | 81 | 0 | 0.41 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 9.448 fF: 0.22773 vs 0.23249 |
| ff_n40C_1v95 | extracted | clk_q_delay | cell_fall | 81 | 0 | 0.49 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 37.79 fF: 0.25591 vs 0.26229 |
| ff_n40C_1v95 | extracted | clk_q_transition | rise_transition | 81 | 0 | 0.21 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.1447 ns, 29.55 fF: 0.059554 vs 0.058921 |
| ff_n40C_1v95 | extracted | clk_q_transition | fall_transition | 81 | 0 | 0.22 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.2137 ns, 9.448 fF: 0.025846 vs 0.02629 |
| ff_n40C_1v95 | extracted | clk_q_energy | rise_power | 81 | 0 | 0.05 | max(5 %, 1 fJ) | dfxtp_1 CLK->Q at 1.136 ns, 9.448 fF (CLK when D&!Q + Q): 0.065448 vs 0.06527 |
| ff_n40C_1v95 | extracted | clk_q_energy | fall_power | 81 | 0 | 0.19 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01321 ns, 37.79 fF (CLK when !D&Q + Q): -0.0034158 vs -0.0032279 |
| ff_n40C_1v95 | extracted | comb_delay | cell_rise | 540 | 0 | 0.15 | max(5 %, 2 ps) | inv_1 A->Y at 0.5894 ns, 22.58 fF, negative_unate, state no other inputs: 0.36615 vs 0.36895 |
| ff_n40C_1v95 | extracted | comb_delay | cell_fall | 540 | 0 | 0.61 | max(5 %, 2 ps) | nand2_1 B->Y at 0.9013 ns, 8.461 fF, negative_unate, state A=1: 0.027695 vs 0.02892 |
| ff_n40C_1v95 | extracted | comb_transition | rise_transition | 540 | 0 | 0.23 | max(5 %, 2 ps) | clkbuf_8 A->X at 1.163 ns, 120.3 fF, positive_unate, state no other inputs: 0.1254 vs 0.12397 |
| ff_n40C_1v95 | extracted | comb_transition | fall_transition | 540 | 0 | 0.16 | max(5 %, 2 ps) | nand2_1 A->Y at 0.3854 ns, 55.42 fF, negative_unate, state B=1: 0.25022 vs 0.24821 |
| ff_n40C_1v95 | extracted | comb_energy | rise_power | 432 | 0 | 0.16 | max(5 %, 1 fJ) | o21ai_1 A2->Y at 1.068 ns, 0.8687 fF, state A1=0,B1=1: 0.02117 vs 0.021336 |
| ff_n40C_1v95 | extracted | comb_energy | fall_power | 432 | 0 | 0.18 | max(5 %, 1 fJ) | mux2i_1 A1->Y at 1.068 ns, 0.8559 fF, worst of 2 states: A0=0,S=1: 0.0060908 vs 0.0062668 |
| ff_n40C_1v95 | extracted | comb_sense | timing_sense | 15 | 0 | 0.00 | one group without when per (related pin, output, sense) the function implies, none for a sense it does not | inv_1 A->Y at negative_unate: 1 group(s) for 1 state(s) (no other inputs): 1 vs 1 |
| ff_n40C_1v95 | extracted | clear_delay | cell_fall | 51 | 0 | 0.11 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.3212 ns, 24.01 fF: 0.28992 vs 0.29146 |
| ff_n40C_1v95 | extracted | clear_transition | fall_transition | 51 | 0 | 0.30 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.204 ns, 9.324 fF: 0.079738 vs 0.080944 |
| ff_n40C_1v95 | extracted | clear_energy | fall_power | 51 | 0 | 0.03 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.1066 ns, 9.448 fF (RESET_B when Q + Q): 0.015841 vs 0.015868 |
| ff_n40C_1v95 | extracted | hidden_energy | rise_power | 120 | 0 | 0.17 | max(5 %, 1 fJ) | dfxtp_4 CLK when !D&!Q at 0.988 ns: 0.02302 vs 0.022824 |
| ff_n40C_1v95 | extracted | hidden_energy | fall_power | 132 | 0 | 0.74 | max(5 %, 1 fJ) | dfxtp_4 CLK when D&Q at 0.1859 ns: 0.027231 vs 0.026257 |
| ff_n40C_1v95 | extracted | input_energy | rise_power | 360 | 0 | 0.20 | max(5 %, 1 fJ) | o21ai_1 B1 when !A1&!A2 at 1.351 ns: -0.0015697 vs -0.0013684 |
| ff_n40C_1v95 | extracted | input_energy | fall_power | 360 | 0 | 0.04 | max(5 %, 1 fJ) | mux2i_1 S when A0&A1 at 0.5862 ns: 0.020643 vs 0.020606 |
| ff_n40C_1v95 | extracted | input_states | when | 15 | 0 | 0.00 | one input-pin group per state the function leaves the output still in | nand2_1 pin A at when !B: 1 vs 1 |
| ff_n40C_1v95 | extracted | pin_capacitance | rise_capacitance | 19 | 0 | 0.02 | 5 % | clkbuf_8 pin A at slew=0.1225ns load=0.02431pF: 0.0043669 vs 0.0043623 |
| ff_n40C_1v95 | extracted | pin_capacitance | fall_capacitance | 19 | 0 | 0.02 | 5 % | dfxtp_1 pin CLK at slew=0.1225ns load=0.01039pF: 0.0018653 vs 0.0018673 |
| ff_n40C_1v95 | extracted | pin_capacitance | capacitance | 19 | 0 | 0.02 | 5 % | dfxtp_1 pin D at slew=0.1225ns load=0.01039pF: 0.0018191 vs 0.0018207 |
| ff_n40C_1v95 | extracted | setup_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): 0.067002 vs 0.052002 |
| ff_n40C_1v95 | extracted | setup_rising | fall_constraint | 39 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): 0.10723 vs 0.11223 |
| ff_n40C_1v95 | extracted | hold_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): -0.028426 vs -0.043426 |
| ff_n40C_1v95 | extracted | hold_rising | fall_constraint | 39 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): -0.22194 vs -0.21694 |
| ff_n40C_1v95 | extracted | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 1.04 ns, RESET_B 0.03684 ns (between entries): -0.1382 vs -0.1532 |
| ff_n40C_1v95 | extracted | removal_rising | rise_constraint | 13 | 2 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.1357 ns, RESET_B 0.7211 ns (between entries): 0.36518 vs 0.38018 |
| ff_n40C_1v95 | extracted | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.1357 ns (between entries): 0.2792 vs 0.2642 |
| ff_n40C_1v95 | extracted | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.03684 ns (between entries): 0.17148 vs 0.15648 |
| ff_n40C_1v95 | extracted | leakage | leakage_power | 56 | 1 | 2.63 | max(2 %, 0.0001 pW) | o21ai_1 when !A1&!A2&!B1 at DC, gmin 1e-18 S: 1.4478e-06 vs 1.7108e-06 |
| ff_n40C_1v95 | extracted | leakage | cell_leakage_power | 9 | 0 | 0.01 | max(2 %, 0.0001 pW) | o21ai_1 cell at mean of 8 when states: 0.0014374 vs 0.0014376 |
| ss_150C_1v60 | schematic | clk_q_delay | cell_rise | 81 | 0 | 0.51 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 3.54 ns, 8.014 fF: 0.94906 vs 0.97405 |
| ss_150C_1v60 | schematic | clk_q_delay | cell_fall | 81 | 0 | 0.57 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 3.54 ns, 8.014 fF: 0.85037 vs 0.8752 |
| ss_150C_1v60 | schematic | clk_q_transition | rise_transition | 81 | 0 | 0.22 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.2751 ns, 38.48 fF: 0.15577 vs 0.1541 |
| ss_150C_1v60 | schematic | clk_q_transition | fall_transition | 81 | 0 | 0.18 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01786 ns, 4.567 fF: 0.039033 vs 0.039392 |
| ss_150C_1v60 | schematic | clk_q_energy | rise_power | 81 | 0 | 0.06 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.0562 ns, 8.014 fF (CLK when RESET_B&D&!Q + Q): 0.024752 vs 0.024827 |
| ss_150C_1v60 | schematic | clk_q_energy | fall_power | 81 | 0 | 0.29 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.2751 ns, 38.48 fF (CLK when !D&Q + Q): -0.020125 vs -0.019839 |
| ss_150C_1v60 | schematic | comb_delay | cell_rise | 540 | 0 | 0.25 | max(5 %, 2 ps) | inv_1 A->Y at 2.658 ns, 11.26 fF, negative_unate, state no other inputs: 0.84327 vs 0.85416 |
| ss_150C_1v60 | schematic | comb_delay | cell_fall | 540 | 0 | 0.27 | max(5 %, 2 ps) | inv_1 A->Y at 2.658 ns, 11.26 fF, negative_unate, state no other inputs: 0.63539 vs 0.64407 |
| ss_150C_1v60 | schematic | comb_transition | rise_transition | 540 | 0 | 0.27 | max(5 %, 2 ps) | inv_1 A->Y at 0.262 ns, 9.798 fF, negative_unate, state no other inputs: 0.16195 vs 0.1598 |
| ss_150C_1v60 | schematic | comb_transition | fall_transition | 540 | 0 | 0.25 | max(5 %, 2 ps) | nand2_1 A->Y at 0.262 ns, 8.777 fF, negative_unate, state B=1: 0.15832 vs 0.15635 |
| ss_150C_1v60 | schematic | comb_energy | rise_power | 432 | 0 | 0.17 | max(5 %, 1 fJ) | o21ai_1 A1->Y at 0.3232 ns, 0.6593 fF, state A2=0,B1=1: 0.0092182 vs 0.0093871 |
| ss_150C_1v60 | schematic | comb_energy | fall_power | 432 | 0 | 0.14 | max(5 %, 1 fJ) | mux2i_1 S->Y at 0.03185 ns, 0.5825 fF, worst of 2 states: A0=1,A1=0: 0.012226 vs 0.012365 |
| ss_150C_1v60 | schematic | comb_sense | timing_sense | 15 | 0 | 0.00 | one group without when per (related pin, output, sense) the function implies, none for a sense it does not | inv_1 A->Y at negative_unate: 1 group(s) for 1 state(s) (no other inputs): 1 vs 1 |
| ss_150C_1v60 | schematic | clear_delay | cell_fall | 51 | 0 | 0.20 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 3.805 ns, 11.76 fF: 1.4973 vs 1.5123 |
| ss_150C_1v60 | schematic | clear_transition | fall_transition | 51 | 0 | 0.40 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.4282 ns, 0.5979 fF: 0.036234 vs 0.035436 |
| ss_150C_1v60 | schematic | clear_energy | fall_power | 51 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.03917 ns, 18.3 fF (RESET_B when Q + Q): -0.010008 vs -0.0099648 |
| ss_150C_1v60 | schematic | hidden_energy | rise_power | 120 | 0 | 0.05 | max(5 %, 1 fJ) | dfrtp_1 D when RESET_B&!CLK at 2.979 ns: 0.0069747 vs 0.0069281 |
| ss_150C_1v60 | schematic | hidden_energy | fall_power | 132 | 0 | 0.36 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 0.3753 ns: 0.0089919 vs 0.0086301 |
| ss_150C_1v60 | schematic | input_energy | rise_power | 360 | 0 | 0.19 | max(5 %, 1 fJ) | o21ai_1 B1 when !A1&!A2 at 2.02 ns: -0.0019021 vs -0.0017161 |
| ss_150C_1v60 | schematic | input_energy | fall_power | 360 | 0 | 0.10 | max(5 %, 1 fJ) | mux2i_1 S when A0&A1 at 0.01138 ns: 0.0097878 vs 0.0098868 |
| ss_150C_1v60 | schematic | input_states | when | 15 | 0 | 0.00 | one input-pin group per state the function leaves the output still in | nand2_1 pin A at when !B: 1 vs 1 |
| ss_150C_1v60 | schematic | pin_capacitance | rise_capacitance | 19 | 0 | 0.03 | 5 % | dfxtp_1 pin D at slew=0.2236ns load=0.01316pF: 0.0010653 vs 0.0010671 |
| ss_150C_1v60 | schematic | pin_capacitance | fall_capacitance | 19 | 0 | 0.04 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0019138 vs 0.0019176 |
| ss_150C_1v60 | schematic | pin_capacitance | capacitance | 19 | 0 | 0.02 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0019239 vs 0.001926 |
| ss_150C_1v60 | schematic | setup_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): 0.14725 vs 0.16225 |
| ss_150C_1v60 | schematic | setup_rising | fall_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): 1.0342 vs 1.0192 |
| ss_150C_1v60 | schematic | hold_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): -0.40539 vs -0.39039 |
| ss_150C_1v60 | schematic | hold_rising | fall_constraint | 39 | 7 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): -0.16076 vs -0.17576 |
| ss_150C_1v60 | schematic | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.097 vs 1.082 |
| ss_150C_1v60 | schematic | removal_rising | rise_constraint | 13 | 2 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.2019 vs 1.2169 |
| ss_150C_1v60 | schematic | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.063 ns (between entries): 0.28588 vs 0.27088 |
| ss_150C_1v60 | schematic | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.063 ns (between entries): 0.34394 vs 0.32894 |
| ss_150C_1v60 | schematic | leakage | leakage_power | 56 | 0 | 0.00 | max(2 %, 0.0001 pW) | o21ai_1 when !A1&!A2&!B1 at DC, gmin 1e-18 S: 0.0024369 vs 0.0024368 |
| ss_150C_1v60 | schematic | leakage | cell_leakage_power | 9 | 0 | 0.00 | max(2 %, 0.0001 pW) | clkbuf_8 cell at mean of 2 when states: 0.095769 vs 0.09577 |

Units: ns, pJ, pF, nW. For setup/hold the harness value is its own boundary (the smallest probe, in 5 ps steps, from which every later one passes).

## Numerics

Characterisation runs at reltol 1e-06, a max step of 1/20 of the input edge within 5-50 ps, sources and loads altered in place without `reset`. The study that chose them, every kit grid point against the harness, is in [numerics.md](numerics.md).

## Against the kit's shipped tables

Point for point on the kit's own grid (ASTEL's grids contain it), per arc class: combinational and CLK->Q apart, setup and hold apart. Bounds on the median |error|: delay and transition 25 % plain, 10 % extracted; internal energy 50 %; setup/hold and pin capacitance are reported (setup/hold values cross zero). Only corners the kit ships: tt_025C_1v80, ff_n40C_1v95; elsewhere no shipped table.

Every cell characterised, then the cells written (the gates leave out the rest: see 'Models left out').

| corner | netlist | arc class | points | median abs rel err | median signed | median abs | written: median abs rel err | bound |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | comb_delay | 1470 | 16.3 % | -16.0 % | 0.02948 | 16.3 % | 25 % |
| tt_025C_1v80 | schematic | comb_transition | 1470 | 15.8 % | -15.8 % | 0.01966 | 15.8 % | 25 % |
| tt_025C_1v80 | schematic | comb_energy | 1176 | 17.0 % | -1.6 % | 0.004297 | 17.0 % | 50 % |
| tt_025C_1v80 | schematic | input_energy | 210 | 17.1 % | -13.6 % | 0.0007008 | 17.1 % | 50 % |
| tt_025C_1v80 | schematic | clk_q_delay | 294 | 36.1 % | -36.1 % | 0.1508 | - | 25 % |
| tt_025C_1v80 | schematic | clk_q_transition | 294 | 24.2 % | -24.2 % | 0.01206 | - | 25 % |
| tt_025C_1v80 | schematic | clk_q_energy | 294 | 19.1 % | -19.1 % | 0.006163 | - | 50 % |
| tt_025C_1v80 | schematic | clear_delay | 49 | 22.7 % | -22.7 % | 0.08788 | - | 25 % |
| tt_025C_1v80 | schematic | clear_transition | 49 | 26.1 % | -26.1 % | 0.02459 | - | 25 % |
| tt_025C_1v80 | schematic | clear_energy | 49 | 30.7 % | -30.7 % | 0.008341 | - | 50 % |
| tt_025C_1v80 | schematic | hidden_energy | 273 | 54.0 % | -46.3 % | 0.008332 | - | 50 % |
| tt_025C_1v80 | schematic | setup_rising | 54 | 30.0 % | -3.0 % | 0.04004 | - | - |
| tt_025C_1v80 | schematic | hold_rising | 54 | 32.5 % | -7.9 % | 0.03925 | - | - |
| tt_025C_1v80 | schematic | recovery_rising | 9 | 83.0 % | +83.0 % | 0.2987 | - | - |
| tt_025C_1v80 | schematic | removal_rising | 9 | 28.4 % | -28.4 % | 0.1749 | - | - |
| tt_025C_1v80 | schematic | min_pulse_width | 21 | 0.0 % | +0.0 % | 1e-06 | - | - |
| tt_025C_1v80 | schematic | pin_capacitance | 38 | 18.4 % | -18.4 % | 0.0004531 | 15.5 % | - |
| tt_025C_1v80 | extracted | comb_delay | 1470 | 7.3 % | -3.4 % | 0.01282 | 7.3 % | 10 % |
| tt_025C_1v80 | extracted | comb_transition | 1470 | 6.4 % | -3.1 % | 0.00689 | 6.4 % | 10 % |
| tt_025C_1v80 | extracted | comb_energy | 1176 | 19.2 % | +4.2 % | 0.004156 | 19.2 % | 50 % |
| tt_025C_1v80 | extracted | input_energy | 210 | 5.2 % | -1.2 % | 0.0002214 | 5.2 % | 50 % |
| tt_025C_1v80 | extracted | clk_q_delay | 294 | 4.4 % | -3.5 % | 0.01649 | 3.8 % | 10 % |
| tt_025C_1v80 | extracted | clk_q_transition | 294 | 9.2 % | -7.8 % | 0.006242 | 3.9 % | 10 % |
| tt_025C_1v80 | extracted | clk_q_energy | 294 | 6.8 % | +6.8 % | 0.002628 | 10.0 % | 50 % |
| tt_025C_1v80 | extracted | clear_delay | 49 | 8.6 % | -8.6 % | 0.02291 | - | 10 % |
| tt_025C_1v80 | extracted | clear_transition | 49 | 13.2 % | -13.2 % | 0.01027 | - | 10 % |
| tt_025C_1v80 | extracted | clear_energy | 49 | 5.2 % | +5.2 % | 0.0003538 | - | 50 % |
| tt_025C_1v80 | extracted | hidden_energy | 273 | 9.3 % | +8.8 % | 0.001309 | 9.8 % | 50 % |
| tt_025C_1v80 | extracted | setup_rising | 54 | 14.5 % | +14.5 % | 0.01896 | - | - |
| tt_025C_1v80 | extracted | hold_rising | 54 | 9.3 % | -3.9 % | 0.01125 | - | - |
| tt_025C_1v80 | extracted | recovery_rising | 9 | 28.9 % | +28.9 % | 0.08711 | - | - |
| tt_025C_1v80 | extracted | removal_rising | 9 | 5.6 % | -5.6 % | 0.03584 | - | - |
| tt_025C_1v80 | extracted | min_pulse_width | 21 | 0.0 % | +0.0 % | 1e-06 | - | - |
| tt_025C_1v80 | extracted | pin_capacitance | 38 | 3.2 % | +3.2 % | 7.981e-05 | 2.5 % | - |
| ff_n40C_1v95 | schematic | comb_delay | 1470 | 13.9 % | -13.6 % | 0.02283 | 13.9 % | 25 % |
| ff_n40C_1v95 | schematic | comb_transition | 1470 | 15.3 % | -15.2 % | 0.01694 | 15.3 % | 25 % |
| ff_n40C_1v95 | schematic | comb_energy | 1176 | 15.0 % | -0.7 % | 0.004721 | 15.0 % | 50 % |
| ff_n40C_1v95 | schematic | input_energy | 210 | 17.0 % | -12.9 % | 0.0007962 | 17.0 % | 50 % |
| ff_n40C_1v95 | schematic | clk_q_delay | 294 | 38.4 % | -38.4 % | 0.1051 | - | 25 % |
| ff_n40C_1v95 | schematic | clk_q_transition | 294 | 23.3 % | -23.3 % | 0.0098 | - | 25 % |
| ff_n40C_1v95 | schematic | clk_q_energy | 294 | 17.3 % | -17.3 % | 0.006755 | - | 50 % |
| ff_n40C_1v95 | schematic | clear_delay | 49 | 21.3 % | -21.3 % | 0.06301 | - | 25 % |
| ff_n40C_1v95 | schematic | clear_transition | 49 | 23.5 % | -23.5 % | 0.01776 | - | 25 % |
| ff_n40C_1v95 | schematic | clear_energy | 49 | 29.2 % | -29.2 % | 0.008704 | - | 50 % |
| ff_n40C_1v95 | schematic | hidden_energy | 273 | 49.9 % | -37.9 % | 0.009315 | - | 50 % |
| ff_n40C_1v95 | schematic | setup_rising | 54 | 43.1 % | +3.5 % | 0.03394 | - | - |
| ff_n40C_1v95 | schematic | hold_rising | 54 | 28.5 % | -5.8 % | 0.02876 | - | - |
| ff_n40C_1v95 | schematic | recovery_rising | 9 | 213.8 % | +213.8 % | 0.2759 | - | - |
| ff_n40C_1v95 | schematic | removal_rising | 9 | 31.4 % | -31.4 % | 0.1209 | - | - |
| ff_n40C_1v95 | schematic | min_pulse_width | 21 | 0.0 % | +0.0 % | 1e-06 | - | - |
| ff_n40C_1v95 | schematic | pin_capacitance | 38 | 19.1 % | -19.1 % | 0.0004909 | 14.5 % | - |
| ff_n40C_1v95 | extracted | comb_delay | 1470 | 8.1 % | -4.3 % | 0.01135 | 8.2 % | 10 % |
| ff_n40C_1v95 | extracted | comb_transition | 1470 | 6.5 % | -5.6 % | 0.008035 | 6.6 % | 10 % |
| ff_n40C_1v95 | extracted | comb_energy | 1176 | 13.4 % | +4.0 % | 0.004846 | 10.6 % | 50 % |
| ff_n40C_1v95 | extracted | input_energy | 210 | 5.7 % | -1.2 % | 0.0002582 | 7.4 % | 50 % |
| ff_n40C_1v95 | extracted | clk_q_delay | 294 | 6.0 % | -6.0 % | 0.01612 | 5.7 % | 10 % |
| ff_n40C_1v95 | extracted | clk_q_transition | 294 | 8.5 % | -8.5 % | 0.004607 | 6.1 % | 10 % |
| ff_n40C_1v95 | extracted | clk_q_energy | 294 | 6.4 % | +6.4 % | 0.003222 | 8.4 % | 50 % |
| ff_n40C_1v95 | extracted | clear_delay | 49 | 9.2 % | -9.2 % | 0.02231 | - | 10 % |
| ff_n40C_1v95 | extracted | clear_transition | 49 | 11.3 % | -11.3 % | 0.007003 | - | 10 % |
| ff_n40C_1v95 | extracted | clear_energy | 49 | 3.7 % | +3.7 % | 0.00105 | - | 50 % |
| ff_n40C_1v95 | extracted | hidden_energy | 273 | 9.0 % | +7.8 % | 0.001496 | 9.7 % | 50 % |
| ff_n40C_1v95 | extracted | setup_rising | 54 | 19.5 % | +18.5 % | 0.01494 | - | - |
| ff_n40C_1v95 | extracted | hold_rising | 54 | 16.6 % | -4.3 % | 0.01153 | - | - |
| ff_n40C_1v95 | extracted | recovery_rising | 9 | 81.6 % | +81.6 % | 0.08673 | - | - |
| ff_n40C_1v95 | extracted | removal_rising | 9 | 7.7 % | -7.7 % | 0.02741 | - | - |
| ff_n40C_1v95 | extracted | min_pulse_width | 21 | 0.0 % | +0.0 % | 1e-06 | - | - |
| ff_n40C_1v95 | extracted | pin_capacitance | 38 | 4.3 % | +4.3 % | 9.993e-05 | 4.2 % | - |

Histograms (tt_025C_1v80 schematic): [comb_delay](hist_tt_025C_1v80_schematic_comb_delay.png), [comb_transition](hist_tt_025C_1v80_schematic_comb_transition.png), [comb_energy](hist_tt_025C_1v80_schematic_comb_energy.png), [input_energy](hist_tt_025C_1v80_schematic_input_energy.png), [clk_q_delay](hist_tt_025C_1v80_schematic_clk_q_delay.png), [clk_q_transition](hist_tt_025C_1v80_schematic_clk_q_transition.png), [clk_q_energy](hist_tt_025C_1v80_schematic_clk_q_energy.png), [clear_delay](hist_tt_025C_1v80_schematic_clear_delay.png), [clear_transition](hist_tt_025C_1v80_schematic_clear_transition.png), [clear_energy](hist_tt_025C_1v80_schematic_clear_energy.png), [hidden_energy](hist_tt_025C_1v80_schematic_hidden_energy.png), [setup_rising](hist_tt_025C_1v80_schematic_setup_rising.png), [hold_rising](hist_tt_025C_1v80_schematic_hold_rising.png), [recovery_rising](hist_tt_025C_1v80_schematic_recovery_rising.png), [removal_rising](hist_tt_025C_1v80_schematic_removal_rising.png), [min_pulse_width](hist_tt_025C_1v80_schematic_min_pulse_width.png), [pin_capacitance](hist_tt_025C_1v80_schematic_pin_capacitance.png)

Histograms (tt_025C_1v80 extracted): [comb_delay](hist_tt_025C_1v80_extracted_comb_delay.png), [comb_transition](hist_tt_025C_1v80_extracted_comb_transition.png), [comb_energy](hist_tt_025C_1v80_extracted_comb_energy.png), [input_energy](hist_tt_025C_1v80_extracted_input_energy.png), [clk_q_delay](hist_tt_025C_1v80_extracted_clk_q_delay.png), [clk_q_transition](hist_tt_025C_1v80_extracted_clk_q_transition.png), [clk_q_energy](hist_tt_025C_1v80_extracted_clk_q_energy.png), [clear_delay](hist_tt_025C_1v80_extracted_clear_delay.png), [clear_transition](hist_tt_025C_1v80_extracted_clear_transition.png), [clear_energy](hist_tt_025C_1v80_extracted_clear_energy.png), [hidden_energy](hist_tt_025C_1v80_extracted_hidden_energy.png), [setup_rising](hist_tt_025C_1v80_extracted_setup_rising.png), [hold_rising](hist_tt_025C_1v80_extracted_hold_rising.png), [recovery_rising](hist_tt_025C_1v80_extracted_recovery_rising.png), [removal_rising](hist_tt_025C_1v80_extracted_removal_rising.png), [min_pulse_width](hist_tt_025C_1v80_extracted_min_pulse_width.png), [pin_capacitance](hist_tt_025C_1v80_extracted_pin_capacitance.png)

Histograms (ff_n40C_1v95 schematic): [comb_delay](hist_ff_n40C_1v95_schematic_comb_delay.png), [comb_transition](hist_ff_n40C_1v95_schematic_comb_transition.png), [comb_energy](hist_ff_n40C_1v95_schematic_comb_energy.png), [input_energy](hist_ff_n40C_1v95_schematic_input_energy.png), [clk_q_delay](hist_ff_n40C_1v95_schematic_clk_q_delay.png), [clk_q_transition](hist_ff_n40C_1v95_schematic_clk_q_transition.png), [clk_q_energy](hist_ff_n40C_1v95_schematic_clk_q_energy.png), [clear_delay](hist_ff_n40C_1v95_schematic_clear_delay.png), [clear_transition](hist_ff_n40C_1v95_schematic_clear_transition.png), [clear_energy](hist_ff_n40C_1v95_schematic_clear_energy.png), [hidden_energy](hist_ff_n40C_1v95_schematic_hidden_energy.png), [setup_rising](hist_ff_n40C_1v95_schematic_setup_rising.png), [hold_rising](hist_ff_n40C_1v95_schematic_hold_rising.png), [recovery_rising](hist_ff_n40C_1v95_schematic_recovery_rising.png), [removal_rising](hist_ff_n40C_1v95_schematic_removal_rising.png), [min_pulse_width](hist_ff_n40C_1v95_schematic_min_pulse_width.png), [pin_capacitance](hist_ff_n40C_1v95_schematic_pin_capacitance.png)

Histograms (ff_n40C_1v95 extracted): [comb_delay](hist_ff_n40C_1v95_extracted_comb_delay.png), [comb_transition](hist_ff_n40C_1v95_extracted_comb_transition.png), [comb_energy](hist_ff_n40C_1v95_extracted_comb_energy.png), [input_energy](hist_ff_n40C_1v95_extracted_input_energy.png), [clk_q_delay](hist_ff_n40C_1v95_extracted_clk_q_delay.png), [clk_q_transition](hist_ff_n40C_1v95_extracted_clk_q_transition.png), [clk_q_energy](hist_ff_n40C_1v95_extracted_clk_q_energy.png), [clear_delay](hist_ff_n40C_1v95_extracted_clear_delay.png), [clear_transition](hist_ff_n40C_1v95_extracted_clear_transition.png), [clear_energy](hist_ff_n40C_1v95_extracted_clear_energy.png), [hidden_energy](hist_ff_n40C_1v95_extracted_hidden_energy.png), [setup_rising](hist_ff_n40C_1v95_extracted_setup_rising.png), [hold_rising](hist_ff_n40C_1v95_extracted_hold_rising.png), [recovery_rising](hist_ff_n40C_1v95_extracted_recovery_rising.png), [removal_rising](hist_ff_n40C_1v95_extracted_removal_rising.png), [min_pulse_width](hist_ff_n40C_1v95_extracted_min_pulse_width.png), [pin_capacitance](hist_ff_n40C_1v95_extracted_pin_capacitance.png)

The two energy accountings side by side, CLK->Q internal energy against the kit's (median |error| over the kit's grid): as written, in the kit's split (the clock's own share under CLK, the rest on Q), and as it would be with the whole edge on Q (Q's table plus ASTEL's CLK group for the state before the edge, same transition):

| corner | netlist | as written (kit's split) | whole edge on Q | points |
|---|---|---|---|---|
| tt_025C_1v80 | schematic | nan % | nan % | 0 |
| tt_025C_1v80 | extracted | 10.0 % | 95.5 % | 98 |
| ff_n40C_1v95 | schematic | nan % | nan % | 0 |
| ff_n40C_1v95 | extracted | 8.4 % | 87.0 % | 98 |

Internal energy follows the kit's accounting (supply energy of the edge less leakage and half C V^2 of the load on each edge); the other common split (rise E - C V^2, fall E) moves each edge by C V^2 / 2 and sums the same over a cycle. On a flop, as the kit does, an edge that switches Q books the input pin's own share (the same edge with Q already at its new value) under that pin and the rest on Q (clk_q_energy above; hidden power below).

Pin capacitance is defined as the charge the pin's source delivers over its linear ramp, over VDD, at the middle transition and load of the pin's delay table (other inputs sensitising; a flop's D with the clock low and settled; a clear at the middle of its clear arc's table, falling with Q high and rising with Q low).

## Combinational cells

Each input pin is characterised under every side-input state that sensitises it. A timing group per (related_pin, timing_sense), as the kit writes them, holds point by point the largest value over the states of its sense; the output's internal_power per related pin the largest over every sensitising state; an input pin's own internal_power one group per state in which its edges leave the output still (`when`). The harness (`astel/check/direct/timing.py`, `input_power.py`) runs every state itself, takes the largest, and checks that each sense the function implies has exactly one group.

Against the independent harness: worst |error| / tolerance (points, out of bound) per entry type; against the kit's tables (where it ships the corner): the cell's median |relative error| per class.

| corner | netlist | cell | delay | transition | energy | input-pin energy | pin cap | groups | kit: comb_delay | kit: comb_transition | kit: comb_energy | kit: input_energy |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | clkbuf_8 | 0.10 (72) | 0.20 (72) | 0.11 (72) | - | 0.04 (3) | 0.00 (1) | 17.9 % | 29.4 % | 14.8 % | - |
| tt_025C_1v80 | schematic | inv_1 | 0.62 (72) | 0.21 (72) | 0.03 (72) | - | 0.02 (3) | 0.00 (1) | 15.5 % | 13.6 % | 7.0 % | - |
| tt_025C_1v80 | schematic | mux2i_1 | 0.19 (288) | 0.14 (288) | 0.08 (216) | 0.10 (288) | 0.01 (9) | 0.00 (10) | 19.5 % | 16.4 % | 27.1 % | 38.6 % |
| tt_025C_1v80 | schematic | nand2_1 | 0.44 (144) | 0.18 (144) | 0.08 (144) | 0.09 (96) | 0.04 (6) | 0.00 (4) | 11.2 % | 10.9 % | 16.2 % | 11.9 % |
| tt_025C_1v80 | schematic | o21ai_1 | 0.40 (216) | 0.17 (216) | 0.12 (216) | 0.14 (336) | 0.03 (9) | 0.00 (10) | 14.3 % | 14.7 % | 9.9 % | 14.4 % |
| tt_025C_1v80 | schematic | xor2_1 | 0.19 (288) | 0.17 (288) | 0.08 (144) | - | 0.02 (6) | 0.00 (4) | 17.0 % | 16.8 % | 25.7 % | - |
| tt_025C_1v80 | extracted | clkbuf_8 | 0.08 (72) | 0.19 (72) | 0.09 (72) | - | 0.02 (3) | 0.00 (1) | 5.8 % | 15.4 % | 5.0 % | - |
| tt_025C_1v80 | extracted | inv_1 | 0.49 (72) | 0.20 (72) | 0.02 (72) | - | 0.01 (3) | 0.00 (1) | 14.7 % | 11.7 % | 1.4 % | - |
| tt_025C_1v80 | extracted | mux2i_1 | 0.14 (288) | 0.17 (288) | 0.26 (216) | 0.26 (288) | 0.04 (9) | 0.00 (10) | 8.5 % | 6.8 % | 52.5 % | 11.5 % |
| tt_025C_1v80 | extracted | nand2_1 | 0.31 (144) | 0.19 (144) | 0.11 (144) | 0.12 (96) | 0.01 (6) | 0.00 (4) | 8.9 % | 6.4 % | 28.5 % | 1.1 % |
| tt_025C_1v80 | extracted | o21ai_1 | 0.21 (216) | 0.17 (216) | 0.22 (216) | 0.26 (336) | 0.02 (9) | 0.00 (10) | 9.2 % | 7.4 % | 26.2 % | 5.0 % |
| tt_025C_1v80 | extracted | xor2_1 | 0.14 (288) | 0.17 (288) | 0.13 (144) | - | 0.02 (6) | 0.00 (4) | 2.3 % | 1.9 % | 11.1 % | - |
| ss_125C_1v60 | schematic | clkbuf_8 | 0.11 (72) | 0.25 (72) | 0.14 (72) | - | 0.04 (3) | 0.00 (1) | - | - | - | - |
| ss_125C_1v60 | schematic | inv_1 | 0.28 (72) | 0.28 (72) | 0.02 (72) | - | 0.02 (3) | 0.00 (1) | - | - | - | - |
| ss_125C_1v60 | schematic | mux2i_1 | 0.16 (288) | 0.19 (288) | 0.14 (216) | 0.13 (288) | 0.03 (9) | 0.00 (10) | - | - | - | - |
| ss_125C_1v60 | schematic | nand2_1 | 0.24 (144) | 0.26 (144) | 0.11 (144) | 0.11 (96) | 0.02 (6) | 0.00 (4) | - | - | - | - |
| ss_125C_1v60 | schematic | o21ai_1 | 0.20 (216) | 0.25 (216) | 0.16 (216) | 0.18 (336) | 0.03 (9) | 0.00 (10) | - | - | - | - |
| ss_125C_1v60 | schematic | xor2_1 | 0.17 (288) | 0.22 (288) | 0.14 (144) | - | 0.02 (6) | 0.00 (4) | - | - | - | - |
| ss_125C_1v60 | extracted | clkbuf_8 | 0.09 (72) | 0.23 (72) | 0.15 (72) | - | 0.02 (3) | 0.00 (1) | - | - | - | - |
| ss_125C_1v60 | extracted | inv_1 | 0.25 (72) | 0.26 (72) | 0.02 (72) | - | 0.02 (3) | 0.00 (1) | - | - | - | - |
| ss_125C_1v60 | extracted | mux2i_1 | 0.21 (288) | 0.48 (288) | 0.33 (216) | 0.35 (288) | 0.02 (9) | 0.00 (10) | - | - | - | - |
| ss_125C_1v60 | extracted | nand2_1 | 0.21 (144) | 0.25 (144) | 0.15 (144) | 0.17 (96) | 0.05 (6) | 0.00 (4) | - | - | - | - |
| ss_125C_1v60 | extracted | o21ai_1 | 0.17 (216) | 0.19 (216) | 0.35 (216) | 0.37 (336) | 0.04 (9) | 0.00 (10) | - | - | - | - |
| ss_125C_1v60 | extracted | xor2_1 | 0.20 (288) | 0.25 (288) | 0.27 (144) | - | 0.01 (6) | 0.00 (4) | - | - | - | - |
| ff_n40C_1v95 | schematic | clkbuf_8 | 0.16 (72) | 0.24 (72) | 0.23 (72) | - | 0.02 (3) | 0.00 (1) | 21.3 % | 29.1 % | 11.0 % | - |
| ff_n40C_1v95 | schematic | inv_1 | 0.65 (72) | 0.18 (72) | 0.10 (72) | - | 0.01 (3) | 0.00 (1) | 13.3 % | 10.8 % | 6.1 % | - |
| ff_n40C_1v95 | schematic | mux2i_1 | 0.38 (288) | 0.13 (288) | 0.05 (216) | 0.08 (288) | 0.02 (9) | 0.00 (10) | 16.0 % | 21.5 % | 25.7 % | 40.0 % |
| ff_n40C_1v95 | schematic | nand2_1 | 0.68 (144) | 0.19 (144) | 0.10 (144) | 0.07 (96) | 0.01 (6) | 0.00 (4) | 10.4 % | 9.3 % | 12.3 % | 12.4 % |
| ff_n40C_1v95 | schematic | o21ai_1 | 0.52 (216) | 0.16 (216) | 0.10 (216) | 0.11 (336) | 0.02 (9) | 0.00 (10) | 7.3 % | 9.3 % | 8.6 % | 14.8 % |
| ff_n40C_1v95 | schematic | xor2_1 | 0.41 (288) | 0.17 (288) | 0.05 (144) | - | 0.01 (6) | 0.00 (4) | 17.2 % | 17.7 % | 20.9 % | - |
| ff_n40C_1v95 | extracted | clkbuf_8 | 0.12 (72) | 0.23 (72) | 0.15 (72) | - | 0.02 (3) | 0.00 (1) | 8.5 % | 16.2 % | 4.9 % | - |
| ff_n40C_1v95 | extracted | inv_1 | 0.59 (72) | 0.19 (72) | 0.09 (72) | - | 0.01 (3) | 0.00 (1) | 13.1 % | 7.7 % | 1.3 % | - |
| ff_n40C_1v95 | extracted | mux2i_1 | 0.35 (288) | 0.14 (288) | 0.18 (216) | 0.20 (288) | 0.02 (9) | 0.00 (10) | 12.2 % | 9.2 % | 26.2 % | 17.4 % |
| ff_n40C_1v95 | extracted | nand2_1 | 0.61 (144) | 0.18 (144) | 0.09 (144) | 0.10 (96) | 0.02 (6) | 0.00 (4) | 9.0 % | 4.0 % | 20.3 % | 1.0 % |
| ff_n40C_1v95 | extracted | o21ai_1 | 0.47 (216) | 0.13 (216) | 0.16 (216) | 0.20 (336) | 0.02 (9) | 0.00 (10) | 7.8 % | 5.5 % | 19.3 % | 4.9 % |
| ff_n40C_1v95 | extracted | xor2_1 | 0.37 (288) | 0.16 (288) | 0.07 (144) | - | 0.01 (6) | 0.00 (4) | 4.6 % | 5.1 % | 10.0 % | - |
| ss_150C_1v60 | schematic | clkbuf_8 | 0.10 (72) | 0.24 (72) | 0.14 (72) | - | 0.02 (3) | 0.00 (1) | - | - | - | - |
| ss_150C_1v60 | schematic | inv_1 | 0.27 (72) | 0.27 (72) | 0.03 (72) | - | 0.02 (3) | 0.00 (1) | - | - | - | - |
| ss_150C_1v60 | schematic | mux2i_1 | 0.16 (288) | 0.17 (288) | 0.14 (216) | 0.13 (288) | 0.01 (9) | 0.00 (10) | - | - | - | - |
| ss_150C_1v60 | schematic | nand2_1 | 0.23 (144) | 0.25 (144) | 0.11 (144) | 0.11 (96) | 0.02 (6) | 0.00 (4) | - | - | - | - |
| ss_150C_1v60 | schematic | o21ai_1 | 0.20 (216) | 0.20 (216) | 0.17 (216) | 0.19 (336) | 0.02 (9) | 0.00 (10) | - | - | - | - |
| ss_150C_1v60 | schematic | xor2_1 | 0.17 (288) | 0.19 (288) | 0.14 (144) | - | 0.02 (6) | 0.00 (4) | - | - | - | - |

### What the largest over states hides

Per arc and group with more than one state: the widest gap between the largest and the smallest state at any grid point (relative to the largest), where, and which state is the largest there. Delay in ps, energy in fJ.

| corner | netlist | cell | arc | group | states | cell_rise | cell_fall | rise_power | fall_power |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | mux2i_1 | A0->Y | negative_unate | 2 | 65 ps (17 %) at 1.5 ns, 0.5 fF, largest A1&!S | 57.7 ps (267 %) at 1.5 ns, 0.5 fF, largest !A1&!S | - | - |
| tt_025C_1v80 | schematic | mux2i_1 | A0->Y | internal_power | 2 | - | - | 0.881 fJ (9 %) at 0.01232 ns, 0.5 fF, largest A1&!S | 1.86 fJ (334 %) at 0.05313 ns, 0.5 fF, largest !A1&!S |
| tt_025C_1v80 | schematic | mux2i_1 | A1->Y | negative_unate | 2 | 65 ps (17 %) at 1.5 ns, 0.5 fF, largest A0&S | 57.9 ps (268 %) at 1.5 ns, 0.5 fF, largest !A0&S | - | - |
| tt_025C_1v80 | schematic | mux2i_1 | A1->Y | internal_power | 2 | - | - | 0.752 fJ (8 %) at 0.01 ns, 0.5 fF, largest A0&S | 1.74 fJ (257 %) at 0.05313 ns, 0.5 fF, largest !A0&S |
| tt_025C_1v80 | schematic | mux2i_1 | S->Y | internal_power | 2 | - | - | 14.4 fJ (64 %) at 1.5 ns, 0.5 fF, largest !A0&A1 | 14.4 fJ (235 %) at 0.4286 ns, 5.86 fF, largest A0&!A1 |
| tt_025C_1v80 | schematic | o21ai_1 | B1->Y | negative_unate | 3 | 4.83 ps (2 %) at 1.5 ns, 0.5 fF, largest A1&!A2 | 91.5 ps (11 %) at 1.5 ns, 80.6 fF, largest A1&!A2 | - | - |
| tt_025C_1v80 | schematic | o21ai_1 | B1->Y | internal_power | 3 | - | - | 2.18 fJ (2 %) at 0.1859 ns, 80.6 fF, largest A1&!A2 | 1.63 fJ (593 %) at 0.04312 ns, 0.5 fF, largest A1&!A2 |
| tt_025C_1v80 | schematic | xor2_1 | A->X | internal_power | 2 | - | - | 12.8 fJ (87 %) at 0.2291 ns, 0.5 fF, largest B | 21.6 fJ (20 %) at 1.5 ns, 76.9 fF, largest !B |
| tt_025C_1v80 | schematic | xor2_1 | B->X | internal_power | 2 | - | - | 9.27 fJ (7 %) at 0.1225 ns, 76.9 fF, largest A | 18.9 fJ (18 %) at 1.5 ns, 76.9 fF, largest !A |
| tt_025C_1v80 | extracted | mux2i_1 | A0->Y | negative_unate | 2 | 91.5 ps (20 %) at 1.5 ns, 0.5 fF, largest A1&!S | 58.5 ps (112 %) at 1.5 ns, 0.5 fF, largest !A1&!S | - | - |
| tt_025C_1v80 | extracted | mux2i_1 | A0->Y | internal_power | 2 | - | - | 2.08 fJ (16 %) at 0.02305 ns, 0.5 fF, largest A1&!S | 1.92 fJ (272 %) at 0.06547 ns, 0.5 fF, largest !A1&!S |
| tt_025C_1v80 | extracted | mux2i_1 | A1->Y | negative_unate | 2 | 90.1 ps (20 %) at 1.5 ns, 0.5 fF, largest A0&S | 74.6 ps (108 %) at 1.5 ns, 0.5 fF, largest !A0&S | - | - |
| tt_025C_1v80 | extracted | mux2i_1 | A1->Y | internal_power | 2 | - | - | 1.59 fJ (12 %) at 0.01518 ns, 0.5 fF, largest A0&S | 3.24 fJ (3 %) at 0.0994 ns, 68.7 fF, largest !A0&S |
| tt_025C_1v80 | extracted | mux2i_1 | S->Y | internal_power | 2 | - | - | 16.2 fJ (58 %) at 1.5 ns, 0.5 fF, largest !A0&A1 | 16.7 fJ (93 %) at 0.4286 ns, 1.71 fF, largest A0&!A1 |
| tt_025C_1v80 | extracted | o21ai_1 | B1->Y | negative_unate | 3 | 3.43 ps (1 %) at 1.5 ns, 0.764 fF, largest A1&!A2 | 92.9 ps (11 %) at 1.5 ns, 80.6 fF, largest A1&!A2 | - | - |
| tt_025C_1v80 | extracted | o21ai_1 | B1->Y | internal_power | 3 | - | - | 2.2 fJ (2 %) at 0.1859 ns, 80.6 fF, largest A1&!A2 | 1.85 fJ (234 %) at 0.08067 ns, 0.5 fF, largest A1&!A2 |
| tt_025C_1v80 | extracted | xor2_1 | A->X | internal_power | 2 | - | - | 11.9 fJ (62 %) at 0.3479 ns, 0.761 fF, largest B | 24.9 fJ (25 %) at 1.5 ns, 76.9 fF, largest !B |
| tt_025C_1v80 | extracted | xor2_1 | B->X | internal_power | 2 | - | - | 8.33 fJ (6 %) at 0.1859 ns, 76.9 fF, largest A | 22.9 fJ (23 %) at 1.5 ns, 76.9 fF, largest !A |
| ss_125C_1v60 | schematic | mux2i_1 | A0->Y | negative_unate | 2 | 164 ps (22 %) at 5 ns, 0.5 fF, largest A1&!S | 204 ps (44 %) at 5 ns, 0.5 fF, largest !A1&!S | - | - |
| ss_125C_1v60 | schematic | mux2i_1 | A0->Y | internal_power | 2 | - | - | 0.456 fJ (6 %) at 0.0365 ns, 0.5 fF, largest A1&!S | 1.61 fJ (368 %) at 0.07937 ns, 0.5 fF, largest !A1&!S |
| ss_125C_1v60 | schematic | mux2i_1 | A1->Y | negative_unate | 2 | 164 ps (22 %) at 5 ns, 0.5 fF, largest A0&S | 204 ps (44 %) at 5 ns, 0.5 fF, largest !A0&S | - | - |
| ss_125C_1v60 | schematic | mux2i_1 | A1->Y | internal_power | 2 | - | - | 0.333 fJ (4 %) at 0.0365 ns, 0.5 fF, largest A0&S | 1.51 fJ (280 %) at 0.07937 ns, 0.5 fF, largest !A0&S |
| ss_125C_1v60 | schematic | mux2i_1 | S->Y | internal_power | 2 | - | - | 12.7 fJ (64 %) at 5 ns, 0.5 fF, largest !A0&A1 | 12 fJ (573 %) at 1.057 ns, 8.45 fF, largest A0&!A1 |
| ss_125C_1v60 | schematic | o21ai_1 | B1->Y | negative_unate | 3 | 19.7 ps (3 %) at 5 ns, 0.5 fF, largest A1&!A2 | 468 ps (26 %) at 0.01 ns, 166 fF, largest A1&!A2 | - | - |
| ss_125C_1v60 | schematic | o21ai_1 | B1->Y | internal_power | 3 | - | - | 1.82 fJ (1 %) at 1.37 ns, 166 fF, largest A1&!A2 | 1.39 fJ (1013 %) at 0.06126 ns, 0.5 fF, largest A1&!A2 |
| ss_125C_1v60 | schematic | xor2_1 | A->X | internal_power | 2 | - | - | 10.6 fJ (88 %) at 0.63 ns, 0.5 fF, largest B | 18.6 fJ (10 %) at 5 ns, 162 fF, largest !B |
| ss_125C_1v60 | schematic | xor2_1 | B->X | internal_power | 2 | - | - | 8.19 fJ (4 %) at 0.2897 ns, 162 fF, largest A | 16.3 fJ (9 %) at 5 ns, 162 fF, largest !A |
| ss_125C_1v60 | extracted | mux2i_1 | A0->Y | negative_unate | 2 | 235 ps (25 %) at 5 ns, 0.5 fF, largest A1&!S | 203 ps (36 %) at 5 ns, 0.5 fF, largest !A1&!S | - | - |
| ss_125C_1v60 | extracted | mux2i_1 | A0->Y | internal_power | 2 | - | - | 1.43 fJ (1 %) at 0.3753 ns, 143 fF, largest A1&!S | 1.71 fJ (1 %) at 2.299 ns, 143 fF, largest !A1&!S |
| ss_125C_1v60 | extracted | mux2i_1 | A1->Y | negative_unate | 2 | 231 ps (24 %) at 5 ns, 0.5 fF, largest A0&S | 256 ps (41 %) at 5 ns, 0.5 fF, largest !A0&S | - | - |
| ss_125C_1v60 | extracted | mux2i_1 | A1->Y | internal_power | 2 | - | - | 1.14 fJ (11 %) at 0.02817 ns, 0.5 fF, largest A0&S | 2.85 fJ (2 %) at 0.02175 ns, 143 fF, largest !A0&S |
| ss_125C_1v60 | extracted | mux2i_1 | S->Y | internal_power | 2 | - | - | 14 fJ (58 %) at 5 ns, 0.5 fF, largest !A0&A1 | 13.9 fJ (96 %) at 0.8162 ns, 2.06 fF, largest A0&!A1 |
| ss_125C_1v60 | extracted | o21ai_1 | B1->Y | negative_unate | 3 | 13.6 ps (2 %) at 5 ns, 0.5 fF, largest A1&!A2 | 472 ps (26 %) at 0.01 ns, 166 fF, largest A1&!A2 | - | - |
| ss_125C_1v60 | extracted | o21ai_1 | B1->Y | internal_power | 3 | - | - | 1.84 fJ (1 %) at 1.37 ns, 166 fF, largest A1&!A2 | 1.63 fJ (1 %) at 0.01 ns, 166 fF, largest A1&!A2 |
| ss_125C_1v60 | extracted | xor2_1 | A->X | internal_power | 2 | - | - | 9.76 fJ (62 %) at 0.8162 ns, 0.5 fF, largest B | 21.1 fJ (11 %) at 5 ns, 162 fF, largest !B |
| ss_125C_1v60 | extracted | xor2_1 | B->X | internal_power | 2 | - | - | 7.35 fJ (3 %) at 0.3753 ns, 162 fF, largest A | 19.5 fJ (10 %) at 5 ns, 162 fF, largest !A |
| ff_n40C_1v95 | schematic | mux2i_1 | A0->Y | negative_unate | 2 | 35.8 ps (10 %) at 1.5 ns, 0.5 fF, largest A1&!S | 19.1 ps (12 %) at 1.5 ns, 0.777 fF, largest !A1&!S | - | - |
| ff_n40C_1v95 | schematic | mux2i_1 | A0->Y | internal_power | 2 | - | - | 1.23 fJ (11 %) at 0.01 ns, 0.5 fF, largest A1&!S | 2.02 fJ (396 %) at 0.035 ns, 0.5 fF, largest !A1&!S |
| ff_n40C_1v95 | schematic | mux2i_1 | A1->Y | negative_unate | 2 | 35.9 ps (10 %) at 1.5 ns, 0.5 fF, largest A0&S | 19.1 ps (12 %) at 1.5 ns, 0.5 fF, largest !A0&S | - | - |
| ff_n40C_1v95 | schematic | mux2i_1 | A1->Y | internal_power | 2 | - | - | 1.07 fJ (10 %) at 0.01 ns, 0.5 fF, largest A0&S | 1.88 fJ (310 %) at 0.0284 ns, 0.5 fF, largest !A0&S |
| ff_n40C_1v95 | schematic | mux2i_1 | S->Y | internal_power | 2 | - | - | 21.6 fJ (51 %) at 1.5 ns, 0.5 fF, largest !A0&A1 | 16.1 fJ (573 %) at 0.1509 ns, 10.9 fF, largest A0&!A1 |
| ff_n40C_1v95 | schematic | o21ai_1 | B1->Y | negative_unate | 3 | 4.64 ps (2 %) at 1.5 ns, 0.5 fF, largest A1&!A2 | 66.6 ps (11 %) at 1.5 ns, 114 fF, largest A1&!A2 | - | - |
| ff_n40C_1v95 | schematic | o21ai_1 | B1->Y | internal_power | 3 | - | - | 2.5 fJ (1 %) at 0.0994 ns, 114 fF, largest A1&!A2 | 1.79 fJ (536 %) at 0.0284 ns, 0.5 fF, largest A1&!A2 |
| ff_n40C_1v95 | schematic | xor2_1 | A->X | internal_power | 2 | - | - | 14.4 fJ (85 %) at 0.08067 ns, 0.5 fF, largest B | 29.2 fJ (17 %) at 1.5 ns, 106 fF, largest !B |
| ff_n40C_1v95 | schematic | xor2_1 | B->X | internal_power | 2 | - | - | 10.1 fJ (5 %) at 0.05313 ns, 106 fF, largest A | 27.5 fJ (16 %) at 1.5 ns, 106 fF, largest !A |
| ff_n40C_1v95 | extracted | mux2i_1 | A0->Y | negative_unate | 2 | 52.9 ps (13 %) at 1.5 ns, 0.5 fF, largest A1&!S | 16.8 ps (66 %) at 0.6507 ns, 0.5 fF, largest !A1&!S | - | - |
| ff_n40C_1v95 | extracted | mux2i_1 | A0->Y | internal_power | 2 | - | - | 2.63 fJ (18 %) at 0.01 ns, 0.5 fF, largest A1&!S | 2.06 fJ (276 %) at 0.05313 ns, 0.5 fF, largest !A1&!S |
| ff_n40C_1v95 | extracted | mux2i_1 | A1->Y | negative_unate | 2 | 52 ps (13 %) at 1.5 ns, 0.5 fF, largest A0&S | 25.7 ps (21 %) at 1.5 ns, 1.21 fF, largest !A0&S | - | - |
| ff_n40C_1v95 | extracted | mux2i_1 | A1->Y | internal_power | 2 | - | - | 2.04 fJ (13 %) at 0.01 ns, 0.5 fF, largest A0&S | 3.66 fJ (2 %) at 0.2291 ns, 98.9 fF, largest !A0&S |
| ff_n40C_1v95 | extracted | mux2i_1 | S->Y | internal_power | 2 | - | - | 22.8 fJ (48 %) at 1.5 ns, 0.5 fF, largest !A0&A1 | 18.7 fJ (93 %) at 0.1859 ns, 1.88 fF, largest A0&!A1 |
| ff_n40C_1v95 | extracted | o21ai_1 | B1->Y | negative_unate | 3 | 3.39 ps (1 %) at 1.5 ns, 0.5 fF, largest A1&A2 | 67.4 ps (11 %) at 1.5 ns, 114 fF, largest A1&!A2 | - | - |
| ff_n40C_1v95 | extracted | o21ai_1 | B1->Y | internal_power | 3 | - | - | 2.53 fJ (1 %) at 0.1225 ns, 114 fF, largest A1&!A2 | 2.03 fJ (250 %) at 0.04312 ns, 0.5 fF, largest A1&!A2 |
| ff_n40C_1v95 | extracted | xor2_1 | A->X | internal_power | 2 | - | - | 13.4 fJ (63 %) at 0.1225 ns, 0.5 fF, largest B | 32.4 fJ (19 %) at 1.5 ns, 106 fF, largest !B |
| ff_n40C_1v95 | extracted | xor2_1 | B->X | internal_power | 2 | - | - | 9.16 fJ (4 %) at 0.08067 ns, 106 fF, largest A | 31.6 fJ (19 %) at 1.5 ns, 106 fF, largest !A |
| ss_150C_1v60 | schematic | mux2i_1 | A0->Y | negative_unate | 2 | 144 ps (23 %) at 5 ns, 0.5 fF, largest A1&!S | 195 ps (41 %) at 5 ns, 0.5 fF, largest !A1&!S | - | - |
| ss_150C_1v60 | schematic | mux2i_1 | A0->Y | internal_power | 2 | - | - | 0.406 fJ (5 %) at 0.02817 ns, 0.5 fF, largest A1&!S | 1.66 fJ (405 %) at 0.07937 ns, 0.5 fF, largest !A1&!S |
| ss_150C_1v60 | schematic | mux2i_1 | A1->Y | negative_unate | 2 | 143 ps (22 %) at 5 ns, 0.5 fF, largest A0&S | 196 ps (41 %) at 5 ns, 0.5 fF, largest !A0&S | - | - |
| ss_150C_1v60 | schematic | mux2i_1 | A1->Y | internal_power | 2 | - | - | 0.288 fJ (4 %) at 0.02817 ns, 0.5 fF, largest A0&S | 1.56 fJ (303 %) at 0.07937 ns, 0.5 fF, largest !A0&S |
| ss_150C_1v60 | schematic | mux2i_1 | S->Y | internal_power | 2 | - | - | 14.1 fJ (61 %) at 5 ns, 0.5 fF, largest !A0&A1 | 12.1 fJ (313 %) at 1.057 ns, 13.5 fF, largest A0&!A1 |
| ss_150C_1v60 | schematic | o21ai_1 | B1->Y | negative_unate | 3 | 24.9 ps (5 %) at 5 ns, 0.5 fF, largest A1&!A2 | 489 ps (26 %) at 0.01 ns, 166 fF, largest A1&!A2 | - | - |
| ss_150C_1v60 | schematic | o21ai_1 | B1->Y | internal_power | 3 | - | - | 1.9 fJ (1 %) at 1.057 ns, 166 fF, largest A1&!A2 | 1.44 fJ (953 %) at 0.07937 ns, 0.5 fF, largest A1&!A2 |
| ss_150C_1v60 | schematic | xor2_1 | A->X | internal_power | 2 | - | - | 10.8 fJ (88 %) at 0.4862 ns, 0.5 fF, largest B | 20 fJ (11 %) at 5 ns, 162 fF, largest !B |
| ss_150C_1v60 | schematic | xor2_1 | B->X | internal_power | 2 | - | - | 8.31 fJ (4 %) at 0.2897 ns, 162 fF, largest A | 17.7 fJ (9 %) at 5 ns, 162 fF, largest !A |

o21ai_1 A1->Y with its rise and fall swapped, a deliberate test bug patched into a copy of the project, is caught by value on its own arc; the tests' report of such bugs, in this folder, gives the value that caught it.

## Flops

Per flop, corner and netlist, against the independent harness: worst |error| / tolerance (points, out of bound) for CLK->Q and RESET_B->Q (delay, transition, energy at 4, 16, 64 x Cin(inv_1)), hidden power per `when` and pin capacitance; for each constraint, the table entries whose written value + 10 ps passes and - 10 ps fails, and the widest distance from the written value to the harness's own boundary.

| corner | netlist | flop | CLK->Q | RESET_B->Q | hidden power | pin cap | setup_rising | hold_rising | recovery_rising | removal_rising | min_pulse_width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | dfrtp_1 | 0.38 (162) | 0.18 (153) | 0.47 (108) | 0.04 (9) | 25/26, 15 ps | 25/26, 15 ps | 9/13, 15 ps | 11/13, 15 ps | 15/21, 15 ps |
| tt_025C_1v80 | schematic | dfxtp_1 | 0.40 (162) | - | 0.48 (72) | 0.03 (6) | 25/26, 15 ps | 25/26, 15 ps | - | - | 10/14, 15 ps |
| tt_025C_1v80 | schematic | dfxtp_4 | 0.42 (162) | - | 0.47 (72) | 0.03 (6) | 25/26, 15 ps | 25/26, 15 ps | - | - | 10/14, 15 ps |
| tt_025C_1v80 | extracted | dfrtp_1 | 0.26 (162) | 0.20 (153) | 0.66 (108) | 0.03 (9) | 24/26, 15 ps | 25/26, 15 ps | 9/13, 15 ps | 10/13, 15 ps | 15/21, 15 ps |
| tt_025C_1v80 | extracted | dfxtp_1 | 0.29 (162) | - | 0.72 (72) | 0.01 (6) | 24/26, 15 ps | 25/26, 15 ps | - | - | 10/14, 15 ps |
| tt_025C_1v80 | extracted | dfxtp_4 | 0.33 (162) | - | 0.76 (72) | 0.02 (6) | 24/26, 15 ps | 25/26, 15 ps | - | - | 10/14, 15 ps |
| ss_125C_1v60 | schematic | dfrtp_1 | 0.58 (162) | 0.34 (153) | 0.35 (108) | 0.06 (9) | 22/26, 15 ps | 21/26, 15 ps | 9/13, 15 ps | 11/13, 15 ps | 15/21, 15 ps |
| ss_125C_1v60 | schematic | dfxtp_1 | 0.60 (162) | - | 0.37 (72) | 0.02 (6) | 22/26, 15 ps | 21/26, 15 ps | - | - | 10/14, 15 ps |
| ss_125C_1v60 | schematic | dfxtp_4 | 0.56 (162) | - | 0.36 (72) | 0.04 (6) | 22/26, 15 ps | 23/26, 15 ps | - | - | 10/14, 15 ps |
| ss_125C_1v60 | extracted | dfrtp_1 | 0.45 (162) | 0.22 (153) | 0.69 (108) | 0.05 (9) | 21/26, 15 ps | 21/26, 15 ps | 9/13, 15 ps | 9/13, 15 ps | 15/21, 15 ps |
| ss_125C_1v60 | extracted | dfxtp_1 | 0.48 (162) | - | 0.72 (72) | 0.03 (6) | 21/26, 15 ps | 21/26, 15 ps | - | - | 10/14, 15 ps |
| ss_125C_1v60 | extracted | dfxtp_4 | 0.48 (162) | - | 0.70 (72) | 0.02 (6) | 21/26, 15 ps | 22/26, 15 ps | - | - | 10/14, 15 ps |
| ff_n40C_1v95 | schematic | dfrtp_1 | 0.71 (162) | 0.18 (153) | 0.63 (108) | 0.02 (9) | 23/26, 15 ps | 24/26, 15 ps | 9/13, 15 ps | 12/13, 15 ps | 15/21, 15 ps |
| ff_n40C_1v95 | schematic | dfxtp_1 | 0.80 (162) | - | 0.63 (72) | 0.03 (6) | 23/26, 15 ps | 25/26, 15 ps | - | - | 10/14, 15 ps |
| ff_n40C_1v95 | schematic | dfxtp_4 | 0.73 (162) | - | 0.63 (72) | 0.02 (6) | 23/26, 15 ps | 26/26, 10 ps | - | - | 10/14, 15 ps |
| ff_n40C_1v95 | extracted | dfrtp_1 | 0.39 (162) | 0.30 (153) | 0.64 (108) | 0.02 (9) | 25/26, 15 ps | 25/26, 15 ps | 9/13, 15 ps | 11/13, 15 ps | 15/21, 15 ps |
| ff_n40C_1v95 | extracted | dfxtp_1 | 0.43 (162) | - | 0.70 (72) | 0.02 (6) | 25/26, 15 ps | 25/26, 15 ps | - | - | 10/14, 15 ps |
| ff_n40C_1v95 | extracted | dfxtp_4 | 0.49 (162) | - | 0.74 (72) | 0.02 (6) | 25/26, 15 ps | 25/26, 15 ps | - | - | 10/14, 15 ps |
| ss_150C_1v60 | schematic | dfrtp_1 | 0.55 (162) | 0.40 (153) | 0.36 (108) | 0.04 (9) | 22/26, 15 ps | 21/26, 15 ps | 9/13, 15 ps | 11/13, 15 ps | 15/21, 15 ps |
| ss_150C_1v60 | schematic | dfxtp_1 | 0.57 (162) | - | 0.36 (72) | 0.03 (6) | 22/26, 15 ps | 22/26, 15 ps | - | - | 10/14, 15 ps |
| ss_150C_1v60 | schematic | dfxtp_4 | 0.53 (162) | - | 0.36 (72) | 0.03 (6) | 22/26, 15 ps | 22/26, 15 ps | - | - | 10/14, 15 ps |

Constraints by bisection (13 steps after a bracket check), one deck template for every kind (`astel/arcs/bisect.py`). Criteria: the kit's violation_delay_degrade_pct (10 %, written on each group): Q reaches 50 % of its new value by the check edge's 50 % point + 1.10 x the delay with the event far from its limit, and ends there (setup, hold, recovery, min_pulse_width); for removal, Q never crosses 50 % (the clock edge during the clear is not taken). min_pulse_width has a floor, the pin's full 0-100 % ramp (a narrower pulse never reaches the rail); the kit writes the same floor.

### Constraints beside the kit's tables

Median of ASTEL - kit over each table's entries (ps), per flop; the kit's tables at the corners it ships.

| corner | netlist | flop | setup_rising | hold_rising | recovery_rising | removal_rising | min_pulse_width |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | dfrtp_1 | +2 (18) | -13 (18) | +299 (9) | -175 (9) | +0 (9) |
| tt_025C_1v80 | schematic | dfxtp_1 | -2 (18) | -7 (18) | - | - | +0 (6) |
| tt_025C_1v80 | schematic | dfxtp_4 | -7 (18) | -11 (18) | - | - | +0 (6) |
| tt_025C_1v80 | extracted | dfrtp_1 | +20 (18) | -4 (18) | +87 (9) | -36 (9) | +0 (9) |
| tt_025C_1v80 | extracted | dfxtp_1 | +18 (18) | +1 (18) | - | - | +0 (6) |
| tt_025C_1v80 | extracted | dfxtp_4 | +13 (18) | -4 (18) | - | - | +0 (6) |
| ff_n40C_1v95 | schematic | dfrtp_1 | +8 (18) | -4 (18) | +276 (9) | -121 (9) | +0 (9) |
| ff_n40C_1v95 | schematic | dfxtp_1 | +8 (18) | -6 (18) | - | - | +0 (6) |
| ff_n40C_1v95 | schematic | dfxtp_4 | +6 (18) | -19 (18) | - | - | +0 (6) |
| ff_n40C_1v95 | extracted | dfrtp_1 | +16 (18) | -1 (18) | +87 (9) | -27 (9) | +0 (9) |
| ff_n40C_1v95 | extracted | dfxtp_1 | +15 (18) | -1 (18) | - | - | +0 (6) |
| ff_n40C_1v95 | extracted | dfxtp_4 | +13 (18) | -6 (18) | - | - | +0 (6) |

### Hidden power per `when`

Input-pin internal_power (fJ) at the middle transition of the grid: ASTEL's table, the harness's worst |error| / tolerance over its points for that group, and the kit's one group per pin (no `when`) where it ships the corner. The `when` gives the state; pins it does not name sit low.

| corner | netlist | flop | pin | when | rise | fall | harness worst | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | dfrtp_1 | CLK | RESET_B&!D&!Q | 6.50 | 10.75 | 0.05 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | schematic | dfrtp_1 | CLK | RESET_B&D&!Q | 6.18 | 18.84 | 0.39 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | schematic | dfrtp_1 | CLK | RESET_B&D&Q | 6.18 | 11.50 | 0.47 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | schematic | dfrtp_1 | CLK | RESET_B&!D&Q | 6.50 | 19.86 | 0.41 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | schematic | dfrtp_1 | D | RESET_B&!CLK | 8.09 | 10.52 | 0.04 (12) | -1.01 | 6.06 |
| tt_025C_1v80 | schematic | dfrtp_1 | D | RESET_B&CLK | -0.74 | 2.80 | 0.01 (12) | -1.01 | 6.06 |
| tt_025C_1v80 | schematic | dfrtp_1 | RESET_B | !Q | -3.04 | 3.04 | 0.02 (24) | -5.68 | 4.83 |
| tt_025C_1v80 | schematic | dfrtp_1 | RESET_B | Q | - | 3.04 | 0.01 (12) | -5.68 | 4.83 |
| tt_025C_1v80 | schematic | dfxtp_1 | CLK | !D&!Q | 6.48 | 10.74 | 0.05 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | schematic | dfxtp_1 | CLK | D&!Q | 6.20 | 18.49 | 0.05 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | schematic | dfxtp_1 | CLK | D&Q | 6.20 | 11.49 | 0.48 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | schematic | dfxtp_1 | CLK | !D&Q | 6.48 | 19.87 | 0.41 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | schematic | dfxtp_1 | D | !CLK | 7.73 | 10.44 | 0.05 (12) | -0.61 | 5.35 |
| tt_025C_1v80 | schematic | dfxtp_1 | D | CLK | -0.74 | 2.80 | 0.02 (12) | -0.61 | 5.35 |
| tt_025C_1v80 | schematic | dfxtp_4 | CLK | !D&!Q | 6.47 | 10.74 | 0.05 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | schematic | dfxtp_4 | CLK | D&!Q | 6.20 | 18.49 | 0.05 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | schematic | dfxtp_4 | CLK | D&Q | 6.20 | 11.49 | 0.47 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | schematic | dfxtp_4 | CLK | !D&Q | 6.47 | 19.87 | 0.40 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | schematic | dfxtp_4 | D | !CLK | 7.73 | 10.44 | 0.04 (12) | -0.16 | 4.72 |
| tt_025C_1v80 | schematic | dfxtp_4 | D | CLK | -0.74 | 2.80 | 0.02 (12) | -0.16 | 4.72 |
| tt_025C_1v80 | extracted | dfrtp_1 | CLK | RESET_B&!D&!Q | 17.09 | 25.95 | 0.07 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | extracted | dfrtp_1 | CLK | RESET_B&D&!Q | 16.60 | 39.63 | 0.32 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | extracted | dfrtp_1 | CLK | RESET_B&D&Q | 16.60 | 27.25 | 0.66 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | extracted | dfrtp_1 | CLK | RESET_B&!D&Q | 17.09 | 43.71 | 0.35 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | extracted | dfrtp_1 | D | RESET_B&!CLK | 13.34 | 19.24 | 0.05 (12) | -1.01 | 6.06 |
| tt_025C_1v80 | extracted | dfrtp_1 | D | RESET_B&CLK | -1.21 | 6.06 | 0.02 (12) | -1.01 | 6.06 |
| tt_025C_1v80 | extracted | dfrtp_1 | RESET_B | !Q | -6.13 | 6.14 | 0.02 (24) | -5.68 | 4.83 |
| tt_025C_1v80 | extracted | dfrtp_1 | RESET_B | Q | - | 6.14 | 0.02 (12) | -5.68 | 4.83 |
| tt_025C_1v80 | extracted | dfxtp_1 | CLK | !D&!Q | 18.87 | 23.10 | 0.07 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | extracted | dfxtp_1 | CLK | D&!Q | 17.56 | 36.96 | 0.45 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | extracted | dfxtp_1 | CLK | D&Q | 17.56 | 25.23 | 0.72 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | extracted | dfxtp_1 | CLK | !D&Q | 18.87 | 40.03 | 0.38 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | extracted | dfxtp_1 | D | !CLK | 13.39 | 17.33 | 0.04 (12) | -0.61 | 5.35 |
| tt_025C_1v80 | extracted | dfxtp_1 | D | CLK | -0.70 | 5.38 | 0.02 (12) | -0.61 | 5.35 |
| tt_025C_1v80 | extracted | dfxtp_4 | CLK | !D&!Q | 17.10 | 22.13 | 0.07 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | extracted | dfxtp_4 | CLK | D&!Q | 16.87 | 34.94 | 0.45 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | extracted | dfxtp_4 | CLK | D&Q | 16.87 | 23.16 | 0.76 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | extracted | dfxtp_4 | CLK | !D&Q | 17.10 | 38.61 | 0.39 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | extracted | dfxtp_4 | D | !CLK | 13.00 | 17.68 | 0.03 (12) | -0.16 | 4.72 |
| tt_025C_1v80 | extracted | dfxtp_4 | D | CLK | -0.22 | 4.75 | 0.02 (12) | -0.16 | 4.72 |
| ss_125C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&!D&!Q | 5.00 | 8.38 | 0.03 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&D&!Q | 4.82 | 14.69 | 0.03 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&D&Q | 4.82 | 8.92 | 0.35 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&!D&Q | 5.00 | 15.16 | 0.33 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | D | RESET_B&!CLK | 6.33 | 8.13 | 0.04 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | D | RESET_B&CLK | -0.60 | 2.15 | 0.02 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | RESET_B | !Q | -2.38 | 2.38 | 0.02 (24) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | RESET_B | Q | - | 2.38 | 0.02 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | CLK | !D&!Q | 5.00 | 8.38 | 0.04 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | CLK | D&!Q | 4.83 | 14.36 | 0.04 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | CLK | D&Q | 4.83 | 8.92 | 0.37 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | CLK | !D&Q | 5.00 | 15.12 | 0.03 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | D | !CLK | 6.00 | 8.09 | 0.02 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | D | CLK | -0.60 | 2.15 | 0.02 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | CLK | !D&!Q | 5.00 | 8.39 | 0.04 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | CLK | D&!Q | 4.83 | 14.36 | 0.04 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | CLK | D&Q | 4.83 | 8.91 | 0.36 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | CLK | !D&Q | 5.00 | 15.12 | 0.03 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | D | !CLK | 6.00 | 8.08 | 0.03 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | D | CLK | -0.60 | 2.15 | 0.01 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | CLK | RESET_B&!D&!Q | 13.71 | 20.60 | 0.07 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | CLK | RESET_B&D&!Q | 13.39 | 31.52 | 0.07 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | CLK | RESET_B&D&Q | 13.39 | 21.58 | 0.69 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | CLK | RESET_B&!D&Q | 13.71 | 33.94 | 0.04 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | D | RESET_B&!CLK | 10.76 | 15.30 | 0.06 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | D | RESET_B&CLK | -0.89 | 4.86 | 0.02 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | RESET_B | !Q | -4.82 | 4.82 | 0.01 (24) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | RESET_B | Q | - | 4.82 | 0.01 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | CLK | !D&!Q | 15.17 | 18.35 | 0.07 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | CLK | D&!Q | 14.16 | 29.38 | 0.46 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | CLK | D&Q | 14.16 | 19.97 | 0.72 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | CLK | !D&Q | 15.17 | 30.90 | 0.07 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | D | !CLK | 10.77 | 13.81 | 0.03 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | D | CLK | -0.49 | 4.34 | 0.02 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | CLK | !D&!Q | 13.72 | 17.59 | 0.06 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | CLK | D&!Q | 13.57 | 27.81 | 0.47 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | CLK | D&Q | 13.57 | 18.35 | 0.70 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | CLK | !D&Q | 13.72 | 29.86 | 0.06 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | D | !CLK | 10.46 | 14.06 | 0.03 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | D | CLK | -0.11 | 3.82 | 0.02 (12) | - | - |
| ff_n40C_1v95 | schematic | dfrtp_1 | CLK | RESET_B&!D&!Q | 7.87 | 12.96 | 0.13 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | schematic | dfrtp_1 | CLK | RESET_B&D&!Q | 7.48 | 22.61 | 0.11 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | schematic | dfrtp_1 | CLK | RESET_B&D&Q | 7.48 | 13.91 | 0.63 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | schematic | dfrtp_1 | CLK | RESET_B&!D&Q | 7.87 | 24.51 | 0.37 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | schematic | dfrtp_1 | D | RESET_B&!CLK | 9.71 | 12.81 | 0.13 (12) | -0.95 | 7.34 |
| ff_n40C_1v95 | schematic | dfrtp_1 | D | RESET_B&CLK | -0.56 | 3.61 | 0.04 (12) | -0.95 | 7.34 |
| ff_n40C_1v95 | schematic | dfrtp_1 | RESET_B | !Q | -3.60 | 3.61 | 0.00 (24) | -6.70 | 5.70 |
| ff_n40C_1v95 | schematic | dfrtp_1 | RESET_B | Q | - | 3.61 | 0.00 (12) | -6.70 | 5.70 |
| ff_n40C_1v95 | schematic | dfxtp_1 | CLK | !D&!Q | 7.87 | 12.96 | 0.15 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | schematic | dfxtp_1 | CLK | D&!Q | 7.49 | 22.25 | 0.12 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | schematic | dfxtp_1 | CLK | D&Q | 7.49 | 13.90 | 0.63 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | schematic | dfxtp_1 | CLK | !D&Q | 7.87 | 24.56 | 0.37 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | schematic | dfxtp_1 | D | !CLK | 9.34 | 12.69 | 0.14 (12) | -0.52 | 6.44 |
| ff_n40C_1v95 | schematic | dfxtp_1 | D | CLK | -0.56 | 3.61 | 0.04 (12) | -0.52 | 6.44 |
| ff_n40C_1v95 | schematic | dfxtp_4 | CLK | !D&!Q | 7.87 | 12.95 | 0.15 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | schematic | dfxtp_4 | CLK | D&!Q | 7.49 | 22.25 | 0.13 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | schematic | dfxtp_4 | CLK | D&Q | 7.49 | 13.89 | 0.63 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | schematic | dfxtp_4 | CLK | !D&Q | 7.87 | 24.56 | 0.37 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | schematic | dfxtp_4 | D | !CLK | 9.33 | 12.69 | 0.13 (12) | 0.02 | 5.68 |
| ff_n40C_1v95 | schematic | dfxtp_4 | D | CLK | -0.55 | 3.61 | 0.04 (12) | 0.02 | 5.68 |
| ff_n40C_1v95 | extracted | dfrtp_1 | CLK | RESET_B&!D&!Q | 19.66 | 30.33 | 0.17 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | extracted | dfrtp_1 | CLK | RESET_B&D&!Q | 19.07 | 46.27 | 0.11 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | extracted | dfrtp_1 | CLK | RESET_B&D&Q | 19.07 | 31.89 | 0.64 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | extracted | dfrtp_1 | CLK | RESET_B&!D&Q | 19.66 | 52.36 | 0.31 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | extracted | dfrtp_1 | D | RESET_B&!CLK | 15.43 | 22.54 | 0.16 (12) | -0.95 | 7.34 |
| ff_n40C_1v95 | extracted | dfrtp_1 | D | RESET_B&CLK | -1.33 | 7.23 | 0.07 (12) | -0.95 | 7.34 |
| ff_n40C_1v95 | extracted | dfrtp_1 | RESET_B | !Q | -7.23 | 7.23 | 0.01 (24) | -6.70 | 5.70 |
| ff_n40C_1v95 | extracted | dfrtp_1 | RESET_B | Q | - | 7.23 | 0.01 (12) | -6.70 | 5.70 |
| ff_n40C_1v95 | extracted | dfxtp_1 | CLK | !D&!Q | 21.75 | 27.01 | 0.16 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | extracted | dfxtp_1 | CLK | D&!Q | 20.19 | 43.18 | 0.15 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | extracted | dfxtp_1 | CLK | D&Q | 20.19 | 29.51 | 0.70 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | extracted | dfxtp_1 | CLK | !D&Q | 21.75 | 48.13 | 0.34 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | extracted | dfxtp_1 | D | !CLK | 15.55 | 20.31 | 0.15 (12) | -0.52 | 6.44 |
| ff_n40C_1v95 | extracted | dfxtp_1 | D | CLK | -0.71 | 6.40 | 0.07 (12) | -0.52 | 6.44 |
| ff_n40C_1v95 | extracted | dfxtp_4 | CLK | !D&!Q | 19.75 | 25.87 | 0.17 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | extracted | dfxtp_4 | CLK | D&!Q | 19.46 | 40.80 | 0.15 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | extracted | dfxtp_4 | CLK | D&Q | 19.46 | 27.12 | 0.74 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | extracted | dfxtp_4 | CLK | !D&Q | 19.75 | 46.41 | 0.35 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | extracted | dfxtp_4 | D | !CLK | 15.08 | 20.76 | 0.14 (12) | 0.02 | 5.68 |
| ff_n40C_1v95 | extracted | dfxtp_4 | D | CLK | -0.15 | 5.70 | 0.07 (12) | 0.02 | 5.68 |
| ss_150C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&!D&!Q | 5.03 | 8.46 | 0.04 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&D&!Q | 4.85 | 14.81 | 0.04 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&D&Q | 4.85 | 9.00 | 0.36 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&!D&Q | 5.03 | 15.34 | 0.32 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | D | RESET_B&!CLK | 6.39 | 8.26 | 0.05 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | D | RESET_B&CLK | -0.60 | 2.19 | 0.02 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | RESET_B | !Q | -2.42 | 2.42 | 0.03 (24) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | RESET_B | Q | - | 2.42 | 0.03 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | CLK | !D&!Q | 5.05 | 8.47 | 0.04 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | CLK | D&!Q | 4.86 | 14.48 | 0.34 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | CLK | D&Q | 4.86 | 9.00 | 0.36 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | CLK | !D&Q | 5.05 | 15.29 | 0.32 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | D | !CLK | 6.05 | 8.21 | 0.02 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | D | CLK | -0.60 | 2.18 | 0.01 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | CLK | !D&!Q | 5.05 | 8.47 | 0.04 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | CLK | D&!Q | 4.86 | 14.48 | 0.34 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | CLK | D&Q | 4.86 | 8.99 | 0.36 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | CLK | !D&Q | 5.05 | 15.29 | 0.33 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | D | !CLK | 6.06 | 8.21 | 0.02 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | D | CLK | -0.60 | 2.19 | 0.01 (12) | - | - |

The kit's split: a rising clock edge that switches Q books the clock's own share under CLK (rise_power of the `when` D != Q: the D = Q edge with the same D) and the rest on Q (CLK->Q rise_power and fall_power); the clear's fall with Q high books the clear's fall with Q low under RESET_B (`when` Q) and the rest on Q (RESET_B->Q fall_power). The kit writes one CLK group (no `when`).

## OpenSTA report_power: ASTEL's library beside the kit's

The all-cells design (`tests/cases/all_cells.v`, with its async-reset flop) mapped by Yosys onto ASTEL's library, the same netlist and SDC timed and powered by OpenSTA (`astel/check/power.py`) with each library. Each flop's internal power is then rebuilt group by group from the Liberty tables at the calculator's slews and loads and OpenSTA's activities, and must sum to report_power's own figure (it does, to 1e-4), so the difference between the libraries is read group by group.

### tt_025C_1v80 schematic

report_power on the design without flops.

Design all_cells_mapped.v, constraints all_cells.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 0 | 0 | 0 |
| Sequential | switching | 0 | 0 | 0 |
| Sequential | leakage | 0 | 0 | 0 |
| Sequential | total | 0 | 0 | 0 |
| Combinational | internal | 8.596 | 10.48 | -1.887 |
| Combinational | switching | 11.4 | 11.48 | -0.08588 |
| Combinational | leakage | 5.231e-05 | 5.831e-05 | -6.006e-06 |
| Combinational | total | 19.99 | 21.96 | -1.973 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 8.596 | 10.48 | -1.887 |
| Total | switching | 11.4 | 11.48 | -0.08588 |
| Total | leakage | 5.231e-05 | 5.831e-05 | -6.006e-06 |
| Total | total | 19.99 | 21.96 | -1.973 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| **all** |  | **all groups** | 0 | 0 | 0 |

Rebuild against report_power: every instance reconciled.

### tt_025C_1v80 extracted

report_power on the design with q4 a plain flop (no dfrtp_1 written).

Design all_cells_mapped.v, constraints all_cells.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 56.42 | 45.14 | 11.28 |
| Sequential | switching | 1.534 | 1.525 | 0.009691 |
| Sequential | leakage | 6.948e-05 | 4.192e-05 | 2.756e-05 |
| Sequential | total | 57.95 | 46.67 | 11.29 |
| Combinational | internal | 5.624 | 5.034 | 0.59 |
| Combinational | switching | 23.5 | 23.45 | 0.05342 |
| Combinational | leakage | 1.681e-05 | 4.56e-05 | -2.879e-05 |
| Combinational | total | 29.12 | 28.48 | 0.6434 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 62.04 | 50.17 | 11.87 |
| Total | switching | 25.03 | 24.97 | 0.06311 |
| Total | leakage | 8.629e-05 | 8.752e-05 | -1.229e-06 |
| Total | total | 87.07 | 75.15 | 11.93 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| _13_ | dfxtp_1 (Q=q4) | CLK | 9.673 | 7.96 | 1.713 |
| _13_ | dfxtp_1 (Q=q4) | CLK->Q | 0.8534 | 0.7573 | 0.09618 |
| _13_ | dfxtp_1 (Q=q4) | D | 0.3595 | 0.09458 | 0.265 |
| _13_ | dfxtp_1 (Q=q4) | **all groups** | 10.89 | 8.812 | 2.074 |
| _14_ | dfxtp_1 (Q=q0) | CLK | 9.673 | 7.96 | 1.713 |
| _14_ | dfxtp_1 (Q=q0) | CLK->Q | 0.8585 | 0.7713 | 0.08719 |
| _14_ | dfxtp_1 (Q=q0) | D | 0.3587 | 0.09409 | 0.2646 |
| _14_ | dfxtp_1 (Q=q0) | **all groups** | 10.89 | 8.825 | 2.065 |
| _15_ | dfxtp_1 (Q=q1) | CLK | 9.922 | 7.96 | 1.962 |
| _15_ | dfxtp_1 (Q=q1) | CLK->Q | 1.067 | 0.9468 | 0.1205 |
| _15_ | dfxtp_1 (Q=q1) | D | 0.4483 | 0.1176 | 0.3307 |
| _15_ | dfxtp_1 (Q=q1) | **all groups** | 11.44 | 9.024 | 2.413 |
| _16_ | dfxtp_1 (Q=q2) | CLK | 9.629 | 7.96 | 1.669 |
| _16_ | dfxtp_1 (Q=q2) | CLK->Q | 1.067 | 0.9466 | 0.1202 |
| _16_ | dfxtp_1 (Q=q2) | D | 0.4484 | 0.1176 | 0.3307 |
| _16_ | dfxtp_1 (Q=q2) | **all groups** | 11.14 | 9.024 | 2.12 |
| _17_ | dfxtp_1 (Q=q3) | CLK | 9.971 | 7.96 | 2.012 |
| _17_ | dfxtp_1 (Q=q3) | CLK->Q | 1.47 | 1.327 | 0.1427 |
| _17_ | dfxtp_1 (Q=q3) | D | 0.618 | 0.1682 | 0.4498 |
| _17_ | dfxtp_1 (Q=q3) | **all groups** | 12.06 | 9.455 | 2.604 |
| **all** |  | CLK | 48.87 | 39.8 | 9.068 |
| **all** |  | CLK->Q | 5.316 | 4.749 | 0.5668 |
| **all** |  | D | 2.233 | 0.5921 | 1.641 |
| **all** |  | **all groups** | 56.42 | 45.14 | 11.28 |

Rebuild against report_power: every instance reconciled.

### ff_n40C_1v95 schematic

report_power on the design without flops.

Design all_cells_mapped.v, constraints all_cells.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 0 | 0 | 0 |
| Sequential | switching | 0 | 0 | 0 |
| Sequential | leakage | 0 | 0 | 0 |
| Sequential | total | 0 | 0 | 0 |
| Combinational | internal | 10.35 | 12.25 | -1.897 |
| Combinational | switching | 13.46 | 13.56 | -0.09238 |
| Combinational | leakage | 0.0001807 | 0.0002108 | -3.003e-05 |
| Combinational | total | 23.81 | 25.8 | -1.989 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 10.35 | 12.25 | -1.897 |
| Total | switching | 13.46 | 13.56 | -0.09238 |
| Total | leakage | 0.0001807 | 0.0002108 | -3.003e-05 |
| Total | total | 23.81 | 25.8 | -1.989 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| **all** |  | **all groups** | 0 | 0 | 0 |

Rebuild against report_power: every instance reconciled.

### ff_n40C_1v95 extracted

report_power on the design with q4 a plain flop (no dfrtp_1 written).

Design all_cells_mapped.v, constraints all_cells.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 65.66 | 52.29 | 13.37 |
| Sequential | switching | 1.881 | 1.803 | 0.07831 |
| Sequential | leakage | 0.0002677 | 7.251e-05 | 0.0001951 |
| Sequential | total | 67.54 | 54.09 | 13.45 |
| Combinational | internal | 6.324 | 5.66 | 0.6641 |
| Combinational | switching | 27.99 | 27.89 | 0.1048 |
| Combinational | leakage | 5.742e-05 | 6.703e-05 | -9.607e-06 |
| Combinational | total | 34.31 | 33.55 | 0.7689 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 71.98 | 57.95 | 14.04 |
| Total | switching | 29.87 | 29.69 | 0.1831 |
| Total | leakage | 0.0003251 | 0.0001395 | 0.0001855 |
| Total | total | 101.9 | 87.64 | 14.22 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| _13_ | dfxtp_1 (Q=q4) | CLK | 11.27 | 9.259 | 2.01 |
| _13_ | dfxtp_1 (Q=q4) | CLK->Q | 0.9819 | 0.8479 | 0.134 |
| _13_ | dfxtp_1 (Q=q4) | D | 0.4168 | 0.1071 | 0.3097 |
| _13_ | dfxtp_1 (Q=q4) | **all groups** | 12.67 | 10.21 | 2.454 |
| _14_ | dfxtp_1 (Q=q0) | CLK | 11.27 | 9.259 | 2.01 |
| _14_ | dfxtp_1 (Q=q0) | CLK->Q | 0.9868 | 0.8673 | 0.1195 |
| _14_ | dfxtp_1 (Q=q0) | D | 0.4156 | 0.1066 | 0.3091 |
| _14_ | dfxtp_1 (Q=q0) | **all groups** | 12.67 | 10.23 | 2.439 |
| _15_ | dfxtp_1 (Q=q1) | CLK | 11.57 | 9.259 | 2.313 |
| _15_ | dfxtp_1 (Q=q1) | CLK->Q | 1.228 | 1.06 | 0.1676 |
| _15_ | dfxtp_1 (Q=q1) | D | 0.5197 | 0.1333 | 0.3864 |
| _15_ | dfxtp_1 (Q=q1) | **all groups** | 13.32 | 10.45 | 2.867 |
| _16_ | dfxtp_1 (Q=q2) | CLK | 11.22 | 9.259 | 1.957 |
| _16_ | dfxtp_1 (Q=q2) | CLK->Q | 1.227 | 1.06 | 0.1675 |
| _16_ | dfxtp_1 (Q=q2) | D | 0.5198 | 0.1334 | 0.3863 |
| _16_ | dfxtp_1 (Q=q2) | **all groups** | 12.96 | 10.45 | 2.511 |
| _17_ | dfxtp_1 (Q=q3) | CLK | 11.63 | 9.259 | 2.374 |
| _17_ | dfxtp_1 (Q=q3) | CLK->Q | 1.687 | 1.489 | 0.1989 |
| _17_ | dfxtp_1 (Q=q3) | D | 0.7148 | 0.1866 | 0.5282 |
| _17_ | dfxtp_1 (Q=q3) | **all groups** | 14.04 | 10.93 | 3.101 |
| **all** |  | CLK | 56.96 | 46.3 | 10.66 |
| **all** |  | CLK->Q | 6.111 | 5.324 | 0.7875 |
| **all** |  | D | 2.587 | 0.6669 | 1.92 |
| **all** |  | **all groups** | 65.66 | 52.29 | 13.37 |

Rebuild against report_power: every instance reconciled.

## Leakage per state

DC operating points (gmin 1e-18 S; the flop's stored state set from a loading transient), every supply counted. ASTEL, the harness and the kit's shipped table where the kit ships the corner.

### tt_025C_1v80 schematic

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 12.17 | 12.17 | 6.866 | 1.77 |
| clkbuf_8 | A | 3.585 | 3.585 | 7.514 | 0.477 |
| clkbuf_8 | cell_leakage_power | 7.878 | 7.879 | 7.19 | 1.1 |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 13.71 | 13.71 | 13.76 | 0.996 |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 13.74 | 13.74 | 14.13 | 0.972 |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 16.97 | 16.97 | 7.257 | 2.34 |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 17.84 | 17.84 | 14.08 | 1.27 |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 17.86 | 17.86 | 14.25 | 1.25 |
| dfrtp_1 | !CLK&D&RESET_B&Q | 20.88 | 20.88 | 5.715 | 3.65 |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 8.926 | 8.927 | 13.61 | 0.656 |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 8.98 | 8.981 | 14.41 | 0.623 |
| dfrtp_1 | CLK&!D&RESET_B&Q | 16.78 | 16.78 | 6.513 | 2.58 |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 18.16 | 18.16 | 14.66 | 1.24 |
| dfrtp_1 | CLK&D&RESET_B&!Q | 18.22 | 18.22 | 15.46 | 1.18 |
| dfrtp_1 | CLK&D&RESET_B&Q | 25.81 | 25.81 | 5.965 | 4.33 |
| dfrtp_1 | cell_leakage_power | 16.49 | 16.49 | 11.65 | 1.42 |
| dfxtp_1 | !CLK&!D&!Q | 13.34 | 13.34 | 8.052 | 1.66 |
| dfxtp_1 | !CLK&!D&Q | 8.687 | 8.687 | 8.397 | 1.03 |
| dfxtp_1 | !CLK&D&!Q | 17.98 | 17.98 | 9.23 | 1.95 |
| dfxtp_1 | !CLK&D&Q | 13.13 | 13.13 | 8.149 | 1.61 |
| dfxtp_1 | CLK&!D&!Q | 8.578 | 8.578 | 8.047 | 1.07 |
| dfxtp_1 | CLK&!D&Q | 8.854 | 8.854 | 8.468 | 1.05 |
| dfxtp_1 | CLK&D&!Q | 17.81 | 17.81 | 9.126 | 1.95 |
| dfxtp_1 | CLK&D&Q | 17.89 | 17.89 | 8.041 | 2.22 |
| dfxtp_1 | cell_leakage_power | 13.28 | 13.28 | 8.439 | 1.57 |
| dfxtp_4 | !CLK&!D&!Q | 17.85 | 17.85 | 8.846 | 2.02 |
| dfxtp_4 | !CLK&!D&Q | 9.282 | 9.283 | 8.284 | 1.12 |
| dfxtp_4 | !CLK&D&!Q | 22.49 | 22.49 | 10.03 | 2.24 |
| dfxtp_4 | !CLK&D&Q | 13.72 | 13.72 | 8.041 | 1.71 |
| dfxtp_4 | CLK&!D&!Q | 13.09 | 13.09 | 8.879 | 1.47 |
| dfxtp_4 | CLK&!D&Q | 9.448 | 9.449 | 8.329 | 1.13 |
| dfxtp_4 | CLK&D&!Q | 22.32 | 22.32 | 9.938 | 2.25 |
| dfxtp_4 | CLK&D&Q | 18.48 | 18.48 | 7.921 | 2.33 |
| dfxtp_4 | cell_leakage_power | 15.84 | 15.84 | 8.783 | 1.8 |
| inv_1 | !A | 0.198 | 0.198 | 0.1958 | 1.01 |
| inv_1 | A | 1.503 | 1.504 | 10.46 | 0.144 |
| inv_1 | cell_leakage_power | 0.8507 | 0.8508 | 5.327 | 0.16 |
| mux2i_1 | !A0&!A1&!S | 0.4516 | 0.4517 | 0.5004 | 0.902 |
| mux2i_1 | !A0&!A1&S | 1.757 | 1.757 | 9.401 | 0.187 |
| mux2i_1 | !A0&A1&!S | 0.5863 | 0.5861 | 0.6906 | 0.849 |
| mux2i_1 | !A0&A1&S | 3.186 | 3.186 | 11.52 | 0.277 |
| mux2i_1 | A0&!A1&!S | 1.881 | 1.88 | 2.869 | 0.655 |
| mux2i_1 | A0&!A1&S | 1.892 | 1.892 | 9.591 | 0.197 |
| mux2i_1 | A0&A1&!S | 3.157 | 3.157 | 2.412 | 1.31 |
| mux2i_1 | A0&A1&S | 4.462 | 4.462 | 10.14 | 0.44 |
| mux2i_1 | cell_leakage_power | 2.172 | 2.172 | 5.891 | 0.369 |
| nand2_1 | !A&!B | 0.05571 | 0.05563 | 0.03006 | 1.85 |
| nand2_1 | !A&B | 0.1981 | 0.1981 | 0.2796 | 0.708 |
| nand2_1 | A&!B | 0.1901 | 0.19 | 0.2199 | 0.864 |
| nand2_1 | A&B | 3.007 | 3.007 | 7.942 | 0.379 |
| nand2_1 | cell_leakage_power | 0.8627 | 0.8627 | 2.118 | 0.407 |
| o21ai_1 | !A1&!A2&!B1 | 0.07201 | 0.07218 | 0.05897 | 1.22 |
| o21ai_1 | !A1&!A2&B1 | 0.3395 | 0.3395 | 0.5413 | 0.627 |
| o21ai_1 | !A1&A2&!B1 | 0.198 | 0.1981 | 0.3116 | 0.635 |
| o21ai_1 | !A1&A2&B1 | 1.612 | 1.612 | 2.84 | 0.568 |
| o21ai_1 | A1&!A2&!B1 | 0.198 | 0.1981 | 0.3116 | 0.635 |
| o21ai_1 | A1&!A2&B1 | 0.2871 | 0.2872 | 2.932 | 0.0979 |
| o21ai_1 | A1&A2&!B1 | 0.1981 | 0.1981 | 0.3116 | 0.636 |
| o21ai_1 | A1&A2&B1 | 1.564 | 1.564 | 1.067 | 1.47 |
| o21ai_1 | cell_leakage_power | 0.5585 | 0.5586 | 1.047 | 0.534 |
| xor2_1 | !A&!B | 1.9 | 1.9 | 9.526 | 0.199 |
| xor2_1 | !A&B | 1.892 | 1.891 | 3.39 | 0.558 |
| xor2_1 | A&!B | 0.5751 | 0.5748 | 1.623 | 0.354 |
| xor2_1 | A&B | 1.753 | 1.753 | 2.572 | 0.682 |
| xor2_1 | cell_leakage_power | 1.53 | 1.53 | 4.278 | 0.358 |

### tt_025C_1v80 extracted

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 12 | 12 | 6.866 | 1.75 |
| clkbuf_8 | A | 3.41 | 3.409 | 7.514 | 0.454 |
| clkbuf_8 | cell_leakage_power | 7.703 | 7.702 | 7.19 | 1.07 |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 13.43 | 13.43 | 13.76 | 0.976 |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 13.48 | 13.48 | 14.13 | 0.954 |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 16.68 | 16.68 | 7.257 | 2.3 |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 17.58 | 17.58 | 14.08 | 1.25 |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 17.61 | 17.61 | 14.25 | 1.24 |
| dfrtp_1 | !CLK&D&RESET_B&Q | 20.61 | 20.61 | 5.715 | 3.61 |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 8.638 | 8.639 | 13.61 | 0.635 |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 8.725 | 8.726 | 14.41 | 0.605 |
| dfrtp_1 | CLK&!D&RESET_B&Q | 16.49 | 16.49 | 6.513 | 2.53 |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 17.87 | 17.88 | 14.66 | 1.22 |
| dfrtp_1 | CLK&D&RESET_B&!Q | 17.96 | 17.96 | 15.46 | 1.16 |
| dfrtp_1 | CLK&D&RESET_B&Q | 25.52 | 25.52 | 5.965 | 4.28 |
| dfrtp_1 | cell_leakage_power | 16.22 | 16.22 | 11.65 | 1.39 |
| dfxtp_1 | !CLK&!D&!Q | 13.08 | 13.08 | 8.052 | 1.62 |
| dfxtp_1 | !CLK&!D&Q | 8.425 | 8.425 | 8.397 | 1 |
| dfxtp_1 | !CLK&D&!Q | 17.73 | 17.73 | 9.23 | 1.92 |
| dfxtp_1 | !CLK&D&Q | 12.87 | 12.87 | 8.149 | 1.58 |
| dfxtp_1 | CLK&!D&!Q | 8.323 | 8.324 | 8.047 | 1.03 |
| dfxtp_1 | CLK&!D&Q | 8.596 | 8.597 | 8.468 | 1.02 |
| dfxtp_1 | CLK&D&!Q | 17.56 | 17.56 | 9.126 | 1.92 |
| dfxtp_1 | CLK&D&Q | 17.63 | 17.63 | 8.041 | 2.19 |
| dfxtp_1 | cell_leakage_power | 13.03 | 13.03 | 8.439 | 1.54 |
| dfxtp_4 | !CLK&!D&!Q | 17.54 | 17.54 | 8.846 | 1.98 |
| dfxtp_4 | !CLK&!D&Q | 8.965 | 8.966 | 8.284 | 1.08 |
| dfxtp_4 | !CLK&D&!Q | 22.19 | 22.19 | 10.03 | 2.21 |
| dfxtp_4 | !CLK&D&Q | 13.41 | 13.42 | 8.041 | 1.67 |
| dfxtp_4 | CLK&!D&!Q | 12.78 | 12.78 | 8.879 | 1.44 |
| dfxtp_4 | CLK&!D&Q | 9.137 | 9.139 | 8.329 | 1.1 |
| dfxtp_4 | CLK&D&!Q | 22.02 | 22.02 | 9.938 | 2.22 |
| dfxtp_4 | CLK&D&Q | 18.17 | 18.17 | 7.921 | 2.29 |
| dfxtp_4 | cell_leakage_power | 15.53 | 15.53 | 8.783 | 1.77 |
| inv_1 | !A | 0.1812 | 0.1812 | 0.1958 | 0.926 |
| inv_1 | A | 1.487 | 1.487 | 10.46 | 0.142 |
| inv_1 | cell_leakage_power | 0.834 | 0.8339 | 5.327 | 0.157 |
| mux2i_1 | !A0&!A1&!S | 0.3773 | 0.3771 | 0.5004 | 0.754 |
| mux2i_1 | !A0&!A1&S | 1.683 | 1.683 | 9.401 | 0.179 |
| mux2i_1 | !A0&A1&!S | 0.5015 | 0.5014 | 0.6906 | 0.726 |
| mux2i_1 | !A0&A1&S | 3.105 | 3.105 | 11.52 | 0.27 |
| mux2i_1 | A0&!A1&!S | 1.798 | 1.798 | 2.869 | 0.627 |
| mux2i_1 | A0&!A1&S | 1.807 | 1.807 | 9.591 | 0.188 |
| mux2i_1 | A0&A1&!S | 3.086 | 3.086 | 2.412 | 1.28 |
| mux2i_1 | A0&A1&S | 4.393 | 4.392 | 10.14 | 0.433 |
| mux2i_1 | cell_leakage_power | 2.094 | 2.094 | 5.891 | 0.355 |
| nand2_1 | !A&!B | 0.01529 | 0.01521 | 0.03006 | 0.509 |
| nand2_1 | !A&B | 0.1813 | 0.1813 | 0.2796 | 0.648 |
| nand2_1 | A&!B | 0.1389 | 0.1389 | 0.2199 | 0.632 |
| nand2_1 | A&B | 2.971 | 2.972 | 7.942 | 0.374 |
| nand2_1 | cell_leakage_power | 0.8267 | 0.8267 | 2.118 | 0.39 |
| o21ai_1 | !A1&!A2&!B1 | 0.02669 | 0.02677 | 0.05897 | 0.453 |
| o21ai_1 | !A1&!A2&B1 | 0.2719 | 0.2719 | 0.5413 | 0.502 |
| o21ai_1 | !A1&A2&!B1 | 0.1813 | 0.1813 | 0.3116 | 0.582 |
| o21ai_1 | !A1&A2&B1 | 1.577 | 1.577 | 2.84 | 0.555 |
| o21ai_1 | A1&!A2&!B1 | 0.1814 | 0.1813 | 0.3116 | 0.582 |
| o21ai_1 | A1&!A2&B1 | 0.2214 | 0.2215 | 2.932 | 0.0755 |
| o21ai_1 | A1&A2&!B1 | 0.1812 | 0.1812 | 0.3116 | 0.582 |
| o21ai_1 | A1&A2&B1 | 1.509 | 1.509 | 1.067 | 1.41 |
| o21ai_1 | cell_leakage_power | 0.5187 | 0.5187 | 1.047 | 0.496 |
| xor2_1 | !A&!B | 1.848 | 1.848 | 9.526 | 0.194 |
| xor2_1 | !A&B | 1.807 | 1.807 | 3.39 | 0.533 |
| xor2_1 | A&!B | 0.494 | 0.4941 | 1.623 | 0.304 |
| xor2_1 | A&B | 1.655 | 1.655 | 2.572 | 0.643 |
| xor2_1 | cell_leakage_power | 1.451 | 1.451 | 4.278 | 0.339 |

### ss_125C_1v60 schematic

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 27.14 | 27.14 | - | - |
| clkbuf_8 | A | 16.7 | 16.7 | - | - |
| clkbuf_8 | cell_leakage_power | 21.92 | 21.92 | - | - |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 11.83 | 11.83 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 12.99 | 12.99 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 14.99 | 14.99 | - | - |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 13.18 | 13.18 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 14.12 | 14.12 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&Q | 12.22 | 12.22 | - | - |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 11.2 | 11.2 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 13.06 | 13.06 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&Q | 14.18 | 14.18 | - | - |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 13.23 | 13.23 | - | - |
| dfrtp_1 | CLK&D&RESET_B&!Q | 15.09 | 15.09 | - | - |
| dfrtp_1 | CLK&D&RESET_B&Q | 12.32 | 12.32 | - | - |
| dfrtp_1 | cell_leakage_power | 13.2 | 13.2 | - | - |
| dfxtp_1 | !CLK&!D&!Q | 12.82 | 12.82 | - | - |
| dfxtp_1 | !CLK&!D&Q | 15.04 | 15.04 | - | - |
| dfxtp_1 | !CLK&D&!Q | 15.3 | 15.3 | - | - |
| dfxtp_1 | !CLK&D&Q | 13.63 | 13.63 | - | - |
| dfxtp_1 | CLK&!D&!Q | 12.89 | 12.89 | - | - |
| dfxtp_1 | CLK&!D&Q | 15.42 | 15.42 | - | - |
| dfxtp_1 | CLK&D&!Q | 14.92 | 14.92 | - | - |
| dfxtp_1 | CLK&D&Q | 13.56 | 13.56 | - | - |
| dfxtp_1 | cell_leakage_power | 14.2 | 14.2 | - | - |
| dfxtp_4 | !CLK&!D&!Q | 22.01 | 22.01 | - | - |
| dfxtp_4 | !CLK&!D&Q | 22.64 | 22.64 | - | - |
| dfxtp_4 | !CLK&D&!Q | 24.49 | 24.49 | - | - |
| dfxtp_4 | !CLK&D&Q | 21.23 | 21.23 | - | - |
| dfxtp_4 | CLK&!D&!Q | 22.08 | 22.08 | - | - |
| dfxtp_4 | CLK&!D&Q | 23.02 | 23.02 | - | - |
| dfxtp_4 | CLK&D&!Q | 24.11 | 24.11 | - | - |
| dfxtp_4 | CLK&D&Q | 21.16 | 21.16 | - | - |
| dfxtp_4 | cell_leakage_power | 22.59 | 22.59 | - | - |
| inv_1 | !A | 2.534 | 2.534 | - | - |
| inv_1 | A | 3.062 | 3.062 | - | - |
| inv_1 | cell_leakage_power | 2.798 | 2.798 | - | - |
| mux2i_1 | !A0&!A1&!S | 5.554 | 5.554 | - | - |
| mux2i_1 | !A0&!A1&S | 6.082 | 6.082 | - | - |
| mux2i_1 | !A0&A1&!S | 7.163 | 7.163 | - | - |
| mux2i_1 | !A0&A1&S | 8.269 | 8.269 | - | - |
| mux2i_1 | A0&!A1&!S | 7.742 | 7.741 | - | - |
| mux2i_1 | A0&!A1&S | 7.69 | 7.69 | - | - |
| mux2i_1 | A0&A1&!S | 6.35 | 6.35 | - | - |
| mux2i_1 | A0&A1&S | 6.877 | 6.877 | - | - |
| mux2i_1 | cell_leakage_power | 6.966 | 6.966 | - | - |
| nand2_1 | !A&!B | 0.4861 | 0.486 | - | - |
| nand2_1 | !A&B | 2.534 | 2.534 | - | - |
| nand2_1 | A&!B | 2.095 | 2.095 | - | - |
| nand2_1 | A&B | 6.123 | 6.123 | - | - |
| nand2_1 | cell_leakage_power | 2.809 | 2.809 | - | - |
| o21ai_1 | !A1&!A2&!B1 | 0.8 | 0.8 | - | - |
| o21ai_1 | !A1&!A2&B1 | 4.082 | 4.082 | - | - |
| o21ai_1 | !A1&A2&!B1 | 2.534 | 2.534 | - | - |
| o21ai_1 | !A1&A2&B1 | 4.288 | 4.289 | - | - |
| o21ai_1 | A1&!A2&!B1 | 2.534 | 2.534 | - | - |
| o21ai_1 | A1&!A2&B1 | 3.373 | 3.373 | - | - |
| o21ai_1 | A1&A2&!B1 | 2.534 | 2.534 | - | - |
| o21ai_1 | A1&A2&B1 | 1.981 | 1.981 | - | - |
| o21ai_1 | cell_leakage_power | 2.766 | 2.766 | - | - |
| xor2_1 | !A&!B | 8.13 | 8.13 | - | - |
| xor2_1 | !A&B | 7.69 | 7.69 | - | - |
| xor2_1 | A&!B | 7.214 | 7.214 | - | - |
| xor2_1 | A&B | 4.923 | 4.923 | - | - |
| xor2_1 | cell_leakage_power | 6.989 | 6.989 | - | - |

### ss_125C_1v60 extracted

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 69.55 | 69.55 | - | - |
| clkbuf_8 | A | 59.51 | 59.51 | - | - |
| clkbuf_8 | cell_leakage_power | 64.53 | 64.53 | - | - |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 123.1 | 123.1 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 123.2 | 123.2 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 121.5 | 121.5 | - | - |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 121.5 | 121.5 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 121.7 | 121.7 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&Q | 116.1 | 116.1 | - | - |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 133.8 | 133.8 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 134.2 | 134.2 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&Q | 138 | 138 | - | - |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 134.9 | 134.9 | - | - |
| dfrtp_1 | CLK&D&RESET_B&!Q | 135.2 | 135.2 | - | - |
| dfrtp_1 | CLK&D&RESET_B&Q | 135.1 | 135.1 | - | - |
| dfrtp_1 | cell_leakage_power | 128.2 | 128.2 | - | - |
| dfxtp_1 | !CLK&!D&!Q | 131.2 | 131.2 | - | - |
| dfxtp_1 | !CLK&!D&Q | 134.3 | 134.3 | - | - |
| dfxtp_1 | !CLK&D&!Q | 128.8 | 128.8 | - | - |
| dfxtp_1 | !CLK&D&Q | 128 | 128 | - | - |
| dfxtp_1 | CLK&!D&!Q | 128.8 | 128.8 | - | - |
| dfxtp_1 | CLK&!D&Q | 135.5 | 135.5 | - | - |
| dfxtp_1 | CLK&D&!Q | 126.7 | 126.7 | - | - |
| dfxtp_1 | CLK&D&Q | 129.5 | 129.5 | - | - |
| dfxtp_1 | cell_leakage_power | 130.4 | 130.4 | - | - |
| dfxtp_4 | !CLK&!D&!Q | 134.2 | 134.2 | - | - |
| dfxtp_4 | !CLK&!D&Q | 145.4 | 145.4 | - | - |
| dfxtp_4 | !CLK&D&!Q | 135.4 | 135.4 | - | - |
| dfxtp_4 | !CLK&D&Q | 142.7 | 142.7 | - | - |
| dfxtp_4 | CLK&!D&!Q | 131.3 | 131.3 | - | - |
| dfxtp_4 | CLK&!D&Q | 145.9 | 145.9 | - | - |
| dfxtp_4 | CLK&D&!Q | 132.6 | 132.6 | - | - |
| dfxtp_4 | CLK&D&Q | 143.3 | 143.3 | - | - |
| dfxtp_4 | cell_leakage_power | 138.9 | 138.9 | - | - |
| inv_1 | !A | 16.94 | 16.94 | - | - |
| inv_1 | A | 23.34 | 23.34 | - | - |
| inv_1 | cell_leakage_power | 20.14 | 20.14 | - | - |
| mux2i_1 | !A0&!A1&!S | 32.14 | 32.14 | - | - |
| mux2i_1 | !A0&!A1&S | 39.32 | 39.32 | - | - |
| mux2i_1 | !A0&A1&!S | 61.32 | 61.32 | - | - |
| mux2i_1 | !A0&A1&S | 79.31 | 79.31 | - | - |
| mux2i_1 | A0&!A1&!S | 42.6 | 42.6 | - | - |
| mux2i_1 | A0&!A1&S | 67.78 | 67.78 | - | - |
| mux2i_1 | A0&A1&!S | 31.5 | 31.5 | - | - |
| mux2i_1 | A0&A1&S | 39.11 | 39.11 | - | - |
| mux2i_1 | cell_leakage_power | 49.14 | 49.14 | - | - |
| nand2_1 | !A&!B | 16.4 | 16.4 | - | - |
| nand2_1 | !A&B | 16.94 | 16.94 | - | - |
| nand2_1 | A&!B | 26.77 | 26.77 | - | - |
| nand2_1 | A&B | 14.32 | 14.32 | - | - |
| nand2_1 | cell_leakage_power | 18.61 | 18.61 | - | - |
| o21ai_1 | !A1&!A2&!B1 | 16.68 | 16.68 | - | - |
| o21ai_1 | !A1&!A2&B1 | 43.05 | 43.05 | - | - |
| o21ai_1 | !A1&A2&!B1 | 16.94 | 16.94 | - | - |
| o21ai_1 | !A1&A2&B1 | 19.48 | 19.48 | - | - |
| o21ai_1 | A1&!A2&!B1 | 16.94 | 16.94 | - | - |
| o21ai_1 | A1&!A2&B1 | 25.09 | 25.09 | - | - |
| o21ai_1 | A1&A2&!B1 | 16.94 | 16.94 | - | - |
| o21ai_1 | A1&A2&B1 | 18.53 | 18.53 | - | - |
| o21ai_1 | cell_leakage_power | 21.71 | 21.71 | - | - |
| xor2_1 | !A&!B | 39.82 | 39.82 | - | - |
| xor2_1 | !A&B | 66.65 | 66.65 | - | - |
| xor2_1 | A&!B | 63.99 | 63.99 | - | - |
| xor2_1 | A&B | 76.19 | 76.19 | - | - |
| xor2_1 | cell_leakage_power | 61.66 | 61.66 | - | - |

### ff_n40C_1v95 schematic

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 43.33 | 43.33 | 49.84 | 0.869 |
| clkbuf_8 | A | 11.04 | 11.03 | 13.75 | 0.803 |
| clkbuf_8 | cell_leakage_power | 27.18 | 27.18 | 31.79 | 0.855 |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 52.72 | 52.73 | 16.71 | 3.15 |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 52.73 | 52.73 | 16.81 | 3.14 |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 64.79 | 64.79 | 10.8 | 6 |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 69.39 | 69.39 | 14.63 | 4.74 |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 69.37 | 69.37 | 14.73 | 4.71 |
| dfrtp_1 | !CLK&D&RESET_B&Q | 81.27 | 81.27 | 8.87 | 9.16 |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 33.01 | 33.01 | 16.71 | 1.98 |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 33.01 | 33.02 | 16.94 | 1.95 |
| dfrtp_1 | CLK&!D&RESET_B&Q | 65.04 | 65.04 | 9.022 | 7.21 |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 70.08 | 70.08 | 16.76 | 4.18 |
| dfrtp_1 | CLK&D&RESET_B&!Q | 70.08 | 70.08 | 16.99 | 4.12 |
| dfrtp_1 | CLK&D&RESET_B&Q | 101.9 | 101.9 | 8.733 | 11.7 |
| dfrtp_1 | cell_leakage_power | 63.62 | 63.62 | 13.98 | 4.55 |
| dfxtp_1 | !CLK&!D&!Q | 50.85 | 50.85 | 14.38 | 3.54 |
| dfxtp_1 | !CLK&!D&Q | 31.22 | 31.22 | 14.61 | 2.14 |
| dfxtp_1 | !CLK&D&!Q | 69.39 | 69.39 | 14.57 | 4.76 |
| dfxtp_1 | !CLK&D&Q | 49.59 | 49.59 | 14.47 | 3.43 |
| dfxtp_1 | CLK&!D&!Q | 31.14 | 31.14 | 14.49 | 2.15 |
| dfxtp_1 | CLK&!D&Q | 32.41 | 32.41 | 14.64 | 2.21 |
| dfxtp_1 | CLK&D&!Q | 68.2 | 68.21 | 14.56 | 4.68 |
| dfxtp_1 | CLK&D&Q | 69.3 | 69.3 | 14.4 | 4.81 |
| dfxtp_1 | cell_leakage_power | 50.26 | 50.26 | 14.52 | 3.46 |
| dfxtp_4 | !CLK&!D&!Q | 67.08 | 67.08 | 32.96 | 2.04 |
| dfxtp_4 | !CLK&!D&Q | 31.38 | 31.38 | 14.71 | 2.13 |
| dfxtp_4 | !CLK&D&!Q | 85.62 | 85.62 | 33.16 | 2.58 |
| dfxtp_4 | !CLK&D&Q | 49.75 | 49.75 | 14.57 | 3.41 |
| dfxtp_4 | CLK&!D&!Q | 47.37 | 47.37 | 33.07 | 1.43 |
| dfxtp_4 | CLK&!D&Q | 32.57 | 32.57 | 14.74 | 2.21 |
| dfxtp_4 | CLK&D&!Q | 84.44 | 84.44 | 33.14 | 2.55 |
| dfxtp_4 | CLK&D&Q | 69.46 | 69.46 | 14.5 | 4.79 |
| dfxtp_4 | cell_leakage_power | 58.46 | 58.46 | 23.86 | 2.45 |
| inv_1 | !A | 0.05357 | 0.05357 | 0.01726 | 3.1 |
| inv_1 | A | 5.41 | 5.41 | 6.274 | 0.862 |
| inv_1 | cell_leakage_power | 2.732 | 2.732 | 3.146 | 0.868 |
| mux2i_1 | !A0&!A1&!S | 0.1442 | 0.145 | 0.04072 | 3.54 |
| mux2i_1 | !A0&!A1&S | 5.501 | 5.501 | 6.284 | 0.875 |
| mux2i_1 | !A0&A1&!S | 0.1888 | 0.189 | 0.05698 | 3.31 |
| mux2i_1 | !A0&A1&S | 11.22 | 11.22 | 12.93 | 0.868 |
| mux2i_1 | A0&!A1&!S | 5.867 | 5.867 | 6.61 | 0.888 |
| mux2i_1 | A0&!A1&S | 5.545 | 5.545 | 6.3 | 0.88 |
| mux2i_1 | A0&A1&!S | 10.87 | 10.87 | 12.41 | 0.876 |
| mux2i_1 | A0&A1&S | 16.23 | 16.23 | 18.65 | 0.87 |
| mux2i_1 | cell_leakage_power | 6.946 | 6.946 | 7.911 | 0.878 |
| nand2_1 | !A&!B | 0.03756 | 0.03755 | 0.008118 | 4.63 |
| nand2_1 | !A&B | 0.05362 | 0.05358 | 0.02275 | 2.36 |
| nand2_1 | A&!B | 0.08156 | 0.08157 | 0.02437 | 3.35 |
| nand2_1 | A&B | 10.82 | 10.82 | 12.43 | 0.87 |
| nand2_1 | cell_leakage_power | 2.748 | 2.748 | 3.121 | 0.88 |
| o21ai_1 | !A1&!A2&!B1 | 0.04104 | 0.04115 | 7.621 | 0.00539 |
| o21ai_1 | !A1&!A2&B1 | 0.1236 | 0.1237 | 0.04591 | 2.69 |
| o21ai_1 | !A1&A2&!B1 | 0.05371 | 0.0538 | 0.02515 | 2.14 |
| o21ai_1 | !A1&A2&B1 | 5.506 | 5.506 | 6.214 | 0.886 |
| o21ai_1 | A1&!A2&!B1 | 0.05355 | 0.0538 | 0.02518 | 2.13 |
| o21ai_1 | A1&!A2&B1 | 0.4994 | 0.4994 | 0.4805 | 1.04 |
| o21ai_1 | A1&A2&!B1 | 0.05348 | 0.0538 | 0.02509 | 2.13 |
| o21ai_1 | A1&A2&B1 | 5.502 | 5.503 | 6.208 | 0.886 |
| o21ai_1 | cell_leakage_power | 1.479 | 1.479 | 2.581 | 0.573 |
| xor2_1 | !A&!B | 5.517 | 5.517 | 6.313 | 0.874 |
| xor2_1 | !A&B | 5.545 | 5.545 | 6.268 | 0.885 |
| xor2_1 | A&!B | 0.5101 | 0.5107 | 0.5598 | 0.911 |
| xor2_1 | A&B | 6.1 | 6.1 | 7.342 | 0.831 |
| xor2_1 | cell_leakage_power | 4.418 | 4.418 | 5.121 | 0.863 |

### ff_n40C_1v95 extracted

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 43.14 | 43.14 | 49.84 | 0.866 |
| clkbuf_8 | A | 10.84 | 10.84 | 13.75 | 0.789 |
| clkbuf_8 | cell_leakage_power | 26.99 | 26.99 | 31.79 | 0.849 |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 52.44 | 52.44 | 16.71 | 3.14 |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 52.44 | 52.44 | 16.81 | 3.12 |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 64.48 | 64.48 | 10.8 | 5.97 |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 69.12 | 69.12 | 14.63 | 4.72 |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 69.08 | 69.08 | 14.73 | 4.69 |
| dfrtp_1 | !CLK&D&RESET_B&Q | 80.95 | 80.95 | 8.87 | 9.13 |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 32.71 | 32.71 | 16.71 | 1.96 |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 32.72 | 32.72 | 16.94 | 1.93 |
| dfrtp_1 | CLK&!D&RESET_B&Q | 64.72 | 64.72 | 9.022 | 7.17 |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 69.78 | 69.78 | 16.76 | 4.16 |
| dfrtp_1 | CLK&D&RESET_B&!Q | 69.79 | 69.79 | 16.99 | 4.11 |
| dfrtp_1 | CLK&D&RESET_B&Q | 101.6 | 101.6 | 8.733 | 11.6 |
| dfrtp_1 | cell_leakage_power | 63.32 | 63.32 | 13.98 | 4.53 |
| dfxtp_1 | !CLK&!D&!Q | 50.57 | 50.57 | 14.38 | 3.52 |
| dfxtp_1 | !CLK&!D&Q | 30.93 | 30.93 | 14.61 | 2.12 |
| dfxtp_1 | !CLK&D&!Q | 69.11 | 69.11 | 14.57 | 4.74 |
| dfxtp_1 | !CLK&D&Q | 49.3 | 49.3 | 14.47 | 3.41 |
| dfxtp_1 | CLK&!D&!Q | 30.85 | 30.85 | 14.49 | 2.13 |
| dfxtp_1 | CLK&!D&Q | 32.13 | 32.13 | 14.64 | 2.19 |
| dfxtp_1 | CLK&D&!Q | 67.91 | 67.91 | 14.56 | 4.66 |
| dfxtp_1 | CLK&D&Q | 69.02 | 69.02 | 14.4 | 4.79 |
| dfxtp_1 | cell_leakage_power | 49.98 | 49.98 | 14.52 | 3.44 |
| dfxtp_4 | !CLK&!D&!Q | 66.74 | 66.74 | 32.96 | 2.02 |
| dfxtp_4 | !CLK&!D&Q | 31.03 | 31.03 | 14.71 | 2.11 |
| dfxtp_4 | !CLK&D&!Q | 85.28 | 85.28 | 33.16 | 2.57 |
| dfxtp_4 | !CLK&D&Q | 49.4 | 49.4 | 14.57 | 3.39 |
| dfxtp_4 | CLK&!D&!Q | 47.02 | 47.02 | 33.07 | 1.42 |
| dfxtp_4 | CLK&!D&Q | 32.23 | 32.23 | 14.74 | 2.19 |
| dfxtp_4 | CLK&D&!Q | 84.08 | 84.09 | 33.14 | 2.54 |
| dfxtp_4 | CLK&D&Q | 69.12 | 69.12 | 14.5 | 4.77 |
| dfxtp_4 | cell_leakage_power | 58.11 | 58.11 | 23.86 | 2.44 |
| inv_1 | !A | 0.03414 | 0.03415 | 0.01726 | 1.98 |
| inv_1 | A | 5.39 | 5.39 | 6.274 | 0.859 |
| inv_1 | cell_leakage_power | 2.712 | 2.712 | 3.146 | 0.862 |
| mux2i_1 | !A0&!A1&!S | 0.069 | 0.06923 | 0.04072 | 1.69 |
| mux2i_1 | !A0&!A1&S | 5.425 | 5.425 | 6.284 | 0.863 |
| mux2i_1 | !A0&A1&!S | 0.0917 | 0.09218 | 0.05698 | 1.61 |
| mux2i_1 | !A0&A1&S | 11.13 | 11.13 | 12.93 | 0.861 |
| mux2i_1 | A0&!A1&!S | 5.775 | 5.776 | 6.61 | 0.874 |
| mux2i_1 | A0&!A1&S | 5.448 | 5.448 | 6.3 | 0.865 |
| mux2i_1 | A0&A1&!S | 10.8 | 10.8 | 12.41 | 0.87 |
| mux2i_1 | A0&A1&S | 16.16 | 16.16 | 18.65 | 0.866 |
| mux2i_1 | cell_leakage_power | 6.863 | 6.863 | 7.911 | 0.867 |
| nand2_1 | !A&!B | 0.0008499 | 0.0008343 | 0.008118 | 0.105 |
| nand2_1 | !A&B | 0.03411 | 0.03415 | 0.02275 | 1.5 |
| nand2_1 | A&!B | 0.02376 | 0.02378 | 0.02437 | 0.975 |
| nand2_1 | A&B | 10.78 | 10.78 | 12.43 | 0.867 |
| nand2_1 | cell_leakage_power | 2.71 | 2.71 | 3.121 | 0.868 |
| o21ai_1 | !A1&!A2&!B1 | 0.001448 | 0.001711 | 7.621 | 0.00019 |
| o21ai_1 | !A1&!A2&B1 | 0.04667 | 0.04683 | 0.04591 | 1.02 |
| o21ai_1 | !A1&A2&!B1 | 0.03423 | 0.03438 | 0.02515 | 1.36 |
| o21ai_1 | !A1&A2&B1 | 5.467 | 5.467 | 6.214 | 0.88 |
| o21ai_1 | A1&!A2&!B1 | 0.0341 | 0.03438 | 0.02518 | 1.35 |
| o21ai_1 | A1&!A2&B1 | 0.4274 | 0.4277 | 0.4805 | 0.889 |
| o21ai_1 | A1&A2&!B1 | 0.03426 | 0.03438 | 0.02509 | 1.37 |
| o21ai_1 | A1&A2&B1 | 5.454 | 5.455 | 6.208 | 0.879 |
| o21ai_1 | cell_leakage_power | 1.437 | 1.438 | 2.581 | 0.557 |
| xor2_1 | !A&!B | 5.458 | 5.459 | 6.313 | 0.865 |
| xor2_1 | !A&B | 5.448 | 5.448 | 6.268 | 0.869 |
| xor2_1 | A&!B | 0.4188 | 0.4195 | 0.5598 | 0.748 |
| xor2_1 | A&B | 6.003 | 6.003 | 7.342 | 0.818 |
| xor2_1 | cell_leakage_power | 4.332 | 4.333 | 5.121 | 0.846 |

### ss_150C_1v60 schematic

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 128.9 | 128.9 | - | - |
| clkbuf_8 | A | 62.6 | 62.6 | - | - |
| clkbuf_8 | cell_leakage_power | 95.77 | 95.77 | - | - |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 46.12 | 46.12 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 49.73 | 49.73 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 49.32 | 49.32 | - | - |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 44.37 | 44.37 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 47.05 | 47.05 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&Q | 34.32 | 34.32 | - | - |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 45.25 | 45.25 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 51 | 51 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&Q | 41.72 | 41.72 | - | - |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 49.61 | 49.6 | - | - |
| dfrtp_1 | CLK&D&RESET_B&!Q | 55.35 | 55.35 | - | - |
| dfrtp_1 | CLK&D&RESET_B&Q | 33.76 | 33.76 | - | - |
| dfrtp_1 | cell_leakage_power | 45.63 | 45.63 | - | - |
| dfxtp_1 | !CLK&!D&!Q | 47.18 | 47.18 | - | - |
| dfxtp_1 | !CLK&!D&Q | 55.12 | 55.12 | - | - |
| dfxtp_1 | !CLK&D&!Q | 50.33 | 50.33 | - | - |
| dfxtp_1 | !CLK&D&Q | 45.97 | 45.97 | - | - |
| dfxtp_1 | CLK&!D&!Q | 48.45 | 48.45 | - | - |
| dfxtp_1 | CLK&!D&Q | 52.66 | 52.66 | - | - |
| dfxtp_1 | CLK&D&!Q | 52.8 | 52.8 | - | - |
| dfxtp_1 | CLK&D&Q | 44.7 | 44.7 | - | - |
| dfxtp_1 | cell_leakage_power | 49.65 | 49.65 | - | - |
| dfxtp_4 | !CLK&!D&!Q | 92.49 | 92.49 | - | - |
| dfxtp_4 | !CLK&!D&Q | 77.6 | 77.6 | - | - |
| dfxtp_4 | !CLK&D&!Q | 95.65 | 95.65 | - | - |
| dfxtp_4 | !CLK&D&Q | 68.44 | 68.44 | - | - |
| dfxtp_4 | CLK&!D&!Q | 93.76 | 93.76 | - | - |
| dfxtp_4 | CLK&!D&Q | 75.13 | 75.13 | - | - |
| dfxtp_4 | CLK&D&!Q | 98.12 | 98.12 | - | - |
| dfxtp_4 | CLK&D&Q | 67.17 | 67.17 | - | - |
| dfxtp_4 | cell_leakage_power | 83.55 | 83.55 | - | - |
| inv_1 | !A | 7.492 | 7.492 | - | - |
| inv_1 | A | 15.11 | 15.11 | - | - |
| inv_1 | cell_leakage_power | 11.3 | 11.3 | - | - |
| mux2i_1 | !A0&!A1&!S | 16.45 | 16.45 | - | - |
| mux2i_1 | !A0&!A1&S | 24.06 | 24.06 | - | - |
| mux2i_1 | !A0&A1&!S | 21.15 | 21.15 | - | - |
| mux2i_1 | !A0&A1&S | 41.35 | 41.35 | - | - |
| mux2i_1 | A0&!A1&!S | 33.74 | 33.74 | - | - |
| mux2i_1 | A0&!A1&S | 28.77 | 28.77 | - | - |
| mux2i_1 | A0&A1&!S | 25.79 | 25.79 | - | - |
| mux2i_1 | A0&A1&S | 33.4 | 33.4 | - | - |
| mux2i_1 | cell_leakage_power | 28.09 | 28.09 | - | - |
| nand2_1 | !A&!B | 1.465 | 1.465 | - | - |
| nand2_1 | !A&B | 7.492 | 7.492 | - | - |
| nand2_1 | A&!B | 6.17 | 6.17 | - | - |
| nand2_1 | A&B | 30.21 | 30.21 | - | - |
| nand2_1 | cell_leakage_power | 11.33 | 11.33 | - | - |
| o21ai_1 | !A1&!A2&!B1 | 2.437 | 2.437 | - | - |
| o21ai_1 | !A1&!A2&B1 | 12.08 | 12.08 | - | - |
| o21ai_1 | !A1&A2&!B1 | 7.492 | 7.492 | - | - |
| o21ai_1 | !A1&A2&B1 | 21.46 | 21.46 | - | - |
| o21ai_1 | A1&!A2&!B1 | 7.492 | 7.492 | - | - |
| o21ai_1 | A1&!A2&B1 | 17.5 | 17.5 | - | - |
| o21ai_1 | A1&A2&!B1 | 7.492 | 7.492 | - | - |
| o21ai_1 | A1&A2&B1 | 9.545 | 9.545 | - | - |
| o21ai_1 | cell_leakage_power | 10.69 | 10.69 | - | - |
| xor2_1 | !A&!B | 30.09 | 30.09 | - | - |
| xor2_1 | !A&B | 28.77 | 28.77 | - | - |
| xor2_1 | A&!B | 26.13 | 26.13 | - | - |
| xor2_1 | A&B | 24.97 | 24.97 | - | - |
| xor2_1 | cell_leakage_power | 27.49 | 27.49 | - | - |

## Setup and hold

Bisection on the D-to-CLK offset, 13 steps after a bracket check (the lower bracket must fail). Pass: Q crosses 50 % of its new value by CLK(50 %) + 1.10 x the CLK->Q delay with D far from the edge (the kit's violation_delay_degrade_pct, written on each group), and ends on the new value.

## Benchmark

This run's own figures (4811 decks taken from stored results, so not a full run); phased against one pool at four corners: [pool.md](pool.md).

- ngspice processes started: 9280
- transients run: 53912
- ngspice CPU seconds: 9449; whole job wall clock: 1412 s
- model + netlist loading: 0.220 CPU s a process, 21.6 % of the ngspice CPU time
- busy cores: 6.7 (all child CPU time over the wall clock; one pool for extraction, characterisation and harness)
