# ASTEL OpenSTA script; astel/check/sta.py fills the dollar-brace fields.
# Paths sit in braces so Tcl substitutes nothing inside them.
${read_liberty}
read_verilog {${verilog}}
link_design ${top}
read_sdc {${sdc}}
${reports}
