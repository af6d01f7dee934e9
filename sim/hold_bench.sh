#!/usr/bin/env bash
# Hold bench: how well a bootstrapped cell keeps its boosted nodes over a held input state.
# The cell (extracted netlist) drives the RC line of config/line.env at one corner; after one
# settling cycle the input rises and is held high for HOLD_NS, then falls and is held low for
# HOLD_NS. For every boosted node of the cell's CELLS row (column boost) it records the peak
# past its rail ("-" nodes: the lowest level while the input is high; "+" nodes: the highest
# while it is low), the level at the end of the hold, and the droop between them (V lost).
#   hold_bench.sh CELL CORNER NETLIST HOLD_NS OUT_TXT     (BENCH_TEMP overrides the temperature)
# Writes OUT_TXT (key value lines: hold_<node>_peak_V, hold_<node>_end_V, hold_<node>_droop_V).
set -u
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
. "$here/../config/corners.sh"
. "$here/../char/cell_logic.sh"
. "$here/subckt.sh"
cell="$1"; corner_name="$2"; netlist="$(readlink -f "$3")"; hold_ns="$4"; out_txt="$5"
corner "$corner_name" || exit 2
temp="${BENCH_TEMP:-$c_temp}"; vdd=$c_vdd
[ -s "$netlist" ] || { echo "hold_bench: no netlist $netlist" >&2; exit 1; }
cell_logic "$cell" || exit 1
[ "$boost" != - ] || { echo "hold_bench: $cell has no boosted node in cells/CELLS" >&2; exit 1; }
mkdir -p "$(dirname "$out_txt")"
out_txt="$(cd "$(dirname "$out_txt")" && pwd)/$(basename "$out_txt")"
run="$(dirname "$out_txt")/run/$(basename "$out_txt" .txt)"
rm -rf "$run"; mkdir -p "$run"
bash "$here/spiceinit.sh" "$run"
tclsh "$here/rcline.tcl" "${LINE_ENV:-$FLBOOST_ROOT/config/line.env}" "$KIT_TECH_LEF" "$run/rcline.spice" "$corner_name" "$temp" > /dev/null || exit 1
conn=""
for p in $(subckt_pins "$netlist" "$cell"); do
  case "$p" in "$in_pin") conn+=" in" ;; "$out_pin") conn+=" out" ;; VDD) conn+=" vdd" ;; VSS) conn+=" 0" ;;
    *) echo "hold_bench: pin $p of $cell has no bench net" >&2; exit 1 ;; esac
done
# Settling cycle: rise at 10 ns, fall at 110 ns; measured: rise at 210 ns, held HOLD, fall, held HOLD.
awk -v h="$hold_ns" 'BEGIN {exit !(h >= 20)}' || { echo "hold_bench: HOLD_NS must be >= 20" >&2; exit 2; }
t_r=210; t_f=$(awk -v h="$hold_ns" 'BEGIN {print 210 + h}'); t_end=$(awk -v h="$hold_ns" 'BEGIN {print 210 + 2*h}')
meas=""; keys=()
for b in ${boost//,/ }; do
  node="${b%[-+]}"; sign="${b: -1}"
  probe=$(grep -owiE "${node}(\.[tn][0-9]+)?" "$netlist" | sort -u | awk -v n="$node" 'tolower($0)==tolower(n) {print; exit}')
  [ -n "$probe" ] || probe=$(grep -owiE "${node}(\.[tn][0-9]+)?" "$netlist" | sort -u | head -n 1)
  [ -n "$probe" ] || { echo "hold_bench: boosted node $node not in $netlist" >&2; exit 1; }
  if [ "$sign" = - ]; then from=$t_r; to=$t_f; f=MIN; else from=$t_f; to=$t_end; f=MAX; fi
  # the end level is taken just before the next input edge
  meas+="meas tran hold_${node}_peak $f v(xdut.$probe) FROM=${from}n TO=${to}n"$'\n'
  meas+="meas tran hold_${node}_end FIND v(xdut.$probe) AT=$(awk -v t="$to" 'BEGIN {print t - 0.01}')n"$'\n'
  keys+=("$node:$sign")
done
cat > "$run/bench.spice" <<SPICE
* flboost hold bench: $cell, corner $corner_name ($c_model, $c_cap, ${temp} C, VDD $vdd V), hold ${hold_ns} ns
.lib cornerMOSlv.lib $c_model
.lib cornerCAP.lib $c_cap
.temp $temp
.include $netlist
.include rcline.spice
Vdd vdd 0 $vdd
Vin in 0 PWL(0 0 10n 0 10.1n $vdd 110n $vdd 110.1n 0 ${t_r}n 0 $(awk -v t=$t_r 'BEGIN {print t + 0.1}')n $vdd ${t_f}n $vdd $(awk -v t=$t_f 'BEGIN {print t + 0.1}')n 0)
Xdut$conn $cell
Xline out far rcline
.control
tran 0.05n ${t_end}n 0 0.2n
${meas}.endc
.end
SPICE
rc=0; (cd "$run" && ngspice -b bench.spice > ngspice.log 2>&1 < /dev/null) || rc=$?
[ $rc -eq 0 ] || { echo "hold_bench $cell: ngspice exited $rc, see $run/ngspice.log" >&2; exit 2; }
m() { awk -v n="$1" '$1==n && $2=="=" {print $3; exit}' "$run/ngspice.log"; }
fail=0
{
  echo "cell $cell"; echo "corner $corner_name"; echo "temp_C $temp"; echo "vdd_V $vdd"; echo "hold_ns $hold_ns"
  for kb in "${keys[@]}"; do
    n="${kb%:*}"; s="${kb#*:}"; pk="$(m "hold_${n}_peak")"; en="$(m "hold_${n}_end")"
    if [ -z "$pk" ] || [ -z "$en" ]; then echo "miss measure of $n failed (see $run/ngspice.log)"; fail=1; continue; fi
    echo "hold_${n}_peak_V $pk"; echo "hold_${n}_end_V $en"
    # droop: the boost lost over the hold (positive when the node drifts back toward its rail)
    awk -v p="$pk" -v e="$en" -v s="$s" -v n="$n" 'BEGIN {printf "hold_%s_droop_V %.6g\n", n, (s == "-") ? e - p : p - e}'
  done
} > "$out_txt"
echo "hold_bench $cell $corner_name ${temp} C, ${hold_ns} ns: $(grep -c "^hold_.*_droop_V " "$out_txt") nodes -> $out_txt"
[ "$fail" = 0 ]
