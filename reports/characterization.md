# Characterisation report: sky130_fd_sc_hd at tt_025C_1v80, ss_125C_1v60, ff_n40C_1v95, ss_150C_1v60

Cells clkbuf_8, dfrtp_1, dfxtp_1, dfxtp_4, inv_1, nand2_1; two netlists: the kit's schematic (plain) and Magic's extraction of the kit layout (checked against the schematic by netgen). Made by `python -m astel spine --out build/spine --samples samples --reports reports` (the main job; the command is now `python -m astel characterize`, `scripts/main.sh`) at commit fa460ea (2026-12-17), from the stored results of its run from nothing at 670c853 (1 h 21 min on 8 cores, 38,478 CPU s); every number is from ASTEL's own ngspice runs. Histogram files were renamed from `spine_*.png` to `hist_*.png` since, and the planted faults, then part of the main job, now run as patches on a copy in the tests (`reports/faults.md`); the file names in the text follow that renaming, and no figure was changed by hand.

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
| tt_025C_1v80 | extracted | inv_1 | kit | comb_delay 14.7 % from the kit's table, bound 10 % (the library's class at 10.2 %); the cell's classes past their bound: comb_delay 14.7 %, comb_transition 11.7 % |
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
| ff_n40C_1v95 | extracted | dfxtp_1 setup_rising | harness | setup_rising rise_constraint D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): written 0.067002, direct 0.052002 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 1 value(s) out |
| ff_n40C_1v95 | extracted | dfxtp_1 hold_rising | harness | hold_rising rise_constraint D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): written -0.02308, direct -0.03808 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails); 1 value(s) out |
| ff_n40C_1v95 | extracted | dfxtp_1 min_pulse_width | harness | min_pulse_width rise_constraint CLK high pulse at CLK 0.1357 ns (between entries): written 0.2792, direct 0.2642 (1.50x the tolerance, value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes)); 4 value(s) out |
| ff_n40C_1v95 | extracted | inv_1 | kit | comb_delay 13.1 % from the kit's table, bound 10 % (the library's class at 10.4 %); the cell's classes past their bound: comb_delay 13.1 % |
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
| tt_025C_1v80 | schematic | 2.002 fF | 8.01, 32.04, 128.16 fF |
| tt_025C_1v80 | extracted | 2.334 fF | 9.34, 37.34, 149.36 fF |
| ss_125C_1v60 | schematic | 1.983 fF | 7.93, 31.73, 126.94 fF |
| ss_125C_1v60 | extracted | 2.313 fF | 9.25, 37.01, 148.02 fF |
| ff_n40C_1v95 | schematic | 2.015 fF | 8.06, 32.24, 128.97 fF |
| ff_n40C_1v95 | extracted | 2.362 fF | 9.45, 37.80, 151.19 fF |
| ss_150C_1v60 | schematic | 2.006 fF | 8.02, 32.09, 128.36 fF |

## Every entry type against the independent harness

The harness (`astel/check/direct/`) writes its own decks as a SPICE user would (written-out PWL sources, `.meas` in the deck, `.op` for DC), one point per deck, and shares no template, stimulus or measurement code with the characterisation. Timing and energy are checked at points the tables never saw, by fixed rule (`astel/check/direct/view.py`: a lattice off the grid in both axes with the last cell always among it; for the flops the loads 4, 16, 64 x Cin(inv_1) at a slew in every interval), pairing edges from the written timing_sense; capacitance at its defining point; setup, hold, recovery, removal and min_pulse_width by probes at the written value +- 10 ps, at every entry and inside every cell of each table; leakage by DC operating points. A timing check that misses is left out of the written Liberty; any other miss leaves its cell out (see 'Models left out').

| corner | netlist | class | entry | points | out of bound | worst err / tol | bound | worst point |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | comb_delay | cell_rise | 144 | 0 | 0.16 | max(5 %, 2 ps) | inv_1 A->Y at 1.163 ns, 32.02 fF: 0.74378 vs 0.74981 |
| tt_025C_1v80 | schematic | comb_delay | cell_fall | 144 | 0 | 0.60 | max(5 %, 2 ps) | inv_1 A->Y at 1.378 ns, 3.107 fF: 0.017956 vs 0.019152 |
| tt_025C_1v80 | schematic | comb_transition | rise_transition | 144 | 0 | 0.21 | max(5 %, 2 ps) | inv_1 A->Y at 0.2986 ns, 11.43 fF: 0.13915 vs 0.13769 |
| tt_025C_1v80 | schematic | comb_transition | fall_transition | 144 | 0 | 0.20 | max(5 %, 2 ps) | inv_1 A->Y at 0.3854 ns, 47.46 fF: 0.21657 vs 0.21441 |
| tt_025C_1v80 | schematic | comb_energy | rise_power | 144 | 0 | 0.08 | max(5 %, 1 fJ) | nand2_1 B->Y at 1.068 ns, 0.9025 fF: 0.010687 vs 0.010767 |
| tt_025C_1v80 | schematic | comb_energy | fall_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.9013 ns, 16.29 fF: 0.011768 vs 0.011658 |
| tt_025C_1v80 | schematic | clk_q_delay | cell_rise | 81 | 0 | 0.35 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 8.01 fF: 0.31851 vs 0.32417 |
| tt_025C_1v80 | schematic | clk_q_delay | cell_fall | 81 | 0 | 0.42 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 32.04 fF: 0.3334 vs 0.34052 |
| tt_025C_1v80 | schematic | clk_q_transition | rise_transition | 81 | 0 | 0.17 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 32.04 fF: 0.082813 vs 0.082103 |
| tt_025C_1v80 | schematic | clk_q_transition | fall_transition | 81 | 0 | 0.18 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.8596 ns, 8.01 fF: 0.026528 vs 0.026892 |
| tt_025C_1v80 | schematic | clk_q_energy | rise_power | 81 | 0 | 0.04 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.3688 ns, 1.252 fF (CLK when D&!Q + Q): 0.035566 vs 0.035492 |
| tt_025C_1v80 | schematic | clk_q_energy | fall_power | 81 | 0 | 0.24 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01321 ns, 32.04 fF (CLK when !D&Q + Q): -0.015076 vs -0.014837 |
| tt_025C_1v80 | schematic | clear_delay | cell_fall | 51 | 0 | 0.14 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.204 ns, 8.17 fF: 0.56858 vs 0.57257 |
| tt_025C_1v80 | schematic | clear_transition | fall_transition | 51 | 0 | 0.19 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.305 ns, 32.04 fF: 0.12961 vs 0.12842 |
| tt_025C_1v80 | schematic | clear_energy | fall_power | 51 | 0 | 0.02 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.1331 ns, 4.895 fF (RESET_B when Q + Q): 0.0085683 vs 0.0085897 |
| tt_025C_1v80 | schematic | hidden_energy | rise_power | 120 | 0 | 0.05 | max(5 %, 1 fJ) | dfxtp_1 CLK when !D&!Q at 0.988 ns: 0.0070511 vs 0.0069996 |
| tt_025C_1v80 | schematic | hidden_energy | fall_power | 132 | 0 | 0.48 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 0.988 ns: 0.012133 vs 0.011652 |
| tt_025C_1v80 | schematic | pin_capacitance | rise_capacitance | 11 | 0 | 0.04 | 5 % | dfrtp_1 pin RESET_B at slew=0.1225ns load=0.009351pF: 0.0019938 vs 0.0019975 |
| tt_025C_1v80 | schematic | pin_capacitance | fall_capacitance | 11 | 0 | 0.03 | 5 % | dfxtp_4 pin CLK at slew=0.1225ns load=0.01653pF: 0.0012657 vs 0.0012635 |
| tt_025C_1v80 | schematic | pin_capacitance | capacitance | 11 | 0 | 0.03 | 5 % | clkbuf_8 pin A at slew=0.1225ns load=0.02132pF: 0.0033583 vs 0.0033533 |
| tt_025C_1v80 | schematic | setup_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): 0.1147 vs 0.099702 |
| tt_025C_1v80 | schematic | setup_rising | fall_constraint | 39 | 0 | 1.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.7211 ns, D 1.04 ns (between entries): 0.34787 vs 0.35787 |
| tt_025C_1v80 | schematic | hold_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): -0.035599 vs -0.050599 |
| tt_025C_1v80 | schematic | hold_rising | fall_constraint | 39 | 0 | 1.00 | value + 10 ps passes, - 10 ps fails | dfrtp_1 D vs CLK at CLK 1.04 ns, D 0.03684 ns (between entries): 0.028818 vs 0.038818 |
| tt_025C_1v80 | schematic | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 1.04 ns, RESET_B 0.03684 ns (between entries): -0.17889 vs -0.19389 |
| tt_025C_1v80 | schematic | removal_rising | rise_constraint | 13 | 2 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.1357 ns, RESET_B 0.7211 ns (between entries): 0.40313 vs 0.41813 |
| tt_025C_1v80 | schematic | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.1357 ns (between entries): 0.28174 vs 0.26674 |
| tt_025C_1v80 | schematic | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.03684 ns (between entries): 0.15786 vs 0.14286 |
| tt_025C_1v80 | schematic | leakage | leakage_power | 36 | 0 | 0.08 | max(2 %, 0.0001 pW) | nand2_1 when !A&!B at DC, gmin 1e-18 S: 5.5709e-05 vs 5.5625e-05 |
| tt_025C_1v80 | schematic | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | clkbuf_8 cell at mean of 2 when states: 0.0078784 vs 0.0078787 |
| tt_025C_1v80 | extracted | comb_delay | cell_rise | 144 | 0 | 0.15 | max(5 %, 2 ps) | inv_1 A->Y at 1.163 ns, 32.02 fF: 0.75241 vs 0.75821 |
| tt_025C_1v80 | extracted | comb_delay | cell_fall | 144 | 0 | 0.46 | max(5 %, 2 ps) | inv_1 A->Y at 1.378 ns, 3.107 fF: 0.039361 vs 0.040295 |
| tt_025C_1v80 | extracted | comb_transition | rise_transition | 144 | 0 | 0.19 | max(5 %, 2 ps) | nand2_1 A->Y at 0.2986 ns, 10.93 fF: 0.14337 vs 0.14201 |
| tt_025C_1v80 | extracted | comb_transition | fall_transition | 144 | 0 | 0.19 | max(5 %, 2 ps) | inv_1 A->Y at 0.3854 ns, 47.46 fF: 0.21876 vs 0.21666 |
| tt_025C_1v80 | extracted | comb_energy | rise_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | nand2_1 B->Y at 1.068 ns, 0.9025 fF: 0.013047 vs 0.013158 |
| tt_025C_1v80 | extracted | comb_energy | fall_power | 144 | 0 | 0.09 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.9013 ns, 16.29 fF: 0.025471 vs 0.025354 |
| tt_025C_1v80 | extracted | clk_q_delay | cell_rise | 81 | 0 | 0.30 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 9.335 fF: 0.48803 vs 0.4955 |
| tt_025C_1v80 | extracted | clk_q_delay | cell_fall | 81 | 0 | 0.33 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 37.34 fF: 0.53458 vs 0.54348 |
| tt_025C_1v80 | extracted | clk_q_transition | rise_transition | 81 | 0 | 0.18 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.1447 ns, 25.22 fF: 0.073997 vs 0.073329 |
| tt_025C_1v80 | extracted | clk_q_transition | fall_transition | 81 | 0 | 0.20 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.3729 ns, 9.335 fF: 0.035102 vs 0.035509 |
| tt_025C_1v80 | extracted | clk_q_energy | rise_power | 81 | 0 | 0.05 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.01596 ns, 2.661 fF (CLK when RESET_B&D&!Q + Q): 0.041097 vs 0.041192 |
| tt_025C_1v80 | extracted | clk_q_energy | fall_power | 81 | 0 | 0.22 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.04022 ns, 37.34 fF (CLK when !D&Q + Q): -0.0018585 vs -0.0016419 |
| tt_025C_1v80 | extracted | clear_delay | cell_fall | 51 | 0 | 0.12 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.204 ns, 8.17 fF: 0.66018 vs 0.6642 |
| tt_025C_1v80 | extracted | clear_transition | fall_transition | 51 | 0 | 0.20 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.204 ns, 8.17 fF: 0.090198 vs 0.09113 |
| tt_025C_1v80 | extracted | clear_energy | fall_power | 51 | 0 | 0.05 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.3212 ns, 20.16 fF (RESET_B when Q + Q): -0.0041053 vs -0.0040525 |
| tt_025C_1v80 | extracted | hidden_energy | rise_power | 120 | 0 | 0.07 | max(5 %, 1 fJ) | dfxtp_1 CLK when !D&!Q at 0.4286 ns: 0.018508 vs 0.018439 |
| tt_025C_1v80 | extracted | hidden_energy | fall_power | 132 | 0 | 0.76 | max(5 %, 1 fJ) | dfxtp_4 CLK when D&Q at 0.988 ns: 0.023236 vs 0.022384 |
| tt_025C_1v80 | extracted | pin_capacitance | rise_capacitance | 11 | 0 | 0.04 | 5 % | inv_1 pin A at slew=0.1225ns load=0.009521pF: 0.0024357 vs 0.0024305 |
| tt_025C_1v80 | extracted | pin_capacitance | fall_capacitance | 11 | 0 | 0.02 | 5 % | dfrtp_1 pin CLK at slew=0.1225ns load=0.009351pF: 0.0017965 vs 0.0017945 |
| tt_025C_1v80 | extracted | pin_capacitance | capacitance | 11 | 0 | 0.03 | 5 % | inv_1 pin A at slew=0.1225ns load=0.009521pF: 0.0023338 vs 0.0023306 |
| tt_025C_1v80 | extracted | setup_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): 0.17471 vs 0.15971 |
| tt_025C_1v80 | extracted | setup_rising | fall_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 1.04 ns, D 0.03684 ns (between entries): -0.029631 vs -0.044631 |
| tt_025C_1v80 | extracted | hold_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): -0.05056 vs -0.06556 |
| tt_025C_1v80 | extracted | hold_rising | fall_constraint | 39 | 0 | 1.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 1.04 ns, D 0.03684 ns (between entries): 0.095908 vs 0.10591 |
| tt_025C_1v80 | extracted | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.03684 ns, RESET_B 0.1357 ns (between entries): -0.13688 vs -0.15188 |
| tt_025C_1v80 | extracted | removal_rising | rise_constraint | 13 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.03684 ns, RESET_B 0.1357 ns (between entries): 0.31009 vs 0.29509 |
| tt_025C_1v80 | extracted | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.03684 ns (between entries): 0.18902 vs 0.17402 |
| tt_025C_1v80 | extracted | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.03684 ns (between entries): 0.24671 vs 0.23171 |
| tt_025C_1v80 | extracted | leakage | leakage_power | 36 | 0 | 0.27 | max(2 %, 0.0001 pW) | nand2_1 when !A&!B at DC, gmin 1e-18 S: 1.5294e-05 vs 1.5212e-05 |
| tt_025C_1v80 | extracted | leakage | cell_leakage_power | 6 | 0 | 0.01 | max(2 %, 0.0001 pW) | clkbuf_8 cell at mean of 2 when states: 0.0077032 vs 0.0077018 |
| ss_125C_1v60 | schematic | comb_delay | cell_rise | 144 | 0 | 0.24 | max(5 %, 2 ps) | inv_1 A->Y at 1.144 ns, 6.26 fF: 0.46713 vs 0.47289 |
| ss_125C_1v60 | schematic | comb_delay | cell_fall | 144 | 0 | 0.28 | max(5 %, 2 ps) | inv_1 A->Y at 2.658 ns, 11.26 fF: 0.64553 vs 0.65464 |
| ss_125C_1v60 | schematic | comb_transition | rise_transition | 144 | 0 | 0.28 | max(5 %, 2 ps) | inv_1 A->Y at 0.6753 ns, 17.62 fF: 0.32823 vs 0.32364 |
| ss_125C_1v60 | schematic | comb_transition | fall_transition | 144 | 0 | 0.25 | max(5 %, 2 ps) | nand2_1 A->Y at 0.262 ns, 8.777 fF: 0.15216 vs 0.15025 |
| ss_125C_1v60 | schematic | comb_energy | rise_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | nand2_1 B->Y at 1.937 ns, 2.105 fF: 0.0095607 vs 0.0096745 |
| ss_125C_1v60 | schematic | comb_energy | fall_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.01525 ns, 45.34 fF: -0.024833 vs -0.024692 |
| ss_125C_1v60 | schematic | clk_q_delay | cell_rise | 81 | 0 | 0.53 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 3.54 ns, 7.934 fF: 0.97207 vs 0.9987 |
| ss_125C_1v60 | schematic | clk_q_delay | cell_fall | 81 | 0 | 0.60 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 3.54 ns, 7.934 fF: 0.86858 vs 0.89554 |
| ss_125C_1v60 | schematic | clk_q_transition | rise_transition | 81 | 0 | 0.20 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.2751 ns, 38.48 fF: 0.16009 vs 0.15854 |
| ss_125C_1v60 | schematic | clk_q_transition | fall_transition | 81 | 0 | 0.18 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01786 ns, 4.567 fF: 0.038905 vs 0.039264 |
| ss_125C_1v60 | schematic | clk_q_energy | rise_power | 81 | 0 | 0.06 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.0562 ns, 7.934 fF (CLK when RESET_B&D&!Q + Q): 0.024523 vs 0.024595 |
| ss_125C_1v60 | schematic | clk_q_energy | fall_power | 81 | 0 | 0.24 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.2751 ns, 38.48 fF (CLK when !D&Q + Q): -0.020387 vs -0.02015 |
| ss_125C_1v60 | schematic | clear_delay | cell_fall | 51 | 0 | 0.20 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 3.805 ns, 11.76 fF: 1.5989 vs 1.6148 |
| ss_125C_1v60 | schematic | clear_transition | fall_transition | 51 | 0 | 0.34 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.4282 ns, 0.5979 fF: 0.035574 vs 0.034895 |
| ss_125C_1v60 | schematic | clear_energy | fall_power | 51 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.248 ns, 6.592 fF (RESET_B when Q + Q): 0.0043136 vs 0.0043517 |
| ss_125C_1v60 | schematic | hidden_energy | rise_power | 120 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 D when RESET_B&!CLK at 2.979 ns: 0.0065874 vs 0.0065453 |
| ss_125C_1v60 | schematic | hidden_energy | fall_power | 132 | 0 | 0.37 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 0.3753 ns: 0.008892 vs 0.0085238 |
| ss_125C_1v60 | schematic | pin_capacitance | rise_capacitance | 11 | 0 | 0.04 | 5 % | clkbuf_8 pin A at slew=0.2236ns load=0.03155pF: 0.0035286 vs 0.0035209 |
| ss_125C_1v60 | schematic | pin_capacitance | fall_capacitance | 11 | 0 | 0.06 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0018919 vs 0.0018974 |
| ss_125C_1v60 | schematic | pin_capacitance | capacitance | 11 | 0 | 0.03 | 5 % | dfxtp_4 pin D at slew=0.2236ns load=0.0241pF: 0.0010085 vs 0.0010102 |
| ss_125C_1v60 | schematic | setup_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): 0.15002 vs 0.16502 |
| ss_125C_1v60 | schematic | setup_rising | fall_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): 1.12 vs 1.105 |
| ss_125C_1v60 | schematic | hold_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): -0.42788 vs -0.41288 |
| ss_125C_1v60 | schematic | hold_rising | fall_constraint | 39 | 7 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): -0.17066 vs -0.18566 |
| ss_125C_1v60 | schematic | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.114 vs 1.099 |
| ss_125C_1v60 | schematic | removal_rising | rise_constraint | 13 | 2 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.281 vs 1.296 |
| ss_125C_1v60 | schematic | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.063 ns (between entries): 0.28946 vs 0.27446 |
| ss_125C_1v60 | schematic | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.063 ns (between entries): 0.34991 vs 0.33491 |
| ss_125C_1v60 | schematic | leakage | leakage_power | 36 | 0 | 0.01 | max(2 %, 0.0001 pW) | nand2_1 when !A&!B at DC, gmin 1e-18 S: 0.00048611 vs 0.00048604 |
| ss_125C_1v60 | schematic | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 cell at mean of 12 when states: 0.013202 vs 0.013201 |
| ss_125C_1v60 | extracted | comb_delay | cell_rise | 144 | 0 | 0.22 | max(5 %, 2 ps) | inv_1 A->Y at 1.57 ns, 31.67 fF: 1.0909 vs 1.1033 |
| ss_125C_1v60 | extracted | comb_delay | cell_fall | 144 | 0 | 0.25 | max(5 %, 2 ps) | inv_1 A->Y at 2.658 ns, 11.26 fF: 0.67245 vs 0.68091 |
| ss_125C_1v60 | extracted | comb_transition | rise_transition | 144 | 0 | 0.26 | max(5 %, 2 ps) | inv_1 A->Y at 0.6753 ns, 17.62 fF: 0.33761 vs 0.33322 |
| ss_125C_1v60 | extracted | comb_transition | fall_transition | 144 | 0 | 0.24 | max(5 %, 2 ps) | inv_1 A->Y at 0.262 ns, 9.798 fF: 0.10896 vs 0.10767 |
| ss_125C_1v60 | extracted | comb_energy | rise_power | 144 | 0 | 0.16 | max(5 %, 1 fJ) | nand2_1 B->Y at 1.937 ns, 2.105 fF: 0.011643 vs 0.011802 |
| ss_125C_1v60 | extracted | comb_energy | fall_power | 144 | 0 | 0.14 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.01525 ns, 45.34 fF: -0.013213 vs -0.013075 |
| ss_125C_1v60 | extracted | clk_q_delay | cell_rise | 81 | 0 | 0.45 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 3.54 ns, 9.251 fF: 1.5163 vs 1.5512 |
| ss_125C_1v60 | extracted | clk_q_delay | cell_fall | 81 | 0 | 0.48 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 3.54 ns, 37.01 fF: 1.4769 vs 1.5132 |
| ss_125C_1v60 | extracted | clk_q_transition | rise_transition | 81 | 0 | 0.24 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.8897 ns, 37.01 fF: 0.16844 vs 0.16646 |
| ss_125C_1v60 | extracted | clk_q_transition | fall_transition | 81 | 0 | 0.21 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.8897 ns, 148 fF: 0.30513 vs 0.30194 |
| ss_125C_1v60 | extracted | clk_q_energy | rise_power | 81 | 0 | 0.10 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.01786 ns, 3.309 fF (CLK when RESET_B&D&!Q + Q): 0.034145 vs 0.034309 |
| ss_125C_1v60 | extracted | clk_q_energy | fall_power | 81 | 0 | 0.33 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 2.507 ns, 37.01 fF (CLK when !D&Q + Q): -0.00089199 vs -0.00056624 |
| ss_125C_1v60 | extracted | clear_delay | cell_fall | 51 | 0 | 0.20 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 3.805 ns, 11.76 fF: 1.8899 vs 1.9092 |
| ss_125C_1v60 | extracted | clear_transition | fall_transition | 51 | 0 | 0.22 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 4.207 ns, 9.251 fF: 0.22026 vs 0.22265 |
| ss_125C_1v60 | extracted | clear_energy | fall_power | 51 | 0 | 0.08 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.5301 ns, 9.251 fF (RESET_B when Q + Q): 0.010633 vs 0.010712 |
| ss_125C_1v60 | extracted | hidden_energy | rise_power | 120 | 0 | 0.07 | max(5 %, 1 fJ) | dfxtp_1 CLK when !D&!Q at 0.3753 ns: 0.015017 vs 0.014951 |
| ss_125C_1v60 | extracted | hidden_energy | fall_power | 132 | 0 | 0.72 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 2.979 ns: 0.019919 vs 0.019198 |
| ss_125C_1v60 | extracted | pin_capacitance | rise_capacitance | 11 | 0 | 0.05 | 5 % | dfrtp_1 pin D at slew=0.2236ns load=0.0137pF: 0.0020822 vs 0.0020874 |
| ss_125C_1v60 | extracted | pin_capacitance | fall_capacitance | 11 | 0 | 0.05 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0037909 vs 0.0038003 |
| ss_125C_1v60 | extracted | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | dfxtp_1 pin D at slew=0.2236ns load=0.01316pF: 0.0016775 vs 0.0016791 |
| ss_125C_1v60 | extracted | setup_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): 0.24279 vs 0.25779 |
| ss_125C_1v60 | extracted | setup_rising | fall_constraint | 39 | 9 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): 1.368 vs 1.353 |
| ss_125C_1v60 | extracted | hold_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): -0.1438 vs -0.1588 |
| ss_125C_1v60 | extracted | hold_rising | fall_constraint | 39 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): -0.1743 vs -0.1893 |
| ss_125C_1v60 | extracted | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 3.969 ns, RESET_B 0.063 ns (between entries): -1.2664 vs -1.2814 |
| ss_125C_1v60 | extracted | removal_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.5675 vs 1.5825 |
| ss_125C_1v60 | extracted | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.063 ns (between entries): 0.41323 vs 0.39823 |
| ss_125C_1v60 | extracted | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.063 ns (between entries): 0.54895 vs 0.53395 |
| ss_125C_1v60 | extracted | leakage | leakage_power | 36 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 when !CLK&D&RESET_B&Q at DC, gmin 1e-18 S: 0.11607 vs 0.11607 |
| ss_125C_1v60 | extracted | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 cell at mean of 12 when states: 0.12818 vs 0.12818 |
| ff_n40C_1v95 | schematic | comb_delay | cell_rise | 144 | 0 | 0.16 | max(5 %, 2 ps) | clkbuf_8 A->X at 0.9013 ns, 18.4 fF: 0.10228 vs 0.10311 |
| ff_n40C_1v95 | schematic | comb_delay | cell_fall | 144 | 0 | 0.68 | max(5 %, 2 ps) | nand2_1 B->Y at 0.9013 ns, 8.461 fF: 0.018002 vs 0.019353 |
| ff_n40C_1v95 | schematic | comb_transition | rise_transition | 144 | 0 | 0.24 | max(5 %, 2 ps) | clkbuf_8 A->X at 1.163 ns, 120.3 fF: 0.11969 vs 0.11828 |
| ff_n40C_1v95 | schematic | comb_transition | fall_transition | 144 | 0 | 0.17 | max(5 %, 2 ps) | clkbuf_8 A->X at 0.9013 ns, 18.4 fF: 0.044116 vs 0.04449 |
| ff_n40C_1v95 | schematic | comb_energy | rise_power | 144 | 0 | 0.07 | max(5 %, 1 fJ) | clkbuf_8 A->X at 1.068 ns, 1.101 fF: 0.054571 vs 0.054368 |
| ff_n40C_1v95 | schematic | comb_energy | fall_power | 144 | 0 | 0.23 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.9013 ns, 18.4 fF: 0.019393 vs 0.019162 |
| ff_n40C_1v95 | schematic | clk_q_delay | cell_rise | 81 | 0 | 0.61 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 8.061 fF: 0.11072 vs 0.11421 |
| ff_n40C_1v95 | schematic | clk_q_delay | cell_fall | 81 | 0 | 0.80 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 1.136 ns, 8.061 fF: 0.084025 vs 0.087538 |
| ff_n40C_1v95 | schematic | clk_q_transition | rise_transition | 81 | 0 | 0.17 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01321 ns, 8.061 fF: 0.021428 vs 0.021081 |
| ff_n40C_1v95 | schematic | clk_q_transition | fall_transition | 81 | 0 | 0.25 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01321 ns, 129 fF: 0.093089 vs 0.09192 |
| ff_n40C_1v95 | schematic | clk_q_energy | rise_power | 81 | 0 | 0.09 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.3688 ns, 1.118 fF (CLK when RESET_B&D&!Q + Q): 0.023298 vs 0.023199 |
| ff_n40C_1v95 | schematic | clk_q_energy | fall_power | 81 | 0 | 0.20 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01321 ns, 32.24 fF (CLK when !D&Q + Q): -0.017896 vs -0.017692 |
| ff_n40C_1v95 | schematic | clear_delay | cell_fall | 51 | 0 | 0.13 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.3245 ns, 8.061 fF: 0.21151 vs 0.2129 |
| ff_n40C_1v95 | schematic | clear_transition | fall_transition | 51 | 0 | 0.18 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.3212 ns, 24.01 fF: 0.071293 vs 0.070667 |
| ff_n40C_1v95 | schematic | clear_energy | fall_power | 51 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.7479 ns, 8.061 fF (RESET_B when Q + Q): 0.00658 vs 0.0065397 |
| ff_n40C_1v95 | schematic | hidden_energy | rise_power | 120 | 0 | 0.15 | max(5 %, 1 fJ) | dfxtp_1 CLK when !D&!Q at 0.988 ns: 0.012478 vs 0.012324 |
| ff_n40C_1v95 | schematic | hidden_energy | fall_power | 132 | 0 | 0.63 | max(5 %, 1 fJ) | dfxtp_4 CLK when D&Q at 0.988 ns: 0.018384 vs 0.017754 |
| ff_n40C_1v95 | schematic | pin_capacitance | rise_capacitance | 11 | 0 | 0.02 | 5 % | dfxtp_4 pin D at slew=0.1225ns load=0.01904pF: 0.0011754 vs 0.0011769 |
| ff_n40C_1v95 | schematic | pin_capacitance | fall_capacitance | 11 | 0 | 0.03 | 5 % | dfxtp_1 pin CLK at slew=0.1225ns load=0.01039pF: 0.0013353 vs 0.0013372 |
| ff_n40C_1v95 | schematic | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | dfxtp_1 pin CLK at slew=0.1225ns load=0.01039pF: 0.001376 vs 0.0013772 |
| ff_n40C_1v95 | schematic | setup_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): 0.030221 vs 0.015221 |
| ff_n40C_1v95 | schematic | setup_rising | fall_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 1.04 ns, D 0.03684 ns (between entries): 0.20425 vs 0.18925 |
| ff_n40C_1v95 | schematic | hold_rising | rise_constraint | 39 | 0 | 1.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): -0.002547 vs 0.007453 |
| ff_n40C_1v95 | schematic | hold_rising | fall_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.7211 ns, D 1.04 ns (between entries): -0.28486 vs -0.29986 |
| ff_n40C_1v95 | schematic | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.1357 ns, RESET_B 0.7211 ns (between entries): 0.15987 vs 0.14487 |
| ff_n40C_1v95 | schematic | removal_rising | rise_constraint | 13 | 1 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.1357 ns, RESET_B 0.7211 ns (between entries): 0.29832 vs 0.31332 |
| ff_n40C_1v95 | schematic | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.1357 ns (between entries): 0.24943 vs 0.23443 |
| ff_n40C_1v95 | schematic | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.1357 ns (between entries): 0.26813 vs 0.25313 |
| ff_n40C_1v95 | schematic | leakage | leakage_power | 36 | 0 | 0.03 | max(2 %, 0.0001 pW) | nand2_1 when !A&B at DC, gmin 1e-18 S: 5.3621e-05 vs 5.3585e-05 |
| ff_n40C_1v95 | schematic | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 cell at mean of 12 when states: 0.063619 vs 0.063621 |
| ff_n40C_1v95 | extracted | comb_delay | cell_rise | 144 | 0 | 0.15 | max(5 %, 2 ps) | inv_1 A->Y at 0.5894 ns, 22.58 fF: 0.36616 vs 0.36896 |
| ff_n40C_1v95 | extracted | comb_delay | cell_fall | 144 | 0 | 0.61 | max(5 %, 2 ps) | nand2_1 B->Y at 0.9013 ns, 8.461 fF: 0.027692 vs 0.02892 |
| ff_n40C_1v95 | extracted | comb_transition | rise_transition | 144 | 0 | 0.23 | max(5 %, 2 ps) | clkbuf_8 A->X at 1.163 ns, 120.3 fF: 0.12541 vs 0.12397 |
| ff_n40C_1v95 | extracted | comb_transition | fall_transition | 144 | 0 | 0.16 | max(5 %, 2 ps) | nand2_1 A->Y at 0.3854 ns, 55.42 fF: 0.25013 vs 0.24821 |
| ff_n40C_1v95 | extracted | comb_energy | rise_power | 144 | 0 | 0.07 | max(5 %, 1 fJ) | nand2_1 B->Y at 1.068 ns, 0.929 fF: 0.021297 vs 0.021372 |
| ff_n40C_1v95 | extracted | comb_energy | fall_power | 144 | 0 | 0.14 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.9013 ns, 18.4 fF: 0.034915 vs 0.034668 |
| ff_n40C_1v95 | extracted | clk_q_delay | cell_rise | 81 | 0 | 0.41 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 9.45 fF: 0.22773 vs 0.23249 |
| ff_n40C_1v95 | extracted | clk_q_delay | cell_fall | 81 | 0 | 0.49 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.136 ns, 37.8 fF: 0.25591 vs 0.2623 |
| ff_n40C_1v95 | extracted | clk_q_transition | rise_transition | 81 | 0 | 0.21 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.1447 ns, 29.55 fF: 0.059554 vs 0.058921 |
| ff_n40C_1v95 | extracted | clk_q_transition | fall_transition | 81 | 0 | 0.22 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.07019 ns, 9.45 fF: 0.02585 vs 0.026296 |
| ff_n40C_1v95 | extracted | clk_q_energy | rise_power | 81 | 0 | 0.05 | max(5 %, 1 fJ) | dfxtp_1 CLK->Q at 1.136 ns, 9.45 fF (CLK when D&!Q + Q): 0.065451 vs 0.065276 |
| ff_n40C_1v95 | extracted | clk_q_energy | fall_power | 81 | 0 | 0.19 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01321 ns, 37.8 fF (CLK when !D&Q + Q): -0.0034285 vs -0.0032417 |
| ff_n40C_1v95 | extracted | clear_delay | cell_fall | 51 | 0 | 0.11 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.3212 ns, 24.01 fF: 0.28992 vs 0.29146 |
| ff_n40C_1v95 | extracted | clear_transition | fall_transition | 51 | 0 | 0.30 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.204 ns, 9.324 fF: 0.079738 vs 0.080944 |
| ff_n40C_1v95 | extracted | clear_energy | fall_power | 51 | 0 | 0.03 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.5662 ns, 9.45 fF (RESET_B when Q + Q): 0.016435 vs 0.016407 |
| ff_n40C_1v95 | extracted | hidden_energy | rise_power | 120 | 0 | 0.17 | max(5 %, 1 fJ) | dfxtp_4 CLK when !D&!Q at 0.988 ns: 0.02302 vs 0.022824 |
| ff_n40C_1v95 | extracted | hidden_energy | fall_power | 132 | 0 | 0.74 | max(5 %, 1 fJ) | dfxtp_4 CLK when D&Q at 0.1859 ns: 0.027231 vs 0.026257 |
| ff_n40C_1v95 | extracted | pin_capacitance | rise_capacitance | 11 | 0 | 0.02 | 5 % | clkbuf_8 pin A at slew=0.1225ns load=0.02431pF: 0.0043663 vs 0.0043623 |
| ff_n40C_1v95 | extracted | pin_capacitance | fall_capacitance | 11 | 0 | 0.02 | 5 % | dfxtp_1 pin CLK at slew=0.1225ns load=0.01039pF: 0.0018653 vs 0.0018673 |
| ff_n40C_1v95 | extracted | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | dfxtp_1 pin D at slew=0.1225ns load=0.01039pF: 0.0018191 vs 0.0018207 |
| ff_n40C_1v95 | extracted | setup_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): 0.067002 vs 0.052002 |
| ff_n40C_1v95 | extracted | setup_rising | fall_constraint | 39 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): 0.10723 vs 0.11223 |
| ff_n40C_1v95 | extracted | hold_rising | rise_constraint | 39 | 3 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 D vs CLK at CLK 0.03684 ns, D 0.1357 ns (between entries): -0.028426 vs -0.043426 |
| ff_n40C_1v95 | extracted | hold_rising | fall_constraint | 39 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.1357 ns, D 0.7211 ns (between entries): -0.22194 vs -0.21694 |
| ff_n40C_1v95 | extracted | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 1.04 ns, RESET_B 0.03684 ns (between entries): -0.1382 vs -0.1532 |
| ff_n40C_1v95 | extracted | removal_rising | rise_constraint | 13 | 2 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.1357 ns, RESET_B 0.7211 ns (between entries): 0.36518 vs 0.38018 |
| ff_n40C_1v95 | extracted | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.1357 ns (between entries): 0.2792 vs 0.2642 |
| ff_n40C_1v95 | extracted | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.03684 ns (between entries): 0.17148 vs 0.15648 |
| ff_n40C_1v95 | extracted | leakage | leakage_power | 36 | 0 | 0.16 | max(2 %, 0.0001 pW) | nand2_1 when !A&!B at DC, gmin 1e-18 S: 8.4991e-07 vs 8.3426e-07 |
| ff_n40C_1v95 | extracted | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | nand2_1 cell at mean of 4 when states: 0.0027098 vs 0.0027099 |
| ss_150C_1v60 | schematic | comb_delay | cell_rise | 144 | 0 | 0.25 | max(5 %, 2 ps) | inv_1 A->Y at 2.658 ns, 11.26 fF: 0.84328 vs 0.85416 |
| ss_150C_1v60 | schematic | comb_delay | cell_fall | 144 | 0 | 0.27 | max(5 %, 2 ps) | inv_1 A->Y at 2.658 ns, 11.26 fF: 0.63546 vs 0.64407 |
| ss_150C_1v60 | schematic | comb_transition | rise_transition | 144 | 0 | 0.28 | max(5 %, 2 ps) | inv_1 A->Y at 0.262 ns, 9.798 fF: 0.16202 vs 0.1598 |
| ss_150C_1v60 | schematic | comb_transition | fall_transition | 144 | 0 | 0.23 | max(5 %, 2 ps) | nand2_1 A->Y at 0.262 ns, 8.777 fF: 0.15817 vs 0.15635 |
| ss_150C_1v60 | schematic | comb_energy | rise_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | nand2_1 B->Y at 1.937 ns, 2.105 fF: 0.010144 vs 0.010258 |
| ss_150C_1v60 | schematic | comb_energy | fall_power | 144 | 0 | 0.12 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.01525 ns, 45.34 fF: -0.024483 vs -0.024343 |
| ss_150C_1v60 | schematic | clk_q_delay | cell_rise | 81 | 0 | 0.51 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 3.54 ns, 8.022 fF: 0.94916 vs 0.97415 |
| ss_150C_1v60 | schematic | clk_q_delay | cell_fall | 81 | 0 | 0.57 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 3.54 ns, 8.022 fF: 0.85042 vs 0.87526 |
| ss_150C_1v60 | schematic | clk_q_transition | rise_transition | 81 | 0 | 0.22 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.2751 ns, 38.48 fF: 0.15577 vs 0.1541 |
| ss_150C_1v60 | schematic | clk_q_transition | fall_transition | 81 | 0 | 0.18 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01786 ns, 4.567 fF: 0.039033 vs 0.039392 |
| ss_150C_1v60 | schematic | clk_q_energy | rise_power | 81 | 0 | 0.06 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.0562 ns, 8.022 fF (CLK when RESET_B&D&!Q + Q): 0.024763 vs 0.024837 |
| ss_150C_1v60 | schematic | clk_q_energy | fall_power | 81 | 0 | 0.29 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.2751 ns, 38.48 fF (CLK when !D&Q + Q): -0.020125 vs -0.019839 |
| ss_150C_1v60 | schematic | clear_delay | cell_fall | 51 | 0 | 0.20 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 3.805 ns, 11.76 fF: 1.4973 vs 1.5123 |
| ss_150C_1v60 | schematic | clear_transition | fall_transition | 51 | 0 | 0.40 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.4282 ns, 0.5979 fF: 0.036234 vs 0.035436 |
| ss_150C_1v60 | schematic | clear_energy | fall_power | 51 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.03917 ns, 18.3 fF (RESET_B when Q + Q): -0.010008 vs -0.0099648 |
| ss_150C_1v60 | schematic | hidden_energy | rise_power | 120 | 0 | 0.05 | max(5 %, 1 fJ) | dfrtp_1 D when RESET_B&!CLK at 2.979 ns: 0.0069747 vs 0.0069281 |
| ss_150C_1v60 | schematic | hidden_energy | fall_power | 132 | 0 | 0.36 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 0.3753 ns: 0.0089919 vs 0.0086301 |
| ss_150C_1v60 | schematic | pin_capacitance | rise_capacitance | 11 | 0 | 0.03 | 5 % | dfxtp_1 pin D at slew=0.2236ns load=0.01316pF: 0.0010653 vs 0.0010671 |
| ss_150C_1v60 | schematic | pin_capacitance | fall_capacitance | 11 | 0 | 0.04 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0019138 vs 0.0019176 |
| ss_150C_1v60 | schematic | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0019239 vs 0.001926 |
| ss_150C_1v60 | schematic | setup_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): 0.14725 vs 0.16225 |
| ss_150C_1v60 | schematic | setup_rising | fall_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): 1.0342 vs 1.0192 |
| ss_150C_1v60 | schematic | hold_rising | rise_constraint | 39 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.3969 ns, D 3.15 ns (between entries): -0.40539 vs -0.39039 |
| ss_150C_1v60 | schematic | hold_rising | fall_constraint | 39 | 7 | 1.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.063 ns, D 0.3969 ns (between entries): -0.16076 vs -0.17576 |
| ss_150C_1v60 | schematic | recovery_rising | rise_constraint | 13 | 4 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.097 vs 1.082 |
| ss_150C_1v60 | schematic | removal_rising | rise_constraint | 13 | 2 | 1.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.3969 ns, RESET_B 3.15 ns (between entries): 1.2019 vs 1.2169 |
| ss_150C_1v60 | schematic | min_pulse_width | rise_constraint | 21 | 6 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 0.063 ns (between entries): 0.28588 vs 0.27088 |
| ss_150C_1v60 | schematic | min_pulse_width | fall_constraint | 28 | 8 | 1.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.063 ns (between entries): 0.34394 vs 0.32894 |
| ss_150C_1v60 | schematic | leakage | leakage_power | 36 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 when !CLK&D&RESET_B&Q at DC, gmin 1e-18 S: 0.034317 vs 0.034315 |
| ss_150C_1v60 | schematic | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | clkbuf_8 cell at mean of 2 when states: 0.095769 vs 0.09577 |

Units: ns, pJ, pF, nW. For setup/hold the harness value is its own boundary (the smallest probe, in 5 ps steps, from which every later one passes).

## Numerics

Characterisation runs at reltol 1e-06, a max step of 1/20 of the input edge within 5-50 ps, sources and loads altered in place without `reset`. The study that chose them, every kit grid point against the harness, is in [numerics.md](numerics.md).

## Against the kit's shipped tables

Point for point on the kit's own grid (ASTEL's grids contain it), per arc class: combinational and CLK->Q apart, setup and hold apart. Bounds on the median |error|: delay and transition 25 % plain, 10 % extracted; internal energy 50 %; setup/hold and pin capacitance are reported (setup/hold values cross zero). Only corners the kit ships: tt_025C_1v80, ff_n40C_1v95; elsewhere no shipped table.

Every cell characterised, then the cells written (the gates leave out the rest: see 'Models left out').

| corner | netlist | arc class | points | median abs rel err | median signed | median abs | written: median abs rel err | bound |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | comb_delay | 392 | 14.1 % | -12.8 % | 0.0263 | 14.1 % | 25 % |
| tt_025C_1v80 | schematic | comb_transition | 392 | 14.6 % | -14.5 % | 0.01258 | 14.6 % | 25 % |
| tt_025C_1v80 | schematic | comb_energy | 392 | 13.0 % | -4.6 % | 0.004323 | 13.0 % | 50 % |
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
| tt_025C_1v80 | schematic | pin_capacitance | 22 | 25.5 % | -25.5 % | 0.0004645 | 15.0 % | - |
| tt_025C_1v80 | extracted | comb_delay | 392 | 10.2 % | -5.6 % | 0.01727 | 8.3 % | 10 % |
| tt_025C_1v80 | extracted | comb_transition | 392 | 7.8 % | -2.7 % | 0.007517 | 7.5 % | 10 % |
| tt_025C_1v80 | extracted | comb_energy | 392 | 6.9 % | +1.7 % | 0.003539 | 10.9 % | 50 % |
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
| tt_025C_1v80 | extracted | pin_capacitance | 22 | 4.5 % | +4.5 % | 7.681e-05 | 2.5 % | - |
| ff_n40C_1v95 | schematic | comb_delay | 392 | 13.1 % | -12.5 % | 0.02187 | 13.1 % | 25 % |
| ff_n40C_1v95 | schematic | comb_transition | 392 | 12.5 % | -12.5 % | 0.009408 | 12.5 % | 25 % |
| ff_n40C_1v95 | schematic | comb_energy | 392 | 10.3 % | -3.4 % | 0.00475 | 10.3 % | 50 % |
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
| ff_n40C_1v95 | schematic | pin_capacitance | 22 | 26.4 % | -26.4 % | 0.0005043 | 14.3 % | - |
| ff_n40C_1v95 | extracted | comb_delay | 392 | 10.4 % | -7.4 % | 0.01542 | 8.9 % | 10 % |
| ff_n40C_1v95 | extracted | comb_transition | 392 | 6.1 % | -3.0 % | 0.005015 | 5.7 % | 10 % |
| ff_n40C_1v95 | extracted | comb_energy | 392 | 7.0 % | +1.4 % | 0.004109 | 9.1 % | 50 % |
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
| ff_n40C_1v95 | extracted | pin_capacitance | 22 | 4.4 % | +4.4 % | 9.389e-05 | 3.8 % | - |

Histograms (tt_025C_1v80 schematic): [comb_delay](hist_tt_025C_1v80_schematic_comb_delay.png), [comb_transition](hist_tt_025C_1v80_schematic_comb_transition.png), [comb_energy](hist_tt_025C_1v80_schematic_comb_energy.png), [clk_q_delay](hist_tt_025C_1v80_schematic_clk_q_delay.png), [clk_q_transition](hist_tt_025C_1v80_schematic_clk_q_transition.png), [clk_q_energy](hist_tt_025C_1v80_schematic_clk_q_energy.png), [clear_delay](hist_tt_025C_1v80_schematic_clear_delay.png), [clear_transition](hist_tt_025C_1v80_schematic_clear_transition.png), [clear_energy](hist_tt_025C_1v80_schematic_clear_energy.png), [hidden_energy](hist_tt_025C_1v80_schematic_hidden_energy.png), [setup_rising](hist_tt_025C_1v80_schematic_setup_rising.png), [hold_rising](hist_tt_025C_1v80_schematic_hold_rising.png), [recovery_rising](hist_tt_025C_1v80_schematic_recovery_rising.png), [removal_rising](hist_tt_025C_1v80_schematic_removal_rising.png), [min_pulse_width](hist_tt_025C_1v80_schematic_min_pulse_width.png), [pin_capacitance](hist_tt_025C_1v80_schematic_pin_capacitance.png)

Histograms (tt_025C_1v80 extracted): [comb_delay](hist_tt_025C_1v80_extracted_comb_delay.png), [comb_transition](hist_tt_025C_1v80_extracted_comb_transition.png), [comb_energy](hist_tt_025C_1v80_extracted_comb_energy.png), [clk_q_delay](hist_tt_025C_1v80_extracted_clk_q_delay.png), [clk_q_transition](hist_tt_025C_1v80_extracted_clk_q_transition.png), [clk_q_energy](hist_tt_025C_1v80_extracted_clk_q_energy.png), [clear_delay](hist_tt_025C_1v80_extracted_clear_delay.png), [clear_transition](hist_tt_025C_1v80_extracted_clear_transition.png), [clear_energy](hist_tt_025C_1v80_extracted_clear_energy.png), [hidden_energy](hist_tt_025C_1v80_extracted_hidden_energy.png), [setup_rising](hist_tt_025C_1v80_extracted_setup_rising.png), [hold_rising](hist_tt_025C_1v80_extracted_hold_rising.png), [recovery_rising](hist_tt_025C_1v80_extracted_recovery_rising.png), [removal_rising](hist_tt_025C_1v80_extracted_removal_rising.png), [min_pulse_width](hist_tt_025C_1v80_extracted_min_pulse_width.png), [pin_capacitance](hist_tt_025C_1v80_extracted_pin_capacitance.png)

Histograms (ff_n40C_1v95 schematic): [comb_delay](hist_ff_n40C_1v95_schematic_comb_delay.png), [comb_transition](hist_ff_n40C_1v95_schematic_comb_transition.png), [comb_energy](hist_ff_n40C_1v95_schematic_comb_energy.png), [clk_q_delay](hist_ff_n40C_1v95_schematic_clk_q_delay.png), [clk_q_transition](hist_ff_n40C_1v95_schematic_clk_q_transition.png), [clk_q_energy](hist_ff_n40C_1v95_schematic_clk_q_energy.png), [clear_delay](hist_ff_n40C_1v95_schematic_clear_delay.png), [clear_transition](hist_ff_n40C_1v95_schematic_clear_transition.png), [clear_energy](hist_ff_n40C_1v95_schematic_clear_energy.png), [hidden_energy](hist_ff_n40C_1v95_schematic_hidden_energy.png), [setup_rising](hist_ff_n40C_1v95_schematic_setup_rising.png), [hold_rising](hist_ff_n40C_1v95_schematic_hold_rising.png), [recovery_rising](hist_ff_n40C_1v95_schematic_recovery_rising.png), [removal_rising](hist_ff_n40C_1v95_schematic_removal_rising.png), [min_pulse_width](hist_ff_n40C_1v95_schematic_min_pulse_width.png), [pin_capacitance](hist_ff_n40C_1v95_schematic_pin_capacitance.png)

Histograms (ff_n40C_1v95 extracted): [comb_delay](hist_ff_n40C_1v95_extracted_comb_delay.png), [comb_transition](hist_ff_n40C_1v95_extracted_comb_transition.png), [comb_energy](hist_ff_n40C_1v95_extracted_comb_energy.png), [clk_q_delay](hist_ff_n40C_1v95_extracted_clk_q_delay.png), [clk_q_transition](hist_ff_n40C_1v95_extracted_clk_q_transition.png), [clk_q_energy](hist_ff_n40C_1v95_extracted_clk_q_energy.png), [clear_delay](hist_ff_n40C_1v95_extracted_clear_delay.png), [clear_transition](hist_ff_n40C_1v95_extracted_clear_transition.png), [clear_energy](hist_ff_n40C_1v95_extracted_clear_energy.png), [hidden_energy](hist_ff_n40C_1v95_extracted_hidden_energy.png), [setup_rising](hist_ff_n40C_1v95_extracted_setup_rising.png), [hold_rising](hist_ff_n40C_1v95_extracted_hold_rising.png), [recovery_rising](hist_ff_n40C_1v95_extracted_recovery_rising.png), [removal_rising](hist_ff_n40C_1v95_extracted_removal_rising.png), [min_pulse_width](hist_ff_n40C_1v95_extracted_min_pulse_width.png), [pin_capacitance](hist_ff_n40C_1v95_extracted_pin_capacitance.png)

The two energy accountings side by side, CLK->Q internal energy against the kit's (median |error| over the kit's grid): as written, in the kit's split (the clock's own share under CLK, the rest on Q), and as it would be with the whole edge on Q (Q's table plus ASTEL's CLK group for the state before the edge, same transition):

| corner | netlist | as written (kit's split) | whole edge on Q | points |
|---|---|---|---|---|
| tt_025C_1v80 | schematic | nan % | nan % | 0 |
| tt_025C_1v80 | extracted | 10.0 % | 95.5 % | 98 |
| ff_n40C_1v95 | schematic | nan % | nan % | 0 |
| ff_n40C_1v95 | extracted | 8.4 % | 87.0 % | 98 |

Internal energy follows the kit's accounting (supply energy of the edge less leakage and half C V^2 of the load on each edge); the other common split (rise E - C V^2, fall E) moves each edge by C V^2 / 2 and sums the same over a cycle. On a flop, as the kit does, an edge that switches Q books the input pin's own share (the same edge with Q already at its new value) under that pin and the rest on Q (clk_q_energy above; hidden power below).

Pin capacitance is defined as the charge the pin's source delivers over its linear ramp, over VDD, at the middle transition and load of the pin's delay table (other inputs sensitising; a flop's D with the clock low and settled; a clear at the middle of its clear arc's table, falling with Q high and rising with Q low).

## Flops

Per flop, corner and netlist, against the independent harness: worst |error| / tolerance (points, out of bound) for CLK->Q and RESET_B->Q (delay, transition, energy at 4, 16, 64 x Cin(inv_1)), hidden power per `when` and pin capacitance; for each constraint, the table entries whose written value + 10 ps passes and - 10 ps fails, and the widest distance from the written value to the harness's own boundary.

| corner | netlist | flop | CLK->Q | RESET_B->Q | hidden power | pin cap | setup_rising | hold_rising | recovery_rising | removal_rising | min_pulse_width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | dfrtp_1 | 0.38 (162) | 0.19 (153) | 0.47 (108) | 0.04 (9) | 25/26, 15 ps | 25/26, 15 ps | 9/13, 15 ps | 11/13, 15 ps | 15/21, 15 ps |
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
| ff_n40C_1v95 | schematic | dfxtp_4 | 0.72 (162) | - | 0.63 (72) | 0.02 (6) | 23/26, 15 ps | 26/26, 10 ps | - | - | 10/14, 15 ps |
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
| Combinational | internal | 8.586 | 10.48 | -1.897 |
| Combinational | switching | 11.4 | 11.48 | -0.08593 |
| Combinational | leakage | 5.231e-05 | 5.831e-05 | -6.006e-06 |
| Combinational | total | 19.98 | 21.96 | -1.983 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 8.586 | 10.48 | -1.897 |
| Total | switching | 11.4 | 11.48 | -0.08593 |
| Total | leakage | 5.231e-05 | 5.831e-05 | -6.006e-06 |
| Total | total | 19.98 | 21.96 | -1.983 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| **all** |  | **all groups** | 0 | 0 | 0 |

Rebuild against report_power: every instance reconciled.

### tt_025C_1v80 extracted

report_power on the design of the library's own cells in a chain (no inverter written).

Design all_cells_mapped.v, constraints all_cells.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 10.89 | 8.829 | 2.064 |
| Sequential | switching | 0.273 | 0.2694 | 0.003627 |
| Sequential | leakage | 1.415e-05 | 8.359e-06 | 5.794e-06 |
| Sequential | total | 11.17 | 9.098 | 2.068 |
| Combinational | internal | 8.002 | 7.23 | 0.7721 |
| Combinational | switching | 13.64 | 13.62 | 0.0205 |
| Combinational | leakage | 2.305e-05 | 3.153e-05 | -8.472e-06 |
| Combinational | total | 21.64 | 20.85 | 0.7926 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 18.9 | 16.06 | 2.836 |
| Total | switching | 13.91 | 13.89 | 0.02413 |
| Total | leakage | 3.721e-05 | 3.988e-05 | -2.679e-06 |
| Total | total | 32.81 | 29.95 | 2.861 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| u3 | dfxtp_1 (Q=s3) | CLK | 9.673 | 7.96 | 1.713 |
| u3 | dfxtp_1 (Q=s3) | CLK->Q | 0.8587 | 0.7717 | 0.08699 |
| u3 | dfxtp_1 (Q=s3) | D | 0.3619 | 0.09734 | 0.2645 |
| u3 | dfxtp_1 (Q=s3) | **all groups** | 10.89 | 8.829 | 2.064 |
| **all** |  | CLK | 9.673 | 7.96 | 1.713 |
| **all** |  | CLK->Q | 0.8587 | 0.7717 | 0.08699 |
| **all** |  | D | 0.3619 | 0.09734 | 0.2645 |
| **all** |  | **all groups** | 10.89 | 8.829 | 2.064 |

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
| Combinational | internal | 10.34 | 12.25 | -1.908 |
| Combinational | switching | 13.47 | 13.56 | -0.09252 |
| Combinational | leakage | 0.0001807 | 0.0002108 | -3.003e-05 |
| Combinational | total | 23.8 | 25.8 | -2.001 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 10.34 | 12.25 | -1.908 |
| Total | switching | 13.47 | 13.56 | -0.09252 |
| Total | leakage | 0.0001807 | 0.0002108 | -3.003e-05 |
| Total | total | 23.8 | 25.8 | -2.001 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| **all** |  | **all groups** | 0 | 0 | 0 |

Rebuild against report_power: every instance reconciled.

### ff_n40C_1v95 extracted

report_power on the design of the library's own cells in a chain (no inverter written).

Design all_cells_mapped.v, constraints all_cells.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 12.68 | 10.24 | 2.44 |
| Sequential | switching | 0.3321 | 0.3186 | 0.01341 |
| Sequential | leakage | 5.458e-05 | 1.45e-05 | 4.008e-05 |
| Sequential | total | 13.01 | 10.55 | 2.453 |
| Combinational | internal | 9.143 | 8.241 | 0.9014 |
| Combinational | switching | 16.23 | 16.18 | 0.05245 |
| Combinational | leakage | 7.837e-05 | 9.42e-05 | -1.584e-05 |
| Combinational | total | 25.38 | 24.42 | 0.9538 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 21.82 | 18.48 | 3.341 |
| Total | switching | 16.56 | 16.5 | 0.06586 |
| Total | leakage | 0.0001329 | 0.0001087 | 2.425e-05 |
| Total | total | 38.38 | 34.98 | 3.407 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| u3 | dfxtp_1 (Q=s3) | CLK | 11.27 | 9.259 | 2.01 |
| u3 | dfxtp_1 (Q=s3) | CLK->Q | 0.9868 | 0.8674 | 0.1193 |
| u3 | dfxtp_1 (Q=s3) | D | 0.4192 | 0.1089 | 0.3103 |
| u3 | dfxtp_1 (Q=s3) | **all groups** | 12.68 | 10.24 | 2.44 |
| **all** |  | CLK | 11.27 | 9.259 | 2.01 |
| **all** |  | CLK->Q | 0.9868 | 0.8674 | 0.1193 |
| **all** |  | D | 0.4192 | 0.1089 | 0.3103 |
| **all** |  | **all groups** | 12.68 | 10.24 | 2.44 |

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
| nand2_1 | !A&!B | 0.05571 | 0.05563 | 0.03006 | 1.85 |
| nand2_1 | !A&B | 0.1981 | 0.1981 | 0.2796 | 0.708 |
| nand2_1 | A&!B | 0.1901 | 0.19 | 0.2199 | 0.864 |
| nand2_1 | A&B | 3.007 | 3.007 | 7.942 | 0.379 |
| nand2_1 | cell_leakage_power | 0.8627 | 0.8627 | 2.118 | 0.407 |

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
| nand2_1 | !A&!B | 0.01529 | 0.01521 | 0.03006 | 0.509 |
| nand2_1 | !A&B | 0.1813 | 0.1813 | 0.2796 | 0.648 |
| nand2_1 | A&!B | 0.1389 | 0.1389 | 0.2199 | 0.632 |
| nand2_1 | A&B | 2.971 | 2.972 | 7.942 | 0.374 |
| nand2_1 | cell_leakage_power | 0.8267 | 0.8267 | 2.118 | 0.39 |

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
| nand2_1 | !A&!B | 0.4861 | 0.486 | - | - |
| nand2_1 | !A&B | 2.534 | 2.534 | - | - |
| nand2_1 | A&!B | 2.095 | 2.095 | - | - |
| nand2_1 | A&B | 6.123 | 6.123 | - | - |
| nand2_1 | cell_leakage_power | 2.809 | 2.809 | - | - |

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
| nand2_1 | !A&!B | 16.4 | 16.4 | - | - |
| nand2_1 | !A&B | 16.94 | 16.94 | - | - |
| nand2_1 | A&!B | 26.77 | 26.77 | - | - |
| nand2_1 | A&B | 14.32 | 14.32 | - | - |
| nand2_1 | cell_leakage_power | 18.61 | 18.61 | - | - |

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
| nand2_1 | !A&!B | 0.03756 | 0.03755 | 0.008118 | 4.63 |
| nand2_1 | !A&B | 0.05362 | 0.05358 | 0.02275 | 2.36 |
| nand2_1 | A&!B | 0.08156 | 0.08157 | 0.02437 | 3.35 |
| nand2_1 | A&B | 10.82 | 10.82 | 12.43 | 0.87 |
| nand2_1 | cell_leakage_power | 2.748 | 2.748 | 3.121 | 0.88 |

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
| nand2_1 | !A&!B | 0.0008499 | 0.0008343 | 0.008118 | 0.105 |
| nand2_1 | !A&B | 0.03411 | 0.03415 | 0.02275 | 1.5 |
| nand2_1 | A&!B | 0.02376 | 0.02378 | 0.02437 | 0.975 |
| nand2_1 | A&B | 10.78 | 10.78 | 12.43 | 0.867 |
| nand2_1 | cell_leakage_power | 2.71 | 2.71 | 3.121 | 0.868 |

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
| nand2_1 | !A&!B | 1.465 | 1.465 | - | - |
| nand2_1 | !A&B | 7.492 | 7.492 | - | - |
| nand2_1 | A&!B | 6.17 | 6.17 | - | - |
| nand2_1 | A&B | 30.21 | 30.21 | - | - |
| nand2_1 | cell_leakage_power | 11.33 | 11.33 | - | - |

## Setup and hold

Bisection on the D-to-CLK offset, 13 steps after a bracket check (the lower bracket must fail). Pass: Q crosses 50 % of its new value by CLK(50 %) + 1.10 x the CLK->Q delay with D far from the edge (the kit's violation_delay_degrade_pct, written on each group), and ends on the new value.

## Benchmark

This run's own figures (6617 decks taken from stored results, so not a full run); phased against one pool at four corners: [pool.md](pool.md).

- ngspice processes started: 0
- transients run: 0
- ngspice CPU seconds: 0; whole job wall clock: 38 s
- model + netlist loading: 0.204 CPU s a process, no ngspice run
- busy cores: 0.1 (all child CPU time over the wall clock; one pool for extraction, characterisation, harness and faults)
