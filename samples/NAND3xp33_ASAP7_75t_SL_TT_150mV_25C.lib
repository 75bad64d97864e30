library (lowvolt_asap7_SLVT_TT_150mV_25C__NAND3xp33_ASAP7_75t_SL) {
  comment : "lowvolt_datasheet; netlist=pex; grid: index_1 chosen by lowvolt from measurement at this corner: 7 points spaced as the kit's, from the fastest output transition of the library's cells (1071, XNOR2xp5_ASAP7_75t_SL A_Y_B1 rise_transition at 0.36) to the slowest (3.452e+04, FAx1_ASAP7_75t_SL CI_SN_A0B0 rise_transition at 46.08), input slew 1.14e+04; index_2: the kit cell's own loads; both then refined per cell where a midpoint missed linear interpolation by more than 2.5% (see each cell's comment)";
  delay_model : table_lookup;
  date : "2026-12-16";
  revision : "lowvolt 0.1";
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.15);
  voltage_map (VSS, 0);
  default_fanout_load : 1;
  default_max_transition : 34500;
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
  nom_voltage : 0.15;
  operating_conditions (PVT_0P15V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.15;
  }
  default_operating_conditions : PVT_0P15V_25C;
  lu_table_template (delay_template_7x7_749bb084) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (power_template_7x7_749bb084) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.15;
    vimin : 0;
    vimax : 0.15;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.15;
    vomin : 0;
    vomax : 0.15;
  }
  cell (NAND3xp33_ASAP7_75t_SL) {
    /* characterised by lowvolt from the kit's pex netlist, TT_150mV_25C; grid refined where a midpoint missed linear interpolation by more than 2.5% (a delay: of at least its step-input delay): 0 slew(s) added, 0 load(s) added */
    area : 0.0729;
    cell_leakage_power : 335.484;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 849.851;
      when : "(A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 379.281;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 382.966;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 185.72;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 389.788;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 186.651;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 186.61;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 123.008;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.40484;
      rise_capacitance : 0.381577;
      fall_capacitance : 0.40484;
      max_transition : 34500;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.354753;
      rise_capacitance : 0.345655;
      fall_capacitance : 0.354753;
      max_transition : 34500;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.36393;
      rise_capacitance : 0.363389;
      fall_capacitance : 0.36393;
      max_transition : 34500;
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
        cell_rise (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "551.877, 640.328, 774.422, 1038.3, 1565.3, 2617.7, 4720.23", \
            "747.606, 888.483, 1086.79, 1359.33, 1883.5, 2934.51, 5037.03", \
            "984.853, 1196.77, 1506.63, 1916.27, 2459.07, 3504.44, 5604.05", \
            "1268.98, 1570.05, 2027.58, 2661.41, 3463.64, 4530.25, 6619.66", \
            "1610.28, 2016.61, 2656.5, 3585.11, 4821.2, 6337.35, 8432.74", \
            "2041.54, 2574.59, 3432.82, 4733.92, 6557.85, 8922.61, 11763.1", \
            "2576.05, 3253.8, 4370.74, 6103.75, 8647.2, 12131.4, 16550.2" \
          );
        }
        cell_fall (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "607.449, 741.098, 998.442, 1516.12, 2551.81, 4621.82, 8760", \
            "767.211, 947.375, 1230.47, 1738.93, 2768.11, 4834.42, 8970.77", \
            "955.973, 1201.02, 1583.94, 2157.94, 3169.8, 5223.56, 9352.29", \
            "1165.88, 1494.81, 2014.74, 2790.04, 3917.73, 5940.18, 10046.3", \
            "1384.52, 1815.75, 2508.29, 3557.45, 5074.82, 7259.3, 11310.6", \
            "1595.87, 2151.4, 3058.98, 4462.71, 6527.54, 9457.8, 13703.8", \
            "1747.57, 2449.55, 3610.25, 5438.14, 8188.72, 12159, 17729.2" \
          );
        }
        rise_transition (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "480.721, 556.715, 749.01, 1200.15, 2193.92, 4259.09, 8391.89", \
            "812.64, 881.29, 1015.14, 1383.6, 2275.45, 4261.09, 8392.01", \
            "1325.41, 1453.32, 1612.4, 1873.53, 2607.42, 4399.08, 8392.7", \
            "2098.46, 2318.28, 2608.73, 2942.48, 3474.46, 4967.75, 8601.19", \
            "3281.52, 3621.86, 4106.43, 4704.65, 5350.59, 6455.06, 9536.13", \
            "5199.89, 5686.24, 6433.46, 7432.72, 8608.09, 9813, 12135.5", \
            "8359.4, 8977.2, 10007.7, 11518.5, 13458.5, 15654.7, 17879.3" \
          );
        }
        fall_transition (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "678.614, 876.937, 1314.3, 2255.18, 4224.67, 8193.36, 16130.5", \
            "977.159, 1138.17, 1517.55, 2378.68, 4254.38, 8193.36, 16130.5", \
            "1457.93, 1666.46, 2002.36, 2750.56, 4472.82, 8237.48, 16130.5", \
            "2201.09, 2489.99, 2932.89, 3615.34, 5122.88, 8598.85, 16182.8", \
            "3342.84, 3744.42, 4362.11, 5261.85, 6624.86, 9698.89, 16748.5", \
            "5211.94, 5749.64, 6606.38, 7869.87, 9640.43, 12364.3, 18636.8", \
            "8312.79, 8944.15, 10081.5, 11818.1, 14289.6, 17682.9, 23151.6" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "566.22, 649.611, 782.497, 1045.89, 1572.33, 2624.32, 4726.62", \
            "774.804, 907.526, 1097.93, 1367.8, 1891.33, 2941.66, 5043.72", \
            "1029.66, 1230.57, 1528.6, 1928.41, 2467.95, 3512.33, 5611.26", \
            "1335.74, 1622.98, 2064.85, 2684.62, 3475.56, 4539.44, 6627.48", \
            "1702.88, 2093.72, 2713.56, 3623.23, 4843.57, 6348.61, 8441.85", \
            "2163.99, 2678.91, 3518.01, 4793.31, 6596.61, 8944.32, 11773.5", \
            "2737.52, 3395.45, 4486.26, 6194.26, 8709.54, 12169.3, 16571.2" \
          );
        }
        cell_fall (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "637.166, 768.984, 1027.65, 1545.68, 2581.17, 4650.9, 8788.98", \
            "802.042, 977.87, 1257.52, 1769.6, 2800.88, 4868.22, 9005.13", \
            "997.92, 1238.72, 1616.36, 2186.81, 3205.3, 5263.2, 9394.35", \
            "1219.83, 1544.64, 2058.91, 2827.8, 3953.4, 5986.67, 10099.6", \
            "1456.63, 1883.1, 2571.16, 3614.62, 5123.15, 7310.28, 11378.7", \
            "1694.14, 2245.72, 3148.81, 4549.92, 6609.04, 9527.34, 13785.7", \
            "1879.72, 2578.48, 3737.11, 5566.29, 8320.14, 12283.3, 17835.8" \
          );
        }
        rise_transition (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "505.352, 586.222, 782.11, 1233.95, 2225.83, 4291.09, 8424.55", \
            "838.25, 905.57, 1047.07, 1419.4, 2310.7, 4293.51, 8424.47", \
            "1361.08, 1484.43, 1640.19, 1908.48, 2645.38, 4435.36, 8425.46", \
            "2146.56, 2359.97, 2644.76, 2971.47, 3510.64, 5006.75, 8637.67", \
            "3337.47, 3669.87, 4147.19, 4742.35, 5379.98, 6493.39, 9575.43", \
            "5249.68, 5739, 6477.08, 7472.95, 8642.07, 9843.9, 12174.5", \
            "8362.1, 9001.8, 10045.8, 11555.6, 13498.8, 15686.3, 17910.1" \
          );
        }
        fall_transition (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "636.922, 846.418, 1296.69, 2249.34, 4224.68, 8193.38, 16130.4", \
            "921.141, 1088.18, 1480.23, 2356.51, 4246.95, 8193.38, 16130.5", \
            "1417.15, 1613.77, 1946.35, 2707.23, 4446.19, 8228.97, 16130.5", \
            "2176.45, 2445.1, 2870.47, 3546.21, 5068.8, 8565.69, 16173.4", \
            "3332.11, 3708.76, 4300.11, 5171.13, 6529.64, 9625.16, 16703.5", \
            "5193.01, 5704.72, 6536.62, 7756.18, 9495.17, 12218.9, 18526.5", \
            "8248.77, 8868.62, 9969.33, 11667.5, 14083, 17433.9, 22922.4" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "580.775, 660.425, 793.424, 1057.91, 1585.17, 2637.78, 4740.48", \
            "800.874, 927.767, 1111.98, 1380.08, 1904.48, 2955.35, 5057.71", \
            "1071.06, 1264.36, 1553.39, 1944.44, 2481.22, 3526.37, 5625.47", \
            "1395.58, 1673.34, 2104.27, 2711.76, 3492.2, 4553.31, 6642.1", \
            "1783.47, 2163.31, 2771.5, 3665.44, 4871.39, 6364.85, 8456.19", \
            "2270.39, 2773.61, 3595.62, 4854.73, 6640.96, 8971.46, 11788.5", \
            "2875.05, 3518.93, 4592.28, 6281.43, 8775.34, 12213.5, 16597.2" \
          );
        }
        cell_fall (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "664.97, 794.901, 1054.33, 1572.95, 2608.79, 4678.75, 8817.03", \
            "835.993, 1005.28, 1279.53, 1793.4, 2826.03, 4894.26, 9031.74", \
            "1032.83, 1267.2, 1636.78, 2201.3, 3222.64, 5282.8, 9415.42", \
            "1253.7, 1571.89, 2077.14, 2835.36, 3956.34, 5993.2, 10109.1", \
            "1491.03, 1910.75, 2588.36, 3617.06, 5110.43, 7294.91, 11367.4", \
            "1730.52, 2273.82, 3166.11, 4549.8, 6584.36, 9479.63, 13738.4", \
            "1918.4, 2606.66, 3755.37, 5563.49, 8287.4, 12208.3, 17727.9" \
          );
        }
        rise_transition (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "514.586, 600.693, 801.53, 1257.33, 2251.8, 4318.58, 8453", \
            "846.78, 913.44, 1061.93, 1440.83, 2336.32, 4321.04, 8453.04", \
            "1376.83, 1496.35, 1649.25, 1924.81, 2668.95, 4462.54, 8454.03", \
            "2173.14, 2379.96, 2659.17, 2984.29, 3529.25, 5033.08, 8665.95", \
            "3371.18, 3704.16, 4175.49, 4761.48, 5392.33, 6514.9, 9602.23", \
            "5293.3, 5777.07, 6516.04, 7494.95, 8658.87, 9856.8, 12196.7", \
            "8392.1, 9039.9, 10081.7, 11584.9, 13523.7, 15704.9, 17926.8" \
          );
        }
        fall_transition (delay_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "595.194, 815.611, 1278.88, 2244.06, 4224.66, 8193.37, 16130.6", \
            "846.792, 1026.25, 1435.98, 2331.89, 4239.77, 8193.33, 16130.6", \
            "1343.41, 1536.07, 1876.21, 2656.37, 4418.74, 8222.25, 16130.6", \
            "2125.73, 2382.12, 2794.99, 3471.87, 5013.84, 8537.79, 16168.8", \
            "3305.8, 3663.29, 4232.41, 5085.64, 6444.41, 9562.86, 16675.8", \
            "5191.69, 5679.55, 6478.4, 7666.63, 9381.14, 12109.7, 18450.7", \
            "8247.31, 8856.91, 9909.59, 11572.9, 13948.3, 17264.5, 22766.4" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.0106406, 0.0105198, 0.0103646, 0.0100657, 0.00939598, 0.00793294, 0.00485881", \
            "0.0113431, 0.010979, 0.0105261, 0.00997902, 0.00914576, 0.00760221, 0.00453858", \
            "0.0131738, 0.0124988, 0.0115759, 0.0104494, 0.00913901, 0.00725665, 0.00403087", \
            "0.0170678, 0.0160246, 0.014488, 0.0124729, 0.0100868, 0.0073502, 0.00349158", \
            "0.0246637, 0.0231997, 0.0209274, 0.0177257, 0.0137001, 0.00903062, 0.00365128", \
            "0.0392157, 0.0373048, 0.0341603, 0.0295024, 0.0231318, 0.0153007, 0.00644725", \
            "0.0655639, 0.063077, 0.0590495, 0.0527845, 0.043579, 0.0314465, 0.0167609" \
          );
        }
        fall_power (power_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.000947279, -0.000986749, -0.000981474, -0.000911199, -0.000778918, -0.000571506, -0.000213917", \
            "-5.05482e-05, -0.000271343, -0.000514828, -0.000700473, -0.000755723, -0.000657367, -0.000356417", \
            "0.0019966, 0.00153748, 0.000938222, 0.00028719, -0.000254906, -0.000521754, -0.000447807", \
            "0.00613351, 0.00538775, 0.00431936, 0.00298961, 0.00158299, 0.000431628, -0.000160917", \
            "0.0139747, 0.0129081, 0.0112741, 0.00903659, 0.00637039, 0.00362796, 0.00147019", \
            "0.0288216, 0.027405, 0.0251175, 0.0217516, 0.0173024, 0.0121649, 0.00702576", \
            "0.0554624, 0.0536775, 0.0507041, 0.0460745, 0.0394537, 0.0309878, 0.0214694" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.0122045, 0.012051, 0.0118308, 0.0114521, 0.0107143, 0.00920653, 0.00612465", \
            "0.0128746, 0.0125141, 0.0120374, 0.0114265, 0.0105181, 0.00891034, 0.00582258", \
            "0.0146325, 0.0139964, 0.0130929, 0.0119475, 0.010575, 0.00862323, 0.00534942", \
            "0.018412, 0.0174381, 0.0159654, 0.0139819, 0.0115775, 0.00877966, 0.00486292", \
            "0.0258403, 0.0244775, 0.0223144, 0.0192053, 0.0152192, 0.0105284, 0.00509123", \
            "0.0401079, 0.0383516, 0.0353615, 0.0308699, 0.0246254, 0.0168331, 0.00795563", \
            "0.0659674, 0.0637422, 0.0598809, 0.0539014, 0.044945, 0.0329762, 0.0183368" \
          );
        }
        fall_power (power_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.00093349, -0.000941936, -0.000917793, -0.00084938, -0.000727736, -0.000523458, -0.000150158", \
            "-0.000266174, -0.000429877, -0.000607013, -0.000734347, -0.000754165, -0.000632974, -0.000303268", \
            "0.00157696, 0.00116807, 0.000644165, 8.53906e-05, -0.000365048, -0.000560541, -0.000427317", \
            "0.00554853, 0.00483844, 0.00382921, 0.00258892, 0.00129742, 0.000269811, -0.000213416", \
            "0.0131984, 0.012161, 0.0105728, 0.00841176, 0.00585756, 0.00326496, 0.00127558", \
            "0.0277528, 0.0263687, 0.024112, 0.0208086, 0.0164679, 0.0114869, 0.00656162", \
            "0.0539161, 0.0521644, 0.0492113, 0.0446371, 0.0381117, 0.0298137, 0.0205366" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.0139401, 0.0137801, 0.0135381, 0.0131284, 0.0123614, 0.0108361, 0.00774941", \
            "0.0145684, 0.0142221, 0.0137497, 0.0131222, 0.0121857, 0.010554, 0.00745552", \
            "0.0162552, 0.0156542, 0.0147813, 0.0136497, 0.0122644, 0.010289, 0.00699699", \
            "0.019946, 0.0190197, 0.0176026, 0.0156631, 0.0132766, 0.0104671, 0.00653197", \
            "0.0272767, 0.0259704, 0.023877, 0.0208404, 0.0169053, 0.0122325, 0.00678565", \
            "0.0414626, 0.0397289, 0.0368338, 0.0324362, 0.0262765, 0.0185363, 0.00967386", \
            "0.0671865, 0.0649887, 0.0612428, 0.0553771, 0.0465401, 0.0346651, 0.0200768" \
          );
        }
        fall_power (power_template_7x7_749bb084) {
          index_1 ("1070, 1910, 3410, 6080, 10800, 19400, 34500");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.00103572, -0.00101703, -0.000965874, -0.000876523, -0.000739758, -0.000522101, -0.000131047", \
            "-0.000559672, -0.00066733, -0.000778648, -0.000842188, -0.000812636, -0.000655763, -0.000295534", \
            "0.00103729, 0.000693776, 0.000262069, -0.000187722, -0.000533862, -0.000647433, -0.000452834", \
            "0.00483254, 0.0041667, 0.00323218, 0.00210273, 0.000950489, 6.05437e-05, -0.000310114", \
            "0.0123877, 0.0113782, 0.00983665, 0.00775325, 0.00531973, 0.00288657, 0.00106049", \
            "0.0268731, 0.0255014, 0.0232817, 0.0200326, 0.0157783, 0.010931, 0.0061886", \
            "0.0529486, 0.0512095, 0.0482874, 0.0437582, 0.0372993, 0.0291065, 0.0199904" \
          );
        }
      }
    }
  }
}
