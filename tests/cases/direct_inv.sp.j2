* Independent check of one table point: INVx2 at one slew and one load, written by hand with
* a fine fixed step cap, sharing nothing with lowvolt's deck templates but the kit netlist.
.include {{ model_card }}
.option klu rshunt=1e12
.temp {{ temperature }}
{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
* 10-90 % of {{ slew_ps }} ps is a 0-100 % ramp of {{ slew_ps / 0.8 }} ps
VIN a 0 PWL(0 0 20p 0 {{ 20 + slew_ps / 0.8 }}p {{ vdd }})
{{ instance }}
CL y 0 {{ load_ff }}f
.tran 0.02p {{ 20 + slew_ps / 0.8 + 1500 }}p 0 0.02p
.meas tran cell_fall TRIG v(a) VAL={{ vdd / 2 }} RISE=1 TARG v(y) VAL={{ vdd / 2 }} FALL=1
.meas tran fall_transition TRIG v(y) VAL={{ 0.9 * vdd }} FALL=1 TARG v(y) VAL={{ 0.1 * vdd }} FALL=1
.end
