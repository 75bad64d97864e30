* lowvolt device sweep: {{ model }} nfin={{ nfin }} l={{ length }} at {{ process }}, {{ temperature }} C
* Channel current magnitude over VGS, for every (VBS, VDS); biases are given in the device's own
* polarity (a pmos is driven with every source negated). The current is the model's own ids:
* the source current i(vd) carries an absolute rounding noise of ~1e-13 A, 5 % of an off current.
.include {{ model_card }}
* No rshunt: its current would flow in the device's nodes. abstol 1e-14 and below made Newton
* fail at some sweep points (gmin and source stepping then failed); ids does not depend on it.
.option abstol=1e-13
.temp {{ temperature }}

VD d 0 0
VG g 0 0
VB b 0 0
N1 d g 0 b {{ model }} nfin={{ nfin }} l={{ length }}

.control
save @n1[ids]
{% for s in sweeps %}
alter vb {{ sign * s.vbs }}
alter vd {{ sign * s.vds }}
dc vg 0 {{ sign * vgs_max }} {{ sign * vgs_step }}
{% endfor %}
* Printed only after the last analysis: ngspice's convergence notes go to stderr unbuffered and
* would otherwise land inside a buffered line of values.
{% for s in sweeps %}
setplot dc{{ s.k + 1 }}
let c = abs(@n1[ids])
{% for i in range(n_vgs) %}
let p{{ s.k }}_{{ i }} = c[{{ i }}]
{% endfor %}
print {% for i in range(n_vgs) %}p{{ s.k }}_{{ i }} {% endfor %}

{% endfor %}
.endc
.end
