* ASTEL independent check: ${title}
* ${cell}: ${kind} of ${pin} against ${clk}, ${pin} released (rising), probed at ${nprobe}
* offsets around the written value ${value} ns (one flop per offset, each with its own ${pin}).
* ${d} high throughout. ${pin} holds ${q} low from the start and releases at ${e1} ns; ${clk}
* pulses at ${c1} ns (the reference: ${q} rises, dref); ${pin} clears ${q} again at ${e2} ns;
* ${clk} rises at ${c3} ns (50 % at ${c3m} ns) and stays high. A ${ramp} ns ramp is a Liberty
* transition of ${clk_slew} ns; ${pin}'s ${rr} ns ramp one of ${pin_slew} ns.
* Flops ${nprobe} and on hold their clear from t = 0 to their release (Q never high).
* ${criterion}
.include "${models}"
.include "${netlist}"
.temp ${temp}
* Gear integration, as in setup_hold.sp (trap's step can land one ulp short of a breakpoint).
.options reltol=${reltol} method=gear minbreak=1e-15
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0
V${clk} ${clkn} 0 ${clk_pwl}
V${d} ${dn} 0 ${vdd}
${instances}
.tran 1p ${stop}n 0 ${maxstep}p
.meas tran dref TRIG v(${clkn}) VAL=${v50} TD=${c1}n RISE=1 TARG v(q_0) VAL=${v50} TD=${c1}n RISE=1
.meas tran v_quiet FIND v(q_0) AT=${quiet}n
${probes}
.end
