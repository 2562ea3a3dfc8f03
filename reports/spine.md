# Spine report: sky130_fd_sc_hd at tt_025C_1v80, ss_125C_1v60, ff_n40C_1v95, ss_150C_1v60

Cells clkbuf_8, dfrtp_1, dfxtp_1, dfxtp_4, inv_1, nand2_1; two netlists: the kit's schematic (plain) and Magic's extraction of the kit layout (checked against the schematic by netgen). Made by `python -m astel spine`; every number is from ASTEL's own ngspice runs.

## Corners

| corner | process | temperature | supply | netlists | grids from | kit's tables | mark |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 25 C | 1.8 V | schematic, extracted | tt_025C_1v80 | shipped | - |
| ss_125C_1v60 | ss | 125 C | 1.6 V | schematic, extracted | ss_100C_1v60 | no shipped table | - |
| ff_n40C_1v95 | ff | -40 C | 1.95 V | schematic, extracted | ff_n40C_1v95 | shipped | - |
| ss_150C_1v60 | ss | 150 C | 1.6 V | schematic | ss_100C_1v60 | no shipped table | MODEL EXTRAPOLATION: 150 C IS OUTSIDE -40..125 C |

Models are meant for -40..125 C and supplies up to 1.95 V (`astel/corner.py` says where that comes from); a corner outside is marked MODEL EXTRAPOLATION here and in its Liberty's comment. Where the kit ships no table at a corner, its figures rest on the independent harness alone.

## Input capacitance of inv_1 and the flop loads

| corner | netlist | Cin(inv_1.A) | flop held-out loads 4/16/64 x Cin |
|---|---|---|---|
| tt_025C_1v80 | schematic | 1.850 fF | 7.40, 29.60, 118.41 fF |
| tt_025C_1v80 | extracted | 2.179 fF | 8.72, 34.86, 139.45 fF |
| ss_125C_1v60 | schematic | 1.796 fF | 7.19, 28.74, 114.96 fF |
| ss_125C_1v60 | extracted | 2.128 fF | 8.51, 34.05, 136.18 fF |
| ff_n40C_1v95 | schematic | 1.940 fF | 7.76, 31.05, 124.19 fF |
| ff_n40C_1v95 | extracted | 2.277 fF | 9.11, 36.43, 145.73 fF |
| ss_150C_1v60 | schematic | 1.819 fF | 7.28, 29.11, 116.45 fF |

## Every entry type against the independent harness

The harness (`astel/check/direct/`) writes its own decks as a SPICE user would (written-out PWL sources, `.meas` in the deck, `.op` for DC), one point per deck, and shares no template, stimulus or measurement code with the characterisation. Timing and energy are checked at points the tables never saw (grid-cell centres; for the flops the loads 4, 16, 64 x Cin(inv_1)), pairing edges from the written timing_sense; capacitance at its defining point; setup/hold by probes at the written value +- 10 ps; leakage by DC operating points.

| corner | netlist | class | entry | points | out of bound | worst err / tol | bound | worst point |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | comb_delay | cell_rise | 144 | 0 | 0.15 | max(5 %, 2 ps) | inv_1 A->Y at 0.8901 ns, 32.5 fF: 0.65701 vs 0.66208 |
| tt_025C_1v80 | schematic | comb_delay | cell_fall | 144 | 0 | 0.33 | max(5 %, 2 ps) | inv_1 A->Y at 1.097 ns, 7.448 fF: 0.13469 vs 0.13697 |
| tt_025C_1v80 | schematic | comb_transition | rise_transition | 144 | 0 | 0.23 | max(5 %, 2 ps) | inv_1 A->Y at 0.7223 ns, 32.5 fF: 0.39962 vs 0.39509 |
| tt_025C_1v80 | schematic | comb_transition | fall_transition | 144 | 0 | 0.20 | max(5 %, 2 ps) | nand2_1 A->Y at 0.5862 ns, 49.68 fF: 0.40617 vs 0.40205 |
| tt_025C_1v80 | schematic | comb_energy | rise_power | 144 | 0 | 0.08 | max(5 %, 1 fJ) | nand2_1 B->Y at 0.8901 ns, 1.034 fF: 0.009904 vs 0.0099858 |
| tt_025C_1v80 | schematic | comb_energy | fall_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | clkbuf_8 A->X at 1.097 ns, 15.59 fF: 0.012075 vs 0.011963 |
| tt_025C_1v80 | schematic | clk_q_delay | cell_rise | 63 | 0 | 0.35 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.988 ns, 7.401 fF: 0.32327 vs 0.32908 |
| tt_025C_1v80 | schematic | clk_q_delay | cell_fall | 63 | 0 | 0.42 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.988 ns, 29.6 fF: 0.33944 vs 0.34675 |
| tt_025C_1v80 | schematic | clk_q_transition | rise_transition | 63 | 0 | 0.17 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.1859 ns, 29.6 fF: 0.088079 vs 0.087336 |
| tt_025C_1v80 | schematic | clk_q_transition | fall_transition | 63 | 0 | 0.15 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.217 ns, 7.401 fF: 0.028883 vs 0.029181 |
| tt_025C_1v80 | schematic | clk_q_energy | rise_power | 63 | 0 | 0.04 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.035 ns, 29.6 fF: 0.08156 vs 0.081713 |
| tt_025C_1v80 | schematic | clk_q_energy | fall_power | 63 | 0 | 0.24 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01518 ns, 29.6 fF: -0.012406 vs -0.01217 |
| tt_025C_1v80 | schematic | clear_delay | cell_fall | 39 | 0 | 0.15 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.217 ns, 7.401 fF: 0.58256 vs 0.58683 |
| tt_025C_1v80 | schematic | clear_transition | fall_transition | 39 | 0 | 0.13 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.351 ns, 29.6 fF: 0.13675 vs 0.13587 |
| tt_025C_1v80 | schematic | clear_energy | fall_power | 39 | 0 | 0.03 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.01232 ns, 29.6 fF: -0.031216 vs -0.031175 |
| tt_025C_1v80 | schematic | hidden_energy | rise_power | 78 | 0 | 0.05 | max(5 %, 1 fJ) | dfrtp_1 D when RESET_B&!CLK at 0.988 ns: 0.0081852 vs 0.0081356 |
| tt_025C_1v80 | schematic | hidden_energy | fall_power | 114 | 0 | 0.47 | max(5 %, 1 fJ) | dfrtp_1 CLK when RESET_B&D&Q at 0.988 ns: 0.011625 vs 0.01115 |
| tt_025C_1v80 | schematic | pin_capacitance | rise_capacitance | 11 | 0 | 0.02 | 5 % | dfrtp_1 pin D at slew=0.1225ns load=0.009351pF: 0.0010745 vs 0.0010758 |
| tt_025C_1v80 | schematic | pin_capacitance | fall_capacitance | 11 | 0 | 0.04 | 5 % | clkbuf_8 pin A at slew=0.1225ns load=0.02132pF: 0.0029628 vs 0.0029568 |
| tt_025C_1v80 | schematic | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | clkbuf_8 pin A at slew=0.1225ns load=0.02132pF: 0.003109 vs 0.0031057 |
| tt_025C_1v80 | schematic | setup_rising | rise_constraint | 27 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: 0.035864 vs 0.035864 |
| tt_025C_1v80 | schematic | setup_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.5 ns, D 0.5 ns: 0.21644 vs 0.22144 |
| tt_025C_1v80 | schematic | hold_rising | rise_constraint | 27 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: -0.020366 vs -0.020366 |
| tt_025C_1v80 | schematic | hold_rising | fall_constraint | 27 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: -0.037966 vs -0.037966 |
| tt_025C_1v80 | schematic | recovery_rising | rise_constraint | 9 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 1.5 ns, RESET_B 0.5 ns: -0.096018 vs -0.091018 |
| tt_025C_1v80 | schematic | removal_rising | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: 0.18214 vs 0.18214 |
| tt_025C_1v80 | schematic | min_pulse_width | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 1.5 ns (value - 10 ps lies below the floor 2.5 ns and cannot be probed: only value + 10 ps is judged): 2.5 vs 2.5 |
| tt_025C_1v80 | schematic | min_pulse_width | fall_constraint | 12 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 1.5 ns (value - 10 ps lies below the floor 2.5 ns and cannot be probed: only value + 10 ps is judged): 2.5 vs 2.5 |
| tt_025C_1v80 | schematic | leakage | leakage_power | 36 | 0 | 0.08 | max(2 %, 0.0001 pW) | nand2_1 when !A&!B at DC, gmin 1e-18 S: 5.8666e-05 vs 5.8577e-05 |
| tt_025C_1v80 | schematic | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | nand2_1 cell at mean of 4 when states: 0.0014845 vs 0.0014844 |
| tt_025C_1v80 | extracted | comb_delay | cell_rise | 144 | 0 | 0.14 | max(5 %, 2 ps) | inv_1 A->Y at 0.8901 ns, 32.5 fF: 0.66489 vs 0.66973 |
| tt_025C_1v80 | extracted | comb_delay | cell_fall | 144 | 0 | 0.27 | max(5 %, 2 ps) | inv_1 A->Y at 1.097 ns, 7.448 fF: 0.14848 vs 0.15052 |
| tt_025C_1v80 | extracted | comb_transition | rise_transition | 144 | 0 | 0.22 | max(5 %, 2 ps) | nand2_1 A->Y at 0.7223 ns, 30.62 fF: 0.39331 vs 0.38907 |
| tt_025C_1v80 | extracted | comb_transition | fall_transition | 144 | 0 | 0.19 | max(5 %, 2 ps) | nand2_1 A->Y at 0.5862 ns, 49.68 fF: 0.41142 vs 0.40751 |
| tt_025C_1v80 | extracted | comb_energy | rise_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | nand2_1 B->Y at 0.8901 ns, 1.034 fF: 0.012313 vs 0.012426 |
| tt_025C_1v80 | extracted | comb_energy | fall_power | 144 | 0 | 0.09 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.07267 ns, 29.15 fF: 0.0051714 vs 0.0052604 |
| tt_025C_1v80 | extracted | clk_q_delay | cell_rise | 63 | 0 | 0.31 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.988 ns, 8.716 fF: 0.49607 vs 0.50387 |
| tt_025C_1v80 | extracted | clk_q_delay | cell_fall | 63 | 0 | 0.34 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.988 ns, 34.86 fF: 0.54633 vs 0.55566 |
| tt_025C_1v80 | extracted | clk_q_transition | rise_transition | 63 | 0 | 0.18 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.217 ns, 34.86 fF: 0.10871 vs 0.10776 |
| tt_025C_1v80 | extracted | clk_q_transition | fall_transition | 63 | 0 | 0.19 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.1859 ns, 8.716 fF: 0.038569 vs 0.03895 |
| tt_025C_1v80 | extracted | clk_q_energy | rise_power | 63 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.08067 ns, 8.716 fF: 0.049971 vs 0.05007 |
| tt_025C_1v80 | extracted | clk_q_energy | fall_power | 63 | 0 | 0.23 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.035 ns, 34.86 fF: 0.00092121 vs 0.0011485 |
| tt_025C_1v80 | extracted | clear_delay | cell_fall | 39 | 0 | 0.11 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.217 ns, 8.716 fF: 0.6919 vs 0.69581 |
| tt_025C_1v80 | extracted | clear_transition | fall_transition | 39 | 0 | 0.18 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.351 ns, 34.86 fF: 0.17482 vs 0.1733 |
| tt_025C_1v80 | extracted | clear_energy | fall_power | 39 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.04312 ns, 8.716 fF: 0.01436 vs 0.014401 |
| tt_025C_1v80 | extracted | hidden_energy | rise_power | 78 | 0 | 0.08 | max(5 %, 1 fJ) | dfxtp_1 CLK when !D&!Q at 0.988 ns: 0.018464 vs 0.018389 |
| tt_025C_1v80 | extracted | hidden_energy | fall_power | 114 | 0 | 0.78 | max(5 %, 1 fJ) | dfxtp_4 CLK when D&Q at 0.988 ns: 0.022727 vs 0.02187 |
| tt_025C_1v80 | extracted | pin_capacitance | rise_capacitance | 11 | 0 | 0.03 | 5 % | dfxtp_4 pin D at slew=0.1225ns load=0.01653pF: 0.0016405 vs 0.0016432 |
| tt_025C_1v80 | extracted | pin_capacitance | fall_capacitance | 11 | 0 | 0.05 | 5 % | nand2_1 pin A at slew=0.1225ns load=0.009128pF: 0.0021166 vs 0.0021217 |
| tt_025C_1v80 | extracted | pin_capacitance | capacitance | 11 | 0 | 0.03 | 5 % | nand2_1 pin A at slew=0.1225ns load=0.009128pF: 0.0021272 vs 0.0021299 |
| tt_025C_1v80 | extracted | setup_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.5 ns, D 0.01 ns: 0.00025431 vs 0.0052543 |
| tt_025C_1v80 | extracted | setup_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: 0.11396 vs 0.11896 |
| tt_025C_1v80 | extracted | hold_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_4 D vs CLK at CLK 0.5 ns, D 1.5 ns: -0.10794 vs -0.10294 |
| tt_025C_1v80 | extracted | hold_rising | fall_constraint | 27 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: -0.03351 vs -0.03351 |
| tt_025C_1v80 | extracted | recovery_rising | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: -0.17472 vs -0.17472 |
| tt_025C_1v80 | extracted | removal_rising | rise_constraint | 9 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: 0.28684 vs 0.29184 |
| tt_025C_1v80 | extracted | min_pulse_width | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 1.5 ns (value - 10 ps lies below the floor 2.5 ns and cannot be probed: only value + 10 ps is judged): 2.5 vs 2.5 |
| tt_025C_1v80 | extracted | min_pulse_width | fall_constraint | 12 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.01 ns: 0.23444 vs 0.23944 |
| tt_025C_1v80 | extracted | leakage | leakage_power | 36 | 0 | 0.28 | max(2 %, 0.0001 pW) | nand2_1 when !A&!B at DC, gmin 1e-18 S: 1.7661e-05 vs 1.7563e-05 |
| tt_025C_1v80 | extracted | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | nand2_1 cell at mean of 4 when states: 0.0014484 vs 0.0014483 |
| ss_125C_1v60 | schematic | comb_delay | cell_rise | 144 | 0 | 0.23 | max(5 %, 2 ps) | inv_1 A->Y at 2.617 ns, 57.9 fF: 1.7815 vs 1.8023 |
| ss_125C_1v60 | schematic | comb_delay | cell_fall | 144 | 0 | 0.69 | max(5 %, 2 ps) | inv_1 A->Y at 2.617 ns, 1.157 fF: 0.063199 vs 0.065444 |
| ss_125C_1v60 | schematic | comb_transition | rise_transition | 144 | 0 | 0.32 | max(5 %, 2 ps) | inv_1 A->Y at 0.1965 ns, 6.188 fF: 0.10637 vs 0.10469 |
| ss_125C_1v60 | schematic | comb_transition | fall_transition | 144 | 0 | 0.26 | max(5 %, 2 ps) | inv_1 A->Y at 0.2545 ns, 18.93 fF: 0.14936 vs 0.14742 |
| ss_125C_1v60 | schematic | comb_energy | rise_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | nand2_1 B->Y at 2.617 ns, 1.121 fF: 0.0092582 vs 0.0093699 |
| ss_125C_1v60 | schematic | comb_energy | fall_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.05382 ns, 44.57 fF: -0.025665 vs -0.025525 |
| ss_125C_1v60 | schematic | clk_q_delay | cell_rise | 63 | 0 | 0.61 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 2.979 ns, 7.185 fF: 0.74607 vs 0.7696 |
| ss_125C_1v60 | schematic | clk_q_delay | cell_fall | 63 | 0 | 0.69 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 2.979 ns, 7.185 fF: 0.64923 vs 0.6723 |
| ss_125C_1v60 | schematic | clk_q_transition | rise_transition | 63 | 0 | 0.18 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 3.859 ns, 7.185 fF: 0.11838 vs 0.11732 |
| ss_125C_1v60 | schematic | clk_q_transition | fall_transition | 63 | 0 | 0.15 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.057 ns, 115 fF: 0.21278 vs 0.2112 |
| ss_125C_1v60 | schematic | clk_q_energy | rise_power | 63 | 0 | 0.06 | max(5 %, 1 fJ) | dfxtp_1 CLK->Q at 0.01678 ns, 7.185 fF: 0.024053 vs 0.024125 |
| ss_125C_1v60 | schematic | clk_q_energy | fall_power | 63 | 0 | 0.12 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01678 ns, 28.74 fF: -0.0089271 vs -0.0088075 |
| ss_125C_1v60 | schematic | clear_delay | cell_fall | 39 | 0 | 0.19 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 2.299 ns, 7.185 fF: 1.0749 vs 1.085 |
| ss_125C_1v60 | schematic | clear_transition | fall_transition | 39 | 0 | 0.34 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 4.393 ns, 28.74 fF: 0.2239 vs 0.22016 |
| ss_125C_1v60 | schematic | clear_energy | fall_power | 39 | 0 | 0.03 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.1726 ns, 7.185 fF: 0.0032367 vs 0.0032714 |
| ss_125C_1v60 | schematic | hidden_energy | rise_power | 78 | 0 | 0.05 | max(5 %, 1 fJ) | dfrtp_1 D when RESET_B&!CLK at 2.979 ns: 0.0066947 vs 0.0066468 |
| ss_125C_1v60 | schematic | hidden_energy | fall_power | 114 | 0 | 0.39 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 2.979 ns: 0.0096518 vs 0.0092656 |
| ss_125C_1v60 | schematic | pin_capacitance | rise_capacitance | 11 | 0 | 0.02 | 5 % | clkbuf_8 pin A at slew=0.2236ns load=0.03155pF: 0.0032101 vs 0.003207 |
| ss_125C_1v60 | schematic | pin_capacitance | fall_capacitance | 11 | 0 | 0.05 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0018323 vs 0.0018365 |
| ss_125C_1v60 | schematic | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | dfxtp_4 pin CLK at slew=0.2236ns load=0.0241pF: 0.0012404 vs 0.0012415 |
| ss_125C_1v60 | schematic | setup_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_4 D vs CLK at CLK 0.01 ns, D 0.01 ns: 0.073126 vs 0.078126 |
| ss_125C_1v60 | schematic | setup_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: 0.15047 vs 0.15547 |
| ss_125C_1v60 | schematic | hold_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_4 D vs CLK at CLK 2.5 ns, D 5 ns: -0.26015 vs -0.25515 |
| ss_125C_1v60 | schematic | hold_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 D vs CLK at CLK 5 ns, D 0.01 ns: 0.2814 vs 0.2864 |
| ss_125C_1v60 | schematic | recovery_rising | rise_constraint | 9 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: -0.12542 vs -0.12042 |
| ss_125C_1v60 | schematic | removal_rising | rise_constraint | 9 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: 0.30556 vs 0.30056 |
| ss_125C_1v60 | schematic | min_pulse_width | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 2.5 ns (value - 10 ps lies below the floor 4.167 ns and cannot be probed: only value + 10 ps is judged): 4.1667 vs 4.1667 |
| ss_125C_1v60 | schematic | min_pulse_width | fall_constraint | 12 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 0.01 ns: 0.21613 vs 0.22113 |
| ss_125C_1v60 | schematic | leakage | leakage_power | 36 | 0 | 0.00 | max(2 %, 0.0001 pW) | clkbuf_8 when A at DC, gmin 1e-18 S: 0.014944 vs 0.014945 |
| ss_125C_1v60 | schematic | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfxtp_1 cell at mean of 8 when states: 0.038249 vs 0.038249 |
| ss_125C_1v60 | extracted | comb_delay | cell_rise | 144 | 0 | 0.23 | max(5 %, 2 ps) | inv_1 A->Y at 4.393 ns, 101.3 fF: 3.0439 vs 3.0789 |
| ss_125C_1v60 | extracted | comb_delay | cell_fall | 144 | 0 | 0.32 | max(5 %, 2 ps) | inv_1 A->Y at 3.391 ns, 10.82 fF: 0.50864 vs 0.51698 |
| ss_125C_1v60 | extracted | comb_transition | rise_transition | 144 | 0 | 0.25 | max(5 %, 2 ps) | inv_1 A->Y at 2.02 ns, 57.9 fF: 1 vs 0.98766 |
| ss_125C_1v60 | extracted | comb_transition | fall_transition | 144 | 0 | 0.24 | max(5 %, 2 ps) | inv_1 A->Y at 0.2545 ns, 18.93 fF: 0.15415 vs 0.15229 |
| ss_125C_1v60 | extracted | comb_energy | rise_power | 144 | 0 | 0.15 | max(5 %, 1 fJ) | nand2_1 B->Y at 2.617 ns, 1.121 fF: 0.011256 vs 0.011409 |
| ss_125C_1v60 | extracted | comb_energy | fall_power | 144 | 0 | 0.12 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.05382 ns, 44.57 fF: -0.014117 vs -0.013999 |
| ss_125C_1v60 | extracted | clk_q_delay | cell_rise | 63 | 0 | 0.52 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 2.979 ns, 8.511 fF: 1.1156 vs 1.1453 |
| ss_125C_1v60 | extracted | clk_q_delay | cell_fall | 63 | 0 | 0.56 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 2.979 ns, 8.511 fF: 1.1144 vs 1.1464 |
| ss_125C_1v60 | extracted | clk_q_transition | rise_transition | 63 | 0 | 0.21 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.057 ns, 34.05 fF: 0.14591 vs 0.14441 |
| ss_125C_1v60 | extracted | clk_q_transition | fall_transition | 63 | 0 | 0.20 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.057 ns, 136.2 fF: 0.25893 vs 0.25631 |
| ss_125C_1v60 | extracted | clk_q_energy | rise_power | 63 | 0 | 0.09 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.1332 ns, 8.511 fF: 0.039675 vs 0.039846 |
| ss_125C_1v60 | extracted | clk_q_energy | fall_power | 63 | 0 | 0.22 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.04729 ns, 34.05 fF: 0.0019364 vs 0.0021535 |
| ss_125C_1v60 | extracted | clear_delay | cell_fall | 39 | 0 | 0.18 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 3.859 ns, 8.511 fF: 1.6983 vs 1.7133 |
| ss_125C_1v60 | extracted | clear_transition | fall_transition | 39 | 0 | 0.27 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.8162 ns, 8.511 fF: 0.11728 vs 0.11575 |
| ss_125C_1v60 | extracted | clear_energy | fall_power | 39 | 0 | 0.08 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.1726 ns, 8.511 fF: 0.011337 vs 0.01142 |
| ss_125C_1v60 | extracted | hidden_energy | rise_power | 78 | 0 | 0.07 | max(5 %, 1 fJ) | dfrtp_1 D when RESET_B&!CLK at 2.979 ns: 0.010786 vs 0.01072 |
| ss_125C_1v60 | extracted | hidden_energy | fall_power | 114 | 0 | 0.75 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 2.979 ns: 0.019921 vs 0.019176 |
| ss_125C_1v60 | extracted | pin_capacitance | rise_capacitance | 11 | 0 | 0.03 | 5 % | dfrtp_1 pin CLK at slew=0.2236ns load=0.0137pF: 0.001885 vs 0.0018877 |
| ss_125C_1v60 | extracted | pin_capacitance | fall_capacitance | 11 | 0 | 0.02 | 5 % | dfxtp_4 pin CLK at slew=0.2236ns load=0.0241pF: 0.0017015 vs 0.0017036 |
| ss_125C_1v60 | extracted | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | dfrtp_1 pin CLK at slew=0.2236ns load=0.0137pF: 0.0017998 vs 0.0018015 |
| ss_125C_1v60 | extracted | setup_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_4 D vs CLK at CLK 5 ns, D 0.01 ns: -0.18387 vs -0.17887 |
| ss_125C_1v60 | extracted | setup_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: 0.20957 vs 0.21457 |
| ss_125C_1v60 | extracted | hold_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 2.5 ns, D 0.01 ns: 0.15238 vs 0.15738 |
| ss_125C_1v60 | extracted | hold_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_4 D vs CLK at CLK 5 ns, D 5 ns: -0.91861 vs -0.91361 |
| ss_125C_1v60 | extracted | recovery_rising | rise_constraint | 9 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: -0.2978 vs -0.2928 |
| ss_125C_1v60 | extracted | removal_rising | rise_constraint | 9 | 0 | 1.00 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: 0.48757 vs 0.49757 |
| ss_125C_1v60 | extracted | min_pulse_width | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 2.5 ns (value - 10 ps lies below the floor 4.167 ns and cannot be probed: only value + 10 ps is judged): 4.1667 vs 4.1667 |
| ss_125C_1v60 | extracted | min_pulse_width | fall_constraint | 12 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfrtp_1 CLK low pulse at CLK 0.01 ns: 0.39753 vs 0.40253 |
| ss_125C_1v60 | extracted | leakage | leakage_power | 36 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 when CLK&!D&RESET_B&!Q at DC, gmin 1e-18 S: 0.13469 vs 0.13468 |
| ss_125C_1v60 | extracted | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfrtp_1 cell at mean of 12 when states: 0.13725 vs 0.13725 |
| ff_n40C_1v95 | schematic | comb_delay | cell_rise | 144 | 0 | 0.16 | max(5 %, 2 ps) | inv_1 A->Y at 0.8901 ns, 39.31 fF: 0.62935 vs 0.63448 |
| ff_n40C_1v95 | schematic | comb_delay | cell_fall | 144 | 0 | 0.86 | max(5 %, 2 ps) | inv_1 A->Y at 1.097 ns, 8.423 fF: 0.040062 vs 0.041852 |
| ff_n40C_1v95 | schematic | comb_transition | rise_transition | 144 | 0 | 0.18 | max(5 %, 2 ps) | nand2_1 A->Y at 0.7223 ns, 37.46 fF: 0.43102 vs 0.42715 |
| ff_n40C_1v95 | schematic | comb_transition | fall_transition | 144 | 0 | 0.21 | max(5 %, 2 ps) | clkbuf_8 A->X at 1.351 ns, 234.3 fF: 0.16069 vs 0.15902 |
| ff_n40C_1v95 | schematic | comb_energy | rise_power | 144 | 0 | 0.08 | max(5 %, 1 fJ) | clkbuf_8 A->X at 0.8901 ns, 1.32 fF: 0.045246 vs 0.045064 |
| ff_n40C_1v95 | schematic | comb_energy | fall_power | 144 | 0 | 0.26 | max(5 %, 1 fJ) | clkbuf_8 A->X at 1.097 ns, 17.59 fF: 0.018156 vs 0.0179 |
| ff_n40C_1v95 | schematic | clk_q_delay | cell_rise | 63 | 0 | 0.45 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.988 ns, 7.762 fF: 0.17382 vs 0.17781 |
| ff_n40C_1v95 | schematic | clk_q_delay | cell_fall | 63 | 0 | 0.57 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 0.988 ns, 7.762 fF: 0.14391 vs 0.14815 |
| ff_n40C_1v95 | schematic | clk_q_transition | rise_transition | 63 | 0 | 0.15 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01518 ns, 7.762 fF: 0.028899 vs 0.028596 |
| ff_n40C_1v95 | schematic | clk_q_transition | fall_transition | 63 | 0 | 0.23 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.035 ns, 124.2 fF: 0.10659 vs 0.10535 |
| ff_n40C_1v95 | schematic | clk_q_energy | rise_power | 63 | 0 | 0.05 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.988 ns, 7.762 fF: 0.037263 vs 0.037171 |
| ff_n40C_1v95 | schematic | clk_q_energy | fall_power | 63 | 0 | 0.22 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01518 ns, 31.05 fF: -0.016808 vs -0.016584 |
| ff_n40C_1v95 | schematic | clear_delay | cell_fall | 39 | 0 | 0.14 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.5281 ns, 7.762 fF: 0.29925 vs 0.30131 |
| ff_n40C_1v95 | schematic | clear_transition | fall_transition | 39 | 0 | 0.08 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.2291 ns, 7.762 fF: 0.040493 vs 0.040337 |
| ff_n40C_1v95 | schematic | clear_energy | fall_power | 39 | 0 | 0.03 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.8018 ns, 7.762 fF: 0.0051548 vs 0.0051257 |
| ff_n40C_1v95 | schematic | hidden_energy | rise_power | 78 | 0 | 0.13 | max(5 %, 1 fJ) | dfxtp_4 CLK when !D&!Q at 0.988 ns: 0.010291 vs 0.010164 |
| ff_n40C_1v95 | schematic | hidden_energy | fall_power | 114 | 0 | 0.56 | max(5 %, 1 fJ) | dfrtp_1 CLK when RESET_B&D&Q at 0.988 ns: 0.015978 vs 0.015415 |
| ff_n40C_1v95 | schematic | pin_capacitance | rise_capacitance | 11 | 0 | 0.03 | 5 % | nand2_1 pin B at slew=0.1225ns load=0.01053pF: 0.0019813 vs 0.0019782 |
| ff_n40C_1v95 | schematic | pin_capacitance | fall_capacitance | 11 | 0 | 0.03 | 5 % | inv_1 pin A at slew=0.1225ns load=0.01089pF: 0.0018242 vs 0.0018219 |
| ff_n40C_1v95 | schematic | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | dfxtp_1 pin D at slew=0.1225ns load=0.01039pF: 0.0010673 vs 0.0010685 |
| ff_n40C_1v95 | schematic | setup_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 D vs CLK at CLK 1.5 ns, D 0.01 ns: 0.11217 vs 0.11717 |
| ff_n40C_1v95 | schematic | setup_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.5 ns, D 0.5 ns: 0.20857 vs 0.21357 |
| ff_n40C_1v95 | schematic | hold_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_4 D vs CLK at CLK 0.01 ns, D 1.5 ns: 0.030012 vs 0.035012 |
| ff_n40C_1v95 | schematic | hold_rising | fall_constraint | 27 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: -0.032174 vs -0.032174 |
| ff_n40C_1v95 | schematic | recovery_rising | rise_constraint | 9 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 1.5 ns: 0.37546 vs 0.38046 |
| ff_n40C_1v95 | schematic | removal_rising | rise_constraint | 9 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 1.5 ns, RESET_B 0.01 ns: 0.13241 vs 0.13741 |
| ff_n40C_1v95 | schematic | min_pulse_width | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 1.5 ns (value - 10 ps lies below the floor 2.5 ns and cannot be probed: only value + 10 ps is judged): 2.5 vs 2.5 |
| ff_n40C_1v95 | schematic | min_pulse_width | fall_constraint | 12 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 1.5 ns (value - 10 ps lies below the floor 2.5 ns and cannot be probed: only value + 10 ps is judged): 2.5 vs 2.5 |
| ff_n40C_1v95 | schematic | leakage | leakage_power | 36 | 0 | 0.22 | max(2 %, 0.0001 pW) | nand2_1 when !A&B at DC, gmin 1e-18 S: 2.5695e-05 vs 2.558e-05 |
| ff_n40C_1v95 | schematic | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfxtp_1 cell at mean of 8 when states: 0.040295 vs 0.040295 |
| ff_n40C_1v95 | extracted | comb_delay | cell_rise | 144 | 0 | 0.16 | max(5 %, 2 ps) | inv_1 A->Y at 0.8901 ns, 39.31 fF: 0.63592 vs 0.6409 |
| ff_n40C_1v95 | extracted | comb_delay | cell_fall | 144 | 0 | 0.63 | max(5 %, 2 ps) | inv_1 A->Y at 1.097 ns, 8.423 fF: 0.049456 vs 0.051056 |
| ff_n40C_1v95 | extracted | comb_transition | rise_transition | 144 | 0 | 0.18 | max(5 %, 2 ps) | nand2_1 A->Y at 0.7223 ns, 37.46 fF: 0.43778 vs 0.43397 |
| ff_n40C_1v95 | extracted | comb_transition | fall_transition | 144 | 0 | 0.19 | max(5 %, 2 ps) | clkbuf_8 A->X at 1.351 ns, 234.3 fF: 0.16967 vs 0.16808 |
| ff_n40C_1v95 | extracted | comb_energy | rise_power | 144 | 0 | 0.08 | max(5 %, 1 fJ) | nand2_1 B->Y at 0.8901 ns, 1.071 fF: 0.016842 vs 0.01692 |
| ff_n40C_1v95 | extracted | comb_energy | fall_power | 144 | 0 | 0.15 | max(5 %, 1 fJ) | clkbuf_8 A->X at 1.097 ns, 17.59 fF: 0.033723 vs 0.033465 |
| ff_n40C_1v95 | extracted | clk_q_delay | cell_rise | 63 | 0 | 0.35 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.988 ns, 9.108 fF: 0.30308 vs 0.30844 |
| ff_n40C_1v95 | extracted | clk_q_delay | cell_fall | 63 | 0 | 0.42 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.988 ns, 36.43 fF: 0.34746 vs 0.35494 |
| ff_n40C_1v95 | extracted | clk_q_transition | rise_transition | 63 | 0 | 0.20 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 0.01518 ns, 9.108 fF: 0.038411 vs 0.03802 |
| ff_n40C_1v95 | extracted | clk_q_transition | fall_transition | 63 | 0 | 0.24 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 1.217 ns, 9.108 fF: 0.033497 vs 0.033987 |
| ff_n40C_1v95 | extracted | clk_q_energy | rise_power | 63 | 0 | 0.04 | max(5 %, 1 fJ) | dfxtp_1 CLK->Q at 0.988 ns, 9.108 fF: 0.06174 vs 0.061619 |
| ff_n40C_1v95 | extracted | clk_q_energy | fall_power | 63 | 0 | 0.25 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.035 ns, 36.43 fF: -0.0021345 vs -0.0018823 |
| ff_n40C_1v95 | extracted | clear_delay | cell_fall | 39 | 0 | 0.12 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 0.8018 ns, 9.108 fF: 0.43818 vs 0.44092 |
| ff_n40C_1v95 | extracted | clear_transition | fall_transition | 39 | 0 | 0.27 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 1.351 ns, 36.43 fF: 0.13115 vs 0.12943 |
| ff_n40C_1v95 | extracted | clear_energy | fall_power | 39 | 0 | 0.04 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.01232 ns, 9.108 fF: 0.016434 vs 0.016474 |
| ff_n40C_1v95 | extracted | hidden_energy | rise_power | 78 | 0 | 0.13 | max(5 %, 1 fJ) | dfrtp_1 CLK when RESET_B&!D&!Q at 0.988 ns: 0.02099 vs 0.020854 |
| ff_n40C_1v95 | extracted | hidden_energy | fall_power | 114 | 0 | 0.73 | max(5 %, 1 fJ) | dfxtp_4 CLK when D&Q at 0.4286 ns: 0.026929 vs 0.025979 |
| ff_n40C_1v95 | extracted | pin_capacitance | rise_capacitance | 11 | 0 | 0.03 | 5 % | nand2_1 pin B at slew=0.1225ns load=0.01053pF: 0.0023609 vs 0.0023571 |
| ff_n40C_1v95 | extracted | pin_capacitance | fall_capacitance | 11 | 0 | 0.05 | 5 % | dfxtp_4 pin CLK at slew=0.1225ns load=0.01904pF: 0.0017733 vs 0.0017776 |
| ff_n40C_1v95 | extracted | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | dfxtp_4 pin CLK at slew=0.1225ns load=0.01904pF: 0.0019103 vs 0.0019119 |
| ff_n40C_1v95 | extracted | setup_rising | rise_constraint | 27 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: 0.048097 vs 0.048097 |
| ff_n40C_1v95 | extracted | setup_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.5 ns, D 1.5 ns: 0.47251 vs 0.47751 |
| ff_n40C_1v95 | extracted | hold_rising | rise_constraint | 27 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: -0.018139 vs -0.018139 |
| ff_n40C_1v95 | extracted | hold_rising | fall_constraint | 27 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: -0.030169 vs -0.030169 |
| ff_n40C_1v95 | extracted | recovery_rising | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: -0.11864 vs -0.11864 |
| ff_n40C_1v95 | extracted | removal_rising | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: 0.1935 vs 0.1935 |
| ff_n40C_1v95 | extracted | min_pulse_width | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 1.5 ns (value - 10 ps lies below the floor 2.5 ns and cannot be probed: only value + 10 ps is judged): 2.5 vs 2.5 |
| ff_n40C_1v95 | extracted | min_pulse_width | fall_constraint | 12 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK low pulse at CLK 1.5 ns (value - 10 ps lies below the floor 2.5 ns and cannot be probed: only value + 10 ps is judged): 2.5 vs 2.5 |
| ff_n40C_1v95 | extracted | leakage | leakage_power | 36 | 0 | 0.34 | max(2 %, 0.0001 pW) | nand2_1 when !A&!B at DC, gmin 1e-18 S: 2.8415e-07 vs 2.5032e-07 |
| ff_n40C_1v95 | extracted | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | clkbuf_8 cell at mean of 2 when states: 0.049394 vs 0.049395 |
| ss_150C_1v60 | schematic | comb_delay | cell_rise | 144 | 0 | 0.24 | max(5 %, 2 ps) | inv_1 A->Y at 4.393 ns, 101.3 fF: 2.8843 vs 2.9198 |
| ss_150C_1v60 | schematic | comb_delay | cell_fall | 144 | 0 | 0.56 | max(5 %, 2 ps) | inv_1 A->Y at 2.617 ns, 1.157 fF: 0.071374 vs 0.073426 |
| ss_150C_1v60 | schematic | comb_transition | rise_transition | 144 | 0 | 0.30 | max(5 %, 2 ps) | inv_1 A->Y at 0.1965 ns, 6.188 fF: 0.10587 vs 0.10429 |
| ss_150C_1v60 | schematic | comb_transition | fall_transition | 144 | 0 | 0.28 | max(5 %, 2 ps) | inv_1 A->Y at 0.2545 ns, 18.93 fF: 0.15366 vs 0.15154 |
| ss_150C_1v60 | schematic | comb_energy | rise_power | 144 | 0 | 0.11 | max(5 %, 1 fJ) | nand2_1 B->Y at 2.617 ns, 1.121 fF: 0.010469 vs 0.010581 |
| ss_150C_1v60 | schematic | comb_energy | fall_power | 144 | 0 | 0.10 | max(5 %, 1 fJ) | clkbuf_8 A->X at 3.391 ns, 22.34 fF: 0.0060568 vs 0.0059559 |
| ss_150C_1v60 | schematic | clk_q_delay | cell_rise | 63 | 0 | 0.58 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 2.979 ns, 7.278 fF: 0.73195 vs 0.75366 |
| ss_150C_1v60 | schematic | clk_q_delay | cell_fall | 63 | 0 | 0.64 | max(5 %, 2 ps) | dfxtp_1 CLK->Q at 2.979 ns, 7.278 fF: 0.63709 vs 0.65799 |
| ss_150C_1v60 | schematic | clk_q_transition | rise_transition | 63 | 0 | 0.17 | max(5 %, 2 ps) | dfrtp_1 CLK->Q at 0.3753 ns, 7.278 fF: 0.11691 vs 0.11594 |
| ss_150C_1v60 | schematic | clk_q_transition | fall_transition | 63 | 0 | 0.15 | max(5 %, 2 ps) | dfxtp_4 CLK->Q at 3.859 ns, 116.4 fF: 0.2213 vs 0.21964 |
| ss_150C_1v60 | schematic | clk_q_energy | rise_power | 63 | 0 | 0.06 | max(5 %, 1 fJ) | dfrtp_1 CLK->Q at 0.01678 ns, 7.278 fF: 0.023093 vs 0.023164 |
| ss_150C_1v60 | schematic | clk_q_energy | fall_power | 63 | 0 | 0.13 | max(5 %, 1 fJ) | dfxtp_4 CLK->Q at 0.01678 ns, 29.11 fF: -0.00914 vs -0.009015 |
| ss_150C_1v60 | schematic | clear_delay | cell_fall | 39 | 0 | 0.19 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 2.299 ns, 7.278 fF: 1.0155 vs 1.0252 |
| ss_150C_1v60 | schematic | clear_transition | fall_transition | 39 | 0 | 0.31 | max(5 %, 2 ps) | dfrtp_1 RESET_B->Q at 4.393 ns, 29.11 fF: 0.23153 vs 0.22797 |
| ss_150C_1v60 | schematic | clear_energy | fall_power | 39 | 0 | 0.03 | max(5 %, 1 fJ) | dfrtp_1 RESET_B->Q at 0.02175 ns, 7.278 fF: 0.0035157 vs 0.0035477 |
| ss_150C_1v60 | schematic | hidden_energy | rise_power | 78 | 0 | 0.06 | max(5 %, 1 fJ) | dfrtp_1 D when RESET_B&!CLK at 2.979 ns: 0.0072396 vs 0.0071834 |
| ss_150C_1v60 | schematic | hidden_energy | fall_power | 114 | 0 | 0.40 | max(5 %, 1 fJ) | dfxtp_1 CLK when D&Q at 2.979 ns: 0.010571 vs 0.01017 |
| ss_150C_1v60 | schematic | pin_capacitance | rise_capacitance | 11 | 0 | 0.03 | 5 % | dfrtp_1 pin D at slew=0.2236ns load=0.0137pF: 0.0010394 vs 0.0010412 |
| ss_150C_1v60 | schematic | pin_capacitance | fall_capacitance | 11 | 0 | 0.05 | 5 % | dfrtp_1 pin RESET_B at slew=0.2236ns load=0.0137pF: 0.0018519 vs 0.0018566 |
| ss_150C_1v60 | schematic | pin_capacitance | capacitance | 11 | 0 | 0.02 | 5 % | inv_1 pin A at slew=0.2236ns load=0.01431pF: 0.0018195 vs 0.0018176 |
| ss_150C_1v60 | schematic | setup_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: 0.07689 vs 0.08189 |
| ss_150C_1v60 | schematic | setup_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 0.01 ns, D 0.01 ns: 0.14633 vs 0.15133 |
| ss_150C_1v60 | schematic | hold_rising | rise_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_1 D vs CLK at CLK 2.5 ns, D 5 ns: -0.22734 vs -0.22234 |
| ss_150C_1v60 | schematic | hold_rising | fall_constraint | 27 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfxtp_4 D vs CLK at CLK 0.01 ns, D 2.5 ns: -0.72513 vs -0.72013 |
| ss_150C_1v60 | schematic | recovery_rising | rise_constraint | 9 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: -0.12579 vs -0.12079 |
| ss_150C_1v60 | schematic | removal_rising | rise_constraint | 9 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails | dfrtp_1 RESET_B vs CLK at CLK 0.01 ns, RESET_B 0.01 ns: 0.30043 vs 0.29543 |
| ss_150C_1v60 | schematic | min_pulse_width | rise_constraint | 9 | 0 | 0.00 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfxtp_1 CLK high pulse at CLK 2.5 ns (value - 10 ps lies below the floor 4.167 ns and cannot be probed: only value + 10 ps is judged): 4.1667 vs 4.1667 |
| ss_150C_1v60 | schematic | min_pulse_width | fall_constraint | 12 | 0 | 0.50 | value + 10 ps passes, - 10 ps fails (where - 10 ps lies below the pin's ramp, the floor: + passes) | dfrtp_1 CLK low pulse at CLK 0.01 ns: 0.21369 vs 0.21869 |
| ss_150C_1v60 | schematic | leakage | leakage_power | 36 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfxtp_1 when !CLK&!D&!Q at DC, gmin 1e-18 S: 0.11486 vs 0.11486 |
| ss_150C_1v60 | schematic | leakage | cell_leakage_power | 6 | 0 | 0.00 | max(2 %, 0.0001 pW) | dfxtp_1 cell at mean of 8 when states: 0.12699 vs 0.12699 |

Units: ns, pJ, pF, nW. For setup/hold the harness value is its own boundary (the smallest probe, in 5 ps steps, from which every later one passes).

## Numerics

Characterisation runs at reltol 1e-06, a max step of 1/20 of the input edge within 5-50 ps, sources and loads altered in place without `reset`. The study that chose them, every kit grid point against the harness, is in [numerics.md](numerics.md).

## Against the kit's shipped tables

Point for point on the kit's own grid (ASTEL's grids contain it), per arc class: combinational and CLK->Q apart, setup and hold apart. Bounds on the median |error|: delay and transition 25 % plain, 10 % extracted; internal energy 50 %; setup/hold and pin capacitance are reported (setup/hold values cross zero). Only corners the kit ships: tt_025C_1v80, ff_n40C_1v95; elsewhere no shipped table.

| corner | netlist | arc class | points | median abs rel err | median signed | median abs | bound |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | comb_delay | 392 | 12.5 % | -4.8 % | 0.02378 | 25 % |
| tt_025C_1v80 | schematic | comb_transition | 392 | 12.2 % | -5.8 % | 0.00888 | 25 % |
| tt_025C_1v80 | schematic | comb_energy | 392 | 13.2 % | -4.4 % | 0.00407 | 50 % |
| tt_025C_1v80 | schematic | clk_q_delay | 294 | 32.9 % | -32.9 % | 0.1314 | 25 % |
| tt_025C_1v80 | schematic | clk_q_transition | 294 | 16.8 % | -13.7 % | 0.009763 | 25 % |
| tt_025C_1v80 | schematic | clk_q_energy | 294 | 2.1 % | -0.5 % | 0.001042 | 50 % |
| tt_025C_1v80 | schematic | clear_delay | 49 | 17.8 % | -17.8 % | 0.07126 | 25 % |
| tt_025C_1v80 | schematic | clear_transition | 49 | 17.1 % | -17.1 % | 0.01822 | 25 % |
| tt_025C_1v80 | schematic | clear_energy | 49 | 16.9 % | -16.9 % | 0.00599 | 50 % |
| tt_025C_1v80 | schematic | hidden_energy | 224 | 54.2 % | -42.5 % | 0.005847 | 50 % |
| tt_025C_1v80 | schematic | setup_rising | 54 | 28.3 % | -2.4 % | 0.03751 | - |
| tt_025C_1v80 | schematic | hold_rising | 54 | 32.0 % | -9.8 % | 0.04145 | - |
| tt_025C_1v80 | schematic | recovery_rising | 9 | 78.3 % | +78.3 % | 0.2585 | - |
| tt_025C_1v80 | schematic | removal_rising | 9 | 27.4 % | -27.4 % | 0.1687 | - |
| tt_025C_1v80 | schematic | min_pulse_width | 21 | 0.0 % | +0.0 % | 1e-06 | - |
| tt_025C_1v80 | schematic | pin_capacitance | 22 | 30.0 % | -30.0 % | 0.0005492 | - |
| tt_025C_1v80 | extracted | comb_delay | 392 | 7.2 % | +4.8 % | 0.01473 | 10 % |
| tt_025C_1v80 | extracted | comb_transition | 392 | 8.6 % | +6.4 % | 0.009501 | 10 % |
| tt_025C_1v80 | extracted | comb_energy | 392 | 5.2 % | +1.1 % | 0.003093 | 50 % |
| tt_025C_1v80 | extracted | clk_q_delay | 294 | 3.3 % | +2.9 % | 0.01773 | 10 % |
| tt_025C_1v80 | extracted | clk_q_transition | 294 | 6.6 % | +3.7 % | 0.004897 | 10 % |
| tt_025C_1v80 | extracted | clk_q_energy | 294 | 54.6 % | +54.6 % | 0.01951 | 50 % |
| tt_025C_1v80 | extracted | clear_delay | 49 | 0.6 % | -0.3 % | 0.001377 | 10 % |
| tt_025C_1v80 | extracted | clear_transition | 49 | 4.1 % | -1.3 % | 0.001758 | 10 % |
| tt_025C_1v80 | extracted | clear_energy | 49 | 49.4 % | +49.4 % | 0.005979 | 50 % |
| tt_025C_1v80 | extracted | hidden_energy | 224 | 10.5 % | +8.3 % | 0.001192 | 50 % |
| tt_025C_1v80 | extracted | setup_rising | 54 | 17.5 % | +17.5 % | 0.02222 | - |
| tt_025C_1v80 | extracted | hold_rising | 54 | 9.4 % | -7.6 % | 0.01183 | - |
| tt_025C_1v80 | extracted | recovery_rising | 9 | 23.6 % | +23.6 % | 0.06787 | - |
| tt_025C_1v80 | extracted | removal_rising | 9 | 3.2 % | -3.2 % | 0.0177 | - |
| tt_025C_1v80 | extracted | min_pulse_width | 21 | 0.0 % | +0.0 % | 1e-06 | - |
| tt_025C_1v80 | extracted | pin_capacitance | 22 | 4.2 % | -1.1 % | 8.588e-05 | - |
| ff_n40C_1v95 | schematic | comb_delay | 392 | 11.6 % | +6.5 % | 0.01408 | 25 % |
| ff_n40C_1v95 | schematic | comb_transition | 392 | 13.7 % | +0.5 % | 0.00836 | 25 % |
| ff_n40C_1v95 | schematic | comb_energy | 392 | 12.2 % | -5.8 % | 0.004873 | 50 % |
| ff_n40C_1v95 | schematic | clk_q_delay | 294 | 26.8 % | -24.8 % | 0.07388 | 25 % |
| ff_n40C_1v95 | schematic | clk_q_transition | 294 | 16.5 % | -6.6 % | 0.006648 | 25 % |
| ff_n40C_1v95 | schematic | clk_q_energy | 294 | 2.9 % | +1.6 % | 0.001602 | 50 % |
| ff_n40C_1v95 | schematic | clear_delay | 49 | 10.8 % | -10.8 % | 0.03263 | 25 % |
| ff_n40C_1v95 | schematic | clear_transition | 49 | 15.5 % | -15.5 % | 0.01243 | 25 % |
| ff_n40C_1v95 | schematic | clear_energy | 49 | 20.1 % | -20.1 % | 0.006371 | 50 % |
| ff_n40C_1v95 | schematic | hidden_energy | 224 | 50.4 % | -42.2 % | 0.006632 | 50 % |
| ff_n40C_1v95 | schematic | setup_rising | 54 | 21.3 % | +6.1 % | 0.01714 | - |
| ff_n40C_1v95 | schematic | hold_rising | 54 | 28.0 % | -14.4 % | 0.02184 | - |
| ff_n40C_1v95 | schematic | recovery_rising | 9 | 148.5 % | +148.5 % | 0.1855 | - |
| ff_n40C_1v95 | schematic | removal_rising | 9 | 22.6 % | -22.6 % | 0.09097 | - |
| ff_n40C_1v95 | schematic | min_pulse_width | 21 | 0.0 % | +0.0 % | 1e-06 | - |
| ff_n40C_1v95 | schematic | pin_capacitance | 22 | 30.1 % | -30.1 % | 0.0005777 | - |
| ff_n40C_1v95 | extracted | comb_delay | 392 | 17.6 % | +17.6 % | 0.01767 | 10 % |
| ff_n40C_1v95 | extracted | comb_transition | 392 | 15.6 % | +15.6 % | 0.01274 | 10 % |
| ff_n40C_1v95 | extracted | comb_energy | 392 | 6.1 % | +0.7 % | 0.003817 | 50 % |
| ff_n40C_1v95 | extracted | clk_q_delay | 294 | 15.8 % | +15.8 % | 0.03889 | 10 % |
| ff_n40C_1v95 | extracted | clk_q_transition | 294 | 16.5 % | +16.5 % | 0.006982 | 10 % |
| ff_n40C_1v95 | extracted | clk_q_energy | 294 | 54.5 % | +54.5 % | 0.02365 | 50 % |
| ff_n40C_1v95 | extracted | clear_delay | 49 | 6.8 % | +6.8 % | 0.01218 | 10 % |
| ff_n40C_1v95 | extracted | clear_transition | 49 | 4.3 % | +0.9 % | 0.001974 | 10 % |
| ff_n40C_1v95 | extracted | clear_energy | 49 | 24.8 % | +24.8 % | 0.007552 | 50 % |
| ff_n40C_1v95 | extracted | hidden_energy | 224 | 19.0 % | +8.3 % | 0.001955 | 50 % |
| ff_n40C_1v95 | extracted | setup_rising | 54 | 13.8 % | +13.8 % | 0.01938 | - |
| ff_n40C_1v95 | extracted | hold_rising | 54 | 11.9 % | -3.5 % | 0.007422 | - |
| ff_n40C_1v95 | extracted | recovery_rising | 9 | 17.9 % | +17.9 % | 0.02584 | - |
| ff_n40C_1v95 | extracted | removal_rising | 9 | 4.4 % | +4.4 % | 0.01727 | - |
| ff_n40C_1v95 | extracted | min_pulse_width | 21 | 0.0 % | +0.0 % | 1e-06 | - |
| ff_n40C_1v95 | extracted | pin_capacitance | 22 | 3.6 % | -0.1 % | 7.081e-05 | - |

Histograms (tt_025C_1v80 schematic): [comb_delay](spine_tt_025C_1v80_schematic_comb_delay.png), [comb_transition](spine_tt_025C_1v80_schematic_comb_transition.png), [comb_energy](spine_tt_025C_1v80_schematic_comb_energy.png), [clk_q_delay](spine_tt_025C_1v80_schematic_clk_q_delay.png), [clk_q_transition](spine_tt_025C_1v80_schematic_clk_q_transition.png), [clk_q_energy](spine_tt_025C_1v80_schematic_clk_q_energy.png), [clear_delay](spine_tt_025C_1v80_schematic_clear_delay.png), [clear_transition](spine_tt_025C_1v80_schematic_clear_transition.png), [clear_energy](spine_tt_025C_1v80_schematic_clear_energy.png), [hidden_energy](spine_tt_025C_1v80_schematic_hidden_energy.png), [setup_rising](spine_tt_025C_1v80_schematic_setup_rising.png), [hold_rising](spine_tt_025C_1v80_schematic_hold_rising.png), [recovery_rising](spine_tt_025C_1v80_schematic_recovery_rising.png), [removal_rising](spine_tt_025C_1v80_schematic_removal_rising.png), [min_pulse_width](spine_tt_025C_1v80_schematic_min_pulse_width.png), [pin_capacitance](spine_tt_025C_1v80_schematic_pin_capacitance.png)

Histograms (tt_025C_1v80 extracted): [comb_delay](spine_tt_025C_1v80_extracted_comb_delay.png), [comb_transition](spine_tt_025C_1v80_extracted_comb_transition.png), [comb_energy](spine_tt_025C_1v80_extracted_comb_energy.png), [clk_q_delay](spine_tt_025C_1v80_extracted_clk_q_delay.png), [clk_q_transition](spine_tt_025C_1v80_extracted_clk_q_transition.png), [clk_q_energy](spine_tt_025C_1v80_extracted_clk_q_energy.png), [clear_delay](spine_tt_025C_1v80_extracted_clear_delay.png), [clear_transition](spine_tt_025C_1v80_extracted_clear_transition.png), [clear_energy](spine_tt_025C_1v80_extracted_clear_energy.png), [hidden_energy](spine_tt_025C_1v80_extracted_hidden_energy.png), [setup_rising](spine_tt_025C_1v80_extracted_setup_rising.png), [hold_rising](spine_tt_025C_1v80_extracted_hold_rising.png), [recovery_rising](spine_tt_025C_1v80_extracted_recovery_rising.png), [removal_rising](spine_tt_025C_1v80_extracted_removal_rising.png), [min_pulse_width](spine_tt_025C_1v80_extracted_min_pulse_width.png), [pin_capacitance](spine_tt_025C_1v80_extracted_pin_capacitance.png)

Histograms (ff_n40C_1v95 schematic): [comb_delay](spine_ff_n40C_1v95_schematic_comb_delay.png), [comb_transition](spine_ff_n40C_1v95_schematic_comb_transition.png), [comb_energy](spine_ff_n40C_1v95_schematic_comb_energy.png), [clk_q_delay](spine_ff_n40C_1v95_schematic_clk_q_delay.png), [clk_q_transition](spine_ff_n40C_1v95_schematic_clk_q_transition.png), [clk_q_energy](spine_ff_n40C_1v95_schematic_clk_q_energy.png), [clear_delay](spine_ff_n40C_1v95_schematic_clear_delay.png), [clear_transition](spine_ff_n40C_1v95_schematic_clear_transition.png), [clear_energy](spine_ff_n40C_1v95_schematic_clear_energy.png), [hidden_energy](spine_ff_n40C_1v95_schematic_hidden_energy.png), [setup_rising](spine_ff_n40C_1v95_schematic_setup_rising.png), [hold_rising](spine_ff_n40C_1v95_schematic_hold_rising.png), [recovery_rising](spine_ff_n40C_1v95_schematic_recovery_rising.png), [removal_rising](spine_ff_n40C_1v95_schematic_removal_rising.png), [min_pulse_width](spine_ff_n40C_1v95_schematic_min_pulse_width.png), [pin_capacitance](spine_ff_n40C_1v95_schematic_pin_capacitance.png)

Histograms (ff_n40C_1v95 extracted): [comb_delay](spine_ff_n40C_1v95_extracted_comb_delay.png), [comb_transition](spine_ff_n40C_1v95_extracted_comb_transition.png), [comb_energy](spine_ff_n40C_1v95_extracted_comb_energy.png), [clk_q_delay](spine_ff_n40C_1v95_extracted_clk_q_delay.png), [clk_q_transition](spine_ff_n40C_1v95_extracted_clk_q_transition.png), [clk_q_energy](spine_ff_n40C_1v95_extracted_clk_q_energy.png), [clear_delay](spine_ff_n40C_1v95_extracted_clear_delay.png), [clear_transition](spine_ff_n40C_1v95_extracted_clear_transition.png), [clear_energy](spine_ff_n40C_1v95_extracted_clear_energy.png), [hidden_energy](spine_ff_n40C_1v95_extracted_hidden_energy.png), [setup_rising](spine_ff_n40C_1v95_extracted_setup_rising.png), [hold_rising](spine_ff_n40C_1v95_extracted_hold_rising.png), [recovery_rising](spine_ff_n40C_1v95_extracted_recovery_rising.png), [removal_rising](spine_ff_n40C_1v95_extracted_removal_rising.png), [min_pulse_width](spine_ff_n40C_1v95_extracted_min_pulse_width.png), [pin_capacitance](spine_ff_n40C_1v95_extracted_pin_capacitance.png)

The two energy accountings side by side, CLK->Q internal energy against the kit's (median |error| over the kit's grid): ASTEL books a clock edge that switches Q wholly on Q; the kit books the clock's own share under CLK. Taking ASTEL's hidden CLK rise energy (the mean of its D = Q `when`s, same transition) off its Q tables restates them in the kit's split:

| corner | netlist | as written | in the kit's split | points |
|---|---|---|---|---|
| tt_025C_1v80 | schematic | 2.1 % | 21.8 % | 294 |
| tt_025C_1v80 | extracted | 54.6 % | 3.9 % | 294 |
| ff_n40C_1v95 | schematic | 2.9 % | 19.2 % | 294 |
| ff_n40C_1v95 | extracted | 54.5 % | 4.6 % | 294 |

Internal energy follows the kit's accounting (supply energy of the edge less leakage and half C V^2 of the load on each edge); the other common split (rise E - C V^2, fall E) moves each edge by C V^2 / 2 and sums the same over a cycle. One difference stands: on a flop the kit books part of every clock edge under CLK's internal_power (no `when`) and the rest on Q, while ASTEL books a clock edge that switches Q wholly on Q and only the edges that leave Q as it is under CLK, per `when` (clk_q_energy above; hidden power below; GAPS.md).

Pin capacitance is defined as the charge the pin's source delivers over its linear ramp, over VDD, at the middle transition and load of the pin's delay table (other inputs sensitising; a flop's D with the clock low and settled; a clear at the middle of its clear arc's table, falling with Q high and rising with Q low).

## Flops

Per flop, corner and netlist, against the independent harness: worst |error| / tolerance (points, out of bound) for CLK->Q and RESET_B->Q (delay, transition, energy at 4, 16, 64 x Cin(inv_1)), hidden power per `when` and pin capacitance; for each constraint, the table entries whose written value + 10 ps passes and - 10 ps fails, and the widest distance from the written value to the harness's own boundary.

| corner | netlist | flop | CLK->Q | RESET_B->Q | hidden power | pin cap | setup_rising | hold_rising | recovery_rising | removal_rising | min_pulse_width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | dfrtp_1 | 0.39 (126) | 0.15 (117) | 0.47 (72) | 0.03 (9) | 18/18, 5 ps | 18/18, 0 ps | 9/9, 5 ps | 9/9, 0 ps | 9/9, 0 ps |
| tt_025C_1v80 | schematic | dfxtp_1 | 0.42 (126) | - | 0.47 (60) | 0.02 (6) | 18/18, 5 ps | 18/18, 0 ps | - | - | 6/6, 0 ps |
| tt_025C_1v80 | schematic | dfxtp_4 | 0.42 (126) | - | 0.47 (60) | 0.03 (6) | 18/18, 5 ps | 18/18, 0 ps | - | - | 6/6, 0 ps |
| tt_025C_1v80 | extracted | dfrtp_1 | 0.28 (126) | 0.18 (117) | 0.67 (72) | 0.03 (9) | 18/18, 5 ps | 18/18, 5 ps | 9/9, 0 ps | 9/9, 5 ps | 9/9, 0 ps |
| tt_025C_1v80 | extracted | dfxtp_1 | 0.30 (126) | - | 0.73 (60) | 0.03 (6) | 18/18, 5 ps | 18/18, 0 ps | - | - | 6/6, 5 ps |
| tt_025C_1v80 | extracted | dfxtp_4 | 0.34 (126) | - | 0.78 (60) | 0.03 (6) | 18/18, 5 ps | 18/18, 5 ps | - | - | 6/6, 0 ps |
| ss_125C_1v60 | schematic | dfrtp_1 | 0.65 (126) | 0.34 (117) | 0.38 (72) | 0.05 (9) | 18/18, 5 ps | 18/18, 5 ps | 9/9, 5 ps | 9/9, 5 ps | 9/9, 5 ps |
| ss_125C_1v60 | schematic | dfxtp_1 | 0.69 (126) | - | 0.39 (60) | 0.01 (6) | 18/18, 5 ps | 18/18, 0 ps | - | - | 6/6, 5 ps |
| ss_125C_1v60 | schematic | dfxtp_4 | 0.63 (126) | - | 0.38 (60) | 0.02 (6) | 18/18, 5 ps | 18/18, 5 ps | - | - | 6/6, 5 ps |
| ss_125C_1v60 | extracted | dfrtp_1 | 0.53 (126) | 0.27 (117) | 0.70 (72) | 0.03 (9) | 18/18, 5 ps | 18/18, 5 ps | 9/9, 5 ps | 9/9, 10 ps | 9/9, 5 ps |
| ss_125C_1v60 | extracted | dfxtp_1 | 0.56 (126) | - | 0.75 (60) | 0.02 (6) | 18/18, 5 ps | 18/18, 5 ps | - | - | 6/6, 0 ps |
| ss_125C_1v60 | extracted | dfxtp_4 | 0.55 (126) | - | 0.73 (60) | 0.02 (6) | 18/18, 5 ps | 18/18, 5 ps | - | - | 6/6, 0 ps |
| ff_n40C_1v95 | schematic | dfrtp_1 | 0.54 (126) | 0.14 (117) | 0.56 (72) | 0.02 (9) | 18/18, 5 ps | 18/18, 0 ps | 9/9, 5 ps | 9/9, 5 ps | 9/9, 0 ps |
| ff_n40C_1v95 | schematic | dfxtp_1 | 0.57 (126) | - | 0.56 (60) | 0.02 (6) | 18/18, 5 ps | 18/18, 0 ps | - | - | 6/6, 0 ps |
| ff_n40C_1v95 | schematic | dfxtp_4 | 0.54 (126) | - | 0.56 (60) | 0.02 (6) | 18/18, 0 ps | 18/18, 5 ps | - | - | 6/6, 0 ps |
| ff_n40C_1v95 | extracted | dfrtp_1 | 0.35 (126) | 0.27 (117) | 0.63 (72) | 0.01 (9) | 18/18, 5 ps | 18/18, 0 ps | 9/9, 0 ps | 9/9, 0 ps | 9/9, 0 ps |
| ff_n40C_1v95 | extracted | dfxtp_1 | 0.37 (126) | - | 0.69 (60) | 0.02 (6) | 18/18, 5 ps | 18/18, 0 ps | - | - | 6/6, 0 ps |
| ff_n40C_1v95 | extracted | dfxtp_4 | 0.42 (126) | - | 0.73 (60) | 0.05 (6) | 18/18, 0 ps | 18/18, 0 ps | - | - | 6/6, 0 ps |
| ss_150C_1v60 | schematic | dfrtp_1 | 0.61 (126) | 0.31 (117) | 0.40 (72) | 0.05 (9) | 18/18, 5 ps | 18/18, 5 ps | 9/9, 5 ps | 9/9, 5 ps | 9/9, 5 ps |
| ss_150C_1v60 | schematic | dfxtp_1 | 0.64 (126) | - | 0.40 (60) | 0.01 (6) | 18/18, 5 ps | 18/18, 5 ps | - | - | 6/6, 0 ps |
| ss_150C_1v60 | schematic | dfxtp_4 | 0.58 (126) | - | 0.39 (60) | 0.02 (6) | 18/18, 5 ps | 18/18, 5 ps | - | - | 6/6, 0 ps |

Constraints by bisection (13 steps after a bracket check), one deck template for every kind (`astel/arcs/bisect.py`). Criteria: the kit's violation_delay_degrade_pct (10 %, written on each group): Q reaches 50 % of its new value by the check edge's 50 % point + 1.10 x the delay with the event far from its limit, and ends there (setup, hold, recovery, min_pulse_width); for removal, Q never crosses 50 % (the clock edge during the clear is not taken). min_pulse_width has a floor, the pin's full 0-100 % ramp (a narrower pulse never reaches the rail); the kit writes the same floor.

### Constraints beside the kit's tables

Median of ASTEL - kit over each table's entries (ps), per flop; the kit's tables at the corners it ships.

| corner | netlist | flop | setup_rising | hold_rising | recovery_rising | removal_rising | min_pulse_width |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | dfrtp_1 | +5 (18) | -18 (18) | +259 (9) | -169 (9) | +0 (9) |
| tt_025C_1v80 | schematic | dfxtp_1 | -1 (18) | -9 (18) | - | - | +0 (6) |
| tt_025C_1v80 | schematic | dfxtp_4 | -8 (18) | -16 (18) | - | - | +0 (6) |
| tt_025C_1v80 | extracted | dfrtp_1 | +22 (18) | -8 (18) | +68 (9) | -18 (9) | +0 (9) |
| tt_025C_1v80 | extracted | dfxtp_1 | +24 (18) | -3 (18) | - | - | +0 (6) |
| tt_025C_1v80 | extracted | dfxtp_4 | +19 (18) | -10 (18) | - | - | +0 (6) |
| ff_n40C_1v95 | schematic | dfrtp_1 | +11 (18) | -22 (18) | +185 (9) | -91 (9) | +0 (9) |
| ff_n40C_1v95 | schematic | dfxtp_1 | +12 (18) | -15 (18) | - | - | +0 (6) |
| ff_n40C_1v95 | schematic | dfxtp_4 | +10 (18) | -18 (18) | - | - | +0 (6) |
| ff_n40C_1v95 | extracted | dfrtp_1 | +21 (18) | -4 (18) | +26 (9) | +17 (9) | +0 (9) |
| ff_n40C_1v95 | extracted | dfxtp_1 | +19 (18) | -3 (18) | - | - | +0 (6) |
| ff_n40C_1v95 | extracted | dfxtp_4 | +16 (18) | -8 (18) | - | - | +0 (6) |

### Hidden power per `when`

Input-pin internal_power (fJ) at the middle transition of the grid: ASTEL's table, the harness's worst |error| / tolerance over its points for that group, and the kit's one group per pin (no `when`) where it ships the corner. The `when` gives the state; pins it does not name sit low.

| corner | netlist | flop | pin | when | rise | fall | harness worst | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | schematic | dfrtp_1 | CLK | RESET_B&!D&!Q | 6.22 | 10.24 | 0.04 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | schematic | dfrtp_1 | CLK | RESET_B&D&!Q | - | 18.05 | 0.06 (6) | 16.02 | 24.50 |
| tt_025C_1v80 | schematic | dfrtp_1 | CLK | RESET_B&D&Q | 5.93 | 10.99 | 0.47 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | schematic | dfrtp_1 | CLK | RESET_B&!D&Q | - | 19.11 | 0.42 (6) | 16.02 | 24.50 |
| tt_025C_1v80 | schematic | dfrtp_1 | D | RESET_B&!CLK | 7.83 | 10.17 | 0.05 (12) | -1.01 | 6.06 |
| tt_025C_1v80 | schematic | dfrtp_1 | D | RESET_B&CLK | -0.62 | 2.66 | 0.01 (12) | -1.01 | 6.06 |
| tt_025C_1v80 | schematic | dfrtp_1 | RESET_B | !Q | -2.77 | 2.77 | 0.00 (12) | -5.68 | 4.83 |
| tt_025C_1v80 | schematic | dfxtp_1 | CLK | !D&!Q | 6.24 | 10.25 | 0.05 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | schematic | dfxtp_1 | CLK | D&!Q | - | 17.73 | 0.40 (6) | 17.45 | 22.43 |
| tt_025C_1v80 | schematic | dfxtp_1 | CLK | D&Q | 5.94 | 10.99 | 0.47 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | schematic | dfxtp_1 | CLK | !D&Q | - | 19.12 | 0.42 (6) | 17.45 | 22.43 |
| tt_025C_1v80 | schematic | dfxtp_1 | D | !CLK | 7.51 | 10.08 | 0.04 (12) | -0.61 | 5.35 |
| tt_025C_1v80 | schematic | dfxtp_1 | D | CLK | -0.62 | 2.66 | 0.01 (12) | -0.61 | 5.35 |
| tt_025C_1v80 | schematic | dfxtp_4 | CLK | !D&!Q | 6.24 | 10.25 | 0.05 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | schematic | dfxtp_4 | CLK | D&!Q | - | 17.74 | 0.39 (6) | 15.92 | 21.21 |
| tt_025C_1v80 | schematic | dfxtp_4 | CLK | D&Q | 5.94 | 10.98 | 0.47 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | schematic | dfxtp_4 | CLK | !D&Q | - | 19.13 | 0.42 (6) | 15.92 | 21.21 |
| tt_025C_1v80 | schematic | dfxtp_4 | D | !CLK | 7.51 | 10.08 | 0.04 (12) | -0.16 | 4.72 |
| tt_025C_1v80 | schematic | dfxtp_4 | D | CLK | -0.63 | 2.66 | 0.01 (12) | -0.16 | 4.72 |
| tt_025C_1v80 | extracted | dfrtp_1 | CLK | RESET_B&!D&!Q | 16.85 | 25.46 | 0.07 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | extracted | dfrtp_1 | CLK | RESET_B&D&!Q | - | 38.81 | 0.32 (6) | 16.02 | 24.50 |
| tt_025C_1v80 | extracted | dfrtp_1 | CLK | RESET_B&D&Q | 16.35 | 26.75 | 0.67 (12) | 16.02 | 24.50 |
| tt_025C_1v80 | extracted | dfrtp_1 | CLK | RESET_B&!D&Q | - | 42.94 | 0.03 (6) | 16.02 | 24.50 |
| tt_025C_1v80 | extracted | dfrtp_1 | D | RESET_B&!CLK | 13.07 | 18.86 | 0.04 (12) | -1.01 | 6.06 |
| tt_025C_1v80 | extracted | dfrtp_1 | D | RESET_B&CLK | -1.10 | 5.93 | 0.02 (12) | -1.01 | 6.06 |
| tt_025C_1v80 | extracted | dfrtp_1 | RESET_B | !Q | -5.85 | 5.86 | 0.01 (12) | -5.68 | 4.83 |
| tt_025C_1v80 | extracted | dfxtp_1 | CLK | !D&!Q | 18.63 | 22.61 | 0.08 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | extracted | dfxtp_1 | CLK | D&!Q | - | 36.18 | 0.44 (6) | 17.45 | 22.43 |
| tt_025C_1v80 | extracted | dfxtp_1 | CLK | D&Q | 17.32 | 24.74 | 0.73 (12) | 17.45 | 22.43 |
| tt_025C_1v80 | extracted | dfxtp_1 | CLK | !D&Q | - | 39.33 | 0.39 (6) | 17.45 | 22.43 |
| tt_025C_1v80 | extracted | dfxtp_1 | D | !CLK | 13.18 | 16.97 | 0.03 (12) | -0.61 | 5.35 |
| tt_025C_1v80 | extracted | dfxtp_1 | D | CLK | -0.59 | 5.24 | 0.02 (12) | -0.61 | 5.35 |
| tt_025C_1v80 | extracted | dfxtp_4 | CLK | !D&!Q | 16.85 | 21.63 | 0.07 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | extracted | dfxtp_4 | CLK | D&!Q | - | 34.17 | 0.44 (6) | 15.92 | 21.21 |
| tt_025C_1v80 | extracted | dfxtp_4 | CLK | D&Q | 16.63 | 22.66 | 0.78 (12) | 15.92 | 21.21 |
| tt_025C_1v80 | extracted | dfxtp_4 | CLK | !D&Q | - | 37.92 | 0.40 (6) | 15.92 | 21.21 |
| tt_025C_1v80 | extracted | dfxtp_4 | D | !CLK | 12.77 | 17.31 | 0.04 (12) | -0.16 | 4.72 |
| tt_025C_1v80 | extracted | dfxtp_4 | D | CLK | -0.10 | 4.62 | 0.02 (12) | -0.16 | 4.72 |
| ss_125C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&!D&!Q | 4.77 | 7.91 | 0.05 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&D&!Q | - | 13.90 | 0.06 (6) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&D&Q | 4.57 | 8.47 | 0.38 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&!D&Q | - | 14.38 | 0.34 (6) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | D | RESET_B&!CLK | 6.10 | 7.88 | 0.05 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | D | RESET_B&CLK | -0.46 | 2.08 | 0.02 (12) | - | - |
| ss_125C_1v60 | schematic | dfrtp_1 | RESET_B | !Q | -2.12 | 2.13 | 0.01 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | CLK | !D&!Q | 4.77 | 7.91 | 0.05 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | CLK | D&!Q | - | 13.63 | 0.05 (6) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | CLK | D&Q | 4.58 | 8.47 | 0.39 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | CLK | !D&Q | - | 14.30 | 0.34 (6) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | D | !CLK | 5.84 | 7.80 | 0.04 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_1 | D | CLK | -0.46 | 2.08 | 0.02 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | CLK | !D&!Q | 4.77 | 7.91 | 0.05 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | CLK | D&!Q | - | 13.63 | 0.04 (6) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | CLK | D&Q | 4.58 | 8.46 | 0.38 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | CLK | !D&Q | - | 14.29 | 0.34 (6) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | D | !CLK | 5.83 | 7.80 | 0.04 (12) | - | - |
| ss_125C_1v60 | schematic | dfxtp_4 | D | CLK | -0.46 | 2.07 | 0.02 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | CLK | RESET_B&!D&!Q | 13.34 | 20.05 | 0.07 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | CLK | RESET_B&D&!Q | - | 30.55 | 0.08 (6) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | CLK | RESET_B&D&Q | 13.02 | 21.06 | 0.70 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | CLK | RESET_B&!D&Q | - | 32.91 | 0.40 (6) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | D | RESET_B&!CLK | 10.46 | 15.02 | 0.07 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | D | RESET_B&CLK | -0.80 | 4.77 | 0.02 (12) | - | - |
| ss_125C_1v60 | extracted | dfrtp_1 | RESET_B | !Q | -4.56 | 4.58 | 0.02 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | CLK | !D&!Q | 14.76 | 17.79 | 0.07 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | CLK | D&!Q | - | 28.46 | 0.08 (6) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | CLK | D&Q | 13.79 | 19.45 | 0.75 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | CLK | !D&Q | - | 29.77 | 0.05 (6) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | D | !CLK | 10.53 | 13.51 | 0.06 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_1 | D | CLK | -0.40 | 4.25 | 0.02 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | CLK | !D&!Q | 13.34 | 17.02 | 0.06 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | CLK | D&!Q | - | 26.90 | 0.09 (6) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | CLK | D&Q | 13.22 | 17.82 | 0.73 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | CLK | !D&Q | - | 28.77 | 0.05 (6) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | D | !CLK | 10.22 | 13.76 | 0.06 (12) | - | - |
| ss_125C_1v60 | extracted | dfxtp_4 | D | CLK | -0.01 | 3.72 | 0.02 (12) | - | - |
| ff_n40C_1v95 | schematic | dfrtp_1 | CLK | RESET_B&!D&!Q | 7.51 | 12.37 | 0.09 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | schematic | dfrtp_1 | CLK | RESET_B&D&!Q | - | 21.81 | 0.09 (6) | 18.81 | 28.71 |
| ff_n40C_1v95 | schematic | dfrtp_1 | CLK | RESET_B&D&Q | 7.12 | 13.27 | 0.56 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | schematic | dfrtp_1 | CLK | RESET_B&!D&Q | - | 23.75 | 0.36 (6) | 18.81 | 28.71 |
| ff_n40C_1v95 | schematic | dfrtp_1 | D | RESET_B&!CLK | 9.35 | 12.31 | 0.12 (12) | -0.95 | 7.34 |
| ff_n40C_1v95 | schematic | dfrtp_1 | D | RESET_B&CLK | -0.64 | 3.29 | 0.03 (12) | -0.95 | 7.34 |
| ff_n40C_1v95 | schematic | dfrtp_1 | RESET_B | !Q | -3.36 | 3.37 | 0.00 (12) | -6.70 | 5.70 |
| ff_n40C_1v95 | schematic | dfxtp_1 | CLK | !D&!Q | 7.53 | 12.38 | 0.13 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | schematic | dfxtp_1 | CLK | D&!Q | - | 21.46 | 0.34 (6) | 20.43 | 26.26 |
| ff_n40C_1v95 | schematic | dfxtp_1 | CLK | D&Q | 7.14 | 13.28 | 0.56 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | schematic | dfxtp_1 | CLK | !D&Q | - | 23.93 | 0.35 (6) | 20.43 | 26.26 |
| ff_n40C_1v95 | schematic | dfxtp_1 | D | !CLK | 8.99 | 12.19 | 0.09 (12) | -0.52 | 6.44 |
| ff_n40C_1v95 | schematic | dfxtp_1 | D | CLK | -0.67 | 3.29 | 0.04 (12) | -0.52 | 6.44 |
| ff_n40C_1v95 | schematic | dfxtp_4 | CLK | !D&!Q | 7.52 | 12.38 | 0.13 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | schematic | dfxtp_4 | CLK | D&!Q | - | 21.46 | 0.35 (6) | 18.73 | 24.86 |
| ff_n40C_1v95 | schematic | dfxtp_4 | CLK | D&Q | 7.14 | 13.26 | 0.56 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | schematic | dfxtp_4 | CLK | !D&Q | - | 23.93 | 0.35 (6) | 18.73 | 24.86 |
| ff_n40C_1v95 | schematic | dfxtp_4 | D | !CLK | 8.99 | 12.19 | 0.09 (12) | 0.02 | 5.68 |
| ff_n40C_1v95 | schematic | dfxtp_4 | D | CLK | -0.67 | 3.29 | 0.04 (12) | 0.02 | 5.68 |
| ff_n40C_1v95 | extracted | dfrtp_1 | CLK | RESET_B&!D&!Q | 19.51 | 29.88 | 0.13 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | extracted | dfrtp_1 | CLK | RESET_B&D&!Q | - | 45.65 | 0.29 (6) | 18.81 | 28.71 |
| ff_n40C_1v95 | extracted | dfrtp_1 | CLK | RESET_B&D&Q | 18.89 | 31.38 | 0.63 (12) | 18.81 | 28.71 |
| ff_n40C_1v95 | extracted | dfrtp_1 | CLK | RESET_B&!D&Q | - | 51.79 | 0.31 (6) | 18.81 | 28.71 |
| ff_n40C_1v95 | extracted | dfrtp_1 | D | RESET_B&!CLK | 15.16 | 22.09 | 0.09 (12) | -0.95 | 7.34 |
| ff_n40C_1v95 | extracted | dfrtp_1 | D | RESET_B&CLK | -1.35 | 6.95 | 0.06 (12) | -0.95 | 7.34 |
| ff_n40C_1v95 | extracted | dfrtp_1 | RESET_B | !Q | -6.98 | 7.00 | 0.01 (12) | -6.70 | 5.70 |
| ff_n40C_1v95 | extracted | dfxtp_1 | CLK | !D&!Q | 21.56 | 26.53 | 0.13 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | extracted | dfxtp_1 | CLK | D&!Q | - | 42.55 | 0.06 (6) | 20.43 | 26.26 |
| ff_n40C_1v95 | extracted | dfxtp_1 | CLK | D&Q | 20.01 | 29.03 | 0.69 (12) | 20.43 | 26.26 |
| ff_n40C_1v95 | extracted | dfxtp_1 | CLK | !D&Q | - | 47.87 | 0.33 (6) | 20.43 | 26.26 |
| ff_n40C_1v95 | extracted | dfxtp_1 | D | !CLK | 15.30 | 19.86 | 0.11 (12) | -0.52 | 6.44 |
| ff_n40C_1v95 | extracted | dfxtp_1 | D | CLK | -0.73 | 6.12 | 0.05 (12) | -0.52 | 6.44 |
| ff_n40C_1v95 | extracted | dfxtp_4 | CLK | !D&!Q | 19.53 | 25.39 | 0.13 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | extracted | dfxtp_4 | CLK | D&!Q | - | 40.13 | 0.07 (6) | 18.73 | 24.86 |
| ff_n40C_1v95 | extracted | dfxtp_4 | CLK | D&Q | 19.25 | 26.60 | 0.73 (12) | 18.73 | 24.86 |
| ff_n40C_1v95 | extracted | dfxtp_4 | CLK | !D&Q | - | 46.11 | 0.34 (6) | 18.73 | 24.86 |
| ff_n40C_1v95 | extracted | dfxtp_4 | D | !CLK | 14.82 | 20.31 | 0.11 (12) | 0.02 | 5.68 |
| ff_n40C_1v95 | extracted | dfxtp_4 | D | CLK | -0.18 | 5.42 | 0.06 (12) | 0.02 | 5.68 |
| ss_150C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&!D&!Q | 4.81 | 7.99 | 0.06 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&D&!Q | - | 14.04 | 0.07 (6) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&D&Q | 4.62 | 8.55 | 0.40 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | CLK | RESET_B&!D&Q | - | 14.58 | 0.35 (6) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | D | RESET_B&!CLK | 6.18 | 8.02 | 0.06 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | D | RESET_B&CLK | -0.45 | 2.11 | 0.02 (12) | - | - |
| ss_150C_1v60 | schematic | dfrtp_1 | RESET_B | !Q | -2.16 | 2.17 | 0.01 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | CLK | !D&!Q | 4.81 | 7.99 | 0.06 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | CLK | D&!Q | - | 13.77 | 0.05 (6) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | CLK | D&Q | 4.63 | 8.54 | 0.40 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | CLK | !D&Q | - | 14.49 | 0.35 (6) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | D | !CLK | 5.91 | 7.93 | 0.04 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_1 | D | CLK | -0.45 | 2.12 | 0.02 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | CLK | !D&!Q | 4.81 | 7.99 | 0.06 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | CLK | D&!Q | - | 13.77 | 0.05 (6) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | CLK | D&Q | 4.63 | 8.54 | 0.39 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | CLK | !D&Q | - | 14.48 | 0.34 (6) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | D | !CLK | 5.90 | 7.96 | 0.04 (12) | - | - |
| ss_150C_1v60 | schematic | dfxtp_4 | D | CLK | -0.45 | 2.11 | 0.02 (12) | - | - |

The rising clock edge that switches Q is booked on Q (CLK->Q rise_power and fall_power); the falling edge after it has D = Q and is booked under CLK's fall_power of that state; the clear's fall with Q high is booked on Q (RESET_B->Q fall_power). The kit books part of every clock edge under CLK (no `when`) and the rest on Q, which is why ASTEL's CLK->Q energy runs above the kit's on the extracted netlist.

## OpenSTA report_power: ASTEL's library beside the kit's

The spine design (`tests/cases/spine.v`, with its async-reset flop) mapped by Yosys onto ASTEL's library, the same netlist and SDC timed and powered by OpenSTA (`astel/check/power.py`) with each library. Each flop's internal power is then rebuilt group by group from the Liberty tables at the calculator's slews and loads and OpenSTA's activities, and must sum to report_power's own figure (it does, to 1e-4), so the difference between the libraries is read group by group.

### tt_025C_1v80 schematic

Design spine_mapped.v, constraints spine.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 23.63 | 45.24 | -21.61 |
| Sequential | switching | 1.172 | 1.546 | -0.3738 |
| Sequential | leakage | 8.293e-05 | 4.181e-05 | 4.111e-05 |
| Sequential | total | 24.8 | 46.79 | -21.99 |
| Combinational | internal | 3.711 | 5.035 | -1.324 |
| Combinational | switching | 18.52 | 18.99 | -0.4677 |
| Combinational | leakage | 3.029e-05 | 4.56e-05 | -1.531e-05 |
| Combinational | total | 22.23 | 24.02 | -1.792 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 27.34 | 50.28 | -22.94 |
| Total | switching | 19.69 | 20.53 | -0.8415 |
| Total | leakage | 0.0001132 | 8.742e-05 | 2.581e-05 |
| Total | total | 47.03 | 70.81 | -23.78 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| _13_ | dfrtp_1 (Q=q4) | CLK | 3.533 | 8.092 | -4.558 |
| _13_ | dfrtp_1 (Q=q4) | CLK->Q | 0.692 | 0.7189 | -0.02683 |
| _13_ | dfrtp_1 (Q=q4) | D | 0.2044 | 0.09999 | 0.1044 |
| _13_ | dfrtp_1 (Q=q4) | RESET_B | 0 | 0 | 0 |
| _13_ | dfrtp_1 (Q=q4) | RESET_B->Q | 0 | 0 | 0 |
| _13_ | dfrtp_1 (Q=q4) | **all groups** | 4.43 | 8.911 | -4.481 |
| _14_ | dfxtp_1 (Q=q0) | CLK | 3.525 | 7.96 | -4.435 |
| _14_ | dfxtp_1 (Q=q0) | CLK->Q | 0.7723 | 0.7724 | -9.354e-05 |
| _14_ | dfxtp_1 (Q=q0) | D | 0.1992 | 0.09409 | 0.1051 |
| _14_ | dfxtp_1 (Q=q0) | **all groups** | 4.496 | 8.826 | -4.33 |
| _15_ | dfxtp_1 (Q=q1) | CLK | 3.544 | 7.96 | -4.416 |
| _15_ | dfxtp_1 (Q=q1) | CLK->Q | 0.9605 | 0.9468 | 0.01374 |
| _15_ | dfxtp_1 (Q=q1) | D | 0.2491 | 0.1175 | 0.1316 |
| _15_ | dfxtp_1 (Q=q1) | **all groups** | 4.754 | 9.024 | -4.27 |
| _16_ | dfxtp_1 (Q=q2) | CLK | 3.521 | 7.96 | -4.439 |
| _16_ | dfxtp_1 (Q=q2) | CLK->Q | 0.9597 | 0.9466 | 0.01309 |
| _16_ | dfxtp_1 (Q=q2) | D | 0.2491 | 0.1176 | 0.1315 |
| _16_ | dfxtp_1 (Q=q2) | **all groups** | 4.73 | 9.024 | -4.294 |
| _17_ | dfxtp_1 (Q=q3) | CLK | 3.546 | 7.96 | -4.414 |
| _17_ | dfxtp_1 (Q=q3) | CLK->Q | 1.325 | 1.327 | -0.002289 |
| _17_ | dfxtp_1 (Q=q3) | D | 0.3457 | 0.1682 | 0.1775 |
| _17_ | dfxtp_1 (Q=q3) | **all groups** | 5.217 | 9.455 | -4.239 |
| **all** |  | CLK | 17.67 | 39.93 | -22.26 |
| **all** |  | CLK->Q | 4.709 | 4.712 | -0.002387 |
| **all** |  | D | 1.248 | 0.5975 | 0.65 |
| **all** |  | RESET_B | 0 | 0 | 0 |
| **all** |  | RESET_B->Q | 0 | 0 | 0 |
| **all** |  | **all groups** | 23.63 | 45.24 | -21.61 |

Rebuild against report_power: every instance reconciled.

### tt_025C_1v80 extracted

Design spine_mapped.v, constraints spine.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 52.66 | 45.24 | 7.422 |
| Sequential | switching | 1.456 | 1.546 | -0.09027 |
| Sequential | leakage | 8.166e-05 | 4.181e-05 | 3.984e-05 |
| Sequential | total | 54.12 | 46.79 | 7.332 |
| Combinational | internal | 5.414 | 5.032 | 0.3815 |
| Combinational | switching | 21.99 | 22.04 | -0.04638 |
| Combinational | leakage | 2.987e-05 | 4.56e-05 | -1.573e-05 |
| Combinational | total | 27.4 | 27.07 | 0.3351 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 58.08 | 50.27 | 7.804 |
| Total | switching | 23.45 | 23.58 | -0.1366 |
| Total | leakage | 0.0001115 | 8.742e-05 | 2.411e-05 |
| Total | total | 81.52 | 73.85 | 7.667 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| _13_ | dfrtp_1 (Q=q4) | CLK | 8.504 | 8.092 | 0.4125 |
| _13_ | dfrtp_1 (Q=q4) | CLK->Q | 1.469 | 0.7189 | 0.7501 |
| _13_ | dfrtp_1 (Q=q4) | D | 0.373 | 0.09999 | 0.273 |
| _13_ | dfrtp_1 (Q=q4) | RESET_B | 0 | 0 | 0 |
| _13_ | dfrtp_1 (Q=q4) | RESET_B->Q | 0 | 0 | 0 |
| _13_ | dfrtp_1 (Q=q4) | **all groups** | 10.35 | 8.911 | 1.436 |
| _14_ | dfxtp_1 (Q=q0) | CLK | 8.138 | 7.96 | 0.1786 |
| _14_ | dfxtp_1 (Q=q0) | CLK->Q | 1.563 | 0.7724 | 0.7908 |
| _14_ | dfxtp_1 (Q=q0) | D | 0.3521 | 0.09409 | 0.2581 |
| _14_ | dfxtp_1 (Q=q0) | **all groups** | 10.05 | 8.826 | 1.227 |
| _15_ | dfxtp_1 (Q=q1) | CLK | 8.042 | 7.96 | 0.08183 |
| _15_ | dfxtp_1 (Q=q1) | CLK->Q | 1.948 | 0.9468 | 1.001 |
| _15_ | dfxtp_1 (Q=q1) | D | 0.44 | 0.1175 | 0.3225 |
| _15_ | dfxtp_1 (Q=q1) | **all groups** | 10.43 | 9.024 | 1.405 |
| _16_ | dfxtp_1 (Q=q2) | CLK | 8.154 | 7.96 | 0.1943 |
| _16_ | dfxtp_1 (Q=q2) | CLK->Q | 1.947 | 0.9466 | 1 |
| _16_ | dfxtp_1 (Q=q2) | D | 0.4401 | 0.1176 | 0.3224 |
| _16_ | dfxtp_1 (Q=q2) | **all groups** | 10.54 | 9.024 | 1.517 |
| _17_ | dfxtp_1 (Q=q3) | CLK | 8.017 | 7.96 | 0.05716 |
| _17_ | dfxtp_1 (Q=q3) | CLK->Q | 2.668 | 1.327 | 1.341 |
| _17_ | dfxtp_1 (Q=q3) | D | 0.607 | 0.1682 | 0.4388 |
| _17_ | dfxtp_1 (Q=q3) | **all groups** | 11.29 | 9.455 | 1.837 |
| **all** |  | CLK | 40.86 | 39.93 | 0.9244 |
| **all** |  | CLK->Q | 9.595 | 4.712 | 4.883 |
| **all** |  | D | 2.212 | 0.5975 | 1.615 |
| **all** |  | RESET_B | 0 | 0 | 0 |
| **all** |  | RESET_B->Q | 0 | 0 | 0 |
| **all** |  | **all groups** | 52.66 | 45.24 | 7.422 |

Rebuild against report_power: every instance reconciled.

### ff_n40C_1v95 schematic

Design spine_mapped.v, constraints spine.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 28.43 | 52.43 | -24 |
| Sequential | switching | 1.459 | 1.829 | -0.3699 |
| Sequential | leakage | 0.0002094 | 6.885e-05 | 0.0001405 |
| Sequential | total | 29.89 | 54.25 | -24.37 |
| Combinational | internal | 4.283 | 5.663 | -1.38 |
| Combinational | switching | 22.8 | 23.3 | -0.5038 |
| Combinational | leakage | 0.0001054 | 6.703e-05 | 3.836e-05 |
| Combinational | total | 27.08 | 28.96 | -1.884 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 32.71 | 58.09 | -25.38 |
| Total | switching | 24.25 | 25.13 | -0.8736 |
| Total | leakage | 0.0003148 | 0.0001359 | 0.0001789 |
| Total | total | 56.97 | 83.22 | -26.25 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| _13_ | dfrtp_1 (Q=q4) | CLK | 4.262 | 9.424 | -5.162 |
| _13_ | dfrtp_1 (Q=q4) | CLK->Q | 0.8225 | 0.8139 | 0.008565 |
| _13_ | dfrtp_1 (Q=q4) | D | 0.244 | 0.1147 | 0.1293 |
| _13_ | dfrtp_1 (Q=q4) | RESET_B | 0 | 0 | 0 |
| _13_ | dfrtp_1 (Q=q4) | RESET_B->Q | 0 | 0 | 0 |
| _13_ | dfrtp_1 (Q=q4) | **all groups** | 5.328 | 10.35 | -5.025 |
| _14_ | dfxtp_1 (Q=q0) | CLK | 4.258 | 9.259 | -5.001 |
| _14_ | dfxtp_1 (Q=q0) | CLK->Q | 0.9148 | 0.8682 | 0.04656 |
| _14_ | dfxtp_1 (Q=q0) | D | 0.2379 | 0.1066 | 0.1314 |
| _14_ | dfxtp_1 (Q=q0) | **all groups** | 5.411 | 10.23 | -4.823 |
| _15_ | dfxtp_1 (Q=q1) | CLK | 4.292 | 9.259 | -4.968 |
| _15_ | dfxtp_1 (Q=q1) | CLK->Q | 1.138 | 1.06 | 0.07824 |
| _15_ | dfxtp_1 (Q=q1) | D | 0.2977 | 0.1332 | 0.1645 |
| _15_ | dfxtp_1 (Q=q1) | **all groups** | 5.728 | 10.45 | -4.725 |
| _16_ | dfxtp_1 (Q=q2) | CLK | 4.252 | 9.259 | -5.007 |
| _16_ | dfxtp_1 (Q=q2) | CLK->Q | 1.137 | 1.06 | 0.07739 |
| _16_ | dfxtp_1 (Q=q2) | D | 0.2979 | 0.1334 | 0.1645 |
| _16_ | dfxtp_1 (Q=q2) | **all groups** | 5.687 | 10.45 | -4.765 |
| _17_ | dfxtp_1 (Q=q3) | CLK | 4.296 | 9.259 | -4.963 |
| _17_ | dfxtp_1 (Q=q3) | CLK->Q | 1.569 | 1.489 | 0.08045 |
| _17_ | dfxtp_1 (Q=q3) | D | 0.4109 | 0.1866 | 0.2243 |
| _17_ | dfxtp_1 (Q=q3) | **all groups** | 6.276 | 10.93 | -4.658 |
| **all** |  | CLK | 21.36 | 46.46 | -25.1 |
| **all** |  | CLK->Q | 5.582 | 5.291 | 0.2912 |
| **all** |  | D | 1.488 | 0.6745 | 0.814 |
| **all** |  | RESET_B | 0 | 0 | 0 |
| **all** |  | RESET_B->Q | 0 | 0 | 0 |
| **all** |  | **all groups** | 28.43 | 52.43 | -24 |

Rebuild against report_power: every instance reconciled.

### ff_n40C_1v95 extracted

Design spine_mapped.v, constraints spine.sdc; input activity 0.2 per clock period, rst_n 0.0 (duty 1.0), clock 2 per period (duty from its waveform).

report_power:

| group | component | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|
| Sequential | internal | 61.79 | 52.43 | 9.366 |
| Sequential | switching | 1.808 | 1.829 | -0.02025 |
| Sequential | leakage | 0.0002079 | 6.885e-05 | 0.0001391 |
| Sequential | total | 63.6 | 54.25 | 9.346 |
| Combinational | internal | 6.16 | 5.658 | 0.502 |
| Combinational | switching | 26.97 | 26.96 | 0.01119 |
| Combinational | leakage | 0.0001049 | 6.703e-05 | 3.79e-05 |
| Combinational | total | 33.13 | 32.62 | 0.5133 |
| Clock | internal | 0 | 0 | 0 |
| Clock | switching | 0 | 0 | 0 |
| Clock | leakage | 0 | 0 | 0 |
| Clock | total | 0 | 0 | 0 |
| Total | internal | 67.95 | 58.08 | 9.868 |
| Total | switching | 28.78 | 28.79 | -0.009057 |
| Total | leakage | 0.0003129 | 0.0001359 | 0.000177 |
| Total | total | 96.73 | 86.87 | 9.859 |

Sequential internal power by instance and Liberty group (tables at ASTEL's calculator's slews and loads, OpenSTA's activities):

| instance | cell | group | ASTEL (uW) | kit (uW) | ASTEL - kit (uW) |
|---|---|---|---|---|---|
| _13_ | dfrtp_1 (Q=q4) | CLK | 9.993 | 9.424 | 0.5684 |
| _13_ | dfrtp_1 (Q=q4) | CLK->Q | 1.706 | 0.8139 | 0.8917 |
| _13_ | dfrtp_1 (Q=q4) | D | 0.4325 | 0.1147 | 0.3178 |
| _13_ | dfrtp_1 (Q=q4) | RESET_B | 0 | 0 | 0 |
| _13_ | dfrtp_1 (Q=q4) | RESET_B->Q | 0 | 0 | 0 |
| _13_ | dfrtp_1 (Q=q4) | **all groups** | 12.13 | 10.35 | 1.778 |
| _14_ | dfxtp_1 (Q=q0) | CLK | 9.575 | 9.259 | 0.3161 |
| _14_ | dfxtp_1 (Q=q0) | CLK->Q | 1.812 | 0.8682 | 0.9439 |
| _14_ | dfxtp_1 (Q=q0) | D | 0.4083 | 0.1066 | 0.3018 |
| _14_ | dfxtp_1 (Q=q0) | **all groups** | 11.8 | 10.23 | 1.562 |
| _15_ | dfxtp_1 (Q=q1) | CLK | 9.484 | 9.259 | 0.2252 |
| _15_ | dfxtp_1 (Q=q1) | CLK->Q | 2.258 | 1.06 | 1.198 |
| _15_ | dfxtp_1 (Q=q1) | D | 0.5103 | 0.1332 | 0.377 |
| _15_ | dfxtp_1 (Q=q1) | **all groups** | 12.25 | 10.45 | 1.8 |
| _16_ | dfxtp_1 (Q=q2) | CLK | 9.59 | 9.259 | 0.3306 |
| _16_ | dfxtp_1 (Q=q2) | CLK->Q | 2.257 | 1.06 | 1.197 |
| _16_ | dfxtp_1 (Q=q2) | D | 0.5104 | 0.1334 | 0.377 |
| _16_ | dfxtp_1 (Q=q2) | **all groups** | 12.36 | 10.45 | 1.905 |
| _17_ | dfxtp_1 (Q=q3) | CLK | 9.46 | 9.259 | 0.2012 |
| _17_ | dfxtp_1 (Q=q3) | CLK->Q | 3.093 | 1.489 | 1.604 |
| _17_ | dfxtp_1 (Q=q3) | D | 0.7024 | 0.1866 | 0.5159 |
| _17_ | dfxtp_1 (Q=q3) | **all groups** | 13.26 | 10.93 | 2.321 |
| **all** |  | CLK | 48.1 | 46.46 | 1.641 |
| **all** |  | CLK->Q | 11.13 | 5.291 | 5.835 |
| **all** |  | D | 2.564 | 0.6745 | 1.89 |
| **all** |  | RESET_B | 0 | 0 | 0 |
| **all** |  | RESET_B->Q | 0 | 0 | 0 |
| **all** |  | **all groups** | 61.79 | 52.43 | 9.366 |

Rebuild against report_power: every instance reconciled.

## Leakage per state

DC operating points (gmin 1e-18 S; the flop's stored state set from a loading transient), every supply counted. ASTEL, the harness and the kit's shipped table where the kit ships the corner.

### tt_025C_1v80 schematic

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 21.94 | 21.94 | 6.866 | 3.2 |
| clkbuf_8 | A | 6.027 | 6.027 | 7.514 | 0.802 |
| clkbuf_8 | cell_leakage_power | 13.98 | 13.98 | 7.19 | 1.94 |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 16.58 | 16.58 | 13.76 | 1.2 |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 16.61 | 16.61 | 14.13 | 1.18 |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 18.11 | 18.11 | 7.257 | 2.5 |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 18.18 | 18.18 | 14.08 | 1.29 |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 18.21 | 18.22 | 14.25 | 1.28 |
| dfrtp_1 | !CLK&D&RESET_B&Q | 19.56 | 19.55 | 5.715 | 3.42 |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 12.39 | 12.39 | 13.61 | 0.91 |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 12.44 | 12.44 | 14.41 | 0.863 |
| dfrtp_1 | CLK&!D&RESET_B&Q | 15.88 | 15.88 | 6.513 | 2.44 |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 20.51 | 20.51 | 14.66 | 1.4 |
| dfrtp_1 | CLK&D&RESET_B&!Q | 20.57 | 20.57 | 15.46 | 1.33 |
| dfrtp_1 | CLK&D&RESET_B&Q | 23.84 | 23.84 | 5.965 | 4 |
| dfrtp_1 | cell_leakage_power | 17.74 | 17.74 | 11.65 | 1.52 |
| dfxtp_1 | !CLK&!D&!Q | 16.73 | 16.73 | 8.052 | 2.08 |
| dfxtp_1 | !CLK&!D&Q | 12.66 | 12.66 | 8.397 | 1.51 |
| dfxtp_1 | !CLK&D&!Q | 18.36 | 18.36 | 9.23 | 1.99 |
| dfxtp_1 | !CLK&D&Q | 14.14 | 14.14 | 8.149 | 1.73 |
| dfxtp_1 | CLK&!D&!Q | 12.56 | 12.56 | 8.047 | 1.56 |
| dfxtp_1 | CLK&!D&Q | 10.34 | 10.34 | 8.468 | 1.22 |
| dfxtp_1 | CLK&D&!Q | 20.68 | 20.68 | 9.126 | 2.27 |
| dfxtp_1 | CLK&D&Q | 18.31 | 18.31 | 8.041 | 2.28 |
| dfxtp_1 | cell_leakage_power | 15.47 | 15.47 | 8.439 | 1.83 |
| dfxtp_4 | !CLK&!D&!Q | 24.9 | 24.9 | 8.846 | 2.82 |
| dfxtp_4 | !CLK&!D&Q | 13.33 | 13.33 | 8.284 | 1.61 |
| dfxtp_4 | !CLK&D&!Q | 26.54 | 26.54 | 10.03 | 2.65 |
| dfxtp_4 | !CLK&D&Q | 14.8 | 14.8 | 8.041 | 1.84 |
| dfxtp_4 | CLK&!D&!Q | 20.74 | 20.74 | 8.879 | 2.34 |
| dfxtp_4 | CLK&!D&Q | 11.01 | 11.01 | 8.329 | 1.32 |
| dfxtp_4 | CLK&D&!Q | 28.86 | 28.86 | 9.938 | 2.9 |
| dfxtp_4 | CLK&D&Q | 18.97 | 18.97 | 7.921 | 2.4 |
| dfxtp_4 | cell_leakage_power | 19.89 | 19.89 | 8.783 | 2.26 |
| inv_1 | !A | 0.2218 | 0.2217 | 0.1958 | 1.13 |
| inv_1 | A | 2.725 | 2.725 | 10.46 | 0.261 |
| inv_1 | cell_leakage_power | 1.473 | 1.473 | 5.327 | 0.277 |
| nand2_1 | !A&!B | 0.05867 | 0.05858 | 0.03006 | 1.95 |
| nand2_1 | !A&B | 0.2217 | 0.2216 | 0.2796 | 0.793 |
| nand2_1 | A&!B | 0.2083 | 0.2082 | 0.2199 | 0.947 |
| nand2_1 | A&B | 5.449 | 5.449 | 7.942 | 0.686 |
| nand2_1 | cell_leakage_power | 1.484 | 1.484 | 2.118 | 0.701 |

### tt_025C_1v80 extracted

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 21.76 | 21.76 | 6.866 | 3.17 |
| clkbuf_8 | A | 5.851 | 5.851 | 7.514 | 0.779 |
| clkbuf_8 | cell_leakage_power | 13.81 | 13.81 | 7.19 | 1.92 |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 16.3 | 16.3 | 13.76 | 1.18 |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 16.36 | 16.35 | 14.13 | 1.16 |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 17.83 | 17.83 | 7.257 | 2.46 |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 17.93 | 17.93 | 14.08 | 1.27 |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 17.98 | 17.97 | 14.25 | 1.26 |
| dfrtp_1 | !CLK&D&RESET_B&Q | 19.29 | 19.29 | 5.715 | 3.38 |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 12.11 | 12.11 | 13.61 | 0.89 |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 12.2 | 12.2 | 14.41 | 0.846 |
| dfrtp_1 | CLK&!D&RESET_B&Q | 15.59 | 15.59 | 6.513 | 2.39 |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 20.23 | 20.23 | 14.66 | 1.38 |
| dfrtp_1 | CLK&D&RESET_B&!Q | 20.32 | 20.32 | 15.46 | 1.31 |
| dfrtp_1 | CLK&D&RESET_B&Q | 23.55 | 23.55 | 5.965 | 3.95 |
| dfrtp_1 | cell_leakage_power | 17.47 | 17.47 | 11.65 | 1.5 |
| dfxtp_1 | !CLK&!D&!Q | 16.47 | 16.47 | 8.052 | 2.05 |
| dfxtp_1 | !CLK&!D&Q | 12.4 | 12.4 | 8.397 | 1.48 |
| dfxtp_1 | !CLK&D&!Q | 18.12 | 18.12 | 9.23 | 1.96 |
| dfxtp_1 | !CLK&D&Q | 13.89 | 13.89 | 8.149 | 1.7 |
| dfxtp_1 | CLK&!D&!Q | 12.32 | 12.32 | 8.047 | 1.53 |
| dfxtp_1 | CLK&!D&Q | 10.08 | 10.08 | 8.468 | 1.19 |
| dfxtp_1 | CLK&D&!Q | 20.44 | 20.44 | 9.126 | 2.24 |
| dfxtp_1 | CLK&D&Q | 18.05 | 18.05 | 8.041 | 2.24 |
| dfxtp_1 | cell_leakage_power | 15.22 | 15.22 | 8.439 | 1.8 |
| dfxtp_4 | !CLK&!D&!Q | 24.59 | 24.59 | 8.846 | 2.78 |
| dfxtp_4 | !CLK&!D&Q | 13.01 | 13.01 | 8.284 | 1.57 |
| dfxtp_4 | !CLK&D&!Q | 26.24 | 26.24 | 10.03 | 2.62 |
| dfxtp_4 | !CLK&D&Q | 14.51 | 14.51 | 8.041 | 1.8 |
| dfxtp_4 | CLK&!D&!Q | 20.44 | 20.44 | 8.879 | 2.3 |
| dfxtp_4 | CLK&!D&Q | 10.69 | 10.69 | 8.329 | 1.28 |
| dfxtp_4 | CLK&D&!Q | 28.56 | 28.56 | 9.938 | 2.87 |
| dfxtp_4 | CLK&D&Q | 18.66 | 18.66 | 7.921 | 2.36 |
| dfxtp_4 | cell_leakage_power | 19.59 | 19.59 | 8.783 | 2.23 |
| inv_1 | !A | 0.205 | 0.2049 | 0.1958 | 1.05 |
| inv_1 | A | 2.708 | 2.708 | 10.46 | 0.259 |
| inv_1 | cell_leakage_power | 1.456 | 1.456 | 5.327 | 0.273 |
| nand2_1 | !A&!B | 0.01766 | 0.01756 | 0.03006 | 0.588 |
| nand2_1 | !A&B | 0.2049 | 0.2049 | 0.2796 | 0.733 |
| nand2_1 | A&!B | 0.1572 | 0.1571 | 0.2199 | 0.715 |
| nand2_1 | A&B | 5.414 | 5.414 | 7.942 | 0.682 |
| nand2_1 | cell_leakage_power | 1.448 | 1.448 | 2.118 | 0.684 |

### ss_125C_1v60 schematic

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 41.2 | 41.2 | - | - |
| clkbuf_8 | A | 14.94 | 14.94 | - | - |
| clkbuf_8 | cell_leakage_power | 28.07 | 28.07 | - | - |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 18.56 | 18.56 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 19.11 | 19.11 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 32.01 | 32.01 | - | - |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 31.6 | 31.6 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 31.8 | 31.8 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&Q | 39.97 | 39.97 | - | - |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 17.25 | 17.25 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 18.14 | 18.14 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&Q | 41.87 | 41.87 | - | - |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 21.53 | 21.53 | - | - |
| dfrtp_1 | CLK&D&RESET_B&!Q | 22.43 | 22.43 | - | - |
| dfrtp_1 | CLK&D&RESET_B&Q | 41.42 | 41.42 | - | - |
| dfrtp_1 | cell_leakage_power | 27.97 | 27.97 | - | - |
| dfxtp_1 | !CLK&!D&!Q | 32.44 | 32.44 | - | - |
| dfxtp_1 | !CLK&!D&Q | 33.74 | 33.74 | - | - |
| dfxtp_1 | !CLK&D&!Q | 45.12 | 45.13 | - | - |
| dfxtp_1 | !CLK&D&Q | 41.69 | 41.69 | - | - |
| dfxtp_1 | CLK&!D&!Q | 31.48 | 31.48 | - | - |
| dfxtp_1 | CLK&!D&Q | 43.1 | 43.1 | - | - |
| dfxtp_1 | CLK&D&!Q | 35.76 | 35.76 | - | - |
| dfxtp_1 | CLK&D&Q | 42.66 | 42.66 | - | - |
| dfxtp_1 | cell_leakage_power | 38.25 | 38.25 | - | - |
| dfxtp_4 | !CLK&!D&!Q | 47.43 | 47.43 | - | - |
| dfxtp_4 | !CLK&!D&Q | 75.86 | 75.86 | - | - |
| dfxtp_4 | !CLK&D&!Q | 60.11 | 60.11 | - | - |
| dfxtp_4 | !CLK&D&Q | 83.81 | 83.81 | - | - |
| dfxtp_4 | CLK&!D&!Q | 46.46 | 46.46 | - | - |
| dfxtp_4 | CLK&!D&Q | 85.22 | 85.22 | - | - |
| dfxtp_4 | CLK&D&!Q | 50.75 | 50.75 | - | - |
| dfxtp_4 | CLK&D&Q | 84.78 | 84.78 | - | - |
| dfxtp_4 | cell_leakage_power | 66.8 | 66.8 | - | - |
| inv_1 | !A | 14.04 | 14.04 | - | - |
| inv_1 | A | 4.995 | 4.995 | - | - |
| inv_1 | cell_leakage_power | 9.518 | 9.518 | - | - |
| nand2_1 | !A&!B | 2.063 | 2.063 | - | - |
| nand2_1 | !A&B | 14.04 | 14.04 | - | - |
| nand2_1 | A&!B | 10.81 | 10.81 | - | - |
| nand2_1 | A&B | 9.99 | 9.99 | - | - |
| nand2_1 | cell_leakage_power | 9.226 | 9.226 | - | - |

### ss_125C_1v60 extracted

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 78.3 | 78.3 | - | - |
| clkbuf_8 | A | 53.98 | 53.98 | - | - |
| clkbuf_8 | cell_leakage_power | 66.14 | 66.14 | - | - |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 123.8 | 123.8 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 123.9 | 123.9 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 134.5 | 134.5 | - | - |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 132.7 | 132.7 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 132.7 | 132.7 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&Q | 138.6 | 138.6 | - | - |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 134.6 | 134.6 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 134.7 | 134.7 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&Q | 159.8 | 159.8 | - | - |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 137.1 | 137.1 | - | - |
| dfrtp_1 | CLK&D&RESET_B&!Q | 137.2 | 137.2 | - | - |
| dfrtp_1 | CLK&D&RESET_B&Q | 157.5 | 157.5 | - | - |
| dfrtp_1 | cell_leakage_power | 137.3 | 137.2 | - | - |
| dfxtp_1 | !CLK&!D&!Q | 145.3 | 145.3 | - | - |
| dfxtp_1 | !CLK&!D&Q | 149.5 | 149.5 | - | - |
| dfxtp_1 | !CLK&D&!Q | 152 | 152 | - | - |
| dfxtp_1 | !CLK&D&Q | 151.5 | 151.5 | - | - |
| dfxtp_1 | CLK&!D&!Q | 142.9 | 142.9 | - | - |
| dfxtp_1 | CLK&!D&Q | 158.5 | 158.5 | - | - |
| dfxtp_1 | CLK&D&!Q | 142.2 | 142.2 | - | - |
| dfxtp_1 | CLK&D&Q | 153.1 | 153.1 | - | - |
| dfxtp_1 | cell_leakage_power | 149.4 | 149.4 | - | - |
| dfxtp_4 | !CLK&!D&!Q | 152.4 | 152.4 | - | - |
| dfxtp_4 | !CLK&!D&Q | 194.2 | 194.2 | - | - |
| dfxtp_4 | !CLK&D&!Q | 162.7 | 162.7 | - | - |
| dfxtp_4 | !CLK&D&Q | 199.8 | 199.8 | - | - |
| dfxtp_4 | CLK&!D&!Q | 149.4 | 149.4 | - | - |
| dfxtp_4 | CLK&!D&Q | 202.4 | 202.4 | - | - |
| dfxtp_4 | CLK&D&!Q | 152.2 | 152.2 | - | - |
| dfxtp_4 | CLK&D&Q | 200.4 | 200.4 | - | - |
| dfxtp_4 | cell_leakage_power | 176.7 | 176.7 | - | - |
| inv_1 | !A | 28.12 | 28.12 | - | - |
| inv_1 | A | 24.69 | 24.69 | - | - |
| inv_1 | cell_leakage_power | 26.4 | 26.4 | - | - |
| nand2_1 | !A&!B | 20.3 | 20.3 | - | - |
| nand2_1 | !A&B | 28.12 | 28.12 | - | - |
| nand2_1 | A&!B | 34.38 | 34.37 | - | - |
| nand2_1 | A&B | 17.02 | 17.02 | - | - |
| nand2_1 | cell_leakage_power | 24.95 | 24.95 | - | - |

### ff_n40C_1v95 schematic

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 79.21 | 79.21 | 49.84 | 1.59 |
| clkbuf_8 | A | 19.97 | 19.97 | 13.75 | 1.45 |
| clkbuf_8 | cell_leakage_power | 49.59 | 49.59 | 31.79 | 1.56 |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 45.11 | 45.11 | 16.71 | 2.7 |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 45.11 | 45.11 | 16.81 | 2.68 |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 44.31 | 44.31 | 10.8 | 4.1 |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 45.66 | 45.66 | 14.63 | 3.12 |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 45.66 | 45.66 | 14.73 | 3.1 |
| dfrtp_1 | !CLK&D&RESET_B&Q | 44.79 | 44.79 | 8.87 | 5.05 |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 35.54 | 35.54 | 16.71 | 2.13 |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 35.54 | 35.54 | 16.94 | 2.1 |
| dfrtp_1 | CLK&!D&RESET_B&Q | 36.05 | 36.05 | 9.022 | 4 |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 54.14 | 54.14 | 16.76 | 3.23 |
| dfrtp_1 | CLK&D&RESET_B&!Q | 54.14 | 54.14 | 16.99 | 3.19 |
| dfrtp_1 | CLK&D&RESET_B&Q | 54.58 | 54.58 | 8.733 | 6.25 |
| dfrtp_1 | cell_leakage_power | 45.05 | 45.05 | 13.98 | 3.22 |
| dfxtp_1 | !CLK&!D&!Q | 44.48 | 44.48 | 14.38 | 3.09 |
| dfxtp_1 | !CLK&!D&Q | 34.96 | 34.96 | 14.61 | 2.39 |
| dfxtp_1 | !CLK&D&!Q | 45.66 | 45.66 | 14.57 | 3.13 |
| dfxtp_1 | !CLK&D&Q | 36.08 | 36.08 | 14.47 | 2.49 |
| dfxtp_1 | CLK&!D&!Q | 34.91 | 34.91 | 14.49 | 2.41 |
| dfxtp_1 | CLK&!D&Q | 27.11 | 27.11 | 14.64 | 1.85 |
| dfxtp_1 | CLK&D&!Q | 53.51 | 53.51 | 14.56 | 3.67 |
| dfxtp_1 | CLK&D&Q | 45.64 | 45.64 | 14.4 | 3.17 |
| dfxtp_1 | cell_leakage_power | 40.29 | 40.3 | 14.52 | 2.78 |
| dfxtp_4 | !CLK&!D&!Q | 74.17 | 74.17 | 32.96 | 2.25 |
| dfxtp_4 | !CLK&!D&Q | 35.04 | 35.04 | 14.71 | 2.38 |
| dfxtp_4 | !CLK&D&!Q | 75.35 | 75.35 | 33.16 | 2.27 |
| dfxtp_4 | !CLK&D&Q | 36.15 | 36.16 | 14.57 | 2.48 |
| dfxtp_4 | CLK&!D&!Q | 64.6 | 64.6 | 33.07 | 1.95 |
| dfxtp_4 | CLK&!D&Q | 27.19 | 27.19 | 14.74 | 1.85 |
| dfxtp_4 | CLK&D&!Q | 83.2 | 83.2 | 33.14 | 2.51 |
| dfxtp_4 | CLK&D&Q | 45.72 | 45.72 | 14.5 | 3.15 |
| dfxtp_4 | cell_leakage_power | 55.18 | 55.18 | 23.86 | 2.31 |
| inv_1 | !A | 0.02568 | 0.02563 | 0.01726 | 1.49 |
| inv_1 | A | 9.896 | 9.896 | 6.274 | 1.58 |
| inv_1 | cell_leakage_power | 4.961 | 4.961 | 3.146 | 1.58 |
| nand2_1 | !A&!B | 0.0248 | 0.02472 | 0.008118 | 3.06 |
| nand2_1 | !A&B | 0.0257 | 0.02558 | 0.02275 | 1.13 |
| nand2_1 | A&!B | 0.06281 | 0.06271 | 0.02437 | 2.58 |
| nand2_1 | A&B | 19.79 | 19.79 | 12.43 | 1.59 |
| nand2_1 | cell_leakage_power | 4.976 | 4.976 | 3.121 | 1.59 |

### ff_n40C_1v95 extracted

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 79.02 | 79.02 | 49.84 | 1.59 |
| clkbuf_8 | A | 19.77 | 19.77 | 13.75 | 1.44 |
| clkbuf_8 | cell_leakage_power | 49.39 | 49.39 | 31.79 | 1.55 |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 44.82 | 44.82 | 16.71 | 2.68 |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 44.83 | 44.82 | 16.81 | 2.67 |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 44 | 44 | 10.8 | 4.07 |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 45.39 | 45.39 | 14.63 | 3.1 |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 45.39 | 45.39 | 14.73 | 3.08 |
| dfrtp_1 | !CLK&D&RESET_B&Q | 44.5 | 44.5 | 8.87 | 5.02 |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 35.27 | 35.27 | 16.71 | 2.11 |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 35.27 | 35.27 | 16.94 | 2.08 |
| dfrtp_1 | CLK&!D&RESET_B&Q | 35.73 | 35.73 | 9.022 | 3.96 |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 53.86 | 53.86 | 16.76 | 3.21 |
| dfrtp_1 | CLK&D&RESET_B&!Q | 53.87 | 53.87 | 16.99 | 3.17 |
| dfrtp_1 | CLK&D&RESET_B&Q | 54.26 | 54.26 | 8.733 | 6.21 |
| dfrtp_1 | cell_leakage_power | 44.77 | 44.77 | 13.98 | 3.2 |
| dfxtp_1 | !CLK&!D&!Q | 44.2 | 44.19 | 14.38 | 3.07 |
| dfxtp_1 | !CLK&!D&Q | 34.68 | 34.67 | 14.61 | 2.37 |
| dfxtp_1 | !CLK&D&!Q | 45.39 | 45.39 | 14.57 | 3.12 |
| dfxtp_1 | !CLK&D&Q | 35.8 | 35.8 | 14.47 | 2.47 |
| dfxtp_1 | CLK&!D&!Q | 34.64 | 34.64 | 14.49 | 2.39 |
| dfxtp_1 | CLK&!D&Q | 26.83 | 26.83 | 14.64 | 1.83 |
| dfxtp_1 | CLK&D&!Q | 53.24 | 53.24 | 14.56 | 3.66 |
| dfxtp_1 | CLK&D&Q | 45.36 | 45.36 | 14.4 | 3.15 |
| dfxtp_1 | cell_leakage_power | 40.02 | 40.02 | 14.52 | 2.76 |
| dfxtp_4 | !CLK&!D&!Q | 73.82 | 73.82 | 32.96 | 2.24 |
| dfxtp_4 | !CLK&!D&Q | 34.69 | 34.69 | 14.71 | 2.36 |
| dfxtp_4 | !CLK&D&!Q | 75.02 | 75.02 | 33.16 | 2.26 |
| dfxtp_4 | !CLK&D&Q | 35.82 | 35.82 | 14.57 | 2.46 |
| dfxtp_4 | CLK&!D&!Q | 64.27 | 64.27 | 33.07 | 1.94 |
| dfxtp_4 | CLK&!D&Q | 26.85 | 26.85 | 14.74 | 1.82 |
| dfxtp_4 | CLK&D&!Q | 82.87 | 82.87 | 33.14 | 2.5 |
| dfxtp_4 | CLK&D&Q | 45.38 | 45.38 | 14.5 | 3.13 |
| dfxtp_4 | cell_leakage_power | 54.84 | 54.84 | 23.86 | 2.3 |
| inv_1 | !A | 0.00617 | 0.006167 | 0.01726 | 0.358 |
| inv_1 | A | 9.876 | 9.876 | 6.274 | 1.57 |
| inv_1 | cell_leakage_power | 4.941 | 4.941 | 3.146 | 1.57 |
| nand2_1 | !A&!B | 0.0002841 | 0.0002503 | 0.008118 | 0.035 |
| nand2_1 | !A&B | 0.006184 | 0.006163 | 0.02275 | 0.272 |
| nand2_1 | A&!B | 0.004573 | 0.004546 | 0.02437 | 0.188 |
| nand2_1 | A&B | 19.75 | 19.75 | 12.43 | 1.59 |
| nand2_1 | cell_leakage_power | 4.941 | 4.941 | 3.121 | 1.58 |

### ss_150C_1v60 schematic

| cell | when | ASTEL (pW) | direct (pW) | kit (pW) | ASTEL / kit |
|---|---|---:|---:|---:|---:|
| clkbuf_8 | !A | 196.5 | 196.5 | - | - |
| clkbuf_8 | A | 64.5 | 64.5 | - | - |
| clkbuf_8 | cell_leakage_power | 130.5 | 130.5 | - | - |
| dfrtp_1 | !CLK&!D&!RESET_B&!Q | 77.53 | 77.53 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&!Q | 79.42 | 79.42 | - | - |
| dfrtp_1 | !CLK&!D&RESET_B&Q | 105.3 | 105.3 | - | - |
| dfrtp_1 | !CLK&D&!RESET_B&!Q | 105.1 | 105.1 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&!Q | 105.4 | 105.4 | - | - |
| dfrtp_1 | !CLK&D&RESET_B&Q | 115.3 | 115.3 | - | - |
| dfrtp_1 | CLK&!D&!RESET_B&!Q | 75.05 | 75.05 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&!Q | 78.12 | 78.12 | - | - |
| dfrtp_1 | CLK&!D&RESET_B&Q | 123.9 | 123.9 | - | - |
| dfrtp_1 | CLK&D&!RESET_B&!Q | 85.85 | 85.85 | - | - |
| dfrtp_1 | CLK&D&RESET_B&!Q | 88.91 | 88.92 | - | - |
| dfrtp_1 | CLK&D&RESET_B&Q | 118.7 | 118.7 | - | - |
| dfrtp_1 | cell_leakage_power | 96.55 | 96.55 | - | - |
| dfxtp_1 | !CLK&!D&!Q | 114.9 | 114.9 | - | - |
| dfxtp_1 | !CLK&!D&Q | 120.9 | 120.9 | - | - |
| dfxtp_1 | !CLK&D&!Q | 141.1 | 141.1 | - | - |
| dfxtp_1 | !CLK&D&Q | 131.1 | 131.1 | - | - |
| dfxtp_1 | CLK&!D&!Q | 113.6 | 113.6 | - | - |
| dfxtp_1 | CLK&!D&Q | 137.6 | 137.6 | - | - |
| dfxtp_1 | CLK&D&!Q | 124.4 | 124.4 | - | - |
| dfxtp_1 | CLK&D&Q | 132.4 | 132.4 | - | - |
| dfxtp_1 | cell_leakage_power | 127 | 127 | - | - |
| dfxtp_4 | !CLK&!D&!Q | 187 | 187 | - | - |
| dfxtp_4 | !CLK&!D&Q | 235.5 | 235.5 | - | - |
| dfxtp_4 | !CLK&D&!Q | 213.2 | 213.2 | - | - |
| dfxtp_4 | !CLK&D&Q | 245.7 | 245.7 | - | - |
| dfxtp_4 | CLK&!D&!Q | 185.7 | 185.7 | - | - |
| dfxtp_4 | CLK&!D&Q | 252.2 | 252.2 | - | - |
| dfxtp_4 | CLK&D&!Q | 196.5 | 196.5 | - | - |
| dfxtp_4 | CLK&D&Q | 247 | 247 | - | - |
| dfxtp_4 | cell_leakage_power | 220.3 | 220.3 | - | - |
| inv_1 | !A | 38.19 | 38.19 | - | - |
| inv_1 | A | 24.04 | 24.04 | - | - |
| inv_1 | cell_leakage_power | 31.11 | 31.11 | - | - |
| nand2_1 | !A&!B | 6.051 | 6.051 | - | - |
| nand2_1 | !A&B | 38.19 | 38.19 | - | - |
| nand2_1 | A&!B | 29.69 | 29.69 | - | - |
| nand2_1 | A&B | 48.09 | 48.09 | - | - |
| nand2_1 | cell_leakage_power | 30.5 | 30.5 | - | - |

## Setup and hold

Bisection on the D-to-CLK offset, 13 steps after a bracket check (the lower bracket must fail). Pass: Q crosses 50 % of its new value by CLK(50 %) + 1.10 x the CLK->Q delay with D far from the edge (the kit's violation_delay_degrade_pct, written on each group), and ends on the new value.

## Planted faults

Each fault is written into a Liberty of its own cell and checked by the harness against the kit's unmodified netlist; it must show as values out of tolerance on its own arc only (`astel/check/faults.py`).

| fault | cell | arc | values out | entries out | caught by (worst) | verdict |
|---|---|---|---|---|---|---|
| internal energy written in the wrong unit (x1000) | nand2_1 | A->Y | 36/432 | rise_power | rise_power at 0.8901 ns, 30.62 fF: 54.961 written, 0.054951 direct (19983.7x tol) | caught on its arc |
| negative_unate written on a non-inverting arc | clkbuf_8 | A->X | 142/216 | cell_fall, cell_rise, fall_power, rise_power | cell_rise at 0.03153 ns, 101.8 fF: 0.17721 written, -1.4608 direct (22.4x tol) | caught on its arc |
| output PMOS channel length doubled | dfxtp_1 | CLK->Q | 51/126 | cell_fall, cell_rise, rise_power, rise_transition | cell_rise at 0.01518 ns, 118.4 fF: 1.9224 written, 1.0435 direct (16.8x tol) | caught on its arc |

## Benchmark

This run's own figures (4987 decks taken from stored results, so not a full run); phased against one pool at four corners: [pool.md](pool.md).

- ngspice processes started: 315
- transients run: 1456
- ngspice CPU seconds: 1209; whole job wall clock: 222 s
- model + netlist loading: 0.033 CPU s a process, 0.9 % of the ngspice CPU time
- busy cores: 5.5 (all child CPU time over the wall clock; one pool for extraction, characterisation, harness and faults)
