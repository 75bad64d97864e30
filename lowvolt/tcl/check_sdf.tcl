# Read an SDF back onto its netlist and count what it annotated.
# Inputs (environment): LV_LIBERTY (one or more files), LV_VERILOG, LV_TOP, LV_SDF.
foreach lib $env(LV_LIBERTY) { read_liberty $lib }
read_verilog $env(LV_VERILOG)
link_design $env(LV_TOP)
read_sdf $env(LV_SDF)
report_annotated_delay -cell -net -report_unannotated
