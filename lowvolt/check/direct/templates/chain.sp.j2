* lowvolt reference, driver chain: {{ stages }} x {{ cell }} ({{ kind }} netlist) at {{ corner }}, each stage's output
* on {{ "%.6e"|format(load) }} F beside the next input; the edge of stage {{ probe }}, from a DC start per input edge.
.include {{ model_card }}
* rshunt: see dc.sp.j2; its current is in the VDD current before and after the edge alike,
* and the energy subtracts both as this run measures them
.option klu noopiter abstol={{ abstol }} itl1=1000 rshunt={{ rshunt }}
.temp {{ temperature }}

{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VIN n0 0 PWL({{ runs[0].pwl }})
{% for line in instances %}
{{ line }}
CS{{ loop.index }} n{{ loop.index }} 0 {{ "%.6e"|format(load) }}
{% endfor %}

.control
{% for r in runs %}
{% set k = r.k %}
alter @vin[pwl] = [ {{ r.pwl }} ]
tran {{ "%.4e"|format(tmax) }} {{ "%.6e"|format(tstop) }} 0 {{ "%.4e"|format(tmax) }}
* the probed node before the edge, at the end and a tenth of the window before it
meas tran a{{ k }} FIND v(n{{ probe }}) AT={{ "%.6e"|format(t_before) }}
meas tran b{{ k }} FIND v(n{{ probe }}) AT={{ "%.6e"|format(t_end) }}
meas tran e{{ k }} FIND v(n{{ probe }}) AT={{ "%.6e"|format(t_check) }}
{% for x in levels %}
let lv = a{{ k }} + {{ "%.9g"|format(x) }} * (b{{ k }} - a{{ k }})
meas tran w{{ k }}_{{ loop.index0 }} WHEN v(n{{ probe }})=$&lv {{ r.dir }}=1 TD={{ "%.6e"|format(t0) }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
