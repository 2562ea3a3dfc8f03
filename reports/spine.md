# Spine report: sky130_fd_sc_hd, tt 25 C 1.80 V

Cells inv_1, nand2_1, clkbuf_8, dfxtp_1; two netlists: the kit's schematic (plain) and Magic's extraction of the kit layout (checked against the schematic by netgen). Made by `python -m astel spine`; every number is from ASTEL's own ngspice runs.

## Input capacitance of inv_1

- schematic: Cin(inv_1.A) = 2.055 fF; flop held-out loads 4/16/64 x Cin = 8.22, 32.88, 131.52 fF
- extracted: Cin(inv_1.A) = 2.421 fF; flop held-out loads 4/16/64 x Cin = 9.69, 38.74, 154.97 fF

## Held-out points against direct ngspice

Points the tables never saw (grid-cell centres; for dfxtp_1 Q the loads 4, 16, 64 x Cin(inv_1)), run directly on the same netlist. Bound: max(5 %, 2 ps) for delay and transition, max(5 %, 1 fJ) for internal energy.

| netlist | arc class | points | out of bound | worst err / tol | worst point |
|---|---|---|---|---|---|
| schematic | comb_delay | 288 | 0 | 0.32 | inv_1 A->Y cell_fall @ 1.1 ns, 7.45 fF: 134.67 vs 136.88 (ps or fJ) |
| schematic | comb_transition | 288 | 0 | 0.20 | clkbuf_8 A->X fall_transition @ 1.1 ns, 15.6 fF: 55.27 vs 55.83 (ps or fJ) |
| schematic | internal_energy | 330 | 0 | 0.19 | clkbuf_8 A->X fall_power @ 0.0388 ns, 29.1 fF: -8.61 vs -8.43 (ps or fJ) |
| schematic | clk_q_delay | 42 | 0 | 0.40 | dfxtp_1 CLK->Q cell_fall @ 0.988 ns, 8.22 fF: 280.06 vs 285.82 (ps or fJ) |
| schematic | clk_q_transition | 42 | 0 | 0.06 | dfxtp_1 CLK->Q fall_transition @ 0.429 ns, 32.9 fF: 143.70 vs 143.26 (ps or fJ) |
| extracted | comb_delay | 288 | 0 | 0.25 | inv_1 A->Y cell_fall @ 1.1 ns, 7.45 fF: 148.48 vs 150.37 (ps or fJ) |
| extracted | comb_transition | 288 | 0 | 0.20 | clkbuf_8 A->X fall_transition @ 0.313 ns, 1.28 fF: 27.03 vs 27.42 (ps or fJ) |
| extracted | internal_energy | 330 | 0 | 0.13 | dfxtp_1 CLK->Q fall_power @ 0.0152 ns, 38.7 fF: -21.04 vs -21.18 (ps or fJ) |
| extracted | clk_q_delay | 42 | 0 | 0.29 | dfxtp_1 CLK->Q cell_fall @ 0.988 ns, 9.69 fF: 500.14 vs 507.56 (ps or fJ) |
| extracted | clk_q_transition | 42 | 0 | 0.10 | dfxtp_1 CLK->Q fall_transition @ 0.429 ns, 38.7 fF: 173.56 vs 172.73 (ps or fJ) |

## Against the kit's shipped tables

Point for point on the kit's own grid (ASTEL's grids contain it). Bounds: delay and transition 25 % plain, 10 % extracted; internal power 50 %; setup/hold and pin capacitance are reported (setup/hold values cross zero).

| netlist | arc class | points | median abs rel err | median signed | median abs | bound |
|---|---|---|---|---|---|---|
| schematic | comb_delay | 392 | 12.5 % | -4.8 % | 0.02379 | 25 % |
| schematic | clk_q_delay | 98 | 33.5 % | -33.5 % | 0.1197 | 25 % |
| schematic | transition | 490 | 12.5 % | -6.4 % | 0.008511 | 25 % |
| schematic | setup_hold | 36 | 29.0 % | -4.4 % | 0.0408 | - |
| schematic | internal_power | 490 | 7.0 % | -1.6 % | 0.002571 | 50 % |
| schematic | pin_capacitance | 12 | 15.4 % | -15.4 % | 0.0003605 | - |

Histograms (schematic): [spine_schematic_comb_delay](spine_schematic_comb_delay.png), [spine_schematic_clk_q_delay](spine_schematic_clk_q_delay.png), [spine_schematic_transition](spine_schematic_transition.png), [spine_schematic_setup_hold](spine_schematic_setup_hold.png), [spine_schematic_internal_power](spine_schematic_internal_power.png), [spine_schematic_pin_capacitance](spine_schematic_pin_capacitance.png)

| extracted | comb_delay | 392 | 7.2 % | +4.7 % | 0.01469 | 10 % |
| extracted | clk_q_delay | 98 | 3.3 % | +3.1 % | 0.01667 | 10 % |
| extracted | transition | 490 | 8.6 % | +6.6 % | 0.008868 | 10 % |
| extracted | setup_hold | 36 | 11.3 % | +6.7 % | 0.01804 | - |
| extracted | internal_power | 490 | 10.2 % | +2.9 % | 0.003327 | 50 % |
| extracted | pin_capacitance | 12 | 8.2 % | +8.2 % | 0.0001643 | - |

Histograms (extracted): [spine_extracted_comb_delay](spine_extracted_comb_delay.png), [spine_extracted_clk_q_delay](spine_extracted_clk_q_delay.png), [spine_extracted_transition](spine_extracted_transition.png), [spine_extracted_setup_hold](spine_extracted_setup_hold.png), [spine_extracted_internal_power](spine_extracted_internal_power.png), [spine_extracted_pin_capacitance](spine_extracted_pin_capacitance.png)

Internal energy follows the kit's accounting (supply energy of the edge less leakage and half C V^2 of the load on each edge); the other common split (rise E - C V^2, fall E) moves each edge by C V^2 / 2 and sums the same over a cycle.

## Setup and hold

Bisection on the D-to-CLK offset, 13 steps after a bracket check (the lower bracket must fail). Pass: Q crosses 50 % of its new value by CLK(50 %) + 1.10 x the CLK->Q delay with D far from the edge (the kit's violation_delay_degrade_pct), and ends on the new value.

## Planted fault

dfxtp_1 with its output PMOS channel length doubled, characterised and held out against the unmodified kit netlist: 50/126 values out of tolerance, on CLK->Q cell_fall, CLK->Q cell_rise, CLK->Q rise_power, CLK->Q rise_transition.

## Benchmark

- ngspice processes started: 136
- transients run: 4210
- ngspice CPU seconds: 1018; whole job wall clock: 229 s
- model + netlist loading: 0.054 CPU s a process, 0.7 % of the ngspice CPU time
