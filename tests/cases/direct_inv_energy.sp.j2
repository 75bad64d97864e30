* Independent check of one internal_power point: INVx2 with its input falling (output rising)
* at one slew and one load, a deck of its own with a fine fixed step and no shunts, sharing
* nothing with lowvolt's deck templates but the kit netlist. The input edge is the Liberty's
* own falling normalized_driver_waveform row for this slew (times in ps from the edge's start,
* share of the swing done), read from the file's text by the test.
.include {{ model_card }}
.option klu
.temp {{ temperature }}
{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VIN a 0 PWL(0 {{ vdd }} {% for t, x in edge %}{{ 20 + t }}p {{ (1 - x) * vdd }} {% endfor %})
{{ instance }}
CL y 0 {{ load_ff }}f
.tran 0.02p {{ 20 + edge[-1][0] + settle_ps }}p 0 0.02p
* charge from VDD (A*s; negative: drawn from the source) from the edge's start to the end
.meas tran q_vdd INTEG i(vdd) FROM=20p TO={{ 20 + edge[-1][0] + settle_ps }}p
.meas tran v_end FIND v(y) AT={{ 20 + edge[-1][0] + settle_ps }}p
.end
