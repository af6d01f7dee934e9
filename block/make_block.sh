#!/usr/bin/env bash
# The fl_block sources, made from the cell table (cells/CELLS) so that a new or changed cell
# needs no edit of block/. Writes into OUT_DIR:
#   fl_block_src.v   the netlist: a chain of driver stages, in -> u_s0 -> n1 -> u_s1 -> ... -> out
#   fl_block.sdc     the constraints (the clock period grows with the number of stages)
#   fl_block.plan    what pnr.tcl places and run.sh checks, one fact a line:
#                      double_rows N | tap CELL | filler CELL | pin NAME west|east |
#                      stage K INST CELL west|east ROW IN_NET OUT_NET |
#                      gate K INST CELL IN_NET OUT_NET | tie INST CELL NET
# Usage: make_block.sh CELL_TABLE OUT_DIR   (knobs BLOCK_MIN_STAGES, BLOCK_MIN_DOUBLE_ROWS from
# the environment, set by block/block.mk; the constraints' values, SDC_*, from the spec,
# config/corners.env, or the copy FLBOOST_SPEC names)
#
# The test a library designer wants from a routed block: every driver of the library drives
# a line of about 1 mm (mostly TopMetal2, the load the library is made for) and takes its input
# from the far end of such a line (a real slow edge, not an ideal one). So consecutive stages
# sit at opposite far ends of the long, low die: the west end holds the even stages, the east
# end the odd ones, each stage on its own double row of its end (stacked, so no stage shares a
# row with another one of its end). The chain cycles through the drivers in table order and has
# one stage more than there are drivers, so the first driver is also driven by a long line
# (at its second place), and at least BLOCK_MIN_STAGES stages, so that a library of one driver
# still gives a few long nets. The output pin sits on the edge opposite the last stage, so its
# net crosses the die as well. Taps and fillers are placed by pnr.tcl: the one cell of kind
# tap, and every cell of kind filler (each at least once).
# The cells that drive no long line take their places at the west end, by the input pin: the
# logic cells (kind logic) one after another between the input pin and the first stage (an
# inverter there flips the chain's sense, which STA follows), and each tie cell (kind tie) on
# an output port of its own, tie_<cell>, on the west edge.
set -euo pipefail
table="$1"; out="$2"
: "${BLOCK_MIN_STAGES:?}" "${BLOCK_MIN_DOUBLE_ROWS:?}"
. "$(dirname "$0")/../config/envfile.sh"
spec="$(readlink -f "${FLBOOST_SPEC:-$(dirname "$0")/../config/corners.env}")"
load_env "$spec"
for k in SDC_STAGE_NS SDC_INPUT_DELAY_NS SDC_OUTPUT_DELAY_NS SDC_INPUT_TRANSITION_NS SDC_LOAD_PF SDC_DERATE; do
  [ -n "${!k:-}" ] || { echo "make_block: no $k in $spec" >&2; exit 1; }
done
# Derates: none, or EARLY,LATE factors of set_timing_derate.
case "$SDC_DERATE" in
  none) derate_early=""; derate_late="" ;;
  *,*) derate_early=${SDC_DERATE%,*}; derate_late=${SDC_DERATE#*,} ;;
  *) echo "make_block: SDC_DERATE '$SDC_DERATE' is neither none nor EARLY,LATE" >&2; exit 1 ;;
esac
[ -s "$table" ] || { echo "make_block: no cell table $table" >&2; exit 1; }
mkdir -p "$out"

awk -v out="$out" -v table="$table" -v min_stages="$BLOCK_MIN_STAGES" \
    -v min_rows="$BLOCK_MIN_DOUBLE_ROWS" -v stage_ns="$SDC_STAGE_NS" -v in_delay="$SDC_INPUT_DELAY_NS" \
    -v out_delay="$SDC_OUTPUT_DELAY_NS" -v in_tran="$SDC_INPUT_TRANSITION_NS" -v load="$SDC_LOAD_PF" \
    -v derate_early="$derate_early" -v derate_late="$derate_late" -v spec="$spec" '
function fail(msg) { print "make_block: " msg " (" table ")" > "/dev/stderr"; bad = 1; exit 1 }
/^#/ || !NF { next }
$2 == "driver" {
  if (NF < 5 || $3 == "-" || $4 == "-") fail("driver " $1 " has no input/output pin")
  if ($5 != "buf" && $5 != "inv") fail("driver " $1 ": logic \"" $5 "\" is neither buf nor inv")
  nd++; drv[nd] = $1; pin_in[nd] = $3; pin_out[nd] = $4; logic[nd] = $5; next
}
$2 == "logic" {
  if (NF < 5 || $3 == "-" || $4 == "-") fail("logic cell " $1 " has no input/output pin")
  if ($5 != "buf" && $5 != "inv") fail("logic cell " $1 ": logic \"" $5 "\" is neither buf nor inv")
  ng++; gate[ng] = $1; gin[ng] = $3; gout[ng] = $4; next
}
$2 == "tie" {
  if (NF < 5 || $4 == "-") fail("tie " $1 " has no output pin")
  if ($5 != "hi" && $5 != "lo") fail("tie " $1 ": logic \"" $5 "\" is neither hi nor lo")
  ntie++; tiec[ntie] = $1; tout[ntie] = $4; next
}
$2 == "tap"    { nt++; tap = $1; next }
$2 == "filler" { nf++; filler[nf] = $1; next }
{ fail("cell " $1 ": kind \"" $2 "\" is none of driver, logic, tie, tap, filler") }
END {
  if (bad) exit 1
  if (nd < 1) fail("no cell of kind driver")
  if (nt != 1) fail(nt + 0 " cells of kind tap; the block places exactly one tap master")
  if (nf < 1) fail("no cell of kind filler")
  n = nd + 1; if (n < min_stages) n = min_stages
  rows = int((n + 1) / 2); if (rows < min_rows) rows = min_rows
  last_end = ((n - 1) % 2 == 0) ? "west" : "east"
  out_side = (last_end == "west") ? "east" : "west"
  v = out "/fl_block_src.v"; p = out "/fl_block.plan"; s = out "/fl_block.sdc"

  print "# fl_block plan: written by block/make_block.sh from " table "; do not edit." > p
  print "double_rows " rows > p
  print "tap " tap > p
  for (i = 1; i <= nf; i++) print "filler " filler[i] > p
  print "pin in west" > p
  print "pin out " out_side > p
  for (i = 1; i <= ntie; i++) print "pin tie_" tiec[i] " west" > p

  print "// fl_block: written by block/make_block.sh from " table "; do not edit." > v
  print "// " n " driver stages in a chain, each at the far end opposite the one before, so every" > v
  print "// stage output is a routed net across the die (about 1 mm). Taps and fillers are added" > v
  print "// by the flow (block/pnr.tcl)." > v
  ports = "in, out"; for (i = 1; i <= ntie; i++) ports = ports ", tie_" tiec[i]
  print "module fl_block (" ports ");" > v
  print "  input  in;    // pin on the west edge" > v
  print "  output out;   // pin on the " out_side " edge, opposite the last stage" > v
  for (i = 1; i <= ntie; i++) print "  output tie_" tiec[i] ";   // pin on the west edge" > v
  wires = ""
  for (k = 1; k <= ng; k++) wires = wires (wires == "" ? "" : ", ") "g" k
  for (k = 1; k < n; k++) wires = wires (wires == "" ? "" : ", ") "n" k
  if (wires != "") print "  wire " wires ";" > v
  # the logic cells in a row from the input pin; the first stage takes the output of the last
  for (k = 1; k <= ng; k++) {
    a = (k == 1) ? "in" : "g" (k - 1)
    print "  // logic cell " (k - 1) ": " gate[k] ", west end, by the input pin" > v
    print "  " gate[k] " u_g" (k - 1) " (." gin[k] "(" a "), ." gout[k] "(g" k "));" > v
    print "gate " (k - 1) " u_g" (k - 1) " " gate[k] " " a " g" k > p
  }
  for (i = 1; i <= ntie; i++) {
    print "  // tie: " tiec[i] " on its own output port" > v
    print "  " tiec[i] " u_t" (i - 1) " (." tout[i] "(tie_" tiec[i] "));" > v
    print "tie u_t" (i - 1) " " tiec[i] " tie_" tiec[i] > p
  }
  for (k = 0; k < n; k++) {
    d = k % nd + 1
    end = (k % 2 == 0) ? "west" : "east"; row = int(k / 2)
    a = (k == 0) ? (ng ? "g" ng : "in") : "n" k
    x = (k == n - 1) ? "out" : "n" (k + 1)
    print "  // stage " k ": " drv[d] " (" logic[d] "), " end " end, double row " row > v
    print "  " drv[d] " u_s" k " (." pin_in[d] "(" a "), ." pin_out[d] "(" x "));" > v
    print "stage " k " u_s" k " " drv[d] " " end " " row " " a " " x > p
  }
  print "endmodule" > v

  print "# fl_block constraints: written by block/make_block.sh from the spec (" spec "," > s
  print "# SDC_*); do not edit. One file for every corner." > s
  print "# No registers: a virtual clock times the path from the input pin through the long nets" > s
  print "# to the output pin. Not a speed claim: the period allows " stage_ns " ns per stage (" n " stages;" > s
  print "# SDC_STAGE_NS), and the flow asks for slack >= 0 at every corner, so a stage that takes" > s
  print "# far longer than a ~1 mm TopMetal2 line should at the slow corner fails the block." > s
  print "create_clock -name vclk -period " n * stage_ns > s
  print "set_input_delay  " in_delay " -clock vclk [get_ports in]" > s
  print "set_output_delay " out_delay " -clock vclk [get_ports out]" > s
  print "set_input_transition " in_tran " [get_ports in]" > s
  print "set_load " load " [get_ports out]" > s
  if (derate_early != "") {
    print "set_timing_derate -early " derate_early > s
    print "set_timing_derate -late " derate_late > s
  } else print "# derates: none (SDC_DERATE=none)" > s
}' "$table"
echo "make_block: $(grep -c '^stage ' "$out/fl_block.plan") stages, $(awk '$1=="double_rows" {print $2}' "$out/fl_block.plan") double rows -> $out"
