* ASTEL independent check: ${title}
* ${cell}: min_pulse_width of ${pin}, ${pulse} pulse (${table}), probed at widths (50 % to
* 50 %) ${widths} ns around the written value ${value} ns; one flop per width${per_dir}.
* A ${ramp} ns ramp is a Liberty transition of ${slew} ns: no pulse narrower than that
* ramp reaches the rail, so none is probed.
${story}
.include "${models}"
.include "${netlist}"
.temp ${temp}
* Gear integration, as in setup_hold.sp (trap's step can land one ulp short of a breakpoint).
.options reltol=${reltol} method=gear minbreak=1e-15
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0
${shared}
${instances}
.tran 1p ${stop}n 0 ${maxstep}p
${refs}
${probes}
.end
