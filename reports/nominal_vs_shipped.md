# Our tables against the shipped ASAP7 NLDM tables

Relative error (ours / shipped - 1) of every cell_rise, cell_fall, rise_transition and fall_transition value at the shipped index points; `label` names the netlist the tables were characterised from (pex = Calibre-extracted .sp, cdl = plain). Written by `lowvolt compare`.

## Per flavour, all four tables together

| label | corner | flavour | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|
| cdl | FF_770mV_0C | L | 12740.00 | 6.90 | 20.86 | 167.58 | -6.53 |
| cdl | FF_770mV_0C | R | 12740.00 | 6.66 | 20.61 | 41.81 | -6.46 |
| cdl | FF_770mV_0C | SL | 12740.00 | 7.12 | 21.50 | 5520.47 | -6.76 |
| cdl | SS_630mV_100C | L | 12740.00 | 5.38 | 21.17 | 44.93 | -4.86 |
| cdl | SS_630mV_100C | R | 12740.00 | 5.75 | 21.07 | 45.90 | -4.47 |
| cdl | SS_630mV_100C | SL | 12740.00 | 5.83 | 21.48 | 181.84 | -5.33 |
| cdl | TT_700mV_25C | L | 12740.00 | 6.31 | 21.05 | 48.65 | -6.03 |
| cdl | TT_700mV_25C | R | 12740.00 | 5.96 | 20.91 | 43.50 | -5.80 |
| cdl | TT_700mV_25C | SL | 12740.00 | 6.60 | 21.37 | 4525.46 | -6.17 |
| pex | FF_770mV_0C | L | 12740.00 | 1.66 | 5.43 | 1895.24 | 0.48 |
| pex | FF_770mV_0C | R | 12740.00 | 1.97 | 5.26 | 38.98 | 1.02 |
| pex | FF_770mV_0C | SL | 12740.00 | 1.68 | 6.06 | 4800.76 | 0.05 |
| pex | SS_630mV_100C | L | 12740.00 | 3.01 | 6.74 | 51.78 | 2.79 |
| pex | SS_630mV_100C | R | 12740.00 | 3.78 | 7.87 | 24.16 | 3.63 |
| pex | SS_630mV_100C | SL | 12740.00 | 2.77 | 5.85 | 1586.72 | 2.08 |
| pex | TT_700mV_25C | L | 12740.00 | 2.17 | 4.96 | 107.21 | 1.42 |
| pex | TT_700mV_25C | R | 12740.00 | 2.68 | 5.77 | 26.71 | 2.09 |
| pex | TT_700mV_25C | SL | 12740.00 | 2.05 | 5.89 | 15668.88 | 0.88 |

## Per flavour x table type x corner

| label | corner | flavour | table | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| cdl | FF_770mV_0C | L | cell_fall | 3185.00 | 5.46 | 21.71 | 167.58 | -3.93 |
| cdl | FF_770mV_0C | L | cell_rise | 3185.00 | 7.59 | 21.28 | 86.25 | -7.33 |
| cdl | FF_770mV_0C | L | fall_transition | 3185.00 | 5.81 | 19.69 | 39.05 | -5.81 |
| cdl | FF_770mV_0C | L | rise_transition | 3185.00 | 8.65 | 21.03 | 41.38 | -8.65 |
| cdl | FF_770mV_0C | R | cell_fall | 3185.00 | 4.88 | 19.61 | 40.61 | -3.56 |
| cdl | FF_770mV_0C | R | cell_rise | 3185.00 | 7.32 | 20.78 | 40.88 | -7.21 |
| cdl | FF_770mV_0C | R | fall_transition | 3185.00 | 6.14 | 20.23 | 39.45 | -6.12 |
| cdl | FF_770mV_0C | R | rise_transition | 3185.00 | 8.15 | 21.60 | 41.81 | -8.15 |
| cdl | FF_770mV_0C | SL | cell_fall | 3185.00 | 6.27 | 24.88 | 5404.04 | -4.49 |
| cdl | FF_770mV_0C | SL | cell_rise | 3185.00 | 8.23 | 22.46 | 5520.47 | -7.89 |
| cdl | FF_770mV_0C | SL | fall_transition | 3185.00 | 5.29 | 18.48 | 38.46 | -5.25 |
| cdl | FF_770mV_0C | SL | rise_transition | 3185.00 | 8.77 | 19.84 | 40.98 | -8.77 |
| cdl | SS_630mV_100C | L | cell_fall | 3185.00 | 4.88 | 20.23 | 44.93 | -1.58 |
| cdl | SS_630mV_100C | L | cell_rise | 3185.00 | 6.87 | 22.59 | 44.49 | -6.77 |
| cdl | SS_630mV_100C | L | fall_transition | 3185.00 | 4.27 | 19.36 | 40.32 | -4.22 |
| cdl | SS_630mV_100C | L | rise_transition | 3185.00 | 6.56 | 21.68 | 42.49 | -6.56 |
| cdl | SS_630mV_100C | R | cell_fall | 3185.00 | 5.67 | 18.84 | 45.90 | -1.43 |
| cdl | SS_630mV_100C | R | cell_rise | 3185.00 | 6.75 | 22.41 | 45.57 | -6.75 |
| cdl | SS_630mV_100C | R | fall_transition | 3185.00 | 5.49 | 19.85 | 40.01 | -3.35 |
| cdl | SS_630mV_100C | R | rise_transition | 3185.00 | 5.76 | 22.09 | 42.14 | -5.76 |
| cdl | SS_630mV_100C | SL | cell_fall | 3185.00 | 4.68 | 22.60 | 181.84 | -1.98 |
| cdl | SS_630mV_100C | SL | cell_rise | 3185.00 | 7.73 | 23.14 | 85.92 | -7.60 |
| cdl | SS_630mV_100C | SL | fall_transition | 3185.00 | 3.98 | 19.43 | 40.71 | -3.94 |
| cdl | SS_630mV_100C | SL | rise_transition | 3185.00 | 7.19 | 20.97 | 42.72 | -7.19 |
| cdl | TT_700mV_25C | L | cell_fall | 3185.00 | 4.68 | 20.88 | 48.65 | -2.89 |
| cdl | TT_700mV_25C | L | cell_rise | 3185.00 | 7.28 | 21.60 | 46.87 | -7.15 |
| cdl | TT_700mV_25C | L | fall_transition | 3185.00 | 5.38 | 19.98 | 39.99 | -5.38 |
| cdl | TT_700mV_25C | L | rise_transition | 3185.00 | 7.83 | 21.75 | 42.33 | -7.83 |
| cdl | TT_700mV_25C | R | cell_fall | 3185.00 | 4.33 | 19.26 | 43.50 | -3.01 |
| cdl | TT_700mV_25C | R | cell_rise | 3185.00 | 6.97 | 21.50 | 43.37 | -6.97 |
| cdl | TT_700mV_25C | R | fall_transition | 3185.00 | 5.44 | 20.57 | 40.03 | -5.44 |
| cdl | TT_700mV_25C | R | rise_transition | 3185.00 | 7.40 | 22.14 | 42.32 | -7.40 |
| cdl | TT_700mV_25C | SL | cell_fall | 3185.00 | 5.53 | 23.25 | 4525.46 | -3.39 |
| cdl | TT_700mV_25C | SL | cell_rise | 3185.00 | 8.03 | 22.36 | 304.99 | -7.82 |
| cdl | TT_700mV_25C | SL | fall_transition | 3185.00 | 4.84 | 19.29 | 39.85 | -4.80 |
| cdl | TT_700mV_25C | SL | rise_transition | 3185.00 | 8.41 | 20.80 | 42.11 | -8.41 |
| pex | FF_770mV_0C | L | cell_fall | 3185.00 | 2.78 | 12.64 | 1895.24 | 2.76 |
| pex | FF_770mV_0C | L | cell_rise | 3185.00 | 1.36 | 3.73 | 53.10 | -0.75 |
| pex | FF_770mV_0C | L | fall_transition | 3185.00 | 1.41 | 3.15 | 20.41 | 0.41 |
| pex | FF_770mV_0C | L | rise_transition | 3185.00 | 1.26 | 5.42 | 8.41 | -0.79 |
| pex | FF_770mV_0C | R | cell_fall | 3185.00 | 3.02 | 10.76 | 38.98 | 2.96 |
| pex | FF_770mV_0C | R | cell_rise | 3185.00 | 1.66 | 4.46 | 23.60 | 0.05 |
| pex | FF_770mV_0C | R | fall_transition | 3185.00 | 2.03 | 3.87 | 11.92 | 1.26 |
| pex | FF_770mV_0C | R | rise_transition | 3185.00 | 1.33 | 5.34 | 9.94 | -0.09 |
| pex | FF_770mV_0C | SL | cell_fall | 3185.00 | 2.20 | 14.13 | 4800.76 | 2.12 |
| pex | FF_770mV_0C | SL | cell_rise | 3185.00 | 1.93 | 4.07 | 2928.03 | -1.59 |
| pex | FF_770mV_0C | SL | fall_transition | 3185.00 | 1.13 | 3.20 | 23.18 | 0.28 |
| pex | FF_770mV_0C | SL | rise_transition | 3185.00 | 1.72 | 6.36 | 13.05 | -1.55 |
| pex | SS_630mV_100C | L | cell_fall | 3185.00 | 6.20 | 11.99 | 51.78 | 6.20 |
| pex | SS_630mV_100C | L | cell_rise | 3185.00 | 2.09 | 4.50 | 26.92 | 1.13 |
| pex | SS_630mV_100C | L | fall_transition | 3185.00 | 4.08 | 5.29 | 23.43 | 4.01 |
| pex | SS_630mV_100C | L | rise_transition | 3185.00 | 2.64 | 3.79 | 12.26 | 1.96 |
| pex | SS_630mV_100C | R | cell_fall | 3185.00 | 6.96 | 9.32 | 24.16 | 6.96 |
| pex | SS_630mV_100C | R | cell_rise | 3185.00 | 2.54 | 5.16 | 16.94 | 1.86 |
| pex | SS_630mV_100C | R | fall_transition | 3185.00 | 6.22 | 7.29 | 17.59 | 6.16 |
| pex | SS_630mV_100C | R | rise_transition | 3185.00 | 3.42 | 4.35 | 11.66 | 3.06 |
| pex | SS_630mV_100C | SL | cell_fall | 3185.00 | 5.21 | 14.79 | 1586.72 | 5.20 |
| pex | SS_630mV_100C | SL | cell_rise | 3185.00 | 2.43 | 4.06 | 59.62 | 0.43 |
| pex | SS_630mV_100C | SL | fall_transition | 3185.00 | 2.79 | 4.00 | 21.09 | 2.51 |
| pex | SS_630mV_100C | SL | rise_transition | 3185.00 | 2.11 | 5.12 | 12.93 | 0.94 |
| pex | TT_700mV_25C | L | cell_fall | 3185.00 | 4.07 | 12.32 | 107.21 | 4.07 |
| pex | TT_700mV_25C | L | cell_rise | 3185.00 | 1.60 | 3.76 | 33.60 | -0.05 |
| pex | TT_700mV_25C | L | fall_transition | 3185.00 | 2.27 | 3.11 | 11.47 | 1.54 |
| pex | TT_700mV_25C | L | rise_transition | 3185.00 | 1.67 | 4.66 | 9.84 | 0.37 |
| pex | TT_700mV_25C | R | cell_fall | 3185.00 | 4.54 | 9.33 | 26.71 | 4.54 |
| pex | TT_700mV_25C | R | cell_rise | 3185.00 | 2.07 | 4.51 | 19.83 | 0.71 |
| pex | TT_700mV_25C | R | fall_transition | 3185.00 | 3.61 | 4.44 | 13.91 | 3.00 |
| pex | TT_700mV_25C | R | rise_transition | 3185.00 | 2.16 | 5.37 | 12.02 | 1.28 |
| pex | TT_700mV_25C | SL | cell_fall | 3185.00 | 3.42 | 14.27 | 15668.88 | 3.40 |
| pex | TT_700mV_25C | SL | cell_rise | 3185.00 | 1.82 | 4.01 | 183.94 | -0.94 |
| pex | TT_700mV_25C | SL | fall_transition | 3185.00 | 1.64 | 3.01 | 20.93 | 1.04 |
| pex | TT_700mV_25C | SL | rise_transition | 3185.00 | 1.25 | 5.89 | 11.10 | -0.55 |

## Worst point per flavour x corner

| label | corner | flavour | cell | arc | table | slew | load | ours | shipped | error % |
|---|---|---|---|---|---|---|---|---|---|---|
| pex | TT_700mV_25C | SL | AOI22xp5 | B1->Y when (!A1 * !A2 * B2) | cell_fall | 320.00 | 0.72 | 4.00 | 0.03 | 15668.88 |
| cdl | FF_770mV_0C | SL | XNOR2xp5 | A->Y when B | cell_rise | 320.00 | 1.44 | -4.38 | 0.08 | -5520.47 |
| pex | FF_770mV_0C | SL | OAI211xp5 | C->Y when (!A1 * A2 * B) | cell_fall | 160.00 | 0.36 | 1.15 | -0.02 | -4800.76 |
| cdl | TT_700mV_25C | SL | AOI22xp5 | B1->Y | cell_fall | 320.00 | 0.72 | 1.17 | 0.03 | 4525.46 |
| pex | FF_770mV_0C | L | AOI22xp5 | B1->Y when (!A1 * !A2 * B2) | cell_fall | 320.00 | 0.36 | 3.02 | -0.17 | -1895.24 |
| pex | SS_630mV_100C | SL | OAI211xp5 | C->Y when (A1 * A2 * B) | cell_fall | 320.00 | 0.36 | 4.63 | -0.31 | -1586.72 |
| cdl | SS_630mV_100C | SL | FAx1 | A->SN when (!B * !CI) | cell_fall | 320.00 | 0.72 | 7.42 | 2.63 | 181.84 |
| cdl | FF_770mV_0C | L | FAx1 | A->SN when (!B * !CI) | cell_fall | 320.00 | 0.72 | 8.68 | 3.24 | 167.58 |
| pex | TT_700mV_25C | L | AOI22xp5 | B1->Y when (A1 * !A2 * B2) | cell_fall | 320.00 | 0.36 | 9.48 | 4.58 | 107.21 |
| pex | SS_630mV_100C | L | AOI22xp5 | B1->Y when (A1 * !A2 * B2) | cell_fall | 320.00 | 0.36 | 20.43 | 13.46 | 51.78 |
| cdl | TT_700mV_25C | L | FAx1 | B->SN when (A * CI) | cell_fall | 320.00 | 0.72 | 30.61 | 20.59 | 48.65 |
| cdl | SS_630mV_100C | R | XNOR2xp5 | B->Y when A | cell_fall | 5.00 | 0.36 | 14.34 | 26.51 | -45.90 |
| cdl | SS_630mV_100C | L | XNOR2xp5 | B->Y when A | cell_fall | 5.00 | 0.36 | 11.09 | 20.15 | -44.93 |
| cdl | TT_700mV_25C | R | XNOR2xp5 | B->Y when A | cell_fall | 5.00 | 0.36 | 10.12 | 17.91 | -43.50 |
| cdl | FF_770mV_0C | R | XNOR2xp5 | A->Y when B | rise_transition | 5.00 | 0.36 | 3.71 | 6.38 | -41.81 |
| pex | FF_770mV_0C | R | AOI22xp5 | B1->Y when (A1 * !A2 * B2) | cell_fall | 320.00 | 0.36 | 16.60 | 11.95 | 38.98 |
| pex | TT_700mV_25C | R | AOI22xp5 | B1->Y when (A1 * !A2 * B2) | cell_fall | 320.00 | 0.36 | 31.08 | 24.53 | 26.71 |
| pex | SS_630mV_100C | R | MAJIxp5 | A->Y | cell_fall | 320.00 | 0.36 | 58.37 | 47.01 | 24.16 |

## Worst absolute difference per flavour x corner (library time unit)

| label | corner | flavour | cell | arc | table | slew | load | ours | shipped | diff | error % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pex | SS_630mV_100C | R | FAx1 | B->SN when (!A * CI) | cell_fall | 5.00 | 46.08 | 1526.76 | 1418.03 | 108.73 | 7.67 |
| cdl | SS_630mV_100C | R | FAx1 | A->SN when (!B * CI) | cell_fall | 320.00 | 46.08 | 1589.65 | 1494.10 | 95.55 | 6.40 |
| pex | SS_630mV_100C | L | FAx1 | A->SN when (B * !CI) | cell_fall | 5.00 | 46.08 | 1102.22 | 1033.99 | 68.23 | 6.60 |
| cdl | SS_630mV_100C | L | FAx1 | A->SN when (!B * CI) | cell_fall | 320.00 | 46.08 | 1148.66 | 1081.09 | 67.57 | 6.25 |
| cdl | TT_700mV_25C | R | FAx1 | A->SN when (B * !CI) | cell_rise | 320.00 | 46.08 | 943.86 | 894.60 | 49.26 | 5.51 |
| pex | TT_700mV_25C | R | FAx1 | A->SN when (B * !CI) | cell_fall | 5.00 | 46.08 | 932.55 | 884.12 | 48.43 | 5.48 |
| cdl | SS_630mV_100C | SL | FAx1 | A->SN when (B * !CI) | cell_rise | 320.00 | 46.08 | 862.48 | 814.88 | 47.60 | 5.84 |
| pex | SS_630mV_100C | SL | FAx1 | CI->SN when (!A * B) | cell_fall | 5.00 | 46.08 | 862.43 | 816.28 | 46.15 | 5.65 |
| cdl | FF_770mV_0C | SL | BUFx8 | A->Y | rise_transition | 320.00 | 368.64 | 225.40 | 268.44 | -43.04 | -16.03 |
| cdl | FF_770mV_0C | L | BUFx8 | A->Y | rise_transition | 320.00 | 368.64 | 243.49 | 285.06 | -41.57 | -14.58 |
| cdl | TT_700mV_25C | L | FAx1 | A->SN when (B * !CI) | cell_rise | 320.00 | 46.08 | 736.29 | 697.35 | 38.94 | 5.58 |
| cdl | TT_700mV_25C | SL | FAx1 | B->CON when (!A * CI) | cell_rise | 320.00 | 46.08 | 291.64 | 330.03 | -38.39 | -11.63 |
| cdl | FF_770mV_0C | R | BUFx8 | A->Y | rise_transition | 320.00 | 368.64 | 273.97 | 311.50 | -37.53 | -12.05 |
| pex | TT_700mV_25C | L | FAx1 | B->SN when (!A * CI) | cell_fall | 5.00 | 46.08 | 696.78 | 666.02 | 30.76 | 4.62 |
| pex | FF_770mV_0C | R | FAx1 | A->SN when (!B * CI) | cell_fall | 5.00 | 46.08 | 599.09 | 576.17 | 22.92 | 3.98 |
| pex | TT_700mV_25C | SL | FAx1 | A->SN when (B * !CI) | cell_fall | 20.00 | 46.08 | 576.36 | 554.71 | 21.65 | 3.90 |
| pex | FF_770mV_0C | L | FAx1 | A->SN when (!B * CI) | cell_fall | 5.00 | 46.08 | 478.91 | 462.92 | 16.00 | 3.46 |
| pex | FF_770mV_0C | SL | NAND3xp33 | C->Y | rise_transition | 320.00 | 23.04 | 231.00 | 246.18 | -15.18 | -6.16 |

## By input slew (index_1), all cells and corners

Where the relative error is large the shipped value is near zero: a slow input ramp and a tiny load make the 50 %-50 % delay a few ps or negative, and then a difference of a few ps is hundreds of per cent. The absolute differences below grow with the input slew, as a difference in input waveform shape would (ours: a linear ramp).

| label | table | slew | median % | p90 % | median abs diff | worst abs diff |
|---|---|---|---|---|---|---|
| cdl | cell_fall | 5.00 | 6.21 | 23.88 | 1.84 | 87.89 |
| cdl | cell_fall | 10.00 | 6.36 | 22.83 | 1.91 | 87.97 |
| cdl | cell_fall | 20.00 | 6.19 | 21.07 | 1.94 | 88.14 |
| cdl | cell_fall | 40.00 | 5.58 | 19.21 | 1.99 | 88.70 |
| cdl | cell_fall | 80.00 | 4.33 | 17.55 | 1.93 | 89.83 |
| cdl | cell_fall | 160.00 | 3.24 | 18.59 | 1.67 | 92.14 |
| cdl | cell_fall | 320.00 | 4.94 | 23.23 | 3.01 | 95.55 |
| cdl | cell_rise | 5.00 | 7.88 | 25.46 | 2.27 | 70.19 |
| cdl | cell_rise | 10.00 | 8.10 | 24.46 | 2.42 | 70.51 |
| cdl | cell_rise | 20.00 | 8.52 | 22.92 | 2.67 | 71.14 |
| cdl | cell_rise | 40.00 | 8.61 | 20.90 | 3.10 | 71.77 |
| cdl | cell_rise | 80.00 | 7.61 | 19.00 | 3.78 | 74.15 |
| cdl | cell_rise | 160.00 | 6.69 | 18.18 | 4.81 | 76.75 |
| cdl | cell_rise | 320.00 | 6.09 | 18.51 | 5.93 | 85.18 |
| cdl | fall_transition | 5.00 | 5.35 | 24.25 | 2.88 | 75.19 |
| cdl | fall_transition | 10.00 | 5.47 | 23.77 | 2.93 | 75.26 |
| cdl | fall_transition | 20.00 | 5.87 | 21.81 | 3.10 | 75.30 |
| cdl | fall_transition | 40.00 | 6.12 | 19.29 | 3.39 | 75.33 |
| cdl | fall_transition | 80.00 | 5.88 | 16.08 | 3.89 | 75.35 |
| cdl | fall_transition | 160.00 | 4.97 | 13.23 | 4.39 | 75.37 |
| cdl | fall_transition | 320.00 | 4.13 | 11.33 | 5.03 | 73.48 |
| cdl | rise_transition | 5.00 | 6.44 | 24.75 | 3.48 | 50.79 |
| cdl | rise_transition | 10.00 | 6.66 | 24.38 | 3.51 | 50.81 |
| cdl | rise_transition | 20.00 | 7.14 | 23.15 | 3.70 | 50.82 |
| cdl | rise_transition | 40.00 | 8.02 | 21.19 | 4.30 | 50.82 |
| cdl | rise_transition | 80.00 | 8.63 | 18.75 | 5.42 | 50.84 |
| cdl | rise_transition | 160.00 | 8.38 | 16.50 | 7.36 | 50.86 |
| cdl | rise_transition | 320.00 | 7.73 | 15.05 | 10.29 | 50.89 |
| pex | cell_fall | 5.00 | 3.87 | 7.23 | 1.27 | 108.73 |
| pex | cell_fall | 10.00 | 3.56 | 6.92 | 1.18 | 108.57 |
| pex | cell_fall | 20.00 | 3.37 | 6.63 | 0.98 | 108.50 |
| pex | cell_fall | 40.00 | 3.53 | 7.17 | 0.97 | 108.07 |
| pex | cell_fall | 80.00 | 4.24 | 10.38 | 1.53 | 107.23 |
| pex | cell_fall | 160.00 | 5.59 | 17.69 | 2.81 | 106.26 |
| pex | cell_fall | 320.00 | 8.42 | 32.02 | 5.29 | 101.21 |
| pex | cell_rise | 5.00 | 1.74 | 3.72 | 0.60 | 87.97 |
| pex | cell_rise | 10.00 | 1.78 | 3.97 | 0.50 | 88.03 |
| pex | cell_rise | 20.00 | 2.00 | 4.12 | 0.62 | 88.05 |
| pex | cell_rise | 40.00 | 1.98 | 4.03 | 0.81 | 87.65 |
| pex | cell_rise | 80.00 | 1.88 | 4.13 | 1.00 | 87.64 |
| pex | cell_rise | 160.00 | 1.94 | 4.75 | 1.39 | 86.45 |
| pex | cell_rise | 320.00 | 2.22 | 5.88 | 1.79 | 85.65 |
| pex | fall_transition | 5.00 | 3.02 | 6.97 | 1.71 | 91.69 |
| pex | fall_transition | 10.00 | 2.81 | 6.87 | 1.67 | 91.69 |
| pex | fall_transition | 20.00 | 2.60 | 6.09 | 1.37 | 91.69 |
| pex | fall_transition | 40.00 | 2.26 | 5.56 | 1.19 | 91.69 |
| pex | fall_transition | 80.00 | 1.70 | 5.05 | 1.08 | 91.69 |
| pex | fall_transition | 160.00 | 1.38 | 4.41 | 1.12 | 91.70 |
| pex | fall_transition | 320.00 | 1.35 | 4.15 | 1.39 | 90.05 |
| pex | rise_transition | 5.00 | 1.55 | 3.35 | 1.03 | 70.95 |
| pex | rise_transition | 10.00 | 1.61 | 3.51 | 1.01 | 70.96 |
| pex | rise_transition | 20.00 | 1.75 | 4.18 | 0.96 | 70.96 |
| pex | rise_transition | 40.00 | 2.14 | 5.43 | 1.32 | 70.96 |
| pex | rise_transition | 80.00 | 2.44 | 5.63 | 1.93 | 70.97 |
| pex | rise_transition | 160.00 | 2.80 | 5.98 | 3.10 | 70.97 |
| pex | rise_transition | 320.00 | 3.15 | 6.85 | 5.03 | 70.99 |

## Per cell

| label | corner | flavour | cell | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| cdl | FF_770mV_0C | L | AOI22xp5 | 3136.00 | 5.38 | 15.51 | 112.46 | -5.09 |
| cdl | FF_770mV_0C | L | BUFx8 | 196.00 | 17.20 | 26.49 | 31.31 | -17.20 |
| cdl | FF_770mV_0C | L | FAx1 | 4116.00 | 7.29 | 23.65 | 167.58 | -6.49 |
| cdl | FF_770mV_0C | L | INVx2 | 196.00 | 4.33 | 10.07 | 49.81 | -3.68 |
| cdl | FF_770mV_0C | L | MAJIxp5 | 1764.00 | 7.61 | 19.88 | 34.49 | -7.46 |
| cdl | FF_770mV_0C | L | NAND3xp33 | 588.00 | 7.31 | 20.67 | 70.02 | -7.26 |
| cdl | FF_770mV_0C | L | OAI211xp5 | 1960.00 | 7.03 | 19.11 | 136.10 | -6.88 |
| cdl | FF_770mV_0C | L | XNOR2xp5 | 784.00 | 10.52 | 31.01 | 86.25 | -10.47 |
| cdl | FF_770mV_0C | R | AOI22xp5 | 3136.00 | 5.42 | 15.71 | 27.72 | -5.16 |
| cdl | FF_770mV_0C | R | BUFx8 | 196.00 | 16.02 | 26.40 | 30.53 | -16.02 |
| cdl | FF_770mV_0C | R | FAx1 | 4116.00 | 6.74 | 22.53 | 38.48 | -6.13 |
| cdl | FF_770mV_0C | R | INVx2 | 196.00 | 3.98 | 10.07 | 18.44 | -3.56 |
| cdl | FF_770mV_0C | R | MAJIxp5 | 1764.00 | 7.21 | 19.78 | 35.76 | -7.21 |
| cdl | FF_770mV_0C | R | NAND3xp33 | 588.00 | 7.16 | 20.24 | 32.44 | -7.09 |
| cdl | FF_770mV_0C | R | OAI211xp5 | 1960.00 | 6.83 | 19.41 | 33.69 | -6.79 |
| cdl | FF_770mV_0C | R | XNOR2xp5 | 784.00 | 10.43 | 30.84 | 41.81 | -10.43 |
| cdl | FF_770mV_0C | SL | AOI22xp5 | 3136.00 | 5.44 | 15.06 | 461.82 | -5.04 |
| cdl | FF_770mV_0C | SL | BUFx8 | 196.00 | 18.19 | 28.34 | 35.00 | -18.19 |
| cdl | FF_770mV_0C | SL | FAx1 | 4116.00 | 7.92 | 25.28 | 3234.63 | -7.01 |
| cdl | FF_770mV_0C | SL | INVx2 | 196.00 | 4.56 | 10.80 | 70.40 | -3.88 |
| cdl | FF_770mV_0C | SL | MAJIxp5 | 1764.00 | 7.69 | 19.93 | 197.67 | -7.58 |
| cdl | FF_770mV_0C | SL | NAND3xp33 | 588.00 | 7.23 | 20.71 | 306.42 | -7.11 |
| cdl | FF_770mV_0C | SL | OAI211xp5 | 1960.00 | 6.85 | 18.67 | 5404.04 | -6.69 |
| cdl | FF_770mV_0C | SL | XNOR2xp5 | 784.00 | 10.86 | 31.40 | 5520.47 | -10.58 |
| cdl | SS_630mV_100C | L | AOI22xp5 | 3136.00 | 4.62 | 16.17 | 29.71 | -3.70 |
| cdl | SS_630mV_100C | L | BUFx8 | 196.00 | 13.96 | 27.59 | 33.35 | -13.96 |
| cdl | SS_630mV_100C | L | FAx1 | 4116.00 | 5.09 | 22.51 | 37.65 | -4.42 |
| cdl | SS_630mV_100C | L | INVx2 | 196.00 | 3.20 | 9.52 | 22.06 | -1.60 |
| cdl | SS_630mV_100C | L | MAJIxp5 | 1764.00 | 5.99 | 21.35 | 34.92 | -5.89 |
| cdl | SS_630mV_100C | L | NAND3xp33 | 588.00 | 6.09 | 21.44 | 33.30 | -5.92 |
| cdl | SS_630mV_100C | L | OAI211xp5 | 1960.00 | 5.86 | 19.86 | 34.40 | -5.62 |
| cdl | SS_630mV_100C | L | XNOR2xp5 | 784.00 | 9.26 | 32.07 | 44.93 | -9.26 |
| cdl | SS_630mV_100C | R | AOI22xp5 | 3136.00 | 5.39 | 16.58 | 29.94 | -3.41 |
| cdl | SS_630mV_100C | R | BUFx8 | 196.00 | 13.49 | 27.78 | 34.70 | -13.49 |
| cdl | SS_630mV_100C | R | FAx1 | 4116.00 | 5.28 | 21.76 | 37.18 | -3.38 |
| cdl | SS_630mV_100C | R | INVx2 | 196.00 | 4.12 | 9.50 | 15.41 | -0.65 |
| cdl | SS_630mV_100C | R | MAJIxp5 | 1764.00 | 5.75 | 21.35 | 36.51 | -5.40 |
| cdl | SS_630mV_100C | R | NAND3xp33 | 588.00 | 6.85 | 21.44 | 32.87 | -5.91 |
| cdl | SS_630mV_100C | R | OAI211xp5 | 1960.00 | 6.24 | 20.06 | 34.58 | -5.52 |
| cdl | SS_630mV_100C | R | XNOR2xp5 | 784.00 | 8.96 | 32.42 | 45.90 | -8.96 |
| cdl | SS_630mV_100C | SL | AOI22xp5 | 3136.00 | 4.64 | 16.36 | 159.59 | -3.87 |
| cdl | SS_630mV_100C | SL | BUFx8 | 196.00 | 14.90 | 28.67 | 34.26 | -14.90 |
| cdl | SS_630mV_100C | SL | FAx1 | 4116.00 | 5.84 | 23.87 | 181.84 | -5.09 |
| cdl | SS_630mV_100C | SL | INVx2 | 196.00 | 3.17 | 10.16 | 54.94 | -2.11 |
| cdl | SS_630mV_100C | SL | MAJIxp5 | 1764.00 | 6.54 | 21.37 | 34.02 | -6.07 |
| cdl | SS_630mV_100C | SL | NAND3xp33 | 588.00 | 6.22 | 21.44 | 75.64 | -6.13 |
| cdl | SS_630mV_100C | SL | OAI211xp5 | 1960.00 | 5.94 | 19.59 | 166.44 | -5.80 |
| cdl | SS_630mV_100C | SL | XNOR2xp5 | 784.00 | 9.87 | 31.86 | 85.92 | -9.32 |
| cdl | TT_700mV_25C | L | AOI22xp5 | 3136.00 | 5.12 | 15.83 | 28.87 | -4.69 |
| cdl | TT_700mV_25C | L | BUFx8 | 196.00 | 16.31 | 27.42 | 31.22 | -16.31 |
| cdl | TT_700mV_25C | L | FAx1 | 4116.00 | 6.37 | 22.80 | 48.65 | -5.62 |
| cdl | TT_700mV_25C | L | INVx2 | 196.00 | 3.49 | 9.96 | 27.66 | -2.74 |
| cdl | TT_700mV_25C | L | MAJIxp5 | 1764.00 | 6.92 | 20.50 | 35.46 | -6.85 |
| cdl | TT_700mV_25C | L | NAND3xp33 | 588.00 | 6.79 | 21.01 | 32.89 | -6.72 |
| cdl | TT_700mV_25C | L | OAI211xp5 | 1960.00 | 6.52 | 19.74 | 34.05 | -6.37 |
| cdl | TT_700mV_25C | L | XNOR2xp5 | 784.00 | 10.05 | 31.64 | 46.87 | -10.05 |
| cdl | TT_700mV_25C | R | AOI22xp5 | 3136.00 | 4.93 | 16.45 | 29.23 | -4.74 |
| cdl | TT_700mV_25C | R | BUFx8 | 196.00 | 14.82 | 28.39 | 32.57 | -14.82 |
| cdl | TT_700mV_25C | R | FAx1 | 4116.00 | 5.60 | 21.93 | 37.79 | -5.27 |
| cdl | TT_700mV_25C | R | INVx2 | 196.00 | 3.33 | 10.41 | 15.94 | -2.43 |
| cdl | TT_700mV_25C | R | MAJIxp5 | 1764.00 | 6.62 | 20.47 | 36.77 | -6.62 |
| cdl | TT_700mV_25C | R | NAND3xp33 | 588.00 | 6.65 | 21.39 | 33.30 | -6.65 |
| cdl | TT_700mV_25C | R | OAI211xp5 | 1960.00 | 6.44 | 20.47 | 33.87 | -6.44 |
| cdl | TT_700mV_25C | R | XNOR2xp5 | 784.00 | 9.89 | 31.36 | 43.50 | -9.89 |
| cdl | TT_700mV_25C | SL | AOI22xp5 | 3136.00 | 5.11 | 15.77 | 4525.46 | -4.71 |
| cdl | TT_700mV_25C | SL | BUFx8 | 196.00 | 17.18 | 28.06 | 33.78 | -17.18 |
| cdl | TT_700mV_25C | SL | FAx1 | 4116.00 | 7.00 | 24.00 | 430.35 | -6.18 |
| cdl | TT_700mV_25C | SL | INVx2 | 196.00 | 3.81 | 10.57 | 159.91 | -3.18 |
| cdl | TT_700mV_25C | SL | MAJIxp5 | 1764.00 | 7.34 | 20.25 | 91.15 | -7.14 |
| cdl | TT_700mV_25C | SL | NAND3xp33 | 588.00 | 6.95 | 21.24 | 63.69 | -6.94 |
| cdl | TT_700mV_25C | SL | OAI211xp5 | 1960.00 | 6.77 | 19.61 | 87.23 | -6.50 |
| cdl | TT_700mV_25C | SL | XNOR2xp5 | 784.00 | 10.69 | 31.62 | 520.41 | -10.29 |
| pex | FF_770mV_0C | L | AOI22xp5 | 3136.00 | 1.77 | 6.37 | 1895.24 | 0.02 |
| pex | FF_770mV_0C | L | BUFx8 | 196.00 | 1.21 | 4.00 | 11.87 | 0.88 |
| pex | FF_770mV_0C | L | FAx1 | 4116.00 | 1.55 | 4.06 | 211.60 | 0.88 |
| pex | FF_770mV_0C | L | INVx2 | 196.00 | 1.56 | 5.86 | 88.66 | -0.02 |
| pex | FF_770mV_0C | L | MAJIxp5 | 1764.00 | 1.77 | 6.06 | 205.48 | 0.18 |
| pex | FF_770mV_0C | L | NAND3xp33 | 588.00 | 1.83 | 6.04 | 172.13 | -0.00 |
| pex | FF_770mV_0C | L | OAI211xp5 | 1960.00 | 1.74 | 5.98 | 443.59 | 0.12 |
| pex | FF_770mV_0C | L | XNOR2xp5 | 784.00 | 1.58 | 5.90 | 207.26 | 0.90 |
| pex | FF_770mV_0C | R | AOI22xp5 | 3136.00 | 1.93 | 5.73 | 38.98 | 0.71 |
| pex | FF_770mV_0C | R | BUFx8 | 196.00 | 1.71 | 3.67 | 11.87 | 1.20 |
| pex | FF_770mV_0C | R | FAx1 | 4116.00 | 1.87 | 4.04 | 29.95 | 1.21 |
| pex | FF_770mV_0C | R | INVx2 | 196.00 | 2.21 | 6.74 | 31.15 | -0.06 |
| pex | FF_770mV_0C | R | MAJIxp5 | 1764.00 | 2.01 | 5.88 | 36.52 | 0.72 |
| pex | FF_770mV_0C | R | NAND3xp33 | 588.00 | 2.42 | 6.28 | 36.70 | 0.59 |
| pex | FF_770mV_0C | R | OAI211xp5 | 1960.00 | 2.26 | 6.11 | 34.15 | 0.83 |
| pex | FF_770mV_0C | R | XNOR2xp5 | 784.00 | 1.91 | 5.06 | 36.46 | 1.37 |
| pex | FF_770mV_0C | SL | AOI22xp5 | 3136.00 | 1.98 | 7.55 | 1148.84 | -0.32 |
| pex | FF_770mV_0C | SL | BUFx8 | 196.00 | 0.97 | 5.85 | 11.01 | 0.44 |
| pex | FF_770mV_0C | SL | FAx1 | 4116.00 | 1.33 | 4.64 | 2126.14 | 0.48 |
| pex | FF_770mV_0C | SL | INVx2 | 196.00 | 1.52 | 6.85 | 121.53 | -0.98 |
| pex | FF_770mV_0C | SL | MAJIxp5 | 1764.00 | 1.95 | 6.85 | 2114.18 | -0.23 |
| pex | FF_770mV_0C | SL | NAND3xp33 | 588.00 | 1.99 | 5.63 | 292.33 | -0.57 |
| pex | FF_770mV_0C | SL | OAI211xp5 | 1960.00 | 1.82 | 5.73 | 4800.76 | -0.41 |
| pex | FF_770mV_0C | SL | XNOR2xp5 | 784.00 | 1.52 | 6.96 | 2928.03 | 0.49 |
| pex | SS_630mV_100C | L | AOI22xp5 | 3136.00 | 2.87 | 6.87 | 51.78 | 2.49 |
| pex | SS_630mV_100C | L | BUFx8 | 196.00 | 3.34 | 5.26 | 12.12 | 3.18 |
| pex | SS_630mV_100C | L | FAx1 | 4116.00 | 3.17 | 6.50 | 37.30 | 3.07 |
| pex | SS_630mV_100C | L | INVx2 | 196.00 | 2.78 | 5.86 | 34.32 | 1.28 |
| pex | SS_630mV_100C | L | MAJIxp5 | 1764.00 | 2.88 | 6.88 | 45.95 | 2.56 |
| pex | SS_630mV_100C | L | NAND3xp33 | 588.00 | 2.94 | 7.15 | 44.68 | 1.98 |
| pex | SS_630mV_100C | L | OAI211xp5 | 1960.00 | 3.06 | 7.11 | 42.23 | 2.41 |
| pex | SS_630mV_100C | L | XNOR2xp5 | 784.00 | 3.22 | 6.76 | 46.75 | 3.07 |
| pex | SS_630mV_100C | R | AOI22xp5 | 3136.00 | 3.59 | 7.80 | 23.05 | 3.36 |
| pex | SS_630mV_100C | R | BUFx8 | 196.00 | 4.04 | 6.49 | 9.00 | 4.01 |
| pex | SS_630mV_100C | R | FAx1 | 4116.00 | 4.20 | 7.58 | 18.42 | 3.99 |
| pex | SS_630mV_100C | R | INVx2 | 196.00 | 3.56 | 7.35 | 20.23 | 2.77 |
| pex | SS_630mV_100C | R | MAJIxp5 | 1764.00 | 3.66 | 8.21 | 24.16 | 3.49 |
| pex | SS_630mV_100C | R | NAND3xp33 | 588.00 | 3.74 | 8.45 | 22.49 | 3.21 |
| pex | SS_630mV_100C | R | OAI211xp5 | 1960.00 | 3.83 | 8.39 | 21.34 | 3.41 |
| pex | SS_630mV_100C | R | XNOR2xp5 | 784.00 | 4.24 | 7.70 | 21.44 | 4.02 |
| pex | SS_630mV_100C | SL | AOI22xp5 | 3136.00 | 2.76 | 6.97 | 757.57 | 1.79 |
| pex | SS_630mV_100C | SL | BUFx8 | 196.00 | 2.65 | 4.74 | 13.28 | 2.22 |
| pex | SS_630mV_100C | SL | FAx1 | 4116.00 | 2.74 | 5.54 | 283.17 | 2.22 |
| pex | SS_630mV_100C | SL | INVx2 | 196.00 | 2.39 | 5.49 | 82.92 | 1.09 |
| pex | SS_630mV_100C | SL | MAJIxp5 | 1764.00 | 2.79 | 6.51 | 234.93 | 1.89 |
| pex | SS_630mV_100C | SL | NAND3xp33 | 588.00 | 2.78 | 5.83 | 420.11 | 1.47 |
| pex | SS_630mV_100C | SL | OAI211xp5 | 1960.00 | 2.85 | 5.86 | 1586.72 | 1.72 |
| pex | SS_630mV_100C | SL | XNOR2xp5 | 784.00 | 2.93 | 6.56 | 218.07 | 2.21 |
| pex | TT_700mV_25C | L | AOI22xp5 | 3136.00 | 2.10 | 5.19 | 107.21 | 0.78 |
| pex | TT_700mV_25C | L | BUFx8 | 196.00 | 1.97 | 3.94 | 12.75 | 1.81 |
| pex | TT_700mV_25C | L | FAx1 | 4116.00 | 2.17 | 4.47 | 59.12 | 1.70 |
| pex | TT_700mV_25C | L | INVx2 | 196.00 | 2.17 | 6.05 | 45.57 | 0.17 |
| pex | TT_700mV_25C | L | MAJIxp5 | 1764.00 | 2.21 | 5.73 | 82.14 | 1.05 |
| pex | TT_700mV_25C | L | NAND3xp33 | 588.00 | 2.46 | 6.42 | 79.95 | 0.93 |
| pex | TT_700mV_25C | L | OAI211xp5 | 1960.00 | 2.29 | 6.22 | 70.15 | 1.02 |
| pex | TT_700mV_25C | L | XNOR2xp5 | 784.00 | 2.18 | 5.45 | 83.76 | 1.67 |
| pex | TT_700mV_25C | R | AOI22xp5 | 3136.00 | 2.44 | 5.78 | 26.71 | 1.68 |
| pex | TT_700mV_25C | R | BUFx8 | 196.00 | 2.60 | 4.25 | 10.56 | 2.20 |
| pex | TT_700mV_25C | R | FAx1 | 4116.00 | 2.71 | 5.28 | 21.49 | 2.26 |
| pex | TT_700mV_25C | R | INVx2 | 196.00 | 2.55 | 6.88 | 24.54 | 0.87 |
| pex | TT_700mV_25C | R | MAJIxp5 | 1764.00 | 2.64 | 5.88 | 25.86 | 1.79 |
| pex | TT_700mV_25C | R | NAND3xp33 | 588.00 | 3.11 | 6.89 | 26.67 | 1.69 |
| pex | TT_700mV_25C | R | OAI211xp5 | 1960.00 | 3.00 | 6.23 | 25.55 | 1.85 |
| pex | TT_700mV_25C | R | XNOR2xp5 | 784.00 | 2.84 | 5.63 | 25.65 | 2.38 |
| pex | TT_700mV_25C | SL | AOI22xp5 | 3136.00 | 2.22 | 7.25 | 15668.88 | 0.51 |
| pex | TT_700mV_25C | SL | BUFx8 | 196.00 | 1.63 | 4.82 | 12.58 | 1.07 |
| pex | TT_700mV_25C | SL | FAx1 | 4116.00 | 1.82 | 4.32 | 382.01 | 1.19 |
| pex | TT_700mV_25C | SL | INVx2 | 196.00 | 2.02 | 5.91 | 260.32 | -0.31 |
| pex | TT_700mV_25C | SL | MAJIxp5 | 1764.00 | 2.22 | 6.49 | 605.49 | 0.68 |
| pex | TT_700mV_25C | SL | NAND3xp33 | 588.00 | 2.22 | 5.98 | 185.24 | 0.19 |
| pex | TT_700mV_25C | SL | OAI211xp5 | 1960.00 | 2.17 | 6.20 | 3278.72 | 0.34 |
| pex | TT_700mV_25C | SL | XNOR2xp5 | 784.00 | 2.07 | 6.76 | 6533.75 | 1.19 |

## Input pin capacitance

| label | corner | flavour | table | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| cdl | FF_770mV_0C | L | capacitance | 21.00 | 44.07 | 49.96 | 55.45 | -44.07 |
| cdl | FF_770mV_0C | L | fall_capacitance | 21.00 | 45.25 | 52.96 | 55.37 | -45.25 |
| cdl | FF_770mV_0C | L | rise_capacitance | 21.00 | 45.67 | 56.07 | 58.32 | -45.67 |
| cdl | FF_770mV_0C | R | capacitance | 21.00 | 47.06 | 53.55 | 58.09 | -47.06 |
| cdl | FF_770mV_0C | R | fall_capacitance | 21.00 | 48.25 | 55.45 | 58.09 | -48.25 |
| cdl | FF_770mV_0C | R | rise_capacitance | 21.00 | 50.02 | 59.45 | 62.03 | -50.02 |
| cdl | FF_770mV_0C | SL | capacitance | 21.00 | 42.23 | 47.24 | 52.68 | -42.23 |
| cdl | FF_770mV_0C | SL | fall_capacitance | 21.00 | 42.86 | 49.22 | 52.66 | -42.86 |
| cdl | FF_770mV_0C | SL | rise_capacitance | 21.00 | 43.15 | 51.57 | 53.69 | -43.15 |
| cdl | SS_630mV_100C | L | capacitance | 21.00 | 54.22 | 60.13 | 64.18 | -54.22 |
| cdl | SS_630mV_100C | L | fall_capacitance | 21.00 | 55.09 | 61.91 | 64.18 | -55.09 |
| cdl | SS_630mV_100C | L | rise_capacitance | 21.00 | 55.33 | 64.28 | 66.73 | -55.33 |
| cdl | SS_630mV_100C | R | capacitance | 21.00 | 56.71 | 62.80 | 66.28 | -56.71 |
| cdl | SS_630mV_100C | R | fall_capacitance | 21.00 | 57.65 | 64.22 | 66.23 | -57.65 |
| cdl | SS_630mV_100C | R | rise_capacitance | 21.00 | 56.84 | 65.88 | 68.52 | -56.84 |
| cdl | SS_630mV_100C | SL | capacitance | 21.00 | 52.11 | 57.18 | 62.17 | -52.11 |
| cdl | SS_630mV_100C | SL | fall_capacitance | 21.00 | 52.61 | 59.42 | 62.10 | -52.61 |
| cdl | SS_630mV_100C | SL | rise_capacitance | 21.00 | 53.62 | 62.15 | 64.67 | -53.62 |
| cdl | TT_700mV_25C | L | capacitance | 21.00 | 50.05 | 55.55 | 60.37 | -50.05 |
| cdl | TT_700mV_25C | L | fall_capacitance | 21.00 | 50.46 | 57.62 | 60.29 | -50.46 |
| cdl | TT_700mV_25C | L | rise_capacitance | 21.00 | 52.25 | 60.94 | 63.54 | -52.25 |
| cdl | TT_700mV_25C | R | capacitance | 21.00 | 53.23 | 59.06 | 62.66 | -53.23 |
| cdl | TT_700mV_25C | R | fall_capacitance | 21.00 | 53.23 | 60.45 | 62.65 | -53.23 |
| cdl | TT_700mV_25C | R | rise_capacitance | 21.00 | 54.10 | 63.17 | 65.82 | -54.10 |
| cdl | TT_700mV_25C | SL | capacitance | 21.00 | 47.18 | 52.78 | 57.95 | -47.18 |
| cdl | TT_700mV_25C | SL | fall_capacitance | 21.00 | 48.59 | 54.47 | 57.95 | -48.59 |
| cdl | TT_700mV_25C | SL | rise_capacitance | 21.00 | 48.87 | 57.93 | 60.25 | -48.87 |
| pex | FF_770mV_0C | L | capacitance | 21.00 | 12.20 | 18.07 | 23.85 | -12.20 |
| pex | FF_770mV_0C | L | fall_capacitance | 21.00 | 13.58 | 21.38 | 23.72 | -13.58 |
| pex | FF_770mV_0C | L | rise_capacitance | 21.00 | 13.27 | 24.30 | 26.54 | -13.27 |
| pex | FF_770mV_0C | R | capacitance | 21.00 | 14.36 | 22.04 | 26.05 | -14.36 |
| pex | FF_770mV_0C | R | fall_capacitance | 21.00 | 14.56 | 24.94 | 26.05 | -14.56 |
| pex | FF_770mV_0C | R | rise_capacitance | 21.00 | 15.81 | 26.52 | 29.96 | -15.81 |
| pex | FF_770mV_0C | SL | capacitance | 21.00 | 10.40 | 15.14 | 21.58 | -10.40 |
| pex | FF_770mV_0C | SL | fall_capacitance | 21.00 | 10.82 | 18.90 | 21.54 | -10.82 |
| pex | FF_770mV_0C | SL | rise_capacitance | 21.00 | 10.58 | 20.89 | 22.54 | -10.58 |
| pex | SS_630mV_100C | L | capacitance | 21.00 | 15.59 | 26.00 | 28.85 | -15.59 |
| pex | SS_630mV_100C | L | fall_capacitance | 21.00 | 17.94 | 28.71 | 29.87 | -17.94 |
| pex | SS_630mV_100C | L | rise_capacitance | 21.00 | 17.62 | 27.46 | 32.16 | -17.62 |
| pex | SS_630mV_100C | R | capacitance | 21.00 | 17.46 | 29.02 | 30.49 | -17.46 |
| pex | SS_630mV_100C | R | fall_capacitance | 21.00 | 19.78 | 30.39 | 31.71 | -19.78 |
| pex | SS_630mV_100C | R | rise_capacitance | 21.00 | 18.38 | 29.74 | 33.86 | -18.38 |
| pex | SS_630mV_100C | SL | capacitance | 21.00 | 16.17 | 22.92 | 27.30 | -16.17 |
| pex | SS_630mV_100C | SL | fall_capacitance | 21.00 | 16.52 | 26.38 | 27.75 | -16.52 |
| pex | SS_630mV_100C | SL | rise_capacitance | 21.00 | 16.67 | 25.98 | 30.04 | -16.67 |
| pex | TT_700mV_25C | L | capacitance | 21.00 | 15.32 | 22.23 | 26.68 | -15.32 |
| pex | TT_700mV_25C | L | fall_capacitance | 21.00 | 15.32 | 25.50 | 26.72 | -15.32 |
| pex | TT_700mV_25C | L | rise_capacitance | 21.00 | 16.42 | 26.03 | 29.83 | -16.42 |
| pex | TT_700mV_25C | R | capacitance | 21.00 | 15.56 | 26.08 | 28.53 | -15.56 |
| pex | TT_700mV_25C | R | fall_capacitance | 21.00 | 17.14 | 28.33 | 29.29 | -17.14 |
| pex | TT_700mV_25C | R | rise_capacitance | 21.00 | 16.89 | 27.54 | 32.42 | -16.89 |
| pex | TT_700mV_25C | SL | capacitance | 21.00 | 13.33 | 18.09 | 24.57 | -13.33 |
| pex | TT_700mV_25C | SL | fall_capacitance | 21.00 | 13.78 | 22.51 | 24.57 | -13.78 |
| pex | TT_700mV_25C | SL | rise_capacitance | 21.00 | 14.60 | 23.97 | 26.84 | -14.60 |

## Timing groups per cell, ours and shipped

FAx1: the shipped SN groups run from the output CON (OpenSTA rejects them); ours run from A, B and CI, one per side state.

| cell | ours | shipped |
|---|---|---|
| AOI22xp5_ASAP7_75t_R | 16 | 16 |
| BUFx8_ASAP7_75t_R | 1 | 1 |
| FAx1_ASAP7_75t_R | 21 | 31 |
| INVx2_ASAP7_75t_R | 1 | 1 |
| MAJIxp5_ASAP7_75t_R | 9 | 9 |
| NAND3xp33_ASAP7_75t_R | 3 | 3 |
| OAI211xp5_ASAP7_75t_R | 10 | 10 |
| XNOR2xp5_ASAP7_75t_R | 4 | 4 |
| AOI22xp5_ASAP7_75t_L | 16 | 16 |
| BUFx8_ASAP7_75t_L | 1 | 1 |
| FAx1_ASAP7_75t_L | 21 | 31 |
| INVx2_ASAP7_75t_L | 1 | 1 |
| MAJIxp5_ASAP7_75t_L | 9 | 9 |
| NAND3xp33_ASAP7_75t_L | 3 | 3 |
| OAI211xp5_ASAP7_75t_L | 10 | 10 |
| XNOR2xp5_ASAP7_75t_L | 4 | 4 |
| AOI22xp5_ASAP7_75t_SL | 16 | 16 |
| BUFx8_ASAP7_75t_SL | 1 | 1 |
| FAx1_ASAP7_75t_SL | 21 | 31 |
| INVx2_ASAP7_75t_SL | 1 | 1 |
| MAJIxp5_ASAP7_75t_SL | 9 | 9 |
| NAND3xp33_ASAP7_75t_SL | 3 | 3 |
| OAI211xp5_ASAP7_75t_SL | 10 | 10 |
| XNOR2xp5_ASAP7_75t_SL | 4 | 4 |
| XNOR2xp5_ASAP7_75t_R | 4 | 6 |
