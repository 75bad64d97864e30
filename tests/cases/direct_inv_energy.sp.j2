* Independent check of one internal_power point: INVx2 with its input falling (output rising)
* at one slew and one load, written by hand with a fine fixed step and no shunts, sharing
* nothing with lowvolt's deck templates but the kit netlist.
.include {{ model_card }}
.option klu
.temp {{ temperature }}
{{ netlist }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
* 10-90 % of {{ slew_ps }} ps is a 0-100 % ramp of {{ slew_ps / 0.8 }} ps
VIN a 0 PWL(0 {{ vdd }} 20p {{ vdd }} {{ 20 + slew_ps / 0.8 }}p 0)
{{ instance }}
CL y 0 {{ load_ff }}f
.tran 0.02p {{ 20 + slew_ps / 0.8 + settle_ps }}p 0 0.02p
* charge from VDD (A*s; negative: drawn from the source) from the ramp's start to the end
.meas tran q_vdd INTEG i(vdd) FROM=20p TO={{ 20 + slew_ps / 0.8 + settle_ps }}p
.meas tran v_end FIND v(y) AT={{ 20 + slew_ps / 0.8 + settle_ps }}p
.end
