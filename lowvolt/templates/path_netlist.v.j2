// lowvolt timing path: {{ title }}
module {{ top }} (in, out{% for s in side_ports %}, {{ s.port }}{% endfor %});
  input in;
  output out;
{% for s in side_ports %}
  input {{ s.port }};
{% endfor %}
{% for net in nets[1:-1] %}
  wire {{ net }};
{% endfor %}
{% for u in instances %}
  {{ u.cell }} {{ u.name }} ({{ u.pins|join(", ") }});
{% endfor %}
endmodule
