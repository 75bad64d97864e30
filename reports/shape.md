# The shape of every table: bounds and single-value faults

Written by `bench/bench_shape.py --timing lib/TT_700mV_25C/*.lib lib/TT_150mV_25C/*.lib --power lib/TT_700mV_25C/*_SL.lib --faults lib/TT_700mV_25C/*.lib lib/TT_150mV_25C/*.lib --report reports/shape.md (in $BUILD)`, on the libraries of `lowvolt characterize --cells <all ten> --flavours R, then SL, then L --corners TT_700mV_25C --netlist pex --jobs 2 --out $BUILD; lowvolt characterize --cells INVx2,BUFx8,NAND2xp5,NAND3xp33,XNOR2xp5,FAx1 --flavours R --corners TT_150mV_25C --netlist pex --jobs 2 --out $BUILD (the CI sample's)`.

Bounds (lowvolt/spec.toml, `shape_*`): the largest departure of a value from what its two neighbours along an axis predict, as a share of the local scale (check/shape.py), on pristine tables, times 1.5, two digits up. Then every value of every table of the fault set, one at a time, x2 and x0.5: caught when a shape check of that table fails. R's power tables here are those of libraries written before issue 14's energy window: they failed the bounds pristine, and a fault there is counted against tables already off (tables written since pass the bounds on the CI sample but for FAx1's at TT_150mV_25C; unmet.toml shape-bounds-measured-on-part).

| table | bound kind | largest departure | where | 1.5 x, two digits up | spec |
|---|---|---:|---|---:|---:|
| cell_fall | axis | 0.3472 | NAND2xp5_ASAP7_75t_SL A->Y, index_1, slew 320, load 0.36 (TT_700mV_25C/NAND2xp5_ASAP7_75t_SL) | 0.53 | 0.53 |
| cell_fall | both | 0.0726 | NAND2xp5_ASAP7_75t_SL A->Y, both, slew 320, load 0.36 (TT_700mV_25C/NAND2xp5_ASAP7_75t_SL) | 0.11 | 0.11 |
| cell_rise | axis | 0.2160 | NAND2xp5_ASAP7_75t_R A->Y, index_1, slew 3.98e+06, load 0.36 (TT_150mV_25C/NAND2xp5_ASAP7_75t_R) | 0.33 | 0.33 |
| cell_rise | both | 0.1309 | NAND2xp5_ASAP7_75t_R B->Y, both, slew 3.98e+06, load 23.04 (TT_150mV_25C/NAND2xp5_ASAP7_75t_R) | 0.2 | 0.2 |
| fall_power | axis | 0.1376 | INVx2_ASAP7_75t_SL A->Y, index_2, slew 160, load 92.16 (TT_700mV_25C/INVx2_ASAP7_75t_SL) | 0.21 | 0.21 |
| fall_power | both | 0.0984 | INVx2_ASAP7_75t_SL A->Y, both, slew 320, load 92.16 (TT_700mV_25C/INVx2_ASAP7_75t_SL) | 0.15 | 0.15 |
| fall_transition | axis | 0.1402 | BUFx8_ASAP7_75t_R A->Y, index_1, slew 3.98e+06, load 5.76 (TT_150mV_25C/BUFx8_ASAP7_75t_R) | 0.22 | 0.22 |
| fall_transition | both | 0.0598 | NAND2xp5_ASAP7_75t_R A->Y, both, slew 3.98e+06, load 23.04 (TT_150mV_25C/NAND2xp5_ASAP7_75t_R) | 0.09 | 0.09 |
| rise_power | axis | 0.2292 | INVx2_ASAP7_75t_SL A->Y, index_2, slew 160, load 92.16 (TT_700mV_25C/INVx2_ASAP7_75t_SL) | 0.35 | 0.35 |
| rise_power | both | 0.1794 | INVx2_ASAP7_75t_SL A->Y, both, slew 320, load 92.16 (TT_700mV_25C/INVx2_ASAP7_75t_SL) | 0.27 | 0.27 |
| rise_transition | axis | 0.1357 | BUFx8_ASAP7_75t_R A->Y, index_1, slew 3.98e+06, load 5.76 (TT_150mV_25C/BUFx8_ASAP7_75t_R) | 0.21 | 0.21 |
| rise_transition | both | 0.0437 | INVx2_ASAP7_75t_R A->Y, both, slew 320, load 1.44 (TT_700mV_25C/INVx2_ASAP7_75t_R) | 0.066 | 0.066 |

| library | table | factor | single values caught | of | examples missed |
|---|---|---:|---:|---:|---|
| TT_150mV_25C R | cell_fall | x0.5 | 2184 | 2184 |  |
| TT_150mV_25C R | cell_fall | x2 | 2184 | 2184 |  |
| TT_150mV_25C R | cell_rise | x0.5 | 2184 | 2184 |  |
| TT_150mV_25C R | cell_rise | x2 | 2184 | 2184 |  |
| TT_150mV_25C R | fall_power | x0.5 | 1668 | 1974 | INVx2_ASAP7_75t_R A->Y [0,0] = -0.00314; INVx2_ASAP7_75t_R A->Y [0,1] = -0.002849; INVx2_ASAP7_75t_R A->Y [0,2] = -0.002569 |
| TT_150mV_25C R | fall_power | x2 | 1770 | 1974 | INVx2_ASAP7_75t_R A->Y [0,0] = -0.00314; INVx2_ASAP7_75t_R A->Y [0,1] = -0.002849; INVx2_ASAP7_75t_R A->Y [0,2] = -0.002569 |
| TT_150mV_25C R | fall_transition | x0.5 | 2184 | 2184 |  |
| TT_150mV_25C R | fall_transition | x2 | 2184 | 2184 |  |
| TT_150mV_25C R | rise_power | x0.5 | 1973 | 1974 | BUFx8_ASAP7_75t_R A->Y [4,6] = 0.04799 |
| TT_150mV_25C R | rise_power | x2 | 1974 | 1974 |  |
| TT_150mV_25C R | rise_transition | x0.5 | 2184 | 2184 |  |
| TT_150mV_25C R | rise_transition | x2 | 2184 | 2184 |  |
| TT_700mV_25C L | cell_fall | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C L | cell_fall | x2 | 3381 | 3381 |  |
| TT_700mV_25C L | cell_rise | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C L | cell_rise | x2 | 3381 | 3381 |  |
| TT_700mV_25C L | fall_power | x0.5 | 666 | 2793 | AOI22xp5_ASAP7_75t_L A1->Y when (A2 * !B1 * !B2) [0,0] = -0.0447; AOI22xp5_ASAP7_75t_L A1->Y when (A2 * !B1 * !B2) [0,1] = -0.04386; AOI22xp5_ASAP7_75t_L A1->Y when (A2 * !B1 * !B2) [0,2] = -0.04301 |
| TT_700mV_25C L | fall_power | x2 | 1301 | 2793 | AOI22xp5_ASAP7_75t_L A1->Y when (A2 * !B1 * !B2) [0,0] = -0.0447; AOI22xp5_ASAP7_75t_L A1->Y when (A2 * !B1 * !B2) [0,1] = -0.04386; AOI22xp5_ASAP7_75t_L A1->Y when (A2 * !B1 * !B2) [0,2] = -0.04301 |
| TT_700mV_25C L | fall_transition | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C L | fall_transition | x2 | 3381 | 3381 |  |
| TT_700mV_25C L | rise_power | x0.5 | 2793 | 2793 |  |
| TT_700mV_25C L | rise_power | x2 | 2793 | 2793 |  |
| TT_700mV_25C L | rise_transition | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C L | rise_transition | x2 | 3381 | 3381 |  |
| TT_700mV_25C R | cell_fall | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C R | cell_fall | x2 | 3381 | 3381 |  |
| TT_700mV_25C R | cell_rise | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C R | cell_rise | x2 | 3381 | 3381 |  |
| TT_700mV_25C R | fall_power | x0.5 | 654 | 2793 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) [0,0] = -0.03969; AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) [0,1] = -0.03911; AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) [0,2] = -0.03857 |
| TT_700mV_25C R | fall_power | x2 | 1342 | 2793 | AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) [0,0] = -0.03969; AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) [0,1] = -0.03911; AOI22xp5_ASAP7_75t_R A1->Y when (A2 * !B1 * !B2) [0,2] = -0.03857 |
| TT_700mV_25C R | fall_transition | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C R | fall_transition | x2 | 3381 | 3381 |  |
| TT_700mV_25C R | rise_power | x0.5 | 2792 | 2793 | FAx1_ASAP7_75t_R B->SN when (!A * !CI) [2,6] = 0.7582 |
| TT_700mV_25C R | rise_power | x2 | 2793 | 2793 |  |
| TT_700mV_25C R | rise_transition | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C R | rise_transition | x2 | 3381 | 3381 |  |
| TT_700mV_25C SL | cell_fall | x0.5 | 3371 | 3381 | AOI22xp5_ASAP7_75t_SL B1->Y when (!A1 * A2 * B2) [6,0] = 0.3883; AOI22xp5_ASAP7_75t_SL B1->Y when (A1 * !A2 * B2) [6,0] = -1.467; FAx1_ASAP7_75t_SL CI->SN when (!A * !B) [6,0] = 0.1419 |
| TT_700mV_25C SL | cell_fall | x2 | 3373 | 3381 | AOI22xp5_ASAP7_75t_SL B1->Y when (!A1 * !A2 * B2) [6,0] = 2.182; AOI22xp5_ASAP7_75t_SL B1->Y when (!A1 * A2 * B2) [6,0] = 0.3883; FAx1_ASAP7_75t_SL CI->SN when (!A * !B) [6,0] = 0.1419 |
| TT_700mV_25C SL | cell_rise | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C SL | cell_rise | x2 | 3381 | 3381 |  |
| TT_700mV_25C SL | fall_power | x0.5 | 1033 | 2793 | AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,0] = -0.0496; AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,1] = -0.04864; AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,2] = -0.04761 |
| TT_700mV_25C SL | fall_power | x2 | 1479 | 2793 | AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,0] = -0.0496; AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,1] = -0.04864; AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,2] = -0.04761 |
| TT_700mV_25C SL | fall_transition | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C SL | fall_transition | x2 | 3381 | 3381 |  |
| TT_700mV_25C SL | rise_power | x0.5 | 2793 | 2793 |  |
| TT_700mV_25C SL | rise_power | x2 | 2793 | 2793 |  |
| TT_700mV_25C SL | rise_transition | x0.5 | 3381 | 3381 |  |
| TT_700mV_25C SL | rise_transition | x2 | 3381 | 3381 |  |

Pristine values beyond the spec's bounds (per library, table kind; any axis): TT_150mV_25C R fall_power 134, TT_150mV_25C R rise_power 312, TT_700mV_25C R fall_power 8, TT_700mV_25C R rise_power 106 (none elsewhere)
