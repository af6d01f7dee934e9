#!/usr/bin/env bash
# Regenerate both Liberty files from our own ngspice runs (make char) and hold the committed
# views/lib files against them: every figure within 1 % or 0.5 ps (char/compare_lib.py).
# Self-check: a regenerated copy with one delay 5 % off must be refused. Edge cases on copies
# of the regenerated typical file, one figure moved: a delay 1.05 % over / under fails, 0.95 %
# passes; a delay of 20 ps (where 0.5 ps rules) 0.51 ps off fails, 0.49 ps passes; a
# capacitance 0.49 fF off (under 0.5 "ps" but 2.45 %) fails, 0.95 % passes, and so does a
# load axis point 0.49 fF off: the 0.5 ps holds for time figures only. Then one figure among
# many (below), and the 1 % taken of the larger figure in either file.
set -u
root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/config/kit.sh"
out="$root/build/tests/lib_compare"; rm -rf "$out"; mkdir -p "$out"
make -C "$root" -j"$(nproc)" char || { echo "FAIL: make char"; exit 1; }
py="$root/.venv/bin/python"
fail=0
libs=$(bash "$root/config/corners.sh" libnames)
[ -n "$libs" ] || { echo "FAIL: no corner"; exit 1; }
for name in $libs; do
  committed="$root/views/lib/$name"; regen="$root/build/views/lib/$name"
  [ -f "$committed" ] || { echo "FAIL: missing $committed"; fail=1; continue; }
  if "$py" "$root/char/compare_lib.py" "$committed" "$regen"; then echo "ok: $name"
  else echo "FAIL: committed $name differs from the regenerated one"; fail=1; fi
done
# Self-check: scale the first cell_rise value of the regenerated file by 1.05.
regen="$root/build/views/lib/$(bash "$root/config/corners.sh" lib typ)"
awk '/cell_rise \(/ {t=1} t && /^ *"/ {match($0, /"[0-9.e+-]+/); v=substr($0, RSTART+1, RLENGTH-1)
     $0=substr($0, 1, RSTART) sprintf("%.6g", v*1.05) substr($0, RSTART+RLENGTH); t=0} {print}' "$regen" > "$out/damaged.lib"
if "$py" "$root/char/compare_lib.py" "$regen" "$out/damaged.lib" > "$out/damaged.txt"; then
  echo "FAIL: self-check: a 5 % change passed compare_lib.py"; fail=1
fi

# Edge cases at one table point (set_value, tests/lib_edit.sh).
. "$root/tests/lib_edit.sh"
# set_attr LIB CELL NAME VALUE: the cell's first "NAME : ...;" (e.g. rise_capacitance) set to VALUE
set_attr() {
  awk -v c="  cell ($2) {" -v a="$3" -v val="$4" '$0==c {in_cell=1}
       in_cell && $1==a && $2==":" {sub(/: .*/, ": " val ";"); in_cell=0} {print}' "$1"
}
# edge NAME EXPECT REF CANDIDATE
edge() {
  local got
  if cmp -s "$3" "$4"; then echo "FAIL: edge case $1 changed nothing"; fail=1; return; fi
  if "$py" "$root/char/compare_lib.py" "$3" "$4" > "$out/$1.txt"; then got=pass; else got=fail; fi
  if [ "$got" = "$2" ]; then echo "ok: edge case $1: $got $(grep -m1 '^MISS' "$out/$1.txt")"
  else echo "FAIL: edge case $1 should $2, did $got"; cat "$out/$1.txt"; fail=1; fi
}
d=$(awk '!/^#/ && $2=="driver" {print $1; exit}' "$root/cells/CELLS")
x=$(awk -v c="  cell ($d) {" '$0==c {on=1} on && $1=="cell_rise" {t=1} on && t && /^ *"/ {
      match($0, /"[0-9.e+-]+/); print substr($0, RSTART+1, RLENGTH-1); exit}' "$regen")
awk -v x="$x" 'BEGIN {exit !(x > 0.05)}' || { echo "FAIL: the first cell_rise value of $d ($x ns) is too small for the 1 % edge"; fail=1; }
for e in "up_past 1.0105 fail" "up_inside 1.0095 pass" "down_past 0.9895 fail" "down_inside 0.9905 pass"; do
  read -r name k expect <<<"$e"
  set_value "$regen" "$d" cell_rise 0 0 "$(awk -v x="$x" -v k="$k" 'BEGIN {printf "%.9g", x*k}')" > "$out/rel_$name.lib"
  edge "delay_1pct_$name" "$expect" "$regen" "$out/rel_$name.lib"
done
set_value "$regen" "$d" cell_rise 0 0 0.02 > "$out/ref_20ps.lib"
for e in "up_past 0.02051 fail" "up_inside 0.02049 pass" "down_past 0.01949 fail" "down_inside 0.01951 pass"; do
  read -r name v expect <<<"$e"
  set_value "$regen" "$d" cell_rise 0 0 "$v" > "$out/abs_$name.lib"
  edge "delay_0.5ps_$name" "$expect" "$out/ref_20ps.lib" "$out/abs_$name.lib"
done
set_attr "$regen" "$d" rise_capacitance 0.02 > "$out/ref_cap.lib"
set_attr "$regen" "$d" rise_capacitance 0.02049 > "$out/cap_abs.lib"
edge cap_0.49fF_not_a_time fail "$out/ref_cap.lib" "$out/cap_abs.lib"
set_attr "$regen" "$d" rise_capacitance 0.02019 > "$out/cap_rel.lib"
edge cap_1pct_inside pass "$out/ref_cap.lib" "$out/cap_rel.lib"
awk -v c="  cell ($d) {" '$0==c {on=1} on && /index_2 \("0.001, / && !done {sub(/"0.001, /, "\"0.00149, "); done=1} {print}' "$regen" > "$out/axis.lib"
edge load_axis_0.49fF_not_a_time fail "$regen" "$out/axis.lib"

# One figure among many, not in the first cell, the rest exact; a failure must name that figure
# alone. 1 % term (every figure; one case stands for all: capacitances, leakage and energies
# take the same code path), on rise_power (5, 2) of the middle driver: 1.05 % over / under
# fails, 0.95 % passes. 0.5 ps term (time figures), on fall_transition (2, 5) of the last
# driver set to 20 ps in the reference: 0.51 ps over / under fails, 0.49 ps passes.
read -r mid last <<<"$(awk '!/^#/ && ($2=="driver" || $2=="logic") {c[++n]=$1} END {print c[int((n+1)/2)], c[n]}' "$root/cells/CELLS")"
one() {  # NAME EXPECT REF CANDIDATE MOVED: edge, and a failure names MOVED (a figure's key) alone
  edge "$1" "$2" "$3" "$4"
  if [ "$2" = fail ] && { [ "$(grep -c '^MISS' "$out/$1.txt")" != 1 ] || ! grep -q "^MISS .*$5" "$out/$1.txt"; }; then
    echo "FAIL: edge case $1 should miss on $5 alone"; grep '^MISS' "$out/$1.txt" | head -3; fail=1
  fi
}
p=$(awk -v c="  cell ($mid) {" '$0==c {on=1} on && $1=="rise_power" {t=1; r=-1} on && t && /^ *"/ && ++r==5 {
      match($0, /"[^"]*"/); split(substr($0, RSTART+1, RLENGTH-2), f, ", "); print f[3]; exit}' "$regen")
for e in "up_past 1.0105 fail" "up_inside 1.0095 pass" "down_past 0.9895 fail" "down_inside 0.9905 pass"; do
  read -r name k expect <<<"$e"
  set_value "$regen" "$mid" rise_power 5 2 "$(awk -v x="$p" -v k="$k" 'BEGIN {printf "%.9g", x*k}')" > "$out/one_rel_$name.lib"
  one "one_figure_1pct_$name" "$expect" "$regen" "$out/one_rel_$name.lib" "cell($mid)#0/.*/rise_power(energy_template)#0/values#0\\[37\\]"
done
set_value "$regen" "$last" fall_transition 2 5 0.02 > "$out/one_ref_20ps.lib"
for e in "up_past 0.02051 fail" "up_inside 0.02049 pass" "down_past 0.01949 fail" "down_inside 0.01951 pass"; do
  read -r name v expect <<<"$e"
  set_value "$regen" "$last" fall_transition 2 5 "$v" > "$out/one_abs_$name.lib"
  one "one_figure_0.5ps_$name" "$expect" "$out/one_ref_20ps.lib" "$out/one_abs_$name.lib" "cell($last)#0/.*/fall_transition(delay_template)#0/values#0\\[19\\]"
done
# The 1 % is of the larger of the two figures, whichever file holds it: the middle driver's
# cell_leakage_power 1.01 % larger in the candidate, then in the reference, passes (1 % of the
# smaller would fail it). A copy of compare_lib.py taking the smaller (tests/cases/lib/
# compare_lib_min.sed, a deliberate test bug) must fail both.
l=$(awk -v c="  cell ($mid) {" '$0==c {on=1} on && $1=="cell_leakage_power" {print $3+0; exit}' "$regen")
set_attr "$regen" "$mid" cell_leakage_power "$(awk -v x="$l" 'BEGIN {printf "%.9g", x*1.0101}')" > "$out/leak_larger.lib"
edge larger_in_candidate pass "$regen" "$out/leak_larger.lib"
edge larger_in_reference pass "$out/leak_larger.lib" "$regen"
. "$root/tests/cases/lib/patched_copy.sh"
if bug=$(patched_copy char/compare_lib.py "$root/tests/cases/lib/compare_lib_min.sed" "$out/min"); then
  for c in "larger_in_candidate $regen $out/leak_larger.lib" "larger_in_reference $out/leak_larger.lib $regen"; do
    set -- $c
    if "$py" "$bug" "$2" "$3" > "$out/min_$1.txt"; then echo "FAIL: the copy taking the smaller figure passed $1"; fail=1
    else echo "ok: the copy taking the smaller figure is caught on $1: $(grep -m1 '^MISS' "$out/min_$1.txt")"; fi
  done
else echo "FAIL: compare_lib_min.sed plants nothing"; fail=1; fi
exit $fail
