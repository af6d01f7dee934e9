#!/usr/bin/env bash
# fl_block sign-off: sources from cells/CELLS -> place & route -> STA (every corner) -> merged
# GDS -> DRC -> LVS -> summary. Called by `make block` (block/block.mk exports the inputs).
# Stops at the first miss and exits nonzero; $BLOCK_OUT/summary.txt holds one line per figure
# reached. Every missing, empty or unreadable result is a miss.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
. "$here/../config/corners.sh"
. "$here/lib.sh"
out="${BLOCK_OUT:?}"
rm -rf "$out"; mkdir -p "$out"      # no result of an earlier run may pass for this one
summary="$out/summary.txt"
: > "$summary"
start=$(date +%s)
say()  { echo "$*" | tee -a "$summary"; }
fail() { say "FAIL: $*"; exit 1; }
# One long step: say what runs and where its log is, run it with all output into the log.
step() {   # what log command...
  local what=$1 log=$2; shift 2
  echo "-- $what: $(basename "$1") (log: $log)"
  "$@" > "$log" 2>&1 < /dev/null
}
table="$FLBOOST_ROOT/cells/CELLS"

# Inputs must all be there: a missing view is a miss, not a skip. Each corner of
# config/corners.env has its Liberty file in FL_LIB_DIR; P&R reads the first corner's.
corners=$(corner_list)
[ -n "$corners" ] || fail "no corner in config/corners.env"
libs=()
for c in $corners; do
  corner "$c" || fail "corner $c"
  libs+=("$FL_LIB_DIR/$c_lib")
done
export BLOCK_LIB="${libs[0]}"
for f in "$FL_LEF" "${libs[@]}" "$FL_SPICE" "$BLOCK_TECH_LEF" "$BLOCK_SITE_LEF" \
         "$BLOCK_RCX_RULES" "$BLOCK_LAYER_MAP" "$table"; do
  [ -s "$f" ] || fail "missing input $f"
done
cells=$(awk '!/^#/ && NF {print $1}' "$table")
gds_files=()
for c in $cells; do
  [ -s "$FL_GDS_DIR/$c.gds" ] || fail "missing cell GDS $FL_GDS_DIR/$c.gds"
  gds_files+=("$FL_GDS_DIR/$c.gds")
done

# 0. the block's netlist, constraints and plan, from cells/CELLS
bash "$here/make_block.sh" "$table" "$out" > "$out/make_block.log" 2>&1 || fail "make_block.sh, see $out/make_block.log"
plan="$out/fl_block.plan"
for f in "$out/fl_block_src.v" "$out/fl_block.sdc" "$plan"; do [ -s "$f" ] || fail "make_block.sh wrote no $f"; done
nstages=$(grep -c '^stage ' "$plan") || fail "no stage in $plan"
say "constraints: $(awk '$1 == "create_clock" {p = $NF} $1 == "set_input_delay" {i = $2} $1 == "set_output_delay" {o = $2}
  $1 == "set_input_transition" {t = $2} $1 == "set_load" {l = $2} $1 == "set_timing_derate" {d = d (d ? ", " : "") $2 " " $3}
  END {printf "clock %s ns, input delay %s ns, output delay %s ns, input transition %s ns, load %s pF, derates %s",
       p, i, o, t, l, (d ? d : "none")}' "$out/fl_block.sdc") (fl_block.sdc from config/corners.env)"
say "block: $nstages driver stages on $(awk '$1=="double_rows" {print $2}' "$plan") double rows, drivers $(awk '$1=="stage" && !seen[$4]++ {printf "%s%s", (n++ ? " " : ""), $4}' "$plan"); logic cells $(awk '$1=="gate" {printf "%s%s", (n++ ? " " : ""), $4} END {if (!n) printf "none"}' "$plan"); ties $(awk '$1=="tie" {printf "%s%s", (n++ ? " " : ""), $3} END {if (!n) printf "none"}' "$plan"); tap $(awk '$1=="tap" {print $2}' "$plan"); fillers $(awk '$1=="filler" {printf "%s%s", (n++ ? " " : ""), $2}' "$plan")"

# 1. place and route (fixed seed; any Tcl error stops openroad with a nonzero code)
step "place and route" "$out/pnr.log" openroad -no_init -exit "$here/pnr.tcl" || fail "openroad, see $out/pnr.log"
grep -q '^PLACEMENT OK' "$out/pnr.log" || fail "check_placement, see $out/pnr.log"
for f in fl_block.odb fl_block.def fl_block.v fl_block_pg.v fl_block_rcx.spef $(for c in $corners; do echo "fl_block_$c.spef"; done); do
  [ -s "$out/$f" ] || fail "openroad wrote no $out/$f, see $out/pnr.log"
done
gap=$(awk '/^TAP GAP:/ {print $3}' "$out/pnr.log")
[ -n "$gap" ] || fail "no tap gap in $out/pnr.log"
fills=$(awk '/^FILLERS:/ {for (i = 2; i < NF; i += 2) printf "%s%s x%s", (i > 2 ? ", " : ""), $i, $(i+1)}' "$out/pnr.log")
[ -n "$fills" ] || fail "no fillers placed, see $out/pnr.log"
say "placement: ok (check_placement clean, double-height cells on even kit rows, largest tap gap $gap um; fillers $fills)"
keep=$(sed -n 's/^GRID KEEPOUT: //p' "$out/pnr.log")
[ -n "$keep" ] || fail "no grid keep-out report in $out/pnr.log"
say "power grid: the platform's grid script, kept off $keep (openroad/fl_pdn_keepout.tcl)"
viol=$(block_route_violations "$out/route_drc.rpt") || fail "no detailed route report"
drvs=$(awk '/^ROUTE DRC:/ {print $3}' "$out/pnr.log")
[[ "$drvs" =~ ^[0-9]+$ ]] || fail "no ROUTE DRC count in $out/pnr.log"
say "route violations: $viol (detailed_route reports $drvs)"
[ "$viol" = 0 ] && [ "$drvs" = 0 ] || fail "detailed route left violations"
# every component placed, every cell of cells/CELLS among them
block_cells_placed "$out/fl_block.def" $cells > "$out/placed.txt" ||
  fail "placement of the routed DEF: $(tr '\n' ';' < "$out/placed.txt")"

# The long nets: every stage output crosses the die; its length, and how much is TopMetal2.
block_long_nets "$out/pnr.log" > "$out/long_nets.txt"
while read -r _ k inst cell end _ _ net; do
  read -r len tm2 < <(awk -v n="$net" '$1 == n {print $2, $3}' "$out/long_nets.txt") || true
  [ -n "${len:-}" ] || fail "no routed length for $net (stage $k) in $out/pnr.log"
  say "$(awk -v k="$k" -v n="$net" -v c="$cell" -v e="$end" -v l="$len" -v t="$tm2" 'BEGIN {
    printf "long net %s: stage %d %s at the %s end, %.0f um (%.0f%% TopMetal2)", n, k, c, e, l, (l > 0 ? 100 * t / l : 0)}')"
  block_net_long_enough "$len" || fail "stage $k ($cell) drives only $len um on $net (the block asks >= $BLOCK_MIN_NET_UM um)"
  len=""
done < <(grep '^stage ' "$plan")

# 2. STA at every corner on the routed netlist with the corner's Liberty and its own SPEF
# (pnr.tcl: the RC corner of config/corners.env), no Warning allowed
i=0
for c in $corners; do
  lib=${libs[$i]}; i=$((i + 1))
  rcline=$(grep "^SPEF $c: " "$out/pnr.log") || fail "no parasitics of corner $c in $out/pnr.log"
  say "parasitics ${rcline#SPEF }"
  echo "-- STA $c: sta $(basename "$lib") fl_block_$c.spef (log: $out/sta_$c.log)"
  slack=$(block_sta "$lib" "$out/sta_$c.log" "$out/fl_block_$c.spef")
  arrival=$(awk '/data arrival time/ {print $1; exit}' "$out/sta_$c.log")
  say "worst slack $c: $slack ns (longest path in -> out $arrival ns, $(basename "$lib"), fl_block_$c.spef)"
  # each stage, from its input (the far end of the line before) to the far end of its line,
  # within its share of the clock (sta.tcl: the period over the stages, SDC_STAGE_NS)
  delays=$(awk '/^STAGE / {printf "%s%s", (n++ ? " " : ""), $5}' "$out/sta_$c.log")
  budget=$(awk '/^STAGE / {print $8; exit}' "$out/sta_$c.log")
  say "stage delays $c: ${delays:-none} ns (budget ${budget:-none} ns each)"
  [ "$(wc -w <<< "$delays")" = "$nstages" ] || fail "STA $c timed $(wc -w <<< "$delays") of $nstages stages, see $out/sta_$c.log"
  block_slack_ok "$slack" || fail "STA $c (slack '$slack' is not >= 0), see $out/sta_$c.log"
done

# 3. merged GDS: routed DEF + drawn cells
step "merge GDS" "$out/merge.log" "$PYTHON_EXE" "$here/merge_gds.py" "$out/fl_block.def" "$out/fl_block.gds" \
  "$BLOCK_LAYER_MAP" "$BLOCK_TECH_LEF" "$FL_LEF" "${gds_files[@]}" || fail "merge, see $out/merge.log"
[ -s "$out/fl_block.gds" ] || fail "merge wrote no $out/fl_block.gds"

# 4 and 5 side by side (each reads only the merged GDS): LVS (5) runs in the background with its
# verdict and exit status kept in files, DRC (4) meanwhile; each is judged in that order, the LVS
# only after it has ended.
echo "-- LVS: magic extraction + netgen (logs: $out/lvs/extract.log, $out/lvs/netgen.log)"
rm -f "$out/lvs.verdict" "$out/lvs.rc"
( rc=0; block_lvs_verdict "$out/fl_block.gds" "$out/fl_block_pg.v" "$out/lvs" > "$out/lvs.verdict" || rc=$?
  echo "$rc" > "$out/lvs.rc" ) &
lvs_pid=$!
# 4. DRC: the kit's run_drc.py, --no_density only; beside it the kit's antenna rules
# (run_drc.py --antenna_only, a deck of their own, ~10 s), in the background with their count,
# exit status and seconds kept in files, judged after the DRC. A run that wrote no count fails.
echo "-- antenna rules: run_drc.py --antenna_only (log: $out/antenna/run_drc.out)"
rm -f "$out/antenna.count" "$out/antenna.rc"
( t0=$(date +%s); rc=0
  block_antenna_count "$out/fl_block.gds" fl_block "$out/antenna" > "$out/antenna.count" 2> "$out/antenna.log" || rc=$?
  echo "$rc $(( $(date +%s) - t0 ))" > "$out/antenna.rc" ) &
ant_pid=$!
echo "-- DRC: run_drc.py (log: $out/drc/run_drc.out)"
n=$(block_drc_count "$out/fl_block.gds" fl_block "$out/drc") || { wait "$ant_pid" "$lvs_pid"; fail "run_drc.py did not run, see $out/drc"; }
say "DRC items: $n (run_drc.py --no_density)"
[ "$n" = 0 ] || { wait "$ant_pid" "$lvs_pid"; fail "DRC"; }
wait "$ant_pid"
read -r arc asec <<< "$(cat "$out/antenna.rc" 2>/dev/null)" || true
[ "${arc:-}" = 0 ] || { wait "$lvs_pid"; fail "the antenna rules did not run, see $out/antenna.log, $out/antenna"; }
a=$(cat "$out/antenna.count")
echo "antenna rules run time: $asec s"    # the log only, as the block's run time
say "antenna items: $a (run_drc.py --antenna_only)"
[ "$a" = 0 ] || { wait "$lvs_pid"; fail "antenna rules, see $out/antenna.log"; }

# 5. LVS: Magic extraction + netgen against the netlist from the cell schematics
wait "$lvs_pid"
[ "$(cat "$out/lvs.rc" 2>/dev/null)" = 0 ] || fail "LVS did not run, see $out/lvs"
v=$(cat "$out/lvs.verdict")
say "LVS: $v (Magic + netgen vs fl_block_pg.v + $(basename "$FL_SPICE"))"
# a cell's internal net shorted to the block's wiring (a grid stack on a capacitor plate) is
# named (block/lib.sh, block_lvs_shorts)
if [ "$v" != match ]; then
  shorts=$(block_lvs_shorts "$out/lvs/fl_block_layout.spice" | awk '{printf "%s%s %s %s to %s", (n++ ? ", " : ""), $2, $3, $4, $5}')
  [ -z "$shorts" ] || say "LVS shorts: $shorts"
  fail "LVS"
fi

# run time goes to the log only, so the committed report does not change from run to run
echo "block run time: $(( $(date +%s) - start )) s"
