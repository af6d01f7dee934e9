#!/usr/bin/env bash
# Write the sign-off report from the build results: one row per cell and the block summary. A missing result reads "-", never "pass".
#   make_signoff.sh OUT.md
set -u
root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/config/corners.sh"
b="$root/build"
out="$1"
mkdir -p "$(dirname "$out")"
cells=$(awk '!/^#/ && NF {print $1}' "$root/cells/CELLS")
corners=$(corner_list)
val() { [ -s "$1" ] && tr -d '\n' < "$1" || printf -- "-"; }
simv() { [ -s "$1" ] && awk '$1=="verdict" {printf "%s", $2}' "$1" || printf -- "-"; }
simd() { [ -s "$1" ] && awk '$1=="d_far_inrise_s" {r=$2} $1=="d_far_infall_s" {f=$2} END {if (r!="") printf "%.3g / %.3g", r*1e9, f*1e9}' "$1"; }
area() { awk -v c="$1" '$1=="MACRO" {m=$2} m==c && $1=="SIZE" {printf "%.2f x %.2f = %.3f", $2, $4, $2*$4; exit}' "$b/views/lef/flboost.lef"; }
# the kit cell each of ours is compared with: drive N of a rival -> sg13g2_buf_N, else the same
# name with the kit's prefix, when the kit has such a cell
. "$root/config/kit.sh"
peer() { local p; p=$(sed -E 's/^fl_bufrc_[a-z]+_([0-9]+)$/sg13g2_buf_\1/; s/^fl_/sg13g2_/' <<< "$1")
  awk -v c="$p" '$1=="MACRO" && $2==c {f=1} END {exit !f}' "$KIT_STD_LEF" && echo "$p"; }
lef_area() { awk -v c="$1" '$1=="MACRO" {m=$2} m==c && $1=="SIZE" {printf "%.3f", $2*$4; exit}' "$2"; }
# the area of a bootstrapped cell's devices alone, under its capacitors (reports/device_width.py)
boosted=$(awk '!/^#/ && $2=="driver" && $6!="" && $6!="-" {print $1}' "$root/cells/CELLS")
[ -z "$boosted" ] || "$PYTHON_EXE" "$root/reports/device_width.py" "$b/gds" $boosted > "$b/reports/device_width.txt"
{
  echo "# flboost sign-off"
  echo
  echo "Written by the main job (\`make all\`, reports/make_signoff.sh) from build/. DRC: kit run_drc.py --no_density,"
  echo "result items of the cell's array: between two tap cells, a 45 um tap-free row of it, beside every"
  echo "kit standard cell, and against itself and every cell before it in cells/CELLS in R0/MX/MY/R180"
  echo "(together the arrays hold every abutment of the library); alone: the items of one instance of"
  echo "the cell with nothing beside it (tests/test_drc.sh: 0, or a listed miss of GAPS.md). LVS: Magic"
  echo "extraction + netgen against cells/<cell>/<cell>.spice. Sim: extracted cell driving the RC line of"
  echo "config/line.env; delay input to far end, rise / fall, ns; a tie cell: its output at DC with the"
  echo "load of sim/limits.env, V. XOR: against every kit standard cell. Area: the LEF SIZE; a bootstrapped"
  echo "cell's devices alone (the width of their shapes, reports/device_width.py) beside it, as the"
  echo "capacitors sit over the cell; the kit peer: sg13g2_buf_N for drive N, the kit's namesake otherwise."
  echo
  head="| cell | DRC errors | DRC alone | LVS |"; rule="|---|---|---|---|"
  for k in $corners; do head+=" sim $k | delay $k (ns) |"; rule+="---|---|"; done
  echo "$head XOR | area (um^2) | devices alone (um^2) | kit peer | peer area (um^2) | area / peer |"
  echo "$rule---|---|---|---|---|---|"
  for c in $cells; do
    kind=$(awk -v c="$c" '$1==c {print $2}' "$root/cells/CELLS")
    row="| $c | $(val "$b/drc/single_$c/count") | $(val "$b/drc/alone_$c/items") | $(val "$b/lvs/$c/verdict") |"
    for k in $corners; do
      case "$kind" in
        driver|logic) d=$(simd "$b/sim/${c}_$k.txt"); row+=" $(simv "$b/sim/${c}_$k.txt") | ${d:--} |" ;;
        tie) d=$(awk '$1=="v_out_loaded_V" {printf "%.4f V", $2}' "$b/sim/${c}_$k.txt" 2>/dev/null)
             row+=" $(simv "$b/sim/${c}_$k.txt") | ${d:--} |" ;;
        *) row+=" n/a | n/a |" ;;
      esac
    done
    xor=$([ -s "$b/xor/$c.txt" ] && awk '$1=="verdict" {printf "%s", $2}' "$b/xor/$c.txt" || printf -- "-")
    own=$(lef_area "$c" "$b/views/lef/flboost.lef")
    dev=$(awk -v c="$c" -v h="$CELL_H" '$1==c {printf "%.3f", $3*h}' "$b/reports/device_width.txt" 2>/dev/null)
    p=$(peer "$c"); pa=$([ -n "$p" ] && lef_area "$p" "$KIT_STD_LEF")
    ratio=$([ -n "$pa" ] && [ -n "$own" ] && awk -v a="$own" -v b="$pa" 'BEGIN {printf "%.2f", a/b}')
    echo "$row $xor | $(area "$c") | ${dev:--} | ${p:--} | ${pa:--} | ${ratio:--} |"
  done
  echo
  echo "## Block"
  echo
  if [ -s "$b/block/summary.txt" ]; then
    echo '```'; cat "$b/block/summary.txt"; echo '```'
  else
    echo "not run"
  fi
} > "$out"
