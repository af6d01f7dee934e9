#!/usr/bin/env bash
# LEF view: the committed views/lef/flboost.lef equals the one Magic writes from the layout
# now, and its pins lie on the layout's pin metal. Per driver whose committed macro passes
# signoff/lefcheck/lef_vs_layout.py (else every case below would fail for that alone), on
# copies of the committed LEF: one pin shape moved 1 um off its metal (CI's damage), SIZE one
# site wider or narrower, 1 nm wider or taller, the input pin missing, an extra pin, a pin
# rectangle 1 nm past its metal must each fail, on a miss of their own kind and cell; SIZE off
# by 0.05 nm (under the 0.1 nm the check allows for rounding) passes. On one driver of each
# generator and the inverter also: SIZE 1 nm narrower, 1 nm shorter; the last RECT of the
# output pin and of VSS (the last pin) 1 nm past its metal, the rest right, fail; SIZE 0.05 nm
# under, the output's last RECT 1 nm inside its metal, pass; and the whole library checked with
# the output's RECT 1 nm past in that one macro fails on that pin of that macro alone.
set -u
. "$(dirname "$0")/lib.sh"
. "$root/char/cell_logic.sh"

mk lef-same || miss "committed views/lef/flboost.lef differs from the regenerated LEF"
mk lefcheck LEF_CHECK="$root/views/lef/flboost.lef" || miss "LEF-vs-layout check failed on the committed LEF"

build="$(mk print-BUILD)"
work="$build/tests/lef"; rm -rf "$work"; mkdir -p "$work"
lef="$root/views/lef/flboost.lef"
site_w=$(awk -F= '$1=="SITE_W" {print $2}' "$root/config/template.env")
lefcheck() { "$PYTHON_EXE" "$root/signoff/lefcheck/lef_vs_layout.py" "$1" "$build/gds" "${@:2}"; }

# Copies of the LEF, changed in one macro (CELL) and pin (PIN).
pin_moved() {  # CELL: the first RECT of its first signal pin moved 1 um down (CI's damage)
  awk -v c="$1" '$1=="MACRO" {m=$2} m==c && $1=="USE" && $2=="SIGNAL" {sig=1}
       m==c && sig && !done && $1=="RECT" {$3 -= 1.0; $5 -= 1.0; done=1; print "        " $0; next} {print}' "$lef"
}
resize() {  # CELL DW DH: SIZE grown by DW x DH um
  awk -v c="$1" -v dw="$2" -v dh="$3" '$1=="MACRO" {m=$2}
       m==c && $1=="SIZE" {$0=sprintf("  SIZE %.5f BY %.5f ;", $2+dw, $4+dh)} {print}' "$lef"
}
pin_missing() {  # CELL PIN: that pin's block removed
  awk -v c="$1" -v a="$2" '$1=="MACRO" {m=$2} m==c && $1=="PIN" && $2==a {skip=1}
       skip {if ($1=="END" && $2==a) skip=0; next} {print}' "$lef"
}
pin_extra() {  # CELL PIN: a copy of that pin's block named PIN_EXTRA added
  awk -v c="$1" -v a="$2" '$1=="MACRO" {m=$2} m==c && $1=="PIN" && $2==a {p=1; b=""} {print}
       p {line=$0; if ($1=="PIN" || $1=="END" && $2==a) sub(a, a "_EXTRA", line); b=b line "\n"}
       p && $1=="END" && $2==a {p=0; printf "%s", b}' "$lef"
}
rect_x2() {  # CELL PIN first|last D: that RECT of the pin with its right edge moved by D um
  awk -v c="$1" -v a="$2" -v w="$3" -v d="$4" '$1=="MACRO" {m=$2} m==c && $1=="PIN" && $2==a {p=1} p && $1=="END" && $2==a {p=0}
       FNR==NR {if (p && $1=="RECT") n++; next}
       p && $1=="RECT" && ++k == (w=="first" ? 1 : n) {$0=sprintf("        RECT %s %s %.3f %s ;", $2, $3, $4+d, $5)} {print}' "$lef" "$lef"
}
# The miss each kind of case must give.
declare -A why=([pin]="/" [size]="LEF SIZE" [pins]="layout pins" [metal]="is not on the pin's Metal1")

cells="$(mk print-CELLS)"; drivers="$(mk print-TIMED)"
# The committed macros, in one run: a driver whose macro fails is skipped.
lefcheck "$lef" $drivers > "$work/committed.log" 2>&1
# Write every case's LEF and its job (LOG LEF MACRO...), run the jobs 3 at a time, then judge.
: > "$work/jobs"; : > "$work/cases"
for driver in $drivers; do
  cell_logic "$driver" || { miss "no pins of $driver in cells/CELLS"; continue; }
  if grep -q "^MISS $driver[/:]" "$work/committed.log"; then
    miss "cases of $driver skipped: its committed macro fails ($(grep -m1 "^MISS $driver[/:]" "$work/committed.log"))"; continue
  fi
  cases="pin_moved_1um           fail pin   pin_moved $driver
size_one_site_wider     fail size  resize $driver $site_w 0
size_one_site_narrower  fail size  resize $driver -$site_w 0
size_1nm_wider          fail size  resize $driver 0.001 0
size_1nm_taller         fail size  resize $driver 0 0.001
size_off_0.05nm         pass -     resize $driver 0.00005 0.00005
pin_missing             fail pins  pin_missing $driver $in_pin
pin_extra               fail pins  pin_extra $driver $in_pin
pin_rect_1nm_past_metal fail metal rect_x2 $driver $in_pin first 0.001"
  case "$driver" in fl_bufrc_ee_4|fl_bufrc_conv_4|fl_bufrc_plain_4|fl_inv_1) cases+="
size_1nm_narrower       fail size  resize $driver -0.001 0
size_1nm_shorter        fail size  resize $driver 0 -0.001
size_off_-0.05nm        pass -     resize $driver -0.00005 -0.00005
out_last_rect_1nm_past  fail metal rect_x2 $driver $out_pin last 0.001
vss_last_rect_1nm_past  fail metal rect_x2 $driver VSS last 0.001
out_last_rect_1nm_inside pass -    rect_x2 $driver $out_pin last -0.001"
    # one macro among many: the whole library with the output's last RECT past in this one
    echo "$work/$driver.many $work/$driver.out_last_rect_1nm_past.lef $cells" >> "$work/jobs"
    echo "$driver many fail many $out_pin" >> "$work/cases" ;;
  esac
  while read -r name expect kind make_it; do
    eval "$make_it" > "$work/$driver.$name.lef"
    if cmp -s "$work/$driver.$name.lef" "$lef"; then miss "case $driver $name did not change the LEF"; continue; fi
    echo "$work/$driver.$name $work/$driver.$name.lef $driver" >> "$work/jobs"
    echo "$driver $name $expect $kind" >> "$work/cases"
  done <<< "$cases"
done
export PYTHON_EXE root build
xargs -P 3 -L 1 bash -c '"$PYTHON_EXE" "$root/signoff/lefcheck/lef_vs_layout.py" "$2" "$build/gds" "${@:3}" > "$1.log" 2>&1; echo $? > "$1.rc"' _ < "$work/jobs"
while read -r driver name expect kind pin; do
  f="$work/$driver.$name"
  case "$(cat "$f.rc" 2>/dev/null)" in 0) got=pass ;; 1) got=fail ;; *) miss "case $driver $name: the check did not run ($f.log)"; continue ;; esac
  if [ "$kind" = many ]; then
    m=$(grep '^MISS' "$f.log")
    [ $got = fail ] && [ "$(wc -l <<< "$m")" = 1 ] && [[ "$m" == "MISS $driver/$pin: LEF rect "* ]] \
      && echo "ok: $driver among $(wc -w <<< "$cells") macros: $m" || miss "$driver among the library: $got, '$m', not one miss on $driver/$pin"
  elif [ "$got" != "$expect" ]; then miss "case $driver $name should $expect, did $got: $(grep -m1 MISS "$f.log")"
  elif [ "$got" = fail ] && ! grep "^MISS $driver" "$f.log" | grep -qF "${why[$kind]}"; then
    miss "case $driver $name failed, but not on '$driver ... ${why[$kind]}': $(grep -m1 MISS "$f.log")"
  else echo "ok: $driver $name: $got $(grep -m1 MISS "$f.log")"; fi
done < "$work/cases"

finish
