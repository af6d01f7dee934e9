#!/usr/bin/env bash
# A check that cannot run fails. Each gate's script is run here on an input that is missing,
# empty or cut short, or with the tool it calls answering "not found" (a stand-in first on PATH
# that exits 127, as a shell does for a missing command), and must fail: a non-zero exit, and
# for the benches and LVS the verdict that says the check did not run (line bench "verdict
# error" and exit 2, LVS verdict "error"), never a pass, a zero or a verdict a damaged cell
# would give. The gates' limits and damages are their own tests'; tests/GATES.md names these
# cases per gate.
set -u
. "$(dirname "$0")/lib.sh"
mk extract lef views > /dev/null || miss "make extract lef views failed"
mk verify-measure > /dev/null || miss "make verify-measure failed"
build="$(mk print-BUILD)"; mag_dir="$(mk print-MAG_DIR)"
work="$build/tests/inputs"; rm -rf "$work"; mkdir -p "$work"
cell=fl_inv_1; tie=fl_tiehi; boosted=fl_bufrc_ee_4
net="$build/extract/$cell/$cell.rc.spice"
typ_lib="$root/views/lib/$(bash "$root/config/corners.sh" lib typ)"

# absent TOOL: a folder whose TOOL answers as a missing command does
absent() { mkdir -p "$work/no_$1"; printf '#!/bin/sh\necho "%s: command not found" >&2\nexit 127\n' "$1" > "$work/no_$1/$1"
           chmod +x "$work/no_$1/$1"; echo "$work/no_$1"; }
# cut FILE OUT: the first half of FILE's lines
cut_half() { head -n "$(( $(wc -l < "$1") / 2 ))" "$1" > "$2"; }
# expect NAME WANT COMMAND...: the command must exit non-zero (WANT: any) or with that code
expect() {
  local name="$1" want="$2" rc=0; shift 2
  "$@" > "$work/$name.log" 2>&1 < /dev/null || rc=$?
  if [ $rc = 0 ]; then miss "$name: passed"
  elif [ "$want" != any ] && [ $rc != "$want" ]; then miss "$name: exit $rc, wants $want ($(tail -n 1 "$work/$name.log"))"
  else echo "caught: $name (exit $rc: $(grep -v '^\s*$' "$work/$name.log" | tail -n 1 | cut -c1-150))"; fi
}
last_is() { [ "$(tail -n 1 "$1" 2>/dev/null)" = "$2" ] || miss "$(basename "$1"): last line '$(tail -n 1 "$1" 2>/dev/null)', wants '$2'"; }

# --- line bench, hold bench, tie bench (sim/): ngspice missing, the netlist cut short -------
expect line_no_ngspice 2 env PATH="$(absent ngspice):$PATH" bash "$root/sim/line_bench.sh" $cell typ "$net" "$work/line_no_ngspice.txt"
last_is "$work/line_no_ngspice.txt" "verdict error"
cut_half "$net" "$work/cut.rc.spice"
expect line_netlist_cut any bash "$root/sim/line_bench.sh" $cell typ "$work/cut.rc.spice" "$work/line_cut.txt"
grep -q '^verdict pass' "$work/line_cut.txt" 2>/dev/null && miss "line_netlist_cut: verdict pass"
: > "$work/empty.spice"
expect line_netlist_empty 2 bash "$root/sim/line_bench.sh" $cell typ "$work/empty.spice" "$work/line_empty.txt"
expect hold_no_ngspice 2 env PATH="$(absent ngspice):$PATH" bash "$root/sim/hold_bench.sh" $boosted typ \
  "$build/extract/$boosted/$boosted.rc.spice" 100 "$work/hold_no_ngspice.txt"
expect tie_no_ngspice 2 env PATH="$(absent ngspice):$PATH" bash "$root/sim/tie_bench.sh" $tie typ \
  "$build/extract/$tie/$tie.rc.spice" "$work/tie_no_ngspice.txt"

# --- extraction, LVS (signoff/): Magic or netgen missing, the schematic empty ----------------
expect extract_no_magic any env PATH="$(absent magic):$PATH" bash "$root/signoff/extract/run_extract.sh" $cell "$mag_dir" \
  "$root/cells/$cell/$cell.spice" "$work/extract_no_magic"
: > "$work/empty_canonical.spice"
expect canonical_empty any bash -c "bash '$root/signoff/extract/canonical_netlist.sh' '$work/empty_canonical.spice' > '$work/canon.out' && test -s '$work/canon.out'"
for t in magic netgen; do
  expect lvs_no_$t 1 env PATH="$(absent $t):$PATH" bash "$root/signoff/lvs/run_lvs.sh" $cell "$mag_dir" "$root/cells/$cell/$cell.spice" "$work/lvs_no_$t"
  [ "$(cat "$work/lvs_no_$t/verdict" 2>/dev/null)" = error ] || miss "lvs_no_$t: verdict '$(cat "$work/lvs_no_$t/verdict" 2>/dev/null)', wants error"
done
expect lvs_schematic_empty 1 bash "$root/signoff/lvs/run_lvs.sh" $cell "$mag_dir" "$work/empty.spice" "$work/lvs_empty"
[ "$(cat "$work/lvs_empty/verdict" 2>/dev/null)" = error ] || miss "lvs_schematic_empty: verdict '$(cat "$work/lvs_empty/verdict" 2>/dev/null)', wants error"

# --- DRC, XOR (signoff/): the GDS cut short, KLayout's Python missing -------------------------
head -c 300 "$build/gds/$cell.gds" > "$work/cut.gds"
expect drc_gds_cut any env DRC_TRIES=1 bash "$root/signoff/drc/run_drc.sh" "$work/cut.gds" $cell "$work/drc_cut"
[ ! -e "$work/drc_cut/count" ] || miss "drc_gds_cut: a count was written ($(cat "$work/drc_cut/count"))"
expect drc_no_python any env PYTHON_EXE="$(absent python3)/python3" DRC_TRIES=1 bash "$root/signoff/drc/run_drc.sh" "$build/gds/$cell.gds" $cell "$work/drc_nopy"
[ ! -e "$work/drc_nopy/count" ] || miss "drc_no_python: a count was written"
expect xor_gds_cut any bash "$root/signoff/xor/run_xor.sh" "$work/xor_cut" "$work/cut.gds"

# --- LEF checks (signoff/lefcheck): the LEF cut short, empty ----------------------------------
cut_half "$root/views/lef/flboost.lef" "$work/cut.lef"
expect lef_vs_layout_cut any "$PYTHON_EXE" "$root/signoff/lefcheck/lef_vs_layout.py" "$work/cut.lef" "$build/gds" $(mk print-CELLS)
: > "$work/empty.lef"
expect pin_access_empty any "$PYTHON_EXE" "$root/signoff/lefcheck/pin_access.py" "$KIT_TECH_LEF" "$work/empty.lef" 2 $cell

# --- Liberty (char/, verify/): cut short, a measured line deleted, ngspice missing ------------
cut_half "$typ_lib" "$work/cut.lib"
expect compare_lib_cut any "$root/.venv/bin/python" "$root/char/compare_lib.py" "$typ_lib" "$work/cut.lib"
expect resim_lib_cut any bash "$root/char/resim.sh" $cell "$work/cut.lib" typ
expect verilog_lib_cut any "$root/.venv/bin/python" "$root/char/make_verilog.py" "$work/cut.lib" "$work/cut.v"
expect sta_read_lib_cut any bash -c "LIBS='$work/cut.lib' sta -no_init -no_splash -exit '$root/char/sta_read.tcl' > '$work/sta.log' 2>&1 && grep -q 'sta_read: done' '$work/sta.log' && ! grep -qE 'Warning|Error' '$work/sta.log'"
meas="$build/verify/meas/typ/$cell.meas"
if [ -s "$meas" ]; then
  awk '!done && $1 == "cell_rise" {done = 1; next} {print}' "$meas" > "$work/line_deleted.meas"
  cmp -s "$meas" "$work/line_deleted.meas" && miss "no cell_rise line to delete in $meas"
  expect verify_meas_line_deleted any bash "$root/verify/check.sh" $cell typ "$work/line_deleted.meas" "$typ_lib"
  : > "$work/empty.meas"
  expect verify_meas_empty any bash "$root/verify/check.sh" $cell typ "$work/empty.meas" "$typ_lib"
else miss "no $meas (make verify-measure)"; fi
expect verify_tie_no_ngspice any env PATH="$(absent ngspice):$PATH" bash "$root/verify/tie.sh" $tie typ "$typ_lib"

# --- the block's checks (block/lib.sh): reports missing, empty or cut short -----------------
. "$root/block/lib.sh"
expect block_route_report_missing any block_route_violations "$work/no_such.rpt"
: > "$work/empty.rpt"
expect block_lvs_report_empty any bash -c ". '$root/config/kit.sh'; . '$root/block/lib.sh'; [ \"\$(block_lvs_report_verdict '$work/empty.rpt')\" = match ]"
DRC_TRIES=1 expect block_drc_gds_cut any block_drc_count "$work/cut.gds" $cell "$work/block_drc_cut"
expect block_slack_empty any block_slack_ok ""
expect block_net_length_empty any block_net_long_enough ""
expect block_def_empty any block_cells_placed "$work/empty.rpt" $cell

# the tap gap (block/checks.tcl) of a block with no row: an error, never a gap of 0
printf 'VERSION 5.8 ;\nDESIGN empty ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 20000 20000 ) ;\nEND DESIGN\n' > "$work/norows.def"
cat > "$work/tap_norows.tcl" <<TCL
read_lef $KIT_TECH_LEF
read_lef $KIT_STD_LEF
read_lef $root/views/lef/flboost.lef
read_def $work/norows.def
source $root/block/checks.tcl
if {[catch {check_tap_gap fl_tap} msg]} { puts "TAP FAIL: \$msg" } else { puts "TAP PASS: \$msg" }
TCL
openroad -no_init -exit "$work/tap_norows.tcl" > "$work/tap_norows.log" 2>&1
if grep -q '^TAP FAIL: no row' "$work/tap_norows.log"; then echo "caught: block_tap_gap_no_rows ($(grep '^TAP FAIL' "$work/tap_norows.log"))"
else miss "block_tap_gap_no_rows: $(grep -E '^TAP|Error' "$work/tap_norows.log" | head -n 2 | tr '\n' ' ')"; fi

# --- the RC ladder (sim/rcline.tcl): the tech LEF missing -------------------------------------
expect rcline_no_lef any tclsh "$root/sim/rcline.tcl" "$root/config/line.env" "$work/no_such.lef" "$work/rcline.spice" typ
finish
