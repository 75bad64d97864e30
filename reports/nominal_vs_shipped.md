# Our tables against the shipped ASAP7 NLDM tables

Relative error (ours / shipped - 1) of every cell_rise, cell_fall, rise_transition and fall_transition value at the shipped index points; `label` names the netlist the tables were characterised from (pex = Calibre-extracted .sp, cdl = plain). Written by `lowvolt compare`.

## Per flavour, all four tables together

| label | corner | flavour | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | 13524 | 1.67 | 5.43 | 1895.24 | 0.45 |
| pex | FF_770mV_0C | R | 13524 | 1.98 | 5.33 | 48.62 | 0.99 |
| pex | FF_770mV_0C | SL | 13524 | 1.67 | 6.07 | 4800.76 | 0.02 |
| pex | SS_630mV_100C | L | 13524 | 3.00 | 6.72 | 63.34 | 2.78 |
| pex | SS_630mV_100C | R | 13524 | 3.78 | 7.87 | 24.64 | 3.62 |
| pex | SS_630mV_100C | SL | 13524 | 2.76 | 5.84 | 5310.80 | 2.07 |
| pex | TT_700mV_25C | L | 13524 | 2.17 | 4.99 | 224.04 | 1.40 |
| pex | TT_700mV_25C | R | 13524 | 2.68 | 5.78 | 30.55 | 2.08 |
| pex | TT_700mV_25C | SL | 13524 | 2.05 | 5.89 | 15668.88 | 0.86 |

## Per flavour x table type x corner

| label | corner | flavour | table | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | cell_fall | 3381 | 2.76 | 12.68 | 1895.24 | 2.75 |
| pex | FF_770mV_0C | L | cell_rise | 3381 | 1.35 | 3.71 | 53.10 | -0.73 |
| pex | FF_770mV_0C | L | fall_transition | 3381 | 1.43 | 3.20 | 20.41 | 0.38 |
| pex | FF_770mV_0C | L | rise_transition | 3381 | 1.35 | 5.45 | 8.60 | -0.86 |
| pex | FF_770mV_0C | R | cell_fall | 3381 | 2.94 | 10.85 | 48.62 | 2.93 |
| pex | FF_770mV_0C | R | cell_rise | 3381 | 1.68 | 4.46 | 23.60 | 0.02 |
| pex | FF_770mV_0C | R | fall_transition | 3381 | 2.06 | 3.96 | 11.92 | 1.21 |
| pex | FF_770mV_0C | R | rise_transition | 3381 | 1.34 | 5.42 | 9.94 | -0.13 |
| pex | FF_770mV_0C | SL | cell_fall | 3381 | 2.19 | 14.14 | 4800.76 | 2.11 |
| pex | FF_770mV_0C | SL | cell_rise | 3381 | 1.90 | 4.04 | 2928.03 | -1.53 |
| pex | FF_770mV_0C | SL | fall_transition | 3381 | 1.15 | 3.20 | 23.18 | 0.26 |
| pex | FF_770mV_0C | SL | rise_transition | 3381 | 1.77 | 6.40 | 13.05 | -1.62 |
| pex | SS_630mV_100C | L | cell_fall | 3381 | 6.18 | 12.00 | 63.34 | 6.18 |
| pex | SS_630mV_100C | L | cell_rise | 3381 | 2.08 | 4.38 | 26.92 | 1.10 |
| pex | SS_630mV_100C | L | fall_transition | 3381 | 4.09 | 5.29 | 23.43 | 3.99 |
| pex | SS_630mV_100C | L | rise_transition | 3381 | 2.66 | 3.83 | 12.26 | 1.94 |
| pex | SS_630mV_100C | R | cell_fall | 3381 | 6.94 | 9.31 | 24.64 | 6.94 |
| pex | SS_630mV_100C | R | cell_rise | 3381 | 2.55 | 5.07 | 16.94 | 1.86 |
| pex | SS_630mV_100C | R | fall_transition | 3381 | 6.25 | 7.29 | 17.59 | 6.16 |
| pex | SS_630mV_100C | R | rise_transition | 3381 | 3.43 | 4.39 | 11.66 | 3.05 |
| pex | SS_630mV_100C | SL | cell_fall | 3381 | 5.18 | 14.84 | 5310.80 | 5.18 |
| pex | SS_630mV_100C | SL | cell_rise | 3381 | 2.39 | 4.04 | 59.62 | 0.33 |
| pex | SS_630mV_100C | SL | fall_transition | 3381 | 2.83 | 4.00 | 21.09 | 2.49 |
| pex | SS_630mV_100C | SL | rise_transition | 3381 | 2.12 | 5.14 | 12.93 | 0.92 |
| pex | TT_700mV_25C | L | cell_fall | 3381 | 4.06 | 12.39 | 224.04 | 4.06 |
| pex | TT_700mV_25C | L | cell_rise | 3381 | 1.59 | 3.74 | 33.60 | -0.06 |
| pex | TT_700mV_25C | L | fall_transition | 3381 | 2.29 | 3.12 | 11.47 | 1.51 |
| pex | TT_700mV_25C | L | rise_transition | 3381 | 1.67 | 4.70 | 9.84 | 0.30 |
| pex | TT_700mV_25C | R | cell_fall | 3381 | 4.52 | 9.44 | 30.55 | 4.52 |
| pex | TT_700mV_25C | R | cell_rise | 3381 | 2.08 | 4.51 | 19.83 | 0.69 |
| pex | TT_700mV_25C | R | fall_transition | 3381 | 3.63 | 4.45 | 13.91 | 2.98 |
| pex | TT_700mV_25C | R | rise_transition | 3381 | 2.16 | 5.45 | 12.02 | 1.25 |
| pex | TT_700mV_25C | SL | cell_fall | 3381 | 3.41 | 14.37 | 15668.88 | 3.39 |
| pex | TT_700mV_25C | SL | cell_rise | 3381 | 1.79 | 3.97 | 183.94 | -0.94 |
| pex | TT_700mV_25C | SL | fall_transition | 3381 | 1.67 | 3.01 | 20.93 | 1.01 |
| pex | TT_700mV_25C | SL | rise_transition | 3381 | 1.26 | 5.95 | 11.24 | -0.58 |

## Worst point per flavour x corner

| label | corner | flavour | cell | arc | table | slew | load | ours | shipped | error % |
|---|---|---|---|---|---|---|---|---|---|---|
| pex | TT_700mV_25C | SL | AOI22xp5 | B1->Y when (!A1 * !A2 * B2) | cell_fall | 320.00 | 0.72 | 4.00 | 0.03 | 15668.88 |
| pex | SS_630mV_100C | SL | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.72 | 5.29 | -0.10 | -5310.80 |
| pex | FF_770mV_0C | SL | OAI211xp5 | C->Y when (!A1 * A2 * B) | cell_fall | 160.00 | 0.36 | 1.15 | -0.02 | -4800.76 |
| pex | FF_770mV_0C | L | AOI22xp5 | B1->Y when (!A1 * !A2 * B2) | cell_fall | 320.00 | 0.36 | 3.02 | -0.17 | -1895.24 |
| pex | TT_700mV_25C | L | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 6.33 | 1.95 | 224.04 |
| pex | SS_630mV_100C | L | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 16.43 | 10.06 | 63.34 |
| pex | FF_770mV_0C | R | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 13.34 | 8.97 | 48.62 |
| pex | TT_700mV_25C | R | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 27.56 | 21.11 | 30.55 |
| pex | SS_630mV_100C | R | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 43.05 | 34.54 | 24.64 |

## Worst absolute difference per flavour x corner (library time unit)

| label | corner | flavour | cell | arc | table | slew | load | ours | shipped | diff | error % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pex | SS_630mV_100C | R | FAx1 | B->SN when (!A * CI) | cell_fall | 5.00 | 46.08 | 1526.76 | 1418.03 | 108.73 | 7.67 |
| pex | SS_630mV_100C | L | FAx1 | A->SN when (B * !CI) | cell_fall | 5.00 | 46.08 | 1102.22 | 1033.99 | 68.23 | 6.60 |
| pex | TT_700mV_25C | R | FAx1 | A->SN when (B * !CI) | cell_fall | 5.00 | 46.08 | 932.55 | 884.12 | 48.43 | 5.48 |
| pex | SS_630mV_100C | SL | FAx1 | A->SN when (B * !CI) | cell_fall | 160.00 | 46.08 | 879.12 | 835.30 | 43.83 | 5.25 |
| pex | TT_700mV_25C | L | FAx1 | B->SN when (!A * CI) | cell_fall | 5.00 | 46.08 | 696.78 | 666.02 | 30.76 | 4.62 |
| pex | FF_770mV_0C | R | FAx1 | A->SN when (!B * CI) | cell_fall | 5.00 | 46.08 | 599.09 | 576.17 | 22.92 | 3.98 |
| pex | TT_700mV_25C | SL | FAx1 | A->SN when (B * !CI) | cell_fall | 20.00 | 46.08 | 576.36 | 554.71 | 21.65 | 3.90 |
| pex | FF_770mV_0C | L | FAx1 | A->SN when (!B * CI) | cell_fall | 5.00 | 46.08 | 478.91 | 462.92 | 16.00 | 3.46 |
| pex | FF_770mV_0C | SL | NAND3xp33 | C->Y | rise_transition | 320.00 | 23.04 | 231.00 | 246.18 | -15.18 | -6.16 |

## By input slew (index_1), all cells and corners

Where the relative error is large the shipped value is near zero: a slow input ramp and a tiny load make the 50 %-50 % delay a few ps or negative, and then a difference of a few ps is hundreds of per cent. The absolute differences below grow with the input slew, as a difference in input waveform shape would (ours: a linear ramp).

| label | table | slew | median % | p90 % | median abs diff | worst abs diff |
|---|---|---|---|---|---|---|
| pex | cell_fall | 5.00 | 3.85 | 7.22 | 1.25 | 108.73 |
| pex | cell_fall | 10.00 | 3.54 | 6.92 | 1.15 | 108.57 |
| pex | cell_fall | 20.00 | 3.35 | 6.61 | 0.95 | 108.50 |
| pex | cell_fall | 40.00 | 3.51 | 7.18 | 0.95 | 108.07 |
| pex | cell_fall | 80.00 | 4.22 | 10.51 | 1.51 | 107.23 |
| pex | cell_fall | 160.00 | 5.58 | 17.76 | 2.80 | 106.26 |
| pex | cell_fall | 320.00 | 8.50 | 32.17 | 5.28 | 101.21 |
| pex | cell_rise | 5.00 | 1.73 | 3.70 | 0.59 | 87.97 |
| pex | cell_rise | 10.00 | 1.78 | 3.96 | 0.49 | 88.03 |
| pex | cell_rise | 20.00 | 1.98 | 4.11 | 0.61 | 88.05 |
| pex | cell_rise | 40.00 | 1.96 | 4.03 | 0.79 | 87.65 |
| pex | cell_rise | 80.00 | 1.87 | 4.10 | 0.97 | 87.64 |
| pex | cell_rise | 160.00 | 1.93 | 4.65 | 1.33 | 86.45 |
| pex | cell_rise | 320.00 | 2.20 | 5.75 | 1.76 | 85.65 |
| pex | fall_transition | 5.00 | 3.02 | 6.97 | 1.69 | 91.69 |
| pex | fall_transition | 10.00 | 2.80 | 6.86 | 1.66 | 91.69 |
| pex | fall_transition | 20.00 | 2.60 | 6.08 | 1.31 | 91.69 |
| pex | fall_transition | 40.00 | 2.27 | 5.58 | 1.18 | 91.69 |
| pex | fall_transition | 80.00 | 1.74 | 5.08 | 1.10 | 91.69 |
| pex | fall_transition | 160.00 | 1.43 | 4.43 | 1.13 | 91.70 |
| pex | fall_transition | 320.00 | 1.39 | 4.18 | 1.42 | 90.05 |
| pex | rise_transition | 5.00 | 1.56 | 3.35 | 1.02 | 70.95 |
| pex | rise_transition | 10.00 | 1.62 | 3.52 | 1.00 | 70.96 |
| pex | rise_transition | 20.00 | 1.76 | 4.34 | 0.96 | 70.96 |
| pex | rise_transition | 40.00 | 2.15 | 5.51 | 1.32 | 70.96 |
| pex | rise_transition | 80.00 | 2.46 | 5.70 | 1.93 | 70.97 |
| pex | rise_transition | 160.00 | 2.80 | 6.03 | 3.10 | 70.97 |
| pex | rise_transition | 320.00 | 3.16 | 6.87 | 4.99 | 70.99 |

## Per cell

| label | corner | flavour | cell | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | AOI22xp5 | 3136 | 1.77 | 6.37 | 1895.24 | 0.02 |
| pex | FF_770mV_0C | L | BUFx8 | 196 | 1.21 | 4.00 | 11.87 | 0.88 |
| pex | FF_770mV_0C | L | FAx1 | 4116 | 1.55 | 4.06 | 211.60 | 0.88 |
| pex | FF_770mV_0C | L | INVx2 | 196 | 1.56 | 5.86 | 88.66 | -0.02 |
| pex | FF_770mV_0C | L | MAJIxp5 | 1764 | 1.77 | 6.06 | 205.48 | 0.18 |
| pex | FF_770mV_0C | L | NAND2xp5 | 392 | 1.90 | 6.66 | 562.38 | -0.07 |
| pex | FF_770mV_0C | L | NAND3xp33 | 588 | 1.83 | 6.04 | 172.13 | -0.00 |
| pex | FF_770mV_0C | L | NOR2xp33 | 392 | 1.60 | 4.36 | 22.06 | 0.09 |
| pex | FF_770mV_0C | L | OAI211xp5 | 1960 | 1.74 | 5.98 | 443.59 | 0.12 |
| pex | FF_770mV_0C | L | XNOR2xp5 | 784 | 1.58 | 5.90 | 207.26 | 0.90 |
| pex | FF_770mV_0C | R | AOI22xp5 | 3136 | 1.93 | 5.73 | 38.98 | 0.71 |
| pex | FF_770mV_0C | R | BUFx8 | 196 | 1.71 | 3.67 | 11.87 | 1.20 |
| pex | FF_770mV_0C | R | FAx1 | 4116 | 1.87 | 4.04 | 29.95 | 1.21 |
| pex | FF_770mV_0C | R | INVx2 | 196 | 2.21 | 6.74 | 31.15 | -0.06 |
| pex | FF_770mV_0C | R | MAJIxp5 | 1764 | 2.01 | 5.88 | 36.52 | 0.72 |
| pex | FF_770mV_0C | R | NAND2xp5 | 392 | 2.30 | 7.02 | 48.62 | 0.31 |
| pex | FF_770mV_0C | R | NAND3xp33 | 588 | 2.42 | 6.28 | 36.70 | 0.59 |
| pex | FF_770mV_0C | R | NOR2xp33 | 392 | 1.99 | 5.40 | 17.22 | 0.46 |
| pex | FF_770mV_0C | R | OAI211xp5 | 1960 | 2.26 | 6.11 | 34.15 | 0.83 |
| pex | FF_770mV_0C | R | XNOR2xp5 | 784 | 1.91 | 5.06 | 36.46 | 1.37 |
| pex | FF_770mV_0C | SL | AOI22xp5 | 3136 | 1.98 | 7.55 | 1148.84 | -0.32 |
| pex | FF_770mV_0C | SL | BUFx8 | 196 | 0.97 | 5.85 | 11.01 | 0.44 |
| pex | FF_770mV_0C | SL | FAx1 | 4116 | 1.33 | 4.64 | 2126.14 | 0.48 |
| pex | FF_770mV_0C | SL | INVx2 | 196 | 1.52 | 6.85 | 121.53 | -0.98 |
| pex | FF_770mV_0C | SL | MAJIxp5 | 1764 | 1.95 | 6.85 | 2114.18 | -0.23 |
| pex | FF_770mV_0C | SL | NAND2xp5 | 392 | 2.04 | 7.70 | 494.97 | -0.59 |
| pex | FF_770mV_0C | SL | NAND3xp33 | 588 | 1.99 | 5.63 | 292.33 | -0.57 |
| pex | FF_770mV_0C | SL | NOR2xp33 | 392 | 1.24 | 3.87 | 27.55 | -0.48 |
| pex | FF_770mV_0C | SL | OAI211xp5 | 1960 | 1.82 | 5.73 | 4800.76 | -0.41 |
| pex | FF_770mV_0C | SL | XNOR2xp5 | 784 | 1.52 | 6.96 | 2928.03 | 0.49 |
| pex | SS_630mV_100C | L | AOI22xp5 | 3136 | 2.87 | 6.87 | 51.78 | 2.49 |
| pex | SS_630mV_100C | L | BUFx8 | 196 | 3.34 | 5.26 | 12.12 | 3.18 |
| pex | SS_630mV_100C | L | FAx1 | 4116 | 3.17 | 6.50 | 37.30 | 3.07 |
| pex | SS_630mV_100C | L | INVx2 | 196 | 2.78 | 5.86 | 34.32 | 1.28 |
| pex | SS_630mV_100C | L | MAJIxp5 | 1764 | 2.88 | 6.88 | 45.95 | 2.56 |
| pex | SS_630mV_100C | L | NAND2xp5 | 392 | 3.03 | 6.88 | 63.34 | 2.25 |
| pex | SS_630mV_100C | L | NAND3xp33 | 588 | 2.94 | 7.15 | 44.68 | 1.98 |
| pex | SS_630mV_100C | L | NOR2xp33 | 392 | 2.94 | 5.76 | 18.35 | 2.65 |
| pex | SS_630mV_100C | L | OAI211xp5 | 1960 | 3.06 | 7.11 | 42.23 | 2.41 |
| pex | SS_630mV_100C | L | XNOR2xp5 | 784 | 3.22 | 6.76 | 46.75 | 3.07 |
| pex | SS_630mV_100C | R | AOI22xp5 | 3136 | 3.59 | 7.80 | 23.05 | 3.36 |
| pex | SS_630mV_100C | R | BUFx8 | 196 | 4.04 | 6.49 | 9.00 | 4.01 |
| pex | SS_630mV_100C | R | FAx1 | 4116 | 4.20 | 7.58 | 18.42 | 3.99 |
| pex | SS_630mV_100C | R | INVx2 | 196 | 3.56 | 7.35 | 20.23 | 2.77 |
| pex | SS_630mV_100C | R | MAJIxp5 | 1764 | 3.66 | 8.21 | 24.16 | 3.49 |
| pex | SS_630mV_100C | R | NAND2xp5 | 392 | 3.56 | 8.19 | 24.64 | 3.11 |
| pex | SS_630mV_100C | R | NAND3xp33 | 588 | 3.74 | 8.45 | 22.49 | 3.21 |
| pex | SS_630mV_100C | R | NOR2xp33 | 392 | 3.80 | 7.36 | 13.37 | 3.72 |
| pex | SS_630mV_100C | R | OAI211xp5 | 1960 | 3.83 | 8.39 | 21.34 | 3.41 |
| pex | SS_630mV_100C | R | XNOR2xp5 | 784 | 4.24 | 7.70 | 21.44 | 4.02 |
| pex | SS_630mV_100C | SL | AOI22xp5 | 3136 | 2.76 | 6.97 | 757.57 | 1.79 |
| pex | SS_630mV_100C | SL | BUFx8 | 196 | 2.65 | 4.74 | 13.28 | 2.22 |
| pex | SS_630mV_100C | SL | FAx1 | 4116 | 2.74 | 5.54 | 283.17 | 2.22 |
| pex | SS_630mV_100C | SL | INVx2 | 196 | 2.39 | 5.49 | 82.92 | 1.09 |
| pex | SS_630mV_100C | SL | MAJIxp5 | 1764 | 2.79 | 6.51 | 234.93 | 1.89 |
| pex | SS_630mV_100C | SL | NAND2xp5 | 392 | 2.99 | 6.76 | 5310.80 | 1.51 |
| pex | SS_630mV_100C | SL | NAND3xp33 | 588 | 2.78 | 5.83 | 420.11 | 1.47 |
| pex | SS_630mV_100C | SL | NOR2xp33 | 392 | 2.35 | 4.81 | 23.93 | 1.78 |
| pex | SS_630mV_100C | SL | OAI211xp5 | 1960 | 2.85 | 5.86 | 1586.72 | 1.72 |
| pex | SS_630mV_100C | SL | XNOR2xp5 | 784 | 2.93 | 6.56 | 218.07 | 2.21 |
| pex | TT_700mV_25C | L | AOI22xp5 | 3136 | 2.10 | 5.19 | 107.21 | 0.78 |
| pex | TT_700mV_25C | L | BUFx8 | 196 | 1.97 | 3.94 | 12.75 | 1.81 |
| pex | TT_700mV_25C | L | FAx1 | 4116 | 2.17 | 4.47 | 59.12 | 1.70 |
| pex | TT_700mV_25C | L | INVx2 | 196 | 2.17 | 6.05 | 45.57 | 0.17 |
| pex | TT_700mV_25C | L | MAJIxp5 | 1764 | 2.21 | 5.73 | 82.14 | 1.05 |
| pex | TT_700mV_25C | L | NAND2xp5 | 392 | 2.46 | 7.08 | 224.04 | 0.51 |
| pex | TT_700mV_25C | L | NAND3xp33 | 588 | 2.46 | 6.42 | 79.95 | 0.93 |
| pex | TT_700mV_25C | L | NOR2xp33 | 392 | 1.80 | 4.17 | 20.47 | 1.10 |
| pex | TT_700mV_25C | L | OAI211xp5 | 1960 | 2.29 | 6.22 | 70.15 | 1.02 |
| pex | TT_700mV_25C | L | XNOR2xp5 | 784 | 2.18 | 5.45 | 83.76 | 1.67 |
| pex | TT_700mV_25C | R | AOI22xp5 | 3136 | 2.44 | 5.78 | 26.71 | 1.68 |
| pex | TT_700mV_25C | R | BUFx8 | 196 | 2.60 | 4.25 | 10.56 | 2.20 |
| pex | TT_700mV_25C | R | FAx1 | 4116 | 2.71 | 5.28 | 21.49 | 2.26 |
| pex | TT_700mV_25C | R | INVx2 | 196 | 2.55 | 6.88 | 24.54 | 0.87 |
| pex | TT_700mV_25C | R | MAJIxp5 | 1764 | 2.64 | 5.88 | 25.86 | 1.79 |
| pex | TT_700mV_25C | R | NAND2xp5 | 392 | 2.89 | 7.55 | 30.55 | 1.43 |
| pex | TT_700mV_25C | R | NAND3xp33 | 588 | 3.11 | 6.89 | 26.67 | 1.69 |
| pex | TT_700mV_25C | R | NOR2xp33 | 392 | 2.50 | 5.15 | 16.35 | 1.86 |
| pex | TT_700mV_25C | R | OAI211xp5 | 1960 | 3.00 | 6.23 | 25.55 | 1.85 |
| pex | TT_700mV_25C | R | XNOR2xp5 | 784 | 2.84 | 5.63 | 25.65 | 2.38 |
| pex | TT_700mV_25C | SL | AOI22xp5 | 3136 | 2.22 | 7.25 | 15668.88 | 0.51 |
| pex | TT_700mV_25C | SL | BUFx8 | 196 | 1.63 | 4.82 | 12.58 | 1.07 |
| pex | TT_700mV_25C | SL | FAx1 | 4116 | 1.82 | 4.32 | 382.01 | 1.19 |
| pex | TT_700mV_25C | SL | INVx2 | 196 | 2.02 | 5.91 | 260.32 | -0.31 |
| pex | TT_700mV_25C | SL | MAJIxp5 | 1764 | 2.22 | 6.49 | 605.49 | 0.68 |
| pex | TT_700mV_25C | SL | NAND2xp5 | 392 | 2.31 | 7.17 | 431.00 | 0.25 |
| pex | TT_700mV_25C | SL | NAND3xp33 | 588 | 2.22 | 5.98 | 185.24 | 0.19 |
| pex | TT_700mV_25C | SL | NOR2xp33 | 392 | 1.60 | 3.82 | 26.01 | 0.47 |
| pex | TT_700mV_25C | SL | OAI211xp5 | 1960 | 2.17 | 6.20 | 3278.72 | 0.34 |
| pex | TT_700mV_25C | SL | XNOR2xp5 | 784 | 2.07 | 6.76 | 6533.75 | 1.19 |

## Input pin capacitance

| label | corner | flavour | table | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | capacitance | 25 | 12.20 | 17.61 | 23.85 | -12.20 |
| pex | FF_770mV_0C | L | fall_capacitance | 25 | 13.51 | 22.41 | 24.97 | -13.51 |
| pex | FF_770mV_0C | L | rise_capacitance | 25 | 13.27 | 22.26 | 26.54 | -13.27 |
| pex | FF_770mV_0C | R | capacitance | 25 | 14.36 | 21.25 | 26.05 | -14.36 |
| pex | FF_770mV_0C | R | fall_capacitance | 25 | 14.56 | 25.53 | 29.47 | -14.56 |
| pex | FF_770mV_0C | R | rise_capacitance | 25 | 15.81 | 25.26 | 29.96 | -15.81 |
| pex | FF_770mV_0C | SL | capacitance | 25 | 10.40 | 14.57 | 21.58 | -10.40 |
| pex | FF_770mV_0C | SL | fall_capacitance | 25 | 10.78 | 19.47 | 22.08 | -10.78 |
| pex | FF_770mV_0C | SL | rise_capacitance | 25 | 10.76 | 18.59 | 22.54 | -10.76 |
| pex | SS_630mV_100C | L | capacitance | 25 | 15.59 | 25.01 | 28.85 | -15.59 |
| pex | SS_630mV_100C | L | fall_capacitance | 25 | 17.95 | 28.80 | 29.87 | -17.95 |
| pex | SS_630mV_100C | L | rise_capacitance | 25 | 17.62 | 27.75 | 32.16 | -17.62 |
| pex | SS_630mV_100C | R | capacitance | 25 | 17.46 | 28.01 | 30.49 | -17.46 |
| pex | SS_630mV_100C | R | fall_capacitance | 25 | 19.78 | 30.44 | 31.71 | -19.78 |
| pex | SS_630mV_100C | R | rise_capacitance | 25 | 18.38 | 30.44 | 33.86 | -18.38 |
| pex | SS_630mV_100C | SL | capacitance | 25 | 16.17 | 21.99 | 27.30 | -16.17 |
| pex | SS_630mV_100C | SL | fall_capacitance | 25 | 16.52 | 26.86 | 27.81 | -16.52 |
| pex | SS_630mV_100C | SL | rise_capacitance | 25 | 16.67 | 25.38 | 30.04 | -16.67 |
| pex | TT_700mV_25C | L | capacitance | 25 | 15.32 | 20.93 | 26.68 | -15.32 |
| pex | TT_700mV_25C | L | fall_capacitance | 25 | 15.32 | 26.12 | 27.34 | -15.32 |
| pex | TT_700mV_25C | L | rise_capacitance | 25 | 16.42 | 25.14 | 29.83 | -16.42 |
| pex | TT_700mV_25C | R | capacitance | 25 | 15.56 | 24.71 | 28.53 | -15.56 |
| pex | TT_700mV_25C | R | fall_capacitance | 25 | 17.14 | 28.44 | 29.29 | -17.14 |
| pex | TT_700mV_25C | R | rise_capacitance | 25 | 16.89 | 27.82 | 32.42 | -16.89 |
| pex | TT_700mV_25C | SL | capacitance | 25 | 13.33 | 17.57 | 24.57 | -13.33 |
| pex | TT_700mV_25C | SL | fall_capacitance | 25 | 13.78 | 23.45 | 25.18 | -13.78 |
| pex | TT_700mV_25C | SL | rise_capacitance | 25 | 14.60 | 22.42 | 26.84 | -14.60 |

## Timing groups per cell, ours and shipped

FAx1: the shipped SN groups run from the output CON (OpenSTA rejects them); ours run from A, B and CI, one per side state.

| cell | ours | shipped |
|---|---|---|
| AOI22xp5_ASAP7_75t_R | 16 | 16 |
| BUFx8_ASAP7_75t_R | 1 | 1 |
| FAx1_ASAP7_75t_R | 21 | 31 |
| INVx2_ASAP7_75t_R | 1 | 1 |
| MAJIxp5_ASAP7_75t_R | 9 | 9 |
| NAND2xp5_ASAP7_75t_R | 2 | 2 |
| NAND3xp33_ASAP7_75t_R | 3 | 3 |
| NOR2xp33_ASAP7_75t_R | 2 | 2 |
| OAI211xp5_ASAP7_75t_R | 10 | 10 |
| XNOR2xp5_ASAP7_75t_R | 4 | 4 |
| AOI22xp5_ASAP7_75t_L | 16 | 16 |
| BUFx8_ASAP7_75t_L | 1 | 1 |
| FAx1_ASAP7_75t_L | 21 | 31 |
| INVx2_ASAP7_75t_L | 1 | 1 |
| MAJIxp5_ASAP7_75t_L | 9 | 9 |
| NAND2xp5_ASAP7_75t_L | 2 | 2 |
| NAND3xp33_ASAP7_75t_L | 3 | 3 |
| NOR2xp33_ASAP7_75t_L | 2 | 2 |
| OAI211xp5_ASAP7_75t_L | 10 | 10 |
| XNOR2xp5_ASAP7_75t_L | 4 | 4 |
| AOI22xp5_ASAP7_75t_SL | 16 | 16 |
| BUFx8_ASAP7_75t_SL | 1 | 1 |
| FAx1_ASAP7_75t_SL | 21 | 31 |
| INVx2_ASAP7_75t_SL | 1 | 1 |
| MAJIxp5_ASAP7_75t_SL | 9 | 9 |
| NAND2xp5_ASAP7_75t_SL | 2 | 2 |
| NAND3xp33_ASAP7_75t_SL | 3 | 3 |
| NOR2xp33_ASAP7_75t_SL | 2 | 2 |
| OAI211xp5_ASAP7_75t_SL | 10 | 10 |
| XNOR2xp5_ASAP7_75t_SL | 4 | 4 |
| XNOR2xp5_ASAP7_75t_R | 4 | 6 |

## Power: leakage_power and internal_power

`leakage_power`: ours per input state (related_pg_pin VDD) against the shipped VDD group of the same input state. `rise_power` / `fall_power`: ours against the shipped group with related_pg_pin VDD at the same index point. `cycle_energy`: rise_power + fall_power at one index point, ours against the shipped VDD plus VSS groups: what OpenSTA charges per output cycle (it averages rise and fall and adds the groups of every pg pin). Units: leakage in the library's leakage_power_unit, energy in capacitive_load_unit x voltage_unit^2 (fJ).

| label | corner | flavour | table | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | cycle_energy | 2793 | 5.65 | 12.10 | 20.68 | -5.58 |
| pex | FF_770mV_0C | L | fall_power | 2793 | 97.15 | 143.64 | 17515.84 | 95.52 |
| pex | FF_770mV_0C | L | leakage_power | 72 | 35.40 | 43.55 | 44.22 | -35.40 |
| pex | FF_770mV_0C | L | rise_power | 2793 | 91.21 | 101.08 | 144.12 | 91.21 |
| pex | FF_770mV_0C | R | cycle_energy | 2793 | 4.28 | 11.67 | 78.13 | -3.93 |
| pex | FF_770mV_0C | R | fall_power | 2793 | 96.15 | 203.28 | 5311.03 | 0.00 |
| pex | FF_770mV_0C | R | leakage_power | 72 | 23.29 | 38.32 | 61.54 | -23.29 |
| pex | FF_770mV_0C | R | rise_power | 2793 | 33.63 | 98.57 | 279.72 | 33.28 |
| pex | FF_770mV_0C | SL | cycle_energy | 2793 | 8.26 | 11.31 | 18.79 | -8.24 |
| pex | FF_770mV_0C | SL | fall_power | 2793 | 83.92 | 169.81 | 29904.03 | 82.93 |
| pex | FF_770mV_0C | SL | leakage_power | 72 | 40.50 | 45.21 | 45.40 | -40.50 |
| pex | FF_770mV_0C | SL | rise_power | 2793 | 87.12 | 97.64 | 131.32 | 87.12 |
| pex | SS_630mV_100C | L | cycle_energy | 2793 | 15.50 | 28.34 | 102.83 | -15.49 |
| pex | SS_630mV_100C | L | fall_power | 2793 | 155.86 | 1085.09 | 422700.34 | 58.87 |
| pex | SS_630mV_100C | L | leakage_power | 72 | 38.71 | 40.68 | 40.81 | -38.71 |
| pex | SS_630mV_100C | L | rise_power | 2793 | 82.74 | 93.39 | 241.96 | 82.73 |
| pex | SS_630mV_100C | R | cycle_energy | 2793 | 6.60 | 18.55 | 176.04 | -6.48 |
| pex | SS_630mV_100C | R | fall_power | 2793 | 124.09 | 249.78 | 96165.68 | 121.34 |
| pex | SS_630mV_100C | R | leakage_power | 72 | 36.53 | 40.86 | 41.19 | -36.53 |
| pex | SS_630mV_100C | R | rise_power | 2793 | 90.82 | 101.15 | 338.04 | 90.77 |
| pex | SS_630mV_100C | SL | cycle_energy | 2793 | 36.64 | 52.88 | 140.18 | -36.64 |
| pex | SS_630mV_100C | SL | fall_power | 2793 | 61.81 | 216.80 | 36959.02 | -47.07 |
| pex | SS_630mV_100C | SL | leakage_power | 72 | 38.46 | 39.86 | 39.96 | -38.46 |
| pex | SS_630mV_100C | SL | rise_power | 2793 | 56.98 | 73.44 | 177.92 | 56.72 |
| pex | TT_700mV_25C | L | cycle_energy | 2793 | 5.76 | 13.37 | 92.49 | -5.60 |
| pex | TT_700mV_25C | L | fall_power | 2793 | 101.21 | 160.41 | 89580.20 | 99.61 |
| pex | TT_700mV_25C | L | leakage_power | 72 | 37.89 | 44.03 | 44.42 | -37.89 |
| pex | TT_700mV_25C | L | rise_power | 2793 | 91.42 | 101.65 | 249.42 | 91.42 |
| pex | TT_700mV_25C | R | cycle_energy | 2793 | 4.83 | 12.36 | 155.49 | -4.48 |
| pex | TT_700mV_25C | R | fall_power | 2793 | 103.21 | 162.34 | 43845.97 | 102.09 |
| pex | TT_700mV_25C | R | leakage_power | 72 | 26.08 | 34.93 | 37.02 | -26.08 |
| pex | TT_700mV_25C | R | rise_power | 2793 | 93.21 | 106.49 | 352.78 | 93.08 |
| pex | TT_700mV_25C | SL | cycle_energy | 2793 | 10.85 | 14.75 | 49.09 | -10.85 |
| pex | TT_700mV_25C | SL | fall_power | 2793 | 84.27 | 314.72 | 147580.34 | 77.94 |
| pex | TT_700mV_25C | SL | leakage_power | 72 | 41.00 | 43.85 | 43.97 | -41.00 |
| pex | TT_700mV_25C | SL | rise_power | 2793 | 84.22 | 95.32 | 117.36 | 84.22 |

The shipped library splits each edge's energy between its two pg pins: per table, ours (the whole VDD energy) is this many times its VDD group:

| label | flavour | table | median ours / shipped VDD group |
|---|---|---|---|
| pex | L | fall_power | 1.92 |
| pex | L | rise_power | 1.88 |
| pex | R | fall_power | 2.00 |
| pex | R | rise_power | 1.90 |
| pex | SL | fall_power | 1.67 |
| pex | SL | rise_power | 1.79 |

### Leakage and cycle energy per cell

| label | corner | flavour | table | cell | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | cycle_energy | AOI22xp5 | 588 | 5.44 | 11.97 | 14.99 | -5.29 |
| pex | FF_770mV_0C | L | cycle_energy | BUFx8 | 49 | 4.25 | 11.95 | 15.14 | -4.24 |
| pex | FF_770mV_0C | L | cycle_energy | FAx1 | 882 | 5.64 | 11.69 | 17.37 | -5.63 |
| pex | FF_770mV_0C | L | cycle_energy | INVx2 | 49 | 10.46 | 14.88 | 20.68 | -6.57 |
| pex | FF_770mV_0C | L | cycle_energy | MAJIxp5 | 294 | 6.72 | 11.87 | 13.67 | -6.72 |
| pex | FF_770mV_0C | L | cycle_energy | NAND2xp5 | 98 | 7.01 | 13.41 | 15.03 | -6.56 |
| pex | FF_770mV_0C | L | cycle_energy | NAND3xp33 | 147 | 5.69 | 12.22 | 13.75 | -5.58 |
| pex | FF_770mV_0C | L | cycle_energy | NOR2xp33 | 98 | 5.32 | 12.51 | 17.30 | -4.52 |
| pex | FF_770mV_0C | L | cycle_energy | OAI211xp5 | 392 | 4.99 | 11.99 | 13.56 | -4.99 |
| pex | FF_770mV_0C | L | cycle_energy | XNOR2xp5 | 196 | 4.34 | 11.46 | 13.33 | -4.34 |
| pex | FF_770mV_0C | L | leakage_power | AOI22xp5 | 16 | 37.19 | 43.54 | 43.76 | -37.19 |
| pex | FF_770mV_0C | L | leakage_power | BUFx8 | 2 | 35.27 | 40.35 | 41.62 | -35.27 |
| pex | FF_770mV_0C | L | leakage_power | FAx1 | 8 | 36.13 | 38.77 | 40.69 | -36.13 |
| pex | FF_770mV_0C | L | leakage_power | INVx2 | 2 | 34.83 | 41.63 | 43.33 | -34.83 |
| pex | FF_770mV_0C | L | leakage_power | MAJIxp5 | 8 | 31.06 | 43.54 | 43.66 | -31.06 |
| pex | FF_770mV_0C | L | leakage_power | NAND2xp5 | 4 | 38.53 | 43.66 | 43.78 | -38.53 |
| pex | FF_770mV_0C | L | leakage_power | NAND3xp33 | 8 | 35.22 | 43.88 | 44.22 | -35.22 |
| pex | FF_770mV_0C | L | leakage_power | NOR2xp33 | 4 | 25.42 | 37.96 | 43.19 | -25.42 |
| pex | FF_770mV_0C | L | leakage_power | OAI211xp5 | 16 | 32.21 | 43.59 | 43.83 | -32.21 |
| pex | FF_770mV_0C | L | leakage_power | XNOR2xp5 | 4 | 34.74 | 40.12 | 41.88 | -34.74 |
| pex | FF_770mV_0C | R | cycle_energy | AOI22xp5 | 588 | 4.29 | 11.79 | 17.97 | -4.09 |
| pex | FF_770mV_0C | R | cycle_energy | BUFx8 | 49 | 1.92 | 7.02 | 11.61 | -1.06 |
| pex | FF_770mV_0C | R | cycle_energy | FAx1 | 882 | 4.64 | 11.41 | 32.74 | -4.05 |
| pex | FF_770mV_0C | R | cycle_energy | INVx2 | 49 | 10.01 | 22.43 | 78.13 | -0.35 |
| pex | FF_770mV_0C | R | cycle_energy | MAJIxp5 | 294 | 5.91 | 11.30 | 13.72 | -5.91 |
| pex | FF_770mV_0C | R | cycle_energy | NAND2xp5 | 98 | 3.39 | 13.02 | 15.32 | -2.17 |
| pex | FF_770mV_0C | R | cycle_energy | NAND3xp33 | 147 | 2.71 | 11.04 | 13.52 | -2.43 |
| pex | FF_770mV_0C | R | cycle_energy | NOR2xp33 | 98 | 3.25 | 13.36 | 40.36 | -3.11 |
| pex | FF_770mV_0C | R | cycle_energy | OAI211xp5 | 392 | 4.14 | 11.56 | 22.88 | -4.07 |
| pex | FF_770mV_0C | R | cycle_energy | XNOR2xp5 | 196 | 2.20 | 9.17 | 12.91 | -2.18 |
| pex | FF_770mV_0C | R | leakage_power | AOI22xp5 | 16 | 22.15 | 37.04 | 59.91 | -22.15 |
| pex | FF_770mV_0C | R | leakage_power | BUFx8 | 2 | 21.60 | 23.04 | 23.40 | -21.60 |
| pex | FF_770mV_0C | R | leakage_power | FAx1 | 8 | 29.77 | 35.95 | 46.42 | -29.77 |
| pex | FF_770mV_0C | R | leakage_power | INVx2 | 2 | 26.09 | 31.93 | 33.39 | -26.09 |
| pex | FF_770mV_0C | R | leakage_power | MAJIxp5 | 8 | 29.83 | 47.68 | 61.54 | -29.83 |
| pex | FF_770mV_0C | R | leakage_power | NAND2xp5 | 4 | 24.00 | 34.08 | 38.13 | -24.00 |
| pex | FF_770mV_0C | R | leakage_power | NAND3xp33 | 8 | 19.52 | 30.74 | 38.13 | -19.52 |
| pex | FF_770mV_0C | R | leakage_power | NOR2xp33 | 4 | 34.79 | 48.18 | 52.40 | -34.79 |
| pex | FF_770mV_0C | R | leakage_power | OAI211xp5 | 16 | 10.40 | 35.42 | 41.26 | -10.40 |
| pex | FF_770mV_0C | R | leakage_power | XNOR2xp5 | 4 | 27.86 | 29.79 | 30.57 | -27.86 |
| pex | FF_770mV_0C | SL | cycle_energy | AOI22xp5 | 588 | 8.07 | 10.56 | 13.81 | -8.07 |
| pex | FF_770mV_0C | SL | cycle_energy | BUFx8 | 49 | 6.95 | 13.18 | 13.89 | -6.95 |
| pex | FF_770mV_0C | SL | cycle_energy | FAx1 | 882 | 8.64 | 12.34 | 18.79 | -8.64 |
| pex | FF_770mV_0C | SL | cycle_energy | INVx2 | 49 | 11.21 | 12.57 | 14.40 | -10.98 |
| pex | FF_770mV_0C | SL | cycle_energy | MAJIxp5 | 294 | 8.47 | 10.50 | 13.35 | -8.47 |
| pex | FF_770mV_0C | SL | cycle_energy | NAND2xp5 | 98 | 9.53 | 11.37 | 13.36 | -9.53 |
| pex | FF_770mV_0C | SL | cycle_energy | NAND3xp33 | 147 | 8.54 | 10.78 | 13.78 | -8.54 |
| pex | FF_770mV_0C | SL | cycle_energy | NOR2xp33 | 98 | 7.58 | 10.64 | 11.92 | -7.58 |
| pex | FF_770mV_0C | SL | cycle_energy | OAI211xp5 | 392 | 7.83 | 10.62 | 13.20 | -7.83 |
| pex | FF_770mV_0C | SL | cycle_energy | XNOR2xp5 | 196 | 6.94 | 10.46 | 12.94 | -6.94 |
| pex | FF_770mV_0C | SL | leakage_power | AOI22xp5 | 16 | 42.81 | 45.21 | 45.34 | -42.81 |
| pex | FF_770mV_0C | SL | leakage_power | BUFx8 | 2 | 35.91 | 41.63 | 43.06 | -35.91 |
| pex | FF_770mV_0C | SL | leakage_power | FAx1 | 8 | 36.31 | 39.50 | 44.09 | -36.31 |
| pex | FF_770mV_0C | SL | leakage_power | INVx2 | 2 | 35.25 | 43.29 | 45.30 | -35.25 |
| pex | FF_770mV_0C | SL | leakage_power | MAJIxp5 | 8 | 33.66 | 45.24 | 45.34 | -33.66 |
| pex | FF_770mV_0C | SL | leakage_power | NAND2xp5 | 4 | 43.28 | 45.26 | 45.34 | -43.28 |
| pex | FF_770mV_0C | SL | leakage_power | NAND3xp33 | 8 | 41.66 | 45.20 | 45.40 | -41.66 |
| pex | FF_770mV_0C | SL | leakage_power | NOR2xp33 | 4 | 24.75 | 39.25 | 45.29 | -24.75 |
| pex | FF_770mV_0C | SL | leakage_power | OAI211xp5 | 16 | 40.99 | 45.11 | 45.32 | -40.99 |
| pex | FF_770mV_0C | SL | leakage_power | XNOR2xp5 | 4 | 34.22 | 41.73 | 44.48 | -34.22 |
| pex | SS_630mV_100C | L | cycle_energy | AOI22xp5 | 588 | 14.10 | 18.38 | 47.64 | -14.10 |
| pex | SS_630mV_100C | L | cycle_energy | BUFx8 | 49 | 7.33 | 14.07 | 16.33 | -7.33 |
| pex | SS_630mV_100C | L | cycle_energy | FAx1 | 882 | 18.06 | 36.40 | 102.83 | -18.06 |
| pex | SS_630mV_100C | L | cycle_energy | INVx2 | 49 | 13.91 | 20.11 | 25.09 | -13.48 |
| pex | SS_630mV_100C | L | cycle_energy | MAJIxp5 | 294 | 14.82 | 18.99 | 42.02 | -14.82 |
| pex | SS_630mV_100C | L | cycle_energy | NAND2xp5 | 98 | 12.66 | 17.12 | 19.85 | -12.66 |
| pex | SS_630mV_100C | L | cycle_energy | NAND3xp33 | 147 | 15.51 | 20.66 | 48.92 | -15.51 |
| pex | SS_630mV_100C | L | cycle_energy | NOR2xp33 | 98 | 13.64 | 22.44 | 82.04 | -13.64 |
| pex | SS_630mV_100C | L | cycle_energy | OAI211xp5 | 392 | 14.47 | 19.75 | 50.86 | -14.47 |
| pex | SS_630mV_100C | L | cycle_energy | XNOR2xp5 | 196 | 12.41 | 17.17 | 39.00 | -12.41 |
| pex | SS_630mV_100C | L | leakage_power | AOI22xp5 | 16 | 39.63 | 40.68 | 40.77 | -39.63 |
| pex | SS_630mV_100C | L | leakage_power | BUFx8 | 2 | 26.63 | 33.44 | 35.15 | -26.63 |
| pex | SS_630mV_100C | L | leakage_power | FAx1 | 8 | 24.93 | 30.02 | 40.09 | -24.93 |
| pex | SS_630mV_100C | L | leakage_power | INVx2 | 2 | 28.37 | 38.27 | 40.75 | -28.37 |
| pex | SS_630mV_100C | L | leakage_power | MAJIxp5 | 8 | 27.67 | 40.70 | 40.76 | -27.67 |
| pex | SS_630mV_100C | L | leakage_power | NAND2xp5 | 4 | 39.86 | 40.72 | 40.78 | -39.86 |
| pex | SS_630mV_100C | L | leakage_power | NAND3xp33 | 8 | 39.21 | 40.68 | 40.81 | -39.21 |
| pex | SS_630mV_100C | L | leakage_power | NOR2xp33 | 4 | 15.81 | 33.30 | 40.73 | -15.81 |
| pex | SS_630mV_100C | L | leakage_power | OAI211xp5 | 16 | 38.93 | 40.60 | 40.75 | -38.93 |
| pex | SS_630mV_100C | L | leakage_power | XNOR2xp5 | 4 | 22.44 | 35.23 | 40.28 | -22.44 |
| pex | SS_630mV_100C | R | cycle_energy | AOI22xp5 | 588 | 6.24 | 15.22 | 74.90 | -6.20 |
| pex | SS_630mV_100C | R | cycle_energy | BUFx8 | 49 | 1.90 | 6.11 | 9.79 | -1.48 |
| pex | SS_630mV_100C | R | cycle_energy | FAx1 | 882 | 6.90 | 20.20 | 176.04 | -6.86 |
| pex | SS_630mV_100C | R | cycle_energy | INVx2 | 49 | 6.53 | 17.96 | 75.05 | -0.52 |
| pex | SS_630mV_100C | R | cycle_energy | MAJIxp5 | 294 | 9.17 | 16.19 | 66.06 | -9.12 |
| pex | SS_630mV_100C | R | cycle_energy | NAND2xp5 | 98 | 5.53 | 14.61 | 42.57 | -5.11 |
| pex | SS_630mV_100C | R | cycle_energy | NAND3xp33 | 147 | 7.10 | 20.83 | 77.50 | -7.10 |
| pex | SS_630mV_100C | R | cycle_energy | NOR2xp33 | 98 | 4.53 | 25.42 | 42.55 | -3.64 |
| pex | SS_630mV_100C | R | cycle_energy | OAI211xp5 | 392 | 6.60 | 15.69 | 65.36 | -6.55 |
| pex | SS_630mV_100C | R | cycle_energy | XNOR2xp5 | 196 | 3.81 | 11.56 | 60.79 | -3.81 |
| pex | SS_630mV_100C | R | leakage_power | AOI22xp5 | 16 | 38.81 | 40.85 | 41.02 | -38.81 |
| pex | SS_630mV_100C | R | leakage_power | BUFx8 | 2 | 26.12 | 32.72 | 34.37 | -26.12 |
| pex | SS_630mV_100C | R | leakage_power | FAx1 | 8 | 24.01 | 29.42 | 39.79 | -24.01 |
| pex | SS_630mV_100C | R | leakage_power | INVx2 | 2 | 28.50 | 38.35 | 40.81 | -28.50 |
| pex | SS_630mV_100C | R | leakage_power | MAJIxp5 | 8 | 27.28 | 40.82 | 40.91 | -27.28 |
| pex | SS_630mV_100C | R | leakage_power | NAND2xp5 | 4 | 39.30 | 40.91 | 40.98 | -39.30 |
| pex | SS_630mV_100C | R | leakage_power | NAND3xp33 | 8 | 38.35 | 41.03 | 41.19 | -38.35 |
| pex | SS_630mV_100C | R | leakage_power | NOR2xp33 | 4 | 15.95 | 33.33 | 40.73 | -15.95 |
| pex | SS_630mV_100C | R | leakage_power | OAI211xp5 | 16 | 37.43 | 40.80 | 41.05 | -37.43 |
| pex | SS_630mV_100C | R | leakage_power | XNOR2xp5 | 4 | 21.82 | 35.01 | 40.24 | -21.82 |
| pex | SS_630mV_100C | SL | cycle_energy | AOI22xp5 | 588 | 34.96 | 43.54 | 56.26 | -34.96 |
| pex | SS_630mV_100C | SL | cycle_energy | BUFx8 | 49 | 23.81 | 25.84 | 26.78 | -23.81 |
| pex | SS_630mV_100C | SL | cycle_energy | FAx1 | 882 | 41.58 | 66.45 | 83.59 | -41.58 |
| pex | SS_630mV_100C | SL | cycle_energy | INVx2 | 49 | 39.24 | 43.64 | 47.42 | -39.24 |
| pex | SS_630mV_100C | SL | cycle_energy | MAJIxp5 | 294 | 35.41 | 41.43 | 49.80 | -35.41 |
| pex | SS_630mV_100C | SL | cycle_energy | NAND2xp5 | 98 | 32.48 | 38.72 | 42.14 | -32.48 |
| pex | SS_630mV_100C | SL | cycle_energy | NAND3xp33 | 147 | 36.78 | 46.21 | 56.14 | -36.78 |
| pex | SS_630mV_100C | SL | cycle_energy | NOR2xp33 | 98 | 37.89 | 54.06 | 140.18 | -37.89 |
| pex | SS_630mV_100C | SL | cycle_energy | OAI211xp5 | 392 | 33.05 | 50.98 | 96.01 | -33.05 |
| pex | SS_630mV_100C | SL | cycle_energy | XNOR2xp5 | 196 | 23.47 | 43.74 | 52.58 | -23.47 |
| pex | SS_630mV_100C | SL | leakage_power | AOI22xp5 | 16 | 39.07 | 39.86 | 39.91 | -39.07 |
| pex | SS_630mV_100C | SL | leakage_power | BUFx8 | 2 | 26.19 | 32.90 | 34.58 | -26.19 |
| pex | SS_630mV_100C | SL | leakage_power | FAx1 | 8 | 24.57 | 29.59 | 39.41 | -24.57 |
| pex | SS_630mV_100C | SL | leakage_power | INVx2 | 2 | 27.75 | 37.52 | 39.96 | -27.75 |
| pex | SS_630mV_100C | SL | leakage_power | MAJIxp5 | 8 | 27.17 | 39.87 | 39.90 | -27.17 |
| pex | SS_630mV_100C | SL | leakage_power | NAND2xp5 | 4 | 39.24 | 39.88 | 39.91 | -39.24 |
| pex | SS_630mV_100C | SL | leakage_power | NAND3xp33 | 8 | 38.67 | 39.80 | 39.86 | -38.67 |
| pex | SS_630mV_100C | SL | leakage_power | NOR2xp33 | 4 | 15.37 | 32.61 | 39.96 | -15.37 |
| pex | SS_630mV_100C | SL | leakage_power | OAI211xp5 | 16 | 38.62 | 39.76 | 39.82 | -38.62 |
| pex | SS_630mV_100C | SL | leakage_power | XNOR2xp5 | 4 | 22.04 | 34.60 | 39.56 | -22.04 |
| pex | TT_700mV_25C | L | cycle_energy | AOI22xp5 | 588 | 4.76 | 12.93 | 14.89 | -4.58 |
| pex | TT_700mV_25C | L | cycle_energy | BUFx8 | 49 | 3.34 | 10.12 | 13.88 | -2.57 |
| pex | TT_700mV_25C | L | cycle_energy | FAx1 | 882 | 6.36 | 14.35 | 61.12 | -6.29 |
| pex | TT_700mV_25C | L | cycle_energy | INVx2 | 49 | 11.67 | 17.28 | 42.80 | -5.69 |
| pex | TT_700mV_25C | L | cycle_energy | MAJIxp5 | 294 | 6.72 | 12.68 | 14.92 | -6.72 |
| pex | TT_700mV_25C | L | cycle_energy | NAND2xp5 | 98 | 6.32 | 14.40 | 16.78 | -4.69 |
| pex | TT_700mV_25C | L | cycle_energy | NAND3xp33 | 147 | 5.36 | 13.39 | 15.41 | -5.31 |
| pex | TT_700mV_25C | L | cycle_energy | NOR2xp33 | 98 | 6.18 | 22.11 | 92.49 | -5.74 |
| pex | TT_700mV_25C | L | cycle_energy | OAI211xp5 | 392 | 5.07 | 12.89 | 49.26 | -5.07 |
| pex | TT_700mV_25C | L | cycle_energy | XNOR2xp5 | 196 | 4.01 | 11.76 | 13.78 | -3.99 |
| pex | TT_700mV_25C | L | leakage_power | AOI22xp5 | 16 | 41.08 | 44.02 | 44.18 | -41.08 |
| pex | TT_700mV_25C | L | leakage_power | BUFx8 | 2 | 32.58 | 39.25 | 40.92 | -32.58 |
| pex | TT_700mV_25C | L | leakage_power | FAx1 | 8 | 32.61 | 36.52 | 42.64 | -32.61 |
| pex | TT_700mV_25C | L | leakage_power | INVx2 | 2 | 32.52 | 41.70 | 43.99 | -32.52 |
| pex | TT_700mV_25C | L | leakage_power | MAJIxp5 | 8 | 30.72 | 44.02 | 44.16 | -30.72 |
| pex | TT_700mV_25C | L | leakage_power | NAND2xp5 | 4 | 41.78 | 44.09 | 44.18 | -41.78 |
| pex | TT_700mV_25C | L | leakage_power | NAND3xp33 | 8 | 40.08 | 44.20 | 44.42 | -40.08 |
| pex | TT_700mV_25C | L | leakage_power | NOR2xp33 | 4 | 20.61 | 37.01 | 43.92 | -20.61 |
| pex | TT_700mV_25C | L | leakage_power | OAI211xp5 | 16 | 38.65 | 43.99 | 44.26 | -38.65 |
| pex | TT_700mV_25C | L | leakage_power | XNOR2xp5 | 4 | 30.27 | 39.68 | 43.17 | -30.27 |
| pex | TT_700mV_25C | R | cycle_energy | AOI22xp5 | 588 | 4.49 | 10.19 | 13.73 | -4.15 |
| pex | TT_700mV_25C | R | cycle_energy | BUFx8 | 49 | 1.35 | 4.99 | 8.72 | -0.55 |
| pex | TT_700mV_25C | R | cycle_energy | FAx1 | 882 | 5.14 | 16.45 | 85.49 | -4.82 |
| pex | TT_700mV_25C | R | cycle_energy | INVx2 | 49 | 8.63 | 25.69 | 103.49 | 0.98 |
| pex | TT_700mV_25C | R | cycle_energy | MAJIxp5 | 294 | 7.88 | 10.87 | 13.75 | -7.88 |
| pex | TT_700mV_25C | R | cycle_energy | NAND2xp5 | 98 | 4.31 | 13.33 | 17.13 | -2.87 |
| pex | TT_700mV_25C | R | cycle_energy | NAND3xp33 | 147 | 4.94 | 11.66 | 17.50 | -4.52 |
| pex | TT_700mV_25C | R | cycle_energy | NOR2xp33 | 98 | 4.57 | 40.65 | 155.49 | -2.67 |
| pex | TT_700mV_25C | R | cycle_energy | OAI211xp5 | 392 | 4.50 | 10.52 | 67.27 | -4.45 |
| pex | TT_700mV_25C | R | cycle_energy | XNOR2xp5 | 196 | 2.39 | 7.90 | 11.92 | -2.16 |
| pex | TT_700mV_25C | R | leakage_power | AOI22xp5 | 16 | 29.14 | 34.96 | 35.26 | -29.14 |
| pex | TT_700mV_25C | R | leakage_power | BUFx8 | 2 | 27.49 | 31.24 | 32.18 | -27.49 |
| pex | TT_700mV_25C | R | leakage_power | FAx1 | 8 | 28.63 | 30.53 | 31.35 | -28.63 |
| pex | TT_700mV_25C | R | leakage_power | INVx2 | 2 | 28.42 | 32.52 | 33.54 | -28.42 |
| pex | TT_700mV_25C | R | leakage_power | MAJIxp5 | 8 | 27.69 | 34.66 | 34.93 | -27.69 |
| pex | TT_700mV_25C | R | leakage_power | NAND2xp5 | 4 | 29.41 | 34.95 | 35.26 | -29.41 |
| pex | TT_700mV_25C | R | leakage_power | NAND3xp33 | 8 | 23.81 | 36.91 | 37.02 | -23.81 |
| pex | TT_700mV_25C | R | leakage_power | NOR2xp33 | 4 | 22.76 | 29.70 | 32.27 | -22.76 |
| pex | TT_700mV_25C | R | leakage_power | OAI211xp5 | 16 | 23.15 | 34.90 | 36.39 | -23.15 |
| pex | TT_700mV_25C | R | leakage_power | XNOR2xp5 | 4 | 28.37 | 31.06 | 31.50 | -28.37 |
| pex | TT_700mV_25C | SL | cycle_energy | AOI22xp5 | 588 | 10.36 | 13.02 | 15.67 | -10.36 |
| pex | TT_700mV_25C | SL | cycle_energy | BUFx8 | 49 | 7.17 | 14.24 | 15.07 | -7.17 |
| pex | TT_700mV_25C | SL | cycle_energy | FAx1 | 882 | 11.99 | 19.78 | 40.37 | -11.99 |
| pex | TT_700mV_25C | SL | cycle_energy | INVx2 | 49 | 13.10 | 14.91 | 16.10 | -13.10 |
| pex | TT_700mV_25C | SL | cycle_energy | MAJIxp5 | 294 | 10.57 | 12.86 | 15.57 | -10.57 |
| pex | TT_700mV_25C | SL | cycle_energy | NAND2xp5 | 98 | 10.49 | 13.84 | 15.04 | -10.49 |
| pex | TT_700mV_25C | SL | cycle_energy | NAND3xp33 | 147 | 10.71 | 13.01 | 15.28 | -10.71 |
| pex | TT_700mV_25C | SL | cycle_energy | NOR2xp33 | 98 | 10.83 | 14.84 | 49.09 | -10.83 |
| pex | TT_700mV_25C | SL | cycle_energy | OAI211xp5 | 392 | 10.53 | 13.59 | 31.83 | -10.53 |
| pex | TT_700mV_25C | SL | cycle_energy | XNOR2xp5 | 196 | 8.87 | 12.33 | 15.27 | -8.87 |
| pex | TT_700mV_25C | SL | leakage_power | AOI22xp5 | 16 | 42.34 | 43.85 | 43.94 | -42.34 |
| pex | TT_700mV_25C | SL | leakage_power | BUFx8 | 2 | 32.21 | 38.94 | 40.62 | -32.21 |
| pex | TT_700mV_25C | SL | leakage_power | FAx1 | 8 | 32.16 | 36.05 | 43.08 | -32.16 |
| pex | TT_700mV_25C | SL | leakage_power | INVx2 | 2 | 32.17 | 41.58 | 43.93 | -32.17 |
| pex | TT_700mV_25C | SL | leakage_power | MAJIxp5 | 8 | 31.17 | 43.87 | 43.94 | -31.17 |
| pex | TT_700mV_25C | SL | leakage_power | NAND2xp5 | 4 | 42.64 | 43.88 | 43.94 | -42.64 |
| pex | TT_700mV_25C | SL | leakage_power | NAND3xp33 | 8 | 41.62 | 43.82 | 43.97 | -41.62 |
| pex | TT_700mV_25C | SL | leakage_power | NOR2xp33 | 4 | 20.14 | 36.85 | 43.91 | -20.14 |
| pex | TT_700mV_25C | SL | leakage_power | OAI211xp5 | 16 | 41.29 | 43.77 | 43.91 | -41.29 |
| pex | TT_700mV_25C | SL | leakage_power | XNOR2xp5 | 4 | 29.46 | 39.52 | 43.33 | -29.46 |

### Leakage per input state at TT_700mV_25C

| label | flavour | cell | when | ours | shipped | ours / shipped |
|---|---|---|---|---|---|---|
| pex | R | AOI22xp5 | (A1 * A2 * B1 * B2) | 23.47 | 34.24 | 0.69 |
| pex | R | AOI22xp5 | (A1 * A2 * B1 * !B2) | 71.34 | 93.95 | 0.76 |
| pex | R | AOI22xp5 | (A1 * A2 * !B1 * B2) | 71.34 | 93.95 | 0.76 |
| pex | R | AOI22xp5 | (A1 * A2 * !B1 * !B2) | 72.74 | 94.05 | 0.77 |
| pex | R | AOI22xp5 | (A1 * !A2 * B1 * B2) | 76.01 | 99.88 | 0.76 |
| pex | R | AOI22xp5 | (A1 * !A2 * B1 * !B2) | 71.03 | 109.72 | 0.65 |
| pex | R | AOI22xp5 | (A1 * !A2 * !B1 * B2) | 68.55 | 105.33 | 0.65 |
| pex | R | AOI22xp5 | (A1 * !A2 * !B1 * !B2) | 57.66 | 82.20 | 0.70 |
| pex | R | AOI22xp5 | (!A1 * A2 * B1 * B2) | 76.01 | 99.88 | 0.76 |
| pex | R | AOI22xp5 | (!A1 * A2 * B1 * !B2) | 68.47 | 105.33 | 0.65 |
| pex | R | AOI22xp5 | (!A1 * A2 * !B1 * B2) | 65.98 | 100.94 | 0.65 |
| pex | R | AOI22xp5 | (!A1 * A2 * !B1 * !B2) | 55.10 | 77.82 | 0.71 |
| pex | R | AOI22xp5 | (!A1 * !A2 * B1 * B2) | 76.32 | 98.72 | 0.77 |
| pex | R | AOI22xp5 | (!A1 * !A2 * B1 * !B2) | 57.66 | 82.20 | 0.70 |
| pex | R | AOI22xp5 | (!A1 * !A2 * !B1 * B2) | 55.18 | 77.82 | 0.71 |
| pex | R | AOI22xp5 | (!A1 * !A2 * !B1 * !B2) | 43.99 | 54.69 | 0.80 |
| pex | R | BUFx8 | A | 333.63 | 491.93 | 0.68 |
| pex | R | BUFx8 | !A | 357.49 | 463.05 | 0.77 |
| pex | R | FAx1 | (A * B * CI) | 143.35 | 193.31 | 0.74 |
| pex | R | FAx1 | (A * B * !CI) | 155.45 | 222.63 | 0.70 |
| pex | R | FAx1 | (A * !B * CI) | 146.41 | 203.99 | 0.72 |
| pex | R | FAx1 | (A * !B * !CI) | 146.00 | 208.72 | 0.70 |
| pex | R | FAx1 | (!A * B * CI) | 143.48 | 209.01 | 0.69 |
| pex | R | FAx1 | (!A * B * !CI) | 149.40 | 203.17 | 0.74 |
| pex | R | FAx1 | (!A * !B * CI) | 165.79 | 226.93 | 0.73 |
| pex | R | FAx1 | (!A * !B * !CI) | 163.07 | 229.75 | 0.71 |
| pex | R | INVx2 | A | 75.15 | 97.98 | 0.77 |
| pex | R | INVx2 | !A | 70.88 | 106.65 | 0.66 |
| pex | R | MAJIxp5 | (A * B * C) | 29.61 | 43.44 | 0.68 |
| pex | R | MAJIxp5 | (A * B * !C) | 76.53 | 100.25 | 0.76 |
| pex | R | MAJIxp5 | (A * !B * C) | 74.90 | 97.92 | 0.76 |
| pex | R | MAJIxp5 | (A * !B * !C) | 86.38 | 125.95 | 0.69 |
| pex | R | MAJIxp5 | (!A * B * C) | 83.23 | 109.48 | 0.76 |
| pex | R | MAJIxp5 | (!A * B * !C) | 69.19 | 105.70 | 0.65 |
| pex | R | MAJIxp5 | (!A * !B * C) | 71.63 | 110.08 | 0.65 |
| pex | R | MAJIxp5 | (!A * !B * !C) | 48.73 | 61.76 | 0.79 |
| pex | R | NAND2xp5 | (A * B) | 50.05 | 66.35 | 0.75 |
| pex | R | NAND2xp5 | (A * !B) | 35.44 | 54.74 | 0.65 |
| pex | R | NAND2xp5 | (!A * B) | 33.11 | 50.35 | 0.66 |
| pex | R | NAND2xp5 | (!A * !B) | 22.07 | 27.10 | 0.81 |
| pex | R | NAND3xp33 | (A * B * C) | 75.07 | 99.52 | 0.75 |
| pex | R | NAND3xp33 | (A * B * !C) | 32.06 | 49.19 | 0.65 |
| pex | R | NAND3xp33 | (A * !B * C) | 32.76 | 51.88 | 0.63 |
| pex | R | NAND3xp33 | (A * !B * !C) | 20.63 | 25.92 | 0.80 |
| pex | R | NAND3xp33 | (!A * B * C) | 35.44 | 56.27 | 0.63 |
| pex | R | NAND3xp33 | (!A * B * !C) | 21.57 | 27.54 | 0.78 |
| pex | R | NAND3xp33 | (!A * !B * C) | 22.03 | 28.64 | 0.77 |
| pex | R | NAND3xp33 | (!A * !B * !C) | 19.70 | 21.93 | 0.90 |
| pex | R | NOR2xp33 | (A * B) | 7.93 | 10.39 | 0.76 |
| pex | R | NOR2xp33 | (A * !B) | 24.25 | 30.84 | 0.79 |
| pex | R | NOR2xp33 | (!A * B) | 25.34 | 32.40 | 0.78 |
| pex | R | NOR2xp33 | (!A * !B) | 24.25 | 35.80 | 0.68 |
| pex | R | OAI211xp5 | (A1 * A2 * B * C) | 57.94 | 78.79 | 0.74 |
| pex | R | OAI211xp5 | (A1 * A2 * B * !C) | 32.64 | 49.71 | 0.66 |
| pex | R | OAI211xp5 | (A1 * A2 * !B * C) | 33.63 | 52.87 | 0.64 |
| pex | R | OAI211xp5 | (A1 * A2 * !B * !C) | 21.68 | 26.39 | 0.82 |
| pex | R | OAI211xp5 | (A1 * !A2 * B * C) | 74.37 | 98.22 | 0.76 |
| pex | R | OAI211xp5 | (A1 * !A2 * B * !C) | 56.77 | 73.29 | 0.77 |
| pex | R | OAI211xp5 | (A1 * !A2 * !B * C) | 57.82 | 75.84 | 0.76 |
| pex | R | OAI211xp5 | (A1 * !A2 * !B * !C) | 45.11 | 50.34 | 0.90 |
| pex | R | OAI211xp5 | (!A1 * A2 * B * C) | 75.54 | 99.77 | 0.76 |
| pex | R | OAI211xp5 | (!A1 * A2 * B * !C) | 56.71 | 73.29 | 0.77 |
| pex | R | OAI211xp5 | (!A1 * A2 * !B * C) | 57.88 | 75.84 | 0.76 |
| pex | R | OAI211xp5 | (!A1 * A2 * !B * !C) | 45.23 | 50.34 | 0.90 |
| pex | R | OAI211xp5 | (!A1 * !A2 * B * C) | 70.64 | 109.47 | 0.65 |
| pex | R | OAI211xp5 | (!A1 * !A2 * B * !C) | 36.72 | 43.35 | 0.85 |
| pex | R | OAI211xp5 | (!A1 * !A2 * !B * C) | 37.48 | 44.64 | 0.84 |
| pex | R | OAI211xp5 | (!A1 * !A2 * !B * !C) | 33.34 | 36.07 | 0.92 |
| pex | R | XNOR2xp5 | (A * B) | 85.88 | 122.74 | 0.70 |
| pex | R | XNOR2xp5 | (A * !B) | 110.51 | 150.76 | 0.73 |
| pex | R | XNOR2xp5 | (!A * B) | 109.58 | 148.70 | 0.74 |
| pex | R | XNOR2xp5 | (!A * !B) | 86.11 | 125.70 | 0.69 |
| pex | L | AOI22xp5 | (A1 * A2 * B1 * B2) | 238.59 | 290.58 | 0.82 |
| pex | L | AOI22xp5 | (A1 * A2 * B1 * !B2) | 726.17 | 914.42 | 0.79 |
| pex | L | AOI22xp5 | (A1 * A2 * !B1 * B2) | 726.33 | 914.42 | 0.79 |
| pex | L | AOI22xp5 | (A1 * A2 * !B1 * !B2) | 738.61 | 929.97 | 0.79 |
| pex | L | AOI22xp5 | (A1 * !A2 * B1 * B2) | 767.91 | 973.82 | 0.79 |
| pex | L | AOI22xp5 | (A1 * !A2 * B1 * !B2) | 583.18 | 1044.71 | 0.56 |
| pex | L | AOI22xp5 | (A1 * !A2 * !B1 * B2) | 576.26 | 1029.00 | 0.56 |
| pex | L | AOI22xp5 | (A1 * !A2 * !B1 * !B2) | 406.22 | 711.78 | 0.57 |
| pex | L | AOI22xp5 | (!A1 * A2 * B1 * B2) | 767.91 | 973.82 | 0.79 |
| pex | L | AOI22xp5 | (!A1 * A2 * B1 * !B2) | 575.87 | 1029.00 | 0.56 |
| pex | L | AOI22xp5 | (!A1 * A2 * !B1 * B2) | 568.33 | 1013.29 | 0.56 |
| pex | L | AOI22xp5 | (!A1 * A2 * !B1 * !B2) | 399.07 | 696.07 | 0.57 |
| pex | L | AOI22xp5 | (!A1 * !A2 * B1 * B2) | 768.76 | 972.42 | 0.79 |
| pex | L | AOI22xp5 | (!A1 * !A2 * B1 * !B2) | 406.45 | 711.78 | 0.57 |
| pex | L | AOI22xp5 | (!A1 * !A2 * !B1 * B2) | 399.30 | 696.07 | 0.57 |
| pex | L | AOI22xp5 | (!A1 * !A2 * !B1 * !B2) | 229.11 | 378.86 | 0.60 |
| pex | L | BUFx8 | A | 2842.37 | 4811.24 | 0.59 |
| pex | L | BUFx8 | !A | 3470.24 | 4580.15 | 0.76 |
| pex | L | FAx1 | (A * B * CI) | 1450.46 | 1811.69 | 0.80 |
| pex | L | FAx1 | (A * B * !CI) | 1430.20 | 2106.86 | 0.68 |
| pex | L | FAx1 | (A * !B * CI) | 1345.54 | 1978.40 | 0.68 |
| pex | L | FAx1 | (A * !B * !CI) | 1326.36 | 1999.47 | 0.66 |
| pex | L | FAx1 | (!A * B * CI) | 1327.31 | 2007.87 | 0.66 |
| pex | L | FAx1 | (!A * B * !CI) | 1341.12 | 1974.70 | 0.68 |
| pex | L | FAx1 | (!A * !B * CI) | 1448.56 | 2165.53 | 0.67 |
| pex | L | FAx1 | (!A * !B * !CI) | 1189.34 | 2073.62 | 0.57 |
| pex | L | INVx2 | A | 767.05 | 971.50 | 0.79 |
| pex | L | INVx2 | !A | 582.95 | 1040.85 | 0.56 |
| pex | L | MAJIxp5 | (A * B * C) | 301.57 | 370.46 | 0.81 |
| pex | L | MAJIxp5 | (A * B * !C) | 768.63 | 974.38 | 0.79 |
| pex | L | MAJIxp5 | (A * !B * C) | 754.00 | 953.15 | 0.79 |
| pex | L | MAJIxp5 | (A * !B * !C) | 676.71 | 1190.03 | 0.57 |
| pex | L | MAJIxp5 | (!A * B * C) | 845.62 | 1057.65 | 0.80 |
| pex | L | MAJIxp5 | (!A * B * !C) | 576.92 | 1029.50 | 0.56 |
| pex | L | MAJIxp5 | (!A * !B * C) | 583.62 | 1045.21 | 0.56 |
| pex | L | MAJIxp5 | (!A * !B * !C) | 277.44 | 464.93 | 0.60 |
| pex | L | NAND2xp5 | (A * B) | 511.37 | 648.97 | 0.79 |
| pex | L | NAND2xp5 | (A * !B) | 291.51 | 522.19 | 0.56 |
| pex | L | NAND2xp5 | (!A * B) | 284.13 | 506.48 | 0.56 |
| pex | L | NAND2xp5 | (!A * !B) | 114.09 | 189.10 | 0.60 |
| pex | L | NAND3xp33 | (A * B * C) | 767.05 | 973.45 | 0.79 |
| pex | L | NAND3xp33 | (A * B * !C) | 280.82 | 500.16 | 0.56 |
| pex | L | NAND3xp33 | (A * !B * C) | 284.15 | 508.42 | 0.56 |
| pex | L | NAND3xp33 | (A * !B * !C) | 113.08 | 187.64 | 0.60 |
| pex | L | NAND3xp33 | (!A * B * C) | 291.32 | 524.13 | 0.56 |
| pex | L | NAND3xp33 | (!A * B * !C) | 113.48 | 189.67 | 0.60 |
| pex | L | NAND3xp33 | (!A * !B * C) | 114.65 | 191.05 | 0.60 |
| pex | L | NAND3xp33 | (!A * !B * !C) | 75.42 | 119.70 | 0.63 |
| pex | L | NOR2xp33 | (A * B) | 79.50 | 95.56 | 0.83 |
| pex | L | NOR2xp33 | (A * !B) | 246.44 | 309.34 | 0.80 |
| pex | L | NOR2xp33 | (!A * B) | 255.92 | 323.49 | 0.79 |
| pex | L | NOR2xp33 | (!A * !B) | 194.75 | 347.29 | 0.56 |
| pex | L | OAI211xp5 | (A1 * A2 * B * C) | 590.91 | 747.14 | 0.79 |
| pex | L | OAI211xp5 | (A1 * A2 * B * !C) | 282.46 | 502.94 | 0.56 |
| pex | L | OAI211xp5 | (A1 * A2 * !B * C) | 286.83 | 513.49 | 0.56 |
| pex | L | OAI211xp5 | (A1 * A2 * !B * !C) | 114.12 | 188.28 | 0.61 |
| pex | L | OAI211xp5 | (A1 * !A2 * B * C) | 757.73 | 959.62 | 0.79 |
| pex | L | OAI211xp5 | (A1 * !A2 * B * !C) | 304.14 | 522.36 | 0.58 |
| pex | L | OAI211xp5 | (A1 * !A2 * !B * C) | 306.70 | 530.54 | 0.58 |
| pex | L | OAI211xp5 | (A1 * !A2 * !B * !C) | 136.74 | 210.52 | 0.65 |
| pex | L | OAI211xp5 | (!A1 * A2 * B * C) | 767.52 | 973.76 | 0.79 |
| pex | L | OAI211xp5 | (!A1 * A2 * B * !C) | 303.85 | 522.36 | 0.58 |
| pex | L | OAI211xp5 | (!A1 * A2 * !B * C) | 307.35 | 530.54 | 0.58 |
| pex | L | OAI211xp5 | (!A1 * A2 * !B * !C) | 137.21 | 210.52 | 0.65 |
| pex | L | OAI211xp5 | (!A1 * !A2 * B * C) | 582.05 | 1044.23 | 0.56 |
| pex | L | OAI211xp5 | (!A1 * !A2 * B * !C) | 148.11 | 238.54 | 0.62 |
| pex | L | OAI211xp5 | (!A1 * !A2 * !B * C) | 149.21 | 240.17 | 0.62 |
| pex | L | OAI211xp5 | (!A1 * !A2 * !B * !C) | 95.24 | 144.30 | 0.66 |
| pex | L | XNOR2xp5 | (A * B) | 803.11 | 1173.36 | 0.68 |
| pex | L | XNOR2xp5 | (A * !B) | 1045.97 | 1472.97 | 0.71 |
| pex | L | XNOR2xp5 | (!A * B) | 1053.43 | 1478.48 | 0.71 |
| pex | L | XNOR2xp5 | (!A * !B) | 676.13 | 1189.70 | 0.57 |
| pex | SL | AOI22xp5 | (A1 * A2 * B1 * B2) | 2513.63 | 2981.33 | 0.84 |
| pex | SL | AOI22xp5 | (A1 * A2 * B1 * !B2) | 7632.45 | 9511.92 | 0.80 |
| pex | SL | AOI22xp5 | (A1 * A2 * !B1 * B2) | 7632.45 | 9511.91 | 0.80 |
| pex | SL | AOI22xp5 | (A1 * A2 * !B1 * !B2) | 7763.79 | 9694.30 | 0.80 |
| pex | SL | AOI22xp5 | (A1 * !A2 * B1 * B2) | 8053.67 | 10118.60 | 0.80 |
| pex | SL | AOI22xp5 | (A1 * !A2 * B1 * !B2) | 5766.50 | 10286.40 | 0.56 |
| pex | SL | AOI22xp5 | (A1 * !A2 * !B1 * B2) | 5711.63 | 10171.20 | 0.56 |
| pex | SL | AOI22xp5 | (A1 * !A2 * !B1 * !B2) | 3959.84 | 6984.74 | 0.57 |
| pex | SL | AOI22xp5 | (!A1 * A2 * B1 * B2) | 8053.59 | 10118.60 | 0.80 |
| pex | SL | AOI22xp5 | (!A1 * A2 * B1 * !B2) | 5711.55 | 10171.20 | 0.56 |
| pex | SL | AOI22xp5 | (!A1 * A2 * !B1 * B2) | 5657.54 | 10056.10 | 0.56 |
| pex | SL | AOI22xp5 | (!A1 * A2 * !B1 * !B2) | 3905.37 | 6869.54 | 0.57 |
| pex | SL | AOI22xp5 | (!A1 * !A2 * B1 * B2) | 8058.33 | 10122.90 | 0.80 |
| pex | SL | AOI22xp5 | (!A1 * !A2 * B1 * !B2) | 3960.39 | 6984.74 | 0.57 |
| pex | SL | AOI22xp5 | (!A1 * !A2 * !B1 * B2) | 3905.52 | 6869.54 | 0.57 |
| pex | SL | AOI22xp5 | (!A1 * !A2 * !B1 * !B2) | 2153.50 | 3682.87 | 0.58 |
| pex | SL | BUFx8 | A | 28453.20 | 47916.00 | 0.59 |
| pex | SL | BUFx8 | !A | 36117.30 | 47394.80 | 0.76 |
| pex | SL | FAx1 | (A * B * CI) | 15251.20 | 18774.40 | 0.81 |
| pex | SL | FAx1 | (A * B * !CI) | 14660.80 | 21300.40 | 0.69 |
| pex | SL | FAx1 | (A * !B * CI) | 13775.50 | 20041.50 | 0.69 |
| pex | SL | FAx1 | (A * !B * !CI) | 13569.20 | 20210.40 | 0.67 |
| pex | SL | FAx1 | (!A * B * CI) | 13601.00 | 20310.10 | 0.67 |
| pex | SL | FAx1 | (!A * B * !CI) | 13687.70 | 20007.20 | 0.68 |
| pex | SL | FAx1 | (!A * !B * CI) | 14749.20 | 21928.00 | 0.67 |
| pex | SL | FAx1 | (!A * !B * !CI) | 11663.40 | 20492.30 | 0.57 |
| pex | SL | INVx2 | A | 8060.90 | 10128.20 | 0.80 |
| pex | SL | INVx2 | !A | 5767.90 | 10286.40 | 0.56 |
| pex | SL | MAJIxp5 | (A * B * C) | 3178.96 | 3801.95 | 0.84 |
| pex | SL | MAJIxp5 | (A * B * !C) | 8058.48 | 10125.20 | 0.80 |
| pex | SL | MAJIxp5 | (A * !B * C) | 7910.97 | 9910.97 | 0.80 |
| pex | SL | MAJIxp5 | (A * !B * !C) | 6680.94 | 11788.80 | 0.57 |
| pex | SL | MAJIxp5 | (!A * B * C) | 8889.43 | 10999.80 | 0.81 |
| pex | SL | MAJIxp5 | (!A * B * !C) | 5712.97 | 10171.80 | 0.56 |
| pex | SL | MAJIxp5 | (!A * !B * C) | 5767.18 | 10286.90 | 0.56 |
| pex | SL | MAJIxp5 | (!A * !B * !C) | 2643.77 | 4552.56 | 0.58 |
| pex | SL | NAND2xp5 | (A * B) | 5374.03 | 6753.60 | 0.80 |
| pex | SL | NAND2xp5 | (A * !B) | 2883.02 | 5143.12 | 0.56 |
| pex | SL | NAND2xp5 | (!A * B) | 2828.46 | 5027.90 | 0.56 |
| pex | SL | NAND2xp5 | (!A * !B) | 1076.21 | 1840.98 | 0.58 |
| pex | SL | NAND3xp33 | (A * B * C) | 8060.47 | 10129.80 | 0.80 |
| pex | SL | NAND3xp33 | (A * B * !C) | 2801.96 | 4973.72 | 0.56 |
| pex | SL | NAND3xp33 | (A * !B * C) | 2827.90 | 5028.21 | 0.56 |
| pex | SL | NAND3xp33 | (A * !B * !C) | 1071.89 | 1832.93 | 0.58 |
| pex | SL | NAND3xp33 | (!A * B * C) | 2882.04 | 5143.31 | 0.56 |
| pex | SL | NAND3xp33 | (!A * B * !C) | 1075.04 | 1841.62 | 0.58 |
| pex | SL | NAND3xp33 | (!A * !B * C) | 1075.97 | 1843.18 | 0.58 |
| pex | SL | NAND3xp33 | (!A * !B * !C) | 666.33 | 1125.41 | 0.59 |
| pex | SL | NOR2xp33 | (A * B) | 837.93 | 992.12 | 0.84 |
| pex | SL | NOR2xp33 | (A * !B) | 2587.85 | 3230.64 | 0.80 |
| pex | SL | NOR2xp33 | (!A * B) | 2686.16 | 3373.59 | 0.80 |
| pex | SL | NOR2xp33 | (!A * !B) | 1923.46 | 3429.22 | 0.56 |
| pex | SL | OAI211xp5 | (A1 * A2 * B * C) | 6211.50 | 7748.89 | 0.80 |
| pex | SL | OAI211xp5 | (A1 * A2 * B * !C) | 2813.56 | 4997.47 | 0.56 |
| pex | SL | OAI211xp5 | (A1 * A2 * !B * C) | 2848.24 | 5071.03 | 0.56 |
| pex | SL | OAI211xp5 | (A1 * A2 * !B * !C) | 1073.64 | 1836.47 | 0.58 |
| pex | SL | OAI211xp5 | (A1 * !A2 * B * C) | 7961.50 | 9985.47 | 0.80 |
| pex | SL | OAI211xp5 | (A1 * !A2 * B * !C) | 2822.24 | 4993.82 | 0.57 |
| pex | SL | OAI211xp5 | (A1 * !A2 * !B * C) | 2848.59 | 5048.26 | 0.56 |
| pex | SL | OAI211xp5 | (A1 * !A2 * !B * !C) | 1092.76 | 1853.69 | 0.59 |
| pex | SL | OAI211xp5 | (!A1 * A2 * B * C) | 8059.42 | 10128.20 | 0.80 |
| pex | SL | OAI211xp5 | (!A1 * A2 * B * !C) | 2822.36 | 4993.82 | 0.57 |
| pex | SL | OAI211xp5 | (!A1 * A2 * !B * C) | 2848.12 | 5048.26 | 0.56 |
| pex | SL | OAI211xp5 | (!A1 * A2 * !B * !C) | 1092.88 | 1853.69 | 0.59 |
| pex | SL | OAI211xp5 | (!A1 * !A2 * B * C) | 5761.29 | 10271.80 | 0.56 |
| pex | SL | OAI211xp5 | (!A1 * !A2 * B * !C) | 1326.78 | 2246.94 | 0.59 |
| pex | SL | OAI211xp5 | (!A1 * !A2 * !B * C) | 1327.83 | 2248.67 | 0.59 |
| pex | SL | OAI211xp5 | (!A1 * !A2 * !B * !C) | 760.29 | 1271.32 | 0.60 |
| pex | SL | XNOR2xp5 | (A * B) | 8260.24 | 11906.70 | 0.69 |
| pex | SL | XNOR2xp5 | (A * !B) | 10799.30 | 15058.70 | 0.72 |
| pex | SL | XNOR2xp5 | (!A * B) | 10892.50 | 15157.70 | 0.72 |
| pex | SL | XNOR2xp5 | (!A * !B) | 6679.97 | 11788.40 | 0.57 |
