# The shape of every table: bounds and single-value faults

Written by `bench/bench_shape.py --timing lib/TT_700mV_25C/*.lib --power lib/TT_700mV_25C/*_SL.lib --faults lib/TT_700mV_25C/*_SL.lib --report reports/shape.md (in $BUILD)`, on the libraries of `lowvolt characterize --cells INVx2,NAND2xp5,NOR2xp33,NAND3xp33,AOI22xp5,OAI211xp5,XNOR2xp5,MAJIxp5,FAx1,BUFx8 --flavours R (then SL) --corners TT_700mV_25C --netlist pex --jobs 2 --out $BUILD`.

Bounds (lowvolt/spec.toml, `shape_*`): the largest departure of a value from what its two neighbours along an axis predict, as a share of the local scale (check/shape.py), on pristine tables, times 1.5, two digits up. Then every value of every table of the fault set, one at a time, x2 and x0.5: caught when a shape check of that table fails.

| table | bound kind | largest departure | where | 1.5 x, two digits up | spec |
|---|---|---:|---|---:|---:|
| cell_fall | axis | 0.3472 | NAND2xp5_ASAP7_75t_SL A->Y, index_1, slew 320, load 0.36 (TT_700mV_25C/NAND2xp5_ASAP7_75t_SL) | 0.53 | 0.53 |
| cell_fall | both | 0.0726 | NAND2xp5_ASAP7_75t_SL A->Y, both, slew 320, load 0.36 (TT_700mV_25C/NAND2xp5_ASAP7_75t_SL) | 0.11 | 0.11 |
| cell_rise | axis | 0.2104 | XNOR2xp5_ASAP7_75t_SL A->Y when B, index_1, slew 320, load 0.36 (TT_700mV_25C/XNOR2xp5_ASAP7_75t_SL) | 0.32 | 0.32 |
| cell_rise | both | 0.0515 | INVx2_ASAP7_75t_R A->Y, both, slew 320, load 1.44 (TT_700mV_25C/INVx2_ASAP7_75t_R) | 0.078 | 0.078 |
| fall_power | axis | 0.1376 | INVx2_ASAP7_75t_SL A->Y, index_2, slew 160, load 92.16 (TT_700mV_25C/INVx2_ASAP7_75t_SL) | 0.21 | 0.21 |
| fall_power | both | 0.0984 | INVx2_ASAP7_75t_SL A->Y, both, slew 320, load 92.16 (TT_700mV_25C/INVx2_ASAP7_75t_SL) | 0.15 | 0.15 |
| fall_transition | axis | 0.0886 | INVx2_ASAP7_75t_R A->Y, index_1, slew 320, load 1.44 (TT_700mV_25C/INVx2_ASAP7_75t_R) | 0.14 | 0.14 |
| fall_transition | both | 0.0410 | INVx2_ASAP7_75t_R A->Y, both, slew 320, load 1.44 (TT_700mV_25C/INVx2_ASAP7_75t_R) | 0.062 | 0.062 |
| rise_power | axis | 0.2292 | INVx2_ASAP7_75t_SL A->Y, index_2, slew 160, load 92.16 (TT_700mV_25C/INVx2_ASAP7_75t_SL) | 0.35 | 0.35 |
| rise_power | both | 0.1794 | INVx2_ASAP7_75t_SL A->Y, both, slew 320, load 92.16 (TT_700mV_25C/INVx2_ASAP7_75t_SL) | 0.27 | 0.27 |
| rise_transition | axis | 0.1039 | NAND2xp5_ASAP7_75t_R A->Y, index_1, slew 320, load 0.36 (TT_700mV_25C/NAND2xp5_ASAP7_75t_R) | 0.16 | 0.16 |
| rise_transition | both | 0.0437 | INVx2_ASAP7_75t_R A->Y, both, slew 320, load 1.44 (TT_700mV_25C/INVx2_ASAP7_75t_R) | 0.066 | 0.066 |

| table | factor | single values caught | of | examples missed |
|---|---:|---:|---:|---|
| cell_fall | x0.5 | 3371 | 3381 | AOI22xp5_ASAP7_75t_SL B1->Y when (!A1 * A2 * B2) [6,0] = 0.3883; AOI22xp5_ASAP7_75t_SL B1->Y when (A1 * !A2 * B2) [6,0] = -1.467; FAx1_ASAP7_75t_SL CI->SN when (!A * !B) [6,0] = 0.1419 |
| cell_fall | x2 | 3373 | 3381 | AOI22xp5_ASAP7_75t_SL B1->Y when (!A1 * !A2 * B2) [6,0] = 2.182; AOI22xp5_ASAP7_75t_SL B1->Y when (!A1 * A2 * B2) [6,0] = 0.3883; FAx1_ASAP7_75t_SL CI->SN when (!A * !B) [6,0] = 0.1419 |
| cell_rise | x0.5 | 3381 | 3381 |  |
| cell_rise | x2 | 3381 | 3381 |  |
| fall_power | x0.5 | 1033 | 2793 | AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,0] = -0.0496; AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,1] = -0.04864; AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,2] = -0.04761 |
| fall_power | x2 | 1479 | 2793 | AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,0] = -0.0496; AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,1] = -0.04864; AOI22xp5_ASAP7_75t_SL A1->Y when (A2 * !B1 * !B2) [0,2] = -0.04761 |
| fall_transition | x0.5 | 3381 | 3381 |  |
| fall_transition | x2 | 3381 | 3381 |  |
| rise_power | x0.5 | 2793 | 2793 |  |
| rise_power | x2 | 2793 | 2793 |  |
| rise_transition | x0.5 | 3381 | 3381 |  |
| rise_transition | x2 | 3381 | 3381 |  |

Pristine values beyond the spec's bounds (checks failed per table kind, any axis): cell_fall 0, cell_rise 0, fall_power 0, fall_transition 0, rise_power 0, rise_transition 0
