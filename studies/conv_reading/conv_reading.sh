#!/usr/bin/env bash
# The reading of the paper's missing Figure 1 (the conventional bootstrapped driver), checked by
# simulation at schematic level: the cell as drawn (MN4 and MP4 gated by the inverter output vx)
# and the other reading the text allows for MN4 "with its gate at the ground" (MN4 gate at VSS,
# MP4 at VDD), each on the line bench (sim/line_bench.sh) at every corner of config/corners.env.
# Table 1's claim for MN4 while V2p is boosted (Vgs ~ VDD, |Vds| ~ VDD) is read off the drawn
# reading: Vgs(MN4) = V(vx) - V(v2p) = -V(v2p) at the boost (vx is 0 then), Vds = -V(v2p).
#   conv_reading.sh OUT_MD [RUN_DIR]       exits 1 unless the drawn reading passes the bench at
#                                          every corner and the other one fails to switch
set -u
here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
. "$root/config/kit.sh"
. "$root/config/corners.sh"
load_env "$here/conv_reading.env" "$root/config/line.env"
out="$1"; run="${2:-$root/build/studies/conv_reading}"
rm -rf "$run"; mkdir -p "$run" "$(dirname "$out")"
cellnet="$root/cells/$CELL/$CELL.spice"
# the two readings: MN4's and MP4's gate nets replaced in the schematic (the device lines must exist)
reading() {  # NAME GATE_MN4 GATE_MP4
  awk -v g4="$2" -v p4="$3" -v n4="$DRAWN_GATE_MN4" -v q4="$DRAWN_GATE_MP4" '
    $1 == "XMN4" { if ($3 != n4) exit 1; $3 = g4; seen++ }
    $1 == "XMP4" { if ($3 != q4) exit 1; $3 = p4; seen++ }
    { print } END { exit seen != 2 }' "$cellnet" > "$run/$1.spice" || { echo "conv_reading: no XMN4/XMP4 gated by $DRAWN_GATE_MN4 in $cellnet" >&2; exit 1; }
}
reading drawn "$DRAWN_GATE_MN4" "$DRAWN_GATE_MP4"
reading rail "$RAIL_GATE_MN4" "$RAIL_GATE_MP4"
echo "$CELL driver A X buf $BOOSTED" > "$run/CELLS"
sed "s/^LINE_L_UM=.*/LINE_L_UM=$LINE_UM/" "$root/config/line.env" > "$run/line.env"
for k in $(corner_list); do
  for r in drawn rail; do
    # the bench's exit: 0 or 1 (the reading passed or missed its limits) is a result; 2 (the bench
    # could not run) or none is not
    ( CELL_TABLE="$run/CELLS" LINE_ENV="$run/line.env" bash "$root/sim/line_bench.sh" "$CELL" "$k" "$run/$r.spice" \
      "$run/${r}_$k.txt" > "$run/${r}_$k.log" 2>&1; echo $? > "$run/${r}_$k.rc" ) &
  done
  wait
done
val() { awk -v k="$2" '$1 == k {print $2}' "$1"; }
bad=0
{
  echo "# The reading of Figure 1: the conventional bootstrapped driver"
  echo
  echo "Written by studies/conv_reading/conv_reading.sh (\`make conv-reading\`) from sim/line_bench.sh runs of"
  echo "$CELL's schematic (no parasitics) on ${LINE_UM} um of ${LINE_W} um $LINE_LAYER at every corner."
  echo "Drawn: MN4 and MP4 gated by the inverter output vx (cells/$CELL/$CELL.spice). Rail: MN4's gate at"
  echo "VSS, MP4's at VDD. Levels of the boosted nodes: the lowest after the input rise (v1p, v2p) and"
  echo "the highest after the fall (v1n, v2n). MN4 while v2p is boosted: Vgs = V(vx) - V(v2p) with vx at 0,"
  echo "Vds = 0 - V(v2p) (Table 1: Vgs ~ VDD, |Vds| ~ VDD, the boost being ideally -VDD). The limits on the"
  echo "boosted levels (sim/limits.env) are judged on the extracted cell by the sign-off line bench, not here."
  echo
  echo "| reading | corner | VDD (V) | far-end rise (ns) | far-end fall (ns) | v1p | v2p | v1n | v2n | MN4 Vgs at the boost (V) | line switches |"
  echo "|---|---|---|---|---|---|---|---|---|---|---|"
  for r in drawn rail; do
    for k in $(corner_list); do
      f="$run/${r}_$k.txt"; rc="$(cat "$run/${r}_$k.rc" 2>/dev/null)"
      if ! [ -s "$f" ] || { [ "$rc" != 0 ] && [ "$rc" != 1 ]; } || ! tail -n 1 "$f" | grep -qxE 'verdict (pass|fail)'; then
        echo "| $r | $k | no result: the bench did not run (exit ${rc:-none}, see $run/${r}_$k.log) |"; bad=1; continue
      fi
      awk -v r="$r" -v k="$k" '{m[$1] = $2}
        function ns(x) { return (x == "nan" || x == "") ? "-" : sprintf("%.3f", x * 1e9) }
        function v(x) { return (x == "nan" || x == "") ? "-" : (x < 0 && x > -0.0005) ? "0.000" : sprintf("%.3f", x) }
        END { printf "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |\n", r, k, m["vdd_V"], ns(m["d_far_inrise_s"]),
              ns(m["d_far_infall_s"]), v(m["boost_v1p_V"]), v(m["boost_v2p_V"]), v(m["boost_v1n_V"]), v(m["boost_v2n_V"]),
              (m["boost_v2p_V"] == "nan") ? "-" : sprintf("%.3f", -m["boost_v2p_V"]),
              (m["d_far_inrise_s"] !~ /^(nan)?$/ && m["d_far_infall_s"] !~ /^(nan)?$/) ? "yes" : "no" }' "$f"
    done
  done
  echo
  # the verdict: the drawn reading switches the line at every corner; the rail reading leaves v1n
  # (MN1's gate) near 0 after the input fall, so the output never falls
  ok_drawn=1; fails_rail=1
  for k in $(corner_list); do
    d="$run/drawn_$k.txt"; r="$run/rail_$k.txt"
    # both far-end delays measured (a missing one proves nothing either)
    awk '$1 == "d_far_inrise_s" || $1 == "d_far_infall_s" {n++; if ($2 == "nan" || $2 == "") bad = 1} END {exit bad || n != 2}' "$d" 2>/dev/null || ok_drawn=0
    # the rail reading fails only on a measured v1n that stays under VDD/2 (a missing one proves nothing)
    awk -v vdd="$(val "$r" vdd_V)" '$1 == "boost_v1n_V" && $2 != "nan" {got = 1; if ($2 > vdd / 2) sw = 1} END {exit sw || !got}' "$r" 2>/dev/null || fails_rail=0
  done
  if [ "$ok_drawn" = 1 ] && [ "$fails_rail" = 1 ]; then
    echo "Verdict: the drawn reading (gates on vx) switches the line at every corner, with both sides boosted;"
    echo "the rail reading does not: after the first input fall nothing brings v2p back to ground or v2n to"
    echo "VDD, MN1's gate v1n stays near 0 and the output does not fall. The cell is drawn with vx."
  else
    echo "Verdict: NOT as expected (drawn switches: $ok_drawn, rail fails: $fails_rail)"; bad=1
  fi
} > "$out"
cat "$out"
exit $bad
