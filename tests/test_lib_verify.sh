#!/usr/bin/env bash
# Every Liberty entry type of every driver, at every corner, held against an
# independent simulation (verify/: its own bench and methods, tolerances in verify/verify.env):
# cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power, the input
# capacitances (rise, fall and `capacitance`), leakage per input state, cell_leakage_power and
# the timing sense.
#   1. make verify-measure: each driver at each corner (one ngspice run each, two at once).
#   2. The committed views/lib file of each corner passes verify/check.sh for every driver.
#   3. Each recipe of tests/cases/lib_damage, applied to a copy of that file for one driver,
#      fails, and every miss names one of the entry types the recipe damages (each of them at
#      least once); the recipe that moves every figure by half its tolerance passes, by 1.5
#      tolerances fails for every entry type (both from the measured values, put in a copy
#      by tests/cases/lib_damage/measured_base.awk: the committed file's own misfit, up to a
#      tolerance, would otherwise decide). Recipe 09 (rise/fall capacitance swapped) is a
#      damage only where the file's two values differ by more than both tolerances; where they
#      differ by less than half a tolerance the swapped file must pass.
#   3b. The leakage floor TOL_LEAK_PW at its edges, wherever it (not the 1 %) is the tolerance.
#   3c. The KCL judgement of the leakage operating points (verify/kcl.awk) at its edges.
#   3d. One figure among many, the rest exact, each term of check.sh at its tolerance's edges
#       (check.sh fed entries made from a measurement), and copies of tol.awk and check.sh with
#       a max turned min (deliberate test bugs) caught.
#   3e. Every lead: the measurement worked out again with the input's lead left out of the
#       leakage and, apart, its charge left out of the energy must fail the committed file.
#   4. Tie cells: their function and leakage against verify/tie.sh, with damaged copies; 4b.
#      tie.sh fed values at its tolerances' edges, and a copy with its max turned min caught.
set -u
. "$(dirname "$0")/lib.sh"
out="$root/build/verify/test"; rm -rf "$out"; mkdir -p "$out"
cases="$root/tests/cases/lib_damage"
py="$root/.venv/bin/python"
mk verify-measure || miss "make verify-measure"
drivers="$(mk print-TIMED)"; corners="$(mk print-CORNERS)"
# The committed files are checked as `make verify` does (check.sh reads the file itself); the
# damaged copies, "cell corner file result" in $jobs, through one lib_entries.py --batch run.
jobs="$out/jobs"; : > "$jobs"
for corner in $corners; do
  . "$root/config/corners.sh"; corner "$corner" || { miss "corner $corner"; continue; }
  lib="$root/views/lib/$c_lib"
  for cell in $drivers; do
    res="$out/$corner-$cell-committed.txt"
    bash "$root/verify/check.sh" "$cell" "$corner" "$root/build/verify/meas/$corner/$cell.meas" "$lib" > "$res"
    echo $? > "$res.rc"
    # the base of the recipes that move every figure by k tolerances: the measured values
    base="$out/$corner-$cell-measured.lib"
    awk -v cell="$cell" -f "$cases/measured_base.awk" "$res" "$lib" > "$base" || miss "$corner $cell: no measured base"
    for recipe in "$cases"/[0-9]*.awk; do
      name="$(basename "$recipe" .awk)"; copy="$out/$corner-$cell-$name.lib"
      from="$lib"; grep -q '^BEGIN { k = ' "$recipe" && from="$base"
      awk -v cell="$cell" -v vdd="$c_vdd" -v env="$root/verify/verify.env" -f "$root/verify/tol.awk" \
          -f "$cases/common.awk" -f "$recipe" "$from" "$from" > "$copy" || { miss "$corner $cell $name: recipe failed"; continue; }
      echo "$cell $corner $copy $out/$corner-$cell-$name.txt" >> "$jobs"
    done
  done
done
# 3b. The leakage floor (TOL_LEAK_PW): wherever both states and cell_leakage_power measure under
#     TOL_LEAK_PW / TOL_LEAK_REL, so that the floor and not the relative term is each one's
#     tolerance, the three moved together (their difference kept) from the measured base by
#     1.04 floors up and down must fail on leakage_power and cell_leakage_power, by 0.96 floors
#     must pass. No such cell at any corner is a miss: the floor would be untested.
floors="$out/floor_cases"; : > "$floors"
for corner in $corners; do
  for cell in $drivers; do
    base="$out/$corner-$cell-measured.lib"; [ -s "$base" ] || continue
    # the three measured figures (sim) of the committed file's check, each under the floor's reach
    awk -v cell="$cell" -v env="$root/verify/verify.env" -f "$root/verify/tol.awk" -f /dev/stdin "$out/$corner-$cell-committed.txt" <<'AWK' || continue
BEGIN { tol_init(env) }
$1 == "ok" && $3 == cell && (($2 == "leakage_power" && $5 == "when") || ($2 == "cell_leakage_power" && $5 == "mean:")) {
  match($0, /sim [-0-9.e+]+/); v = substr($0, RSTART + 4, RLENGTH - 4) + 0; n++
  if (TOL["TOL_LEAK_REL"] * (v < 0 ? -v : v) < TOL["TOL_LEAK_PW"]) f++ }
END { exit !(n == 3 && f == 3) }
AWK
    for c in "up_past 1.04 fail" "down_past -1.04 fail" "up_inside 0.96 pass" "down_inside -0.96 pass"; do
      set -- $c; copy="$out/$corner-$cell-floor_$1.lib"
      awk -v cell="$cell" -v k="$2" -v env="$root/verify/verify.env" -f "$root/verify/tol.awk" -f /dev/stdin "$base" > "$copy" <<'AWK'
function fmt(v,    s) { s = sprintf("%.6g", v); return s == "-0" ? "0" : s }
BEGIN { tol_init(env); d = k * TOL["TOL_LEAK_PW"] }
/^  cell \(/ { oncell = ($0 == "  cell (" cell ") {") }
oncell && /^ *leakage_power \(/ { inleak = 1 }
oncell && $1 == "cell_leakage_power" { sub(/: .*;/, ": " fmt($3 + d) ";"); m++ }
oncell && inleak && $1 == "value" { sub(/: .*;/, ": " fmt($3 + d) ";"); inleak = 0; m++ }
{ print }
END { exit (m != 3) }
AWK
      [ $? -eq 0 ] || { miss "$corner $cell floor_$1: three leakage figures not found"; continue; }
      echo "$cell $corner $copy $out/$corner-$cell-floor_$1.txt" >> "$jobs"
      echo "$corner $cell floor_$1 $3" >> "$floors"
    done
  done
done
[ -s "$floors" ] || miss "no cell at any corner whose leakage the floor TOL_LEAK_PW decides: the floor is not tested"
# one Python start reads every copy, then each check is awk alone
awk '{print $3, $1, $4 ".entries"}' "$jobs" | "$py" "$root/verify/lib_entries.py" --batch || miss "lib_entries.py --batch"
while read -r cell corner file res; do
  bash "$root/verify/check.sh" --entries "$res.entries" "$cell" "$corner" "$root/build/verify/meas/$corner/$cell.meas" "$file" > "$res"
  echo $? > "$res.rc"
done < "$jobs"
for corner in $corners; do
  . "$root/config/corners.sh"; corner "$corner" || continue
  lib="$root/views/lib/$c_lib"
  for cell in $drivers; do
    # 2. the committed file
    res="$out/$corner-$cell-committed.txt"
    if [ "$(cat "$res.rc" 2>/dev/null)" = 0 ]; then
      echo "ok: $c_lib $cell: $(tail -n 1 "$res")"
      grep '^note' "$res"
    else
      miss "$c_lib $cell fails the check:"; grep -E '^(MISS|check)' "$res"
    fi
    # 3. the damaged copies
    for recipe in "$cases"/[0-9]*.awk; do
      name="$(basename "$recipe" .awk)"; tag="$corner $cell $name"
      expect="$(sed -n 's/^# expect: //p' "$recipe")"
      copy="$out/$corner-$cell-$name.lib"; res="$out/$corner-$cell-$name.txt"
      [ -f "$res.rc" ] || { miss "$tag: not checked"; continue; }
      rc="$(cat "$res.rc")"
      # if-distinct: a damage only where rise and fall capacitance differ by more than both their
      # tolerances (TOL_CAP_REL), harmless under a quarter of that (the check must pass), and
      # between the test cannot tell and says so; if-digits: only where they differ past the
      # digits the file holds capacitance to (TOL_CAP_DIGITS), harmless otherwise. A copy equal
      # to the file is a miss, but for these where the file writes rise and fall capacitance as
      # one value: there is no damage to make (the recipe is then tried on the other cells).
      mode="${expect%% *}"
      if cmp -s "$lib" "$copy"; then
        same=$(awk -v c="  cell ($cell) {" '$0 == c {on = 1} on && $1 == "rise_capacitance" {r = $3} on && $1 == "fall_capacitance" {f = $3; exit}
                END {print (r != "" && r == f) ? "yes" : "no"}' "$lib")
        if { [ "$mode" = if-distinct ] || [ "$mode" = if-digits ]; } && [ "$same" = yes ]; then
          echo "ok: $tag: $c_lib writes $cell's rise and fall capacitance as one value: no damage to make"
        else miss "$tag: the recipe changed nothing in $c_lib"; fi
        continue
      fi
      if [ "$mode" = if-distinct ] || [ "$mode" = if-digits ]; then
        expect="${expect#$mode }"
        set -- $(awk '$2=="rise_capacitance" && $6=="lib" {r=$7} $2=="fall_capacitance" && $6=="lib" {f=$7} END {sub(/,$/, "", r); sub(/,$/, "", f); print r, f}' "$out/$corner-$cell-committed.txt")
        [ $# -eq 2 ] || { miss "$tag: the committed file's check measured no input capacitances"; continue; }
        kind="$(awk -v r="${1:-0}" -v f="${2:-0}" -v mode="$mode" -v env="$root/verify/verify.env" -f "$root/verify/tol.awk" -f /dev/stdin <<'AWK'
BEGIN { tol_init(env); d = r - f; d = d < 0 ? -d : d; m = (r > f ? r : f)
        t = (mode == "if-digits") ? TOL["TOL_CAP_DIGITS"] * m : tol("rise_capacitance", r, 0, 1) + tol("fall_capacitance", f, 0, 1)
        # if-digits compares the file's own printed values: no measurement between, no margin
        printf "%s %.3g", (d > t) ? "damage" : (mode == "if-digits" || d < t / 4) ? "harmless" : "between", 100 * d / m }
AWK
)"
        echo "   $tag: rise_capacitance $1, fall_capacitance $2 differ by ${kind#* } %: the damage is ${kind%% *}"
        case "$kind" in
          harmless*) expect=pass ;;
          between*) miss "$tag: rise and fall capacitance differ by ${kind#* } %, neither a harmless nor a certainly caught damage: see verify/verify.env TOL_CAP_REL, TOL_CAP_DIGITS"; continue ;;
        esac
      fi
      if [ "$expect" = pass ]; then
        if [ $rc -eq 0 ]; then echo "ok: $tag passes: $(tail -n 1 "$res")"
        else miss "$tag: should pass, fails:"; grep '^MISS' "$res"; fi
        continue
      fi
      [ $rc -ne 0 ] || { miss "$tag: the damaged file passed the check"; continue; }
      # every miss names an entry type the recipe damages, and each of those is named
      named="$(awk '$1=="MISS" {print $2}' "$res" | sort -u | xargs)"
      stray="$(for t in $named; do case " $expect " in *" $t "*) ;; *) printf '%s ' "$t" ;; esac; done)"
      absent="$(for t in $expect; do case " $named " in *" $t "*) ;; *) printf '%s ' "$t" ;; esac; done)"
      if [ -n "$stray" ]; then miss "$tag: misses name entry types not damaged: $stray"; grep '^MISS' "$res" | head -5
      elif [ -n "$absent" ]; then miss "$tag: no miss names $absent"
      else echo "ok: $tag caught, naming $named ($(grep -c '^MISS' "$res") misses), e.g.: $(grep -m1 '^MISS' "$res")"; fi
    done
  done
done
# 3b. the leakage floor's edges
while read -r corner cell name expect; do
  tag="$corner $cell $name"; res="$out/$corner-$cell-$name.txt"
  [ -f "$res.rc" ] || { miss "$tag: not checked"; continue; }
  rc="$(cat "$res.rc")"; named="$(awk '$1=="MISS" {print $2}' "$res" | sort -u | xargs)"
  if [ "$expect" = pass ]; then
    [ "$rc" = 0 ] && echo "ok: $tag passes: $(tail -n 1 "$res")" || { miss "$tag: should pass, fails:"; grep '^MISS' "$res"; }
  elif [ "$rc" != 0 ] && [ "$named" = "cell_leakage_power leakage_power" ] && [ "$(grep -c '^MISS' "$res")" = 3 ]; then
    echo "ok: $tag caught, naming $named, e.g.: $(grep -m1 '^MISS' "$res")"
  else miss "$tag: should fail on both states and cell_leakage_power, rc $rc, misses: $(grep '^MISS' "$res" | head -3)"; fi
done < "$floors"

# 3c. The KCL judgement of the leakage operating points (verify/kcl.awk, fed lines here): the
#    supply's current must equal the return through the ground lead and the input within 0.5 %
#    of it or VERIFY_IFLOOR_DC. A residual 1.04 times the allowance fails, 0.96 times passes,
#    where the floor rules (a 1 fA supply current) and where the 0.5 % does (457 pA, conv_16's
#    at typ), either sign, in both input states (the input's lead taken from the solution where
#    it sits at 0 V: the other solution's input current, far off, must not count); a state with
#    one solution of the two fails.
load_env "$root/verify/verify.env"
kcl_case() {  # NAME EXPECT STATE SUPPLY_A K (the residual, in allowances)
  local name="$1" expect="$2" st="$3" is="$4" k="$5" got lines
  lines="$(awk -v st="$st" -v is="$is" -v k="$k" -v fl="$VERIFY_IFLOOR_DC" 'BEGIN {
    a = (is < 0) ? -is : is; r = k * (5e-3 * a + fl); ii = 2e-16; ig = -is - ii + r
    # ground and input from the solution where each sits at 0 V; the other solution far off
    if (st == 0) { printf "leakop 0 vss 5e-9 %.17g %.17g\nleakop 0 vdd %.17g 7e-9 9e-9\n", ig, ii, is }
    else         { printf "leakop 1 vss 5e-9 %.17g 3e-9\nleakop 1 vdd %.17g 7e-9 %.17g\n", ig, is, ii } }')"
  [ "$name" = one_solution ] && lines="$(head -n 1 <<< "$lines")"
  got="$(awk -v st="$st" -v vdd=0.6 -v fl="$VERIFY_IFLOOR_DC" -f "$root/verify/kcl.awk" <<< "$lines")"
  case "$got" in "leak $st "*) r=pass ;; "unsettled leak $st"*) r=fail ;; *) r="no verdict" ;; esac
  if [ "$r" = "$expect" ]; then echo "ok: KCL $name: $r ($got)"; else miss "KCL $name should $expect, did $r: $got"; fi
}
for st in 0 1; do
  kcl_case "floor_past_$st" fail $st -1e-15 1.04
  kcl_case "floor_past_negative_$st" fail $st -1e-15 -1.04
  kcl_case "floor_inside_$st" pass $st -1e-15 0.96
  kcl_case "floor_inside_negative_$st" pass $st -1e-15 -0.96
  kcl_case "relative_past_$st" fail $st -4.57e-10 1.04
  kcl_case "relative_inside_$st" pass $st -4.57e-10 0.96
done
kcl_case one_solution fail 0 -1e-15 0
# Every lead's power: the supply's 100 pA and, in state 1, 20 pA the input's source feeds (its
# i(va) -2e-11 A) give 0.6 x 120 pA = 72 pW; in state 0 the input, at the ground's level, adds
# nothing: 60 pW. Copies of kcl.awk with the input's lead left out, or counted while low
# (tests/cases/lib/kcl_*.sed, deliberate test bugs), must get a case wrong.
lead_cases() {  # KCL_AWK: prints "ok"/"MISS" lines, one a state
  local awkf="$1" st want got
  for st in 0 1; do
    want=$([ $st = 1 ] && echo 7.2e-11 || echo 6e-11)
    got="$(printf 'leakop %s vss 5e-9 1.2e-10 -2e-11\nleakop %s vdd -1e-10 7e-9 -2e-11\n' $st $st |
      awk -v st=$st -v vdd=0.6 -v fl="$VERIFY_IFLOOR_DC" -f "$awkf" | awk '$1 == "leak" {print $3}')"
    awk -v g="$got" -v w="$want" 'BEGIN {exit !(g != "" && (g - w) * (g - w) < 1e-30)}' \
      && echo "ok: lead state $st: $got W" || echo "MISS: lead state $st: '$got' W, want $want"
  done
}
lead_cases "$root/verify/kcl.awk" > "$out/kcl_lead.txt"
if grep -q '^MISS' "$out/kcl_lead.txt"; then miss "kcl.awk every lead: $(grep '^MISS' "$out/kcl_lead.txt" | tr '\n' ' ')"
else echo "ok: kcl.awk counts every lead: $(tr '\n' ' ' < "$out/kcl_lead.txt")"; fi
for p in "$root"/tests/cases/lib/kcl_*.sed; do
  n=$(basename "$p" .sed); sed -f "$p" "$root/verify/kcl.awk" > "$out/$n.awk"
  if cmp -s "$root/verify/kcl.awk" "$out/$n.awk"; then miss "$n plants nothing"; continue; fi
  lead_cases "$out/$n.awk" > "$out/$n.txt"
  grep -q '^MISS' "$out/$n.txt" && echo "ok: the copy $n is caught: $(grep -m1 '^MISS' "$out/$n.txt")" || miss "the copy $n passed"
done

# 3d. One figure among many, the rest exact: verify/check.sh fed an entries dump (--entries)
#     that is the middle driver's typical measurement itself (with the corner's nom_voltage and
#     nom_temperature), on a copy of that measurement whose three input capacitances are one
#     value and whose two leakage states are their mean (so that one of them can move alone);
#     then one figure moved. Each term, up and down: 1.04 of the tolerance fails, naming that
#     entry type alone, 0.96 passes. The tolerance is worked out here from verify/verify.env for
#     the term that rules (relative, or the floor where that is larger: a 50 ps delay or slew
#     put into both files), so that a tolerance taken as the smaller term is caught (the copy
#     of tol.awk in tests/cases/lib/tol_min.sed, a deliberate test bug). Terms: cell_rise
#     (relative), cell_fall (2 ps floor), fall_transition (relative), rise_transition (2 ps
#     floor), rise_power, rise_capacitance (down: the published max stays the other edge's),
#     fall_capacitance (up, with capacitance following as their max: both named),
#     leakage_power of one state, cell_leakage_power, the state difference (from a copy whose
#     states differ by 4 % of their mean: the two moved apart or together by half of 1.04 / 0.96
#     of the 25 % each, each within its own 1 %), the corner (nom_voltage 2e-6 V over / under fails, 0.5e-6
#     passes; nom_temperature likewise). capacitance = max(rise_capacitance, fall_capacitance)
#     in both orders: rise 1 % larger, then fall 1 % larger, capacitance the larger passes, the
#     smaller fails (and a copy of check.sh taking min, tests/cases/lib/check_cap_min.sed, must
#     fail the first); capacitance 2.1e-6 over / under the larger fails, 1.9e-6 passes.
. "$root/config/corners.sh"; corner typ
load_env "$root/sim/limits.env"
lib="$root/views/lib/$c_lib"
mid=$(tr ' ' '\n' <<<"$drivers" | grep . | awk '{c[NR]=$1} END {print c[int((NR+1)/2)]}')
meas="$root/build/verify/meas/typ/$mid.meas"
u="$out/unit"; mkdir -p "$u"
. "$root/tests/cases/lib/patched_copy.sh"
# edit FILE EDITS: FILE with each "FIELDS=VALUE" of EDITS (;-separated) applied: the line whose
# fields but the last are FIELDS gets VALUE as its last; every FIELDS must be found
edit() {
  awk -v e="$2" 'BEGIN {n=split(e, x, ";"); for (i=1; i<=n; i++) {split(x[i], y, "="); E[y[1]]=y[2]}}
    {k=$1; for (i=2; i<NF; i++) k=k " " $i; if (k in E) {$NF=E[k]; used[k]=1}} {print}
    END {for (k in E) if (!(k in used)) {print "edit: no line " k > "/dev/stderr"; exit 1}}' "$1"
}
# key TYPE N: "TYPE SLEW LOAD VALUE" of the N-th measured point of TYPE
key() { awk -v t="$1" -v n="$2" '$1==t && ++k==n {print; exit}' "$ubase"; }
ubase="$u/base.meas"; ubase2="$u/states_apart.meas"
if [ -s "$meas" ]; then
  m=$(awk '$1=="capacitance" {print $2}' "$meas"); ml=$(awk '$1=="cell_leakage_power" {print $2}' "$meas")
  edit "$meas" "rise_capacitance=$m;fall_capacitance=$m;leakage_power !A=$ml;leakage_power A=$ml" > "$ubase" || miss "3d: no capacitances or leakage states in $meas"
  edit "$ubase" "leakage_power !A=$(awk -v x="$ml" 'BEGIN {printf "%.9g", 1.02*x}');leakage_power A=$(awk -v x="$ml" 'BEGIN {printf "%.9g", 0.98*x}')" > "$ubase2"
fi
dump() { printf 'nom_voltage %s\nnom_temperature %s\n' "${3:-$c_vdd}" "${4:-$c_temp}"; grep -v '^#' "$1" | edit /dev/stdin "$2"; }
# unit NAME EXPECT NAMED MEAS EDITS [NOM_V NOM_T]: check.sh on the dump of MEAS with EDITS (kept
# as NAME.entries, MEAS named in NAME.from); a failure must name exactly the entry types NAMED
# ("corner" for the corner)
unit() {
  local r="$u/$1.txt" got named
  dump "$4" "$5" "${6:-}" "${7:-}" > "$u/$1.entries" || { miss "3d $1: edit failed"; return; }
  echo "$4" > "$u/$1.from"
  if bash "$root/verify/check.sh" --entries "$u/$1.entries" "$mid" typ "$4" "$lib" > "$r"; then got=pass; else got=fail; fi
  named="$(awk '$1=="MISS" {print $2}' "$r" | sort -u | xargs)"
  if [ "$got" != "$2" ]; then miss "3d $mid $1 should $2, did $got: $(grep -m3 '^MISS' "$r")"
  elif [ "$got" = fail ] && [ "$named" != "$3" ]; then miss "3d $mid $1 failed naming '$named', not '$3'"; grep -m3 '^MISS' "$r"
  else echo "ok: 3d $mid $1: $got $(grep -m1 '^MISS' "$r")"; fi
}
# fig TYPE N REL FLOOR TERM K: "DUMP-EDIT|MEAS-EDIT" for the N-th measured point of TYPE moved by
# K tolerances of TERM (rel, or floor: the point's value 0.05 ns in both files), which must rule
fig() {
  local line f v t
  line=$(key "$1" "$2"); f="${line% *}"; v="${line##* }"
  [ "$5" = floor ] && v=0.05
  t=$(awk -v v="$v" -v r="$3" -v fl="$4" -v term="$5" 'BEGIN {t = (term == "floor") ? fl : r * v
      # the term asked for must be the one that rules
      if ((term == "floor") != (r * v < fl)) exit 1; printf "%.9g", t}') || { echo "3d: the $5 term does not rule at $f $v" >&2; return 1; }
  echo "$f=$(awk -v v="$v" -v t="$t" -v k="$6" 'BEGIN {printf "%.9g", v + k * t}')|$f=$v"
}
if [ -s "$ubase" ]; then
  for c in "cell_rise 5 $TOL_DELAY_REL $TOL_DELAY_NS rel" "cell_fall 9 $TOL_DELAY_REL $TOL_DELAY_NS floor" \
           "fall_transition 6 $TOL_SLEW_REL $TOL_SLEW_NS rel" "rise_transition 8 $TOL_SLEW_REL $TOL_SLEW_NS floor" \
           "rise_power 7 $TOL_POWER_REL 0 rel"; do
    set -- $c
    for e in "up_past 1.04 fail" "down_past -1.04 fail" "up_inside 0.96 pass" "down_inside -0.96 pass"; do
      read -r name k expect <<<"$e"
      x=$(fig "$1" "$2" "$3" "$4" "$5" "$k") || { miss "3d $1 $5: no case"; continue; }
      # the measurement copy holds the point's value (0.05 ns for a floor case), the dump it moved
      edit "$ubase" "${x#*|}" > "$u/$1_$5.meas"
      unit "$1_$5_$name" "$expect" "$1" "$u/$1_$5.meas" "${x%|*}"
    done
  done
  lk=$(awk -v x="$ml" -v r="$TOL_LEAK_REL" -v f="$TOL_LEAK_PW" 'BEGIN {if (r * x <= f) exit 1; printf "%.9g", r * x}') || miss "3d: the leakage's floor rules at $ml pW"
  dv=$(awk -v x="$m" -v r="$TOL_CAP_REL" 'BEGIN {printf "%.9g", r * x}')
  at() { awk -v x="$1" -v t="$2" -v k="$3" 'BEGIN {printf "%.9g", x + k * t}'; }   # X + K x T
  for e in "past 1.04 fail" "inside 0.96 pass"; do
    read -r name k expect <<<"$e"
    unit "rise_capacitance_down_$name" "$expect" rise_capacitance "$ubase" "rise_capacitance=$(at "$m" "$dv" -$k)"
    f=$(at "$m" "$dv" "$k"); unit "fall_capacitance_up_$name" "$expect" "capacitance fall_capacitance" "$ubase" "fall_capacitance=$f;capacitance=$f"
    for s in 1 -1; do
      d=$([ $s = 1 ] && echo up || echo down); ks=$(awk -v s=$s -v k=$k 'BEGIN {print s * k}')
      unit "leakage_power_${d}_$name" "$expect" leakage_power "$ubase" "leakage_power !A=$(at "$ml" "$lk" "$ks")"
      unit "cell_leakage_power_${d}_$name" "$expect" cell_leakage_power "$ubase" "cell_leakage_power=$(at "$ml" "$lk" "$ks")"
      # the state difference (0.04 ml) off by k x 25 % of it: each state moved by half of that
      h=$(awk -v x="$ml" -v r="$TOL_LEAK_DIFF_REL" -v k="$ks" 'BEGIN {printf "%.9g", k * r * 0.04 * x / 2}')
      unit "state_difference_${d}_$name" "$expect" leakage_power "$ubase2" \
        "leakage_power !A=$(awk -v x="$ml" -v h="$h" 'BEGIN {printf "%.9g", 1.02 * x + h}');leakage_power A=$(awk -v x="$ml" -v h="$h" 'BEGIN {printf "%.9g", 0.98 * x - h}')"
      [ "$expect" = fail ] && ! grep -q '^MISS leakage_power .*state difference' "$u/state_difference_${d}_$name.txt" && miss "3d state_difference_${d}_$name: not missed on the difference"
    done
  done
  unit nom_voltage_2e-6_over fail corner "$ubase" "" "$(awk -v v="$c_vdd" 'BEGIN {printf "%.9g", v + 2e-6}')"
  unit nom_voltage_2e-6_under fail corner "$ubase" "" "$(awk -v v="$c_vdd" 'BEGIN {printf "%.9g", v - 2e-6}')"
  unit nom_voltage_0.5e-6_over pass - "$ubase" "" "$(awk -v v="$c_vdd" 'BEGIN {printf "%.9g", v + 0.5e-6}')"
  unit nom_voltage_0.5e-6_under pass - "$ubase" "" "$(awk -v v="$c_vdd" 'BEGIN {printf "%.9g", v - 0.5e-6}')"
  unit nom_temperature_2e-6_over fail corner "$ubase" "" "$c_vdd" "$(awk -v v="$c_temp" 'BEGIN {printf "%.9g", v + 2e-6}')"
  unit nom_temperature_0.5e-6_under pass - "$ubase" "" "$c_vdd" "$(awk -v v="$c_temp" 'BEGIN {printf "%.9g", v - 0.5e-6}')"
  # capacitance = max(rise, fall), both orders, and at the digits (2e-6)
  hi=$(awk -v x="$m" 'BEGIN {printf "%.9g", 1.01 * x}')
  unit cap_max_rise_larger pass - "$ubase" "rise_capacitance=$hi;capacitance=$hi"
  unit cap_min_rise_larger fail capacitance "$ubase" "rise_capacitance=$hi;capacitance=$m"
  unit cap_max_fall_larger pass - "$ubase" "fall_capacitance=$hi;capacitance=$hi"
  unit cap_min_fall_larger fail capacitance "$ubase" "fall_capacitance=$hi;capacitance=$m"
  for e in "2.1e-6_over 2.1e-6 fail" "2.1e-6_under -2.1e-6 fail" "1.9e-6_over 1.9e-6 pass" "1.9e-6_under -1.9e-6 pass"; do
    read -r name k expect <<<"$e"
    unit "cap_max_digits_$name" "$expect" capacitance "$ubase" "rise_capacitance=$hi;capacitance=$(awk -v x="$hi" -v k="$k" 'BEGIN {printf "%.17g", x * (1 + k)}')"
  done
  # the copies with a deliberate test bug: caught by cases inside the tolerance
  for c in "tol_min verify/tol.awk cell_rise_rel_up_inside cell_fall_floor_down_inside fall_transition_rel_down_inside rise_transition_floor_up_inside" \
           "check_cap_min verify/check.sh cap_max_rise_larger cap_max_fall_larger"; do
    set -- $c; bug="$1"; file="$2"; shift 2
    copy="$(patched_copy "$file" "$root/tests/cases/lib/$bug.sed" "$u/$bug")" || { miss "3d: $bug.sed plants nothing"; continue; }
    for n in "$@"; do
      if bash "$(dirname "$copy")/check.sh" --entries "$u/$n.entries" "$mid" typ "$(cat "$u/$n.from")" "$lib" > "$u/$bug-$n.txt"; then
        miss "3d: the copy $bug passed $n"
      else echo "ok: 3d the copy $bug is caught on $n: $(grep -m1 '^MISS' "$u/$bug-$n.txt")"; fi
    done
  done
else miss "3d: no measurement $meas"; fi

# 3e. Every lead, on the real cells: the measurement of each driver at each corner worked out
#     again (verify/entries.awk on its kept raw file) with the input's lead left out of the
#     leakage (its leak lines' power set to the supply's alone) and, apart, with the input's
#     charge left out of the energy (its pt lines' input charges set to 0), i.e. the conventions
#     before both leads were counted. The committed file must fail against the first wherever
#     the input's power moves state A's leakage by more than 1.5 of its tolerance, naming
#     leakage_power, and pass where by less than half; likewise the second on rise_power and
#     fall_power, by the largest move over the points. Each kind must be caught at some cell and
#     corner (else the lead would go unnoticed everywhere: a miss).
lead_jobs="$out/lead_jobs"; : > "$lead_jobs"; caught_leak=0; caught_energy=0
for corner in $corners; do
  . "$root/config/corners.sh"; corner "$corner" || continue
  lib="$root/views/lib/$c_lib"
  for cell in $drivers; do
    raw="$root/build/verify/meas/$corner/$cell.raw"; meas="${raw%.raw}.meas"
    [ -s "$raw" ] && [ -s "$meas" ] || { miss "3e: $corner $cell: no kept measurement $raw"; continue; }
    . "$root/char/cell_logic.sh"; cell_logic "$cell" || { miss "3e: $cell not in cells/CELLS"; continue; }
    npts=$(grep -c '^pt ' "$raw")
    for kind in lead charge; do
      case $kind in
        lead) prog='$1 == "leak" { $3 = $8 } { print }' ;;
        charge) prog='$1 == "pt" { $19 = 0; $20 = 0 } { print }' ;;
      esac
      awk "$prog" "$raw" > "$out/$corner-$cell-no_$kind.raw"
      awk -v vdd="$c_vdd" -v inp="$in_pin" -v cell="$cell" -v corner="$corner" -v npts="$npts" -f "$root/verify/entries.awk" \
        "$out/$corner-$cell-no_$kind.raw" > "$out/$corner-$cell-no_$kind.meas" || { miss "3e: $corner $cell: entries.awk on the $kind copy"; continue; }
      # the largest move against the tolerance of the moved value, over the entries the kind moves
      moved=$(awk -v env="$root/verify/verify.env" -v kind=$kind -f "$root/verify/tol.awk" -f /dev/stdin \
          "$meas" "$out/$corner-$cell-no_$kind.meas" <<'AWK'
BEGIN { tol_init(env) }
FNR == 1 { f++ }
kind == "lead" && $1 == "leakage_power" { k = $1 " " $2; v = $3 }
kind == "charge" && $1 ~ /^(rise|fall)_power$/ { k = $1 " " $2 " " $3; v = $4 }
(kind == "lead" && $1 == "leakage_power") || (kind == "charge" && $1 ~ /^(rise|fall)_power$/) {
  if (f == 1) A[k] = v; else { d = (v - A[k]) / tol($1, v, 0, 1); d = d < 0 ? -d : d; if (d > m) { m = d; at = k } } }
END { printf "%.3g %s\n", m, at }
AWK
)
      echo "$cell $corner $lib $out/$corner-$cell-no_$kind.meas $kind $moved" >> "$lead_jobs"
    done
  done
done
while read -r cell corner lib meas kind k at; do
  tag="3e: $corner $cell, the input's $kind left out (largest move $k tolerances, $at)"
  bash "$root/verify/check.sh" "$cell" "$corner" "$meas" "$lib" > "$meas.txt"; rc=$?
  want=$([ $kind = lead ] && echo "leakage_power" || echo "rise_power fall_power")
  named="$(awk '$1=="MISS" {print $2}' "$meas.txt" | sort -u | xargs)"
  if awk -v k="$k" 'BEGIN {exit !(k > 1.5)}'; then
    if [ $rc -ne 0 ] && [ -n "$named" ] && [ -z "$(for t in $named; do case " $want cell_leakage_power " in *" $t "*) ;; *) echo x ;; esac; done)" ]; then
      echo "ok: $tag: caught, naming $named"; [ $kind = lead ] && caught_leak=$((caught_leak + 1)) || caught_energy=$((caught_energy + 1))
    else miss "$tag: not caught as it should be (rc $rc, naming: $named)"; fi
  elif awk -v k="$k" 'BEGIN {exit !(k < 0.5)}'; then
    [ $rc -eq 0 ] && echo "ok: $tag: within half a tolerance, passes" || miss "$tag: should pass, fails naming $named"
  else echo "   $tag: between half and 1.5 tolerances, no verdict asked (rc $rc)"; fi
done < "$lead_jobs"
[ $caught_leak -gt 0 ] || miss "3e: the input's lead left out of the leakage is caught at no cell and corner"
[ $caught_energy -gt 0 ] || miss "3e: the input's charge left out of the energy is caught at no cell and corner"

# 4. Tie cells (verify/tie.sh: a DC sweep of the supply, the leakage from the ground lead): the
#    committed entries pass; the function turned to the other constant fails on function, the
#    leakage doubled on cell_leakage_power, the leakage moved by half its tolerance passes.
for corner in $corners; do
  . "$root/config/corners.sh"; corner "$corner" || continue
  lib="$root/views/lib/$c_lib"
  for cell in $(mk print-TIES); do
    tag="$corner $cell"
    if bash "$root/verify/tie.sh" "$cell" "$corner" "$lib" > "$out/$corner-$cell-tie.txt"; then
      echo "ok: $c_lib $cell: $(tr '\n' ';' < "$out/$corner-$cell-tie.txt")"
    else miss "$c_lib $cell fails the check: $(grep MISS "$out/$corner-$cell-tie.txt")"; continue; fi
    sim=$(awk '$2 == "cell_leakage_power" {for (i = 1; i <= NF; i++) if ($i == "sim") {print $(i+1); exit}}' "$out/$corner-$cell-tie.txt")
    tol=$(awk '$2 == "cell_leakage_power" {for (i = 1; i <= NF; i++) if ($i == "tol") {v = $(i+1); sub(/\)/, "", v); print v; exit}}' "$out/$corner-$cell-tie.txt")
    body() { awk -v c="  cell ($cell) {" -v k="$1" -v v="$2" '$0 == c {on = 1} on && /^  }$/ {on = 0}
      on && k == "function" && $1 == "function" {$0 = "      function : \"" v "\";"}
      on && k == "leak" && $1 == "cell_leakage_power" {$0 = "    cell_leakage_power : " v ";"} {print}' "$lib"; }
    lk=$(awk -v c="  cell ($cell) {" '$0 == c {on = 1} on && $1 == "cell_leakage_power" {v = $3; sub(/;/, "", v); print v; exit}' "$lib")
    fn=$(awk -v c="  cell ($cell) {" '$0 == c {on = 1} on && $1 == "function" {v = $3; gsub(/[";]/, "", v); print v; exit}' "$lib")
    for c in "function_flipped function $([ "$fn" = 1 ] && echo 0 || echo 1) fail function" \
             "leakage_doubled leak $(awk -v v="$lk" 'BEGIN {printf "%.6g", 2 * v}') fail cell_leakage_power" \
             "leakage_half_tol leak $(awk -v v="$sim" -v t="$tol" 'BEGIN {printf "%.6g", v + t / 2}') pass -" \
             "leakage_1.5_tol leak $(awk -v v="$sim" -v t="$tol" 'BEGIN {printf "%.6g", v + 1.5 * t}') fail cell_leakage_power"; do
      set -- $c
      body "$2" "$3" > "$out/$corner-$cell-$1.lib"
      if bash "$root/verify/tie.sh" "$cell" "$corner" "$out/$corner-$cell-$1.lib" > "$out/$corner-$cell-$1.txt"; then got=pass; else got=fail; fi
      if [ "$got" != "$4" ]; then miss "$tag $1 should $4, did $got: $(tr '\n' ' ' < "$out/$corner-$cell-$1.txt")"
      elif [ "$got" = fail ] && ! grep -q "^MISS $5 " "$out/$corner-$cell-$1.txt"; then miss "$tag $1 failed, not on $5: $(grep MISS "$out/$corner-$cell-$1.txt")"
      else echo "ok: $tag $1: $got $(grep -m1 MISS "$out/$corner-$cell-$1.txt")"; fi
    done
    # 4b. tie.sh fed values (--meas), one of its two entries off, the other exact: the leakage
    #     at the simulation's value, the file moved by 1.04 / 0.96 of the tolerance that rules
    #     there (worked out here: TOL_LEAK_REL of it, or TOL_TIE_LEAK_PW where that is larger),
    #     up and down; the level (typical corner) 0.1 mV past TIE_TOL x VDD from its rail,
    #     toward the other rail and beyond its own, fails, 0.1 mV inside passes. A copy of
    #     tie.sh whose tolerance is the smaller term (tests/cases/lib/tie_tol_min.sed, a
    #     deliberate test bug) must fail the leakage moved 0.96 up.
    fed() {  # NAME EXPECT ENTRY MEAS LIB [TIE_SH]
      local r="$out/$corner-$cell-$1.txt" got
      if bash "${6:-$root/verify/tie.sh}" --meas "$4" "$cell" "$corner" "$5" > "$r"; then got=pass; else got=fail; fi
      if [ "$got" != "$2" ]; then miss "$tag $1 should $2, did $got: $(tr '\n' ' ' < "$r")"
      elif [ "$got" = fail ] && [ "$(awk '$1=="MISS" {print $2}' "$r" | xargs)" != "$3" ]; then miss "$tag $1 failed, not on $3 alone: $(grep MISS "$r")"
      else echo "ok: $tag $1: $got $(grep -m1 MISS "$r")"; fi
    }
    rail=$([ "$fn" = 1 ] && echo "$c_vdd" || echo 0); sgn=$([ "$fn" = 1 ] && echo -1 || echo 1)
    read -r term t <<<"$(awk -v s="$sim" -v r="$TOL_LEAK_REL" -v f="$TOL_TIE_LEAK_PW" 'BEGIN {
      if (r * s > f) printf "relative %.9g", r * s; else printf "floor %.9g", f}')"
    echo "$term" >> "$out/tie_terms"
    printf 'level %s\nleak %s\n' "$rail" "$(awk -v s="$sim" 'BEGIN {printf "%.9g", s * 1e-12}')" > "$out/$corner-$cell-meas.txt"
    for c in "up_past 1.04 fail" "down_past -1.04 fail" "up_inside 0.96 pass" "down_inside -0.96 pass"; do
      set -- $c
      body leak "$(awk -v s="$sim" -v t="$t" -v k="$2" 'BEGIN {printf "%.9g", s + k * t}')" > "$out/$corner-$cell-leak_$1.lib"
      fed "leakage_${term}_$1" "$3" cell_leakage_power "$out/$corner-$cell-meas.txt" "$out/$corner-$cell-leak_$1.lib"
    done
    if bug=$(patched_copy verify/tie.sh "$root/tests/cases/lib/tie_tol_min.sed" "$out/tie_tol_min"); then
      if bash "$bug" --meas "$out/$corner-$cell-meas.txt" "$cell" "$corner" "$out/$corner-$cell-leak_up_inside.lib" > "$out/$corner-$cell-tie_tol_min.txt"; then
        miss "$tag: the copy of tie.sh with the smaller tolerance passed the leakage moved 0.96 up"
      else echo "ok: $tag: the copy of tie.sh with the smaller tolerance is caught: $(grep -m1 MISS "$out/$corner-$cell-tie_tol_min.txt")"; fi
    else miss "tie_tol_min.sed plants nothing"; fi
    [ "$corner" = typ ] || continue
    for c in "toward_past 1 fail" "toward_inside -1 pass" "beyond_past 1 fail" "beyond_inside -1 pass"; do
      set -- $c
      d=$([ "${1%_*}" = toward ] && echo "$sgn" || echo $((-sgn)))
      printf 'level %s\nleak %s\n' "$(awk -v r="$rail" -v d="$d" -v t="$TIE_TOL" -v v="$c_vdd" -v e="$2" 'BEGIN {printf "%.9g", r + d * (t * v + e * 1e-4)}')" \
        "$(awk -v l="$lk" 'BEGIN {printf "%.9g", l * 1e-12}')" > "$out/$corner-$cell-level_$1.meas"
      fed "level_$1" "$3" function "$out/$corner-$cell-level_$1.meas" "$lib"
    done
  done
done
for term in relative floor; do
  grep -qx "$term" "$out/tie_terms" 2>/dev/null || miss "4b: no tie cell at any corner whose leakage tolerance is the $term term: it is not tested"
done
finish
