* lowvolt arc deck: {{ cell }} {{ related_pin }} -> {{ output }}{% if when %} when {{ when }}{% endif +%}
* corner {{ corner }}, input slew {{ "%.4g"|format(slew_lib) }} {{ time_unit }}: one transient per load,
* each with its own window and step cap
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
{% set k = run.k %}
* load {{ "%.6e"|format(run.load) }} F
{% for out in outputs %}
alter cload_{{ out }} {{ "%.6e"|format(run.load) }}
{% endfor %}
alter @vin[pwl] = [ {{ run.pwl_values }} ]
tran {{ "%.4e"|format(run.tmax) }} {{ "%.6e"|format(run.tstop) }} 0 {{ "%.4e"|format(run.tmax) }}
{% for e in run.edges %}
meas tran d{{ e.n }}_{{ k }} TRIG v(in) VAL={{ e.in_thr }} {{ e.in_dir }}=1 TD={{ e.td }} TARG v({{ output }}) VAL={{ e.out_thr }} {{ e.out_dir }}=1 TD={{ e.td }}
* transition: the last crossing of the start threshold before the output's 50 % point and
* the first crossing of the end threshold after it, so a glitch ahead of the edge is not in it
meas tran m{{ e.n }}_{{ k }} WHEN v({{ output }})={{ e.out_thr }} {{ e.out_dir }}=1 TD={{ e.td }}
meas tran a{{ e.n }}_{{ k }} WHEN v({{ output }})={{ e.slew_from }} {{ e.out_dir }}=LAST FROM={{ e.td }} TO=$&m{{ e.n }}_{{ k }}
meas tran b{{ e.n }}_{{ k }} WHEN v({{ output }})={{ e.slew_to }} {{ e.out_dir }}=1 TD=$&m{{ e.n }}_{{ k }}
let s{{ e.n }}_{{ k }} = b{{ e.n }}_{{ k }} - a{{ e.n }}_{{ k }}
print s{{ e.n }}_{{ k }}
meas tran v{{ e.n }}_{{ k }} FIND v({{ output }}) AT={{ e.settled_at }}
meas tran q{{ e.n }}_{{ k }} INTEG i(vin) FROM={{ e.td }} TO={{ e.ramp_end }}
* charge drawn from the supply from the input edge until the output has settled (internal
* energy = VDD x this charge, less the load's share and the leakage over the window)
meas tran e{{ e.n }}_{{ k }} INTEG i(vdd) FROM={{ e.td }} TO={{ e.settled_at }}
meas tran g{{ e.n }}_{{ k }} INTEG i(vss) FROM={{ e.td }} TO={{ e.settled_at }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
