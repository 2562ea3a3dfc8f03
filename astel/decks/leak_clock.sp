* one clock edge at t0 loads the state a_{{d}}, then the pins move to their final levels at t1
V_{{clk}} {{clk}} 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t1} {vdd} {t1+tr} {b_{{clk}}})
