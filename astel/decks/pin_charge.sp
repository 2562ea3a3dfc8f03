  meas tran qin_{{pin}}_{{e}} integ i(V_{{pin}}) from=$&v_w{{e}}a to=$&v_w{{e}}r
