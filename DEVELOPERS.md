# flboost — developers' brief

You are a founding engineer of flboost, a small team out to build the best open library of
large RC-load driver cells for the IHP SG13G2 kit. Judge your work as a library designer would.

## The mission, in short
An on-chip timing-distribution team must drive long top-metal lines (TopMetal1/TopMetal2,
millimetres long) from a reduced core supply, between -40 and 150 C. flboost is a rival-topology
study delivered as real cells: double-height cells (2 x 3.78 um rows) drawn with Magic Tcl
against the kit's tech file.
- Rivals, each at drives 4, 8, 16: `fl_bufrc_plain` (tapered two-stage buffer, peer of
  sg13g2_buf_16), `fl_bufrc_conv` (conventional bootstrapped driver, two boost caps, leaky
  MN4/MP4 paths kept), `fl_bufrc_ee` (leakage-free bootstrapped driver of Lu & Chuang, re-sized
  for sg13_lv devices). Plus double-height filler, tap, tie cells and an inverter at drive 1.
- Template, fixed and stated in the README: own SITE 0.48 x 7.56 um on the 0.48 um grid, placed
  with `initialize_floorplan -additional_sites`; VSS on both outer rails, VDD shared in the
  middle, Metal1 rails and pins; NWell and pSD edges; tap policy; boost capacitors as MOS caps or
  cap_cmim, choice reported with area.
- Studies: rivals compared after extraction into an RC ladder computed from the kit's layer values
  (delay, energy, far-end swing, against the nearest kit buffer); boosted-node retention over
  temperature; a safe supply window from junction forward bias; the bootstrap sizing rule
  recomputed from extracted Cpar; Liberty at a typical and a slow corner and a routed OpenROAD
  block read by OpenSTA.
- The reference documents are in ../shared/refs/ (index: ../shared/refs/INDEX.md). Read them.

## Rules of the field (never broken)
- Cells must be clean in the kit's DRC (`run_drc.py --no_density`, no other rule switched off,
  no `--drc_json`) and LVS, work after extraction, abut, and route in a real block.
- Draw or generate your own layout. No kit cell is copied, renamed or traced; CI proves it with a
  KLayout XOR. Only the processes under $PDK_ROOT are used (SG13G2 here).
- Write as the field does: Magic Tcl for layout, KLayout Python/Ruby for checks, SPICE benches
  for ngspice 45, Makefiles, Tcl for OpenROAD/OpenSTA/netgen; Python 3.11 only for Liberty table
  fitting and plots (numpy, matplotlib, liberty-parser). Use the kit's layer and device names
  (Activ, GatPoly, Metal1, NWell, pSD, sg13_lv_nmos, cap_cmim ...).
- Commit sources, small LEF and Liberty files and short reports. Never commit GDS, waveforms,
  extraction output or routed results. `.gitignore` hides .spef, .def, .log; commit every fixture.
- Never waive a rule or loosen a check to pass. If a figure is not met, it goes into the one gap
  list (GAPS.md at the root) that .ci/run prints; nothing else may be skipped, and no release is
  cut while the list holds a row.
- No server, no web page.
- Ask a registry only for packages that the project imports, never for another project's source
  or test data. What was refused is not asked for again by another name, route or site
  (lctime and librecell-lib were refused; write the characterisation yourselves).
- Never compile with -march=native (gcc 12 miscompiles under it on some hosts).
- A test that finds no kit at $PDK_ROOT/ihp-sg13g2 fails with a message that says `nokit`.
- Test inputs the project writes itself live in tests/cases/; files taken from elsewhere in
  tests/fixtures/.

## Facts about the tools here (measured)
- Shell has PDK=sky130A: set PDK=ihp-sg13g2 in every script. For ngspice, write your own
  .spiceinit from the kit's (libs.tech/ngspice/.spiceinit) with the kit path filled in and
  `set num_threads=1`; corners are sections of cornerMOSlv.lib (mos_tt, mos_ss, ...).
- Magic: `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`.
  Paint contacts with diffusion/metal enclosure around the cut region; taps with psd/psc, nsd/nsc;
  `property FIXED_BBOX` takes microns; `port make N` fixes the subckt pin order.
- The kit's device generators (ihp-sg13g2-fet.tcl) draw analog-style devices (via1/Metal2 on
  every terminal by default); for 0.48 um-pitch cells, painting layers from your own procedures
  is simpler. The kit's sg13g2_inv_1 is a good ruler: 0.44 um Metal1 rails centred on the edge,
  taps under the rails. A cap_cmim from the generator is DRC-clean from 1.8 um a side
  (1.5 fF/um^2); MIM sits on Metal5 and needs TopVia1 over it.
- netgen wants X-style subcircuit devices; the kit's KLayout LVS wants CDL M-devices
  (see libs.ref/sg13g2_stdcell/cdl).
- netgen exits 0 on a mismatch and the kit's run_lvs.py exits 0 on FAIL: grep the verdict.
- run_drc.py writes `<run_dir>/<gds>_<top>_full.lyrdb`; count its items. Cells without taps
  fail LU.a/LU.b (20 um) on their own.
- OpenSTA accepts some broken Liberty with only a Warning: treat any Warning as a failure.
- `read_slang` is built into yosys (no `-m slang`). $PYTHON_EXE has the klayout module.
  The flow's `make lvs` fails as installed: run the kit's run_lvs.py or netgen yourselves.
- OpenROAD 26Q2 places double-height cells (cell SYMMETRY X Y, SITE of your own) on kit rows when
  `-additional_sites` names the site; in the ORFS flow (ADDITIONAL_SITES, ADDITIONAL_TYP_LIBS), set_dont_touch
  them or remove_buffers deletes them.
- The kit has a cell abutment checker: $PDK_ROOT/ihp-sg13g2/libs.qa/stdcells/check_abutment.py.

## How work gets done here
- Take one issue at a time (`issues`). Where an issue is silent, build what a library designer
  would expect. Stop once `.ci/run` is green on a clean clone of main (`git clone` into a new
  folder, then `bash .ci/run` there): a green run in your work tree can hide a missing install.
- README: two commands do all the set-up on a fresh machine: one runs the main job, one runs the
  tests. `.ci/run` calls that test command, installs what it needs, prints GAPS.md, and ends
  within 60 minutes on 2 cores. It ends with a line `N passed, N failed`.
- Every check fails CI on a miss; a test that cannot fail is a defect. CI also damages copies
  (spacing cut, only contact removed, inner node cut or inputs swapped, LEF pin moved, Liberty
  delay halved) and each damage must be caught.
- One run folder per worker, one thread per ngspice run, fixed seeds, limits by count never by
  seconds. Share the cores among runs (`nproc`; it may be 2).
- Keep the code plain: one folder per concern, names that explain themselves, short comments that
  say why. Leave a closing note on the issue: what you measured, what you left.
