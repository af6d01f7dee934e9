#!/usr/bin/env bash
# The kit's KLayout LVS (run_lvs.py) of one cell's GDS against the library's CDL.
#   run_cdl_lvs.sh CELL GDS CDL OUT_DIR
# Writes OUT_DIR/verdict (one word: match | mismatch | unjudged | error), OUT_DIR/reasons, and
# exits 1 unless match. run_lvs.py exits 0 on a mismatch, so the verdict is read twice, from the
# kit's log ("Congratulations! Netlists match." / "ERROR : Netlists don't match") and from its
# report (.lvsdb, lvsdb_verdict.py); both must say match. unjudged: the cell has no device in
# the CDL, the report holds no circuit of it and the log says "don't match" (what the kit's LVS
# does with any cell without devices, its own fillers too). error: an input missing, the cell's
# .SUBCKT not whole in the CDL, or no verdict in the log or the report: a run that could not
# judge never reads as a match, nor as a caught damage.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
export PDK=ihp-sg13g2
. "$here/../../config/kit.sh"
cell="$1"; gds="$(readlink -f "$2")"; cdl="$(readlink -f "$3")"; out="$4"
mkdir -p "$out"; out="$(cd "$out" && pwd)"
rm -rf "$out/run" "$out/verdict" "$out/lvsdb.txt"; : > "$out/reasons"
say() { echo "CDL LVS $cell: $*" | tee -a "$out/reasons"; }
verdict() { echo "$1" > "$out/verdict"; [ "$1" = match ] && { echo "CDL LVS $cell: match"; exit 0; }; exit 1; }

[ -s "$gds" ] || { say "no layout $gds"; verdict error; }
[ -s "$cdl" ] || { say "no CDL $cdl"; verdict error; }
# The cell's .SUBCKT must be whole: a CDL cut short must not lend the kit a smaller cell.
awk -v c="$cell" 'toupper($1) == ".SUBCKT" && $2 == c {on = 1; n++; next}
  on && toupper($1) == ".SUBCKT" {exit 1}
  on && toupper($1) ~ /^\.ENDS/ {on = 0; e++}
  END {exit !(n == 1 && e == 1)}' "$cdl" || { say "no whole .SUBCKT $cell ... .ENDS in $cdl"; verdict error; }
[ -x "$PYTHON_EXE" ] || { say "KLayout's Python $PYTHON_EXE not found"; verdict error; }

(cd "$out" && "$PYTHON_EXE" "$KIT_LVS" --layout="$gds" --netlist="$cdl" \
  --topcell="$cell" --run_dir="$out/run" > "$out/run_lvs.log" 2>&1 < /dev/null) \
  || say "run_lvs.py exited $? (see $out/run_lvs.log)"

log="$out/run/$(basename "$gds" .gds).log"; db="$out/run/$(basename "$gds" .gds).lvsdb"
m=$(grep -c "INFO : Congratulations! Netlists match\." "$log" 2>/dev/null); m=${m:-0}
x=$(grep -c "ERROR : Netlists don't match" "$log" 2>/dev/null); x=${x:-0}
"$PYTHON_EXE" "$here/lvsdb_verdict.py" "$db" "$cell" > "$out/lvsdb.txt" 2>&1
r=$(head -n 1 "$out/lvsdb.txt")
tail -n +2 "$out/lvsdb.txt" | grep -v '^unpaired layout pin' | sed "s/^/report: /" | while read -r l; do say "$l"; done
if [ "$m$x" = 10 ] && [ "$r" = match ]; then verdict match; fi
devs=$(awk -v c="$cell" 'toupper($1) == ".SUBCKT" && $2 == c {on = 1; next} on && toupper($1) ~ /^\.ENDS/ {exit}
  on && /^[MmCc]/ {n++} END {print n + 0}' "$cdl")
if [ "$devs" = 0 ] && [ "$m$x" = 01 ] && [ "$r" = error ] && grep -qx "no circuit $cell in .*" "$out/lvsdb.txt"; then
  say "unjudged: no device in the CDL, no circuit of it in the kit's report, the kit's log says don't match"; verdict unjudged; fi
if [ "$m$x" = 01 ] && [ "$r" = mismatch ]; then say "mismatch (log and report)"; verdict mismatch; fi
if [ "$m$x" = 01 ] || [ "$r" = mismatch ]; then
  say "log ($m match, $x mismatch lines) and report ($r) disagree"; verdict mismatch; fi
say "no verdict: log $m match / $x mismatch lines, report '$r' (see $out/run_lvs.log)"; verdict error
