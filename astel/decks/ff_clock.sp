* clock: init edge c1 (captures D low), falls c1f; edge c2 (Q rises), falls c2f; edge c3 (Q falls)
V_{{clk}} {{clk}} 0 pwl(0 0 {c1} 0 {c1+tr} {vdd} {c1f} {vdd} {c1f+tr} 0 {c2} 0 {c2+tr} {vdd} {c2f} {vdd} {c2f+tr} 0 {c3} 0 {c3+tr} {vdd})
* data: rises at d1 while the clock is low, falls at d2
V_{{d}} {{d}} 0 pwl(0 0 {d1} 0 {d1+trd} {vdd} {d2} {vdd} {d2+trd} 0)
