  meas tran ileak avg i(VPWR) from=$&v_ma to=$&v_mb
  meas tran vout find v({{out}}) at=$&v_mb
