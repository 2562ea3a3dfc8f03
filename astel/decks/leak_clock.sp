* {{clk}}: rises at t0 (loads the stored value from {{d}}), stays high while {{d}} moves at t1, goes to b_{{clk}} at t2; with atdc=1 it is at b_{{clk}} from t=0
V_{{clk}} {{clk}} 0 pwl(0 {atdc*b_{{clk}}} {t0} {atdc*b_{{clk}}} {t0+tr} {vdd+atdc*(b_{{clk}}-vdd)} {t2} {vdd+atdc*(b_{{clk}}-vdd)} {t2+tr} {b_{{clk}}})
