#!/usr/bin/env bash
# DRC sign-off: every cell's array (between two tap cells, a tap-free 45 um row, beside every kit
# cell, against the cells before it: signoff/drc/drc.mk) gives zero items in the kit's
# run_drc.py --no_density. Then the edge of
# M1.b (Metal1 space 0.18 um) in a damaged copy of every cell with a function: its generator's
# marks m1_gap and m1_gap_ok (build/layout/<cell>.marks) are Metal1 boxes that leave a gap of
# 0.175 um and of exactly 0.180 um to another net (tests/cases/drc/m1_edge_cuts.py measures
# both before the run); the 0.175 gap must be reported as M1.b items there, the 0.180 gap must
# draw no item. Items are counted by their own category (tests/cases/drc/rule_items.py), never
# by a text search of the report, which names every rule even when clean; reports written for the test
# (tests/cases/drc/report_*.xml on judge_boxes.txt) show that counting fail when the rule is
# only listed, or fires elsewhere. The damaged copies are judged two at a time.
set -u
. "$(dirname "$0")/lib.sh"

mk drc || miss "make drc failed on the cells as drawn"

judge() { "$PYTHON_EXE" "$root/tests/cases/drc/rule_items.py" "$1" M1.b "$2" "$3"; }
# 1. The judge itself, on reports written for the test.
boxes="$root/tests/cases/drc/judge_boxes.txt"
judge "$root/tests/cases/drc/report_caught.xml" judge_cell "$boxes" > /dev/null \
  && echo "ok: judge passes a report with M1.b items at the fail box only" \
  || miss "judge refused a report with M1.b items at the fail box only"
for r in listed_only at_pass elsewhere; do
  judge "$root/tests/cases/drc/report_$r.xml" judge_cell "$boxes" > /dev/null \
    && miss "judge passed report_$r.xml" || echo "ok: judge refuses report_$r.xml"
done

# 2. The kit's deck at the edge, per cell with a function: its edge table from its marks.
build="$(mk print-BUILD)"
work="$build/tests/drc"; rm -rf "$work"; mkdir -p "$work"
edges="$work/edges.txt"; : > "$edges"
cells="$(mk print-TIMED) $(mk print-TIES)"
for cell in $cells; do
  for m in "m1_gap fail 0.175" "m1_gap_ok pass 0.180"; do
    set -- $m
    if b=$(mark "$cell" "$1"); then set -- $1 $2 $3 $b; echo "$cell $2 $3 $5 $6 $7 $8" >> "$edges"
    else miss "$cell has no mark $1 (build/layout/$cell.marks)"; fi
  done
done
tap="$(mk print-DRC_TAP)"
# edge_run CELL: the cell between two taps with both boxes added, DRC, judged (output in $work/CELL.*)
edge_run() {
  local cell=$1 d="$work/$1"
  mkdir -p "$d/gds"
  cp "$build/gds/$cell.gds" "$build/gds/$tap.gds" "$d/gds/"
  "$PYTHON_EXE" "$root/tests/cases/drc/m1_edge_cuts.py" "$build/gds/$cell.gds" "$d/gds/$cell.gds" "$cell" "$edges" > "$d.cuts" 2>&1 \
    || { echo "MISS: could not damage $cell at the M1.b edge: $(tr '\n' ' ' < "$d.cuts")"; return; }
  "$PYTHON_EXE" "$root/signoff/drc/make_arrays.py" "$d/gds" "$d" "$KIT_STD_GDS" "$tap" bare "$cell" > /dev/null
  if bash "$root/signoff/drc/run_drc.sh" "$d/bare_$cell.gds" "bare_$cell" "$d/run" > "$d.log" 2>&1; then
    echo "MISS: Metal1 gap 5 nm under M1.b in $cell passed DRC"
  elif judge "$d/run"/*_full.lyrdb "$cell" "$edges" > "$d.judge"; then
    echo "caught: M1.b edge in $cell ($(cat "$d/run/count" 2>/dev/null) items):"; sed 's/^/  /' "$d.cuts" "$d.judge"
  else
    echo "MISS: M1.b edge in $cell: $(grep MISS "$d.judge" | tr '\n' ' ')"
  fi
}
export -f edge_run judge
export work build edges tap root PYTHON_EXE KIT_STD_GDS
printf '%s\n' $cells | xargs -P 2 -I{} bash -c 'edge_run {}' > "$work/results.txt" 2>&1
cat "$work/results.txt"
while read -r line; do miss "${line#MISS: }"; done < <(grep '^MISS' "$work/results.txt")
n=$(grep -c '^caught' "$work/results.txt")
[ "$n" = "$(wc -w <<< "$cells")" ] || miss "M1.b edge caught in $n of $(wc -w <<< "$cells") cells"

finish
