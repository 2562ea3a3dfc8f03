# ASTEL OpenSTA power script; astel/check/power.py fills the dollar-brace fields.
# Paths sit in braces so Tcl substitutes nothing inside them.
${read_liberty}
read_verilog {${verilog}}
link_design ${top}
read_sdc {${sdc}}
# Activity per clock period for every input port but the clocks (a clock's
# activity is 2 per period, its duty from the waveform, whatever is set here),
# then the ports given their own (activity, duty), e.g. a held reset.
set_power_activity -input -activity ${input_activity}
foreach {port activity duty} {${port_activities}} {
  set_power_activity -input_ports [get_ports $$port] -activity $$activity -duty $$duty
}
report_power -digits ${digits} -format json > {${groups_json}}
report_power -instances [get_cells *] -digits ${digits} -format json > {${instances_json}}
# The activity OpenSTA gives each pin: density (1/s), duty, origin.
foreach pin [get_pins */*] {
  puts "${mark} [get_full_name $$pin] [get_property $$pin activity]"
}
