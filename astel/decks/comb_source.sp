V_{{pin}} {{pin}} 0 pwl(0 {v0_{{pin}}} {td} {v0_{{pin}}} {td+tr} {v1_{{pin}}} {td+tp} {v1_{{pin}}} {td+tp+tr} {v0_{{pin}}})
