* Bisection on one time parameter `mid` (s): a setup/hold/recovery/removal
* offset or a pulse width; a fixed number of steps.
* The moving source V_{{mov}} is rebuilt for each `mid`: breakpoint i sits at
* ta_i + tb_i * mid with value va_i.
* Reference run (mid = ref, the event far from its limit) gives dref, the
* delay from the check edge's 50 % point (tca + tcb * mid) to Q's 50 %.
* Pass, stay = 0: Q is past 50 % toward its new value (sgn) by the check edge
* + {{push}} x dref, and ends at tend within the rail margin of that value.
* Pass, stay = 1: Q never crosses 50 % away from the value it holds (sgn
* gives that value) between tca and tend; no reference is needed.
* Then mid = lo, which must fail (floor = 1: a pass there ends the search
* with the value lo, the pulse-width floor), then the bisection.
* Vectors are made while the const plot is current (before each tran) and
* assigned as const.<name> after it, when the tran plot is current.
  option temp = $&v_temp
  let dref = 0
  let lo = v_lo
  let hi = v_hi
  let mid = v_ref
  let it = -2
  while it < {{nbis}}
    if it eq -1
      let mid = v_lo
    end
    if it ge 0
      let mid = (lo + hi) / 2
    end
    let pw_mov = vector({{npw}})
{{pwl}}
    alter @v_{{mov}}[pwl] = pw_mov
    tran $&v_tstep $&v_tstop 0 $&v_tmax
    let tchk0 = v_tca + v_tcb * mid
    if it lt -1
      if v_stay lt 0.5
        meas tran qref when v({{out}})={{v50}} cross=1 from=$&tchk0
        let const.dref = qref - tchk0
      end
      let const.r_dref[const.k] = const.dref
    else
      if v_stay gt 0.5
        meas tran vmx max v({{out}}) from=$&tchk0 to=$&v_tend
        meas tran vmn min v({{out}}) from=$&tchk0 to=$&v_tend
        let pa = (v_sgn lt 0) * (vmx lt {{v50}}) + (v_sgn gt 0) * (vmn gt {{v50}})
      else
        let tchk = tchk0 + {{push}} * const.dref
        meas tran vq find v({{out}}) at=$&tchk
        meas tran ve find v({{out}}) at=$&v_tend
        let pa = (((vq - {{v50}}) * v_sgn) gt 0) * (((ve - {{v50}}) * v_sgn) gt {{vmargin}})
      end
      if it eq -1
        let const.r_lofail[const.k] = 1 - pa
        if pa
          if v_floor gt 0.5
            let const.hi = const.lo
            let const.it = {{nbis}}
          end
        end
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
