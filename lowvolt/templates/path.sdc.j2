# lowvolt timing path: {{ title }}. Times in {{ time_unit }}, capacitances in {{ cap_unit }}.
# A virtual clock only gives the input an arrival time of zero; nothing is checked against it.
create_clock -name {{ clock }} -period {{ "%.6g"|format(period) }}
set_input_delay {{ "%.6g"|format(input_delay) }} -clock {{ clock }} [get_ports in]
set_input_transition {{ "%.6g"|format(slew) }} [get_ports in]
{% for s in side_ports %}
set_case_analysis {{ s.value }} [get_ports {{ s.port }}]
{% endfor %}
{% for net in nets[1:-1] %}
set_load {{ "%.6g"|format(load) }} [get_nets {{ net }}]
{% endfor %}
set_load {{ "%.6g"|format(load) }} [get_ports {{ nets[-1] }}]
