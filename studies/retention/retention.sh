#!/usr/bin/env bash
# First retention look (retention.env): each bootstrapped cell, extracted (build/extract), holds
# its input for HOLD_NS after each edge at each temperature (sim/hold_bench.sh at CORNER's
# models and supply, BENCH_TEMP); writes a markdown table of every boosted node's peak past its
# rail, its level at the end of the hold and the droop between them.
#   retention.sh OUT_MD [RUN_DIR]      exits 1 if a bench gave no result
set -u
here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
. "$root/config/kit.sh"
. "$root/config/corners.sh"
. "$root/char/cell_logic.sh"
load_env "$here/retention.env"
out="$1"; run="${2:-$root/build/studies/retention}"
rm -rf "$run"; mkdir -p "$run" "$(dirname "$out")"
corner "$CORNER" || exit 2
for c in $CELLS; do
  for t in $TEMPS; do
    BENCH_TEMP="$t" bash "$root/sim/hold_bench.sh" "$c" "$CORNER" "$root/build/extract/$c/$c.rc.spice" "$HOLD_NS" \
      "$run/${c}_$t.txt" > "$run/${c}_$t.log" 2>&1 &
    [ "$(jobs -rp | wc -l)" -ge 2 ] && wait -n
  done
done
wait
bad=0
{
  echo "# First retention look: the bootstrapped cells holding their boost"
  echo
  echo "Written by studies/retention/retention.sh (\`make retention\`) from sim/hold_bench.sh runs: each cell"
  echo "extracted, driving config/line.env's line at the $CORNER corner's models and supply ($c_model, VDD $c_vdd V)"
  echo "at each temperature. After a settling cycle the input rises and is held high for $HOLD_NS ns, then falls"
  echo "and is held low for $HOLD_NS ns. Nodes marked - are boosted below ground while the input is high, + above"
  echo "VDD while it is low. Peak: the extreme level in the hold; end: the level at its end; droop: the"
  echo "boost lost between them (positive: back toward the rail). Reported, not pass-marked."
  echo
  echo "| cell | temperature (C) | node | peak (V) | end of hold (V) | droop in $HOLD_NS ns (mV) |"
  echo "|---|---|---|---|---|---|"
  for c in $CELLS; do
    cell_logic "$c" || { bad=1; continue; }
    for t in $TEMPS; do
      f="$run/${c}_$t.txt"
      for b in ${boost//,/ }; do
        n="${b%[-+]}"; s="${b: -1}"
        read -r pk en dr < <(awk -v n="$n" '$1 == "hold_" n "_peak_V" {p = $2} $1 == "hold_" n "_end_V" {e = $2}
          $1 == "hold_" n "_droop_V" {d = $2} END {if (p != "" && e != "" && d != "") print p, e, d}' "$f" 2>/dev/null)
        if [ -z "${dr:-}" ]; then echo "| $c | $t | $n$s | no result | | |"; bad=1; continue; fi
        awk -v c="$c" -v t="$t" -v n="$n$s" -v p="$pk" -v e="$en" -v d="$dr" 'BEGIN {
          printf "| %s | %s | %s | %.3f | %.3f | %.1f |\n", c, t, n, p, e, d * 1000 }'
        dr=""
      done
    done
  done
  # per temperature: each cell's largest and smallest droop (the paper: the conventional cell's
  # boosted nodes decay through MN4/MP4, the leakage-free cell's hold)
  echo
  for t in $TEMPS; do
    line="At $t C the droop over $HOLD_NS ns is"; sep=" "
    for c in $CELLS; do
      r=$(awk '$1 ~ /_droop_V$/ {v = $2 * 1000; if (n++ == 0 || v > hi) hi = v; if (n == 1 || v < lo) lo = v}
        END {if (n) printf "%.1f to %.1f mV", lo, hi}' "$run/${c}_$t.txt" 2>/dev/null)
      line+="$sep${r:-no result} for $c"; sep="; "
    done
    echo "$line."
  done
} > "$out"
cat "$out"
exit $bad
