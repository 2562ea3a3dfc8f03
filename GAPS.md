# Gaps: figures not yet met

One row per figure that misses its bound, with its measured value. A check
whose figure misses passes only while its row is here; a met figure with a
row fails. No release is tagged while this table has a row.

| id | figure | bound | measured |
|---|---|---|---|
| spine.shipped.schematic.clk_q_delay | dfxtp_1 CLK->Q delay, schematic netlist, median error against the kit's hd tt table | <= 25 % | 33.6 % (ASTEL faster: the kit's schematic netlist has no wiring parasitics or junction areas; the extracted netlist meets 10 % at 3.3 %) |
