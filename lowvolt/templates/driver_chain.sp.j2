* lowvolt driver waveform: {{ stages }} x {{ cell }} in a chain, each stage on {{ "%.4g"|format(load) }} F
* beside the next stage's input, corner {{ corner }}. The edge stage {{ probe }} drives, shaped by
* the stages before it, is the input every characterisation deck of this library applies.
* The chain's input: a linear ramp over {{ "%.4e"|format(ramp) }} s, as fast as the stages' own
* edges; one transient per input edge, each from the operating point of the state before it.
.include {{ model_card }}
.option klu noopiter rshunt={{ rshunt }} abstol={{ abstol }} itl1=1000
.temp {{ temperature }}

{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VIN n0 0 PWL({{ runs[0].pwl }})
{% for line in instances %}
{{ line }}
C{{ loop.index }} n{{ loop.index }} 0 {{ "%.6e"|format(load) }}
{% endfor %}

.control
{% for r in runs %}
* edge {{ r.n }}: the input {{ "rises" if r.n == 1 else "falls" }}, the probed stage {{ "rises" if r.rising else "falls" }}
{% if not loop.first %}
alter @vin[pwl] = [ {{ r.pwl }} ]
{% endif %}
tran {{ "%.4e"|format(tmax) }} {{ "%.6e"|format(tstop) }} 0 {{ "%.4e"|format(tmax) }}
meas tran a{{ r.n }} FIND v(n{{ probe }}) AT={{ r.before }}
meas tran b{{ r.n }} FIND v(n{{ probe }}) AT={{ r.after }}
* settled: the level a tenth of the settling time earlier must be the same
meas tran c{{ r.n }} FIND v(n{{ probe }}) AT={{ r.check }}
{% for x in levels %}
let lvl = a{{ r.n }} + {{ "%.6g"|format(x) }} * (b{{ r.n }} - a{{ r.n }})
meas tran w{{ r.n }}_{{ loop.index0 }} WHEN v(n{{ probe }})=$&lvl {{ r.dir }}=1 TD={{ r.td }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
