#!/usr/bin/env bash
# Pin access: every signal pin of every cell offers a router at least PIN_ACCESS_MIN
# (config/template.env) on-grid access points, counted from the LEF on the kit's tracks
# (signoff/lefcheck/pin_access.py: a Metal2 track crossing a Metal1 track of the tech LEF where
# one of its Via1 lands whole on the pin's Metal1, its Metal2 pad clear of other Metal2).
#  1. The ruler: on the kit's sg13g2_buf_4 the count gives what its LEF shows, counted by reading
#     the LEF (tests/fixtures/pins/kit_buf_4.txt: X 4 points, A 1 point, at 2.88 / 1.68).
#  2. The committed and the regenerated LEF: every signal pin of every cell.
#  3. Edges (tests/cases/pins/edges.lef): one point fails; two points pass; two points with a
#     Metal2 obstruction 0.20 um (under the 0.21 space) from one via's pad fail, at 0.21 pass;
#     the bar 1 nm too short for the second via fails.
#  4. The committed LEF with one cell's input pin cut down to a single point fails.
#  5. One pin short among many (tests/cases/pins/least.lef: cells of three pins with 3, 2 and
#     1 points): a 1-point pin first, in the middle or last, in a cell after a clean one or
#     before it, fails on that pin alone; the same cells with that pin at 2 points pass. Copies
#     of the check with a deliberate test bug (tests/cases/pins/*.sed: only the last pin judged;
#     the comparison turned round) must get a case wrong.
set -u
. "$(dirname "$0")/lib.sh"
work="$root/build/tests/pins"; rm -rf "$work"; mkdir -p "$work"
pa() { "$PYTHON_EXE" "$root/signoff/lefcheck/pin_access.py" "$KIT_TECH_LEF" "$@"; }

# 1. the ruler
pa "$KIT_STD_LEF" 2 sg13g2_buf_4 > "$work/kit_buf_4.txt"
if diff "$root/tests/fixtures/pins/kit_buf_4.txt" "$work/kit_buf_4.txt" > "$work/kit.diff"; then
  echo "ok: sg13g2_buf_4 counted as by reading its LEF: $(tr '\n' ';' < "$work/kit_buf_4.txt")"
else miss "sg13g2_buf_4 counted otherwise: $(tr '\n' ' ' < "$work/kit.diff")"; fi

# 2. our LEFs
mk lef || miss "make lef"
for lef in "$root/views/lef/flboost.lef" "$(mk print-VIEWS)/lef/flboost.lef"; do
  if pa "$lef" "$PIN_ACCESS_MIN" $(mk print-CELLS) > "$work/ours.txt"; then
    echo "ok: every signal pin of $lef has >= $PIN_ACCESS_MIN access points:"; sed 's/^/  /' "$work/ours.txt"
  else miss "$lef: $(grep MISS "$work/ours.txt" | tr '\n' ';')"; fi
done

# 3. edges
for c in "one_point fail" "two_points pass" "two_blocked fail" "two_spaced pass" "two_short fail"; do
  set -- $c
  if pa "$root/tests/cases/pins/edges.lef" "$PIN_ACCESS_MIN" "$1" > "$work/$1.txt"; then got=pass; else got=fail; fi
  [ "$got" = "$2" ] && echo "ok: edge $1: $got ($(cat "$work/$1.txt"))" || miss "edge $1 should $2, did $got: $(cat "$work/$1.txt")"
done

# 4. a damaged copy: the first driver's input pin replaced by one via's enclosure at its first point
. "$root/char/cell_logic.sh"
d=$(mk print-DRIVERS | awk '{print $1}'); cell_logic "$d"
read -r x y < <(pa "$root/views/lef/flboost.lef" 0 "$d" | awk -v p="$in_pin" '$3 == p && NF > 4 {split($5, a, ","); print a[1], a[2]}')
if [ -n "${x:-}" ]; then
  awk -v c="$d" -v p="$in_pin" -v x="$x" -v y="$y" '$1 == "MACRO" {m = $2} $1 == "PIN" && m == c && $2 == p {on = 1}
    on && $1 == "RECT" {if (!done) printf "        RECT %.3f %.3f %.3f %.3f ;\n", x - 0.145, y - 0.105, x + 0.145, y + 0.105; done = 1; next}
    on && $1 == "END" && $2 == p {on = 0} {print}' "$root/views/lef/flboost.lef" > "$work/one_point.lef"
  if pa "$work/one_point.lef" "$PIN_ACCESS_MIN" "$d" > "$work/damaged.txt"; then miss "$d with a one-point $in_pin passed"
  else echo "caught: $d's $in_pin cut to one point ($(grep MISS "$work/damaged.txt"))"; fi
else miss "no access point of $d's $in_pin to damage"; fi

# 5. one pin short among many: CASE EXPECT MACRO...; EXPECT is the MISS lines' "MACRO:PIN:N", or pass
least_cases='least_mid:B:1 many_ok least_mid
least_first:A:1 least_first many_ok
least_last:Y:1 many_ok least_last
least_mid:B:1 least_mid many_ok
pass many_ok first2 mid2 last2
pass last2 mid2 first2'
# least_run SCRIPT EXPECT MACRO...: 0 when the script's verdict and MISS lines are EXPECT
least_run() {
  local py=$1 want=$2 got; shift 2
  if "$PYTHON_EXE" "$py" "$KIT_TECH_LEF" "$root/tests/cases/pins/least.lef" "$PIN_ACCESS_MIN" "$@" > "$work/least.txt"
  then got=pass; else got=$(awk '$1 == "MISS" {print $2 ":" $3 ":" $4}' "$work/least.txt" | tr '\n' ' '); got=${got% }; fi
  echo "$got"; [ "$got" = "$want" ]
}
while read -r want macros; do
  got=$(least_run "$root/signoff/lefcheck/pin_access.py" "$want" $macros) && echo "ok: least of $macros: $got" \
    || miss "least of $macros should give $want, gave $got"
done <<< "$least_cases"
for bug in "$root"/tests/cases/pins/*.sed; do
  sed -f "$bug" "$root/signoff/lefcheck/pin_access.py" > "$work/pin_access_bug.py"
  cmp -s "$root/signoff/lefcheck/pin_access.py" "$work/pin_access_bug.py" && { miss "$(basename "$bug") changed nothing"; continue; }
  caught=""
  while read -r want macros; do
    least_run "$work/pin_access_bug.py" "$want" $macros > /dev/null || { caught="$macros"; break; }
  done <<< "$least_cases"
  [ -n "$caught" ] && echo "caught: the copy with $(basename "$bug" .sed), on $caught" || miss "the copy with $(basename "$bug" .sed) passed every least case"
done
finish
