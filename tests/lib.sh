# Common start of the tests: the repository root, the kit (stops with "nokit" without one),
# make in the root, and a count of misses that the test ends on with `finish`.
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
. "$root/config/kit.sh"
# make runs as many jobs as there are cores: every run has its own folder, so jobs never share one.
mk() { make -s -C "$root" -j"$(nproc)" ${MAKE_ARGS:-} "$@"; }
misses=0
miss() { echo "MISS: $*"; misses=$((misses+1)); }
finish() { echo "$(basename "$0" .sh): $misses misses"; [ "$misses" -eq 0 ]; }
# The boxes a cell's layout generator named for the tests (fl::mark, build/layout/<cell>.marks,
# made with the cell): `mark CELL NAME` prints "LAYER X1 Y1 X2 Y2" and fails when the cell has
# no such mark; `marks_named CELL PREFIX` prints "NAME LAYER X1 Y1 X2 Y2" of every mark whose
# name starts with PREFIX.
mark() { awk -v n="$2" '$1 == n {print $2, $3, $4, $5, $6; f = 1; exit} END {exit !f}' "$root/build/layout/$1.marks" 2>/dev/null; }
marks_named() { awk -v p="$2" 'index($1, p) == 1' "$root/build/layout/$1.marks" 2>/dev/null; }
# listed_miss CASE [GAPS]: CASE is the first cell of a row of GAPS.md's "## Listed misses" table,
# a case that fails today and stays in, said, without failing CI.
listed_miss() {
  awk -v n="$1" '$0 == "## Listed misses" {on = 1; next} on && /^## / {exit}
    on && /^\|/ {split($0, c, "|"); gsub(/^[ \t]+|[ \t]+$/, "", c[2]); if (c[2] == n) f = 1}
    END {exit !f}' "${2:-$root/GAPS.md}" 2>/dev/null
}
# par_each FUNC ITEM...: `FUNC ITEM` for every item, as many at once as there are cores (each
# item's work must use run folders of its own). Each item's output is printed whole, in item
# order, once all have ended, and its misses are added to this test's; an item that ends without
# saying its count (it crashed, or exited) is a miss of its own.
par_each() {
  local f="$1" d i=0 j item m
  shift
  d="$(mktemp -d)"
  for item in "$@"; do
    i=$((i + 1))
    while [ "$(jobs -rp | wc -l)" -ge "$(nproc)" ]; do wait -n; done
    ( misses=0; "$f" "$item"; echo "$misses" > "$d/$i.misses" ) > "$d/$i.out" 2>&1 < /dev/null &
  done
  wait
  for j in $(seq 1 "$i"); do
    cat "$d/$j.out"
    m="$(cat "$d/$j.misses" 2>/dev/null)"
    if [[ "$m" =~ ^[0-9]+$ ]]; then misses=$((misses + m))
    else item="${*:j:1}"; miss "$f $item ended without its count of misses"; fi
  done
  rm -rf "$d"
}
