* lowvolt reference, one edge: {{ cell }} ({{ kind }} netlist) at {{ corner }}, pin {{ pin }} {{ "rises" if rising else "falls" }}
* with {{ sides or "no side inputs" }}, input slew {{ "%.6g"|format(slew) }} {{ time_unit }}.
* The input sits at its level before the edge from ngspice's operating point until {{ "%.4e"|format(t0) }} s,
* then makes one edge: no earlier edge leaves anything behind. One transient per load, every
* output on that load, each with its own window and step cap.
.include {{ model_card }}
* rshunt: see dc.sp.j2; its current is in the VDD current before and after the edge alike,
* and the energy subtracts both as this run measures them
.option klu noopiter abstol={{ abstol }} itl1=1000 rshunt={{ rshunt }}
.temp {{ temperature }}

{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
{% for pin, level in side_levels %}
V{{ pin }} s_{{ pin }} 0 {{ level }}
{% endfor %}
VIN in 0 PWL({{ pwl }})
{{ instance }}
{% for out in outputs %}
CL{{ out }} o_{{ out }} 0 {{ "%.6e"|format(runs[0].load) }}
{% endfor %}

.control
{% for r in runs %}
{% set k = r.k %}
* load {{ "%.6e"|format(r.load) }} F
{% for out in outputs %}
alter cl{{ out }} {{ "%.6e"|format(r.load) }}
{% endfor %}
tran {{ "%.4e"|format(r.tmax) }} {{ "%.6e"|format(r.tstop) }} 0 {{ "%.4e"|format(r.tmax) }}
* VDD current before the edge (the operating point) and over the window's last tenth
meas tran ib{{ k }} FIND i(vdd) AT={{ "%.6e"|format(t_before) }}
meas tran ie{{ k }} AVG i(vdd) FROM={{ "%.6e"|format(r.t_tail) }} TO={{ "%.6e"|format(r.t_end) }}
* charge through VDD from the edge's start to the end, and to 4/5 of the window
meas tran qa{{ k }} INTEG i(vdd) FROM={{ "%.6e"|format(t0) }} TO={{ "%.6e"|format(r.t_end) }}
meas tran qb{{ k }} INTEG i(vdd) FROM={{ "%.6e"|format(t0) }} TO={{ "%.6e"|format(r.t_check) }}
* charge through the input source over the input's edge, and over the whole window
meas tran pe{{ k }} INTEG i(vin) FROM={{ "%.6e"|format(t0) }} TO={{ "%.6e"|format(t_in_end) }}
meas tran pw{{ k }} INTEG i(vin) FROM={{ "%.6e"|format(t0) }} TO={{ "%.6e"|format(r.t_end) }}
{% for o in switching %}
* {{ o.name }} {{ o.dir|lower }}s: its threshold crossing, then the last crossing of the near slew
* threshold before it and the first crossing of the far one after it
meas tran c{{ o.id }}_{{ k }} WHEN v(o_{{ o.name }})={{ o.mid }} {{ o.dir }}=1 TD={{ "%.6e"|format(t0) }}
meas tran n{{ o.id }}_{{ k }} WHEN v(o_{{ o.name }})={{ o.near }} {{ o.dir }}=LAST FROM={{ "%.6e"|format(t0) }} TO=$&c{{ o.id }}_{{ k }}
meas tran f{{ o.id }}_{{ k }} WHEN v(o_{{ o.name }})={{ o.far }} {{ o.dir }}=1 TD=$&c{{ o.id }}_{{ k }}
meas tran z{{ o.id }}_{{ k }} FIND v(o_{{ o.name }}) AT={{ "%.6e"|format(r.t_end) }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
