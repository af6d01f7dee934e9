#!/usr/bin/env bash
# Characterise one driver cell at one corner with ngspice: fills bench_char.sp.in and runs it
# in its own run folder (one ngspice run, one thread). Writes the raw measurement file.
#   char_cell.sh <cell> <corner> <netlist.spice> <out.raw>
set -eu
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
# CHAR_ENV: a char.env of another corner's axes (the kit anchor, kitref/); CORNERS_ENV and
# CELL_TABLE likewise point config/corners.sh and char/cell_logic.sh at other files.
. "${CHAR_ENV:-$here/char.env}"
cell="$1"; corner="$2"; netlist="$(realpath "$3")"; raw="$(realpath -m "$4")"
. "$here/../config/corners.sh"
corner "$corner" || exit 2
moslib=$c_model; temp=$c_temp; vdd=$c_vdd; caplib=$c_cap
# Table axes and settle guess of the corner (char/char.env, keyed by the corner in upper case).
key=$(tr '[:lower:]' '[:upper:]' <<< "$corner")
slew_var="SLEW_$key"; settle_var="SETTLE_$key"; hold_var="HOLD_MIN_$key"; leak_var="LEAKHOLD_$key"
slews="${!slew_var:-}"; settle="${!settle_var:-}"; holdmin="${!hold_var:-}"; leakhold="${!leak_var:-}"
[ -n "$slews" ] && [ -n "$settle" ] && [ -n "$holdmin" ] && [ -n "$leakhold" ] || { echo "char_cell: no $slew_var / $settle_var / $hold_var / $leak_var in char/char.env" >&2; exit 2; }
# Logic from cells/CELLS; pin order from the netlist's own .subckt line.
. "$here/cell_logic.sh"
cell_logic "$cell" || exit 2
in="$in_pin"; out="$out_pin"
. "$here/../sim/subckt.sh"
pins="$(subckt_pins "$netlist" "$cell")"
[ -n "$pins" ] || { echo "char_cell: no .subckt $cell in $netlist" >&2; exit 2; }
for p in "$in" "$out" VDD VSS; do
  echo " $pins " | grep -qi " $p " || { echo "char_cell: pin $p missing from $cell in $netlist" >&2; exit 2; }
done
case "$sense" in
  positive_unate) o_r=rise; o_f=fall ;;
  negative_unate) o_r=fall; o_f=rise ;;
  *) echo "char_cell: sense $sense not handled" >&2; exit 2 ;;
esac
# CHAR_INPUT_SHAPE: a shape table (char/driven_input.sh writes them) that drives the input
# instead of the linear ramp: lines "rise X LEVEL" and "fall X LEVEL", X the time in units of the
# shape's own 20-80 % time from its 50 % crossing, LEVEL a fraction of VDD, X rising, each edge
# from rail to rail. Unset: the linear ramp, and bench_char.sp.in's lines marked @D@ are dropped
# (those marked @L@ kept), so the bench is the one without the option.
mode=(-e '/^@D@/d' -e 's/^@L@//')
if [ -n "${CHAR_INPUT_SHAPE:-}" ]; then
  [ -s "$CHAR_INPUT_SHAPE" ] || { echo "char_cell: no input shape table $CHAR_INPUT_SHAPE" >&2; exit 2; }
  shp="$(awk '!/^[[:space:]]*(#|$)/ {
      e = $1; if ((e != "rise" && e != "fall") || NF != 3) { print "line " NR " is not \"rise|fall X LEVEL\""; bad = 1; exit }
      if (n[e] > 0 && $2 + 0 <= lx[e]) { print e " X not rising at line " NR; bad = 1; exit }
      if (n[e] == 0) first[e] = $3 + 0
      n[e]++; lx[e] = $2 + 0; ll[e] = $3 + 0; if (n[e] == 1) fx[e] = $2 + 0
      xs[e] = xs[e] " (" $2 ")"; ys[e] = ys[e] " (" $3 ")" }
    END { if (bad) exit 1
      if (n["rise"] < 3 || n["fall"] < 3) { print "fewer than 3 points of an edge"; exit 1 }
      if (first["rise"] != 0 || ll["rise"] != 1 || first["fall"] != 1 || ll["fall"] != 0) { print "an edge does not run from rail to rail"; exit 1 }
      if (fx["rise"] >= 0 || lx["rise"] <= 0 || fx["fall"] >= 0 || lx["fall"] <= 0) { print "an edge does not start before its 50 % crossing and end after it"; exit 1 }
      print xs["rise"]; print ys["rise"]; print xs["fall"]; print ys["fall"]; print n["rise"]; print n["fall"] }' "$CHAR_INPUT_SHAPE")" || {
    echo "char_cell: input shape table $CHAR_INPUT_SHAPE: $shp" >&2; exit 2; }
  # each value in brackets: compose reads "-0.8 -0.7" as one difference
  mapfile -t sh <<< "$shp"
  mode=(-e '/^@L@/d' -e 's/^@D@//' -e "s|@SHRX@|${sh[0]# }|" -e "s|@SHRY@|${sh[1]# }|" \
        -e "s|@SHFX@|${sh[2]# }|" -e "s|@SHFY@|${sh[3]# }|" -e "s|@SHNR@|${sh[4]}|g" -e "s|@SHNF@|${sh[5]}|g")
fi
run="$(dirname "$raw")/run/$cell"
rm -rf "$run"; mkdir -p "$run"
bash "$here/../sim/spiceinit.sh" "$run"
# The bench writes its results by a name relative to its run folder: ngspice turns a path set in
# its control section to lower case, so a folder with a capital letter would lose them.
sed "${mode[@]}" -e "s|@CELL@|$cell|g" -e "s|@CORNER@|$corner|g" -e "s|@MOSLIB@|$moslib|g" \
    -e "s|@NETLIST@|$netlist|g" -e "s|@TEMP@|$temp|g" -e "s|@VDD@|$vdd|g" -e "s|@CAPLIB@|$caplib|g" \
    -e "s|@IN@|$in|g" -e "s|@OUT@|$out|g" -e "s|@PINS@|$pins|g" \
    -e "s|@OR@|$o_r|g" -e "s|@OF@|$o_f|g" -e "s|@UP1@|$([ "$o_r" = rise ] && echo 1 || echo 0)|g" -e "s|@SLEWS@|${slews//,/ }|g" \
    -e "s|@LOADS@|${LOAD//,/ }|g" -e "s|@SETTLE@|$settle|g" -e "s|@HOLDMIN@|$holdmin|g" -e "s|@LEAKHOLD@|$leakhold|g" -e "s|@TRIES@|$MAX_TRIES|g" -e "s|@RAMPSEGS@|$RAMP_SEGS|g" \
    -e "s|@RAW@|out.raw|g" "$here/bench_char.sp.in" > "$run/bench.sp"
(cd "$run" && ngspice -b bench.sp > ngspice.out 2>&1) || { tail -20 "$run/ngspice.out" >&2; exit 1; }
# Leakage of each input state: a DC operating point started from the bench's settled state
# (sim/nodeset.sh): the power every lead brings, VDD's and the input's (with the input high its
# source feeds the gates' leakage; with it low, at VSS's level, it brings none), and the input's
# current (char/make_lib.py takes its DC charge out of the window's input charge); ngspice's reltol (1e-3: tighter, the operating
# point of a cell at -40 C, whose static currents are fA to pA, does not always converge) and
# abstol 1e-16 A. The supply's node is the 0 V reference (VSS at -VDD, every level shifted):
# a lead's current is exact only where its node sits at 0 V. At VDD the rails' milliohm
# parasitics sum currents of differences of nearly equal voltages, and conv_16's 3 pA at -40 C
# moved by 0.3 pA with the solver's pivoting; at 0 V it holds to 0.01 %.
for st in 0 1; do
  [ -s "$run/leak$st.raw" ] || { echo "char_cell: $cell $corner: no seed leak$st.raw" >&2; exit 1; }
  bash "$here/../sim/nodeset.sh" "$run/leak$st.raw" xdut. "-$vdd" > "$run/leak$st.inc"
  vin=$([ $st = 1 ] && echo 0 || echo "-$vdd")
  cat > "$run/leak$st.sp" <<SPICE
* $cell $corner: leakage with the input at $vin V (VDD the 0 V reference), from the settled state
.lib cornerMOSlv.lib $moslib
.lib cornerCAP.lib $caplib
.include $netlist
.temp $temp
vsup VDD 0 0
vgnd VSS 0 -$vdd
va $in 0 $vin
xdut $pins $cell
.include leak$st.inc
.options reltol=1e-3 abstol=1e-16
.control
op
* VDD's power, and the current into the input (exact in state 1, where the input sits at 0 V;
* in state 0 it brings no power, its level being VSS's)
let p = -$vdd*i(vsup)
let ii = -i(va)
echo "leak $st \$&p \$&ii" >> out.raw
.endc
.end
SPICE
  (cd "$run" && ngspice -b "leak$st.sp" > "leak$st.out" 2>&1) || { tail -20 "$run/leak$st.out" >&2; exit 1; }
  if grep -q "Transient op" "$run/leak$st.out"; then
    echo "char_cell: $cell $corner: the leakage operating point of state $st did not converge from its seed" >&2; exit 1
  fi
done
# Complete only with every table point settled and the end marker written.
n=$(grep -c '^pt ' "$run/out.raw" || true)
want=$(( $(echo "$slews" | tr ',' '\n' | wc -l) * $(echo "$LOAD" | tr ',' '\n' | wc -l) ))
if [ "$n" -ne "$want" ] || ! grep -q '^end' "$run/out.raw" || [ "$(grep -c '^leak ' "$run/out.raw")" -ne 2 ]; then
  echo "char_cell: $cell $corner: $n of $want points measured" >&2
  grep -E 'unsettled|rror' "$run/out.raw" "$run/ngspice.out" | head >&2 || true
  exit 1
fi
mv "$run/out.raw" "$raw"
