#!/usr/bin/env bash
# Near-copy check against the kit (signoff/xor/xor_kit.py): our cells stay under its similarity
# limit (each cell's similarity and nearest kit cell are printed), and near copies of a kit cell
# reach it: renamed, traced into the lower row at a site offset and off the site grid, mirrored
# into the upper row, rotated, mirrored, every shape moved 10 nm, one gate moved 10 nm.
# The limit's edge: the kit cell with Metal1 added to a similarity of limit + 0.01 must fail,
# to limit - 0.01 must pass. The GDS files are made here from the kit at test time
# (tests/cases/xor/make_traced.py) and never committed.
# The greatest similarity on small inputs (tests/cases/xor/make_greatest.py): one kit cell at
# 0.960 among cells under 0.95, listed first and last in the kit, matched by our cell's only
# window, its first or its last, is a copy at 0.960 to that cell; at 0.940 instead, unique at
# 0.940. A copy of the check with a deliberate test bug (tests/cases/xor/*.sed) must get one
# wrong.
# MAKE_ARGS (optional) points make at other cells, e.g. a stand-in while layouts are drawn.
set -u
. "$(dirname "$0")/lib.sh"

# 1. Our cells.
mk xor || miss "make xor failed: a cell is a near copy of a kit cell, or the check did not run"
build="$(mk print-BUILD)"
for c in $(mk print-CELLS); do
  f="$build/xor/$c.txt"
  s=$(awk '$1=="similarity" {print $2}' "$f" 2>/dev/null)
  [ -n "$s" ] || { miss "$c: no similarity in $f"; continue; }
  echo "ours: $c similarity $s ($(awk '$1=="nearest" {print $2, $3, $4}' "$f"); limit $(awk '$1=="limit" {print $2}' "$f"))"
done

# 2. Near copies of a kit cell, and the limit's edge.
work="$build/tests/xor"; rm -rf "$work"; mkdir -p "$work"
"$PYTHON_EXE" "$root/tests/cases/xor/make_traced.py" "$KIT_STD_GDS" sg13g2_buf_4 "$work" || { echo "MISS: no test GDS"; exit 1; }
# sim_of CASE: the similarity the check reported; in_band X LO HI: LO <= X < HI
sim_of() { awk '$1=="similarity" {print $2}' "$work/out/fl_$1.txt" 2>/dev/null; }
in_band() { awk -v x="$1" -v lo="$2" -v hi="$3" 'BEGIN {exit !(x != "" && x >= lo && x < hi)}'; }
copies="renamed lower_row upper_row offgrid rotated mirrored shifted nudged past"
# one run for all near copies (it must exit 1), then each one's own verdict
if bash "$root/signoff/xor/run_xor.sh" "$work/out" $(for c in $copies; do echo "$work/fl_$c.gds"; done) > "$work/copies.log" 2>&1; then
  miss "the check exited 0 on near copies of a kit cell"
fi
for case in $copies; do
  if ! grep -q '^verdict copy' "$work/out/fl_$case.txt" 2>/dev/null; then
    miss "near copy '$case' passed ($(sim_of "$case"))"
  else
    echo "caught: $case (similarity $(sim_of "$case"), $(grep -m1 '^nearest' "$work/out/fl_$case.txt"))"
  fi
done
limit=$(awk '$1=="limit" {print $2}' "$work/out/fl_past.txt" 2>/dev/null)
in_band "$(sim_of past)" "$limit" "$(awk -v l="$limit" 'BEGIN {print l + 0.02}')" \
  || miss "edge case 'past' is at $(sim_of past), not just past the limit $limit"
if bash "$root/signoff/xor/run_xor.sh" "$work/out" "$work/fl_inside.gds" > "$work/inside.log" 2>&1; then
  in_band "$(sim_of inside)" "$(awk -v l="$limit" 'BEGIN {print l - 0.02}')" "$limit" \
    && echo "passes: inside (similarity $(sim_of inside), limit $limit)" \
    || miss "edge case 'inside' is at $(sim_of inside), not just inside the limit $limit"
else
  miss "edge case 'inside' ($(sim_of inside), limit $limit) was called a copy"
fi

# 3. The greatest similarity: KIT EXPECT (copy: exit 1, verdict copy, 0.9600 to k96; unique:
#    exit 0, verdict unique, 0.9403 to k94) for every cell of ours.
g="$work/greatest"; mkdir -p "$g"
"$PYTHON_EXE" "$root/tests/cases/xor/make_greatest.py" "$g" || miss "no GDS of make_greatest.py"
# greatest SCRIPT KIT EXPECT CELL...: the misses of one run, on stdout
greatest() {
  local rc=0 want c f py=$1 kit=$2 expect=$3; shift 3; rm -rf "$g/out_$kit"
  PYTHONPATH="$root/config" "$PYTHON_EXE" "$py" "$g/$kit.gds" "$g/out_$kit" $(printf "$g/%s.gds " "$@") > "$g/$kit.log" 2>&1 || rc=$?
  case "$expect" in copy) [ $rc = 1 ] || echo "$kit: exit $rc, not 1"; want="k96 0.9600 copy" ;;
               *) [ $rc = 0 ] || echo "$kit: exit $rc, not 0"; want="k94 0.9403 unique" ;; esac
  for c in "$@"; do
    f=$(awk '$1 == "nearest" {n = $2} $1 == "similarity" {s = $2} $1 == "verdict" {v = $2} END {print n, s, v}' "$g/out_$kit/$c.txt" 2>/dev/null)
    [ "$f" = "$want" ] || echo "$kit $c: '$f', not '$want'"
  done
}
for k in "kit_first copy" "kit_last copy" "kit_in_first unique" "kit_in_last unique"; do
  set -- $k
  out=$(greatest "$root/signoff/xor/xor_kit.py" "$1" "$2" fl_one fl_wide_first fl_wide_last)
  [ -z "$out" ] && echo "ok: greatest over $1: $2 ($(head -n 1 "$g/$1.log"))" || miss "greatest: $out"
done
for bug in "$root"/tests/cases/xor/*.sed; do
  sed -f "$bug" "$root/signoff/xor/xor_kit.py" > "$g/xor_kit_bug.py"
  cmp -s "$root/signoff/xor/xor_kit.py" "$g/xor_kit_bug.py" && { miss "$(basename "$bug") changed nothing"; continue; }
  out=$(greatest "$g/xor_kit_bug.py" kit_first copy fl_one)
  [ -n "$out" ] && echo "caught: the copy with $(basename "$bug" .sed): $(head -n 1 <<< "$out")" \
    || miss "the copy with $(basename "$bug" .sed) judged kit_first right"
done

finish
