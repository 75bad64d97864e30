// lowvolt flow: the FO4 chain the clock period is measured on. Each stage is {{ cell }}
// driving the next stage and {{ fanout - 1 }} more {{ cell }} inputs.
module {{ top }} (in);
  input in;
{% for k in range(stages + 1) %}
  wire n{{ k + 1 }};
{% endfor %}
{% for k in range(stages) %}
  {{ cell }} u{{ k }} (.{{ pin_in }}({% if k == 0 %}in{% else %}n{{ k }}{% endif %}), .{{ pin_out }}(n{{ k + 1 }}));
{% for j in range(fanout - 1) %}
  {{ cell }} x{{ k }}_{{ j }} (.{{ pin_in }}(n{{ k + 1 }}), .{{ pin_out }}());
{% endfor %}
{% endfor %}
{% for j in range(fanout) %}
  {{ cell }} tail{{ j }} (.{{ pin_in }}(n{{ stages }}), .{{ pin_out }}());
{% endfor %}
endmodule
