* lowvolt critical path deck: {{ title }}, corner {{ corner }}
* the routed block's worst setup path: the kit's extracted cells, the nets as the flow's SPEF
* has them, the other loads as their pin capacitance, side inputs held; both input edges
.include {{ model_card }}
.option klu noopiter rshunt=1e12 abstol={{ abstol }} itl1=1000
.temp {{ temperature }}

{{ netlists }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VHI side_hi 0 {{ vdd }}
VLO side_lo 0 0
VIN {{ in_node }} 0 {{ pwl }}
{% for line in instances %}
{{ line }}
{% endfor %}
{% for line in elements %}
{{ line }}
{% endfor %}

.control
tran {{ "%.4e"|format(tmax) }} {{ "%.6e"|format(tstop) }} 0 {{ "%.4e"|format(tmax) }}
{% for line in meas %}
{{ line }}
{% endfor %}
.endc
.end
