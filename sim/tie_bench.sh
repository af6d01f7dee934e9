#!/usr/bin/env bash
# Tie bench: one tie cell (extracted netlist) at one corner of config/corners.env, at DC: its
# output level unloaded and with TIE_LOAD_NA drawn toward the opposite rail (sim/limits.env),
# and its static supply power (the Liberty's leakage). The judgement is sim/tie_verdict.sh.
#   tie_bench.sh CELL CORNER NETLIST OUT_TXT        (BENCH_TEMP overrides the temperature)
# Writes OUT_TXT (key value lines, last "verdict pass|fail") and one run folder beside it.
# Exits 1 on any miss.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
. "$here/../config/corners.sh"
. "$here/../char/cell_logic.sh"
. "$here/subckt.sh"
set -a; . "$here/limits.env"; set +a
cell="$1"; corner_name="$2"; netlist="$(readlink -f "$3")"; out_txt="$4"
corner "$corner_name" || exit 2
temp="${BENCH_TEMP:-$c_temp}"; vdd=$c_vdd
[ -s "$netlist" ] || { echo "tie_bench: no netlist $netlist" >&2; exit 1; }
tie_logic "$cell" || exit 1
mkdir -p "$(dirname "$out_txt")"
out_txt="$(cd "$(dirname "$out_txt")" && pwd)/$(basename "$out_txt")"
run="$(dirname "$out_txt")/run/$(basename "$out_txt" .txt)"
rm -rf "$run"; mkdir -p "$run"
bash "$here/spiceinit.sh" "$run"
conn=""
for p in $(subckt_pins "$netlist" "$cell"); do
  case "$p" in "$out_pin") conn+=" out" ;; VDD) conn+=" vdd" ;; VSS) conn+=" vss" ;;
    *) echo "tie_bench: pin $p of $cell has no bench net" >&2; exit 1 ;; esac
done
# the load: a current from the output into ground (tie high) or from VDD into the output (low)
if [ "$logic" = hi ]; then load="Iload out 0"; else load="Iload vdd out"; fi
cat > "$run/bench.spice" <<SPICE
* flboost tie bench: $cell ($logic), corner $corner_name ($c_model, ${temp} C, VDD $vdd V)
.lib cornerMOSlv.lib $c_model
.temp $temp
.include $netlist
Vdd vdd 0 $vdd
Vss vss 0 0
Xdut$conn $cell
$load DC 0
.control
op
let v_out = v(out)
echo "v_out_V \$&v_out" > values.txt
alter Iload dc = ${TIE_LOAD_NA}n
op
let v_ld = v(out)
echo "v_out_loaded_V \$&v_ld" >> values.txt
* the static power unloaded, with VDD as the 0 V reference (VSS at -VDD): a lead's current is
* exact only where its node sits at 0 V, and a tie draws 0.003-1 pW
alter Iload dc = 0
alter Vdd dc = 0
alter Vss dc = -$vdd
op
let p_leak = -$vdd*i(vdd)
echo "leak_W \$&p_leak" >> values.txt
.endc
.end
SPICE
rc=0; (cd "$run" && ngspice -b bench.spice > ngspice.log 2>&1 < /dev/null) || rc=$?
[ $rc -eq 0 ] || { echo "tie_bench $cell $corner_name: ngspice exited $rc, see $run/ngspice.log" >&2; exit 2; }
{ echo "logic $logic"; echo "vdd_V $vdd"; cat "$run/values.txt" 2>/dev/null; } > "$run/verdict_values.txt"
fail=()
while read -r line; do fail+=("$line"); done < <(bash "$here/tie_verdict.sh" < "$run/verdict_values.txt")
{
  echo "cell $cell"; echo "kind tie"; echo "corner $corner_name"; echo "model $c_model"; echo "temp_C $temp"
  echo "netlist $netlist"; echo "load_nA $TIE_LOAD_NA"; echo "tol $TIE_TOL"
  cat "$run/verdict_values.txt"
  for r in "${fail[@]}"; do echo "miss $r"; done
  if [ ${#fail[@]} -eq 0 ]; then echo "verdict pass"; else echo "verdict fail"; fi
} > "$out_txt"
echo "tie_bench $cell $corner_name: $(tail -n 1 "$out_txt") -> $out_txt"
grep '^miss' "$out_txt" >&2
[ ${#fail[@]} -eq 0 ]
