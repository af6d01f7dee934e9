# char: characterisation (Liberty, Verilog, re-simulation)

From flboost's own ngspice runs on the **extracted** netlists
(`build/extract/<cell>/<cell>.rc.spice`, make variables `CHAR_NETLIST_DIR`, `CHAR_NETLIST_EXT`)
to `build/views/lib/flboost_<corner name>.lib` and `build/views/verilog/flboost.v`, published to
`views/` by the main job once every check passed.

| file | what |
| --- | --- |
| `char.env` | slew axes per corner, load axis, settle guess, Verilog index point, the re-simulation's step limit |
| `cell_logic.sh` | shell reader of cells/CELLS (the one cell table: kind, pins, logic buf/inv, or hi/lo for a tie): pins, Liberty function, sense |
| `bench_char.sp.in`, `char_cell.sh` | one ngspice run per (cell, corner): every table point, leakage |
| `make_lib.py` | raw measurements -> Liberty (areas from the LEF `SIZE`) |
| `make_verilog.py` | Liberty -> Verilog models |
| `sta_read.tcl` | OpenSTA reads the files (tests fail on any Warning/Error) |
| `compare_lib.py` | committed vs regenerated Liberty, 1 % or 0.5 ps per figure |
| `resim.sh`, `resim_bench.sp.in`, `lib_table.py` | direct re-simulation of the delay tables (RESIM_POINTS, or all with `make resim-full`) |
| `resim_report.sh`, `resim_greatest.awk` | the full re-simulation's report (`make resim-full`) |
| `driven_input.sh`, `driven_shape.sp.in`, `driven_shape.py`, `driven_input.mk` | `make driven-input` (not part of `make all`): the same bench with a buf_1-driven input (CHAR_INPUT_SHAPE, a shape table) against the linear ramp, on the kit anchor's cells and four flboost cells |
| `resim_step.sh` | the re-simulation at RESIM_STEP_DIV (char.env) against a finer step, every timed cell at every corner, each from a copy of char/ (the figures RESIM_STEP_DIV's comment quotes) |

char_cell.sh and the Python readers take other files of the same forms through the environment:
CORNERS_ENV (a corners file), CHAR_ENV (a char.env), CELL_TABLE (a cell table); the kit anchor
(kitref/) characterises the kit's cells at the kit's corner that way, with nothing else changed.

Corners come from `config/corners.env` only (every corner of `CORNERS`: KEY_MODEL, KEY_TEMP,
KEY_VDD); `config/corners.sh` names each corner's Liberty file. Slew axes and settle guesses are
per corner in `char.env` (SLEW_KEY, SETTLE_KEY). The Liberty is written into `build/views/lib`
(areas from the regenerated LEF) and published to `views/lib` by the main job only.

Conventions (also in each Liberty header):
- Delays 50 % -> 50 % of VDD. Slews 20 % - 80 %, stored as measured, so
  `slew_derate_from_library : 1`; an index slew s is a linear 0-100 % input ramp of s/0.6.
- Load axis 0.001 - 1.44 pF: 0.18 pF is 2 mm of 2 um TopMetal2 (tech LEF: 9.0e-5 pF/um),
  1.44 pF is 16 mm, past 10 mm (0.90 pF). Slew axes: typical 0.05 - 25 ns, slow 0.5 - 250 ns
  (near threshold the slow corner is ~10x slower).
- A point counts only once the output sits within 0.1 % of the rails at both ends of its window
  (the window doubles, at most MAX_TRIES times); looser settling shifted slow-corner small-load
  figures by 3 %.
- Internal energy (pJ) = supply energy of the half window - the supply's leakage of the held
  states + VDD/2 x the input's charge of the window (its DC leakage charge over the held states
  taken out) - VDD x the charge the load takes from the pull-up in the window: C times the
  output's rise in it, from its own levels (rising: end - lowest, ~C*VDD; falling: highest -
  start, the rest the rise before left unsettled). STA adds 0.5*C*VDD^2 per toggle: a cycle
  sums to the supply energy (the input's charge over a settled cycle is 0). The half of the
  input's charge is the mean of what the VDD and the VSS leads carry of it: a rising input
  pushes its PMOS gates' charge back into VDD (fl_inv_1's VDD energy of that window is below 0)
  and draws it again on the fall, so the VDD lead alone books a negative energy to one edge and
  too much to the other; so booked, no table of a cell that draws energy is below 0
  (tests/test_lib_content.sh holds every rise_power and fall_power value >= 0). Subtracting the
  nominal C*VDD^2 instead left up to 0.2 % of C*VDD^2 (the settling rest) in the internal
  energy, several times fl_inv_1's own at 0.18 pF (verify/ caught it). The positive part of the
  load current instead follows the trapezoidal integration's ringing, and is not used. Input
  capacitance = largest input charge per edge / VDD over the table.
  Leakage per input state from DC operating points (pW), every lead's power: VDD's, and the
  input's (VDD times the current its source feeds the gates while it is high; while low it sits
  at VSS's level and brings none), taken with VDD as the 0 V reference (a lead's current is exact
  only where its node sits at 0 V: VDD's in both states, the input's when high);
  cell_leakage_power is their mean.
- Cells of kind driver and logic are characterised alike (fl_inv_1 negative unate). Tie cells:
  their output's constant function and the leakage of the tie bench (sim/tie_bench.sh, DC on
  the extracted cell, its file in build/char/<corner>/<tie>.raw).
- Time steps: at most 1/2000 of the run, reltol 1e-5, trtol 1; each input ramp is a PWL of
  RAMP_SEGS pieces (char.env) whose corners the simulator steps on, so the input charge is
  integrated over the ramp. Charges per window from `integ()` (the running trapezoidal
  integral), never `meas integ`, whose Simpson's rules over equal steps the trapezoidal
  method's ringing after a ramp corner biases (bench_char.sp.in says what it moved).
- Tap and filler cells: area, pg_pins, dont_use / dont_touch, fillers `is_filler_cell`.
- Verilog specify delays = typical cell_rise / cell_fall at slew index 3 (1.5 ns), load index 3
  (0.18 pF, 2 mm TopMetal2).
- Re-simulation: the index points RESIM_POINTS (char.env: each table's four corners, its centre
  and every point tests/test_resim.sh moves) of cell_rise and cell_fall, one input edge per
  transient from its own DC state; pass when |lib - sim| <= max(5 %, 2 ps) at each, so a halved
  delay there is caught; `make resim-full` re-simulates every point (reports/resim_full.md). Steps at most 1/RESIM_STEP_DIV (1500, char.env) of each run: at 1/400 a
  delay moved by 0.73 % against 1/1500 (char.env says where and which run).

Development against the schematics (never for the committed files):
`make -j2 char CHAR_NETLIST_DIR=$PWD/cells CHAR_NETLIST_EXT=.spice CHAR_LEF=<a LEF>`.
