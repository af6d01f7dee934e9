#!/usr/bin/env bash
# Write reports/signoff.md from the build results: one row per cell, one for the abutment
# array and one for the block. A missing result reads "-", never "pass".
set -u
root="$(cd "$(dirname "$0")/.." && pwd)"
b="$root/build"
out="${1:-$root/reports/signoff.md}"
cells=$(awk '!/^#/ && NF {print $1}' "$root/cells/CELLS")
val() { [ -s "$1" ] && tr -d '\n' < "$1" || printf -- "-"; }
simv() { [ -s "$1" ] && awk '$1=="verdict" {printf "%s", $2}' "$1" || printf -- "-"; }
simd() { [ -s "$1" ] && awk '$1=="d_far_inrise_s" {r=$2} $1=="d_far_infall_s" {f=$2} END {if (r!="") printf "%.3g / %.3g", r*1e9, f*1e9}' "$1"; }
area() { awk -v c="$1" '$1=="MACRO" {m=$2} m==c && $1=="SIZE" {printf "%.2f x %.2f = %.3f", $2, $4, $2*$4; exit}' "$root/views/lef/flboost.lef"; }
{
  echo "# flboost sign-off"
  echo
  echo "Written by \`make report\` (reports/make_signoff.sh) from build/. DRC: kit run_drc.py --no_density,"
  echo "result items of the cell between two fl_tap cells plus a 45 um tap-free row of it. LVS: Magic"
  echo "extraction + netgen against cells/<cell>/<cell>.spice. Sim: extracted cell driving the RC line of"
  echo "config/line.env; delay input to far end, rise / fall, ns. XOR: against every kit standard cell."
  echo
  echo "| cell | DRC errors | LVS | sim typ | delay typ (ns) | sim slow | delay slow (ns) | XOR | area (um^2) |"
  echo "|---|---|---|---|---|---|---|---|---|"
  for c in $cells; do
    kind=$(awk -v c="$c" '$1==c {print $2}' "$root/cells/CELLS")
    if [ "$kind" = driver ]; then
      st=$(simv "$b/sim/${c}_typ.txt"); dt=$(simd "$b/sim/${c}_typ.txt")
      ss=$(simv "$b/sim/${c}_slow.txt"); ds=$(simd "$b/sim/${c}_slow.txt")
    else
      st="n/a"; dt="n/a"; ss="n/a"; ds="n/a"
    fi
    xor=$([ -s "$b/xor/$c.txt" ] && awk '$1=="verdict" {printf "%s", $2}' "$b/xor/$c.txt" || printf -- "-")
    echo "| $c | $(val "$b/drc/single_$c/count") | $(val "$b/lvs/$c/verdict") | $st | ${dt:--} | $ss | ${ds:--} | $xor | $(area "$c") |"
  done
  echo
  echo "| array | DRC errors |"
  echo "|---|---|"
  echo "| abutment (all pairs x R0/MX/MY/R180, stacked rows, beside every kit cell) | $(val "$b/drc/abut/count") |"
  echo
  echo "## Block"
  echo
  if [ -s "$b/block/summary.txt" ]; then
    echo '```'; cat "$b/block/summary.txt"; echo '```'
  else
    echo "not run"
  fi
} > "$out"
