#!/usr/bin/env bash
# Hold a tie cell's Liberty entries (its output's function, cell_leakage_power) against a
# simulation of its own: a DC sweep of the supply from 0 V up to the corner's VDD (continuation,
# not the characterisation's operating point), the static power taken from the ground lead's
# current (not the supply's), the output level at the top of the sweep.
#   tie.sh [--meas MEAS] <cell> <corner> <lib> [netlist]
# One line per entry, "ok  " or "MISS"; exit 1 on a miss. --meas: judge the "level V" and
# "leak W" lines of MEAS (as the bench writes them) instead of simulating: the tests feed the
# judgement values at its tolerances.
# Tolerances: the output within TIE_TOL * VDD of the rail its function names (sim/limits.env),
# the leakage within TOL_LEAK_REL or TOL_TIE_LEAK_PW (verify/verify.env).
set -u
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
. "$here/../config/corners.sh"
. "$here/../char/cell_logic.sh"
. "$here/../sim/subckt.sh"
load_env "$here/verify.env" "$here/../sim/limits.env"
meas=""
[ "${1:-}" = --meas ] && { meas="$2"; shift 2; }
cell="$1"; corner_name="$2"; lib="$3"; netlist="${4:-$FLBOOST_ROOT/build/extract/$cell/$cell.rc.spice}"
corner "$corner_name" || exit 2
tie_logic "$cell" || exit 2
[ -s "$lib" ] || { echo "MISS input: no Liberty $lib"; exit 1; }
if [ -z "$meas" ]; then
  [ -s "$netlist" ] || { echo "MISS input: no netlist $netlist"; exit 1; }
  netlist="$(readlink -f "$netlist")"
  run="$FLBOOST_ROOT/build/verify/run/$corner_name/$cell.$$"
  rm -rf "$run"; mkdir -p "$run"; trap 'rm -rf "$run"' EXIT
  bash "$here/../sim/spiceinit.sh" "$run"
  conn=""
  for p in $(subckt_pins "$netlist" "$cell"); do
    case "$p" in "$out_pin") conn+=" out" ;; VDD) conn+=" vdd" ;; VSS) conn+=" vss" ;;
      *) echo "MISS input: pin $p of $cell has no bench net"; exit 1 ;; esac
  done
  cat > "$run/bench.spice" <<SPICE
* flboost verify: tie $cell at $corner_name ($c_model, $c_temp C, $c_vdd V), DC sweep of the supply
.lib cornerMOSlv.lib $c_model
.temp $c_temp
.include $netlist
Vdd vdd 0 0
Vss vss 0 0
Xdut$conn $cell
.control
dc Vdd 0 $c_vdd 0.01
let n = length(v(out)) - 1
let vo = v(out)[n]
let pl = $c_vdd*i(vss)[n]
echo "level \$&vo" > meas.txt
echo "leak \$&pl" >> meas.txt
.endc
.end
SPICE
  rc=0; (cd "$run" && ngspice -b bench.spice > ngspice.log 2>&1 < /dev/null) || rc=$?
  [ $rc -eq 0 ] || { echo "MISS measurement: ngspice exited $rc (see $run/ngspice.log)"; trap - EXIT; exit 1; }
  meas="$run/meas.txt"
fi
read -r level leak < <(awk '$1 == "level" {l = $2} $1 == "leak" {p = $2} END {if (l != "" && p != "") print l, p}' "$meas" 2>/dev/null)
[ -n "${leak:-}" ] || { echo "MISS measurement: no level and leak in $meas"; trap - EXIT; exit 1; }
# the tie's entries in the Liberty file: its output pin's function and cell_leakage_power (pW)
read -r fn lk < <(awk -v c="  cell ($cell) {" '$0 == c {on = 1} on && /^  }$/ {exit}
  on && $1 == "function" {f = $3; gsub(/[";]/, "", f)} on && $1 == "cell_leakage_power" {p = $3; sub(/;/, "", p)}
  END {print f, p}' "$lib")
bad=0
if [ -z "$fn" ] || [ -z "$lk" ]; then echo "MISS liberty: no function or cell_leakage_power of $cell in $lib"; exit 1; fi
awk -v f="$fn" -v v="$level" -v vdd="$c_vdd" -v t="$TIE_TOL" -v c="$cell" -v k="$corner_name" 'BEGIN {
  rail = (f == "1") ? vdd : 0; d = v - rail; if (d < 0) d = -d
  ok = (f == "1" || f == "0") && d <= t * vdd
  printf "%s function %s %s: lib \"%s\", sim output %.5f V (|d| from the rail %.3g V, tol %.3g V)\n", ok ? "ok  " : "MISS", c, k, f, v, d, t * vdd
  exit !ok }' || bad=1
awk -v l="$lk" -v s="$leak" -v rel="$TOL_LEAK_REL" -v fl="$TOL_TIE_LEAK_PW" -v c="$cell" -v k="$corner_name" 'BEGIN {
  s = s * 1e12; d = l - s; if (d < 0) d = -d; t = rel * (s < 0 ? -s : s); if (t < fl) t = fl
  printf "%s cell_leakage_power %s %s: lib %.6g pW, sim %.6g pW (|d| %.3g, tol %.3g)\n", (d <= t) ? "ok  " : "MISS", c, k, l, s, d, t
  exit d > t }' || bad=1
exit $bad
