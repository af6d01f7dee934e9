#!/usr/bin/env bash
# fl_block (the block follows cells/CELLS): the block flow runs clean end to
# end with every cell of the table, and each of its checks is shown to catch a damaged copy (a
# check that cannot fail proves nothing). On the same run: the block's SDC, per-corner
# SPEF and STA inputs agree with the spec (config/corners.env, config/spec_check.sh), damaged
# copies of either side fail; and the gates at their limits (slack, LVS property tolerance,
# tap gap, long-net length, placement) fail just past the limit and pass just inside it.
# Views come from block/block.mk's defaults; FL_LEF, FL_LIB_DIR, FL_SPICE and FL_GDS_DIR in
# the environment override them.
set -u
. "$(dirname "$0")/lib.sh"       # stops here with "nokit" when there is no kit
. "$root/config/corners.sh"
. "$root/block/lib.sh"
. "$root/config/spec_check.sh"
# The main job's block folder: the run made here is the one `make report` (test_reports) reads.
out="${BLOCK_TEST_OUT:-$root/build/block}"   # BLOCK_TEST_OUT: a run folder of ones own
eval "$(make -s -C "$root" --no-print-directory block-env BLOCK_OUT="$out")"
dmg="$out/damage"
ok() { echo "ok: $*"; }
template() { awk -F= -v k="$1" '$1 == k {print $2}' "$root/config/template.env"; }
corners=$(corner_list)
first=${corners%% *}
corner "$first"; first_lib="$FL_LIB_DIR/$c_lib"

# --- 1. the clean block ------------------------------------------------------------------------
rm -rf "$out"     # nothing of an earlier run may pass for this one
if make -C "$root" -j"$(nproc)" --no-print-directory block BLOCK_OUT="$out"; then ok "make block"; else miss "make block"; fi
s="$out/summary.txt"
plan="$out/fl_block.plan"
expect() { grep -qE "$1" "$s" 2>/dev/null && ok "$2" || miss "$2 (summary: $(grep -E "^${3}" "$s" 2>/dev/null))"; }
expect '^constraints: clock [0-9.]+ ns, input delay [0-9.]+ ns, output delay [0-9.]+ ns, input transition [0-9.]+ ns, load [0-9.]+ pF, derates ' \
                                                 "constraints in the summary" constraints
expect '^placement: ok'                          "placement"        placement
expect '^route violations: 0 \(detailed_route reports 0\)$' "route 0 violations" route
for c in $corners; do
  expect "^parasitics $c: RC corner [a-z]+ .* -> fl_block_$c.spef\$" "parasitics of $c" "parasitics $c"
  expect "^worst slack $c: [0-9]+\.[0-9]+ ns .*fl_block_$c.spef\)\$" "STA $c on its own SPEF, slack >= 0" "worst slack $c"
done
w=$(block_corners_slack "$s" $corners) && ok "worst slack over the corners: $w ns" || miss "worst slack over the corners: $w"
# the spec (config/corners.env) against what the block used: SDC, per-corner SPEF, STA inputs
if spec_check_sdc "$root/config/corners.env" "$out/fl_block.sdc" "$(grep -c '^stage ' "$plan" 2>/dev/null)" > "$out/spec_sdc.txt" &&
   spec_check_block "$root/config/corners.env" "$out" "$BLOCK_TECH_LEF" > "$out/spec_block.txt"; then
  ok "the block's SDC, per-corner SPEF and STA inputs agree with the spec"
else miss "the block disagrees with the spec: $(cat "$out/spec_sdc.txt" "$out/spec_block.txt" | tr '\n' ' ')"; fi
expect '^DRC items: 0 '                          "DRC 0"            DRC
expect '^antenna items: 0 \(run_drc.py --antenna_only\)$' "antenna rules 0" antenna
expect '^LVS: match '                            "LVS match"        LVS
[ -s "$out/pass" ] && ok "pass file written" || miss "no $out/pass after the block ran"
# every driver of the table drives a long net; every stage of the plan has its long net
for d in $(awk '!/^#/ && $2 == "driver" {print $1}' "$root/cells/CELLS"); do
  expect "^long net [^ ]+: stage [0-9]+ $d " "driver $d drives a long net" "long net"
done
n_stages=$(grep -c '^stage ' "$plan" 2>/dev/null)
n_long=$(grep -c '^long net ' "$s" 2>/dev/null)
[ "${n_stages:-0}" -ge 4 ] && [ "$n_long" = "$n_stages" ] && ok "$n_long long nets for $n_stages stages" \
  || miss "long nets: $n_long for ${n_stages:-no} stages"
nets=$(awk '$1 == "stage" {print $8}' "$plan")
w=$(block_shortest_net "$out/long_nets.txt" $nets) && ok "shortest long net: $w um" || miss "shortest long net: $w"
[ -s "$out/fl_block.gds" ] || { miss "no block GDS: damage checks cannot run"; finish; exit 1; }
rm -rf "$dmg"; mkdir -p "$dmg"

# --- 2. each check catches its damage ----------------------------------------------------------
# the sources: a table the block cannot be made from is refused
mkb() { BLOCK_MIN_STAGES=4 BLOCK_MIN_DOUBLE_ROWS=4 bash "$root/block/make_block.sh" "$@"; }
grep -v ' tap ' "$root/cells/CELLS" > "$dmg/no_tap.cells"
mkb "$dmg/no_tap.cells" "$dmg/no_tap" > "$dmg/no_tap.log" 2>&1 && miss "make_block.sh took a table without a tap" \
  || ok "make_block.sh refuses a table without a tap"
awk '!/^#/ && $2 == "driver" {$3 = "-"} {print}' "$root/cells/CELLS" > "$dmg/no_pin.cells"
mkb "$dmg/no_pin.cells" "$dmg/no_pin" > "$dmg/no_pin.log" 2>&1 && miss "make_block.sh took a driver without an input pin" \
  || ok "make_block.sh refuses a driver without an input pin"
# ... and a table of 12 drivers gives a chain through all of them, at opposite ends in turn
{ grep -v ' driver ' "$root/cells/CELLS"; for i in $(seq 1 11); do echo "t_buf_$i driver A X buf"; done
  echo "t_inv_1 driver A Y inv"; } > "$dmg/twelve.cells"
if mkb "$dmg/twelve.cells" "$dmg/twelve" > "$dmg/twelve.log" 2>&1 &&
   awk '$1 == "stage" {n++; seen[$4]; if ($5 != (($2 % 2) ? "east" : "west")) bad = 1; if ($5 == prev) bad = 1; prev = $5}
        $1 == "double_rows" {rows = $2}
        END {exit !(n == 13 && length(seen) == 12 && rows >= 7 && !bad)}' "$dmg/twelve/fl_block.plan" &&
   grep -q 't_inv_1 u_s11 (.A(n11), .Y(n12));' "$dmg/twelve/fl_block_src.v"; then
  ok "12 drivers: 13 stages, every driver, ends alternate"
else
  miss "12 drivers: plan or netlist wrong (see $dmg/twelve)"
fi

# fill: every filler at least once, and a gap no filler set can fill is refused
cat > "$dmg/fill.tcl" <<'TCL'
source $::env(FILL_TCL)
set u {f2 f1}; puts "FILL 5: [fill_gap 5 {{f2 2} {f1 1}} u] unused {$u}"
set u {f3 f2}; puts "FILL 7: [fill_gap 7 {{f3 3} {f2 2}} u] unused {$u}"
if {[catch {set u {f3 f2}; fill_gap 1 {{f3 3} {f2 2}} u}]} { puts "CAUGHT gap 1" }
TCL
FILL_TCL="$root/block/fill.tcl" openroad -no_init -exit "$dmg/fill.tcl" > "$dmg/fill.log" 2>&1
grep -q '^FILL 5: f2 f1 f2 unused {}$' "$dmg/fill.log" && grep -q '^FILL 7: f3 f2 f2 unused {}$' "$dmg/fill.log" \
  && ok "fill_gap uses every filler, widest first" || miss "fill_gap: $(grep '^FILL' "$dmg/fill.log" | tr '\n' ' ')"
grep -q 'CAUGHT gap 1' "$dmg/fill.log" && ok "fill_gap refuses a gap it cannot fill" || miss "fill_gap took a gap it cannot fill"

# route: a report holding one violation
n=$(block_route_violations "$root/tests/cases/block_route_drc_1.rpt")
[ "$n" = 1 ] && ok "route report parser counts a violation" || miss "route parser read $n from a 1-violation report"
n=$(block_route_violations "$root/tests/cases/block/route_drc_3.rpt")
[ "$n" = 3 ] && ok "route report parser counts each of 3 violations" || miss "route parser read $n from a 3-violation report"

# placement: the first driver moved up one kit row (VDD at its bottom); then, with it back in
# place, the driver of the middle stage and of the last one moved instead: one kit row up or
# down is caught, one double row (an even kit row) passes the row check
first_inst=$(awk '$1 == "stage" && $2 == 0 {print $3}' "$plan")
mid_inst=$(awk -v k=$((n_stages / 2)) '$1 == "stage" && $2 == k {print $3}' "$plan")
last_inst=$(awk -v k=$((n_stages - 1)) '$1 == "stage" && $2 == k {print $3}' "$plan")
cat > "$dmg/odd_row.tcl" <<TCL
read_db $out/fl_block.odb
source $root/block/checks.tcl
# the grid keep-out left the bootstrapped drivers FIRM, which odb will not move: the damage
# moves them as placed cells
foreach j [[ord::get_db_block] getInsts] { if {[\$j getPlacementStatus] eq "FIRM"} { \$j setPlacementStatus PLACED } }
set i [[ord::get_db_block] findInst $first_inst]
set xy [\$i getLocation]
set row_dbu [expr {round([template ROW_H] * [[ord::get_db_tech] getDbUnitsPerMicron])}]
\$i setLocation [lindex \$xy 0] [expr {[lindex \$xy 1] + \$row_dbu}]
if {[catch {check_double_rows $BLOCK_CORE_Y0}]} { puts "CAUGHT rows" }
if {[catch {check_placement}]} { puts "CAUGHT check_placement" }
\$i setLocation {*}\$xy
proc rows_case {name inst dy} {
  set i [[ord::get_db_block] findInst \$inst]
  set xy [\$i getLocation]
  \$i setLocation [lindex \$xy 0] [expr {[lindex \$xy 1] + \$dy}]
  if {[catch {check_double_rows $BLOCK_CORE_Y0}]} { puts "ROWS \$name: caught" } else { puts "ROWS \$name: passed" }
  \$i setLocation {*}\$xy
}
set cell_dbu [expr {round([template CELL_H] * [[ord::get_db_tech] getDbUnitsPerMicron])}]
rows_case "$mid_inst up one kit row" $mid_inst \$row_dbu
rows_case "$last_inst down one kit row" $last_inst -\$row_dbu
rows_case "$mid_inst up one double row" $mid_inst \$cell_dbu
rows_case "$last_inst down one double row" $last_inst -\$cell_dbu
rows_case "every driver in place" $first_inst 0
TCL
openroad -no_init -exit "$dmg/odd_row.tcl" > "$dmg/odd_row.log" 2>&1
grep -q 'CAUGHT rows' "$dmg/odd_row.log" && ok "odd-row driver caught" || miss "odd-row driver not caught"
grep -q 'CAUGHT check_placement' "$dmg/odd_row.log" && ok "odd-row driver fails check_placement" || miss "check_placement passed an odd-row driver"
for want in "$mid_inst up one kit row: caught" "$last_inst down one kit row: caught" \
            "$mid_inst up one double row: passed" "$last_inst down one double row: passed" "every driver in place: passed"; do
  grep -qxF "ROWS $want" "$dmg/odd_row.log" && ok "row check, $want" \
    || miss "row check, want '$want': $(grep "^ROWS ${want%%:*}" "$dmg/odd_row.log" || echo "no result, see $dmg/odd_row.log")"
done

# STA: the parasitics of one long net (the output of stage 1, driver to driver across the die)
# dropped from the SPEF
net=$(awk '$1 == "stage" && $2 == 1 {print $8}' "$plan")
spef="$out/fl_block_$first.spef"
id=$(awk -v n="$net" '$2 == n {print $1; exit}' "$spef")
[ -n "$net" ] && [ -n "$id" ] || miss "no long net '$net' in the plan and the SPEF"
awk -v id="$id" '/^\*D_NET/ {skip = ($2 == id)} /^\*END/ && skip {skip = 0; next} !skip' "$spef" > "$dmg/no_net.spef"
r=$(block_sta "$first_lib" "$dmg/sta_no_net.log" "$dmg/no_net.spef")
[ "$r" = FAIL ] && ok "STA catches a net without parasitics ($net)" || miss "STA passed a SPEF without $net ($r)"

# DRC: a Metal1 sliver 0.08 um above the bottom VSS rail (M1.b asks 0.18)
# LVS: every TopMetal2 shape removed, which opens the long nets
"$PYTHON_EXE" - "$out/fl_block.gds" "$dmg" "$BLOCK_CORE_Y0" "$(template RAIL_W)" <<'PY'
import sys, pya
src, dmg, rail_y, rail_w = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
ly = pya.Layout(); ly.read(src); top = ly.top_cell()
x = top.dbbox().center().x
edge = rail_y + rail_w / 2
top.shapes(ly.layer(8, 0)).insert(pya.DBox(x, edge + 0.08, x + 1.0, edge + 0.28))
ly.write(f"{dmg}/m1_space.gds")
ly = pya.Layout(); ly.read(src); top = ly.top_cell()
top.shapes(ly.layer(134, 0)).clear()
ly.write(f"{dmg}/tm2_open.gds")
PY
# (the LVS in the background beside the DRC, its verdict kept in a file; judged after both)
rm -f "$dmg/lvs.verdict"
block_lvs_verdict "$dmg/tm2_open.gds" "$out/fl_block_pg.v" "$dmg/lvs" > "$dmg/lvs.verdict" &
lvs_pid=$!
n=$(block_drc_count "$dmg/m1_space.gds" fl_block "$dmg/drc")
if [ -n "$n" ] && [ "$n" -gt 0 ] 2>/dev/null && grep -q "<category>'M1.b'</category>" "$dmg"/drc/*_full.lyrdb; then
  ok "DRC catches a Metal1 spacing cut ($n items, M1.b)"
else
  miss "DRC passed a Metal1 spacing cut ($n items)"
fi
wait "$lvs_pid"
v=$(cat "$dmg/lvs.verdict" 2>/dev/null)
[ "$v" = mismatch ] && ok "LVS catches the opened long nets" || miss "LVS passed opened long nets ($v)"

# Antenna rules: two floating gates (GatPoly 0.2 um across Activ 0.5 um, no diffusion on the net)
# below the die, each with a contact, a Metal1 pad and a Metal2 wire, the wire's length setting
# the cumulative Metal2 to gate area ratio 0.5 over the kit's Ant.b (no diode; its rule table
# read from the kit), and 0.5 under it: items at the first gate only, Ant.b_Metal2 among them.
ant_b=$("$PYTHON_EXE" -c "import json, sys; print(json.load(open(sys.argv[1]))['drc_rules']['Ant_b'])" \
  "$KIT/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
"$PYTHON_EXE" - "$out/fl_block.gds" "$dmg" "$ant_b" <<'PY'
import sys, pya
src, dmg, ant_b = sys.argv[1], sys.argv[2], float(sys.argv[3])
ly = pya.Layout(); ly.read(src); top = ly.top_cell(); bb = top.dbbox()
L = lambda n: top.shapes(ly.layer(n, 0))
gate, m1 = 0.2 * 0.5, 0.4 * 0.4
boxes = []
for k, (name, r) in enumerate((("over", ant_b + 0.5), ("under", ant_b - 0.5))):
    x, y = bb.left + 20 + 100 * k, bb.bottom - 30
    wire = round((r * gate - m1) / 0.4 / 0.005) * 0.005      # Metal2 0.4 um wide, on the 5 nm grid
    L(1).insert(pya.DBox(x, y, x + 1.0, y + 0.5))                        # Activ, no contact
    L(5).insert(pya.DBox(x + 0.4, y - 0.2, x + 0.6, y + 1.0))            # GatPoly across it
    L(5).insert(pya.DBox(x + 0.3, y + 0.8, x + 0.7, y + 1.2))            # its contact pad
    L(6).insert(pya.DBox(x + 0.42, y + 0.92, x + 0.58, y + 1.08))        # Cont
    L(8).insert(pya.DBox(x + 0.3, y + 0.8, x + 0.7, y + 1.2))            # Metal1
    L(19).insert(pya.DBox(x + 0.405, y + 0.905, x + 0.595, y + 1.095))   # Via1
    L(10).insert(pya.DBox(x + 0.3, y + 0.8, x + 0.3 + wire, y + 1.2))    # Metal2 wire
    boxes.append(f"{name} {x - 1} {y - 1} {x + wire + 1} {y + 2} {(m1 + 0.4 * wire) / gate:.2f}")
ly.write(f"{dmg}/antenna.gds")
open(f"{dmg}/antenna_boxes.txt", "w").write("\n".join(boxes) + "\n")
PY
n=$(block_antenna_count "$dmg/antenna.gds" fl_block "$dmg/antenna")
# where the items are: the rules that fired at each gate's box, and away from both
at=$("$PYTHON_EXE" - "$dmg/antenna/antenna_fl_block_antenna.lyrdb" "$dmg/antenna_boxes.txt" <<'PY'
import sys, re, xml.etree.ElementTree as ET
box = {l.split()[0]: [float(v) for v in l.split()[1:5]] for l in open(sys.argv[2])}
at = {"over": set(), "under": set(), "elsewhere": set()}
for it in ET.parse(sys.argv[1]).getroot().find("items"):
    pts = [tuple(map(float, p.split(","))) for v in it.iter("value") if re.match(r"(polygon|box|edge|path)", v.text or "")
           for p in re.findall(r"-?[\d.]+,-?[\d.]+", v.text)]
    where = next((k for k in ("over", "under") if pts and all(box[k][0] <= x <= box[k][2] and box[k][1] <= y <= box[k][3] for x, y in pts)), "elsewhere")
    at[where].add(it.findtext("category").strip("'"))
print(" ".join(f"{k}:{','.join(sorted(v)) or '-'}" for k, v in at.items()))
PY
)
ratios=$(awk '{printf "%s%s %s", (NR > 1 ? ", " : ""), $1, $6}' "$dmg/antenna_boxes.txt" 2>/dev/null)
if [ -n "$n" ] && [ "$n" -gt 0 ] 2>/dev/null && [[ "$at" =~ ^over:Ant\.b_Metal2(,Ant\.b_[A-Za-z0-9]+)*\ under:-\ elsewhere:-$ ]]; then
  ok "antenna rules catch a gate's Metal2 ratio over Ant.b ($ant_b), pass it under ($ratios: $n items, $at)"
else
  miss "antenna rules on a gate's Metal2 ratio over / under Ant.b ($ant_b; $ratios): ${n:-no} items, ${at:-no report}"
fi

# --- 3. the spec: each corner's own parasitics and STA inputs (config/spec_check.sh) ------------
# copies of the block's results with one thing wrong: each must fail the spec check
spec_out() {   # name: a folder of links to the block's SPEF and STA logs, to damage one of them
  rm -rf "$dmg/$1"; mkdir -p "$dmg/$1"
  for f in "$out"/fl_block_*.spef "$out"/sta_*.log; do ln -s "$f" "$dmg/$1/"; done
}
spec_fail() {   # name spec
  if spec_check_block "$2" "$dmg/$1" "$BLOCK_TECH_LEF" > "$dmg/$1.txt"; then miss "spec check passed '$1'"
  else ok "spec check catches $1 ($(head -n 1 "$dmg/$1.txt"))"; fi
}
last=${corners##* }
spec_out spef_swapped; rm "$dmg/spef_swapped/fl_block_$last.spef"; ln -s "$out/fl_block_$first.spef" "$dmg/spef_swapped/fl_block_$last.spef"
spec_fail spef_swapped "$root/config/corners.env"      # the first corner's SPEF read for the last
spec_out spef_r; rm "$dmg/spef_r/fl_block_$last.spef"
awk '/^\*RES/ {on = 1} /^\*END/ {on = 0} on && NF >= 4 && !done {$4 = $4 * 1.01; done = 1} {print}' "$out/fl_block_$last.spef" > "$dmg/spef_r/fl_block_$last.spef"
spec_fail spef_r "$root/config/corners.env"            # one resistance 1 % off the corner's factor
spec_out spef_c; rm "$dmg/spef_c/fl_block_$last.spef"
awk '/^\*CAP/ {on = 1} /^\*RES/ {on = 0} on && NF == 3 && !done {$3 = $3 * 1.01; done = 1} {print}' "$out/fl_block_$last.spef" > "$dmg/spef_c/fl_block_$last.spef"
spec_fail spef_c "$root/config/corners.env"            # one capacitance scaled
spec_out sta_spef; rm "$dmg/sta_spef/sta_$last.log"
sed "s/^STA reads: \(.*\) spef fl_block_$last.spef/STA reads: \1 spef fl_block_$first.spef/" "$out/sta_$last.log" > "$dmg/sta_spef/sta_$last.log"
spec_fail sta_spef "$root/config/corners.env"          # the last corner's STA read another SPEF
spec_out spec_rc
sed "s/^$(tr '[:lower:]' '[:upper:]' <<< "$last")_RC=.*/$(tr '[:lower:]' '[:upper:]' <<< "$last")_RC=typ/" "$root/config/corners.env" > "$dmg/spec_rc.env"
spec_fail spec_rc "$dmg/spec_rc.env"                   # the spec pairs the last corner with typ
sed "s/^RC_TC1_PPM=.*/RC_TC1_PPM=3000/" "$root/config/corners.env" > "$dmg/spec_tc.env"
spec_out spec_tc; spec_fail spec_tc "$dmg/spec_tc.env" # another temperature coefficient
sed "s/^BLOCK_RCX_RS_MOHM=.*/BLOCK_RCX_RS_MOHM=10/" "$root/config/corners.env" > "$dmg/spec_rcx.env"
spec_out spec_rcx; spec_fail spec_rcx "$dmg/spec_rcx.env" # another base resistance of the extraction

# --- 4. gates at their limits: just past fails, just inside passes ------------------------------
# slack: the block's SDC with the clock period a few ps under / over the longest path
arrival=$(awk '/data arrival time/ {print $1; exit}' "$out/sta_$first.log")
for edge in -0.002 0.002; do
  p=$(awk -v a="$arrival" -v e="$edge" 'BEGIN {printf "%.3f", a + e}')
  sed "s/^create_clock \(.*\) -period .*/create_clock \1 -period $p/" "$out/fl_block.sdc" > "$dmg/slack_$edge.sdc"
  r=$(block_sta "$first_lib" "$dmg/sta_slack_$edge.log" "$out/fl_block_$first.spef" "$dmg/slack_$edge.sdc")
  if [ "$edge" = -0.002 ]; then
    block_slack_ok "$r" && miss "slack $r (period $p ns) passed" || ok "slack $r (period $p, arrival $arrival ns) fails"
  else
    block_slack_ok "$r" && ok "slack $r (period $p, arrival $arrival ns) passes" || miss "slack $r (period $p ns) failed"
  fi
done
for v in -0.001 -0.000 FAIL ""; do block_slack_ok "$v" && miss "slack '$v' passed"; done
block_slack_ok 0.000 && ok "slack -0.001, -0.000, FAIL and none fail; 0.000 passes" || miss "slack 0.000 failed"

# worst slack over the corners (block_corners_slack on a summary of corners c1 c2 c3; "-": no
# line for that corner): the least picked, first or last; one corner just under 0 (-0.001),
# -0.000, FAIL or without a line, in the middle or last, fails; corners at 0.000 pass.
# Then block/lib.sh with the least turned into the greatest (tests/cases/block/swap_least.sed)
# must fail the cases with the least first and last.
corners_case() {   # slack1 slack2 slack3: prints "CORNER SLACK pass|fail"
  local i=0 v got
  for v in "$@"; do i=$((i + 1)); [ "$v" = - ] || echo "worst slack c$i: $v ns (longest path in -> out 1.000 ns)"; done > "$dmg/corners.txt"
  if got=$(block_corners_slack "$dmg/corners.txt" c1 c2 c3); then echo "$got pass"; else echo "$got fail"; fi
}
corner_cases=("1.500 3.000 2.000:c1 1.500 pass" "3.000 2.000 1.500:c3 1.500 pass"
  "1.000 -0.001 2.000:c2 -0.001 fail" "2.000 1.000 -0.001:c3 -0.001 fail" "1.000 -0.000 2.000:c2 -0.000 fail"
  "2.000 1.000 FAIL:c3 FAIL fail" "1.000 - 2.000:c2 none fail"
  "0.001 0.000 0.001:c2 0.000 pass" "0.001 0.001 0.000:c3 0.000 pass" "0.000 0.000 0.000:c1 0.000 pass")
for x in "${corner_cases[@]}"; do
  got=$(corners_case ${x%%:*})
  [ "$got" = "${x#*:}" ] && ok "slack over corners ${x%%:*}: $got" || miss "slack over corners ${x%%:*}: $got, want ${x#*:}"
done
sed -f "$root/tests/cases/block/swap_least.sed" "$root/block/lib.sh" > "$dmg/lib_swapped.sh"
caught=$(. "$dmg/lib_swapped.sh"; for x in "${corner_cases[@]:0:2}"; do [ "$(corners_case ${x%%:*})" = "${x#*:}" ] || echo x; done | wc -l)
[ "$caught" = 2 ] && ok "slack over corners: the greatest picked for the least (swap_least.sed) is caught, least first and last" \
  || miss "slack over corners: swap_least.sed caught in $caught of the 2 cases"

# LVS: netgen on the block's own extraction against the cell schematics with one device (the
# first of FL_SPICE with a w=) widened: doubled, and 1.2 % wider, netgen still ends "Circuits
# match uniquely." and lists property errors, which must be a mismatch; 0.8 % wider, inside the
# kit's 1 % tolerance (ihp-sg13g2_setup.tcl), it must match.
dev=$(awk '/^\.subckt/ {c = $2} c != "" && /^X/ && / w=[0-9.]+u/ {print c, $1; exit}' "$FL_SPICE")
read -r dcell dname <<< "$dev"
w0=$(awk -v c="$dcell" -v d="$dname" '/^\.subckt/ {on = ($2 == c)} on && $1 == d {for (i = 1; i <= NF; i++) if ($i ~ /^w=/) {sub(/^w=/, "", $i); sub(/u$/, "", $i); print $i; exit}}' "$FL_SPICE")
for case in "double 2.0 mismatch" "past_1pct 1.012 mismatch" "inside_1pct 1.008 match"; do
  read -r name k want <<< "$case"
  w=$(awk -v w="$w0" -v k="$k" 'BEGIN {printf "%.4g", w * k}')
  mkdir -p "$dmg/lvs_$name"; cp "$out/lvs/fl_block_layout.spice" "$dmg/lvs_$name/"
  awk -v c="$dcell" -v d="$dname" -v w="$w" '/^\.subckt/ {on = ($2 == c)} on && $1 == d {sub(/ w=[0-9.]+u/, " w=" w "u")} {print}' \
    "$FL_SPICE" > "$dmg/lvs_$name/cells.spice"
  v=$(FL_SPICE="$dmg/lvs_$name/cells.spice" block_lvs_netgen "$dmg/lvs_$name" "$out/fl_block_pg.v")
  [ "$v" = "$want" ] && ok "LVS $name ($dcell $dname w=${w}u for ${w0}u): $v" || miss "LVS $name ($dcell $dname w=${w}u for ${w0}u): $v, want $want"
done
# the verdict over the cells of the block's own report (block_lvs_report_verdict on copies of
# $out/lvs/lvs.rpt): one cell's "Netlists match uniquely." turned into netgen's "... with
# property errors." (the second cell, the last one: the top), the list of such cells that netgen
# appends at the end, or the final result of a failed top, fails among matching cells; the
# report as it is matches
rpt="$out/lvs/lvs.rpt"
n_cells=$(grep -c '^Netlists match uniquely\.$' "$rpt")
prop() { awk -v k="$1" '/^Netlists match uniquely\.$/ && ++n == k {print "Netlists match uniquely with property errors."; next} {print}' "$rpt"; }
prop 2 > "$dmg/lvs_prop_second.rpt"
prop "$n_cells" > "$dmg/lvs_prop_last.rpt"
{ cat "$rpt"; printf '\nThe following cells had property errors:\n fl_block\n'; } > "$dmg/lvs_prop_list.rpt"
sed 's/^Final result: .*/Final result: Top level cell failed pin matching./' "$rpt" > "$dmg/lvs_top_failed.rpt"
[ "${n_cells:-0}" -ge 3 ] || miss "the block's LVS report has $n_cells matching cells, too few for the cases"
for x in prop_second:mismatch prop_last:mismatch prop_list:mismatch top_failed:mismatch; do
  f="$dmg/lvs_${x%%:*}.rpt"
  cmp -s "$f" "$rpt" && { miss "LVS report ${x%%:*}: nothing changed"; continue; }
  v=$(block_lvs_report_verdict "$f")
  [ "$v" = "${x#*:}" ] && ok "LVS report with ${x%%:*} (of $n_cells cells): $v" || miss "LVS report with ${x%%:*}: $v, want ${x#*:}"
done
v=$(block_lvs_report_verdict "$rpt")
[ "$v" = match ] && ok "LVS report of the block ($n_cells cells): match" || miss "LVS report of the block: $v"

# tap gap: in the routed block, the second tap of a row moved to 19.99 um (passes) and 20.00 um
# (fails: the kit's latch-up distance) from the first
for gap in 19.99 20.00; do
  cat > "$dmg/tap_$gap.tcl" <<TCL
read_db $out/fl_block.odb
source $root/block/checks.tcl
read_plan $out/fl_block.plan
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
array set by_y {}
foreach i [[ord::get_db_block] getInsts] {
  if {[[\$i getMaster] getName] ne \$plan(tap)} continue
  lappend by_y([[\$i getBBox] yMin]) [list [[\$i getBBox] xMin] \$i]
}
# a tap whose next-but-one neighbour in its row lies between 1 and 2 gaps on (an inner row,
# one tap every BLOCK_TAP_PITCH): moved to one gap after its left neighbour, it makes the row's
# largest gap that one
set g [expr {round($gap * \$dbu)}]
set moved 0
foreach y [lsort -integer [array names by_y]] {
  set taps [lsort -integer -index 0 \$by_y(\$y)]
  for {set k 0} {\$k + 2 < [llength \$taps] && !\$moved} {incr k} {
    set x0 [lindex \$taps \$k 0]; set t1 [lindex \$taps [expr {\$k + 1}] 1]; set x2 [lindex \$taps [expr {\$k + 2}] 0]
    if {\$x2 - \$x0 > \$g && \$x2 - \$x0 < 2 * \$g} {
      \$t1 setPlacementStatus PLACED ;# tapcell locks its taps
      \$t1 setLocation [expr {\$x0 + \$g}] [lindex [\$t1 getLocation] 1]
      set moved 1
    }
  }
  if {\$moved} break
}
if {!\$moved} { puts "TAP NOMOVE: no tap to move"; exit 1 }
if {[catch {check_tap_gap \$plan(tap)} msg]} { puts "TAP FAIL: \$msg" } else { puts [format "TAP PASS: %.3f" \$msg] }
TCL
  openroad -no_init -exit "$dmg/tap_$gap.tcl" > "$dmg/tap_$gap.log" 2>&1
  r=$(grep -E '^TAP (PASS|FAIL)' "$dmg/tap_$gap.log")
  case "$gap:$r" in
    19.99:"TAP PASS: 19.990") ok "tap gap 19.99 um passes" ;;
    20.00:"TAP FAIL: "*) ok "tap gap 20.00 um fails (${r#TAP FAIL: })" ;;
    *) miss "tap gap $gap um: '${r:-no result, see $dmg/tap_$gap.log}'" ;;
  esac
done
# the judging procs of block/checks.tcl fed values (tests/cases/block/judges.tcl, the results in
# judges.want): the largest tap gap over the rows, and a stage's worst delay over its edges and
# loads (block/sta.tcl), first and last; one row at 20.00 um (a stage 1 ps over its budget)
# among ones under it, in the middle and last, fails; 19.99 um (at the budget) passes; no delay,
# a delay or a budget that is no number fails. The same cases on checks.tcl with the largest
# turned into the least (swap_largest.sed) must fail.
tclsh "$root/tests/cases/block/judges.tcl" "$root/block/checks.tcl" > "$dmg/judges.out" 2>&1
while IFS= read -r want; do
  got=$(grep -F "${want%%: *}: " "$dmg/judges.out")
  [ "$got" = "$want" ] && ok "$want" || miss "${want%%: *}: '$got', want '${want#*: }'"
done < "$root/tests/cases/block/judges.want"
sed -f "$root/tests/cases/block/swap_largest.sed" "$root/block/checks.tcl" > "$dmg/checks_swapped.tcl"
tclsh "$root/tests/cases/block/judges.tcl" "$dmg/checks_swapped.tcl" > "$dmg/judges_swapped.out" 2>&1
for c in "tap largest first" "tap largest last" "stage worst first" "stage worst last"; do
  grep -qxF "$(grep -F "$c: " "$root/tests/cases/block/judges.want")" "$dmg/judges_swapped.out" \
    && miss "swap_largest.sed not caught: $c" || ok "swap_largest.sed caught: $c ($(grep -F "$c: " "$dmg/judges_swapped.out"))"
done

# long nets: the first long net's routed length in a copy of pnr.log set to 499.9 um (fails)
# and to 500.0 um (passes)
net0=$(awk '$1 == "stage" && $2 == 0 {print $8}' "$plan")
for len in 499.9 500.0; do
  sed "s/\(GRT-0240\] Net $net0 detailed route wire length:\) [0-9.]*um/\1 ${len}um/" "$out/pnr.log" > "$dmg/pnr_$len.log"
  got=$(block_long_nets "$dmg/pnr_$len.log" | awk -v n="$net0" '$1 == n {print $2}')
  if block_net_long_enough "$got"; then r=pass; else r=fail; fi
  [ "$got" = "$(awk -v l="$len" 'BEGIN {print l + 0}')" ] && [ "$r" = "$([ "$len" = 500.0 ] && echo pass || echo fail)" ] \
    && ok "long net $net0 of $len um: $r" || miss "long net $net0 of $len um read as '$got': $r"
done
# the shortest over every stage's net (block_shortest_net on the lengths of a copy of pnr.log
# with some set; "-": the net's length line removed): the shortest picked, first or last; one
# net of 499.9 um among longer ones, or without a length, in the middle or last, fails; 500.0
# passes. With the least turned into the greatest (swap_least.sed) the first two must fail.
net_first=$(awk '$1 == "stage" && $2 == 0 {print $8}' "$plan")
net_mid=$(awk -v k=$((n_stages / 2)) '$1 == "stage" && $2 == k {print $8}' "$plan")
net_last=$(awk -v k=$((n_stages - 1)) '$1 == "stage" && $2 == k {print $8}' "$plan")
nets_case() {   # NET=LENGTH...: prints "NET LENGTH pass|fail" of the shortest
  local a e=() got
  for a in "$@"; do
    if [ "${a#*=}" = - ]; then e+=(-e "/GRT-0240\] Net ${a%%=*} detailed route wire length:/d")
    else e+=(-e "s/\(GRT-0240\] Net ${a%%=*} detailed route wire length:\) [0-9.]*um/\1 ${a#*=}um/"); fi
  done
  sed "${e[@]}" "$out/pnr.log" > "$dmg/pnr_nets.log"
  block_long_nets "$dmg/pnr_nets.log" > "$dmg/long_nets_case.txt"
  if got=$(block_shortest_net "$dmg/long_nets_case.txt" $nets); then echo "$got pass"; else echo "$got fail"; fi
}
net_cases=("$net_first=500.5:$net_first 500.5 pass" "$net_last=500.5:$net_last 500.5 pass"
  "$net_mid=499.9:$net_mid 499.9 fail" "$net_last=499.9:$net_last 499.9 fail" "$net_mid=-:$net_mid none fail"
  "$net_mid=500.0:$net_mid 500 pass" "$net_last=500.0:$net_last 500 pass")
for x in "${net_cases[@]}"; do
  got=$(nets_case ${x%%:*})
  [ "$got" = "${x#*:}" ] && ok "long nets with ${x%%:*}: $got" || miss "long nets with ${x%%:*}: $got, want ${x#*:}"
done
caught=$(. "$dmg/lib_swapped.sh"; for x in "${net_cases[@]:0:2}"; do [ "$(nets_case ${x%%:*})" = "${x#*:}" ] || echo x; done | wc -l)
[ "$caught" = 2 ] && ok "long nets: the greatest picked for the least (swap_least.sed) is caught, least first and last" \
  || miss "long nets: swap_least.sed caught in $caught of the 2 cases"

# placement: every component placed, every cell of the table among them. One driver
# UNPLACED fails; a filler cell down to its last instance passes, with none left fails.
def="$out/fl_block.def"
inst0=$(awk '$1 == "stage" && $2 == 0 {print $3}' "$plan")
sed "s/^\( *- $inst0 [^ ]* .*\)+ \(PLACED\|FIXED\) /\1+ UNPLACED /" "$def" > "$dmg/unplaced.def"
block_cells_placed "$dmg/unplaced.def" $(awk '!/^#/ && NF {print $1}' "$root/cells/CELLS") > "$dmg/unplaced.txt" \
  && miss "an UNPLACED $inst0 passed" || ok "an UNPLACED driver fails ($(head -n 1 "$dmg/unplaced.txt"))"
fill=$(awk '!/^#/ && $2 == "filler" {print $1; exit}' "$root/cells/CELLS")
awk -v f="$fill" '$1 == "-" && $3 == f && seen++ {next} {print}' "$def" > "$dmg/one_filler.def"
awk -v f="$fill" '$1 == "-" && $3 == f {next} {print}' "$def" > "$dmg/no_filler.def"
cells_all=$(awk '!/^#/ && NF {print $1}' "$root/cells/CELLS")
[ "$(grep -c " $fill " "$dmg/one_filler.def")" = 1 ] && block_cells_placed "$dmg/one_filler.def" $cells_all > /dev/null \
  && ok "one $fill left: placed" || miss "one $fill left: not counted as placed"
block_cells_placed "$dmg/no_filler.def" $cells_all > "$dmg/no_filler.txt" && miss "no $fill left passed" \
  || ok "no $fill left fails ($(head -n 1 "$dmg/no_filler.txt"))"
block_cells_placed "$def" $cells_all > /dev/null && ok "the routed DEF: every cell placed" || miss "the routed DEF fails the placement check"
# one driver UNPLACED among the placed ones, in the middle and last of the chain: that one
# alone is reported unplaced (its cell missing too when it is the cell's only instance)
for inst in $mid_inst $last_inst; do
  sed "s/^\( *- $inst [^ ]* .*\)+ \(PLACED\|FIXED\) /\1+ UNPLACED /" "$def" > "$dmg/unplaced_$inst.def"
  want="unplaced $inst $(awk -v i="$inst" '$1 == "stage" && $3 == i {print $4}' "$plan")"
  block_cells_placed "$dmg/unplaced_$inst.def" $cells_all > "$dmg/unplaced_$inst.txt" && miss "an UNPLACED $inst passed" || {
    [ "$(grep '^unplaced ' "$dmg/unplaced_$inst.txt")" = "$want" ] && ok "one UNPLACED driver of $n_stages fails: $want" \
      || miss "UNPLACED $inst: '$(tr '\n' ';' < "$dmg/unplaced_$inst.txt")', want '$want'"; }
done

# --- 5. the platform's grid kept off the bootstrapped drivers (openroad/fl_pdn_keepout.tcl) -----
# The block builds its grid with the platform's own script at floorplan, and the library's fix
# rebuilds it around every cell with shapes above the rails once they are placed; its west-end
# drivers sit under the grid's first TopMetal1 stripe. Copies of block/pnr.tcl, each placed,
# routed, merged and LVS'd in a run folder of its own: without the fix (tests/cases/block/
# no_grid_keepout.sed, a deliberate test bug) LVS must fail, naming the shorted nets of every
# bootstrapped driver at the west end and of no other; with the drivers moved off the stripe
# (off_stripe.sed, a variant) it must match with and without the fix.
expect '^power grid: the platform.s grid script, kept off [1-9][0-9]* cells' "the platform's grid kept off the cells above the rails" "power grid"
. "$root/tests/cases/lib/patched_copy.sh"
gds_all=(); for c in $cells_all; do gds_all+=("$FL_GDS_DIR/$c.gds"); done
# the bootstrapped drivers at the west end: every stage there whose cell has OBS above Metal1
west_boot=$(awk '$1 == "stage" && $5 == "west" {print $4}' "$plan" | sort -u | while read -r c; do
  awk -v c="$c" '$1 == "MACRO" {on = ($2 == c)} on && $1 == "LAYER" && $2 ~ /^(Metal[2-5]|TopMetal1|Via[1-4]|TopVia1)$/ {f = 1} END {exit !f}' "$FL_LEF" && echo "$c"; done | xargs)
[ -n "$west_boot" ] && ok "bootstrapped drivers at the west end, under the first stripe: $west_boot" || miss "no bootstrapped driver at the west end"
grid_case() {   # NAME: place, route, merge and LVS the block with a copy of pnr.tcl patched by NAME's seds
  local name=$1 d="$dmg/grid_$1" seds="" f pnr
  case $name in nofix) seds="no_grid_keepout" ;; off_fix) seds="off_stripe" ;; off_nofix) seds="no_grid_keepout off_stripe" ;; esac
  for f in $seds; do cat "$root/tests/cases/block/$f.sed"; done > "$dmg/grid_$name.sed"
  pnr=$(patched_copy block/pnr.tcl "$dmg/grid_$name.sed" "$dmg/grid_${name}_farm") || { miss "grid $name: the patch changes nothing"; return; }
  rm -rf "$d"; mkdir -p "$d"
  bash "$root/block/make_block.sh" "$root/cells/CELLS" "$d" > "$d/make_block.log" 2>&1 || { miss "grid $name: make_block.sh"; return; }
  BLOCK_OUT="$d" BLOCK_LIB="$first_lib" openroad -no_init -exit "$pnr" > "$d/pnr.log" 2>&1 < /dev/null || { miss "grid $name: openroad, see $d/pnr.log"; return; }
  "$PYTHON_EXE" "$root/block/merge_gds.py" "$d/fl_block.def" "$d/fl_block.gds" "$BLOCK_LAYER_MAP" "$BLOCK_TECH_LEF" "$FL_LEF" "${gds_all[@]}" \
    > "$d/merge.log" 2>&1 || { miss "grid $name: merge, see $d/merge.log"; return; }
  block_lvs_verdict "$d/fl_block.gds" "$d/fl_block_pg.v" "$d/lvs" > "$d/lvs.verdict" || { miss "grid $name: LVS did not run, see $d/lvs"; return; }
  block_lvs_shorts "$d/lvs/fl_block_layout.spice" > "$d/shorts.txt" || { miss "grid $name: the extracted netlist could not be read"; return; }
  echo "grid $name: LVS $(cat "$d/lvs.verdict"), $(grep -c '^short ' "$d/shorts.txt") shorted nets: $(awk '{printf "%s%s %s to %s", (n++ ? ", " : ""), $3, $4, $5}' "$d/shorts.txt")"
}
par_each grid_case nofix off_fix off_nofix
v() { cat "$dmg/grid_$1/lvs.verdict" 2>/dev/null; }
named=$(awk '{print $3}' "$dmg/grid_nofix/shorts.txt" 2>/dev/null | sort -u | xargs)
if [ "$(v nofix)" = mismatch ] && [ "$named" = "$(tr ' ' '\n' <<< "$west_boot" | sort -u | xargs)" ]; then
  ok "without the keep-out, a driver under a stripe: LVS mismatch naming $(awk '{printf "%s%s %s to %s", (n++ ? ", " : ""), $3, $4, $5}' "$dmg/grid_nofix/shorts.txt")"
else miss "without the keep-out: LVS '$(v nofix)', shorted cells '$named', want mismatch naming exactly '$west_boot'"; fi
for c in off_fix off_nofix; do
  [ "$(v $c)" = match ] && [ ! -s "$dmg/grid_$c/shorts.txt" ] && ok "drivers off the stripe ($c): LVS match, no short" \
    || miss "drivers off the stripe ($c): LVS '$(v $c)', shorts: $(tr '\n' ';' < "$dmg/grid_$c/shorts.txt" 2>/dev/null)"
done
# the shorts' namer (block/lib.sh) on the block as made: a match names nothing
block_lvs_shorts "$out/lvs/fl_block_layout.spice" > "$dmg/shorts_made.txt" && [ ! -s "$dmg/shorts_made.txt" ] \
  && ok "the block as made: no shorted net" || miss "the block as made: shorts $(tr '\n' ';' < "$dmg/shorts_made.txt")"

finish
