# Where CI's time goes

The run: a clean clone of c8e165d, `.ci/run` with an empty HOME on 2 cores (`taskset -c 2,3`) of
an 8-core host, 2026-12-17, while a second CI of the same commit ran on two other cores (the
memory and disk were shared: a quiet host is faster). The tools ran through the stand-ins of
flow/time_tools.sh (PATH and PYTHON_EXE pointed at them, FLB_TOOL_LOG at their log), the make
steps' seconds came from flow/step.sh, and the tables below are `bash flow/time_report.sh` of
that run's test times, steps and tool log (`make time-report` makes the same tables of the last
run of the tests). The second CI, uninstrumented: 21 passed, 60 min 45 s in all.

CI runs no `make all` of its own: the first tests build what they check (test_block makes the
cells, views and the block; test_resim and test_lib_verify simulate; test_reports the studies),
so a test's seconds include the building it is the first to need. Nested runs count twice in
the tool table: run_drc.py (pyexe) starts the klayout processes listed beside it.

## Tests

| test | seconds |
|---|---|
| test_block | 827 |
| test_resim | 531 |
| test_boost | 105 |
| test_lvs | 52 |
| test_drc | 366 |
| test_extract_sim | 66 |
| test_lib_verify | 590 |
| test_corner_temp | 144 |
| test_inputs | 46 |
| test_lef | 12 |
| test_lib_compare | 20 |
| test_lib_content | 1 |
| test_lib_sta | 1 |
| test_mission | 19 |
| test_nokit | 1 |
| test_pins | 9 |
| test_reports | 193 |
| test_spec | 24 |
| test_verilog | 2 |
| test_xor | 7 |
| test_flow | 631 |
| all | 3647 |

## Make steps (all runs of make, the tests' own included), by kind

| step | count | mean (s) | total (s) |
|---|---|---|---|
| characterise CELL at CORNER | 28 | 41.7 | 1167 |
| verify: measure CELL at CORNER | 20 | 53.4 | 1068 |
| DRC of CELL (between taps / tap-free / beside kit cells / against the cells before it) | 21 | 35.9 | 754 |
| study: first look at the rivals | 2 | 107.4 | 215 |
| DRC of CELL alone | 17 | 9.8 | 166 |
| XOR CELL against the kit | 18 | 7.0 | 126 |
| study: CELL design (boost capacitors, forward bias, T1/T2 states) | 1 | 108.2 | 108 |
| line bench CELL at CORNER | 24 | 3.6 | 86 |
| LEF of every cell | 3 | 5.9 | 18 |
| study: first retention look (bootstrapped cells holding each state) | 1 | 13.1 | 13 |
| layout CELL | 18 | 0.6 | 10 |
| DRC array of CELL | 18 | 0.4 | 7 |
| LVS CELL | 18 | 0.3 | 6 |
| study: the reading of the conventional driver (gates of MN4 and MP4) | 1 | 5.6 | 6 |
| extraction CELL | 14 | 0.4 | 5 |
| pin access points (flboost.lef) | 3 | 1.5 | 4 |
| LEF pins against the layout (flboost.lef) | 3 | 0.2 | 1 |
| tie bench CELL at CORNER | 4 | 0.1 | 0 |
| Liberty flboost_slow_0p54V_m40C.lib | 3 | 0.0 | 0 |
| Liberty flboost_typ_0p60V_27C.lib | 3 | 0.0 | 0 |

## Tool runs, by test

| test | tool | runs | mean (s) | total (s) |
|---|---|---|---|---|
| test_block | ngspice | 64 | 16.64 | 1065 |
| test_lib_verify | ngspice | 120 | 8.85 | 1063 |
| test_resim | ngspice | 20 | 45.16 | 903 |
| test_drc | pyexe:run_drc.py | 42 | 16.90 | 710 |
| test_drc | klayout | 126 | 5.57 | 702 |
| test_flow | klayout | 141 | 4.88 | 688 |
| test_flow | pyexe:run_drc.py | 13 | 39.19 | 510 |
| test_reports | ngspice | 111 | 2.98 | 331 |
| test_block | klayout | 78 | 4.20 | 328 |
| test_flow | ngspice | 42 | 4.92 | 206 |
| test_block | pyexe:run_drc.py | 2 | 83.25 | 166 |
| test_corner_temp | ngspice | 33 | 4.18 | 138 |
| test_boost | ngspice | 40 | 3.37 | 135 |
| test_block | magic | 44 | 2.77 | 122 |
| test_reports | pyexe:xor_kit.py | 15 | 7.83 | 118 |
| test_flow | magic | 40 | 2.12 | 85 |
| test_inputs | klayout | 41 | 1.81 | 74 |
| test_extract_sim | ngspice | 22 | 2.78 | 61 |
| test_lvs | magic | 185 | 0.25 | 47 |
| test_inputs | pyexe:run_drc.py | 2 | 19.65 | 39 |
| test_lef | pyexe:lef_vs_layout.py | 119 | 0.23 | 27 |
| test_flow | pyexe:xor_kit.py | 3 | 2.70 | 8 |
| test_pins | pyexe:pin_access.py | 16 | 0.47 | 8 |
| test_drc | pyexe:make_arrays.py | 42 | 0.18 | 8 |
| test_xor | pyexe:xor_kit.py | 6 | 0.95 | 6 |
| test_flow | openroad | 1 | 5.20 | 5 |

## What the time is

- ngspice: 3.9 ks of tool time (the run took 3.6 ks on two cores; KLayout 1.8 ks, all else
  under 0.5 ks): characterisation (28 runs of
  42 s, 8 of them test_flow's new and widened drivers), the Liberty verification (20 cells x
  corners, 53 s each), the re-simulation of the delay tables (20 runs, 45 s each), the line
  benches of the studies (test_reports, 111 runs of 3 s) and the corner-temperature benches.
- KLayout DRC: 0.7 ks in test_drc (the arrays of every cell against the cells before it, and
  each cell alone), 0.5 ks in test_flow (the arrays of the new and the widened driver, and the
  killed runs), 0.2 ks for the block.
- The block's place and route, Magic's extractions and netgen: under 0.2 ks together.

## Levers tried

- Keeping only the vectors the characterisation measures (`save` of the input, output and the
  two supply currents, every node still solved): fl_bufrc_ee_4 at typ took 31.1 s against 31.3 s
  as set, with a byte-identical raw file: no gain, not taken.
- The Liberty verification's leakage seeds: fl_bufrc_ee_4 at the slow corner took 65 s
  (`bash verify/measure.sh fl_bufrc_ee_4 slow OUT`, one core), 52 s with VERIFY_LEAKHOLD at 1e2
  instead of 1e4 (a copy of verify/): the hold is a fifth of the run; not taken, it sets the
  leakage figures.
- KLayout's run mode on the largest DRC array (single_fl_bufrc_plain_4.gds, the kit's
  run_drc.py --no_density, one core each): deep (the kit's default) 80 s, flat 67 s, both 0
  items; not taken until every DRC case of the tests is shown caught in flat mode too.
- Not tried yet: test_flow's cases on a table of fewer cells (its DRC arrays and block hold
  every cell). Until a lever is taken and measured the time stays as above: over the 35
  minutes asked (GAPS.md).
