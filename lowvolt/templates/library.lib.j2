{% macro table(kind, template, c, values) %}
        {{ kind }} ({{ template }}) {
          index_1 ("{{ c.index_1|nums }}");
          index_2 ("{{ c.index_2|nums }}");
          values ( \
{% for row in values %}
            "{{ row|nums }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endmacro %}
library ({{ name }}) {
  comment : "{{ comment }}";
{% if notes %}
  /*
{% for line in notes %}
   * {{ line }}
{% endfor %}
   */
{% endif %}
  delay_model : table_lookup;
  date : "{{ date }}";
  revision : "{{ revision }}";
  capacitive_load_unit ({{ h.capacitive_load_unit[0]|num }},{{ h.capacitive_load_unit[1] }});
  current_unit : "{{ h.current_unit }}";
  leakage_power_unit : "{{ h.leakage_power_unit }}";
  pulling_resistance_unit : "{{ h.pulling_resistance_unit }}";
  time_unit : "{{ h.time_unit }}";
  voltage_unit : "{{ h.voltage_unit }}";
  voltage_map (VDD, {{ corner.vdd|num }});
  voltage_map (VSS, 0);
  default_fanout_load : 1;
  default_max_transition : {{ default_max_transition|num }};
  default_output_pin_cap : 0;
  default_inout_pin_cap : 1;
  default_input_pin_cap : 1;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  input_threshold_pct_fall : {{ h.input_threshold_pct_fall|num }};
  input_threshold_pct_rise : {{ h.input_threshold_pct_rise|num }};
  output_threshold_pct_fall : {{ h.output_threshold_pct_fall|num }};
  output_threshold_pct_rise : {{ h.output_threshold_pct_rise|num }};
  slew_derate_from_library : {{ h.slew_derate_from_library|num }};
  slew_lower_threshold_pct_fall : {{ h.slew_lower_threshold_pct_fall|num }};
  slew_lower_threshold_pct_rise : {{ h.slew_lower_threshold_pct_rise|num }};
  slew_upper_threshold_pct_fall : {{ h.slew_upper_threshold_pct_fall|num }};
  slew_upper_threshold_pct_rise : {{ h.slew_upper_threshold_pct_rise|num }};
  nom_process : {{ h.nom_process|num }};
  nom_temperature : {{ corner.temperature|num }};
  nom_voltage : {{ corner.vdd|num }};
  operating_conditions ({{ corner.operating_conditions }}) {
    process : {{ h.nom_process|num }};
    temperature : {{ corner.temperature|num }};
    voltage : {{ corner.vdd|num }};
  }
  default_operating_conditions : {{ corner.operating_conditions }};
{% for t in templates %}
  lu_table_template ({{ t.name }}) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{{ t.index_1|nums }}");
    index_2 ("{{ t.index_2|nums }}");
  }
{% endfor %}
{% for t in power_templates %}
  power_lut_template ({{ t.name }}) {
    variable_1 : {{ h.power_variables[0] }};
    variable_2 : {{ h.power_variables[1] }};
    index_1 ("{{ t.index_1|nums }}");
    index_2 ("{{ t.index_2|nums }}");
  }
{% endfor %}
{% if driver %}
  /* {{ driver.note }} */
  lu_table_template ({{ driver.template }}) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("{{ driver.index_1|nums }}");
    index_2 ("{{ driver.index_2|nums }}");
  }
{% for w in driver.waveforms %}
  normalized_driver_waveform ({{ driver.template }}) {
    driver_waveform_name : "{{ w.name }}";
    index_1 ("{{ driver.index_1|nums }}");
    index_2 ("{{ driver.index_2|nums }}");
    values ( \
{% for row in w.rows %}
      "{{ row|nums }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
    );
  }
{% endfor %}
{% endif %}
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : {{ corner.vdd|num }};
    vimin : 0;
    vimax : {{ corner.vdd|num }};
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : {{ corner.vdd|num }};
    vomin : 0;
    vomax : {{ corner.vdd|num }};
  }
{% for c in cells %}
  cell ({{ c.name }}) {
    /* {{ c.note }} */
    area : {{ c.area|num }};
{% if c.cell_leakage is not none %}
    cell_leakage_power : {{ c.cell_leakage|num }};
{% endif %}
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
{% for l in c.leakage %}
    leakage_power () {
      value : {{ l.value|num }};
{% if l.when %}
      when : "{{ l.when }}";
{% endif %}
      related_pg_pin : VDD;
    }
{% endfor %}
{% for p in c.input_pins %}
    pin ({{ p.name }}) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
{% if driver %}
      driver_waveform_rise : "{{ driver.waveforms[0].name }}";
      driver_waveform_fall : "{{ driver.waveforms[1].name }}";
{% endif %}
      capacitance : {{ p.capacitance|num }};
      rise_capacitance : {{ p.rise_capacitance|num }};
      fall_capacitance : {{ p.fall_capacitance|num }};
      max_transition : {{ p.max_transition|num }};
    }
{% endfor %}
{% for p in c.output_pins %}
    pin ({{ p.name }}) {
      direction : output;
      function : "{{ p.function }}";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
{% if p.max_capacitance is not none %}
      max_capacitance : {{ p.max_capacitance|num }};
{% endif %}
{% for t in p.timing %}
      timing () {
        related_pin : "{{ t.related_pin }}";
        timing_sense : {{ t.timing_sense }};
        timing_type : combinational;
{% if t.when %}
        when : "{{ t.when }}";
        sdf_cond : "{{ t.sdf_cond }}";
{% endif %}
{% for kind, values in t.tables %}
{{ table(kind, p.template, c, values) }}{% endfor %}
      }
{% endfor %}
{% for g in p.power %}
      internal_power () {
        related_pin : "{{ g.related_pin }}";
{% if g.when %}
        when : "{{ g.when }}";
{% endif %}
        related_pg_pin : VDD;
{% for kind, values in g.tables %}
{{ table(kind, p.power_template, c, values) }}{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
{% endfor %}
}
