#!/usr/bin/env bash
# Use case 1 behind a real upstream driver (kit_alternatives.env): every driver of cells/CELLS,
# the kit's peer buffers and what a team builds from kit cells alone, each behind the kit's
# upstream buffer and driving the line into the kit's receiver (bench.sh), at every corner and
# line length of the .env. Writes a markdown table per corner and line: far-end delays, their
# ratios to the reference buffer and to the fastest kit-built device, each supply's energy per
# cycle, area; then each rival against its kit peer and the fastest kit-built device.
#   kit_alternatives.sh --benches          the benches, one "KEY CORNER L_UM DUT" line each, the
#                                          longest first (studies/kit_alternatives.mk makes each
#                                          one a step: RUN_DIR/KEY.CORNER.L_UMum.txt by bench.sh)
#   kit_alternatives.sh OUT.md RUN_DIR     the tables from those results; exits 1, writing no
#                                          report, if a bench's result is missing or not a pass
set -u
here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
. "$root/config/kit.sh"
. "$root/config/corners.sh"
load_env "$here/kit_alternatives.env" "$root/config/line.env" "$root/sim/limits.env"
drivers=$(awk '!/^#/ && $2 == "driver" {print $1}' "$root/cells/CELLS")
[ -n "$drivers" ] || { echo "kit_alternatives: no driver in cells/CELLS" >&2; exit 1; }
key() { tr '>*' '-x' <<< "$1"; }                      # a device's file name
label() { sed 's/>/ -> /g; s/\*/ x /g' <<< "$1"; }     # its name in the report
kit_dut() { case " $KIT_DUTS " in *" $1 "*) return 0 ;; esac; return 1; }
kit_dut "$REF_DUT" || { echo "kit_alternatives: REF_DUT $REF_DUT is not among KIT_DUTS" >&2; exit 1; }

# The benches, the longest first (the slow corner, the kit-built devices of the most cells), so
# that make -j does not end on a long one with the other cores idle.
rev() { local a=() w; for w in $1; do a=("$w" "${a[@]}"); done; echo "${a[*]}"; }
benches() {
  local k L d
  for k in $(rev "$CORNERS"); do
    for L in $LINES_UM; do
      for d in $(rev "$KIT_DUTS") $drivers; do echo "$(key "$d") $k $L $d"; done
    done
  done
}
if [ "${1:-}" = --benches ]; then benches; exit 0; fi
[ $# = 2 ] || { echo "usage: kit_alternatives.sh OUT.md RUN_DIR | --benches" >&2; exit 2; }
out="$1"; run="$2"
rm -f "$out"; mkdir -p "$(dirname "$out")"
trap 'rm -f "$out.tmp"' EXIT   # a report is written whole or not at all
lef="$root/build/views/lef/flboost.lef"
benches | awk '{print $4, $2, $3}' > "$run/benches" || exit 1
bad=0
while read -r d k L; do
  f="$run/$(key "$d").$k.${L}um"
  if [ "$(tail -n 1 "$f.txt" 2>/dev/null)" != "verdict pass" ]; then
    echo "kit_alternatives: $d at $k on $L um: no passing result $f.txt ($(grep -m1 '^miss' "$f.txt" 2>/dev/null || tail -n 1 "$f.log" 2>/dev/null); see $f.log)" >&2; bad=1
  fi
done < "$run/benches"
[ "$bad" = 0 ] || exit 1

# area DEVICE: the sum of its cells' LEF SIZE (flboost's LEF, else the kit's), um^2
area() {
  local s c n a t=0
  for s in ${1//>/ }; do
    n=1; c="$s"; case "$s" in *'*'*) n="${s%%\**}"; c="${s#*\*}" ;; esac
    a=$(awk -v c="$c" '$1 == "MACRO" {m = $2} m == c && $1 == "SIZE" {print $2 * $4; exit}' "$lef")
    [ -n "$a" ] || a=$(awk -v c="$c" '$1 == "MACRO" {m = $2} m == c && $1 == "SIZE" {print $2 * $4; exit}' "$KIT_STD_LEF")
    [ -n "$a" ] || { echo "kit_alternatives: no SIZE of $c in flboost's or the kit's LEF" >&2; return 1; }
    t=$(awk -v t="$t" -v n="$n" -v a="$a" 'BEGIN {printf "%.6g", t + n * a}')
  done
  echo "$t"
}
# The figures of every bench, one line each, for the tables:
# corner L kind device area rise fall mean upstream_mean e_dut e_up e_rx cycles change_others
: > "$run/figures"
while read -r d k L; do
  a=$(area "$d") || exit 1
  kind=rival; kit_dut "$d" && kind=kit
  awk -v d="$d" -v k="$k" -v L="$L" -v a="$a" -v kind="$kind" '{v[$1] = $2} END {
    n = split("d_far_inrise_s d_far_infall_s d_a_inrise_s d_a_infall_s energy_dut_J energy_up_J energy_rx_J cycles energy_change_others", w, " ")
    for (i = 1; i <= n; i++) if (v[w[i]] !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) {
      print "kit_alternatives: " d " at " k " on " L " um: no " w[i] " in its result" > "/dev/stderr"; exit 1 }
    print k, L, kind, d, a, v["d_far_inrise_s"], v["d_far_infall_s"], (v["d_far_inrise_s"] + v["d_far_infall_s"]) / 2,
      (v["d_a_inrise_s"] + v["d_a_infall_s"]) / 2, v["energy_dut_J"], v["energy_up_J"], v["energy_rx_J"], v["cycles"],
      v["energy_change_others"]}' \
    "$run/$(key "$d").$k.${L}um.txt" >> "$run/figures" || exit 1
done < "$run/benches"
ref="$REF_DUT"
{
  echo "# Use case 1: the rivals against kit-built drivers, behind a real upstream driver"
  echo
  echo "Written by studies/kit_alternatives/kit_alternatives.sh (\`make kit-alternatives\`, part of \`make all\`) at"
  echo "every corner of config/corners.env. The bench: an ideal input edge ($(awk -v t="$(. "$root/sim/in_edge.sh"; in_edge_s)" \
    'BEGIN {printf "%.1f", t * 1e12}') ps from 0 to 100 %, the line bench's)"
  echo "drives the kit's $UPSTREAM, which drives the device under test, which drives ${LINE_W} um wide $LINE_LAYER"
  echo "of the given length ($LINE_SEGS pi segments: R from the kit's process specification at the corner's RC"
  echo "corner and temperature, C from the kit's tech LEF), whose far end is the input of a kit $RECEIVER."
  echo "Every cell is simulated from the project's Magic extraction with R and C: the kit's cells from"
  echo "\`make kit-extract\`, flboost's from \`make extract\`; none from the kit's unextracted netlist."
  echo "The upstream buffer, the device under test and the receiver each have a supply of their own."
  echo "Devices under test: every driver of cells/CELLS; the kit's $(for d in $KIT_DUTS; do case "$d" in *'>'*|*'*'*) ;; *) printf '%s ' "$d" ;; esac; done | sed 's/ $//; s/ /, /g') alone;"
  echo "and built from kit cells alone: $(for d in $KIT_DUTS; do case "$d" in *'>'*|*'*'*) printf '%s; ' "$(label "$d")" ;; esac; done | sed 's/; $//')"
  echo "(\"K x\": K cells in parallel, inputs tied and outputs tied; \"->\": one stage drives the next)."
  echo "Input period $PERIOD_NS_2000 ns on 2 mm and $PERIOD_NS_16000 ns on 16 mm: the far end of every device is"
  echo "within $(awk -v f="$FAR_TOL" 'BEGIN {print f * 100}') % of VDD of its rail before each input edge. Figures of the settled state: input cycles"
  echo "are repeated (3, 5, 9, 17) until each far-end delay and the device's energy per cycle change by less than"
  echo "$(awk -v f="$SETTLE_FRAC" 'BEGIN {print f * 100}') % from one cycle to the next (cycles: the count run); $UPSTREAM's and the receiver's energies are"
  echo "of the same last cycle and differ from the cycle before by at most $(awk '{if ($14 > w) w = $14} END {printf "%.2f", w * 100}' "$run/figures") % (the integration of their short"
  echo "current pulses at the bench's steps)."
  echo "Delay: the source's 50 % crossing, through $UPSTREAM and the device, to the far end's 50 % crossing;"
  echo "$UPSTREAM's own delay (source to the device's input, mean of both edges) is given beside it."
  echo "Energy: drawn from each supply over one input cycle ($UPSTREAM's pays for the device's input capacitance)."
  echo "Area: LEF SIZE (flboost's LEF, the kit's LEF), the sum of a built device's cells."
  echo "Fastest kit-built: the least mean delay among the kit-only devices (the kit buffers alone included)."
  for k in $CORNERS; do
    corner "$k" || exit 1
    for L in $LINES_UM; do
      echo
      echo "## $k corner ($c_model, $c_temp C, VDD $c_vdd V), $(awk -v L="$L" 'BEGIN {print L / 1000}') mm line ($(awk '$1 == "line" {for (i = 2; i <= NF; i++) {
        if ($i ~ /^R_total=/) r = substr($i, 9); if ($i ~ /^C_total=/) c = substr($i, 9)}} END {printf "R %s Ohm, C %s fF", r, c}' \
        "$run/$(key "$ref").$k.${L}um.txt"))"
      echo
      awk -v k="$k" -v L="$L" -v ref="$ref" -v up="$UPSTREAM" -v pp="$PEER_PREFIX" -f "$here/tables.awk" "$run/figures" || exit 1
    done
  done
} > "$out.tmp" || { rm -f "$out.tmp"; exit 1; }
mv "$out.tmp" "$out"
cat "$out"
