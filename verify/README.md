# verify: every Liberty entry checked by an independent simulation

char/ writes the Liberty files; char/resim.sh re-simulates their delay tables. verify/ measures
every entry type the files carry for a driver, with a bench and methods of its own, and holds a
Liberty file against them, so a file with swapped, doubled or misplaced entries fails.

| file | what |
| --- | --- |
| `bench_verify.sp.in` | the ngspice bench: one run per (driver, corner), every section from settled states |
| `measure.sh` | fills and runs the bench, writes `<driver>.meas` (Liberty entry names and values) |
| `entries.awk` | the raw lines of a run -> Liberty entry values (measure.sh; tests/test_lib_verify.sh runs it on kept raw files) |
| `kcl.awk` | the KCL judgement of the leakage operating points (measure.sh; tests/test_lib_verify.sh feeds it edge cases) |
| `lib_entries.py` | reads a Liberty file (liberty-parser): one driver's entries, one value a line |
| `check.sh` | holds a file against a `.meas`: `ok`/`MISS <entry type> ...`, `note` lines, exit 1 on a miss |
| `tol.awk` | the tolerance formula (check.sh and the damage recipes of tests/cases/lib_damage) |
| `verify.env` | measured points, bench settings, every tolerance with its reason |
| `tie.sh` | a tie cell's function and cell_leakage_power against a DC sweep of the supply, its leakage from the ground lead |
| `verify.mk` | `make verify` (measure, check the committed views/lib, the ties), `make verify-measure` |

tests/test_lib_verify.sh runs it for every driver at every corner against the committed files
(which must pass) and against damaged copies (recipes in tests/cases/lib_damage), each of which
must fail naming the entry type it damages; a copy moved by half of every tolerance must pass.

Any Liberty file: `bash verify/check.sh <driver> <corner> build/verify/meas/<corner>/<driver>.meas <lib>`
(the points measured must be index points of its tables; `measure.sh <driver> <corner> <out> <lib>`
measures on another file's axes).

What is measured, and how (conventions as the Liberty header of char/make_lib.py states them):

| entry | method |
| --- | --- |
| `timing_sense` | output level at the DC operating points with the input low and high; every edge must agree |
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | one transient per point (PWL input, a full settling cycle, then the measured rise and fall); 50 % delays, 20-80 % slews; the output edge named by the direction the output moves |
| `rise_power`, `fall_power` | the same windows: supply energy - the supply's leakage (measured below) + VDD/2 x the input source's charge of the window, less its DC leakage charge (the input's current measured below) - VDD x the charge the load takes from the pull-up in the window (C times the output's rise in it, from its extremes) |
| `rise_capacitance`, `fall_capacitance`, `capacitance` | a constant current into the input after a settled cycle (the driving source switched off): C = I x (time rail to rail) / VDD, at three ramp times, the largest kept; `capacitance` = the larger of the two |
| `leakage_power` per state, `cell_leakage_power` | the DC operating point of the state, started from the node voltages after a settled cycle and a hold of this bench's (measure.sh), the input through the bench's switch; solved with VSS and with VDD as the 0 V reference, each lead's current taken where its node sits at 0 V; the power every lead's: the supply's, and the input's while high (VDD times its current; low, at the ground's level, none); KCL checked |

Points: the corners, edge middles and centre of each table (VERIFY_POINTS, 9 of 49). Delays are
also re-simulated at every point by char/resim.sh; the other tables are checked at these 9.

Findings made on the way (the committed files pass):
- rise_capacitance and fall_capacitance are equal under the Liberty's convention (charge of a
  full edge between settled states); the files differ by < 0.01 %. No simulation tells them
  apart, so the min-for-max damage of `capacitance` is caught by the rule it publishes
  (`capacitance` = max of the two, to 6 digits), and a rise/fall swap is harmless (the test
  asserts the swapped file passes while the two are that close).
- fl_bufrc_ee_4's leakage states differ by 2.3 % at typ: the leakage tolerance is 1 %, and the
  state difference (!A - A) is held to 25 % of itself.
- fl_bufrc_ee_4's boosted nodes decay back to their DC levels in ~1 ms at typ and for seconds at
  -40 C; the Liberty's leakage (DC operating point) is the end of that decay. Before it, the
  input-high state draws more at typ: ~106 pW 30 ns after the rise, ~97 pW at 1 us, against the
  94.5 pW published (a clock that toggles faster than ~1 ms sees the higher figure).
- At -40 C a bootstrapped cell's boosted nodes float at DC (every device on them off): an
  operating point started from nothing fails over to ngspice's pseudo-transient, which landed
  fl_bufrc_conv_4 (input high) on a state drawing 0.15 uW and a transient from it on a state
  whose supply current did not return through the ground (KCL 97 % off). Both this bench and
  the characterisation therefore start each leakage operating point from a settled transient
  state (sim/nodeset.sh), at ngspice's reltol 1e-3 and abstol 1e-16 A (a tighter reltol fails to
  converge at fA-pA currents).
