* Independent check of leakage_power: one cell, one DC operating point per input state, the
* current from VDD printed; a deck of its own, optionally with lowvolt's node shunts. abstol
* well below the currents: ngspice's default (1e-12 A) moves a 40 pA leakage by 0.3 %.
.include {{ model_card }}
.option klu abstol=1e-15{% if rshunt %} rshunt={{ rshunt }}{% endif +%}
.temp {{ temperature }}
{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
{% for pin in pins %}
V{{ pin }} n_{{ pin }} 0 0
{% endfor %}
{{ instance }}
.control
{% for state in states %}
{% for pin, bit in state %}
alter v{{ pin }} {{ vdd if bit else 0 }}
{% endfor %}
op
let leak{{ loop.index0 }} = -vdd#branch
print leak{{ loop.index0 }}
{% endfor %}
.endc
.end
