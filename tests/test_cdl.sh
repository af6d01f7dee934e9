#!/usr/bin/env bash
# CDL view (signoff/cdl): the committed views/cdl/flboost.cdl equals the one make regenerates;
# every cell with devices matches in the kit's KLayout LVS (make cdl-lvs: run_lvs.py on the
# cell's GDS alone against the CDL, the verdict read from its log and its report); the cells
# without devices get the kit's "unjudged" outcome (it makes no circuit of them, its own
# sg13g2_fill_2 alike; the project's LVS holds them); the labels on internal nets are the
# only unpaired pins of the extracted cells. Damaged copies of the CDL (tests/cases/cdl/
# damage.awk: a MOS line dropped, a pmos made an nmos, a cap_cmim dropped; each in the first,
# a middle and the last cell holding such a line) give a mismatch for that cell, while the
# cells beside it in the CDL still match (the subset run for time: each damaged cell and its
# neighbours, not every cell). A copy of the run script reading run_lvs.py's exit code
# (exit_code_only.sed, a deliberate test bug) must pass the first damage. The CDL cut in half,
# cut before the last .ENDS, missing, an empty GDS, no KLayout Python, a report cut in half, a
# garbled or missing schematic for the generator: never a match.
set -u
. "$(dirname "$0")/lib.sh"
export PDK=ihp-sg13g2
build="$(mk print-BUILD)"; work="$build/tests/cdl"; rm -rf "$work"; mkdir -p "$work"
run="$root/signoff/cdl/run_cdl_lvs.sh"; gds_dir="$(mk print-CDL_GDS_DIR)"

# 1. The committed view equals the regenerated one.
mk cdl || miss "make cdl failed"
cdl="$build/views/cdl/flboost.cdl"
if [ -s "$cdl" ] && cmp -s "$cdl" "$root/views/cdl/flboost.cdl"; then echo "ok: views/cdl/flboost.cdl = regenerated"
else miss "views/cdl/flboost.cdl differs from the regenerated $cdl (or is missing)"; fi

# 2. Every cell with devices matches (make cdl-lvs: a result file only after a match).
cells="$(mk print-CDL_CELLS)"; physical="$(mk print-PHYSICAL)"
[ "$(wc -w <<< "$cells $physical")" = "$(wc -w <<< "$(mk print-CELLS)")" ] || miss "CDL_CELLS and PHYSICAL do not cover cells/CELLS"
mk cdl-lvs > "$work/cdl-lvs.log" 2>&1 || miss "make cdl-lvs failed (see $work/cdl-lvs.log)"
for c in $cells; do
  if [ "$(cat "$build/cdl_lvs/$c.txt" 2>/dev/null)" = "$c match" ] && [ "$(cat "$build/cdl_lvs/$c/verdict" 2>/dev/null)" = match ]
  then echo "ok: $c matches in the kit's LVS"; else miss "$c: no match in the kit's LVS ($build/cdl_lvs/$c/reasons)"; fi
done

# 3. The labels on internal nets: ports of the extracted cell that pair with no schematic pin
#    and leave the match as it is; every unpaired pin is a label of the cell's GDS not on a pin.
"$PYTHON_EXE" - "$gds_dir" $cells > "$work/labels.txt" <<'EOF' || miss "could not read the cells' labels"
import sys, klayout.db as db
for c in sys.argv[2:]:
    ly = db.Layout(); ly.read(f"{sys.argv[1]}/{c}.gds")
    top = ly.top_cell()
    names = {s.text_string for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()}
    print(c, *sorted(names))
EOF
. "$root/sim/subckt.sh"
for c in $cells; do
  pins=" $(subckt_pins "$cdl" "$c") "
  want=$(awk -v c="$c" '$1 == c {for (i = 2; i <= NF; i++) print $i}' "$work/labels.txt" | while read -r n; do
    case "$pins" in *" $n "*) ;; *) echo "$n" ;; esac; done | sort | xargs)
  got=$(sed -n 's/^unpaired layout pin //p' "$build/cdl_lvs/$c/lvsdb.txt" 2>/dev/null | sort | xargs)
  [ "$got" = "$want" ] && echo "ok: $c unpaired layout pins [$got] = its internal labels" \
    || miss "$c: unpaired layout pins [$got], internal labels [$want]"
done

# 4. Cells without devices: the kit's LVS cannot judge them.
judge_one() {  # name cell cdl want
  local name="$1" cell="$2" copy="$3" want="$4" v
  bash "$run" "$cell" "$gds_dir/$cell.gds" "$copy" "$work/$name" > "$work/$name.log" 2>&1
  v="$(cat "$work/$name/verdict" 2>/dev/null)"
  if [ "$v" = "$want" ]; then echo "ok: $name: $v"
  else miss "$name: verdict '${v:-none}', asks $want ($(head -n 1 "$work/$name/reasons" 2>/dev/null))"; fi
}
job() { read -r name cell copy want <<< "$1"; judge_one "$name" "$cell" "$copy" "$want"; }
jobs=()
for c in $physical; do jobs+=("${c}_nodevices $c $cdl unjudged"); done

# 5. Damaged copies: each damage in the first, a middle and the last cell holding such a line;
#    that cell mismatches, the cells beside it in the CDL (CDL_CELLS order) match.
holders() {  # the cells of CDL_CELLS with a line of the damage's kind
  for c in $cells; do awk -v cell="$c" -v what="$1" -f "$root/tests/cases/cdl/damage.awk" "$cdl" > /dev/null && echo "$c"; done; }
neighbours() { awk -v c="$1" '{for (i = 1; i <= NF; i++) if ($i == c) {if (i > 1) print $(i-1); if (i < NF) print $(i+1)}}' <<< "$cells"; }
for what in drop_mos pmos_to_nmos drop_cap; do
  h=($(holders "$what"))
  [ "${#h[@]}" -ge 3 ] || { miss "$what: only ${#h[@]} cells hold such a line"; continue; }
  for pick in "${h[0]}" "${h[$(( (${#h[@]} - 1) / 2 ))]}" "${h[-1]}"; do
    copy="$work/${what}_$pick.cdl"
    awk -v cell="$pick" -v what="$what" -f "$root/tests/cases/cdl/damage.awk" "$cdl" > "$copy" || { miss "could not make $what in $pick"; continue; }
    [ "$(diff "$cdl" "$copy" | grep -c '^[<>]')" -le 2 ] || miss "$what in $pick changed more than one line"
    jobs+=("${what}_${pick} $pick $copy mismatch")
    for n in $(neighbours "$pick"); do jobs+=("${what}_${pick}_beside_$n $n $copy match"); done
  done
done
par_each job "${jobs[@]}"

# 6. The run script with the exit code taken for the verdict (deliberate test bug) passes the
#    first damage: the verdict must be read from the log and the report.
first="$(holders drop_mos | head -n 1)"
mkdir -p "$work/bug"; sed -f "$root/tests/cases/cdl/exit_code_only.sed" "$run" > "$work/bug/run_cdl_lvs.sh"
if cmp -s "$run" "$work/bug/run_cdl_lvs.sh"; then miss "exit_code_only.sed changes nothing"
elif CDL_HERE="$root/signoff/cdl" bash "$work/bug/run_cdl_lvs.sh" "$first" "$gds_dir/$first.gds" "$work/drop_mos_$first.cdl" "$work/bug/out" > "$work/bug.log" 2>&1
then echo "ok: the copy reading run_lvs.py's exit code passes drop_mos in $first (the real script: mismatch)"
else miss "the copy reading the exit code caught drop_mos in $first: the case does not show the verdict is read"; fi

# 7. Inputs missing or garbled: never a match.
last="$(awk '{print $NF}' <<< "$cells")"
head -c $(( $(wc -c < "$cdl") / 2 )) "$cdl" > "$work/cut.cdl"
cut_cell="$(awk 'toupper($1) == ".SUBCKT" {c = $2} toupper($1) ~ /^\.ENDS/ {c = ""} END {print c}' "$work/cut.cdl")"
[ -n "$cut_cell" ] || miss "the cut CDL ends between two cells (no cell cut)"
# cut just before the last cell's .ENDS: the kit's LVS alone matches that cell (measured), so
# run_cdl_lvs.sh asks for the cell's whole .SUBCKT ... .ENDS itself
awk -v c="$last" 'toupper($1) == ".SUBCKT" && $2 == c {on = 1} on && toupper($1) ~ /^\.ENDS/ {exit} {print}' "$cdl" > "$work/cut_before_ends.cdl"
for case in "cut_half_${cut_cell} $cut_cell $work/cut.cdl" "cut_half_$last $last $work/cut.cdl" "cdl_missing $last $work/none.cdl" \
            "cut_before_ends_$last $last $work/cut_before_ends.cdl"; do
  read -r name cell copy <<< "$case"
  judge_one "$name" "$cell" "$copy" error
done
if mk cdl-lvs CDL_FILE="$work/cut.cdl" CDL_LVS_DIR="$work/cut_make" CDL_CELLS="$cut_cell $last" > "$work/cut_make.log" 2>&1 \
   || ls "$work/cut_make/"*.txt > /dev/null 2>&1; then miss "make cdl-lvs on the cut CDL passed or wrote a result"
else echo "ok: make cdl-lvs on the cut CDL fails, no result file"; fi
PYTHON_EXE=/nonexistent/python3 judge_one no_klayout_python "$first" "$cdl" error
: > "$work/empty.gds"; bash "$run" "$first" "$work/empty.gds" "$cdl" "$work/gds_empty" > /dev/null 2>&1
[ "$(cat "$work/gds_empty/verdict" 2>/dev/null)" = error ] && echo "ok: gds_empty: error" || miss "an empty GDS gave no error"
db="$build/cdl_lvs/$first/run/$first.lvsdb"
head -c $(( $(wc -c < "$db") / 2 )) "$db" > "$work/cut.lvsdb"
"$PYTHON_EXE" "$root/signoff/cdl/lvsdb_verdict.py" "$work/cut.lvsdb" "$first" > "$work/cut_lvsdb.txt" 2>&1
rc=$?; [ "$rc" = 2 ] && [ "$(head -n 1 "$work/cut_lvsdb.txt")" = error ] && echo "ok: report cut in half: error" \
  || miss "lvsdb_verdict.py on a report cut in half: exit $rc, '$(head -n 1 "$work/cut_lvsdb.txt")'"
# the generator: a schematic line it cannot write, a schematic missing: exit 2, no file
py="$(mk print-VENV_PY)"; mid="$(awk '{print $(int((NF + 1) / 2))}' <<< "$cells")"
gen_case() {  # name: a copy of cells/ damaged by the command after it, then make_cdl.py on it
  local name="$1" rc; shift
  rm -rf "$work/gen_$name"; mkdir -p "$work/gen_$name"; cp -r "$root/cells" "$work/gen_$name/cells"
  (cd "$work/gen_$name/cells" && "$@")
  "$py" "$root/signoff/cdl/make_cdl.py" "$work/gen_$name/cells/CELLS" "$work/gen_$name/cells" "$work/gen_$name/out.cdl" > "$work/gen_$name.log" 2>&1
  rc=$?; [ "$rc" = 2 ] && [ ! -e "$work/gen_$name/out.cdl" ] && echo "ok: make_cdl.py refuses $name ($(head -c 100 "$work/gen_$name.log"))" \
    || miss "make_cdl.py on $name: exit $rc"
}
gen_case "an_R_line_in_$mid" sed -i "/^\.ends/i R1 A X 1k" "$mid/$mid.spice"
gen_case "${last}_schematic_missing" rm "$last/$last.spice"
gen_case "${mid}_pin_not_in_CELLS" sed -i "s/^\.subckt $mid A /.subckt $mid B /" "$mid/$mid.spice"

finish
