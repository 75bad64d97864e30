# The independent reference: every Liberty entry type

<!-- lowvolt measured-by: characterise=5958d2139048 validate=82384b5cdf20 -->

Measured by `lowvolt validate /work/build-ref/sample/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib /work/build-ref/sample/lib/lowvolt_asap7_SLVT_TT_700mV_25C.lib /work/build-ref/sample/lib/lowvolt_asap7_RVT_TT_150mV_25C.lib /work/build-ref/iss14/lib/FF_350mV_0C/MAJIxp5_ASAP7_75t_L.lib /work/build-ref/iss14/lib/SS_500mV_100C/AOI22xp5_ASAP7_75t_R.lib --at AOI22xp5:59.9:23.04 --build /work/build-ref/vreport --jobs 3 --summary reports/validate.md --show 400`.

Each entry of each library against decks written apart from the characteriser (`lowvolt/check/direct/`): each edge from a DC start, the library's own driver waveform as the input, its thresholds and units. *worst*: the check that uses most of its own bound (relative error, or the share of its absolute floor where it is judged by that); *bound used*: that share of the bound, in %, above 100 failing. Tolerances and their reasons: `lowvolt/spec.toml` ([gates] reference_*) and README "Validation".

| corner | flavour | entry | checks | failed | worst | worst at | tolerance | bound used (%) |
|---|---|---|---:|---:|---:|---|---|---:|
| FF_350mV_0C | L | function | 1 | 0 | 0 | MAJIxp5_ASAP7_75t_L Y, (!A * !B) + (!A * !C) + (!B * !C): 0 of 8 vectors differ from DC | exact | 0.00 |
| FF_350mV_0C | L | timing_sense | 9 | 0 | 0 | MAJIxp5_ASAP7_75t_L A->Y when (!B * C), liberty negative_unate, reference negative_unate | exact | 0.00 |
| FF_350mV_0C | L | when | 6 | 0 | 0 | MAJIxp5_ASAP7_75t_L A->Y when (!B * C), 0 of 1 states do not toggle Y | exact | 0.00 |
| FF_350mV_0C | L | cell_rise | 117 | 1 | -7.14% | MAJIxp5_ASAP7_75t_L B->Y when (!A * C), on-grid slew 28.9, load 0.36 | 5% or floor | 142.75 |
| FF_350mV_0C | L | cell_fall | 117 | 0 | -1.76% | MAJIxp5_ASAP7_75t_L A->Y when (B * !C), off-grid slew 615.9, load 1.875 | 5% or floor | 35.30 |
| FF_350mV_0C | L | rise_transition | 117 | 0 | -4.07% | MAJIxp5_ASAP7_75t_L A->Y when (!B * C), on-grid slew 28.9, load 0.36 | 5% | 81.42 |
| FF_350mV_0C | L | fall_transition | 117 | 0 | -0.95% | MAJIxp5_ASAP7_75t_L B->Y when (!A * C), off-grid slew 615.9, load 1.875 | 5% | 19.07 |
| FF_350mV_0C | L | capacitance | 3 | 0 | -0.33% | MAJIxp5_ASAP7_75t_L C, slew 714, load 2.88, median of 2 arcs, the larger of rise and fall | 1% | 32.95 |
| FF_350mV_0C | L | rise_capacitance | 3 | 0 | -0.01% | MAJIxp5_ASAP7_75t_L A, slew 714, load 2.88, median of 2 arcs | 1% | 1.23 |
| FF_350mV_0C | L | fall_capacitance | 3 | 1 | -1.14% | MAJIxp5_ASAP7_75t_L C, slew 714, load 2.88, median of 2 arcs | 1% | 114.42 |
| FF_350mV_0C | L | leakage_power | 8 | 0 | -0.16% | MAJIxp5_ASAP7_75t_L (!A * !B * !C), DC, VDD current x VDD | 2% or floor | 8.09 |
| FF_350mV_0C | L | cell_leakage_power | 1 | 0 | -0.00% | MAJIxp5_ASAP7_75t_L all states, mean over the input states | 2% or floor | 0.11 |
| FF_350mV_0C | L | rise_power | 54 | 12 | -31.16% | MAJIxp5_ASAP7_75t_L A->Y when (!B * C), on-grid slew 28.9, load 23.04 | 5% or floor | 623.30 |
| FF_350mV_0C | L | fall_power | 54 | 0 | +4.39% | MAJIxp5_ASAP7_75t_L C->Y when (!A * B), on-grid slew 3540, load 0.36 | 5% or floor | 22.70 |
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
| FF_350mV_0C | L | normalized_driver_waveform | 68 | 0 | +0.06 floor | library INVx2_chain:rise, slew 28.9, level 0 (time from 50 %) | floor | 5.70 |
| SS_500mV_100C | R | function | 1 | 0 | 0 | AOI22xp5_ASAP7_75t_R Y, (!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2): 0 of 16 vectors differ from DC | exact | 0.00 |
| SS_500mV_100C | R | timing_sense | 16 | 0 | 0 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2), liberty negative_unate, reference negative_unate | exact | 0.00 |
| SS_500mV_100C | R | when | 12 | 0 | 0 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2), 0 of 1 states do not toggle Y | exact | 0.00 |
| SS_500mV_100C | R | cell_rise | 224 | 0 | -2.12% | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * !A2 * B1), off-grid slew 1644, load 3.875 | 5% or floor | 42.32 |
| SS_500mV_100C | R | cell_fall | 224 | 0 | -1.57% | AOI22xp5_ASAP7_75t_R B2->Y when (A1 * !A2 * B1), off-grid slew 1644, load 3.875 | 5% or floor | 31.34 |
| SS_500mV_100C | R | rise_transition | 224 | 0 | -1.18% | AOI22xp5_ASAP7_75t_R B1->Y when (!A1 * !A2 * B2), off-grid slew 1644, load 3.875 | 5% | 23.60 |
| SS_500mV_100C | R | fall_transition | 224 | 0 | -0.99% | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * !A2 * B1), off-grid slew 1644, load 3.875 | 5% | 19.79 |
| SS_500mV_100C | R | capacitance | 4 | 0 | +0.03% | AOI22xp5_ASAP7_75t_R B1, slew 638, load 2.88, median of 3 arcs, the larger of rise and fall | 1% | 3.15 |
| SS_500mV_100C | R | rise_capacitance | 4 | 0 | +0.03% | AOI22xp5_ASAP7_75t_R B1, slew 638, load 2.88, median of 3 arcs | 1% | 3.15 |
| SS_500mV_100C | R | fall_capacitance | 4 | 0 | -0.02% | AOI22xp5_ASAP7_75t_R A1, slew 638, load 2.88, median of 3 arcs | 1% | 1.77 |
| SS_500mV_100C | R | leakage_power | 16 | 0 | -0.13% | AOI22xp5_ASAP7_75t_R (A1 * !A2 * !B1 * !B2), DC, VDD current x VDD | 2% or floor | 6.50 |
| SS_500mV_100C | R | cell_leakage_power | 1 | 0 | -0.00% | AOI22xp5_ASAP7_75t_R all states, mean over the input states | 2% or floor | 0.05 |
| SS_500mV_100C | R | rise_power | 120 | 16 | -82.73% | AOI22xp5_ASAP7_75t_R B2->Y when (A1 * !A2 * B1), on-grid slew 59.9, load 23.04 | 5% or floor | 1654.50 |
| SS_500mV_100C | R | fall_power | 120 | 0 | +0.17% | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * !A2 * B1), on-grid slew 3090, load 23.04 | 5% or floor | 1.16 |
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
| SS_500mV_100C | R | normalized_driver_waveform | 68 | 0 | +0.11 floor | library INVx2_chain:rise, slew 27.2, level 0 (time from 50 %) | floor | 10.88 |
| TT_150mV_25C | R | function | 7 | 0 | 0 | BUFx8_ASAP7_75t_R Y, A: 0 of 2 vectors differ from DC | exact | 0.00 |
| TT_150mV_25C | R | timing_sense | 32 | 0 | 0 | BUFx8_ASAP7_75t_R A->Y, liberty positive_unate, reference positive_unate | exact | 0.00 |
| TT_150mV_25C | R | when | 22 | 0 | 0 | FAx1_ASAP7_75t_R A->CON when (!B * CI), 0 of 1 states do not toggle CON | exact | 0.00 |
| TT_150mV_25C | R | cell_rise | 416 | 0 | -3.01% | NAND2xp5_ASAP7_75t_R B->Y, off-grid slew 5.762e+05, load 2.453 | 5% or floor | 60.12 |
| TT_150mV_25C | R | cell_fall | 416 | 0 | -2.59% | NAND2xp5_ASAP7_75t_R B->Y, off-grid slew 5.762e+05, load 2.453 | 5% or floor | 51.85 |
| TT_150mV_25C | R | rise_transition | 416 | 0 | -1.51% | NAND2xp5_ASAP7_75t_R A->Y, off-grid slew 5.762e+05, load 2.453 | 5% | 30.17 |
| TT_150mV_25C | R | fall_transition | 416 | 0 | +1.57% | NAND3xp33_ASAP7_75t_R C->Y, off-grid slew 1.202e+05, load 0.3718 | 5% | 31.47 |
| TT_150mV_25C | R | capacitance | 12 | 0 | +0.01% | NAND2xp5_ASAP7_75t_R A, slew 4.16e+05, load 2.88, median of 1 arcs, the larger of rise and fall | 1% | 1.20 |
| TT_150mV_25C | R | rise_capacitance | 12 | 0 | +0.01% | NAND2xp5_ASAP7_75t_R A, slew 4.16e+05, load 2.88, median of 1 arcs | 1% | 1.20 |
| TT_150mV_25C | R | fall_capacitance | 12 | 0 | -0.01% | FAx1_ASAP7_75t_R CI, slew 8.84e+05, load 5.76, median of 6 arcs | 1% | 0.98 |
| TT_150mV_25C | R | leakage_power | 28 | 0 | -0.21% | FAx1_ASAP7_75t_R (!A * B * CI), DC, VDD current x VDD | 2% or floor | 9.71 |
| TT_150mV_25C | R | cell_leakage_power | 6 | 0 | -0.09% | XNOR2xp5_ASAP7_75t_R all states, mean over the input states | 2% or floor | 2.78 |
| TT_150mV_25C | R | rise_power | 261 | 66 | -32.84% | NAND3xp33_ASAP7_75t_R A->Y, on-grid slew 3.98e+06, load 2.88 | 5% or floor | 656.72 |
| TT_150mV_25C | R | fall_power | 261 | 61 | -31.83% | FAx1_ASAP7_75t_R B->CON when (!A * CI), on-grid slew 3.98e+06, load 0.72 | 5% or floor | 636.62 |
| TT_150mV_25C | R | max_transition | 12 | 0 | +0.00% | BUFx8_ASAP7_75t_R A, index_1 end | 1e-05 | 0.00 |
| TT_150mV_25C | R | max_capacitance | 7 | 0 | +0.00% | BUFx8_ASAP7_75t_R Y, index_2 end | 1e-05 | 0.00 |
| TT_150mV_25C | R | default_max_transition | 1 | 0 | +0.00% | library default_max_transition, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | nom_voltage | 1 | 0 | +0.00% | library nom_voltage, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | nom_temperature | 1 | 0 | +0.00% | library nom_temperature, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | nom_process | 1 | 0 | +0.00% | library nom_process, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | voltage_map | 2 | 0 | +0.00% | library VDD, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | operating_conditions | 4 | 0 | 0 | library name 'PVT_0P15V_25C' (want 'PVT_0P15V_25C'), TT_150mV_25C | exact | 0.00 |
| TT_150mV_25C | R | default_operating_conditions | 1 | 0 | 0 | library name 'PVT_0P15V_25C' (want 'PVT_0P15V_25C'), TT_150mV_25C | exact | 0.00 |
| TT_150mV_25C | R | input_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_input vil, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | output_voltage | 4 | 0 | +0.00% | library default_VDD_VSS_output vol, TT_150mV_25C | 1e-05 | 0.00 |
| TT_150mV_25C | R | normalized_driver_waveform | 68 | 0 | +0.18 floor | library INVx2_chain:rise, slew 4.35e+04, level 1 (time from 50 %) | floor | 17.60 |
| TT_700mV_25C | R | function | 10 | 0 | 0 | AOI22xp5_ASAP7_75t_R Y, (!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2): 0 of 16 vectors differ from DC | exact | 0.00 |
| TT_700mV_25C | R | timing_sense | 59 | 0 | 0 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2), liberty negative_unate, reference negative_unate | exact | 0.00 |
| TT_700mV_25C | R | when | 40 | 0 | 0 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2), 0 of 1 states do not toggle Y | exact | 0.00 |
| TT_700mV_25C | R | cell_rise | 783 | 7 | -9.29% | FAx1_ASAP7_75t_R CI->SN when (A * B), on-grid slew 5, load 0.72 | 5% or floor | 185.70 |
| TT_700mV_25C | R | cell_fall | 783 | 0 | -2.37% | FAx1_ASAP7_75t_R B->SN when (A * !CI), on-grid slew 5, load 0.72 | 5% or floor | 47.34 |
| TT_700mV_25C | R | rise_transition | 783 | 0 | +2.70% | MAJIxp5_ASAP7_75t_R C->Y when (!A * B), on-grid slew 320, load 0.36 | 5% | 54.07 |
| TT_700mV_25C | R | fall_transition | 783 | 0 | +2.41% | FAx1_ASAP7_75t_R CI->SN when (!A * B), on-grid slew 5, load 0.72 | 5% | 48.12 |
| TT_700mV_25C | R | capacitance | 21 | 1 | -1.57% | NOR2xp33_ASAP7_75t_R A, slew 40, load 2.88, median of 1 arcs, the larger of rise and fall | 1% | 157.29 |
| TT_700mV_25C | R | rise_capacitance | 21 | 0 | +0.10% | NAND3xp33_ASAP7_75t_R C, slew 40, load 2.88, median of 1 arcs | 1% | 9.96 |
| TT_700mV_25C | R | fall_capacitance | 21 | 6 | +2.52% | FAx1_ASAP7_75t_R CI, slew 40, load 5.76, median of 6 arcs | 1% | 251.82 |
| TT_700mV_25C | R | leakage_power | 56 | 0 | +0.54% | AOI22xp5_ASAP7_75t_R (A1 * !A2 * !B1 * !B2), DC, VDD current x VDD | 2% or floor | 22.20 |
| TT_700mV_25C | R | cell_leakage_power | 9 | 0 | -0.14% | XNOR2xp5_ASAP7_75t_R all states, mean over the input states | 2% or floor | 6.94 |
| TT_700mV_25C | R | rise_power | 441 | 90 | -60.80% | FAx1_ASAP7_75t_R A->SN when (!B * !CI), on-grid slew 40, load 46.08 | 5% or floor | 1216.02 |
| TT_700mV_25C | R | fall_power | 441 | 27 | -189.13% | FAx1_ASAP7_75t_R CI->CON when (!A * B), on-grid slew 5, load 46.08 | 5% or floor | 2218.58 |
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
| TT_700mV_25C | R | normalized_driver_waveform | 68 | 0 | -0.20 floor | library INVx2_chain:rise, slew 5, level 0 (time from 50 %) | floor | 19.52 |
| TT_700mV_25C | SL | function | 4 | 0 | 0 | BUFx8_ASAP7_75t_SL Y, A: 0 of 2 vectors differ from DC | exact | 0.00 |
| TT_700mV_25C | SL | timing_sense | 7 | 0 | 0 | BUFx8_ASAP7_75t_SL A->Y, liberty positive_unate, reference positive_unate | exact | 0.00 |
| TT_700mV_25C | SL | cell_rise | 91 | 0 | -1.77% | NAND3xp33_ASAP7_75t_SL A->Y, off-grid slew 116.6, load 0.8816 | 5% or floor | 35.49 |
| TT_700mV_25C | SL | cell_fall | 91 | 0 | -1.92% | NAND3xp33_ASAP7_75t_SL C->Y, off-grid slew 116.6, load 0.8816 | 5% or floor | 37.03 |
| TT_700mV_25C | SL | rise_transition | 91 | 0 | -0.52% | NAND3xp33_ASAP7_75t_SL A->Y, off-grid slew 116.6, load 0.8816 | 5% | 10.43 |
| TT_700mV_25C | SL | fall_transition | 91 | 0 | +0.67% | NAND3xp33_ASAP7_75t_SL C->Y, off-grid slew 116.6, load 2.726 | 5% | 13.35 |
| TT_700mV_25C | SL | capacitance | 7 | 0 | +0.08% | NAND2xp5_ASAP7_75t_SL A, slew 40, load 2.88, median of 1 arcs, the larger of rise and fall | 1% | 7.87 |
| TT_700mV_25C | SL | rise_capacitance | 7 | 0 | +0.08% | NAND2xp5_ASAP7_75t_SL A, slew 40, load 2.88, median of 1 arcs | 1% | 7.87 |
| TT_700mV_25C | SL | fall_capacitance | 7 | 0 | -0.03% | INVx2_ASAP7_75t_SL A, slew 40, load 11.52, median of 1 arcs | 1% | 2.66 |
| TT_700mV_25C | SL | leakage_power | 16 | 0 | +0.02% | NAND3xp33_ASAP7_75t_SL (!A * !B * !C), DC, VDD current x VDD | 2% or floor | 0.88 |
| TT_700mV_25C | SL | cell_leakage_power | 4 | 0 | +0.00% | NAND3xp33_ASAP7_75t_SL all states, mean over the input states | 2% or floor | 0.05 |
| TT_700mV_25C | SL | rise_power | 63 | 0 | +2.76% | BUFx8_ASAP7_75t_SL A->Y, on-grid slew 320, load 368.6 | 5% or floor | 55.16 |
| TT_700mV_25C | SL | fall_power | 63 | 0 | -0.69% | BUFx8_ASAP7_75t_SL A->Y, on-grid slew 5, load 368.6 | 5% or floor | 13.84 |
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
| TT_700mV_25C | SL | normalized_driver_waveform | 68 | 8 | -1.82 floor | library INVx2_chain:rise, slew 320, level 0 (time from 50 %) | floor | 182.22 |

## Definitions against the shipped library

Median of (reference / shipped - 1), (values): pin capacitance as the reference measures it (the charge into the pin over its own edge at the middle of the grid, median over the pin's arcs, rise and fall) and as the charge from one DC state to the next; internal energy per output cycle (rise_power + fall_power at each grid point, the shipped VDD and VSS groups added).

| corner | flavour | pin capacitance, over its edge (ours) | pin capacitance, DC to DC | energy per output cycle (rise + fall) |
|---|---|---:|---:|---:|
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
- NAND3xp33_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 424.8 (C->Y), 133% of default_max_transition 320
- NOR2xp33_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 594.6 (A->Y), 186% of default_max_transition 320
- XNOR2xp5_ASAP7_75t_R TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 403.8 (A->Y), 126% of default_max_transition 320
- BUFx8_ASAP7_75t_SL TT_700mV_25C: slowest output transition at max_capacitance 368.64 from the fastest input: 347.6 (A->Y), 109% of default_max_transition 320
- INVx2_ASAP7_75t_SL TT_700mV_25C: slowest output transition at max_capacitance 92.16 from the fastest input: 312.6 (A->Y), 98% of default_max_transition 320
- NAND2xp5_ASAP7_75t_SL TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 235.8 (A->Y), 74% of default_max_transition 320
- NAND3xp33_ASAP7_75t_SL TT_700mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 316.7 (C->Y), 99% of default_max_transition 320
- BUFx8_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 368.64 from the fastest input: 1.268e+06 (A->Y), 32% of default_max_transition 3.98e+06
- FAx1_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 46.08 from the fastest input: 3.982e+06 (A->SN), 100% of default_max_transition 3.98e+06
- INVx2_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 92.16 from the fastest input: 1.25e+06 (A->Y), 31% of default_max_transition 3.98e+06
- NAND2xp5_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 1.286e+06 (A->Y), 32% of default_max_transition 3.98e+06
- NAND3xp33_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 1.978e+06 (A->Y), 50% of default_max_transition 3.98e+06
- XNOR2xp5_ASAP7_75t_R TT_150mV_25C: slowest output transition at max_capacitance 23.04 from the fastest input: 1.309e+06 (B->Y), 33% of default_max_transition 3.98e+06
- MAJIxp5_ASAP7_75t_L FF_350mV_0C: slowest output transition at max_capacitance 23.04 from the fastest input: 1192 (A->Y), 34% of default_max_transition 3540
- AOI22xp5_ASAP7_75t_R SS_500mV_100C: slowest output transition at max_capacitance 23.04 from the fastest input: 1040 (B1->Y), 34% of default_max_transition 3090

## Cost

- reference ngspice CPU 1181.2 s (963 edge and chain runs, 42 DC decks, 21 cells)
