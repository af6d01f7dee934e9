#!/usr/bin/env bash
# LVS sign-off (signoff/lvs): every cell matches its schematic, and damaged copies of every
# cell with a function (drivers, logic cells, ties) fail: a schematic with two pins swapped,
# one with a device's gate moved to another net, one with a device width doubled; a layout with
# the input's gate contact removed, one with the inner node cut (the generator's mark
# inner_cut) and, for a bootstrapped cell, one per boost capacitor plate with its only contact
# removed (its marks cap_*); and the kit's W/L tolerance and the pin order on one cell of each
# generator, the inverter and the ties (section 7); for the cells without devices, a port renamed,
# a port added, the n-tap cut (section 8). Marks: fl::mark, build/layout/<cell>.marks.
# MAKE_ARGS (optional) points make at other cells, e.g. a stand-in while layouts are drawn.
set -u
. "$(dirname "$0")/lib.sh"

# 1. The real cells.
mk lvs || miss "make lvs failed on the cells as drawn"

mag_dir="$(mk print-MAG_DIR)"; sch_dir="$(mk print-SCH_DIR)"; build="$(mk print-BUILD)"
. "$root/char/cell_logic.sh"
work="$build/tests/lvs"; rm -rf "$work"; mkdir -p "$work"
drivers="$(mk print-TIMED) $(mk print-TIES)"
[ -n "$(mk print-DRIVERS)" ] || { echo "MISS: no driver cell"; exit 1; }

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
# Layout damage: erase LAYER in BOX of the cell (one of its marks), then LVS.
cut_layout() {  # name layer x1 y1 x2 y2
  mkdir -p "$work/mag_$1"
  (cd "$work/mag_$1" && CELL="$driver" MAG_DIR="$mag_dir" LAYER="$2" BOX="$3 $4 $5 $6" \
    OUT_MAG_DIR="$work/mag_$1" magic -dnull -noconsole -rcfile "$MAGICRC" \
    "$root/tests/cases/lvs/cut_box.tcl" > "$work/$1.cut.log" 2>&1 < /dev/null)
  if [ -f "$work/mag_$1/$driver.mag" ]; then expect_fail "$1" "$work/mag_$1" "$sch"
  else miss "could not make damage $1 (see $work/$1.cut.log)"; fi
}

# Sections 2-6 for each cell, the cells side by side (tests/lib.sh par_each): every damaged copy
# and LVS run has a folder of its own, named by the cell.
damage_cell() {
  local driver="$1" sch a_pin m n name layer x1 y1 x2 y2
  cell_logic "$driver" 2>/dev/null || tie_logic "$driver" || out_pin=""
  sch="$sch_dir/$driver/$driver.spice"
  [ -n "$out_pin" ] && [ -f "$sch" ] || { miss "$driver: no pins / schematic"; return; }
  # a tie has no input: its output is swapped with the supply, and its inner node's gate moved
  a_pin="$in_pin"; [ "$kind" = tie ] && a_pin=VDD

  # 2. Input and output pins swapped in the .subckt line (netgen alone would pass this).
  awk -v c="$driver" -v a="$a_pin" -v b="$out_pin" 'tolower($1)==".subckt" && $2==c {
       for (i=3;i<=NF;i++) { if ($i==a) $i=b; else if ($i==b) $i=a } } {print}' "$sch" > "$work/${driver}_pins_swapped.spice"
  expect_fail "${driver}_pins_swapped" "$mag_dir" "$work/${driver}_pins_swapped.spice"

  # 3. The gate of the first device on the input moved to the output (a tie: the first device's).
  awk -v a="$in_pin" -v b="$out_pin" -v t="$kind" '!done && /^[xX]/ && ($3==a || t=="tie") && $3!=b {$3=b; done=1} {print}' \
    "$sch" > "$work/${driver}_gate_moved.spice"
  expect_fail "${driver}_gate_moved" "$mag_dir" "$work/${driver}_gate_moved.spice"

  # 4. The first device twice as wide.
  awk '!done && /^[xX]/ { for (i=1;i<=NF;i++) if (match($i, /^w=[0-9.]+/)) {
         v = substr($i, 3, RLENGTH-2); $i = "w=" (2*v) substr($i, RLENGTH+1); done=1 } } {print}' "$sch" > "$work/${driver}_w_doubled.spice"
  expect_fail "${driver}_w_doubled" "$mag_dir" "$work/${driver}_w_doubled.spice"

  # 5. Layout: the gate contact of the input removed (the input's only contact to its poly).
  if [ "$kind" != tie ]; then
  mkdir -p "$work/mag_${driver}_cut"
  (cd "$work/mag_${driver}_cut" && CELL="$driver" MAG_DIR="$mag_dir" NODE="$in_pin" OUT_MAG_DIR="$work/mag_${driver}_cut" \
    magic -dnull -noconsole -rcfile "$MAGICRC" "$root/tests/cases/lvs/cut_contact.tcl" > "$work/${driver}_cut_contact.log" 2>&1 < /dev/null)
  if [ -f "$work/mag_${driver}_cut/$driver.mag" ]; then
    expect_fail "${driver}_contact_removed" "$work/mag_${driver}_cut" "$sch"
  else
    miss "could not remove the input contact of $driver (see $work/${driver}_cut_contact.log)"
  fi
  fi

  # 6. Layout: the inner node cut (every such cell's mark inner_cut), and for a bootstrapped
  #    cell the only contact of each boost capacitor plate (its marks cap_*).
  if m=$(mark "$driver" inner_cut); then cut_layout "${driver}_inner_node_cut" $m
  else miss "$driver has no mark inner_cut (build/layout/$driver.marks)"; fi
  n=0
  while read -r name layer x1 y1 x2 y2; do
    cut_layout "${driver}_$name" "$layer" "$x1" "$y1" "$x2" "$y2"; n=$((n+1))
  done < <(marks_named "$driver" cap_)
  [ "${boost:--}" = - ] || [ "$n" -ge 3 ] || miss "bootstrapped $driver has $n cap_* marks (a top contact per cap and the bottom plate's)"
}
par_each damage_cell $drivers

# 7. The kit's tolerance on device properties (its netgen setup: W and L within 1 %), for one
#    cell of each generator, the inverter and both ties: a schematic copy with the first
#    device's W or L x 1.015 or x 0.985 must fail, x 1.005 (W) and x 0.995 (L) must pass; VDD
#    and VSS swapped in the .subckt line must fail (netgen matches pins by name: the pin order
#    check of run_lvs.sh must see it). On fl_bufrc_ee_4 also one device among many: every
#    device's W x 1.005 with MN6's (a middle one) x 1.015 must fail; every W x 1.005 and L x
#    0.995 must pass.
expect_pass() {  # name mag_dir schematic
  if bash "$root/signoff/lvs/run_lvs.sh" "$driver" "$2" "$3" "$work/$1" > "$work/$1.log" 2>&1 \
     && [ "$(cat "$work/$1/verdict" 2>/dev/null)" = match ]; then echo "ok: $1 matches"
  else miss "$1 (inside the tolerance) failed LVS: $(head -n 1 "$work/$1/reasons" 2>/dev/null)"; fi
}
# scale KEY FACTOR SCHEMATIC: the first device line's KEY (w or l) times FACTOR, its unit kept
scale() {
  awk -v k="$1" -v f="$2" '!done && /^[xX]/ { for (i = 1; i <= NF; i++) if (match($i, "^" k "=[0-9.]+")) {
         v = substr($i, length(k) + 2, RLENGTH - length(k) - 1); $i = k "=" sprintf("%.6g", v * f) substr($i, RLENGTH + 1); done = 1 } }
       {print} END {exit !done}' "$3"
}
# scale_all KEY FACTOR SCHEMATIC [DEVICE FACTOR2]: every device line's KEY times FACTOR (DEVICE's
# times FACTOR2), its unit kept
scale_all() {
  awk -v k="$1" -v f="$2" -v dev="${4:-}" -v f2="${5:-}" '/^[xX]/ { g = (toupper($1) == toupper(dev)) ? f2 : f
       for (i = 1; i <= NF; i++) if (match($i, "^" k "=[0-9.]+")) {
         v = substr($i, length(k) + 2, RLENGTH - length(k) - 1); $i = k "=" sprintf("%.6g", v * g) substr($i, RLENGTH + 1); n++ } }
       {print} END {exit !n}' "$3"
}
tol_cells=""
for c in $(mk print-CELLS); do
  case "$c" in fl_bufrc_plain_4|fl_bufrc_ee_4|fl_bufrc_conv_4|fl_inv_1|fl_tiehi|fl_tielo) tol_cells+=" $c" ;; esac
done
[ "$(wc -w <<< "$tol_cells")" = 6 ] || miss "the tolerance cells are not all in cells/CELLS:$tol_cells"
for driver in $tol_cells; do
  sch="$sch_dir/$driver/$driver.spice"
  for case in "w 1.015 fail" "w 0.985 fail" "w 1.005 pass" "l 1.015 fail" "l 0.985 fail" "l 0.995 pass"; do
    read -r key f want <<< "$case"
    name="${driver}_${key}_x$f"
    scale "$key" "$f" "$sch" > "$work/$name.spice" || { miss "$name: no device with $key= in $sch"; continue; }
    cmp -s "$work/$name.spice" "$sch" && { miss "$name: the copy equals the schematic"; continue; }
    if [ "$want" = fail ]; then expect_fail "$name" "$mag_dir" "$work/$name.spice"
    else expect_pass "$name" "$mag_dir" "$work/$name.spice"; fi
  done
  awk -v c="$driver" 'tolower($1)==".subckt" && $2==c { for (i=3;i<=NF;i++) { if ($i=="VDD") $i="VSS"; else if ($i=="VSS") $i="VDD" } } {print}' \
    "$sch" > "$work/${driver}_vdd_vss_swapped.spice"
  expect_fail "${driver}_vdd_vss_swapped" "$mag_dir" "$work/${driver}_vdd_vss_swapped.spice"
  if [ "$driver" = fl_bufrc_ee_4 ]; then
    grep -q '^XMN6 ' "$sch" || miss "$driver: no device XMN6 in $sch"
    scale_all w 1.005 "$sch" XMN6 1.015 > "$work/${driver}_w_all_mn6_past.spice" && expect_fail "${driver}_w_all_mn6_past" "$mag_dir" "$work/${driver}_w_all_mn6_past.spice"
    # netgen names that device alone
    pe=$(grep -c 'delta=' "$work/${driver}_w_all_mn6_past/netgen.out" 2>/dev/null); grep -q ':MN6:' "$work/${driver}_w_all_mn6_past/netgen.out" 2>/dev/null && [ "$pe" = 1 ] \
      && echo "ok: the property error is MN6's alone" || miss "${driver}_w_all_mn6_past: $pe property errors (asks one, MN6's)"
    scale_all w 1.005 "$sch" | scale_all l 0.995 /dev/stdin > "$work/${driver}_wl_all_inside.spice" && expect_pass "${driver}_wl_all_inside" "$mag_dir" "$work/${driver}_wl_all_inside.spice"
  fi
done

# 8. Cells without devices (taps, fillers), judged from netgen's pin table and the extraction's
#    nodes: a schematic with a port renamed, one with a port added, and the layout with every
#    n-tap contact erased (the NWell then floats, cut from VDD) must each fail.
physical="$(mk print-PHYSICAL)"
[ -n "$physical" ] || miss "no tap or filler cell in cells/CELLS"
for driver in $physical; do
  sch="$sch_dir/$driver/$driver.spice"
  awk -v c="$driver" 'tolower($1)==".subckt" && $2==c { for (i=3;i<=NF;i++) if ($i=="VSS") $i="VSS_RENAMED" } {print}' \
    "$sch" > "$work/${driver}_port_renamed.spice"
  expect_fail "${driver}_port_renamed" "$mag_dir" "$work/${driver}_port_renamed.spice"
  awk -v c="$driver" 'tolower($1)==".subckt" && $2==c { $0 = $0 " EXTRA" } {print}' "$sch" > "$work/${driver}_port_added.spice"
  expect_fail "${driver}_port_added" "$mag_dir" "$work/${driver}_port_added.spice"
  w=$(awk -v c="$driver" '$1=="MACRO" {m=$2} m==c && $1=="SIZE" {print $2; exit}' "$root/views/lef/flboost.lef")
  h=$(awk -v c="$driver" '$1=="MACRO" {m=$2} m==c && $1=="SIZE" {print $4; exit}' "$root/views/lef/flboost.lef")
  if [ -n "$w" ] && [ -n "$h" ]; then cut_layout "${driver}_ntap_cut" nsc -1 -1 "$(awk -v w="$w" 'BEGIN {print w + 1}')" "$(awk -v h="$h" 'BEGIN {print h + 1}')"
  else miss "$driver: no SIZE in views/lef/flboost.lef"; fi
done

finish
