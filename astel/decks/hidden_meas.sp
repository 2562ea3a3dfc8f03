* edge {{e}} (Q holds): window w{{e}}a..w{{e}}b; supply charge, leakage at the end, Q at the end
  meas tran q_{{e}} integ i(VPWR) from=$&v_w{{e}}a to=$&v_w{{e}}b
  meas tran ilk_{{e}} avg i(VPWR) from=$&v_w{{e}}c to=$&v_w{{e}}b
  meas tran vend_{{e}} find v({{out}}) at=$&v_w{{e}}b
