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
# the raw lines verify/entries.awk works out: a leak line without its input current, a pt line
# without its input charges (the form before every lead was counted) must stop it
raw="${meas%.meas}.raw"
if [ -s "$raw" ]; then
  . "$root/char/cell_logic.sh"; cell_logic $cell
  for c in 'leak NF = 8' 'pt NF = 18'; do
    set -- $c; awk -v k="$1" -v n="$4" '!done && $1 == k {NF = n; done = 1} {print}' "$raw" > "$work/raw_$1.raw"
    cmp -s "$raw" "$work/raw_$1.raw" && miss "no $1 line to cut in $raw"
    expect "verify_raw_$1_short" any awk -v vdd=0.6 -v inp="$in_pin" -v cell=$cell -v corner=typ -v npts="$(grep -c '^pt ' "$raw")" \
      -f "$root/verify/entries.awk" "$work/raw_$1.raw"
  done
else miss "no $raw (make verify-measure)"; fi
expect verify_tie_no_ngspice any env PATH="$(absent ngspice):$PATH" bash "$root/verify/tie.sh" $tie typ "$typ_lib"

# --- the block's checks (block/lib.sh, block/sta.tcl): inputs missing, empty, cut short, garbled
. "$root/block/lib.sh"
expect block_route_report_missing any block_route_violations "$work/no_such.rpt"
: > "$work/empty.rpt"
expect block_lvs_report_empty any bash -c ". '$root/config/kit.sh'; . '$root/block/lib.sh'; [ \"\$(block_lvs_report_verdict '$work/empty.rpt')\" = match ]"
DRC_TRIES=1 expect block_drc_gds_cut any block_drc_count "$work/cut.gds" $cell "$work/block_drc_cut"
# the kit's antenna rules (block_antenna_count, run_drc.sh's antenna deck): the GDS cut short or
# missing, and its report spoilt after the run, each fail with no count written (never a 0)
DRC_TRIES=1 expect block_antenna_gds_cut any block_antenna_count "$work/cut.gds" $cell "$work/block_ant_cut"
[ ! -e "$work/block_ant_cut/count" ] || miss "block_antenna_gds_cut: a count was written ($(cat "$work/block_ant_cut/count"))"
expect block_antenna_gds_missing any block_antenna_count "$work/no_such.gds" $cell "$work/block_ant_missing"
[ ! -e "$work/block_ant_missing/count" ] || miss "block_antenna_gds_missing: a count was written"
# spoilt_py NAME EDIT: a KLayout Python that runs the real one and, after run_drc.py, applies EDIT
# (shell, on "$r") to each report it wrote: a deliberate test bug, written here, first line says so
spoilt_py() {
  mkdir -p "$work/spoilt_$1"
  cat > "$work/spoilt_$1/python3" <<SH
#!/bin/sh
# Deliberate test bug: spoils run_drc.py's report after the run ($1).
"$PYTHON_EXE" "\$@"; rc=\$?
case "\$1" in *run_drc.py) for a in "\$@"; do case "\$a" in --run_dir=*) d="\${a#--run_dir=}";; esac; done
  for r in "\$d"/*.lyrdb; do $2; done;; esac
exit \$rc
SH
  chmod +x "$work/spoilt_$1/python3"; echo "$work/spoilt_$1/python3"
}
# ant_spoilt NAME EDIT WHY: the antenna rules on the cell through that Python must fail, write no
# count, and say WHY in their log
ant_spoilt() {
  PYTHON_EXE="$(spoilt_py "$1" "$2")" DRC_TRIES=1 expect "block_antenna_report_$1" any block_antenna_count "$build/gds/$cell.gds" $cell "$work/block_ant_report_$1"
  [ ! -e "$work/block_ant_report_$1/count" ] || miss "block_antenna_report_$1: a count was written ($(cat "$work/block_ant_report_$1/count"))"
  grep -q "$3" "$work/block_antenna_report_$1.log" || miss "block_antenna_report_$1: no '$3' in its log"
}
# emptied; an entry that is no item; the last rule (Ant.i) gone: the last two fail in the report
# reader, past a run that ended well, so the stand-in does run the deck
ant_spoilt empty ': > "$r"' 'incomplete'
ant_spoilt entry_unknown 'sed -i "s#<items>#<items><itme><category>x</category></itme>#" "$r"' 'no item of a listed rule'
ant_spoilt rule_lost 'sed -i "/<name>Ant[.]i<[/]name>/d" "$r"' 'antenna rules missing from the report: Ant.i'
expect block_slack_empty any block_slack_ok ""
expect block_net_length_empty any block_net_long_enough ""
expect block_def_empty any block_cells_placed "$work/empty.rpt" $cell

# the block's STA (block/sta.tcl through block_sta): each input it reads removed or garbled in a
# copy of the block's results (make block's, never made here: it runs minutes) must give FAIL,
# and its log the line of the check that caught it. The copy as it is must pass first, or a case
# would fail for another reason.
blk="$(mk print-BLOCK_OUT)"; . "$root/config/corners.sh"
sta_corner=$(corner_list | awk '{print $1}'); corner "$sta_corner"
sta_lib="$(mk print-FL_LIB_DIR)/$c_lib"; sta_spef="$blk/fl_block_$sta_corner.spef"; plan="$blk/fl_block.plan"
# sta_copy NAME: a run folder holding the block's netlist and SDC, and a copy of its plan
sta_copy() { rm -rf "$work/sta_$1"; mkdir -p "$work/sta_$1"; ln -s "$blk/fl_block.v" "$blk/fl_block.sdc" "$work/sta_$1/"; cp "$plan" "$work/sta_$1/"; }
# sta_expect NAME PATTERN LIB SPEF [VAR=VALUE...]: block_sta on the copy NAME must say FAIL,
# its log PATTERN (the case block_sta_NAME)
sta_expect() {
  local name=block_sta_$1 dir="$work/sta_$1" pat=$2 lib=$3 spef=$4 r log="$work/sta_$1.log"; shift 4
  r=$(export BLOCK_OUT="$dir"; [ $# = 0 ] || export "$@"; block_sta "$lib" "$log" "$spef")
  if [ "$r" != FAIL ]; then miss "$name: STA gave '$r', not FAIL ($log)"
  elif ! grep -qE "$pat" "$log"; then miss "$name: FAIL, but no '$pat' in $log ($(grep -m 1 -E 'Error|STA_FAIL|Warning' "$log"))"
  else echo "caught: $name ($(grep -m 1 -E "$pat" "$log" | cut -c1-150))"; fi
}
n_st=$(grep -c '^stage ' "$plan" 2>/dev/null)
if [ -s "$blk/fl_block.v" ] && [ -s "$blk/fl_block.sdc" ] && [ -s "$sta_spef" ] && [ -s "$sta_lib" ] && [ "${n_st:-0}" -ge 2 ]; then
  sta_copy intact
  r=$(export BLOCK_OUT="$work/sta_intact"; block_sta "$sta_lib" "$work/sta_intact.log" "$sta_spef")
  [ "$(grep -c '^STAGE ' "$work/sta_intact.log")" = "$n_st" ] && block_slack_ok "$r" \
    && echo "passed: block_sta_intact (slack $r ns, $n_st stages)" || miss "block_sta_intact: the copy as it is gives '$r' ($work/sta_intact.log)"
  k_mid=$((n_st / 2)); k_last=$((n_st - 1))
  # the plan: no stage line; the middle stage's line cut after its cell; the last stage's output
  # net renamed to one the netlist does not have
  sta_copy plan_no_stages; grep -v '^stage ' "$plan" > "$work/sta_plan_no_stages/fl_block.plan"
  sta_expect plan_no_stages 'incomplete' "$sta_lib" "$sta_spef"
  sta_copy plan_stage_cut; awk -v k=$k_mid '$1 == "stage" && $2 == k {print $1, $2, $3, $4; next} {print}' "$plan" > "$work/sta_plan_stage_cut/fl_block.plan"
  sta_expect plan_stage_cut "STA_FAIL stage $k_mid .*no arc" "$sta_lib" "$sta_spef"
  sta_copy plan_stage_net; awk -v k=$k_last '$1 == "stage" && $2 == k {$8 = "no_such_net"} {print}' "$plan" > "$work/sta_plan_stage_net/fl_block.plan"
  sta_expect plan_stage_net "STA_FAIL stage $k_last .*no arc .*no_such_net" "$sta_lib" "$sta_spef"
  # the budget (config/corners.env SDC_STAGE_NS, through FLBOOST_SPEC): missing, not a number
  sta_copy budget_missing; grep -v '^SDC_STAGE_NS=' "$root/config/corners.env" > "$work/budget_missing.env"
  sta_expect budget_missing 'no SDC_STAGE_NS' "$sta_lib" "$sta_spef" FLBOOST_SPEC="$work/budget_missing.env"
  for b in nan abc; do
    sta_copy budget_$b; sed "s/^SDC_STAGE_NS=.*/SDC_STAGE_NS=$b/" "$root/config/corners.env" > "$work/budget_$b.env"
    sta_expect budget_$b "STA_FAIL stage 0 .*budget '$b'" "$sta_lib" "$sta_spef" FLBOOST_SPEC="$work/budget_$b.env"
  done
  # the SPEF cut in half; the Liberty with the middle stage's driver stripped of its timing arcs
  sta_copy spef_cut; cut_half "$sta_spef" "$work/sta_cut.spef"
  sta_expect spef_cut 'Error.*sta_cut.spef' "$sta_lib" "$work/sta_cut.spef"
  mid_cell=$(awk -v k=$k_mid '$1 == "stage" && $2 == k {print $4}' "$plan")
  awk -v c="($mid_cell)" '$1 == "cell" {on = ($2 == c)}
    on && $1 == "timing" && !skip {skip = 1; d = 0}
    skip {d += gsub(/\{/, "{") - gsub(/\}/, "}"); if (d <= 0 && /\}/) skip = 0; next} {print}' "$sta_lib" > "$work/sta_no_arcs.lib"
  grep -q 'timing ()' "$work/sta_no_arcs.lib" && [ "$(grep -c 'timing ()' "$work/sta_no_arcs.lib")" -lt "$(grep -c 'timing ()' "$sta_lib")" ] \
    || miss "block_sta_lib_no_arcs: no timing group of $mid_cell removed"
  sta_copy lib_no_arcs
  sta_expect lib_no_arcs "STA_FAIL stage $k_mid .*no arc" "$work/sta_no_arcs.lib" "$sta_spef"
else miss "block STA inputs: no built block in $blk or no $sta_lib (make block)"; fi

# the grid keep-out (openroad/fl_pdn_keepout.tcl) without its grid script: an error before
# anything is removed; the shorts' namer (block_lvs_shorts) on an empty netlist and on one whose
# instance has fewer nets than its cell's ports: exit 1, never "no short"
printf 'source %s\nfl_pdn_keepout %s\n' "$root/openroad/fl_pdn_keepout.tcl" "$work/no_such_pdn.tcl" > "$work/keepout_nogrid.tcl"
expect grid_keepout_no_script any openroad -no_init -exit "$work/keepout_nogrid.tcl"
grep -q 'no grid script' "$work/grid_keepout_no_script.log" || miss "grid_keepout_no_script: no 'no grid script' in its log"
export FL_SPICE="$(mk print-FL_SPICE)"
: > "$work/empty_layout.spice"
expect lvs_shorts_empty any block_lvs_shorts "$work/empty_layout.spice"
printf '.subckt fl_bufrc_ee_4 A X VDD VSS vx\n.ends\n.subckt fl_block in out VDD VSS\nXu in out VDD VSS fl_bufrc_ee_4\n.ends\n' > "$work/short_nets.spice"
expect lvs_shorts_nets_missing any block_lvs_shorts "$work/short_nets.spice"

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
