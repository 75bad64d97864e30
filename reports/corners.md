# Accuracy per corner

Measured by `lowvolt validate --corner TT_700mV_25C,TT_500mV_25C,TT_350mV_25C,TT_150mV_25C,SS_150mV_100C --lib-dir build/full/lib --jobs 4 --build build/validate --matrix reports/corners.md`.

Off-grid: each table of each written Liberty is interpolated bilinearly (as OpenSTA does) at seeded, log-uniform (slew, load) points inside the grid that it never saw, and compared with a direct ngspice run of the kit's pristine netlist there. Errors are relative, in %; *worst* is the largest |error|, with its cell and arc. The bound is 5 % worst at every corner. *vs shipped*: median |error| against the shipped tables at the same index points (kit corners only). *abs/slew*: over the points outside 5 % only, the worst absolute error as a share of the point's input slew -- the scale on which a delay near zero (a slow input, a small load: the output switches before the input's 50 % point) is judged, where a relative error has none.

| corner | flavour | table | points | median | worst | worst at | abs/slew | vs shipped |
|---|---|---|---:|---:|---:|---|---:|---:|
| TT_700mV_25C | R | cell_rise | 414 | 0.04 | 2.71 | INVx2_ASAP7_75t_R A->Y, slew 102.1, load 8.654 | - | 2.08 |
| TT_700mV_25C | R | cell_fall | 414 | 0.05 | 2.72 | INVx2_ASAP7_75t_R A->Y, slew 102.1, load 8.654 | - | 4.52 |
| TT_700mV_25C | R | rise_transition | 414 | 0.09 | 1.93 | NAND2xp5_ASAP7_75t_R B->Y, slew 276.6, load 1.913 | - | 2.16 |
| TT_700mV_25C | R | fall_transition | 414 | 0.11 | 1.68 | NOR2xp33_ASAP7_75t_R A->Y, slew 215.6, load 1.272 | - | 3.63 |
| TT_500mV_25C | R | cell_rise | 414 | 0.10 | 3.28 | MAJIxp5_ASAP7_75t_R B->Y when (!A * C), slew 1442, load 2.058 | - | - |
| TT_500mV_25C | R | cell_fall | 414 | 0.14 | 2.97 | OAI211xp5_ASAP7_75t_R C->Y when (A1 * A2 * B), slew 1763, load 2.3 | - | - |
| TT_500mV_25C | R | rise_transition | 414 | 0.43 | 2.35 | AOI22xp5_ASAP7_75t_R B1->Y when (!A1 * !A2 * B2), slew 1708, load 0.5849 | - | - |
| TT_500mV_25C | R | fall_transition | 414 | 0.34 | 2.32 | AOI22xp5_ASAP7_75t_R B1->Y when (!A1 * !A2 * B2), slew 1708, load 0.5849 | - | - |
| TT_500mV_25C | SL | cell_rise | 414 | 0.14 | 2.92 | INVx2_ASAP7_75t_SL A->Y, slew 335.9, load 34.36 | - | - |
| TT_500mV_25C | SL | cell_fall | 414 | 0.23 | 16.64 | NAND3xp33_ASAP7_75t_SL C->Y, slew 994.9, load 0.7081 | 0.28 | - |
| TT_500mV_25C | SL | rise_transition | 414 | 0.40 | 2.40 | NOR2xp33_ASAP7_75t_SL B->Y, slew 69.6, load 0.5856 | - | - |
| TT_500mV_25C | SL | fall_transition | 414 | 0.40 | 1.72 | AOI22xp5_ASAP7_75t_SL B2->Y when (A1 * !A2 * B1), slew 979.7, load 4.101 | - | - |
| TT_350mV_25C | R | cell_rise | 414 | 0.08 | 2.93 | AOI22xp5_ASAP7_75t_R A2->Y when (A1 * !B1 * !B2), slew 5870, load 0.3974 | - | - |
| TT_350mV_25C | R | cell_fall | 414 | 0.03 | 2.48 | MAJIxp5_ASAP7_75t_R C->Y when (A * !B), slew 7333, load 0.3892 | - | - |
| TT_350mV_25C | R | rise_transition | 414 | 0.32 | 3.37 | NAND3xp33_ASAP7_75t_R B->Y, slew 588.5, load 0.8413 | - | - |
| TT_350mV_25C | R | fall_transition | 414 | 0.21 | 3.40 | INVx2_ASAP7_75t_R A->Y, slew 2951, load 33.61 | - | - |
| TT_350mV_25C | SL | cell_rise | 414 | 0.31 | 3.48 | NOR2xp33_ASAP7_75t_SL B->Y, slew 326.7, load 2.063 | - | - |
| TT_350mV_25C | SL | cell_fall | 414 | 0.48 | 3.62 | OAI211xp5_ASAP7_75t_SL C->Y when (A1 * A2 * B), slew 1667, load 0.8285 | - | - |
| TT_350mV_25C | SL | rise_transition | 414 | 0.54 | 2.54 | OAI211xp5_ASAP7_75t_SL C->Y when (A1 * A2 * B), slew 1667, load 9.597 | - | - |
| TT_350mV_25C | SL | fall_transition | 414 | 0.59 | 2.09 | MAJIxp5_ASAP7_75t_SL B->Y when (A * !C), slew 1739, load 1.926 | - | - |
| TT_150mV_25C | R | cell_rise | 414 | 0.12 | 36.09 | NOR2xp33_ASAP7_75t_R B->Y, slew 2.539e+06, load 0.414 | 0.06 | - |
| TT_150mV_25C | R | cell_fall | 414 | 0.03 | 1.39 | OAI211xp5_ASAP7_75t_R C->Y when (!A1 * A2 * B), slew 3.396e+06, load 0.9995 | - | - |
| TT_150mV_25C | R | rise_transition | 414 | 0.23 | 1.04 | INVx2_ASAP7_75t_R A->Y, slew 7.594e+04, load 1.833 | - | - |
| TT_150mV_25C | R | fall_transition | 414 | 0.18 | 0.99 | BUFx8_ASAP7_75t_R A->Y, slew 1.759e+05, load 6.683 | - | - |
| SS_150mV_100C | R | cell_rise | 414 | 0.57 | 168.29 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2), slew 2.19e+05, load 2.391 | 0.15 | - |
| SS_150mV_100C | R | cell_fall | 414 | 0.12 | 13.25 | FAx1_ASAP7_75t_R A->SN when (!B * CI), slew 4.107e+05, load 0.7418 | 0.05 | - |
| SS_150mV_100C | R | rise_transition | 414 | 0.17 | 0.67 | FAx1_ASAP7_75t_R A->SN when (B * !CI), slew 6.505e+04, load 1.652 | - | - |
| SS_150mV_100C | R | fall_transition | 414 | 0.13 | 0.45 | INVx2_ASAP7_75t_R A->Y, slew 7.157e+04, load 10.04 | - | - |

## Off-grid values outside 5 %: 25

- FAIL AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) cell_rise at off-grid slew 2.19e+05, load 2.391: liberty -84.6959, direct 124.019, error -168.29% (tolerance 5%); |direct| / slew 0.06%
- FAIL MAJIxp5_ASAP7_75t_R B->Y when (A * !C) cell_rise at off-grid slew 6.783e+05, load 7.168: liberty -2006.18, direct -1408.19, error +42.47% (tolerance 5%); |direct| / slew 0.21%
- FAIL NOR2xp33_ASAP7_75t_R B->Y cell_rise at off-grid slew 2.539e+06, load 0.414: liberty -5633.91, direct -4139.89, error +36.09% (tolerance 5%); |direct| / slew 0.16%
- FAIL OAI211xp5_ASAP7_75t_R B->Y when (A1 * A2 * C) cell_rise at off-grid slew 3.519e+05, load 2.246: liberty -1676.68, direct -1367.33, error +22.62% (tolerance 5%); |direct| / slew 0.39%
- FAIL FAx1_ASAP7_75t_R B->SN when (A * CI) cell_rise at off-grid slew 6.236e+05, load 11.37: liberty 1593.97, direct 2030.91, error -21.51% (tolerance 5%); |direct| / slew 0.33%
- FAIL NAND3xp33_ASAP7_75t_SL C->Y cell_fall at off-grid slew 994.9, load 0.7081: liberty 4.72146, direct 5.66369, error -16.64% (tolerance 5%); |direct| / slew 0.57%
- FAIL FAx1_ASAP7_75t_R B->CON when (!A * CI) cell_rise at off-grid slew 1.903e+05, load 1.309: liberty 1028.48, direct 1217.3, error -15.51% (tolerance 5%); |direct| / slew 0.64%
- FAIL OAI211xp5_ASAP7_75t_R B->Y when (A1 * !A2 * C) cell_rise at off-grid slew 3.519e+05, load 2.807: liberty -1940.9, direct -1688.38, error +14.96% (tolerance 5%); |direct| / slew 0.48%
- FAIL FAx1_ASAP7_75t_R A->SN when (!B * CI) cell_fall at off-grid slew 4.107e+05, load 0.7418: liberty -1829.42, direct -1615.38, error +13.25% (tolerance 5%); |direct| / slew 0.39%
- FAIL OAI211xp5_ASAP7_75t_R B->Y when (!A1 * A2 * C) cell_rise at off-grid slew 3.519e+05, load 2.807: liberty -2395.23, direct -2132.44, error +12.32% (tolerance 5%); |direct| / slew 0.61%
- FAIL NAND3xp33_ASAP7_75t_SL C->Y cell_fall at off-grid slew 994.9, load 0.9225: liberty 10.4669, direct 11.8914, error -11.98% (tolerance 5%); |direct| / slew 1.20%
- FAIL OAI211xp5_ASAP7_75t_R B->Y when (!A1 * A2 * C) cell_rise at off-grid slew 2.483e+05, load 2.13: liberty 1827.11, direct 2047.21, error -10.75% (tolerance 5%); |direct| / slew 0.82%
- FAIL MAJIxp5_ASAP7_75t_R B->Y when (A * !C) cell_rise at off-grid slew 1.16e+05, load 0.6912: liberty -276.09, direct -249.302, error +10.75% (tolerance 5%); |direct| / slew 0.21%
- FAIL FAx1_ASAP7_75t_R B->SN when (!A * !CI) cell_rise at off-grid slew 3.457e+05, load 3.081: liberty 2350.12, direct 2614.14, error -10.10% (tolerance 5%); |direct| / slew 0.76%
- FAIL NAND3xp33_ASAP7_75t_R C->Y cell_rise at off-grid slew 1.947e+05, load 1.706: liberty 2724.65, direct 3023.49, error -9.88% (tolerance 5%); |direct| / slew 1.55%
- FAIL FAx1_ASAP7_75t_R A->SN when (B * CI) cell_rise at off-grid slew 1.074e+05, load 1.157: liberty -1376.92, direct -1258.83, error +9.38% (tolerance 5%); |direct| / slew 1.17%
- FAIL OAI211xp5_ASAP7_75t_R B->Y when (A1 * !A2 * C) cell_rise at off-grid slew 2.483e+05, load 2.13: liberty 2249.33, direct 2462.34, error -8.65% (tolerance 5%); |direct| / slew 0.99%
- FAIL FAx1_ASAP7_75t_R B->SN when (A * CI) cell_rise at off-grid slew 6.236e+05, load 12.24: liberty 8228.28, direct 9003.49, error -8.61% (tolerance 5%); |direct| / slew 1.44%
- FAIL FAx1_ASAP7_75t_R B->CON when (A * !CI) cell_rise at off-grid slew 1.217e+06, load 15.72: liberty -13997.9, direct -12959.2, error +8.02% (tolerance 5%); |direct| / slew 1.06%
- FAIL AOI22xp5_ASAP7_75t_R A1->Y when (A2 * B1 * !B2) cell_rise at off-grid slew 2.19e+05, load 2.391: liberty 2535.99, direct 2748.24, error -7.72% (tolerance 5%); |direct| / slew 1.25%
- FAIL MAJIxp5_ASAP7_75t_R B->Y when (!A * C) cell_rise at off-grid slew 1.16e+05, load 1.207: liberty 891.274, direct 963.272, error -7.47% (tolerance 5%); |direct| / slew 0.83%
- FAIL FAx1_ASAP7_75t_SL CI->SN when (!A * !B) cell_fall at off-grid slew 855.4, load 1.805: liberty 29.9573, direct 32.3203, error -7.31% (tolerance 5%); |direct| / slew 3.78%
- FAIL AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * B2) cell_rise at off-grid slew 2.19e+05, load 2.391: liberty 3094.94, direct 3303.26, error -6.31% (tolerance 5%); |direct| / slew 1.51%
- FAIL NAND3xp33_ASAP7_75t_R B->Y cell_rise at off-grid slew 1.235e+05, load 0.6662: liberty -1386.1, direct -1304.77, error +6.23% (tolerance 5%); |direct| / slew 1.06%
- FAIL NAND2xp5_ASAP7_75t_SL A->Y cell_fall at off-grid slew 472.6, load 0.9213: liberty 17.8694, direct 18.864, error -5.27% (tolerance 5%); |direct| / slew 3.99%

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

- TT_700mV_25C: ok   INVx2_ASAP7_75t_R A->Y cell_fall at off-grid slew 102.1, load 8.654: liberty 44.57, direct 45.8179, error -2.72% (tolerance 5%)
- TT_500mV_25C: FAIL NAND3xp33_ASAP7_75t_SL C->Y cell_fall at off-grid slew 994.9, load 0.7081: liberty 4.72146, direct 5.66369, error -16.64% (tolerance 5%)
- TT_350mV_25C: ok   OAI211xp5_ASAP7_75t_SL C->Y when (A1 * A2 * B) cell_fall at off-grid slew 1667, load 0.8285: liberty 105.131, direct 109.075, error -3.62% (tolerance 5%)
- TT_150mV_25C: FAIL NOR2xp33_ASAP7_75t_R B->Y cell_rise at off-grid slew 2.539e+06, load 0.414: liberty -5633.91, direct -4139.89, error +36.09% (tolerance 5%)
- SS_150mV_100C: FAIL AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) cell_rise at off-grid slew 2.19e+05, load 2.391: liberty -84.6959, direct 124.019, error -168.29% (tolerance 5%)
