* lowvolt arc deck: {{ cell }} {{ related_pin }} -> {{ output }}{% if when %} when {{ when }}{% endif +%}
* corner {{ corner }}, input slew {{ "%.4g"|format(slew_lib) }} {{ time_unit }}: one transient per load and
* input edge, each from ngspice's operating point of the state before its edge (nothing of an
* earlier edge is left in the cell), each with its own window and step cap
.include {{ model_card }}
.option klu noopiter rshunt={{ rshunt }} abstol={{ abstol }} itl1=1000
.temp {{ temperature }}

{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VHI side_hi 0 {{ vdd }}
VLO side_lo 0 0
VIN in 0 {{ runs[0].pwl }}
{{ instance }}
{% for out in outputs %}
Cload_{{ out }} {{ out }} 0 {{ "%.6e"|format(runs[0].load) }}
{% endfor %}

.control
{% for run in runs %}
{% set e = run.edge %}
{% set x = e.n ~ "_" ~ run.k %}
* load {{ "%.6e"|format(run.load) }} F, input {{ e.in_dir|lower }}s
{% for out in outputs %}
alter cload_{{ out }} {{ "%.6e"|format(run.load) }}
{% endfor %}
alter @vin[pwl] = [ {{ run.pwl_values }} ]
tran {{ "%.4e"|format(run.tmax) }} {{ "%.6e"|format(run.tstop) }} 0 {{ "%.4e"|format(run.tmax) }}
meas tran d{{ x }} TRIG v(in) VAL={{ e.in_thr }} {{ e.in_dir }}=1 TD={{ e.td }} TARG v({{ output }}) VAL={{ e.out_thr }} {{ e.out_dir }}=1 TD={{ e.td }}
* transition: the first crossing of the end threshold after the edge's start (an output
* passes its 50 % point before it) and the last crossing of the start threshold before that,
* so a glitch ahead of the edge is not in it. Both are searched from the edge's start: ngspice
* finds no crossing inside the time step that straddles a TD or TO bound, and a search from
* the 50 % point missed the end threshold where one step held both.
meas tran b{{ x }} WHEN v({{ output }})={{ e.slew_to }} {{ e.out_dir }}=1 TD={{ e.td }}
meas tran a{{ x }} WHEN v({{ output }})={{ e.slew_from }} {{ e.out_dir }}=LAST FROM={{ e.td }} TO=$&b{{ x }}
let s{{ x }} = b{{ x }} - a{{ x }}
print s{{ x }}
* time points on the output's edge (between its slew thresholds): what resolves the edge
let w{{ x }} = (time ge a{{ x }}) * (time le b{{ x }})
let p{{ x }} = mean(w{{ x }}) * length(w{{ x }})
print p{{ x }}
meas tran v{{ x }} FIND v({{ output }}) AT={{ e.t_end }}
* charge into the pin over the input's own edge (pin capacitance)
meas tran q{{ x }} INTEG i(vin) FROM={{ e.td }} TO={{ e.ramp_end }}
* the supply: its current in the state before the edge (this run's operating point; the other
* edge's run gives the state after it), its mean over the window's last tenth, and the charge
* it gives from the edge's start to the end and to four fifths of the window (what the last
* fifth adds beyond the new state's leakage says whether the energy has settled)
meas tran i{{ x }} FIND i(vdd) AT={{ e.t_before }}
meas tran j{{ x }} AVG i(vdd) FROM={{ e.t_tail }} TO={{ e.t_end }}
meas tran e{{ x }} INTEG i(vdd) FROM={{ e.td }} TO={{ e.t_end }}
meas tran h{{ x }} INTEG i(vdd) FROM={{ e.td }} TO={{ e.t_check }}
destroy all
{% endfor %}
.endc
.end
