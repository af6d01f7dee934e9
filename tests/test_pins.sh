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
finish
