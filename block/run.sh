#!/usr/bin/env bash
# fl_block sign-off: place & route -> STA (typ, slow) -> merged GDS -> DRC -> LVS -> summary.
# Called by `make block` (block/block.mk exports the inputs). Stops at the first miss and
# exits nonzero; build/block/summary.txt holds one line per figure reached.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
. "$here/lib.sh"
out="${BLOCK_OUT:?}"
rm -rf "$out"; mkdir -p "$out"      # no result of an earlier run may pass for this one
summary="$out/summary.txt"
: > "$summary"
start=$(date +%s)
say()  { echo "$*" | tee -a "$summary"; }
fail() { say "FAIL: $*"; exit 1; }

# Inputs must all be there: a missing view is a miss, not a skip.
cells=$(awk '!/^#/ && NF {print $1}' "$FLBOOST_ROOT/cells/CELLS")
for f in "$FL_LEF" "$FL_LIB_TYP" "$FL_LIB_SLOW" "$FL_SPICE" "$BLOCK_TECH_LEF" "$BLOCK_SITE_LEF" \
         "$BLOCK_RCX_RULES" "$BLOCK_LAYER_MAP"; do
  [ -s "$f" ] || fail "missing input $f"
done
gds_files=()
for c in $cells; do
  [ -s "$FL_GDS_DIR/$c.gds" ] || fail "missing cell GDS $FL_GDS_DIR/$c.gds"
  gds_files+=("$FL_GDS_DIR/$c.gds")
done

# 1. place and route (fixed seed; any Tcl error stops openroad with a nonzero code)
openroad -no_init -exit "$here/pnr.tcl" > "$out/pnr.log" 2>&1 || fail "openroad, see $out/pnr.log"
grep -q '^PLACEMENT OK' "$out/pnr.log" || fail "check_placement, see $out/pnr.log"
say "placement: ok (check_placement clean, double-height cells on even kit rows, largest fl_tap gap $(awk '/^TAP GAP:/ {print $3}' "$out/pnr.log") um)"
viol=$(block_route_violations "$out/route_drc.rpt") || fail "no detailed route report"
drvs=$(awk '/^ROUTE DRC:/ {print $3}' "$out/pnr.log")
say "route violations: $viol (detailed_route reports $drvs)"
[ "$viol" = 0 ] && [ "$drvs" = 0 ] || fail "detailed route left violations"
# the long nets: each driver output that crosses the die, and how much of it is TopMetal2
long=$(awk '/GRT-0240/ {net=$4; len[net]=$NF+0} /Layer TopMetal2:/ && net {tm2[net]=$NF+0}
  END {for (n in len) printf "%s %.0f um (%.0f%% TopMetal2), ", n, len[n], 100*tm2[n]/len[n]}' "$out/pnr.log")
say "long nets: ${long%, }"
shortest=$(awk '/GRT-0240/ {l=$NF+0; if (min == "" || l < min) min = l} END {print min+0}' "$out/pnr.log")
awk -v l="$shortest" 'BEGIN {exit !(l >= 500)}' || fail "a driver output is only $shortest um long (the block asks >= 500 um)"
for used in $cells; do
  grep -q " $used " "$out/fl_block.def" || fail "cell $used not placed in the block"
done

# 2. STA at both corners on the routed netlist + extracted SPEF, no Warning allowed
for corner in typ slow; do
  lib=$FL_LIB_TYP; [ "$corner" = slow ] && lib=$FL_LIB_SLOW
  slack=$(block_sta "$lib" "$out/sta_$corner.log" "$out/fl_block.spef")
  arrival=$(awk '/data arrival time/ {print $1; exit}' "$out/sta_$corner.log")
  say "worst slack $corner: $slack ns (longest path in -> out $arrival ns, $(basename "$lib"))"
  [ "$slack" != FAIL ] && [ -n "$slack" ] || fail "STA $corner, see $out/sta_$corner.log"
done

# 3. merged GDS: routed DEF + drawn cells
"$PYTHON_EXE" "$here/merge_gds.py" "$out/fl_block.def" "$out/fl_block.gds" "$BLOCK_LAYER_MAP" \
  "$BLOCK_TECH_LEF" "$FL_LEF" "${gds_files[@]}" > "$out/merge.log" 2>&1 || fail "merge, see $out/merge.log"

# 4. DRC: the kit's run_drc.py, --no_density only
n=$(block_drc_count "$out/fl_block.gds" fl_block "$out/drc") || fail "run_drc.py did not run, see $out/drc"
say "DRC items: $n (run_drc.py --no_density)"
[ "$n" = 0 ] || fail "DRC"

# 5. LVS: Magic extraction + netgen against the netlist from the cell schematics
v=$(block_lvs_verdict "$out/fl_block.gds" "$out/fl_block_pg.v" "$out/lvs") || fail "LVS did not run, see $out/lvs"
say "LVS: $v (Magic + netgen vs fl_block_pg.v + $(basename "$FL_SPICE"))"
[ "$v" = match ] || fail "LVS"

# run time goes to the log only, so the committed report does not change from run to run
echo "block run time: $(( $(date +%s) - start )) s"
