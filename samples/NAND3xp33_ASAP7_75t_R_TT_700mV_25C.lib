library (lowvolt_asap7_RVT_TT_700mV_25C__NAND3xp33_ASAP7_75t_R) {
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
  cell (NAND3xp33_ASAP7_75t_R) {
    /* characterised by lowvolt from the kit's pex netlist, TT_700mV_25C */
    area : 0.0729;
    cell_leakage_power : 32.4074;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 75.0733;
      when : "(A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.0577;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.7571;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 20.6335;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.4383;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 21.5661;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 22.0324;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 19.7009;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.399774;
      rise_capacitance : 0.348924;
      fall_capacitance : 0.399774;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.376523;
      rise_capacitance : 0.376523;
      fall_capacitance : 0.375971;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.423426;
      rise_capacitance : 0.423426;
      fall_capacitance : 0.390134;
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
            "7.65779, 9.98751, 14.4879, 23.3123, 40.7823, 75.5005, 144.677", \
            "9.1183, 11.4652, 16.0084, 24.8852, 42.4141, 77.2047, 146.467", \
            "12.1651, 14.5293, 19.091, 28.0213, 45.6276, 80.5305, 149.926", \
            "16.732, 20.1208, 25.3851, 34.3477, 52.026, 87.0701, 156.689", \
            "23.0846, 28.0273, 35.6644, 46.9449, 64.8627, 100.023, 169.925", \
            "31.7283, 38.894, 50.0583, 66.4946, 89.9346, 125.892, 196.01", \
            "43.4984, 53.6468, 69.7307, 93.7528, 128, 175.857, 247.95" \
          );
        }
        cell_fall (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.74831, 12.993, 19.329, 31.8469, 56.7648, 106.523, 205.975", \
            "10.9063, 14.1845, 20.5741, 33.1446, 58.1016, 107.888, 207.379", \
            "13.4904, 16.7528, 23.1681, 35.793, 60.8041, 110.632, 210.155", \
            "17.7343, 21.8645, 28.5664, 41.2002, 66.2576, 116.134, 215.697", \
            "23.3789, 29.0954, 38.2096, 52.2547, 77.2983, 127.198, 226.797", \
            "30.6715, 38.5965, 51.2979, 70.686, 99.6453, 149.51, 249.084", \
            "39.8672, 50.742, 68.2912, 95.3368, 135.499, 194.352, 293.939" \
          );
        }
        rise_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.5862, 14.3589, 23.9079, 43.0076, 81.2088, 157.613, 310.42", \
            "9.7768, 14.3802, 23.908, 43.0077, 81.2091, 157.612, 310.42", \
            "11.4687, 15.611, 24.478, 43.0608, 81.2083, 157.612, 310.42", \
            "16.4154, 19.8784, 27.7332, 44.9808, 81.6382, 157.612, 310.421", \
            "24.2685, 29.2023, 37.0345, 52.3071, 86.2157, 158.91, 310.419", \
            "36.1162, 43.2608, 54.4152, 71.3459, 101.636, 168.835, 313.519", \
            "53.929, 64.327, 80.489, 104.482, 139.713, 200.402, 334.148" \
          );
        }
        fall_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.472, 20.9812, 34.0001, 60.043, 112.133, 216.315, 424.681", \
            "14.5174, 20.964, 33.9986, 60.043, 112.133, 216.316, 424.682", \
            "16.0115, 21.9196, 34.3119, 60.0376, 112.133, 216.316, 424.683", \
            "20.3603, 25.6819, 37.0748, 61.3524, 112.206, 216.316, 424.682", \
            "27.2411, 34.1054, 45.2059, 67.6206, 115.58, 216.695, 424.683", \
            "37.8565, 46.2716, 60.5644, 84.1921, 128.835, 224.126, 425.703", \
            "55.2276, 66.1804, 84.2969, 113.755, 162.013, 251.345, 441.254" \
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
            "8.52041, 10.7877, 15.2382, 24.0368, 41.5039, 76.2441, 145.48", \
            "10.0168, 12.3064, 16.7879, 25.6213, 43.1338, 77.9384, 147.256", \
            "13.1198, 15.4186, 19.9246, 28.7968, 46.3685, 81.2727, 150.718", \
            "18.3148, 21.3578, 26.281, 35.1865, 52.8139, 87.8397, 157.496", \
            "25.6167, 30.0349, 37.126, 47.9349, 65.7179, 100.843, 170.761", \
            "35.6596, 42.0723, 52.4242, 68.1238, 91.001, 126.778, 196.894", \
            "49.4751, 58.5745, 73.4809, 96.3884, 129.76, 176.985, 248.896" \
          );
        }
        cell_fall (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7139, 13.8918, 20.1732, 32.6546, 57.5513, 107.295, 206.75", \
            "11.8724, 15.0763, 21.3881, 33.8969, 58.8161, 108.586, 208.088", \
            "14.0759, 17.2917, 23.6307, 36.1776, 61.129, 110.92, 210.429", \
            "17.6247, 21.4206, 28.1098, 40.6924, 65.6881, 115.516, 215.049", \
            "22.7919, 27.7326, 35.9214, 49.7497, 74.827, 124.705, 224.277", \
            "29.2662, 36.2775, 47.4607, 64.8651, 92.9494, 143.127, 242.752", \
            "36.9691, 46.8396, 62.6166, 86.678, 122.754, 179.451, 279.765" \
          );
        }
        rise_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0071, 15.7907, 25.3696, 44.5341, 82.8593, 159.492, 312.729", \
            "11.186, 15.84, 25.3707, 44.5345, 82.8594, 159.492, 312.728", \
            "12.6944, 16.9779, 25.9578, 44.6174, 82.8586, 159.491, 312.728", \
            "17.2684, 20.9955, 29.0946, 46.5249, 83.3229, 159.491, 312.726", \
            "25.4891, 30.2665, 38.0694, 53.7079, 87.8866, 160.825, 312.728", \
            "37.819, 44.6401, 55.588, 72.3787, 103.136, 170.736, 315.87", \
            "56.225, 66.18, 81.958, 105.74, 140.857, 202.078, 336.478" \
          );
        }
        fall_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4806, 20.9832, 33.9999, 60.0427, 112.132, 216.315, 424.683", \
            "14.5187, 20.9937, 34.0011, 60.0422, 112.132, 216.316, 424.683", \
            "15.4282, 21.644, 34.3006, 60.0505, 112.133, 216.315, 424.683", \
            "18.3665, 24.0551, 36.105, 61.0891, 112.308, 216.315, 424.683", \
            "24.2157, 30.589, 42.0101, 65.3982, 114.733, 216.831, 424.681", \
            "34.5921, 41.8247, 54.8704, 78.2998, 124.278, 222.111, 425.828", \
            "52.7036, 61.5366, 77.0141, 103.605, 150.79, 242.184, 436.907" \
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
            "9.24607, 11.5487, 16.0416, 24.8823, 42.3834, 77.1465, 146.395", \
            "10.7764, 13.0948, 17.607, 26.4695, 44.007, 78.8288, 148.156", \
            "13.9206, 16.25, 20.7827, 29.6714, 47.2547, 82.1675, 151.617", \
            "19.5955, 22.443, 27.19, 36.1085, 53.733, 88.7543, 158.408", \
            "27.707, 31.7999, 38.5177, 48.9688, 66.6896, 101.793, 171.696", \
            "38.9629, 44.8866, 54.6476, 69.7615, 92.1536, 127.786, 197.866", \
            "54.5987, 62.9678, 76.9964, 99.0102, 131.576, 178.222, 249.923" \
          );
        }
        cell_fall (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1663, 14.3444, 20.6234, 33.1028, 58.0018, 107.765, 207.224", \
            "12.2467, 15.4486, 21.7586, 34.2667, 59.1857, 108.958, 208.453", \
            "14.1352, 17.3459, 23.6814, 36.2247, 61.175, 110.966, 210.482", \
            "17.0253, 20.5877, 27.1885, 39.7591, 64.7477, 114.572, 214.106", \
            "21.339, 25.5687, 33.0604, 46.5437, 71.6602, 121.524, 221.09", \
            "26.8864, 32.667, 42.1362, 57.8384, 85.1401, 135.398, 234.995", \
            "32.69, 41.1508, 54.5186, 75.0158, 107.391, 162.398, 262.891" \
          );
        }
        rise_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5311, 17.2838, 26.8201, 45.9492, 84.2598, 160.898, 314.158", \
            "12.6762, 17.3257, 26.8238, 45.9502, 84.2599, 160.899, 314.158", \
            "14.0374, 18.3745, 27.3837, 46.0426, 84.261, 160.899, 314.157", \
            "18.2967, 22.1673, 30.3915, 47.9046, 84.7307, 160.9, 314.156", \
            "26.7267, 31.3583, 39.1126, 54.9368, 89.2401, 162.238, 314.157", \
            "39.505, 46.0727, 56.7236, 73.3159, 104.328, 172.092, 317.304", \
            "58.499, 68.027, 83.361, 106.786, 141.764, 203.277, 337.836" \
          );
        }
        fall_transition (delay_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4805, 20.9834, 34.0002, 60.0424, 112.133, 216.316, 424.683", \
            "14.4969, 20.9879, 34.0008, 60.0427, 112.133, 216.315, 424.684", \
            "15.0159, 21.361, 34.1739, 60.0478, 112.133, 216.316, 424.683", \
            "16.8517, 22.8381, 35.3112, 60.7572, 112.295, 216.316, 424.683", \
            "21.0291, 27.3022, 39.267, 63.5904, 114.022, 216.822, 424.683", \
            "29.7399, 36.382, 48.9424, 72.8869, 120.579, 220.68, 425.861", \
            "46.818, 54.2999, 67.9914, 92.9498, 140.312, 234.853, 434.074" \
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
            "0.275093, 0.28126, 0.286725, 0.290236, 0.289621, 0.278394, 0.243964", \
            "0.266551, 0.273809, 0.281474, 0.287477, 0.28962, 0.281802, 0.251033", \
            "0.257963, 0.264531, 0.273191, 0.281735, 0.287427, 0.284852, 0.260691", \
            "0.253967, 0.257653, 0.264408, 0.273582, 0.282207, 0.285995, 0.272236", \
            "0.260097, 0.259982, 0.261809, 0.267175, 0.275464, 0.283179, 0.282027", \
            "0.28427, 0.280243, 0.275812, 0.273078, 0.274444, 0.279898, 0.285088", \
            "0.343251, 0.334909, 0.323305, 0.30963, 0.297213, 0.290053, 0.289181" \
          );
        }
        fall_power (power_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0336587, -0.0299678, -0.0267673, -0.0245294, -0.0231853, -0.0223475, -0.0218172", \
            "-0.0403215, -0.0356004, -0.0308158, -0.0270539, -0.0246064, -0.0231975, -0.0222735", \
            "-0.0466853, -0.042217, -0.0365498, -0.0311297, -0.0271041, -0.0246116, -0.0231767", \
            "-0.0492333, -0.0467251, -0.0422645, -0.0364227, -0.0309176, -0.0269286, -0.0244853", \
            "-0.0436005, -0.0440294, -0.0431569, -0.0399761, -0.0347194, -0.0300332, -0.0264349", \
            "-0.0221314, -0.0263008, -0.0307306, -0.0338873, -0.0340441, -0.0311597, -0.0280247", \
            "0.0322393, 0.0229314, 0.0107876, -0.00249073, -0.0141799, -0.0214526, -0.0239641" \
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
            "0.325663, 0.328104, 0.330525, 0.332244, 0.330907, 0.319632, 0.285546", \
            "0.319559, 0.3231, 0.326982, 0.330261, 0.330976, 0.322718, 0.292054", \
            "0.313195, 0.316939, 0.321827, 0.326773, 0.330064, 0.32637, 0.301922", \
            "0.310614, 0.312828, 0.316825, 0.32224, 0.327497, 0.329137, 0.314447", \
            "0.317423, 0.316925, 0.31746, 0.320102, 0.324695, 0.329177, 0.326058", \
            "0.342174, 0.338376, 0.333688, 0.329702, 0.328317, 0.330062, 0.33213", \
            "0.402317, 0.394652, 0.383317, 0.369237, 0.355314, 0.345173, 0.340493" \
          );
        }
        fall_power (power_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0279231, -0.0260884, -0.0244693, -0.0233111, -0.0226027, -0.0221031, -0.0217739", \
            "-0.0318255, -0.0292703, -0.0267172, -0.02471, -0.0233902, -0.0226223, -0.0220386", \
            "-0.0362375, -0.03348, -0.0301654, -0.0270923, -0.0248363, -0.0234471, -0.0226351", \
            "-0.0394553, -0.0373612, -0.034223, -0.0305137, -0.0271984, -0.0248525, -0.0234291", \
            "-0.0384697, -0.0377141, -0.036113, -0.0333642, -0.0296666, -0.0268074, -0.0246311", \
            "-0.0252712, -0.0271683, -0.0289188, -0.0298374, -0.0292329, -0.0271293, -0.0253541", \
            "0.0213712, 0.0137721, 0.00443966, -0.0050991, -0.0132086, -0.0185001, -0.0209526" \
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
            "0.377488, 0.378728, 0.38019, 0.381496, 0.380264, 0.369493, 0.336155", \
            "0.373598, 0.375472, 0.37771, 0.379877, 0.380207, 0.372117, 0.341964", \
            "0.369935, 0.372061, 0.374894, 0.377971, 0.380149, 0.376126, 0.351972", \
            "0.369489, 0.370719, 0.372979, 0.376167, 0.379486, 0.380062, 0.365197", \
            "0.377536, 0.376772, 0.376434, 0.377348, 0.379638, 0.38216, 0.378138", \
            "0.403287, 0.399574, 0.394728, 0.389944, 0.386781, 0.386152, 0.38624", \
            "0.465336, 0.457876, 0.446562, 0.432118, 0.417173, 0.405051, 0.397823" \
          );
        }
        fall_power (power_template_7x7_2760a194) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0277747, -0.0259867, -0.0244072, -0.023276, -0.0225777, -0.0220806, -0.0217451", \
            "-0.0315953, -0.0291004, -0.026607, -0.0246475, -0.0233551, -0.0226019, -0.0220277", \
            "-0.0359535, -0.0332448, -0.0299947, -0.0269833, -0.0247743, -0.0234189, -0.0226178", \
            "-0.0394023, -0.0372686, -0.0341144, -0.0304192, -0.0271328, -0.0248135, -0.0234075", \
            "-0.0396319, -0.0385612, -0.0366488, -0.0336398, -0.0297826, -0.0268476, -0.0246458", \
            "-0.029731, -0.0307279, -0.0314402, -0.0313745, -0.0300075, -0.0274484, -0.0254588", \
            "0.0113835, 0.00547394, -0.00180528, -0.00922979, -0.0154044, -0.019349, -0.0210932" \
          );
        }
      }
    }
  }
}
