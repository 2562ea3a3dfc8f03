* edge {{e}}: window w{{e}}a..w{{e}}b; delay, slew thresholds, supply charge, settled state
  meas tran o50_{{e}} when v({{out}})={{v50}} cross=1 from=$&v_w{{e}}a to=$&v_w{{e}}b
  meas tran olo_{{e}} when v({{out}})={{vlo}} cross=1 from=$&v_w{{e}}a to=$&v_w{{e}}b
  meas tran ohi_{{e}} when v({{out}})={{vhi}} cross=1 from=$&v_w{{e}}a to=$&v_w{{e}}b
  meas tran q_{{e}} integ i(VPWR) from=$&v_w{{e}}a to=$&v_w{{e}}b
  meas tran ilk_{{e}} avg i(VPWR) from=$&v_w{{e}}c to=$&v_w{{e}}b
  meas tran vend_{{e}} find v({{out}}) at=$&v_w{{e}}b
