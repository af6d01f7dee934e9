#!/usr/bin/env bash
# The template's contact policies (README, "The template": "Tap policy", "Source/drain contacts";
# signoff/template/contacts.py, one of the main job's checks): every cell as drawn passes. On
# damaged copies of the built GDS (tests/cases/template/damage.py, deliberate test bugs), each
# must fail on one miss naming the damaged strip (and site) while the rest of the cell passes:
# fl_fill_1 with a p-tap contact removed under either VSS rail; fl_bufrc_ee_16 with one S/D
# contact removed from its first, middle and last strip of two or more contacts; an n-tap
# contact removed from a driver (fl_bufrc_plain_4's only one). The limits: a strip with one
# contact per site passes (every cell as drawn), one short fails (fl_bufrc_ee_16's last site), and
# as many contacts as sites with one site empty (a contact moved into the site before) fails; a
# p-tap strip 1 nm short of the cell edge fails; an n-tap piece that holds a site's contact place
# exactly owes it a contact (fl_bufrc_conv_4's piece 5 nm short as drawn, grown 5 nm: fails) and
# 1 nm short owes none (grown 4 nm: passes); a contact's place that fits exactly across its
# strip (Cnt.c, Cnt.f) left empty fails, the same with the Activ 1 nm short passes. The library
# checked whole with one damaged cell fails on that cell alone. A check that cannot judge exits 2,
# never a pass or a miss: the GDS cut short, missing, a cell not in cells/CELLS, no Cont, a driver
# without GatPoly, the kit's rule values missing. Copies of the check with a comparison turned
# round (tests/cases/template/*.sed, deliberate test bugs) must get a case wrong.
set -u
. "$(dirname "$0")/lib.sh"

mk cells > /dev/null || miss "make cells failed"
build="$(mk print-BUILD)"; cells="$(mk print-CELLS)"; order="$(mk print-CHECK_ORDER)"
work="$build/template/test"; rm -rf "$work"; mkdir -p "$work"
checker="$root/signoff/template/contacts.py"
n=$(wc -w <<< "$cells")
# run NAME CHECKER DIR CELL...: a check's output and exit code into $work/NAME.check, .rc
run() { local rc=0; "$PYTHON_EXE" "$2" "$3" "${@:4}" > "$work/$1.check" 2>&1 || rc=$?; echo $rc > "$work/$1.rc"; }
# damaged NAME CELL OP...: a damaged copy of CELL's GDS in $work/NAME/ (what it changed and the
# miss it must give in $work/NAME.damage), then the check on it
damaged() {
  mkdir -p "$work/$1"
  if "$PYTHON_EXE" "$root/tests/cases/template/damage.py" "$build/gds/$2.gds" "$work/$1/$2.gds" "$2" "${@:3}" > "$work/$1.damage" 2>&1
  then run "$1" "$checker" "$work/$1" "$2"; else echo nodamage > "$work/$1.rc"; fi
}
# two runs at a time
bg() { while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n; done; "$@" & }

# 0. The main job runs it.
grep -qw contacts <<< "$order" && echo "ok: contacts is one of the main job's checks (CHECK_ORDER)" \
  || miss "contacts is not in the main job's checks (CHECK_ORDER of flow/flow.mk)"

# Damaged copies (NAME CELL EXPECT OP [ARG...]; the damage says what the miss must name), and
# inputs the check cannot judge (NAME CELL error DIR).
cases='fill_1_ptap_bottom       fl_fill_1         fail  ptap 0 bottom
fill_1_ptap_top          fl_fill_1         fail  ptap 0 top
ee_16_sd_first           fl_bufrc_ee_16    fail  sd first
ee_16_sd_middle          fl_bufrc_ee_16    fail  sd middle
ee_16_sd_last            fl_bufrc_ee_16    fail  sd last
ee_4_ntap_last           fl_bufrc_ee_4     fail  ntap last
plain_4_ntap_only        fl_bufrc_plain_4  fail  ntap first
ee_16_ptap_last_site     fl_bufrc_ee_16    fail  ptap last top
ee_16_ptap_moved         fl_bufrc_ee_16    fail  ptap_move 0
ee_16_ptap_1nm_short     fl_bufrc_ee_16    fail  ptap_cut 0.001
conv_4_ntap_spans_site   fl_bufrc_conv_4   fail  ntap_reach 0
conv_4_ntap_1nm_short    fl_bufrc_conv_4   pass  ntap_reach -0.001
ee_16_sd_exact_place     fl_bufrc_ee_16    fail  sd_exact
ee_16_sd_exact_1nm_short fl_bufrc_ee_16    pass  sd_exact short
fill_1_no_cont           fl_fill_1         error clear 6 0
ee_4_no_gatpoly          fl_bufrc_ee_4     error clear 5 0'
mkdir -p "$work/cut" "$work/none"
head -c "$(( $(stat -c %s "$build/gds/fl_bufrc_ee_4.gds") / 2 ))" "$build/gds/fl_bufrc_ee_4.gds" > "$work/cut/fl_bufrc_ee_4.gds"
cp "$build/gds/fl_fill_1.gds" "$work/none/fl_nosuch.gds"
inputs="gds_cut_short     fl_bufrc_ee_4 error $work/cut
gds_missing       fl_bufrc_ee_4 error $work/none
cell_not_in_table fl_nosuch     error $work/none
kit_rules_missing fl_fill_1     error $build/gds"

bg run drawn "$checker" "$build/gds" $cells
while read -r name cell expect op; do bg damaged "$name" "$cell" $op; done <<< "$cases"
while read -r name cell expect dir; do
  if [ $name = kit_rules_missing ]; then KIT="$work/nokit" bg run $name "$checker" "$dir" $cell; else bg run $name "$checker" "$dir" $cell; fi
done <<< "$inputs"
wait

# 1. Every cell as drawn: exactly one contact per site of every tap strip, no room in any S/D strip.
if [ "$(cat "$work/drawn.rc")" = 0 ] && [ "$(grep -c '^fl_[a-z0-9_]* pass: ' "$work/drawn.check")" = "$n" ]; then
  echo "ok: the $n cells as drawn pass ($(grep -m1 '^fl_bufrc_ee_16 ' "$work/drawn.check"))"
else miss "the cells as drawn: exit $(cat "$work/drawn.rc"), $(grep -v ' pass: ' "$work/drawn.check" | head -n 3 | tr '\n' ' ')"; fi

# verdict NAME CELL EXPECT: fail: exit 1 and one miss matching the damage's "names:" pattern;
# pass: exit 0; error: exit 2, "CANNOT JUDGE" (never a pass or a miss).
verdict() {
  local name="$1" cell="$2" expect="$3" rc line items want
  rc="$(cat "$work/$name.rc" 2>/dev/null)"
  if [ "$rc" = nodamage ]; then miss "$name: no damage made ($(tail -n 1 "$work/$name.damage"))"; return; fi
  line="$(grep -m1 "^$cell " "$work/$name.check")"
  want="$(sed -n 's/^names: //p' "$work/$name.damage" 2>/dev/null)"
  case "$expect:$rc" in
    pass:0) [[ "$line" == "$cell pass: "* ]] && echo "ok: $name passes" || miss "$name: exit 0 but '$line'" ;;
    error:2) [[ "$line" == "$cell CANNOT JUDGE: "* ]] && echo "ok: $name cannot be judged (exit 2: ${line#* CANNOT JUDGE: })" \
               || miss "$name: exit 2 without CANNOT JUDGE: '$line'" ;;
    fail:1)
      items="${line#"$cell MISS "}"
      if [[ "$line" != "$cell MISS "* ]]; then miss "$name: exit 1 without its MISS line: '$line'"
      elif [[ "$items" == *"; "* ]]; then miss "$name: more than one miss: $items"
      elif [ -z "$want" ] || [[ "$items" != $want ]]; then miss "$name: the miss '$items' is not '$want'"
      else echo "ok: $name fails: $items"; fi ;;
    *) miss "$name should $expect, exit $rc: $(tail -n 2 "$work/$name.check" | head -n 1)" ;;
  esac
}

# 2. The damaged copies, each failing on its one miss (or passing at the limit).
while read -r name cell expect op; do verdict "$name" "$cell" "$expect"; done <<< "$cases"

# 3. Inputs missing or garbled: exit 2.
while read -r name cell expect dir; do verdict "$name" "$cell" "$expect"; done <<< "$inputs"

# 4. One damaged cell in the whole library: that cell's miss alone; and 5. copies of the check
# with a comparison turned round (deliberate test bugs) must get a case wrong (pass a damage).
lib="$work/library"; mkdir -p "$lib"
for c in $cells; do [ $c = fl_bufrc_ee_16 ] || ln -s "$build/gds/$c.gds" "$lib/$c.gds"; done
cp "$work/ee_16_sd_middle/fl_bufrc_ee_16.gds" "$lib/" || miss "no damaged fl_bufrc_ee_16 for the library"
bg run library "$checker" "$lib" $cells
bugs="site_at_most:fill_1_ptap_bottom:fl_fill_1 room_at_least:ee_16_sd_middle:fl_bufrc_ee_16"
for s in $bugs; do
  IFS=: read -r bug case cell <<< "$s"
  sed -f "$root/tests/cases/template/$bug.sed" "$checker" > "$work/$bug.py"
  bg run "$bug" "$work/$bug.py" "$work/$case" "$cell"
done
wait
m=$(grep ' MISS ' "$work/library.check")
if [ "$(cat "$work/library.rc")" = 1 ] && [ "$(grep -c ' pass: ' "$work/library.check")" = $((n - 1)) ] \
   && [[ "$m" == "fl_bufrc_ee_16 MISS S/D strip "* ]]; then
  echo "ok: the library with fl_bufrc_ee_16 damaged: that cell's miss alone ($((n - 1)) pass)"
else miss "the library with fl_bufrc_ee_16 damaged: exit $(cat "$work/library.rc"), '$m'"; fi
for s in $bugs; do
  IFS=: read -r bug case cell <<< "$s"
  if cmp -s "$work/$bug.py" "$checker"; then miss "$bug.sed did not change the check"
  elif [ "$(cat "$work/$bug.rc")" = 0 ]; then echo "ok: the check with $bug.sed gets $case wrong (passes it)"
  else miss "the check with $bug.sed still fails $case (exit $(cat "$work/$bug.rc")): the case cannot tell the comparison"; fi
done

finish
