#!/usr/bin/env bash
# Check a built cell's marks (build/layout/<cell>.marks, written by fl::mark) against the checks
# they are meant for:
#   inner_cut  LAYER box erased from the cell (tests/cases/lvs/cut_box.tcl, as tests/test_lvs.sh
#              does): LVS against the cell's schematic must then fail;
#   m1_gap     Metal1 box added: the gap it leaves to Metal1 of another net is 0.175 um, and the
#              kit's DRC (the cell's single array) reports M1.b there;
#   m1_gap_ok  Metal1 box added: the gap is 0.180 um, and the DRC reports nothing there.
# Both Metal1 boxes go into one damaged copy (tests/cases/drc/m1_edge_cuts.py measures the gaps,
# tests/cases/drc/rule_items.py judges the report).
#   check_marks.sh CELL [BUILD]        exits 1 on any miss
set -u
here="$(cd "$(dirname "$0")" && pwd)"; root="$(cd "$here/.." && pwd)"
. "$root/config/kit.sh"
cell="$1"; build="${2:-$root/build}"
marks="$build/layout/$cell.marks"
[ -s "$marks" ] || { echo "check_marks: no marks for $cell in $marks" >&2; exit 1; }
work="$build/studies/marks/$cell"; rm -rf "$work"; mkdir -p "$work"
bad=0
# 1. inner cut
read -r _ layer x1 y1 x2 y2 < <(awk '$1=="inner_cut"' "$marks")
if [ -n "${layer:-}" ]; then
  mkdir -p "$work/mag_cut"
  (cd "$work/mag_cut" && CELL="$cell" MAG_DIR="$build/mag" LAYER="$layer" BOX="$x1 $y1 $x2 $y2" OUT_MAG_DIR="$work/mag_cut" \
    magic -dnull -noconsole -rcfile "$MAGICRC" "$root/tests/cases/lvs/cut_box.tcl" > "$work/cut.log" 2>&1 < /dev/null)
  if bash "$root/signoff/lvs/run_lvs.sh" "$cell" "$work/mag_cut" "$root/cells/$cell/$cell.spice" "$work/lvs_cut" > "$work/lvs_cut.log" 2>&1; then
    echo "MISS $cell inner_cut: LVS still matches"; bad=1
  else
    echo "ok   $cell inner_cut ($layer $x1 $y1 $x2 $y2): LVS fails ($(head -n 1 "$work/lvs_cut/reasons"))"
  fi
else
  echo "MISS $cell: no inner_cut mark"; bad=1
fi
# 2. Metal1 gaps
awk -v c="$cell" '$1=="m1_gap" {print c, "fail", "0.175", $3, $4, $5, $6} $1=="m1_gap_ok" {print c, "pass", "0.180", $3, $4, $5, $6}' "$marks" > "$work/edges.txt"
[ "$(wc -l < "$work/edges.txt")" = 2 ] || { echo "MISS $cell: m1_gap / m1_gap_ok marks missing"; exit 1; }
mkdir -p "$work/gds"
cp "$build/gds/"*.gds "$work/gds/"
if ! "$PYTHON_EXE" "$root/tests/cases/drc/m1_edge_cuts.py" "$build/gds/$cell.gds" "$work/gds/$cell.gds" "$cell" "$work/edges.txt" > "$work/gaps.txt"; then
  echo "MISS $cell: a gap is not as marked:"; sed 's/^/  /' "$work/gaps.txt"; exit 1
fi
sed 's/^/  /' "$work/gaps.txt"
"$PYTHON_EXE" "$root/signoff/drc/make_arrays.py" "$work/gds" "$work" "$KIT_STD_GDS" fl_tap single "$cell" > /dev/null
bash "$root/signoff/drc/run_drc.sh" "$work/single_$cell.gds" "single_$cell" "$work/drc" > "$work/drc.log" 2>&1
if "$PYTHON_EXE" "$root/tests/cases/drc/rule_items.py" "$work/drc/"*_full.lyrdb M1.b "$cell" "$work/edges.txt" > "$work/judge.txt"; then
  echo "ok   $cell m1_gap / m1_gap_ok: M1.b at the 0.175 gap only ($(cat "$work/drc/count" 2>/dev/null || grep -c '<item>' "$work/drc/"*_full.lyrdb) items in all)"
else
  echo "MISS $cell M1.b:"; sed 's/^/  /' "$work/judge.txt"; bad=1
fi
exit $bad
