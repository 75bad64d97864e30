* lowvolt model-card check: {{ card }}, one device of every model the cells use, one operating point
.include {{ model_card }}
.temp {{ temperature }}
VD d 0 {{ vdd }}
VG g 0 {{ vdd }}
{% for model in models %}
N{{ loop.index }} {{ "d g 0 0" if model.startswith("n") else "0 g d d" }} {{ model }} l=20n nfin=1
{% endfor %}
.control
op
.endc
.end
