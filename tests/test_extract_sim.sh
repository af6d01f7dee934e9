#!/usr/bin/env bash
# Extraction + line bench (signoff/extract, sim): each driver, extracted with R and C,
# drives the RC line at every corner and passes (function, far-end swing, delays, energy, and
# the boosted nodes of a bootstrapped cell). The ladder's totals are recomputed here from the
# LEF (within 1e-4: a copy 1.5e-4 off fails, 0.5e-4 off passes, one segment short fails), and
# damaged inputs of every driver fail: the output stage's gates cut off, and the opposite
# logic in cells/CELLS. Every extracted netlist is in one element order (two Magic runs of
# one layout, tests/cases/extract, give one netlist with every element kept; two fresh
# extractions of fl_bufrc_ee_16 give one netlist byte for byte). The bench's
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
#     (tests/cases/extract) give one netlist, keep every R and C (its value to 4 significant
#     digits) and every other line, and fl_inv_1's is the expected one; a run with one value
#     changed gives another, one moved in its last written digit the same, in its 4th another. Every
#     netlist of the build is in that order already, and one as Magic wrote it is not.
canon="$root/signoff/extract/canonical_netlist.sh"; ex="$root/tests/cases/extract"
# (values to 4 significant digits, as canonical_netlist.sh writes them)
elements() { awk '/^[RrCc]/ {a = $2; b = $3; if (b < a) {t = a; a = b; b = t}
  v = $4; if (match(v, /^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?/)) v = sprintf("%.4g", substr(v, 1, RLENGTH) + 0) substr(v, RLENGTH + 1)
  print toupper(substr($1, 1, 1)), a, b, v}' "$1" | LC_ALL=C sort; }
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
  # Magic's move of 1 in the last digit it writes (its sixth significant one, or the fifth where
  # the value is under 1), on a value that no rounding step lies between, and a move of 1 in
  # the fourth significant digit
  v=$(awk '/^C/ && ($4 ~ /^[1-9]\.[0-9][0-9][0-9][0-9][1-8]f$/ || $4 ~ /^0\.[1-9][0-9][0-9][0-9][0-35-8]f$/) {print NR, $4; exit}' "$r1")
  if [ -z "$v" ]; then miss "$c: no capacitance to move in its last digit"; else
    read -r n val <<< "$v"
    last="${val%f}"; last="${last:0:${#last}-1}$(( ${last: -1} + 1 ))f"
    p4=$([ "${val:0:1}" = 0 ] && echo 5 || echo 4)   # the fourth significant digit's place
    fourth="${val:0:p4}$(( (${val:p4:1} + 1) % 10 ))${val:p4+1}"
    awk -v n="$n" -v w="$last" 'NR == n {$4 = w} {print}' "$r1" > "$work/${c}_lastdigit.spice"
    bash "$canon" "$work/${c}_lastdigit.spice" | cmp -s - "$work/${c}_canon1.spice" \
      && echo "ok: $c: a value moved in its last digit ($val to $last) gives the same netlist" || miss "$c: $val moved to $last gives another netlist"
    awk -v n="$n" -v w="$fourth" 'NR == n {$4 = w} {print}' "$r1" > "$work/${c}_digit4.spice"
    bash "$canon" "$work/${c}_digit4.spice" | cmp -s - "$work/${c}_canon1.spice" \
      && miss "$c: $val moved in its 4th digit to $fourth gives the same netlist" || echo "ok: $c: a value moved in its 4th digit ($val to $fourth) gives another netlist"
  fi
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

# 2c. The same afresh: fl_bufrc_ee_16 (the most parasitics, 276 R and 241 C; about 0.6 s a run)
#     extracted twice by make extract's script (signoff/extract/run_extract.sh), each run in a
#     folder of its own, gives one netlist byte for byte, and the one make extract made. A copy
#     keeping Magic's own order (tests/cases/extract/raw_order.sed) must give two.
fresh=fl_bufrc_ee_16; mag_dir="$(mk print-MAG_DIR)"
for i in 1 2; do
  rm -rf "$work/fresh_$i"
  bash "$root/signoff/extract/run_extract.sh" $fresh "$mag_dir" "$root/cells/$fresh/$fresh.spice" "$work/fresh_$i" \
    > "$work/fresh_$i.log" 2>&1 || miss "$fresh: fresh extraction $i failed ($(tail -n 1 "$work/fresh_$i.log"))"
done
f1="$work/fresh_1/$fresh.rc.spice"; f2="$work/fresh_2/$fresh.rc.spice"
if [ -s "$f1" ] && [ -s "$f2" ] && grep -q '^R' "$f1" && grep -q '^C' "$f1"; then
  cmp -s "$f1" "$f2" && echo "ok: $fresh: two fresh Magic runs give one netlist ($(grep -c '^R' "$f1") R, $(grep -c '^C' "$f1") C)" \
    || miss "$fresh: two fresh Magic runs give two netlists ($work/fresh_1, $work/fresh_2)"
  cmp -s "$f1" "$build/extract/$fresh/$fresh.rc.spice" && echo "ok: $fresh: a fresh run gives the netlist make extract made" \
    || miss "$fresh: a fresh run differs from $build/extract/$fresh/$fresh.rc.spice"
else miss "$fresh: a fresh extraction wrote no netlist with R and C ($work/fresh_1, $work/fresh_2)"; fi
sed -f "$ex/raw_order.sed" "$root/signoff/extract/run_extract.sh" > "$work/raw_order.sh"
[ "$(diff "$root/signoff/extract/run_extract.sh" "$work/raw_order.sh" | grep -c '^>')" = 2 ] || miss "raw_order.sed: not both lines patched"
for i in 1 2; do
  rm -rf "$work/raw_$i"
  EXTRACT_HERE="$root/signoff/extract" bash "$work/raw_order.sh" $fresh "$mag_dir" "$root/cells/$fresh/$fresh.spice" "$work/raw_$i" \
    > "$work/raw_$i.log" 2>&1 || miss "$fresh: raw_order.sed run $i failed ($(tail -n 1 "$work/raw_$i.log"))"
done
r1="$work/raw_1/$fresh.rc.spice"; r2="$work/raw_2/$fresh.rc.spice"
# (Magic's order is its own: should two runs happen to agree, the copy shows nothing this time
# and says so; the stored runs of section 2 hold the canonical step against an order change)
if [ ! -s "$r1" ] || [ ! -s "$r2" ]; then miss "raw_order.sed: a run gave no netlist ($work/raw_1, $work/raw_2)"
elif ! cmp -s "$r1" "$r2"; then
  echo "ok: raw_order.sed caught: two runs in Magic's own order differ ($(diff "$r1" "$r2" | grep -c '^<') lines)"
else echo "note: raw_order.sed: Magic wrote one order in both runs this time; nothing to catch"; fi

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

# 4 and 5, the drivers side by side (tests/lib.sh par_each), each bench in a run folder of its own.
damaged_benches() {
  local driver="$1" net
  net="$build/extract/$driver/$driver.rc.spice"
  # 4. Inner node cut: the output stage's gates float.
  cell_logic "$driver" || miss "no logic for $driver in cells/CELLS"
  awk -v out="$out_pin" -f "$root/tests/cases/sim/cut_inner.awk" "$net" > "$work/${driver}_cut_inner.rc.spice" || miss "could not cut the inner node of $driver"
  expect_fail "${driver}_inner_node_cut" "$work/${driver}_cut_inner.rc.spice"

  # 5. A copy of cells/CELLS says the opposite logic: the logic check must object.
  awk -v c="$driver" '$1==c {$5 = ($5=="buf") ? "inv" : "buf"} {print}' "$root/cells/CELLS" > "$work/${driver}_CELLS_flipped"
  expect_fail "${driver}_logic_flipped" "$net" "$work/${driver}_CELLS_flipped"
}
par_each damaged_benches $drivers

# 6. The judgement at each limit, on given values (no simulation). Each case is a passing set
#    (levels at the rails, six boosted nodes midway in their window) with one value moved to
#    EDGE = 0.1 mV past (must fail) or inside (must pass) its limit; a boosted node's case moves
#    the third (vneg2) or the last (vpos2) of the six, the rest passing.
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
  # six boosted nodes as fl_bufrc_ee's, each midway between BOOST_MIN_V and FWD_BIAS_MAX_V
  for n in vp vneg1 vneg2; do echo "boost $n - $(x "-($BOOST_MIN_V+$FWD_BIAS_MAX_V)/2")"; done
  for n in vn vpos1 vpos2; do echo "boost $n + $(x "$2+($BOOST_MIN_V+$FWD_BIAS_MAX_V)/2")"; done
  echo "settle_change 0"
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
  # below ground ("-") and above VDD ("+"): the boost at BOOST_MIN_V (the forward bias: section 7)
  verdict_case "${k}_boost_neg_min_past"   fail buf "$V" boost:vneg2 "$(x "-($BOOST_MIN_V-$e)")"
  verdict_case "${k}_boost_neg_min_inside" pass buf "$V" boost:vneg2 "$(x "-($BOOST_MIN_V+$e)")"
  verdict_case "${k}_boost_pos_min_past"   fail buf "$V" boost:vpos2 "$(x "$V+$BOOST_MIN_V-$e")"
  verdict_case "${k}_boost_pos_min_inside" pass buf "$V" boost:vpos2 "$(x "$V+$BOOST_MIN_V+$e")"
  # the settled state: the last two cycles LINE_SETTLE_FRAC apart (1e-7 past, inside); no figure
  verdict_case "${k}_settle_past"    fail buf "$V" settle_change "$(x "$LINE_SETTLE_FRAC+1e-7")"
  verdict_case "${k}_settle_inside"  pass buf "$V" settle_change "$(x "$LINE_SETTLE_FRAC-1e-7")"
  verdict_case "${k}_settle_missing" fail buf "$V" settle_change -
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


# 7. One corner failing among all (sim/sim_verdict.sh, the verdict of make sim): each corner's
#    passing set through the judgement into a result file, then the verdict over every corner's
#    file, with one term of one corner 0.1 mV (or 1e-7, or 1 fs) past its limit while the rest
#    pass: the verdict must fail and name that corner's file alone; the same just inside passes.
corner_set() {  # NAME EXPECT BAD_CORNER KEY VALUE_EXPR   (VALUE_EXPR in awk, V = the corner's VDD)
  local files=() got k v out
  for k in $(corner_list); do
    corner "$k" || { miss "no corner $k"; return; }
    v=-KEEP-; [ "$k" = "$3" ] && v=$(awk -v V="$c_vdd" "BEGIN {printf \"%.9g\", $5}")
    values buf "$c_vdd" | awk -v key="$4" -v v="$v" 'v != "-KEEP-" && ($1 == key || "boost:" $2 == key) {if ($1 == "boost") $4 = v; else $2 = v} {print}' \
      > "$work/set_$1_$k.values"
    if bash "$root/sim/line_verdict.sh" < "$work/set_$1_$k.values" > "$work/set_$1_$k.out"; then echo "verdict pass" >> "$work/set_$1_$k.out"
    else echo "verdict fail" >> "$work/set_$1_$k.out"; fi
    files+=("$work/set_$1_$k.out")
  done
  if out=$(bash "$root/sim/sim_verdict.sh" "${files[@]}"); then got=pass; else got=fail; fi
  if [ "$got" != "$2" ]; then miss "corner set $1 should $2, did $got: $out"
  elif [ "$2" = fail ] && [ "$(grep -c . <<<"$out")" != 1 -o -z "$(grep "set_$1_$3.out" <<<"$out")" ]; then
    miss "corner set $1: the verdict should name $3 alone: $out"
  else echo "ok: corner set $1 ($3): $got"; fi
}
for k in $(corner_list); do
  corner_set "${k}_all_pass"            pass "$k" none 0
  corner_set "${k}_boost_neg_short"     fail "$k" boost:vneg2 "-($BOOST_MIN_V-$e)"
  corner_set "${k}_boost_neg_inside"    pass "$k" boost:vneg2 "-($BOOST_MIN_V+$e)"
  corner_set "${k}_boost_pos_short"     fail "$k" boost:vpos2 "V+$BOOST_MIN_V-$e"
  corner_set "${k}_boost_pos_inside"    pass "$k" boost:vpos2 "V+$BOOST_MIN_V+$e"
  corner_set "${k}_swing_low_past"      fail "$k" v_far_inlow_V "$SWING_TOL*V+$e"
  corner_set "${k}_swing_low_inside"    pass "$k" v_far_inlow_V "$SWING_TOL*V-$e"
  corner_set "${k}_swing_high_past"     fail "$k" v_far_inhigh_V "(1-$SWING_TOL)*V-$e"
  corner_set "${k}_swing_high_inside"   pass "$k" v_far_inhigh_V "(1-$SWING_TOL)*V+$e"
  corner_set "${k}_logic_past"          fail "$k" v_out_inhigh_V "V/2-$e"
  corner_set "${k}_logic_inside"        pass "$k" v_out_inhigh_V "V/2+$e"
  corner_set "${k}_delay_past"          fail "$k" d_far_infall_s "0"
  corner_set "${k}_delay_inside"        pass "$k" d_far_infall_s "1e-15"
  corner_set "${k}_settle_past"         fail "$k" settle_change "$LINE_SETTLE_FRAC+1e-7"
  corner_set "${k}_settle_inside"       pass "$k" settle_change "$LINE_SETTLE_FRAC-1e-7"
done
bash "$root/sim/sim_verdict.sh" "$work/set_$(corner_list | awk '{print $1}')_all_pass_typ.out" "$work/no_such_result.txt" > /dev/null \
  && miss "the verdict over the corners passed with a result file missing" || echo "ok: a result file missing fails the verdict over the corners"

# 8. Forward bias (sim/fwd_verdict.sh) on given values: every node of a cell (six boosted nodes
#    and three others) 0.2 V past the rail on its boost side, each also a little past the other
#    rail; one node moved to FWD_BIAS_MAX_V +- 0.1 mV on either side, the third (vneg2) or the
#    last (vx), at each corner; the peak (the greatest excursion of any node on either side)
#    with the extreme node first and last; and nothing to judge.
fwd_values() {  # VDD: the passing set (node NAME HIGHEST LOWEST)
  echo "vdd_V $1"
  for n in vp vneg1 vneg2; do echo "node $n $(x "$1+0.01") -0.2"; done
  for n in vn vpos1 vpos2; do echo "node $n $(x "$1+0.2") -0.01"; done
  for n in out a_1_2.t0 vx; do echo "node $n $(x "$1+0.02") -0.02"; done
}
fwd_case() {  # NAME EXPECT VDD NODE HIGHEST LOWEST [PEAK_NODE PEAK_V]   ("=": keep; NODE "-": no node lines)
  local got
  fwd_values "$3" | awk -v n="$4" -v h="$5" -v l="$6" 'n == "-" && $1 == "node" {next} $1 == "node" && $2 == n {if (h != "=") $3 = h; if (l != "=") $4 = l} {print}' \
    > "$work/fwd_$1.txt"
  if "${fwd_cmd[@]}" < "$work/fwd_$1.txt" > "$work/fwd_$1.out"; then got=pass; else got=fail; fi
  if [ "$got" != "$2" ]; then miss "forward bias $1 should $2, did $got: $(tr '\n' ' ' < "$work/fwd_$1.out")"; return; fi
  if [ -n "${7:-}" ]; then
    awk -v n="$7" -v v="$8" '$1 == "fwd_bias_node" {a = $2} $1 == "fwd_bias_V" {b = $2} END {d = b - v; exit !(a == n && d < 1e-4 && d > -1e-4)}' "$work/fwd_$1.out" \
      || { miss "forward bias $1: the peak should be $7 at $8 V: $(tr '\n' ' ' < "$work/fwd_$1.out")"; return; }
  fi
  echo "ok: forward bias $1: $got $(grep '^fwd_bias_V\|^fwd_bias_node' "$work/fwd_$1.out" | tr '\n' ' ')"
}
fwd_cases() {  # the cases at every corner; prints the misses' count at the end
  local k V
  for k in $(corner_list); do
    corner "$k" || continue; V=$c_vdd
    fwd_case "${k}_all_pass"        pass "$V" none = =
    fwd_case "${k}_neg_past"        fail "$V" vneg2 = "$(x "-($FWD_BIAS_MAX_V+$e)")"
    fwd_case "${k}_neg_inside"      pass "$V" vneg2 = "$(x "-($FWD_BIAS_MAX_V-$e)")" vneg2 "$(x "$FWD_BIAS_MAX_V-$e")"
    fwd_case "${k}_pos_past"        fail "$V" vx "$(x "$V+$FWD_BIAS_MAX_V+$e")" =
    fwd_case "${k}_pos_inside"      pass "$V" vx "$(x "$V+$FWD_BIAS_MAX_V-$e")" = vx "$(x "$FWD_BIAS_MAX_V-$e")"
    # a "+" node below ground: the side the boost does not drive
    fwd_case "${k}_pos_node_below_ground" fail "$V" vpos2 = "$(x "-($FWD_BIAS_MAX_V+$e)")"
    # the peak, its node first and last in the list (the others unequal, all inside the limit)
    fwd_case "${k}_peak_first"      pass "$V" vp = -0.29 vp 0.29
    fwd_case "${k}_peak_last"       pass "$V" vx "$(x "$V+0.29")" = vx 0.29
    fwd_case "${k}_peak_above_vdd_first" pass "$V" vp "$(x "$V+0.29")" = vp 0.29
    fwd_case "${k}_no_node"         fail "$V" - = =
    # the greatest of each side, the extreme node first (vp) and last (vx), on one side and the other
    side_case "${k}_sides_first_last" "$V" vp "$(x "$V+0.25")" -0.03 vx "$(x "$V+0.03")" -0.27 0.27 0.25
    side_case "${k}_sides_last_first" "$V" vp "$(x "$V+0.03")" -0.27 vx "$(x "$V+0.25")" -0.03 0.27 0.25
  done
}
side_case() {  # NAME VDD NODE1 HI LO NODE2 HI LO BELOW ABOVE: two nodes moved; each side's greatest
  fwd_values "$2" | awk -v a="$3" -v ah="$4" -v al="$5" -v b="$6" -v bh="$7" -v bl="$8" \
    '$2 == a {$3 = ah; $4 = al} $2 == b {$3 = bh; $4 = bl} {print}' > "$work/fwd_$1.txt"
  "${fwd_cmd[@]}" < "$work/fwd_$1.txt" > "$work/fwd_$1.out"
  awk -v b="$9" -v a="${10}" '$1 == "fwd_below_ground_V" {x = $2} $1 == "fwd_above_VDD_V" {y = $2}
    END {exit !(x != "" && y != "" && (x - b) ^ 2 < 1e-8 && (y - a) ^ 2 < 1e-8)}' "$work/fwd_$1.out" \
    && echo "ok: forward bias $1: below ground $9 V, above VDD ${10} V" \
    || miss "forward bias $1: each side's greatest should be $9 V below ground, ${10} V above VDD: $(grep '^fwd_below\|^fwd_above' "$work/fwd_$1.out" | tr '\n' ' ')"
}
fwd_cmd=(bash "$root/sim/fwd_verdict.sh"); fwd_cases
printf 'vdd_V 0.6\nnode a 0.61 x\n' | bash "$root/sim/fwd_verdict.sh" > /dev/null && miss "forward bias: a value not a number passed" \
  || echo "ok: forward bias: a value not a number fails"
printf 'node a 0.61 -0.1\n' | bash "$root/sim/fwd_verdict.sh" > /dev/null && miss "forward bias: no VDD passed" \
  || echo "ok: forward bias: no VDD fails"
# A copy of fwd_verdict.sh that takes the least excursion for the peak (a deliberate test bug,
# tests/cases/sim/fwd_peak_least.sed) must fail the cases above.
mkdir -p "$work/fwd_least"; cp "$root/sim/fwd_verdict.sh" "$root/sim/limits.env" "$work/fwd_least/"
sed -i -f "$root/tests/cases/sim/fwd_peak_least.sed" "$work/fwd_least/fwd_verdict.sh"
cmp -s "$root/sim/fwd_verdict.sh" "$work/fwd_least/fwd_verdict.sh" && miss "the patch fwd_peak_least.sed changed nothing"
before=$misses; fwd_cmd=(bash "$work/fwd_least/fwd_verdict.sh"); fwd_cases > "$work/fwd_least.out"; caught=$((misses-before)); misses=$before
[ "$caught" -gt 0 ] && echo "ok: a peak taken as the least excursion is caught ($caught cases)" \
  || miss "a peak taken as the least excursion passed every forward-bias case"
fwd_cmd=(bash "$root/sim/fwd_verdict.sh")

# 9. The forward-bias gate: every line bench of make sim has fwd_verdict pass, or its (cell,
#    corner) is a listed miss of GAPS.md ("<cell> forward bias at <corner>"), said without
#    failing; a listed one that passes is a stale row (a miss); no verdict is a miss.
fwd_gate() {  # CELL CORNER RESULT GAPS: prints ok / listed / MISS and the reason
  local v p
  v=$(awk '$1 == "fwd_verdict" {print $2}' "$3" 2>/dev/null); p=$(awk '$1 == "fwd_bias_V" {print $2}' "$3" 2>/dev/null)
  if [ "$v" != pass ] && [ "$v" != fail ]; then echo "MISS $1 $2: no forward-bias verdict in $3"
  elif listed_miss "$1 forward bias at $2" "$4"; then
    if [ "$v" = fail ]; then echo "listed $1 $2: forward bias $p V, a listed miss of GAPS.md"
    else echo "MISS $1 $2: forward bias $p V within the limit, but GAPS.md still lists it"; fi
  elif [ "$v" = fail ]; then echo "MISS $1 $2: forward bias $p V over $FWD_BIAS_MAX_V V"
  else echo "ok $1 $2: forward bias $p V"; fi
}
for c in $drivers; do for k in $(corner_list); do
  r=$(fwd_gate "$c" "$k" "$build/sim/${c}_$k.txt" "$root/GAPS.md"); echo "$r"
  case "$r" in MISS*) miss "$r" ;; esac
done; done
# One (cell, corner) failing among many: three cells at every corner from the passing set, one
# node of the second cell 0.1 mV over at the last corner only; against GAPS.md without a row
# for it (one MISS, naming it), with a row (said, no MISS), and 0.1 mV under with the row (a
# stale row: one MISS) and without (no MISS).
last_corner=$(corner_list | awk '{print $NF}')
awk '/^## Listed misses$/ {on=1} {print} on && /^\|---/ && !done {print "| judge_b forward bias at '"$last_corner"' | test_extract_sim | 0.3001 V | a row for the self-check |"; done=1}' \
  "$root/GAPS.md" > "$work/gaps_fwd_listed.md"
grep -q "^| judge_b forward bias at $last_corner |" "$work/gaps_fwd_listed.md" || miss "self-check: no listed row was added"
grep -v ' forward bias at ' "$root/GAPS.md" > "$work/gaps_fwd_none.md"
for m in "past 1" "inside -1"; do
  set -- $m
  for c in judge_a judge_b judge_c; do for k in $(corner_list); do
    corner "$k"
    if [ "$c" = judge_b ] && [ "$k" = "$last_corner" ]; then
      fwd_values "$c_vdd" | awk -v l="$(x "-($FWD_BIAS_MAX_V+$2*$e)")" '$2 == "vneg2" {$4 = l} {print}'
    else fwd_values "$c_vdd"; fi | bash "$root/sim/fwd_verdict.sh" > "$work/gate_$1_${c}_$k.txt"
  done; done
  for g in listed none; do
    out=$(for c in judge_a judge_b judge_c; do for k in $(corner_list); do fwd_gate "$c" "$k" "$work/gate_$1_${c}_$k.txt" "$work/gaps_fwd_$g.md"; done; done)
    n=$(grep -c '^MISS' <<<"$out"); want=0
    { [ "$1" = past ] && [ $g = none ]; } || { [ "$1" = inside ] && [ $g = listed ]; } && want=1
    if [ "$n" = "$want" ] && { [ "$want" = 0 ] || grep -q "^MISS judge_b $last_corner" <<<"$out"; }; then
      echo "ok: forward-bias gate, judge_b at $last_corner $1 the limit, GAPS row $g: $n miss"
    else miss "forward-bias gate, judge_b at $last_corner $1 the limit, GAPS row $g: $n misses, expected $want: $(grep '^MISS' <<<"$out" | tr '\n' ' ')"; fi
  done
done
grep -v '^fwd_verdict' "$work/gate_past_judge_a_$last_corner.txt" > "$work/gate_no_verdict.txt"
[[ "$(fwd_gate judge_a "$last_corner" "$work/gate_no_verdict.txt" "$work/gaps_fwd_none.md")" == MISS* ]] \
  && echo "ok: forward-bias gate: a result without its verdict is a miss" || miss "forward-bias gate: a result without its verdict passed"

# 10. The settled-state figure (sim/settle_change.awk): the greatest change of any node's
#     extremes (a fraction of VDD) or far-end delay (of itself), the greatest first and last.
settle_case() {  # NAME EXPECT_VALUE NODE_LINES... (the delays' changes fixed at 1e-4 and 0)
  local name="$1" want="$2" got; shift 2
  printf '%s\n' "$@" > "$work/settle_$name.nodes"
  printf 'd_far_inrise = 1e-09\np_far_inrise = 1.0001e-09\nd_far_infall = 2e-09\np_far_infall = 2e-09\n' > "$work/settle_$name.log"
  got=$("${settle_cmd[@]}" "$work/settle_$name.nodes" "$work/settle_$name.log")
  awk -v a="$got" -v b="$want" 'BEGIN {exit !(a != "" && (a - b < 1e-9 && b - a < 1e-9))}' \
    && echo "ok: settled-state figure $name: $got" || miss "settled-state figure $name: ${got:-none}, expected $want"
}
settle_cases() {
  settle_case greatest_first 0.01 "node a 0.606 -0.1 0.6 -0.1" "node b 0.6 -0.1 0.6003 -0.1" "node c 0.6 -0.1 0.6 -0.1006"
  settle_case greatest_last  0.01 "node c 0.6 -0.1 0.6 -0.1006" "node b 0.6 -0.1 0.6003 -0.1" "node a 0.606 -0.1 0.6 -0.1"
  settle_case delay_greatest 0.0001 "node a 0.6 -0.1 0.6 -0.10003" "node b 0.6 -0.1 0.6 -0.1"
}
settle_cmd=(awk -v vdd=0.6 -f "$root/sim/settle_change.awk"); settle_cases
printf 'node a 0.6 -0.1 0.6\n' > "$work/settle_short.nodes"
"${settle_cmd[@]}" "$work/settle_short.nodes" "$work/settle_greatest_first.log" > /dev/null && miss "settled-state figure: a node line one value short passed" \
  || echo "ok: settled-state figure: a node line one value short fails"
cp "$root/sim/settle_change.awk" "$work/settle_least.awk"; sed -i -f "$root/tests/cases/sim/settle_least.sed" "$work/settle_least.awk"
cmp -s "$root/sim/settle_change.awk" "$work/settle_least.awk" && miss "the patch settle_least.sed changed nothing"
before=$misses; settle_cmd=(awk -v vdd=0.6 -f "$work/settle_least.awk"); settle_cases > /dev/null; caught=$((misses-before)); misses=$before
[ "$caught" -gt 0 ] && echo "ok: a settled-state figure taken as the least change is caught ($caught cases)" \
  || miss "a settled-state figure taken as the least change passed every case"

# 11. The input edge (sim/in_edge.sh): the least slew of the Liberty's axes, whichever place it
#     holds in char/char.env (first, last), equal to the least index_1 of every Liberty file.
. "$root/sim/in_edge.sh"
least_lib=$(awk '/index_1/ {sub(/^[^"]*"/, ""); sub(/".*/, ""); gsub(/ /, ""); n = split($0, s, ","); for (i = 1; i <= n; i++) if (m == "" || s[i] + 0 < m) m = s[i] + 0} END {print m}' "$root"/views/lib/*.lib)
awk -v a="$(in_edge_s)" -v b="$least_lib" 'BEGIN {exit !(b > 0 && (a * 0.6e9 - b) ^ 2 < (1e-6 * b) ^ 2)}' \
  && echo "ok: the input edge $(in_edge_s) s is the least Liberty slew $least_lib ns / 0.6" \
  || miss "the input edge $(in_edge_s) s is not the least Liberty slew ${least_lib:-none} ns / 0.6"
for order in first last; do
  mkdir -p "$work/edge_$order/sim" "$work/edge_$order/char"; cp "$root/sim/in_edge.sh" "$work/edge_$order/sim/"
  if [ $order = first ]; then printf 'SLEW_TYP=0.04,0.15,0.5\nSLEW_SLOW=0.5,1.5,0.06\n' > "$work/edge_$order/char/char.env"
  else printf 'SLEW_TYP=0.5,0.15,0.06\nSLEW_SLOW=1.5,0.5,0.04\n' > "$work/edge_$order/char/char.env"; fi
  got=$(bash -c ". '$work/edge_$order/sim/in_edge.sh'; in_edge_s")
  awk -v a="$got" 'BEGIN {exit !((a - 0.04e-9 / 0.6) ^ 2 < 1e-30)}' && echo "ok: input edge with the least slew $order: $got" \
    || miss "input edge with the least slew $order: $got, expected $(awk 'BEGIN {print 0.04e-9/0.6}')"
done

# a char.env without slew axes, or with a slew that is no number: no input edge (the bench then exits 2)
for g in none garbled; do
  mkdir -p "$work/edge_$g/sim" "$work/edge_$g/char"; cp "$root/sim/in_edge.sh" "$work/edge_$g/sim/"
  if [ $g = none ]; then printf 'LOAD=0.001,0.02\n' > "$work/edge_$g/char/char.env"
  else printf 'SLEW_TYP=x,y\nSLEW_SLOW=\n' > "$work/edge_$g/char/char.env"; fi
  got=$(bash -c ". '$work/edge_$g/sim/in_edge.sh'; in_edge_s") && miss "input edge from a char.env with slews $g: $got" \
    || echo "ok: a char.env with slews $g gives no input edge"
done

# 12. The steps: the judgement of a pair (sim/line_step.sh --judge) 0.01 mV past and inside
#     LINE_STEP_TOL_V, either way round; then fl_bufrc_ee_4 at the typical corner, as set and at half the steps (sim/line_step.sh):
#     the peak forward bias within LINE_STEP_TOL_V.
for c in "0.34 0.34101 fail" "0.34101 0.34 fail" "0.34 0.34099 pass" "0.34099 0.34 pass" "0.34 0.34 pass" "0.34 x fail"; do
  read -r a b want <<< "$c"
  if bash "$root/sim/line_step.sh" --judge "$a" "$b" > "$work/step_judge.out" 2>&1; then got=pass; else got=fail; fi
  [ "$got" = "$want" ] && echo "ok: steps judged, $a V against $b V: $got" || miss "steps judged, $a V against $b V should $want, did $got: $(cat "$work/step_judge.out")"
done
if LINE_STEP_CORNERS="$(corner_list | awk '{print $1}')" bash "$root/sim/line_step.sh" "$work/line_step" "$work/line_step.md" fl_bufrc_ee_4 > "$work/line_step.out" 2>&1; then
  echo "ok: steps halved: $(grep '^| fl_bufrc_ee_4' "$work/line_step.md")"
else miss "steps halved: $(grep '^| fl_bufrc_ee_4' "$work/line_step.md" 2>/dev/null || tail -n 3 "$work/line_step.out")"; fi

finish
