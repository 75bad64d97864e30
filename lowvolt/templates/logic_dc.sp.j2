* lowvolt logic check: {{ cell }}, a DC operating point per input vector
.include {{ model_card }}
.option klu noopiter rshunt=1e12 abstol={{ abstol }} itl1=1000
.temp {{ temperature }}

{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
{% for pin in inputs %}
V{{ pin }} i_{{ pin }} 0 0
{% endfor %}
{{ instance }}

.control
{% for vec in vectors %}
{% set k = loop.index0 %}
{% for pin in inputs %}
alter v{{ pin }} {{ vdd if vec[loop.index0] else 0 }}
{% endfor %}
op
{% for out in outputs %}
let r{{ k }}_{{ out }} = v(o_{{ out }})
print r{{ k }}_{{ out }}
{% endfor %}
* leakage at this input vector, A: l from VDD, g out through VSS. rshunt adds a few 1e-13 A
* to l (shunts of nodes near VDD return through ground, not VSS); g is the channel's own.
let l{{ k }} = -vdd#branch
let g{{ k }} = vss#branch
print l{{ k }} g{{ k }}
destroy all
{% endfor %}
.endc
.end
