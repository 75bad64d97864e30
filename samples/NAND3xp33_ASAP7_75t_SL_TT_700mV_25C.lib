library (lowvolt_asap7_SLVT_TT_700mV_25C__NAND3xp33_ASAP7_75t_SL) {
  comment : "lowvolt_datasheet; netlist=pex; grid: index_1 and index_2: the shipped cell's own grids";
  delay_model : table_lookup;
  date : "2026-12-16";
  revision : "lowvolt 0.1";
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 1;
  default_input_pin_cap : 1;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_7x7_2760a194) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (power_template_7x7_2760a194) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  cell (NAND3xp33_ASAP7_75t_SL) {
    /* characterised by lowvolt from the kit's pex netlist, TT_700mV_25C */
    area : 0.0729;
    cell_leakage_power : 2557.7;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 8060.47;
      when : "(A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2801.96;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2827.9;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1071.89;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2882.04;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1075.04;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1075.97;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 666.334;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.468001;
      rise_capacitance : 0.406087;
      fall_capacitance : 0.468001;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.436129;
      rise_capacitance : 0.42308;
      fall_capacitance : 0.436129;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.476519;
      rise_capacitance : 0.476519;
      fall_capacitance : 0.448411;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!A + !B + !C";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "5.54433, 7.22344, 10.4929, 16.9056, 29.6035, 54.8891, 105.364", \
            "6.62, 8.25977, 11.5095, 17.9253, 30.6391, 55.9475, 106.45", \
            "8.18359, 10.2504, 13.702, 20.0642, 32.7557, 58.0673, 108.593", \
            "10.4169, 13.0079, 17.3793, 24.5763, 37.1638, 62.3981, 112.897", \
            "13.5925, 16.9615, 22.5532, 31.614, 46.2311, 71.3593, 121.671", \
            "17.9946, 22.4671, 29.8245, 41.5606, 60.0702, 89.5423, 139.75", \
            "24.0607, 30.0396, 39.8621, 55.3943, 79.5248, 116.976, 176.165" \
          );
        }
        cell_fall (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.46243, 8.63454, 12.8784, 21.2405, 37.8524, 70.9963, 137.234", \
            "7.29577, 9.43185, 13.6591, 22.024, 38.6475, 71.8051, 138.055", \
            "8.53863, 11.1006, 15.4415, 23.7418, 40.3257, 73.4651, 139.713", \
            "10.2656, 13.3022, 18.5642, 27.4811, 43.9214, 76.932, 143.099", \
            "12.5247, 16.3259, 22.7785, 33.5594, 51.56, 84.2849, 150.144", \
            "15.1322, 20.0191, 28.2266, 41.6662, 63.5673, 99.6797, 165.012", \
            "17.6692, 24.0399, 34.6545, 51.8733, 79.3954, 123.587, 195.901" \
          );
        }
        rise_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.3119, 10.8621, 18.0637, 32.4695, 61.2838, 118.914, 234.174", \
            "8.1591, 11.4636, 18.3333, 32.4703, 61.284, 118.914, 234.173", \
            "10.6971, 13.584, 19.9415, 33.4428, 61.4817, 118.914, 234.174", \
            "15.6333, 18.9719, 24.7628, 37.1191, 63.7574, 119.529, 234.172", \
            "24.6921, 28.5203, 35.3265, 47.3274, 71.6499, 124.471, 235.64", \
            "41.3529, 46.2233, 54.3779, 68.212, 92.534, 140.819, 245.954", \
            "72.385, 78.504, 89.047, 106.165, 134.15, 182.936, 279.226" \
          );
        }
        fall_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2335, 16.0511, 25.7541, 45.1433, 83.924, 161.493, 316.635", \
            "12.191, 16.6742, 25.9683, 45.1355, 83.9241, 161.493, 316.637", \
            "14.7256, 18.8515, 27.6156, 45.9767, 83.9783, 161.494, 316.637", \
            "19.6378, 24.2994, 32.2357, 49.5697, 86.0103, 161.756, 316.636", \
            "27.7511, 32.6444, 42.0808, 58.9684, 93.5264, 166.099, 317.3", \
            "43.8573, 49.4414, 59.4066, 77.8569, 112.322, 181.449, 326.288", \
            "74.261, 80.7984, 92.7219, 113.201, 149.758, 218.949, 357.281" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.2077, 7.84883, 11.0753, 17.4568, 30.1464, 55.4537, 105.997", \
            "7.271, 8.8937, 12.1096, 18.4902, 31.1867, 56.51, 107.076", \
            "9.1519, 11.0464, 14.3342, 20.6619, 33.3266, 58.6415, 109.222", \
            "11.925, 14.2514, 18.3315, 25.2516, 37.7823, 63.0021, 113.544", \
            "16.157, 19.1014, 24.1912, 32.7723, 47.0087, 72.0316, 122.353", \
            "22.6575, 26.469, 33.024, 43.858, 61.5664, 90.4795, 140.532", \
            "32.8962, 37.9057, 46.4722, 60.5076, 83.0476, 119.102, 177.401" \
          );
        }
        cell_fall (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.06655, 9.21399, 13.4298, 21.7677, 38.3647, 71.5046, 137.751", \
            "7.52293, 9.65818, 13.8748, 22.2244, 38.835, 71.9851, 138.238", \
            "8.13963, 10.5581, 14.9229, 23.2221, 39.8049, 72.9406, 139.189", \
            "9.12965, 11.8638, 16.7279, 25.5346, 41.9679, 74.9871, 141.158", \
            "10.23, 13.5871, 19.3721, 29.2499, 46.7306, 79.5006, 145.373", \
            "10.7258, 14.9939, 22.2807, 34.366, 54.3774, 89.2171, 154.599", \
            "9.10519, 14.5996, 24.0127, 39.4564, 64.3049, 104.674, 174.251" \
          );
        }
        rise_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.9089, 12.4418, 19.6638, 34.1344, 63.0731, 120.94, 236.647", \
            "9.7155, 13.0611, 19.9757, 34.1684, 63.0744, 120.939, 236.65", \
            "12.193, 15.1801, 21.5943, 35.1572, 63.3048, 120.94, 236.648", \
            "17.5705, 20.7132, 26.4437, 38.8695, 65.6063, 121.587, 236.65", \
            "27.2827, 30.8502, 37.3694, 49.1234, 73.5422, 126.55, 238.146", \
            "45.279, 49.7461, 57.3254, 70.6756, 94.545, 142.947, 248.452", \
            "79.061, 84.673, 94.333, 110.241, 137.291, 185.316, 281.765" \
          );
        }
        fall_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3087, 16.1012, 25.7637, 45.1435, 83.9236, 161.494, 316.636", \
            "12.0398, 16.6383, 26.0389, 45.1619, 83.9243, 161.494, 316.637", \
            "14.1373, 18.3162, 27.2664, 45.9232, 84.0925, 161.493, 316.635", \
            "18.7859, 23.1839, 31.1065, 48.6318, 85.6315, 161.894, 316.635", \
            "27.6338, 31.7591, 40.1311, 56.7069, 91.44, 165.051, 317.426", \
            "44.5508, 49.172, 57.7813, 74.3711, 107.751, 177.067, 323.904", \
            "76.9904, 81.7947, 91.6321, 109.601, 142.923, 209.684, 348.252" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.75395, 8.42253, 11.6765, 18.0804, 30.7856, 56.1027, 106.65", \
            "7.82343, 9.47873, 12.7219, 19.1194, 31.8254, 57.1528, 107.72", \
            "9.93157, 11.7437, 14.9733, 21.3135, 33.9785, 59.2899, 109.868", \
            "13.1697, 15.3427, 19.2361, 25.9594, 38.4719, 63.6714, 114.2", \
            "18.4105, 21.0511, 25.7575, 33.9429, 47.8453, 72.763, 123.039", \
            "27.1086, 30.4112, 36.243, 46.2353, 63.1502, 91.4889, 141.326", \
            "42.0549, 46.265, 53.6551, 66.1666, 86.937, 121.43, 178.709" \
          );
        }
        cell_fall (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.32598, 9.47454, 13.6902, 22.0281, 38.6267, 71.771, 138.038", \
            "7.50883, 9.65001, 13.8728, 22.2271, 38.8409, 71.9941, 138.258", \
            "7.58531, 9.88102, 14.208, 22.5124, 39.1011, 72.2413, 138.494", \
            "7.58213, 10.096, 14.6879, 23.2837, 39.7408, 72.7481, 138.909", \
            "6.92308, 9.92349, 15.2078, 24.4992, 41.5145, 74.2389, 140.037", \
            "4.33952, 8.04096, 14.5026, 25.4792, 44.2624, 78.1192, 143.289", \
            "-3.06731, 1.63664, 9.8109, 23.4872, 46.026, 83.8726, 151.432" \
          );
        }
        rise_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.5974, 14.1006, 21.2648, 35.6935, 64.614, 122.484, 238.211", \
            "11.4146, 14.7368, 21.6089, 35.7539, 64.6166, 122.485, 238.213", \
            "13.8877, 16.8916, 23.2753, 36.7748, 64.8749, 122.486, 238.212", \
            "19.6005, 22.5443, 28.1869, 40.564, 67.22, 123.162, 238.212", \
            "30.0092, 33.3127, 39.5129, 50.9604, 75.2622, 128.168, 239.738", \
            "49.6392, 53.5839, 60.5712, 73.2788, 96.535, 144.703, 250.066", \
            "86.994, 91.812, 100.381, 114.869, 140.714, 187.626, 283.595" \
          );
        }
        fall_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2834, 16.092, 25.7621, 45.1435, 83.9245, 161.493, 316.637", \
            "11.7334, 16.4167, 25.9259, 45.156, 83.9245, 161.494, 316.637", \
            "13.2172, 17.5634, 26.7553, 45.681, 84.0723, 161.493, 316.637", \
            "17.1613, 21.348, 29.7064, 47.6532, 85.1966, 161.864, 316.637", \
            "26.2902, 29.9551, 37.7308, 54.3411, 89.6687, 164.286, 317.399", \
            "44.4056, 48.1413, 55.6071, 70.8554, 103.635, 173.797, 322.501", \
            "81.0207, 83.7031, 90.9644, 106.421, 137.027, 202.079, 342.01" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.288358, 0.294429, 0.300978, 0.306311, 0.309255, 0.308587, 0.301201", \
            "0.288472, 0.292701, 0.298466, 0.304254, 0.308382, 0.309043, 0.303155", \
            "0.304343, 0.303801, 0.304782, 0.307266, 0.309938, 0.310816, 0.306573", \
            "0.358947, 0.350464, 0.340755, 0.332119, 0.325733, 0.320927, 0.314599", \
            "0.493497, 0.475634, 0.450022, 0.419417, 0.389137, 0.363339, 0.342689", \
            "0.785597, 0.758685, 0.715256, 0.65362, 0.579598, 0.504567, 0.438978", \
            "1.38876, 1.35383, 1.29367, 1.19809, 1.06346, 0.901575, 0.736204" \
          );
        }
        fall_power (power_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0417008, -0.037689, -0.0335566, -0.0302572, -0.0281308, -0.0267661, -0.0262378", \
            "-0.041028, -0.0386693, -0.0353, -0.0318607, -0.0292117, -0.0275461, -0.0266934", \
            "-0.0245126, -0.0269484, -0.0283725, -0.0283752, -0.0276113, -0.0268543, -0.0263695", \
            "0.0285285, 0.0181185, 0.00605657, -0.00501105, -0.0132697, -0.0186672, -0.0219657", \
            "0.157943, 0.137094, 0.108351, 0.0751361, 0.0436131, 0.0176399, -0.00054888", \
            "0.442059, 0.40938, 0.359237, 0.291876, 0.21505, 0.141232, 0.0798241", \
            "1.03601, 0.991069, 0.917212, 0.806597, 0.660668, 0.495823, 0.336656" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.355879, 0.358577, 0.361574, 0.364186, 0.365602, 0.364298, 0.356749", \
            "0.356634, 0.358355, 0.360806, 0.363404, 0.365289, 0.364748, 0.358354", \
            "0.374222, 0.371988, 0.370147, 0.369161, 0.368743, 0.367566, 0.362193", \
            "0.433125, 0.423485, 0.411294, 0.398853, 0.388286, 0.380095, 0.371622", \
            "0.578305, 0.559388, 0.531127, 0.495745, 0.459277, 0.427594, 0.402658", \
            "0.894536, 0.86657, 0.820108, 0.751934, 0.667742, 0.581405, 0.506378", \
            "1.54885, 1.51281, 1.44944, 1.34621, 1.19653, 1.01312, 0.826026" \
          );
        }
        fall_power (power_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0368526, -0.0339025, -0.0310198, -0.0288013, -0.0274178, -0.0264889, -0.0262113", \
            "-0.0384527, -0.0360774, -0.0331396, -0.0304014, -0.0284025, -0.0271902, -0.0265895", \
            "-0.0256894, -0.0269503, -0.0275234, -0.0273195, -0.0268095, -0.0264109, -0.0261974", \
            "0.0262289, 0.0168925, 0.00617614, -0.00385405, -0.0118353, -0.0175326, -0.0212863", \
            "0.163998, 0.142749, 0.113619, 0.0803119, 0.0486647, 0.0219657, 0.00255941", \
            "0.472084, 0.43819, 0.385468, 0.31434, 0.233665, 0.156448, 0.0914958", \
            "1.11736, 1.07099, 0.993601, 0.876098, 0.719718, 0.543376, 0.373858" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.424084, 0.425413, 0.427059, 0.428797, 0.429984, 0.428979, 0.421935", \
            "0.426314, 0.426682, 0.427495, 0.428687, 0.429797, 0.42917, 0.42319", \
            "0.446395, 0.442932, 0.439286, 0.436328, 0.434414, 0.432527, 0.4271", \
            "0.51102, 0.499973, 0.485481, 0.470088, 0.456731, 0.446675, 0.43737", \
            "0.67096, 0.64977, 0.61778, 0.577116, 0.534821, 0.498397, 0.470579", \
            "1.02247, 0.990939, 0.938175, 0.860311, 0.763742, 0.665218, 0.581234", \
            "1.75332, 1.71252, 1.6402, 1.52156, 1.34903, 1.13811, 0.9256" \
          );
        }
        fall_power (power_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0368386, -0.0338615, -0.0309767, -0.0287692, -0.0273877, -0.0264795, -0.0261788", \
            "-0.0397288, -0.0370006, -0.0337257, -0.0307347, -0.0285775, -0.0272773, -0.0266459", \
            "-0.029309, -0.0297054, -0.0293566, -0.0283818, -0.0273633, -0.0266818, -0.0263371", \
            "0.0224034, 0.0142169, 0.0048029, -0.00408045, -0.0113868, -0.0169208, -0.0207925", \
            "0.171388, 0.150322, 0.121384, 0.0881205, 0.0561191, 0.028364, 0.00730613", \
            "0.515792, 0.480626, 0.425545, 0.350777, 0.265445, 0.18302, 0.112159", \
            "1.24009, 1.19216, 1.11114, 0.986452, 0.81835, 0.626906, 0.441295" \
          );
        }
      }
    }
  }
}
