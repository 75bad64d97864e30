# Accuracy per corner

Measured by `lowvolt validate --corner TT_700mV_25C,TT_500mV_25C,TT_350mV_25C,TT_150mV_25C,FF_770mV_0C,FF_500mV_0C,FF_350mV_0C,FF_150mV_0C,SS_630mV_100C,SS_500mV_100C,SS_350mV_100C,SS_150mV_100C --lib-dir $BUILD_FULL/lib --build $BUILD_FULL/validate --fit-dir $BUILD_FULL/fit --matrix reports/corners.md --jobs 6 --report $VAL/all.txt`.

Off-grid: each table of each written Liberty is interpolated bilinearly (as OpenSTA does) at seeded, log-uniform (slew, load) points inside the grid that it never saw, and compared with a direct ngspice run of the kit's pristine netlist there. Errors are relative, in %; *worst* is the largest |error|, with its cell and arc. The bound is 5 % worst at every corner. *vs shipped*: median |error| against the shipped tables at the same index points (kit corners only). *abs/slew*: over the points outside 5 % only, the worst absolute error as a share of the point's input slew -- the scale on which a delay near zero (a slow input, a small load: the output switches before the input's 50 % point) is judged, where a relative error has none.

| corner | flavour | table | points | median | worst | worst at | abs/slew | vs shipped |
|---|---|---|---:|---:|---:|---|---:|---:|
| TT_700mV_25C | L | cell_rise | 414 | 0.05 | 2.29 | AOI22xp5_ASAP7_75t_L B2->Y when (!A1 * !A2 * B1), slew 126.4, load 4.608 | - | 1.59 |
| TT_700mV_25C | L | cell_fall | 414 | 0.06 | 2.92 | INVx2_ASAP7_75t_L A->Y, slew 115.6, load 1.89 | - | 4.06 |
| TT_700mV_25C | L | rise_transition | 414 | 0.22 | 1.60 | NOR2xp33_ASAP7_75t_L B->Y, slew 70.32, load 0.8772 | - | 1.67 |
| TT_700mV_25C | L | fall_transition | 414 | 0.20 | 1.59 | FAx1_ASAP7_75t_L CI->SN when (A * B), slew 112.3, load 1.719 | - | 2.29 |
| TT_700mV_25C | R | cell_rise | 414 | 0.04 | 2.49 | INVx2_ASAP7_75t_R A->Y, slew 65.98, load 4.073 | - | 2.08 |
| TT_700mV_25C | R | cell_fall | 414 | 0.03 | 2.50 | INVx2_ASAP7_75t_R A->Y, slew 65.98, load 4.073 | - | 4.52 |
| TT_700mV_25C | R | rise_transition | 414 | 0.10 | 2.04 | AOI22xp5_ASAP7_75t_R B2->Y when (A1 * !A2 * B1), slew 99.83, load 1.163 | - | 2.16 |
| TT_700mV_25C | R | fall_transition | 414 | 0.09 | 2.04 | NAND2xp5_ASAP7_75t_R B->Y, slew 51.87, load 0.818 | - | 3.63 |
| TT_700mV_25C | SL | cell_rise | 414 | 0.09 | 2.20 | NOR2xp33_ASAP7_75t_SL B->Y, slew 206.5, load 1.115 | - | 1.79 |
| TT_700mV_25C | SL | cell_fall | 414 | 0.12 | 325.84 | OAI211xp5_ASAP7_75t_SL C->Y when (!A1 * A2 * B), slew 311.5, load 0.51 | 0.20 | 3.41 |
| TT_700mV_25C | SL | rise_transition | 414 | 0.18 | 1.46 | MAJIxp5_ASAP7_75t_SL B->Y when (A * !C), slew 64.24, load 1.019 | - | 1.26 |
| TT_700mV_25C | SL | fall_transition | 414 | 0.18 | 1.11 | MAJIxp5_ASAP7_75t_SL B->Y when (A * !C), slew 36.29, load 1.778 | - | 1.67 |
| TT_500mV_25C | L | cell_rise | 414 | 0.36 | 3.16 | NOR2xp33_ASAP7_75t_L A->Y, slew 513.5, load 1.727 | - | - |
| TT_500mV_25C | L | cell_fall | 414 | 0.40 | 2.88 | INVx2_ASAP7_75t_L A->Y, slew 408.2, load 14.81 | - | - |
| TT_500mV_25C | L | rise_transition | 414 | 0.45 | 2.27 | OAI211xp5_ASAP7_75t_L B->Y when (A1 * A2 * C), slew 545.9, load 0.8433 | - | - |
| TT_500mV_25C | L | fall_transition | 414 | 0.42 | 2.35 | NOR2xp33_ASAP7_75t_L A->Y, slew 513.5, load 1.727 | - | - |
| TT_500mV_25C | R | cell_rise | 414 | 0.08 | 2.96 | NAND2xp5_ASAP7_75t_R B->Y, slew 318, load 1.987 | - | - |
| TT_500mV_25C | R | cell_fall | 414 | 0.08 | 2.78 | NAND2xp5_ASAP7_75t_R B->Y, slew 318, load 1.987 | - | - |
| TT_500mV_25C | R | rise_transition | 414 | 0.26 | 2.21 | INVx2_ASAP7_75t_R A->Y, slew 68.14, load 2.371 | - | - |
| TT_500mV_25C | R | fall_transition | 414 | 0.25 | 1.67 | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * A2 * B1), slew 364.3, load 6.508 | - | - |
| TT_500mV_25C | SL | cell_rise | 414 | 0.18 | 2.48 | INVx2_ASAP7_75t_SL A->Y, slew 88.36, load 5.071 | - | - |
| TT_500mV_25C | SL | cell_fall | 414 | 0.30 | 3.54 | OAI211xp5_ASAP7_75t_SL C->Y when (!A1 * A2 * B), slew 788.7, load 0.414 | - | - |
| TT_500mV_25C | SL | rise_transition | 414 | 0.23 | 2.04 | INVx2_ASAP7_75t_SL A->Y, slew 88.36, load 3.365 | - | - |
| TT_500mV_25C | SL | fall_transition | 414 | 0.24 | 2.11 | FAx1_ASAP7_75t_SL B->CON when (A * !CI), slew 77.84, load 0.7676 | - | - |
| TT_350mV_25C | L | cell_rise | 414 | 0.12 | 2.38 | NOR2xp33_ASAP7_75t_L A->Y, slew 485.8, load 0.8708 | - | - |
| TT_350mV_25C | L | cell_fall | 414 | 0.10 | 2.28 | NOR2xp33_ASAP7_75t_L A->Y, slew 485.8, load 0.8708 | - | - |
| TT_350mV_25C | L | rise_transition | 414 | 0.31 | 2.23 | NAND3xp33_ASAP7_75t_L A->Y, slew 48.1, load 0.4582 | - | - |
| TT_350mV_25C | L | fall_transition | 414 | 0.30 | 2.05 | XNOR2xp5_ASAP7_75t_L B->Y when !A, slew 269.9, load 1.386 | - | - |
| TT_350mV_25C | R | cell_rise | 414 | 0.07 | 2.94 | FAx1_ASAP7_75t_R B->SN when (A * CI), slew 811.1, load 37.82 | - | - |
| TT_350mV_25C | R | cell_fall | 414 | 0.03 | 2.22 | NAND2xp5_ASAP7_75t_R B->Y, slew 3475, load 0.4275 | - | - |
| TT_350mV_25C | R | rise_transition | 414 | 0.23 | 2.48 | AOI22xp5_ASAP7_75t_R B1->Y when (!A1 * !A2 * B2), slew 2554, load 6.285 | - | - |
| TT_350mV_25C | R | fall_transition | 414 | 0.13 | 2.37 | AOI22xp5_ASAP7_75t_R B1->Y when (!A1 * !A2 * B2), slew 2554, load 6.285 | - | - |
| TT_350mV_25C | SL | cell_rise | 414 | 0.10 | 3.47 | INVx2_ASAP7_75t_SL A->Y, slew 1676, load 14.84 | - | - |
| TT_350mV_25C | SL | cell_fall | 414 | 0.18 | 3.79 | INVx2_ASAP7_75t_SL A->Y, slew 1676, load 14.84 | - | - |
| TT_350mV_25C | SL | rise_transition | 414 | 0.40 | 2.85 | INVx2_ASAP7_75t_SL A->Y, slew 1676, load 14.84 | - | - |
| TT_350mV_25C | SL | fall_transition | 414 | 0.36 | 2.53 | INVx2_ASAP7_75t_SL A->Y, slew 1676, load 14.84 | - | - |
| TT_150mV_25C | L | cell_rise | 414 | 0.49 | 3.62 | INVx2_ASAP7_75t_L A->Y, slew 2.323e+05, load 7.934 | - | - |
| TT_150mV_25C | L | cell_fall | 414 | 0.26 | 3.27 | OAI211xp5_ASAP7_75t_L A2->Y, slew 2.062e+05, load 4.046 | - | - |
| TT_150mV_25C | L | rise_transition | 414 | 0.78 | 2.62 | NAND2xp5_ASAP7_75t_L A->Y, slew 1.137e+05, load 14.92 | - | - |
| TT_150mV_25C | L | fall_transition | 414 | 0.68 | 2.33 | INVx2_ASAP7_75t_L A->Y, slew 2.323e+05, load 7.934 | - | - |
| TT_150mV_25C | R | cell_rise | 414 | 0.36 | 3.65 | NAND2xp5_ASAP7_75t_R B->Y, slew 1.147e+06, load 9.49 | - | - |
| TT_150mV_25C | R | cell_fall | 414 | 0.06 | 2.44 | NAND2xp5_ASAP7_75t_R B->Y, slew 1.147e+06, load 9.49 | - | - |
| TT_150mV_25C | R | rise_transition | 414 | 0.47 | 2.04 | BUFx8_ASAP7_75t_R A->Y, slew 2.436e+06, load 7.038 | - | - |
| TT_150mV_25C | R | fall_transition | 414 | 0.38 | 1.93 | BUFx8_ASAP7_75t_R A->Y, slew 2.436e+06, load 7.038 | - | - |
| TT_150mV_25C | SL | cell_rise | 414 | 0.26 | 3.16 | INVx2_ASAP7_75t_SL A->Y, slew 1.528e+04, load 29.78 | - | - |
| TT_150mV_25C | SL | cell_fall | 414 | 0.22 | 3.10 | INVx2_ASAP7_75t_SL A->Y, slew 1.528e+04, load 29.78 | - | - |
| TT_150mV_25C | SL | rise_transition | 414 | 0.60 | 1.95 | NAND2xp5_ASAP7_75t_SL A->Y, slew 8264, load 2.101 | - | - |
| TT_150mV_25C | SL | fall_transition | 414 | 0.59 | 1.83 | INVx2_ASAP7_75t_SL A->Y, slew 7728, load 65.28 | - | - |
| FF_770mV_0C | L | cell_rise | 414 | 0.06 | 2.67 | XNOR2xp5_ASAP7_75t_L A->Y when B, slew 234.9, load 1.079 | - | 1.35 |
| FF_770mV_0C | L | cell_fall | 414 | 0.06 | 4.97 | AOI22xp5_ASAP7_75t_L B1->Y when (A1 * !A2 * B2), slew 236.8, load 0.6806 | - | 2.76 |
| FF_770mV_0C | L | rise_transition | 414 | 0.24 | 1.99 | FAx1_ASAP7_75t_L B->CON when (A * !CI), slew 61.1, load 0.8667 | - | 1.35 |
| FF_770mV_0C | L | fall_transition | 414 | 0.22 | 2.54 | MAJIxp5_ASAP7_75t_L A->Y when (B * !C), slew 29.88, load 0.5008 | - | 1.43 |
| FF_770mV_0C | R | cell_rise | 414 | 0.03 | 2.31 | MAJIxp5_ASAP7_75t_R A->Y when (!B * C), slew 108.5, load 2.299 | - | 1.68 |
| FF_770mV_0C | R | cell_fall | 414 | 0.03 | 2.50 | MAJIxp5_ASAP7_75t_R A->Y when (B * !C), slew 108.5, load 2.299 | - | 2.94 |
| FF_770mV_0C | R | rise_transition | 414 | 0.12 | 1.82 | MAJIxp5_ASAP7_75t_R A->Y when (B * !C), slew 108.5, load 2.299 | - | 1.34 |
| FF_770mV_0C | R | fall_transition | 414 | 0.12 | 1.63 | MAJIxp5_ASAP7_75t_R A->Y when (!B * C), slew 108.5, load 2.299 | - | 2.06 |
| FF_770mV_0C | SL | cell_rise | 414 | 0.08 | 2.31 | NAND3xp33_ASAP7_75t_SL A->Y, slew 216.9, load 3.473 | - | 1.90 |
| FF_770mV_0C | SL | cell_fall | 414 | 0.06 | 20.24 | FAx1_ASAP7_75t_SL CI->SN when (!A * !B), slew 177.6, load 0.884 | 0.12 | 2.19 |
| FF_770mV_0C | SL | rise_transition | 414 | 0.19 | 2.37 | AOI22xp5_ASAP7_75t_SL B2->Y when (A1 * !A2 * B1), slew 25.27, load 0.5145 | - | 1.77 |
| FF_770mV_0C | SL | fall_transition | 414 | 0.22 | 1.16 | AOI22xp5_ASAP7_75t_SL B2->Y when (!A1 * A2 * B1), slew 25.27, load 0.5145 | - | 1.15 |
| FF_500mV_0C | R | cell_rise | 414 | 0.05 | 2.63 | MAJIxp5_ASAP7_75t_R A->Y when (!B * C), slew 635.6, load 4.665 | - | - |
| FF_500mV_0C | R | cell_fall | 414 | 0.08 | 2.55 | MAJIxp5_ASAP7_75t_R A->Y when (B * !C), slew 635.6, load 4.665 | - | - |
| FF_500mV_0C | R | rise_transition | 414 | 0.39 | 2.45 | INVx2_ASAP7_75t_R A->Y, slew 48.36, load 2.124 | - | - |
| FF_500mV_0C | R | fall_transition | 414 | 0.31 | 1.90 | NAND2xp5_ASAP7_75t_R B->Y, slew 22.83, load 0.4697 | - | - |
| FF_350mV_0C | L | cell_rise | 414 | 0.05 | 2.36 | AOI22xp5_ASAP7_75t_L A2->Y when (A1 * !B1 * !B2), slew 452.3, load 0.5804 | - | - |
| FF_350mV_0C | L | cell_fall | 414 | 0.17 | 2.51 | MAJIxp5_ASAP7_75t_L B->Y when (!A * C), slew 460.6, load 1.858 | - | - |
| FF_350mV_0C | L | rise_transition | 414 | 0.30 | 2.45 | AOI22xp5_ASAP7_75t_L B2->Y when (!A1 * !A2 * B1), slew 241, load 2.046 | - | - |
| FF_350mV_0C | L | fall_transition | 414 | 0.26 | 2.31 | AOI22xp5_ASAP7_75t_L B2->Y when (!A1 * A2 * B1), slew 241, load 2.046 | - | - |
| FF_350mV_0C | R | cell_rise | 414 | 0.04 | 2.47 | XNOR2xp5_ASAP7_75t_R B->Y when !A, slew 5771, load 0.904 | - | - |
| FF_350mV_0C | R | cell_fall | 414 | 0.02 | 2.48 | XNOR2xp5_ASAP7_75t_R B->Y when !A, slew 5771, load 0.904 | - | - |
| FF_350mV_0C | R | rise_transition | 414 | 0.16 | 3.08 | NOR2xp33_ASAP7_75t_R B->Y, slew 7164, load 7.546 | - | - |
| FF_350mV_0C | R | fall_transition | 414 | 0.17 | 3.82 | NOR2xp33_ASAP7_75t_R B->Y, slew 7164, load 7.546 | - | - |
| FF_150mV_0C | L | cell_rise | 414 | 0.11 | 2.88 | NOR2xp33_ASAP7_75t_L A->Y, slew 1.461e+05, load 1.989 | - | - |
| FF_150mV_0C | L | cell_fall | 414 | 0.18 | 2.97 | AOI22xp5_ASAP7_75t_L A1->Y when (A2 * B1 * !B2), slew 4.059e+04, load 0.9897 | - | - |
| FF_150mV_0C | L | rise_transition | 414 | 0.47 | 2.63 | NAND3xp33_ASAP7_75t_L B->Y, slew 4.34e+04, load 4.238 | - | - |
| FF_150mV_0C | L | fall_transition | 414 | 0.45 | 3.28 | INVx2_ASAP7_75t_L A->Y, slew 2.386e+04, load 8.362 | - | - |
| FF_150mV_0C | R | cell_rise | 414 | 0.15 | 3.74 | INVx2_ASAP7_75t_R A->Y, slew 4.149e+06, load 9.492 | - | - |
| FF_150mV_0C | R | cell_fall | 414 | 0.06 | 3.93 | INVx2_ASAP7_75t_R A->Y, slew 4.149e+06, load 9.492 | - | - |
| FF_150mV_0C | R | rise_transition | 414 | 0.40 | 2.76 | INVx2_ASAP7_75t_R A->Y, slew 4.149e+06, load 9.492 | - | - |
| FF_150mV_0C | R | fall_transition | 414 | 0.40 | 2.84 | INVx2_ASAP7_75t_R A->Y, slew 4.149e+06, load 9.492 | - | - |
| FF_150mV_0C | SL | cell_rise | 414 | 0.15 | 2.61 | NOR2xp33_ASAP7_75t_SL B->Y, slew 1.666e+04, load 1.073 | - | - |
| FF_150mV_0C | SL | cell_fall | 414 | 0.43 | 3.13 | FAx1_ASAP7_75t_SL B->SN when (!A * !CI), slew 1.684e+04, load 4.052 | - | - |
| FF_150mV_0C | SL | rise_transition | 414 | 0.67 | 2.43 | AOI22xp5_ASAP7_75t_SL A2->Y when (A1 * !B1 * !B2), slew 1599, load 0.5793 | - | - |
| FF_150mV_0C | SL | fall_transition | 414 | 0.76 | 2.46 | NOR2xp33_ASAP7_75t_SL A->Y, slew 2.131e+04, load 16.59 | - | - |
| SS_630mV_100C | L | cell_rise | 414 | 0.05 | 2.74 | INVx2_ASAP7_75t_L A->Y, slew 240.7, load 14.49 | - | 2.08 |
| SS_630mV_100C | L | cell_fall | 414 | 0.04 | 2.95 | INVx2_ASAP7_75t_L A->Y, slew 240.7, load 4.243 | - | 6.18 |
| SS_630mV_100C | L | rise_transition | 414 | 0.16 | 1.90 | INVx2_ASAP7_75t_L A->Y, slew 240.7, load 4.243 | - | 2.66 |
| SS_630mV_100C | L | fall_transition | 414 | 0.13 | 1.80 | OAI211xp5_ASAP7_75t_L A2->Y, slew 63.42, load 0.4913 | - | 4.09 |
| SS_630mV_100C | R | cell_rise | 414 | 0.05 | 2.62 | INVx2_ASAP7_75t_R A->Y, slew 51.01, load 2.151 | - | 2.55 |
| SS_630mV_100C | R | cell_fall | 414 | 0.02 | 2.39 | INVx2_ASAP7_75t_R A->Y, slew 51.01, load 2.151 | - | 6.94 |
| SS_630mV_100C | R | rise_transition | 414 | 0.05 | 1.88 | OAI211xp5_ASAP7_75t_R B->Y when (!A1 * A2 * C), slew 222.6, load 1.23 | - | 3.43 |
| SS_630mV_100C | R | fall_transition | 414 | 0.06 | 1.33 | FAx1_ASAP7_75t_R B->CON when (!A * CI), slew 126.2, load 2.193 | - | 6.25 |
| SS_630mV_100C | SL | cell_rise | 414 | 0.05 | 2.02 | NAND2xp5_ASAP7_75t_SL B->Y, slew 244, load 3.753 | - | 2.39 |
| SS_630mV_100C | SL | cell_fall | 414 | 0.04 | 17.18 | NAND2xp5_ASAP7_75t_SL A->Y, slew 287.3, load 0.4026 | 0.10 | 5.18 |
| SS_630mV_100C | SL | rise_transition | 414 | 0.12 | 1.50 | NOR2xp33_ASAP7_75t_SL B->Y, slew 64.42, load 0.6005 | - | 2.12 |
| SS_630mV_100C | SL | fall_transition | 414 | 0.14 | 1.60 | XNOR2xp5_ASAP7_75t_SL B->Y when !A, slew 32.37, load 0.8433 | - | 2.83 |
| SS_500mV_100C | R | cell_rise | 414 | 0.09 | 2.71 | NAND3xp33_ASAP7_75t_R B->Y, slew 364.5, load 3.628 | - | - |
| SS_500mV_100C | R | cell_fall | 414 | 0.06 | 2.08 | AOI22xp5_ASAP7_75t_R B2->Y when (A1 * !A2 * B1), slew 87.26, load 0.5434 | - | - |
| SS_500mV_100C | R | rise_transition | 414 | 0.31 | 1.65 | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * A2 * B1), slew 87.26, load 0.5434 | - | - |
| SS_500mV_100C | R | fall_transition | 414 | 0.22 | 1.59 | AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * A2 * B1), slew 87.26, load 0.5434 | - | - |
| SS_350mV_100C | R | cell_rise | 414 | 0.14 | 4.12 | FAx1_ASAP7_75t_R B->CON when (A * !CI), slew 144.2, load 2.528 | - | - |
| SS_350mV_100C | R | cell_fall | 414 | 0.03 | 1.68 | NAND3xp33_ASAP7_75t_R B->Y, slew 7224, load 4.283 | - | - |
| SS_350mV_100C | R | rise_transition | 414 | 0.36 | 1.86 | AOI22xp5_ASAP7_75t_R B1->Y when (!A1 * !A2 * B2), slew 96.63, load 0.4393 | - | - |
| SS_350mV_100C | R | fall_transition | 414 | 0.18 | 1.74 | INVx2_ASAP7_75t_R A->Y, slew 394.6, load 3.931 | - | - |
| SS_150mV_100C | L | cell_rise | 414 | 0.66 | 761.42 | FAx1_ASAP7_75t_L A->CON when (B * !CI), slew 3.414e+04, load 1.429 | 0.31 | - |
| SS_150mV_100C | L | cell_fall | 414 | 0.16 | 39.28 | FAx1_ASAP7_75t_L A->SN when (!B * CI), slew 9.281e+04, load 0.8945 | 0.07 | - |
| SS_150mV_100C | L | rise_transition | 414 | 0.20 | 1.42 | BUFx8_ASAP7_75t_L A->Y, slew 8087, load 71.23 | - | - |
| SS_150mV_100C | L | fall_transition | 414 | 0.16 | 0.87 | BUFx8_ASAP7_75t_L A->Y, slew 2.705e+04, load 9.133 | - | - |
| SS_150mV_100C | R | cell_rise | 414 | 0.63 | 116.13 | NOR2xp33_ASAP7_75t_R B->Y, slew 6.343e+05, load 5.579 | 0.43 | - |
| SS_150mV_100C | R | cell_fall | 414 | 0.15 | 109.85 | BUFx8_ASAP7_75t_R A->Y, slew 6.691e+05, load 17.83 | 0.11 | - |
| SS_150mV_100C | R | rise_transition | 414 | 0.24 | 1.42 | NAND2xp5_ASAP7_75t_R A->Y, slew 3.318e+04, load 4.077 | - | - |
| SS_150mV_100C | R | fall_transition | 414 | 0.16 | 0.79 | NOR2xp33_ASAP7_75t_R A->Y, slew 1.997e+05, load 0.9362 | - | - |
| SS_150mV_100C | SL | cell_rise | 414 | 0.44 | 703.72 | NOR2xp33_ASAP7_75t_SL B->Y, slew 9808, load 2.08 | 0.33 | - |
| SS_150mV_100C | SL | cell_fall | 414 | 0.16 | 5.03 | FAx1_ASAP7_75t_SL A->SN when (B * !CI), slew 1.832e+04, load 2.142 | 0.09 | - |
| SS_150mV_100C | SL | rise_transition | 414 | 0.12 | 0.92 | NAND2xp5_ASAP7_75t_SL A->Y, slew 1452, load 1.667 | - | - |
| SS_150mV_100C | SL | fall_transition | 414 | 0.12 | 0.77 | INVx2_ASAP7_75t_SL A->Y, slew 2862, load 20.37 | - | - |

## Off-grid values outside 5 %: 95

- FAIL FAx1_ASAP7_75t_L A->CON when (B * !CI) cell_rise at off-grid slew 3.414e+04, load 1.429: liberty -17.315, direct -2.01006, error +761.42% (tolerance 5%); |direct| / slew 0.01%
- FAIL NOR2xp33_ASAP7_75t_SL B->Y cell_rise at off-grid slew 9808, load 2.08: liberty -22.8162, direct 3.77924, error -703.72% (tolerance 5%); |direct| / slew 0.04%
- FAIL FAx1_ASAP7_75t_L CI->SN when (!A * !B) cell_rise at off-grid slew 4.591e+04, load 1.171: liberty -29.2088, direct 9.11586, error -420.42% (tolerance 5%); |direct| / slew 0.02%
- FAIL OAI211xp5_ASAP7_75t_SL C->Y when (!A1 * A2 * B) cell_fall at off-grid slew 311.5, load 0.51: liberty -0.0746581, direct 0.0330583, error -325.84% (tolerance 5%); |direct| / slew 0.01%
- FAIL AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * B2) cell_rise at off-grid slew 9850, load 2.229: liberty -18.3249, direct -5.00626, error +266.04% (tolerance 5%); |direct| / slew 0.05%
- FAIL NOR2xp33_ASAP7_75t_L B->Y cell_rise at off-grid slew 2.457e+04, load 0.9105: liberty -88.7928, direct -26.1286, error +239.83% (tolerance 5%); |direct| / slew 0.11%
- FAIL NOR2xp33_ASAP7_75t_R B->Y cell_rise at off-grid slew 6.343e+05, load 5.579: liberty -83.6315, direct 518.442, error -116.13% (tolerance 5%); |direct| / slew 0.08%
- FAIL BUFx8_ASAP7_75t_R A->Y cell_fall at off-grid slew 6.691e+05, load 17.83: liberty -27.5869, direct 279.952, error -109.85% (tolerance 5%); |direct| / slew 0.04%
- FAIL AOI22xp5_ASAP7_75t_L B2->Y when (A1 * !A2 * B1) cell_rise at off-grid slew 2.384e+04, load 0.8753: liberty 6.28136, direct 32.6138, error -80.74% (tolerance 5%); |direct| / slew 0.14%
- FAIL AOI22xp5_ASAP7_75t_L B2->Y when (!A1 * !A2 * B1) cell_rise at off-grid slew 2.384e+04, load 1.113: liberty 10.9611, direct 47.1993, error -76.78% (tolerance 5%); |direct| / slew 0.20%
- FAIL FAx1_ASAP7_75t_L B->CON when (!A * CI) cell_rise at off-grid slew 1.02e+05, load 4.163: liberty -80.0659, direct -48.5738, error +64.83% (tolerance 5%); |direct| / slew 0.05%
- FAIL FAx1_ASAP7_75t_R B->CON when (A * !CI) cell_rise at off-grid slew 1.575e+05, load 1.306: liberty -332.85, direct -210.852, error +57.86% (tolerance 5%); |direct| / slew 0.13%
- FAIL FAx1_ASAP7_75t_L B->CON when (A * !CI) cell_rise at off-grid slew 1.456e+05, load 9.568: liberty 73.7286, direct 166.968, error -55.84% (tolerance 5%); |direct| / slew 0.11%
- FAIL AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * B1 * !B2) cell_rise at off-grid slew 9850, load 2.229: liberty -39.0142, direct -25.293, error +54.25% (tolerance 5%); |direct| / slew 0.26%
- FAIL OAI211xp5_ASAP7_75t_SL C->Y when (A1 * A2 * B) cell_fall at off-grid slew 311.5, load 0.51: liberty 0.0935081, direct 0.202622, error -53.85% (tolerance 5%); |direct| / slew 0.07%
- FAIL FAx1_ASAP7_75t_L A->SN when (!B * CI) cell_fall at off-grid slew 9.281e+04, load 0.8945: liberty -220.477, direct -158.294, error +39.28% (tolerance 5%); |direct| / slew 0.17%
- FAIL NAND3xp33_ASAP7_75t_L C->Y cell_rise at off-grid slew 5.384e+04, load 2.135: liberty 173.826, direct 284.344, error -38.87% (tolerance 5%); |direct| / slew 0.53%
- FAIL INVx2_ASAP7_75t_R A->Y cell_rise at off-grid slew 1.773e+05, load 2.996: liberty -606.161, direct -440.272, error +37.68% (tolerance 5%); |direct| / slew 0.25%
- FAIL NAND2xp5_ASAP7_75t_SL B->Y cell_rise at off-grid slew 5784, load 0.5883: liberty 14.0203, direct 19.1934, error -26.95% (tolerance 5%); |direct| / slew 0.33%
- FAIL AOI22xp5_ASAP7_75t_R B2->Y when (!A1 * A2 * B1) cell_rise at off-grid slew 2.433e+05, load 2.201: liberty -2806.97, direct -2242.11, error +25.19% (tolerance 5%); |direct| / slew 0.92%
- FAIL NOR2xp33_ASAP7_75t_L B->Y cell_rise at off-grid slew 2.514e+04, load 1.073: liberty 250.364, direct 327.254, error -23.50% (tolerance 5%); |direct| / slew 1.30%
- FAIL OAI211xp5_ASAP7_75t_SL C->Y when (A1 * !A2 * B) cell_rise at off-grid slew 2.304e+04, load 5.224: liberty -65.5033, direct -54.2166, error +20.82% (tolerance 5%); |direct| / slew 0.24%
- FAIL AOI22xp5_ASAP7_75t_L B2->Y when (!A1 * A2 * B1) cell_rise at off-grid slew 2.384e+04, load 0.8753: liberty 108.505, direct 136.629, error -20.58% (tolerance 5%); |direct| / slew 0.57%
- FAIL FAx1_ASAP7_75t_SL CI->SN when (!A * !B) cell_fall at off-grid slew 177.6, load 0.884: liberty -1.25959, direct -1.04758, error +20.24% (tolerance 5%); |direct| / slew 0.59%
- FAIL AOI22xp5_ASAP7_75t_R B2->Y when (A1 * !A2 * B1) cell_rise at off-grid slew 2.433e+05, load 2.201: liberty -3418.59, direct -2849.96, error +19.95% (tolerance 5%); |direct| / slew 1.17%
- FAIL FAx1_ASAP7_75t_SL CI->SN when (!A * !B) cell_rise at off-grid slew 1.93e+04, load 1.999: liberty -89.3383, direct -74.5236, error +19.88% (tolerance 5%); |direct| / slew 0.39%
- FAIL OAI211xp5_ASAP7_75t_SL C->Y when (!A1 * A2 * B) cell_rise at off-grid slew 2.304e+04, load 5.224: liberty -71.4636, direct -60.0148, error +19.08% (tolerance 5%); |direct| / slew 0.26%
- FAIL FAx1_ASAP7_75t_R B->SN when (!A * CI) cell_fall at off-grid slew 5.863e+05, load 1.605: liberty 2626.78, direct 3241.88, error -18.97% (tolerance 5%); |direct| / slew 0.55%
- FAIL FAx1_ASAP7_75t_R B->CON when (A * !CI) cell_rise at off-grid slew 1.575e+05, load 1.378: liberty 362.168, direct 446.122, error -18.82% (tolerance 5%); |direct| / slew 0.28%
- FAIL AOI22xp5_ASAP7_75t_L B1->Y when (!A1 * A2 * B2) cell_rise at off-grid slew 1.035e+05, load 4.753: liberty -426.636, direct -360.714, error +18.28% (tolerance 5%); |direct| / slew 0.35%

## 150 mV against the device thresholds

Constant-current threshold VT0 (I0 = 100 nA x Weff/L per fin) at |VDS| = 150 mV, from `lowvolt fit` (reports/devicefit.md):

| process | flavour | VT0 nmos (mV) | VT0 pmos (mV) | margin below the lower (mV) |
|---|---|---:|---:|---:|
| FF | L | 224.0 | 236.9 | 74.0 |
| FF | R | 291.5 | 296.6 | 141.5 |
| FF | SL | 162.1 | 175.7 | 12.1 |
| SS | L | 207.7 | 190.2 | 40.2 |
| SS | R | 276.8 | 251.6 | 101.6 |
| SS | SL | 144.9 | 128.1 | -21.9 |
| TT | L | 225.2 | 228.4 | 75.2 |
| TT | R | 293.3 | 288.7 | 138.7 |
| TT | SL | 162.9 | 166.9 | 12.9 |

## Worst point per corner

- TT_700mV_25C: FAIL OAI211xp5_ASAP7_75t_SL C->Y when (!A1 * A2 * B) cell_fall at off-grid slew 311.5, load 0.51: liberty -0.0746581, direct 0.0330583, error -325.84% (tolerance 5%)
- TT_500mV_25C: ok   OAI211xp5_ASAP7_75t_SL C->Y when (!A1 * A2 * B) cell_fall at off-grid slew 788.7, load 0.414: liberty 4.6734, direct 4.84511, error -3.54% (tolerance 5%)
- TT_350mV_25C: ok   INVx2_ASAP7_75t_SL A->Y cell_fall at off-grid slew 1676, load 14.84: liberty 327.546, direct 340.434, error -3.79% (tolerance 5%)
- TT_150mV_25C: ok   NAND2xp5_ASAP7_75t_R B->Y cell_rise at off-grid slew 1.147e+06, load 9.49: liberty 564072, direct 585456, error -3.65% (tolerance 5%)
- FF_770mV_0C: FAIL FAx1_ASAP7_75t_SL CI->SN when (!A * !B) cell_fall at off-grid slew 177.6, load 0.884: liberty -1.25959, direct -1.04758, error +20.24% (tolerance 5%)
- FF_500mV_0C: ok   MAJIxp5_ASAP7_75t_R A->Y when (!B * C) cell_rise at off-grid slew 635.6, load 4.665: liberty 290.626, direct 298.488, error -2.63% (tolerance 5%)
- FF_350mV_0C: ok   NOR2xp33_ASAP7_75t_R B->Y fall_transition at off-grid slew 7164, load 7.546: liberty 1903.53, direct 1833.46, error +3.82% (tolerance 5%)
- FF_150mV_0C: ok   INVx2_ASAP7_75t_R A->Y cell_fall at off-grid slew 4.149e+06, load 9.492: liberty 1.10213e+06, direct 1.1472e+06, error -3.93% (tolerance 5%)
- SS_630mV_100C: FAIL NAND2xp5_ASAP7_75t_SL A->Y cell_fall at off-grid slew 287.3, load 0.4026: liberty 1.02948, direct 1.24296, error -17.18% (tolerance 5%)
- SS_500mV_100C: ok   NAND3xp33_ASAP7_75t_R B->Y cell_rise at off-grid slew 364.5, load 3.628: liberty 190.289, direct 195.588, error -2.71% (tolerance 5%)
- SS_350mV_100C: ok   FAx1_ASAP7_75t_R B->CON when (A * !CI) cell_rise at off-grid slew 144.2, load 2.528: liberty 288.456, direct 277.051, error +4.12% (tolerance 5%)
- SS_150mV_100C: FAIL FAx1_ASAP7_75t_L A->CON when (B * !CI) cell_rise at off-grid slew 3.414e+04, load 1.429: liberty -17.315, direct -2.01006, error +761.42% (tolerance 5%)
