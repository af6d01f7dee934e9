#!/usr/bin/env bash
# LEF view: the committed views/lef/flboost.lef equals the one Magic writes from the layout
# now, and its pins lie on the layout's pin metal. Per driver whose committed macro passes
# signoff/lefcheck/lef_vs_layout.py (else every case below would fail for that alone), on
# copies of the committed LEF: one pin shape moved 1 um off its metal (CI's damage), SIZE one
# site wider or narrower, 1 nm wider or taller, the input pin missing, an extra pin, a pin
# rectangle 1 nm past its metal must each fail, on a miss of their own kind and cell; SIZE off
# by 0.05 nm (under the 0.1 nm the check allows for rounding) passes.
set -u
. "$(dirname "$0")/lib.sh"
. "$root/char/cell_logic.sh"

mk lef-same || miss "committed views/lef/flboost.lef differs from the regenerated LEF"
mk lefcheck LEF_CHECK="$root/views/lef/flboost.lef" || miss "LEF-vs-layout check failed on the committed LEF"

build="$(mk print-BUILD)"
work="$build/tests/lef"; rm -rf "$work"; mkdir -p "$work"
lef="$root/views/lef/flboost.lef"
site_w=$(awk -F= '$1=="SITE_W" {print $2}' "$root/config/template.env")
lefcheck() { "$PYTHON_EXE" "$root/signoff/lefcheck/lef_vs_layout.py" "$1" "$build/gds" "$2"; }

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
rect_past() {  # CELL PIN: the pin's first RECT 1 nm wider, past its metal
  awk -v c="$1" -v a="$2" '$1=="MACRO" {m=$2} m==c && $1=="PIN" && $2==a {p=1}
       p && $1=="RECT" && !done {$0=sprintf("        RECT %s %s %.3f %s ;", $2, $3, $4+0.001, $5); done=1} {print}' "$lef"
}
# The miss each kind of case must give.
declare -A why=([pin]="/" [size]="LEF SIZE" [pins]="layout pins" [metal]="is not on the pin's Metal1")

for driver in $(mk print-TIMED); do
  cell_logic "$driver" || { miss "no pins of $driver in cells/CELLS"; continue; }
  if ! lefcheck "$lef" "$driver" > "$work/committed_$driver.log" 2>&1; then
    miss "cases of $driver skipped: its committed macro fails ($(grep -m1 MISS "$work/committed_$driver.log"))"; continue
  fi
  while read -r name expect kind make_it; do
    eval "$make_it" > "$work/$name.lef"
    if cmp -s "$work/$name.lef" "$lef"; then miss "case $driver $name did not change the LEF"; continue; fi
    if lefcheck "$work/$name.lef" "$driver" > "$work/$name.log" 2>&1; then got=pass; else got=fail; fi
    if [ "$got" != "$expect" ]; then miss "case $driver $name should $expect, did $got: $(grep -m1 MISS "$work/$name.log")"
    elif [ "$got" = fail ] && ! grep "^MISS $driver" "$work/$name.log" | grep -qF "${why[$kind]}"; then
      miss "case $driver $name failed, but not on '$driver ... ${why[$kind]}': $(grep -m1 MISS "$work/$name.log")"
    else echo "ok: $driver $name: $got $(grep -m1 MISS "$work/$name.log")"; fi
  done <<CASES
pin_moved_1um           fail pin   pin_moved $driver
size_one_site_wider     fail size  resize $driver $site_w 0
size_one_site_narrower  fail size  resize $driver -$site_w 0
size_1nm_wider          fail size  resize $driver 0.001 0
size_1nm_taller         fail size  resize $driver 0 0.001
size_off_0.05nm         pass -     resize $driver 0.00005 0.00005
pin_missing             fail pins  pin_missing $driver $in_pin
pin_extra               fail pins  pin_extra $driver $in_pin
pin_rect_1nm_past_metal fail metal rect_past $driver $in_pin
CASES
done

finish
