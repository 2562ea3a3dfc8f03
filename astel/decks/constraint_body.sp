* Bisection on the D-to-CLK offset `off` (s); a fixed number of steps.
* Pass: Q is past 50 % of its new value by CLK(50 %) + (1 + degrade) x the
* reference CLK->Q delay, and Q ends within the rail margin of that value.
* Reference: D far from the edge (off = hi), which must pass; off = lo must fail.
* D's source is rebuilt for each offset: d0 -> d1 at te1, d1 -> d2 at te2;
* setup (ks = 1) moves te1 with off, hold (ks = 0) moves te2.
* Vectors are made while the const plot is current (before each tran) and
* assigned as const.<name> after it, when the tran plot is current.
  option temp = $&v_temp
  let dref = 0
  let lo = v_lo
  let hi = v_hi
  let mid = v_hi
  let it = -2
  while it < {{nbis}}
    if it eq -1
      let mid = v_lo
    end
    if it ge 0
      let mid = (lo + hi) / 2
    end
    let te1 = v_ks*(v_c2m - mid - v_trd/2) + (1 - v_ks)*v_early
    let te2 = v_ks*(v_tend + 1e-9) + (1 - v_ks)*(v_c2m + mid - v_trd/2)
    let pw_d = vector(10)
    let pw_d[0] = 0
    let pw_d[1] = v_d0
    let pw_d[2] = te1
    let pw_d[3] = v_d0
    let pw_d[4] = te1 + v_trd
    let pw_d[5] = v_d1
    let pw_d[6] = te2
    let pw_d[7] = v_d1
    let pw_d[8] = te2 + v_trd
    let pw_d[9] = v_d2
    alter @v_{{d}}[pwl] = pw_d
    tran $&v_tstep $&v_tstop 0 $&v_tmax
    if it lt -1
      meas tran qref when v({{out}})={{v50}} cross=1 from=$&v_c2m
      let const.dref = qref - v_c2m
      let const.r_dref[const.k] = const.dref
    else
      let tchk = v_c2m + {{push}} * const.dref
      meas tran vq find v({{out}}) at=$&tchk
      meas tran ve find v({{out}}) at=$&v_tend
      let pa = (((vq - {{v50}}) * v_sgn) gt 0) * (((ve - {{v50}}) * v_sgn) gt {{vmargin}})
      if it eq -1
        let const.r_lofail[const.k] = 1 - pa
      else
        if pa
          let const.hi = const.mid
        else
          let const.lo = const.mid
        end
      end
    end
    destroy all
    let it = it + 1
  end
  let const.r_off[const.k] = const.hi
  let const.r_gap[const.k] = const.hi - const.lo
