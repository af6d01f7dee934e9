# The flboost cells in an OpenROAD-flow-scripts design

`make orfs-gcd` (orfs/orfs.mk, orfs/run.sh) runs the platform's gcd through OpenROAD-flow-scripts
(its own Makefile, platform ihp-sg13g2, the platform's gcd config and SDC as the base) inside a
wrapper, fl_gcd, that adds one instance of every flboost driver (fl_bufrc_plain_4/8/16,
fl_bufrc_conv_4/8/16, fl_bufrc_ee_4/8/16), fl_inv_1 and the two ties, then signs off the final
GDS with the kit's own decks. `make orfs-gcd-study` adds the fillers and tap measured in that
flow. Every figure below is from `make orfs-gcd-study` (its summary.txt and times.tsv; the main
run's figures are the same in `make orfs-gcd`), on the views of views/ (LEF, the typical
Liberty, views/cdl/flboost.cdl) and the cells' GDS of build/gds, 3 cores, unless a line names
another run.

## What runs

- **Design** (orfs/fl_gcd.v): gcd unchanged; each driver takes one gcd output bit (resp_msg[0..7];
  the bit still reaches its own port) and drives a port of its own; fl_inv_1 inverts resp_val in
  front of fl_bufrc_ee_16, so it is in a timed path; fl_tiehi and fl_tielo drive const_hi and
  const_lo. Synthesis and the resizer may not pick a flboost cell (every cells/CELLS name in
  DONT_USE_CELLS): the 12 instances are those of the wrapper.
- **Config** (orfs/fl_gcd.config, not a .mk: the top Makefile reads every */*.mk): the gcd
  settings (PLACE_DENSITY 0.88, TNS_END_PERCENT 100, SWAP_ARITH_OPERATORS, USE_FILL); flboost's
  LEF, typical Liberty and GDS through ADDITIONAL_LEFS / ADDITIONAL_TYP_LIBS (ADDITIONAL_LIBS alone
  does not reach LIB_FILES in this ORFS) / ADDITIONAL_GDS; ADDITIONAL_SITES=FlDoubleSite. Die
  1250.00 x 166.32 um, core 201.60 x 120.96 um (16 double rows, 25 % used) starting 58 sites and
  6 kit rows in, so the die's east edge lies 1 mm past the core.
- **Hooks** (orfs/hooks): PRE_FLOORPLAN: the platform's supply patterns, global_connect, then
  set_dont_touch on each flboost instance and the net it drives (before the floorplan step's
  buffer removal; to the resizer every fl_bufrc_* is a buffer). POST_FLOORPLAN: each flboost
  instance FIRM (DEF FIXED) at the core's east side, drivers one per double row on one column
  330 sites in, which puts the six bootstrapped ones under the platform grid's third TopMetal1
  stripe; fl_inv_1 abutting ee_16; the ties on the row above. IO_CONSTRAINTS: the 11 ports the
  flboost cells drive as fixed Metal3 pins on the die's east edge at their cells' heights, gcd's
  54 ports constrained to the west edge (place_pins). POST_DETAIL_PLACE: the library's
  openroad/fl_pdn_keepout.tcl on the platform's pdn.tcl.
- **Checks** on the final database and GDS: every driver, logic and tie cell once; each where
  fl_place.tcl put it, FIRM and dont_touch after CTS, timing repair, fillers and metal fill; no
  grid shape from Metal2 to TopMetal1 over a bootstrapped driver; every line at least 1000 um
  routed; timing; the kit's DRC (run_drc.py --no_density, its report read whole by
  signoff/drc/run_drc.sh), antenna rules (--antenna_only) and KLayout LVS (run_lvs.py) against
  the flow's write_cdl -include_fillers after the kit's sg13g2_stdcell.cdl and
  views/cdl/flboost.cdl. Any miss stops the run.

## Results

| figure | value |
|---|---|
| flboost instances | 12 (9 drivers, fl_inv_1, fl_tiehi, fl_tielo), each where placed at floorplan, FIRM, dont_touch after the whole flow |
| grid keep-out | 6 bootstrapped drivers, 6 TopMetal1 stripe crossings cut around them; no grid shape over them in the final layout |
| detailed route violations | 0 |
| routed lines (um) | const_hi 1065, const_lo 1062, conv_16 1059, conv_4 1060, conv_8 1067, ee_16 1059, ee_4 1058, ee_8 1061, plain_16 1059, plain_4 1064, plain_8 1062 (Metal2/Metal3: the platform routes up to Metal5) |
| fillers | 1485 kit fillers (the platform's FILL_CELLS) |
| DRC, run_drc.py --no_density | 0 items (LU.a and LU.b among the report's rules, 0 items each) |
| antenna, run_drc.py --antenna_only | 0 items |
| LVS, run_lvs.py --run_mode=deep | match (log and report, read by signoff/cdl/lvsdb_verdict.py) |

The CDL of the library was views/cdl/flboost.cdl as signoff/cdl/make_cdl.py writes it (the same
bytes as build/views/cdl/flboost.cdl). The LVS runs hierarchically: flat (run_lvs.py's default)
the devices and nets match, but the cells' own pin labels join the names of the top-level nets
("A,clk" against "CLK") and the kit's strict port check fails on every port.

### What the run's timing means

The flow times with its LIB_FILES: the kit's typical Liberty at 1.20 V and flboost's at 0.60 V.
The design has one VDD net, so no chip runs both at once: a path through a flboost cell is the
0.60 V characterisation driven by 1.20 V kit logic, neither a 1.20 V nor a 0.60 V figure of the
chip. At 1.20 V the flboost cells would be faster than their Liberty says, and they are not
characterised there (their boosted nodes pass the rails by about a third of VDD at 0.60 V; at
the same share of 1.20 V, an extrapolation not simulated, that is past the 0.30 V forward-bias
limit); at 0.60 V the kit's cells would be far slower than their 1.20 V Liberty says.
- gcd's own paths (kit cells only, 1.20 V typical): worst setup slack -0.415 ns at resp_msg[7]
  (a bit that also feeds fl_bufrc_ee_8's input), hold +0.391 ns, clock 2.8 ns.
- Through the flboost cells (slack; from the flboost cell's input to the port, routed RC):
  plain_4 +0.299 (1.175 ns), plain_8 +0.412 (0.827), plain_16 +0.048 (0.782), conv_4 +0.024
  (0.834), conv_8 -0.137 (0.864), conv_16 -0.387 (0.922), ee_4 -0.355 (0.929), ee_8 -0.478
  (0.878), fl_inv_1 > ee_16 -2.031 (3.744 ns: fl_inv_1, drive 1 at 0.60 V, charges ee_16's input
  and its wire, 64 fF, in 1.79 ns with a 2.35 ns edge). The ties are constants, untimed.

## Fillers (fl_fill_1, fl_fill_2)

The flow's filler step (filler_placement, as scripts/fillcell.tcl runs it) on the routed design
before its fillers:
- fl_fill_2 and fl_fill_1 alone: it stops at once, `[ERROR DPL-0002] Could not fill gap of 222
  sites (106.56x3.78 um) at (27.84, 22.68) um`, nothing placed: it fills the kit's rows (3.78 um)
  one at a time, and a 7.56 um filler fits none.
- beside the kit's (fl_fill_2 fl_fill_1 sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8):
  1485 instances, all the kit's (sg13g2_decap_8 1198, sg13g2_fill_1 133, sg13g2_fill_2 105,
  sg13g2_decap_4 49), 0 flboost fillers; check_placement clean; the same count as the main run's.
So the library's fillers cannot serve as the flow's fillers; the kit's serve: they fill the
double rows' gaps half-row by half-row, beside the flboost cells (abutments the DRC arrays of
`make all` hold: every cell beside every kit cell), and the main run's DRC is 0 with them.
fl_fill_1/fl_fill_2 keep a use where a flow fills the double rows itself (block/fill.tcl).

## Taps (fl_tap)

- The platform's tapcell.tcl runs cut_rows only (its config: the kit has no endcap or well-tie
  cell; its cells carry their taps, as flboost's do): the main run holds 0 taps, and its DRC
  has 0 LU.a and 0 LU.b items (the kit's latch-up rules, 20 um: LU.b in the main deck, LU.a in
  sg13g2_maximal.drc, both run by run_drc.py --no_density).
- The flow again with fl_tap (TAPCELL_TCL=orfs/hooks/fl_tapcell.tcl: cut_rows, then tapcell
  -tapcell_master fl_tap -distance 18): 95 fl_tap, one every 18 um on each of the 16 double
  rows, all 95 in the final layout; DRC 0 (LU.a 0, LU.b 0), antenna 0, LVS match.
- Its incremental global route after timing repair stopped with `[ERROR GRT-0116] Global routing
  finished with congestion` (taps every 18 um; also every 36 um, 44 taps, in a run through
  global routing outside run.sh), though a whole global route of the same placement (the 36 um
  run's state after the repair, routed apart) had no overflow at 1.67 % usage. The tap run
  therefore sets SKIP_INCREMENTAL_REPAIR=1 (the repair changes no tap).
So fl_tap is not needed beside cells that carry their own taps: without it the kit's latch-up
rules find nothing in this design, and with it the flow's incremental global route failed.

## Times

Wall seconds (times.tsv), ORFS NUM_CORES=3 (`make orfs-gcd-study`), and the main run alone on
two cores (`taskset -c 0,1`, ORFS_CORES=2, `bash orfs/run.sh OUT`):

| step | 3 cores | 2 cores |
|---|---|---|
| synth | 15 | 12 |
| floorplan | 23 | 19 |
| place | 28 | 25 |
| cts | 14 | 12 |
| global route (with its timing repair) | 73 | 101 |
| detailed route | 146 | 179 |
| fillers | 9 | 12 |
| finish (metal fill, report, GDS) | 32 | 38 |
| checks, timing, CDL | 1 | 2 |
| DRC (beside it: antenna 14 / 15, LVS 19 / 20) | 133 | 131 |
| main run | 474 | 531 |
| fillers study | 0 | - |
| tap run (flow 339, CDL 1, DRC 129 beside antenna 13 and LVS 19) | 469 | - |
| total | 943 | 531 |

In the study run, global route's 73 s are 69 s of the tool (pin access 37, timing repair 25) and
detailed route's 146 s are 142 s of it; the other steps are mostly ORFS's own make and tool
start-up, 2-4 s a sub-step (synth: 2 s of yosys in 15 s). That part grows with the machine's
load: a later `make orfs-gcd` of the same files, while other jobs kept the 8 cores busy (load
average about 8), gave the same figures in 927 s (synth 54, floorplan 94, place 115, cts 39,
global route 95, detailed route 165, fillers 61, finish 162, DRC 141), and `--placed` (below)
313 s instead of 70.

### CI

CI has 60 minutes on 2 cores for everything and the rest takes about 50: the main run alone is
531 s (8.9 min) on two cores here, with no margin left (reports/ci_time.md's run K ran on a host
14-15 % slower), and the study twice that. Proposed for CI: `orfs/run.sh --placed` (a reduced
run, through placement only): synthesis, floorplan with every hook, placement and the grid
keep-out, then the checks on 3_place.odb (every cell once, FIRM where placed, dont_touch, no
grid over the bootstrapped drivers): 70 s on two cores (synth 16, floorplan 25, place 29). It
holds the integration (the hooks, dont_touch before buffer removal, the keep-out in the flow)
but not routing, DRC, antenna or LVS; `make orfs-gcd` keeps those, outside CI. No routed result
is committed for CI to check.
A lighter full run, `ORFS_ARGS="USE_FILL=0 SKIP_INCREMENTAL_REPAIR=1"` (no metal fill, no timing
repair after global routing), on two cores: 477 s (global route 74, detailed route 157, finish
35, DRC 123), DRC 0, antenna 0, LVS match, gcd's worst setup slack -0.837 ns: 54 s saved, still
more than CI has left.

## Met on the way (each measured in a run of this work)

- With the core 36 sites in (the block's 17.28 um margin) the grid's ring sat at the die's west
  edge; its via stacks from TopMetal1 down to the rails left Metal3 pads beside the gcd pins
  there: detailed routing took 741 s to report 0 violations, and the kit's DRC still found 7
  M3.b items (0.16 um against 0.21 um) between pins and pads. With the core 58 sites in (and the
  die 50 um wider, for the lines): detailed routing 146 s, DRC 0.
- config/kit.sh exports the project's settings, and CORNERS is also an ORFS variable: ORFS then
  read per-corner Liberty and stopped (`STA-1112 Liberty cell .../fl_fill_2 for corner slow/min
  not found`). run.sh runs ORFS's make with a listed environment only.
- ORFS erases PDN_TCL in the place steps; the keep-out hook reads FL_PDN_TCL, set to it by the
  config.
- Synthesis: yosys-abc's closing `&verify` asserts (`giaTim.c:799 ... Assertion
  Gia_ObjIsAnd(pObj) failed`, exit 134) on the top module once any library cell is instantiated
  beside gcd's wrapped arithmetic (SWAP_ARITH_OPERATORS); the same with the kit's sg13g2_buf_4 in
  place of a flboost cell, and none without an instantiated cell. The mapping is written before
  the check and ORFS goes on: the netlist holds the 12 flboost instances and 166 kit cells, as
  the platform's gcd alone does (a slightly different mix). No equivalence check of the mapped
  netlist against gcd.v was run.

## Not done

- The run is not part of `make all` or of the tests; README's mission row "use case 5: the cells
  in an OpenROAD-flow-scripts design" and its GAPS.md row are for the tree's owners to move.
- Timing at one supply: the flboost Liberty has no 1.20 V corner and the kit's none at 0.60 V.
- No equivalence check of the synthesized netlist (see above); no run of the flow without the
  keep-out (the block's test holds that fault).
