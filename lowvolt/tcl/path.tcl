# Time a path netlist on our Liberty: arrival and slew at each listed pin.
# Inputs (environment): LV_LIBERTY, LV_VERILOG, LV_TOP, LV_SDC, LV_PINS.
read_liberty $env(LV_LIBERTY)
read_verilog $env(LV_VERILOG)
link_design $env(LV_TOP)
read_sdc $env(LV_SDC)
# Before any get_property: OpenSTA 3.1.0 crashes on arrival_* of a design not yet timed.
report_checks -path_delay max -format full -digits 4 -fields {slew cap input_pins}
foreach name $env(LV_PINS) {
  set pin [get_pins $name]
  foreach edge {rise fall} {
    puts "arrival $name $edge [get_property $pin arrival_max_$edge] [get_property $pin slew_max_$edge]"
  }
}
