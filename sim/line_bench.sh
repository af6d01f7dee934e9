#!/usr/bin/env bash
# Line bench: one driver cell (extracted netlist) drives the RC line of config/line.env
# (or $LINE_ENV) at one corner of config/corners.env; ngspice measures delays, energy and input
# capacitance, this script checks the logic (cells/CELLS, or $CELL_TABLE), the far-end swing
# and, for a bootstrapped cell, every boosted node of its CELLS row (sim/limits.env): each
# must pass its rail by BOOST_MIN_V (below ground after an input rise, above VDD after an input
# fall). All on the settled state (sim/limits.env: cycles repeated until the last two agree).
# Every node of the cell is watched over the whole last cycle on both sides of the rails: its
# forward bias has a verdict of its own (sim/fwd_verdict.sh, "fwd_verdict pass|fail").
#   line_bench.sh CELL CORNER NETLIST OUT_TXT        CORNER: a corner of config/corners.env
# Writes OUT_TXT (key value lines, last "verdict pass|fail") and one run folder beside it.
# Exits 1 on any miss of the cell but forward bias, 2 when the bench cannot run (no netlist or cell row, an
# unknown corner, ngspice failing: OUT_TXT then ends "verdict error"), so a caller that expects a
# damaged cell to fail can tell a caught damage from a bench that never ran.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
cell="$1"; corner="$2"; netlist="$(readlink -f "$3")"; out_txt="$4"
. "$here/../char/cell_logic.sh"
set -a; . "$here/limits.env"; set +a

. "$here/../config/corners.sh"
corner "$corner" || exit 2
lib=$c_model; temp=$c_temp; vdd=$c_vdd; cname=${c_lib#flboost_}; cname=${cname%.lib}
# BENCH_TEMP overrides the corner's temperature (the corner-temperature test sweeps it).
temp="${BENCH_TEMP:-$temp}"
[ -s "$netlist" ] || { echo "line_bench: no netlist $netlist" >&2; exit 2; }
cell_logic "$cell" || exit 2
func="$logic"

mkdir -p "$(dirname "$out_txt")"
out_txt="$(cd "$(dirname "$out_txt")" && pwd)/$(basename "$out_txt")"
run="$(dirname "$out_txt")/run/$(basename "$out_txt" .txt)"   # one run folder per ngspice run
rm -rf "$run"; mkdir -p "$run"
bash "$here/spiceinit.sh" "$run"
# the line's R is the corner's RC corner (config/corners.env) at the bench's temperature; a logic
# cell takes LOGIC_LINE_L_UM of it (config/line.env), unless LINE_ENV names a line of its own
line_env="${LINE_ENV:-$FLBOOST_ROOT/config/line.env}"
if [ "$kind" = logic ] && [ -z "${LINE_ENV:-}" ]; then
  logic_l=$(awk -F= '$1=="LOGIC_LINE_L_UM" {print $2}' "$line_env")
  [ -n "$logic_l" ] || { echo "line_bench: no LOGIC_LINE_L_UM in $line_env" >&2; exit 2; }
  sed "s/^LINE_L_UM=.*/LINE_L_UM=$logic_l/" "$line_env" > "$run/line.env"; line_env="$run/line.env"
fi
rc_sum="$(tclsh "$here/rcline.tcl" "$line_env" "$KIT_TECH_LEF" "$run/rcline.spice" "$corner" "$temp")" || exit 2

# Instance line in the subckt's own pin order: input->in, output->out, VDD->vdd, VSS->0.
. "$here/subckt.sh"
pins="$(subckt_pins "$netlist" "$cell")"
conn=""
for p in $pins; do
  case "$p" in
    "$in_pin") conn+=" in" ;; "$out_pin") conn+=" out" ;; VDD) conn+=" vdd" ;; VSS) conn+=" 0" ;;
    *) echo "line_bench: pin $p of $cell has no bench net" >&2; exit 2 ;;
  esac
done

# Timing in seconds. Input low, high from P/4 to 3P/4, ... over NCYC cycles; the last cycle,
# judged, runs from the input's last rise at (NCYC-3/4)P to the end at (NCYC+1/4)P.
P=$(awk -v p="$PERIOD_NS" 'BEGIN{printf "%.6g", p*1e-9}')
. "$here/in_edge.sh"
TR=$(in_edge_s) || { echo "line_bench: no input slew in char/char.env" >&2; exit 2; }
t() { awk "BEGIN {printf \"%.6g\", $P * ($1)}"; }   # t EXPR: EXPR periods in seconds
vh=$(awk -v v="$vdd" 'BEGIN{printf "%.6g", v/2}')
# Output edge that follows an input rise.
if [ "$func" = buf ]; then e_up=RISE; e_dn=FALL; else e_up=FALL; e_dn=RISE; fi
# Boosted nodes (CELLS column boost, e.g. vp-,vn+): "-" goes below ground while the input is
# high (after its rise), "+" above VDD while it is low. Each is probed inside the extracted
# cell by its label; extresist may split a node into pieces (vp.t0 ...): one piece is probed.
boost_nodes=(); boost_keys=()
for b in ${boost//,/ }; do
  [ "$b" = - ] && continue
  node="${b%[-+]}"; sign="${b: -1}"
  probe=$(grep -owiE "${node}(\.[tn][0-9]+)?" "$netlist" | sort -u | awk -v n="$node" 'tolower($0)==tolower(n) {print; f=1; exit} END {}' )
  [ -n "$probe" ] || probe=$(grep -owiE "${node}(\.[tn][0-9]+)?" "$netlist" | sort -u | head -n 1)
  [ -n "$probe" ] || { echo "line_bench: boosted node $node of $cell not in $netlist" >&2; exit 1; }
  boost_nodes+=("$node:$sign:$probe"); boost_keys+=("boost_$node:$sign")
done
# Every node of the cell, for its forward bias (sim/fwd_verdict.sh): each inner node and each
# piece of a split node, and the output; the input and the supplies are the bench's sources.
mapfile -t inner < <(subckt_nodes "$netlist" "$cell")
[ ${#inner[@]} -gt 0 ] || { echo "line_bench: no inner node of $cell in $netlist" >&2; exit 2; }
probes=(out); for n in "${inner[@]}"; do probes+=("xdut.$n"); done

# deck NCYC: the bench over NCYC cycles, measuring the last one and each node's extremes over
# the cycle before it too (the settled-state test).
deck() {
  local n=$1 a a0 e i
  a=$(t "$n-0.75"); a0=$(t "$n-1.75"); e=$(t "$n+0.25")
  cat <<SPICE
* flboost line bench: $cell ($func) drives ${rc_sum#rcline: }
* corner $corner: $lib, ${temp} C, VDD ${vdd} V; $n input cycles, input edge $TR s
.lib cornerMOSlv.lib $lib
.lib cornerCAP.lib $c_cap
.temp $temp
.include $netlist
.include rcline.spice
Vdd vdd 0 $vdd
Vin in 0 PULSE(0 $vdd $(t 0.25) $TR $TR $(awk -v p="$P" -v r="$TR" 'BEGIN{printf "%.6g", p/2-r}') $P)
Xdut$conn $cell
Xline out far rcline
* steps at most 1/LINE_STEP_DIV of a period, the rest to the truncation error control
.options reltol=$LINE_RELTOL trtol=1
.control
tran $(t 0.0002) $e 0 $(awk -v p="$P" -v d="$LINE_STEP_DIV" 'BEGIN{printf "%.6g", p/d}')
meas tran d_out_inrise TRIG v(in) VAL=$vh RISE=$n TARG v(out) VAL=$vh $e_up=$n
meas tran d_out_infall TRIG v(in) VAL=$vh FALL=$n TARG v(out) VAL=$vh $e_dn=$n
meas tran d_far_inrise TRIG v(in) VAL=$vh RISE=$n TARG v(far) VAL=$vh $e_up=$n
meas tran d_far_infall TRIG v(in) VAL=$vh FALL=$n TARG v(far) VAL=$vh $e_dn=$n
meas tran p_far_inrise TRIG v(in) VAL=$vh RISE=$((n-1)) TARG v(far) VAL=$vh $e_up=$((n-1))
meas tran p_far_infall TRIG v(in) VAL=$vh FALL=$((n-1)) TARG v(far) VAL=$vh $e_dn=$((n-1))
meas tran v_far_inhigh FIND v(far) AT=$(t "$n-0.255")
meas tran v_far_inlow  FIND v(far) AT=$(t "$n+0.245")
meas tran v_out_inhigh FIND v(out) AT=$(t "$n-0.255")
meas tran v_out_inlow  FIND v(out) AT=$(t "$n+0.245")
meas tran q_vdd INTEG i(vdd) FROM=$a TO=$e
meas tran q_in_rise INTEG i(vin) FROM=$a TO=$(t "$n-0.5")
SPICE
  for b in "${boost_nodes[@]}"; do
    IFS=: read -r node sign probe <<<"$b"
    if [ "$sign" = - ]; then echo "meas tran boost_$node MIN v(xdut.$probe) FROM=$a TO=$(t "$n-0.25")"
    else echo "meas tran boost_$node MAX v(xdut.$probe) FROM=$(t "$n-0.25") TO=$e"; fi
  done
  for i in "${!probes[@]}"; do
    echo "meas tran nhi$i MAX v(${probes[$i]}) FROM=$a TO=$e"; echo "meas tran nlo$i MIN v(${probes[$i]}) FROM=$a TO=$e"
    echo "meas tran phi$i MAX v(${probes[$i]}) FROM=$a0 TO=$a"; echo "meas tran plo$i MIN v(${probes[$i]}) FROM=$a0 TO=$a"
  done
  printf '.endc\n.end\n'
}

# Run until settled: 3, 5, 9, 17 cycles (LINE_SETTLE_TRIES runs at most).
try=0; ncyc=3
while :; do
  try=$((try+1))
  deck "$ncyc" > "$run/bench.spice"
  rc=0; (cd "$run" && ngspice -b bench.spice > ngspice.log 2> ngspice.err < /dev/null) || rc=$?
  if [ $rc -ne 0 ]; then
    { echo "cell $cell"; echo "corner $corner $cname"; echo "miss ngspice exited $rc (see $run/ngspice.log)"; echo "verdict error"; } > "$out_txt"
    echo "line_bench $cell $corner: ngspice exited $rc, see $run/ngspice.log" >&2; exit 2
  fi
  # each node's extremes: "node NAME HIGHEST LOWEST PREV_HIGHEST PREV_LOWEST" (empty if a measure failed)
  awk -v list="${probes[*]}" 'BEGIN {n = split(list, p, " ")}
    $2 == "=" && $1 ~ /^(nhi|nlo|phi|plo)[0-9]+$/ {k = substr($1, 1, 3); i = substr($1, 4) + 1; m[k, i] = $3}
    END {for (i = 1; i <= n; i++) {nm = p[i]; sub(/^xdut\./, "", nm); print "node", nm, m["nhi", i], m["nlo", i], m["phi", i], m["plo", i]}}' \
    "$run/ngspice.log" > "$run/nodes.txt"
  settle=$(awk -v vdd="$vdd" -f "$here/settle_change.awk" "$run/nodes.txt" "$run/ngspice.log") || settle=""
  # settled, or no figure (a measure failed: more cycles would not bring it; the verdict says so)
  [ -z "$settle" ] && break
  awk -v s="$settle" -v f="$LINE_SETTLE_FRAC" 'BEGIN {exit !(s <= f)}' && break
  [ "$try" -ge "$LINE_SETTLE_TRIES" ] && break
  ncyc=$((2*ncyc-1))
done

# Measured value of NAME from the log ("name = value ..."), empty if the measure failed.
m() { awk -v n="$1" '$1==n && $2=="=" {print $3; exit}' "$run/ngspice.log"; }
fail=()
declare -A v
for k in d_out_inrise d_out_infall d_far_inrise d_far_infall v_far_inhigh v_far_inlow v_out_inhigh v_out_inlow q_vdd q_in_rise \
         "${boost_keys[@]%:*}"; do
  v[$k]="$(m $k)"
  [ -n "${v[$k]}" ] || fail+=("measure $k failed (see $run/ngspice.log)")
done
# Checks (sim/line_verdict.sh, limits of sim/limits.env): logic, far-end swing, delays and
# every boosted node, on the measured values (a failed measure is left out, and missed there).
{
  echo "function $func"; echo "vdd_V $vdd"
  for k in v_far_inhigh v_far_inlow v_out_inhigh v_out_inlow; do [ -n "${v[$k]}" ] && echo "${k}_V ${v[$k]}"; done
  for k in d_far_inrise d_far_infall; do [ -n "${v[$k]}" ] && echo "${k}_s ${v[$k]}"; done
  for kb in "${boost_keys[@]}"; do k="${kb%:*}"; [ -n "${v[$k]}" ] && echo "boost ${k#boost_} ${kb#*:} ${v[$k]}"; done
  [ -n "$settle" ] && echo "settle_change $settle"
} > "$run/verdict_values.txt"
while read -r line; do fail+=("$line"); done < <(bash "$here/line_verdict.sh" < "$run/verdict_values.txt")
# Forward bias (sim/fwd_verdict.sh): every node's extremes over the last cycle; its own verdict,
# so that a cell over the limit is said (a listed miss of GAPS.md) without failing the bench.
{ echo "vdd_V $vdd"; awk '{print $1, $2, $3, $4}' "$run/nodes.txt"; } > "$run/fwd_values.txt"
bash "$here/fwd_verdict.sh" < "$run/fwd_values.txt" > "$run/fwd.txt"

{
  echo "cell $cell"; echo "function $func"; echo "corner $corner $cname"
  echo "model $lib"; echo "temp_C $temp"; echo "vdd_V $vdd"; echo "netlist $netlist"
  echo "line ${rc_sum#rcline: }"
  echo "swing_tol $SWING_TOL"
  for k in d_out_inrise d_out_infall d_far_inrise d_far_infall; do echo "${k}_s ${v[$k]:-nan}"; done
  for k in v_far_inhigh v_far_inlow v_out_inhigh v_out_inlow; do echo "${k}_V ${v[$k]:-nan}"; done
  # Energy drawn from VDD over one input cycle: VDD * charge (i(vdd) is negative when sourcing).
  echo "energy_per_cycle_J $(awk -v q="${v[q_vdd]:-nan}" -v vdd="$vdd" 'BEGIN{ if (q=="nan") print "nan"; else printf "%.4e", -q*vdd}')"
  # Input capacitance: the charge the input source delivers over the rising input edge / VDD.
  echo "cin_rise_F $(awk -v q="${v[q_in_rise]:-nan}" -v vdd="$vdd" 'BEGIN{ if (q=="nan") print "nan"; else printf "%.4e", -q/vdd}')"
  for kb in "${boost_keys[@]}"; do echo "${kb%:*}_V ${v[${kb%:*}]:-nan}"; done
  echo "input_edge_s $TR"; echo "cycles $ncyc"; echo "settle_change ${settle:-nan}"
  cat "$run/fwd.txt"
  for r in "${fail[@]}"; do echo "miss $r"; done
  if [ ${#fail[@]} -eq 0 ]; then echo "verdict pass"; else echo "verdict fail"; fi
} > "$out_txt"
echo "line_bench $cell $corner: $(tail -n 1 "$out_txt"), $(grep '^fwd_verdict' "$out_txt")  far-end delays $(awk '$1 ~ /^d_far/ {printf "%s ", $2}' "$out_txt")s -> $out_txt"
grep '^miss\|^fwd_miss' "$out_txt" >&2
[ ${#fail[@]} -eq 0 ]
