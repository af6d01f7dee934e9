#!/usr/bin/env bash
# The re-simulation's step limit against a finer one: every index point of cell_rise and
# cell_fall of every timed cell (drivers and logic of cells/CELLS) at every corner, re-simulated
# by char/resim.sh with its steps at most tstop/DIV and at most tstop/REF_DIV, and the largest
# difference per (cell, corner) written as a report:
#   resim_step.sh <run folder> <report.md> [DIV REF_DIV]
# DIV defaults to RESIM_STEP_DIV of char/char.env (whose comment quotes what this measured),
# REF_DIV to 6000. Each divisor runs from a copy of char/ under <run folder>/div<N>/ whose
# char.env differs only in RESIM_STEP_DIV (config/, sim/, cells/, views/ and .venv linked), so
# the product's own setting is never switched and every run has its own folder; one ngspice
# run (one thread) per (cell, corner, divisor), as many at once as there are cores. The netlists are the extracted ones of
# build/extract, the Liberty files the committed views/lib (resim.sh's judgement of them is in
# each run's .txt, not used here). A difference is also given as a share of the
# re-simulation's tolerance at its point, max(5 % of the delay, 2 ps) (char/resim.sh).
set -eu
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
. "$here/char.env"
[ $# -eq 2 ] || [ $# -eq 4 ] || { echo "usage: resim_step.sh <run folder> <report.md> [DIV REF_DIV]" >&2; exit 2; }
DIV="${3:-$RESIM_STEP_DIV}"; REF_DIV="${4:-6000}"
[[ "$DIV" =~ ^[1-9][0-9]*$ && "$REF_DIV" =~ ^[1-9][0-9]*$ ]] && [ "$REF_DIV" -gt "$DIV" ] \
  || { echo "resim_step: the reference $REF_DIV must be a finer divisor than $DIV" >&2; exit 2; }
runs="$(realpath -m "$1")"; report="$(realpath -m "$2")"
root="$FLBOOST_ROOT"
cells="$(awk '!/^#/ && ($2 == "driver" || $2 == "logic") {print $1}' "$root/cells/CELLS")"
rm -rf "$runs"; mkdir -p "$runs"
for div in "$DIV" "$REF_DIV"; do
  d="$runs/div$div"; mkdir -p "$d"
  cp -r "$here" "$d/char"
  sed -i "s/^RESIM_STEP_DIV=.*/RESIM_STEP_DIV=$div/" "$d/char/char.env"
  grep -qx "RESIM_STEP_DIV=$div" "$d/char/char.env" || { echo "resim_step: no RESIM_STEP_DIV line in char/char.env" >&2; exit 2; }
  for l in config sim cells views .venv; do ln -s "$root/$l" "$d/$l"; done
done
# one job a line: divisor corner cell (the slow corner and the fine step first: the longest)
jobs="$runs/jobs"; : > "$jobs"
for div in "$REF_DIV" "$DIV"; do
  for corner in $(tr ' ' '\n' <<< "$CORNERS" | tac); do
    for cell in $cells; do echo "$div $corner $cell" >> "$jobs"; done
  done
done
export runs root
start=$(date +%s)
xargs -P "$(nproc)" -L 1 bash -c '
  div=$0; corner=$1; cell=$2; d="$runs/div$div"
  lib="$root/views/lib/$(bash "$root/config/corners.sh" lib "$corner")"
  t0=$(date +%s%N)
  bash "$d/char/resim.sh" "$cell" "$lib" "$corner" "$root/build/extract/$cell/$cell.rc.spice" > "$d/$corner-$cell.txt" 2>&1 || true
  echo "$(( ($(date +%s%N) - t0) / 1000000 ))" > "$d/$corner-$cell.ms"
  echo "-- resim $cell $corner at 1/$div: $(tail -n 1 "$d/$corner-$cell.txt")"
' < "$jobs"
wall=$(( $(date +%s) - start ))
# the report: per (cell, corner) every arc point of both runs, the largest difference
{
  echo "# Re-simulation step: tstop/$DIV against tstop/$REF_DIV"
  echo
  echo "Made by \`bash char/resim_step.sh $*\` ($wall s on $(nproc) cores): char/resim.sh"
  echo "on the extracted netlists and the committed views/lib, every index point of cell_rise and"
  echo "cell_fall of every timed cell at every corner, with steps at most 1/$DIV of each run"
  echo "(RESIM_STEP_DIV=$DIV) and at most 1/$REF_DIV, each from a copy of char/ whose char.env"
  echo "differs in that line only. A difference is given as a share of the delay at 1/$REF_DIV and"
  echo "of the re-simulation's tolerance at its point, max(5 % of the delay, 2 ps) (char/resim.sh)."
  echo "Times: each run's wall time, $(nproc) runs at once."
  echo
  echo "RESIM_STEP_DIV=$DIV REF_DIV=$REF_DIV"
  echo
  echo "| cell | corner | arc points | largest difference, % of the delay | at (arc, slew index, load index) | largest difference, % of the tolerance | time 1/$DIV, s | time 1/$REF_DIV, s |"
  echo "|---|---|---|---|---|---|---|---|"
  for corner in $CORNERS; do
    for cell in $cells; do
      a="$runs/div$DIV/build/resim/$corner/$cell.sim.txt"; b="$runs/div$REF_DIV/build/resim/$corner/$cell.sim.txt"
      [ -s "$a" ] && [ -s "$b" ] || { echo "resim_step: no simulation of $cell at $corner (see $runs/div*/$corner-$cell.txt)" >&2; exit 1; }
      awk -v cell="$cell" -v corner="$corner" \
          -v ta="$(cat "$runs/div$DIV/$corner-$cell.ms")" -v tb="$(cat "$runs/div$REF_DIV/$corner-$cell.ms")" '
        FNR == 1 { f++ }
        ($1 == "r" || $1 == "f") && NF == 4 { if (f == 2) A[$1 " " $2 " " $3] = $4; else B[$1 " " $2 " " $3] = $4 }
        $1 == "nocross" { bad = 1 }
        END {
          if (bad) { print "resim_step: a point without output crossings, " cell " " corner > "/dev/stderr"; exit 1 }
          n = 0; mr = -1; mt = -1
          for (k in B) {
            if (!(k in A)) { print "resim_step: " k " of " cell " " corner " only at the fine step" > "/dev/stderr"; exit 1 }
            n++; d = A[k] - B[k]; if (d < 0) d = -d
            t = 0.05 * B[k]; if (t < 2e-12) t = 2e-12
            if (d / B[k] > mr) { mr = d / B[k]; at = k }
            if (d / t > mt) mt = d / t
          }
          for (k in A) if (!(k in B)) { print "resim_step: " k " of " cell " " corner " only at the coarse step" > "/dev/stderr"; exit 1 }
          split(at, w, " ")
          printf "| %s | %s | %d | %.3f | %s %s %s | %.2f | %.1f | %.1f |\n", cell, corner, n, 100 * mr, \
            (w[1] == "r") ? "cell_rise" : "cell_fall", w[2], w[3], 100 * mt, ta / 1000, tb / 1000
        }' "$b" "$a"
    done
  done
} > "$report.tmp"
awk -F' [|] ' '$1 ~ /^[|] fl_/ { n++; if ($4 + 0 > r) { r = $4 + 0; rw = $1 " " $2 }; if ($6 + 0 > t) { t = $6 + 0; tw = $1 " " $2 }
                                  ta += $7; sub(/ [|]$/, "", $8); tb += $8 }
  END { sub(/^[|] /, "", rw); sub(/^[|] /, "", tw)
        printf "\nLargest difference: %.3f %% of the delay (%s), %.2f %% of the tolerance (%s), over %d rows. Time: %.0f s at the coarse step against %.0f s at the fine one (%.2f x).\n", r, rw, t, tw, n, ta, tb, ta / tb }' \
  "$report.tmp" >> "$report.tmp"
mv "$report.tmp" "$report"
echo "resim_step: $report"
