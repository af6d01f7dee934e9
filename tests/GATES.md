# Gates and their edge cases

Every check that can fail CI, its limit, the code that applies it, and the cases that show the
limit is where it is said to be: just past it on each side and of each kind must fail, just
inside must pass (DEVELOPERS.md: a test that cannot fail is a defect). "Damage" cases are CI's
copies (a spacing cut, a contact removed, ...); "edge" cases sit at the limit. Cases are made at
test time from the real results or from inputs in tests/cases/.

| gate | limit | where | cases: must fail / must pass | test |
|---|---|---|---|---|
| DRC of every cell (its array: between taps, tap-free 45 um row, beside every kit cell unless a cell before it looks the same to kit cells within 1 um of its edges, against itself and every cell before it in cells/CELLS) | 0 items of the kit's `run_drc.py --no_density` | signoff/drc/run_drc.sh, signoff/drc/make_arrays.py | fail: per cell with a function a Metal1 gap of 0.175 um (5 nm under M1.b; the cell's mark m1_gap, gap measured before the run), which must give M1.b items at that gap (items counted by their own category, tests/cases/drc/rule_items.py); hand-made reports that only list M1.b, have an M1.b item at the 0.180 gap, or one away from the cut (tests/cases/drc/report_*.xml on judge_boxes.txt) / pass: the same copy's gap of exactly 0.180 um (mark m1_gap_ok) draws no item; the cells as drawn | test_drc.sh |
| Near copy of a kit cell | similarity (shared / joint area of Activ, GatPoly, Metal1 outside the rail bands, best over windows every 80 nm, rows, 8 orientations, shifts +-40 nm in 5 nm steps) < 0.95 | signoff/xor/xor_kit.py (SIM_LIMIT) | fail: sg13g2_buf_4 renamed, traced into the lower row 2 sites in, off the site grid (+250 nm), mirrored into the upper row, rotated 180 into the upper row, mirrored, every shape moved 10 nm (0.996), one gate moved 10 nm (0.994), Metal1 added to 0.960 / pass: Metal1 added to 0.940; our cells: fl_bufrc_plain_4 0.912 (sg13g2_inv_1), fl_bufrc_ee_4 0.806 (sg13g2_inv_2), fl_tap 0.484, fillers 0 | test_xor.sh |
| Liberty states the corner | nom_voltage, nom_temperature, voltage_map (VDD), one operating_conditions group with voltage and temperature, default_operating_conditions naming it: equal to config/corners.env, each read whole in its own group | tests/test_lib_content.sh (lib_facts, check) | fail: operating conditions of 0.9 V / 125 C; its voltage 1 mV off; its temperature 0.1 C off; nom_voltage 1 mV off; nom_temperature 0.1 C off; voltage_map 1 mV off; voltage only at library level; default naming no group / pass: the same values written 0.600 and 27.0 | test_lib_content.sh |
| Liberty units and thresholds | table_lookup, 1ns, (1, pf), delay 50 %, slew 20 / 80 %, slew_derate_from_library 1 | tests/test_lib_content.sh | fail: input_threshold_pct_rise 51, slew_upper_threshold_pct_fall 79, slew_derate 0.99 / pass: the committed files | test_lib_content.sh |
| Liberty load axis | last index_2 >= C of 10 mm of 2 um TopMetal2 (tech LEF, 0.9006 pF) | tests/test_lib_content.sh | fail: one axis ending 0.1 fF short (0.9005), an axis ending at 0.72 pF / pass: every axis ending at 0.9006 | test_lib_content.sh |
| Liberty cell content | area, pg_pin VDD/VSS on every cell; delay, transition, power, capacitance, leakage, timing_sense on every driver | tests/test_lib_content.sh | fail: a cell without pg_pin (VSS), a driver without rise_power / pass: the committed files | test_lib_content.sh |
| Committed Liberty = regenerated | every figure within 1 % of the larger, or 0.5 ps on time figures | char/compare_lib.py | fail: a delay 1.05 % over / under; a 20 ps delay 0.51 ps over / under; a capacitance 0.49 fF (2.45 %) off; a load axis point 0.49 fF off (0.5 ps is for time only); a delay 5 % off / pass: 0.95 % over / under; 0.49 ps over / under; a capacitance 0.95 % off | test_lib_compare.sh |
| Re-simulation of the delay tables | every point within max(5 % of the simulation, 2 ps) | char/resim.sh (edge cases judged against the simulation make resim kept, RESIM_SIM) | fail, per driver whose committed tables pass: a cell_rise value 5.2 % over / under; where the simulation is 20 ps, 2.1 ps over / under; a cell_fall value halved; a kept simulation offered for another cell (refused) / pass: 4.8 % over / under; 1.9 ps over / under; the committed file | test_resim.sh |
| Verilog models | views/verilog = regenerated from views/lib; the testbench output follows the logic, each edge within 2 ps of the specify value | tests/test_verilog.sh (testbench) | fail: per driver and edge a specify value 3 ps over / under (1 ps is the models' resolution); an inverted gate / pass: every value 1 ps over, every value 1 ps under | test_verilog.sh |
| LEF against the layout | SIZE = prBoundary within 0.1 nm; pin set = layout labels; every pin RECT on its pin's Metal1 | signoff/lefcheck/lef_vs_layout.py | fail, per driver whose committed macro passes, each on a miss of its own kind: SIZE one site wider / narrower, 1 nm wider, 1 nm taller; input pin missing; an extra pin; the pin's first RECT 1 nm past its metal; a RECT moved 1 um (damage) / pass: SIZE 0.05 nm off; the committed LEF | test_lef.sh |
| Committed LEF = regenerated | identical (diff) | signoff/lefcheck/lefcheck.mk (lef-same) | no edge case (a text diff) | test_lef.sh |
| Line bench: far-end swing | far end within SWING_TOL x VDD (10 %) of each rail | sim/line_verdict.sh (sim/limits.env) | fail, both corners, buf and inv: the high level 0.1 mV under 0.9 VDD, the low level 0.1 mV over 0.1 VDD / pass: 0.1 mV inside each | test_extract_sim.sh |
| Line bench: logic | out and far end on the side of VDD/2 the logic asks, in both input states | sim/line_verdict.sh | fail: out 0.1 mV on the wrong side with the input high, with it low (buf, inv, both corners); cells/CELLS with the opposite logic (damage) / pass: 0.1 mV on the right side | test_extract_sim.sh |
| Line bench: delays | both far-end delays > 0, every measure present | sim/line_verdict.sh | fail: a delay of 0, of -1 fs; a level missing; the inner node cut (damage) / pass: 1 fs | test_extract_sim.sh |
| Line bench: boost | each boosted node past its rail by >= BOOST_MIN_V (0.10 V) | sim/line_verdict.sh | fail: a node below ground, and one above VDD, 0.1 mV short, both corners; a node checked on the wrong side (damage, test_boost.sh) / pass: 0.1 mV past | test_extract_sim.sh |
| Line bench: forward bias | each boosted node past its rail by <= FWD_BIAS_MAX_V (0.30 V) | sim/line_verdict.sh | fail: 0.1 mV over, below ground and above VDD, both corners / pass: 0.1 mV under | test_extract_sim.sh |
| RC ladder of the bench | R and C totals within 1e-4 of the tech LEF's; LINE_SEGS segments | tests/test_extract_sim.sh (ladder_ok) | fail: the first R 1.5e-4 of the total over / under; the first C 1.5e-4 over; a segment left out / pass: R 0.5e-4 over, C 0.5e-4 under | test_extract_sim.sh |
| Extraction | the extracted netlist holds R and C elements | tests/test_extract_sim.sh (parasitics_ok) | fail: a copy without R, without C / pass: the extracted netlists | test_extract_sim.sh |
| Extraction: one element order | every extracted netlist is in the order signoff/extract/canonical_netlist.sh gives (Magic's order changes from run to run and moves ngspice's last digits: published figures could not be recomputed equal); the order keeps every R, C and other line | tests/test_extract_sim.sh | fail: a netlist as Magic wrote it; two Magic runs of one layout (tests/cases/extract) giving two netlists, or changed elements, or fl_inv_1 other than expected; a changed capacitance giving the same netlist / pass: the two runs, the extracted netlists | test_extract_sim.sh |
| Slow corner temperature | SLOW_TEMP gives the largest worst far-end delay of TEMP_MIN, 27 C, TEMP_MAX (ties pass) | tests/test_corner_temp.sh (slowest_ok) | fail: 27 C, or TEMP_MAX, 1 ps slower on the rising edge, on the falling edge; a delay missing / pass: SLOW_TEMP 1 ps slower, or level | test_corner_temp.sh |
| Cell LVS | netgen match against the schematic | signoff/lvs/run_lvs.sh | fail, per cell with a function (ties: the output for the input): pins swapped, a gate moved, a width doubled, the input contact removed, the inner node cut (mark inner_cut), each boost capacitor plate's only contact removed (marks cap_*) / pass: the cells | test_lvs.sh (owner) |
| Bootstrapped faults | a fault is caught by LVS, the re-simulation, the line bench, or a droop >= intact + 0.02 V over 1000 ns | tests/test_boost.sh | fail: tests/cases/boost/faults.txt (marks: ee_4 MN6's drain cut: LVS, resim, droop; conv_4 the node between MN3 and Cbp cut: LVS, line bench) / pass: the intact cell | test_boost.sh (owner) |
| Tie cells at DC | with TIE_LOAD_NA (1 nA) toward the other rail, and unloaded, the output within TIE_TOL (1 %) of VDD of its rail, every corner, extracted | sim/tie_verdict.sh (sim/tie_bench.sh) | fail: each level 0.1 mV past TIE_TOL x VDD, hi and lo, loaded and unloaded, both corners; a level missing / pass: 0.1 mV inside | test_extract_sim.sh |
| Tie cells' Liberty | function and cell_leakage_power against a DC sweep of the supply (leakage from the ground lead) | verify/tie.sh (TOL_TIE_LEAK_PW) | fail: the function turned to the other constant; the leakage doubled; moved by 1.5 tolerances / pass: moved by half a tolerance; the committed files | test_lib_verify.sh |
| Pin access | every signal pin offers >= PIN_ACCESS_MIN (2) on-grid points: a Metal2 track (x) crossing a Metal1 track (y) of the tech LEF where a Via1 lands whole on the pin, its Metal2 pad >= the Metal2 space from other Metal2 | signoff/lefcheck/pin_access.py | ruler: the kit's sg13g2_buf_4 counted as by hand (X 4, A 1); fail: a pin with one point, two points with Metal2 0.20 um from one pad, a bar 1 nm short for the second via; a cell's input cut down to one point / pass: two points, the Metal2 at 0.21 um; the LEFs | test_pins.sh (owner) |
| Unmet targets listed | every "NOT MET" target of reports/*.md names its cell in a GAPS.md row | tests/test_reports.sh | fail: GAPS.md without the row / pass: GAPS.md | test_reports.sh |
| Liberty read by OpenSTA | no Warning, no Error | char/sta_read.tcl | fail: an unknown table template / pass: the committed files | test_lib_sta.sh (owner) |
| Block: tap gap | largest tap gap of a row < 20 um (LU.a / LU.b) | block/checks.tcl (check_tap_gap) | fail: 20.00 um / pass: 19.99 um | test_block.sh (owner) |
| Block: long nets | every driver stage drives >= 500 um of routed net | block/lib.sh (block_net_long_enough) | fail: 499.9 um / pass: 500.0 um | test_block.sh (owner) |
| Block: slack | worst slack >= 0 at every corner | block/lib.sh (block_slack_ok) | fail: clock 2 ps under the path; -0.001, -0.000, FAIL, none / pass: 2 ps over; 0.000 | test_block.sh (owner) |
| Block: LVS | netgen match with no property errors (kit tolerance 1 %) | block/lib.sh | fail: a device 1.2 % wider, doubled; TopMetal2 removed / pass: 0.8 % wider; the block | test_block.sh (owner) |
| Block: DRC | 0 items | signoff/drc/run_drc.sh via block/run.sh | fail: a Metal1 sliver 0.08 um from the rail (M1.b) / pass: the block | test_block.sh (owner) |
| Block: route, placement | 0 route violations; every cell placed on a VSS-bottom row | block/lib.sh, block/checks.tcl | fail: a 1-violation report, a driver one row up, a driver UNPLACED, no filler left / pass: one filler left; the block | test_block.sh (owner) |
| Spec | config/corners.env agrees with the process spec, cornerCAP.lib, the SDC, the Liberty files, the ladders, the RCX rules, the SPEF and STA | config/spec_check.sh | fail: each kind of value changed in a copy of each side / pass: the files as made | test_spec.sh, test_block.sh (owner) |
| Reports | every published figure recomputed equal; Liberty area = LEF SIZE | tests/test_reports.sh | fail: one figure changed; one area changed / pass: the regenerated reports | test_reports.sh (owner) |
| Liberty verification | every Liberty entry type of every driver at every corner within verify/verify.env's tolerances of an independent simulation | verify/check.sh | fail: each recipe of tests/cases/lib_damage, every figure moved by 1.5 tolerances from its measured value / pass: every figure moved by half its tolerance from its measured value; a recipe whose damage the file cannot show (rise and fall capacitance one value to its digits, or within a quarter tolerance: if-digits, if-distinct); the committed files | test_lib_verify.sh (owner) |
| No kit | every sign-off target and test fails saying nokit | config/kit.sh | fail: PDK_ROOT empty or unset-to-empty, for every target and test / pass: the kit | test_nokit.sh (owner) |
| Main job | publishes only when every check passed; a killed DRC leaves no count | flow/ | fail: a DRC killed, a part of a parallel run killed, a new driver with a spacing cut, a failing pip install / pass: a new, a wider and a removed driver | test_flow.sh (owner) |
