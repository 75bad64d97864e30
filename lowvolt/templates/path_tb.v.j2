// lowvolt Icarus playback of {{ title }}: one rising and one falling input edge, every net's
// edges printed in ps. The SDF is annotated onto the cell models' specify paths.
`timescale 1ps/1fs
module {{ top }}_tb;
  reg in = 0;
  wire out;
{% for net in nets[1:-1] %}
  wire {{ net }} = dut.{{ net }};
{% endfor %}
  {{ top }} dut (.in(in), .out(out){% for s in side_ports %}, .{{ s.port }}(1'b{{ s.value }}){% endfor %});
  initial begin
    $sdf_annotate("{{ sdf }}", dut);
    #{{ gap }} in = 1;
    $display("edge in 1 %.6f", $realtime);
    #{{ gap }} in = 0;
    $display("edge in 0 %.6f", $realtime);
    #{{ gap }} $finish;
  end
{% for net in nets[1:] %}
  always @({{ net }}) if ($realtime > 0) $display("edge {{ net }} %b %.6f", {{ net }}, $realtime);
{% endfor %}
endmodule
