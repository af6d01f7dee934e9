#!/usr/bin/env bash
# OpenSTA reads each committed Liberty file (views/lib) with no Warning and no Error, and finds
# every cell of cells/CELLS in it. Self-check first: a damaged copy must make OpenSTA complain,
# so that a silent reader cannot pass this test. A copy with the middle cell renamed must miss
# that cell alone.
set -u
root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/config/kit.sh"
out="$root/build/tests/lib_sta"; rm -rf "$out"; mkdir -p "$out"
fail=0
libs=()
for name in $(bash "$root/config/corners.sh" libnames); do libs+=("$root/views/lib/$name"); done
typ_name="$(basename "${libs[0]}")"
read_libs() {  # $1 log, rest: files; returns 1 on any Warning/Error or sta failure
  local log="$1"; shift
  LIBS="$*" sta -no_init -no_splash -exit "$root/char/sta_read.tcl" > "$log" 2>&1 || return 1
  grep -q 'sta_read: done' "$log" || return 1
  ! grep -qiE 'warning|error' "$log"
}
# not_found LOG: the cells of cells/CELLS that sta_read.tcl did not list
not_found() {
  for cell in $(awk '!/^#/ && NF {print $1}' "$root/cells/CELLS"); do grep -q "^  $cell\b" "$1" || echo "$cell"; done
}
# Self-check: an unknown table template in a copy must be reported.
sed 's/cell_rise (delay_template)/cell_rise (no_such_template)/' "${libs[0]}" > "$out/$typ_name"
if read_libs "$out/damaged.log" "$out/$typ_name"; then
  echo "FAIL: OpenSTA read a damaged Liberty copy without a Warning/Error"; fail=1
fi
for lib in "${libs[@]}"; do
  [ -f "$lib" ] || { echo "FAIL: missing $lib"; fail=1; continue; }
  log="$out/$(basename "$lib" .lib).log"
  if read_libs "$log" "$lib"; then echo "ok: OpenSTA reads $(basename "$lib") cleanly"
  else echo "FAIL: OpenSTA on $lib:"; grep -iE 'warning|error' "$log" | head; fail=1; fi
  for cell in $(not_found "$log"); do echo "FAIL: $cell not in $(basename "$lib")"; fail=1; done
done
# One cell among the 15, the middle one, renamed in a copy: it alone is not found.
mid=$(awk '!/^#/ && NF {c[++n]=$1} END {print c[int((n+1)/2)]}' "$root/cells/CELLS")
mkdir -p "$out/renamed"   # the file keeps its name: sta_read.tcl names the library after it
sed "s/^  cell ($mid) {/  cell (${mid}_renamed) {/" "${libs[0]}" > "$out/renamed/$typ_name"
read_libs "$out/renamed.log" "$out/renamed/$typ_name"
got=$(not_found "$out/renamed.log" | xargs)
if [ "$got" = "$mid" ]; then echo "ok: a copy with $mid renamed: $mid alone not found"
else echo "FAIL: a copy with $mid renamed: not found '$got', want '$mid'"; fail=1; fi
exit $fail
