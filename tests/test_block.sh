#!/usr/bin/env bash
# fl_block (issue 2, item 10): the block flow runs clean end to end, and each of its checks
# is shown to catch a damaged copy (a check that cannot fail proves nothing).
# Views come from block/block.mk's defaults; FL_LEF, FL_LIB_TYP, FL_LIB_SLOW, FL_SPICE and
# FL_GDS_DIR in the environment override them.
set -u
. "$(dirname "$0")/lib.sh"       # stops here with "nokit" when there is no kit
. "$root/block/lib.sh"
out="$root/build/tests/block"
eval "$(make -s -C "$root" --no-print-directory block-env BLOCK_OUT="$out")"
dmg="$out/damage"
ok() { echo "ok: $*"; }

# --- 1. the clean block ------------------------------------------------------------------------
rm -rf "$out"     # nothing of an earlier run may pass for this one
if make -C "$root" --no-print-directory block BLOCK_OUT="$out"; then ok "make block"; else miss "make block"; fi
s="$out/summary.txt"
expect() { grep -qE "$1" "$s" 2>/dev/null && ok "$2" || miss "$2 (summary: $(grep -E "^${3}" "$s" 2>/dev/null))"; }
expect '^placement: ok'                          "placement"        placement
expect '^route violations: 0 \(detailed_route reports 0\)$' "route 0 violations" route
expect '^worst slack typ: [0-9]+\.[0-9]+ ns'     "STA typ, slack >= 0"  "worst slack typ"
expect '^worst slack slow: [0-9]+\.[0-9]+ ns'    "STA slow, slack >= 0" "worst slack slow"
expect '^DRC items: 0 '                          "DRC 0"            DRC
expect '^LVS: match '                            "LVS match"        LVS
[ -s "$out/fl_block.gds" ] || { miss "no block GDS: damage checks cannot run"; finish; exit 1; }
rm -rf "$dmg"; mkdir -p "$dmg"

# --- 2. each check catches its damage ----------------------------------------------------------
# route: a report holding one violation
n=$(block_route_violations "$root/tests/cases/block_route_drc_1.rpt")
[ "$n" = 1 ] && ok "route report parser counts a violation" || miss "route parser read $n from a 1-violation report"

# placement: a double-height driver moved up one kit row (VDD at its bottom)
cat > "$dmg/odd_row.tcl" <<TCL
read_db $out/fl_block.odb
source $root/block/checks.tcl
set i [[ord::get_db_block] findInst u_b0]
set xy [\$i getLocation]
\$i setLocation [lindex \$xy 0] [expr {[lindex \$xy 1] + 3780}]
if {[catch {check_double_rows $BLOCK_CORE_Y0}]} { puts "CAUGHT rows" }
if {[catch {check_placement}]} { puts "CAUGHT check_placement" }
TCL
openroad -no_init -exit "$dmg/odd_row.tcl" > "$dmg/odd_row.log" 2>&1
grep -q 'CAUGHT rows' "$dmg/odd_row.log" && ok "odd-row driver caught" || miss "odd-row driver not caught"
grep -q 'CAUGHT check_placement' "$dmg/odd_row.log" && ok "odd-row driver fails check_placement" || miss "check_placement passed an odd-row driver"

# STA: one long net's parasitics dropped from the SPEF
id=$(awk '$2 == "n2" {print $1; exit}' "$out/fl_block.spef")
awk -v id="$id" '/^\*D_NET/ {skip = ($2 == id)} /^\*END/ && skip {skip = 0; next} !skip' "$out/fl_block.spef" > "$dmg/no_n2.spef"
r=$(block_sta "$FL_LIB_TYP" "$dmg/sta_no_n2.log" "$dmg/no_n2.spef")
[ "$r" = FAIL ] && ok "STA catches a net without parasitics" || miss "STA passed a SPEF without n2 ($r)"

# DRC: a Metal1 sliver 0.08 um above the bottom VSS rail (M1.b asks 0.18)
# LVS: every TopMetal2 shape removed, which opens the long nets
"$PYTHON_EXE" - "$out/fl_block.gds" "$dmg" "$BLOCK_CORE_Y0" <<'PY'
import sys, pya
src, dmg, rail_y = sys.argv[1], sys.argv[2], float(sys.argv[3])
ly = pya.Layout(); ly.read(src); top = ly.top_cell()
x = top.dbbox().center().x
top.shapes(ly.layer(8, 0)).insert(pya.DBox(x, rail_y + 0.22 + 0.08, x + 1.0, rail_y + 0.22 + 0.28))
ly.write(f"{dmg}/m1_space.gds")
ly = pya.Layout(); ly.read(src); top = ly.top_cell()
top.shapes(ly.layer(134, 0)).clear()
ly.write(f"{dmg}/tm2_open.gds")
PY
n=$(block_drc_count "$dmg/m1_space.gds" fl_block "$dmg/drc")
if [ -n "$n" ] && [ "$n" -gt 0 ] 2>/dev/null && grep -q "<category>'M1.b'</category>" "$dmg"/drc/*_full.lyrdb; then
  ok "DRC catches a Metal1 spacing cut ($n items, M1.b)"
else
  miss "DRC passed a Metal1 spacing cut ($n items)"
fi
v=$(block_lvs_verdict "$dmg/tm2_open.gds" "$out/fl_block_pg.v" "$dmg/lvs")
[ "$v" = mismatch ] && ok "LVS catches the opened long nets" || miss "LVS passed opened long nets ($v)"

finish
