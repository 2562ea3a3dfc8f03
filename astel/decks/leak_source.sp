V_{{pin}} {{pin}} 0 pwl(0 {a_{{pin}}} {t1} {a_{{pin}}} {t1+tr} {b_{{pin}}})
