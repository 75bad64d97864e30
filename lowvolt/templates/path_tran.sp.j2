* lowvolt path deck: {{ title }}
* corner {{ corner }}, input slew {{ "%.4g"|format(slew_lib) }} {{ time_unit }}, {{ "%.4g"|format(extra_load) }} F
* on every stage output beside the next stage's input; both input edges in one transient
.include {{ model_card }}
.option klu noopiter rshunt=1e12 abstol={{ abstol }} itl1=1000
.temp {{ temperature }}

{{ netlists }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VHI side_hi 0 {{ vdd }}
VLO side_lo 0 0
VIN in 0 {{ pwl }}
{% for line in instances %}
{{ line }}
{% endfor %}
{% for net in nets[1:] %}
C{{ net }} {{ net }} 0 {{ "%.6e"|format(extra_load) }}
{% endfor %}

.control
tran {{ "%.4e"|format(tmax) }} {{ "%.6e"|format(tstop) }} 0 {{ "%.4e"|format(tmax) }}
{% for e in edges %}
{% for x in e.nets %}
meas tran t{{ e.n }}_{{ loop.index0 }} WHEN v({{ x.net }})={{ x.thr }} {{ x.dir }}=1 TD={{ e.td }}
{% if not loop.first %}
meas tran s{{ e.n }}_{{ loop.index0 }} TRIG v({{ x.net }}) VAL={{ x.slew_from }} {{ x.dir }}=1 TD={{ e.td }} TARG v({{ x.net }}) VAL={{ x.slew_to }} {{ x.dir }}=1 TD={{ e.td }}
{% endif %}
{% endfor %}
meas tran v{{ e.n }} FIND v({{ nets[-1] }}) AT={{ e.settled_at }}
{% endfor %}
.endc
.end
