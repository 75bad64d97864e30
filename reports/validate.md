# The independent reference: every Liberty entry type

<!-- lowvolt measured-by: characterise=a4c2f6d8c500 validate=5a539ee41c38 -->

Measured by `lowvolt validate fn2/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib fn2/lib/lowvolt_asap7_SLVT_TT_700mV_25C.lib fn2/lib/lowvolt_asap7_RVT_TT_150mV_25C.lib acc3/lib/FF_350mV_0C/MAJIxp5_ASAP7_75t_L.lib acc3/lib/SS_500mV_100C/AOI22xp5_ASAP7_75t_R.lib acc3/lib/FF_770mV_0C/FAx1_ASAP7_75t_L.lib --at AOI22xp5:59.9:23.04 --at FAx1:5:0.72 --build refcache2 --jobs 6 --summary reports/validate.md --show 400`.

Each entry of each library against decks written apart from the characteriser (`lowvolt/check/direct/`): each edge from a DC start, the library's own driver waveform as the input, its thresholds and units. *worst*: the check that uses most of its own bound (relative error, or the share of its absolute floor where it is judged by that); *bound used*: that share of the bound, in %, above 100 failing. Tolerances and their reasons: `lowvolt/spec.toml` ([gates] reference_*) and README "Validation".

| corner | flavour | entry | checks | failed | worst | worst at | tolerance | bound used (%) |
|---|---|---|---:|---:|---:|---|---|---:|
| FF_350mV_0C | L | function | 1 | 0 | 0 | MAJIxp5_ASAP7_75t_L Y, (!A * !B) + (!A * !C) + (!B * !C): 0 of 8 vectors differ from DC | exact | 0.00 |
| FF_350mV_0C | L | timing_sense | 9 | 0 | 0 | MAJIxp5_ASAP7_75t_L A->Y when (!B * C), liberty negative_unate, reference negative_unate | exact | 0.00 |
| FF_350mV_0C | L | when | 6 | 0 | 0 | MAJIxp5_ASAP7_75t_L A->Y when (!B * C), 0 of 1 states do not toggle Y | exact | 0.00 |
| FF_350mV_0C | L | cell_rise | 117 | 0 | -1.76% | MAJIxp5_ASAP7_75t_L A->Y when (!B * C), off-grid slew 616.7, load 1.875 | 5% or floor | 35.12 |
| FF_350mV_0C | L | cell_fall | 117 | 0 | -1.77% | MAJIxp5_ASAP7_75t_L A->Y when (B * !C), off-grid slew 616.7, load 1.875 | 5% or floor | 35.30 |
| FF_350mV_0C | L | rise_transition | 117 | 0 | +0.55% | MAJIxp5_ASAP7_75t_L C->Y, off-grid slew 616.7, load 11.75, worst of 2 states | 5% | 11.09 |
| FF_350mV_0C | L | fall_transition | 117 | 0 | -0.85% | MAJIxp5_ASAP7_75t_L B->Y when (!A * C), off-grid slew 616.7, load 1.875 | 5% | 17.03 |
| FF_350mV_0C | L | cell_rise shape | 2187 | 0 | -0.31 floor | MAJIxp5_ASAP7_75t_L A->Y when (!B * C), along index_2, slew 3540, load 23.04 | floor | 30.86 |
| FF_350mV_0C | L | cell_fall shape | 2187 | 0 | +0.36 floor | MAJIxp5_ASAP7_75t_L A->Y when (B * !C), along both axes (the smaller), slew 3540, load 2.88 | floor | 36.48 |
| FF_350mV_0C | L | rise_transition shape | 2187 | 0 | -0.41 floor | MAJIxp5_ASAP7_75t_L A->Y when (B * !C), along both axes (the smaller), slew 3540, load 0.36 | floor | 40.89 |
| FF_350mV_0C | L | fall_transition shape | 2187 | 0 | -0.34 floor | MAJIxp5_ASAP7_75t_L A->Y when (!B * C), along both axes (the smaller), slew 3540, load 0.36 | floor | 34.34 |
| FF_350mV_0C | L | capacitance | 3 | 0 | -0.04% | MAJIxp5_ASAP7_75t_L B, slew 714, load 2.88, median of 2 arcs, the larger of rise and fall | 1% | 4.01 |
| FF_350mV_0C | L | rise_capacitance | 3 | 0 | -0.04% | MAJIxp5_ASAP7_75t_L B, slew 714, load 2.88, median of 2 arcs | 1% | 3.72 |
| FF_350mV_0C | L | fall_capacitance | 3 | 0 | -0.05% | MAJIxp5_ASAP7_75t_L A, slew 714, load 2.88, median of 2 arcs | 1% | 4.53 |
| FF_350mV_0C | L | leakage_power | 8 | 0 | -0.16% | MAJIxp5_ASAP7_75t_L (!A * !B * !C), DC, VDD current x VDD | 2% or floor | 8.09 |
| FF_350mV_0C | L | cell_leakage_power | 1 | 0 | -0.00% | MAJIxp5_ASAP7_75t_L all states, mean over the input states | 2% or floor | 0.11 |
| FF_350mV_0C | L | rise_power | 54 | 0 | -4.72% | MAJIxp5_ASAP7_75t_L C->Y when (A * !B), on-grid slew 29, load 2.88 | 5% or floor | 94.35 |
| FF_350mV_0C | L | fall_power | 54 | 0 | +0.23 floor | MAJIxp5_ASAP7_75t_L B->Y when (!A * C), on-grid slew 29, load 23.04 | 5% or floor | 22.58 |
| FF_350mV_0C | L | rise_power shape | 1134 | 0 | +0.34 floor | MAJIxp5_ASAP7_75t_L A->Y when (B * !C), along index_2, slew 1590, load 23.04 | floor | 33.87 |
| FF_350mV_0C | L | fall_power shape | 1134 | 0 | +0.15 floor | MAJIxp5_ASAP7_75t_L A->Y when (B * !C), along index_2, slew 3540, load 23.04 | floor | 14.54 |
| FF_350mV_0C | L | area | 1 | 0 | -0.00% | MAJIxp5_ASAP7_75t_L cell, the kit LEF's SIZE | 1e-05 | 0.00 |
| FF_350mV_0C | L | max_transition | 3 | 0 | +0.00% | MAJIxp5_ASAP7_75t_L A, index_1 end | 1e-05 | 0.00 |
| FF_350mV_0C | L | max_capacitance | 1 | 0 | +0.00% | MAJIxp5_ASAP7_75t_L Y, index_2 end | 1e-05 | 0.00 |
| FF_350mV_0C | L | default_max_transition | 1 | 0 | +0.00% | library default_max_transition, FF_350mV_0C | 1e-05 | 0.00 |
| FF_350mV_0C | L | nom_voltage | 1 | 0 | +0.00% | library nom_voltage, FF_350mV_0C | 1e-05 | 0.00 |
| FF_350mV_0C | L | nom_temperature | 1 | 0 | +0.00% | library nom_temperature, FF_350mV_0C | 1e-05 | 0.00 |
| FF_350mV_0C | L | nom_process | 1 | 0 | +0.00% | library nom_process, FF_350mV_0C | 1e-05 | 0.00 |
| FF_350mV_0C | L | voltage_map | 2 | 0 | +0.00% | library VDD, FF_350mV_0C | 1e-05 | 0.00 |
| FF_350mV_0C | L | operating_conditions | 4 | 0 | 0 | library name 'PVT_0P35V_0C' (want 'PVT_0P35V_0C'), FF_350mV_0C | exact | 0.00 |
| FF_350mV_0C | L | default_operating_conditions | 1 | 0 | 0 | library name 'PVT_0P35V_0C' (want 'PVT_0P35V_0C'), FF_350mV_0C | exact | 0.00 |
| FF_350mV_0C | L | input_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_input vil, FF_350mV_0C | 1e-05 | 0.00 |
| FF_350mV_0C | L | output_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_output vol, FF_350mV_0C | 1e-05 | 0.00 |
| FF_350mV_0C | L | normalized_driver_waveform | 68 | 0 | +0.00 floor | library INVx2_chain:fall, slew 3540, level 1 (time from 50 %) | floor | 0.49 |
| FF_770mV_0C | L | function | 2 | 0 | 0 | FAx1_ASAP7_75t_L CON, (!A * !B) + (!A * !CI) + (!B * !CI): 0 of 8 vectors differ from DC | exact | 0.00 |
| FF_770mV_0C | L | timing_sense | 21 | 0 | 0 | FAx1_ASAP7_75t_L A->CON when (!B * CI), liberty negative_unate, reference negative_unate | exact | 0.00 |
| FF_770mV_0C | L | when | 18 | 0 | 0 | FAx1_ASAP7_75t_L A->CON when (!B * CI), 0 of 1 states do not toggle CON | exact | 0.00 |
| FF_770mV_0C | L | cell_rise | 273 | 0 | -1.21% | FAx1_ASAP7_75t_L CI->SN when (A * B), off-grid slew 137.4, load 0.904 | 5% or floor | 24.18 |
| FF_770mV_0C | L | cell_fall | 273 | 0 | -2.46% | FAx1_ASAP7_75t_L CI->SN when (!A * !B), off-grid slew 137.4, load 0.904 | 5% or floor | 41.42 |
| FF_770mV_0C | L | rise_transition | 273 | 0 | +0.51% | FAx1_ASAP7_75t_L CI->CON, off-grid slew 44.49, load 3.73, worst of 2 states | 5% | 10.23 |
| FF_770mV_0C | L | fall_transition | 273 | 0 | +0.64% | FAx1_ASAP7_75t_L A->CON when (!B * CI), off-grid slew 137.4, load 0.904 | 5% | 12.73 |
| FF_770mV_0C | L | cell_rise shape | 3969 | 0 | -0.33 floor | FAx1_ASAP7_75t_L B->SN when (!A * CI), along index_1, slew 320, load 0.72 | floor | 32.57 |
| FF_770mV_0C | L | cell_fall shape | 3969 | 0 | -0.54 floor | FAx1_ASAP7_75t_L CI->SN when (!A * !B), along both axes (the smaller), slew 320, load 0.72 | floor | 54.47 |
| FF_770mV_0C | L | rise_transition shape | 3969 | 0 | -0.19 floor | FAx1_ASAP7_75t_L CI->CON when (!A * B), along index_1, slew 320, load 1.44 | floor | 19.08 |
| FF_770mV_0C | L | fall_transition shape | 3969 | 0 | -0.21 floor | FAx1_ASAP7_75t_L CI->CON when (!A * B), along index_1, slew 320, load 0.72 | floor | 21.05 |
| FF_770mV_0C | L | capacitance | 3 | 0 | +0.13% | FAx1_ASAP7_75t_L CI, slew 40, load 5.76, median of 6 arcs, the larger of rise and fall | 1% | 13.46 |
| FF_770mV_0C | L | rise_capacitance | 3 | 0 | +0.13% | FAx1_ASAP7_75t_L CI, slew 40, load 5.76, median of 6 arcs | 1% | 13.46 |
| FF_770mV_0C | L | fall_capacitance | 3 | 0 | +0.07% | FAx1_ASAP7_75t_L CI, slew 40, load 5.76, median of 6 arcs | 1% | 6.83 |
| FF_770mV_0C | L | leakage_power | 8 | 0 | +0.12% | FAx1_ASAP7_75t_L (A * !B * CI), DC, VDD current x VDD | 2% or floor | 5.95 |
| FF_770mV_0C | L | cell_leakage_power | 1 | 0 | +0.03% | FAx1_ASAP7_75t_L all states, mean over the input states | 2% or floor | 1.41 |
| FF_770mV_0C | L | rise_power | 162 | 0 | +1.16% | FAx1_ASAP7_75t_L A->SN when (!B * !CI), on-grid slew 320, load 0.72 | 5% or floor | 23.21 |
| FF_770mV_0C | L | fall_power | 162 | 0 | -0.31 floor | FAx1_ASAP7_75t_L CI->SN when (!A * !B), on-grid slew 5, load 46.08 | 5% or floor | 31.26 |
| FF_770mV_0C | L | rise_power shape | 2646 | 0 | +0.60 floor | FAx1_ASAP7_75t_L A->SN when (B * !CI), along index_2, slew 320, load 46.08 | floor | 59.91 |
| FF_770mV_0C | L | fall_power shape | 2646 | 0 | +0.47 floor | FAx1_ASAP7_75t_L A->SN when (B * CI), along index_2, slew 320, load 46.08 | floor | 47.22 |
| FF_770mV_0C | L | area | 1 | 0 | -0.00% | FAx1_ASAP7_75t_L cell, the kit LEF's SIZE | 1e-05 | 0.00 |
| FF_770mV_0C | L | max_transition | 3 | 0 | +0.00% | FAx1_ASAP7_75t_L A, index_1 end | 1e-05 | 0.00 |
| FF_770mV_0C | L | max_capacitance | 2 | 0 | +0.00% | FAx1_ASAP7_75t_L CON, index_2 end | 1e-05 | 0.00 |
| FF_770mV_0C | L | default_max_transition | 1 | 0 | +0.00% | library default_max_transition, FF_770mV_0C | 1e-05 | 0.00 |
| FF_770mV_0C | L | nom_voltage | 1 | 0 | +0.00% | library nom_voltage, FF_770mV_0C | 1e-05 | 0.00 |
| FF_770mV_0C | L | nom_temperature | 1 | 0 | +0.00% | library nom_temperature, FF_770mV_0C | 1e-05 | 0.00 |
| FF_770mV_0C | L | nom_process | 1 | 0 | +0.00% | library nom_process, FF_770mV_0C | 1e-05 | 0.00 |
| FF_770mV_0C | L | voltage_map | 2 | 0 | +0.00% | library VDD, FF_770mV_0C | 1e-05 | 0.00 |
| FF_770mV_0C | L | operating_conditions | 4 | 0 | 0 | library name 'PVT_0P77V_0C' (want 'PVT_0P77V_0C'), FF_770mV_0C | exact | 0.00 |
| FF_770mV_0C | L | default_operating_conditions | 1 | 0 | 0 | library name 'PVT_0P77V_0C' (want 'PVT_0P77V_0C'), FF_770mV_0C | exact | 0.00 |
| FF_770mV_0C | L | input_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_input vil, FF_770mV_0C | 1e-05 | 0.00 |
| FF_770mV_0C | L | output_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_output vol, FF_770mV_0C | 1e-05 | 0.00 |
| FF_770mV_0C | L | normalized_driver_waveform | 68 | 0 | -0.16 floor | library INVx2_chain:fall, slew 320, level 1 (time from 50 %) | floor | 15.72 |
| SS_500mV_100C | R | function | 1 | 0 | 0 | AOI22xp5_ASAP7_75t_R Y, (!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2): 0 of 16 vectors differ from DC | exact | 0.00 |
| SS_500mV_100C | R | timing_sense | 16 | 0 | 0 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2), liberty negative_unate, reference negative_unate | exact | 0.00 |
| SS_500mV_100C | R | when | 12 | 0 | 0 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2), 0 of 1 states do not toggle Y | exact | 0.00 |
| SS_500mV_100C | R | cell_rise | 224 | 0 | -2.12% | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * !A2 * B1), off-grid slew 1644, load 3.875 | 5% or floor | 42.34 |
| SS_500mV_100C | R | cell_fall | 224 | 0 | -1.57% | AOI22xp5_ASAP7_75t_R B2->Y when (A1 * !A2 * B1), off-grid slew 1644, load 3.875 | 5% or floor | 31.40 |
| SS_500mV_100C | R | rise_transition | 224 | 0 | -1.13% | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * !A2 * B1), off-grid slew 1644, load 3.875 | 5% | 22.57 |
| SS_500mV_100C | R | fall_transition | 224 | 0 | -0.93% | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * !A2 * B1), off-grid slew 1644, load 3.875 | 5% | 18.66 |
| SS_500mV_100C | R | cell_rise shape | 4320 | 0 | -0.40 floor | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * !A2 * B1), along index_2, slew 3090, load 23.04 | floor | 40.03 |
| SS_500mV_100C | R | cell_fall shape | 4320 | 0 | +0.31 floor | AOI22xp5_ASAP7_75t_R B2->Y when (A1 * !A2 * B1), along both axes (the smaller), slew 3090, load 5.76 | floor | 31.33 |
| SS_500mV_100C | R | rise_transition shape | 4320 | 0 | +0.48 floor | AOI22xp5_ASAP7_75t_R B1->Y when (!A1 * !A2 * B2), along both axes (the smaller), slew 3090, load 2.88 | floor | 47.74 |
| SS_500mV_100C | R | fall_transition shape | 4320 | 0 | -0.32 floor | AOI22xp5_ASAP7_75t_R B2->Y when (A1 * !A2 * B1), along both axes (the smaller), slew 3090, load 0.36 | floor | 31.56 |
| SS_500mV_100C | R | capacitance | 4 | 0 | +0.02% | AOI22xp5_ASAP7_75t_R A1, slew 639, load 2.88, median of 3 arcs, the larger of rise and fall | 1% | 2.44 |
| SS_500mV_100C | R | rise_capacitance | 4 | 0 | +0.02% | AOI22xp5_ASAP7_75t_R A1, slew 639, load 2.88, median of 3 arcs | 1% | 2.44 |
| SS_500mV_100C | R | fall_capacitance | 4 | 0 | +0.02% | AOI22xp5_ASAP7_75t_R A2, slew 639, load 2.88, median of 3 arcs | 1% | 2.01 |
| SS_500mV_100C | R | leakage_power | 16 | 0 | -0.13% | AOI22xp5_ASAP7_75t_R (A1 * !A2 * !B1 * !B2), DC, VDD current x VDD | 2% or floor | 6.50 |
| SS_500mV_100C | R | cell_leakage_power | 1 | 0 | -0.00% | AOI22xp5_ASAP7_75t_R all states, mean over the input states | 2% or floor | 0.05 |
| SS_500mV_100C | R | rise_power | 120 | 0 | -2.00% | AOI22xp5_ASAP7_75t_R B1->Y when (!A1 * A2 * B2), on-grid slew 27.2, load 0.36 | 5% or floor | 40.07 |
| SS_500mV_100C | R | fall_power | 120 | 0 | +1.94% | AOI22xp5_ASAP7_75t_R B1->Y when (!A1 * A2 * B2), on-grid slew 639, load 23.04 | 5% or floor | 6.53 |
| SS_500mV_100C | R | rise_power shape | 2520 | 0 | +0.35 floor | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * !A2 * B1), along index_2, slew 3090, load 23.04 | floor | 35.40 |
| SS_500mV_100C | R | fall_power shape | 2520 | 0 | +0.41 floor | AOI22xp5_ASAP7_75t_R B2->Y when (A1 * !A2 * B1), along index_2, slew 3090, load 23.04 | floor | 41.17 |
| SS_500mV_100C | R | area | 1 | 0 | +0.00% | AOI22xp5_ASAP7_75t_R cell, the kit LEF's SIZE | 1e-05 | 0.00 |
| SS_500mV_100C | R | max_transition | 4 | 0 | +0.00% | AOI22xp5_ASAP7_75t_R A1, index_1 end | 1e-05 | 0.00 |
| SS_500mV_100C | R | max_capacitance | 1 | 0 | +0.00% | AOI22xp5_ASAP7_75t_R Y, index_2 end | 1e-05 | 0.00 |
| SS_500mV_100C | R | default_max_transition | 1 | 0 | +0.00% | library default_max_transition, SS_500mV_100C | 1e-05 | 0.00 |
| SS_500mV_100C | R | nom_voltage | 1 | 0 | +0.00% | library nom_voltage, SS_500mV_100C | 1e-05 | 0.00 |
| SS_500mV_100C | R | nom_temperature | 1 | 0 | +0.00% | library nom_temperature, SS_500mV_100C | 1e-05 | 0.00 |
| SS_500mV_100C | R | nom_process | 1 | 0 | +0.00% | library nom_process, SS_500mV_100C | 1e-05 | 0.00 |
| SS_500mV_100C | R | voltage_map | 2 | 0 | +0.00% | library VDD, SS_500mV_100C | 1e-05 | 0.00 |
| SS_500mV_100C | R | operating_conditions | 4 | 0 | 0 | library name 'PVT_0P5V_100C' (want 'PVT_0P5V_100C'), SS_500mV_100C | exact | 0.00 |
| SS_500mV_100C | R | default_operating_conditions | 1 | 0 | 0 | library name 'PVT_0P5V_100C' (want 'PVT_0P5V_100C'), SS_500mV_100C | exact | 0.00 |
| SS_500mV_100C | R | input_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_input vil, SS_500mV_100C | 1e-05 | 0.00 |
| SS_500mV_100C | R | output_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_output vol, SS_500mV_100C | 1e-05 | 0.00 |
| SS_500mV_100C | R | normalized_driver_waveform | 68 | 0 | -0.03 floor | library INVx2_chain:fall, slew 27.2, level 1 (time from 50 %) | floor | 3.24 |
| TT_150mV_25C | R | function | 4 | 0 | 0 | BUFx8_ASAP7_75t_R Y, A: 0 of 2 vectors differ from DC | exact | 0.00 |
| TT_150mV_25C | R | timing_sense | 8 | 0 | 0 | BUFx8_ASAP7_75t_R A->Y, liberty positive_unate, reference positive_unate | exact | 0.00 |
| TT_150mV_25C | R | when | 4 | 0 | 0 | XNOR2xp5_ASAP7_75t_R A->Y when !B, 0 of 1 states do not toggle Y | exact | 0.00 |
| TT_150mV_25C | R | cell_rise | 104 | 0 | -1.82% | XNOR2xp5_ASAP7_75t_R A->Y when !B, off-grid slew 1.428e+06, load 4.679 | 5% or floor | 36.34 |
| TT_150mV_25C | R | cell_fall | 104 | 0 | -2.28% | BUFx8_ASAP7_75t_R A->Y, off-grid slew 3.224e+06, load 27.98 | 5% or floor | 45.65 |
| TT_150mV_25C | R | rise_transition | 104 | 0 | -1.24% | BUFx8_ASAP7_75t_R A->Y, off-grid slew 3.224e+06, load 27.98 | 5% | 24.75 |
| TT_150mV_25C | R | fall_transition | 104 | 0 | +1.80% | NAND2xp5_ASAP7_75t_R B->Y, off-grid slew 7.891e+04, load 0.396 | 5% | 35.98 |
| TT_150mV_25C | R | cell_rise shape | 2568 | 0 | -0.49 floor | INVx2_ASAP7_75t_R A->Y, along index_2, slew 3.98e+06, load 92.16 | floor | 49.30 |
| TT_150mV_25C | R | cell_fall shape | 2568 | 0 | +0.38 floor | NAND2xp5_ASAP7_75t_R A->Y, along both axes (the smaller), slew 3.98e+06, load 5.76 | floor | 37.94 |
| TT_150mV_25C | R | rise_transition shape | 2568 | 0 | -0.53 floor | BUFx8_ASAP7_75t_R A->Y, along index_1, slew 3.98e+06, load 5.76 | floor | 53.16 |
| TT_150mV_25C | R | fall_transition shape | 2568 | 0 | -0.48 floor | BUFx8_ASAP7_75t_R A->Y, along index_1, slew 3.98e+06, load 5.76 | floor | 48.46 |
| TT_150mV_25C | R | capacitance | 6 | 0 | -0.01% | INVx2_ASAP7_75t_R A, slew 6.064e+05, load 11.52, median of 1 arcs, the larger of rise and fall | 1% | 1.33 |
| TT_150mV_25C | R | rise_capacitance | 6 | 0 | -0.01% | INVx2_ASAP7_75t_R A, slew 6.064e+05, load 11.52, median of 1 arcs | 1% | 1.33 |
| TT_150mV_25C | R | fall_capacitance | 6 | 0 | -0.01% | INVx2_ASAP7_75t_R A, slew 6.064e+05, load 11.52, median of 1 arcs | 1% | 0.65 |
| TT_150mV_25C | R | leakage_power | 12 | 0 | -0.30% | XNOR2xp5_ASAP7_75t_R (!A * !B), DC, VDD current x VDD | 2% or floor | 6.94 |
| TT_150mV_25C | R | cell_leakage_power | 4 | 0 | -0.09% | XNOR2xp5_ASAP7_75t_R all states, mean over the input states | 2% or floor | 2.78 |
| TT_150mV_25C | R | rise_power | 72 | 0 | -1.41% | INVx2_ASAP7_75t_R A->Y, on-grid slew 3.98e+06, load 92.16 | 5% or floor | 28.24 |
| TT_150mV_25C | R | fall_power | 72 | 0 | -0.25 floor | XNOR2xp5_ASAP7_75t_R A->Y when !B, on-grid slew 4.35e+04, load 5.76 | 5% or floor | 24.50 |
| TT_150mV_25C | R | rise_power shape | 1992 | 0 | +0.98 floor | INVx2_ASAP7_75t_R A->Y, along index_2, slew 1.88e+06, load 92.16 | floor | 97.55 |
| TT_150mV_25C | R | fall_power shape | 1992 | 0 | +0.97 floor | INVx2_ASAP7_75t_R A->Y, along index_2, slew 1.289e+06, load 92.16 | floor | 96.98 |
| TT_150mV_25C | R | area | 4 | 0 | -0.00% | INVx2_ASAP7_75t_R cell, the kit LEF's SIZE | 1e-05 | 0.00 |
| TT_150mV_25C | R | max_transition | 6 | 0 | +0.00% | BUFx8_ASAP7_75t_R A, index_1 end | 1e-05 | 0.00 |
| TT_150mV_25C | R | max_capacitance | 4 | 0 | +0.00% | BUFx8_ASAP7_75t_R Y, index_2 end | 1e-05 | 0.00 |
| TT_150mV_25C | R | default_max_transition | 1 | 0 | +0.00% | library default_max_transition, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | nom_voltage | 1 | 0 | +0.00% | library nom_voltage, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | nom_temperature | 1 | 0 | +0.00% | library nom_temperature, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | nom_process | 1 | 0 | +0.00% | library nom_process, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | voltage_map | 2 | 0 | +0.00% | library VDD, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | operating_conditions | 4 | 0 | 0 | library name 'PVT_0P15V_25C' (want 'PVT_0P15V_25C'), TT_150mV_25C | exact | 0.00 |
| TT_150mV_25C | R | default_operating_conditions | 1 | 0 | 0 | library name 'PVT_0P15V_25C' (want 'PVT_0P15V_25C'), TT_150mV_25C | exact | 0.00 |
| TT_150mV_25C | R | input_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_input vil, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | output_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_output vol, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | normalized_driver_waveform | 68 | 0 | +0.15 floor | library INVx2_chain:fall, slew 4.35e+04, level 0 (time from 50 %) | floor | 14.88 |
| TT_700mV_25C | R | function | 10 | 0 | 0 | AOI22xp5_ASAP7_75t_R Y, (!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2): 0 of 16 vectors differ from DC | exact | 0.00 |
| TT_700mV_25C | R | timing_sense | 59 | 0 | 0 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2), liberty negative_unate, reference negative_unate | exact | 0.00 |
| TT_700mV_25C | R | when | 40 | 0 | 0 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2), 0 of 1 states do not toggle Y | exact | 0.00 |
| TT_700mV_25C | R | cell_rise | 783 | 0 | -2.11% | XNOR2xp5_ASAP7_75t_R B->Y when !A, off-grid slew 244, load 1.977 | 5% or floor | 42.17 |
| TT_700mV_25C | R | cell_fall | 783 | 0 | -2.27% | XNOR2xp5_ASAP7_75t_R B->Y when !A, off-grid slew 244, load 1.977 | 5% or floor | 45.49 |
| TT_700mV_25C | R | rise_transition | 783 | 0 | -1.11% | XNOR2xp5_ASAP7_75t_R B->Y when !A, off-grid slew 244, load 1.977 | 5% | 22.20 |
| TT_700mV_25C | R | fall_transition | 783 | 0 | -0.89% | NOR2xp33_ASAP7_75t_R A->Y, off-grid slew 99.63, load 0.6216 | 5% | 17.85 |
| TT_700mV_25C | R | cell_rise shape | 11151 | 0 | -0.45 floor | NOR2xp33_ASAP7_75t_R A->Y, along index_1, slew 320, load 0.36 | floor | 44.76 |
| TT_700mV_25C | R | cell_fall shape | 11151 | 0 | -0.46 floor | INVx2_ASAP7_75t_R A->Y, along both axes (the smaller), slew 320, load 1.44 | floor | 46.48 |
| TT_700mV_25C | R | rise_transition shape | 11151 | 0 | -0.65 floor | INVx2_ASAP7_75t_R A->Y, along both axes (the smaller), slew 320, load 1.44 | floor | 65.24 |
| TT_700mV_25C | R | fall_transition shape | 11151 | 0 | -0.46 floor | INVx2_ASAP7_75t_R A->Y, along both axes (the smaller), slew 320, load 1.44 | floor | 45.50 |
| TT_700mV_25C | R | capacitance | 21 | 0 | +0.23% | BUFx8_ASAP7_75t_R A, slew 40, load 46.08, median of 1 arcs, the larger of rise and fall | 1% | 23.49 |
| TT_700mV_25C | R | rise_capacitance | 21 | 0 | +0.23% | BUFx8_ASAP7_75t_R A, slew 40, load 46.08, median of 1 arcs | 1% | 23.49 |
| TT_700mV_25C | R | fall_capacitance | 21 | 0 | +0.04% | AOI22xp5_ASAP7_75t_R A1, slew 40, load 2.88, median of 3 arcs | 1% | 4.09 |
| TT_700mV_25C | R | leakage_power | 56 | 0 | +0.54% | AOI22xp5_ASAP7_75t_R (A1 * !A2 * !B1 * !B2), DC, VDD current x VDD | 2% or floor | 22.20 |
| TT_700mV_25C | R | cell_leakage_power | 9 | 0 | -0.14% | XNOR2xp5_ASAP7_75t_R all states, mean over the input states | 2% or floor | 6.94 |
| TT_700mV_25C | R | rise_power | 441 | 0 | +0.99 floor | XNOR2xp5_ASAP7_75t_R B->Y when A, on-grid slew 320, load 23.04 | 5% or floor | 98.90 |
| TT_700mV_25C | R | fall_power | 441 | 0 | -0.71 floor | XNOR2xp5_ASAP7_75t_R B->Y when !A, on-grid slew 5, load 0.36 | 5% or floor | 71.11 |
| TT_700mV_25C | R | rise_power shape | 7203 | 0 | +0.85 floor | FAx1_ASAP7_75t_R B->SN when (!A * CI), along index_1, slew 320, load 1.44 | floor | 85.47 |
| TT_700mV_25C | R | fall_power shape | 7203 | 0 | +0.40 floor | INVx2_ASAP7_75t_R A->Y, along index_1, slew 320, load 11.52 | floor | 39.68 |
| TT_700mV_25C | R | area | 9 | 0 | -0.00% | FAx1_ASAP7_75t_R cell, the kit LEF's SIZE | 1e-05 | 0.00 |
| TT_700mV_25C | R | max_transition | 21 | 0 | +0.00% | AOI22xp5_ASAP7_75t_R A1, index_1 end | 1e-05 | 0.00 |
| TT_700mV_25C | R | max_capacitance | 10 | 0 | +0.00% | AOI22xp5_ASAP7_75t_R Y, index_2 end | 1e-05 | 0.00 |
| TT_700mV_25C | R | default_max_transition | 1 | 0 | +0.00% | library default_max_transition, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | R | nom_voltage | 1 | 0 | +0.00% | library nom_voltage, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | R | nom_temperature | 1 | 0 | +0.00% | library nom_temperature, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | R | nom_process | 1 | 0 | +0.00% | library nom_process, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | R | voltage_map | 2 | 0 | +0.00% | library VDD, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | R | operating_conditions | 4 | 0 | 0 | library name 'PVT_0P7V_25C' (want 'PVT_0P7V_25C'), TT_700mV_25C | exact | 0.00 |
| TT_700mV_25C | R | default_operating_conditions | 1 | 0 | 0 | library name 'PVT_0P7V_25C' (want 'PVT_0P7V_25C'), TT_700mV_25C | exact | 0.00 |
| TT_700mV_25C | R | input_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_input vil, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | R | output_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_output vol, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | R | normalized_driver_waveform | 68 | 0 | -0.11 floor | library INVx2_chain:rise, slew 320, level 0 (time from 50 %) | floor | 11.10 |
| TT_700mV_25C | SL | function | 4 | 0 | 0 | BUFx8_ASAP7_75t_SL Y, A: 0 of 2 vectors differ from DC | exact | 0.00 |
| TT_700mV_25C | SL | timing_sense | 7 | 0 | 0 | BUFx8_ASAP7_75t_SL A->Y, liberty positive_unate, reference positive_unate | exact | 0.00 |
| TT_700mV_25C | SL | cell_rise | 91 | 0 | -1.78% | NAND3xp33_ASAP7_75t_SL A->Y, off-grid slew 116.6, load 0.8816 | 5% or floor | 35.58 |
| TT_700mV_25C | SL | cell_fall | 91 | 0 | -1.90% | NAND3xp33_ASAP7_75t_SL C->Y, off-grid slew 116.6, load 0.8816 | 5% or floor | 36.78 |
| TT_700mV_25C | SL | rise_transition | 91 | 0 | +0.53% | BUFx8_ASAP7_75t_SL A->Y, off-grid slew 93.93, load 17.63 | 5% | 10.64 |
| TT_700mV_25C | SL | fall_transition | 91 | 0 | +0.89% | BUFx8_ASAP7_75t_SL A->Y, on-grid slew 40, load 368.6 | 5% | 17.71 |
| TT_700mV_25C | SL | cell_rise shape | 1323 | 0 | -0.36 floor | BUFx8_ASAP7_75t_SL A->Y, along index_1, slew 320, load 5.76 | floor | 36.38 |
| TT_700mV_25C | SL | cell_fall shape | 1323 | 0 | -0.66 floor | NAND2xp5_ASAP7_75t_SL A->Y, along both axes (the smaller), slew 320, load 0.36 | floor | 65.92 |
| TT_700mV_25C | SL | rise_transition shape | 1323 | 0 | -0.31 floor | NAND2xp5_ASAP7_75t_SL B->Y, along both axes (the smaller), slew 320, load 23.04 | floor | 31.22 |
| TT_700mV_25C | SL | fall_transition shape | 1323 | 0 | +0.21 floor | NAND3xp33_ASAP7_75t_SL C->Y, along both axes (the smaller), slew 320, load 23.04 | floor | 21.34 |
| TT_700mV_25C | SL | capacitance | 7 | 0 | +0.11% | NAND2xp5_ASAP7_75t_SL A, slew 40, load 2.88, median of 1 arcs, the larger of rise and fall | 1% | 11.40 |
| TT_700mV_25C | SL | rise_capacitance | 7 | 0 | +0.11% | NAND2xp5_ASAP7_75t_SL A, slew 40, load 2.88, median of 1 arcs | 1% | 11.40 |
| TT_700mV_25C | SL | fall_capacitance | 7 | 0 | +0.04% | INVx2_ASAP7_75t_SL A, slew 40, load 11.52, median of 1 arcs | 1% | 3.58 |
| TT_700mV_25C | SL | leakage_power | 16 | 0 | +0.02% | NAND3xp33_ASAP7_75t_SL (!A * !B * !C), DC, VDD current x VDD | 2% or floor | 0.88 |
| TT_700mV_25C | SL | cell_leakage_power | 4 | 0 | +0.00% | NAND3xp33_ASAP7_75t_SL all states, mean over the input states | 2% or floor | 0.05 |
| TT_700mV_25C | SL | rise_power | 63 | 0 | -2.39% | BUFx8_ASAP7_75t_SL A->Y, on-grid slew 5, load 368.6 | 5% or floor | 47.75 |
| TT_700mV_25C | SL | fall_power | 63 | 0 | +0.71% | BUFx8_ASAP7_75t_SL A->Y, on-grid slew 320, load 368.6 | 5% or floor | 14.18 |
| TT_700mV_25C | SL | rise_power shape | 1029 | 0 | +0.69 floor | INVx2_ASAP7_75t_SL A->Y, along both axes (the smaller), slew 320, load 92.16 | floor | 68.78 |
| TT_700mV_25C | SL | fall_power shape | 1029 | 0 | +0.66 floor | INVx2_ASAP7_75t_SL A->Y, along index_2, slew 160, load 92.16 | floor | 65.90 |
| TT_700mV_25C | SL | area | 4 | 0 | -0.00% | INVx2_ASAP7_75t_SL cell, the kit LEF's SIZE | 1e-05 | 0.00 |
| TT_700mV_25C | SL | max_transition | 7 | 0 | +0.00% | BUFx8_ASAP7_75t_SL A, index_1 end | 1e-05 | 0.00 |
| TT_700mV_25C | SL | max_capacitance | 4 | 0 | +0.00% | BUFx8_ASAP7_75t_SL Y, index_2 end | 1e-05 | 0.00 |
| TT_700mV_25C | SL | default_max_transition | 1 | 0 | +0.00% | library default_max_transition, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | SL | nom_voltage | 1 | 0 | +0.00% | library nom_voltage, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | SL | nom_temperature | 1 | 0 | +0.00% | library nom_temperature, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | SL | nom_process | 1 | 0 | +0.00% | library nom_process, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | SL | voltage_map | 2 | 0 | +0.00% | library VDD, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | SL | operating_conditions | 4 | 0 | 0 | library name 'PVT_0P7V_25C' (want 'PVT_0P7V_25C'), TT_700mV_25C | exact | 0.00 |
| TT_700mV_25C | SL | default_operating_conditions | 1 | 0 | 0 | library name 'PVT_0P7V_25C' (want 'PVT_0P7V_25C'), TT_700mV_25C | exact | 0.00 |
| TT_700mV_25C | SL | input_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_input vil, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | SL | output_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_output vol, TT_700mV_25C | 1e-05 | 0.00 |
| TT_700mV_25C | SL | normalized_driver_waveform | 68 | 0 | -0.14 floor | library INVx2_chain:fall, slew 320, level 1 (time from 50 %) | floor | 14.41 |

## Definitions against the shipped library

Median of (reference / shipped - 1), (values): pin capacitance as the reference measures it (the charge into the pin over its own edge at the middle of the grid, median over the pin's arcs, rise and fall) and as the charge from one DC state to the next; internal energy per output cycle (rise_power + fall_power at each grid point, the shipped VDD and VSS groups added).

| corner | flavour | pin capacitance, over its edge (ours) | pin capacitance, DC to DC | energy per output cycle (rise + fall) |
|---|---|---:|---:|---:|
| FF_770mV_0C | L | -6.1 % (6) | -8.3 % (6) | -5.8 % (162) |
| TT_700mV_25C | R | -4.2 % (42) | -1.5 % (42) | -1.5 % (441) |
| TT_700mV_25C | SL | -1.9 % (14) | -1.5 % (14) | -14.9 % (63) |

## max_capacitance and the cell's drive (information, not a gate)

The reference's slowest output transition at the largest load of each cell's grid (max_capacitance) from the grid's fastest input, against the library's largest slew (default_max_transition): above 100 % a cell so loaded hands its fan-out an input slew beyond the library's tables.

- AOI22xp5_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 403.4 (B1->Y), 126% of default_max_transition 320
- BUFx8_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 368.64 from the fastest input: 446.3 (A->Y), 139% of default_max_transition 320
- FAx1_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 46.08 from the fastest input: 1187 (A->SN), 371% of default_max_transition 320
- INVx2_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 92.16 from the fastest input: 412.8 (A->Y), 129% of default_max_transition 320
- MAJIxp5_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 408.4 (A->Y), 128% of default_max_transition 320
- NAND2xp5_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 311.6 (A->Y), 97% of default_max_transition 320
- NAND3xp33_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 424.8 (A->Y), 133% of default_max_transition 320
- NOR2xp33_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 594.6 (B->Y), 186% of default_max_transition 320
- XNOR2xp5_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 403.7 (A->Y), 126% of default_max_transition 320
- BUFx8_ASAP7_75t_SL TT_700mV_25C: slowest output transition at max_capacitance 368.64 from the fastest input: 347.6 (A->Y), 109% of default_max_transition 320
- INVx2_ASAP7_75t_SL TT_700mV_25C: slowest output transition at max_capacitance 92.16 from the fastest input: 312.6 (A->Y), 98% of default_max_transition 320
- NAND2xp5_ASAP7_75t_SL TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 235.8 (A->Y), 74% of default_max_transition 320
- NAND3xp33_ASAP7_75t_SL TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 316.6 (A->Y), 99% of default_max_transition 320
- BUFx8_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 368.64 from the fastest input: 1.268e+06 (A->Y), 32% of default_max_transition 3.98e+06
- INVx2_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 92.16 from the fastest input: 1.25e+06 (A->Y), 31% of default_max_transition 3.98e+06
- NAND2xp5_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 1.286e+06 (A->Y), 32% of default_max_transition 3.98e+06
- XNOR2xp5_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 1.309e+06 (A->Y), 33% of default_max_transition 3.98e+06
- MAJIxp5_ASAP7_75t_L FF_350mV_0C: slowest output transition at max_capacitance 23.04 from the fastest input: 1192 (A->Y), 34% of default_max_transition 3540
- AOI22xp5_ASAP7_75t_R SS_500mV_100C: slowest output transition at max_capacitance 23.04 from the fastest input: 1040 (A1->Y), 34% of default_max_transition 3090
- FAx1_ASAP7_75t_L FF_770mV_0C: slowest output transition at max_capacitance 46.08 from the fastest input: 685.7 (A->SN), 214% of default_max_transition 320

## Cost

- reference ngspice CPU 13.5 s (934 edge and chain runs, 40 DC decks, 20 cells)
