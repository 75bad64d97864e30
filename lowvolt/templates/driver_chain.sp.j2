* lowvolt driver waveform: {{ stages }} x {{ cell }} in a chain, each stage on {{ "%.4g"|format(load) }} F
* beside the next stage's input, corner {{ corner }}. The edge stage {{ probe }} drives, shaped by
* the stages before it, is the input every characterisation deck of this library applies.
.include {{ model_card }}
.option klu noopiter rshunt={{ rshunt }} abstol={{ abstol }} itl1=1000
.temp {{ temperature }}

{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VIN n0 0 {{ pwl }}
{% for line in instances %}
{{ line }}
C{{ loop.index }} n{{ loop.index }} 0 {{ "%.6e"|format(load) }}
{% endfor %}

.control
tran {{ "%.4e"|format(tmax) }} {{ "%.6e"|format(tstop) }} 0 {{ "%.4e"|format(tmax) }}
{% for e in edges %}
* edge {{ e.n }}: from the DC level before it to the one just before the next edge
meas tran a{{ e.n }} FIND v(n{{ probe }}) AT={{ e.before }}
meas tran b{{ e.n }} FIND v(n{{ probe }}) AT={{ e.after }}
* settled: the level a tenth of the settling time earlier must be the same
meas tran c{{ e.n }} FIND v(n{{ probe }}) AT={{ e.check }}
{% for x in levels %}
let lvl = a{{ e.n }} + {{ "%.6g"|format(x) }} * (b{{ e.n }} - a{{ e.n }})
meas tran w{{ e.n }}_{{ loop.index0 }} WHEN v(n{{ probe }})=$&lvl {{ e.dir }}=1 TD={{ e.td }}
{% endfor %}
{% endfor %}
.endc
.end
