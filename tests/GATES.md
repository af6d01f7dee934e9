# Gates and their edge cases

Every check that can fail CI, its limit, the code that applies it, and the cases that show the
limit is where it is said to be: just past it on each side and of each kind must fail, just
inside must pass (a test that cannot fail proves nothing). "Damage" cases are CI's
copies (a spacing cut, a contact removed, ...); "edge" cases sit at the limit. Cases are made at
test time from the real results or from inputs in tests/cases/.

| gate | limit | where | cases: must fail / must pass | test |
|---|---|---|---|---|
| DRC of every cell (its array: between taps, tap-free 45 um row, beside every kit cell unless a cell before it looks the same to kit cells within 1 um of its edges, against itself and every cell before it in cells/CELLS) | 0 items of the kit's `run_drc.py --no_density`, each array's part of its group's combined run (DRC_GROUPS, signoff/drc/drc.mk) | signoff/drc/run_drc.sh, signoff/drc/make_arrays.py, signoff/drc/run_group.sh (combine.py, split.py), signoff/drc/part_count.sh | fail: per cell with a function a Metal1 gap of 0.175 um (5 nm under M1.b; the cell's mark m1_gap, gap measured before the run), which must give M1.b items at that gap (items counted by their own category, tests/cases/drc/rule_items.py); reports written for the test that only list M1.b, have an M1.b item at the 0.180 gap, or one away from the cut (tests/cases/drc/report_*.xml on judge_boxes.txt); the judge over a made-up cell of three fail and two pass boxes (tests/cases/drc/many_*.xml, judge_many_boxes.txt), one wrong item among right ones: the middle fail box without its item, the last one's item 0.025 um off, an M1.b or an M1.a item at the last pass box, an M1.b item away from every box ; the damaged copies in one combined run, each judged on its own part; split.py on reports written for the test over three parts (tests/cases/drc/split_manifest.txt): an item of the first, the middle, the last part's copy of a cell counted for that part alone, the rest 0; an item of the combined top outside every box, across a box's edge, naming a cell of no part, the report cut short, the manifest without its end line: exit 2, no part written; part_count.sh: a part with an item, its count garbled, its report cut short, its done mark missing, no part / pass: the same copy's gap of exactly 0.180 um (mark m1_gap_ok) draws no item; the cells as drawn; the same with the last fail box's item 0.015 um off, and with all items right; split.py: no item (0 0 0), an item of the combined top inside the middle part's box, counted there and moved into its coordinates, the cell's own name given back; part_count.sh: a clean part, a part's item as a figure (--items) | test_drc.sh |
| DRC of every cell alone | 0 items of the kit's `run_drc.py --no_density` on one instance of the cell with nothing beside it, or a listed miss of GAPS.md (`<cell> DRC alone`) | signoff/drc/drc.mk (drc-alone), tests/test_drc.sh (alone_verdict) | fail: an unlisted cell with 2 items; a listed cell with 0 items (a stale row); the count missing, empty, not a number; over five cells (two listed): one unlisted cell with 1 item in the middle, last; one listed cell clean (second, fourth): that cell's MISS alone / pass: a listed cell with items (said as a listed miss); the cells as drawn (fl_fill_1 listed); the five cells as listed (alone_all) | test_drc.sh |
| Near copy of a kit cell | similarity (shared / joint area of Activ, GatPoly, Metal1 outside the rail bands, best over windows every 80 nm, rows, 8 orientations, shifts +-40 nm in 5 nm steps) < 0.95 | signoff/xor/xor_kit.py (SIM_LIMIT) | fail: sg13g2_buf_4 renamed, traced into the lower row 2 sites in, off the site grid (+250 nm), mirrored into the upper row, rotated 180 into the upper row, mirrored, every shape moved 10 nm (0.996), one gate moved 10 nm (0.994), Metal1 added to 0.960; the greatest (tests/cases/xor/make_greatest.py, small kit GDS): one kit cell at 0.960 among cells at 0.930 and 0.900, listed first and last, matched by our only, first or last window: copy at 0.960 to that cell; a copy of the check keeping the least (least_not_greatest.sed) must get it wrong / pass: Metal1 added to 0.940; our cells: fl_bufrc_plain_4 0.912 (sg13g2_inv_1), fl_bufrc_ee_4 0.806 (sg13g2_inv_2), fl_tap 0.484, fillers 0; the same with that kit cell at 0.940: unique at 0.940 to it | test_xor.sh |
| Template contacts (tap policy, source/drain contacts) | every site a tap strip piece spans (holds a contact's place centred on the site's middle: Cnt.a with Cnt.c round it) carries a Cont of that piece centred in the site's column; each VSS rail's p-tap strip one piece from edge to edge, the n-tap spanning a site; no contacted S/D strip (nor fl_tap block) has room for one more Cont (Cnt.c, Cnt.f, Cnt.b, Cnt.g1/g2, under its net's Metal1 with M1.c1): the kit's rule values | signoff/template/contacts.py (make contacts, signoff/template/template.mk) | fail (tests/cases/template/damage.py, each on its one miss, naming the strip and site): fl_fill_1 without its p-tap Cont under the bottom, the top rail; fl_bufrc_ee_16 without one S/D Cont of its first, middle, last strip of two or more; fl_bufrc_ee_4 without its last n-tap Cont, fl_bufrc_plain_4 without its only one; fl_bufrc_ee_16 without its last site's p-tap Cont (one short), with site 1's moved into site 0 (as many contacts as sites), with its p-tap strip 1 nm short of the right edge; fl_bufrc_conv_4's n-tap piece 5 nm short of site 15's contact place grown 5 nm (it spans the site); fl_bufrc_ee_16's exact place (a 0.34 um end strip: Cnt.c, Cnt.a, Cnt.f) left empty; the library with one damaged cell: that cell alone; copies of the check with the site's comparison (site_at_most.sed) or the strip's (room_at_least.sed) turned round, deliberate test bugs, pass a damage / pass: the cells as drawn (one contact per site, no room); that n-tap piece grown 4 nm; the exact place with its Activ 1 nm short | test_template.sh |
| Liberty states the corner | nom_voltage, nom_temperature, voltage_map (VDD), one operating_conditions group with voltage and temperature, default_operating_conditions naming it: equal to config/corners.env, each read whole in its own group | tests/test_lib_content.sh (lib_facts, check) | fail: operating conditions of 0.9 V / 125 C; its voltage 1 mV off; its temperature 0.1 C off; nom_voltage 1 mV off; nom_temperature 0.1 C off; voltage_map 1 mV off; voltage only at library level; default naming no group / pass: the same values written 0.600 and 27.0 | test_lib_content.sh |
| Liberty units and thresholds | table_lookup, 1ns, (1, pf), delay 50 %, slew 20 / 80 %, slew_derate_from_library 1 | tests/test_lib_content.sh | fail: input_threshold_pct_rise 51, slew_upper_threshold_pct_fall 79, slew_derate 0.99 / pass: the committed files | test_lib_content.sh |
| Liberty load axis | last index_2 >= C of 10 mm of 2 um TopMetal2 (tech LEF, 0.9006 pF) | tests/test_lib_content.sh | fail: one axis ending 0.1 fF short (0.9005), an axis ending at 0.72 pF / pass: every axis ending at 0.9006 | test_lib_content.sh |
| Liberty cell content | area, pg_pin VDD/VSS on every cell; delay, transition, power, capacitance, leakage, timing_sense on every driver; capacitance = max(rise_capacitance, fall_capacitance), cell_leakage_power = the mean of the states (1e-5); no rise_power or fall_power value below 0; leakage every lead's (VDD's, and the input's at VDD while high), internal energy with VDD/2 x the input's dynamic charge of the window (char/make_lib.py) | tests/test_lib_content.sh | fail: the middle driver's first fall_power value -1e-06, the last driver's last rise_power value -1e-06; copies of char/make_lib.py (deliberate test bugs, tests/cases/lib/make_lib_input_*.sed) with the input's lead left out of the leakage, counted while low, the input's half charge left out of the energy, its DC leakage charge kept in it, each caught by its own case on made-up measurements (every lead: state A 160 pW of VDD's 100 and the input's 100 pA, state !A 100 pW with -5 pA into the low input; input charge: +-0.003 pJ from 10 fC with 100 nA of DC input current while high); a cell without pg_pin (VSS) (the first, fl_tap); the middle cell (fl_bufrc_ee_8) without pg_pin (VDD); the last (fl_bufrc_plain_4) without pg_pin (VSS); the first driver without rise_power; the middle driver (fl_bufrc_conv_4) without each table type in turn (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power); its capacitance the smaller of rise / fall capacitance, rise larger then fall larger, or 2e-6 over the larger; its cell_leakage_power the larger state (!A larger) or the smaller (A larger), or 1.05e-5 over / under the states' mean; copies of char/make_lib.py with a deliberate test bug (tests/cases/lib/make_lib_*.sed: capacitance the min, either table's smallest charge, cell_leakage_power the larger state, the limits' check reversed) on made-up measurements (tests/cases/lib/make_lib_cases.py) / pass: those two values 0; capacitance the larger, both orders; cell_leakage_power the mean, both orders, 0.95e-5 over / under; make_lib.py itself on those measurements (the largest charge first, middle or last in the table, rise then fall larger; states unequal both ways; a corner limit at the axis end passes, 1 ps / 0.1 fF past it is refused); the committed files | test_lib_content.sh |
| Committed Liberty = regenerated | every figure within 1 % of the larger, or 0.5 ps on time figures | char/compare_lib.py | fail: a delay 1.05 % over / under; a 20 ps delay 0.51 ps over / under; a capacitance 0.49 fF (2.45 %) off; a load axis point 0.49 fF off (0.5 ps is for time only); a delay 5 % off; one figure among many, the rest exact, named alone: rise_power (5, 2) of the middle driver 1.05 % over / under (the 1 % term, one code path for every figure), fall_transition (2, 5) of the last driver at 20 ps 0.51 ps over / under (the 0.5 ps term); a copy of compare_lib.py taking 1 % of the smaller figure (tests/cases/lib/compare_lib_min.sed, deliberate test bug) on the two cases next / pass: 0.95 % over / under; 0.49 ps over / under; a capacitance 0.95 % off; the same single figures 0.95 % and 0.49 ps over / under; cell_leakage_power 1.01 % larger in the candidate, then in the reference | test_lib_compare.sh |
| Re-simulation of the delay tables | every point of RESIM_POINTS (char/char.env: the tables' corners, centre and every point a case moves) within max(5 % of the simulation, 2 ps); every point of every table by `make resim-full` (reports/resim_full.md) | char/resim.sh (edge cases judged against the simulation make resim kept, RESIM_SIM) | fail, per driver whose committed tables pass: a cell_rise value 5.2 % over / under; where the simulation is 20 ps, 2.1 ps over / under; a cell_fall value halved; a kept simulation offered for another cell (refused); the middle driver against a copy of its simulation holding the file's own delays (the rest exact), each missing on its one value alone: cell_fall (6, 3) 5.2 % over / under, cell_rise (4, 5) at 20 ps 2.1 ps over / under; a copy of resim.sh taking the smaller of 5 % and 2 ps (tests/cases/lib/resim_tol_min.sed, deliberate test bug) on the 4.8 % and 1.9 ps cases ; RESIM_POINTS without one of the corners, the centre or a case's point; RESIM_POINTS naming a point past the table or not i:j (exit 2); the full re-simulation's greatest deviation (char/resim_greatest.awk) on four lines, the greatest first and last, by a copy keeping the least (resim_greatest_least.sed, deliberate test bug); no point line / pass: 4.8 % over / under; 1.9 ps over / under; the committed file; the committed file with no miss against its own delays, the single values 4.8 % and 1.9 ps over / under; the greatest deviation picked first and last | test_resim.sh |
| Verilog models | views/verilog = regenerated from views/lib; the testbench output follows the logic, each edge within 2 ps of the specify value | tests/test_verilog.sh (testbench) | fail: per driver and edge a specify value 3 ps over / under (1 ps is the models' resolution), missing on that arc alone; an inverted gate; one arc among many 1 ps over / under (the middle driver's rise, the last driver's fall) against the regenerated file / pass: every value 1 ps over, every value 1 ps under | test_verilog.sh |
| LEF against the layout | SIZE = prBoundary within 0.1 nm; pin set = layout labels; every pin RECT on its pin's Metal1 | signoff/lefcheck/lef_vs_layout.py | fail, per driver whose committed macro passes, each on a miss of its own kind: SIZE one site wider / narrower, 1 nm wider, 1 nm taller; input pin missing; an extra pin; the pin's first RECT 1 nm past its metal; a RECT moved 1 um (damage); on ee_4, conv_4, plain_4, inv_1: SIZE 1 nm narrower, 1 nm shorter; the output pin's last RECT, VSS's last RECT 1 nm past its metal (the other pins right); the whole library with that output RECT past in one macro: one miss, on that pin of that macro / pass: SIZE 0.05 nm off; the committed LEF; SIZE 0.05 nm under; the output's last RECT 1 nm inside its metal | test_lef.sh |
| Committed LEF = regenerated | identical (diff) | signoff/lefcheck/lefcheck.mk (lef-same) | no edge case (a text diff) | test_lef.sh |
| Line bench: far-end swing | far end within SWING_TOL x VDD (10 %) of each rail | sim/line_verdict.sh (sim/limits.env) | fail, both corners, buf and inv: the high level 0.1 mV under 0.9 VDD, the low level 0.1 mV over 0.1 VDD / pass: 0.1 mV inside each | test_extract_sim.sh |
| Line bench: logic | out and far end on the side of VDD/2 the logic asks, in both input states | sim/line_verdict.sh | fail: out 0.1 mV on the wrong side with the input high, with it low (buf, inv, both corners); cells/CELLS with the opposite logic (damage) / pass: 0.1 mV on the right side | test_extract_sim.sh |
| Line bench: delays | both far-end delays > 0, every measure present | sim/line_verdict.sh | fail: a delay of 0, of -1 fs; a level missing; the inner node cut (damage) / pass: 1 fs | test_extract_sim.sh |
| Line bench: boost | each boosted node past its rail by >= BOOST_MIN_V (0.10 V), at its extreme after the edge that boosts it, in the settled cycle | sim/line_verdict.sh | fail, both corners: of six boosted nodes the third (vneg2, below ground) or the last (vpos2, above VDD) 0.1 mV short, the rest passing; a node checked on the wrong side (damage, test_boost.sh) / pass: 0.1 mV past | test_extract_sim.sh |
| Line bench: forward bias | every node of the extracted cell (each piece of a split node, and the output) passes neither rail by more than FWD_BIAS_MAX_V (0.30 V) over the whole settled cycle, both sides, at the fastest input edge of the Liberty's slew axes; or the (cell, corner) is a listed miss of GAPS.md (`<cell> forward bias at <corner>`) | sim/fwd_verdict.sh (its own verdict, fwd_verdict), sim/line_bench.sh, tests/test_extract_sim.sh (fwd_gate) | fail, both corners: of nine nodes the third (vneg2) 0.1 mV past FWD_BIAS_MAX_V below ground, the last (vx) 0.1 mV past it above VDD, a node boosted above VDD 0.1 mV past it below ground; no node; a value not a number; no VDD; the gate over three cells and both corners with one node of the second cell 0.1 mV over at the last corner only and no GAPS.md row (one miss, naming it), and 0.1 mV under with a row (a stale row: one miss); a result without its verdict; a copy of fwd_verdict.sh taking the least excursion (tests/cases/sim/fwd_peak_least.sed) fails the cases below / pass: 0.1 mV under, each side; the peak's node and value with the extreme node first (vp) and last (vx), below ground and above VDD; each side's greatest, first and last; the over-limit node with a listed row; the benches of make sim, five of them listed misses | test_extract_sim.sh |
| Line bench: settled state | the last two input cycles within LINE_SETTLE_FRAC (0.1 %): each node's highest and lowest level (of VDD), each far-end delay (of itself); cycles 3, 5, 9, 17, LINE_SETTLE_TRIES (4) runs at most | sim/line_bench.sh, sim/settle_change.awk, sim/line_verdict.sh | fail, both corners: a change 1e-7 over LINE_SETTLE_FRAC; no figure; a node line one value short; a copy of settle_change.awk keeping the least change (tests/cases/sim/settle_least.sed) fails the cases below / pass: 1e-7 under; the greatest change first, last, and in a delay | test_extract_sim.sh |
| Line bench over the corners | every corner's result ends "verdict pass" (make sim) | sim/sim_verdict.sh | fail, with each corner in turn the one failing while the others pass, naming it alone: a boosted node below ground and one above VDD 0.1 mV short, the far end's low and high level 0.1 mV past SWING_TOL, the output 0.1 mV on the wrong side of VDD/2, a delay of 0, the settled-state change 1e-7 over; a result file missing / pass: each of them just inside | test_extract_sim.sh |
| Line bench: input edge | the least input slew of the Liberty's axes (char/char.env) / 0.6, 0 to 100 % (83.3 ps) | sim/in_edge.sh | equal to the least index_1 of every committed Liberty file; the least slew first and last in a char.env written for the test; a char.env without slew axes, or with slews that are no number, gives no edge (the bench exits 2) | test_extract_sim.sh |
| Line bench: steps | the peak forward bias at half the steps (1/(2 LINE_STEP_DIV), LINE_RELTOL / 8) within LINE_STEP_TOL_V (1 mV) | sim/line_step.sh | fail: a pair 0.01 mV past LINE_STEP_TOL_V either way round; a peak not a number / pass: 0.01 mV inside either way round, equal; fl_bufrc_ee_4 at the typical corner, run (0.2 mV) | test_extract_sim.sh |
| RC ladder of the bench | R and C totals within 1e-4 of the tech LEF's; LINE_SEGS segments | tests/test_extract_sim.sh (ladder_ok) | fail: the first R 1.5e-4 of the total over / under; the first C 1.5e-4 over; a segment left out / pass: R 0.5e-4 over, C 0.5e-4 under | test_extract_sim.sh |
| Extraction | the extracted netlist holds R and C elements | tests/test_extract_sim.sh (parasitics_ok) | fail: a copy without R, without C / pass: the extracted netlists | test_extract_sim.sh |
| Extraction: one element order | every extracted netlist is in the order signoff/extract/canonical_netlist.sh gives, its R and C values to 4 significant digits (Magic's order changes from run to run, and a value's sixth digit at times: either moves ngspice's last digits, and published figures could not be recomputed equal); the order keeps every R, C (to 4 digits) and other line | tests/test_extract_sim.sh | fail: a netlist as Magic wrote it; two Magic runs of one layout (tests/cases/extract) giving two netlists, or changed elements, or fl_inv_1 other than expected; a changed capacitance giving the same netlist; a value moved in its 4th digit giving the same netlist; two fresh extractions of fl_bufrc_ee_16 (276 R, 241 C; signoff/extract/run_extract.sh, make extract's script, each in its own folder under build/tests/) differing from each other or from make extract's netlist in any byte, or writing no netlist with R and C; a copy of run_extract.sh keeping Magic's own order (tests/cases/extract/raw_order.sed, deliberate test bug) must give two netlists in two fresh runs / pass: the two runs, the extracted netlists; a value moved 1 in its 6th digit gives the same netlist; the two fresh extractions, equal byte for byte to each other and to make extract's | test_extract_sim.sh |
| Slow corner temperature | SLOW_TEMP gives the largest worst far-end delay of TEMP_MIN, 27 C, TEMP_MAX (ties pass) | tests/test_corner_temp.sh (slowest_ok) | fail: 27 C, or TEMP_MAX, 1 ps slower on the rising edge, on the falling edge; a delay missing; each with SLOW_TEMP's worst edge the rise and the fall, the temperatures listed in both orders; copies of slowest_ok taking the least edge or the fastest temperature (tests/cases/corner_temp/*.sed) must get a case wrong / pass: SLOW_TEMP 1 ps slower, or level; the same orders and edges | test_corner_temp.sh |
| Cell LVS | netgen match against the schematic, W and L within the kit setup's 1 %, the .subckt pin order equal, every pin paired in netgen's pin table; a cell without devices: netgen's 'Not checked' verdict with its pin lists equivalent and no unpaired pin, and every node of the extraction a port | signoff/lvs/run_lvs.sh | fail, per cell with a function (ties: the output for the input): pins swapped, a gate moved, a width doubled, the input contact removed, the inner node cut (mark inner_cut), each boost capacitor plate's only contact removed (marks cap_*); for fl_bufrc_plain_4, fl_bufrc_ee_4, fl_bufrc_conv_4, fl_inv_1, fl_tiehi, fl_tielo: the first device's W x 1.015, x 0.985, its L x 1.015, x 0.985, VDD and VSS swapped in the .subckt line; per tap and filler: VSS renamed, a port added, every n-tap contact erased; fl_bufrc_ee_4 with every device's W x 1.005 and MN6's (a middle one) x 1.015: netgen's one property error, MN6's / pass: the cells; the same devices' W x 1.005, L x 0.995; fl_bufrc_ee_4 with every W x 1.005 and L x 0.995 | test_lvs.sh (owner) |
| CDL view in the kit's KLayout LVS | views/cdl/flboost.cdl = the one make_cdl.py regenerates (cmp); every cell with devices matches: the kit's run_lvs.py on the cell's GDS alone against the CDL, its log saying "Congratulations! Netlists match." and its report (.lvsdb) every circuit, pin, net and device pair matched with no error entry (its strict port check writes there); the cell's .SUBCKT ... .ENDS whole in the CDL; a cell without devices: the kit's "unjudged" outcome (no circuit in the report, "don't match" in the log); the only unpaired pins of the extracted cell are its GDS labels on internal nets | signoff/cdl/run_cdl_lvs.sh, signoff/cdl/lvsdb_verdict.py, signoff/cdl/make_cdl.py (make cdl-lvs) | fail: copies of the CDL (tests/cases/cdl/damage.awk) with the first M line dropped, the first sg13_lv_pmos made an sg13_lv_nmos (each in fl_tiehi, fl_bufrc_ee_16, fl_bufrc_plain_4: the first, middle and last cell with such a line), the first cap_cmim dropped (fl_bufrc_ee_4, fl_bufrc_ee_16, fl_bufrc_conv_16): a mismatch of that cell; a copy of run_cdl_lvs.sh reading run_lvs.py's exit code (exit_code_only.sed, deliberate test bug) passes the first damage, which shows the verdict is read / pass: the twelve cells with devices; against each damaged copy the cells beside the damaged one in cells/CELLS order (not every cell: time); fl_tap, fl_fill_1, fl_fill_2 unjudged | test_cdl.sh |
| Study reports (first look, kit alternatives), tabulated from per-bench results | one bench's result missing, or ending "verdict fail" (the first, a middle, the last bench): exit 1, no report; an unchanged copy gives the report made | test_reports.sh (study_inputs) |
| Bootstrapped faults | a fault is caught by LVS, the re-simulation, the line bench, or a droop >= intact + 0.02 V over 1000 ns; the EE design study's T1/T2 state check reports a mismatch | tests/test_boost.sh, studies/ee_design/states.sh | fail: tests/cases/boost/faults.txt (marks: ee_4 MN6's drain cut: LVS, resim, droop; conv_4 the node between MN3 and Cbp cut: LVS, line bench); fl_bufrc_ee_4's schematic with MN6 cut off vneg2 (tests/cases/boost/mn6_cut_states.sed, a patch to a copy): the state check; the hold bench on a stand-in cell (tests/cases/boost/hold_stub.*: per side the extreme early and late in the hold, deeper levels outside it) must give droops 0.10/0.03 V; a copy with the peaks turned round (peak_swapped.sed) must not; the droop judge: the named node, third of four, 0.1 mV short of intact + 0.02 V, another node far over, the node missing: not caught / pass: the intact cell; the schematic as drawn; the droop judge: the named node 0.1 mV past, third or last of four: caught | test_boost.sh (owner) |
| Tie cells at DC | with TIE_LOAD_NA (1 nA) toward the other rail, and unloaded, the output within TIE_TOL (1 %) of VDD of its rail, every corner, extracted | sim/tie_verdict.sh (sim/tie_bench.sh) | fail: each level 0.1 mV past TIE_TOL x VDD, hi and lo, loaded and unloaded, both corners; a level missing / pass: 0.1 mV inside | test_extract_sim.sh |
| Tie cells' Liberty | function and cell_leakage_power against a DC sweep of the supply (leakage from the ground lead) | verify/tie.sh (TOL_TIE_LEAK_PW) | fail: the function turned to the other constant; the leakage doubled; moved by 1.5 tolerances; fed values (verify/tie.sh --meas), one entry off, the other exact, named alone: per tie and corner the leakage 1.04 of its tolerance over / under (the relative term rules at typ, the floor TOL_TIE_LEAK_PW at slow), per tie (typ) the level 0.1 mV past TIE_TOL x VDD toward the other rail and beyond its own; a copy of tie.sh taking the smaller term (tests/cases/lib/tie_tol_min.sed, deliberate test bug) on the leakage 0.96 over / pass: moved by half a tolerance; the committed files; 0.96 of the tolerance over / under; the level 0.1 mV inside, both sides | test_lib_verify.sh |
| Pin access | every signal pin offers >= PIN_ACCESS_MIN (2) on-grid points: a Metal2 track (x) crossing a Metal1 track (y) of the tech LEF where a Via1 lands whole on the pin, its Metal2 pad >= the Metal2 space from other Metal2 | signoff/lefcheck/pin_access.py | ruler: the kit's sg13g2_buf_4 counted by reading its LEF (X 4, A 1; tests/fixtures/pins); fail: a pin with one point, two points with Metal2 0.20 um from one pad, a bar 1 nm short for the second via; a cell's input cut down to one point; one pin short among three (tests/cases/pins/least.lef: 3, 2, 1 points): the 1-point pin first, middle, last, its cell after or before a clean one, fails on that pin alone; copies with only the last pin judged, the comparison turned round (tests/cases/pins/*.sed) must get a case wrong / pass: two points, the Metal2 at 0.21 um; the LEFs; the same cells with that pin at 2 points, in both orders | test_pins.sh (owner) |
| Unmet targets listed | every "NOT MET" target of reports/*.md names its cell in a GAPS.md row | tests/test_reports.sh | fail: GAPS.md without the row of its first unmet target; written targets (tests/cases/reports/unmet_targets.md, three not met among met ones) without the row of the middle or of the last (an "on N mm" target, its cell named after the length), with a row of fl_bufrc_ee_80 for fl_bufrc_ee_8, with one target not evaluated / pass: GAPS.md; the written targets with every row (a met target has none) | test_reports.sh |
| Mission and GAPS.md | every `not built` item of README's mission table has exactly one GAPS.md row of its name and every row names such an item; a built item names a make target or file and tests that exist; a figure row's target is `KEY = VALUE (config/FILE)` with that line in the file, its run a target or test that exists | tests/mission_check.sh | fail: a GAPS.md row removed; a row naming no item; a row for a built item; a state other than built / not built; a row one cell short in either table and in the figure table; the mission heading gone; an item twice; README or GAPS.md missing, or empty; a figure's key unknown, its value changed, its target in free text, its run no target; the figure section gone; a built item checked by a test that does not exist; the listed misses' section gone, a listed miss one cell short, naming a test that does not exist; each failing with its own reason / pass: README and GAPS.md | test_mission.sh (owner) |
| Words | no project file holds a phrase of tests/cases/words/forbidden.txt (a document cited by file name or path, the rules or a target credited to another file or a tracker, a person doing the work) | tests/test_mission.sh | fail: README with each phrase added / pass: every file git lists | test_mission.sh (owner) |
| Liberty read by OpenSTA | no Warning, no Error | char/sta_read.tcl | fail: an unknown table template; a copy with the middle cell renamed (that cell alone not found) / pass: the committed files | test_lib_sta.sh (owner) |
| Block: tap gap | largest tap gap of a row < 20 um (LU.a / LU.b) | block/checks.tcl (check_tap_gap) | fail: 20.00 um in the routed block; judge_tap_gaps fed rows: one row at 20.00 um among rows under it, in the middle and last; a row end 20.00 um past its last tap (row_tap_gaps); no gap at all; the largest first and last on checks.tcl with largest and least swapped (tests/cases/block/swap_largest.sed, must be caught) / pass: 19.99 um in the routed block; 19.99 um in the middle and last; a row end 19.99 um past its last tap; unequal gaps with the largest (19.50) first and last, picked both times (tests/cases/block/judges.tcl, judges.want) | test_block.sh (owner) |
| Block: long nets | every driver stage drives >= 500 um of routed net | block/lib.sh (block_net_long_enough) | fail: 499.9 um; over every stage's net (block_shortest_net on a copy of pnr.log): one net at 499.9 um among longer ones, in the middle and last; a net without a length, in the middle; the shortest first and last on lib.sh with least and greatest swapped (tests/cases/block/swap_least.sed, must be caught) / pass: 500.0 um; 500.0 um in the middle and last; the shortest (500.5 um) first and last, picked both times; the block's nets | test_block.sh (owner) |
| Block: slack | worst slack >= 0 at every corner | block/lib.sh (block_slack_ok) | fail: clock 2 ps under the path; -0.001, -0.000, FAIL, none; over corners (block_corners_slack on a summary of three): -0.001 in the middle and last, -0.000 in the middle, FAIL last, a corner without a line; the least first and last on lib.sh with least and greatest swapped (swap_least.sed, must be caught) / pass: 2 ps over; 0.000; over corners: 0.000 in the middle and last, every corner 0.000, unequal slacks with the least first and last, picked both times; the block's corners | test_block.sh (owner) |
| Block: stage delay | each stage's worst delay within its budget (SDC_STAGE_NS, config/corners.env); every delay and the budget a number (the budget > 0), at least one delay per stage | block/sta.tcl (judge_stage_delays, block/checks.tcl) | fail: a stage's worst delay 1 ps over its budget, in the middle and last of its delays; the worst first and last with largest and least swapped (swap_largest.sed, must be caught); no delay at all; a delay "nan" first and in the middle, "abc" in the middle and last, empty in the middle; the budget empty, "abc", "nan", 0 (each an error, never a pass; tests/cases/block/judges.tcl) / pass: a stage delay at its budget, in the middle and last; the worst first and last, picked both times | test_block.sh (owner) |
| Block: LVS | netgen match with no property errors (kit tolerance 1 %) | block/lib.sh | fail: a device 1.2 % wider, doubled; TopMetal2 removed; the block's report with one cell (the second, the last) matching "with property errors", with netgen's list of cells with property errors appended, with the final result of a failed top / pass: 0.8 % wider; the block; the block's report as it is | test_block.sh (owner) |
| Block: DRC, antenna rules | 0 items of the kit's `run_drc.py --no_density`; 0 items of the kit's antenna rules (`run_drc.py --antenna_only`, Ant.a..Ant.i), each report read whole (it parses, lists its rules, the antenna report each of Ant.a..Ant.i, and holds only items of a listed rule) | signoff/drc/run_drc.sh (deck full, antenna) via block/run.sh (block/lib.sh: block_drc_count, block_antenna_count) | fail: a Metal1 sliver 0.08 um from the rail (M1.b); below the die of a copy, a floating gate (0.1 um^2 of GatPoly on Activ, no diffusion on its net) whose Metal2 wire sets its cumulative Metal2 to gate area ratio 0.5 over the kit's Ant.b (200.5 against 200, read from the kit): Ant.b_Metal2 (and the cumulative Ant.b of the layers above) at that gate and nowhere else / pass: the block; in the same copy a second such gate 0.5 under Ant.b (199.5), no item | test_block.sh (owner) |
| Block: power grid kept off the bootstrapped drivers | the platform's grid script (its pdn.tcl) at floorplan, rebuilt after placement by openroad/fl_pdn_keepout.tcl: no grid shape from Metal2 to TopMetal1 over an instance whose LEF has shapes there (an error otherwise); LVS match with no cell's internal net pulled out to the block's wiring (block_lvs_shorts) | openroad/fl_pdn_keepout.tcl (fl_check_grid_keepouts), block/lib.sh (block_lvs_shorts) | fail: a copy of block/pnr.tcl without the keep-out (tests/cases/block/no_grid_keepout.sed, deliberate test bug), the west-end drivers under the first TopMetal1 stripe: LVS mismatch naming shorted nets of exactly the bootstrapped drivers at the west end (fl_bufrc_ee_4, fl_bufrc_ee_16, fl_bufrc_conv_8) / pass: the block as made (no shorted net); the west-end drivers moved 19.2 um into the core, off the stripe (off_stripe.sed, a variant), with and without the keep-out: LVS match, no short | test_block.sh (section 5) |
| Block: route, placement | 0 route violations; every cell placed on a VSS-bottom row | block/lib.sh, block/checks.tcl | fail: a 1-violation report, a 3-violation report (counts 3), a driver one row up (the first; the middle stage's up, the last stage's down), a driver UNPLACED (the first; the middle stage's, the last stage's: that one reported), no filler left / pass: one filler left; the middle and last stages' drivers one double row off; the block | test_block.sh (owner) |
| Spec | config/corners.env agrees with the process spec, cornerCAP.lib, the SDC, the Liberty files, the ladders, the RCX rules, the SPEF and STA | config/spec_check.sh | fail: each kind of value changed in a copy of each side; one corner's value (the last corner's Liberty: last pin's max_transition, max_capacitance, nom_voltage; its MIM section) 1e-5 over, under, the other corner agreeing; the slow ladder's last R moving the total 1.5e-5 over, under; a block run written for the test: the last corner's SPEF with its first or last resistance 2.5e-4 over, under off its factor (others 0.5e-4), its last C 2e-6 over, under, its STA reading the first corner's SPEF; a copy taking the least deviation (least_deviation.sed) must pass it / pass: the files as made; the same values 1e-7 over, under; the ladder R 0.5e-5 over, under; SPEF resistances 1.5e-4 over and under, C 5e-7 over (test_spec.sh, section 5) | test_spec.sh, test_block.sh (owner) |
| Reports | every published figure recomputed equal; Liberty area = LEF SIZE | tests/test_reports.sh | fail: one figure changed; one area changed; min and max (or < and >) swapped in a copy of each pick (tests/cases/reports/*.sed: the retention look's droop range, the EE study's fastest option, largest plates, greatest forward bias, C range, the reason of FWD_BIAS_MAX_V, the state check's NMOS and PMOS drive, device_width.py's span and sites, the kit alternatives' fastest kit-built device and fastest rival: kit_alt_*.sed); retention: vneg2 of fl_bufrc_ee_4 at 27 C without its peak, end or droop, that bench without a result; conv_reading at slow: the drawn reading's rise or fall delay nan or missing, the rail reading's v1n 0.1 mV over VDD/2, nan or missing, either bench not run; EE study: one result of three (second or last) with each kind of miss (forward bias, boost, swing, a value missing, bench error, no verdict, no result), the cell missing a limit at one corner and line of four (third or last), the fastest option missing a limit (each kind) or its delay, the largest plates with forward bias, a junction current 0.01 % over or equal to the static current (each side), a boosted level missing; T1/T2 states: MN5 at T1 and MP5 at T2 0.1 mV under VDD/2, MN1 at T2 and MP5 at T1 0.1 mV over OFF_MAX_V, a measure missing; device_width.py: 1 nm past 4 sites / pass: the regenerated reports; each pick with its extreme first and last (retention_droops.txt, device_width_cells.txt, the EE study's picks, kit_alt_figures.txt); every edge 0.1 mV (0.01 %) inside, with a conducting device's drain 0.4 V from its source; exactly 4 sites; a forward-bias miss alone (reported, not failed) | test_reports.sh (owner) |
| Liberty verification | every Liberty entry type of every driver at every corner within verify/verify.env's tolerances of an independent simulation | verify/check.sh | fail: each recipe of tests/cases/lib_damage, every figure moved by 1.5 tolerances from its measured value; one figure among many, the rest exact (check.sh fed a dump of the middle driver's typical measurement, section 3d), 1.04 of its tolerance over / under, naming its type alone, per term: cell_rise (relative), cell_fall (2 ps floor), fall_transition (relative), rise_transition (floor), rise_power, rise_capacitance (under), fall_capacitance (over, capacitance with it), one leakage state, cell_leakage_power, the state difference, nom_voltage / nom_temperature 2e-6 off; capacitance the smaller of rise / fall capacitance (rise larger, then fall larger), 2.1e-6 over / under the larger; copies of verify/tol.awk and check.sh taking the smaller (tests/cases/lib/tol_min.sed, check_cap_min.sed, deliberate test bugs) on the cases inside; every lead (section 3e): each driver's measurement worked out again by verify/entries.awk from its kept raw file with the input's lead left out of the leakage, and apart with the input's charge left out of the energy, fails the committed file naming leakage_power (rise_power, fall_power) wherever that moves a figure by over 1.5 tolerances, each kind caught at one cell and corner at least; verify/kcl.awk fed one state's operating points (72 pW with the input high: VDD's 100 pA and the input's 20 pA; 60 pW low), copies leaving the input's lead out or counting it while low (tests/cases/lib/kcl_input_lead_*.sed, deliberate test bugs) get a state wrong / pass: every figure moved by half its tolerance from its measured value; a recipe whose damage the file cannot show (rise and fall capacitance one value to its digits, or within a quarter tolerance: if-digits, if-distinct); the committed files; the single figures 0.96 of the tolerance over / under; 0.5e-6 off; capacitance the larger, both orders, 1.9e-6 over / under | test_lib_verify.sh (owner) |
| Kit anchor | every point of each table type of the project's characterisation of the kit's sg13g2_inv_1, sg13g2_buf_4, sg13g2_buf_16 (extracted by the project's Magic flow, char/ with its settings, the kit's typical corner and axes) against the kit's typical Liberty: the median deviation within ANCHOR_<TYPE>_MEDIAN_PCT, every point within ANCHOR_<TYPE>_POINT_PCT (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power, power_sum), the pin capacitances and the leakage within ANCHOR_<FIGURE>_PCT (config/kit_anchor.env: the measurement widened by 2 points each side) | kitref/anchor_judge.py | fail, on the middle cell's file (the others as made), each missing on its own line and on no line of another cell: per table type the median 0.01 point past each end; one point 0.01 past each end, first (0, 0) and last (6, 6) in the table (power_sum: the rise edge moved for over, the fall edge for under); the pin capacitances and the leakage 0.01 past each end; the first cell and the last cell alone one point past; copies of the judge with the greatest over and under turned round (tests/cases/kit_anchor/over_is_least.sed) and the median read as the mean (median_is_mean.sed), deliberate test bugs, get cases wrong / pass: each of them 0.01 inside; 25 points 0.01 inside the median's limit with 24 far over it inside the point limit (the median, not the mean); the three cells as made | test_kit_anchor.sh (owner) |
| No kit | every sign-off target and test fails saying nokit | config/kit.sh | fail: PDK_ROOT empty or unset-to-empty, for every target and test / pass: the kit | test_nokit.sh (owner) |
| Edited inputs checked before any work | every make target but clean and distclean stops while the Makefile is read, on one line `check_inputs: FILE:LINE: what`, nothing built: cells/CELLS (a name once; kind driver, logic, tie, tap or filler; each kind's columns; the cell's .tcl drawing it in whole sites, its .spice's `.subckt` pins = the row's + VDD, VSS; boost "-" or nodes ending + or -, each a net of the schematic, no pin, named in the Tcl that draws it), config/corners.env (every key read, of its type; models and MIM corners sections of the kit's cornerMOSlv.lib / cornerCAP.lib; temperature within TEMP_MIN..TEMP_MAX; supply within 0.41..1.20 V; MIN <= TYP <= MAX; derates early <= late), config/template.env (lengths on the 0.005 um grid, SITE_W x ROW_H the kit's CoreSite, CELL_H = 2 ROW_H), config/line.env, config/targets.env, config/kit_anchor.env (numbers, ranges lo <= hi, the kit's sections and Liberty file); every .env line KEY=VALUE, each key once | config/check_inputs.sh, config/check_inputs.awk, the top Makefile | fail (`make help` on a copy, each on its line and reason, within 5 s): a cell listed twice; kind logik; 7 columns; a DOS line end; a row starting with a blank; a '#' in a row; a name with '-'; a tap's input, a filler's logic or boost not "-"; a tie with an input, output "-", logic high, a boost; a driver without its boost column, logic bufx; input VDD; input = output; output Z the .subckt lacks; a port VNW the row lacks; the .subckt of another name, none; boost without a sign, split by ';', a node no net (vneg3), a pin (X), a net the layout does not name (vneg2 renamed in the schematic alone); a row without its folder; the .tcl or .spice removed; the .tcl drawing another cell, 3.5 sites; TYP_VDD 1.21, SLOW_VDD 0.40, 0.60V; SLOW_TEMP -40.1 (0.1 under TEMP_MIN), TYP_TEMP 150.1; model mos_tx, MIM cap_xcs; SLOW_CAP deleted; TYP_VDD twice, "TYP_VDD =", a blank after its value; corner Slow; TYP_RC mid; RC_RS_MOHM_TYP 14.51 (over MAX); SDC_LOAD_PF 5fF; SLOW_MAX_TRANSITION_NS 0; SDC_DERATE 1.06,1.05; TEMP_MAX -40.1; RAIL_W 0.443, PSD_ZONE_EDGE 0.351; SITE_W 0.485; ROW_H 3.775 with CELL_H 7.55; CELL_H 7.555; KIT_SITE NoSite; KIT_PSD_Y1 3.785 (over ROW_H); PIN_ACCESS_MIN 2.5; LINE_W 2.003, LINE_LAYER TopMetal1, LINE_SEGS 0; TARGET_CELL fl_inv_1, a ratio 0.35x, PLAIN_PREFIX matching no driver; an ANCHOR_ range 3.01,3.0 and one number; KIT_MODEL mos_typ; a Liberty file the kit lacks; SETTLE_KIT 0 / pass: the committed inputs; fl::begin 4 sites; TYP_VDD 1.20, SLOW_VDD 0.41 (the range's ends); SLOW_TEMP -40 (TEMP_MIN, committed), TYP_TEMP 150 (TEMP_MAX); model mos_ff, MIM cap_wcs; RC_RS_MOHM_TYP = MAX; SDC_DERATE 1.05,1.05; RAIL_W 0.445; KIT_PSD_Y1 = ROW_H; an ANCHOR_ range 3.0,3.0; views/, reports/ and build/ of the copy unchanged after every case | test_config.sh (owner) |
| Main job | publishes only when every check passed; a killed DRC leaves no count | flow/ | fail: a DRC killed, a part of a parallel run killed, a new driver with a spacing cut, a failing pip install / pass: a new, a wider and a removed driver | test_flow.sh (owner) |

## Inputs missing or garbled

A check that cannot run fails: each gate, the case that removes or garbles its input (or makes its
tool answer "not found") and must fail, and the test that runs it. tests/test_inputs.sh runs the
gates' own scripts on such inputs; a bench that could not run exits 2 with "verdict error", an
LVS that could not run gives the verdict "error", so neither reads as a caught damage.

| gate | case: must fail | test |
|---|---|---|
| DRC of every cell, DRC alone | the GDS cut to 300 bytes: no count; KLayout's Python not found: no count; a DRC killed; a count missing, empty or not a number | test_inputs.sh (drc_gds_cut, drc_no_python), test_flow.sh, test_drc.sh |
| Near copy of a kit cell | the GDS cut short | test_inputs.sh (xor_gds_cut) |
| Template contacts | the GDS cut in half; the GDS missing; a cell not in cells/CELLS; no Cont; a driver without GatPoly; the kit's rule table missing: exit 2, "CANNOT JUDGE" | test_template.sh (gds_cut_short, gds_missing, cell_not_in_table, fill_1_no_cont, ee_4_no_gatpoly, kit_rules_missing) |
| Liberty states the corner, units, load axis, cell content | a threshold line, the time unit, a load axis deleted; the file cut at line 700 | test_lib_content.sh (threshold_line_deleted, units_line_deleted, load_axis_deleted, file_cut_short) |
| Committed Liberty = regenerated | the regenerated file cut in half | test_inputs.sh (compare_lib_cut) |
| Re-simulation | the Liberty cut in half | test_inputs.sh (resim_lib_cut) |
| Verilog models | the Liberty cut in half | test_inputs.sh (verilog_lib_cut) |
| LEF against the layout, committed LEF | the LEF cut in half; the committed LEF with a syntax error | test_inputs.sh (lef_vs_layout_cut), test_flow.sh |
| Line bench (swing, logic, delays, boost, forward bias) | ngspice not found (exit 2, verdict error); the extracted netlist cut in half; an empty netlist (exit 2); a level missing; no settled-state figure; a forward-bias set without nodes, without VDD, with a value not a number; a result without its forward-bias verdict; a result file missing in the verdict over the corners | test_inputs.sh (line_no_ngspice, line_netlist_cut, line_netlist_empty), test_extract_sim.sh |
| RC ladder of the bench | the tech LEF missing; a segment left out | test_inputs.sh (rcline_no_lef), test_extract_sim.sh |
| Extraction, one element order | Magic not found; an empty netlist to order | test_inputs.sh (extract_no_magic, canonical_empty) |
| Slow corner temperature | a delay missing | test_corner_temp.sh |
| Cell LVS | Magic not found, netgen not found (verdict error); an empty schematic (verdict error) | test_inputs.sh (lvs_no_magic, lvs_no_netgen, lvs_schematic_empty) |
| CDL view in the kit's KLayout LVS | the CDL cut in half (the cell cut and the last cell), cut just before the last cell's .ENDS (the kit alone matches it), missing; an empty GDS; KLayout's Python not found: verdict error, never match; make cdl-lvs on the cut CDL fails and writes no result; the kit's report cut in half: lvsdb_verdict.py exits 2 (error); make_cdl.py on a schematic with an R line, with a pin cells/CELLS does not name, without a cell's schematic: exit 2, no file | test_cdl.sh |
| Bootstrapped faults | ngspice not found in the hold bench (exit 2); a line bench that did not run is no catch (test_boost.sh asks exit 1 and verdict fail) | test_inputs.sh (hold_no_ngspice), test_boost.sh |
| Tie cells at DC, tie cells' Liberty | ngspice not found in the tie bench (exit 2) and in verify/tie.sh; a level missing | test_inputs.sh (tie_no_ngspice, verify_tie_no_ngspice), test_extract_sim.sh |
| Pin access | an empty LEF | test_inputs.sh (pin_access_empty) |
| Unmet targets listed, mission and GAPS.md | GAPS.md without the row; README or GAPS.md missing, empty, a table garbled | test_reports.sh, test_mission.sh |
| Words | the phrase list missing or empty (a miss before the scan) | test_mission.sh |
| Liberty read by OpenSTA | the Liberty cut in half | test_inputs.sh (sta_read_lib_cut) |
| Block: route, LVS, DRC, antenna rules, slack, long nets, placement | the route report missing; an empty LVS report; the GDS cut short; the antenna rules on the GDS cut short and on a missing GDS; their report, after a run that ended well, emptied, with an entry that is no item, without its last rule (Ant.i): no count written, never 0 (a stand-in KLayout Python spoils the report, a deliberate test bug); an empty slack; an empty length; an empty DEF | test_inputs.sh (block_*: block_antenna_gds_cut, block_antenna_gds_missing, block_antenna_report_empty, block_antenna_report_entry_unknown, block_antenna_report_rule_lost) |
| Block: stage delay (block/sta.tcl) | on copies of make block's results, the copy as it is passing first: the plan without its stage lines; the middle stage's line cut after its cell (no arc, STA_FAIL); the last stage's output net one the netlist lacks (no arc); SDC_STAGE_NS missing from the spec, "nan", "abc" (the judge's STA_FAIL); the SPEF cut in half; the Liberty with the middle stage's driver stripped of its timing group (no arc); the judge fed no delay, delays and budgets that are no number (judges.tcl) | test_inputs.sh (block_sta_*), test_block.sh |
| Block: power grid keep-out, shorted nets | fl_pdn_keepout given no grid script: an error before the grid is touched; block_lvs_shorts on an empty netlist and on one whose instance has fewer nets than its cell's ports: exit 1 | test_inputs.sh (grid_keepout_no_script, lvs_shorts_empty, lvs_shorts_nets_missing) |
| Reports | a regenerated report missing (a miss before the comparison) | test_reports.sh |
| Liberty verification | a .meas with one cell_rise line deleted (check.sh now holds every table type to VERIFY_POINTS); an empty .meas; a raw leak or pt line of the wrong length (verify/entries.awk stops, measure.sh writes no .meas) | test_inputs.sh (verify_meas_line_deleted, verify_meas_empty) |
| Kit anchor | our file cut in half, a table deleted, the cell missing, the kit's Liberty missing, a limit missing, a limit not a number: the judge exits 2 (cannot judge); the characterisation on an empty netlist fails and writes no Liberty | test_kit_anchor.sh |
| No kit | PDK_ROOT empty or unset-to-empty | test_nokit.sh |
| Edited inputs checked before any work | each checked file removed (cells/CELLS, config/corners.env, template.env, line.env, targets.env, kit_anchor.env), corners.env emptied, a cell's .tcl or .spice removed, a row without its folder, the kit's cornerMOSlv.lib absent (says nokit), a DOS line end, a line not KEY=VALUE; on a broken copy make all, make -n all, make -j2 all, make test, make drc, make char, make -s print-CELLS and make help each exit 2 on the one line | test_config.sh |
| Main job | a DRC killed; a failing pip install | test_flow.sh |
| Spec | a key deleted from the spec (SDC_LOAD_PF, RC_RS_MOHM_MAX, TYP_MAX_TRANSITION_NS, SLOW_RC); the SDC's set_load deleted; a Liberty's default_max_transition deleted | test_spec.sh (spec_no_*, sdc_no_load, lib_no_default_max_transition) |
| Block: tap gap | a block with no row of the site (an error, never a gap of 0) | test_inputs.sh (block_tap_gap_no_rows) |

## Time budgets

Seconds each test may take on 2 quiet cores in a clean clone (`taskset -c 0,1`, empty HOME), so that
CI ends within the 40 minutes asked: each test's share of run J of reports/ci_time.md (9ecbd5d, 2
quiet cores, 2918 s in all), scaled to 2400 s in all, at least 10 s, up to the next 5 s. tests/run
prints a warning line for a test over its budget and for a test without one; time is noisy, so
it never fails on time. "Measured" is run J. Every large test is over: GAPS.md, the CI time row,
and reports/ci_time.md for why. test_template came after run J: its figure is `taskset -c 0,1 bash
tests/test_template.sh` on cores shared with other runs (load 7; 9.5 s, 13.1 s of CPU), rounded up. test_cdl too:
its figure is `taskset -c 0,1 bash tests/test_cdl.sh` with `make cdl-lvs` from scratch (12 kit LVS
runs of 4.9-6.5 s each, then 26 more on the damaged copies and the cells without devices), on
cores shared with other runs: 127 s at load 2 (201 s of CPU), 138 s at load 8-10, rounded up. test_config
too: `taskset -c 0,1 bash tests/test_config.sh` at load 11, 24.5 s (13.5 s of CPU), rounded up; 86
make runs on broken copies end in 13-120 ms each, the 14 on passing copies read every make file.

| test | budget (s) | measured (s) |
|---|---|---|
| test_block | 545 | 658 |
| test_resim | 110 | 128 |
| test_boost | 60 | 71 |
| test_lvs | 35 | 41 |
| test_drc | 210 | 253 |
| test_extract_sim | 45 | 49 |
| test_lib_verify | 480 | 579 |
| test_corner_temp | 55 | 65 |
| test_inputs | 15 | 15 |
| test_lef | 15 | 13 |
| test_lib_compare | 15 | 18 |
| test_lib_content | 10 | 2 |
| test_lib_sta | 10 | 0 |
| test_mission | 20 | 22 |
| test_nokit | 10 | 1 |
| test_pins | 10 | 9 |
| test_reports | 355 | 428 |
| test_spec | 25 | 28 |
| test_template | 10 | 10 |
| test_cdl | 140 | 138 |
| test_verilog | 10 | 3 |
| test_xor | 10 | 8 |
| test_kit_anchor | 70 | 85 |
| test_config | 25 | 25 |
| test_flow | 355 | 427 |

## Tolerances and simulation settings

Every tolerance and simulation setting that sets a check's accuracy: its value, where it is
used, and where the value comes from (a measurement and the run that made it, or what the check
is for). "Seen" is the largest misfit over every timed cell (fl_inv_1 and the drivers) at both
corners. Three had been widened after a failure and are set again from measurements: the
leakage floor TOL_LEAK_PW (0.02 pW, now 0.005 pW), the KCL floor VERIFY_IFLOOR_DC (1e-13 A, now
1e-14 A) and the re-simulation's step limit (1/400 of a run, now RESIM_STEP_DIV 1500). Where a
bench sets no option, ngspice's defaults hold (reltol 1e-3, abstol 1e-12 A, vntol 1e-6 V,
trtol 7). "No run recorded": the figure is stated in the file named, without the command that
measured it.

| setting | value | used in | where the value comes from |
|---|---|---|---|
| TOL_LEAK_REL, TOL_LEAK_PW | 1 % or 0.005 pW (was 0.02 pW) | verify/check.sh via verify/tol.awk: leakage_power per state, cell_leakage_power | measured, `make verify` (the check lines, build/verify/check-CORNER-CELL.txt; 60 figures): at typ 0.007 pW (0.002 %, fl_bufrc_ee_16 input high, 353 pW); at -40 C, where the floor decides (under 0.5 pW), 0.00053 pW (fl_bufrc_conv_8 input high, 0.2588 against 0.2583 pW): the floor is 9 x that, 13 x under the smallest state difference (0.068 pW, fl_inv_1 at -40 C) and under a factor 2 on the smallest state (fl_inv_1 input high, 0.032 pW at -40 C); every lead counted (the input's while high). The 0.02 pW was twice a transient's 1e-14 A resolution, gone with the operating points. Edges (test_lib_verify.sh 3b): wherever both states and the mean lie under 0.5 pW (fl_inv_1, fl_bufrc_ee_4, fl_bufrc_conv_4, fl_bufrc_plain_4 at -40 C) the three moved 1.04 floors up or down fail, 0.96 floors pass |
| KCL of a leakage operating point, VERIFY_IFLOOR_DC | 0.5 % of the supply's current or 1e-14 A (was 1e-13 A) | verify/kcl.awk (verify/measure.sh) | measured, `make verify-measure` (the "leak STATE POWER kcl RESIDUAL ALLOWED" lines of build/verify/meas/CORNER/CELL.raw; 40 states): largest residual 6.9e-14 A (fl_bufrc_conv_16 typ input high, 1.5e-4 of its 457 pA: the 0.5 % holds it), 6.6e-16 A at -40 C; no residual over 0.35 % of its supply's current (fl_bufrc_conv_4 -40 C input high, 4.1e-16 of 118 fA); the smallest allowance is 21 x its residual (fl_bufrc_conv_4 -40 C input low, 6.6e-16 of 742 fA). 1e-13 A was set for 4e-14 A residuals at -40 C while the supply's current was taken with VSS at 0 V, since put down to the solver's pivoting (verify.env). Edges (test_lib_verify.sh 3c): a residual 1.04 x the allowance fails, 0.96 x passes, with a 1 fA supply (the floor rules) and a 457 pA one (the 0.5 % rules), either sign, both input states; one solution of the two missing fails |
| RESIM_STEP_DIV | steps at most 1/1500 of each run (was 1/400); print step 1/4000; reltol 1e-5, trtol 1 | char/char.env, char/resim.sh, char/resim_bench.sp.in | measured with char/resim_step.sh (every index point of every timed cell at both corners, at two step limits, each from a copy of char/): 1/400 against 1/1500 moved fl_inv_1's typical delay at 25 ns and 1 fF by 0.73 % (5.568 against 5.608 ns, 15 % of the 5 % tolerance), where finer steps converge (5.613, 5.616, 5.617 ns at 1/3000, 1/6000, 1/12000); every driver within 0.21 % (`bash char/resim_step.sh build/tolfloor/resim_step_400 build/tolfloor/resim_step_400.md 400 1500`). 1/1500 against 1/6000: within 0.72 % (14 % of the tolerance) at fl_inv_1's typical 0.05 ns, 1 fF point (147.3 against 146.2 ps; 146.7 and 146.0 ps at 1/3000 and 1/12000: the truncation control's own scatter there), every other row within 0.2 % (3.9 % of the tolerance) (`bash char/resim_step.sh build/tolfloor/resim_step build/tolfloor/resim_step.md`; `bash char/resim_step.sh build/tolfloor/resim_step_3000 build/tolfloor/resim_step_3000.md 3000 12000`). Cost: 750 s against 446 s over the 20 runs, 8 at once (1.7 x) |
| re-simulation tolerance | max(5 % of the simulation, 2 ps) per point | char/resim.sh | what it is for: a halved delay, or a table a few % off, anywhere; the committed files lie within 0.63 % (fl_inv_1 -40 C, 0.5 ns, 1 fF; the 1/1500 runs of `bash char/resim_step.sh build/tolfloor/resim_step build/tolfloor/resim_step.md`) |
| re-simulation settling | the output within 0.1 % of the rail before each measured edge, the half period doubled up to 8 times | char/resim_bench.sp.in | at 1 % a fl_inv_1 slow-corner fall came out 2.4 % early (resim_bench.sp.in; no run recorded) |
| TOL_DELAY_REL, TOL_DELAY_NS | 2 % or 2 ps | check.sh: cell_rise, cell_fall | seen (`make verify`) 0.21 % on the drivers, 0.72-1.05 % at fl_inv_1's 1 fF points with the fastest input (1.788 against 1.769 ns at -40 C), where the re-simulation's own delay moves by 0.7 % between step limits of 1/400 and 1/12000 (RESIM_STEP_DIV runs); a halved delay is 50 % off |
| TOL_SLEW_REL, TOL_SLEW_NS | 3 % or 2 ps | check.sh: rise_transition, fall_transition | seen (`make verify`) 0.99 % (fl_bufrc_conv_4 typ, 25 ns, 1 fF) |
| TOL_POWER_REL | 5 % | check.sh: rise_power, fall_power | seen (`make verify`, half the input's charge on each edge, steps a tenth of the ramp) 2.1 % (fl_bufrc_plain_4's fall at 250 ns, 1.44 pF, -40 C), 2.0 % (fl_inv_1's rise at 25 ns, 0.18 pF, typ); the two tables differ by 1.1-23 % over the points measured, a doubled one is 100 % off |
| TOL_CAP_REL | 5 % | check.sh: rise_capacitance, fall_capacitance, capacitance | seen (`make verify`) 0.70 % (fl_bufrc_ee_4's fall at -40 C; verify.env states 1.0 %); a factor 2 is 100 % off |
| TOL_CAP_DIGITS | 2e-6 | check.sh: capacitance = max(rise_capacitance, fall_capacitance) | the 6 digits the Liberty is written with |
| TOL_LEAK_DIFF_REL, TOL_LEAK_DIFF_MIN | the state difference (sign and size) within 25 % of itself, judged where it exceeds 2 % of the mean | check.sh | holds which state leaks more (damage 04, the states swapped) apart from the per-state tolerance, which tells fl_bufrc_ee_4's states (3.4 % apart at typ) only while under 1.7 % (verify.env; no run recorded for the 25 %) |
| TOL_TIE_LEAK_PW | 0.001 pW | verify/tie.sh | seen 0.00006 pW (fl_tiehi -40 C; test_lib_verify.sh's tie lines); a factor 2 on fl_tielo's 0.0036 pW at -40 C is caught |
| index point match | 1e-4 relative | check.sh (same) | a measured point must be an index point of the file, whose axes carry 6 digits |
| VERIFY_POINTS | 9 of 49: the table's corners, edge middles, centre | verify/measure.sh | coverage, not accuracy: every point's delay is also re-simulated |
| verify: hold and steps | each state held 2 tr + 12 tau C (VERIFY_TAU_TYP 8, VERIFY_TAU_SLOW 100 ns/pF; at least HOLD_MIN), doubled until the output sits within 0.01 % of its rails; steps at most 1/2000 of the run and a tenth of the input ramp; trap, reltol 1e-5, trtol 1, abstol 1e-12 A, vntol 1e-6 V | verify/bench_verify.sp.in | tau: fl_bufrc_plain_4's 1.44 pF edge, 11.5 ns typ and 157 ns slow for 20-80 % (1.4 tau); at half the ramp fl_inv_1's slow fall energy at 1.44 pF came out 5 % off, and without the ramp limit the 0.01 % test sees a 1 fF output's ringing (bench_verify.sp.in, README.md; no run recorded); with half the input's charge booked to each edge, that energy at 0.5 ns came out 0.0002132 pJ at a fifth of the ramp (6 % off the Liberty's 0.0002004), 0.0002064-0.0002040 at a tenth to a fiftieth with or without the ramp cut in 8 breakpoint pieces (a copy of the bench on those points; the pieces alone left a 1 fF output unsettled at 0.05 ns), so a tenth: 1.4-2.0 x the time of fl_inv_1's run, 1.4 x fl_bufrc_ee_4's (typ) |
| verify: input capacitance ramps | VERIFY_CAPRAMP_TYP 10 ns, VERIFY_CAPRAMP_SLOW 100 ns, also 2 x and 4 x, the largest kept | bench_verify.sp.in | 10 x the cell's smallest-load delay (0.6 ns typ, 7 ns slow), so the charge the switching cell pulls back through its gates is counted |
| leakage operating points | reltol 1e-3, abstol 1e-16 A, started from a settled transient (gear, reltol 1e-6, abstol 1e-16 A, vntol 1e-9 V) held VERIFY_LEAKHOLD (1e4 x HOLD_MIN) in verify, LEAKHOLD_TYP / LEAKHOLD_SLOW (1 ms) in char | verify/measure.sh, verify/bench_verify.sp.in, char/char_cell.sh, char/bench_char.sp.in | a tighter reltol does not always converge at fA-pA at -40 C; fl_bufrc_ee_4's boosted nodes decay for ~1 ms at typ (verify/README.md; no run recorded). The seed transient's options: no run recorded |
| characterisation steps | at most 1/2000 of a run, reltol 1e-5, trtol 1; each input ramp a PWL of RAMP_SEGS (5) pieces | char/bench_char.sp.in | held by verify/ to the figures above (`make verify`); the step limit of a fifth of the ramp over the whole run it replaced cost 30-60 % more time (README.md) |
| characterisation settling | window from SETTLE_TYP 40 / SETTLE_SLOW 400 ns/pF, doubled at most MAX_TRIES (6) times until the output is within 0.1 % of the rails at both window ends; each state held at least HOLD_MIN_TYP 30 / HOLD_MIN_SLOW 300 ns (also the re-simulation's and verify's) | char/bench_char.sp.in, char/resim_bench.sp.in, verify/bench_verify.sp.in | looser settling shifted slow-corner small-load figures by 3 % (char/README.md; no run recorded); HOLD_MIN lets a bootstrapped cell's boosted nodes settle before the next edge (char.env) |
| Liberty regenerated against committed | 1 % of the larger, or 0.5 ps on time figures | char/compare_lib.py | no run recorded |
| line bench limits | SWING_TOL 10 % of VDD, BOOST_MIN_V 0.10 V, FWD_BIAS_MAX_V 0.30 V | sim/line_verdict.sh, sim/fwd_verdict.sh (sim/limits.env) | the line bench's pass limits (sim/limits.env): a boost under 0.1 V leaves it slower than fl_bufrc_plain_4; at 0.30 V and 150 C its junctions pass a few nA, a fifth of the cell's static current (`make ee-design`, reports/ee_design.md) |
| line bench stimulus and steps | PERIOD_NS 200; input edge 83.3 ps (sim/in_edge.sh); steps at most 1/2000 of the period (LINE_STEP_DIV), reltol 1e-6 (LINE_RELTOL), trtol 1; LINE_SEGS 20 pi segments (config/line.env) | sim/line_bench.sh, sim/rcline.tcl | the half period lets sg13g2_buf_4's far end settle at the slow corner (~26 ns). Steps: at half of them (1/4000, reltol 1.25e-7) every timed cell's peak forward bias at both corners moved by at most 0.3 mV (fl_bufrc_plain_4 typ) and any node's extreme by at most 0.24 mV (`make line-step`, build/sim/line_step.md, LINE_STEP_TOL_V 1 mV); at ngspice's default reltol (1e-3) and the same step limit fl_bufrc_ee_4's vneg2 peak on 16 mm came out 0.322 against 0.335 V (a design run of the bench; no make target). LINE_SEGS: no run recorded |
| line bench settling | LINE_SETTLE_FRAC 0.1 % between the last two cycles, LINE_SETTLE_TRIES 4 (3, 5, 9, 17 cycles) | sim/line_bench.sh, sim/settle_change.awk | seen (`make sim`): 3 cycles settle every cell but fl_bufrc_conv_4 and fl_bufrc_conv_16 at the slow corner (5) and fl_bufrc_ee_4 there (9), where the boosted nodes climb to their level over several cycles; the last changes lie under 8.4e-5 (fl_bufrc_plain_8 typ). 0.1 % of VDD is 0.6 mV, under LINE_STEP_TOL_V |
| tie benches | TIE_LOAD_NA 1 nA, TIE_TOL 1 % of VDD; operating points and a DC sweep at ngspice's defaults | sim/tie_bench.sh, sim/tie_verdict.sh, verify/tie.sh | 1 nA holds some hundreds of tied inputs at fA-pA each (sim/limits.env); the two leakages agree to 0.00006 pW (TOL_TIE_LEAK_PW) at -40 C, where the currents lie under the default abstol of 1e-12 A |
| kit anchor | limits ANCHOR_* (config/kit_anchor.env); the kit corner's SETTLE_KIT 4 ns/pF, HOLD_MIN_KIT 3 ns, LEAKHOLD_KIT 1 ms, every other setting char/char.env's | kitref/anchor_judge.py, kitref/anchor_char.sh | the limits: the deviations of `make kit-anchor` (reports/kit_anchor.md) over the three cells, widened by 2 points each side and rounded outwards to 0.5; the settle guesses are first windows only: the bench doubles a window until the output sits within 0.1 % of the rails (char/bench_char.sp.in), as at the project's corners |
| droop bench | print step 0.05 ns, steps at most 0.2 ns, ngspice's defaults | sim/hold_bench.sh (test_boost.sh: droop >= intact + 0.02 V) | no run recorded |
