* ASTEL independent check: ${title}
* ${cell}: internal energy of input pin ${pin} in state ${state}; the when gives every other
* input's level, a pin it does not name sits low (here ${levels}). ${out} must not move.
* ${out} is loaded with ${load} pF, the first load of its delay table.
* ${pin} rises at ${t1} ns and falls at ${t3} ns; a ${ramp} ns ramp is a Liberty
* transition of ${slew} ns. Each edge's energy is VDD x the charge VPWR and VPB deliver
* from its start to the next edge's start (the second to ${t5} ns), everything settled
* by then; V${pin}'s own charge is not counted and nothing is taken off (${out} holds).
* ${out}'s level at the first edge and its min and max after it show that it held.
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
CL ${out_node} 0 ${load}p
.tran 1p ${stop}n 0 ${maxstep}p
.meas tran out_at FIND v(${out_node}) AT=${t1}n
.meas tran out_min MIN v(${out_node}) FROM=${t1}n TO=${t5}n
.meas tran out_max MAX v(${out_node}) FROM=${t1}n TO=${t5}n
.meas tran q_up_vpwr INTEG i(VPWR) FROM=${t1}n TO=${t3}n
.meas tran q_up_vpb INTEG i(VPB) FROM=${t1}n TO=${t3}n
.meas tran q_dn_vpwr INTEG i(VPWR) FROM=${t3}n TO=${t5}n
.meas tran q_dn_vpb INTEG i(VPB) FROM=${t3}n TO=${t5}n
.end
