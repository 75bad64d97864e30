* lowvolt reference, DC: {{ cell }} ({{ kind }} netlist) at {{ corner }}, one operating point per
* input vector. Instance X0 is free: its outputs' levels and the current it draws from VDD.
* Instances X1 and X2 have every output held at ground and at VDD: how hard the cell drives
* each output towards its level in this state, from the other rail (it sizes the transients'
* windows and steps, nothing else). Held at VDD/2 instead, FAx1's SN stage sees its inner CON
* at mid-rail and ngspice finds no operating point.
.include {{ model_card }}
{% if rshunt %}
* a shunt from every node to ground: an extracted net's inner nodes can be left without a DC
* path in some state (FAx1: a singular matrix without it)
.option {{ solver }}abstol={{ abstol }} itl1=1000 rshunt={{ rshunt }}
{% else %}
* no rshunt: a shunt from every node to ground would add to the VDD current
.option {{ solver }}abstol={{ abstol }} itl1=1000
{% endif %}
.temp {{ temperature }}

{{ netlist }}
VDD vdd 0 {{ vdd }}
VDDF vddf 0 {{ vdd }}
VSS vss 0 0
VSSF vssf 0 0
{% for pin in inputs %}
V{{ pin }} p_{{ pin }} 0 0
{% endfor %}
{{ free }}
{{ held_low }}
{{ held_high }}
{% for out in outputs %}
VL{{ out }} l_{{ out }} 0 0
VH{{ out }} h_{{ out }} 0 {{ vdd }}
{% endfor %}

.control
{% for vec in vectors %}
{% set k = loop.index0 %}
{% for pin in inputs %}
alter v{{ pin }} {{ vdd if vec[loop.index0] else 0 }}
{% endfor %}
op
{% for out in outputs %}
let lv{{ k }}_{{ out|lower }} = v(o_{{ out }})
let du{{ k }}_{{ out|lower }} = vl{{ out }}#branch
let dd{{ k }}_{{ out|lower }} = vh{{ out }}#branch
print lv{{ k }}_{{ out|lower }} du{{ k }}_{{ out|lower }} dd{{ k }}_{{ out|lower }}
{% endfor %}
let iv{{ k }} = vdd#branch
let ig{{ k }} = vss#branch
print iv{{ k }} ig{{ k }}
destroy all
{% endfor %}
.endc
.end
