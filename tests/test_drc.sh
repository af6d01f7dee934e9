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
# only listed, or fires elsewhere; on a made-up cell with three fail and two pass boxes
# (judge_many_boxes.txt, many_*.xml), one wrong item among right ones fails it: a middle fail
# box without its item, the last one's item 0.025 um off (0.015 um passes), an M1.b or an M1.a
# item at the last pass box, an M1.b item away from every box. The damaged copies are judged
# two at a time.
set -u
. "$(dirname "$0")/lib.sh"

mk drc || miss "make drc failed on the cells as drawn"

judge() { "$PYTHON_EXE" "$root/tests/cases/drc/rule_items.py" "$1" M1.b "$2" "$3"; }
build="$(mk print-BUILD)"
work_judge="$build/tests/drc_judge"; rm -rf "$work_judge"; mkdir -p "$work_judge"
# 1. The judge itself, on reports written for the test.
boxes="$root/tests/cases/drc/judge_boxes.txt"
judge "$root/tests/cases/drc/report_caught.xml" judge_cell "$boxes" > /dev/null \
  && echo "ok: judge passes a report with M1.b items at the fail box only" \
  || miss "judge refused a report with M1.b items at the fail box only"
for r in listed_only at_pass elsewhere; do
  judge "$root/tests/cases/drc/report_$r.xml" judge_cell "$boxes" > /dev/null \
    && miss "judge passed report_$r.xml" || echo "ok: judge refuses report_$r.xml"
done
# one wrong item among many: REPORT EXPECT and for a fail the one MISS line's start
while read -r r expect why; do
  if judge "$root/tests/cases/drc/many_$r.xml" judge_many "$root/tests/cases/drc/judge_many_boxes.txt" > "$work_judge/$r.txt"; then got=pass; else got=fail; fi
  m=$(grep '^MISS' "$work_judge/$r.txt")
  if [ "$got" != "$expect" ]; then miss "judge on many_$r.xml: $got, not $expect ($m)"
  elif [ "$got" = fail ] && [[ "$(head -n 1 <<< "$m")" != "MISS $why"* ]]; then miss "judge on many_$r.xml failed on '$m', not '$why'"
  else echo "ok: judge on many_$r.xml: $got ${m//$'\n'/; }"; fi
done <<'CASES'
caught      pass
near        pass
f2_empty    fail fail box [3.06, 5.7, 3.075, 6.0]: 0 M1.b
f3_off      fail fail box [5.06, 5.7, 5.075, 6.0]: 0 M1.b
at_p2       fail pass box [5.03, 0.7, 5.1, 1.2]: 1 M1.b
other_at_p2 fail pass box [5.03, 0.7, 5.1, 1.2]: 0 M1.b items, 1 of other rules
elsewhere   fail 1 M1.b items away from every box
CASES

# 2. The kit's deck at the edge, per cell with a function: its edge table from its marks.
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

# 3. Every cell alone (one instance, nothing beside it; make drc-alone): 0 items, or a listed
#    miss of GAPS.md named "<cell> DRC alone" (then it does not fail, and is said). A listed
#    cell that is clean, an items file missing or not a count, and an unlisted cell with items
#    are misses; the judge is tried on each, and on GAPS.md without its listed rows; and over
#    five cells (two listed) where one unlisted cell has 1 item (in the middle, last), or one
#    listed cell is clean: that cell alone is the miss.
# alone_verdict CELL ITEMS_FILE GAPS: prints ok / listed / MISS and the reason
alone_verdict() {
  local n; n="$(cat "$2" 2>/dev/null)"
  if ! [[ "$n" =~ ^[0-9]+$ ]]; then echo "MISS $1 alone: no item count in $2"
  elif listed_miss "$1 DRC alone" "$3"; then
    if [ "$n" -gt 0 ]; then echo "listed $1 alone: $n items, a listed miss of GAPS.md"
    else echo "MISS $1 alone: clean, but GAPS.md still lists it"; fi
  elif [ "$n" -gt 0 ]; then echo "MISS $1 alone: $n items"
  else echo "ok $1 alone: 0 items"; fi
}
# alone_all GAPS DIR CELL...: every cell's verdict from DIR/alone_<cell>/items; 1 on any MISS
alone_all() {
  local gaps=$1 dir=$2 c v bad=0; shift 2
  for c in "$@"; do
    v="$(alone_verdict "$c" "$dir/alone_$c/items" "$gaps")"; echo "$v"
    case "$v" in MISS*) bad=1 ;; esac
  done
  return $bad
}
mk drc-alone > "$work/alone.txt" || miss "make drc-alone failed (a run did not complete)"
alone_all "$root/GAPS.md" "$build/drc" $(mk print-CELLS) > "$work/alone_verdicts.txt"
cat "$work/alone_verdicts.txt"
while read -r v; do miss "${v#MISS }"; done < <(grep '^MISS' "$work/alone_verdicts.txt")
# the judge on damaged inputs: each must give MISS
grep -v ' DRC alone |' "$root/GAPS.md" > "$work/gaps_unlisted.md"
echo 2 > "$work/items_2"; echo 0 > "$work/items_0"; echo "x" > "$work/items_x"; : > "$work/items_empty"
cp "$root/GAPS.md" "$work/gaps_listed.md"
awk '/^## Listed misses$/ {on=1} {print} on && /^\|---/ && !done {print "| judge_cell DRC alone | test_drc | 0 items | a row for the self-check |"; done=1}' \
  "$root/GAPS.md" > "$work/gaps_judge.md"
while read -r what cellname items gaps; do
  v="$(alone_verdict "$cellname" "$work/$items" "$work/$gaps")"
  case "$v" in MISS*) echo "caught: $what ($v)" ;; *) miss "self-check: $what passed ($v)" ;; esac
done <<'CASES'
unlisted_with_items judge_cell items_2 gaps_unlisted.md
listed_but_clean judge_cell items_0 gaps_judge.md
count_missing judge_cell items_none gaps_unlisted.md
count_garbled judge_cell items_x gaps_unlisted.md
count_empty judge_cell items_empty gaps_unlisted.md
CASES
v="$(alone_verdict judge_cell "$work/items_2" "$work/gaps_judge.md")"
case "$v" in listed*) echo "ok: a listed cell with items is a listed miss ($v)" ;; *) miss "self-check: a listed cell with items gave: $v" ;; esac
grep -q '^| judge_cell DRC alone |' "$work/gaps_judge.md" || miss "self-check: no listed row was added"
# five cells, m2 and m4 listed (items 3 and 2), the others clean; each case changes one count
awk '/^## Listed misses$/ {on=1} {print} on && /^\|---/ && !done {
  print "| m2 DRC alone | test_drc | 3 items | a row for the self-check |"; print "| m4 DRC alone | test_drc | 2 items | a row for the self-check |"; done=1}' \
  "$root/GAPS.md" > "$work/gaps_many.md"
while read -r name change expect; do
  rm -rf "$work/many"; for c in m1:0 m2:3 m3:0 m4:2 m5:0 "$change"; do mkdir -p "$work/many/alone_${c%:*}"; echo "${c#*:}" > "$work/many/alone_${c%:*}/items"; done
  if alone_all "$work/gaps_many.md" "$work/many" m1 m2 m3 m4 m5 > "$work/many.txt"; then got=pass; else got=$(grep '^MISS' "$work/many.txt" | tr '\n' ';'); fi
  [[ "$got" == "$expect"* ]] && [ "$(grep -c '^MISS' "$work/many.txt")" -le 1 ] && echo "ok: alone over five cells, $name: $got" \
    || miss "alone over five cells, $name: '$got', not '$expect'"
done <<'CASES'
as_listed      m1:0 pass
one_item_mid   m3:1 MISS m3 alone: 1 items
one_item_last  m5:1 MISS m5 alone: 1 items
listed_clean_2 m2:0 MISS m2 alone: clean
listed_clean_4 m4:0 MISS m4 alone: clean
CASES

finish
