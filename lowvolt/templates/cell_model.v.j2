// {{ name }}: behavioural model with a specify block, written by lowvolt from {{ source }}.
// Path delays are zero here; SDF annotation ($sdf_annotate) puts the real ones in.
`timescale 1ps/1fs
`celldefine
module {{ name }} ({{ ports|join(", ") }});
{% for p in outputs %}
  output {{ p }};
{% endfor %}
{% for p in inputs %}
  input {{ p }};
{% endfor %}
{% for p, expr in functions %}
  assign {{ p }} = {{ expr }};
{% endfor %}
  specify
{% for path in paths %}
    {{ ("if (" ~ path.cond ~ ") ") if path.cond else "" }}({{ path.related_pin }} => {{ path.pin }}) = (0, 0);
{% endfor %}
  endspecify
endmodule
`endcelldefine
