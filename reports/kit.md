# The kit's combinational cells, RVT at TT_700mV_25C

Every combinational cell of the kit's shipped RVT libraries (169: AO 42, INVBUF 37, OA 34, SIMPLE 56), read from the libraries at run time; sequential and physical-only cells are refused by `lowvolt characterize`. Written by `python -m lowvolt.kitreport`.

## The run

```
# characterise ($BUILD: the run's build folder, outside the repository; ORDER = every combinational cell, cheapest first by timing arcs x extracted-netlist lines)
phase 1, 16:26:13-16:54:48 UTC: taskset -c 4,5 lowvolt characterize --each --cells $ORDER --flavours R --corners TT_700mV_25C --netlist pex --jobs 2 --out $BUILD
phase 2, 16:54:48-17:10:49, and phase 3, 17:10:50-18:06:55 (restarted on this code): the cells not yet done, alternately in two streams,
  taskset -c 4,5 lowvolt characterize --each --cells $STREAM_i --flavours R --corners TT_700mV_25C --netlist pex --jobs 1 --out $BUILD   (i = 1, 2, at once)
18:07: lowvolt characterize --each --cells NOR5xp2 ... --jobs 1 --out $BUILD   (again on the four-rung DC code; failed again)
# validate (the independent reference), 18:06:58-19:00
taskset -c 4,5 lowvolt merge $BUILD/chunk.lib <12 files at a time> --build $BUILD/validate --jobs 2   (18:07-18:35; stopped: a reference DC deck of NAND2x1 ran 18 min)
taskset -c 4,5 lowvolt merge $BUILD/one/<CELL>.lib <one file> --build $BUILD/validate --jobs 1   (18:35-19:00, two at a time, 600 s each at most)
taskset -c 4,5 lowvolt merge $BUILD/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib <the 58 files with a verdict> --build $BUILD/validate --jobs 2
# compare and this report
python -m lowvolt.kitreport --build $BUILD --corner TT_700mV_25C --flavour R --out reports/kit.md
```

Wall time: characterisation 1 h 40 min 42 s (16:26:13-18:06:55 UTC) on cores 4 and 5, shared from 17:12 with a test session (pytest, 5150 s wall); validation 53 min (18:07-19:00 UTC) on the same two cores. Cells cheapest first (timing arcs x extracted-netlist lines), one at a time per stream (`--each`); CPU per cell is every ngspice run it started, failed and re-run ones included, and the Python process's own while on it.

## Counts

- characterised (Liberty written): 105 of 169
- failed: 1 (NOR5xp2)
- not run in this session (CPU): 63
- validated through the independent reference: 58; passed every check: 55; failed some: 3
- within the shipped-median gate (every timing table's median |error| <= 10%, extracted netlist): 103 of the 103 with timing tables (the tie cells have none)

## Against the shipped tables, all characterised cells

| table | values | median |error| % | worst % | histogram of |error| |
|---|---:|---:|---:|---|
| cell_rise | 17738 | 2.90 | 13.1 | 0-1 %: 1693, 1-2 %: 2426, 2-5 %: 9962, 5-10 %: 3640, 10-25 %: 17, >= 25 %: 0 |
| cell_fall | 17738 | 4.28 | 48.3 | 0-1 %: 2660, 1-2 %: 2213, 2-5 %: 6281, 5-10 %: 6292, 10-25 %: 278, >= 25 %: 14 |
| rise_transition | 17738 | 2.31 | 14.5 | 0-1 %: 1273, 1-2 %: 2254, 2-5 %: 11110, 5-10 %: 2634, 10-25 %: 467, >= 25 %: 0 |
| fall_transition | 17738 | 4.28 | 20.7 | 0-1 %: 749, 1-2 %: 959, 2-5 %: 11255, 5-10 %: 4656, 10-25 %: 119, >= 25 %: 0 |

Histogram of the per-cell medians:

- cell_rise: 0-1 %: 0, 1-2 %: 0, 2-5 %: 102, 5-10 %: 1, 10-25 %: 0, >= 25 %: 0
- cell_fall: 0-1 %: 0, 1-2 %: 0, 2-5 %: 76, 5-10 %: 27, 10-25 %: 0, >= 25 %: 0
- rise_transition: 0-1 %: 0, 1-2 %: 5, 2-5 %: 98, 5-10 %: 0, 10-25 %: 0, >= 25 %: 0
- fall_transition: 0-1 %: 0, 1-2 %: 0, 2-5 %: 93, 5-10 %: 10, 10-25 %: 0, >= 25 %: 0

Entries of ours with no shipped counterpart (in no median): 12 (pex TT_700mV_25C: A2O1A1Ixp33_ASAP7_75t_R C->Y when (!A1 * !A2 * B); pex TT_700mV_25C: A2O1A1Ixp33_ASAP7_75t_R C->Y when (!A1 * A2 * B); pex TT_700mV_25C: A2O1A1Ixp33_ASAP7_75t_R internal_power C->Y when (!A1 * !A2 * B); pex TT_700mV_25C: A2O1A1Ixp33_ASAP7_75t_R internal_power C->Y when (!A1 * A2 * B); pex TT_700mV_25C: AOI31xp33_ASAP7_75t_R B->Y when (!A1 * !A2 * A3); pex TT_700mV_25C: AOI31xp33_ASAP7_75t_R B->Y when (!A1 * A2 * !A3); pex TT_700mV_25C: AOI31xp33_ASAP7_75t_R internal_power B->Y when (!A1 * !A2 * A3); pex TT_700mV_25C: AOI31xp33_ASAP7_75t_R internal_power B->Y when (!A1 * A2 * !A3); pex TT_700mV_25C: OAI31xp33_ASAP7_75t_R B->Y when (A1 * !A2 * A3); pex TT_700mV_25C: OAI31xp33_ASAP7_75t_R B->Y when (A1 * A2 * !A3); ...)

## CPU per cell

Median 57.4 s, largest 195 s (BUFx24), total 6334 s over 106 cells. Five dearest: BUFx24 195 s, CKINVDCx20 163 s, CKINVDCx16 128 s, XOR2x2 122 s, BUFx16f 116 s.

## Per cell

Median / worst |error| (%) against the shipped tables at the shipped index points; leakage: median |error| of the per-state leakage_power; gate: every timing table's median within the shipped-median bound; reference: the verdict of `lowvolt merge` (points 2, seed 1).

| cell | family | timing groups | CPU s | cell_rise | cell_fall | rise_tr | fall_tr | leakage | gate | reference |
|---|---|---:|---:|---|---|---|---|---:|---|---|
| A2O1A1Ixp33 | AO | 12 | 74 | 2.9 / 12.3 | 5.1 / 19.7 | 2.8 / 12.5 | 4.5 / 11.3 | 29.1 | yes | not validated |
| AO21x1 | AO | 6 | 85 | 3.0 / 10.3 | 3.0 / 5.2 | 2.2 / 5.3 | 4.0 / 5.9 | 29.1 | yes | pass (6528 checks) |
| AO21x2 | AO | 6 | 87 | 2.9 / 7.5 | 3.3 / 5.1 | 2.2 / 5.3 | 4.0 / 7.1 | 29.8 | yes | not validated |
| AOI211x1 | AO | 10 | 81 | 2.9 / 6.2 | 5.3 / 9.4 | 2.4 / 10.2 | 4.8 / 18.5 | 23.4 | yes | not validated |
| AOI211xp5 | AO | 10 | 93 | 2.6 / 6.5 | 4.8 / 9.8 | 2.3 / 9.9 | 4.9 / 11.0 | 22.7 | yes | not validated |
| AOI21x1 | AO | 6 | 77 | 3.2 / 6.8 | 4.0 / 16.7 | 2.9 / 10.6 | 5.3 / 9.7 | 25.4 | yes | not validated |
| AOI21xp33 | AO | 6 | 53 | 3.0 / 7.9 | 4.9 / 17.5 | 2.5 / 9.9 | 4.7 / 9.6 | 26.9 | yes | pass (6528 checks) |
| AOI21xp5 | AO | 6 | 37 | 3.0 / 6.8 | 4.7 / 15.0 | 2.6 / 10.2 | 4.8 / 9.1 | 25.2 | yes | pass (6528 checks) |
| AOI22xp33 | AO | 16 | 103 | 2.9 / 7.0 | 5.1 / 14.9 | 2.4 / 10.7 | 4.6 / 20.7 | 28.9 | yes | not validated |
| AOI31xp33 | AO | 11 | 111 | 3.0 / 7.5 | 5.1 / 20.7 | 2.5 / 10.0 | 4.6 / 10.7 | 28.6 | yes | not validated |
| BUFx10 | INVBUF | 1 | 76 | 3.0 / 5.8 | 3.8 / 4.9 | 2.0 / 6.3 | 3.4 / 9.3 | 27.5 | yes | pass (1218 checks) |
| BUFx12 | INVBUF | 1 | 109 | 2.7 / 6.0 | 3.7 / 5.2 | 1.9 / 6.2 | 3.2 / 9.9 | 27.5 | yes | pass (1218 checks) |
| BUFx12f | INVBUF | 1 | 110 | 2.5 / 6.5 | 3.1 / 4.7 | 1.8 / 5.3 | 3.2 / 7.9 | 27.7 | yes | pass (1218 checks) |
| BUFx16f | INVBUF | 1 | 116 | 2.6 / 5.3 | 3.2 / 4.8 | 1.7 / 5.0 | 2.8 / 7.9 | 27.6 | yes | pass (1218 checks) |
| BUFx24 | INVBUF | 1 | 195 | 2.1 / 4.9 | 3.0 / 4.8 | 1.2 / 4.9 | 2.1 / 7.4 | 27.5 | yes | pass (1218 checks) |
| BUFx2 | INVBUF | 1 | 13 | 3.0 / 5.9 | 3.4 / 5.1 | 2.2 / 5.0 | 4.0 / 7.7 | 27.6 | yes | pass (1218 checks) |
| BUFx3 | INVBUF | 1 | 22 | 3.1 / 6.3 | 3.3 / 5.1 | 2.2 / 5.7 | 4.0 / 8.2 | 27.6 | yes | FAIL 1 entry type(s); worst rise_power A->Y +7.3% (141% of its bound) |
| BUFx4 | INVBUF | 1 | 46 | 2.8 / 6.2 | 4.0 / 5.2 | 2.2 / 6.0 | 4.0 / 9.2 | 27.5 | yes | pass (1218 checks) |
| BUFx4f | INVBUF | 1 | 35 | 2.8 / 6.0 | 3.3 / 5.0 | 2.1 / 5.1 | 3.9 / 7.7 | 27.7 | yes | not validated |
| BUFx5 | INVBUF | 1 | 35 | 3.1 / 6.1 | 3.8 / 5.1 | 2.2 / 6.0 | 3.9 / 9.3 | 27.5 | yes | pass (1218 checks) |
| BUFx6f | INVBUF | 1 | 55 | 2.7 / 6.2 | 3.2 / 5.0 | 2.1 / 5.9 | 3.7 / 8.3 | 27.7 | yes | pass (1218 checks) |
| BUFx8 | INVBUF | 1 | 56 | 2.6 / 5.8 | 3.9 / 5.1 | 2.0 / 5.8 | 3.7 / 9.2 | 27.5 | yes | pass (1218 checks) |
| CKINVDCx10 | INVBUF | 1 | 67 | 2.5 / 7.5 | 4.8 / 9.9 | 2.5 / 10.4 | 4.0 / 8.5 | 27.9 | yes | pass (1218 checks) |
| CKINVDCx11 | INVBUF | 1 | 102 | 2.5 / 7.4 | 4.7 / 10.4 | 2.5 / 10.5 | 4.3 / 8.4 | 28.0 | yes | not validated |
| CKINVDCx12 | INVBUF | 1 | 38 | 2.5 / 7.2 | 4.7 / 11.0 | 2.6 / 10.1 | 4.2 / 8.7 | 28.0 | yes | not validated |
| CKINVDCx14 | INVBUF | 1 | 116 | 2.3 / 7.2 | 4.3 / 11.7 | 2.4 / 10.2 | 3.9 / 8.5 | 28.1 | yes | not validated |
| CKINVDCx16 | INVBUF | 1 | 128 | 2.4 / 7.3 | 4.3 / 13.5 | 2.4 / 10.1 | 4.5 / 8.4 | 28.2 | yes | not validated |
| CKINVDCx20 | INVBUF | 1 | 163 | 2.1 / 7.4 | 3.6 / 14.0 | 2.2 / 9.9 | 4.1 / 8.4 | 28.2 | yes | not validated |
| CKINVDCx5p33 | INVBUF | 1 | 60 | 3.0 / 7.4 | 4.6 / 16.3 | 3.0 / 11.0 | 5.1 / 9.1 | 27.6 | yes | pass (1218 checks) |
| CKINVDCx6p67 | INVBUF | 1 | 71 | 2.7 / 7.3 | 5.0 / 12.1 | 2.8 / 10.5 | 4.4 / 8.5 | 27.7 | yes | pass (1218 checks) |
| CKINVDCx8 | INVBUF | 1 | 79 | 2.7 / 7.5 | 4.7 / 14.3 | 2.8 / 10.4 | 4.7 / 9.1 | 27.8 | yes | pass (1218 checks) |
| CKINVDCx9p33 | INVBUF | 1 | 107 | 2.5 / 7.6 | 4.5 / 14.7 | 2.5 / 10.1 | 4.4 / 8.6 | 27.9 | yes | not validated |
| HB1xp67 | INVBUF | 1 | 12 | 3.0 / 7.0 | 2.9 / 5.1 | 2.2 / 5.2 | 4.1 / 7.2 | 27.7 | yes | FAIL 1 entry type(s); worst rise_power A->Y +9.8% (177% of its bound) |
| HB2xp67 | INVBUF | 1 | 13 | 2.5 / 5.8 | 3.9 / 5.1 | 2.2 / 6.2 | 4.1 / 9.3 | 27.1 | yes | pass (1218 checks) |
| HB3xp67 | INVBUF | 1 | 18 | 3.6 / 6.4 | 4.6 / 5.2 | 2.2 / 5.8 | 4.0 / 9.8 | 26.8 | yes | not validated |
| HB4xp67 | INVBUF | 1 | 49 | 3.8 / 6.4 | 6.7 / 10.2 | 2.2 / 5.3 | 3.8 / 9.7 | 121.9 | yes | not validated |
| INVx11 | INVBUF | 1 | 53 | 3.2 / 7.1 | 4.6 / 16.7 | 2.8 / 10.5 | 4.6 / 9.0 | 28.4 | yes | pass (1218 checks) |
| INVx13 | INVBUF | 1 | 58 | 2.5 / 7.0 | 4.7 / 12.0 | 2.6 / 10.3 | 4.1 / 8.7 | 28.4 | yes | FAIL 1 entry type(s); worst rise_power A->Y -7.1% (141% of its bound) |
| INVx1 | INVBUF | 1 | 4 | 2.8 / 7.5 | 5.3 / 14.0 | 3.1 / 10.4 | 5.0 / 9.1 | 28.4 | yes | pass (1218 checks) |
| INVx2 | INVBUF | 1 | 6 | 2.8 / 7.3 | 4.8 / 15.1 | 3.1 / 10.5 | 5.1 / 8.8 | 28.4 | yes | pass (1218 checks) |
| INVx3 | INVBUF | 1 | 10 | 4.0 / 7.2 | 4.8 / 18.1 | 3.2 / 11.1 | 5.4 / 9.0 | 28.4 | yes | pass (1218 checks) |
| INVx4 | INVBUF | 1 | 15 | 2.8 / 7.5 | 4.9 / 15.0 | 3.0 / 10.4 | 5.0 / 9.0 | 28.4 | yes | pass (1218 checks) |
| INVx5 | INVBUF | 1 | 15 | 2.8 / 7.4 | 5.1 / 16.5 | 2.9 / 10.4 | 5.4 / 8.8 | 28.4 | yes | pass (1218 checks) |
| INVx6 | INVBUF | 1 | 21 | 2.8 / 7.2 | 5.1 / 12.3 | 3.0 / 10.5 | 4.6 / 8.4 | 28.4 | yes | pass (1218 checks) |
| INVx8 | INVBUF | 1 | 28 | 2.7 / 7.4 | 5.1 / 14.7 | 2.8 / 10.9 | 4.8 / 8.9 | 28.4 | yes | pass (1218 checks) |
| INVxp33 | INVBUF | 1 | 5 | 2.8 / 7.4 | 5.3 / 10.0 | 2.9 / 11.0 | 4.9 / 8.5 | 28.2 | yes | pass (1218 checks) |
| INVxp67 | INVBUF | 1 | 5 | 3.0 / 7.4 | 5.0 / 15.8 | 3.3 / 10.4 | 5.4 / 9.1 | 28.5 | yes | pass (1218 checks) |
| O2A1O1Ixp33 | OA | 12 | 86 | 2.9 / 7.2 | 4.7 / 14.0 | 2.4 / 10.8 | 4.6 / 11.8 | 25.4 | yes | not validated |
| OA21x2 | OA | 6 | 81 | 3.1 / 6.5 | 3.3 / 5.1 | 2.2 / 4.9 | 4.0 / 7.6 | 26.5 | yes | not validated |
| OAI211xp5 | OA | 10 | 79 | 2.8 / 8.0 | 5.3 / 19.3 | 2.9 / 11.5 | 4.4 / 10.3 | 23.2 | yes | not validated |
| OAI21x1 | OA | 6 | 67 | 3.1 / 7.8 | 4.8 / 19.0 | 3.0 / 11.2 | 4.6 / 9.9 | 23.1 | yes | not validated |
| OAI21xp33 | OA | 6 | 50 | 2.8 / 7.7 | 5.1 / 12.2 | 2.9 / 14.0 | 4.4 / 9.7 | 23.1 | yes | pass (6528 checks) |
| OAI21xp5 | OA | 6 | 50 | 3.0 / 7.6 | 4.7 / 15.3 | 3.0 / 11.2 | 4.6 / 9.9 | 22.8 | yes | pass (6528 checks) |
| OAI22xp33 | OA | 16 | 106 | 2.9 / 7.3 | 5.2 / 20.0 | 2.5 / 12.2 | 4.6 / 14.8 | 25.1 | yes | not validated |
| OAI22xp5 | OA | 16 | 90 | 2.9 / 8.1 | 4.8 / 18.8 | 2.5 / 14.5 | 4.6 / 10.6 | 25.0 | yes | not validated |
| OAI31xp33 | OA | 11 | 99 | 2.8 / 7.6 | 5.2 / 12.4 | 2.8 / 11.1 | 4.6 / 9.8 | 30.1 | yes | not validated |
| AND2x2 | SIMPLE | 2 | 33 | 3.4 / 9.6 | 3.6 / 5.3 | 2.2 / 4.8 | 4.0 / 8.0 | 25.7 | yes | pass (2345 checks) |
| AND2x4 | SIMPLE | 2 | 61 | 3.0 / 9.5 | 3.8 / 5.4 | 2.1 / 5.0 | 3.9 / 7.8 | 25.7 | yes | pass (2345 checks) |
| AND2x6 | SIMPLE | 2 | 92 | 3.1 / 6.9 | 4.0 / 5.3 | 2.1 / 4.6 | 3.9 / 8.2 | 24.5 | yes | pass (2345 checks) |
| AND3x1 | SIMPLE | 3 | 55 | 3.6 / 9.0 | 2.8 / 5.2 | 2.2 / 4.0 | 4.0 / 6.8 | 23.6 | yes | not validated |
| AND3x2 | SIMPLE | 3 | 63 | 3.2 / 6.9 | 3.1 / 5.1 | 2.2 / 4.1 | 4.0 / 8.3 | 23.5 | yes | pass (3474 checks) |
| AND3x4 | SIMPLE | 3 | 114 | 3.3 / 9.7 | 4.1 / 6.1 | 2.1 / 4.7 | 3.9 / 8.8 | 23.5 | yes | not validated |
| AND4x1 | SIMPLE | 4 | 73 | 3.4 / 8.7 | 2.9 / 5.1 | 2.2 / 3.4 | 4.0 / 7.7 | 22.6 | yes | not validated |
| AND4x2 | SIMPLE | 4 | 66 | 3.4 / 7.1 | 3.1 / 5.1 | 2.2 / 3.6 | 4.0 / 8.9 | 21.9 | yes | not validated |
| AND5x1 | SIMPLE | 5 | 51 | 3.0 / 7.4 | 4.4 / 5.2 | 2.2 / 2.5 | 4.0 / 4.2 | 21.0 | yes | not validated |
| HAxp5 | SIMPLE | 6 | 74 | 3.4 / 10.2 | 4.6 / 17.4 | 2.3 / 11.5 | 4.1 / 9.6 | 28.4 | yes | not validated |
| MAJIxp5 | SIMPLE | 9 | 62 | 2.9 / 7.9 | 4.9 / 19.7 | 2.6 / 14.3 | 4.6 / 14.6 | 27.7 | yes | not validated |
| NAND2x1 | SIMPLE | 2 | 39 | 2.8 / 8.2 | 5.2 / 32.8 | 2.9 / 10.7 | 4.6 / 12.1 | 29.9 | yes | not validated |
| NAND2x1p5 | SIMPLE | 2 | 43 | 5.2 / 9.0 | 4.5 / 48.3 | 3.7 / 11.4 | 5.1 / 14.0 | 29.9 | yes | pass (2345 checks) |
| NAND2x2 | SIMPLE | 2 | 31 | 2.7 / 8.3 | 5.2 / 31.7 | 2.8 / 10.8 | 4.5 / 12.2 | 30.2 | yes | not validated |
| NAND2xp33 | SIMPLE | 2 | 16 | 2.9 / 8.1 | 5.4 / 23.7 | 3.0 / 9.9 | 4.6 / 9.6 | 29.7 | yes | pass (2345 checks) |
| NAND2xp5 | SIMPLE | 2 | 16 | 2.8 / 7.8 | 5.2 / 24.3 | 3.1 / 10.9 | 4.7 / 10.1 | 29.4 | yes | pass (2345 checks) |
| NAND2xp67 | SIMPLE | 2 | 22 | 2.7 / 8.0 | 5.1 / 24.2 | 2.7 / 10.8 | 4.5 / 11.3 | 30.2 | yes | not validated |
| NAND3x1 | SIMPLE | 3 | 52 | 2.7 / 9.2 | 5.2 / 41.4 | 2.7 / 11.3 | 4.3 / 12.9 | 25.8 | yes | pass (3474 checks) |
| NAND3x2 | SIMPLE | 3 | 68 | 2.6 / 9.3 | 5.1 / 40.0 | 2.6 / 11.1 | 4.2 / 12.8 | 26.0 | yes | not validated |
| NAND3xp33 | SIMPLE | 3 | 18 | 2.8 / 7.8 | 5.3 / 21.2 | 3.0 / 11.6 | 4.4 / 11.1 | 23.8 | yes | pass (3474 checks) |
| NAND4xp25 | SIMPLE | 4 | 42 | 2.7 / 8.0 | 5.6 / 17.9 | 2.8 / 11.8 | 4.4 / 10.9 | 25.5 | yes | pass (4607 checks) |
| NAND5xp2 | SIMPLE | 5 | 55 | 2.7 / 7.8 | 6.3 / 9.9 | 2.2 / 12.2 | 4.5 / 5.9 | 22.5 | yes | not validated |
| NOR2x1 | SIMPLE | 2 | 21 | 2.8 / 6.3 | 4.7 / 7.2 | 2.6 / 11.5 | 4.9 / 9.2 | 23.0 | yes | pass (2345 checks) |
| NOR2x1p5 | SIMPLE | 2 | 30 | 2.9 / 6.3 | 5.2 / 8.1 | 2.5 / 10.9 | 4.7 / 9.2 | 23.5 | yes | pass (2345 checks) |
| NOR2x2 | SIMPLE | 2 | 24 | 2.7 / 6.1 | 4.4 / 6.8 | 2.5 / 11.6 | 4.9 / 8.8 | 22.9 | yes | pass (2345 checks) |
| NOR2xp33 | SIMPLE | 2 | 15 | 3.0 / 5.9 | 5.3 / 8.2 | 2.7 / 10.0 | 4.7 / 8.6 | 22.8 | yes | pass (2345 checks) |
| NOR2xp67 | SIMPLE | 2 | 21 | 2.9 / 6.2 | 5.3 / 6.5 | 2.5 / 11.0 | 4.6 / 8.8 | 23.4 | yes | pass (2345 checks) |
| NOR3x1 | SIMPLE | 3 | 11 | 2.3 / 6.8 | 4.6 / 6.5 | 2.3 / 11.9 | 4.7 / 9.7 | 21.0 | yes | pass (3474 checks) |
| NOR3x2 | SIMPLE | 3 | 75 | 2.4 / 6.7 | 4.6 / 6.4 | 2.3 / 11.8 | 4.6 / 9.6 | 21.1 | yes | not validated |
| NOR3xp33 | SIMPLE | 3 | 31 | 2.7 / 6.9 | 4.8 / 12.1 | 2.4 / 9.7 | 5.3 / 9.6 | 25.8 | yes | not validated |
| NOR4xp25 | SIMPLE | 4 | 60 | 2.5 / 7.4 | 4.9 / 12.0 | 2.3 / 9.6 | 5.1 / 9.9 | 26.3 | yes | not validated |
| OR2x2 | SIMPLE | 2 | 40 | 3.1 / 6.0 | 2.9 / 5.1 | 2.2 / 5.3 | 3.9 / 7.2 | 30.0 | yes | pass (2345 checks) |
| OR2x4 | SIMPLE | 2 | 56 | 2.8 / 6.0 | 3.6 / 5.1 | 2.2 / 5.7 | 3.9 / 8.1 | 31.5 | yes | pass (2345 checks) |
| OR2x6 | SIMPLE | 2 | 94 | 2.6 / 5.9 | 3.0 / 5.0 | 2.1 / 5.9 | 3.7 / 8.4 | 30.9 | yes | pass (2345 checks) |
| OR3x1 | SIMPLE | 3 | 49 | 3.1 / 12.8 | 3.7 / 5.9 | 2.2 / 5.6 | 3.8 / 4.7 | 31.8 | yes | pass (3474 checks) |
| OR3x2 | SIMPLE | 3 | 53 | 2.9 / 8.7 | 3.5 / 5.3 | 2.2 / 5.7 | 3.8 / 6.3 | 31.7 | yes | pass (3474 checks) |
| OR3x4 | SIMPLE | 3 | 91 | 3.0 / 5.7 | 3.9 / 5.3 | 2.1 / 6.4 | 3.7 / 6.6 | 32.5 | yes | pass (3474 checks) |
| OR4x1 | SIMPLE | 4 | 78 | 3.0 / 13.1 | 3.7 / 5.9 | 2.2 / 5.8 | 3.8 / 4.4 | 32.9 | yes | not validated |
| OR4x2 | SIMPLE | 4 | 70 | 3.0 / 9.3 | 3.7 / 5.8 | 2.2 / 5.9 | 3.6 / 5.0 | 33.1 | yes | not validated |
| OR5x1 | SIMPLE | 5 | 93 | 3.0 / 8.0 | 3.8 / 5.6 | 2.2 / 5.8 | 3.7 / 4.8 | 33.2 | yes | not validated |
| OR5x2 | SIMPLE | 5 | 100 | 3.0 / 6.0 | 4.0 / 5.3 | 2.2 / 6.2 | 3.7 / 4.9 | 33.1 | yes | not validated |
| TIEHIx1 | SIMPLE | 0 | 2 | - / - | - / - | - / - | - / - | 11.4 | - | pass (22 checks) |
| TIELOx1 | SIMPLE | 0 | 0 | - / - | - / - | - / - | - / - | 43.7 | - | pass (22 checks) |
| XNOR2x1 | SIMPLE | 4 | 77 | 3.1 / 7.9 | 3.5 / 19.2 | 2.3 / 9.7 | 4.3 / 9.9 | 27.8 | yes | not validated |
| XNOR2x2 | SIMPLE | 4 | 112 | 2.6 / 6.1 | 4.0 / 6.2 | 2.1 / 4.9 | 3.8 / 5.3 | 27.6 | yes | not validated |
| XNOR2xp5 | SIMPLE | 4 | 62 | 3.1 / 13.1 | 3.8 / 17.5 | 2.3 / 9.6 | 4.3 / 9.6 | 28.4 | yes | pass (4591 checks) |
| XOR2x1 | SIMPLE | 4 | 92 | 3.0 / 8.3 | 3.6 / 14.1 | 2.3 / 10.0 | 4.1 / 9.2 | 29.3 | yes | not validated |
| XOR2x2 | SIMPLE | 4 | 122 | 2.8 / 7.1 | 4.4 / 10.4 | 2.2 / 4.0 | 3.9 / 7.1 | 28.0 | yes | not validated |
| XOR2xp5 | SIMPLE | 4 | 70 | 2.9 / 6.5 | 3.0 / 13.0 | 2.3 / 10.0 | 4.1 / 9.2 | 28.8 | yes | not validated |

## Failed

- NOR5xp2: SimulationError: ngspice run failed for deck NOR5xp2_ASAP7_75t_R.TT_700mV_25C.leakage_dc.v29-29.sparse.vntol1e-08 (deck kept at $BUILD/failed/NOR5xp2_ASAP7_75t_R.TT_700mV_25C.leakage_dc.v29-29.sparse.vntol1e-08/deck.sp): timestep too small; 3 measurement(s) missing, first r29_Y

## Not run in this session (CPU)

A2O1A1O1Ixp25, AO211x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp5, AOI311xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33, O2A1O1Ixp5, OA211x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI221xp5, OAI222xp33, OAI22x1, OAI311xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33, AND5x2, FAx1, MAJx2, MAJx3, NAND4xp75, NOR4xp75

## Notes on the run

- CPU under-counted for NOR2x2, NOR3x1 and CKINVDCx12: each was interrupted by a restart of the streams and finished from the decks its first attempt had cached; NOR5xp2's figure is its second attempt's (its first, on the three-rung DC code, failed at vector 23 after 23 s).
- Not validated, the reference's own DC deck found no operating point (its KLU, then sparse, both 'timestep too small'): HB3xp67, HB4xp67, BUFx4f (leakage or pex DC), NOR3xp33, NOR4xp25 (leakage DC), AND3x1 (pex DC). Stopped after 600 s of wall time without a verdict (a reference DC deck still iterating): NAND2x1, NAND2xp67, NAND2x2. Stopped at 19:00: OR4x1, CKINVDCx12, CKINVDCx11, AND4x1; the others marked not validated were never reached.
- The merge of the 58 validated files (lowvolt merge $BUILD/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib ...) wrote 55 cells and left out BUFx3, HB1xp67 and INVx13 (rise_power at one grid point, +7.3 %, +9.8 %, -7.1 % against 5 %). OpenSTA 'read_liberty' of it: 55 cells, no line starting Warning or Error; Yosys 'read_liberty -lib': no warning; lowvolt views --lib-dir $BUILD/lib --full-adders '' mapped tests/cases/adder_cmp.v onto it (44 cells) and its SDF annotated 148/148 arcs (FAx1 was not reached, so the full-adder map was not asked for).
- AO21x1, whose re-run ran away on main ded1186 (620 CPU-s), took 85 CPU-s here; no cell of this run ended in the blind-cut error (characterize.MAX_BLIND_CUTS).
