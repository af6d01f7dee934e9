#!/usr/bin/env bash
# First look at the rivals (studies/first_look.env; its targets: config/targets.env): each
# driver of cells/CELLS (extracted, build/extract) and the kit's peer buffers (extracted from the
# kit's GDS by the same Magic flow: build/kitref/extract, `make kit-extract`) drive each line through
# sim/line_bench.sh at one corner. Writes a markdown table: far-end rise / fall delay, energy
# per cycle, input capacitance, area, peak boosted-node voltages; then the target's verdict.
#   first_look.sh --benches          the benches, one "CELL L_UM" line each (studies/studies.mk
#                                    makes each one a step: RUN_DIR/CELL.L_UMum.txt by line_bench.sh)
#   first_look.sh OUT.md RUN_DIR     the table from those results; exits 1 if one is missing or
#                                    failed; a target not met is a GAPS.md row
set -u
here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/.." && pwd)"
. "$root/config/kit.sh"
load_env "$here/first_look.env" "$root/config/line.env" "$root/config/targets.env" "$root/sim/limits.env"
drivers=$(awk '!/^#/ && $2=="driver" {print $1}' "$root/cells/CELLS")
if [ "${1:-}" = --benches ]; then
  for L in $LINES_UM; do for c in $drivers $KIT_PEERS; do echo "$c $L"; done; done
  exit 0
fi
[ $# = 2 ] || { echo "usage: first_look.sh OUT.md RUN_DIR | --benches" >&2; exit 2; }
out="$1"; run="$2"
rm -f "$out"; mkdir -p "$(dirname "$out")"
lef="$root/build/views/lef/flboost.lef"
area() {  # cell lef -> um^2
  awk -v c="$1" '$1=="MACRO" {m=$2} m==c && $1=="SIZE" {printf "%.2f", $2*$4; exit}' "$2"; }
bad=0
for L in $LINES_UM; do
  for c in $drivers $KIT_PEERS; do
    [ "$(tail -n 1 "$run/$c.${L}um.txt" 2>/dev/null)" = "verdict pass" ] \
      || { echo "first_look: $c on $L um: no passing result (see $run/$c.${L}um.log)" >&2; bad=1; }
  done
done
[ "$bad" = 0 ] || exit 1
val() { awk -v k="$2" '$1==k {print $2}' "$1"; }
{
  echo "# First look: the rivals on long TopMetal2 lines"
  echo
  echo "Written by studies/first_look.sh (\`make studies\`, part of \`make all\`) from sim/line_bench.sh runs at the $CORNER corner of"
  echo "config/corners.env: each cell drives ${LINE_W} um wide $LINE_LAYER of the given length ($LINE_SEGS pi"
  echo "segments: R from the kit's process specification at the corner's RC corner and temperature,"
  echo "config/corners.env; C from the kit's tech LEF), input period $PERIOD_NS ns. One method on both sides:"
  echo "flboost's cells and the kit's buffers alike extracted with R and C by the project's Magic flow (the"
  echo "kit's from its GDS, \`make kit-extract\`), never the kit's unextracted netlist, and run through the same"
  echo "bench. Delay: input 50 % to far end 50 %. Energy: drawn from VDD over one input cycle."
  echo "Input capacitance: input charge over the rising input edge / VDD. Boost: the extreme level of"
  echo "each boosted node (below ground after an input rise, above VDD after an input fall). Forward"
  echo "bias: the farthest any node of the cell passes a rail over the whole settled cycle"
  echo "(sim/fwd_verdict.sh; FWD_BIAS_MAX_V $FWD_BIAS_MAX_V V). Input edge: the fastest of the Liberty's"
  echo "slew axes, $(awk -v t="$(. "$root/sim/in_edge.sh"; in_edge_s)" 'BEGIN {printf "%.1f", t * 1e12}') ps from 0 to 100 %."
  echo
  echo "| cell | line (mm) | far-end rise (ns) | far-end fall (ns) | mean (ns) | energy/cycle (fJ) | Cin (fF) | area (um^2) | peak boosted nodes (V) | forward bias (V) |"
  echo "|---|---|---|---|---|---|---|---|---|---|"
  for L in $LINES_UM; do
    for c in $drivers $KIT_PEERS; do
      f="$run/$c.${L}um.txt"
      a=$(area "$c" "$lef"); [ -n "$a" ] || a=$(area "$c" "$KIT_STD_LEF")
      boost=$(awk '$1 ~ /^boost_/ {sub(/^boost_/, "", $1); sub(/_V$/, "", $1); printf "%s%s %.3f", (n++ ? ", " : ""), $1, $2}' "$f")
      awk -v c="$c" -v L="$L" -v a="$a" -v b="${boost:--}" '{m[$1]=$2} END {
        fb = ("fwd_bias_V" in m) ? sprintf("%.3f (%s)", m["fwd_bias_V"], m["fwd_bias_node"]) : "n/a"
        printf "| %s | %g | %.3f | %.3f | %.3f | %.1f | %.2f | %s | %s | %s |\n", c, L/1000, m["d_far_inrise_s"]*1e9,
          m["d_far_infall_s"]*1e9, (m["d_far_inrise_s"]+m["d_far_infall_s"])/2*1e9, m["energy_per_cycle_J"]*1e15,
          m["cin_rise_F"]*1e15, a, b, fb}' "$f"
    done
  done
  echo
  t="$run/$TARGET_CELL.${TARGET_LINE_UM}um.txt"; r="$run/$TARGET_REF.${TARGET_LINE_UM}um.txt"
  if [ -s "$t" ] && [ -s "$r" ]; then
    awk -v dt="$(val "$t" d_far_inrise_s) $(val "$t" d_far_infall_s)" -v dr="$(val "$r" d_far_inrise_s) $(val "$r" d_far_infall_s)" \
        -v et="$(val "$t" energy_per_cycle_J)" -v er="$(val "$r" energy_per_cycle_J)" \
        -v kd="$TARGET_DELAY_RATIO" -v ke="$TARGET_ENERGY_RATIO" -v c="$TARGET_CELL" -v ref="$TARGET_REF" -v L="$TARGET_LINE_UM" 'BEGIN {
      split(dt, a); split(dr, b); d = (a[1]+a[2]) / (b[1]+b[2]); e = et / er
      ok = (d <= kd && e <= ke)
      printf "Target: on %g mm, %s mean far-end delay %.3f x %s (target <= %s) at %.3f x its energy per cycle (target <= %s): %s\n",
        L/1000, c, d, ref, kd, e, ke, ok ? "met" : "NOT MET (a GAPS.md row)" }'
  else
    echo "Target: $TARGET_CELL or $TARGET_REF not in cells/CELLS: not evaluated"
  fi
  # each plain buffer against its kit peer, in area and on every line (config/targets.env)
  for c in $drivers; do
    case "$c" in "$PLAIN_PREFIX"*) ;; *) continue ;; esac
    n="${c#"$PLAIN_PREFIX"}"; k="sg13g2_buf_$n"
    case " $KIT_PEERS " in *" $k "*) ;; *) echo "Target: $c has no kit peer $k among KIT_PEERS: not evaluated"; continue ;; esac
    a=$(area "$c" "$lef"); b=$(area "$k" "$KIT_STD_LEF")
    ratios=""; for L in $LINES_UM; do
      ratios+="$L $(awk '$1 ~ /^d_far_in(rise|fall)_s$/ {s += $2} END {printf "%.6g", s}' "$run/$c.${L}um.txt") "
      ratios+="$(awk '$1 ~ /^d_far_in(rise|fall)_s$/ {s += $2} END {printf "%.6g", s}' "$run/$k.${L}um.txt") "
    done
    awk -v c="$c" -v k="$k" -v a="$a" -v b="$b" -v ka="$PLAIN_AREA_RATIO" -v kd="$PLAIN_DELAY_RATIO" -v r="$ratios" 'BEGIN {
      n = split(r, v, " "); ok = (a / b <= ka); s = ""
      for (i = 1; i + 2 <= n; i += 3) { d = v[i+1] / v[i+2]; ok = ok && (d <= kd); s = s sprintf(", %g mm %.3f x", v[i] / 1000, d) }
      printf "Target: %s area %.2f um^2 = %.3f x %s (target <= %s); mean far-end delay%s its (target <= %s): %s\n",
        c, a, a / b, k, ka, s, kd, ok ? "met" : "NOT MET (a GAPS.md row)" }'
  done
} > "$out"
cat "$out"
