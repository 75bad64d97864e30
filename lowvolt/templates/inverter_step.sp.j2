* lowvolt check: an inverter of single kit devices ({{ nmodel }} nfin={{ nfin_n }}, {{ pmodel }} nfin={{ nfin_p }})
* at {{ process }}, {{ temperature }} C, VDD = {{ vdd }} V, driving {{ "%.4e"|format(load) }} F from a near-step input.
* The load is large against the devices' own capacitance, so the delay is the devices' current
* discharging (charging) C: the quantity the scaling model's r(V) is a ratio of.
.include {{ model_card }}
.option abstol={{ "%.3e"|format(abstol) }} reltol=1e-4
.temp {{ temperature }}

VDD vdd 0 {{ vdd }}
VIN in 0 PWL(0 0 {{ "%.4e"|format(t_edge) }} 0 {{ "%.4e"|format(t_edge + ramp) }} {{ vdd }} {{ "%.4e"|format(t_back) }} {{ vdd }} {{ "%.4e"|format(t_back + ramp) }} 0)
NN out in 0 0 {{ nmodel }} nfin={{ nfin_n }} l=20n
NP out in vdd vdd {{ pmodel }} nfin={{ nfin_p }} l=20n
CL out 0 {{ "%.6e"|format(load) }}

.control
tran {{ "%.4e"|format(tstep) }} {{ "%.6e"|format(tstop) }} 0 {{ "%.4e"|format(tstep) }}
meas tran tfall TRIG v(in) VAL={{ vdd / 2 }} RISE=1 TARG v(out) VAL={{ vdd / 2 }} FALL=1
meas tran trise TRIG v(in) VAL={{ vdd / 2 }} FALL=1 TARG v(out) VAL={{ vdd / 2 }} RISE=1
.endc
.end
