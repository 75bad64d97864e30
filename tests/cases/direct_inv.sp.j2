* Independent check of one table point: INVx2 at one slew and one load, a deck of its own with
* a fine fixed step cap, sharing nothing with lowvolt's deck templates but the kit netlist.
* The input edge is the Liberty's own normalized_driver_waveform row for this slew, read from
* the file's text by the test (times in ps from the edge's start, share of the swing).
.include {{ model_card }}
.option klu rshunt=1e12
.temp {{ temperature }}
{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VIN a 0 PWL(0 0 {% for t, x in edge %}{{ 20 + t }}p {{ x * vdd }} {% endfor %})
{{ instance }}
CL y 0 {{ load_ff }}f
.tran 0.02p {{ 20 + edge[-1][0] + 1500 }}p 0 0.02p
.meas tran cell_fall TRIG v(a) VAL={{ vdd / 2 }} RISE=1 TARG v(y) VAL={{ vdd / 2 }} FALL=1
.meas tran fall_transition TRIG v(y) VAL={{ 0.9 * vdd }} FALL=1 TARG v(y) VAL={{ 0.1 * vdd }} FALL=1
.end
