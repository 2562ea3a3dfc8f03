* DC operating point with every source at its final level (and, for a flop,
* the nodesets from the loading transient); i(VPWR) carries VPB too (the deck
* ties VPB to vpwr), i(VGND) carries VNB.
{{load}}
  reset
  option temp = $&v_temp
  op
  let const.r_ivpwr[const.k] = i(VPWR)
  let const.r_ivgnd[const.k] = i(VGND)
  let const.r_vout[const.k] = v({{out}})
  destroy all
