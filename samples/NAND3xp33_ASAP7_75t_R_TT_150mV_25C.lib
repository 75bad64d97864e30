library (lowvolt_asap7_RVT_TT_150mV_25C__NAND3xp33_ASAP7_75t_R) {
  comment : "lowvolt_datasheet; netlist=pex; grid: index_1 chosen by lowvolt from measurement at this corner: 7 points spaced as the kit's, from the fastest output transition of the library's cells (4.479e+04, XNOR2xp5_ASAP7_75t_R A_Y_B1 rise_transition at 0.36) to the slowest (3.982e+06, FAx1_ASAP7_75t_R A_SN_B1CI1 fall_transition at 46.08), input slew 3.11e+05; index_2: the kit cell's own loads; both then refined per cell where a midpoint missed linear interpolation by more than 2.5% (see each cell's comment)";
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
  default_max_transition : 3.98e+06;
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
  lu_table_template (delay_template_13x7_7fad8e09) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (power_template_13x7_7fad8e09) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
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
  cell (NAND3xp33_ASAP7_75t_R) {
    /* characterised by lowvolt from the kit's pex netlist, TT_150mV_25C; grid refined where a midpoint missed linear interpolation by more than 2.5% (a delay: of at least its step-input delay): 6 slew(s) added (6.51e+04, 1.375e+05, 2.905e+05, 6.135e+05, 1.295e+06, 2.735e+06), 0 load(s) added */
    area : 0.0729;
    cell_leakage_power : 2.67598;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 8.03108;
      when : "(A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2.74156;
      when : "(A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2.77278;
      when : "(A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.35517;
      when : "(A * !B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2.84148;
      when : "(!A * B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.38015;
      when : "(!A * B * !C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1.35517;
      when : "(!A * !B * C)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.930506;
      when : "(!A * !B * !C)";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.384511;
      rise_capacitance : 0.331483;
      fall_capacitance : 0.384511;
      max_transition : 3.98e+06;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.336051;
      rise_capacitance : 0.318539;
      fall_capacitance : 0.336051;
      max_transition : 3.98e+06;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.344734;
      rise_capacitance : 0.339496;
      fall_capacitance : 0.344734;
      max_transition : 3.98e+06;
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
        cell_rise (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "31163.6, 36354.4, 46601.6, 66896.4, 107206, 186254, 339059", \
            "39293.2, 44570.7, 54787.9, 75091.1, 115484, 195275, 349967", \
            "49179.6, 56361.3, 66776.2, 87030.7, 127445, 207778, 364636", \
            "60494.7, 70678.1, 84262.6, 104493, 144847, 225441, 384334", \
            "73091.4, 87182.2, 106392, 130118, 170297, 250889, 411249", \
            "86602.7, 105534, 132067, 165332, 207318, 285553, 448707", \
            "100740, 125435, 161151, 207282, 261422, 341207, 502355", \
            "115250, 146546, 193160, 255806, 331547, 420045, 576800", \
            "129265, 168087, 227386, 310024, 414075, 533448, 694134", \
            "141998, 189249, 262892, 369047, 508281, 673912, 860236", \
            "152406, 208096, 297958, 431076, 612616, 837925, 1.09427e+06", \
            "157484, 224011, 331570, 495504, 726208, 1.02563e+06, 1.38033e+06", \
            "154356, 233786, 361013, 558747, 846001, 1.23371e+06, 1.71448e+06" \
          );
        }
        cell_fall (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "52300.3, 68845.9, 101526, 166458, 295126, 552158, 1.06715e+06", \
            "57685.3, 74054.4, 106661, 171227, 300172, 557321, 1.07235e+06", \
            "66113.8, 82180.7, 114340, 178959, 307617, 564866, 1.07994e+06", \
            "78044.4, 94458.1, 126247, 190276, 318890, 575775, 1.09104e+06", \
            "92120.6, 111899, 144286, 207413, 335511, 592232, 1.10629e+06", \
            "108678, 132686, 170560, 233517, 360503, 616356, 1.12916e+06", \
            "128140, 157286, 203137, 272350, 397590, 652370, 1.1647e+06", \
            "150176, 185646, 241533, 325027, 453175, 705601, 1.21596e+06", \
            "176788, 219048, 286984, 388751, 536392, 784908, 1.29204e+06", \
            "207632, 257307, 338979, 462407, 641199, 903645, 1.40558e+06", \
            "243715, 304786, 401792, 550872, 767777, 1.07834e+06, 1.5778e+06", \
            "289658, 359085, 474444, 652276, 916115, 1.29243e+06, 1.83194e+06", \
            "347177, 424049, 559560, 770697, 1.08787e+06, 1.54638e+06, 2.18934e+06" \
          );
        }
        rise_transition (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22178, 30402.1, 48399.7, 86572.9, 163792, 318211, 626839", \
            "27821.1, 34663.5, 50862.8, 87052, 163802, 318211, 626839", \
            "38593.6, 43538.6, 57162, 90177, 163953, 318212, 626838", \
            "56400, 59801, 69930, 98439, 167015, 318224, 626838", \
            "81005, 86210, 93101, 115607, 176713, 319830, 627005", \
            "113502, 122184, 131585, 146895, 198024, 331552, 627108", \
            "156072, 169732, 185512, 200246, 238636, 354119, 633324", \
            "211847, 232259, 257345, 282372, 309972, 403788, 662370", \
            "285059, 313529, 351369, 392552, 428334, 495823, 715867", \
            "381606, 420179, 473833, 536830, 597801, 652413, 827892", \
            "512496, 561775, 633484, 724557, 822223, 905160, 1.02915e+06", \
            "692270, 753020, 846780, 972250, 1.11813e+06, 1.25807e+06, 1.37147e+06", \
            "942480, 1.01686e+06, 1.13156e+06, 1.29931e+06, 1.50584e+06, 1.72422e+06, 1.9109e+06" \
          );
        }
        fall_transition (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "61764.7, 91805.9, 152622, 274387, 517443, 1.00371e+06, 1.97766e+06", \
            "64854.6, 93210.9, 152619, 274106, 517369, 1.00371e+06, 1.97765e+06", \
            "71505.9, 98007, 154718, 274206, 517280, 1.00371e+06, 1.97765e+06", \
            "83789.8, 107961, 161236, 276151, 517338, 1.00353e+06, 1.97765e+06", \
            "104727, 126008, 174883, 283898, 518189, 1.00362e+06, 1.9766e+06", \
            "135558, 156047, 199699, 301184, 525824, 1.00366e+06, 1.97581e+06", \
            "175750, 200800, 241684, 333862, 545758, 1.00836e+06, 1.97647e+06", \
            "229647, 260459, 308148, 390974, 586690, 1.02831e+06, 1.97648e+06", \
            "299527, 338367, 396792, 483573, 660742, 1.07571e+06, 1.99061e+06", \
            "393054, 441614, 514266, 620472, 786104, 1.16781e+06, 2.03933e+06", \
            "520210, 576508, 666306, 797942, 984526, 1.32886e+06, 2.1466e+06", \
            "694634, 761651, 871925, 1.03586e+06, 1.26467e+06, 1.59995e+06, 2.34942e+06", \
            "939003, 1.01926e+06, 1.14802e+06, 1.35103e+06, 1.6368e+06, 2.02737e+06, 2.70818e+06" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "31524.7, 36716, 46962.3, 67266.1, 107588, 186625, 339383", \
            "39744.3, 44960.3, 55181, 75484.2, 115882, 195663, 350308", \
            "50059.7, 56872.4, 67204.2, 87455.7, 127864, 208188, 365005", \
            "62006.9, 71641.9, 84755.4, 104954, 145295, 225873, 384732", \
            "75475, 88804.8, 107281, 130608, 170778, 251347, 411680", \
            "90107, 108035, 133559, 166064, 207832, 285955, 449168", \
            "105501, 129087, 163436, 208548, 261975, 341717, 502842", \
            "121451, 151423, 196605, 257771, 332527, 420602, 577219", \
            "136940, 174384, 231966, 312998, 415634, 534140, 694689", \
            "151637, 197010, 268875, 373175, 510662, 675037, 860812", \
            "163490, 217438, 305276, 436488, 616265, 839687, 1.09507e+06", \
            "171558, 234866, 340343, 502096, 730987, 1.0285e+06, 1.38164e+06", \
            "169897, 246276, 370861, 566931, 852002, 1.23806e+06, 1.71649e+06" \
          );
        }
        cell_fall (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "55988.6, 72344.5, 104757, 169440, 297927, 554838, 1.06977e+06", \
            "61581.4, 77896, 110350, 174703, 303460, 560480, 1.07544e+06", \
            "69990, 86176.8, 118350, 182884, 311399, 568532, 1.08355e+06", \
            "82202.2, 98396.1, 130448, 194586, 323184, 580016, 1.09521e+06", \
            "96861.2, 116216, 148551, 212075, 340360, 597123, 1.11116e+06", \
            "114065, 137736, 175145, 238481, 365960, 622093, 1.13499e+06", \
            "134380, 163268, 208779, 277654, 403801, 659182, 1.17182e+06", \
            "157587, 192891, 248594, 331730, 460292, 713753, 1.2247e+06", \
            "185894, 228025, 295961, 397519, 544806, 794854, 1.30316e+06", \
            "217947, 268590, 350421, 474085, 652688, 915669, 1.41979e+06", \
            "257664, 318888, 416147, 565977, 783564, 1.09398e+06, 1.59595e+06", \
            "303812, 377582, 492927, 672153, 937328, 1.31444e+06, 1.85475e+06", \
            "366296, 446977, 584786, 795395, 1.11586e+06, 1.57643e+06, 2.22006e+06" \
          );
        }
        rise_transition (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24192.1, 32483.4, 50472.2, 88597.7, 165956, 320482, 629190", \
            "29896.8, 36921.9, 53160.9, 89254, 165967, 320482, 629190", \
            "40587, 45888.3, 59664, 92604, 166202, 320482, 629204", \
            "58527, 62023, 72560, 101095, 169496, 320508, 629196", \
            "83537, 88593, 95659, 118428, 179416, 322278, 629345", \
            "116616, 124983, 134080, 149812, 200959, 334407, 629492", \
            "160046, 173100, 188409, 203110, 241724, 357046, 635918", \
            "216753, 236463, 260731, 285301, 313128, 406973, 665375", \
            "290761, 318702, 355379, 395725, 431175, 498994, 719015", \
            "388553, 426233, 478413, 540690, 600762, 655730, 831114", \
            "517869, 567472, 639005, 729383, 825607, 908411, 1.03253e+06", \
            "697190, 757360, 851910, 977200, 1.12212e+06, 1.26102e+06, 1.37473e+06", \
            "944610, 1.01797e+06, 1.13532e+06, 1.3042e+06, 1.51027e+06, 1.72688e+06, 1.91438e+06" \
          );
        }
        fall_transition (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "61416.1, 91815, 152618, 274389, 517447, 1.0037e+06, 1.97764e+06", \
            "62886.8, 92198, 152628, 274108, 517364, 1.00371e+06, 1.97764e+06", \
            "67803.9, 95561, 153601, 274207, 517273, 1.00372e+06, 1.97767e+06", \
            "78407.9, 103883, 158766, 275247, 517338, 1.00353e+06, 1.97765e+06", \
            "98187.3, 120579, 170953, 281704, 517697, 1.00363e+06, 1.9766e+06", \
            "129620, 149725, 194580, 297656, 524086, 1.00366e+06, 1.97582e+06", \
            "171262, 195048, 235548, 329014, 542588, 1.00721e+06, 1.97649e+06", \
            "226408, 255593, 301442, 384784, 581955, 1.02545e+06, 1.97618e+06", \
            "297130, 334380, 390719, 475763, 654175, 1.07088e+06, 1.98832e+06", \
            "392687, 437432, 508157, 611542, 777085, 1.16067e+06, 2.03437e+06", \
            "518600, 572085, 660168, 788263, 972136, 1.31852e+06, 2.13825e+06", \
            "693803, 755518, 863451, 1.02376e+06, 1.25009e+06, 1.58392e+06, 2.33687e+06", \
            "934350, 1.01009e+06, 1.13514e+06, 1.33715e+06, 1.6181e+06, 2.00592e+06, 2.68834e+06" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "31968.9, 37230.9, 47576.6, 67989.2, 108414, 187511, 340274", \
            "40294.1, 45488.5, 55804.1, 76215, 116714, 196562, 351214", \
            "50994.5, 57537.7, 67832.8, 88195.9, 128704, 209103, 365931", \
            "63512.4, 72739, 85457.8, 105702, 146145, 226800, 385690", \
            "77744, 90504.2, 108420, 131365, 171637, 252287, 412663", \
            "93328.6, 110562, 135294, 167107, 208702, 286839, 450166", \
            "109886, 132552, 165987, 210125, 262882, 342672, 503852", \
            "127160, 156139, 200061, 260076, 333911, 421578, 578179", \
            "144024, 180414, 236685, 316259, 417677, 535251, 695712", \
            "160084, 204573, 274873, 377585, 513439, 676661, 861865", \
            "172533, 226405, 312900, 442144, 620003, 842011, 1.09634e+06", \
            "182757, 245443, 349533, 509342, 736260, 1.03172e+06, 1.38355e+06", \
            "183566, 257778, 382600, 576088, 858945, 1.24226e+06, 1.71905e+06" \
          );
        }
        cell_fall (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "58851.8, 75195.5, 107596, 172265, 300733, 557642, 1.07257e+06", \
            "64866.3, 81195.2, 113644, 177987, 306734, 563742, 1.0787e+06", \
            "73499, 89743.4, 121955, 186505, 315027, 572144, 1.08715e+06", \
            "86017.5, 102009, 134172, 198392, 327030, 583875, 1.0991e+06", \
            "101409, 120031, 152177, 215890, 344288, 601129, 1.11519e+06", \
            "118994, 142012, 178622, 242070, 369806, 626116, 1.13908e+06", \
            "139362, 167774, 212581, 280852, 407416, 663092, 1.1759e+06", \
            "162602, 197523, 252615, 335048, 463503, 717496, 1.22876e+06", \
            "191191, 232842, 300279, 401138, 547665, 798200, 1.30697e+06", \
            "223657, 273868, 355221, 478121, 655972, 918646, 1.42346e+06", \
            "266061, 324901, 421526, 570548, 787217, 1.09682e+06, 1.59921e+06", \
            "311136, 383561, 499279, 677596, 941804, 1.31799e+06, 1.85773e+06", \
            "372954, 455705, 588399, 802311, 1.12168e+06, 1.58085e+06, 2.22325e+06" \
          );
        }
        rise_transition (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25171.9, 33655.8, 51829, 90123.1, 167654, 322363, 631224", \
            "30699, 37993.1, 54480.3, 90784, 167669, 322360, 631224", \
            "41110.9, 46759.6, 60889, 94114, 167917, 322364, 631221", \
            "58921, 62646, 73606, 102548, 171202, 322391, 631225", \
            "84152, 89063, 96471, 119768, 181095, 324163, 631371", \
            "117680, 125713, 134713, 150884, 202567, 336354, 631531", \
            "161585, 174389, 189380, 203899, 243198, 358924, 637961", \
            "219022, 238005, 262106, 286304, 314324, 408735, 667453", \
            "293442, 321017, 357222, 397193, 432113, 500643, 721037", \
            "392005, 429106, 480883, 542432, 602095, 657101, 832970", \
            "521479, 570549, 641460, 731546, 827506, 909529, 1.03413e+06", \
            "702490, 761540, 854350, 979120, 1.12365e+06, 1.26262e+06, 1.37603e+06", \
            "949370, 1.0215e+06, 1.13942e+06, 1.30638e+06, 1.51172e+06, 1.72888e+06, 1.91589e+06" \
          );
        }
        fall_transition (delay_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "61397.4, 91813.5, 152618, 274389, 517443, 1.00372e+06, 1.97766e+06", \
            "61736.9, 91806.6, 152626, 274102, 517366, 1.00372e+06, 1.97765e+06", \
            "64882.3, 93638.1, 152821, 274207, 517274, 1.00371e+06, 1.97766e+06", \
            "73121.5, 99952.5, 156482, 274540, 517338, 1.00352e+06, 1.97766e+06", \
            "90382.6, 114328, 166726, 279548, 517365, 1.00362e+06, 1.9766e+06", \
            "120775, 141597, 188363, 293791, 522517, 1.00365e+06, 1.97578e+06", \
            "163234, 186715, 227999, 323503, 539511, 1.00639e+06, 1.97647e+06", \
            "220370, 248617, 293702, 378075, 577379, 1.02328e+06, 1.97611e+06", \
            "293788, 329201, 384069, 468220, 648265, 1.06722e+06, 1.98711e+06", \
            "390969, 434617, 502227, 604710, 770150, 1.15543e+06, 2.03177e+06", \
            "516017, 570049, 655619, 781875, 964175, 1.31159e+06, 2.13387e+06", \
            "696497, 755993, 859810, 1.01845e+06, 1.24236e+06, 1.57569e+06, 2.33031e+06", \
            "938334, 1.0074e+06, 1.13718e+06, 1.3317e+06, 1.60934e+06, 1.99608e+06, 2.67967e+06" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.010476, 0.0105057, 0.0104914, 0.0100843, 0.0095487, 0.00694305, -0.0036166", \
            "0.0104769, 0.0104053, 0.0102853, 0.010268, 0.00952795, 0.00750943, -0.00150866", \
            "0.0104676, 0.010284, 0.0103882, 0.0100105, 0.009578, 0.00782644, 0.000573749", \
            "0.010585, 0.0104393, 0.0100705, 0.0098877, 0.00913638, 0.00785173, 0.00223598", \
            "0.0108858, 0.0107054, 0.00991372, 0.00980281, 0.00882498, 0.00738749, 0.00351906", \
            "0.0118324, 0.0114367, 0.0107849, 0.0097894, 0.00879499, 0.00553804, 0.00484087", \
            "0.0130085, 0.0125101, 0.0116349, 0.0103318, 0.00887252, 0.00677801, 0.00401944", \
            "0.0157114, 0.0147719, 0.0134128, 0.0117477, 0.00940158, 0.00679762, 0.000548332", \
            "0.0187541, 0.0180567, 0.0158727, 0.013412, 0.0105549, 0.00755554, 0.00334022", \
            "0.0235784, 0.0237995, 0.0210138, 0.0178442, 0.0140263, 0.00894988, 0.00364272", \
            "0.0327276, 0.0283133, 0.0253395, 0.0208603, 0.016074, 0.00846063, 0.000656946", \
            "0.0425807, 0.0396813, 0.0355394, 0.0303333, 0.0231123, 0.0142047, 0.00215783", \
            "0.055442, 0.0592601, 0.0519372, 0.046018, 0.0365321, 0.0238932, 0.0116192" \
          );
        }
        fall_power (power_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.00127717, -0.00114497, -0.00097628, -0.000803097, -0.000616229, -0.000386629, -9.79983e-06", \
            "-0.00128071, -0.00119725, -0.00106113, -0.000883927, -0.000695663, -0.00045457, -7.57589e-05", \
            "-0.00117315, -0.00116618, -0.00108693, -0.000960452, -0.00077638, -0.000539433, -0.000159903", \
            "-0.000874971, -0.00095655, -0.00101416, -0.00097577, -0.000855724, -0.000631613, -0.000269757", \
            "-0.000301115, -0.000487131, -0.000729277, -0.000852364, -0.00087464, -0.000729957, -0.000393267", \
            "0.000667065, 0.000359161, -5.25841e-05, -0.000486631, -0.000739838, -0.000755712, -0.000513895", \
            "0.00220632, 0.00176021, 0.00112998, 0.000375852, -0.00027908, -0.000635872, -0.000606462", \
            "0.00478381, 0.00412022, 0.00318737, 0.00204527, 0.000806407, -0.000120677, -0.000483488", \
            "0.00846433, 0.007703, 0.00638072, 0.00472703, 0.00285271, 0.00113892, 4.5697e-06", \
            "0.0140715, 0.0132805, 0.0115693, 0.00933201, 0.00663155, 0.00368711, 0.00133688", \
            "0.022638, 0.0210701, 0.0190172, 0.0160409, 0.0124188, 0.00799244, 0.00388519", \
            "0.0348654, 0.0333752, 0.0307433, 0.0270823, 0.0220855, 0.0160619, 0.00942063", \
            "0.052371, 0.0518013, 0.0485348, 0.0442217, 0.0377514, 0.0294272, 0.0203662" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.0119105, 0.0118671, 0.0117932, 0.0113237, 0.0107612, 0.00812175, -0.00245208", \
            "0.0119416, 0.0118147, 0.0116211, 0.0115356, 0.0107628, 0.00870648, -0.000327383", \
            "0.0119448, 0.0117258, 0.0117559, 0.0113171, 0.0108205, 0.00904107, 0.00178899", \
            "0.0120735, 0.0119024, 0.0114976, 0.0112365, 0.0104469, 0.00914574, 0.00347796", \
            "0.0126749, 0.0124824, 0.0116805, 0.011514, 0.0105137, 0.00910464, 0.00535509", \
            "0.0132617, 0.0128916, 0.0122322, 0.0111998, 0.0101365, 0.00676004, 0.00616634", \
            "0.0143997, 0.013933, 0.0130841, 0.0117657, 0.0102609, 0.00808517, 0.00533788", \
            "0.0170415, 0.0161593, 0.0148651, 0.0132074, 0.0108544, 0.00820687, 0.00183547", \
            "0.0200328, 0.0193918, 0.0172971, 0.0149081, 0.011994, 0.00896812, 0.0047085", \
            "0.0266283, 0.0250291, 0.0223706, 0.0193103, 0.0155224, 0.0104235, 0.00505454", \
            "0.0335855, 0.030615, 0.0277801, 0.0235475, 0.0189189, 0.0113713, 0.00357488", \
            "0.0475191, 0.041338, 0.0367159, 0.0317407, 0.0246651, 0.0158918, 0.0039342", \
            "0.059627, 0.0577185, 0.0517878, 0.049848, 0.0406996, 0.0282064, 0.0159679" \
          );
        }
        fall_power (power_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.000983826, -0.000902039, -0.000800023, -0.000689748, -0.000545444, -0.00033417, 4.97994e-05", \
            "-0.00103834, -0.000975333, -0.000882891, -0.000759709, -0.000615407, -0.000395952, -1.22814e-05", \
            "-0.00103636, -0.00101351, -0.000939856, -0.000842445, -0.000693066, -0.000477832, -9.50739e-05", \
            "-0.000887513, -0.000923958, -0.000943353, -0.000894734, -0.000785849, -0.000574932, -0.000206629", \
            "-0.000489515, -0.000613063, -0.000783234, -0.000843621, -0.000835613, -0.000681563, -0.000330061", \
            "0.000327655, 7.80302e-05, -0.000248419, -0.000590605, -0.000774807, -0.000748318, -0.000474801", \
            "0.00173016, 0.00133589, 0.000783412, 0.000130147, -0.000415295, -0.000690714, -0.000601385", \
            "0.00417507, 0.00355549, 0.00268792, 0.00164301, 0.000528159, -0.000271551, -0.000536431", \
            "0.0077357, 0.00701015, 0.00574656, 0.00417939, 0.00242223, 0.000861593, -0.000126394", \
            "0.0135066, 0.012433, 0.0107638, 0.00860259, 0.00603646, 0.00324772, 0.00108737", \
            "0.0215325, 0.0200093, 0.0180213, 0.0151068, 0.0116102, 0.00732687, 0.00342789", \
            "0.0343679, 0.0318323, 0.0293995, 0.025768, 0.0208849, 0.0150323, 0.00862717", \
            "0.0512126, 0.0498062, 0.0462468, 0.0425503, 0.0361991, 0.0280731, 0.0192895" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.013541, 0.0134755, 0.0133819, 0.0128968, 0.0123213, 0.0096434, -0.00100076", \
            "0.0135924, 0.0134413, 0.0132263, 0.013118, 0.0123244, 0.010239, 0.00113491", \
            "0.0135952, 0.0133599, 0.0133698, 0.0129029, 0.0123822, 0.0105909, 0.00325667", \
            "0.0137145, 0.0135394, 0.0131193, 0.0128338, 0.012013, 0.0106881, 0.00497576", \
            "0.0142844, 0.0141079, 0.0132993, 0.0131267, 0.0120832, 0.0106447, 0.00690008", \
            "0.0148318, 0.0144877, 0.0138423, 0.0128109, 0.011739, 0.00827078, 0.00770576", \
            "0.0159213, 0.0154958, 0.0146794, 0.0133741, 0.011856, 0.00965779, 0.00688139", \
            "0.0184979, 0.0176544, 0.016403, 0.0147888, 0.0124437, 0.00979387, 0.00334739", \
            "0.0214037, 0.0208155, 0.0188011, 0.0164822, 0.0136154, 0.0105759, 0.00628974", \
            "0.0279241, 0.0263913, 0.0238111, 0.0208077, 0.017079, 0.0120073, 0.00662421", \
            "0.032169, 0.0318358, 0.0290621, 0.0248009, 0.0203711, 0.0128326, 0.00509968", \
            "0.0488113, 0.0424605, 0.0379526, 0.0330751, 0.0261447, 0.0174442, 0.00553982", \
            "0.0641312, 0.0580835, 0.0576831, 0.0509725, 0.0419319, 0.0297649, 0.0176493" \
          );
        }
        fall_power (power_template_13x7_7fad8e09) {
          index_1 ("44800, 65100, 94600, 137500, 200000, 290500, 422000, 613500, 892000, 1.295e+06, 1.88e+06, 2.735e+06, 3.98e+06");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.000979034, -0.000901392, -0.000805678, -0.000703332, -0.000568735, -0.000372427, -1.7859e-05", \
            "-0.00104778, -0.000983386, -0.000893004, -0.000775575, -0.00064076, -0.000436963, -8.12323e-05", \
            "-0.00108618, -0.00105052, -0.000967767, -0.000868581, -0.000724494, -0.000522679, -0.000168219", \
            "-0.00101809, -0.00102432, -0.0010142, -0.000946412, -0.000832121, -0.000628727, -0.00028419", \
            "-0.000755163, -0.000828917, -0.000941135, -0.000951693, -0.000914377, -0.000754219, -0.000419678", \
            "-0.000109237, -0.000293755, -0.000541138, -0.000798695, -0.000916568, -0.000858788, -0.000585114", \
            "0.00111555, 0.000784149, 0.000323442, -0.000220592, -0.000661072, -0.000864283, -0.000748924", \
            "0.00342522, 0.0028503, 0.00205596, 0.00112383, 0.00014091, -0.000548521, -0.000749622", \
            "0.00688089, 0.00619173, 0.00497149, 0.00349739, 0.00187202, 0.000449412, -0.00043731", \
            "0.0125701, 0.0115104, 0.00989123, 0.00780051, 0.00532494, 0.00267891, 0.000647723", \
            "0.020012, 0.0190047, 0.017029, 0.0141685, 0.0107638, 0.00663263, 0.00285185", \
            "0.0331017, 0.0308273, 0.0283071, 0.0247163, 0.0199129, 0.0141161, 0.00783624", \
            "0.0505791, 0.0484451, 0.0460044, 0.0413386, 0.0349972, 0.0269577, 0.0183002" \
          );
        }
      }
    }
  }
}
