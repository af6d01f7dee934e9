#!/usr/bin/env bash
# Extraction + line bench (signoff/extract, sim): each driver, extracted with R and C,
# drives the RC line at every corner and passes (function, far-end swing, delays, energy, and
# the boosted nodes of a bootstrapped cell). The ladder's totals are recomputed here from the
# LEF (within 1e-4: a copy 1.5e-4 off fails, 0.5e-4 off passes, one segment short fails), and
# damaged inputs of every driver fail: the output stage's gates cut off, and the opposite
# logic in cells/CELLS. Every extracted netlist is in one element order (two Magic runs of
# one layout, tests/cases/extract, give one netlist with every element kept). The bench's
# judgement (sim/line_verdict.sh) is fed values just past and just inside each limit of
# sim/limits.env at every corner: the far-end swing (SWING_TOL
# at each rail, buf and inv), the logic level (VDD/2, each input state), positive delays, and
# a boosted node of each side at BOOST_MIN_V and at FWD_BIAS_MAX_V. Tie cells: extracted with
# parasitics and checked at DC (sim/tie_bench.sh, part of make sim); its judgement
# (sim/tie_verdict.sh) is fed levels 0.1 mV past and inside TIE_TOL of each rail.
# MAKE_ARGS (optional) points make at other cells, e.g. a stand-in while layouts are drawn.
set -u
. "$(dirname "$0")/lib.sh"

# 1. Extract every driver and run both corners.
mk sim || miss "make sim failed"

build="$(mk print-BUILD)"
. "$root/char/cell_logic.sh"
work="$build/tests/extract_sim"; rm -rf "$work"; mkdir -p "$work"
drivers="$(mk print-SIM_CELLS)"
[ -n "$drivers" ] || { echo "MISS: no driver"; exit 1; }

# 2. Every extracted netlist carries parasitics of both kinds (a copy without its R, or its
#    C, elements must fail).
parasitics_ok() { grep -q '^R' "$1" || { echo "no resistor in $1"; return 1; }; grep -q '^C' "$1" || { echo "no capacitor in $1"; return 1; }; }
for driver in $drivers $(mk print-SIM_TIES); do
  net="$build/extract/$driver/$driver.rc.spice"
  [ -s "$net" ] || { miss "no extracted netlist $net"; continue; }
  r=$(parasitics_ok "$net") || miss "$r"
  for k in R C; do
    grep -v "^$k" "$net" > "$work/${driver}_no_$k.spice"
    parasitics_ok "$work/${driver}_no_$k.spice" > /dev/null && miss "$driver: a netlist without $k elements passed" \
      || echo "ok: $driver: a netlist without $k elements fails"
  done
done

# 2b. One element order (signoff/extract/canonical_netlist.sh): two Magic runs of one layout
#     (tests/cases/extract) give one netlist, keep every R and C and every other line, and
#     fl_inv_1's is the expected one; a run with one value changed gives another. Every
#     netlist of the build is in that order already, and one as Magic wrote it is not.
canon="$root/signoff/extract/canonical_netlist.sh"; ex="$root/tests/cases/extract"
elements() { awk '/^[RrCc]/ {a = $2; b = $3; if (b < a) {t = a; a = b; b = t}; print toupper(substr($1, 1, 1)), a, b, $4}' "$1" | LC_ALL=C sort; }
for c in fl_inv_1 fl_bufrc_ee_4; do
  r1="$ex/${c}_run1.rc.spice"; r2="$ex/${c}_run2.rc.spice"
  cmp -s "$r1" "$r2" && miss "$c: the two runs in tests/cases/extract are equal: no case"
  bash "$canon" "$r1" > "$work/${c}_canon1.spice" || miss "$c: canonical_netlist.sh failed"
  bash "$canon" "$r2" > "$work/${c}_canon2.spice" || miss "$c: canonical_netlist.sh failed"
  cmp -s "$work/${c}_canon1.spice" "$work/${c}_canon2.spice" \
    && echo "ok: $c: two Magic runs give one netlist" || miss "$c: two Magic runs give two netlists"
  [ "$(elements "$r1")" = "$(elements "$work/${c}_canon1.spice")" ] \
    && echo "ok: $c: every R and C kept" || miss "$c: the order changed the R and C elements"
  [ "$(grep -v '^[RrCc]' "$r1")" = "$(grep -v '^[RrCc]' "$work/${c}_canon1.spice")" ] \
    && echo "ok: $c: every other line kept in place" || miss "$c: the order changed a line other than R and C"
  awk '/^C/ && !d {$4 = "9.99f"; d = 1} {print}' "$r1" > "$work/${c}_changed.spice"
  bash "$canon" "$work/${c}_changed.spice" | cmp -s - "$work/${c}_canon1.spice" \
    && miss "$c: a changed capacitance gives the same netlist" || echo "ok: $c: a changed capacitance gives another netlist"
done
cmp -s "$work/fl_inv_1_canon1.spice" "$ex/fl_inv_1_canonical.rc.spice" \
  && echo "ok: fl_inv_1 in the expected order" || miss "fl_inv_1: not the expected netlist ($ex/fl_inv_1_canonical.rc.spice)"
for driver in $drivers $(mk print-SIM_TIES); do
  net="$build/extract/$driver/$driver.rc.spice"
  bash "$canon" "$net" | cmp -s - "$net" && echo "ok: $driver: extracted in the one order" \
    || miss "$driver: $net is not in the one order (signoff/extract/run_extract.sh)"
done
bash "$canon" "$ex/fl_inv_1_run1.rc.spice" | cmp -s - "$ex/fl_inv_1_run1.rc.spice" \
  && miss "a netlist as Magic wrote it passes the order check" || echo "ok: a netlist as Magic wrote it fails the order check"

# 3. The ladder: totals recomputed from the LEF (area + perimeter C) and from its elements.
set -a; . "$root/config/line.env"; set +a
tclsh "$root/sim/rcline.tcl" "$root/config/line.env" "$KIT_TECH_LEF" "$work/rcline.spice" > "$work/rcline.txt" || miss "rcline.tcl failed"
read -r r_lef c_lef < <(awk -v L="$LINE_LAYER" -v w="$LINE_W" -v l="$LINE_L_UM" '
  $1=="LAYER" && $2==L && NF==2 {on=1} on && $1=="END" && $2==L {on=0}
  on && $1=="RESISTANCE" && $2=="RPERSQ" {r=$3} on && $1=="CAPACITANCE" && $2=="CPERSQDIST" {c=$3}
  on && $1=="EDGECAPACITANCE" {e=$2}
  END {printf "%.6g %.6g\n", r*l/w, (c*w*l + e*2*(w+l))*1e-12}' "$KIT_TECH_LEF")
# ladder_ok LADDER: its R and C totals within 1e-4 of the LEF's, and LINE_SEGS segments
ladder_ok() {
  local r_sum c_sum n_seg
  read -r r_sum c_sum n_seg < <(awk '/^R/ {r+=$4; n++} /^C/ {c+=$4} END {printf "%.9g %.9g %d\n", r, c, n}' "$1")
  awk -v a="$r_lef" -v b="$r_sum" -v c="$c_lef" -v d="$c_sum" 'BEGIN{exit !(a>0 && c>0 && (a-b)^2 < (1e-4*a)^2 && (c-d)^2 < (1e-4*c)^2)}' \
    || { echo "ladder totals R=$r_sum C=$c_sum differ from the LEF's R=$r_lef C=$c_lef"; return 1; }
  [ "$n_seg" = "$LINE_SEGS" ] || { echo "ladder has $n_seg segments, line.env says $LINE_SEGS"; return 1; }
}
r=$(ladder_ok "$work/rcline.spice") || miss "$r"
# Edges: the first R (or C) of a copy moved by 1.5e-4 (fails) or 0.5e-4 (passes) of the total;
# a copy with one segment left out fails.
for e in "R 1.5 fail" "R -1.5 fail" "R 0.5 pass" "C 1.5 fail" "C -0.5 pass"; do
  read -r kind k expect <<<"$e"
  awk -v kind="$kind" -v k="$k" -v r="$r_lef" -v c="$c_lef" '!done && substr($1, 1, 1)==kind {
       $4 = $4 + k * 1e-4 * (kind=="R" ? r : c); done=1} {print}' "$work/rcline.spice" > "$work/ladder_$kind$k.spice"
  if r=$(ladder_ok "$work/ladder_$kind$k.spice"); then got=pass; else got=fail; fi
  [ "$got" = "$expect" ] && echo "ok: ladder with its first $kind moved by ${k}e-4 of the total: $got $r" \
    || miss "ladder with its first $kind moved by ${k}e-4 of the total should $expect, did $got"
done
awk '/^R/ && !r {r=1; next} /^C/ && !c {c=1; next} {print}' "$work/rcline.spice" > "$work/ladder_short.spice"
ladder_ok "$work/ladder_short.spice" > /dev/null && miss "a ladder with a segment left out passed" \
  || echo "ok: a ladder with a segment left out fails"
echo "ladder: $(cat "$work/rcline.txt")"

# A damaged bench must end in "verdict fail" and a non-zero exit.
expect_fail() {  # name netlist [cell table]
  if CELL_TABLE="${3:-$root/cells/CELLS}" bash "$root/sim/line_bench.sh" "$driver" typ "$2" "$work/$1.txt" > "$work/$1.log" 2>&1; then
    miss "damage '$1' passed the bench"
  elif ! grep -q '^verdict fail' "$work/$1.txt" 2>/dev/null; then
    miss "damage '$1': no fail verdict"
  else
    echo "caught: $1 ($(grep -m1 '^miss' "$work/$1.txt"))"
  fi
}

for driver in $drivers; do
  net="$build/extract/$driver/$driver.rc.spice"
  # 4. Inner node cut: the output stage's gates float.
  cell_logic "$driver" || miss "no logic for $driver in cells/CELLS"
  awk -v out="$out_pin" -f "$root/tests/cases/sim/cut_inner.awk" "$net" > "$work/${driver}_cut_inner.rc.spice" || miss "could not cut the inner node of $driver"
  expect_fail "${driver}_inner_node_cut" "$work/${driver}_cut_inner.rc.spice"

  # 5. A copy of cells/CELLS says the opposite logic: the logic check must object.
  awk -v c="$driver" '$1==c {$5 = ($5=="buf") ? "inv" : "buf"} {print}' "$root/cells/CELLS" > "$work/CELLS_flipped"
  expect_fail "${driver}_logic_flipped" "$net" "$work/CELLS_flipped"
done

# 6. The judgement at each limit, on given values (no simulation). Each case is a passing set
#    (levels at the rails, boosted nodes midway in their window) with one value moved to
#    EDGE = 0.1 mV past (must fail) or inside (must pass) its limit.
set -a; . "$root/sim/limits.env"; set +a
. "$root/config/corners.sh"
e=0.0001
x() { awk "BEGIN {printf \"%.9g\", $1}"; }
values() {  # FUNC VDD: the passing set
  local up; up=$([ "$1" = buf ] && echo 1 || echo 0)
  echo "function $1"; echo "vdd_V $2"
  echo "v_far_inhigh_V $(x "$up*$2")"; echo "v_far_inlow_V $(x "(1-$up)*$2")"
  echo "v_out_inhigh_V $(x "$up*$2")"; echo "v_out_inlow_V $(x "(1-$up)*$2")"
  echo "d_far_inrise_s 1e-09"; echo "d_far_infall_s 1e-09"
  echo "boost vneg - $(x "-($BOOST_MIN_V+$FWD_BIAS_MAX_V)/2")"; echo "boost vpos + $(x "$2+($BOOST_MIN_V+$FWD_BIAS_MAX_V)/2")"
}
verdict_case() {  # NAME EXPECT FUNC VDD KEY VALUE  (KEY "boost:NODE" for a boosted node; VALUE "-" drops KEY)
  local got
  values "$3" "$4" | awk -v k="$5" -v v="$6" '($1==k || "boost:" $2==k) {if (v=="-") next; if ($1=="boost") $4=v; else $2=v} {print}' \
    > "$work/verdict_$1.txt"
  if bash "$root/sim/line_verdict.sh" < "$work/verdict_$1.txt" > "$work/verdict_$1.out"; then got=pass; else got=fail; fi
  if [ "$got" = "$2" ]; then echo "ok: verdict $1: $got $(head -n 1 "$work/verdict_$1.out")"
  else miss "verdict $1 should $2, did $got: $(tr '\n' ' ' < "$work/verdict_$1.out")"; fi
}
tie_case() {  # NAME EXPECT LOGIC VDD KEY VALUE  (VALUE "-" drops KEY); the other level at the rail
  local got rail
  rail=$([ "$3" = hi ] && echo "$4" || echo 0)
  { echo "logic $3"; echo "vdd_V $4"; echo "v_out_V $rail"; echo "v_out_loaded_V $rail"; } |
    awk -v k="$5" -v v="$6" '$1 == k {if (v == "-") next; $2 = v} {print}' > "$work/tie_$1.txt"
  if bash "$root/sim/tie_verdict.sh" < "$work/tie_$1.txt" > "$work/tie_$1.out"; then got=pass; else got=fail; fi
  if [ "$got" = "$2" ]; then echo "ok: tie verdict $1: $got $(head -n 1 "$work/tie_$1.out")"
  else miss "tie verdict $1 should $2, did $got: $(tr '\n' ' ' < "$work/tie_$1.out")"; fi
}
for k in $(corner_list); do
  corner "$k" || { miss "no corner $k"; continue; }
  V=$c_vdd
  for f in buf inv; do
    hi_key=$([ $f = buf ] && echo inhigh || echo inlow); lo_key=$([ $f = buf ] && echo inlow || echo inhigh)
    verdict_case "${k}_${f}_values" pass $f "$V" none 0
    verdict_case "${k}_${f}_swing_high_past"   fail $f "$V" v_far_${hi_key}_V "$(x "(1-$SWING_TOL)*$V-$e")"
    verdict_case "${k}_${f}_swing_high_inside" pass $f "$V" v_far_${hi_key}_V "$(x "(1-$SWING_TOL)*$V+$e")"
    verdict_case "${k}_${f}_swing_low_past"    fail $f "$V" v_far_${lo_key}_V "$(x "$SWING_TOL*$V+$e")"
    verdict_case "${k}_${f}_swing_low_inside"  pass $f "$V" v_far_${lo_key}_V "$(x "$SWING_TOL*$V-$e")"
    verdict_case "${k}_${f}_logic_high_past"   fail $f "$V" v_out_${hi_key}_V "$(x "$V/2-$e")"
    verdict_case "${k}_${f}_logic_high_inside" pass $f "$V" v_out_${hi_key}_V "$(x "$V/2+$e")"
    verdict_case "${k}_${f}_logic_low_past"    fail $f "$V" v_out_${lo_key}_V "$(x "$V/2+$e")"
    verdict_case "${k}_${f}_logic_low_inside"  pass $f "$V" v_out_${lo_key}_V "$(x "$V/2-$e")"
  done
  verdict_case "${k}_delay_zero"        fail buf "$V" d_far_inrise_s 0
  verdict_case "${k}_delay_negative"    fail buf "$V" d_far_infall_s -1e-15
  verdict_case "${k}_delay_positive"    pass buf "$V" d_far_infall_s 1e-15
  verdict_case "${k}_value_missing"     fail buf "$V" v_far_inlow_V -
  # below ground ("-") and above VDD ("+"): the boost at BOOST_MIN_V, the forward bias at FWD_BIAS_MAX_V
  verdict_case "${k}_boost_neg_min_past"   fail buf "$V" boost:vneg "$(x "-($BOOST_MIN_V-$e)")"
  verdict_case "${k}_boost_neg_min_inside" pass buf "$V" boost:vneg "$(x "-($BOOST_MIN_V+$e)")"
  verdict_case "${k}_boost_neg_fwd_past"   fail buf "$V" boost:vneg "$(x "-($FWD_BIAS_MAX_V+$e)")"
  verdict_case "${k}_boost_neg_fwd_inside" pass buf "$V" boost:vneg "$(x "-($FWD_BIAS_MAX_V-$e)")"
  verdict_case "${k}_boost_pos_min_past"   fail buf "$V" boost:vpos "$(x "$V+$BOOST_MIN_V-$e")"
  verdict_case "${k}_boost_pos_min_inside" pass buf "$V" boost:vpos "$(x "$V+$BOOST_MIN_V+$e")"
  verdict_case "${k}_boost_pos_fwd_past"   fail buf "$V" boost:vpos "$(x "$V+$FWD_BIAS_MAX_V+$e")"
  verdict_case "${k}_boost_pos_fwd_inside" pass buf "$V" boost:vpos "$(x "$V+$FWD_BIAS_MAX_V-$e")"
  # ties: each level within TIE_TOL * VDD of the tie's rail
  for t in hi lo; do
    rail=$([ $t = hi ] && echo "$V" || echo 0); dir=$([ $t = hi ] && echo -1 || echo 1)
    for lv in v_out_V v_out_loaded_V; do
      for c in "past 1" "inside -1"; do
        set -- $c
        tie_case "${k}_tie_${t}_${lv}_$1" "$([ $1 = past ] && echo fail || echo pass)" $t "$V" $lv \
          "$(x "$rail + $dir*($TIE_TOL*$V + $2*$e)")"
      done
    done
  done
  tie_case "${k}_tie_value_missing" fail hi "$V" v_out_loaded_V -
done

finish
