# Cost of a library (issue 18)

Measured by: `.venv/bin/python bench/bench_library.py --corner C --cores 2,3 --against <checkout of 66f4d5d> --against-cores 0,1` on 2026-12-17, this code at 780dfbe (the sized windows) against 66f4d5d (the code before the sized windows, with the ledger that counts every run), both characterising the ten cells R from a cold cache at the same time, two jobs each on two cores of their own, while other work ran on the machine's other four cores. Ratios are of one run; absolute seconds are not comparable across runs (the same before-code took 4068.6 s of ngspice CPU at TT_150mV_25C in an earlier run beside another benchmark, 3581.9 s in the paired run below).

The floor is the ngspice CPU of only the transients on the final grid, each once, as its share by time points of the process it was kept from. Time points in a quiet stretch of a window cost fewer Newton iterations than those on an edge, so the floor is an estimate; the figures per phase and per cell are counted exactly (every ngspice process, by wait4).

## R, TT_150mV_25C

```

== this checkout (after18): 10 cells, wall 1585.6 s at 2 jobs
phase                      runs failed   trans  ngspice s  pts/tran  tool s  wall s
planning                      0      0       0        0.0         0     1.4     1.4
logic and leakage DC         20      0       0        1.5         0     0.1     1.2
driver chain                  2      0       4        1.1       646     0.0     1.1
slew calibration            260     28     732       94.1       349     1.4    50.1
arc decks                   862     60    9179     1150.7       324     9.5   584.0
refinement probes           981     66   10227     1205.5       326     9.4   612.5
refinement fill             720     40    3620      647.1       326     5.3   332.2
tables and power              0      0       0        0.0         0     0.4     0.4
writing                       0      0       0        0.0         0     0.1     0.1
cell                       runs failed   trans  ngspice s  pts/tran  floor s   grid
FAx1_ASAP7_75t_R           1152    123    8921     2340.9       366   1392.4 13x10
OAI211xp5_ASAP7_75t_R       439     44    4034      201.9       297    124.6 12x12
AOI22xp5_ASAP7_75t_R        412      0    3807      167.4       290     91.3 11x7
MAJIxp5_ASAP7_75t_R         208      0    1904      122.7       291     66.4 11x7
XNOR2xp5_ASAP7_75t_R        207      0    1464       97.1       334     58.6 12x8
NAND3xp33_ASAP7_75t_R       163     17    1264       51.5       305     29.7 12x9
BUFx8_ASAP7_75t_R            38      0     390       51.0       391     20.2 9x7
NOR2xp33_ASAP7_75t_R        115     10    1008       36.4       305     21.5 11x12
NAND2xp5_ASAP7_75t_R         72      0     646       20.4       290     10.4 10x7
INVx2_ASAP7_75t_R            37      0     320        9.5       305      4.9 11x7
(driver chain)                2      0       4        1.1       646        -      -
ngspice CPU, every run: 3100.0 s (printed by the command: 3100.0 s); process tree: 3130.2 s; tool: 30.3 s = 1.0% of ngspice
floor (final grid's transients, once): 1819.8 s; whole / floor = 1.70

== against (base18): 10 cells, wall 1828.4 s at 2 jobs
phase                      runs failed   trans  ngspice s  pts/tran  tool s  wall s
planning                      0      0       0        0.0         0     1.8     1.8
logic and leakage DC         20      0       0        1.9         0     0.1     1.5
driver chain                  2      0       4        0.9       646     0.0     1.0
slew calibration            260     28     732      116.0       391     1.5    60.2
arc decks                   862     60    9179     1367.8       399     9.4   696.4
refinement probes           981     66   10227     1488.5       401    10.0   755.1
refinement fill             720     40    3620      606.7       347     5.2   308.9
tables and power              0      0       0        0.0         0     0.5     0.5
writing                       0      0       0        0.0         0     0.1     0.1
cell                       runs failed   trans  ngspice s  pts/tran  floor s   grid
FAx1_ASAP7_75t_R           1152    123    8921     2581.6       420   1594.0 13x10
OAI211xp5_ASAP7_75t_R       439     44    4034      249.2       341    162.7 12x12
AOI22xp5_ASAP7_75t_R        412      0    3807      222.7       357    125.8 11x7
XNOR2xp5_ASAP7_75t_R        207      0    1464      149.7       501     98.6 12x8
MAJIxp5_ASAP7_75t_R         208      0    1904      145.2       357     82.4 11x7
BUFx8_ASAP7_75t_R            38      0     390       96.7       665     43.8 9x7
NAND3xp33_ASAP7_75t_R       163     17    1264       57.2       350     33.5 12x9
NOR2xp33_ASAP7_75t_R        115     10    1008       39.7       354     24.8 11x12
NAND2xp5_ASAP7_75t_R         72      0     646       25.9       359     12.8 10x7
INVx2_ASAP7_75t_R            37      0     320       13.1       380      7.5 11x7
(driver chain)                2      0       4        0.9       646        -      -
ngspice CPU, every run: 3581.9 s (printed by the command: 3581.9 s); process tree: 3613.4 s; tool: 31.6 s = 0.9% of ngspice
floor (final grid's transients, once): 2185.8 s; whole / floor = 1.64

== ratios, this / against (one run, same jobs, disjoint cores)
  spice       3100.0 /    3581.9 = 0.865
  tree        3130.2 /    3613.4 = 0.866
  wall        1585.6 /    1828.4 = 0.867
  tool          30.3 /      31.6 = 0.960
  floor       1819.8 /    2185.8 = 0.833
  arc decks                  1150.7 /   1367.8 = 0.841
  driver chain                  1.1 /      0.9 = 1.181
  logic and leakage DC          1.5 /      1.9 = 0.819
  planning                      0.0 /      0.0
  refinement fill             647.1 /    606.7 = 1.066
  refinement probes          1205.5 /   1488.5 = 0.810
  slew calibration             94.1 /    116.0 = 0.811
  tables and power              0.0 /      0.0
  writing                       0.0 /      0.0

== tables value by value (this against against): 41648 values, 42 differ by more than 0.5%
  cell_fall          worst 0.000%  AOI22xp5_ASAP7_75t_R A1->Y (A2 * !B1 * !B2) at (43500, 0.36): 43852 vs 43852
  cell_rise          worst 0.000%  AOI22xp5_ASAP7_75t_R A1->Y (A2 * !B1 * !B2) at (43500, 0.36): 32489 vs 32489
  fall_power         worst 1.002%  FAx1_ASAP7_75t_R B->CON (!A * CI) at (2.735e+06, 16.29): 0.0097389 vs 0.0094106
  fall_transition    worst 0.000%  AOI22xp5_ASAP7_75t_R A1->Y (A2 * !B1 * !B2) at (43500, 0.36): 47801 vs 47801
  rise_power         worst 1.182%  NAND3xp33_ASAP7_75t_R C->Y  at (92400, 0.36): 0.013447 vs 0.01362
  rise_transition    worst 0.000%  AOI22xp5_ASAP7_75t_R A1->Y (A2 * !B1 * !B2) at (43500, 0.36): 27359 vs 27359
bench_library: 42 table values differ by more than 0.5%
```

## R, TT_700mV_25C

```

== this checkout (after18): 10 cells, wall 473.1 s at 2 jobs
phase                      runs failed   trans  ngspice s  pts/tran  tool s  wall s
planning                      0      0       0        0.0         0     1.8     1.8
logic and leakage DC         20      0       0        1.6         0     0.1     1.0
driver chain                  2      0       4        1.4       812     0.0     1.4
arc decks                   852      8    8084      918.5       367     6.9   467.5
tables and power              0      0       0        0.0         0     0.1     0.1
writing                       0      0       0        0.0         0     0.1     0.1
cell                       runs failed   trans  ngspice s  pts/tran  floor s   grid
FAx1_ASAP7_75t_R            297      6    2821      577.5       407    398.9 7x7
AOI22xp5_ASAP7_75t_R        172      2    1619      102.4       338     82.1 7x7
OAI211xp5_ASAP7_75t_R       120      0    1050       59.7       339     47.7 7x7
MAJIxp5_ASAP7_75t_R          86      0     794       58.1       341     46.7 7x7
XNOR2xp5_ASAP7_75t_R         56      0     550       47.5       364     37.7 7x7
BUFx8_ASAP7_75t_R            16      0     182       26.9       401     14.8 7x7
NAND3xp33_ASAP7_75t_R        44      0     392       19.3       329     15.9 7x7
NOR2xp33_ASAP7_75t_R         37      0     278       12.9       377      9.6 7x7
NAND2xp5_ASAP7_75t_R         30      0     269       10.3       334      8.3 7x7
INVx2_ASAP7_75t_R            14      0     129        5.5       347      4.5 7x7
(driver chain)                2      0       4        1.4       812        -      -
ngspice CPU, every run: 921.5 s (printed by the command: 921.5 s); process tree: 931.8 s; tool: 10.4 s = 1.1% of ngspice
floor (final grid's transients, once): 666.1 s; whole / floor = 1.38

== against (base18): 10 cells, wall 502.8 s at 2 jobs
phase                      runs failed   trans  ngspice s  pts/tran  tool s  wall s
planning                      0      0       0        0.0         0     1.4     1.4
logic and leakage DC         20      0       0        1.6         0     0.1     1.0
driver chain                  2      0       4        1.3       812     0.0     1.3
arc decks                   851      8    8082      976.0       444     6.6   497.6
tables and power              0      0       0        0.0         0     0.2     0.2
writing                       0      0       0        0.0         0     0.1     0.1
cell                       runs failed   trans  ngspice s  pts/tran  floor s   grid
FAx1_ASAP7_75t_R            296      6    2819      618.3       453    441.6 7x7
AOI22xp5_ASAP7_75t_R        172      2    1619      104.1       419     85.4 7x7
OAI211xp5_ASAP7_75t_R       120      0    1050       59.2       404     49.1 7x7
XNOR2xp5_ASAP7_75t_R         56      0     550       54.4       526     45.0 7x7
MAJIxp5_ASAP7_75t_R          86      0     794       52.4       418     43.4 7x7
BUFx8_ASAP7_75t_R            16      0     182       39.1       727     27.9 7x7
NAND3xp33_ASAP7_75t_R        44      0     392       17.9       404     15.2 7x7
NOR2xp33_ASAP7_75t_R         37      0     278       14.2       428     10.9 7x7
NAND2xp5_ASAP7_75t_R         30      0     269       12.2       426     10.3 7x7
INVx2_ASAP7_75t_R            14      0     129        5.7       454      5.0 7x7
(driver chain)                2      0       4        1.3       812        -      -
ngspice CPU, every run: 978.8 s (printed by the command: 978.8 s); process tree: 988.5 s; tool: 9.7 s = 1.0% of ngspice
floor (final grid's transients, once): 734.0 s; whole / floor = 1.33

== ratios, this / against (one run, same jobs, disjoint cores)
  spice        921.5 /     978.8 = 0.941
  tree         931.8 /     988.5 = 0.943
  wall         473.1 /     502.8 = 0.941
  tool          10.4 /       9.7 = 1.072
  floor        666.1 /     734.0 = 0.907
  arc decks                   918.5 /    976.0 = 0.941
  driver chain                  1.4 /      1.3 = 1.031
  logic and leakage DC          1.6 /      1.6 = 1.029
  planning                      0.0 /      0.0
  tables and power              0.0 /      0.0
  writing                       0.0 /      0.0

== tables value by value (this against against): 19110 values, 146 differ by more than 0.5%
  cell_fall          worst 0.000%  AOI22xp5_ASAP7_75t_R A1->Y (A2 * !B1 * !B2) at (5, 0.36): 9.3496 vs 9.3496
  cell_rise          worst 0.000%  AOI22xp5_ASAP7_75t_R A1->Y (A2 * !B1 * !B2) at (5, 0.36): 9.3148 vs 9.3148
  fall_power         worst 1.264%  FAx1_ASAP7_75t_R CI->SN (!A * !B) at (160, 0.72): -0.11655 vs -0.10766
  fall_transition    worst 0.000%  AOI22xp5_ASAP7_75t_R A1->Y (A2 * !B1 * !B2) at (5, 0.36): 11.954 vs 11.954
  rise_power         worst 1.209%  MAJIxp5_ASAP7_75t_R C->Y (A * !B) at (320, 0.36): 0.60225 vs 0.61073
  rise_transition    worst 0.000%  AOI22xp5_ASAP7_75t_R A1->Y (A2 * !B1 * !B2) at (5, 0.36): 12.282 vs 12.282
bench_library: 146 table values differ by more than 0.5%
```
