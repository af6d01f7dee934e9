#!/usr/bin/env bash
# The kit anchor (kitref/, config/kit_anchor.env): the project's own characterisation (char/,
# settings unchanged) of the kit's cells, extracted by the project's own Magic flow, at the
# kit's typical corner on the kit Liberty's axes, held point by point to the kit's Liberty.
#  1. `make kit-anchor`: the three cells' Liberty files and the report; the judge passes them.
#  2. Edge cases on copies of the middle cell's file, set to stated deviations from the kit
#     (tests/cases/kit_anchor/set_figure.py; made and judged in one process, run_cases.py), the
#     other two cells as made: for every table type (cell_rise, cell_fall, rise_transition,
#     fall_transition, rise_power, fall_power, power_sum) the median 0.01 point past each end of
#     its limits fails, 0.01 inside passes; one point 0.01 past each end of the point limits
#     fails, 0.01 inside passes, the extreme point first (0, 0) and last (6, 6) in the table;
#     the pin capacitances and the leakage 0.01 past / inside each end. A failing case must miss
#     on its own line and on no line of another cell (one cell failing alone); the first and the
#     last cell each fail alone too.
#  3. Worst values both ways: copies of the judge with the greatest over and under turned round
#     (over_is_least.sed: cell_rise's point past each end, first and last in the table), and
#     with the median read as the mean (median_is_mean.sed: 25 points just inside the median's
#     limit, 24 far over it but inside the point limit), deliberate test bugs, must get a case
#     wrong.
#  4. Inputs missing or garbled: the judge cannot judge (exit 2, never a pass or a miss) on our
#     file cut in half, a table deleted, the cell missing, the kit's Liberty missing, a limit
#     missing or not a number; the characterisation fails on an empty netlist.
set -u
. "$(dirname "$0")/lib.sh"
work="$root/build/tests/kit_anchor"; rm -rf "$work"; mkdir -p "$work"
py="$root/.venv/bin/python"
load_env "$root/config/kit_anchor.env"
klib="$KIT/libs.ref/sg13g2_stdcell/lib/$KIT_ANCHOR_LIB"
lim="$root/config/kit_anchor.env"
anchor="$root/build/kitref/anchor"

# 1. the anchor as made
mk kit-anchor || { miss "make kit-anchor failed"; finish; exit 1; }
read -r -a cells <<< "$KIT_ANCHOR_CELLS"
[ "${#cells[@]}" -ge 3 ] || { miss "fewer than three anchor cells in config/kit_anchor.env"; finish; exit 1; }
first="${cells[0]}"; mid="${cells[$(( ${#cells[@]} / 2 ))]}"; last="${cells[${#cells[@]}-1]}"
libs() {  # CELL=FILE for every anchor cell; $1 (CELL) and $2 (FILE) replace one cell's file
  local c; for c in "${cells[@]}"; do
    if [ "$c" = "${1:-}" ]; then echo "$c=$2"; else echo "$c=$anchor/$c/$c.lib"; fi; done; }
JUDGE="$root/kitref/anchor_judge.py"
judge() { "$py" "$JUDGE" "$klib" "$lim" "$@"; }
if judge $(libs) > "$work/real.txt"; then echo "ok: the kit anchor: $(tail -n 1 "$work/real.txt") over ${cells[*]}"
else miss "the kit anchor fails:"; grep -v ' ok$' "$work/real.txt" | head; fi
grep -q "^Verdict: anchor: 0 misses" "$root/build/reports/kit_anchor.md" && echo "ok: build/reports/kit_anchor.md says 0 misses" \
  || miss "build/reports/kit_anchor.md does not say 0 misses"

# 2. edge cases. limits TYPE KIND: "lo hi" of ANCHOR_<TYPE>_<KIND>_PCT
limits() { local k="ANCHOR_$(tr '[:lower:]' '[:upper:]' <<< "$1")_${2}PCT"; tr ',' ' ' <<< "${!k:-}"; }
add() { awk -v a="$1" -v b="$2" 'BEGIN {printf "%.2f", a + b}'; }
: > "$work/cases"
for t in cell_rise cell_fall rise_transition fall_transition rise_power fall_power power_sum; do
  read -r lo hi <<< "$(limits $t MEDIAN_)"; read -r plo phi <<< "$(limits $t POINT_)"
  [ -n "$hi" ] && [ -n "$phi" ] || { miss "no limits of $t in $lim"; continue; }
  mode=all; [ $t = power_sum ] && mode="point_all"
  cat >> "$work/cases" <<CASES
${t}_median_lo_past fail $mid $t median all $(add $lo -0.01)
${t}_median_lo_inside pass $mid $t median all $(add $lo 0.01)
${t}_median_hi_past fail $mid $t median all $(add $hi 0.01)
${t}_median_hi_inside pass $mid $t median all $(add $hi -0.01)
${t}_over_past_first fail $mid $t over point 0 0 $(add $phi 0.01)
${t}_over_past_last fail $mid $t over point 6 6 $(add $phi 0.01)
${t}_over_inside_first pass $mid $t over point 0 0 $(add $phi -0.01)
${t}_over_inside_last pass $mid $t over point 6 6 $(add $phi -0.01)
${t}_under_past_first fail $mid $t under point 0 0 $(add $plo -0.01)
${t}_under_past_last fail $mid $t under point 6 6 $(add $plo -0.01)
${t}_under_inside_first pass $mid $t under point 0 0 $(add $plo 0.01)
${t}_under_inside_last pass $mid $t under point 6 6 $(add $plo 0.01)
CASES
done
for t in rise_capacitance fall_capacitance cell_leakage_power; do
  read -r lo hi <<< "$(limits $t "")"
  [ -n "$hi" ] || { miss "no limits of $t in $lim"; continue; }
  cat >> "$work/cases" <<CASES
${t}_lo_past fail $mid $t value value $(add $lo -0.01)
${t}_lo_inside pass $mid $t value value $(add $lo 0.01)
${t}_hi_past fail $mid $t value value $(add $hi 0.01)
${t}_hi_inside pass $mid $t value value $(add $hi -0.01)
CASES
done
read -r lo hi <<< "$(limits cell_rise MEDIAN_)"; read -r plo phi <<< "$(limits cell_rise POINT_)"
read -r flo fhi <<< "$(limits cell_fall POINT_)"
cat >> "$work/cases" <<CASES
first_cell_alone fail $first cell_rise over point 3 3 $(add $phi 0.01)
last_cell_alone fail $last cell_fall under point 3 3 $(add $flo -0.01)
median_not_mean pass $mid cell_rise median split 25 $(add $hi -0.01) $(add $phi -0.01)
CASES
# Every case's copy made and judged in one process (run_cases.py: the files parsed once);
# per case the judge's output as its command line prints it and its exit code.
run_cases="$root/tests/cases/kit_anchor/run_cases.py"
"$py" "$run_cases" "$klib" "$lim" "$work" "$work/cases" $(libs) 2> "$work/run_cases.err" \
  || miss "run_cases.py failed: $(tail -n 1 "$work/run_cases.err")"
# one_case NAME EXPECT CELL TYPE LINE MODE ARGS...: the judge's line for TYPE LINE on the copy
one_case() {
  local name expect cell typ line mode got rc want
  read -r name expect cell typ line mode args <<< "$1"
  rc="$(cat "$work/$name.rc" 2>/dev/null)"
  [ -n "$rc" ] || { miss "$name: run_cases.py left no result"; return; }
  [ "$rc" = set_figure ] && { miss "$name: set_figure.py failed: $(tail -n 1 "$work/$name.txt")"; return; }
  got="$(awk -v c="$cell" -v t="$typ" -v l="$line" '$1 == "fig" && $2 == c && $3 == t && $4 == l {print $NF}' "$work/$name.txt")"
  want=ok; [ "$expect" = fail ] && want=MISS
  local others; others="$(awk -v c="$cell" '$1 == "fig" && $2 != c && $NF != "ok"' "$work/$name.txt")"
  if [ "$rc" = 2 ] || [ -z "$got" ]; then miss "$name: the judge did not judge (exit $rc): $(tail -n 1 "$work/$name.txt")"
  elif [ "$got" != "$want" ]; then miss "$name: $cell $typ $line is '$got', should be '$want': $(grep " $cell $typ $line " "$work/$name.txt")"
  elif [ -n "$others" ]; then miss "$name: another cell misses too: $(head -n 1 <<< "$others")"
  elif [ "$expect" = fail ] && [ "$rc" != 1 ]; then miss "$name: a miss, but the judge exited $rc"
  else echo "ok: $name ($expect): $(grep " $cell $typ $line " "$work/$name.txt")"; fi
}
while read -r c; do one_case "$c"; done < "$work/cases"

# 3. the judge's picks turned round: each copy must get at least one of its cases wrong (the
# greatest over / under past the limit first and last in the table; the median against the mean);
# run_cases.py loads the copy from its path and judges the copies of section 2 with it
. "$root/tests/cases/lib/patched_copy.sh"
declare -A bug_cases=([over_is_least]='^cell_rise_(over|under)_past_(first|last)$' [median_is_mean]='^median_not_mean$')
bug_case() {  # BUG: the copy with BUG.sed on its cases
  local bug="$1" copy wrong=0 judged=0 name expect cell typ line mode args g
  if copy=$(patched_copy kitref/anchor_judge.py "$root/tests/cases/kit_anchor/$bug.sed" "$work/farm_$bug"); then
    "$py" "$run_cases" --judge "$copy" --tag "$bug" --only "${bug_cases[$bug]}" "$klib" "$lim" "$work" "$work/cases" $(libs) \
      2> "$work/$bug.err" || miss "run_cases.py with $bug.sed failed: $(tail -n 1 "$work/$bug.err")"
    while read -r name expect cell typ line mode args; do
      [[ "$name" =~ ${bug_cases[$bug]} ]] || continue
      [ -s "$work/$bug.$name.rc" ] && judged=$((judged + 1))
      g="$(awk -v c="$cell" -v t="$typ" -v l="$line" '$1 == "fig" && $2 == c && $3 == t && $4 == l {print $NF}' "$work/$bug.$name.txt" 2>/dev/null)"
      { [ "$expect" = fail ] && [ "$g" != MISS ]; } || { [ "$expect" = pass ] && [ "$g" != ok ]; } && wrong=$((wrong + 1))
    done < "$work/cases"
    if [ "$judged" = 0 ]; then miss "the judge with $bug.sed judged no case"
    elif [ "$wrong" -gt 0 ]; then echo "caught: the judge with $bug.sed gets $wrong cases wrong"
    else miss "the judge with $bug.sed (a deliberate test bug) gets every case right"; fi
  else miss "$bug.sed plants nothing"; fi
}
par_each bug_case over_is_least median_is_mean

# 4. inputs missing or garbled: exit 2
cant() {  # NAME ARGS...: the judge must exit 2
  local name="$1"; shift
  "$py" "$JUDGE" "$@" > "$work/in_$name.txt" 2>&1; local rc=$?
  if [ "$rc" = 2 ]; then echo "ok: $name: cannot judge ($(tail -n 1 "$work/in_$name.txt"))"
  else miss "$name: the judge exited $rc, not 2"; fi
}
cant_case() { cant $1; }  # one word list: NAME ARGS...
ours="$anchor/$mid/$mid.lib"
head -c "$(( $(wc -c < "$ours") / 2 ))" "$ours" > "$work/cut.lib"
awk '/^ *rise_transition \(/ {skip = 1} skip && /^ *}$/ {skip = 0; next} !skip' "$ours" > "$work/no_table.lib"
sed "s/cell ($mid)/cell (${mid}_x)/" "$ours" > "$work/no_cell.lib"
grep -v '^ANCHOR_CELL_FALL_POINT_PCT=' "$lim" > "$work/no_limit.env"
sed 's/^ANCHOR_FALL_TRANSITION_MEDIAN_PCT=.*/ANCHOR_FALL_TRANSITION_MEDIAN_PCT=-5.5,three/' "$lim" > "$work/bad_limit.env"
par_each cant_case \
  "our_file_cut $klib $lim $(libs "$mid" "$work/cut.lib")" \
  "table_deleted $klib $lim $(libs "$mid" "$work/no_table.lib")" \
  "cell_missing $klib $lim $(libs "$mid" "$work/no_cell.lib")" \
  "kit_lib_missing $work/no_such.lib $lim $(libs)" \
  "limit_missing $klib $work/no_limit.env $(libs)" \
  "limit_not_a_number $klib $work/bad_limit.env $(libs)"
: > "$work/empty.spice"
if bash "$root/kitref/anchor_char.sh" "$mid" "$work/empty.spice" "$work/empty_char" > "$work/empty_char.log" 2>&1; then
  miss "the characterisation passed on an empty netlist"
elif [ -s "$work/empty_char/$mid.lib" ]; then miss "an empty netlist left a Liberty file"
else echo "ok: the characterisation fails on an empty netlist ($(tail -n 1 "$work/empty_char.log"))"; fi
finish
