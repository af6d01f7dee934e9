#!/usr/bin/env bash
# Build one cell from its Magic Tcl source into build/mag and build/gds.
set -eu
. "$(dirname "$0")/../config/kit.sh"
cell="$1"; build="${2:-$FLBOOST_ROOT/build}"
mkdir -p "$build/layout"
# an earlier result must not pass for this run
rm -f "$build/gds/$cell.gds" "$build/mag/$cell.mag" "$build/layout/$cell.marks"
cd "$build/layout"
FL_CELL="$cell" FL_BUILD="$build" magic -dnull -noconsole -rcfile "$MAGICRC" \
    "$FLBOOST_ROOT/layout/build_cell.tcl" > "$build/layout/$cell.out" 2>&1 </dev/null \
  || { cat "$build/layout/$cell.out"; echo "build $cell: magic exited with an error" >&2; exit 1; }
grep -q "^MAGIC_DRC $cell" "$build/layout/$cell.out" || { cat "$build/layout/$cell.out"; exit 1; }
test -s "$build/gds/$cell.gds" && test -f "$build/layout/$cell.marks"
