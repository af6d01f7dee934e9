# Where CI's time goes

## The runs

Each CI run is a clean clone of the commit, `env -i HOME=$(mktemp -d) PATH=$PATH CI=true
taskset -c CORES bash .ci/run`, on an 8-core host of this project's kind; "quiet" means nothing
else ran on the host.

| run | commit | cores | date | what ran beside it | result |
|---|---|---|---|---|---|
| A (instrumented) | c8e165d | 2,3 | 2026-12-17 | a second CI of c8e165d on two other cores | tool stand-ins (flow/time_tools.sh) in PATH: the tool table below; its uninstrumented twin: 21 passed, 60 min 45 s |
| B (before) | f2e314b | 0,1 | 2026-12-17 | nothing | 21 passed, 4191 s (69 min 51 s) |
| C (after, with a neighbour) | 7091091 | 0,1 | 2026-12-18 | `make all -j2` of 7091091 on cores 2,3 for its first 25 minutes, then the CI of 8cdc685 there for its last 46 | 21 passed, 4362 s (72 min 42 s) |
| D (after) | a774a60 | 0,1 | 2026-12-18 | nothing | 21 passed, 3992 s (66 min 32 s) |

Runs B and D ran at the same host speed: their characterisation runs took 50.8 and 50.4 s on
average, their Liberty verifications 63.2 and 59.6 s. Run A's host was faster (41.7 s a
characterisation): the same work took 20-30 % longer on the host of B, C and D, so only B and D
are compared below. Run C shows what a neighbour costs: its DRC of a cell alone took 18.8 s
against 12.6 s in D.

`make all` from a clean clone (`env -i HOME=... PATH=$PATH PDK_ROOT=... PYTHON_EXE=...
FLOW_HOME=... make all -j$(nproc)`):

| commit | cores | what ran beside it | seconds |
|---|---|---|---|
| 8cdc685 (before) | 8 | nothing | 474 (7 min 54 s) |
| a774a60 (after) | 8 | nothing | 451 (7 min 31 s) |
| 7091091 | 2 (2,3) | run C on cores 0,1 | 1481 (24 min 41 s) |

## Tests, before (B) and after (D)

Seconds of each test (tests/run, build/tests/times.tsv); the budgets are tests/GATES.md's.

| test | B f2e314b | D a774a60 | change | budget |
|---|---|---|---|---|
| test_block | 1025 | 889 | -136 | 480 |
| test_resim | 639 | 564 | -75 | 305 |
| test_boost | 106 | 117 | +11 | 60 |
| test_lvs | 60 | 43 | -17 | 30 |
| test_drc | 551 | 586 | +35 | 210 |
| test_extract_sim | 95 | 116 | +21 | 40 |
| test_lib_verify | 677 | 635 | -42 | 340 |
| test_corner_temp | 146 | 64 | -82 | 85 |
| test_inputs | 47 | 85 | +38 | 30 |
| test_lef | 12 | 21 | +9 | 10 |
| test_lib_compare | 17 | 36 | +19 | 15 |
| test_lib_content | 2 | 8 | +6 | 10 |
| test_lib_sta | 0 | 0 | +0 | 10 |
| test_mission | 17 | 42 | +25 | 10 |
| test_nokit | 1 | 2 | +1 | 10 |
| test_pins | 6 | 10 | +4 | 10 |
| test_reports | 167 | 199 | +32 | 115 |
| test_spec | 22 | 17 | -5 | 15 |
| test_verilog | 3 | 2 | -1 | 10 |
| test_xor | 8 | 6 | -2 | 10 |
| test_flow | 572 | 536 | -36 | 365 |
| all | 4173 | 3978 | -195 | 2100 |

The small tests (test_inputs, test_mission, test_lib_compare) took 15-25 s longer in D with no
change of theirs: the host's own scatter over an hour is of that size, so a change under a
minute in one test is not a measured gain or loss.

## Make steps of run D, by kind

Every run of make in the tests (test_flow's copy included), from flow/step.sh's times
(`make time-report` makes these tables of the last test run). The tests' own runs outside make
(the re-simulation of the delay tables, the damaged copies' DRC, LVS and benches) are not steps.

| step | count | mean (s) | total (s) |
|---|---|---|---|
| characterise CELL at CORNER | 28 | 50.4 | 1412 |
| verify: measure CELL at CORNER | 20 | 59.6 | 1192 |
| DRC of CELL (between taps / tap-free / beside kit cells / against the cells before it) | 21 | 47.0 | 986 |
| DRC of CELL alone | 17 | 12.6 | 214 |
| study: first look at the rivals | 2 | 91.5 | 183 |
| XOR CELL against the kit | 18 | 8.6 | 154 |
| line bench CELL at CORNER | 24 | 5.7 | 137 |
| study: CELL design (boost capacitors, forward bias, T1/T2 states) | 1 | 117.5 | 118 |
| study: first retention look (bootstrapped cells holding each state) | 1 | 14.1 | 14 |
| LEF of every cell | 3 | 4.6 | 14 |
| layout CELL | 18 | 0.5 | 9 |
| DRC array of CELL | 18 | 0.4 | 8 |
| study: the reading of the conventional driver (gates of MN4 and MP4) | 1 | 7.0 | 7 |
| LVS CELL | 18 | 0.3 | 6 |
| pin access points (flboost.lef) | 3 | 1.9 | 6 |
| extraction CELL | 14 | 0.3 | 4 |

## Tool runs of run A, by test

Run A's tool stand-ins logged every tool run; nested runs count twice (run_drc.py, pyexe, starts
the klayout processes listed beside it). On the host of B and D each runs 20-30 % longer.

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

## What the time is, and the floor

The work is simulation and DRC, and every core is busy with it most of the run: in D the make
steps alone took 4466 s of single-thread time (characterisation 28 runs of 50 s, the Liberty
verification 20 of 60 s, the DRC arrays 21 of 47 s), 2233 s on two cores, and the tests' own
runs outside make add the re-simulation of the delay tables (20 ngspice runs of 45-60 s) and
the damaged copies (A: ngspice 3.9 ks and KLayout 1.8 ks of tool time in all). D took 3992 s.
35 minutes (2100 s) is under what the characterisation, the verification, the re-simulation
and the DRC arrays take on two cores even with no core ever idle: reaching it needs fewer
cells, corners or table points checked, or looser simulation settings than tests/GATES.md's
(each chosen by a measurement there), and neither is taken. The same holds for `make all` on
8 cores: in a774a60's run its steps took 3110 s of single-thread time (characterisation 1470 s,
DRC 1110 s with two threads each) and the block 83 s more, about 400 s on 8 cores with none
idle, against the 360 s asked; the run took 451 s, its last 80 s the block's DRC after the cell arrays (make starts the block only when
the arrays of every cell have started: it walks the checks in the order that stops a serial run
at the first failing cell).

## Levers taken

Each keeps every check, case, fault and tolerance (the list below); what each gained, from
runs B and D and from paired runs of the old and new test (8cdc685's) one after the other on
the built tree of D, cores 0 and 1, nothing beside:

| run (2 quiet cores, the built tree of D) | old (8cdc685) | new (a774a60) |
|---|---|---|
| test_corner_temp | 189 s | 83 s |
| test_boost | 101 s | 78 s |
| test_extract_sim | 98 s | 50 s |
| test_lvs | 76 s | 43 s |
| studies/first_look.sh (its report byte-identical) | 65 s | 45 s |

Made by a script run once in the CI folder of run D (each test's file at 8cdc685 taken with `git
show`, run as tests/old_<test>.sh, then the current one; `taskset -c 0,1`); 428 s against 299 s
over the five. A second pair would move each figure by the host's scatter (above).

- The longest runs first. Characterisation (the Liberty files depend on every raw file in
  order), verification and re-simulation take the largest cells first (TIMED_BY_SIZE of the
  Makefile: the most fingers in the schematic; fl_bufrc_ee_16 and fl_bufrc_conv_16 run 3-4 x as
  long as a drive-4 cell) and the slow corner first, so that make -j does not end on one long
  run with the other core idle. test_block 1025 -> 889 s, test_resim 639 -> 564 s,
  test_lib_verify 677 -> 635 s (B -> D). On 8 cores the four longest characterisation runs
  (fl_bufrc_ee_16 and fl_bufrc_conv_16 at both corners, 150-196 s each) start within the first
  10 s in a774a60's make all; at 1c0cb1f, where the order was given to an order-only target that
  make visits last, fl_bufrc_ee_16 at slow started 55 s late.
- Per-cell work inside a test side by side (tests/lib.sh par_each: each item's output printed
  whole and in order, its misses added; an item that ends without its count is a miss, which
  test_corner_temp checks on a crashing item): test_corner_temp, test_boost, test_extract_sim,
  test_lvs.
- The block's LVS beside its DRC (block/run.sh; and in test_block, the damaged block's).
- The first look's benches and the ee design study's runs as many at once as there are cores
  (they had been one at a time, and two at a time).

## Levers measured, not taken

- Keeping only the vectors the characterisation measures (`save`): fl_bufrc_ee_4 at typ 31.1 s
  against 31.3 s, the raw file byte-identical: no gain.
- The verification's leakage hold (VERIFY_LEAKHOLD 1e2 instead of 1e4): fl_bufrc_ee_4 at slow
  52 s against 65 s; it sets the leakage figures.
- The verification's step limit (a fifth of the input ramp over the whole run) replaced by the
  ramp cut in five PWL pieces, as the characterisation does: fl_bufrc_ee_4 at typ 23.6 s against
  37.5 s, but its rise_power at 0.05 ns / 1.44 pF moved by 1.3 % and fl_inv_1 at slow ended
  unsettled (the 0.01 % settling test sees the trapezoidal ringing of a 1 fF output without the
  limit; README says so): it would check less.
- ngspice's matrix solver: this item said KLU was ngspice 45's default; it is not. Every bench
  log of the project says "Using SPARSE 1.3 as Direct Linear Solver" (the kit's .spiceinit
  leaves `option klu` commented out). Measured again below ("The solver").
- One DRC thread instead of two per run: two runs of the fl_bufrc_plain_16 array at once on two
  cores took 90.5 s against 86.5 s.
- KLayout's flat mode instead of the kit's deep mode: the largest array 67 s against 80 s, both
  0 items; not taken: the kit's DRC is run as the kit sets it up, --no_density only.
- Cutting the characterisation runs into parts by slew: on two cores the same work plus a
  process start per part; on eight it would shorten the longest run, but the DRC arrays and the
  block, not the characterisation, end the run of a774a60.
- test_flow's cases on a smaller cell table: its make all runs the studies and the block, which
  hold every rival; a smaller table would re-run both at its start.

## Checks before and after

`bash flow/check_list.sh --compare BEFORE AFTER` on the test logs of the CI run of 8cdc685 (this
work's parent; 8 cores, 2026-12-17) and of run D: every verdict line (ok, caught, listed, MISS,
FAIL) with its numbers written as #, per test.

| test | checks before | after | only before | only after |
|---|---|---|---|---|
| test_block | 109 | 109 | 0 | 0 |
| test_boost | 80 | 80 | 0 | 0 |
| test_corner_temp | 52 | 53 | 0 | 1 |
| test_drc | 49 | 49 | 0 | 0 |
| test_extract_sim | 248 | 248 | 0 | 0 |
| test_flow | 29 | 29 | 0 | 0 |
| test_inputs | 30 | 30 | 0 | 0 |
| test_lef | 118 | 118 | 0 | 0 |
| test_lib_compare | 25 | 25 | 0 | 0 |
| test_lib_content | 49 | 50 | 5 | 6 |
| test_lib_sta | 3 | 3 | 0 | 0 |
| test_lib_verify | 373 | 373 | 0 | 0 |
| test_lvs | 130 | 130 | 0 | 0 |
| test_mission | 33 | 33 | 0 | 0 |
| test_nokit | 37 | 37 | 0 | 0 |
| test_pins | 17 | 17 | 0 | 0 |
| test_reports | 132 | 132 | 0 | 0 |
| test_resim | 102 | 102 | 0 | 0 |
| test_spec | 88 | 88 | 0 | 0 |
| test_verilog | 69 | 69 | 0 | 0 |
| test_xor | 14 | 14 | 0 | 0 |

Only in 8cdc685's run: test_lib_content's five "ok: the copy make_lib_... is caught" lines,
which now say "caught for its bug". Only in D: those five lines, test_lib_content's check that
the rise copy's misses are not the fall copy's, and test_corner_temp's check that par_each
counts a crashing item as a miss. (In 8cdc685's run two of the make_lib copies were caught by
the misses of other copies: every copy's compiled Python went to char/__pycache__, linked into
each copy's folder, and copies of one size made in one second ran each other's code.
tests/cases/lib/patched_copy.sh no longer links it, and test_lib_content holds each copy to a
miss of its own bug.)

## Combined DRC runs, the re-simulation's point set, the solver

Levers taken since run D (each keeps every check; the lists below say what changed):
- **The kit DRC on combined layouts.** The deck has a fixed cost of about 10 s a run. The cell
  arrays are checked in eight groups of consecutive rows of cells/CELLS (DRC_GROUPS,
  signoff/drc/drc.mk), every cell alone in one run, and test_drc's twelve damaged copies in one:
  signoff/drc/run_group.sh puts a group's layouts in one (combine.py: each part a copy of its
  own hierarchy, 50 um apart), runs the deck once, and splits the report back per part
  (split.py: an item belongs to the part whose cell it names, an item of the combined top to
  the part whose box holds it, moved into the part's own coordinates; an item outside every box,
  or naming no part's cell, stops the split). Each array keeps its own count, report, verdict
  and make step (part_count.sh), so a failure still names its cell and log (test_flow: "FAILED:
  DRC of fl_bufrc_bad_4 (...); read build/drc/single_fl_bufrc_bad_4.log"). What a one-cell
  change costs: an array holds its cell and every cell before it, so a change to row k re-runs
  the arrays of rows k to the end; before, each in a run of its own, after, in the runs of their
  groups: a change to the last driver re-runs one array in one run as before (it is a group of
  its own); a change to fl_inv_1 re-ran ten arrays in ten runs (their own runs in this session's
  first `make all -j8`: 411 s of single-thread time, the host shared with the helpers' runs) and
  now re-runs them in six. Measured in this session on a shared host (no quiet pair was run):
  every cell alone in one run 71 s against 15 runs of 13-27 s (270 s in all), test_drc 40 s
  against 97 s on 8 cores (both with `make drc` already made).
- **The re-simulation on a stated point set.** char/resim.sh simulates RESIM_POINTS of each
  delay table (char/char.env: the four corners, the centre, and every point test_resim's cases
  move: 7 of 49); `make resim-full` re-simulates every point and is run when the
  characterisation changes: reports/resim_full.md (`make resim-full` on 22a0e42's tables, every
  timed cell at both corners: 0 misses, the greatest deviation 0.63 %, fl_inv_1 at slow, 0.5 ns,
  1 fF; the tables regenerated since, in b5c0aa3 for the rounding below, were not re-simulated
  in full). test_resim 147 s against 393 s on 8 cores in this session (both runs of tests/run on
  the same tree; the first with the helpers' runs beside it).

**The solver.** ngspice 45 runs SPARSE 1.3 in every bench here (every ngspice.out: "Using SPARSE
1.3 as Direct Linear Solver"): ngspice takes KLU only for a deck without an `.options` line, and
every deck of the project has one. KLU was measured on every bench (below, "KLU on every
bench") and is not taken.

**Extraction's last digit.** A clean clone's `make all -j8` (5a11ce5) wrote one figure of
reports/kit_alternatives.md 1 off in its last digit (15.109 against 15.108 ns): Magic had
written one of fl_bufrc_ee_16's 241 capacitors 1 off in its sixth digit. The canonical netlist
now writes every R and C to 4 significant digits (signoff/extract/canonical_netlist.sh;
test_extract_sim holds it); the views and reports were regenerated once for it (b5c0aa3).

**Runs E and F (2026-12-18).**

| run | commit | cores | what ran beside it | result |
|---|---|---|---|---|
| E (2 cores) | b5c0aa3 | 0,1 | nothing for its first 40 min; then a second CI on cores 2-7 for 18 min, a `make all -j8` for 2 min and the CI of c807660 for its last 12 min | 20 passed, 2 failed, 3958 s (66 min): test_lib_verify (a capacitance damage that the regenerated file cannot show, fixed in d8c4cd0) and test_reports (the kit cells' extraction had not been redone with the rounding, fixed in c807660) |
| F (`make all -j8`, clean clone) | 5a11ce5 | 8 | nothing | 500 s (8 min 20 s) |

Run E against D (2 cores, quiet, 3992 s): test_drc 586 -> 298 s, test_resim 564 -> 182 s,
test_block 889 -> 952 s (its `make all` now holds the kit anchor and the kit-alternatives study),
test_kit_anchor 146 s (new), test_reports 199 -> 468 s, test_flow 536 -> 909 s (both in E's
last 30 minutes, with neighbours on the other cores). The 40 minutes asked on 2 cores and the
6 minutes of `make all -j8` are not reached: GAPS.md, the CI time row. In run F the last steps
were the kit anchor's characterisation of sg13g2_buf_16 (160 s from 311 s on) and the
kit-alternatives study (168 s from 311 s on): make reaches the studies only after every check's
steps have started, and the DRC groups (126-147 s each) ended at 401-444 s.

**Checks before and after.** test_drc: the twelve damaged copies judged as before, each on its
own part of one combined run, and 19 new lines (the split's and part_count.sh's cases);
test_resim: the same edge cases and damages, 7 points of each table simulated where 49 were, and
7 new lines (the point set's garbled forms, the greatest pick both ways and with no line; a
point set without a required point prints a line only when it fails); test_flow: the same
cases, the killed DRC now that of the first cell's group; test_extract_sim: 4 new lines (a
last-digit and a 4th-digit move of a value); test_lib_verify: a capacitance damage on a file
whose rise and fall capacitance are one value is said ("no damage to make"), not a miss.

## Per-bench study steps, the order of make -jN, KLU on every bench (runs G and H)

Levers taken since run E (each keeps every check, case, fault and tolerance):
- **Each study bench a make step of its own.** The kit-alternatives study's 60 benches and the
  first look's 24 are each a target (studies/kit_alternatives.mk, studies/studies.mk), rebuilt
  only when its own cells' extraction or row, or the bench's sources, change; the report step
  only tabulates them (kit_alternatives.sh and first_look.sh `--benches` list them for make).
  Before, either study re-ran every bench when cells/CELLS changed: test_flow's new and widened
  driver re-ran 677 s of study benches (run E: 542 s kit alternatives, 135 s first look), now
  34 s (`bash tests/run flow` on 8 shared cores, the study steps of its copy's
  build/step_times.tsv). Both reports byte-identical from an empty run folder (`make
  kit-alternatives` after `rm -rf build/studies/kit_alternatives`: 220 s on `make -j2`).
- **make -jN all names the longest steps first.** In a parallel run `all` lists LONG_STEPS
  (the block, the characterisation runs, the kit anchor, the DRC groups) and LONG_STUDY_STEPS
  (the study benches) before publish, and their few-second inputs (LONG_PREP: rows,
  extractions, the kit's extractions, the DRC arrays) before those, up to `.WAIT` (top
  Makefile): make defers a step whose inputs are still being made and gives the cores to the
  steps after it. In run F' below (without LONG_PREP) the cheap checks of publish (LVS, XOR,
  line benches) took every core for the first 36 s and the characterisation ran from 36 to
  355 s; in run H (with it) from 3 to 135 s, and `make all -j8` took 371 s against 460 s. A
  serial run keeps publish's order (the cheap checks first).
- **test_kit_anchor in one process.** Its 99 edge cases are made and judged in one Python
  process (tests/cases/kit_anchor/run_cases.py: the kit's Liberty and the cells as made parsed
  once; the deliberate-bug copies still real patched copies of the judge, loaded from their own
  paths); every log line and every case's copy and judge output byte for byte as before; its
  cases 62-72 s -> 6-7 s on 2 cores (`taskset -c 6,7 bash tests/run kit_anchor` after `make
  kit-anchor`). What is left of the test's time is `make kit-anchor` in a clean clone.

**KLU on every bench (measured, not taken).** Two work trees of 554ecfd side by side (`make -j3`
each), one with `option klu` added to the .spiceinit sim/spiceinit.sh writes (every bench writes
its .spiceinit there; every log then says "Using KLU"), ran `make all verify resim-full
line-step driven-input kit-pin-power`; a script compared every number of every result file
(about 200 000). Where both ran, the figures agree: the Liberty files within 0.69 % (a leakage
state of fl_bufrc_conv_8 at slow; delays within 0.05 %, transitions 0.43 %, internal power
0.26 %), the verification's measurements within 1.24 %, the line bench 0.12 %, the studies
within 1.65 % (an input capacitance of the EE design study at slow), the kit anchor 3e-6.
KLU is not taken:
- `make verify` fails under KLU: the leakage operating point of fl_bufrc_conv_4 at slow (state
  1) does not converge from its seed (gmin and source stepping fail; a transient operating
  point, which verify/measure.sh refuses, is left), twice; it converges under SPARSE.
- The verification of fl_bufrc_plain_16 takes 458 s at typ and 164 s at slow under KLU against
  38 and 47 s (one settling transient: 2.92 million Newton iterations over 88 700 time points
  against 3 700 over 830); over every ngspice step KLU took 3431 s against SPARSE's 3104 s
  (without the verification 1975 s against 2142 s: the characterisation 0.89 x).

**reports/resim_full.md** is `make resim-full` on the committed tables of f48b4f0 (0 misses,
the greatest deviation 0.46 %, fl_inv_1 at typ, cell_rise at 0.05 ns and 1 fF; 149 s on 8
cores).

**Runs G, F' and H (2026-12-18).**

| run | commit | cores | what ran beside it | result |
|---|---|---|---|---|
| G (CI, 2 cores) | f48b4f0 | 0,1 | the KLU measurement's last diagnostic ngspice runs, held to cores 2-7 (`taskset`), for its first 30 min; nothing after | 22 passed, 0 failed, 3352 s (55 min 52 s); characterisation 48.1 s a run on average (D: 50.4 s), verification 53.6 s |
| F' (`make all -j8`, clean clone, venv made first) | f48b4f0 | 8 | nothing | 460 s (7 min 40 s) |
| H (`make all -j8`, clean clone, venv made first) | caec8ba | 8 | nothing | 371 s (6 min 11 s); views/ and reports/ byte-identical to the commit |

Seconds of each test, run E (b5c0aa3) and run G (f48b4f0), 2 cores:

| test | E | G |
|---|---|---|
| test_block | 952 | 802 |
| test_boost | 78 | 87 |
| test_corner_temp | 56 | 64 |
| test_drc | 298 | 397 |
| test_extract_sim | 52 | 51 |
| test_flow | 909 | 495 |
| test_inputs | 48 | 52 |
| test_kit_anchor | 146 | 76 |
| test_lef | 12 | 13 |
| test_lib_compare | 17 | 16 |
| test_lib_content | 3 | 2 |
| test_lib_sta | 0 | 0 |
| test_lib_verify | 608 | 590 |
| test_lvs | 46 | 60 |
| test_mission | 21 | 21 |
| test_nokit | 1 | 1 |
| test_pins | 6 | 7 |
| test_reports | 468 | 380 |
| test_resim | 182 | 183 |
| test_spec | 26 | 25 |
| test_verilog | 2 | 2 |
| test_xor | 7 | 8 |
| CI in all | 3958 | 3352 |

Run G against E: test_flow 909 -> 495 s (E had neighbours in its last 30 min; the studies' benches
of the new driver alone), test_kit_anchor 146 -> 76 s, test_block 952 -> 802 s, test_reports 468
-> 380 s (E's with neighbours), test_drc 298 -> 397 s (its DRC groups took 30 % longer in G, the
KLU diagnostic beside it on the other cores; nothing of test_drc changed). 3352 s is over the 40
minutes (2400 s) asked: what is left is the work itself on two cores: in run G the make steps
alone took 4178 s of single-thread time (the characterisation 28 runs, 1156 s; the
verification 20 runs, 1073 s; the DRC groups 879 s with two threads each; the studies' benches
630 s), 2089 s on two cores with no core idle, before the tests' own runs (the re-simulation, the damaged copies'
DRC, LVS and benches, the block's). Reaching 40 minutes needs fewer cells, corners or points
checked, or simulation settings looser than tests/GATES.md's: neither is taken (GAPS.md, the CI
time row).

**Checks before and after.** `bash flow/check_list.sh --compare` on the test logs of runs E and
G: every test has the same number of verdict lines (test_block 109, test_drc 68, test_kit_anchor
110, test_lib_verify 373, ..., 1940 in all); the lines "only before" and "only after" differ
only in the run folder's name written into them (ci2 and ci2b).

Run H against the 6 minutes asked for `make all -j8`: 371 s, 11 s over. Its steps took 2373 s of
single-thread time (the DRC groups with two threads each), about 300 s on eight cores with none
idle, and the block 76 s more (its LVS beside its DRC). The block began at about 290 s, though
both Liberty files were written at 136 s: make starts a deferred step only when its walk through
`all`'s list comes back to it, after every step named later has been started. Not changed in
this run: a `.WAIT` after the characterisation would start the block at once but leave cores
idle over the characterisation's last runs; not measured.

## The block's DRC in one process, the re-simulation on 5 points, make -jN's second .WAIT (runs A, I, J, K)

Levers taken since dbd35c4 (each keeps every check, case, fault and tolerance):
- **The block's kit DRC in one process** (BLOCK_DRC_MP 1, block/block.mk). run_drc.py's
  parallel mode (`--mp=2`, as before) runs each of the deck's ~40 tables in a process of its own,
  each reading the layout again. On run A's routed block (0 items either way), `bash
  signoff/drc/run_drc.sh fl_block.gds fl_block DIR PARTS`: one process 48.9 s on one core and
  48.3 s on two; two parts 77.4 s on two cores, 67.2 s on four. The block runs it three times in
  CI (test_block's block and its Metal1-spacing damage, test_flow's block), each with its LVS
  beside it.
- **test_flow keeps the first group's DRC results aside** through its killed-DRC cases and puts
  them back after them; before, its next case (a driver failing DRC, a serial `make all`) first
  ran the whole group again: 46.8 s of single-thread DRC at 140 s into run A's test_flow.
- **The re-simulation on 5 points of each table** (RESIM_POINTS, char/char.env): the four
  corners and the centre. test_resim's two one-figure-among-many cases now move corner points
  (6:0 and 0:6, where they moved 6:3 and 4:5); every other case is as it was. In run J this
  gained nothing: `make resim` ended 54 s into test_resim's 128 s, and the edge cases after it
  (about a hundred runs of char/resim.sh against the kept simulations, each reading the Liberty
  file in Python) took the rest on one core. Since 470494e each driver's cases run side by side
  (tests/lib.sh par_each, each driver's files named after it): 55 s against 74 s for the cases
  (`taskset -c 0,1 bash tests/run resim` in run I's tree, the other six cores busy with the
  before-run below), the same verdict lines.
- **make -jN all makes the block's inputs first.** The Makefile's `all` now holds LONG_PREP, a
  `.WAIT`, LONG_FIRST (block/block.mk: the block's inputs, that is the characterisation and the
  views, and `kit`), a second `.WAIT`, then the long steps with the block first. make starts a
  deferred step only when its walk through the list comes back to it, after every step named
  later has started: in run H the block began at about 290 s though its Liberty files were
  written at 136 s. The phony `kit`, an order-only input of the block, deferred it the same way
  (ef676ef's first try: block at 262 s, Liberty at 162 s). Every cell alone's DRC run and the
  first look's benches are named with the long steps too (in the second try they ran last, the
  DRC alone from 352 to 372 s of 375 s).

`make all -j8` from a clean clone, venv made first, quiet host (each views/ and reports/
byte-identical to the commit, `git status` clean):

| commit | Liberty written | block started | block passed | make all -j8 | single-thread seconds of its steps |
|---|---|---|---|---|---|
| ef676ef (second .WAIT, without kit) | 162 s | 262 s | 330 s | 395 s | (not summed) |
| d6f77f1 (with kit) | 153 s | 153 s | 240 s | 375 s | 2692 |
| e4f57e2 (the DRC alone and the first look among the long steps) | 147 s | 147 s | 227 s | 358 s | 2694 |
| I: 9ecbd5d (first look's inputs first) | 139 s | 140 s | 214 s | **335 s (5 min 35 s)** | 2515 |

Steps running eight at once take longer than two at once (run I's characterisation: 51.8 s a
run over the 20 timed cells' runs against run A's 49.3 s; fl_bufrc_ee_16 at slow 159.5 s in
ef676ef's try against 128.7 s in run A): what is left of run I is its steps' 2515 s of
single-thread time over 8 cores (314 s) and the characterisation before the block.

**Measured, not taken.**
- The verification's step limit of a fifth of the input ramp over the whole run, replaced by
  ramp corners as in the characterisation (each edge a PWL of 5 pieces, steps at most 1/2000 of
  the run elsewhere), in a scratch copy of verify/bench_verify.sp.in, every driver at both
  corners (`verify/measure.sh` of each, six at once): the 18 runs of the drivers took 604 s
  against run A's 919 s (two at once), but energies moved by up to 4.5 % (fl_bufrc_plain_4's slow rise_power at
  0.5 ns, 1.44 pF: 0.002624 against 0.002512 pJ; every other entry within 1.1 %) and fl_inv_1's
  fastest point at 1 fF no longer settled at either corner (at typ the output 0.08 to 8 mV over
  its rail at the measured window's start in each of its six tries, against the 60 uV allowed): the verification keeps
  its step limit (README.md says why).
- KLayout's threads for a DRC group (DRC_THREADS 1 against 2, fl_tap's group of run I): 46-57 s
  either way, four runs side by side; no lever.
- Where run A's two cores stood idle (a sampler of /proc/stat every 10 s): 476 core-seconds
  over its 2826 s, 143 of them in test_flow (its serial `make all` cases, kept serial: a person
  runs make so, and it must stop at the first failing DRC), 53 in test_kit_anchor, 49 in
  test_resim, 48 in test_drc, the rest under 40 a test. Filling every idle second would save
  at most 238 s.

**Runs A, J and K (2026-12-18 and 19).**

| run | commit | cores | what ran beside it | result |
|---|---|---|---|---|
| A (2 cores) | dbd35c4 | 0,1 | for 8 of its last 9 minutes (test_flow), in a scratch copy on cores 4-7: `make extract`, four verification runs and a profile of one | 22 passed, 0 failed, 2826 s (47 min 6 s); characterisation 49.3 s a run over the 20 timed cells' runs, verification 46.9 s |
| J (2 cores) | 9ecbd5d | 0,1 | nothing | 22 passed, 0 failed, 2918 s (48 min 38 s); characterisation 54.1 s a run over the 20 timed cells' runs, verification 51.6 s |
| K (2 cores) | 2840b6b (J with test_resim's cases side by side, and docs) | 0,1 | nothing | 22 passed, 0 failed, 3090 s (51 min 30 s); characterisation 56.4 s a run, verification 54.1 s (the host 14-15 % slower than run A's); test_resim 92 s against J's 128 s |

Run J's host was slower than run A's: the same characterisation runs took 9.8 % longer on
average (54.1 against 49.3 s), the same verification runs 10.1 % (51.6 against 46.9 s), and no
time was stolen from either run's cores (/proc/stat's steal column: under 0.01 %). Scaled by
the characterisation's ratio, run J is 2658 s against run A's 2826 s.

Seconds of each test, run A (dbd35c4) and run J (9ecbd5d), 2 cores:

| test | A | J | what changed |
|---|---|---|---|
| test_block | 693 | 658 | the block's DRC and its Metal1-spacing damage's in one process each |
| test_resim | 125 | 128 | 5 points a table where 7 were; `make resim` ended 54 s in, its cases ran on one core for the rest (side by side since 470494e, above) |
| test_boost | 67 | 71 | nothing of it changed |
| test_lvs | 36 | 41 | nothing of it changed |
| test_drc | 226 | 253 | nothing of it changed |
| test_extract_sim | 42 | 49 | nothing of it changed |
| test_lib_verify | 507 | 579 | nothing of it changed |
| test_corner_temp | 53 | 65 | nothing of it changed |
| test_inputs | 41 | 15 | nothing of it changed (run A's took 41 s; not looked into) |
| test_kit_anchor | 73 | 85 | nothing of it changed |
| test_lef | 10 | 13 | nothing of it changed |
| test_lib_compare | 13 | 18 | nothing of it changed |
| test_lib_content | 2 | 2 | nothing of it changed |
| test_lib_sta | 0 | 0 | nothing of it changed |
| test_mission | 18 | 22 | nothing of it changed |
| test_nokit | 1 | 1 | nothing of it changed |
| test_pins | 6 | 9 | nothing of it changed |
| test_reports | 404 | 428 | nothing of it changed |
| test_spec | 25 | 28 | nothing of it changed |
| test_verilog | 2 | 3 | nothing of it changed |
| test_xor | 6 | 8 | nothing of it changed |
| test_flow | 458 | 427 | the first group's DRC kept aside through the killed-DRC cases; its block's DRC in one process |
| CI in all | 2826 | 2918 | |

**What 40 minutes needs.** Run J's two cores were busy for 5227 core-seconds (/proc/stat,
sampled every 10 s over the run; run A's 5143): with no core ever idle it would still take
2614 s on two cores of that host (run A's work: 2572 s). 2400 s needs 9 % less work than run J
with no idle second, or 13 % less at run A's 92 % of the cores busy. What is left is the
characterisation (run J's make steps: the 20 runs of the timed cells 1083 s, 1161 s with the
ties' and test_flow's), the verification (20 runs, 1032 s), the studies' benches (757 s, with
test_flow's), the kit DRC (the groups, each cell alone, test_flow's runs: 679 s) and the
block's runs, outside make's step list; fewer cells, corners or points checked, or looser
simulation settings (the verification's step limit above), are not taken.

**Checks before and after.** `bash flow/check_list.sh --compare` on the test logs of run A
(test_resim, test_block and test_flow from `bash tests/run resim block flow` on run A's tree at
dbd35c4 again: run A's own logs of these three were overwritten) and of run J: every test has
the same verdict lines, 1954 in all (test_block 109, test_drc 68, test_flow 29, test_kit_anchor
110, test_lib_verify 373, test_resim 109, ...); the lines only before or only after differ only
in the run folder's name written into them (ciA and ciJ).
