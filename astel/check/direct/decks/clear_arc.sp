* ASTEL independent check: ${title}
* ${cell}, ${pin} -> ${q} (clear, ${sense}): ${d} high throughout; ${clk} low but for one
* pulse at ${c0} ns, ${high} ns high, that stores 1 (${q} rises).
* ${pin} ${pin_edge_word} at ${t1} ns and clears ${q}; it goes back at ${t2} ns. A ${pin}
* ramp of ${ramp} ns is a Liberty transition of ${slew} ns. The clearing edge gives the
* delay (50 % to 50 %), the transition (${lower_pct}-${upper_pct} %, before the derate) and
* the charge every supply delivers from ${t1} ns to the next event at ${t2} ns.
.include "${models}"
.include "${netlist}"
.temp ${temp}
* minbreak: breakpoints closer than 1 fs are one (see clk_arc.sp).
.options reltol=${reltol} minbreak=1e-15
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0
${sources}
X1 ${nodes} ${cell}
CL ${out} 0 ${load}p
.tran 1p ${stop}n 0 ${maxstep}p
.meas tran v_before FIND v(${out}) AT=${t1}n
.meas tran d_dn TRIG v(${pinn}) VAL=${v50} TD=${t1}n ${pin_edge}=1 TARG v(${out}) VAL=${v50} TD=${t1}n FALL=1
.meas tran s_dn TRIG v(${out}) VAL=${vhi} TD=${t1}n FALL=1 TARG v(${out}) VAL=${vlo} TD=${t1}n FALL=1
.meas tran q_dn_vpwr INTEG i(VPWR) FROM=${t1}n TO=${t2}n
.meas tran q_dn_vpb INTEG i(VPB) FROM=${t1}n TO=${t2}n
.meas tran v_dn FIND v(${out}) AT=${t2}n
.end
