#!/usr/bin/env bash
# The spec: config/corners.env states each corner's RC corner and MIM corner, the
# block's SDC, the derates and the limits per corner, with the kit's process-spec values they
# come from. config/spec_check.sh compares them with the files that use them:
#   - the kit's process spec PDF (re-read with pdftotext) and cornerCAP.lib (MIM sections);
#   - the block's SDC, as block/make_block.sh writes it from cells/CELLS;
#   - the committed Liberty files (views/lib): PVT, max_transition / max_capacitance, the slew
#     axis against the SDC's input transition;
#   - the RC ladder of the line bench (sim/line_bench.sh -> sim/rcline.tcl) at every corner and
#     at the slow corner's other end of the temperature range;
#   - the platform's RCX rules (the block's extraction; the per-corner SPEF and STA of a routed
#     block are checked in tests/test_block.sh, on its one block run).
# Then each kind of value is changed in a copy of the file that uses it, and in a copy of the
# spec: every copy must fail. Then make_block.sh and rcline.tcl given a changed spec follow it.
# Last, one corner's value just off while the other corners agree (Liberty, MIM, ladders, SPEF
# of a block run written for the test), on each side, fails; just inside passes.
set -u
. "$(dirname "$0")/lib.sh"       # stops here with "nokit" when there is no kit
. "$root/config/corners.sh"
. "$root/config/spec_check.sh"
work="$root/build/tests/spec"
rm -rf "$work"; mkdir -p "$work"
start=$(date +%s)
spec="$root/config/corners.env"
pdf="$KIT/libs.doc/doc/SG13G2_os_process_spec.pdf"
caplib="$KIT/libs.tech/ngspice/models/cornerCAP.lib"
line="$root/config/line.env"
eval "$(make -s -C "$root" --no-print-directory block-env BLOCK_OUT="$work/unused")"
corners=$(corner_list); last_corner=${corners##* }
ok() { echo "ok: $*"; }

# --- the files that use the spec ---------------------------------------------------------------
# The SDC, as the block flow writes it (cheap: no place and route).
mkb() { BLOCK_MIN_STAGES=4 BLOCK_MIN_DOUBLE_ROWS=4 bash "$root/block/make_block.sh" "$root/cells/CELLS" "$1" > "$1.log" 2>&1; }
mkb "$work/block" || miss "make_block.sh failed (see $work/block.log)"
nstages=$(grep -c '^stage ' "$work/block/fl_block.plan" 2>/dev/null)
# The ladders the line bench writes (an ideal driver: the bench runs in a second); the ladder
# of a bench NAME is $work/bench/run/NAME/rcline.spice.
bench() {   # corner name [temperature]
  BENCH_TEMP="${3:-}" CELL_TABLE="$root/tests/cases/spec/ideal_buf.cells" bash "$root/sim/line_bench.sh" \
    t_ideal_buf "$1" "$root/tests/cases/spec/ideal_buf.spice" "$work/bench/$2.txt" > "$work/bench_$2.log" 2>&1 \
    || miss "line bench $2 failed (see $work/bench_$2.log)"
}
declare -A ladder
for c in $corners; do bench "$c" "$c"; ladder[$c]="$work/bench/run/$c/rcline.spice"; done
bench slow slow_hot "$TEMP_MAX"; ladder_hot="$work/bench/run/slow_hot/rcline.spice"
cp -r "$root/views/lib" "$work/lib"

# Every check on one set of files; prints the misses, returns 1 on any.
# check_all SPEC SDC LIB_DIR CAP_LIB LADDER_TYP LADDER_SLOW LADDER_HOT
check_all() {
  local s=$1 sdc=$2 libdir=$3 cap=$4 bad=0 i=5 c
  spec_check_pdf "$s" "$pdf" || bad=1
  spec_check_mim "$s" "$cap" || bad=1
  spec_check_rcx "$s" "$BLOCK_TECH_LEF" "$BLOCK_RCX_RULES" || bad=1
  spec_check_sdc "$s" "$sdc" "$nstages" || bad=1
  for c in $corners; do
    corner "$c" || return 1
    spec_check_lib "$s" "$c" "$libdir/$c_lib" || bad=1
    spec_check_ladder "$s" "$c" "${!i}" "$line" "$KIT_TECH_LEF" || bad=1
    i=$((i + 1))
  done
  # the slow corner's wire R at the top of the temperature range (BENCH_TEMP)
  spec_check_ladder "$s" slow "${!i}" "$line" "$KIT_TECH_LEF" "$TEMP_MAX" || bad=1
  return $bad
}
[ "$corners" = "typ slow" ] || miss "the ladder cases are written for corners 'typ slow', the spec has '$corners'"
files=("$work/block/fl_block.sdc" "$work/lib" "$caplib" "${ladder[typ]}" "${ladder[slow]}" "$ladder_hot")

# --- 1. the files agree with the spec ----------------------------------------------------------
if check_all "$spec" "${files[@]}" > "$work/clean.txt"; then ok "every file agrees with the spec (PDF, cornerCAP.lib, RCX rules, SDC, Liberty, ladders)"
else miss "the files disagree with the spec:"; cat "$work/clean.txt"; fi
grep -h '^\* R of corner' "${ladder[typ]}" "${ladder[slow]}" "$ladder_hot"

# --- 2. a changed value in a copy of a user file fails -----------------------------------------
# expect_fail NAME SPEC SDC LIB_DIR CAP_LIB LADDER_TYP LADDER_SLOW LADDER_HOT
expect_fail() {
  local name=$1; shift
  if check_all "$@" > "$work/$name.txt"; then miss "damage '$name' passed the spec check"
  else echo "caught: $name ($(head -n 1 "$work/$name.txt"))"; fi
}
d="$work/damaged"; mkdir -p "$d"
sdc="$work/block/fl_block.sdc"
# sdc_case NAME SED_SCRIPT: the SDC with one value changed
sdc_case() { sed "$2" "$sdc" > "$d/$1.sdc"; cmp -s "$sdc" "$d/$1.sdc" && miss "sdc case $1 changed nothing"
  expect_fail "sdc_$1" "$spec" "$d/$1.sdc" "${files[@]:1}"; }
sdc_case clock      's/^create_clock \(.*\) -period \([0-9.]*\)$/create_clock \1 -period 201/'
sdc_case in_delay   's/^set_input_delay  *[0-9.]*/set_input_delay 0.1/'
sdc_case out_delay  's/^set_output_delay  *[0-9.]*/set_output_delay 0.1/'
sdc_case transition 's/^set_input_transition [0-9.]*/set_input_transition 1.6/'
sdc_case load       's/^set_load [0-9.]*/set_load 0.006/'
sdc_case derate     '$a set_timing_derate -late 1.05'
# lib_case NAME CORNER SED_SCRIPT: one corner's Liberty file with one value changed
lib_case() {
  rm -rf "$d/lib_$1"; cp -r "$work/lib" "$d/lib_$1"; corner "$2"
  sed -i "$3" "$d/lib_$1/$c_lib"; cmp -s "$work/lib/$c_lib" "$d/lib_$1/$c_lib" && miss "lib case $1 changed nothing"
  expect_fail "lib_$1" "$spec" "$sdc" "$d/lib_$1" "${files[@]:2}"
}
lib_case pin_max_transition typ     "0,/^\( *\)max_transition : .*;/s//\1max_transition : $(awk -v v="$TYP_MAX_TRANSITION_NS" 'BEGIN {print v * 0.9}');/"
lib_case default_max_transition typ 's/^\( *default_max_transition\) : .*;/\1 : 1000;/'
lib_case pin_max_capacitance slow   '0,/^\( *\)max_capacitance : .*;/s//\1max_capacitance : 1.5;/'
lib_case default_max_capacitance slow 's/^\( *default_max_capacitance\) : .*;/\1 : 2;/'
lib_case nom_temperature slow       's/^\( *nom_temperature\) : .*;/\1 : 27;/'
# the slow slew axis starting above the SDC's input transition (STA would extrapolate)
lib_case slew_axis slow "/lu_table_template (delay_template)/,/}/s/index_1 (\"[0-9.]*,/index_1 (\"$(awk -v t="$SDC_INPUT_TRANSITION_NS" 'BEGIN {print t * 2}'),/"
# the MIM section of the slow corner with another area capacitance
sed "/^\.LIB $SLOW_CAP\$/,/^\.ENDL/s/^\.param cap_carea = .*/.param cap_carea = 0.95*1.5E-15/" "$caplib" > "$d/cornerCAP.lib"
cmp -s "$caplib" "$d/cornerCAP.lib" && miss "cornerCAP case changed nothing"
expect_fail mim_carea "$spec" "$sdc" "$work/lib" "$d/cornerCAP.lib" "${files[@]:3}"
# the slow ladder with one resistor 10 % up; the typical ladder given for the slow corner;
# the slow ladder at -40 C given for 150 C (a wire R that does not follow the temperature)
awk '/^R0 / {$4 = $4 * 1.1} {print}' "${ladder[slow]}" > "$d/ladder_r.spice"
expect_fail ladder_r "$spec" "$sdc" "$work/lib" "$caplib" "${ladder[typ]}" "$d/ladder_r.spice" "$ladder_hot"
expect_fail ladder_pair "$spec" "$sdc" "$work/lib" "$caplib" "${ladder[typ]}" "${ladder[typ]}" "$ladder_hot"
expect_fail ladder_temp "$spec" "$sdc" "$work/lib" "$caplib" "${ladder[typ]}" "${ladder[slow]}" "${ladder[slow]}"
# the RCX rules with another TopMetal2 resistance: checked through a copy of the rules
sed '/^Metal 7 RESOVER 0$/,/^END DIST/s/ 5\.50001e-06$/ 6.00001e-06/' "$BLOCK_RCX_RULES" > "$d/rcx.rules"
cmp -s "$BLOCK_RCX_RULES" "$d/rcx.rules" && miss "RCX rules case changed nothing"
if spec_check_rcx "$spec" "$BLOCK_TECH_LEF" "$d/rcx.rules" > "$work/rcx.txt"; then miss "damage 'rcx_rules' passed"
else echo "caught: rcx_rules ($(head -n 1 "$work/rcx.txt"))"; fi

# --- 3. a changed value in a copy of the spec fails --------------------------------------------
spec_case() {   # KEY NEW_VALUE
  sed "s/^$1=.*/$1=$2/" "$spec" > "$d/spec_$1.env"
  cmp -s "$spec" "$d/spec_$1.env" && miss "spec case $1 changed nothing"
  expect_fail "spec_$1" "$d/spec_$1.env" "${files[@]}"
}
spec_case SDC_STAGE_NS 60
spec_case SDC_INPUT_DELAY_NS 1
spec_case SDC_OUTPUT_DELAY_NS 1
spec_case SDC_INPUT_TRANSITION_NS 2
spec_case SDC_LOAD_PF 0.01
spec_case SDC_DERATE 0.95,1.05
spec_case TYP_MAX_TRANSITION_NS 20
spec_case SLOW_MAX_TRANSITION_NS 300
spec_case TYP_MAX_CAPACITANCE_PF 1.2
spec_case SLOW_MAX_CAPACITANCE_PF 2
spec_case TYP_RC max
spec_case SLOW_RC typ
spec_case RC_RS_MOHM_MIN 7
spec_case RC_RS_MOHM_TYP 12
spec_case RC_RS_MOHM_MAX 15
spec_case RC_DW_NM_MIN -300
spec_case RC_DW_NM_TYP -100
spec_case RC_DW_NM_MAX 100
spec_case RC_TC1_PPM 3700
spec_case RC_T0_C 27
spec_case RC_LAYER TopMetal1
spec_case CMIM_FF_UM2_MIN 1.4
spec_case CMIM_FF_UM2_TYP 1.55
spec_case CMIM_FF_UM2_MAX 1.7
spec_case SLOW_CMIM typ
spec_case TYP_CMIM min
# a value missing from either side: a key deleted from the spec, a line from the SDC and from a
# Liberty file
spec_missing() {   # KEY
  sed "/^$1=/d" "$spec" > "$d/spec_no_$1.env"
  cmp -s "$spec" "$d/spec_no_$1.env" && miss "spec case no_$1 changed nothing"
  expect_fail "spec_no_$1" "$d/spec_no_$1.env" "${files[@]}"
}
spec_missing SDC_LOAD_PF
spec_missing RC_RS_MOHM_MAX
spec_missing TYP_MAX_TRANSITION_NS
spec_missing SLOW_RC
sdc_case no_load '/^set_load /d'
lib_case no_default_max_transition typ '/^ *default_max_transition : /d'
sed 's/^BLOCK_RCX_RS_MOHM=.*/BLOCK_RCX_RS_MOHM=12/' "$spec" > "$d/spec_BLOCK_RCX_RS_MOHM.env"
if spec_check_rcx "$d/spec_BLOCK_RCX_RS_MOHM.env" "$BLOCK_TECH_LEF" "$BLOCK_RCX_RULES" > "$work/spec_rcx.txt"; then
  miss "damage 'spec_BLOCK_RCX_RS_MOHM' passed"
else echo "caught: spec_BLOCK_RCX_RS_MOHM ($(head -n 1 "$work/spec_rcx.txt"))"; fi

# --- 4. the writers follow the spec --------------------------------------------------------------
# make_block.sh and the line bench given a changed spec (FLBOOST_SPEC) write files that agree
# with it: the values come from the spec, none is written into the scripts.
sed -e 's/^SDC_STAGE_NS=.*/SDC_STAGE_NS=70/' -e 's/^SDC_INPUT_TRANSITION_NS=.*/SDC_INPUT_TRANSITION_NS=2/' \
    -e 's/^SDC_LOAD_PF=.*/SDC_LOAD_PF=0.01/' -e 's/^SDC_DERATE=.*/SDC_DERATE=0.95,1.05/' \
    -e 's/^SLOW_RC=.*/SLOW_RC=typ/' -e 's/^RC_TC1_PPM=.*/RC_TC1_PPM=3000/' "$spec" > "$d/spec_new.env"
FLBOOST_SPEC="$d/spec_new.env" mkb "$d/block_new" || miss "make_block.sh with another spec failed"
spec_check_sdc "$d/spec_new.env" "$d/block_new/fl_block.sdc" "$nstages" > "$work/follow_sdc.txt" \
  && ok "make_block.sh follows the spec (clock, transition, load, derates)" || { miss "make_block.sh does not follow the spec:"; cat "$work/follow_sdc.txt"; }
FLBOOST_SPEC="$d/spec_new.env" bench slow slow_new
spec_check_ladder "$d/spec_new.env" slow "$work/bench/run/slow_new/rcline.spice" "$line" "$KIT_TECH_LEF" > "$work/follow_ladder.txt" \
  && ok "the line bench's ladder follows the spec (RC corner, temperature coefficient)" || { miss "the ladder does not follow the spec:"; cat "$work/follow_ladder.txt"; }

# --- 5. one corner just off while the other corners agree -------------------------------------
# Each case damages one value of the last corner (or of the slow ladder, the middle one of
# three) and runs the check over every corner, 1.5 x and 0.5 x the tolerance off: the Liberty
# files and cornerCAP.lib 1e-6 (read at 12 significant digits: at awk's default 6 a value
# 2-4e-6 off read as equal), the ladders' R 1e-5 and C 1e-4 (C compared in fF: in farads the
# comparison's absolute floor of 1e-12 held every ladder's C equal); the SPEF (R 2e-4 off the
# corner's factor, C 1e-6) at 1.25 x and 0.75 x for R.
one_case() {   # NAME EXPECT COMMAND...: the check's verdict must be EXPECT
  local name=$1 want=$2 got; shift 2
  if "$@" > "$work/one_$name.txt"; then got=pass; else got=fail; fi
  [ "$got" = "$want" ] && echo "ok: one corner, $name: $got $(head -n 1 "$work/one_$name.txt")" \
    || miss "one corner, $name should $want, did $got: $(head -n 1 "$work/one_$name.txt")"
}
lib_corners() {   # SPEC LIB_DIR: every corner's Liberty file
  local c bad=0; for c in $corners; do corner "$c"; spec_check_lib "$1" "$c" "$2/$c_lib" || bad=1; done; return $bad
}
corner "$last_corner"; last_lib=$c_lib
lib_one() {   # NAME KEY FACTOR: the last corner's Liberty with its last KEY line times FACTOR
  rm -rf "$d/one_$1"; cp -r "$work/lib" "$d/one_$1"
  awk -v k="$2" -v f="$3" -v n="$(grep -c "^ *$2 : " "$work/lib/$last_lib")" \
    '$1 == k && $2 == ":" && ++i == n {sub(/: [^;]*;/, sprintf(": %.10g;", ($3 + 0) * f))} {print}' "$work/lib/$last_lib" > "$d/one_$1/$last_lib"
  cmp -s "$work/lib/$last_lib" "$d/one_$1/$last_lib" && miss "case $1 changed nothing"
  one_case "lib_$1" "$4" lib_corners "$spec" "$d/one_$1"
}
while read -r name key f want; do lib_one "$name" "$key" "$f" "$want"; done <<'CASES'
mt_over  max_transition  1.0000015 fail
mt_under max_transition  0.9999985 fail
mt_in_o  max_transition  1.0000005 pass
mt_in_u  max_transition  0.9999995 pass
mc_over  max_capacitance 1.0000015 fail
mc_under max_capacitance 0.9999985 fail
mc_in_o  max_capacitance 1.0000005 pass
mc_in_u  max_capacitance 0.9999995 pass
v_over  nom_voltage     1.0000015 fail
v_under nom_voltage     0.9999985 fail
v_in_o  nom_voltage     1.0000005 pass
v_in_u  nom_voltage     0.9999995 pass
CASES
# the last corner's MIM section times FACTOR (cap_carea may be a product)
corner "$last_corner"
for c in "over 1.0000015 fail" "under 0.9999985 fail" "in_o 1.0000005 pass" "in_u 0.9999995 pass"; do
  read -r name f want <<< "$c"
  sed "/^\.LIB $c_cap\$/,/^\.ENDL/s/^\(\.param cap_carea = .*\)$/\1*$f/" "$caplib" > "$d/one_cap_$name.lib"
  cmp -s "$caplib" "$d/one_cap_$name.lib" && miss "mim case $name changed nothing"
  one_case "mim_$name" "$want" spec_check_mim "$spec" "$d/one_cap_$name.lib"
done
# the ladders (typ, slow, slow at TEMP_MAX) with the slow ladder's last R moved by K x its total
ladder_all() {   # SPEC LADDER_TYP LADDER_SLOW LADDER_HOT
  local bad=0
  spec_check_ladder "$1" typ "$2" "$line" "$KIT_TECH_LEF" || bad=1
  spec_check_ladder "$1" slow "$3" "$line" "$KIT_TECH_LEF" || bad=1
  spec_check_ladder "$1" slow "$4" "$line" "$KIT_TECH_LEF" "$TEMP_MAX" || bad=1
  return $bad
}
while read -r name el k want; do
  awk -v e="$el" -v k="$k" 'FNR == NR {if (substr($1, 1, 1) == e) {t += $4; n = FNR}; next}
    FNR == n {$4 = sprintf("%.10g", $4 + k * t)} {print}' "${ladder[slow]}" "${ladder[slow]}" > "$d/one_ladder_$name.spice"
  one_case "ladder_$name" "$want" ladder_all "$spec" "${ladder[typ]}" "$d/one_ladder_$name.spice" "$ladder_hot"
done <<'CASES'
r_over   R  1.5e-5 fail
r_under  R -1.5e-5 fail
r_in_o   R  0.5e-5 pass
r_in_u   R -0.5e-5 pass
c_over   C  1.5e-4 fail
c_under  C -1.5e-4 fail
c_in_o   C  0.5e-4 pass
c_in_u   C -0.5e-4 pass
CASES
# a block run written for the test: 3 nets of 3 resistances and 2 capacitances; each corner's
# SPEF the RCX one with R x the corner's factor x (1 + the element's deviation)
blk_w=$(_spec_lef_layer "$BLOCK_TECH_LEF" "$(spec_val "$spec" RC_LAYER)" | awk '{print $2}')
rcx_spef() {   # DEV_FIRST DEV_OTHERS DEV_LAST C_LAST FACTOR: a SPEF of the 9 resistances
  awk -v a="$1" -v o="$2" -v z="$3" -v cz="$4" -v f="$5" 'BEGIN {
    for (n = 1; n <= 3; n++) {
      printf "*D_NET net%d 1e-15\n*CAP\n", n
      for (i = 1; i <= 2; i++) printf "%d net%d:%d %.10g\n", i, n, i, 1e-15 * (n + i) * (n == 3 && i == 2 ? 1 + cz : 1)
      print "*RES"
      for (i = 1; i <= 3; i++) { k++; printf "%d net%d:%d net%d:%d %.10g\n", i, n, i, n, i + 1, (10 * n + i) * f * (1 + (k == 1 ? a : k == 9 ? z : o)) }
      print "*END" } }'
}
blk_case() {   # NAME EXPECT DEV_FIRST DEV_OTHERS DEV_LAST C_LAST: the last corner's SPEF deviating
  local c rc rpsq f out="$d/blk_$1"; rm -rf "$out"; mkdir -p "$out"
  rcx_spef 0 0 0 0 1 > "$out/fl_block_rcx.spef"
  for c in $corners; do
    read -r rc rpsq < <(spec_rpsq "$spec" "$c" "$blk_w"); f=$(awk -v p="$rpsq" -v b="$(spec_val "$spec" BLOCK_RCX_RS_MOHM)" 'BEGIN {printf "%.12g", p / (b * 1e-3)}')
    if [ "$c" = "$last_corner" ]; then rcx_spef "$3" "$4" "$5" "$6" "$f"; else rcx_spef 0 0 0 0 "$f"; fi > "$out/fl_block_$c.spef"
    echo "STA reads: liberty $(bash "$root/config/corners.sh" lib "$c") spef fl_block_$c.spef sdc fl_block.sdc" > "$out/sta_$c.log"
  done
  one_case "spef_$1" "$2" spec_check_block "$spec" "$out" "$BLOCK_TECH_LEF"
}
blk_case exact      pass 0 0 0 0
blk_case first_over fail 2.5e-4 0.5e-4 0.5e-4 0
blk_case last_over  fail 0.5e-4 0.5e-4 2.5e-4 0
blk_case first_under fail -2.5e-4 0.5e-4 -0.5e-4 0
blk_case last_under fail -0.5e-4 0.5e-4 -2.5e-4 0
blk_case in_both    pass 1.5e-4 -0.5e-4 -1.5e-4 0
blk_case c_over     fail 0 0 0 2e-6
blk_case c_under    fail 0 0 0 -2e-6
blk_case c_in       pass 0 0 0 5e-7
# a copy of the checks with a deliberate test bug must pass the last resistance 2.5e-4 off
sed -e "s|\$(dirname \"\${BASH_SOURCE\[0\]}\")|$root/config|" -f "$root/tests/cases/spec/least_deviation.sed" "$root/config/spec_check.sh" > "$d/spec_check_bug.sh"
if cmp -s <(sed "s|\$(dirname \"\${BASH_SOURCE\[0\]}\")|$root/config|" "$root/config/spec_check.sh") "$d/spec_check_bug.sh"; then miss "least_deviation.sed changed nothing"
else
  if ( . "$d/spec_check_bug.sh"; spec_check_block "$spec" "$d/blk_last_over" "$BLOCK_TECH_LEF" ) > "$work/one_bug.txt"; then
    echo "caught: spec_check_block with least_deviation passes the last resistance 2.5e-4 off"
  else miss "spec_check_block with least_deviation judged the last resistance 2.5e-4 off right: $(head -n 1 "$work/one_bug.txt")"; fi
fi
# the last corner's STA read the first corner's SPEF
blk_case exact_sta pass 0 0 0 0 > /dev/null
sed -i "s/spef fl_block_$last_corner.spef/spef fl_block_${corners%% *}.spef/" "$d/blk_exact_sta/sta_$last_corner.log"
one_case spef_sta_other fail spec_check_block "$spec" "$d/blk_exact_sta" "$BLOCK_TECH_LEF"

echo "test_spec run time: $(( $(date +%s) - start )) s"
finish
