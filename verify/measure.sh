#!/usr/bin/env bash
# Measure every Liberty entry type of one driver at one corner with verify/bench_verify.sp.in
# (one ngspice run, its own run folder, one thread) and write them as Liberty entry values:
#   measure.sh <cell> <corner> <out.meas> [lib for the axes] [netlist]
# The points are VERIFY_POINTS of verify/verify.env, taken on the slew / load axes of the Liberty
# file given (default: the corner's axes of char/char.env, which the committed files use).
# The netlist defaults to the extracted one, build/extract/<cell>/<cell>.rc.spice.
# Output lines (ns, pF, pJ, pW), the names of the Liberty entries they are held against:
#   timing_sense SENSE                      from the DC levels, confirmed by the edges
#   cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power SLEW LOAD VALUE
#   rise_capacitance|fall_capacitance|capacitance VALUE
#   leakage_power !<in>|<in> VALUE and cell_leakage_power VALUE
set -eu
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
. "$here/../char/char.env"
load_env "$here/verify.env"
cell="$1"; corner="$2"; out="$(realpath -m "$3")"; axes_lib="${4:-}"
netlist="${5:-$FLBOOST_ROOT/build/extract/$cell/$cell.rc.spice}"
[ -f "$netlist" ] || { echo "measure: no netlist $netlist (make extract)" >&2; exit 2; }
netlist="$(realpath "$netlist")"
. "$here/../config/corners.sh"
corner "$corner" || exit 2
key=$(tr '[:lower:]' '[:upper:]' <<< "$corner")
v() { local n="$1"; [ -n "${!n:-}" ] || { echo "measure: no $n" >&2; exit 2; }; echo "${!n}"; }
holdmin=$(v "HOLD_MIN_$key"); tau=$(v "VERIFY_TAU_$key"); capramp=$(v "VERIFY_CAPRAMP_$key")
# Pin names only from cells/CELLS; the sense is measured.
. "$here/../char/cell_logic.sh"
cell_logic "$cell" || exit 2
. "$here/../sim/subckt.sh"
conn=""
for p in $(subckt_pins "$netlist" "$cell"); do
  case "$p" in "$in_pin") conn+=" in" ;; "$out_pin") conn+=" out" ;; VDD) conn+=" vdd" ;; VSS) conn+=" vss" ;;
    *) echo "measure: pin $p of $cell has no bench net" >&2; exit 2 ;; esac
done
[ -n "$conn" ] || { echo "measure: no .subckt $cell in $netlist" >&2; exit 2; }
# Axes, then the points.
if [ -n "$axes_lib" ]; then
  ax="$("$FLBOOST_ROOT/.venv/bin/python" "$here/lib_entries.py" --axes "$axes_lib" "$cell")"
  slews="$(awk '$1=="slews" {$1=""; print}' <<< "$ax")"; loads="$(awk '$1=="loads" {$1=""; print}' <<< "$ax")"
else
  slew_var="SLEW_$key"; slews="$(v "$slew_var" | tr , ' ')"; loads="${LOAD//,/ }"
fi
pts="$(awk -v s="$slews" -v l="$loads" -v p="$VERIFY_POINTS" 'BEGIN {
  ns = split(s, S, " "); nl = split(l, L, " "); n = split(p, P, " ")
  for (k = 1; k <= n; k++) {
    split(P[k], ij, ":"); i = ij[1]; j = ij[2]
    i = (i == "F") ? 1 : (i == "L") ? ns : (i == "M") ? int((ns + 1) / 2) : i + 1
    j = (j == "F") ? 1 : (j == "L") ? nl : (j == "M") ? int((nl + 1) / 2) : j + 1
    if (i < 1 || i > ns || j < 1 || j > nl) { print "bad point " P[k] > "/dev/stderr"; exit 1 }
    key = S[i] " " L[j]; if (!(key in seen)) { seen[key] = 1; print key }
  }}')"
# (ngspice's compose makes a scalar of a single value: the bench wants two points or more)
[ "$(wc -l <<< "$pts")" -ge 2 ] || { echo "measure: VERIFY_POINTS must name two table points or more" >&2; exit 2; }
ps="$(awk '{printf "%s ", $1}' <<< "$pts")"; pl="$(awk '{printf "%s ", $2}' <<< "$pts")"
run="$FLBOOST_ROOT/build/verify/run/$corner/$cell.$$"
rm -rf "$run"; mkdir -p "$run" "$(dirname "$out")"
bash "$here/../sim/spiceinit.sh" "$run"
sed -e "s|@CELL@|$cell|g" -e "s|@CORNER@|$corner|g" -e "s|@MOSLIB@|$c_model|g" -e "s|@CAPLIB@|$c_cap|g" \
    -e "s|@NETLIST@|$netlist|g" -e "s|@TEMP@|$c_temp|g" -e "s|@VDD@|$c_vdd|g" -e "s|@PINS@|${conn# }|g" \
    -e "s|@HOLDMIN@|$holdmin|g" -e "s|@TAU@|$tau|g" -e "s|@CAPRAMP@|$capramp|g" -e "s|@LEAKHOLD@|$VERIFY_LEAKHOLD|g" \
    -e "s|@PS@|$ps|g" -e "s|@PL@|$pl|g" -e "s|@RAW@|raw.txt|g" "$here/bench_verify.sp.in" > "$run/bench.sp"
(cd "$run" && ngspice -b bench.sp > ngspice.out 2>&1 < /dev/null) || { tail -20 "$run/ngspice.out" >&2; exit 1; }
grep -q '^end' "$run/raw.txt" || { echo "measure: bench did not finish, see $run" >&2; exit 1; }
# Leakage of each input state: the DC operating point from the bench's settled state (the node
# voltages at the end of its hold, sim/nodeset.sh), the input on its source through the bench's
# switch. A lead's current is exact only where its node sits at 0 V (at VDD the rails' milliohm
# parasitics sum currents of differences of nearly equal voltages: conv_16's 3 pA at -40 C moved
# by 0.3 pA with the solver's pivoting), so each state is solved twice: with VSS as the 0 V
# reference (the ground lead, and the input's when it is low) and with VDD as it, every level
# shifted by -VDD (the supply's lead, and the input's when it is high). The power is VDD times
# the supply's current, which must equal the return through the ground lead and the input
# (KCL) within 0.5 % or VERIFY_IFLOOR_DC (verify/kcl.awk; its "leak" line, kept in the .raw
# file, gives the residual and what was allowed). ngspice's reltol 1e-3 (tighter, the
# operating point at -40 C, fA to pA, does not always converge), abstol 1e-16 A.
for st in 0 1; do
  [ -s "$run/leak$st.raw" ] || { echo "measure: no seed leak$st.raw, see $run" >&2; exit 1; }
  for ref in vss vdd; do
    # the levels of supply, ground and input (high in state 1) with $ref at 0 V
    if [ $ref = vss ]; then sv=$c_vdd; dv=0; lv=$([ $st = 1 ] && echo "$c_vdd" || echo 0)
    else sv=0; dv=-$c_vdd; lv=$([ $st = 1 ] && echo 0 || echo "-$c_vdd"); fi
    bash "$here/../sim/nodeset.sh" "$run/leak$st.raw" xdut. "$dv" > "$run/leak${st}_$ref.inc"
    cat > "$run/leak${st}_$ref.sp" <<SPICE
* verify: $cell $corner, leakage with the input at $lv V, from the settled state ($ref at 0 V)
.lib cornerMOSlv.lib $c_model
.lib cornerCAP.lib $c_cap
.include $netlist
.temp $c_temp
vsup vdd 0 $sv
vgnd vss 0 $dv
va src 0 $lv
sin src in ctl 0 swin
.model swin sw vt=0.5 vh=0.1 ron=1 roff=1e15
vctl ctl 0 1
xdut ${conn# } $cell
.include leak${st}_$ref.inc
.options reltol=1e-3 abstol=1e-16
.control
op
let ig = i(vgnd)
let ii = i(va)
let is = i(vsup)
echo "leakop $st $ref \$&is \$&ig \$&ii" >> raw.txt
.endc
.end
SPICE
    (cd "$run" && ngspice -b "leak${st}_$ref.sp" > "leak${st}_$ref.out" 2>&1 < /dev/null) || { tail -20 "$run/leak${st}_$ref.out" >&2; exit 1; }
    grep -q "Transient op" "$run/leak${st}_$ref.out" && { echo "measure: $cell $corner: state $st's operating point ($ref at 0 V) did not converge from its seed, see $run" >&2; exit 1; }
  done
  # each lead's current from the solution where its node is at 0 V, KCL held (verify/kcl.awk)
  awk -v st="$st" -v vdd="$c_vdd" -v fl="$VERIFY_IFLOOR_DC" -f "$here/kcl.awk" "$run/raw.txt" > "$run/leak$st.txt"
  cat "$run/leak$st.txt" >> "$run/raw.txt"
done
if grep -E '^(unsettled|nocross)' "$run/raw.txt" >&2; then echo "measure: $cell $corner: see $run" >&2; exit 1; fi
# Raw lines -> Liberty entries (verify/entries.awk says how each is worked out).
awk -v vdd="$c_vdd" -v inp="$in_pin" -v cell="$cell" -v corner="$corner" -v npts="$(wc -l <<< "$pts")" \
  -f "$here/entries.awk" "$run/raw.txt" > "$out.tmp"
mv "$out.tmp" "$out"
cp "$run/raw.txt" "${out%.meas}.raw"
rm -rf "$run"
