#!/usr/bin/env bash
# DC output level of a tie cell at every corner of config/corners.env (sim/line_bench.sh's model
# set-up), its output loaded by a current toward the opposite rail (default 1 nA), from a netlist
# (the extracted cell, or the schematic). Prints one line per corner: corner, VDD, output level,
# the inner node n0 (schematic only), and the output's distance from its rail.
#   tie_dc.sh CELL NETLIST [LOAD_A]      CELL of kind tie in cells/CELLS (logic hi | lo)
set -u
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../config/kit.sh"
. "$here/../config/corners.sh"
. "$here/../sim/subckt.sh"
cell="$1"; net="$(readlink -f "$2")"; load="${3:-1e-9}"
read -r kind out logic < <(awk -v c="$cell" '!/^#/ && $1==c {print $2, $4, $5}' "$here/../cells/CELLS")
[ "$kind" = tie ] || { echo "tie_dc: $cell is no tie cell in cells/CELLS" >&2; exit 1; }
run="$FLBOOST_ROOT/build/studies/tie_dc/$cell"; rm -rf "$run"; mkdir -p "$run"
bash "$here/../sim/spiceinit.sh" "$run"
conn=""
for p in $(subckt_pins "$net" "$cell"); do
  case "$p" in "$out") conn+=" out" ;; VDD) conn+=" vdd" ;; VSS) conn+=" 0" ;; *) echo "tie_dc: pin $p?" >&2; exit 1 ;; esac
done
for k in $(corner_list); do
  corner "$k" || exit 1
  # the load pulls toward the opposite rail: out -> 0 for hi, vdd -> out for lo
  if [ "$logic" = hi ]; then iload="Iload out 0 DC $load"; else iload="Iload vdd out DC $load"; fi
  cat > "$run/$k.spice" <<SPICE
* $cell DC level, corner $k ($c_model, $c_temp C, VDD $c_vdd V), load $load A
.lib cornerMOSlv.lib $c_model
.temp $c_temp
.include $net
Vdd vdd 0 $c_vdd
X1$conn $cell
$iload
.control
op
print v(out)
print v(x1.n0)
.endc
.end
SPICE
  (cd "$run" && ngspice -b "$k.spice" > "$k.log" 2>&1 < /dev/null)
  v=$(awk '$1=="v(out)" {print $3}' "$run/$k.log")
  [ -n "$v" ] || { echo "tie_dc: no result at $k (see $run/$k.log)" >&2; exit 1; }
  n0=$(awk '$1=="v(x1.n0)" {print $3}' "$run/$k.log")
  if [ "$logic" = hi ]; then d=$(awk -v a="$c_vdd" -v b="$v" 'BEGIN{printf "%.3g", a-b}'); else d=$(awk -v b="$v" 'BEGIN{printf "%.3g", b}'); fi
  echo "$cell $k VDD $c_vdd V: $out = $v V ($d V from its rail, load $load A)${n0:+, n0 = $n0 V}"
done
