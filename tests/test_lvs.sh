#!/usr/bin/env bash
# LVS sign-off (signoff/lvs): every cell matches its schematic, and damaged copies fail:
# a schematic with two pins swapped, one with a device's gate moved to another net, one
# with a device width doubled, and a layout with the input's gate contact removed.
# MAKE_ARGS (optional) points make at other cells, e.g. a stand-in while layouts are drawn.
set -u
. "$(dirname "$0")/lib.sh"

# 1. The real cells.
mk lvs || miss "make lvs failed on the cells as drawn"

driver="$(mk print-DRIVERS | awk '{print $1}')"
mag_dir="$(mk print-MAG_DIR)"; sch_dir="$(mk print-SCH_DIR)"; build="$(mk print-BUILD)"
. "$root/char/cell_logic.sh"
cell_logic "$driver" || in_pin=""
sch="$sch_dir/$driver/$driver.spice"
[ -n "$driver" ] && [ -n "$in_pin" ] && [ -f "$sch" ] || { echo "MISS: no driver cell / pins / schematic"; exit 1; }
work="$build/tests/lvs"; rm -rf "$work"; mkdir -p "$work"

# A damaged copy must end in "mismatch" and a non-zero exit.
expect_fail() {  # name mag_dir schematic
  if bash "$root/signoff/lvs/run_lvs.sh" "$driver" "$2" "$3" "$work/$1" > "$work/$1.log" 2>&1; then
    miss "damage '$1' passed LVS"
  elif [ "$(cat "$work/$1/verdict" 2>/dev/null)" != mismatch ]; then
    miss "damage '$1': no mismatch verdict"
  else
    echo "caught: $1 ($(head -n 1 "$work/$1/reasons"))"
  fi
}

# 2. Input and output pins swapped in the .subckt line (netgen alone would pass this).
awk -v c="$driver" -v a="$in_pin" -v b="$out_pin" 'tolower($1)==".subckt" && $2==c {
     for (i=3;i<=NF;i++) { if ($i==a) $i=b; else if ($i==b) $i=a } } {print}' "$sch" > "$work/pins_swapped.spice"
expect_fail pins_swapped "$mag_dir" "$work/pins_swapped.spice"

# 3. The gate of the first device on the input moved to the output.
awk -v a="$in_pin" -v b="$out_pin" '!done && /^[xX]/ && $3==a {$3=b; done=1} {print}' "$sch" > "$work/gate_moved.spice"
expect_fail gate_moved "$mag_dir" "$work/gate_moved.spice"

# 4. The first device twice as wide.
awk '!done && /^[xX]/ { for (i=1;i<=NF;i++) if (match($i, /^w=[0-9.]+/)) {
       v = substr($i, 3, RLENGTH-2); $i = "w=" (2*v) substr($i, RLENGTH+1); done=1 } } {print}' "$sch" > "$work/w_doubled.spice"
expect_fail w_doubled "$mag_dir" "$work/w_doubled.spice"

# 5. Layout: the gate contact of the input removed (the input's only contact to its poly).
mkdir -p "$work/mag_cut"
(cd "$work/mag_cut" && CELL="$driver" MAG_DIR="$mag_dir" NODE="$in_pin" OUT_MAG_DIR="$work/mag_cut" \
  magic -dnull -noconsole -rcfile "$MAGICRC" "$root/tests/cases/lvs/cut_contact.tcl" > "$work/cut_contact.log" 2>&1 < /dev/null)
if [ -f "$work/mag_cut/$driver.mag" ]; then
  expect_fail contact_removed "$work/mag_cut" "$sch"
else
  miss "could not remove the input contact (see $work/cut_contact.log)"
fi

# 6. Layout: the inner node between the two stages cut (tests/cases/lvs/inner_cuts.txt).
read -r layer x1 y1 x2 y2 < <(awk -v c="$driver" '!/^#/ && $1==c {print $2, $3, $4, $5, $6}' "$root/tests/cases/lvs/inner_cuts.txt")
if [ -z "${layer:-}" ]; then
  miss "no inner-node cut for $driver in tests/cases/lvs/inner_cuts.txt"
else
  mkdir -p "$work/mag_inner"
  (cd "$work/mag_inner" && CELL="$driver" MAG_DIR="$mag_dir" LAYER="$layer" BOX="$x1 $y1 $x2 $y2" \
    OUT_MAG_DIR="$work/mag_inner" magic -dnull -noconsole -rcfile "$MAGICRC" \
    "$root/tests/cases/lvs/cut_box.tcl" > "$work/cut_inner.log" 2>&1 < /dev/null)
  if [ -f "$work/mag_inner/$driver.mag" ]; then
    expect_fail inner_node_cut "$work/mag_inner" "$sch"
  else
    miss "could not cut the inner node (see $work/cut_inner.log)"
  fi
fi

finish
