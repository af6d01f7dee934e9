#!/usr/bin/env bash
# The flboost cells in a design of OpenROAD-flow-scripts (`make orfs-gcd`, orfs/orfs.mk): the
# platform's gcd in fl_gcd (orfs/fl_gcd.v) through ORFS's own Makefile with the platform
# ihp-sg13g2 (orfs/fl_gcd.config, the hooks of orfs/hooks), then the checks on the final GDS:
# the cells' places and grid keep-out, the long nets' routed lengths, timing, the kit's DRC
# (run_drc.py --no_density), its antenna rules (--antenna_only) and its KLayout LVS (run_lvs.py)
# against the flow's CDL. Stops at the first miss and exits nonzero; OUT/summary.txt holds one
# line per figure reached, OUT/times.tsv every step's wall seconds.
#   orfs/run.sh [--study | --placed] OUT
# --placed: the reduced run, through placement only (synthesis, floorplan with the hooks,
# placement and the grid keep-out), then the cells' places, dont_touch and the grid off the
# drivers on 3_place.odb: no routing, timing, DRC or LVS.
# --study adds the measurements of the library's fillers and tap in that flow (after the main
# run passed): the flow's filler step with fl_fill_1/fl_fill_2 alone and beside the kit's
# fillers, and the whole flow again with fl_tap inserted by tapcell, DRC'd the same way.
# Inputs (environment, defaults in brackets): FLOW_HOME [/opt/orfs/flow], ORFS_CORES [3],
# FL_LEF, FL_TYP_LIB [views/], FL_CDL [views/cdl/flboost.cdl], FL_GDS_DIR [build/gds];
# ORFS_ARGS: more VAR=VALUE words for every ORFS make (a reduced run, e.g. USE_FILL=0).
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
export PDK=ihp-sg13g2                # the shell may name another kit; config/kit.sh pins it too
. "$here/../config/kit.sh"          # PDK=ihp-sg13g2, PDK_ROOT, PYTHON_EXE; "nokit" without the kit
study=0; placed=0
case "${1:-}" in --study) study=1; shift ;; --placed) placed=1; shift ;; esac
out="${1:?usage: orfs/run.sh [--study | --placed] OUT}"
root="$FLBOOST_ROOT"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
cores="${ORFS_CORES:-3}"
FL_LEF="${FL_LEF:-$root/views/lef/flboost.lef}"
FL_TYP_LIB="${FL_TYP_LIB:-$root/views/lib/flboost_typ_0p60V_27C.lib}"
FL_CDL="${FL_CDL:-$root/views/cdl/flboost.cdl}"
FL_GDS_DIR="${FL_GDS_DIR:-$root/build/gds}"
KIT_CDL="$KIT/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_TYP_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
# every driver's line must be at least this long (routed): the use the cells are made for
MIN_LINE_UM=1000

rm -rf "$out"; mkdir -p "$out"      # no result of an earlier run may pass for this one
out="$(cd "$out" && pwd)"
summary="$out/summary.txt"; : > "$summary"
times="$out/times.tsv"; printf 'step\tseconds\n' > "$times"
t_start=$(date +%s)
say()  { echo "$*" | tee -a "$summary"; }
fail() { say "FAIL: $*"; exit 1; }
# One timed step: what, log, command...; its wall seconds go to times.tsv (a failed step too).
step() {
  local what=$1 log=$2 t0 rc=0; shift 2
  echo "-- $what (log: $log)"
  t0=$(date +%s)
  "$@" > "$log" 2>&1 < /dev/null || rc=$?
  printf '%s\t%d\n' "$what" $(( $(date +%s) - t0 )) >> "$times"
  return $rc
}

# Inputs must all be there: a missing view or tool is a miss, not a skip.
table="$root/cells/CELLS"
for f in "$FLOW_HOME/Makefile" "$FLOW_HOME/designs/src/gcd/gcd.v" "$FL_LEF" "$FL_TYP_LIB" "$FL_CDL" \
         "$KIT_CDL" "$KIT_TYP_LIB" "$table" "$root/signoff/cdl/lvsdb_verdict.py" "$KIT_LVS"; do
  [ -s "$f" ] || fail "missing input $f"
done
for c in $(awk '!/^#/ && NF {print $1}' "$table"); do
  [ -s "$FL_GDS_DIR/$c.gds" ] || fail "missing cell GDS $FL_GDS_DIR/$c.gds (make cells)"
done
for t in openroad yosys klayout; do command -v "$t" > /dev/null || fail "no $t on PATH"; done

# ORFS's Makefile, run from a folder of this run (the flow writes files into its working
# folder); WORK_HOME holds its logs, objects, reports and results. Its environment is this
# list only: config/kit.sh exports the project's settings, and one of them, CORNERS, is also an
# ORFS variable (it made ORFS ask for a slow Liberty of flboost's cells).
orfs() {   # work_home make-args...
  local wh=$1; shift
  (cd "$wh" && env -i PATH="$PATH" HOME="${HOME:-/root}" PDK="$PDK" PDK_ROOT="$PDK_ROOT" PYTHON_EXE="$PYTHON_EXE" \
     ${TMPDIR:+TMPDIR="$TMPDIR"} ${LANG:+LANG="$LANG"} make --file="$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$here/fl_gcd.config" \
     WORK_HOME="$wh" NUM_CORES="$cores" FL_LEF="$FL_LEF" FL_TYP_LIB="$FL_TYP_LIB" FL_GDS_DIR="$FL_GDS_DIR" ${ORFS_ARGS:-} "$@")
}

# The flow, step by step, each timed; then the checks on its result. prefix: names the run in
# the summary and times ("" for the main run).
flow() {   # work_home prefix make-args...
  local wh=$1 p=$2; shift 2
  mkdir -p "$wh"
  local res="$wh/results/ihp-sg13g2/fl_gcd/base" logs="$wh/logs/ihp-sg13g2/fl_gcd/base"
  step "${p}synth" "$wh/synth.log" orfs "$wh" "$@" synth || fail "${p}synth, see $wh/synth.log"
  step "${p}floorplan" "$wh/floorplan.log" orfs "$wh" "$@" floorplan || fail "${p}floorplan, see $wh/floorplan.log"
  step "${p}place" "$wh/place.log" orfs "$wh" "$@" place || fail "${p}place, see $wh/place.log"
  [ "$placed" = 0 ] || return 0
  step "${p}cts" "$wh/cts.log" orfs "$wh" "$@" cts || fail "${p}cts, see $wh/cts.log"
  step "${p}global route" "$wh/grt.log" orfs "$wh" "$@" grt || fail "${p}global route, see $wh/grt.log"
  step "${p}detailed route" "$wh/drt.log" orfs "$wh" "$@" "$res/5_2_route.odb" || fail "${p}detailed route, see $wh/drt.log"
  step "${p}fillers" "$wh/fill.log" orfs "$wh" "$@" route || fail "${p}fillers, see $wh/fill.log"
  step "${p}finish (metal fill, report, GDS)" "$wh/finish.log" orfs "$wh" "$@" finish || fail "${p}finish, see $wh/finish.log"
  [ -s "$res/6_final.gds" ] && [ -s "$res/6_final.odb" ] || fail "${p}the flow wrote no 6_final.gds / 6_final.odb"
}

# --- the main run --------------------------------------------------------------------------
wh="$out/flow"
flow "$wh" ""
res="$wh/results/ihp-sg13g2/fl_gcd/base"; logs="$wh/logs/ihp-sg13g2/fl_gcd/base"; reps="$wh/reports/ihp-sg13g2/fl_gcd/base"
say "design: the platform's gcd in fl_gcd with $(grep -c '^FL PLACE:' "$logs/2_1_floorplan.log") flboost instances placed at floorplan (orfs/hooks/fl_place.tcl), die $(awk '$2=="DIE_AREA" {print $6 " x " $7}' "$here/fl_gcd.config") um, core $(awk '$2=="CORE_AREA" {printf "%.2f x %.2f", $6 - $4, $7 - $5}' "$here/fl_gcd.config") um; $cores cores${ORFS_ARGS:+; ORFS_ARGS $ORFS_ARGS}"

# the grid keep-out ran after detailed placement
keep=$(sed -n 's/^GRID KEEPOUT: //p' "$logs/3_5_place_dp.log")
[ -n "$keep" ] || fail "no grid keep-out report in $logs/3_5_place_dp.log"
say "power grid: the platform's pdn.tcl at floorplan, rebuilt after detailed placement around $keep (openroad/fl_pdn_keepout.tcl)"
if [ "$placed" = 1 ]; then
  step "checks of the flboost cells" "$out/check.log" env FL_ODB="$res/3_place.odb" RESULTS_DIR="$res" FL_ROUTED=0 \
    FL_ROOT="$root" FL_CELL_TABLE="$table" openroad -no_init -exit "$here/fl_check.tcl" || fail "flboost cell checks, see $out/check.log"
  grep -q '^FL CHECK OK' "$out/check.log" || fail "flboost cell checks did not finish, see $out/check.log"
  say "$(sed -n 's/^FL CELLS: //p' "$out/check.log"); $(sed -n 's/^FL PLACES: //p' "$out/check.log") after placement"
  say "grid over the kept-out cells after placement: none ($(sed -n 's/^FL GRID: //p' "$out/check.log"))"
  total=$(( $(date +%s) - t_start ))
  printf 'total\t%d\n' "$total" >> "$times"
  say "wall seconds: $(awk -F'\t' 'NR > 1 {printf "%s%s %s", (n++ ? ", " : ""), $1, $2}' "$times")"
  say "PASS (through placement only)"
  exit 0
fi

# detailed routing left no violation
[ -f "$reps/5_route_drc.rpt" ] || fail "no detailed route report $reps/5_route_drc.rpt"
drv=$(grep -c 'violation type:' "$reps/5_route_drc.rpt" || true)
say "detailed route violations: $drv"
[ "$drv" = 0 ] || fail "detailed route left $drv violations"
fills=$(awk '/DPL-0001/ {print $(NF-2)}' "$logs/5_3_fillcell.log" | tail -n 1)
[ -n "$fills" ] || fail "no filler count in $logs/5_3_fillcell.log"
say "fillers: $fills (the platform's FILL_CELLS, kit fillers; filler_placement)"

# the cells where they were put, dont_touch, the grid off them, their lines' lengths
step "checks of the flboost cells" "$out/check.log" env FL_ODB="$res/6_final.odb" RESULTS_DIR="$res" \
  FL_ROOT="$root" FL_CELL_TABLE="$table" openroad -no_init -exit "$here/fl_check.tcl" || fail "flboost cell checks, see $out/check.log"
grep -q '^FL CHECK OK' "$out/check.log" || fail "flboost cell checks did not finish, see $out/check.log"
say "$(sed -n 's/^FL CELLS: //p' "$out/check.log"); $(sed -n 's/^FL PLACES: //p' "$out/check.log") after the whole flow"
say "grid over the kept-out cells in the final layout: none ($(sed -n 's/^FL GRID: //p' "$out/check.log"))"
awk '/GRT-0240/ {print $4, $NF + 0}' "$out/check.log" > "$out/lines.txt"
nl=$(wc -l < "$out/lines.txt"); want=$(sed -n 's/^FL LINES: //p' "$out/check.log")
[ -n "$want" ] && [ "$nl" = "$want" ] || fail "routed lengths of $nl flboost lines in $out/check.log (${want:-?} lines)"
while read -r net len; do
  awk -v l="$len" -v m="$MIN_LINE_UM" 'BEGIN {exit !(l + 0 >= m)}' || fail "net $net is $len um (>= $MIN_LINE_UM um wanted)"
done < "$out/lines.txt"
say "flboost lines (routed um): $(sort "$out/lines.txt" | awk '{printf "%s%s %.0f", (n++ ? ", " : ""), $1, $2}')"

# timing as the flow left it, both Liberty files of its LIB_FILES
step "timing" "$out/sta.log" env FL_ODB="$res/6_final.odb" FL_SDC="$res/6_final.sdc" FL_SPEF="$res/6_final.spef" \
  FL_LIBS="$KIT_TYP_LIB $FL_TYP_LIB" openroad -no_init -exit "$here/fl_sta.tcl" || fail "timing, see $out/sta.log"
grep -q '^STA HOLD ' "$out/sta.log" || fail "timing did not finish, see $out/sta.log"
say "timing, gcd's own paths (kit cells, 1.20 V typ Liberty): worst setup slack $(awk '$2=="KIT" {print $3 " ns at " $4}' "$out/sta.log"), hold $(awk '$2=="HOLD" {print $3}' "$out/sta.log") ns, clock 2.8 ns"
say "timing through the flboost cells (0.60 V typ Liberty behind 1.20 V kit logic, no supply of any chip): $(awk '$2=="LINE" && $4 != "unconstrained" {printf "%s%s %s ns (stage %s ns)", (n++ ? ", " : ""), $3, $4, $6}' "$out/sta.log")"

# CDL: the flow's write_cdl with the fillers, after the kit's and the library's subcircuits
mkdir -p "$out/lvs"
step "CDL" "$out/lvs/cdl.log" env FL_ODB="$res/6_final.odb" KIT_CDL="$KIT_CDL" FL_CDL="$FL_CDL" \
  FL_CDL_OUT="$out/lvs/fl_gcd_top.cdl" openroad -no_init -exit "$here/fl_cdl.tcl" || fail "write_cdl, see $out/lvs/cdl.log"
grep -q '^\.SUBCKT fl_gcd ' "$out/lvs/fl_gcd_top.cdl" || fail "write_cdl wrote no fl_gcd subcircuit"
cat "$KIT_CDL" "$FL_CDL" "$out/lvs/fl_gcd_top.cdl" > "$out/lvs/fl_gcd.cdl"

# The kit's KLayout LVS, hierarchical (--run_mode=deep): flat, the cells' own pin labels join
# the names of the top-level nets ("A,clk"), and its strict port check fails on every port
# although devices and nets match. Judged from its log and its report (lvsdb_verdict.py):
# both must say match. Prints the verdict; run in the background beside the DRC.
lvs() {   # gds cdl dir
  local gds=$1 cdl=$2 dir=$3 m x v
  rm -rf "$dir/run"; mkdir -p "$dir"
  (cd "$dir" && "$PYTHON_EXE" "$KIT_LVS" --layout="$gds" --netlist="$cdl" --topcell=fl_gcd \
     --run_mode=deep --run_dir="$dir/run" > "$dir/run_lvs.log" 2>&1) || true
  local log="$dir/run/$(basename "$gds" .gds).log" db="$dir/run/$(basename "$gds" .gds).lvsdb"
  m=$(grep -c "INFO : Congratulations! Netlists match\." "$log" 2>/dev/null || true)
  x=$(grep -c "ERROR : Netlists don't match" "$log" 2>/dev/null || true)
  "$PYTHON_EXE" "$root/signoff/cdl/lvsdb_verdict.py" "$db" fl_gcd > "$dir/lvsdb.txt" 2>&1 || true
  v=$(head -n 1 "$dir/lvsdb.txt")
  if [ "${m:-0}${x:-0}" = 10 ] && [ "$v" = match ]; then echo match
  elif [ "${m:-0}${x:-0}" = 01 ] && [ "$v" = mismatch ]; then echo mismatch
  else echo "error (log: ${m:-0} match / ${x:-0} mismatch lines, report: '$v')"; fi
}

# DRC (run_drc.sh: --no_density, its report read whole) and, beside it, the antenna rules and
# the LVS in turn: 2 threads + 1.
signoff() {   # gds cdl dir prefix
  local gds=$1 cdl=$2 dir=$3 p=$4 n a v lu
  mkdir -p "$dir"
  ( t0=$(date +%s)
    bash "$root/signoff/drc/run_drc.sh" "$gds" fl_gcd "$dir/antenna" 1 antenna > "$dir/antenna.log" 2>&1 || true
    printf '%s\t%d\n' "${p}antenna rules" $(( $(date +%s) - t0 )) >> "$times"
    t0=$(date +%s)
    lvs "$gds" "$cdl" "$dir/lvs" > "$dir/lvs.verdict" 2>&1 || true
    printf '%s\t%d\n' "${p}LVS" $(( $(date +%s) - t0 )) >> "$times" ) &
  local side=$!
  step "${p}DRC" "$dir/drc.log" bash "$root/signoff/drc/run_drc.sh" "$gds" fl_gcd "$dir/drc" 1 full || true
  wait "$side"
  n=$(cat "$dir/drc/count" 2>/dev/null || true)
  [[ "$n" =~ ^[0-9]+$ ]] || fail "${p}run_drc.py wrote no count, see $dir/drc.log"
  a=$(cat "$dir/antenna/count" 2>/dev/null || true)
  [[ "$a" =~ ^[0-9]+$ ]] || fail "${p}the antenna rules wrote no count, see $dir/antenna.log"
  v=$(cat "$dir/lvs.verdict")
  # the latch-up rules by name, for the tap study: both must be rules of the report (run)
  for r in LU.a LU.b; do
    grep -q "<name>$r</name>" "$dir/drc/"*.lyrdb || fail "${p}the DRC report lists no rule $r, see $dir/drc"
  done
  lu=$( { grep -o "<category>'LU\.[ab]'</category>" "$dir/drc/"*.lyrdb 2>/dev/null || true; } | sort | uniq -c | awk '{printf "%s%s %s", (n++ ? ", " : ""), $2, $1}' | sed "s/<category>'//g; s/'<\/category>//g")
  say "${p}DRC items: $n (run_drc.py --no_density; LU.a/LU.b items: ${lu:-none})"
  say "${p}antenna items: $a (run_drc.py --antenna_only)"
  say "${p}LVS: $v (run_lvs.py --run_mode=deep, $(basename "$gds") against write_cdl -include_fillers + the kit's stdcell CDL + $(basename "$FL_CDL"))"
  [ "$n" = 0 ] || fail "${p}DRC: $n items, see $dir/drc"
  [ "$a" = 0 ] || fail "${p}antenna rules: $a items, see $dir/antenna"
  [ "$v" = match ] || fail "${p}LVS: $v, see $dir/lvs"
}
signoff "$res/6_final.gds" "$out/lvs/fl_gcd.cdl" "$out/signoff" ""

if [ "$study" = 1 ]; then
  # (a) the flow's filler step with flboost's fillers, on the routed design before its fillers
  kit_fills=$(awk '$2=="FILL_CELLS" {for (i = 4; i <= NF; i++) printf "%s ", $i}' "$FLOW_HOME/platforms/ihp-sg13g2/config.mk")
  fl_fills=$(awk '!/^#/ && $2=="filler" {printf "%s ", $1}' "$table")
  k=0
  for c in "flboost alone:$fl_fills" "flboost beside the kit's:$fl_fills$kit_fills"; do
    k=$((k + 1))
    step "fillers: ${c%%:*}" "$out/fillers_$k.log" env FL_ODB="$res/5_2_route.odb" FL_FILLS="${c#*:}" FL_FILL_CASE="${c%%:*}" \
      openroad -no_init -exit "$here/fl_fillers.tcl" || true
    line=$(grep '^FILLERS ' "$out/fillers_$k.log" || true)
    [ -n "$line" ] || fail "the filler study ($c) ran to no verdict, see $out/fillers_$k.log"
    say "$line$(grep -m 1 '^\[ERROR' "$out/fillers_$k.log" | sed 's/^/ /' || true)"
  done
  # (b) taps: the platform's tapcell.tcl inserted none in the main run; the flow again with
  # fl_tap inserted by tapcell, signed off the same way. Without the timing repair after global
  # routing: with fl_tap among the logic, its incremental global route stopped with GRT-0116
  # (taps every 18 um and every 36 um) though a whole global route of the same placement had no
  # overflow; the repair does not touch the taps the latch-up rules are about.
  def_taps() { awk '/^COMPONENTS/ {on = 1} /^END COMPONENTS/ {on = 0} on && $1 == "-" && $3 == "fl_tap" {n++} END {print n + 0}' "$1"; }
  say "taps in the main run: $(def_taps "$res/6_final.def") fl_tap, $(grep -c 'TAP-0005' "$logs/2_3_floorplan_tapcell.log" || true) tapcell insertions (the platform's tapcell.tcl runs cut_rows only)"
  flow "$out/taps" "taps: " TAPCELL_TCL="$here/hooks/fl_tapcell.tcl" SKIP_INCREMENTAL_REPAIR=1
  tres="$out/taps/results/ihp-sg13g2/fl_gcd/base"
  ins=$(sed -n 's/.*TAP-0005\] Inserted \([0-9]*\) tapcells.*/\1/p' "$out/taps/logs/ihp-sg13g2/fl_gcd/base/2_3_floorplan_tapcell.log")
  [ -n "$ins" ] || fail "the tap run inserted no tap (no TAP-0005 line)"
  say "taps: tapcell inserted $ins fl_tap (every double row, 18 um; SKIP_INCREMENTAL_REPAIR=1); the final layout holds $(def_taps "$tres/6_final.def")"
  step "taps: CDL" "$out/taps/cdl.log" env FL_ODB="$tres/6_final.odb" KIT_CDL="$KIT_CDL" FL_CDL="$FL_CDL" \
    FL_CDL_OUT="$out/taps/fl_gcd_top.cdl" openroad -no_init -exit "$here/fl_cdl.tcl" || fail "taps: write_cdl"
  cat "$KIT_CDL" "$FL_CDL" "$out/taps/fl_gcd_top.cdl" > "$out/taps/fl_gcd.cdl"
  signoff "$tres/6_final.gds" "$out/taps/fl_gcd.cdl" "$out/taps/signoff" "taps: "
fi

total=$(( $(date +%s) - t_start ))
printf 'total\t%d\n' "$total" >> "$times"
say "wall seconds: $(awk -F'\t' 'NR > 1 {printf "%s%s %s", (n++ ? ", " : ""), $1, $2}' "$times")"
say "PASS"
