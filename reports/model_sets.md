# The model set: combined against ngspice, measured

Made by `ASTEL_JOBS=4 python3 scripts/model_sets.py --out /tmp/h1/model_sets --store /tmp/h1/store --corners tt_025C_1v80 ff_n40C_1v95 ss_100C_1v60 tt_100C_1v80 ff_100C_1v95 ss_n40C_1v60` at commit 879f538e4c+uncommitted changes, 2026-12-17 (1 min wall, 0 ngspice CPU min in decks run this time).

The kit installs two model sets (KIT_NOTES, "Two model sets"): `combined` (`libs.tech/combined/sky130.lib.spice`, the continuous models, loaded as ASTEL always has) and `ngspice` (`libs.tech/ngspice/sky130.lib.spice`, the micro-binned models, with the kit's `libs.tech/ngspice/spinit`: `set ngbehavior=hsa`, `set ng_nomodcheck`). Both are trimmed by `astel/models.py`; tests/test_models.py shows each trimmed file gives bit-identical waveforms to the full .lib section at tt, ss and ff.

Cells: inv_1, nand2_1, clkbuf_8, dfxtp_1, dfxtp_4, dfrtp_1 (sky130_fd_sc_hd); netlists: schematic, extracted; corners: tt_025C_1v80, ff_n40C_1v95, ss_100C_1v60, tt_100C_1v80, ff_100C_1v95, ss_n40C_1v60 (shipped hd corners). Timing and power arcs only (`what=("arcs",)`): combinational, CLK->Q and clear delay/transition/energy, hidden power, pin capacitance; no constraints, no leakage. Each class is compared with the kit's table at the same corner on the kit's own grid (`astel.check.shipped.compare`); the bound is the spec's kit-median bound (delays and transitions 25 % schematic / 10 % extracted, energies 50 %); classes without a bound (pin capacitance) are reported only.

| set | corner | netlist | class | n | median abs err | median signed err | bound | verdict |
|---|---|---|---|---|---|---|---|---|
| combined | tt_025C_1v80 | schematic | comb_delay | 392 | 12.5 % | -4.8 % | 25 % | met |
| combined | tt_025C_1v80 | schematic | comb_transition | 392 | 12.2 % | -5.8 % | 25 % | met |
| combined | tt_025C_1v80 | schematic | comb_energy | 392 | 13.2 % | -4.4 % | 50 % | met |
| combined | tt_025C_1v80 | schematic | clk_q_delay | 294 | 32.9 % | -32.9 % | 25 % | **miss** |
| combined | tt_025C_1v80 | schematic | clk_q_transition | 294 | 16.8 % | -13.7 % | 25 % | met |
| combined | tt_025C_1v80 | schematic | clk_q_energy | 294 | 21.5 % | -21.5 % | 50 % | met |
| combined | tt_025C_1v80 | schematic | clear_delay | 49 | 17.8 % | -17.8 % | 25 % | met |
| combined | tt_025C_1v80 | schematic | clear_transition | 49 | 17.1 % | -17.1 % | 25 % | met |
| combined | tt_025C_1v80 | schematic | clear_energy | 49 | 32.7 % | -32.7 % | 50 % | met |
| combined | tt_025C_1v80 | schematic | hidden_energy | 273 | 56.1 % | -48.7 % | 50 % | **miss** |
| combined | tt_025C_1v80 | schematic | pin_capacitance | 22 | 29.9 % | -29.9 % | - | reported |
| combined | tt_025C_1v80 | extracted | comb_delay | 392 | 7.2 % | +4.8 % | 10 % | met |
| combined | tt_025C_1v80 | extracted | comb_transition | 392 | 8.6 % | +6.4 % | 10 % | met |
| combined | tt_025C_1v80 | extracted | comb_energy | 392 | 5.2 % | +1.1 % | 50 % | met |
| combined | tt_025C_1v80 | extracted | clk_q_delay | 294 | 3.3 % | +2.9 % | 10 % | met |
| combined | tt_025C_1v80 | extracted | clk_q_transition | 294 | 6.6 % | +3.7 % | 10 % | met |
| combined | tt_025C_1v80 | extracted | clk_q_energy | 294 | 4.1 % | +4.1 % | 50 % | met |
| combined | tt_025C_1v80 | extracted | clear_delay | 49 | 0.6 % | -0.3 % | 10 % | met |
| combined | tt_025C_1v80 | extracted | clear_transition | 49 | 4.1 % | -1.3 % | 10 % | met |
| combined | tt_025C_1v80 | extracted | clear_energy | 49 | 1.6 % | +1.6 % | 50 % | met |
| combined | tt_025C_1v80 | extracted | hidden_energy | 273 | 8.0 % | +7.4 % | 50 % | met |
| combined | tt_025C_1v80 | extracted | pin_capacitance | 22 | 4.3 % | -1.1 % | - | reported |
| combined | ff_n40C_1v95 | schematic | comb_delay | 392 | 11.6 % | +6.5 % | 25 % | met |
| combined | ff_n40C_1v95 | schematic | comb_transition | 392 | 13.7 % | +0.5 % | 25 % | met |
| combined | ff_n40C_1v95 | schematic | comb_energy | 392 | 12.2 % | -5.8 % | 50 % | met |
| combined | ff_n40C_1v95 | schematic | clk_q_delay | 294 | 26.8 % | -24.8 % | 25 % | **miss** |
| combined | ff_n40C_1v95 | schematic | clk_q_transition | 294 | 16.5 % | -6.6 % | 25 % | met |
| combined | ff_n40C_1v95 | schematic | clk_q_energy | 294 | 18.7 % | -18.7 % | 50 % | met |
| combined | ff_n40C_1v95 | schematic | clear_delay | 49 | 10.8 % | -10.8 % | 25 % | met |
| combined | ff_n40C_1v95 | schematic | clear_transition | 49 | 15.5 % | -15.5 % | 25 % | met |
| combined | ff_n40C_1v95 | schematic | clear_energy | 49 | 32.3 % | -32.3 % | 50 % | met |
| combined | ff_n40C_1v95 | schematic | hidden_energy | 273 | 53.1 % | -48.0 % | 50 % | **miss** |
| combined | ff_n40C_1v95 | schematic | pin_capacitance | 22 | 30.0 % | -30.0 % | - | reported |
| combined | ff_n40C_1v95 | extracted | comb_delay | 392 | 17.6 % | +17.6 % | 10 % | **miss** |
| combined | ff_n40C_1v95 | extracted | comb_transition | 392 | 15.6 % | +15.6 % | 10 % | **miss** |
| combined | ff_n40C_1v95 | extracted | comb_energy | 392 | 6.1 % | +0.7 % | 50 % | met |
| combined | ff_n40C_1v95 | extracted | clk_q_delay | 294 | 15.8 % | +15.8 % | 10 % | **miss** |
| combined | ff_n40C_1v95 | extracted | clk_q_transition | 294 | 16.5 % | +16.5 % | 10 % | **miss** |
| combined | ff_n40C_1v95 | extracted | clk_q_energy | 294 | 4.6 % | +4.6 % | 50 % | met |
| combined | ff_n40C_1v95 | extracted | clear_delay | 49 | 6.8 % | +6.8 % | 10 % | met |
| combined | ff_n40C_1v95 | extracted | clear_transition | 49 | 4.3 % | +0.9 % | 10 % | met |
| combined | ff_n40C_1v95 | extracted | clear_energy | 49 | 6.6 % | +0.4 % | 50 % | met |
| combined | ff_n40C_1v95 | extracted | hidden_energy | 273 | 10.2 % | +6.7 % | 50 % | met |
| combined | ff_n40C_1v95 | extracted | pin_capacitance | 22 | 3.5 % | -0.1 % | - | reported |
| combined | ss_100C_1v60 | schematic | comb_delay | 392 | 22.3 % | -21.3 % | 25 % | met |
| combined | ss_100C_1v60 | schematic | comb_transition | 392 | 18.5 % | -18.3 % | 25 % | met |
| combined | ss_100C_1v60 | schematic | comb_energy | 392 | 9.0 % | -2.5 % | 50 % | met |
| combined | ss_100C_1v60 | schematic | clk_q_delay | 294 | 43.6 % | -43.6 % | 25 % | **miss** |
| combined | ss_100C_1v60 | schematic | clk_q_transition | 294 | 26.9 % | -26.9 % | 25 % | **miss** |
| combined | ss_100C_1v60 | schematic | clk_q_energy | 294 | 21.3 % | -21.3 % | 50 % | met |
| combined | ss_100C_1v60 | schematic | clear_delay | 49 | 28.7 % | -28.7 % | 25 % | **miss** |
| combined | ss_100C_1v60 | schematic | clear_transition | 49 | 29.4 % | -29.4 % | 25 % | **miss** |
| combined | ss_100C_1v60 | schematic | clear_energy | 49 | 26.3 % | -26.3 % | 50 % | met |
| combined | ss_100C_1v60 | schematic | hidden_energy | 273 | 54.8 % | -47.2 % | 50 % | **miss** |
| combined | ss_100C_1v60 | schematic | pin_capacitance | 22 | 27.8 % | -27.8 % | - | reported |
| combined | ss_100C_1v60 | extracted | comb_delay | 392 | 18.1 % | -14.1 % | 10 % | **miss** |
| combined | ss_100C_1v60 | extracted | comb_transition | 392 | 10.9 % | -5.4 % | 10 % | **miss** |
| combined | ss_100C_1v60 | extracted | comb_energy | 392 | 5.1 % | +0.8 % | 50 % | met |
| combined | ss_100C_1v60 | extracted | clk_q_delay | 294 | 14.2 % | -14.2 % | 10 % | **miss** |
| combined | ss_100C_1v60 | extracted | clk_q_transition | 294 | 15.9 % | -15.9 % | 10 % | **miss** |
| combined | ss_100C_1v60 | extracted | clk_q_energy | 294 | 2.0 % | +1.7 % | 50 % | met |
| combined | ss_100C_1v60 | extracted | clear_delay | 49 | 19.6 % | -19.6 % | 10 % | **miss** |
| combined | ss_100C_1v60 | extracted | clear_transition | 49 | 22.4 % | -22.4 % | 10 % | **miss** |
| combined | ss_100C_1v60 | extracted | clear_energy | 49 | 1.7 % | +0.4 % | 50 % | met |
| combined | ss_100C_1v60 | extracted | hidden_energy | 273 | 11.8 % | +11.7 % | 50 % | met |
| combined | ss_100C_1v60 | extracted | pin_capacitance | 22 | 6.9 % | +1.5 % | - | reported |
| combined | tt_100C_1v80 | schematic | comb_delay | 392 | 12.4 % | -5.8 % | 25 % | met |
| combined | tt_100C_1v80 | schematic | comb_transition | 392 | 11.5 % | -7.1 % | 25 % | met |
| combined | tt_100C_1v80 | schematic | comb_energy | 392 | 12.7 % | -4.4 % | 50 % | met |
| combined | tt_100C_1v80 | schematic | clk_q_delay | 294 | 33.7 % | -33.7 % | 25 % | **miss** |
| combined | tt_100C_1v80 | schematic | clk_q_transition | 294 | 16.5 % | -13.5 % | 25 % | met |
| combined | tt_100C_1v80 | schematic | clk_q_energy | 294 | 21.1 % | -21.1 % | 50 % | met |
| combined | tt_100C_1v80 | schematic | clear_delay | 49 | 18.7 % | -18.7 % | 25 % | met |
| combined | tt_100C_1v80 | schematic | clear_transition | 49 | 18.3 % | -18.3 % | 25 % | met |
| combined | tt_100C_1v80 | schematic | clear_energy | 49 | 37.3 % | -37.3 % | 50 % | met |
| combined | tt_100C_1v80 | schematic | hidden_energy | 273 | 53.4 % | -43.8 % | 50 % | **miss** |
| combined | tt_100C_1v80 | schematic | pin_capacitance | 22 | 29.6 % | -29.6 % | - | reported |
| combined | tt_100C_1v80 | extracted | comb_delay | 392 | 7.0 % | +3.6 % | 10 % | met |
| combined | tt_100C_1v80 | extracted | comb_transition | 392 | 7.6 % | +5.3 % | 10 % | met |
| combined | tt_100C_1v80 | extracted | comb_energy | 392 | 5.6 % | +1.1 % | 50 % | met |
| combined | tt_100C_1v80 | extracted | clk_q_delay | 294 | 3.0 % | +1.1 % | 10 % | met |
| combined | tt_100C_1v80 | extracted | clk_q_transition | 294 | 5.2 % | +1.8 % | 10 % | met |
| combined | tt_100C_1v80 | extracted | clk_q_energy | 294 | 4.0 % | +4.0 % | 50 % | met |
| combined | tt_100C_1v80 | extracted | clear_delay | 49 | 1.6 % | -1.6 % | 10 % | met |
| combined | tt_100C_1v80 | extracted | clear_transition | 49 | 3.4 % | -2.7 % | 10 % | met |
| combined | tt_100C_1v80 | extracted | clear_energy | 49 | 1.8 % | -0.0 % | 50 % | met |
| combined | tt_100C_1v80 | extracted | hidden_energy | 273 | 7.7 % | +6.6 % | 50 % | met |
| combined | tt_100C_1v80 | extracted | pin_capacitance | 22 | 4.4 % | -1.0 % | - | reported |
| combined | ff_100C_1v95 | schematic | comb_delay | 392 | 12.6 % | +6.4 % | 25 % | met |
| combined | ff_100C_1v95 | schematic | comb_transition | 392 | 13.2 % | -0.8 % | 25 % | met |
| combined | ff_100C_1v95 | schematic | comb_energy | 392 | 11.5 % | -8.8 % | 50 % | met |
| combined | ff_100C_1v95 | schematic | clk_q_delay | 294 | 26.5 % | -24.2 % | 25 % | **miss** |
| combined | ff_100C_1v95 | schematic | clk_q_transition | 294 | 15.6 % | -4.5 % | 25 % | met |
| combined | ff_100C_1v95 | schematic | clk_q_energy | 294 | 18.2 % | -18.2 % | 50 % | met |
| combined | ff_100C_1v95 | schematic | clear_delay | 49 | 10.5 % | -10.5 % | 25 % | met |
| combined | ff_100C_1v95 | schematic | clear_transition | 49 | 17.4 % | -17.4 % | 25 % | met |
| combined | ff_100C_1v95 | schematic | clear_energy | 49 | 34.6 % | -34.6 % | 50 % | met |
| combined | ff_100C_1v95 | schematic | hidden_energy | 273 | 46.9 % | -38.0 % | 50 % | met |
| combined | ff_100C_1v95 | schematic | pin_capacitance | 22 | 28.4 % | -28.4 % | - | reported |
| combined | ff_100C_1v95 | extracted | comb_delay | 392 | 17.4 % | +16.7 % | 10 % | **miss** |
| combined | ff_100C_1v95 | extracted | comb_transition | 392 | 16.0 % | +16.0 % | 10 % | **miss** |
| combined | ff_100C_1v95 | extracted | comb_energy | 392 | 6.9 % | +0.2 % | 50 % | met |
| combined | ff_100C_1v95 | extracted | clk_q_delay | 294 | 13.1 % | +13.1 % | 10 % | **miss** |
| combined | ff_100C_1v95 | extracted | clk_q_transition | 294 | 18.7 % | +18.7 % | 10 % | **miss** |
| combined | ff_100C_1v95 | extracted | clk_q_energy | 294 | 4.9 % | +4.9 % | 50 % | met |
| combined | ff_100C_1v95 | extracted | clear_delay | 49 | 6.3 % | +6.3 % | 10 % | met |
| combined | ff_100C_1v95 | extracted | clear_transition | 49 | 4.4 % | +2.3 % | 10 % | met |
| combined | ff_100C_1v95 | extracted | clear_energy | 49 | 6.9 % | +0.6 % | 50 % | met |
| combined | ff_100C_1v95 | extracted | hidden_energy | 273 | 11.5 % | +7.0 % | 50 % | met |
| combined | ff_100C_1v95 | extracted | pin_capacitance | 22 | 3.5 % | +0.2 % | - | reported |
| combined | ss_n40C_1v60 | schematic | comb_delay | 392 | 17.9 % | -16.6 % | 25 % | met |
| combined | ss_n40C_1v60 | schematic | comb_transition | 392 | 16.6 % | -15.4 % | 25 % | met |
| combined | ss_n40C_1v60 | schematic | comb_energy | 392 | 9.4 % | -2.7 % | 50 % | met |
| combined | ss_n40C_1v60 | schematic | clk_q_delay | 294 | 40.4 % | -40.4 % | 25 % | **miss** |
| combined | ss_n40C_1v60 | schematic | clk_q_transition | 294 | 25.3 % | -25.3 % | 25 % | **miss** |
| combined | ss_n40C_1v60 | schematic | clk_q_energy | 294 | 21.7 % | -21.7 % | 50 % | met |
| combined | ss_n40C_1v60 | schematic | clear_delay | 49 | 26.9 % | -26.9 % | 25 % | **miss** |
| combined | ss_n40C_1v60 | schematic | clear_transition | 49 | 26.6 % | -26.6 % | 25 % | **miss** |
| combined | ss_n40C_1v60 | schematic | clear_energy | 49 | 26.1 % | -26.1 % | 50 % | met |
| combined | ss_n40C_1v60 | schematic | hidden_energy | 273 | 58.0 % | -51.3 % | 50 % | **miss** |
| combined | ss_n40C_1v60 | schematic | pin_capacitance | 22 | 27.1 % | -27.1 % | - | reported |
| combined | ss_n40C_1v60 | extracted | comb_delay | 392 | 14.4 % | -12.8 % | 10 % | **miss** |
| combined | ss_n40C_1v60 | extracted | comb_transition | 392 | 10.0 % | -4.6 % | 10 % | **miss** |
| combined | ss_n40C_1v60 | extracted | comb_energy | 392 | 5.4 % | +0.5 % | 50 % | met |
| combined | ss_n40C_1v60 | extracted | clk_q_delay | 294 | 9.4 % | -9.2 % | 10 % | met |
| combined | ss_n40C_1v60 | extracted | clk_q_transition | 294 | 12.7 % | -10.3 % | 10 % | **miss** |
| combined | ss_n40C_1v60 | extracted | clk_q_energy | 294 | 2.3 % | +2.2 % | 50 % | met |
| combined | ss_n40C_1v60 | extracted | clear_delay | 49 | 16.7 % | -16.7 % | 10 % | **miss** |
| combined | ss_n40C_1v60 | extracted | clear_transition | 49 | 17.6 % | -17.6 % | 10 % | **miss** |
| combined | ss_n40C_1v60 | extracted | clear_energy | 49 | 2.1 % | +1.9 % | 50 % | met |
| combined | ss_n40C_1v60 | extracted | hidden_energy | 273 | 9.2 % | +8.9 % | 50 % | met |
| combined | ss_n40C_1v60 | extracted | pin_capacitance | 22 | 7.1 % | +4.4 % | - | reported |
| ngspice | tt_025C_1v80 | schematic | comb_delay | 392 | 14.1 % | -12.8 % | 25 % | met |
| ngspice | tt_025C_1v80 | schematic | comb_transition | 392 | 14.6 % | -14.5 % | 25 % | met |
| ngspice | tt_025C_1v80 | schematic | comb_energy | 392 | 13.0 % | -4.6 % | 50 % | met |
| ngspice | tt_025C_1v80 | schematic | clk_q_delay | 294 | 36.1 % | -36.1 % | 25 % | **miss** |
| ngspice | tt_025C_1v80 | schematic | clk_q_transition | 294 | 24.2 % | -24.2 % | 25 % | met |
| ngspice | tt_025C_1v80 | schematic | clk_q_energy | 294 | 19.1 % | -19.1 % | 50 % | met |
| ngspice | tt_025C_1v80 | schematic | clear_delay | 49 | 22.7 % | -22.7 % | 25 % | met |
| ngspice | tt_025C_1v80 | schematic | clear_transition | 49 | 26.1 % | -26.1 % | 25 % | **miss** |
| ngspice | tt_025C_1v80 | schematic | clear_energy | 49 | 30.7 % | -30.7 % | 50 % | met |
| ngspice | tt_025C_1v80 | schematic | hidden_energy | 273 | 54.0 % | -46.3 % | 50 % | **miss** |
| ngspice | tt_025C_1v80 | schematic | pin_capacitance | 22 | 25.5 % | -25.5 % | - | reported |
| ngspice | tt_025C_1v80 | extracted | comb_delay | 392 | 10.2 % | -5.6 % | 10 % | **miss** |
| ngspice | tt_025C_1v80 | extracted | comb_transition | 392 | 7.8 % | -2.7 % | 10 % | met |
| ngspice | tt_025C_1v80 | extracted | comb_energy | 392 | 6.9 % | +1.7 % | 50 % | met |
| ngspice | tt_025C_1v80 | extracted | clk_q_delay | 294 | 4.4 % | -3.5 % | 10 % | met |
| ngspice | tt_025C_1v80 | extracted | clk_q_transition | 294 | 9.2 % | -7.8 % | 10 % | met |
| ngspice | tt_025C_1v80 | extracted | clk_q_energy | 294 | 6.8 % | +6.8 % | 50 % | met |
| ngspice | tt_025C_1v80 | extracted | clear_delay | 49 | 8.6 % | -8.6 % | 10 % | met |
| ngspice | tt_025C_1v80 | extracted | clear_transition | 49 | 13.2 % | -13.2 % | 10 % | **miss** |
| ngspice | tt_025C_1v80 | extracted | clear_energy | 49 | 5.2 % | +5.2 % | 50 % | met |
| ngspice | tt_025C_1v80 | extracted | hidden_energy | 273 | 9.3 % | +8.8 % | 50 % | met |
| ngspice | tt_025C_1v80 | extracted | pin_capacitance | 22 | 4.5 % | +4.5 % | - | reported |
| ngspice | ff_n40C_1v95 | schematic | comb_delay | 392 | 13.1 % | -12.5 % | 25 % | met |
| ngspice | ff_n40C_1v95 | schematic | comb_transition | 392 | 12.5 % | -12.5 % | 25 % | met |
| ngspice | ff_n40C_1v95 | schematic | comb_energy | 392 | 10.3 % | -3.4 % | 50 % | met |
| ngspice | ff_n40C_1v95 | schematic | clk_q_delay | 294 | 38.4 % | -38.4 % | 25 % | **miss** |
| ngspice | ff_n40C_1v95 | schematic | clk_q_transition | 294 | 23.3 % | -23.3 % | 25 % | met |
| ngspice | ff_n40C_1v95 | schematic | clk_q_energy | 294 | 17.3 % | -17.3 % | 50 % | met |
| ngspice | ff_n40C_1v95 | schematic | clear_delay | 49 | 21.3 % | -21.3 % | 25 % | met |
| ngspice | ff_n40C_1v95 | schematic | clear_transition | 49 | 23.5 % | -23.5 % | 25 % | met |
| ngspice | ff_n40C_1v95 | schematic | clear_energy | 49 | 29.2 % | -29.2 % | 50 % | met |
| ngspice | ff_n40C_1v95 | schematic | hidden_energy | 273 | 49.9 % | -37.9 % | 50 % | met |
| ngspice | ff_n40C_1v95 | schematic | pin_capacitance | 22 | 26.4 % | -26.4 % | - | reported |
| ngspice | ff_n40C_1v95 | extracted | comb_delay | 392 | 10.4 % | -7.4 % | 10 % | **miss** |
| ngspice | ff_n40C_1v95 | extracted | comb_transition | 392 | 6.1 % | -3.0 % | 10 % | met |
| ngspice | ff_n40C_1v95 | extracted | comb_energy | 392 | 7.0 % | +1.4 % | 50 % | met |
| ngspice | ff_n40C_1v95 | extracted | clk_q_delay | 294 | 6.0 % | -6.0 % | 10 % | met |
| ngspice | ff_n40C_1v95 | extracted | clk_q_transition | 294 | 8.5 % | -8.5 % | 10 % | met |
| ngspice | ff_n40C_1v95 | extracted | clk_q_energy | 294 | 6.4 % | +6.4 % | 50 % | met |
| ngspice | ff_n40C_1v95 | extracted | clear_delay | 49 | 9.2 % | -9.2 % | 10 % | met |
| ngspice | ff_n40C_1v95 | extracted | clear_transition | 49 | 11.3 % | -11.3 % | 10 % | **miss** |
| ngspice | ff_n40C_1v95 | extracted | clear_energy | 49 | 3.7 % | +3.7 % | 50 % | met |
| ngspice | ff_n40C_1v95 | extracted | hidden_energy | 273 | 9.0 % | +7.8 % | 50 % | met |
| ngspice | ff_n40C_1v95 | extracted | pin_capacitance | 22 | 4.4 % | +4.4 % | - | reported |
| ngspice | ss_100C_1v60 | schematic | comb_delay | 392 | 13.5 % | -11.6 % | 25 % | met |
| ngspice | ss_100C_1v60 | schematic | comb_transition | 392 | 14.8 % | -13.7 % | 25 % | met |
| ngspice | ss_100C_1v60 | schematic | comb_energy | 392 | 9.3 % | -2.8 % | 50 % | met |
| ngspice | ss_100C_1v60 | schematic | clk_q_delay | 294 | 33.3 % | -33.3 % | 25 % | **miss** |
| ngspice | ss_100C_1v60 | schematic | clk_q_transition | 294 | 21.2 % | -21.2 % | 25 % | met |
| ngspice | ss_100C_1v60 | schematic | clk_q_energy | 294 | 17.8 % | -17.8 % | 50 % | met |
| ngspice | ss_100C_1v60 | schematic | clear_delay | 49 | 22.5 % | -22.5 % | 25 % | met |
| ngspice | ss_100C_1v60 | schematic | clear_transition | 49 | 23.7 % | -23.7 % | 25 % | met |
| ngspice | ss_100C_1v60 | schematic | clear_energy | 49 | 25.5 % | -25.5 % | 50 % | met |
| ngspice | ss_100C_1v60 | schematic | hidden_energy | 273 | 55.0 % | -46.0 % | 50 % | **miss** |
| ngspice | ss_100C_1v60 | schematic | pin_capacitance | 22 | 22.7 % | -22.7 % | - | reported |
| ngspice | ss_100C_1v60 | extracted | comb_delay | 392 | 11.6 % | -3.4 % | 10 % | **miss** |
| ngspice | ss_100C_1v60 | extracted | comb_transition | 392 | 10.6 % | -2.2 % | 10 % | **miss** |
| ngspice | ss_100C_1v60 | extracted | comb_energy | 392 | 5.0 % | +1.3 % | 50 % | met |
| ngspice | ss_100C_1v60 | extracted | clk_q_delay | 294 | 4.0 % | -1.9 % | 10 % | met |
| ngspice | ss_100C_1v60 | extracted | clk_q_transition | 294 | 10.1 % | -7.2 % | 10 % | **miss** |
| ngspice | ss_100C_1v60 | extracted | clk_q_energy | 294 | 4.5 % | +4.5 % | 50 % | met |
| ngspice | ss_100C_1v60 | extracted | clear_delay | 49 | 6.3 % | -6.3 % | 10 % | met |
| ngspice | ss_100C_1v60 | extracted | clear_transition | 49 | 13.3 % | -13.3 % | 10 % | **miss** |
| ngspice | ss_100C_1v60 | extracted | clear_energy | 49 | 4.4 % | +0.7 % | 50 % | met |
| ngspice | ss_100C_1v60 | extracted | hidden_energy | 273 | 12.0 % | +11.8 % | 50 % | met |
| ngspice | ss_100C_1v60 | extracted | pin_capacitance | 22 | 5.1 % | +4.7 % | - | reported |
| ngspice | tt_100C_1v80 | schematic | comb_delay | 392 | 14.2 % | -13.0 % | 25 % | met |
| ngspice | tt_100C_1v80 | schematic | comb_transition | 392 | 14.9 % | -14.9 % | 25 % | met |
| ngspice | tt_100C_1v80 | schematic | comb_energy | 392 | 13.0 % | -4.7 % | 50 % | met |
| ngspice | tt_100C_1v80 | schematic | clk_q_delay | 294 | 36.3 % | -36.3 % | 25 % | **miss** |
| ngspice | tt_100C_1v80 | schematic | clk_q_transition | 294 | 23.5 % | -23.5 % | 25 % | met |
| ngspice | tt_100C_1v80 | schematic | clk_q_energy | 294 | 18.8 % | -18.8 % | 50 % | met |
| ngspice | tt_100C_1v80 | schematic | clear_delay | 49 | 22.6 % | -22.6 % | 25 % | met |
| ngspice | tt_100C_1v80 | schematic | clear_transition | 49 | 25.2 % | -25.2 % | 25 % | **miss** |
| ngspice | tt_100C_1v80 | schematic | clear_energy | 49 | 35.5 % | -35.5 % | 50 % | met |
| ngspice | tt_100C_1v80 | schematic | hidden_energy | 273 | 51.3 % | -43.3 % | 50 % | **miss** |
| ngspice | tt_100C_1v80 | schematic | pin_capacitance | 22 | 25.6 % | -25.6 % | - | reported |
| ngspice | tt_100C_1v80 | extracted | comb_delay | 392 | 10.2 % | -5.6 % | 10 % | **miss** |
| ngspice | tt_100C_1v80 | extracted | comb_transition | 392 | 7.3 % | -3.4 % | 10 % | met |
| ngspice | tt_100C_1v80 | extracted | comb_energy | 392 | 7.4 % | +1.7 % | 50 % | met |
| ngspice | tt_100C_1v80 | extracted | clk_q_delay | 294 | 4.6 % | -4.4 % | 10 % | met |
| ngspice | tt_100C_1v80 | extracted | clk_q_transition | 294 | 9.3 % | -9.3 % | 10 % | met |
| ngspice | tt_100C_1v80 | extracted | clk_q_energy | 294 | 6.6 % | +6.6 % | 50 % | met |
| ngspice | tt_100C_1v80 | extracted | clear_delay | 49 | 9.4 % | -9.4 % | 10 % | met |
| ngspice | tt_100C_1v80 | extracted | clear_transition | 49 | 13.5 % | -13.5 % | 10 % | **miss** |
| ngspice | tt_100C_1v80 | extracted | clear_energy | 49 | 4.5 % | +4.5 % | 50 % | met |
| ngspice | tt_100C_1v80 | extracted | hidden_energy | 273 | 9.3 % | +8.2 % | 50 % | met |
| ngspice | tt_100C_1v80 | extracted | pin_capacitance | 22 | 4.0 % | +4.0 % | - | reported |
| ngspice | ff_100C_1v95 | schematic | comb_delay | 392 | 14.7 % | -13.1 % | 25 % | met |
| ngspice | ff_100C_1v95 | schematic | comb_transition | 392 | 13.5 % | -13.5 % | 25 % | met |
| ngspice | ff_100C_1v95 | schematic | comb_energy | 392 | 9.0 % | -3.3 % | 50 % | met |
| ngspice | ff_100C_1v95 | schematic | clk_q_delay | 294 | 38.1 % | -38.1 % | 25 % | **miss** |
| ngspice | ff_100C_1v95 | schematic | clk_q_transition | 294 | 23.8 % | -23.8 % | 25 % | met |
| ngspice | ff_100C_1v95 | schematic | clk_q_energy | 294 | 16.9 % | -16.9 % | 50 % | met |
| ngspice | ff_100C_1v95 | schematic | clear_delay | 49 | 22.2 % | -22.2 % | 25 % | met |
| ngspice | ff_100C_1v95 | schematic | clear_transition | 49 | 22.9 % | -22.9 % | 25 % | met |
| ngspice | ff_100C_1v95 | schematic | clear_energy | 49 | 29.7 % | -29.7 % | 50 % | met |
| ngspice | ff_100C_1v95 | schematic | hidden_energy | 273 | 44.2 % | -33.0 % | 50 % | met |
| ngspice | ff_100C_1v95 | schematic | pin_capacitance | 22 | 25.1 % | -25.1 % | - | reported |
| ngspice | ff_100C_1v95 | extracted | comb_delay | 392 | 9.9 % | -7.7 % | 10 % | met |
| ngspice | ff_100C_1v95 | extracted | comb_transition | 392 | 6.1 % | -4.7 % | 10 % | met |
| ngspice | ff_100C_1v95 | extracted | comb_energy | 392 | 8.0 % | +1.4 % | 50 % | met |
| ngspice | ff_100C_1v95 | extracted | clk_q_delay | 294 | 6.5 % | -6.5 % | 10 % | met |
| ngspice | ff_100C_1v95 | extracted | clk_q_transition | 294 | 10.8 % | -10.8 % | 10 % | **miss** |
| ngspice | ff_100C_1v95 | extracted | clk_q_energy | 294 | 7.1 % | +7.1 % | 50 % | met |
| ngspice | ff_100C_1v95 | extracted | clear_delay | 49 | 10.3 % | -10.3 % | 10 % | **miss** |
| ngspice | ff_100C_1v95 | extracted | clear_transition | 49 | 12.8 % | -12.8 % | 10 % | **miss** |
| ngspice | ff_100C_1v95 | extracted | clear_energy | 49 | 4.3 % | +4.3 % | 50 % | met |
| ngspice | ff_100C_1v95 | extracted | hidden_energy | 273 | 8.8 % | +7.9 % | 50 % | met |
| ngspice | ff_100C_1v95 | extracted | pin_capacitance | 22 | 4.8 % | +4.8 % | - | reported |
| ngspice | ss_n40C_1v60 | schematic | comb_delay | 392 | 14.1 % | -10.1 % | 25 % | met |
| ngspice | ss_n40C_1v60 | schematic | comb_transition | 392 | 16.6 % | -14.7 % | 25 % | met |
| ngspice | ss_n40C_1v60 | schematic | comb_energy | 392 | 9.8 % | -2.9 % | 50 % | met |
| ngspice | ss_n40C_1v60 | schematic | clk_q_delay | 294 | 30.8 % | -30.8 % | 25 % | **miss** |
| ngspice | ss_n40C_1v60 | schematic | clk_q_transition | 294 | 23.2 % | -21.4 % | 25 % | met |
| ngspice | ss_n40C_1v60 | schematic | clk_q_energy | 294 | 18.8 % | -18.8 % | 50 % | met |
| ngspice | ss_n40C_1v60 | schematic | clear_delay | 49 | 25.2 % | -25.2 % | 25 % | **miss** |
| ngspice | ss_n40C_1v60 | schematic | clear_transition | 49 | 26.6 % | -26.6 % | 25 % | **miss** |
| ngspice | ss_n40C_1v60 | schematic | clear_energy | 49 | 25.7 % | -25.7 % | 50 % | met |
| ngspice | ss_n40C_1v60 | schematic | hidden_energy | 273 | 57.1 % | -49.5 % | 50 % | **miss** |
| ngspice | ss_n40C_1v60 | schematic | pin_capacitance | 22 | 21.3 % | -21.3 % | - | reported |
| ngspice | ss_n40C_1v60 | extracted | comb_delay | 392 | 12.0 % | -3.1 % | 10 % | **miss** |
| ngspice | ss_n40C_1v60 | extracted | comb_transition | 392 | 13.5 % | -3.3 % | 10 % | **miss** |
| ngspice | ss_n40C_1v60 | extracted | comb_energy | 392 | 4.7 % | +1.5 % | 50 % | met |
| ngspice | ss_n40C_1v60 | extracted | clk_q_delay | 294 | 4.9 % | +0.3 % | 10 % | met |
| ngspice | ss_n40C_1v60 | extracted | clk_q_transition | 294 | 12.2 % | -3.3 % | 10 % | **miss** |
| ngspice | ss_n40C_1v60 | extracted | clk_q_energy | 294 | 5.0 % | +5.0 % | 50 % | met |
| ngspice | ss_n40C_1v60 | extracted | clear_delay | 49 | 6.0 % | -6.0 % | 10 % | met |
| ngspice | ss_n40C_1v60 | extracted | clear_transition | 49 | 12.8 % | -12.8 % | 10 % | **miss** |
| ngspice | ss_n40C_1v60 | extracted | clear_energy | 49 | 4.0 % | +4.0 % | 50 % | met |
| ngspice | ss_n40C_1v60 | extracted | hidden_energy | 273 | 12.6 % | +9.8 % | 50 % | met |
| ngspice | ss_n40C_1v60 | extracted | pin_capacitance | 22 | 8.1 % | +8.1 % | - | reported |

## Verdict

- **combined** misses 36 of 120 gated medians:
  - ss_100C_1v60 schematic clk_q_delay: 43.6 % (signed -43.6 %, n=294) against 25 %, 18.6 points over
  - ss_n40C_1v60 schematic clk_q_delay: 40.4 % (signed -40.4 %, n=294) against 25 %, 15.4 points over
  - ss_100C_1v60 extracted clear_transition: 22.4 % (signed -22.4 %, n=49) against 10 %, 12.4 points over
  - ss_100C_1v60 extracted clear_delay: 19.6 % (signed -19.6 %, n=49) against 10 %, 9.6 points over
  - ff_100C_1v95 extracted clk_q_transition: 18.7 % (signed +18.7 %, n=294) against 10 %, 8.7 points over
  - tt_100C_1v80 schematic clk_q_delay: 33.7 % (signed -33.7 %, n=294) against 25 %, 8.7 points over
  - ss_100C_1v60 extracted comb_delay: 18.1 % (signed -14.1 %, n=392) against 10 %, 8.1 points over
  - ss_n40C_1v60 schematic hidden_energy: 58.0 % (signed -51.3 %, n=273) against 50 %, 8.0 points over
  - tt_025C_1v80 schematic clk_q_delay: 32.9 % (signed -32.9 %, n=294) against 25 %, 7.9 points over
  - ss_n40C_1v60 extracted clear_transition: 17.6 % (signed -17.6 %, n=49) against 10 %, 7.6 points over
  - ff_n40C_1v95 extracted comb_delay: 17.6 % (signed +17.6 %, n=392) against 10 %, 7.6 points over
  - ff_100C_1v95 extracted comb_delay: 17.4 % (signed +16.7 %, n=392) against 10 %, 7.4 points over
  - ss_n40C_1v60 extracted clear_delay: 16.7 % (signed -16.7 %, n=49) against 10 %, 6.7 points over
  - ff_n40C_1v95 extracted clk_q_transition: 16.5 % (signed +16.5 %, n=294) against 10 %, 6.5 points over
  - tt_025C_1v80 schematic hidden_energy: 56.1 % (signed -48.7 %, n=273) against 50 %, 6.1 points over
  - ff_100C_1v95 extracted comb_transition: 16.0 % (signed +16.0 %, n=392) against 10 %, 6.0 points over
  - ss_100C_1v60 extracted clk_q_transition: 15.9 % (signed -15.9 %, n=294) against 10 %, 5.9 points over
  - ff_n40C_1v95 extracted clk_q_delay: 15.8 % (signed +15.8 %, n=294) against 10 %, 5.8 points over
  - ff_n40C_1v95 extracted comb_transition: 15.6 % (signed +15.6 %, n=392) against 10 %, 5.6 points over
  - ss_100C_1v60 schematic hidden_energy: 54.8 % (signed -47.2 %, n=273) against 50 %, 4.8 points over
  - ss_n40C_1v60 extracted comb_delay: 14.4 % (signed -12.8 %, n=392) against 10 %, 4.4 points over
  - ss_100C_1v60 schematic clear_transition: 29.4 % (signed -29.4 %, n=49) against 25 %, 4.4 points over
  - ss_100C_1v60 extracted clk_q_delay: 14.2 % (signed -14.2 %, n=294) against 10 %, 4.2 points over
  - ss_100C_1v60 schematic clear_delay: 28.7 % (signed -28.7 %, n=49) against 25 %, 3.7 points over
  - tt_100C_1v80 schematic hidden_energy: 53.4 % (signed -43.8 %, n=273) against 50 %, 3.4 points over
  - ff_100C_1v95 extracted clk_q_delay: 13.1 % (signed +13.1 %, n=294) against 10 %, 3.1 points over
  - ff_n40C_1v95 schematic hidden_energy: 53.1 % (signed -48.0 %, n=273) against 50 %, 3.1 points over
  - ss_n40C_1v60 extracted clk_q_transition: 12.7 % (signed -10.3 %, n=294) against 10 %, 2.7 points over
  - ss_n40C_1v60 schematic clear_delay: 26.9 % (signed -26.9 %, n=49) against 25 %, 1.9 points over
  - ss_100C_1v60 schematic clk_q_transition: 26.9 % (signed -26.9 %, n=294) against 25 %, 1.9 points over
  - ff_n40C_1v95 schematic clk_q_delay: 26.8 % (signed -24.8 %, n=294) against 25 %, 1.8 points over
  - ss_n40C_1v60 schematic clear_transition: 26.6 % (signed -26.6 %, n=49) against 25 %, 1.6 points over
  - ff_100C_1v95 schematic clk_q_delay: 26.5 % (signed -24.2 %, n=294) against 25 %, 1.5 points over
  - ss_100C_1v60 extracted comb_transition: 10.9 % (signed -5.4 %, n=392) against 10 %, 0.9 points over
  - ss_n40C_1v60 schematic clk_q_transition: 25.3 % (signed -25.3 %, n=294) against 25 %, 0.3 points over
  - ss_n40C_1v60 extracted comb_transition: 10.0 % (signed -4.6 %, n=392) against 10 %, 0.0 points over
- **ngspice** misses 31 of 120 gated medians:
  - ff_n40C_1v95 schematic clk_q_delay: 38.4 % (signed -38.4 %, n=294) against 25 %, 13.4 points over
  - ff_100C_1v95 schematic clk_q_delay: 38.1 % (signed -38.1 %, n=294) against 25 %, 13.1 points over
  - tt_100C_1v80 schematic clk_q_delay: 36.3 % (signed -36.3 %, n=294) against 25 %, 11.3 points over
  - tt_025C_1v80 schematic clk_q_delay: 36.1 % (signed -36.1 %, n=294) against 25 %, 11.1 points over
  - ss_100C_1v60 schematic clk_q_delay: 33.3 % (signed -33.3 %, n=294) against 25 %, 8.3 points over
  - ss_n40C_1v60 schematic hidden_energy: 57.1 % (signed -49.5 %, n=273) against 50 %, 7.1 points over
  - ss_n40C_1v60 schematic clk_q_delay: 30.8 % (signed -30.8 %, n=294) against 25 %, 5.8 points over
  - ss_100C_1v60 schematic hidden_energy: 55.0 % (signed -46.0 %, n=273) against 50 %, 5.0 points over
  - tt_025C_1v80 schematic hidden_energy: 54.0 % (signed -46.3 %, n=273) against 50 %, 4.0 points over
  - tt_100C_1v80 extracted clear_transition: 13.5 % (signed -13.5 %, n=49) against 10 %, 3.5 points over
  - ss_n40C_1v60 extracted comb_transition: 13.5 % (signed -3.3 %, n=392) against 10 %, 3.5 points over
  - ss_100C_1v60 extracted clear_transition: 13.3 % (signed -13.3 %, n=49) against 10 %, 3.3 points over
  - tt_025C_1v80 extracted clear_transition: 13.2 % (signed -13.2 %, n=49) against 10 %, 3.2 points over
  - ss_n40C_1v60 extracted clear_transition: 12.8 % (signed -12.8 %, n=49) against 10 %, 2.8 points over
  - ff_100C_1v95 extracted clear_transition: 12.8 % (signed -12.8 %, n=49) against 10 %, 2.8 points over
  - ss_n40C_1v60 extracted clk_q_transition: 12.2 % (signed -3.3 %, n=294) against 10 %, 2.2 points over
  - ss_n40C_1v60 extracted comb_delay: 12.0 % (signed -3.1 %, n=392) against 10 %, 2.0 points over
  - ss_100C_1v60 extracted comb_delay: 11.6 % (signed -3.4 %, n=392) against 10 %, 1.6 points over
  - ss_n40C_1v60 schematic clear_transition: 26.6 % (signed -26.6 %, n=49) against 25 %, 1.6 points over
  - ff_n40C_1v95 extracted clear_transition: 11.3 % (signed -11.3 %, n=49) against 10 %, 1.3 points over
  - tt_100C_1v80 schematic hidden_energy: 51.3 % (signed -43.3 %, n=273) against 50 %, 1.3 points over
  - tt_025C_1v80 schematic clear_transition: 26.1 % (signed -26.1 %, n=49) against 25 %, 1.1 points over
  - ff_100C_1v95 extracted clk_q_transition: 10.8 % (signed -10.8 %, n=294) against 10 %, 0.8 points over
  - ss_100C_1v60 extracted comb_transition: 10.6 % (signed -2.2 %, n=392) against 10 %, 0.6 points over
  - ff_n40C_1v95 extracted comb_delay: 10.4 % (signed -7.4 %, n=392) against 10 %, 0.4 points over
  - ff_100C_1v95 extracted clear_delay: 10.3 % (signed -10.3 %, n=49) against 10 %, 0.3 points over
  - tt_025C_1v80 extracted comb_delay: 10.2 % (signed -5.6 %, n=392) against 10 %, 0.2 points over
  - tt_100C_1v80 extracted comb_delay: 10.2 % (signed -5.6 %, n=392) against 10 %, 0.2 points over
  - ss_n40C_1v60 schematic clear_delay: 25.2 % (signed -25.2 %, n=49) against 25 %, 0.2 points over
  - tt_100C_1v80 schematic clear_transition: 25.2 % (signed -25.2 %, n=49) against 25 %, 0.2 points over
  - ss_100C_1v60 extracted clk_q_transition: 10.1 % (signed -7.2 %, n=294) against 10 %, 0.1 points over

By netlist (the extracted netlist carries the layout's parasitics and junction areas, the schematic none: KIT_NOTES, "ngspice"):
- schematic, combined: 17 of 60 gated medians missed, worst 18.6 points over its bound.
- schematic, ngspice: 14 of 60 gated medians missed, worst 13.4 points over its bound.
- extracted, combined: 19 of 60 gated medians missed, worst 12.4 points over its bound.
- extracted, ngspice: 17 of 60 gated medians missed, worst 3.5 points over its bound.

Neither set meets the specification at every corner studied.

## The default

Default: the **ngspice** set: no set meets the specification at every corner studied, and its worst miss past a bound on the extracted netlist is the smallest (the schematic netlist's misses come from its missing parasitics, with either set); `astel/spec.toml` `[project] model_set` names it. What still misses under it is left out of the written Liberty by the gates and listed in GAPS.md.
