#!/usr/bin/env bash
# The reconstruction of fl_bufrc_ee checked against the paper: every device's state at T1 and
# T2 (paper_states.txt) from the node voltages of a line transient (states.spice, the line of
# config/line.env or $LINE_ENV, PERIOD_NS of sim/limits.env, the line bench's input edge of
# sim/in_edge.sh).
#   states.sh CORNER OUT_MD [NETLIST [CELL]]    (default: cells/fl_bufrc_ee_4, fl_bufrc_ee_4)
# Gate drive per device: NMOS Vgs = Vg - min(Vd,Vs), PMOS Vsg = max(Vd,Vs) - Vg; on when it is
# at least VDD/2, off when at most OFF_MAX_V, weak between. For the devices of Table 1 it also
# gives the drive taken from the boosted terminal, as Table 1 writes it.
# Writes OUT_MD (a markdown table, last line "states: ...") and a run folder beside it.
# Exits 1 if any device's state differs from the paper's (or is weak), 2 on a bench failure.
set -u
here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
. "$root/config/kit.sh"
. "$root/config/corners.sh"
. "$root/sim/subckt.sh"
. "$root/sim/in_edge.sh"
load_env "$root/sim/limits.env"
OFF_MAX_V=0.1
corner_name="$1"; out="$2"
netlist="$(readlink -f "${3:-$root/cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice}")"; cell="${4:-fl_bufrc_ee_4}"
corner "$corner_name" || exit 2
mkdir -p "$(dirname "$out")"
run="$(cd "$(dirname "$out")" && pwd)/run/$(basename "$out" .md)"
rm -rf "$run"; mkdir -p "$run"
tclsh "$root/sim/rcline.tcl" "${LINE_ENV:-$root/config/line.env}" "$KIT_TECH_LEF" "$run/rcline.spice" "$corner_name" "$c_temp" > /dev/null || exit 2
tr=$(in_edge_s) || { echo "states: no input slew in char/char.env" >&2; exit 2; }
awk -v p="$PERIOD_NS" -v t="$tr" 'BEGIN {printf ".param per=%g tr=%g\n", p*1e-9, t}' > "$run/params.inc"
printf '.include %s\n.subckt dut A X VDD VSS\nXc %s %s\n.ends dut\n' "$netlist" "$(subckt_pins "$netlist" "$cell")" "$cell" > "$run/dut.inc"
# every internal net of the cell's devices, probed at T2 and T1 (pins: A = in, X = out)
nodes=$(awk '/^X/ {for (i = 2; i <= 5; i++) print tolower($i)}' "$netlist" | sort -u | grep -vxE 'a|x|vdd|vss')
for n in $nodes; do
  echo ".meas tran t2_$n FIND v(xdut.xc.$n) AT={1.745*per}"
  echo ".meas tran t1_$n FIND v(xdut.xc.$n) AT={2.245*per}"
done > "$run/probes.inc"
printf '.meas tran t2_a FIND v(in) AT={1.745*per}\n.meas tran t1_a FIND v(in) AT={2.245*per}\n.meas tran t2_x FIND v(out) AT={1.745*per}\n.meas tran t1_x FIND v(out) AT={2.245*per}\n' >> "$run/probes.inc"
bash "$here/run_deck.sh" "$here/states.spice" "$run" "$corner_name" || exit 2
awk '$2 == "=" && $1 ~ /^t[12]_/ {print $1, $3}' "$run/ngspice.log" > "$run/meas.txt"

awk -v vdd="$c_vdd" -v offmax="$OFF_MAX_V" -v meas="$run/meas.txt" -v paper="$here/paper_states.txt" -v corner="$corner_name" '
BEGIN {
  while ((getline l < meas) > 0) { split(l, f, " "); m[f[1]] = f[2] }
  while ((getline l < paper) > 0) { if (l ~ /^#/ || l !~ /[^ ]/) continue
    split(l, f, " "); e[f[1], 1] = f[2]; e[f[1], 2] = f[3]; tb[f[1]] = f[4]; npaper++ }
  printf "corner %s, VDD %s V. Drive: NMOS Vgs = Vg - min(Vd,Vs), PMOS Vsg = max(Vd,Vs) - Vg; on >= VDD/2, off <= %s V.\n\n", corner, vdd, offmax
  print "| device | T1: drive (V) | T1: abs Vds (V) | T1: state / paper | T2: drive (V) | T2: abs Vds (V) | T2: state / paper | Table 1 form (from the boosted node) |"
  print "|---|---|---|---|---|---|---|---|"
}
function v(node, st,   k) { node = tolower(node); if (node == "vdd") return vdd; if (node == "vss") return 0
  k = st "_" node; if (!(k in m)) { print "states.sh: no measure " k > "/dev/stderr"; missing = 1; return 0 } return m[k] }
function f3(x,   s) { s = sprintf("%.3f", x); return s == "-0.000" ? "0.000" : s }
function state(g) { return g >= vdd/2 ? "on" : (g <= offmax ? "off" : "weak") }
/^X/ && $6 ~ /^sg13_lv_/ {
  dev = $1; p = ($6 ~ /pmos/); seen++
  if (!((dev, 1) in e)) { print "states.sh: " dev " is not in " paper > "/dev/stderr"; bad++; next }
  row = "| " dev " (" (p ? "pmos" : "nmos") ")"; t1 = ""
  for (k = 1; k <= 2; k++) {
    st = "t" k; vd = v($2, st); vg = v($3, st); vs = v($4, st)
    g = p ? ((vd > vs ? vd : vs) - vg) : (vg - (vd < vs ? vd : vs))
    ds = vd - vs; if (ds < 0) ds = -ds
    got = state(g); ok = (got == e[dev, k]); if (!ok) bad++
    row = row sprintf(" | %s | %s | %s / %s%s", f3(g), f3(ds), got, e[dev, k], ok ? "" : " **MISMATCH**")
    if (tb[dev] != "-") { b = v(tb[dev], st); t1 = t1 sprintf("%sT%d %s = %+.3f", k == 2 ? ", " : "", k, p ? "Vsg" : "Vgs", p ? b - vg : vg - b) }
  }
  print row " | " (t1 == "" ? "-" : t1) " |"
}
END {
  if (seen != npaper) { printf "states.sh: %d devices in the netlist, %d in the paper table\n", seen, npaper > "/dev/stderr"; bad++ }
  printf "\nBoosted nodes: T2 vp %.3f, vneg1 %.3f, vneg2 %.3f, vx %.3f V; T1 vn %.3f, vpos1 %.3f, vpos2 %.3f, vx %.3f V.\n", \
    m["t2_vp"], m["t2_vneg1"], m["t2_vneg2"], m["t2_vx"], m["t1_vn"], m["t1_vpos1"], m["t1_vpos2"], m["t1_vx"]
  if (missing) bad++
  print bad ? "states: MISMATCH (" bad ")" : "states: all as the paper says"
  exit bad ? 1 : 0
}' "$netlist" > "$out"
rc=$?
echo "states $cell $corner_name: $(tail -n 1 "$out") -> $out"
exit $rc
