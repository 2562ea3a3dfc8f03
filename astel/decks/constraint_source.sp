* clock: initialising edge c1 (captures d0), falls c1f, measured edge at c2 (50 % at c2m)
V_{{clk}} {{clk}} 0 pwl(0 0 {c1} 0 {c1+tr} {vdd} {c1f} {vdd} {c1f+tr} 0 {c2m-tr/2} 0 {c2m+tr/2} {vdd})
* data: d0 -> d1 at te1, d1 -> d2 at te2. Setup (ks=1) moves te1 with off;
* hold (ks=0) moves te2 with off.
.param te1 = {ks*(c2m - off - trd/2) + (1-ks)*early}
.param te2 = {ks*(tend + 1n) + (1-ks)*(c2m + off - trd/2)}
V_{{d}} {{d}} 0 pwl(0 {d0} {te1} {d0} {te1+trd} {d1} {te2} {d1} {te2+trd} {d2})
