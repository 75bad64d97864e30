# SDC for {{ top }}, written by `lowvolt flow` at {{ corner }} on {{ library }}.
# Times in {{ time_unit }}, capacitances in {{ cap_unit }}.
# The period is {{ period_fo4 }} FO4 delays of our library, rounded up to three significant
# digits: FO4 = {{ "%.6g"|format(fo4) }} ({{ fo4_cell }} driving four {{ fo4_cell }} inputs, the mean of
# rise and fall, timed by OpenSTA on our Liberty). A virtual clock: the block is combinational.
# Input and output delays: {{ io_share }} of the period each. Inputs are driven by our
# {{ driver }} (pin {{ driver_pin }}); each output carries {{ load_fanout }} {{ fo4_cell }} inputs
# ({{ load_fanout }} x {{ "%.6g"|format(inv_cap) }}). No timing derate.
current_design {{ top }}
create_clock -name {{ clock }} -period {{ period }}
set_input_delay {{ io_delay }} -clock {{ clock }} [all_inputs]
set_output_delay {{ io_delay }} -clock {{ clock }} [all_outputs]
set_driving_cell -lib_cell {{ driver }} -pin {{ driver_pin }} [all_inputs]
set_load {{ load }} [all_outputs]
