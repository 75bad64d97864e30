# Sign-off timing of a routed block: the flow's final netlist, our Liberty, the flow's SPEF.
# Inputs (environment): LV_LIBERTY (one or more files), LV_VERILOG, LV_TOP, LV_SDC, LV_SPEF,
# LV_OUT (a folder for the reports). Each report goes to its own file; lowvolt/signoff.py
# judges them. OpenSTA prints its warnings on stdout, which the caller keeps.
foreach lib $env(LV_LIBERTY) { read_liberty $lib; puts "read_liberty $lib" }
read_verilog $env(LV_VERILOG)
link_design $env(LV_TOP)
puts "linked $env(LV_TOP) from $env(LV_VERILOG)"
read_sdc $env(LV_SDC)
puts "read_sdc $env(LV_SDC)"
read_spef $env(LV_SPEF)
puts "read_spef $env(LV_SPEF)"
set out $env(LV_OUT)
report_parasitic_annotation -report_unannotated > $out/annotation.rpt
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format full \
  -fields {slew cap input_pins fanout} -digits 4 > $out/setup.rpt
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 -format full \
  -fields {slew cap input_pins fanout} -digits 4 > $out/hold.rpt
report_worst_slack -max -digits 4 > $out/worst.rpt
report_worst_slack -min -digits 4 >> $out/worst.rpt
report_check_types -max_slew -max_capacitance -max_fanout -verbose -digits 4 > $out/limits.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 > $out/violators.rpt
# Every cell pin's slew (inputs) and net load (outputs), for the grid check: OpenSTA
# extrapolates a table beyond its grid without a word.
set f [open $out/pins.txt w]
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  foreach pin [get_pins -of_objects $inst] {
    set dir [get_property $pin direction]
    if {$dir == "input"} {
      puts $f "slew [get_full_name $pin] $ref [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
    } elseif {$dir == "output"} {
      set net [get_nets -quiet -of_objects $pin]
      if {$net == ""} { continue }
      # with_output_to_variable runs its body in its own scope: the command is built here
      with_output_to_variable rpt [list report_net -digits 6 [get_full_name $net]]
      set cap "?"
      set loads "?"
      regexp {Total capacitance: *([^ \n]+)} $rpt -> cap
      regexp {Number of loads: *([0-9]+)} $rpt -> loads
      puts $f "load [get_full_name $pin] $ref [get_full_name $net] $cap $loads"
    }
  }
}
close $f
write_sdf -digits 4 $out/design.sdf
puts "reports written to $out"
