* Bisection on the D-to-CLK offset `off` (s); a fixed number of steps.
* Pass: Q is past 50 % of its new value by CLK(50 %) + (1 + degrade) x the
* reference CLK->Q delay, and Q ends within the rail margin of that value.
* Reference: D far from the edge (off = hi), which must pass; off = lo must fail.
  let dref = 0
  let lo = v_lo
  let hi = v_hi
  alterparam off = $&v_hi
  reset
  option temp = $&v_temp
  tran $&v_tstep $&v_tstop 0 $&v_tstep
  meas tran qref when v({{out}})={{v50}} cross=1 from=$&v_c2m
  let const.dref = qref - v_c2m
  let const.r_dref[const.k] = const.dref
  destroy all
  let it = -1
  while it < {{nbis}}
    let mid = (lo + hi) / 2
    if it lt 0
      let mid = lo
    end
    alterparam off = $&mid
    reset
    option temp = $&v_temp
    tran $&v_tstep $&v_tstop 0 $&v_tstep
    let tchk = v_c2m + {{push}} * const.dref
    meas tran vq find v({{out}}) at=$&tchk
    meas tran ve find v({{out}}) at=$&v_tend
    let pa = (((vq - {{v50}}) * v_sgn) gt 0) * (((ve - {{v50}}) * v_sgn) gt {{vmargin}})
    if it lt 0
      let const.r_lofail[const.k] = 1 - pa
    else
      if pa
        let const.hi = mid
      else
        let const.lo = mid
      end
    end
    destroy all
    let it = it + 1
  end
  let const.r_off[const.k] = hi
  let const.r_gap[const.k] = hi - lo
