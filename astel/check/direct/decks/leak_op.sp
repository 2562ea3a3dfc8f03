* ASTEL independent check: ${title}
* ${cell} at rest in state ${state}: a DC operating point with gmin = ${gmin} S,
* every input a DC source, each supply its own source so VPWR, VPB, VGND and
* VNB currents print apart. ${guess_note}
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
${nodeset}
.control
op
print i(VPWR) i(VPB) i(VGND) i(VNB) v(${out})
.endc
.end
