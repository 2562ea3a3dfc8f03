* ASTEL independent check: ${title}
* ${cell}: load the stored state ${out} = ${q} for the DC run that follows.
* ${clk} rises at ${c_up} ns with ${loading}; ${clk} then goes to its final
* level (${clk_final}) at ${c_final} ns, and only after that do the other
* inputs move to their final levels at ${moves} ns (${finals}). ${clk} never
* rises again, so ${out} keeps the value it took at ${c_up} ns. Every internal
* node and output is read at ${at} ns as the DC run's starting guess.
.include "${models}"
.include "${netlist}"
.temp ${temp}
.options gmin=${gmin}
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0
${sources}
X1 ${nodes} ${cell}
.tran 5p ${stop}n
${reads}
.end
