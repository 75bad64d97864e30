# lowvolt: map {{ design }} onto {{ liberty|join(", ") }}
{% for lib in liberty %}
read_liberty -lib {{ lib }}
{% endfor %}
read_verilog {{ design }}
synth -top {{ top }}
{% if full_adders %}
# Full adders from the gate-level XOR/majority structure of the named modules only, then our
# techmap onto FAx1 (inverted outputs: CON = !carry, SN = !sum). ABC never maps multi-output
# cells, so this is the only way FAx1 gets used.
extract_fa {{ full_adders|join(" ") }}
techmap -D FA_CELL={{ fa_cell }} -map {{ fa_map }}
# the techmap's output inverters are coarse cells; make them gates ABC maps
techmap
{% endif %}
flatten
opt
abc{% for lib in liberty %} -liberty {{ lib }}{% endfor +%}
opt_clean
stat
write_verilog -noattr -noexpr {{ out }}
