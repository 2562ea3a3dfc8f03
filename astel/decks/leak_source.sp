* {{pin}}: sits at a_{{pin}} while the state loads, moves to b_{{pin}} at t1; with atdc=1 it is at b_{{pin}} from t=0 (the value op uses)
V_{{pin}} {{pin}} 0 pwl(0 {a_{{pin}}+atdc*(b_{{pin}}-a_{{pin}})} {t1} {a_{{pin}}+atdc*(b_{{pin}}-a_{{pin}})} {t1+tr} {b_{{pin}}})
