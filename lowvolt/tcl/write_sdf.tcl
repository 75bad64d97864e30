# OpenSTA's delays for a netlist on our Liberty, as SDF with typ values.
# Inputs (environment): LV_LIBERTY (one or more files), LV_VERILOG, LV_TOP, LV_SDC (may be
# empty), LV_SDF.
foreach lib $env(LV_LIBERTY) { read_liberty $lib }
read_verilog $env(LV_VERILOG)
link_design $env(LV_TOP)
if {$env(LV_SDC) ne ""} { read_sdc $env(LV_SDC) }
write_sdf -include_typ -digits 6 -no_timestamp -no_version $env(LV_SDF)
