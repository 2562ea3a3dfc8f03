* load the stored state with a short transient, read every internal node at its end
  reset
  option temp = $&v_temp
  tran $&v_tstep $&v_tstop 0 $&v_tmax
{{reads}}
{{guesses}}
  destroy all
  alterparam atdc = 1
