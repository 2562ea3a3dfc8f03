  option temp = $&v_temp
  tran $&v_tstep $&v_tstop 0 $&v_tmax
{{meas}}
{{store}}
  destroy all
