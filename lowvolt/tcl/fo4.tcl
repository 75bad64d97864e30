# The FO4 delay of our Liberty: a chain of inverters, each driving four inputs; the stage
# measured is deep enough in the chain that its input edge is an FO4 edge too.
# Inputs (environment): LV_LIBERTY, LV_VERILOG, LV_TOP, LV_SLEW (the chain input's slew),
# LV_FROM, LV_TO (the measured stage's input and output pins).
foreach lib $env(LV_LIBERTY) { read_liberty $lib }
read_verilog $env(LV_VERILOG)
link_design $env(LV_TOP)
create_clock -name fo4_vclk -period 1e9
set_input_delay 0 -clock fo4_vclk [get_ports in]
set_input_transition $env(LV_SLEW) [get_ports in]
# Before any get_property: OpenSTA 3.1.0 crashes on arrival_* of a design not yet timed.
report_checks -path_delay max -format full -digits 4 -fields {slew cap input_pins}
foreach name [list $env(LV_FROM) $env(LV_TO)] {
  set pin [get_pins $name]
  foreach edge {rise fall} {
    puts "arrival $name $edge [get_property $pin arrival_max_$edge] [get_property $pin slew_max_$edge]"
  }
}
