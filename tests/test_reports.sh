#!/usr/bin/env bash
# Every figure flboost publishes in reports/ is recomputed from the results it came from: the
# sign-off report (make report: DRC counts, LVS verdicts, line-bench delays, areas, the block's
# lengths and slacks) and every study of the main job (make studies: the first look at the
# rivals, the EE design study, the reading of the conventional driver, the retention look) are
# written anew into build/reports and must equal the committed files; a copy with one figure
# changed must fail the same comparison. Every target a report marks NOT MET has its row in
# GAPS.md (a copy of GAPS.md without it must fail). The Liberty area of every cell equals its
# LEF SIZE (a copy with one area changed must fail).
set -u
. "$(dirname "$0")/lib.sh"
build="$(mk print-BUILD)"
work="$build/tests/reports"; rm -rf "$work"; mkdir -p "$work"

# same REPORT NEW: identical text, or the lines that differ
same() { diff -u "$1" "$2" > "$work/$(basename "$1").diff"; }

mk report || miss "make report failed"
mk studies || miss "make studies failed"
reports="signoff.md $(for r in $(mk print-STUDY_REPORTS); do basename "$r"; done)"
for r in $reports; do
  if [ ! -s "$build/reports/$r" ]; then miss "no regenerated $r"; continue; fi
  if same "$root/reports/$r" "$build/reports/$r"; then echo "ok: reports/$r equals its recomputation"
  else miss "reports/$r differs from its recomputation:"; head -n 20 "$work/$r.diff"; fi
done

# Self-check: the first number of the first table row of each report changed in a copy.
for r in $reports; do
  [ -s "$root/reports/$r" ] || continue
  awk '!done && /^\| [a-z]/ && match($0, /[0-9]+\.[0-9]+/) {
         v = substr($0, RSTART, RLENGTH); $0 = substr($0, 1, RSTART-1) (v + 0.001) substr($0, RSTART+RLENGTH); done = 1 }
       {print}' "$root/reports/$r" > "$work/damaged_$r"
  if cmp -s "$work/damaged_$r" "$root/reports/$r"; then miss "self-check could not change a figure of $r"
  elif same "$work/damaged_$r" "$build/reports/$r"; then miss "self-check: a changed figure of $r passed"
  else echo "caught: a changed figure of $r"; fi
done

# Every target a committed report marks NOT MET ("Target: CELL ... NOT MET") names its cell in a
# row of GAPS.md; a GAPS.md without that row must fail.
gaps_ok() {  # GAPS_FILE: prints the unmet targets without a row
  local bad=0 c
  for c in $(cat "$root"/reports/*.md | awk '/^Target: / && /NOT MET/ {print $2}' | sort -u); do
    grep -q "^| .*$c" "$1" || { echo "$c"; bad=1; }
  done
  return $bad
}
unmet=$(cat "$root"/reports/*.md | awk '/^Target: / && /NOT MET/ {print $2}' | sort -u | tr '\n' ' ')
if m=$(gaps_ok "$root/GAPS.md"); then echo "ok: every unmet target has its GAPS.md row (${unmet:-none unmet})"
else miss "unmet targets without a GAPS.md row: $m"; fi
if [ -n "$unmet" ]; then
  first=${unmet%% *}
  grep -v "$first" "$root/GAPS.md" > "$work/gaps_without.md"
  gaps_ok "$work/gaps_without.md" > /dev/null && miss "self-check: GAPS.md without $first's row passed" \
    || echo "caught: GAPS.md without the row of $first"
fi

# Liberty area = LEF SIZE, for every cell of every corner's Liberty.
lef="$root/views/lef/flboost.lef"
lef_area() { awk '$1=="MACRO" {m=$2} m && $1=="SIZE" {printf "%s %.6f\n", m, $2*$4; m=""}' "$1" | sort; }
lib_area() { awk '$1=="cell" {c=$2; gsub(/[()]/, "", c)} c && $1=="area" {v=$3; sub(/;/, "", v); printf "%s %.6f\n", c, v; c=""}' "$1" | sort; }
lef_area "$lef" > "$work/lef_area.txt"
for lib in "$root"/views/lib/*.lib; do
  lib_area "$lib" > "$work/lib_area.txt"
  if diff "$work/lef_area.txt" "$work/lib_area.txt" > /dev/null; then echo "ok: $(basename "$lib") areas equal the LEF SIZEs"
  else miss "$(basename "$lib") areas differ from the LEF SIZEs: $(diff "$work/lef_area.txt" "$work/lib_area.txt" | grep '^[<>]' | head -4 | tr '\n' ' ')"; fi
done
lib1="$(ls "$root"/views/lib/*.lib | head -n 1)"
awk '!done && $1=="area" {$0 = "    area : 1.5;"; done=1} {print}' "$lib1" > "$work/area_changed.lib"
lib_area "$work/area_changed.lib" > "$work/lib_area2.txt"
diff -q "$work/lef_area.txt" "$work/lib_area2.txt" > /dev/null && miss "self-check: a changed Liberty area passed" \
  || echo "caught: a Liberty area that differs from the LEF SIZE"
finish
