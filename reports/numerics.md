# Numerics study: hd tt, schematic netlists

Cells inv_1, nand2_1, clkbuf_8, dfxtp_1; every point of the kit's 7x7 grid of every arc. Made by `python3 scripts/numerics.py` on the tree committed as e232546 (2026-12-16). Error / tol is |ASTEL - harness| over the held-out bound (max(5 %, 2 ps) for delay and transition, max(5 %, 1 fJ) for energy). The setting marked (chosen) is the one `astel/arcs/stimulus.py` uses, which states why.

## The harness is converged

35 of its 245 grid decks rerun at reltol 1e-7 and a max step four times smaller (23 CPU s against 15):

| entry | worst change / tol | where |
|---|---|---|
| cell_rise | 0.023 | sky130_fd_sc_hd__nand2_1 B->Y negative_unate when(A=1) slew=0.2823ns load=0.0005pF |
| cell_fall | 0.027 | sky130_fd_sc_hd__inv_1 A->Y negative_unate when(1) slew=0.1225ns load=0.0005pF |
| rise_transition | 0.124 | sky130_fd_sc_hd__nand2_1 A->Y negative_unate when(B=1) slew=0.1225ns load=0.0005pF |
| fall_transition | 0.072 | sky130_fd_sc_hd__inv_1 A->Y negative_unate when(1) slew=0.2823ns load=0.0005pF |
| rise_power | 0.010 | sky130_fd_sc_hd__dfxtp_1 CLK->Q rising_edge slew=0.6507ns load=0.0005pF |
| fall_power | 0.012 | sky130_fd_sc_hd__nand2_1 B->Y negative_unate when(A=1) slew=0.2823ns load=0.0005pF |

## Characterisation settings against the harness

| setting | class | points | worst err / tol | worst point | ngspice CPU s |
|---|---|---|---|---|---|
| main job's (1e-4, window/200) | comb_delay | 392 | 0.09 | inv_1 A cell_fall @ 1.5 ns, 1.34 fF: -0.023888 vs -0.023699 | 22 |
| main job's (1e-4, window/200) | comb_transition | 392 | 1.11 | clkbuf_8 A rise_transition @ 1.5 ns, 0.5 fF: 0.047972 vs 0.045459 | 22 |
| main job's (1e-4, window/200) | comb_energy | 392 | 0.15 | clkbuf_8 A fall_power @ 0.0231 ns, 21.3 fF: 0.0035483 vs 0.0036972 | 22 |
| main job's (1e-4, window/200) | clk_q_delay | 98 | 0.04 | dfxtp_1 CLK cell_rise @ 1.5 ns, 0.5 fF: 0.28716 vs 0.28657 | 22 |
| main job's (1e-4, window/200) | clk_q_transition | 98 | 0.50 | dfxtp_1 CLK rise_transition @ 0.651 ns, 0.5 fF: 0.015831 vs 0.014841 | 22 |
| main job's (1e-4, window/200) | clk_q_energy | 98 | 0.13 | dfxtp_1 CLK fall_power @ 0.0231 ns, 9 fF: 0.0062102 vs 0.0063389 | 22 |
| 1e-5, edge/20 in 5-50 ps | comb_delay | 392 | 0.48 | nand2_1 A cell_fall @ 0.651 ns, 0.5 fF: 0.023514 vs 0.024484 | 29 |
| 1e-5, edge/20 in 5-50 ps | comb_transition | 392 | 1.29 | nand2_1 A rise_transition @ 0.651 ns, 0.5 fF: 0.093573 vs 0.087904 | 29 |
| 1e-5, edge/20 in 5-50 ps | comb_energy | 392 | 0.30 | clkbuf_8 A rise_power @ 0.651 ns, 0.5 fF: 0.031167 vs 0.0307 | 29 |
| 1e-5, edge/20 in 5-50 ps | clk_q_delay | 98 | 0.05 | dfxtp_1 CLK cell_fall @ 1.5 ns, 0.5 fF: 0.25342 vs 0.25402 | 29 |
| 1e-5, edge/20 in 5-50 ps | clk_q_transition | 98 | 0.31 | dfxtp_1 CLK fall_transition @ 0.122 ns, 0.5 fF: 0.011423 vs 0.010798 | 29 |
| 1e-5, edge/20 in 5-50 ps | clk_q_energy | 98 | 0.33 | dfxtp_1 CLK fall_power @ 0.651 ns, 0.5 fF: 0.019697 vs 0.019369 | 29 |
| 1e-6, edge/20 in 5-50 ps (chosen) | comb_delay | 392 | 0.07 | nand2_1 B cell_fall @ 1.5 ns, 1.32 fF: 0.027526 vs 0.027674 | 33 |
| 1e-6, edge/20 in 5-50 ps (chosen) | comb_transition | 392 | 0.28 | nand2_1 B rise_transition @ 0.651 ns, 0.5 fF: 0.096596 vs 0.095259 | 33 |
| 1e-6, edge/20 in 5-50 ps (chosen) | comb_energy | 392 | 0.10 | clkbuf_8 A rise_power @ 0.651 ns, 0.5 fF: 0.030859 vs 0.0307 | 33 |
| 1e-6, edge/20 in 5-50 ps (chosen) | clk_q_delay | 98 | 0.01 | dfxtp_1 CLK cell_fall @ 1.5 ns, 0.5 fF: 0.25392 vs 0.25402 | 33 |
| 1e-6, edge/20 in 5-50 ps (chosen) | clk_q_transition | 98 | 0.06 | dfxtp_1 CLK rise_transition @ 0.01 ns, 0.5 fF: 0.014825 vs 0.0147 | 33 |
| 1e-6, edge/20 in 5-50 ps (chosen) | clk_q_energy | 98 | 0.05 | dfxtp_1 CLK rise_power @ 0.0531 ns, 1.31 fF: 0.020335 vs 0.020391 | 33 |
| 1e-6, edge/20 in 1-50 ps | comb_delay | 392 | 0.07 | nand2_1 B cell_fall @ 1.5 ns, 1.32 fF: 0.027526 vs 0.027674 | 66 |
| 1e-6, edge/20 in 1-50 ps | comb_transition | 392 | 0.28 | nand2_1 B rise_transition @ 0.651 ns, 0.5 fF: 0.096596 vs 0.095259 | 66 |
| 1e-6, edge/20 in 1-50 ps | comb_energy | 392 | 0.10 | clkbuf_8 A rise_power @ 0.651 ns, 0.5 fF: 0.030859 vs 0.0307 | 66 |
| 1e-6, edge/20 in 1-50 ps | clk_q_delay | 98 | 0.01 | dfxtp_1 CLK cell_fall @ 1.5 ns, 0.5 fF: 0.25392 vs 0.25402 | 66 |
| 1e-6, edge/20 in 1-50 ps | clk_q_transition | 98 | 0.04 | dfxtp_1 CLK rise_transition @ 1.5 ns, 23.6 fF: 0.25473 vs 0.2542 | 66 |
| 1e-6, edge/20 in 1-50 ps | clk_q_energy | 98 | 0.06 | dfxtp_1 CLK rise_power @ 0.0531 ns, 1.31 fF: 0.020331 vs 0.020391 | 66 |
| 1e-6/1e-5, edge/20 in 5-50 ps | comb_delay | 392 | 0.07 | nand2_1 B cell_fall @ 1.5 ns, 1.32 fF: 0.027526 vs 0.027674 | 33 |
| 1e-6/1e-5, edge/20 in 5-50 ps | comb_transition | 392 | 0.28 | nand2_1 B rise_transition @ 0.651 ns, 0.5 fF: 0.096596 vs 0.095259 | 33 |
| 1e-6/1e-5, edge/20 in 5-50 ps | comb_energy | 392 | 0.10 | clkbuf_8 A rise_power @ 0.651 ns, 0.5 fF: 0.030859 vs 0.0307 | 33 |
| 1e-6/1e-5, edge/20 in 5-50 ps | clk_q_delay | 98 | 0.05 | dfxtp_1 CLK cell_fall @ 1.5 ns, 0.5 fF: 0.25342 vs 0.25402 | 33 |
| 1e-6/1e-5, edge/20 in 5-50 ps | clk_q_transition | 98 | 0.31 | dfxtp_1 CLK fall_transition @ 0.122 ns, 0.5 fF: 0.011423 vs 0.010798 | 33 |
| 1e-6/1e-5, edge/20 in 5-50 ps | clk_q_energy | 98 | 0.33 | dfxtp_1 CLK fall_power @ 0.651 ns, 0.5 fF: 0.019697 vs 0.019369 | 33 |

## Setup and hold against the tightest setting

Reference: reltol 1e-6, max step a fortieth of the edge within 0.5-5 ps.

| setting | points | worst diff (ps) | ngspice CPU s |
|---|---|---|---|
| reference | 36 | 0 | 1418 |
| main job's (1e-4, window/200) | 36 | 4.06 | 185 |
| 1e-5, edge/20 in 5-50 ps | 36 | 3.39 | 171 |
| 1e-6, edge/20 in 5-50 ps (chosen) | 36 | 0.95 | 190 |
| 1e-6, edge/20 in 1-50 ps | 36 | 0.95 | 604 |
| 1e-6/1e-5, edge/20 in 5-50 ps | 36 | 3.39 | 144 |

Study wall clock: 758 s on 6 workers.
