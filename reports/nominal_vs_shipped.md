# Our tables against the shipped ASAP7 NLDM tables

Relative error (ours / shipped - 1) of every cell_rise, cell_fall, rise_transition and fall_transition value at the shipped index points; `label` names the netlist the tables were characterised from (pex = Calibre-extracted .sp, cdl = plain). Written by `lowvolt compare`.

## Per flavour, all four tables together

| label | corner | flavour | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | 2548.00 | 1.64 | 5.85 | 562.38 | 0.44 |
| pex | FF_770mV_0C | R | 2548.00 | 2.04 | 5.91 | 48.62 | 1.01 |
| pex | FF_770mV_0C | SL | 2548.00 | 1.55 | 6.10 | 2928.03 | -0.13 |
| pex | SS_630mV_100C | L | 2548.00 | 3.02 | 6.65 | 63.34 | 2.70 |
| pex | SS_630mV_100C | R | 2548.00 | 3.81 | 7.83 | 24.64 | 3.56 |
| pex | SS_630mV_100C | SL | 2548.00 | 2.71 | 5.83 | 5310.80 | 1.93 |
| pex | TT_700mV_25C | L | 2548.00 | 2.12 | 5.51 | 224.04 | 1.38 |
| pex | TT_700mV_25C | R | 2548.00 | 2.80 | 6.09 | 30.55 | 2.06 |
| pex | TT_700mV_25C | SL | 2548.00 | 1.99 | 6.03 | 6533.75 | 0.68 |

## Per flavour x table type x corner

| label | corner | flavour | table | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | cell_fall | 637.00 | 2.32 | 12.88 | 562.38 | 2.31 |
| pex | FF_770mV_0C | L | cell_rise | 637.00 | 1.38 | 4.35 | 53.10 | -0.07 |
| pex | FF_770mV_0C | L | fall_transition | 637.00 | 1.34 | 2.82 | 6.65 | 0.28 |
| pex | FF_770mV_0C | L | rise_transition | 637.00 | 1.27 | 5.84 | 8.60 | -1.23 |
| pex | FF_770mV_0C | R | cell_fall | 637.00 | 2.76 | 10.98 | 48.62 | 2.69 |
| pex | FF_770mV_0C | R | cell_rise | 637.00 | 1.92 | 5.26 | 23.60 | 0.41 |
| pex | FF_770mV_0C | R | fall_transition | 637.00 | 2.06 | 3.57 | 8.47 | 1.18 |
| pex | FF_770mV_0C | R | rise_transition | 637.00 | 1.34 | 6.02 | 9.68 | -0.43 |
| pex | FF_770mV_0C | SL | cell_fall | 637.00 | 1.89 | 13.81 | 494.97 | 1.73 |
| pex | FF_770mV_0C | SL | cell_rise | 637.00 | 1.90 | 4.31 | 2928.03 | -0.72 |
| pex | FF_770mV_0C | SL | fall_transition | 637.00 | 1.18 | 3.22 | 12.45 | -0.11 |
| pex | FF_770mV_0C | SL | rise_transition | 637.00 | 2.16 | 6.26 | 13.02 | -2.16 |
| pex | SS_630mV_100C | L | cell_fall | 637.00 | 5.62 | 11.62 | 63.34 | 5.62 |
| pex | SS_630mV_100C | L | cell_rise | 637.00 | 2.34 | 4.75 | 26.92 | 1.47 |
| pex | SS_630mV_100C | L | fall_transition | 637.00 | 4.11 | 5.30 | 6.84 | 3.67 |
| pex | SS_630mV_100C | L | rise_transition | 637.00 | 2.68 | 4.10 | 8.54 | 1.59 |
| pex | SS_630mV_100C | R | cell_fall | 637.00 | 6.56 | 9.23 | 24.64 | 6.56 |
| pex | SS_630mV_100C | R | cell_rise | 637.00 | 2.95 | 5.29 | 16.94 | 2.20 |
| pex | SS_630mV_100C | R | fall_transition | 637.00 | 6.47 | 7.31 | 9.03 | 6.27 |
| pex | SS_630mV_100C | R | rise_transition | 637.00 | 3.47 | 4.64 | 10.65 | 3.02 |
| pex | SS_630mV_100C | SL | cell_fall | 637.00 | 4.65 | 14.12 | 5310.80 | 4.64 |
| pex | SS_630mV_100C | SL | cell_rise | 637.00 | 2.47 | 5.12 | 59.62 | 0.53 |
| pex | SS_630mV_100C | SL | fall_transition | 637.00 | 2.88 | 4.00 | 8.01 | 2.34 |
| pex | SS_630mV_100C | SL | rise_transition | 637.00 | 2.13 | 5.27 | 9.78 | 0.40 |
| pex | TT_700mV_25C | L | cell_fall | 637.00 | 3.63 | 12.35 | 224.04 | 3.63 |
| pex | TT_700mV_25C | L | cell_rise | 637.00 | 1.76 | 4.67 | 33.60 | 0.39 |
| pex | TT_700mV_25C | L | fall_transition | 637.00 | 2.26 | 3.11 | 6.52 | 1.50 |
| pex | TT_700mV_25C | L | rise_transition | 637.00 | 1.59 | 5.09 | 9.04 | -0.02 |
| pex | TT_700mV_25C | R | cell_fall | 637.00 | 4.18 | 9.39 | 30.55 | 4.18 |
| pex | TT_700mV_25C | R | cell_rise | 637.00 | 2.25 | 5.24 | 19.83 | 1.18 |
| pex | TT_700mV_25C | R | fall_transition | 637.00 | 3.63 | 4.44 | 9.34 | 2.89 |
| pex | TT_700mV_25C | R | rise_transition | 637.00 | 2.14 | 6.74 | 11.58 | 1.05 |
| pex | TT_700mV_25C | SL | cell_fall | 637.00 | 3.00 | 13.74 | 6533.75 | 2.95 |
| pex | TT_700mV_25C | SL | cell_rise | 637.00 | 1.83 | 4.48 | 183.94 | -0.52 |
| pex | TT_700mV_25C | SL | fall_transition | 637.00 | 1.71 | 2.84 | 9.36 | 0.78 |
| pex | TT_700mV_25C | SL | rise_transition | 637.00 | 1.31 | 6.08 | 11.24 | -0.99 |

## Worst point per flavour x corner

| label | corner | flavour | cell | arc | table | slew | load | ours | shipped | error % |
|---|---|---|---|---|---|---|---|---|---|---|
| pex | TT_700mV_25C | SL | XNOR2xp5 | A->Y when !B | cell_fall | 320.00 | 0.36 | 4.15 | 0.06 | 6533.75 |
| pex | SS_630mV_100C | SL | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.72 | 5.29 | -0.10 | -5310.80 |
| pex | FF_770mV_0C | SL | XNOR2xp5 | A->Y when B | cell_rise | 320.00 | 1.44 | 2.45 | 0.08 | 2928.03 |
| pex | FF_770mV_0C | L | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.72 | 2.70 | -0.58 | -562.38 |
| pex | TT_700mV_25C | L | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 6.33 | 1.95 | 224.04 |
| pex | SS_630mV_100C | L | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 16.43 | 10.06 | 63.34 |
| pex | FF_770mV_0C | R | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 13.34 | 8.97 | 48.62 |
| pex | TT_700mV_25C | R | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 27.56 | 21.11 | 30.55 |
| pex | SS_630mV_100C | R | NAND2xp5 | A->Y | cell_fall | 320.00 | 0.36 | 43.05 | 34.54 | 24.64 |

## Worst absolute difference per flavour x corner (library time unit)

| label | corner | flavour | cell | arc | table | slew | load | ours | shipped | diff | error % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pex | SS_630mV_100C | R | NOR2xp33 | A->Y | fall_transition | 5.00 | 23.04 | 733.07 | 685.30 | 47.77 | 6.97 |
| pex | SS_630mV_100C | L | NOR2xp33 | A->Y | fall_transition | 40.00 | 23.04 | 592.69 | 563.85 | 28.84 | 5.11 |
| pex | SS_630mV_100C | SL | NOR2xp33 | A->Y | fall_transition | 10.00 | 23.04 | 518.83 | 499.15 | 19.68 | 3.94 |
| pex | TT_700mV_25C | R | NAND2xp5 | B->Y | rise_transition | 320.00 | 11.52 | 199.93 | 218.79 | -18.87 | -8.62 |
| pex | FF_770mV_0C | R | INVx2 | A->Y | rise_transition | 320.00 | 46.08 | 187.10 | 203.84 | -16.74 | -8.21 |
| pex | FF_770mV_0C | SL | NAND3xp33 | C->Y | rise_transition | 320.00 | 23.04 | 231.00 | 246.18 | -15.18 | -6.16 |
| pex | FF_770mV_0C | L | NAND3xp33 | C->Y | rise_transition | 320.00 | 23.04 | 232.67 | 247.62 | -14.95 | -6.04 |
| pex | TT_700mV_25C | L | NAND3xp33 | C->Y | rise_transition | 320.00 | 11.52 | 188.70 | 203.56 | -14.86 | -7.30 |
| pex | TT_700mV_25C | SL | NAND3xp33 | C->Y | rise_transition | 320.00 | 23.04 | 283.60 | 296.73 | -13.13 | -4.43 |

## By input slew (index_1), all cells and corners

Where the relative error is large the shipped value is near zero: a slow input ramp and a tiny load make the 50 %-50 % delay a few ps or negative, and then a difference of a few ps is hundreds of per cent. The absolute differences below grow with the input slew, as a difference in input waveform shape would (ours: a linear ramp).

| label | table | slew | median % | p90 % | median abs diff | worst abs diff |
|---|---|---|---|---|---|---|
| pex | cell_fall | 5.00 | 3.63 | 6.96 | 1.00 | 28.55 |
| pex | cell_fall | 10.00 | 3.23 | 6.55 | 0.90 | 28.43 |
| pex | cell_fall | 20.00 | 3.05 | 6.18 | 0.71 | 28.54 |
| pex | cell_fall | 40.00 | 3.18 | 7.49 | 0.83 | 28.55 |
| pex | cell_fall | 80.00 | 3.84 | 11.64 | 1.42 | 28.75 |
| pex | cell_fall | 160.00 | 4.57 | 19.17 | 2.61 | 28.21 |
| pex | cell_fall | 320.00 | 7.43 | 33.11 | 4.72 | 27.55 |
| pex | cell_rise | 5.00 | 1.71 | 3.65 | 0.46 | 19.93 |
| pex | cell_rise | 10.00 | 1.78 | 3.98 | 0.40 | 19.92 |
| pex | cell_rise | 20.00 | 1.99 | 4.00 | 0.54 | 19.73 |
| pex | cell_rise | 40.00 | 2.03 | 4.41 | 0.75 | 19.11 |
| pex | cell_rise | 80.00 | 2.20 | 5.35 | 1.12 | 17.82 |
| pex | cell_rise | 160.00 | 2.54 | 8.13 | 1.53 | 15.90 |
| pex | cell_rise | 320.00 | 2.71 | 12.58 | 1.98 | 21.25 |
| pex | fall_transition | 5.00 | 2.86 | 6.47 | 1.33 | 47.77 |
| pex | fall_transition | 10.00 | 2.61 | 6.18 | 1.31 | 47.77 |
| pex | fall_transition | 20.00 | 2.52 | 5.67 | 0.97 | 47.76 |
| pex | fall_transition | 40.00 | 2.25 | 5.36 | 1.00 | 47.77 |
| pex | fall_transition | 80.00 | 1.79 | 5.12 | 0.88 | 47.76 |
| pex | fall_transition | 160.00 | 1.54 | 4.56 | 1.03 | 47.63 |
| pex | fall_transition | 320.00 | 1.65 | 4.43 | 1.36 | 39.52 |
| pex | rise_transition | 5.00 | 1.60 | 3.24 | 0.73 | 35.58 |
| pex | rise_transition | 10.00 | 1.63 | 3.59 | 0.70 | 35.56 |
| pex | rise_transition | 20.00 | 1.87 | 5.29 | 0.87 | 35.56 |
| pex | rise_transition | 40.00 | 2.15 | 6.21 | 1.22 | 35.56 |
| pex | rise_transition | 80.00 | 2.65 | 6.08 | 1.77 | 35.57 |
| pex | rise_transition | 160.00 | 2.77 | 6.23 | 2.52 | 35.57 |
| pex | rise_transition | 320.00 | 3.06 | 6.99 | 3.67 | 29.25 |

## Per cell

| label | corner | flavour | cell | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | BUFx8 | 196.00 | 1.21 | 4.00 | 11.87 | 0.88 |
| pex | FF_770mV_0C | L | INVx2 | 196.00 | 1.56 | 5.86 | 88.66 | -0.02 |
| pex | FF_770mV_0C | L | NAND2xp5 | 392.00 | 1.90 | 6.66 | 562.38 | -0.07 |
| pex | FF_770mV_0C | L | NAND3xp33 | 588.00 | 1.83 | 6.04 | 172.13 | -0.00 |
| pex | FF_770mV_0C | L | NOR2xp33 | 392.00 | 1.60 | 4.36 | 22.06 | 0.09 |
| pex | FF_770mV_0C | L | XNOR2xp5 | 784.00 | 1.58 | 5.90 | 207.26 | 0.90 |
| pex | FF_770mV_0C | R | BUFx8 | 196.00 | 1.71 | 3.67 | 11.87 | 1.20 |
| pex | FF_770mV_0C | R | INVx2 | 196.00 | 2.21 | 6.74 | 31.15 | -0.06 |
| pex | FF_770mV_0C | R | NAND2xp5 | 392.00 | 2.30 | 7.02 | 48.62 | 0.31 |
| pex | FF_770mV_0C | R | NAND3xp33 | 588.00 | 2.42 | 6.28 | 36.70 | 0.59 |
| pex | FF_770mV_0C | R | NOR2xp33 | 392.00 | 1.99 | 5.40 | 17.22 | 0.46 |
| pex | FF_770mV_0C | R | XNOR2xp5 | 784.00 | 1.91 | 5.06 | 36.46 | 1.37 |
| pex | FF_770mV_0C | SL | BUFx8 | 196.00 | 0.97 | 5.85 | 11.01 | 0.44 |
| pex | FF_770mV_0C | SL | INVx2 | 196.00 | 1.52 | 6.85 | 121.53 | -0.98 |
| pex | FF_770mV_0C | SL | NAND2xp5 | 392.00 | 2.04 | 7.70 | 494.97 | -0.59 |
| pex | FF_770mV_0C | SL | NAND3xp33 | 588.00 | 1.99 | 5.63 | 292.33 | -0.57 |
| pex | FF_770mV_0C | SL | NOR2xp33 | 392.00 | 1.24 | 3.87 | 27.55 | -0.48 |
| pex | FF_770mV_0C | SL | XNOR2xp5 | 784.00 | 1.52 | 6.96 | 2928.03 | 0.49 |
| pex | SS_630mV_100C | L | BUFx8 | 196.00 | 3.34 | 5.26 | 12.12 | 3.18 |
| pex | SS_630mV_100C | L | INVx2 | 196.00 | 2.78 | 5.86 | 34.32 | 1.28 |
| pex | SS_630mV_100C | L | NAND2xp5 | 392.00 | 3.03 | 6.88 | 63.34 | 2.25 |
| pex | SS_630mV_100C | L | NAND3xp33 | 588.00 | 2.94 | 7.15 | 44.68 | 1.98 |
| pex | SS_630mV_100C | L | NOR2xp33 | 392.00 | 2.94 | 5.76 | 18.35 | 2.65 |
| pex | SS_630mV_100C | L | XNOR2xp5 | 784.00 | 3.22 | 6.76 | 46.75 | 3.07 |
| pex | SS_630mV_100C | R | BUFx8 | 196.00 | 4.04 | 6.49 | 9.00 | 4.01 |
| pex | SS_630mV_100C | R | INVx2 | 196.00 | 3.56 | 7.35 | 20.23 | 2.77 |
| pex | SS_630mV_100C | R | NAND2xp5 | 392.00 | 3.56 | 8.19 | 24.64 | 3.11 |
| pex | SS_630mV_100C | R | NAND3xp33 | 588.00 | 3.74 | 8.45 | 22.49 | 3.21 |
| pex | SS_630mV_100C | R | NOR2xp33 | 392.00 | 3.80 | 7.36 | 13.37 | 3.72 |
| pex | SS_630mV_100C | R | XNOR2xp5 | 784.00 | 4.24 | 7.70 | 21.44 | 4.02 |
| pex | SS_630mV_100C | SL | BUFx8 | 196.00 | 2.65 | 4.74 | 13.28 | 2.22 |
| pex | SS_630mV_100C | SL | INVx2 | 196.00 | 2.39 | 5.49 | 82.92 | 1.09 |
| pex | SS_630mV_100C | SL | NAND2xp5 | 392.00 | 2.99 | 6.76 | 5310.80 | 1.51 |
| pex | SS_630mV_100C | SL | NAND3xp33 | 588.00 | 2.78 | 5.83 | 420.11 | 1.47 |
| pex | SS_630mV_100C | SL | NOR2xp33 | 392.00 | 2.35 | 4.81 | 23.93 | 1.78 |
| pex | SS_630mV_100C | SL | XNOR2xp5 | 784.00 | 2.93 | 6.56 | 218.07 | 2.21 |
| pex | TT_700mV_25C | L | BUFx8 | 196.00 | 1.97 | 3.94 | 12.75 | 1.81 |
| pex | TT_700mV_25C | L | INVx2 | 196.00 | 2.17 | 6.05 | 45.57 | 0.17 |
| pex | TT_700mV_25C | L | NAND2xp5 | 392.00 | 2.46 | 7.08 | 224.04 | 0.51 |
| pex | TT_700mV_25C | L | NAND3xp33 | 588.00 | 2.46 | 6.42 | 79.95 | 0.93 |
| pex | TT_700mV_25C | L | NOR2xp33 | 392.00 | 1.80 | 4.17 | 20.47 | 1.10 |
| pex | TT_700mV_25C | L | XNOR2xp5 | 784.00 | 2.18 | 5.45 | 83.76 | 1.67 |
| pex | TT_700mV_25C | R | BUFx8 | 196.00 | 2.60 | 4.25 | 10.56 | 2.20 |
| pex | TT_700mV_25C | R | INVx2 | 196.00 | 2.55 | 6.88 | 24.54 | 0.87 |
| pex | TT_700mV_25C | R | NAND2xp5 | 392.00 | 2.89 | 7.55 | 30.55 | 1.43 |
| pex | TT_700mV_25C | R | NAND3xp33 | 588.00 | 3.11 | 6.89 | 26.67 | 1.69 |
| pex | TT_700mV_25C | R | NOR2xp33 | 392.00 | 2.50 | 5.15 | 16.35 | 1.86 |
| pex | TT_700mV_25C | R | XNOR2xp5 | 784.00 | 2.84 | 5.63 | 25.65 | 2.38 |
| pex | TT_700mV_25C | SL | BUFx8 | 196.00 | 1.63 | 4.82 | 12.58 | 1.07 |
| pex | TT_700mV_25C | SL | INVx2 | 196.00 | 2.02 | 5.91 | 260.32 | -0.31 |
| pex | TT_700mV_25C | SL | NAND2xp5 | 392.00 | 2.31 | 7.17 | 431.00 | 0.25 |
| pex | TT_700mV_25C | SL | NAND3xp33 | 588.00 | 2.22 | 5.98 | 185.24 | 0.19 |
| pex | TT_700mV_25C | SL | NOR2xp33 | 392.00 | 1.60 | 3.82 | 26.01 | 0.47 |
| pex | TT_700mV_25C | SL | XNOR2xp5 | 784.00 | 2.07 | 6.76 | 6533.75 | 1.19 |

## Input pin capacitance

| label | corner | flavour | table | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | capacitance | 11.00 | 12.97 | 14.70 | 18.07 | -12.97 |
| pex | FF_770mV_0C | L | fall_capacitance | 11.00 | 11.85 | 18.07 | 24.97 | -11.85 |
| pex | FF_770mV_0C | L | rise_capacitance | 11.00 | 12.06 | 17.79 | 26.54 | -12.06 |
| pex | FF_770mV_0C | R | capacitance | 11.00 | 15.70 | 17.23 | 20.06 | -15.70 |
| pex | FF_770mV_0C | R | fall_capacitance | 11.00 | 13.86 | 18.81 | 29.47 | -13.86 |
| pex | FF_770mV_0C | R | rise_capacitance | 11.00 | 13.59 | 23.39 | 29.96 | -13.59 |
| pex | FF_770mV_0C | SL | capacitance | 11.00 | 10.40 | 12.60 | 18.90 | -10.40 |
| pex | FF_770mV_0C | SL | fall_capacitance | 11.00 | 10.16 | 18.90 | 22.08 | -10.16 |
| pex | FF_770mV_0C | SL | rise_capacitance | 11.00 | 10.50 | 13.89 | 22.54 | -10.50 |
| pex | SS_630mV_100C | L | capacitance | 11.00 | 15.52 | 23.44 | 23.52 | -15.52 |
| pex | SS_630mV_100C | L | fall_capacitance | 11.00 | 18.76 | 23.52 | 29.37 | -18.76 |
| pex | SS_630mV_100C | L | rise_capacitance | 11.00 | 17.38 | 27.94 | 32.16 | -17.38 |
| pex | SS_630mV_100C | R | capacitance | 11.00 | 18.38 | 26.43 | 26.51 | -18.38 |
| pex | SS_630mV_100C | R | fall_capacitance | 11.00 | 20.37 | 26.51 | 30.47 | -20.37 |
| pex | SS_630mV_100C | R | rise_capacitance | 11.00 | 18.38 | 30.90 | 33.86 | -18.38 |
| pex | SS_630mV_100C | SL | capacitance | 11.00 | 16.26 | 20.45 | 20.59 | -16.26 |
| pex | SS_630mV_100C | SL | fall_capacitance | 11.00 | 17.05 | 21.10 | 27.81 | -17.05 |
| pex | SS_630mV_100C | SL | rise_capacitance | 11.00 | 16.41 | 24.48 | 30.04 | -16.41 |
| pex | TT_700mV_25C | L | capacitance | 11.00 | 15.42 | 18.91 | 18.99 | -15.42 |
| pex | TT_700mV_25C | L | fall_capacitance | 11.00 | 15.42 | 20.02 | 27.34 | -15.42 |
| pex | TT_700mV_25C | L | rise_capacitance | 11.00 | 14.78 | 23.82 | 29.83 | -14.78 |
| pex | TT_700mV_25C | R | capacitance | 11.00 | 15.00 | 22.57 | 22.65 | -15.00 |
| pex | TT_700mV_25C | R | fall_capacitance | 11.00 | 17.14 | 22.78 | 29.10 | -17.14 |
| pex | TT_700mV_25C | R | rise_capacitance | 11.00 | 16.24 | 28.00 | 32.42 | -16.24 |
| pex | TT_700mV_25C | SL | capacitance | 11.00 | 14.59 | 16.09 | 16.80 | -14.59 |
| pex | TT_700mV_25C | SL | fall_capacitance | 11.00 | 13.78 | 17.36 | 25.18 | -13.78 |
| pex | TT_700mV_25C | SL | rise_capacitance | 11.00 | 13.88 | 19.19 | 26.84 | -13.88 |

## Timing groups per cell, ours and shipped

FAx1: the shipped SN groups run from the output CON (OpenSTA rejects them); ours run from A, B and CI, one per side state.

| cell | ours | shipped |
|---|---|---|
| BUFx8_ASAP7_75t_R | 1 | 1 |
| INVx2_ASAP7_75t_R | 1 | 1 |
| NAND2xp5_ASAP7_75t_R | 2 | 2 |
| NAND3xp33_ASAP7_75t_R | 3 | 3 |
| NOR2xp33_ASAP7_75t_R | 2 | 2 |
| XNOR2xp5_ASAP7_75t_R | 4 | 4 |
| BUFx8_ASAP7_75t_L | 1 | 1 |
| INVx2_ASAP7_75t_L | 1 | 1 |
| NAND2xp5_ASAP7_75t_L | 2 | 2 |
| NAND3xp33_ASAP7_75t_L | 3 | 3 |
| NOR2xp33_ASAP7_75t_L | 2 | 2 |
| XNOR2xp5_ASAP7_75t_L | 4 | 4 |
| BUFx8_ASAP7_75t_SL | 1 | 1 |
| INVx2_ASAP7_75t_SL | 1 | 1 |
| NAND2xp5_ASAP7_75t_SL | 2 | 2 |
| NAND3xp33_ASAP7_75t_SL | 3 | 3 |
| NOR2xp33_ASAP7_75t_SL | 2 | 2 |
| XNOR2xp5_ASAP7_75t_SL | 4 | 4 |
| XNOR2xp5_ASAP7_75t_R | 4 | 6 |

## Power: leakage_power and internal_power

`leakage_power`: ours per input state (related_pg_pin VDD) against the shipped VDD group of the same input state. `rise_power` / `fall_power`: ours against the shipped group with related_pg_pin VDD at the same index point. `cycle_energy`: rise_power + fall_power at one index point, ours against the shipped VDD plus VSS groups: what OpenSTA charges per output cycle (it averages rise and fall and adds the groups of every pg pin). Units: leakage in the library's leakage_power_unit, energy in capacitive_load_unit x voltage_unit^2 (fJ).

| label | corner | flavour | table | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | cycle_energy | 637.00 | 5.38 | 12.78 | 20.68 | -5.00 |
| pex | FF_770mV_0C | L | fall_power | 637.00 | 94.27 | 140.52 | 4893.07 | 91.86 |
| pex | FF_770mV_0C | L | leakage_power | 24.00 | 34.67 | 43.63 | 44.22 | -34.67 |
| pex | FF_770mV_0C | L | rise_power | 637.00 | 93.65 | 104.94 | 144.12 | 93.65 |
| pex | FF_770mV_0C | R | cycle_energy | 637.00 | 2.88 | 12.09 | 78.13 | -2.21 |
| pex | FF_770mV_0C | R | fall_power | 637.00 | 97.52 | 243.48 | 5311.03 | -44.25 |
| pex | FF_770mV_0C | R | leakage_power | 24.00 | 25.39 | 38.13 | 52.40 | -25.39 |
| pex | FF_770mV_0C | R | rise_power | 637.00 | 17.67 | 93.99 | 279.72 | 17.30 |
| pex | FF_770mV_0C | SL | cycle_energy | 637.00 | 8.11 | 11.32 | 14.40 | -8.08 |
| pex | FF_770mV_0C | SL | fall_power | 637.00 | 82.61 | 153.91 | 13057.78 | 81.73 |
| pex | FF_770mV_0C | SL | leakage_power | 24.00 | 41.48 | 45.30 | 45.40 | -41.48 |
| pex | FF_770mV_0C | SL | rise_power | 637.00 | 88.44 | 100.91 | 131.32 | 88.44 |
| pex | SS_630mV_100C | L | cycle_energy | 637.00 | 13.15 | 18.51 | 82.04 | -13.11 |
| pex | SS_630mV_100C | L | fall_power | 637.00 | 90.52 | 935.05 | 422700.34 | 54.05 |
| pex | SS_630mV_100C | L | leakage_power | 24.00 | 38.83 | 40.74 | 40.81 | -38.83 |
| pex | SS_630mV_100C | L | rise_power | 637.00 | 85.72 | 95.68 | 241.96 | 85.72 |
| pex | SS_630mV_100C | R | cycle_energy | 637.00 | 5.11 | 15.02 | 77.50 | -4.47 |
| pex | SS_630mV_100C | R | fall_power | 637.00 | 120.07 | 215.38 | 96165.68 | 115.18 |
| pex | SS_630mV_100C | R | leakage_power | 24.00 | 36.99 | 40.92 | 41.19 | -36.99 |
| pex | SS_630mV_100C | R | rise_power | 637.00 | 95.06 | 105.03 | 191.39 | 95.06 |
| pex | SS_630mV_100C | SL | cycle_energy | 637.00 | 33.02 | 44.35 | 140.18 | -33.02 |
| pex | SS_630mV_100C | SL | fall_power | 637.00 | 61.49 | 210.76 | 446.32 | -45.86 |
| pex | SS_630mV_100C | SL | leakage_power | 24.00 | 38.47 | 39.90 | 39.96 | -38.47 |
| pex | SS_630mV_100C | SL | rise_power | 637.00 | 63.12 | 73.54 | 177.92 | 62.80 |
| pex | TT_700mV_25C | L | cycle_energy | 637.00 | 5.03 | 13.69 | 92.49 | -4.54 |
| pex | TT_700mV_25C | L | fall_power | 637.00 | 97.10 | 154.34 | 2832.58 | 95.73 |
| pex | TT_700mV_25C | L | leakage_power | 24.00 | 39.70 | 44.08 | 44.42 | -39.70 |
| pex | TT_700mV_25C | L | rise_power | 637.00 | 94.32 | 105.76 | 249.42 | 94.32 |
| pex | TT_700mV_25C | R | cycle_energy | 637.00 | 3.94 | 12.14 | 155.49 | -2.65 |
| pex | TT_700mV_25C | R | fall_power | 637.00 | 101.92 | 167.45 | 43845.97 | 100.81 |
| pex | TT_700mV_25C | R | leakage_power | 24.00 | 25.44 | 35.13 | 37.02 | -25.44 |
| pex | TT_700mV_25C | R | rise_power | 637.00 | 97.14 | 109.37 | 349.87 | 96.97 |
| pex | TT_700mV_25C | SL | cycle_energy | 637.00 | 9.97 | 13.75 | 49.09 | -9.97 |
| pex | TT_700mV_25C | SL | fall_power | 637.00 | 79.29 | 279.15 | 37481.43 | 76.90 |
| pex | TT_700mV_25C | SL | leakage_power | 24.00 | 41.16 | 43.92 | 43.97 | -41.16 |
| pex | TT_700mV_25C | SL | rise_power | 637.00 | 87.60 | 97.36 | 117.36 | 87.60 |

The shipped library splits each edge's energy between its two pg pins: per table, ours (the whole VDD energy) is this many times its VDD group:

| label | flavour | table | median ours / shipped VDD group |
|---|---|---|---|
| pex | L | fall_power | 1.87 |
| pex | L | rise_power | 1.91 |
| pex | R | fall_power | 1.96 |
| pex | R | rise_power | 1.92 |
| pex | SL | fall_power | 1.63 |
| pex | SL | rise_power | 1.80 |

### Leakage and cycle energy per cell

| label | corner | flavour | table | cell | n | median % | p90 % | worst % | bias % |
|---|---|---|---|---|---|---|---|---|---|
| pex | FF_770mV_0C | L | cycle_energy | BUFx8 | 49.00 | 4.25 | 11.95 | 15.14 | -4.24 |
| pex | FF_770mV_0C | L | cycle_energy | INVx2 | 49.00 | 10.46 | 14.88 | 20.68 | -6.57 |
| pex | FF_770mV_0C | L | cycle_energy | NAND2xp5 | 98.00 | 7.01 | 13.41 | 15.03 | -6.56 |
| pex | FF_770mV_0C | L | cycle_energy | NAND3xp33 | 147.00 | 5.69 | 12.22 | 13.75 | -5.58 |
| pex | FF_770mV_0C | L | cycle_energy | NOR2xp33 | 98.00 | 5.32 | 12.51 | 17.30 | -4.52 |
| pex | FF_770mV_0C | L | cycle_energy | XNOR2xp5 | 196.00 | 4.34 | 11.46 | 13.33 | -4.34 |
| pex | FF_770mV_0C | L | leakage_power | BUFx8 | 2.00 | 35.27 | 40.35 | 41.62 | -35.27 |
| pex | FF_770mV_0C | L | leakage_power | INVx2 | 2.00 | 34.83 | 41.63 | 43.33 | -34.83 |
| pex | FF_770mV_0C | L | leakage_power | NAND2xp5 | 4.00 | 38.53 | 43.66 | 43.78 | -38.53 |
| pex | FF_770mV_0C | L | leakage_power | NAND3xp33 | 8.00 | 35.22 | 43.88 | 44.22 | -35.22 |
| pex | FF_770mV_0C | L | leakage_power | NOR2xp33 | 4.00 | 25.42 | 37.96 | 43.19 | -25.42 |
| pex | FF_770mV_0C | L | leakage_power | XNOR2xp5 | 4.00 | 34.74 | 40.12 | 41.88 | -34.74 |
| pex | FF_770mV_0C | R | cycle_energy | BUFx8 | 49.00 | 1.92 | 7.02 | 11.61 | -1.06 |
| pex | FF_770mV_0C | R | cycle_energy | INVx2 | 49.00 | 10.01 | 22.43 | 78.13 | -0.35 |
| pex | FF_770mV_0C | R | cycle_energy | NAND2xp5 | 98.00 | 3.39 | 13.02 | 15.32 | -2.17 |
| pex | FF_770mV_0C | R | cycle_energy | NAND3xp33 | 147.00 | 2.71 | 11.04 | 13.52 | -2.43 |
| pex | FF_770mV_0C | R | cycle_energy | NOR2xp33 | 98.00 | 3.25 | 13.36 | 40.36 | -3.11 |
| pex | FF_770mV_0C | R | cycle_energy | XNOR2xp5 | 196.00 | 2.20 | 9.17 | 12.91 | -2.18 |
| pex | FF_770mV_0C | R | leakage_power | BUFx8 | 2.00 | 21.60 | 23.04 | 23.40 | -21.60 |
| pex | FF_770mV_0C | R | leakage_power | INVx2 | 2.00 | 26.09 | 31.93 | 33.39 | -26.09 |
| pex | FF_770mV_0C | R | leakage_power | NAND2xp5 | 4.00 | 24.00 | 34.08 | 38.13 | -24.00 |
| pex | FF_770mV_0C | R | leakage_power | NAND3xp33 | 8.00 | 19.52 | 30.74 | 38.13 | -19.52 |
| pex | FF_770mV_0C | R | leakage_power | NOR2xp33 | 4.00 | 34.79 | 48.18 | 52.40 | -34.79 |
| pex | FF_770mV_0C | R | leakage_power | XNOR2xp5 | 4.00 | 27.86 | 29.79 | 30.57 | -27.86 |
| pex | FF_770mV_0C | SL | cycle_energy | BUFx8 | 49.00 | 6.95 | 13.18 | 13.89 | -6.95 |
| pex | FF_770mV_0C | SL | cycle_energy | INVx2 | 49.00 | 11.21 | 12.57 | 14.40 | -10.98 |
| pex | FF_770mV_0C | SL | cycle_energy | NAND2xp5 | 98.00 | 9.53 | 11.37 | 13.36 | -9.53 |
| pex | FF_770mV_0C | SL | cycle_energy | NAND3xp33 | 147.00 | 8.54 | 10.78 | 13.78 | -8.54 |
| pex | FF_770mV_0C | SL | cycle_energy | NOR2xp33 | 98.00 | 7.58 | 10.64 | 11.92 | -7.58 |
| pex | FF_770mV_0C | SL | cycle_energy | XNOR2xp5 | 196.00 | 6.94 | 10.46 | 12.94 | -6.94 |
| pex | FF_770mV_0C | SL | leakage_power | BUFx8 | 2.00 | 35.91 | 41.63 | 43.06 | -35.91 |
| pex | FF_770mV_0C | SL | leakage_power | INVx2 | 2.00 | 35.25 | 43.29 | 45.30 | -35.25 |
| pex | FF_770mV_0C | SL | leakage_power | NAND2xp5 | 4.00 | 43.28 | 45.26 | 45.34 | -43.28 |
| pex | FF_770mV_0C | SL | leakage_power | NAND3xp33 | 8.00 | 41.66 | 45.20 | 45.40 | -41.66 |
| pex | FF_770mV_0C | SL | leakage_power | NOR2xp33 | 4.00 | 24.75 | 39.25 | 45.29 | -24.75 |
| pex | FF_770mV_0C | SL | leakage_power | XNOR2xp5 | 4.00 | 34.22 | 41.73 | 44.48 | -34.22 |
| pex | SS_630mV_100C | L | cycle_energy | BUFx8 | 49.00 | 7.33 | 14.07 | 16.33 | -7.33 |
| pex | SS_630mV_100C | L | cycle_energy | INVx2 | 49.00 | 13.91 | 20.11 | 25.09 | -13.48 |
| pex | SS_630mV_100C | L | cycle_energy | NAND2xp5 | 98.00 | 12.66 | 17.12 | 19.85 | -12.66 |
| pex | SS_630mV_100C | L | cycle_energy | NAND3xp33 | 147.00 | 15.51 | 20.66 | 48.92 | -15.51 |
| pex | SS_630mV_100C | L | cycle_energy | NOR2xp33 | 98.00 | 13.64 | 22.44 | 82.04 | -13.64 |
| pex | SS_630mV_100C | L | cycle_energy | XNOR2xp5 | 196.00 | 12.41 | 17.17 | 39.00 | -12.41 |
| pex | SS_630mV_100C | L | leakage_power | BUFx8 | 2.00 | 26.63 | 33.44 | 35.15 | -26.63 |
| pex | SS_630mV_100C | L | leakage_power | INVx2 | 2.00 | 28.37 | 38.27 | 40.75 | -28.37 |
| pex | SS_630mV_100C | L | leakage_power | NAND2xp5 | 4.00 | 39.86 | 40.72 | 40.78 | -39.86 |
| pex | SS_630mV_100C | L | leakage_power | NAND3xp33 | 8.00 | 39.21 | 40.68 | 40.81 | -39.21 |
| pex | SS_630mV_100C | L | leakage_power | NOR2xp33 | 4.00 | 15.81 | 33.30 | 40.73 | -15.81 |
| pex | SS_630mV_100C | L | leakage_power | XNOR2xp5 | 4.00 | 22.44 | 35.23 | 40.28 | -22.44 |
| pex | SS_630mV_100C | R | cycle_energy | BUFx8 | 49.00 | 1.90 | 6.11 | 9.79 | -1.48 |
| pex | SS_630mV_100C | R | cycle_energy | INVx2 | 49.00 | 6.53 | 17.96 | 75.05 | -0.52 |
| pex | SS_630mV_100C | R | cycle_energy | NAND2xp5 | 98.00 | 5.53 | 14.61 | 42.57 | -5.11 |
| pex | SS_630mV_100C | R | cycle_energy | NAND3xp33 | 147.00 | 7.10 | 20.83 | 77.50 | -7.10 |
| pex | SS_630mV_100C | R | cycle_energy | NOR2xp33 | 98.00 | 4.53 | 25.42 | 42.55 | -3.64 |
| pex | SS_630mV_100C | R | cycle_energy | XNOR2xp5 | 196.00 | 3.81 | 11.56 | 60.79 | -3.81 |
| pex | SS_630mV_100C | R | leakage_power | BUFx8 | 2.00 | 26.12 | 32.72 | 34.37 | -26.12 |
| pex | SS_630mV_100C | R | leakage_power | INVx2 | 2.00 | 28.50 | 38.35 | 40.81 | -28.50 |
| pex | SS_630mV_100C | R | leakage_power | NAND2xp5 | 4.00 | 39.30 | 40.91 | 40.98 | -39.30 |
| pex | SS_630mV_100C | R | leakage_power | NAND3xp33 | 8.00 | 38.35 | 41.03 | 41.19 | -38.35 |
| pex | SS_630mV_100C | R | leakage_power | NOR2xp33 | 4.00 | 15.95 | 33.33 | 40.73 | -15.95 |
| pex | SS_630mV_100C | R | leakage_power | XNOR2xp5 | 4.00 | 21.82 | 35.01 | 40.24 | -21.82 |
| pex | SS_630mV_100C | SL | cycle_energy | BUFx8 | 49.00 | 23.81 | 25.84 | 26.78 | -23.81 |
| pex | SS_630mV_100C | SL | cycle_energy | INVx2 | 49.00 | 39.24 | 43.64 | 47.42 | -39.24 |
| pex | SS_630mV_100C | SL | cycle_energy | NAND2xp5 | 98.00 | 32.48 | 38.72 | 42.14 | -32.48 |
| pex | SS_630mV_100C | SL | cycle_energy | NAND3xp33 | 147.00 | 36.78 | 46.21 | 56.14 | -36.78 |
| pex | SS_630mV_100C | SL | cycle_energy | NOR2xp33 | 98.00 | 37.89 | 54.06 | 140.18 | -37.89 |
| pex | SS_630mV_100C | SL | cycle_energy | XNOR2xp5 | 196.00 | 23.47 | 43.74 | 52.58 | -23.47 |
| pex | SS_630mV_100C | SL | leakage_power | BUFx8 | 2.00 | 26.19 | 32.90 | 34.58 | -26.19 |
| pex | SS_630mV_100C | SL | leakage_power | INVx2 | 2.00 | 27.75 | 37.52 | 39.96 | -27.75 |
| pex | SS_630mV_100C | SL | leakage_power | NAND2xp5 | 4.00 | 39.24 | 39.88 | 39.91 | -39.24 |
| pex | SS_630mV_100C | SL | leakage_power | NAND3xp33 | 8.00 | 38.67 | 39.80 | 39.86 | -38.67 |
| pex | SS_630mV_100C | SL | leakage_power | NOR2xp33 | 4.00 | 15.37 | 32.61 | 39.96 | -15.37 |
| pex | SS_630mV_100C | SL | leakage_power | XNOR2xp5 | 4.00 | 22.04 | 34.60 | 39.56 | -22.04 |
| pex | TT_700mV_25C | L | cycle_energy | BUFx8 | 49.00 | 3.34 | 10.12 | 13.88 | -2.57 |
| pex | TT_700mV_25C | L | cycle_energy | INVx2 | 49.00 | 11.67 | 17.28 | 42.80 | -5.69 |
| pex | TT_700mV_25C | L | cycle_energy | NAND2xp5 | 98.00 | 6.32 | 14.40 | 16.78 | -4.69 |
| pex | TT_700mV_25C | L | cycle_energy | NAND3xp33 | 147.00 | 5.36 | 13.39 | 15.41 | -5.31 |
| pex | TT_700mV_25C | L | cycle_energy | NOR2xp33 | 98.00 | 6.18 | 22.11 | 92.49 | -5.74 |
| pex | TT_700mV_25C | L | cycle_energy | XNOR2xp5 | 196.00 | 4.01 | 11.76 | 13.78 | -3.99 |
| pex | TT_700mV_25C | L | leakage_power | BUFx8 | 2.00 | 32.58 | 39.25 | 40.92 | -32.58 |
| pex | TT_700mV_25C | L | leakage_power | INVx2 | 2.00 | 32.52 | 41.70 | 43.99 | -32.52 |
| pex | TT_700mV_25C | L | leakage_power | NAND2xp5 | 4.00 | 41.78 | 44.09 | 44.18 | -41.78 |
| pex | TT_700mV_25C | L | leakage_power | NAND3xp33 | 8.00 | 40.08 | 44.20 | 44.42 | -40.08 |
| pex | TT_700mV_25C | L | leakage_power | NOR2xp33 | 4.00 | 20.61 | 37.01 | 43.92 | -20.61 |
| pex | TT_700mV_25C | L | leakage_power | XNOR2xp5 | 4.00 | 30.27 | 39.68 | 43.17 | -30.27 |
| pex | TT_700mV_25C | R | cycle_energy | BUFx8 | 49.00 | 1.35 | 4.99 | 8.72 | -0.55 |
| pex | TT_700mV_25C | R | cycle_energy | INVx2 | 49.00 | 8.63 | 25.69 | 103.49 | 0.98 |
| pex | TT_700mV_25C | R | cycle_energy | NAND2xp5 | 98.00 | 4.31 | 13.33 | 17.13 | -2.87 |
| pex | TT_700mV_25C | R | cycle_energy | NAND3xp33 | 147.00 | 4.94 | 11.66 | 17.50 | -4.52 |
| pex | TT_700mV_25C | R | cycle_energy | NOR2xp33 | 98.00 | 4.57 | 40.65 | 155.49 | -2.67 |
| pex | TT_700mV_25C | R | cycle_energy | XNOR2xp5 | 196.00 | 2.39 | 7.90 | 11.92 | -2.16 |
| pex | TT_700mV_25C | R | leakage_power | BUFx8 | 2.00 | 27.49 | 31.24 | 32.18 | -27.49 |
| pex | TT_700mV_25C | R | leakage_power | INVx2 | 2.00 | 28.42 | 32.52 | 33.54 | -28.42 |
| pex | TT_700mV_25C | R | leakage_power | NAND2xp5 | 4.00 | 29.41 | 34.95 | 35.26 | -29.41 |
| pex | TT_700mV_25C | R | leakage_power | NAND3xp33 | 8.00 | 23.81 | 36.91 | 37.02 | -23.81 |
| pex | TT_700mV_25C | R | leakage_power | NOR2xp33 | 4.00 | 22.76 | 29.70 | 32.27 | -22.76 |
| pex | TT_700mV_25C | R | leakage_power | XNOR2xp5 | 4.00 | 28.37 | 31.06 | 31.50 | -28.37 |
| pex | TT_700mV_25C | SL | cycle_energy | BUFx8 | 49.00 | 7.17 | 14.24 | 15.07 | -7.17 |
| pex | TT_700mV_25C | SL | cycle_energy | INVx2 | 49.00 | 13.10 | 14.91 | 16.10 | -13.10 |
| pex | TT_700mV_25C | SL | cycle_energy | NAND2xp5 | 98.00 | 10.49 | 13.84 | 15.04 | -10.49 |
| pex | TT_700mV_25C | SL | cycle_energy | NAND3xp33 | 147.00 | 10.71 | 13.01 | 15.28 | -10.71 |
| pex | TT_700mV_25C | SL | cycle_energy | NOR2xp33 | 98.00 | 10.83 | 14.84 | 49.09 | -10.83 |
| pex | TT_700mV_25C | SL | cycle_energy | XNOR2xp5 | 196.00 | 8.87 | 12.33 | 15.27 | -8.87 |
| pex | TT_700mV_25C | SL | leakage_power | BUFx8 | 2.00 | 32.21 | 38.94 | 40.62 | -32.21 |
| pex | TT_700mV_25C | SL | leakage_power | INVx2 | 2.00 | 32.17 | 41.58 | 43.93 | -32.17 |
| pex | TT_700mV_25C | SL | leakage_power | NAND2xp5 | 4.00 | 42.64 | 43.88 | 43.94 | -42.64 |
| pex | TT_700mV_25C | SL | leakage_power | NAND3xp33 | 8.00 | 41.62 | 43.82 | 43.97 | -41.62 |
| pex | TT_700mV_25C | SL | leakage_power | NOR2xp33 | 4.00 | 20.14 | 36.85 | 43.91 | -20.14 |
| pex | TT_700mV_25C | SL | leakage_power | XNOR2xp5 | 4.00 | 29.46 | 39.52 | 43.33 | -29.46 |

### Leakage per input state at TT_700mV_25C

| label | flavour | cell | when | ours | shipped | ours / shipped |
|---|---|---|---|---|---|---|
| pex | R | BUFx8 | A | 333.63 | 491.93 | 0.68 |
| pex | R | BUFx8 | !A | 357.49 | 463.05 | 0.77 |
| pex | R | INVx2 | A | 75.15 | 97.98 | 0.77 |
| pex | R | INVx2 | !A | 70.88 | 106.65 | 0.66 |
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
| pex | R | XNOR2xp5 | (A * B) | 85.88 | 122.74 | 0.70 |
| pex | R | XNOR2xp5 | (A * !B) | 110.51 | 150.76 | 0.73 |
| pex | R | XNOR2xp5 | (!A * B) | 109.58 | 148.70 | 0.74 |
| pex | R | XNOR2xp5 | (!A * !B) | 86.11 | 125.70 | 0.69 |
| pex | L | BUFx8 | A | 2842.37 | 4811.24 | 0.59 |
| pex | L | BUFx8 | !A | 3470.24 | 4580.15 | 0.76 |
| pex | L | INVx2 | A | 767.05 | 971.50 | 0.79 |
| pex | L | INVx2 | !A | 582.95 | 1040.85 | 0.56 |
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
| pex | L | XNOR2xp5 | (A * B) | 803.11 | 1173.36 | 0.68 |
| pex | L | XNOR2xp5 | (A * !B) | 1045.97 | 1472.97 | 0.71 |
| pex | L | XNOR2xp5 | (!A * B) | 1053.43 | 1478.48 | 0.71 |
| pex | L | XNOR2xp5 | (!A * !B) | 676.13 | 1189.70 | 0.57 |
| pex | SL | BUFx8 | A | 28453.20 | 47916.00 | 0.59 |
| pex | SL | BUFx8 | !A | 36117.30 | 47394.80 | 0.76 |
| pex | SL | INVx2 | A | 8060.90 | 10128.20 | 0.80 |
| pex | SL | INVx2 | !A | 5767.90 | 10286.40 | 0.56 |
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
| pex | SL | XNOR2xp5 | (A * B) | 8260.24 | 11906.70 | 0.69 |
| pex | SL | XNOR2xp5 | (A * !B) | 10799.30 | 15058.70 | 0.72 |
| pex | SL | XNOR2xp5 | (!A * B) | 10892.50 | 15157.70 | 0.72 |
| pex | SL | XNOR2xp5 | (!A * !B) | 6679.97 | 11788.40 | 0.57 |
