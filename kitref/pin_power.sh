#!/usr/bin/env bash
# Pin capacitance and internal power by definition, measured on the kit anchor's cells
# (config/kit_anchor.env: KIT_ANCHOR_CELLS) at the kit's typical corner on the kit Liberty's own
# axes: kitref/pin_power.sp.in (char/bench_char.sp.in's edges, more measured per half window) on
# each cell's extraction (build/kitref/extract/<cell>/<cell>.rc.spice) and on the kit's
# unextracted netlist; every table point. The candidate definitions are computed from the same
# runs and compared with the kit's rise/fall_capacitance (and _range) and rise/fall_power.
#   pin_power.sh RUN_DIR OUT.md        (`make kit-pin-power`)
# Fails (non-zero) unless every run of every cell measured every point: no partial table.
set -eu
here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/.." && pwd)"
. "$root/config/kit.sh"
load_env "$root/config/kit_anchor.env"
. "$root/char/char.env"
. "$root/sim/subckt.sh"
dir="$(realpath -m "$1")"; out="$(realpath -m "$2")"
py="$root/.venv/bin/python"
klib="$KIT/libs.ref/sg13g2_stdcell/lib/$KIT_ANCHOR_LIB"
kspice="$KIT/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# The delay-equivalent capacitance: xdut2's input through RS = TAU_EQ / (the kit's capacitance),
# an RC of about 50 ps on the kit's own figure (a fifth of the table's fastest 20-80 % slew is
# 4 ps; its slowest ramp is 4.2 ns).
TAU_EQ=50e-12
# at most 2 ngspice runs at once (shared cores), one thread each (sim/spiceinit.sh)
JOBS=2
mkdir -p "$dir"
runs=()
for cell in $KIT_ANCHOR_CELLS; do
  ext="$root/build/kitref/extract/$cell/$cell.rc.spice"
  [ -s "$ext" ] || { echo "pin_power: no extraction $ext (make kit-extract)" >&2; exit 2; }
  [ -s "$root/build/kitref/anchor/$cell/$cell.raw" ] || { echo "pin_power: no anchor raw of $cell (make kit-anchor)" >&2; exit 2; }
  axes="$("$py" "$here/kit_lib.py" axes "$klib" "$cell")" || { echo "pin_power: no axes of $cell" >&2; exit 2; }
  slews="$(awk '$1 == "slews" {print $2}' <<< "$axes")"; loads="$(awk '$1 == "loads" {print $2}' <<< "$axes")"
  ckit="$(awk -v c="$cell" '$0 ~ "cell \\(\"?"c"\"?\\)" {f = 1} f && $1 == "capacitance" {gsub(";", "", $3); print $3; exit}' "$klib")"
  [ -n "$ckit" ] || { echo "pin_power: no capacitance of $cell in $klib" >&2; exit 2; }
  rs="$(awk -v t="$TAU_EQ" -v c="$ckit" 'BEGIN {printf "%.0f", t / (c * 1e-12)}')"
  case "$cell" in
    sg13g2_inv_*) in=A; o=Y; up1=0 ;;
    sg13g2_buf_*) in=A; o=X; up1=1 ;;
    *) echo "pin_power: $cell is neither a kit inverter nor a kit buffer" >&2; exit 2 ;;
  esac
  for kind in ext sch f1; do
    run="$dir/${cell}_$kind"
    rm -rf "$run"; mkdir -p "$run"
    case $kind in
      ext) net="$ext" ;;
      sch) net="$kspice" ;;
      # the kit's netlist with every multi-finger device as ng single fingers (w/ng, m x ng,
      # junction areas and perimeters / ng): the model spreads a device's gate fringe over its
      # fingers, so this shows how much gate charge the finger count takes away
      f1) net="$run/$cell.f1.spice"
          "$py" - "$kspice" "$cell" > "$net" <<'PY' || { echo "pin_power: no single-finger netlist of $cell" >&2; exit 2; }
import sys
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
def num(x):
    return float(x[:-1]) * SI[x[-1]] if x[-1] in SI else float(x)
on = False
for line in open(sys.argv[1]):
    w = line.split()
    if w[:2] == [".subckt", sys.argv[2]]:
        on = True
    if not on:
        continue
    if w and w[0][0] in "Xx":
        kv = dict(t.split("=", 1) for t in w if "=" in t)
        ng = int(num(kv.get("ng", "1")))
        if ng > 1:
            for k in ("ad", "as", "pd", "ps", "w"):
                kv[k] = "%.6g" % (num(kv[k]) / ng)
            kv["m"] = "%d" % (int(num(kv.get("m", "1"))) * ng)
            kv["ng"] = "1"
            line = " ".join([t for t in w if "=" not in t] + ["%s=%s" % (k, v) for k, v in kv.items()]) + "\n"
    sys.stdout.write(line)
    if w and w[0] == ".ends":
        break
if not on:
    sys.exit(1)
PY
          ;;
    esac
    pins="$(subckt_pins "$net" "$cell")"
    [ -n "$pins" ] || { echo "pin_power: no .subckt $cell in $net" >&2; exit 2; }
    pins2="$(for p in $pins; do case "$p" in "$in") echo in2 ;; "$o") echo out2 ;; VDD) echo vdd2 ;; VSS) echo vss2 ;; *) echo "$p" ;; esac; done | xargs)"
    bash "$root/sim/spiceinit.sh" "$run"
    sed -e "s|@CELL@|$cell|g" -e "s|@MOSLIB@|$KIT_MODEL|g" -e "s|@CAPLIB@|$KIT_CAP|g" -e "s|@NETLIST@|$net|g" \
        -e "s|@TEMP@|$KIT_TEMP|g" -e "s|@VDD@|$KIT_VDD|g" -e "s|@IN@|$in|g" -e "s|@OUT@|$o|g" \
        -e "s|@PINS@|$pins|g" -e "s|@PINS2@|$pins2|g" -e "s|@RS@|$rs|g" -e "s|@UP1@|$up1|g" \
        -e "s|@SLEWS@|${slews//,/ }|g" -e "s|@LOADS@|${loads//,/ }|g" -e "s|@SETTLE@|$SETTLE_KIT|g" \
        -e "s|@HOLDMIN@|$HOLD_MIN_KIT|g" -e "s|@TRIES@|$MAX_TRIES|g" -e "s|@RAMPSEGS@|$RAMP_SEGS|g" \
        -e "s|@RAW@|out.raw|g" "$here/pin_power.sp.in" > "$run/deck.sp"
    echo "$cell $kind $up1 $rs $slews $loads" > "$run/info"
    runs+=("$run")
  done
done
# the runs, at most JOBS at once, the largest cells first
for run in $(printf '%s\n' "${runs[@]}" | tac); do
  while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n || true; done
  (cd "$run" && ngspice -b deck.sp > ngspice.out 2>&1; echo $? > rc) &
done
wait
fail=0
for run in "${runs[@]}"; do
  read -r cell kind up1 rs slews loads < "$run/info"
  want=$(( 2 * $(tr ',' '\n' <<< "$slews" | wc -l) * $(tr ',' '\n' <<< "$loads" | wc -l) ))
  n=$(grep -c '^pt ' "$run/out.raw" 2>/dev/null || true)
  if [ "$(cat "$run/rc")" != 0 ] || [ "$n" != "$want" ] || ! grep -q '^end' "$run/out.raw"; then
    echo "pin_power: $cell ($kind): $n of $want half windows measured (see $run/ngspice.out)" >&2
    grep -E 'unsettled|rror' "$run/out.raw" "$run/ngspice.out" 2>/dev/null | head -5 >&2 || true
    fail=1
  fi
done
[ $fail = 0 ] || exit 1
mkdir -p "$(dirname "$out")"
PYTHONPATH="$here" "$py" - "$klib" "$dir" "$root/build/kitref/anchor" "$KIT_VDD" "$TAU_EQ" $KIT_ANCHOR_CELLS > "$out.tmp" <<'PY' || { rm -f "$out.tmp"; echo "pin_power: the analysis failed: no report written" >&2; exit 1; }
"""kitref/pin_power.sh's analysis: candidate definitions of pin capacitance and internal energy
from the runs of kitref/pin_power.sp.in, against the kit's Liberty. Writes markdown to stdout."""
import math
import os
import statistics
import sys

from kit_lib import kit_cell, tables

klib, rdir, adir, vdd, tau_eq = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]), float(sys.argv[5])
cells = sys.argv[6:]
KINDS = ("ext", "sch", "f1")
F = ("w i j tr cload t_o50 v_in_o50 q_rs q_10 q_20 q_50 q_80 q_90 q_re q_o50 q_we q_vdd q_vss e_in "
     "q_load t_pin50 t_w t_in50 v_ws v_we").split()


def die(msg):
    sys.exit("pin_power: " + msg)


def read_run(path):
    pts = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0] == "pt":
                d = dict(zip(F, [float(x) for x in w[1:]]))
                pts[(int(d["w"]), int(d["i"]), int(d["j"]))] = d
    return pts


def info(run):
    with open(os.path.join(run, "info")) as f:
        cell, kind, up1, rs, slews, loads = f.read().split()
    return int(up1), float(rs), [float(x) for x in slews.split(",")], [float(x) for x in loads.split(",")]


def kit_pin(cell):
    lib = kit_cell(klib, cell)
    c = [g for g in lib.get_groups("cell") if str(g.args[0]).strip('"') == cell][0]
    for p in c.get_groups("pin"):
        a = {x.name: x.value for x in p.attributes}
        if str(a.get("direction")).strip('"') == "input":
            return a
    die("no input pin of %s" % cell)


def anchor_leak(cell):
    """Per input state: (VDD's power W, the current into the input A), as char/char_cell.sh writes them."""
    leak = {}
    path = os.path.join(adir, cell, cell + ".raw")
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0] == "leak":
                # a raw of the form before (no input current) would book no input leakage: refuse it
                if len(w) != 4:
                    die("%s: leakage line %r is not \"leak STATE P_VDD_W I_IN_A\" (make kit-anchor)" % (path, line.strip()))
                leak[int(w[1])] = (float(w[2]), float(w[3]))
    if set(leak) != {0, 1}:
        die("no leakage of both states in the anchor raw of %s" % cell)
    return leak


def ramp_rc_delay(tau, T):
    """50 % crossing of an RC (tau) driven by a linear 0-100 % ramp of T, behind the ramp's own."""
    def v(t):
        if t <= T:
            return (t - tau * (1 - math.exp(-t / tau))) / T
        vT = (T - tau * (1 - math.exp(-T / tau))) / T
        return 1 - (1 - vT) * math.exp(-(t - T) / tau)
    lo, hi = 0.0, T + 50 * tau
    for _ in range(200):
        m = (lo + hi) / 2
        lo, hi = (m, hi) if v(m) < 0.5 else (lo, m)
    return (lo + hi) / 2 - T / 2


def tau_of_delay(d, T):
    lo, hi = 1e-18, 1e-6
    if not ramp_rc_delay(lo, T) < d < ramp_rc_delay(hi, T):
        return float("nan")
    for _ in range(200):
        m = math.sqrt(lo * hi)
        lo, hi = (m, hi) if ramp_rc_delay(m, T) < d else (lo, m)
    return math.sqrt(lo * hi)


# -- pin capacitance: per edge (w 1: the input rises, kit rise_capacitance; w 2: it falls)
CAPDEF = [
    ("ramp", "input ramp only (0-100 %): Q / VDD"),
    ("in2080", "input 20-80 %: Q / (0.6 VDD)"),
    ("in1090", "input 10-90 %: Q / (0.8 VDD)"),
    ("in50", "ramp start to input 50 %: Q / (0.5 VDD)"),
    ("out50", "ramp start to output 50 %: Q / (input swing by then)"),
    ("settled", "whole edge, settled (the project's): Q / VDD"),
    ("delay_eq", "delay-equivalent: RC of the same input 50 % delay through RS"),
]


def caps(d, rs):
    s = -1.0 if d["w"] == 1 else 1.0
    swing_o = d["v_in_o50"] if d["w"] == 1 else vdd - d["v_in_o50"]
    tau = tau_of_delay(d["t_pin50"], d["tr"])
    return {
        "ramp": s * (d["q_re"] - d["q_rs"]) / vdd,
        "in2080": s * (d["q_80"] - d["q_20"]) / (0.6 * vdd),
        "in1090": s * (d["q_90"] - d["q_10"]) / (0.8 * vdd),
        "in50": s * (d["q_50"] - d["q_rs"]) / (0.5 * vdd),
        "out50": s * (d["q_o50"] - d["q_rs"]) / swing_o,
        "settled": s * d["q_we"] / vdd,
        "delay_eq": tau / rs,
    }


# -- internal energy per output edge: candidates (leakage: VDD's over the held states and the
# input's DC charge over them, booked as the project books them)
PDEF = [
    ("project", "the project's: VDD energy - VDD's leakage + VDD/2 x the input's charge (DC leakage charge out) - VDD x load charge from the pull-up"),
    ("project_noleak", "the project's, neither leakage taken out"),
    ("vdd_lead", "the VDD lead's alone (the project's before): VDD energy - leakage - VDD x load charge from the pull-up"),
    ("half_cv2", "VDD energy - leakage - 0.5 C VDD^2 on both edges"),
    ("vdd_lead_plus_ein", "the VDD lead's + the input source's energy of the edge"),
    ("vdd_lead_minus_ein", "the VDD lead's - the input source's energy of the edge"),
    ("rail_mean", "mean of VDD's and VSS's energy - leakage - 0.5 VDD x the load's charge swing"),
    ("vss_rail", "VSS's energy (VDD x charge to VSS) - leakage - VDD x load charge to VSS"),
    ("cycle_half", "half the cycle's project energy on each edge"),
]


def energies(d, leak_w, q_dc):
    """leak_w: VDD's leakage energy over the held states; q_dc: the input's DC leakage charge over them."""
    e_vdd = -vdd * d["q_vdd"]
    e_vss = vdd * d["q_vss"]
    e_in = -d["e_in"]
    dq = d["cload"] * (d["v_we"] - d["v_ws"])
    up = d["v_we"] > d["v_ws"]
    # q_we is the input source's charge (negative: into the cell)
    q_in = -d["q_we"] - q_dc
    vlead = e_vdd - leak_w - vdd * d["q_load"]
    # half the input's charge: the mean of what the VDD and VSS leads carry of it (char/make_lib.py)
    proj = vlead + 0.5 * vdd * q_in
    return {
        "project": proj,
        "project_noleak": e_vdd + 0.5 * vdd * -d["q_we"] - vdd * d["q_load"],
        "vdd_lead": vlead,
        "half_cv2": e_vdd - leak_w - 0.5 * d["cload"] * vdd * vdd,
        "vdd_lead_plus_ein": vlead + e_in,
        "vdd_lead_minus_ein": vlead - e_in,
        "rail_mean": (e_vdd + e_vss) / 2 - leak_w - 0.5 * vdd * abs(dq),
        "vss_rail": e_vss - leak_w - (0.0 if up else vdd * (-dq)),
    }, up


def pct(a, b):
    return 100.0 * (a - b) / b


def fmtp(x):
    return "%+.1f" % x


print("# Kit pin capacitance and internal power by definition (`make kit-pin-power`)")
print()
print("Written by kitref/pin_power.sh (`make kit-pin-power`, not part of `make all`): the kit anchor's")
print("cells (%s), each as extracted from the kit's GDS by the project's Magic flow (ext), as the" % ", ".join(cells))
print("kit's unextracted netlist (sch) and as that netlist with every multi-finger device split into")
print("single fingers (f1), simulated at the kit's typical corner")
print("(mos_tt, 25 C, %.2f V) by kitref/pin_power.sp.in: char/bench_char.sp.in's input edges (two" % vdd)
print("cycles per point, linear ramps of slew/0.6, settled within 0.1 %, the second cycle measured) at")
print("every point of each cell's own kit tables (7 x 7: the four corners, the centre and the")
print("smallest-slew row among them). All figures are from that run. Kit = the kit's typical Liberty")
print("(sg13g2_stdcell_typ_1p20V_25C), deviation = (measured - kit) / kit.")
print()

# ---------------------------------------------------------------- pin capacitance
capres = {}   # (cell, kind, edge, def) -> list over points
rsv = {}
for cell in cells:
    for kind in KINDS:
        run = os.path.join(rdir, "%s_%s" % (cell, kind))
        up1, rs, slews, loads = info(run)
        rsv[cell] = rs
        pts = read_run(os.path.join(run, "out.raw"))
        if len(pts) != 2 * len(slews) * len(loads):
            die("%s: %d half windows" % (run, len(pts)))
        for (w, i, j), d in sorted(pts.items()):
            for k, v in caps(d, rs).items():
                capres.setdefault((cell, kind, w, k), []).append((i, j, v))

print("## 1. Pin capacitance (fF): mean [least .. greatest] over the 49 points (`make kit-pin-power`)")
print()
print("Input charge per edge (from the input source, running trapezoidal integral) over a window,")
print("divided by the input's voltage swing over that window (VDD for the full ramp and the settled")
print("edge). Delay-equivalent: a second copy of the cell takes the same ramp through RS = 50 ps /")
print("(the kit's capacitance) (%s); the capacitor that delays an RC's 50 %% crossing behind the" %
      ", ".join("%s %.0f ohm" % (c, rsv[c]) for c in cells))
print("ramp's by as much as the cell's input pin is (RC response to a linear ramp, solved for RC).")
print("ext = the project's extraction; sch = the kit's unextracted netlist; f1 = the same with every")
print("multi-finger device as single fingers (w/ng, m x ng). Rise = the input rises (rise_capacitance).")
print()
summ = {}
for cell in cells:
    kp = kit_pin(cell)
    kr, kf = kp["rise_capacitance"] * 1e3, kp["fall_capacitance"] * 1e3
    rr = [x * 1e3 for x in kp["rise_capacitance_range"]]
    fr = [x * 1e3 for x in kp["fall_capacitance_range"]]
    print("### %s (kit: rise %.3f [%.3f .. %.3f], fall %.3f [%.3f .. %.3f])" % (cell, kr, rr[0], rr[1], kf, fr[0], fr[1]))
    print()
    print("| window | rise, ext | rise, sch | rise, f1 | fall, ext | fall, sch | fall, f1 | mean vs kit (%): rise ext / sch / f1, fall ext / sch / f1 |")
    print("|---|---|---|---|---|---|---|---|")
    for key, desc in CAPDEF:
        cols, devs = [], []
        for w, kv, kr_ in ((1, kr, rr), (2, kf, fr)):
            for kind in KINDS:
                vals = [v * 1e15 for (_, _, v) in capres[(cell, kind, w, key)]]
                if any(math.isnan(v) for v in vals):
                    die("%s %s %s: a delay-equivalent capacitance could not be solved" % (cell, kind, key))
                m = statistics.mean(vals)
                cols.append("%.3f [%.3f .. %.3f]" % (m, min(vals), max(vals)))
                devs.append(pct(m, kv))
                summ.setdefault((key, kind), []).append((pct(m, kv), pct(min(vals), kr_[0]), pct(max(vals), kr_[1])))
        print("| %s | %s | %s |" % (desc, " | ".join(cols), " / ".join(fmtp(x) for x in devs)))
    print()

print("### Summary over the three cells and both edges (deviation from the kit, %)")
print()
print("| window | netlist | mean vs kit's figure: median [least .. greatest] | least vs range's low end: median | greatest vs range's high end: median |")
print("|---|---|---|---|---|")
for key, desc in CAPDEF:
    for kind in KINDS:
        s = summ[(key, kind)]
        a = [x[0] for x in s]
        print("| %s | %s | %s [%s .. %s] | %s | %s |" % (desc, kind, fmtp(statistics.median(a)), fmtp(min(a)), fmtp(max(a)),
                                                      fmtp(statistics.median(x[1] for x in s)),
                                                      fmtp(statistics.median(x[2] for x in s))))
print()

# ---------------------------------------------------------------- internal power
print("## 2. Internal energy per output edge against the kit's rise_power / fall_power (`make kit-pin-power`)")
print()
print("Candidates, per point, from the same runs; rise = the output rises (the kit's rise_power of")
print("the output pin). Leakage of the held states: the kit anchor's operating points of each")
print("extraction (build/kitref/anchor/<cell>/<cell>.raw: VDD's power and the current into the input")
print("in each input state), booked over the window as the project books them (VDD's leakage energy")
print("out of VDD's energy, the input's DC leakage charge out of its charge), for every netlist (the")
print("project's rows with and without them show how little they move).")
print("Each cell: median deviation (%) over its 49 points (the largest). Last column: over all 294")
print("figures (3 cells x 2 edges x 49 points), the median and the largest |deviation| (%).")
print()


def window_energies(d, leak):
    """The candidates of one window; the held states change at the input's 50 % (as char/make_lib.py)."""
    before, after = (0, 1) if d["w"] == 1 else (1, 0)
    t1, t2 = d["t_in50"], d["t_w"] - d["t_in50"]
    lw = leak[before][0] * t1 + leak[after][0] * t2
    q_dc = leak[before][1] * t1 + leak[after][1] * t2
    return energies(d, lw, q_dc)


SUMS = ("project", "vdd_lead", "rail_mean")
pres, chk, pts_of = {}, [], {}
for cell in cells:
    leak = anchor_leak(cell)
    kt = tables(kit_cell(klib, cell), cell)
    at = tables(kit_cell(os.path.join(adir, cell, cell + ".lib"), cell), cell)
    for kind in KINDS:
        run = os.path.join(rdir, "%s_%s" % (cell, kind))
        up1, rs, slews, loads = info(run)
        pts = read_run(os.path.join(run, "out.raw"))
        pts_of[(cell, kind)] = (pts, slews, loads, leak, kt)
        for i in range(len(slews)):
            for j in range(len(loads)):
                e = {}
                for w in (1, 2):
                    en, up = window_energies(pts[(w, i, j)], leak)
                    e["rise" if up else "fall"] = en
                if set(e) != {"rise", "fall"}:
                    die("%s %s (%d, %d): no rising and falling output window" % (cell, kind, i, j))
                cyc = (e["rise"]["project"] + e["fall"]["project"]) / 2
                for edge in ("rise", "fall"):
                    e[edge]["cycle_half"] = cyc
                    kv = kt[edge + "_power"][2][i][j] * 1e-12
                    if kind == "ext":
                        a = at[edge + "_power"][2][i][j]
                        chk.append(abs(e[edge]["project"] * 1e12 - a) / max(abs(a), 1e-9))
                    for key, _ in PDEF:
                        pres.setdefault((kind, cell, edge, key), []).append((i, j, e[edge][key], kv))
                ks = (kt["rise_power"][2][i][j] + kt["fall_power"][2][i][j]) * 1e-12
                for key in SUMS:
                    pres.setdefault((kind, cell, "sum", key), []).append((i, j, e["rise"][key] + e["fall"][key], ks))


def stats(rows):
    dv = [pct(v, k) for (_, _, v, k) in rows]
    return statistics.median(dv), max(dv, key=abs)


NAMES = {"ext": "the project's extraction", "sch": "the kit's unextracted netlist",
         "f1": "the kit's netlist, single fingers"}
ranked = {}
for kind in KINDS:
    print("### %s (%s)" % (kind, NAMES[kind]))
    print()
    print("| candidate | " + " | ".join("%s %s" % (c, e) for c in cells for e in ("rise", "fall")) + " | all: median / largest abs |")
    print("|---|" + "---|" * (2 * len(cells)) + "---|")
    best = []
    for key, desc in PDEF:
        cols, allv = [], []
        for cell in cells:
            for edge in ("rise", "fall"):
                m, wst = stats(pres[(kind, cell, edge, key)])
                cols.append("%s (%s)" % (fmtp(m), fmtp(wst)))
                allv += [abs(pct(v, k)) for (_, _, v, k) in pres[(kind, cell, edge, key)]]
        best.append((statistics.median(allv), max(allv), key))
        print("| %s | %s | %.1f / %.0f |" % (desc, " | ".join(cols), statistics.median(allv), max(allv)))
    print()
    best.sort()
    ranked[kind] = best
    print("Closest (%s) by median |deviation|: %s" % (kind, ", ".join("%s %.1f %%" % (k, m) for m, _, k in best[:3])))
    print()

print("### rise + fall per point (the energy of a cycle less C VDD^2), against the kit's sum")
print()
print("| netlist | candidate | " + " | ".join(cells) + " |")
print("|---|---|" + "---|" * len(cells))
for kind in KINDS:
    for key in SUMS:
        print("| %s | %s | %s |" % (kind, key, " | ".join("%s (%s)" % tuple(fmtp(x) for x in stats(pres[(kind, c, "sum", key)]))
                                                       for c in cells)))
print()
# the same bench and definition as the anchor's Liberty: more than 1 % apart means a Liberty of
# another definition (or a changed bench), and the project's rows above would not be the project's
if max(chk) > 0.01:
    die("the project's figures (ext) are up to %.1f %% off the anchor's Liberty: another definition? (make kit-anchor)" % (100 * max(chk)))
print("The project's figures of this run (ext) reproduce the kit anchor's Liberty")
print("(build/kitref/anchor/<cell>/<cell>.lib) within %.2f %% at every point (the same bench; the" % (100 * max(chk)))
print("second copy of the cell is on its own rails).")
print()

# charge conservation: rail mean = project + VDD/2 x the input's DC leakage charge, up to the load
# charge (the project's from the output's own levels, the rail mean's the net swing)
ident, dcq = [], []
for cell in cells:
    pts, slews, loads, leak, kt = pts_of[(cell, "ext")]
    for (w, i, j), d in pts.items():
        en, up = window_energies(d, leak)
        q_dc = -d["q_we"] - 2 * (en["project"] - en["vdd_lead"]) / vdd
        dcq.append(abs(0.5 * vdd * q_dc))
        r = abs(en["rail_mean"] - en["project"] - 0.5 * vdd * q_dc)
        ident.append((r, 100 * r / (kt[("rise" if up else "fall") + "_power"][2][i][j] * 1e-12)))
print("Charge conservation (the input's charge leaves the cell by VDD and VSS) makes rail_mean the")
print("project's figure plus VDD/2 x the input's DC leakage charge over the held states (at most")
print("%.4f fJ here), up to the project's load charge against the load's net charge of the window (at" % (max(dcq) * 1e15))
print("the falling output, the settling rest of the rise before): at most %.2f fJ, %.1f %% of the kit's" % (max(ident)[0] * 1e15, max(ident)[1]))
print("figure at that point.")
print()
print("### Where the split comes from: the input's charge through the gate")
print()
print("Per window at the stated points (the table's four corners and its centre), fJ: VDD's energy,")
print("VDD x the load's charge from the pull-up (subtracted by both), the input source's energy,")
print("VDD x the input's charge (into the cell), and the candidates (ext; project also on sch): the")
print("VDD lead's alone (the project's before) and the project, which adds VDD/2 x the input's charge.")
print()
print("| cell | slew ns, load pF | output | VDD energy | VDD x load charge | input source energy | VDD x input charge | VDD lead's | project | project, sch | rail mean | kit |")
print("|---|---|---|---|---|---|---|---|---|---|---|---|")
for cell in cells:
    pts, slews, loads, leak, kt = pts_of[(cell, "ext")]
    spts = pts_of[(cell, "sch")][0]
    n, m = len(slews) - 1, len(loads) - 1
    for (i, j) in ((0, 0), (0, m), (n // 2, m // 2), (n, 0), (n, m)):
        for w in (1, 2):
            d = pts[(w, i, j)]
            en, up = window_energies(d, leak)
            es, _ = window_energies(spts[(w, i, j)], leak)
            edge = "rise" if up else "fall"
            print("| %s | %g, %g | %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f |" % (
                cell, slews[i], loads[j], edge, -vdd * d["q_vdd"] * 1e15, vdd * d["q_load"] * 1e15,
                -d["e_in"] * 1e15, -vdd * d["q_we"] * 1e15, en["vdd_lead"] * 1e15, en["project"] * 1e15,
                es["project"] * 1e15, en["rail_mean"] * 1e15, kt[edge + "_power"][2][i][j] * 1e3))
print()


def capmean(cell, kind, w, key):
    return statistics.mean(v for (_, _, v) in capres[(cell, kind, w, key)])


def span(xs, f="%.2f"):
    return (f + " .. " + f) % (min(xs), max(xs))


cbest = {k: min(((abs(statistics.median(x[0] for x in summ[(key, k)])), key) for key, _ in CAPDEF)) for k in KINDS}
c50 = summ[(cbest["f1"][1], "f1")]
win = [capmean(c, "f1", w, "settled") / capmean(c, "f1", w, cbest["f1"][1]) for c in cells for w in (1, 2)]
ext = [capmean(c, "ext", w, "settled") / capmean(c, "f1", w, "settled") for c in cells for w in (1, 2)]
fin = [capmean(c, "f1", w, "settled") / capmean(c, "sch", w, "settled") for c in cells for w in (1, 2)]
proj = summ[("settled", "ext")]
pb = ranked["f1"][0][2]
rm = {k: [abs(pct(v, kv)) for c in cells for e in ("rise", "fall") for (_, _, v, kv) in pres[(k, c, e, pb)]] for k in KINDS}
rmb = [stats(pres[("f1", c, e, pb)])[0] for c in cells[1:] for e in ("rise", "fall")]
rmi = [stats(pres[("f1", cells[0], e, pb)])[0] for e in ("rise", "fall")]

def absdev(kind, key):
    return statistics.median(abs(pct(v, kv)) for c in cells for e in ("rise", "fall") for (_, _, v, kv) in pres[(kind, c, e, key)])


def edge_medians(kind, key):
    return [stats(pres[(kind, c, e, key)])[0] for c in cells for e in ("rise", "fall")]


def below0(kind, key):
    return sum(v < 0 for c in cells for e in ("rise", "fall") for (_, _, v, _) in pres[(kind, c, e, key)])


# what the input's term moves in a cycle: the sum rise + fall, project against the VDD lead's
dsum = [abs(a[2] - b[2]) / abs(a[3]) * 100 for c in cells
        for a, b in zip(pres[("ext", c, "sum", "project")], pres[("ext", c, "sum", "vdd_lead")])]
npts = sum(len(pres[("ext", c, e, "project")]) for c in cells for e in ("rise", "fall"))
d0, sl0, ld0, lk0, kt0 = pts_of[(cells[0], "ext")]
f0 = [v for (_, _, v, _) in pres[("ext", cells[0], "fall", "project")]]
# inv_1: the input's rise (window 1) is the output's fall; the fastest slew into the smallest and the largest load
x0 = {j: window_energies(d0[(1, 0, j)], lk0)[0] for j in (0, len(ld0) - 1)}
print("## Conclusion (`make kit-pin-power`)")
print()
print("- Pin capacitance: closest to the kit's rise/fall_capacitance is the window \"%s\"" % dict(CAPDEF)[cbest["f1"][1]])
print("  (%s) on the kit's netlist with single-finger gates (f1): its mean over the table is %s %% of" %
      (cbest["f1"][1], span([x[0] for x in c50], "%+.1f")))
print("  the kit's figure over the three cells and both edges, its least and greatest %s %% and" % span([x[1] for x in c50], "%+.1f"))
print("  %s %% of the _range's ends (the kit's range is this window's spread over the table). The" % span([x[2] for x in c50], "%+.1f"))
print("  project's figure (whole settled edge, extracted) is %s %% of the kit's: the window" % span([x[0] for x in proj], "%+.1f"))
print("  (settled / %s, f1) x %s, the extraction (extracted / f1, settled) x %s, the" % (cbest["f1"][1], span(win), span(ext)))
print("  finger count of the kit's netlist (f1 / sch) x %s (1.00: sg13g2_inv_1, one finger)." % span(fin))
print("- Internal power: the kit's rise_power and fall_power follow \"%s\"" % dict(PDEF)[pb])
print("  (%s) on f1: median |deviation| %.1f %% over all points (buffers: medians %s %%, inv_1" %
      (pb, statistics.median(rm["f1"]), span(rmb, "%+.1f")))
print("  %s %%); the same definition is %.1f %% off on the extraction and %.1f %% on the kit's netlist" %
      (span(rmi, "%+.1f"), statistics.median(rm["ext"]), statistics.median(rm["sch"])))
print("""  as it is. The project's figure books VDD/2 x the input's charge of the window to each edge, the
  mean of what the VDD and VSS leads carry of it, so its per-edge tables follow the rail mean's
  split: median |deviation| %.1f %% on f1, %.1f %% on the extraction, %.1f %% on the kit's netlist
  (per cell and edge on the extraction, medians %s %%). The VDD lead's alone (vdd_lead, the
  project's before) booked VDD x the input's whole gate charge to the edge whose VDD current
  carries it: %.1f %% on f1, %.1f %% on the extraction (medians %s %%). What is left between the
  project and the rail mean is the load's charge: from the output's own levels (over- and
  undershoot, the settling rest) against the net swing, and the input's DC leakage charge. The
  input's term moves energy between a cycle's edges, not into it: the project's rise + fall
  differs from the VDD lead's by at most %.2f %% of the kit's sum (extraction, every point).
- Below 0 on the extraction: %d of the project's %d figures, %d of the VDD lead's. sg13g2_inv_1's
  fall_power (output falls, input rises): the rising input pushes gate charge back into VDD
  (through the PMOS's gate-to-source and gate-to-well capacitance, and its gate-to-drain one while
  it still conducts): VDD's energy of that window is %.2f fJ at the fastest slew into %g pF (%.2f fJ
  into %g pF), the VDD lead's figure %.2f fJ (%.2f fJ); the project adds VDD/2 x the input's charge
  (%.2f fJ) and books %.2f fJ (%.2f fJ), the kit %.2f fJ (%.2f fJ). Over its table the project's
  inv_1 fall_power spans %.2f .. %.2f fJ (extraction).
""" % (absdev("f1", "project"), absdev("ext", "project"), absdev("sch", "project"),
       span(edge_medians("ext", "project"), "%+.1f"),
       absdev("f1", "vdd_lead"), absdev("ext", "vdd_lead"), span(edge_medians("ext", "vdd_lead"), "%+.0f"),
       max(dsum), below0("ext", "project"), npts, below0("ext", "vdd_lead"),
       -vdd * d0[(1, 0, 0)]["q_vdd"] * 1e15, ld0[0], -vdd * d0[(1, 0, len(ld0) - 1)]["q_vdd"] * 1e15, ld0[-1],
       x0[0]["vdd_lead"] * 1e15, x0[len(ld0) - 1]["vdd_lead"] * 1e15,
       (x0[0]["project"] - x0[0]["vdd_lead"]) * 1e15, x0[0]["project"] * 1e15, x0[len(ld0) - 1]["project"] * 1e15,
       kt0["fall_power"][2][0][0] * 1e3, kt0["fall_power"][2][0][len(ld0) - 1] * 1e3,
       min(f0) * 1e15, max(f0) * 1e15), end="")
print()
PY
mv "$out.tmp" "$out"
cat "$out"
