# The spine: a block through ORFS on our libraries, then sign-off

Written by `lowvolt flow --liberty $SAMPLE/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib --liberty $SAMPLE/lib/lowvolt_asap7_RVT_TT_150mV_25C.lib --out $RUN --report reports/flow.md` on one core (taskset -c 7), where $SAMPLE holds the CI sample of tests/conftest.py (characterised and merged by pytest with LOWVOLT_SAMPLE_DIR=$SAMPLE; at TT_150mV_25C the merge leaves out FAx1 and NAND3xp33) and $RUN is a fresh folder. Each corner's run: the ORFS design config and SDC written by `lowvolt flow` (our library alone: `CORNER = LV`), synthesis, floorplan, placement, CTS, routing and the flow's finish (OpenRCX SPEF, GDS) and `drc` target, each step checked; then sign-off: OpenSTA on the final netlist with our Liberty and the flow's SPEF (`lowvolt/tcl/signoff.tcl`), the SDF it writes read back, and KLayout's DRC counted by rule against a baseline run of the same block and SDC on the shipped libraries. Times in ps, capacitances in fF, areas in um^2.

## TT_700mV_25C: FAILS

- library: lowvolt_asap7_RVT_TT_700mV_25C.lib (9 cells)
- period 901 = ceil3(50 x FO4 18.02); I/O delay 180.2; inputs driven by BUFx8_ASAP7_75t_R; output load 4.63716
- what the flow does without: buffer: BUFx2_ASAP7_75t_R not in the library; BUFx8_ASAP7_75t_R used as ABC driver, minimum and hold buffer; adder map: disabled: the platform's map instantiates FAx1_ASAP7_75t_R, HAxp5_ASAP7_75t_R; our library lacks HAxp5_ASAP7_75t_R; tie cells: our library lacks TIEHIx1_ASAP7_75t_R, TIELOx1_ASAP7_75t_R: the floorplan's tie-fanout repair is skipped; synthesis still names the platform's tie cells, and a design with constant nets then fails the netlist check after synthesis (a cell not in our library)
- 169 s wall, of which the baseline run 92 s; steps synthesis 4 s, floorplan 5 s, place 7 s, CTS 3 s, route 8 s, finish 9 s, DRC 13 s
- cells: 47 instances of our library in the final netlist (17 BUFx8_ASAP7_75t_R, 7 INVx2_ASAP7_75t_R, 7 MAJIxp5_ASAP7_75t_R, 3 NAND2xp5_ASAP7_75t_R, 1 NOR2xp33_ASAP7_75t_R, 12 XNOR2xp5_ASAP7_75t_R; the input and output buffers the flow inserts included), 5.905 um^2 by our Liberty's areas; the flow adds 20 tap and 33 fill cells
- placed area 6.488 of core 7.436 um^2: utilisation 87.3 % (the flow's figure, tap and fill cells included)
- worst setup slack 358.246 (a[0] -> s[3], arrival 362.554, required 720.8); worst hold slack 428.471
- critical path: input1 (BUFx8_ASAP7_75t_R) -> _27_ (MAJIxp5_ASAP7_75t_R) -> _28_ (MAJIxp5_ASAP7_75t_R) -> _29_ (MAJIxp5_ASAP7_75t_R) -> _32_ (XNOR2xp5_ASAP7_75t_R) -> output17 (BUFx8_ASAP7_75t_R)

| check | verdict | detail |
|---|---|---|
| warnings | pass | sign-off OpenSTA: 0 Warning line(s) |
| setup | pass | 8 path(s), worst slack 358.246 (a[0] -> s[3]), bound 0; 0 below |
| hold | pass | 8 path(s), worst slack 428.471 (ci -> s[0]), bound 0; 0 below |
| worst_slack | pass | setup 358.246, hold 428.471 (as the paths) |
| max_slew | pass | worst _42_/B: 53.5841 against 320 (slack 266.416) |
| max_capacitance | pass | worst _33_/Y: 2.4971 against 23.04 (slack 20.5429) |
| max_fanout | FAIL | no max_fanout limit: our Liberty states none, so OpenSTA checks nothing (unmet.toml signoff-fanout-no-limit) |
| grid | FAIL | 23 of 47 output loads and 2 of 77 input slews outside our grids (40 rise/fall values: 40 below the grid, 0 above) -- _24_/Y (INVx2_ASAP7_75t_R) load 1.141 outside [1.44, 92.16]; _24_/Y (INVx2_ASAP7_75t_R) load 1.17047 outside [1.44, 92.16]; _25_/Y (INVx2_ASAP7_75t_R) load 1.25737 outside [1.44, 92.16]; _25_/Y (INVx2_ASAP7_75t_R) load 1.30314 outside [1.44, 92.16]; _26_/Y (INVx2_ASAP7_75t_R) load 1.18261 outside [1.44, 92.16]; _26_/Y (INVx2_ASAP7_75t_R) load 1.21208 outside [1.44, 92.16]; _35_/Y (INVx2_ASAP7_75t_R) load 0.975769 outside [1.44, 92.16]; _35_/Y (INVx2_ASAP7_75t_R) load 0.98739 outside [1.44, 92.16]; ... (40 in all) |
| annotation | pass | 0 driver(s) unannotated, 0 of them on nets without a load; 0 partially |
| sdf | pass | 143 of 143 cell arcs annotated, read back |
| critical_path | pass | input1/A -> s[3] (6 cells, output rise): OpenSTA 181.7, ngspice 170.9, +6.29 % (bound 10 %) |
| drc | FAIL | 9 marker(s): M4.S.5 4, V2.M3.AUX.2 1, V4.M5.AUX.2 2, V5.M6.AUX.2 2; baseline 18 -- M4.S.5: 4 > baseline 2 |

## TT_150mV_25C: FAILS

- library: lowvolt_asap7_RVT_TT_150mV_25C.lib (4 cells)
- period 3.45e+06 = ceil3(50 x FO4 6.891e+04); I/O delay 690000; inputs driven by BUFx8_ASAP7_75t_R; output load 3.81816
- what the flow does without: buffer: BUFx2_ASAP7_75t_R not in the library; BUFx8_ASAP7_75t_R used as ABC driver, minimum and hold buffer; adder map: disabled: the platform's map instantiates FAx1_ASAP7_75t_R, HAxp5_ASAP7_75t_R; our library lacks FAx1_ASAP7_75t_R, HAxp5_ASAP7_75t_R; tie cells: our library lacks TIEHIx1_ASAP7_75t_R, TIELOx1_ASAP7_75t_R: the floorplan's tie-fanout repair is skipped; synthesis still names the platform's tie cells, and a design with constant nets then fails the netlist check after synthesis (a cell not in our library)
- 69 s wall; steps synthesis 3 s, floorplan 5 s, place 6 s, CTS 3 s, route 8 s, finish 8 s, DRC 13 s
- cells: 88 instances of our library in the final netlist (17 BUFx8_ASAP7_75t_R, 19 INVx2_ASAP7_75t_R, 41 NAND2xp5_ASAP7_75t_R, 11 XNOR2xp5_ASAP7_75t_R; the input and output buffers the flow inserts included), 7.917 um^2 by our Liberty's areas; the flow adds 26 tap and 69 fill cells
- placed area 8.675 of core 12.51 um^2: utilisation 69.3 % (the flow's figure, tap and fill cells included)
- worst setup slack 1.34474e+06 (b[0] -> s[3], arrival 1.41526e+06, required 2.76e+06); worst hold slack 1.57042e+06
- critical path: input5 (BUFx8_ASAP7_75t_R) -> _070_ (INVx2_ASAP7_75t_R) -> _072_ (NAND2xp5_ASAP7_75t_R) -> _073_ (NAND2xp5_ASAP7_75t_R) -> _074_ (NAND2xp5_ASAP7_75t_R) -> _075_ (NAND2xp5_ASAP7_75t_R) -> _076_ (NAND2xp5_ASAP7_75t_R) -> _098_ (INVx2_ASAP7_75t_R) -> _099_ (NAND2xp5_ASAP7_75t_R) -> _100_ (NAND2xp5_ASAP7_75t_R) -> _101_ (NAND2xp5_ASAP7_75t_R) -> _103_ (XNOR2xp5_ASAP7_75t_R) -> output17 (BUFx8_ASAP7_75t_R)

| check | verdict | detail |
|---|---|---|
| warnings | pass | sign-off OpenSTA: 0 Warning line(s) |
| setup | pass | 8 path(s), worst slack 1.34474e+06 (b[0] -> s[3]), bound 0; 0 below |
| hold | pass | 8 path(s), worst slack 1.57042e+06 (ci -> s[0]), bound 0; 0 below |
| worst_slack | pass | setup 1.34474e+06, hold 1.57042e+06 (as the paths) |
| max_slew | pass | worst _076_/Y: 178993 against 3.98e+06 (slack 3.80101e+06) |
| max_capacitance | pass | worst _076_/Y: 3.1884 against 23.04 (slack 19.8516) |
| max_fanout | FAIL | no max_fanout limit: our Liberty states none, so OpenSTA checks nothing (unmet.toml signoff-fanout-no-limit) |
| grid | FAIL | 36 of 88 output loads and 98 of 140 input slews outside our grids (243 rise/fall values: 243 below the grid, 0 above) -- _065_/A (NAND2xp5_ASAP7_75t_R) slew 37524.5 outside [43500, 3.98e+06]; _065_/A (NAND2xp5_ASAP7_75t_R) slew 29469.8 outside [43500, 3.98e+06]; _065_/B (NAND2xp5_ASAP7_75t_R) slew 37468.1 outside [43500, 3.98e+06]; _065_/B (NAND2xp5_ASAP7_75t_R) slew 29477.8 outside [43500, 3.98e+06]; _066_/A (INVx2_ASAP7_75t_R) slew 37524.5 outside [43500, 3.98e+06]; _066_/A (INVx2_ASAP7_75t_R) slew 29469.8 outside [43500, 3.98e+06]; _066_/Y (INVx2_ASAP7_75t_R) load 0.911982 outside [1.44, 92.16]; _066_/Y (INVx2_ASAP7_75t_R) load 1.00357 outside [1.44, 92.16]; ... (243 in all) |
| annotation | pass | 0 driver(s) unannotated, 0 of them on nets without a load; 0 partially |
| sdf | pass | 162 of 162 cell arcs annotated, read back |
| critical_path | pass | input5/A -> s[3] (13 cells, output fall): OpenSTA 7.236e+05, ngspice 6.851e+05, +5.62 % (bound 10 %) |
| drc | FAIL | 6 marker(s): V1.S.4 1, V2.M3.AUX.2 1, V4.M5.AUX.2 2, V5.M6.AUX.2 2; baseline 18 -- V1.S.4: 1 > baseline 0 |

## DRC by rule

| rule | TT_700mV_25C | TT_150mV_25C | baseline |
|---|---|---|---|
| GATE.S.1 | 0 | 0 | 11 |
| M4.S.5 | 4 | 0 | 2 |
| V1.S.4 | 0 | 1 | 0 |
| V2.M3.AUX.2 | 1 | 1 | 1 |
| V4.M5.AUX.2 | 2 | 2 | 2 |
| V5.M6.AUX.2 | 2 | 2 | 2 |

## Critical path against ngspice

The worst setup path of sign-off, from its first cell's input pin to the endpoint, in one ngspice deck (`lowvolt/critpath.py`): the kit's extracted netlists of its cells; each net as the flow's SPEF has it (coupling capacitors grounded, as OpenSTA takes them), the net's other loads as their pin capacitance in our Liberty, the output port's as the SDC's load; each cell's side inputs held in the first state (the switch-level logic's order) that switches its output the way OpenSTA's path does -- not read from OpenSTA, which reports no side-input values; the first input driven by our library's driver waveform at the slew OpenSTA has there.

| corner | path | cells | output edge | OpenSTA | ngspice | error % |
|---|---|---|---|---|---|---|
| TT_700mV_25C | input1/A -> s[3] | 6 | rise | 181.68 | 170.93 | +6.29 |
| TT_150mV_25C | input5/A -> s[3] | 13 | fall | 723623.19 | 685133.00 | +5.62 |

## Not built

- LVS: the flow's `make lvs` fails as installed (unmet.toml spine-lvs-fails).
