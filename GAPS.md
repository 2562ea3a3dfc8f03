# Gaps: figures not yet met

One row per figure that misses its bound, with its measured value. A check
whose figure misses passes only while its row is here; a met figure with a
row fails. No release is tagged while this table has a row. Medians are over
the flops the run holds: the main job's six cells (dfxtp_1, dfxtp_4, dfrtp_1
for the CLK->Q and hidden classes) and, where CI's fresh sample (without
dfxtp_4) gives another value, that one too.

| id | figure | bound | measured |
|---|---|---|---|
| spine.shipped.tt_025C_1v80.schematic.clk_q_delay | CLK->Q delay of dfxtp_1, dfxtp_4, dfrtp_1, schematic netlist, median error against the kit's hd tt table | <= 25 % | 32.9 % (CI's five-cell sample 34.5 %; ASTEL faster: the kit's schematic netlist has no wiring parasitics or junction areas; the extracted netlist meets 10 % at 3.3 %) |
| spine.shipped.tt_025C_1v80.schematic.hidden_energy | hidden power (input-pin internal_power per `when`) of the three flops, schematic netlist, against the kit's one group per pin | <= 50 % | 54.2 % (CI's five-cell sample 54.3 %; ASTEL lower, -42.6 % signed: the clock net inside the cell carries no wiring capacitance on the schematic netlist; the extracted netlist meets it at 10.2 %, and the harness agrees with ASTEL on both) |
| spine.shipped.tt_025C_1v80.extracted.clk_q_energy | CLK->Q internal energy of the three flops, extracted netlist, against the kit's hd tt table | <= 50 % | 54.6 % (CI's five-cell sample 86.9 %; ASTEL higher at every point: ASTEL books a clock edge that switches Q wholly on Q, the kit books the clock's own share under CLK. Restated in the kit's split (ASTEL's hidden CLK rise energy taken off) the median is 3.9 % (CI sample 5.4 %); reports/spine.md gives both. The harness agrees with ASTEL) |
| spine.shipped.ff_n40C_1v95.schematic.clk_q_delay | CLK->Q delay of the three flops, schematic netlist, against the kit's hd ff -40 C table | <= 25 % | 26.8 % (ASTEL faster, -24.8 % signed: as at tt, the schematic netlist has no wiring parasitics or junction areas) |
| spine.shipped.ff_n40C_1v95.schematic.hidden_energy | hidden power of the three flops, schematic netlist, against the kit's hd ff -40 C table | <= 50 % | 50.4 % (ASTEL lower, -42.2 % signed: as at tt; the extracted netlist meets it at 19.0 %) |
| spine.shipped.ff_n40C_1v95.extracted.comb_delay | inv_1, nand2_1, clkbuf_8 delay, extracted netlist, median error against the kit's hd ff -40 C table | <= 10 % | 17.6 % (ASTEL slower, +17.6 % signed. Every class at ff -40 C sits 7-13 % slower against the kit than at tt on both netlists, with the same model sections that meet tt; the harness agrees with ASTEL at ff, so the kit's ff tables are faster than the installed ff models give) |
| spine.shipped.ff_n40C_1v95.extracted.comb_transition | the same cells' output transition, extracted netlist, against the kit's hd ff -40 C table | <= 10 % | 15.6 % (ASTEL slower, +15.6 % signed; tt extracted is +6.4 %: the same ff offset as comb_delay) |
| spine.shipped.ff_n40C_1v95.extracted.clk_q_delay | CLK->Q delay of the three flops, extracted netlist, against the kit's hd ff -40 C table | <= 10 % | 15.8 % (ASTEL slower, +15.8 % signed; tt extracted is +3.0 %: the same ff offset as comb_delay) |
| spine.shipped.ff_n40C_1v95.extracted.clk_q_transition | CLK->Q transition of the three flops, extracted netlist, against the kit's hd ff -40 C table | <= 10 % | 16.5 % (ASTEL slower, +16.5 % signed; tt extracted is +3.7 %: the same ff offset) |
| spine.shipped.ff_n40C_1v95.extracted.clk_q_energy | CLK->Q internal energy of the three flops, extracted netlist, against the kit's hd ff -40 C table | <= 50 % | 54.5 % (as at tt: the kit books the clock's own share under CLK; in the kit's split the median is 4.6 %) |
