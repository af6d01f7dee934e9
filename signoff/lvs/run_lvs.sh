#!/usr/bin/env bash
# LVS of one cell: Magic extraction (extract_lvs.tcl) + netgen with the kit's setup.
#   run_lvs.sh CELL MAG_DIR SCHEMATIC OUT_DIR
# Writes OUT_DIR/verdict (one word: match | mismatch | error) and exits 1 unless match: error when
# an input is missing or Magic or netgen fails (a damaged copy must give mismatch, not error).
# netgen exits 0 on a mismatch, so the verdict is read from its report; netgen also
# matches pins by name only, so the pin order of the two .subckt lines is compared here.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../../config/kit.sh"
cell="$1"; mag_dir="$(cd "$2" && pwd)"; sch="$(readlink -f "$3")"; out="$4"
mkdir -p "$out"; out="$(cd "$out" && pwd)"
rm -f "$out/verdict" "$out/$cell.lvs.spice" "$out/netgen.out"
fail() { echo "LVS $cell: $*" | tee -a "$out/reasons"; }
: > "$out/reasons"

[ -f "$mag_dir/$cell.mag" ] || { fail "no layout $mag_dir/$cell.mag"; echo error > "$out/verdict"; exit 1; }
[ -s "$sch" ] || { fail "no schematic $sch"; echo error > "$out/verdict"; exit 1; }

tools=1
(cd "$out" && CELL="$cell" MAG_DIR="$mag_dir" OUT_DIR="$out" \
  magic -dnull -noconsole -rcfile "$MAGICRC" "$here/extract_lvs.tcl" > magic.log 2>&1 < /dev/null) \
  || { fail "magic exited $? (see $out/magic.log)"; tools=0; }
(cd "$out" && netgen -batch lvs "$out/$cell.lvs.spice $cell" "$sch $cell" \
  "$NETGEN_SETUP" "$out/netgen.out" > netgen.log 2>&1 < /dev/null) \
  || { fail "netgen exited $? (see $out/netgen.log)"; tools=0; }
[ $tools = 1 ] || { echo error > "$out/verdict"; exit 1; }

. "$here/../../sim/subckt.sh"   # subckt_pins

# Device lines inside the cell's .subckt.
devices() { awk -v c="$2" 'tolower($1)==".subckt" && $2==c {on=1; next} on && tolower($1) ~ /^\.ends/ {exit}
                           on && /^[xXmMrRcCdDqQ]/ {n++} END {print n+0}' "$1"; }

ok=1
[ -s "$out/$cell.lvs.spice" ] || { fail "no extracted netlist (see $out/magic.log)"; ok=0; }
[ -s "$out/netgen.out" ] || { fail "netgen wrote no report (see $out/netgen.log)"; ok=0; }
if [ "$(devices "$sch" "$cell")" = 0 ] && [ "$(devices "$out/$cell.lvs.spice" "$cell")" = 0 ]; then
  # Tap and filler cells: netgen does not compare circuits without devices ("Not checked"), but
  # it still compares their pins: its pin table must pair every pin and say the lists are
  # equivalent. A well or substrate region cut from its supply has no device to show it in the
  # netlist, so every node of the extraction (.ext: node and substrate records) must be a port.
  grep -q "^Final result: Verify: .* has no elements and/or nodes\.  Not checked\." "$out/netgen.out" 2>/dev/null \
    || { fail "netgen: no verdict on a cell without devices"; ok=0; }
  grep -q "^Cell pin lists are equivalent\." "$out/netgen.out" 2>/dev/null || { fail "netgen: pin lists differ"; ok=0; }
  ports="$(awk '$1 == "port" {gsub(/"/, "", $2); print $2}' "$out/$cell.ext" 2>/dev/null | sort -u)"
  [ -n "$ports" ] || { fail "no ports in the extraction ($out/$cell.ext)"; ok=0; }
  for n in $(awk '$1 == "node" || $1 == "substrate" {gsub(/"/, "", $2); print $2}' "$out/$cell.ext" 2>/dev/null); do
    grep -qxF -- "$n" <<< "$ports" || { fail "extraction: node $n is no port (a well or tap cut from its supply)"; ok=0; }
  done
else
  grep -q "^Final result: Circuits match uniquely\." "$out/netgen.out" 2>/dev/null || { fail "netgen: circuits do not match"; ok=0; }
fi
grep -qi "property errors" "$out/netgen.out" 2>/dev/null && { fail "netgen: property errors (w/l)"; ok=0; }
grep -qiE "pin matching|pins? (mismatch|failed)|altered to match|\(no matching pin\)" "$out/netgen.out" 2>/dev/null && { fail "netgen: pin mismatch"; ok=0; }
lp="$(subckt_pins "$out/$cell.lvs.spice" "$cell")"; sp="$(subckt_pins "$sch" "$cell")"
[ -n "$sp" ] && [ "$lp" = "$sp" ] || { fail "pin order: layout [$lp] schematic [$sp]"; ok=0; }

if [ $ok = 1 ]; then echo match > "$out/verdict"; echo "LVS $cell: match"; exit 0; fi
echo mismatch > "$out/verdict"; exit 1
