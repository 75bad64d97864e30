# lowvolt_datasheet

A standard-cell characteriser for the ASAP7 kit, aimed at logic run far below the kit's
nominal supply. It drives ngspice (batch mode, OSDI BSIM-CMG) with decks generated from jinja2
templates, measures NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) and
pin capacitance, and writes Liberty that OpenSTA and Yosys read. Every number in a written
library comes from this project's own ngspice runs; the shipped ASAP7 Liberty is read at run
time only for its conventions (thresholds, slew derate, units, each cell's own index grids)
and as the reference that `lowvolt compare` measures against.

## Two commands

```
make          # sets up .venv, characterises the default sample, validates it, merges what passed
make test     # runs the tests (this is what .ci/run calls)
make unmet    # what the libraries do not deliver yet (unmet.toml), with its count of rows
```

## What is not met yet: the unmet list

`unmet.toml` holds, in one place, every figure not yet met and every part of the brief not
yet built: each entry has an id, the issue, what is not met or not built, the bound, the
measured value and the command that measured it (or "not built"), the measured cause, and the
tests it excuses. `make unmet` (`lowvolt unmet`) prints it, and CI prints it after the test
summary on every run. **The list is empty only when everything is built and met, and no
release is cut while it holds a row.**

- A test may be skipped or marked xfail only through an entry: `@pytest.mark.unmet("id")`
  makes it xfail strict (a test that starts passing fails until its entry is removed) with
  `raises=AssertionError`, and the entry lists the test. It is excused only for an assertion
  in its own body: a crash (RuntimeError, a simulator error), a fixture that fails, an error
  in teardown, or `pytest.xfail` called by it fails the run. Any other skip or xfail (a mark,
  or `pytest.skip`/`pytest.xfail` at run time), a module-level skip (`pytest.importorskip`,
  `pytest.skip(allow_module_level=True)`) whose reason does not start with `unmet:<id>` of an
  entry listing the module, a marker naming no entry, or an entry that does not list the test
  fails the run (`tests/unmet_plugin.py`, tested in `tests/test_unmet.py` with each hole
  planted in a copy of a small test tree, run by pytest in a subprocess).
- An accuracy gate never stands on the list: the plugin refuses an unmet marker on an accuracy
  test, told by its function's name (`against_reference`, `against_ngspice`,
  `against_direct`, `matches_direct`, `shipped`, `off_grid`/`offgrid`, `accuracy`, or `path`
  as a word: against the shipped tables, direct ngspice runs or the independent reference,
  off-grid points, timed paths). What stands on the list instead is the model a merge left
  out: an entry's `left_out` names it (`<corner>:<flavour>:<cell>`, or
  `<corner>:<flavour>:internal_power` / `leakage_power` for an entry type left out of every
  cell) with its measured error, and `tests/test_merge.py` holds the CI sample's left-out
  models equal to the list's.
- `tests/test_unmet.py` reads the committed reports (`corners.md`, `paths.md`,
  `nominal_vs_shipped.md`, `devicefit.md`, `scaling.md`; parsed by `lowvolt/figures.py`) and
  fails if a corner x flavour figure missing from them, or outside its bound there, has no
  entry; if an entry's figures are all met there (a stale entry); or if a report was measured
  by other code than today's. Each report's generator stamps it with a fingerprint of the code
  it depends on (its definitions, not comments or docstrings); a report without the stamp, or
  with another, is stale and needs its entry until it is re-run.

## The one spec and the gates

`lowvolt/spec.toml` states once what the kit does not: the low supplies (500, 350, 150 mV at
each process corner's own temperature), library and operating_conditions names, the limits
(max_transition, max_capacitance, default_max_transition: the ends of each cell's own grid), the
netlist kind of a run (pex), the path's SDC (stages, extra load, input slew, clock), and every
gate's bound. The kit's corners and conventions (supply, temperature, thresholds, slew derate,
units) are read from the shipped headers at run time. `tests/test_spec.py` reads every Liberty
header and the path SDC the CI sample writes, with its own regular expressions, and compares
each value with the spec and the shipped headers; one changed value in the file, or in the spec,
fails it.

The gates: each is one function in `lowvolt/gates.py` (the reference's tolerances and floors
too, which `lowvolt/check/validate.py` applies to each check), which reads its bound from
`spec.toml` when it is called, and which the CI path itself calls: the command (`lowvolt path`, `lowvolt fit`,
`lowvolt validate`, `lowvolt merge`) and the tests of the sample call the same function. Each
is tested 1.01 x its bound past it on each side and of each kind it judges (must fail), 0.99 x
inside (must pass), with its input removed or garbled (must fail or refuse), and, over several
items, with one item just past while the rest are just inside (that item alone fails); a copy
of the spec with the bound changed (the `spec_copy` fixture of `tests/conftest.py`) changes the
CI path's verdict. 1 % of the bound is the margin because these cases judge figures the test
sets: the comparison's only noise is float rounding (about 1e-16 of the value), so a case 1 %
past cannot pass, nor one 1 % inside fail, by rounding.

| gate | bound (spec.toml) | function CI calls (called by) | just past, both sides | just inside | removed / garbled | one item just past |
|---|---|---|---|---|---|---|
| median error against the shipped tables, per flavour x table | `shipped_median_pex` 10 %, `shipped_median_cdl` 25 % | `gates.shipped_medians` -> `shipped_median` (tests/test_sample.py, test_views.py) | test_gates `test_shipped_median` | same | `test_shipped_median_refuses_nonsense` (no values, NaN, unknown netlist) | `test_shipped_medians_one_group_just_past`; spec copy `test_shipped_medians_read_the_spec` |
| the independent reference, every Liberty entry type (timing on and off grid, power, leakage, capacitance, driver waveform, header, limits, area) | `offgrid_worst` 5 %, `reference_*` (which gate for which entry: `gates.reference_tolerance`); floors `reference_delay_floor`, `reference_power_floor`, `reference_power_leak_floor`, `reference_power_tail`, `reference_leakage_floor`, `reference_driver` | `gates.reference_tolerance`, `delay_floor`, `power_floor`, `leakage_floor`, `driver_floor`, `within` via `validate.Check.ok` (lowvolt validate, lowvolt merge, tests/test_reference.py, test_merge.py) | test_check_units `test_relative_gates`, `test_absolute_floors`, `test_header_check_reads_the_spec` | same | `test_relative_gates` (NaN value or reference, inf, entry missing) | `test_one_check_just_past_among_passing_ones`, `test_one_pin_max_transition_just_past`, `test_power_floor_each_term_decides_alone` (each of the three terms); the entry -> gate map `test_each_entry_type_has_its_spec_gate`; spec copy `test_validate_reads_the_spec_when_it_checks`, `test_header_check_reads_the_spec` |
| 4-cell path, OpenSTA vs ngspice | `path` 10 %, goal `path_goal` 5 % (flag only) | `gates.path_verdicts`, `path_goal` (lowvolt path, tests/test_views.py) | test_gates `test_path` | same | `test_path` (ngspice 0 or NaN), no rows | `test_path_one_edge_just_past` (rise, fall); spec copy `test_path_cli_calls_the_gates` (the CLI's exit status) |
| Icarus edges against OpenSTA arrivals | `icarus` 3 fs | `gates.icarus_verdicts` (lowvolt path --icarus, tests/test_views.py) | `test_icarus` | same | `test_icarus` (NaN), no edges | `test_icarus_one_edge_just_past`; spec copy `test_path_cli_judges_every_icarus_edge` |
| device fit on held-out bias points | `devicefit_held_out` 5 % | `fitrun.held_out_verdicts` -> `gates.held_out` (lowvolt fit's report and status, tests/test_fit.py) | `test_held_out` | same | `test_held_out` (NaN, inf) | `test_fit_one_device_just_past` (+ spec copy) |
| the tests' direct runs (grid timing, energy balance, internal energy, leakage, the model's inverter delay and ratio, drive slope, path input slew) | `direct_*`, `model_*`, `path_input_slew` | `gates.agrees` (tests/test_sample.py, test_power.py, test_fit.py, test_views.py) | `test_agrees` | same | `test_agrees` (zero reference, NaN, unknown gate) | one figure each; spec copy in `test_agrees` |
| energy per output cycle against the shipped VDD + VSS groups (that they are added as OpenSTA adds them) | `shipped_cycle_energy_median` 15 % | `gates.cycle_energy_median` (tests/test_power.py) | `test_cycle_energy_median` | same | no values, NaN | a median: values far out either way do not move it |
| the committed reports' figures (off grid per corner, path, shipped median, device fit, scaling median at 350 and 150 mV) | `offgrid_worst`, `path`, `shipped_median_*`, `devicefit_held_out`, `scaling_median` | `figures.read` -> `Figure.met` (tests/test_unmet.py, the unmet list) | `test_report_figures_one_row_just_past` | same | same (a row without a figure) | same, per report and side; spec copy same; 500 mV reported only `test_scaling_figure_at_500mV_is_reported_not_gated` |
| OpenSTA / Yosys read | no line starting Warning or Error | `gates.clean_log` (tests/test_sample.py; `tools.py` and `sdf.check_sdf` raise on the same lines) | `test_clean_log` (each tool, Warning and Error) | a clean log | an empty log, only the bad line | one bad line among 30 files' reads |
| planted fault caught | on its own entry, by value, nothing else new failing | the assertions of tests/test_faults.py and test_reference.py (a test's criterion, not a product gate) | 34 + 6 planted faults | the pristine files (`baseline`) | a fault that produced no checks fails | each fault is one item among the file's checks |

Each worst, least or greatest value judged, reported or written, on unequal inputs in both
orders (`tests/test_minmax.py`; each test fails if min and max trade places, checked by turning
each into the other in the code):

| value | where | test |
|---|---|---|
| default_max_transition written (greatest index_1 end) | `liberty.render` | `test_written_limits_are_each_cells_grid_end_and_the_library_greatest` |
| max_transition, max_capacitance written (each cell's own index ends) | `library.lib.j2` via `liberty.render` | same; an unsorted axis refused: `test_writer_refuses_an_unsorted_axis` |
| the driver waveform's index_1 (least and greatest slew) | `liberty._driver_context` | `test_written_limits_...` |
| default_max_transition checked | `validate.header_checks` | `test_checker_default_max_transition_is_the_greatest_end`; unsorted axis a problem: `test_checker_refuses_an_unsorted_axis` |
| default_max_transition in the spec test's own reading | `tests/test_spec.py` `header_mismatches` | `test_spec_checker_default_max_transition_is_the_greatest_end` |
| the unconditional group (pointwise max over states) | `characterize.default_group` | `test_default_group_is_the_pointwise_greatest` |
| pin capacitance (larger of rise and fall) | `characterize.pin_capacitance` | `test_pin_capacitance_is_the_greater_of_rise_and_fall` |
| interpolation error (worst over values) | `grid.interpolation_error` | `test_interpolation_error_is_the_largest` |
| fastest and slowest transition of the slew calibration | `grid.extremes` | `test_extremes_fastest_at_smallest_slowest_at_largest` |
| the reference's energy, leakage energy and tail (greatest over states) | `validate.worst_energy` | `test_reference_energy_is_the_greatest_over_states` |
| the worst check per entry type (reports/validate.md, the unmet list) | `check/report.table` | `test_report_worst_is_the_check_using_most_of_its_bound` |
| a report figure given twice (the worse kept) | `figures.read` | `test_figures_keep_the_worst_of_a_key_given_twice` |
| the path report's worst row | `path.report` | `test_path_report_names_the_worst_row` |
| the shipped comparison's worst % | `compare._stats` | `test_compare_worst_is_the_largest_magnitude` |
| `lowvolt validate --corner`'s worst off-grid line | `cli.cmd_validate` | `test_validate_cli_prints_the_worst_off_grid_check` |
| the grid refinement's worst interpolation error over arcs | `characterize._worst` | `test_refinement_worst_is_the_largest_over_arcs` |
| the reference's delay and transition over a group's states (the slowest) | `validate.timing_checks` | `test_reference_delay_is_the_greatest_over_states` |
| the datasheet's worst delay; its least-energy supply | `datasheet.worst_delay`, `minimum_energy` | `test_datasheet_worst_delay_is_the_greatest`, `test_minimum_energy_is_the_least` |


Each interpolation, off the grid in both axes, in the first, an inner and the last interval of
each axis, on a table whose four corners around each point all differ and which no single
bilinear function holds, against the formula written out in the test (`tests/test_interpolation.py`):

| interpolation | test |
|---|---|
| `check/validate.py` `interpolate` (bilinear in the index values, as OpenSTA) | `test_validate_interpolate_off_grid` |
| `stack.py` `DeviceIV._table` (bilinear in VGS, VDS on log current) | `test_device_table_off_grid` |
| `ramp.py` `PathTable.scalar` (bilinear in u on log I, linear in I along v) | `test_path_table_scalar_off_grid` |
| `scaling.predict` (the nominal table read at slew / r) | `test_scaling_predict_reads_the_nominal_table_bilinearly_off_grid` |
| the datasheet's minimum-energy curve between supplies (log-log dynamic, exponential leakage; one axis) | `test_minimum_energy_curve_between_supplies` |

`make` characterises INVx2 and NAND3xp33, flavour R, at TT_700mV_25C from the extracted
netlists and writes `build/lib/TT_700mV_25C/<CELL>_ASAP7_75t_R.lib` and the merged
`build/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib` of the cells that pass validation (below, "A
written library holds only what passed"), and prints what it left out. Choose another sample with
`make CELLS=... FLAVOURS=R,L,SL CORNERS=TT_700mV_25C,FF_770mV_0C,SS_630mV_100C NETLIST=pex|cdl`;
`make compare` writes the report against the shipped tables into `build/reports/`.

Needs on the machine: ngspice (with OSDI), OpenSTA (`sta`), Yosys, `$PDK_ROOT/asap7` and
`$FLOW_HOME/platforms/asap7`, and a Python 3.10+ with venv. The set-up installs numpy, scipy,
pandas, matplotlib, jinja2, liberty-parser and pytest from PyPI into `.venv`; all were served
under their own names.

## Command line

```
lowvolt characterize --cells INVx2,NAND3xp33 --flavours R,L,SL --corners TT_700mV_25C \
                     --netlist pex|cdl --jobs N --out build
lowvolt characterize --cells all|AO|OA|INVBUF|SIMPLE|'AOI*' --each ... --out build
lowvolt merge build/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib build/lib/TT_700mV_25C/*_R.lib \
              [--build build/validate] [--points N] [--seed S] [--jobs N] [--netlist pex|cdl]
lowvolt compare --corner TT_700mV_25C,FF_770mV_0C,SS_630mV_100C --flavours R,L,SL \
                --lib-dir pex=build/pex/lib --lib-dir cdl=build/cdl/lib --out reports
lowvolt validate build/lib/TT_700mV_25C/*.lib [--points N] [--seed S] [--netlist pex|cdl] \
                 [--at [CELL:]SLEW:LOAD] [--summary reports/validate.md] [--static]
lowvolt validate --corner TT_150mV_25C,SS_350mV_100C [--lib-dir build/lib] [--matrix reports/corners.md]
lowvolt datasheet --cell NAND3xp33 [--lib-dir build/lib] [--fit-dir build/fit/predicted] [--out build/datasheet]
lowvolt flow --liberty build/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib [--liberty <another corner's>] \
             --out $RUN [--design tests/cases/adder_cmp.v --top adder_cmp] [--cores 1] \
             [--write-only] [--report reports/flow.md [--command TEXT] [--note TEXT]]
```

(`python -m lowvolt` is the same.) `--jobs` defaults to the cores the process may use
(taskset and cgroups respected); ngspice runs with `OMP_WAIT_POLICY=passive`. Defaults: all ten cells (INVx2, NAND2xp5, NOR2xp33, NAND3xp33, AOI22xp5,
OAI211xp5, XNOR2xp5, MAJIxp5, FAx1, BUFx8), all three flavours, the kit's three corners, the
extracted (`pex`) netlist, all cores. Corner names are `<TT|FF|SS>_<mV>mV_<degC>C`; the kit's
corners' voltage and temperature are read from the shipped library headers. Bad input (unknown
cell, flavour, corner, missing kit) ends with a message naming it and exit status 2; a failed
ngspice run with exit status 3 and the path of the deck, kept under `build/failed/`.

### The kit's cell set

`--cells` takes cell names, the kit's families (`AO`, `OA`, `INVBUF`, `SIMPLE`), globs
(`'AOI*'`) or `all`, mixed in one comma list: the cells are every cell of the shipped NLDM
libraries of the flavour (169 combinational ones: AO 42, INVBUF 37, OA 34, SIMPLE 56), read
from `$FLOW_HOME/platforms/asap7/lib/NLDM` at run time (`lowvolt/cellset.py`), never listed in
the code; `characterize.CELLS` is only the default sample. A cell is sequential where its
Liberty group holds a register, latch, state table, clock-gating or clock pin (the SEQ library
and the DFFHQN* files: 42 cells); a LEF macro of class SPACER or WELLTAP that no library holds
is physical-only (fillers, decaps, taps: 10). Naming either, a family of only sequential cells,
a glob that matches only such cells, or an unknown name, ends with a message naming it, exit
status 2, before any run (a glob skips the sequential and physical-only cells it matches).
`--each` characterises one cell at a time: a cell that fails costs only itself (its error is
printed and recorded, the others are written; exit status 3 if any failed), and each cell's CPU
goes to `<out>/cpu/<cell>.json`, which `bench/bench_kit.py` summarises (median, largest, the
five dearest); `python -m lowvolt.kitreport` writes reports/kit.md from such a run.
reports/kit.md holds the issue 27 run (R at TT_700mV_25C, 106 of the 169 cells in the time of
that session, cheapest first): per cell the median and worst error against the shipped tables
per table kind, the reference's verdict where it was reached, and the CPU per cell; what was
not reached, failed or not validated stands on unmet.toml by name.

What the ten-cell sample never met, handled in general:

- Cells with no inputs (TIEHIx1, TIELOx1): the switch-level logic finds the one value the
  output holds (the value that, assumed, is driven back onto it through surely-on switches: the
  tie cell's output closes a loop through its inner node); the cell is written with its
  function, leakage and area, no timing, limits or power groups, and validated on those.
- Many inputs: the DC operating points (the logic check and the leakage currents) run in decks
  of at most 64 input vectors (`lowvolt/dc.py`); where ngspice finds no operating point, or
  (leakage) one drawing no current from VDD or sinking none into VSS, each vector left over is
  re-run alone with ngspice's own sparse solver, then with KLU and vntol 1e-7, then sparse with
  vntol 1e-8, and a vector none of these solves is an error naming its deck. The smallest-cover search of the Liberty function takes the
  essential primes first (AOI333xp33's cover search, 27 primes, never ended before).
- An output edge whose transition comes back missing or non-positive gets its step cap cut
  tenfold at most twice (`characterize.MAX_BLIND_CUTS`): its re-runs cost at most 110 times its
  first run, then the edge is an error naming its deck.

## How it works

Data flows one way: kit -> arcs -> decks -> results -> tables -> Liberty -> reports.

| module | step |
|---|---|
| `kit.py` | where the kit's files lie (netlists, model cards, OSDI, LEF, shipped Liberty) |
| `reference.py` | the shipped Liberty: header conventions, per-cell grids, tables for compare |
| `netlist.py` | a cell and the parasitic subckts it calls from the .sp or .cdl; M->N, no w= |
| `logic.py` | switch-level evaluation of the transistors: function, timing_sense, side states |
| `arcs.py` | one arc per related_pin x output x sensitising side-input state |
| `driver.py`, `templates/driver_chain.sp.j2` | each library's input waveform (normalized_driver_waveform) from an INVx2 chain |
| `pwl.py`, `decks.py`, `templates/` | jinja2 decks: one process per arc x input slew, one transient per load |
| `simulate.py` | ngspice batch runs, cache by hash, pool of workers, progress, errors naming the deck |
| `measure.py` | measurements to tables and pin capacitance in the library's units |
| `cellset.py` | the kit's cells from the shipped Liberty and LEF: combinational, sequential, physical-only; `--cells` names, families, globs |
| `dc.py` | the DC operating points in decks of bounded size, with the solver fall-backs |
| `characterize.py` | plans cells, runs the DC logic check and the arc decks, builds cell models |
| `liberty.py`, `templates/library.lib.j2` | writes, reads back and merges Liberty |
| `power.py` | leakage per input state and internal energy per edge from the decks' currents |
| `compare.py` | every written value against the shipped one at the same index point; what has no shipped counterpart, counted and listed |
| `check/direct/` (`runs.py`, `stimulus.py`, `subckt.py`, `templates/`) | the independent reference: decks written apart from the characteriser |
| `check/validate.py`, `check/libfile.py`, `check/boolexpr.py` | `lowvolt validate`: what the file must hold, and every Liberty entry type against the reference |
| `check/shape.py` | every table value against what its neighbours predict (no simulation) |
| `check/report.py` | reports/validate.md |
| `verdict.py` | what `lowvolt merge` ships: each per-cell file's verdict from `check/validate.py`, keyed by its SHA-256; the cells and entry types left out, named |
| `devsweep.py`, `templates/device_dc.sp.j2` | DC sweeps of one kit device; the cells' transistor sizes |
| `devicefit.py` | Eq. (1), its fit per supply corner, held-out errors |
| `fitrun.py` | `lowvolt fit`: all fits, the fit files, reports/devicefit.md |
| `stack.py` | device I-V per fin (Eq. (1) or the sweep), its inverse, series-path currents |
| `stages.py` | the chain of stages behind an arc: each node's pulling and opposing paths, fins |
| `ramp.py` | one stage's response to its input edge (an ODE of its node), normalised |
| `scaling.py` | the supply-scaling form: a nominal table -> the table at a lower supply |
| `scalecompare.py`, `scalereport.py` | the prediction against Liberty; reports/scaling.md |
| `invcheck.py`, `templates/inverter_step.sp.j2` | a direct ngspice check of the model's r(V) |
| `predicted.py` | the predicted tables `lowvolt fit --lib-dir` writes for the datasheet |
| `datasheet.py` | `lowvolt datasheet`: a cell's PDF and PNGs from the Liberty files found |
| `flow.py`, `templates/flow/`, `tcl/fo4.tcl` | `lowvolt flow`: the ORFS design config and SDC for a block on our library; each ORFS step run and checked |
| `signoff.py`, `tcl/signoff.tcl` | sign-off of the routed block: OpenSTA on the final netlist with our Liberty and the flow's SPEF, KLayout DRC against a baseline |
| `critpath.py`, `settle.py` | the routed block's critical path as one ngspice deck (cells, SPEF nets); re-running a two-edge deck until trusted |
| `spine.py` | one corner's whole run and reports/flow.md |

Measurement conventions: the input edge is the library's driver waveform (below) scaled so
that its 10-90 % time (the library's slew thresholds, divided by `slew_derate_from_library`)
equals the index_1 slew; delays are 50 % to 50 % and transitions 10-90 %, as the shipped
header says. Every output of a multi-output
cell (FAx1) carries the same load as the measured one. Side inputs come from the
switch-level truth table, cross-checked by one ngspice DC run per cell (an operating point per
input vector). Non-unate arcs (XNOR2xp5, FAx1's SN) get one timing group per side state with
`when` and `sdf_cond`; unate pin pairs with several sensitising states get one group per state
plus an unconditional group holding the worst case over the states, like the shipped library.
FAx1's SN arcs are given from A, B and CI (the shipped ones run from the output CON, which
OpenSTA rejects).

Input waveform (`driver.py`): an NLDM table holds for one input shape per slew, and below
threshold a real cell's output edge is far from a linear ramp. Each library (flavour x corner)
is therefore characterised with the edge a real driver makes at its own corner: stage 3 of a
chain of four INVx2 of the library's flavour, each stage on the kit INVx2 grid's middle load
(a capacitor beside the next stage's input), from the chain's own ngspice run
(`templates/driver_chain.sp.j2`, one small deck per library, cached like the rest). The deck
holds two transients, the chain's input rising and falling, each from ngspice's operating point
of the state before its edge. The chain's input is a linear ramp as fast as the stages' own
edges, found by running the chain: it starts at the pessimistic drive estimate's 10-90 % time
and is re-run until the ramp's 10-90 % time (0.8 of it) is within 5 % (`RAMP_MATCH`) of the
mean of the probed stage's own rise and fall 10-90 % times, together with the window's settled
test and the STEPS_PER_EDGE step cap (at most 10 runs, then an error naming the deck; two or
three runs at the corners measured below). The Liberty's note states that rule. The edge is
measured between its DC levels at 17 levels of its swing (0.2 % and 99.8 % for its ends),
normalised to its own 10-90 % time and scaled in time to each slew. Against the independent
reference's chain (`normalized_driver_waveform`, each level's time from the 50 % point within
1 % of the slew; figures are the worst of 68 checks, as a share of the slew):
INVx2 at TT_700mV_25C R -0.11 %, L -0.13 %, SL -0.14 % (`lowvolt characterize --cells INVx2
--flavours R,L,SL --corners TT_700mV_25C --jobs 1 --out $BUILD`, then `lowvolt validate
$BUILD/lib/TT_700mV_25C/INVx2_ASAP7_75t_{R,L,SL}.lib --jobs 1`); and, deriving the driver
alone (`driver.derive`) against `check/validate.py`'s `chain_plan` / `driver_checks` on
`check/direct/runs.py`'s `chain_edges`, as `lowvolt validate` runs them, TT_150mV_25C R +0.15 %,
SL -0.09 %; SS_150mV_100C R -0.32 %, SL -0.10 %; FF_350mV_0C R +0.11 %, SL +0.11 %. Ramped
over the pessimistic drive's 10-90 % time instead (0.7 to 6 times the stages' own), the
same checks missed by up to -1.82 % (SL, TT_700mV_25C), -1.46 % (SL, TT_150mV_25C), -72 % and
-59 % (R and SL, SS_150mV_100C), all at the 0.2 % level; with that slow ramp and the two
edges from DC in separate transients, R at SS_150mV_100C and SL at TT_150mV_25C and
TT_700mV_25C missed by the same figures to 0.01 % of the slew: the ramp made the misses, not
the fall following the rise in one transient. The chain decks took 2.3 s of ngspice CPU for
the three TT_700mV_25C libraries (3.5 s before) and 6.3 s for the six low-supply ones (13.1 s
before). The Liberty carries the edge as
`normalized_driver_waveform` (`INVx2_chain:rise` / `:fall`, with `driver_waveform_rise/fall`
on every input pin), as the shipped ASAP7 libraries carry their "PreDriver" one; OpenSTA and
Yosys read it without a warning. `lowvolt validate` plays a library back with the waveform it
names, and linear ramps where it names none (Liberty's default); the 4-cell path's input has
the library's waveform too. Gate loads instead of a capacitor (an INVx2 chain at fanout 4) put
the Miller kinks of the switching loads into the edge, which the cell under test then adds a
second time: the path at TT_700mV_25C came out 8-10 % slow that way.

Simulation: every input edge of an arc is its own transient, one per load and edge, each
from ngspice's operating point of the input state before its edge (`arc_tran.sp.j2`: the
input source's PWL is altered between the runs of one ngspice process). With both edges in
one transient, as before issue 14, the second edge (an input fall after a rise) carried the
first's history: an inner node still recovering, so that the delay depended on the gap between
the edges (MAJIxp5_L FF_350mV_0C B->Y cell_rise 7.6 % between gaps of 0.4 ns and 100 ns), and
so did fall_capacitance (up to 2.5 %). Each transient is sized from an estimate of the weakest
cell's drive at the supply, then re-run with its window doubled where the output had not come
within 2 % of VDD of its DC level, or where the supply had not settled (the energy the
window's last fifth drew beyond the new state's leakage more than 1 % of the arc's energy per
output cycle at that load (both edges), 0.04 % of the leakage energy over the window, and more
than an abstol-sized current puts on that fifth; at most three doublings for the energy alone,
`ENERGY_MAX_STRETCH`; `power.supply_settled`), and with a finer step cap where
fewer than 20 time points fell on its output edge between the slew thresholds (`EDGE_POINTS`,
counted in the deck: `let p = mean((time ge a) * (time le b)) * length(time)`). Each run keeps
its own window and step cap, so a fast falling output does not make its load's slow rising one
take fine steps too. The first cap is a tenth of a quarter of the longer of the input's edge
and the drive estimate's time constant; before issue 14 it was a 25th, and a run was re-run
until the cap was a 25th of its output's 10-90 % time. Against that rule, on NAND2xp5,
NOR2xp33, XNOR2xp5, MAJIxp5 and AOI22xp5 R at TT_700mV_25C, every delay moved by 0.47 % at
most, every transition by 0.74 %, every pin capacitance by 0.14 %, for 228 s of ngspice CPU
instead of 439 s (same DC-start decks otherwise; with 12 points instead of 20 transitions moved
by up to 2.3 % for the same CPU; `lowvolt characterize --cells
NAND2xp5,NOR2xp33,XNOR2xp5,MAJIxp5,AOI22xp5 --flavours R --corners TT_700mV_25C` once with each
rule, cold, the tables compared value by value). The slew's end threshold is searched from the edge's start:
ngspice finds no crossing inside the time step that straddles a measurement's TD bound, and
searched from the 50 % point it missed the end threshold where one step held both (a slow
input on a small load makes an output edge 30 times shorter than the input's). A failed
run that is answered by a re-run (a longer window, a finer cap) leaves nothing under
`failed/` (`Simulator.discard`); the deck of a failure that ends the job is kept there and
named in the error. The step cap
sets the accuracy because the OSDI model gives ngspice no truncation-error estimate (trtol 1, 3
and 7 placed the same time points): only the cap and the input's PWL corners place points. The
templates set `.option klu noopiter rshunt=1e12 itl1=1000` and an `abstol` scaled to the drive
current. Each was measured here: with ngspice's default abstol the extracted FAx1 failed with
"timestep too small" near t=0 and ran 5x slower; FAx1 at FF needed itl1=1000 for its operating
point; and on the plain netlists both KLU and the default solver returned "converged" operating
points with outputs at -3e14 V or supply currents of 4e7 A (BUFx8_L and BUFx8_SL at SS,
MAJIxp5) unless the direct Newton step is skipped for gmin stepping (`noopiter`). The DC logic
check runs first and turns any such operating point into an error naming the deck. A "timestep too small" is re-run with the step cap x0.7, up to three times (a power-of-two factor kept the time points aligned and failed again);
anything else is an error. Results are cached in `build/cache/` by the SHA-256 of the deck text,
the model card, the OSDI file and the ngspice version; failures are never cached.

### Cost of a library (issue 18)

Every ngspice process a command starts is written down with the phase that asked for it
(`simulate.Ledger`: planning, logic and leakage DC, driver chain, slew calibration, arc decks,
refinement probes, refinement fill, tables and power, writing), its CPU (wait4), whether it was
cached or failed and was answered by a re-run, and the time points of each of its transients
(ngspice's "No. of Data Rows" after each "Initial Transient Solution"). `lowvolt characterize`
prints the CPU of all of them and, beside it, what the operating system counted for all its
child processes (a test holds the two within 2 % and 0.2 s); `--profile FILE` writes the ledger
as JSON. `bench/bench_library.py` characterises a library from a cold cache in a fresh folder
and prints it by phase and by cell, the process tree's CPU, the tool's own share, and the
floor: the CPU of only the transients on the final grid, each once (its share, by time points,
of the process it was kept from: an estimate, as a quiet time point costs fewer Newton
iterations than one on an edge). With `--against CHECKOUT` it runs another checkout at the same
time on other cores and compares the two libraries value by value.

Measured (reports/cost.md, the ten cells R, two jobs each, this code against the code before
the sized windows, run at the same time): ngspice CPU 3100.0 s against 3581.9 s at
TT_150mV_25C (0.865) and 921.5 s against 978.8 s at TT_700mV_25C (0.941); the tool's own CPU
1.0 % and 1.1 % of ngspice's; whole / floor 1.70 and 1.38. At TT_150mV_25C the arc decks take
1151 s, the refinement's probes 1206 s and its fill 647 s, the slew calibration 94 s; FAx1
alone takes 2341 s (a 13 x 10 grid, 18 arcs), at TT_700mV_25C 578 s of 922 s. The change
behind the figures: a run re-run for its step (most runs: the drive estimate's first cap is
too coarse) gets a window to its output's 50 % crossing plus ten of its measured transitions
instead of the estimate's (8 to 62 transitions long at TT_700mV_25C where the edge ended within
2 to 7.5). Delays and transitions came out the same to the last digit written; energies moved
by up to 1.26 % of the arc's energy per cycle (146 of 19 110 values past 0.5 % at
TT_700mV_25C, 42 of 41 648 at TT_150mV_25C), the window's own truncation: the settling test
allows about 1 % in the window's last fifth. What was tried and not kept (the same benchmark on
four cells, or one arc against a step of a 2000th of the window): a first window half a ramp
after the input's edge instead of two (moved XNOR2xp5's energy at TT_150mV_25C by 7 % of its
cycle); a re-run's cap reset to its transition over 24 (coarser where the estimate's was finer:
7.3 %); caps seeded from the next faster slew row (no CPU saved, BUFx8's rise_power moved
2.3 %); PWL corners over the edges under a coarse cap (each corner restarts ngspice's step at a
tenth of the gap with a backward-Euler step: a transition 3 % off with 41 points on its edge,
energies 0.4-0.7 % off a run at a 2000th of the window where the gaps were an eighth to a sixth of the transition). Not met: the
halving at TT_150mV_25C and the 0.5 % on energies (unmet `performance-tt150-not-halved`).

## ngspice on the kit's model cards

The kit's cards (`models/ngspice/7nm_<TT|FF|SS>.pm`) are HSPICE level-72 BSIM-CMG cards
(`version=107`); ngspice runs them through the kit's OSDI build of BSIM-CMG 111.0.0. Loading
each card, ngspice says of every model the cells use (nmos and pmos, RVT, LVT, SLVT) that four
parameters are unrecognised and ignored: `version`, `coremod`, `capmod`, `nseg`. The OSDI
model's own defaults then stand for them; what that does to the tables has not been measured
apart. What is measured is the drive against the shipped tables: the delay added per unit of
load between each table's two largest loads, ours over shipped (`bench/bench_drive.py` on
`lowvolt characterize --cells INVx2,NAND3xp33,AOI22xp5 --flavours R --corners TT_700mV_25C
--jobs 1 --out $BUILD`, issue 29's branch): INVx2 at the fastest slew (5 ps) 1.052 on
cell_fall and 1.028 on cell_rise; over the three cells' 20 arcs and 7 slews, median 1.062
(cell_fall, 1.038 to 1.133) and 1.032 (cell_rise, 0.999 to 1.090). Our output stages drive
about 6 % (fall) and 3 % (rise) weaker than the shipped library's; the cause is not
established, and whether the ignored parameters take part in it is not measured. That record is
`spec.toml` `[ngspice] ignored_card_parameters`; `lowvolt characterize` first loads each card
it will use with one device of every such model (`lowvolt/cardcheck.py`,
`templates/card_check.sp.j2`) and ends with status 2, before any deck, if ngspice says anything
else: another parameter, another warning, a model it did not report. `tests/test_cardcheck.py`:
the three cards say exactly the record; a log with a parameter more or fewer, in all models or
in one, a model missing, an empty log, another warning or error line, each refused; a parameter
planted into a copy of the TT card (`tests/patches/card_unknown_parameter.patch`) stops
`lowvolt characterize` with the copy as `$PDK_ROOT`.

## Timing views: Verilog, mapping, SDF, Icarus, a path against ngspice

```
lowvolt verilog build/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib --out build/verilog
lowvolt map --lib build/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib --out build/views/adder_cmp.v
lowvolt sdf --lib build/lib/lowvolt_asap7_RVT_TT_700mV_25C.lib --netlist build/views/adder_cmp.v --out build/views/adder_cmp.sdf
lowvolt views --lib-dir build/lib --out build/views        # all three above for every merged library
lowvolt path build/lib/lowvolt_asap7_RVT_*.lib --icarus --report reports/paths.md
```

- `verilog.py`, `templates/cell_model.v.j2`: one model per cell, the Liberty function as an
  `assign` and a `specify` block with one path per timing group; groups with `when` become
  `if (...)` paths (XNOR2's `if (B) (A => Y)`, FAx1's `if (B & ~CI) (A => SN)`).
- `synth.py`, `templates/map.ys.j2`, `yosys/fa_map.v`: Yosys `synth`, then `extract_fa` on the
  modules named by `--full-adders` (default `adder4` of `tests/cases/adder_cmp.v`), our techmap of
  `$fa` onto FAx1 (CON = !carry, SN = !sum, so an inverter on each), then `abc -liberty`. ABC
  never uses multi-output cells; it fails without a two-input gate (hence NAND2xp5, NOR2xp33)
  and crashes (status B) on a library without a buffer, which `map` refuses up front. The test
  design maps to FAx1 x4, MAJIxp5, XNOR2xp5 x7, AOI22, OAI211, NAND2, NOR2 and inverters.
- `sdf.py`, `tcl/write_sdf.tcl`, `tcl/check_sdf.tcl`: OpenSTA computes the delays
  (`write_sdf -include_typ`); we write them back with each min:typ:max triple set to OpenSTA's
  max, and the header triples given their typ. OpenSTA writes the min and max over the slews of
  its two analyses and their mean as typ; Icarus simulates typ, so its edges would fall between
  the two instead of on the path OpenSTA reports. `check_sdf` reads the file back with
  `read_sdf` (any line starting `Warning` is an error) and `report_annotated_delay` must count
  every cell arc annotated. `sdf_cond` is written without outer parentheses because OpenSTA
  3.1.0's `read_sdf` fails to match `(A2 & ~B1 & B2)`, a COND ending in a positive literal, to
  the very arc it wrote it from (Warning 191).
- `path.py`, `tcl/path.tcl`, `templates/path_*.j2`: NAND3xp33 (A) -> AOI22xp5 (A1) -> XNOR2xp5
  (A) -> INVx2, each stage driving the next plus 2 fF, side inputs at the first sensitising
  state, input slew the middle of NAND3's slew axis. OpenSTA times it with case analysis on the
  side inputs (which also picks the `when` groups); ngspice simulates the kit's netlists of the
  same cells (the kind the Liberty came from, pex by default) in one deck, window and step cap
  re-sized as for the arc decks. Bound 10 %, goal 5 %. No corner is hard-coded: the corner,
  supply and units come from the Liberty given.
- `playback.py`, `templates/path_tb.v.j2`: the path in Icarus 13 (`-gspecify -ginterconnect`,
  timescale 1ps/1fs) with `$sdf_annotate`. Icarus parses COND but ignores it, leaving
  conditional specify paths unannotated, so the SDF it is given has, per pin pair, the COND entry
  that holds under the instance's constant side inputs as an unconditional IOPATH. Every stage
  output's edge after the input's rise and fall must land on OpenSTA's arrival within 3 fs.
- OpenSTA 3.1.0 segfaults on `get_property ... arrival_*` of a design not yet timed;
  `path.tcl` runs `report_checks` first.

Tests (`tests/test_views.py`, on the session sample): models hold one path per timing group and
compile; every merged sample library maps; the R one holds FAx1 (4), MAJIxp5, XNOR2xp5; OpenSTA
reads every SDF without a warning and annotates every cell arc; Icarus edges equal OpenSTA's
arrivals; the path is within 10 % of ngspice. Measured figures: `reports/paths.md`.

Measured (`$BUILD_FULL` is the build folder of the corner run, see "Low-supply corners"; `lowvolt path $BUILD_FULL/lib/lowvolt_asap7_*.lib --icarus --report
reports/paths.md`, every merged library of the corner run, extracted netlists): at the kit
corners the path is within +3.5 % of ngspice (all flavours, rise and fall). Below them OpenSTA
is slower than ngspice everywhere, mostly by +3 to +9 %, and in four cases beyond the 10 %
bound: SS_150mV_100C R fall +20.6 %, L fall +18.1 %, SL fall +23.3 %; FF_150mV_0C SL rise
+11.8 %. Icarus edges landed within 146 fs of OpenSTA's arrivals (models of 1 ps
resolution then) at every corner: beyond today's 3 fs gate, and not re-measured at the corners
since; it stands on the unmet list (icarus-corners-not-remeasured). On the CI sample the gate
holds (tests/test_views.py). No OpenSTA warning on any Liberty or SDF written.

Where a path misses 5 %, `lowvolt path` re-simulates each later stage alone from the
library's input waveform at the 10-90 % slew its input had in the path (`path.stage_waveforms`,
the second table of `reports/paths.md`). Two measured causes, neither in the tables (figures of
the libraries built with linear ramps, before the driver waveform):

- the shape of the edge. AOI22xp5 driven by NAND3xp33's real output is up to 31 % faster than
  the same stage driven by a ramp of the same 10-90 % slew (OpenSTA minus driven: -0.7 to +31 %
  over the 28 edges of the 14 libraries that missed 5 %), and OpenSTA agrees with the ramp within 1.4 % (SS_150mV_100C R, output fall: OpenSTA 49.4 ns, ramp 49.5 ns, driven 38.9 ns). Below
  threshold an output edge is far from linear (NAND3's rising output there takes 60 ns from 10
  to 50 % and 28 ns from 50 to 90 %), and one slew per edge cannot carry that. This is what
  the driver waveform addresses: tables characterised with a real cell's edge.
- OpenSTA 3.1.0's slew merge. At a cell output it propagates the largest slew of all the
  timing groups of the arc, the `when` groups that case analysis makes false included, while it
  takes the delay from the true one: at TT_500mV_25C R, AOI22xp5 A1->Y rise (A2 & !B1 & !B2)
  has a table transition of 100.1 ps (ngspice, ramp-driven, 97.4 ps), but OpenSTA passes 124.9
  ps, another state's, on to XNOR2xp5.A (`report_dcalc -from u3/A`), and XNOR2's delay comes out
  7-15 % long. (OpenSTA pull request 401 fixed the same kind of leak for arcs from constant pins.)

NAND2xp5 and NOR2xp33 against the shipped tables (R, three kit corners, 2352 values): median
|error| 2.79 % (2.0-3.8 % per cell and corner).

## Low-supply corners

Besides the kit's three corners, each process corner gets three supplies the kit lacks at its
own temperature: `TT_500mV_25C`, `TT_350mV_25C`, `TT_150mV_25C`, `FF_500mV_0C` ...
`SS_150mV_100C` -- 12 corners per flavour, each library with its own name
(`lowvolt_asap7_RVT_TT_150mV_25C`), `nom_voltage`, `voltage_map`, `operating_conditions`
(`PVT_0P15V_25C`), input/output voltage levels and limits. Thresholds and units stay the kit's.

Grids (`grid.py`): at the kit's corners every cell keeps the shipped cell's own grids. Below
them the slew axis is chosen per library (flavour x corner) from measurement: every arc of all
ten cells runs at the smallest and the largest load of its cell, first at an input slew guessed
from a drive estimate, then at the geometric middle of the transitions that gave; index_1 then
spans the fastest output transition at a smallest load to the slowest at a largest, with the
kit's 7 points and log spacing, so a subset run writes the same grid as a full one. Every
kit load is kept. Then each cell's grid is refined where interpolation needs it: every slew
interval is probed at its log midpoint (all loads), every load interval at its log midpoint
(at the fastest and slowest slew), and a midpoint joins the cell's grid (its row or column
completed) where OpenSTA's linear interpolation between the ends missed the measured value by
more than 2.5 % -- half the 5 % off-grid bound, one half per axis -- on any table of any arc.
A delay is judged against the larger of itself and its step-input delay (the same arc and
load at the grid's fastest slew), an energy (rise_power, fall_power: judged since issue 14)
against the larger of itself and the arc's energy per output cycle at the point (|rise_power|
+ |fall_power|, as `lowvolt validate` floors it: an output fall's energy crosses zero inside a
grid, NAND3xp33's 7 % off by interpolation alone). With a slow input and a small load the delay crosses zero,
where no grid makes a relative error small (three passes on SL at TT_500mV_25C crowded up to
11 slews per cell around the crossing, for 7x the decks). One pass. Measured: SL at
TT_500mV_25C went from 16.6 % worst off-grid (NAND3xp33 C->Y cell_fall, 7 x 7) to 2.91 %,
R at TT_150mV_25C from 36 % (13 x 13 everywhere) to one value outside 5 %, a delay crossing
zero (NOR2xp33 A->Y cell_rise at 2.6 us slew: table -127 ps, direct +813 ps, 0.04 % of the
slew); 2.5x the decks of the unrefined grid. Each cell's Liberty comment lists the slews and
loads added; the library `comment` says which cell, arc and load set each end of the grid.
`max_transition`, `max_capacitance` and `default_max_transition` are the grid's ends.

Below threshold an output settles where its on-network out-pulls the off-network's leakage,
up to 7 % of VDD off the rail (FAx1 SN at SS_150mV_100C): the transient's "settled" test is
against the DC level of the final input vector (from the logic check), not the rail. An arc
whose DC level does not pass its far slew threshold is an error naming the cell and arc
("does not switch at this corner"): measured at SS and 140 mV and below for FAx1. Newton's
`abstol` has a floor of 1e-12 A (see `decks.abstol`): below it the extracted FAx1 took 30
iterations a step at SS_150mV_100C.

Measured (`reports/corners.md`). The corner run: `make merge CELLS=<all ten> FLAVOURS=F
CORNERS=C BUILD=$BUILD_FULL JOBS=4..6`, one flavour x corner at a time, two or three at
once on 8 shared cores (a low-supply library took 10-45 min of wall time; FAx1 is 60 % of its
ngspice CPU). 29 of the 36 merged libraries were characterised: R at all 12 corners; L at TT
(4), FF 770/350/150 mV, SS 630/150 mV; SL at TT (4), FF 770/150 mV, SS 630/150 mV. Not done
(time, not a failure): L at FF_500mV_0C, SS_500mV_100C, SS_350mV_100C; SL at FF_500mV_0C,
FF_350mV_0C, SS_500mV_100C, SS_350mV_100C. Every run at 150 mV converged at SS and FF with the
settings above, none changed per run. `lowvolt validate --corner <all 12> --lib-dir $BUILD_FULL/lib --fit-dir
$BUILD_FULL/fit --matrix reports/corners.md`: 112 367 checks, 48 024 off-grid values
(414 per corner x flavour x table, every cell), 95 outside 5 %, all of them cell_rise or
cell_fall; every transition table is within 5 % at every corner. The worst is within 5 % for
every table at TT_500/350/150mV, FF_500/350/150mV and SS_500/350mV (e.g. TT_150mV_25C worst
-3.65 %, NAND2xp5 B->Y cell_rise at 1.15 us slew). Outside it:

- kit corners, SL only (TT 325 %, FF 20 %, SS 17 %): the kit's own 7 x 7 grids (not refined at
  the kit corners, so that they stay comparable with the shipped tables), at delays of -2 to
  +6 ps under 180-310 ps input slews, e.g. OAI211xp5 C->Y cell_fall: table -0.07 ps, direct
  +0.03 ps; the worst absolute error is 0.20 % of the input slew.
- SS_150mV_100C, all flavours (cell_rise up to 761 %, cell_fall up to 110 %): hot and leaky,
  the cells there switch near their input's 50 % point, so that at the slow slews of the grid
  most delays are small against the slew and cross zero (INVx2 R A->Y cell_rise at load 8.654
  fF: +11.8 ns at 325 ns slew, +4.0 ns at 415 ns, -0.2 ns at 460 ns). The refinement judges a
  delay against its step-input delay and does not add slews there; a step cap 10x finer moved
  these delays by under 0.05 ns, so they are not simulation noise. Worst absolute error 0.43 %
  of the input slew.

The device fits (`reports/corners.md`, "150 mV against the device thresholds") put 150 mV 12-13 mV below SLVT's threshold
at TT and FF and 22 mV *above* it at SS/100 C (VT0 pmos 128 mV): the SS_150mV_100C SLVT
corner is not subthreshold; R is 102-142 mV and L 40-75 mV below.

## Device fit and supply scaling: `lowvolt fit`

```
lowvolt fit [--corners TT_700mV_25C,TT_350mV_25C,...] [--flavours R,L,SL] [--out build] \
            [--reports reports] [--lib-dir DIR[,DIR...] --cells INVx2,...] [--jobs 3]
```

Fits Eq. (1) of "Ultra-Low-Voltage Robust Design Issues in Deep-Submicron CMOS" (section II,
the subthreshold estimation model: subthreshold drain current with the body term) to
ngspice DC sweeps of single kit devices (`templates/device_dc.sp.j2`: VGS 0-0.77 V in 10 mV
steps, 26 VDS values 10-770 mV, VBS 0 to -0.7 V, nfin=1 and the cells' own nfin, l=20n, at the
corner's temperature). Any supply corner name is accepted (the fit needs only process, supply,
temperature); the default is the kit's three corners plus each process at 500, 350 and 150 mV.
One parameter set per supply corner x flavour x device over the bias that corner's cells see
(VDS <= VDD, VGS <= min(VDD, VT0 - 50 mV), VBS down to -VDD), written to
`OUT/fit/<corner>_<F>_<n|p>.json` (SI units; Eq. (1) can be evaluated from the file alone),
plus one fit per process over VDS up to 0.7 V. I0 = 352.5 nA per fin (100 nA x Weff/L); VT0 is
the constant-current threshold at VDS = VDD, read from the sweep. The current is BSIM-CMG's
own `ids`: ngspice's i(vd) carries ~1e-13 A of rounding noise. Held-out points (odd VGS steps,
VDS values outside the fit set) are checked against 5 %. Report: `reports/devicefit.md`.

Measured: 62 of 72 supply-corner fits are within 5 % on held-out points; the ten beyond are
pmos, worst 8.9 % (FF_770mV R), caused by DIBL (45-66 mV/V for pmos; Eq. (1) has no VDS term
in the exponent) and by the slope leaving the exponential just below VT0 - 50 mV. S is 55-56
mV/dec at FF (0 C), 60.5-62 at TT (25 C), 76-81 at SS (100 C). The body terminal has no
effect on `ids` in these cards (under 1e-5 relative over VBS 0 to -0.7 V), so gamma = alpha = 0.
`ids` scales exactly with nfin.

With `--lib-dir DIR[,DIR...]` (layout `DIR/<corner>/<CELL>_ASAP7_75t_<F>.lib`, the first
directory holding a file wins) it also predicts each cell's cell_rise/cell_fall at every
lower-supply corner from the kit corner of the same process and writes `reports/scaling.md`
(median and worst error per cell x flavour x corner x table, where the worst lie, libraries not
found). The form (`lowvolt/scaling.py`): time similarity, t(V, s, C) = r * t_nom(s / r, C), the
nominal table read at s / r inside its grid instead of far beyond it, corrected where the
devices say similarity breaks. Each arc is its chain of stages from the netlist (`stages.py`:
the series path that pulls each node with its parallel fins, the path it switches off); r per
stage is the ratio of step-input delays per farad from the fitted devices (Eq. (1) inside its
domain, else the sweep); an ODE of the input-driven stage's node under its input edge
(`ramp.py`; the edge has each library's own driver-waveform shape, read from the Liberty) gives
its delay against edge time at V and at nominal, and the difference is added:
r t_nom(s/r, C) + r t0 (psi_V(z) - psi_nom(z)). A chain scales the load's share of the
zero-slew delay by the output stage's r, the rest by the first stage's. Beyond the nominal grid
the nominal residual is held. Nothing is fitted to the compared tables.

Measured (reports/scaling.md, `lowvolt fit --lib-dir $BUILD_FULL/lib --out
$BUILD_FULL --reports reports --jobs 3`, every library of the corner run, see "Low-supply
corners"), median of per-cell medians / worst, all ten cells, cell_rise and cell_fall:

| | 500 mV | 350 mV | 150 mV |
|---|---|---|---|
| TT R | 0.93 % / 22 % | 1.31 % / 20 % | 2.94 % / 564 % |
| TT L | 0.92 % / 36 % | 1.41 % / 25 % | 2.90 % / 175 % |
| TT SL | 1.07 % / 1003 % | 1.64 % / 54 % | 3.27 % / 192 % |
| FF R | 1.15 % / 18 % | 1.61 % / 29 % | 3.61 % / 45 % |
| FF L | - | 1.93 % / 23 % | 3.52 % / 416 % |
| FF SL | - | - | 4.55 % / 610 % |
| SS R | 0.78 % / 42 % | 1.21 % / 38 % | 5.18 % / 3613 % |
| SS L | - | - | 5.05 % / 3848 % |
| SS SL | - | - | 6.73 % / 2846 % |

(- : library not characterised; the rows at the kit supply compare a library with itself, r = 1,
and read 0.00 by construction.) The goal, median <= 15 % at 350 and 150 mV, holds for every
flavour x process characterised. The worst lie at the slowest input and smallest load, where the delay falls towards zero
(measured -0.7 ps against 6.2 ps predicted for SL AOI22xp5 at 500 mV; 10.7 ns against 70.9 ns
for R AOI22xp5 at 150 mV, 3.98 us slew); the report also gives each error against
max(|measured|, step-input delay). Time
similarity alone (same r, no ramp model) gives 18, 21 and 9 % (R) at 500, 350 and 150 mV: the
ramp model is what brings 350 and 500 mV down. The first model's 25-34 % had a measured cause
besides its form: the sweeps stopped at VGS = 0.6 V, so the nominal on current
was clipped (-30 %) and r(V) came out 1.4x low. An inverter's r(V) from the devices agrees with
a direct ngspice delay ratio to 0.7 % (tests/test_fit.py). The comparison takes 15 s of wall
time for the ten cells x three supplies of one flavour (`bench/bench_scaling.py --lib-dir
build/lib,$BUILD_FULL/lib`, 3 workers, 8 shared cores at load 5; 28 s at load 22), 35 s
for all 100 tables above; the first model took 47 min.

## Power: leakage_power and internal_power

Every characterised cell carries, from the same ngspice runs as its timing:

- `leakage_power` groups, one per input state (`when : "(A * !B * C)"`, `related_pg_pin : VDD`,
  `value` in the shipped `leakage_power_unit`, 1 pW), and `cell_leakage_power`, their mean
  (equally likely states, as the shipped unconditional group). Measured as the VDD source's
  current times VDD in a DC operating point per input vector, on the *plain* (.cdl) netlist,
  with no `rshunt` and `abstol=1e-15` (`decks.logic_deck(shunts=False)`, `power.py`). Why not the
  logic-check run: its `rshunt` puts V/1e12 ohm of every node near VDD on the VDD current (the
  extracted nets have tens of nodes: +20 pA on an INVx2's 101 pA with its input low, +60 % on a NAND3xp33 with
  all inputs low), while the VSS current lacks the gate leakage that leaves through the inputs
  (10 pA of that NAND3xp33's 35 pA). On the extracted netlist the source current of one
  state moved by up to 1e-11 A (40 % of a NAND3xp33 state's leakage) between ngspice's solver
  settings (KLU or not, reltol 1e-3 or 1e-6); on the plain netlist, identical at DC but for the
  nets' resistors, by at most 1.3e-12 A (0.8 % between KLU and the default solver on
  NAND3xp33 R at TT, 5 % on its all-low state at 28 pA).
- `internal_power` groups, one per timing arc (`related_pin`, `when` for the arcs of a pin pair
  with several sensitising states, `related_pg_pin : VDD`), `rise_power` / `fall_power` tables
  on the cell's delay grid (a `power_lut_template` with the delay template's index and the
  shipped template's variables, `input_transition_time` x `total_output_net_capacitance`, read
  from the shipped header at run time). Energy per output transition, in capacitive_load_unit x
  voltage_unit^2 = fJ (what OpenSTA multiplies the tables by: `tests/test_power.py` checks its
  `report_power` against the table):

      E = VDD * (Q_VDD - I_before * (t50 - td) - I_after * (t_end - t50)) - n_rise * C_load * VDD^2

  Q_VDD is the charge the arc deck integrates from the VDD source (`e<n>_<k>` in
  `arc_tran.sp.j2`) from the input edge's start td to the end of its own transient t_end, by
  which the supply has settled (above: re-run with a longer window while the window's last
  fifth still draws more than the new state's leakage); n_rise the outputs that rise on the
  edge (each carries the load); I_before and I_after the VDD current of the input state before
  and after the edge, each the operating point of the arc deck's own transient that starts in
  that state (same netlist, shunts and tolerances as Q_VDD), split at the output's 50 %
  crossing t50. Not the current at the window's end: after an output rise the supply still
  charges an inner node through a device with its gate at VDD, whose current falls off as
  1/t (NAND2xp5_R at TT_700mV_25C drew 250-930 times its leakage at the end of windows in which
  the output had settled to 2 %), and taking that current for the leakage over the whole
  window took 0.04 fJ off a 0.29 fJ rise_power (-14 % at 23.04 fF). Before issue 14 the window
  ended when the measured output was within 2 % of its level and the leakage came from a
  separate DC run: rise_power up to -61 % (AOI22xp5_R SS_500mV_100C at 23.04 fF, whose deck
  ended with the output 9.7 mV short of 0.5 V). STA adds 1/2 C V^2 per transition as
  switching power, so internal plus switching over a cycle is the measured supply energy. The
  energy of an output fall is small and often negative at VDD (charge returned through the
  Miller coupling), as in the shipped library.

The shipped ASAP7 library writes each group twice, `related_pg_pin : VDD` and `VSS`, each with
half of the edge's energy: ours (the whole VDD energy) is 1.6-2.0 times its VDD group per table,
and its VSS and VDD groups agree to 1 % over a cycle. OpenSTA adds the groups of every pg pin, so
we write VDD only and compare the *cycle energy* (rise_power + fall_power at one index point,
what OpenSTA charges per output cycle) with the shipped VDD + VSS groups. Hidden power on input
pins (the shipped input-pin `internal_power`) is not characterised.

Measured against the shipped library (`reports/nominal_vs_shipped.md`, from `lowvolt compare
--corner TT_700mV_25C,FF_770mV_0C,SS_630mV_100C --flavours R,L,SL --lib-dir pex=build/kit/lib
--out reports` on `lowvolt characterize --cells INVx2,NAND2xp5,NOR2xp33,NAND3xp33,XNOR2xp5,BUFx8
--flavours R,L,SL --corners TT_700mV_25C,FF_770mV_0C,SS_630mV_100C --out build/kit`), median
|error| per flavour x kit corner:

| corner | leakage R / L / SL | cycle energy R / L / SL |
|---|---|---|
| TT_700mV_25C | 25.4 / 39.7 / 41.2 % | 3.9 / 5.0 / 10.0 % |
| FF_770mV_0C | 25.4 / 34.7 / 41.5 % | 2.9 / 5.4 / 8.1 % |
| SS_630mV_100C | 37.0 / 38.8 / 38.5 % | 5.1 / 13.2 / 33.0 % |

Our leakage is below the shipped everywhere (bias = -median). Measured cause: the gap depends
on how many off transistors hold the supply, not on the method. NAND3xp33 R at TT, ours /
shipped per state: one off nmos under the full VDD (A B !C and the like) 0.63-0.65, two in series
0.77-0.80, three 0.90; INVx2 0.66 / 0.77. A single off device's current under full VDS is ~1.5x
ours in the shipped numbers, and a stack (lower VDS per device) closes the gap: a difference in
the device model's off current at high VDS (the shipped library came from HSPICE's level-72
BSIM-CMG, we run the OSDI build on the same cards), while our own leakage agrees with a
ngspice operating point of its own deck (tests/cases/direct_leakage.sp.j2) to 0.8 % (`test_leakage_per_state_against_direct_dc`).
The SLVT cycle energy at SS_630mV_100C (-33 %) is not explained: the shipped SLVT groups there
are 1.8x its RVT ones (INVx2, fastest slew, smallest load; 1.15x at TT) while ours are 0.99x (1.03x at TT); leaving the leakage in over our
windows does not reproduce it (ours / shipped would then vary 0.56-1.4 with load).

## Datasheet: `lowvolt datasheet`

```
lowvolt datasheet --cell NAND3xp33 --lib-dir build/lib --fit-dir build/fit/predicted --out build/datasheet
make datasheet        # every cell, from $(BUILD)/lib
```

writes `build/datasheet/<CELL>.pdf` (5 pages) and one PNG per page. It reads the Liberty files
under `--lib-dir` (`<corner>/<CELL>_ASAP7_75t_<F>.lib`) for every corner (kit and low supply)
x flavour, lists on the first page and on the supply plots every one it did not find, and
never simulates: every number plotted is a Liberty value at a stated index point
(`tests/test_datasheet.py` reads the files back, leakage from the file text, and compares with
the lines drawn). Pages: pins, function, arcs with nominal delays, the median error against the
shipped library at the kit corners, the missing corners; delay against load per arc at
TT_700mV_25C (middle slew); the worst cell_rise/cell_fall against supply per process and
flavour at each corner's first slew (its library's fastest transition) and the kit's middle load,
with the device-fit prediction (`lowvolt fit --lib-dir`, written to `OUT/fit/predicted/`) where
it exists; R / L / SL bars of delay and cell_leakage_power at each TT supply; energy per output
transition (internal + 1/2 C V^2), leakage, and the energy per clock cycle of a path of depth
20 clocked at 20 x the worst delay with 0.1 output transitions per cycle,
E = 0.1 (E_int + 1/2 C V^2) + P_leak x 20 t_d, with its minimum: between two characterised
supplies the dynamic part is interpolated as a power of V and the leakage part as exponential
in V.

Measured (`lowvolt datasheet --cell NAND3xp33 --lib-dir $BUILD_FULL/lib --fit-dir
$BUILD_FULL/fit/predicted`, the libraries of the corner run): minimum energy per cycle of
NAND3xp33 at 2.88 fF, activity 0.1, depth 20, at TT: 199 mV (R), 197 mV (L), 198 mV (SL),
interpolated between the characterised 150 and 350 mV (the lowest characterised point, 150 mV,
takes 37 % (R) more energy than the interpolated minimum). An earlier run gave INVx2 at
11.52 fF: 172 / 161 / 153 mV. The committed sample `reports/datasheet_NAND3xp33.pdf` is drawn
from the corner run's libraries; the flavour x corner views not characterised are listed on it.

## Validation: the independent reference

`lowvolt validate LIB...` checks every entry type a Liberty holds, whatever wrote it, against a
reference deck family written apart from the characteriser (`lowvolt/check/direct/`: its own
jinja2 templates, stimulus, `.meas` statements, reading of what ngspice returns, and extraction
of the cell from the kit's netlists; it shares only `kit.py`, the plain ngspice runner
`simulate.py` and `files.py`, and `tests/test_check_independent.py` reads its imports to hold
it there). Cell, flavour and corner come from the file (cell names, library name), the
netlist kind from the comment our writer records (`netlist=pex|cdl`) unless `--netlist` is
given; a library characterised from the plain netlists is played back against them. The
Liberty is read into plain records (`check/libfile.py`), not through the characteriser's
model, so that a wrong header is reported by value; `when` and `function` by a parser of our
own (`check/boolexpr.py`).

What each entry is checked against, and its tolerance (`lowvolt/spec.toml`, `[gates]`):

| entry | reference | tolerance |
|---|---|---|
| function | DC operating point of every input vector | exact |
| timing_sense, `when` | the output's direction on each input edge in each state the group stands for (its `when`; without one, every side state that toggles the output) | exact |
| cell_rise, cell_fall, rise_transition, fall_transition | one edge from a DC start (the input at its level before the edge, ngspice's operating point, one edge), the Liberty's driver waveform (linear ramps where it names none) at the index slew; on grid (first, middle, last slew x first, middle, last load) and at 2 seeded off-grid decks of 2 loads per cell through OpenSTA's bilinear interpolation; a group without `when` against the worst (max) over its states | 5 %, or 0.5 % of the input slew for delays near zero |
| capacitance, rise_/fall_capacitance | charge into the pin over its own edge / VDD at the grid's middle point, median over the pin's arcs (output x state); capacitance against the larger | 1 % |
| leakage_power, cell_leakage_power | DC VDD current x VDD of each state (plain netlist, no rshunt), the mean over states | 2 %, or 2e-12 A x VDD |
| rise_power, fall_power | supply energy from the edge's start until the supply current is back at the new state's leakage (a window of 40 output time constants, lengthened while its last fifth still adds energy), less each rising output's C VDD^2 and the leakage (the state before the edge until the output's 50 % point, the new state's after it, both from the same transient), shared among the outputs that switch; grid points | 5 %, or 2 % of the arc's cycle energy, or 0.2 % of the leakage energy over the window |
| max_transition, max_capacitance, default_max_transition | the grid's ends | exact (6 digits) |
| nom_voltage, nom_temperature, nom_process, voltage_map, operating_conditions, default_operating_conditions, input/output_voltage | the corner the library's name names (process: the kit's nom_process) | exact |
| normalized_driver_waveform | our own run of the chain its note names (4 x INVx2 of the flavour, each on the kit INVx2 grid's middle load, the input ramped as fast as the stages), each level's time from the 50 % point, scaled to each index_1 slew | 1 % of the slew |

Reasons, measured: 25 steps per fastest edge are within 0.15 % of 200 in delay, transition,
energy and pin charge (FAx1 R, TT_700mV_25C) and within 0.5 % / 0.93 % of 100 at
TT_150mV_25C (`bench/bench_reference.py`); ngspice's DC VDD current of a state moved by up to
1.1e-12 A between its two solvers (NAND3xp33 R), so a leakage is known to that; below
threshold inner nodes settle through leakage for tens of microseconds, so the energy window
matters: 10 output time constants against 40 moved energies by up to 5.3 % of the arc's
cycle energy at TT_150mV_25C (1.4 % at TT_700mV_25C), 40 against 80 by up to 4.7 %, which is
1.24e-3 of the leakage energy over the window (FAx1 R, 108 energies) -- the floors above.
Every figure: `reports/validate.md`. The informational comparison with the shipped tables at
the kit corners is kept (`info` lines), with the reference's definitions against the shipped
library's values: pin capacitance over its own edge -4.2 % (R) and -1.9 % (SL) at
TT_700mV_25C, from one DC state to the next -1.5 %; energy per output cycle -1.5 % (R),
-14.9 % (SL).

Issue 14, measured by the reference on libraries characterised with each edge from a DC
start and the energy window above (`lowvolt characterize --cells C --flavours F --corners K
--jobs 4 --out $BUILD`, then `lowvolt validate <the per-cell files> --at AOI22xp5:59.9:23.04
--at FAx1:5:0.72 --jobs 4`): MAJIxp5_L FF_350mV_0C B->Y when (!A * C) cell_rise at (29 ps, 0.36
fF) 48.004 ps against 48.009 ps from a DC start (before: 44.545 against 47.968 ps at the old
grid's 28.9 ps, -7.1 %); FAx1_L FF_770mV_0C A->SN when (!B * !CI) cell_rise at (5 ps, 0.72 fF)
14.634 against 14.634 ps (before -6.9 %), CI->SN when (A * B) 9.685 against 9.685 ps (before
-6.8 %); AOI22xp5_R SS_500mV_100C A1->Y when (A2 * !B1 * B2) rise_power at (59.9 ps, 23.04 fF)
0.2017 fJ against 0.2032 fJ (-0.7 %; before 0.0781 fJ, -61 %); all 58 061 checks of those three
files within their bounds. MAJIxp5, NOR2xp33 and OAI211xp5 L at FF_350mV_0C: all 28 210 checks
within their bounds, rise_power worst -4.7 % (MAJIxp5 C->Y at 29 ps, 2.88 fF), NOR2xp33's
-1.0 % (before -42 %), OAI211xp5's -2.7 % (before -28 %). The CI sample
(`tests/conftest.py`, SAMPLE; the per-cell files validated with `--points 2 --seed 1`): R and SL at
TT_700mV_25C, all 72 275 checks within their bounds; R at TT_150mV_25C, 59 of 80 732 fail, all
power of FAx1 and NAND3xp33 at the slowest slew (unmet.toml, sample-left-out-TT_150mV_25C-R:
the merge leaves those two cells out). The FAx1_L FF_770mV_0C file needed a fix in the
reference: its DC deck found no operating point with KLU for A=B=1 CI=0 with the outputs held
(gmin and source stepping failed); it now falls back to ngspice's own sparse solver there.
Where multi-stage cells drive large loads, the internal energy is a hundredth of C VDD^2 and the
cell's first stage switches in a few picoseconds just after the input's edge: BUFx8_R at
TT_700mV_25C (5 ps, 368.6 fF) rise energy converged at 1.584 fJ with a 1 ps cap, came out 1.797
fJ at an 8 ps cap and 1.425 fJ at 56 ps. Both deck families now put PWL corners on the held
input after its edge, doubling their gaps up to the run's cap (`pwl.settle`, and the
reference's own `stimulus.held`), so ngspice resolves those stages at any cap: 1.594 fJ at 8 ps.

Planted faults (`tests/test_reference.py`): a factor of 2, a rise/fall swap, a sense flip and
min written for max, each on every entry type it applies to (34 faults), edited into a copy
of a characterised per-cell library; each must fail on the entry it was planted in, by value,
and nowhere else that did not fail on the pristine file. `tests/cases/faults.json`'s six
(issue 3) go through the same reference (`tests/test_faults.py`). A planted Liberty copy says
in its first lines that it is a deliberate test bug and is named `<library>__planted`. The
netlist and model faults (4: NAND3xp33_R's MM2 at double length; 5: BUFx8_R's transistors named
with the SLVT models) are no switch in the product: each is a unified diff under
`tests/patches/`, whose first lines say it is a deliberate test bug and what it changes,
applied by `tests/kitcopy.py` to a copy of the kit's netlist (the other kit files linked, the
kit left as it is; a hunk that does not match the kit's file is refused), and the
characteriser is pointed at the copy through `$PDK_ROOT`, as a user points it at any kit; the
reference runs on the pristine kit. Measured on the branch of issue 29 by calling the test
function `test_fault_is_caught_on_its_arc_and_table` for faults 4 and 5 directly (they do not
use the sample) under `taskset -c 6`: both caught as the test asserts (fault 4 on cell_fall of
A, B and C->Y; fault 5 on cell_rise and cell_fall), 56 s and 93 s of wall time. Cost: the CI sample's three
libraries (19 cells) take about 1000 s of ngspice CPU through the reference; the tests print
what the run spent (`independent reference` in the summary). Since the sample is merged through
`lowvolt merge` (issue 26), that cost is paid once, by the merge, with the tests' points, seed
and folder: measured with `pytest tests/test_sample.py tests/test_spec.py tests/test_views.py
tests/test_corners.py tests/test_faults.py` on two cores after the sample's merges
(LOWVOLT_SAMPLE_DIR, LOWVOLT_REF_DIR kept), the tests' 9 validations spent 20.3 s of ngspice
CPU (the faults' own characterised cells), the merged and pristine per-cell files none.

## A written library holds only what passed

`lowvolt merge OUT LIB...` (and `make`) merges only the cells whose per-cell Liberty, as it
lies on disk, passes every check of `lowvolt validate` at its corner (`lowvolt/verdict.py`):

- Each file's verdict is kept under the validation build (`--build`, default
  `build/validate`; `make` passes `$(BUILD)/validate`) as `verdicts/<SHA-256 of the file>-<settings>.json`,
  the settings being the off-grid points and seed, the netlist, the validator's code
  (its fingerprint, `lowvolt/figures.py`) and `lowvolt/spec.toml`. A file with a verdict for its
  bytes and these settings is not validated again; a file changed after its verdict is (a
  verdict file that cannot be read is no verdict). The reference's ngspice runs are cached in
  the same folder as `lowvolt validate`'s, so a merge and a later validation of the merged
  library share them.
- What misses is left out, decided in this order: an entry type of the groups a cell can do
  without (`internal_power`: rise_power, fall_power; `leakage_power`: leakage_power,
  cell_leakage_power) that misses in more than half of the cells is left out of every cell;
  then every cell that still misses a check (timing, capacitance, function, limits, header,
  driver waveform, or the groups that stayed) is left out. A check of the file's library
  (header, driver waveform) counts against its cells. Timing, pin capacitance and the driver
  waveform are never dropped from a cell: without them it is no model of what was measured.
- What was left out is named, each with its worst check (the one using most of its bound:
  entry, arc, point, Liberty value, reference value, error, bound), in the merged library's
  header (a block comment after its `comment`), in `<OUT stem>.left_out.md` beside it, and on
  standard output (so `make` prints it). When no cell passes, the library is not written,
  the report is, and the command ends with status 1.
- Bad input (a missing file, a Liberty that does not parse, files of different corners,
  flavours, headers or netlists, a cell twice) is refused before any ngspice run, with a message
  naming it, status 2 or 3, and nothing written.

Measured on the CI sample (characterised into `$BUILD/sample` by the commands of
`tests/conftest.py`, merged by `lowvolt merge $BUILD/sample/lib/lowvolt_asap7_<VT>_<corner>.lib
$BUILD/sample/lib/<corner>/*_ASAP7_75t_<F>.lib --build $BUILD/ref --points 2 --seed 1 --jobs 2`
under `taskset -c 0,1`), each file validated cold: R at TT_700mV_25C, 9 files, 570.7 s of
reference ngspice CPU, merged 5 of 9 cells (AOI22xp5, FAx1, MAJIxp5, NOR2xp33 left out on
fall_capacitance, internal_power left out of every cell: it misses in 6 of 9); SL at
TT_700mV_25C, 4 files, 53.4 s, nothing passed (every cell misses on the driver waveform, so no
SLVT library is written); R at TT_150mV_25C, 6 files, 453.8 s, merged 4 of 6 (FAx1 and
NAND3xp33 left out on internal power). Run again, every verdict is found: 0.0 s. The tests'
validation of the merged libraries afterwards (`check_library`, as `tests/test_reference.py`
calls it, same folder) spent 0.0 s of ngspice CPU on each (745 and 707 checks): the merge's
runs. `make` on a fresh clone of this branch (`git clone`, `make setup`, `taskset -c 0,1
make JOBS=2`): 31 s, INVx2 merged, NAND3xp33 left out (rise_power A->Y at 5 ps, 23.04 fF,
-14.09 % against a bound of 5 %). Each entry of the unmet list's `left_out` above comes from
these runs.

`tests/test_merge.py`: the choice on check records (one cell just past its bound above and
below among passing ones, just inside, the worst check in both orders, an entry type missing
in 2 of 3 cells against 1 of 3 and 1 of 2, a library-level miss, a check that cannot be
computed); the command on copies of three sample cells that pass (INVx2, NAND2xp5, BUFx8 R at
TT_700mV_25C) with NAND2xp5's cell_leakage_power planted at the reference's value plus and
minus 1.01 and 0.99 of its bound (left out and named; merged); one file changed after its
verdict (validated again, left out), then restored (its verdict found, merged); half a file,
and a file of another corner (refused, nothing written, no verdict folder); and the sample's
left-out models equal to the unmet list's `left_out`.

## The spine: a block through ORFS on our libraries (`lowvolt flow`)

`lowvolt flow` takes a design (default `tests/cases/adder_cmp.v`) through OpenROAD-flow-scripts
(`$FLOW_HOME`, platform asap7) on our merged Liberty alone, one run per corner, in a run folder
that must lie outside the repository (nothing of ORFS is copied; the platform is read where it
lies). For each corner it writes (`templates/flow/`):

- `config.mk`: `export CORNER = LV` with `LV_NLDM_LIB_FILES`, `LV_VOLTAGE`, `LV_TEMPERATURE`
  (the platform's config.mk appends `$(CORNER)_$(LIB_MODEL)_LIB_FILES` to `LIB_FILES` and takes
  `VOLTAGE` and `TEMPERATURE` from the same corner, so only our library is read; setting
  `LIB_FILES` would add the shipped files and ABC asserts on the duplicate cells);
  `DONT_USE_CELLS` set (with `override`, since the platform assigns it with `=`) to the logic
  cells of the platform's LEF that our library lacks (the platform's `*xp*` would drop most of
  ours); the buffer (ABC driver, minimum and hold buffer) the platform's BUFx2 where our library
  has it, else our weakest buffer; the platform's adder map where our library has FAx1 and
  HAxp5, else disabled; TIEHIx1 / TIELOx1 where ours has them, else the tie-fanout repair
  skipped; `SET_RC_TCL` and `RCX_RULES` the platform's own, named so that the spec can hold them.
  Each replacement or disabled use is written in the file's comments.
- `constraint.sdc`: a virtual clock whose period is `period_fo4` (50) FO4 delays of our library
  rounded up to three significant digits (FO4: INVx2 driving four INVx2 inputs, its input edge
  made by an identical stage, the mean of rise and fall, timed by OpenSTA on our Liberty:
  `tcl/fo4.tcl`); input and output delays `io_delay_share` (0.2) of the period; inputs driven
  by the flow's buffer of our library; each output loaded with four INVx2 inputs.

It refuses libraries of mixed supply, temperature or process, naming each file (a shipped 0.7 V
library beside ours too: OpenROAD and OpenSTA would read both without a word), before writing
anything. `spec.toml [flow]` holds the rule's values per corner and the RC corner (the
platform's `setRC.tcl` per-layer R and C, via R, wire RC, and the OpenRCX rules' digest);
`tests/test_flow.py` reads the written config and SDC with its own expressions and holds them,
and the platform's files, to the spec (one value changed on either side fails).

Each step runs as its ORFS make target and fails the run with its name (synthesis, floorplan,
place, CTS, route, finish, DRC) on a non-zero exit, a missing result file or a report without
its section; after synthesis every cell of the netlist must be one of our library's. Sign-off
(`tcl/signoff.tcl`, `signoff.py`): OpenSTA on `6_final.v` with our Liberty, `6_final.sdc` and
the flow's RCX SPEF, one report per question, each judged from its text: no line starting
`Warning`; every setup and hold path's slack >= 0 (recomputed from its arrival and required
times, and as printed: a report whose two disagree, or a path without its slack line, cannot be
judged and fails); report_worst_slack equal to the least path slack; max_transition and
max_capacitance of our Liberty (the worst pin, and no violator listed); every loaded net
annotated by the SPEF (`report_parasitic_annotation`); every cell pin's slew and load against
its cell's grid in our Liberty (OpenSTA extrapolates silently: reported by pin); the SDF
OpenSTA writes read back onto the netlist with every cell arc annotated; KLayout's DRC through
the flow's `drc` target counted by rule against a baseline run of the same block on the shipped
libraries (a rule above its baseline count fails); and the critical path against ngspice
(`critpath.py`): the worst setup path from its first cell's input pin to the endpoint in one
deck, its cells from the kit's extracted netlists, each net as the SPEF has it (coupling
capacitors grounded), the nets' other loads as their pin capacitance, side inputs held in the
first state that switches each cell the way OpenSTA's path does, the input our library's driver
waveform at OpenSTA's slew there; held to the path gate (10 %). Our Liberty states no
max_fanout, so the fanout check has no limit; the flow's `make lvs` fails as installed; both
stand on the unmet list. Figures: reports/flow.md.

## CI

`.ci/run` installs what the tests use (the Python environment from PyPI through `make setup`;
a missing ngspice, Yosys or Icarus from Debian; it names what it cannot install), runs
`make test`, prints the unmet list with its count of rows, and prints its own wall time. It
passes with an empty HOME, CI=true and no standard input:
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run < /dev/null`. Every ngspice run has its
own run folder and one thread (`set num_threads=1` in its .spiceinit); no run has a wall-clock
limit (ngspice ends each run by its own counts: Newton iterations, and "timestep too small"). The tests
characterise a fixed sample afresh into a temporary folder (no cache is committed or reused;
`tests/conftest.py`, `SAMPLE`): nine cells in R at TT_700mV_25C (INVx2, BUFx8, NAND2xp5,
NOR2xp33, NAND3xp33, AOI22xp5, XNOR2xp5, MAJIxp5, FAx1), four in SL at TT_700mV_25C, and six in R
at TT_150mV_25C (INVx2, BUFx8, NAND2xp5, NAND3xp33, XNOR2xp5, FAx1; its slew grid calibrated on
all ten cells). Each flavour x corner is merged by `lowvolt merge`, which validates every
per-cell file against the independent reference with the tests' points, seed and reference
cache (`refbuild`, `REF_POINTS`, `REF_SEED` in `tests/conftest.py`) and leaves out what misses;
the tests' own validations of the sample (the merged libraries, the faults' pristine per-cell
files) then ask for the same ngspice runs and are served from that cache, so CI pays for the
reference once. On it: the merged and per-cell Liberty, Verilog models and SDF are read by
OpenSTA with no `Warning`/`Error` line and by Yosys, which maps `tests/cases/adder_cmp.v`; the
median error against the shipped tables (<= 10 %, extracted); every entry type of the merged
libraries against the independent reference (`tests/test_reference.py`, one test per
corner x entry type: timing on and off grid <= 5 %, power, leakage, capacitance, limits, header,
driver waveform; an accuracy test, which no unmet entry may excuse: what misses is left out of
the merged library and stands on the unmet list by name, `tests/test_merge.py`); the
4-cell path against ngspice (<= 10 %) and in Icarus against OpenSTA; the device fit played
back against an ngspice inverter; power against a direct run; the datasheet against the
Liberty it reads; the six planted faults of issue 3 and 34 more (x2, rise/fall swap, sense
flip, min for max on every entry type), each caught by value on its entry.

The spine (`tests/test_flow.py`, issue 28) then takes `tests/cases/adder_cmp.v` through ORFS on
the sample's R libraries at TT_700mV_25C and TT_150mV_25C, one baseline run on the shipped
libraries, sign-off and the critical path against ngspice, and judges copies of the run's
outputs with one thing wrong (a SPEF without one net, a report without its slack line, one path
or pin 1 % past its limit while the rest pass, garbled lines); it prints its wall time per
corner at the end of the run. Measured on one core (`taskset -c 7`, the sample served from its
cache): 145 s for TT_700mV_25C with the baseline run, 66 s for TT_150mV_25C, the other tests of
the file 2 s; `lowvolt flow` on both corners from a fresh folder 239 s (the baseline run 92 s of it; reports/flow.md).
Not measured on two cores: the measuring session had one core (core 7). The spine runs ORFS
with NUM_CORES=1.

Measured: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run < /dev/null` on a clean clone
of commit 925bb93 (issues 18, 27 and 29 merged, before the spine), another CI run on two other
cores beside it: 707 passed, 5 xfailed (each through its unmet entry), CI wall time 2895 s
(48 min), of which the sample fixture (characterisation and the merges' validation) 2560 s.
With issue 18's sized windows the library's own cost fell by 6 % (TT_700mV_25C) and 13.5 %
(TT_150mV_25C, reports/cost.md); the fixture's time did not fall with it here (2417 s before,
on a13dc2b, on a machine otherwise less loaded), and the runs are not comparable enough to say more.

Before: the same command on a clean clone
of commit a13dc2b (issues 14, 25, 26 and the driver chain), another CI run on two other cores
for its first 25 minutes: 549 passed, 5 xfailed (each through its unmet entry), CI wall time
2487 s (41 min); the sample fixture (characterisation and the merges' validation) 2417 s of the
2632 s of tests in the run before it (the same tests on commit f92e20f, two failing on the
stale reports/validate.md, since re-run): CI wall time 2676 s.

Before that: the same command on a clean clone
of commit b4d43f8 (the unmet list, one thread per ngspice run), the other six cores busy with
helpers' runs: 193 passed, CI wall time 1803 s (30 min), of which the sample's
characterisation 1472 s; the same command on the commit before (09256f0, two OpenMP threads per
ngspice run, the machine more heavily loaded) took 2444 s, its sample 2026 s.

Earlier: `taskset -c 0,1 bash .ci/run` on a clean clone of commit 222079a (the driver
waveform), the machine's other six cores busy with the corner run: 129 passed, CI wall time
2540 s (42 min). `make test` prints the 20 slowest tests: the sample's characterisation is
2119 s of it, the two pristine-sample validations 80 s and 75 s, fault 5 (a BUFx8
characterisation) 50 s. Before the driver waveform (commit 43c2df4, linear ramps) the same
command took 2572 s with the machine otherwise idle and 3186 s beside a six-core corner run.
The independent reference (issue 13) replaces the two pristine-sample validations: on the
sample it spends 514 s (TT_700mV_25C, R and SL, 13 cells) and 453 s (TT_150mV_25C, 6 cells) of
ngspice CPU, and 1115 s over the whole run with the faults (48 validations, the planted ones
served from its cache), measured with `pytest tests/test_reference.py tests/test_faults.py`
on three cores (401 s of wall time for the two sample validations): about 9 min of wall time
on two cores where the old validations took 2.6 min.

## Measured (reports/nominal_vs_shipped.md)

All ten cells x R/L/SL at TT_700mV_25C, FF_770mV_0C and SS_630mV_100C, extracted netlists
(libraries under $BUILD_FULL from `make merge CELLS=<all ten> FLAVOURS=F CORNERS=C
BUILD=$BUILD_FULL`, one flavour x corner at a time), compared by `lowvolt compare --corner
TT_700mV_25C,FF_770mV_0C,SS_630mV_100C --flavours R,L,SL --lib-dir pex=$BUILD_FULL/lib
--out reports`: 13 524 values per flavour x corner. Median |error| of the four timing tables
together: TT R 2.68 %, L 2.17 %, SL 2.05 %; FF 1.98 / 1.67 / 1.67 %; SS 3.78 / 3.00 / 2.76 %
(bound 10 %, goal 5 %, met everywhere). The relative worst (up to 15 669 %) are all where the
shipped delay is within a few ps of zero (SL AOI22xp5 B1->Y cell_fall at 320 ps, 0.72 fF: ours
4.0 ps, shipped 0.03 ps); the worst absolute difference is FAx1 B->SN cell_fall at SS R, 5 ps /
46.08 fF, +108.7 ps (+7.7 %). cell_fall's median error grows with the input slew (3.9 % at 5 ps
to 8.5 % at 320 ps) while cell_rise stays near 2 %. Pin capacitance is 10-17 % below the
shipped values (median per flavour x corner). Power (bound not set, reported): leakage_power median
23-41 % below the shipped (ours lower everywhere); energy per output cycle (rise + fall power)
4.3-8.3 % at FF, 4.8-10.9 % at TT, 6.6 % (R), 15.5 % (L) and 36.6 % (SL) at SS, the SS SL gap
not explained. The report of commit 2d1fede (8 cells, plain and extracted) had 5.4-7.1 % with
the plain (.cdl) netlists, which run 4.5-6.8 % fast without wiring parasitics; the plain
netlists were not re-run for the ten cells.

## Layout

- `lowvolt/`: the package; `lowvolt/templates/`: SPICE and Liberty templates.
- `tests/`: pytest; `tests/cases/`: inputs this project wrote; `tests/fixtures/`: inputs taken from elsewhere.
- `bench/`: benchmarks that print figures (`make bench`).
- `reports/`: short committed reports; `samples/`: small committed Liberty samples
  (NAND3xp33, R and SL, at TT_700mV_25C and TT_150mV_25C, with their power groups).
- `build/` (ignored): caches, runs, failed decks, bulk Liberty.
