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
# BLOCK_DRC_MP: run_drc.py's parts (block/block.mk says why 1, the whole deck in one process).
block_drc_count() {   # gds topcell run_dir
  bash "$BLOCK_DIR/../signoff/drc/run_drc.sh" "$1" "$2" "$3" "${BLOCK_DRC_MP:-1}" >&2 || true
  local n; n=$(cat "$3/count" 2>/dev/null)
  [[ "$n" =~ ^[0-9]+$ ]] || { echo "run_drc.py wrote no report in $3" >&2; return 1; }
  echo "$n"
}

# The kit's antenna rules (run_drc.py --antenna_only) through the same run_drc.sh, its report
# read the same way; prints the number of items, returns 1 when no count was written.
block_antenna_count() {   # gds topcell run_dir
  bash "$BLOCK_DIR/../signoff/drc/run_drc.sh" "$1" "$2" "$3" 1 antenna >&2 || true
  local n; n=$(cat "$3/count" 2>/dev/null)
  [[ "$n" =~ ^[0-9]+$ ]] || { echo "run_drc.sh wrote no antenna count in $3" >&2; return 1; }
  echo "$n"
}

# Magic extraction of the merged GDS + netgen against the block netlist from the cell
# schematics. Prints "match" or "mismatch": netgen exits 0 either way, the report decides.
block_lvs_verdict() {   # gds powered_verilog run_dir
  local gds=$1 pgv=$2 dir=$3
  rm -rf "$dir"; mkdir -p "$dir"
  LVS_GDS="$gds" LVS_DIR="$dir" magic -dnull -noconsole -rcfile "$MAGICRC" \
    "$BLOCK_DIR/extract.tcl" > "$dir/extract.log" 2>&1 || return 1
  block_lvs_netgen "$dir" "$pgv"
}

# netgen on an extracted fl_block (DIR/fl_block_layout.spice) against the powered Verilog and
# the cell subcircuits of FL_SPICE (from the environment); prints the verdict.
block_lvs_netgen() {   # run_dir powered_verilog
  local dir=$1 pgv=$2
  [ -s "$dir/fl_block_layout.spice" ] || { echo "no extracted netlist" >&2; return 1; }
  rm -f "$dir/lvs.rpt"
  LVS_DIR="$dir" LVS_PG_V="$pgv" netgen -batch source "$BLOCK_DIR/lvs.tcl" > "$dir/netgen.log" 2>&1 || return 1
  [ -s "$dir/lvs.rpt" ] || { echo "netgen wrote no report" >&2; return 1; }
  block_lvs_report_verdict "$dir/lvs.rpt"
}

# The nets a short pulled out of a cell: Magic's hierarchical extraction makes a port of every
# internal node that wiring of the block touches (a grid's via stack on a capacitor plate, say),
# so a cell's extracted .subckt has ports its schematic (FL_SPICE) has not. Prints one line per
# such port of each instance, "short INST CELL PORT NET" (NET: the block's net it meets; an
# instance whose extra port stays a net of its own, INST/PORT, is not shorted there); nothing
# when no cell gained a port. Exit 1 when the netlist cannot be read.
block_lvs_shorts() {   # extracted_spice
  [ -s "$1" ] && [ -s "${FL_SPICE:-}" ] || { echo "block_lvs_shorts: no netlist $1 or ${FL_SPICE:-(FL_SPICE unset)}" >&2; return 1; }
  awk 'function flush() { if (line != "") inst_line(line); line = "" }
    # an instance line of the block: X<inst> nets... cell (the cell defined above it)
    function inst_line(l,    w, n, c, k, p) {
      n = split(l, w, " "); c = w[n]
      if (!(c in sch) || !(c in nport) || nport[c] <= sch[c]) return
      if (n - 2 != nport[c]) { print "block_lvs_shorts: " w[1] " has " n - 2 " nets for the " nport[c] " ports of " c > "/dev/stderr"; bad = 1; return }
      for (k = sch[c] + 1; k <= nport[c]; k++) {
        p = port[c, k]
        if (w[k + 1] != substr(w[1], 2) "/" p) print "short", substr(w[1], 2), c, p, w[k + 1]
      }
    }
    FNR == 1 { f++ }
    f == 1 && tolower($1) == ".subckt" { sch[$2] = NF - 2; next }
    f == 2 && tolower($1) == ".subckt" { flush(); top = ($2 == "fl_block"); nport[$2] = NF - 2
      for (i = 3; i <= NF; i++) port[$2, i - 2] = $i; next }
    f == 2 && tolower($1) == ".ends" { flush(); top = 0; next }
    f == 2 && top && /^\+/ { line = line " " substr($0, 2); next }
    f == 2 && top && /^X/ { flush(); line = $0; next }
    END { flush(); exit bad }' "$FL_SPICE" "$1"
}

# The verdict of a netgen report: "match" only when the last verdict (the top cell's) is a
# unique match and no cell had property errors (a device of the wrong width or length: netgen
# still ends "Circuits match uniquely." then, and lists them after it); "mismatch" otherwise.
block_lvs_report_verdict() {   # lvs.rpt
  if [ "$(grep '^Final result:' "$1" | tail -n 1)" = "Final result: Circuits match uniquely." ] &&
     ! grep -qi 'property errors' "$1"; then
    echo match
  else
    echo mismatch
  fi
}

# OpenSTA on the routed netlist + one corner's SPEF with that corner's Liberty file (and the
# block's SDC, or another one for the tests). Prints the worst max slack (ns), or FAIL when the
# log holds any Warning, Error or STA_FAIL line.
block_sta() {   # liberty log spef [sdc]
  local lib=$1 log=$2 spef=$3
  STA_LIB="$lib" STA_SPEF="$spef" STA_SDC="${4:-}" sta -no_init -exit "$BLOCK_DIR/sta.tcl" > "$log" 2>&1 || { echo FAIL; return 0; }
  if grep -qiE 'warning|error|STA_FAIL' "$log"; then echo FAIL; return 0; fi
  awk '/^worst slack max/ {print $4}' "$log"
}

# A worst slack passes when it is a number >= 0 as STA prints it: 0.000 passes; -0.001 fails,
# and so does -0.000 (a negative slack rounded to the digits printed), FAIL, INF or nothing.
block_slack_ok() {   # slack
  [[ "$1" =~ ^[0-9]+(\.[0-9]+)?$ ]]
}

# The slack check over the corners of a block summary (its "worst slack CORNER: SLACK ns" lines):
# every corner named must have a slack that passes block_slack_ok. Prints "CORNER SLACK" of the
# least (a failing slack, or none, counts under any that passes); returns 1 on any miss.
block_corners_slack() {   # summary corner...
  local sum=$1 c s r least="" out="" bad=0; shift
  [ $# -gt 0 ] || return 1
  for c in "$@"; do
    s=$(awk -v k="worst slack $c:" 'index($0, k " ") == 1 {print $4; exit}' "$sum" 2>/dev/null)
    if block_slack_ok "$s"; then r=$s; else r=-1e300; bad=1; fi
    if [ -z "$out" ] || awk -v a="$r" -v b="$least" 'BEGIN {exit !(a + 0 < b + 0)}'; then least=$r; out="$c ${s:-none}"; fi
  done
  echo "$out"
  return $bad
}

# Routed length of each net that pnr.tcl reported (report_wire_length -detailed_route): lines
# "NET LENGTH_UM TOPMETAL2_UM".
block_long_nets() {   # pnr.log
  awk '/GRT-0240/ {net = $4; len[net] = $NF + 0} /Layer TopMetal2:/ && net {tm2[net] = $NF + 0}
    END {for (n in len) print n, len[n], tm2[n] + 0}' "$1"
}

# Every driver stage must drive at least BLOCK_MIN_NET_UM of routed net (the die is ~1.1 mm
# long; the block is there to show each driver on a line of about 1 mm): 500.0 passes, 499.9 fails.
BLOCK_MIN_NET_UM=500
block_net_long_enough() {   # length_um
  awk -v l="$1" -v m="$BLOCK_MIN_NET_UM" 'BEGIN {exit !(l ~ /^[0-9]+(\.[0-9]+)?$/ && l + 0 >= m)}'
}

# The long-net check over the stages: every net named must have a length in LIST (lines of
# block_long_nets) that passes block_net_long_enough. Prints "NET LENGTH" of the shortest (a
# length that fails, or none, counts under any that passes); returns 1 on any miss.
block_shortest_net() {   # list net...
  local list=$1 n l r least="" out="" bad=0; shift
  [ $# -gt 0 ] || return 1
  for n in "$@"; do
    l=$(awk -v n="$n" '$1 == n {print $2; exit}' "$list" 2>/dev/null)
    if block_net_long_enough "$l"; then r=$l; else r=-1; bad=1; fi
    if [ -z "$out" ] || awk -v a="$r" -v b="$least" 'BEGIN {exit !(a + 0 < b + 0)}'; then least=$r; out="$n ${l:-none}"; fi
  done
  echo "$out"
  return $bad
}

# Placement of the routed DEF: every component PLACED or FIXED (the status is on its "- name
# master" line or a "+" line below it), and every cell named has at least one such instance.
# Prints one line per miss ("unplaced INST MASTER", "missing CELL"); returns 1 on any.
block_cells_placed() {   # def cell...
  local def=$1; shift
  awk -v want="$*" '
    /^COMPONENTS / {on = 1; next} /^END COMPONENTS/ {on = 0; if (inst != "") done(); next}
    !on {next}
    function done() { if (!placed) {print "unplaced " inst " " master; bad = 1} else ok[master] = 1; inst = "" }
    $1 == "-" { if (inst != "") done(); inst = $2; master = $3; placed = 0 }
    / \+ (PLACED|FIXED) / || /^[ \t]*\+ (PLACED|FIXED) / { placed = 1 }
    END { n = split(want, w, " "); for (i = 1; i <= n; i++) if (!(w[i] in ok)) {print "missing " w[i]; bad = 1}
          exit bad }' "$def"
}
