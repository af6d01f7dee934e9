# Checks of the fl_block sign-off, shared by block/run.sh and the tests (source after config/kit.sh).
# Each prints its figure on stdout and returns nonzero when the check could not run at all.
BLOCK_DIR="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"

# Violations left by detailed_route: entries of its -output_drc report (absent report = miss).
block_route_violations() {   # report
  [ -f "$1" ] || { echo "no detailed route report $1" >&2; return 1; }
  grep -c 'violation type:' "$1" || true
}

# The kit's DRC through signoff/drc/run_drc.sh (the one place that runs it); prints the
# number of items it counted. run_drc.sh exits 1 on items too, so its count file decides.
block_drc_count() {   # gds topcell run_dir
  bash "$BLOCK_DIR/../signoff/drc/run_drc.sh" "$1" "$2" "$3" "${BLOCK_DRC_MP:-2}" >&2 || true
  local n; n=$(cat "$3/count" 2>/dev/null)
  [[ "$n" =~ ^[0-9]+$ ]] || { echo "run_drc.py wrote no report in $3" >&2; return 1; }
  echo "$n"
}

# Magic extraction of the merged GDS + netgen against the block netlist from the cell
# schematics. Prints "match" or "mismatch": netgen exits 0 either way, the report decides.
block_lvs_verdict() {   # gds powered_verilog run_dir
  local gds=$1 pgv=$2 dir=$3
  rm -rf "$dir"; mkdir -p "$dir"
  LVS_GDS="$gds" LVS_DIR="$dir" magic -dnull -noconsole -rcfile "$MAGICRC" \
    "$BLOCK_DIR/extract.tcl" > "$dir/extract.log" 2>&1 || return 1
  [ -s "$dir/fl_block_layout.spice" ] || { echo "no extracted netlist" >&2; return 1; }
  LVS_DIR="$dir" LVS_PG_V="$pgv" netgen -batch source "$BLOCK_DIR/lvs.tcl" > "$dir/netgen.log" 2>&1 || return 1
  [ -s "$dir/lvs.rpt" ] || { echo "netgen wrote no report" >&2; return 1; }
  # the last verdict in the report is the top cell's; property errors count as a mismatch
  if [ "$(grep '^Final result:' "$dir/lvs.rpt" | tail -n 1)" = "Final result: Circuits match uniquely." ]; then
    echo match
  else
    echo mismatch
  fi
}

# OpenSTA on the routed netlist + SPEF with one Liberty file. Prints the worst max slack (ns),
# or FAIL when the log holds any Warning, Error or STA_FAIL line.
block_sta() {   # liberty log spef
  local lib=$1 log=$2 spef=$3
  STA_LIB="$lib" STA_SPEF="$spef" sta -no_init -exit "$BLOCK_DIR/sta.tcl" > "$log" 2>&1 || { echo FAIL; return 0; }
  if grep -qiE 'warning|error|STA_FAIL' "$log"; then echo FAIL; return 0; fi
  awk '/^worst slack max/ {print $4}' "$log"
}
