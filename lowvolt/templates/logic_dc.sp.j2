* lowvolt logic check: {{ cell }}, a DC operating point per input vector
.include {{ model_card }}
.option {{ solver }} {% if rshunt %}rshunt={{ rshunt }} {% endif %}abstol={{ abstol }} itl1=1000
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
{% set k = first + loop.index0 %}
{% for pin in inputs %}
alter v{{ pin }} {{ vdd if vec[loop.index0] else 0 }}
{% endfor %}
op
{% for out in outputs %}
let r{{ k }}_{{ out }} = v(o_{{ out }})
print r{{ k }}_{{ out }}
{% endfor %}
* leakage at this input vector, A: l from VDD, g out through VSS. rshunt adds V/rshunt for
* every node near VDD to l (the extracted nets have tens of nodes; their shunts return through
* ground, not VSS), so the cell's leakage comes from a second run without it (power.py).
let l{{ k }} = -vdd#branch
let g{{ k }} = vss#branch
print l{{ k }} g{{ k }}
destroy all
{% endfor %}
.endc
.end
