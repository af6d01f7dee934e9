#!/usr/bin/env bash
# The files a library designer edits are checked before any work (config/check_inputs.sh, run
# by the top Makefile while it reads itself): a garbled one stops make on one line naming the
# file, the line and what is wrong, and nothing is built.
#   1. The committed inputs pass; the check's cost per make run is measured.
#   2. One case per rule, each on a copy of the tree (links to every file but cells/, config/,
#      views/, reports/ and build/, which are its own): an edit just past what is allowed must
#      make `make help` fail within 5 s on one line "check_inputs: FILE:LINE: ..." with its
#      reason; an edit at the limit must pass. Each checked file removed fails too.
#   3. A broken copy: make all, make -n all, make -j2 all, make test, make drc, make char and
#      make -s print-CELLS each fail on the same one line.
#   4. The copy's views/, reports/ and build/ are as they were after every case.
set -u
. "$(dirname "$0")/lib.sh"       # stops here with "nokit" when there is no kit
export PDK=ihp-sg13g2
work="$root/build/tests/config"; S="$work/copy"
rm -rf "$work"; mkdir -p "$S/build"
start=$(date +%s)
for e in "$root"/*; do
  case "$(basename "$e")" in cells|config|views|reports|build) ;; *) ln -s "$e" "$S/" ;; esac
done
cp -r "$root/views" "$root/reports" "$S/"
fresh() { rm -rf "$S/cells" "$S/config"; cp -r "$root/cells" "$root/config" "$S/"; }
# make in the copy, free of what this run's own make passes down
cmake() { env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$S" --no-print-directory "$@"; }
snapshot() { (cd "$S" && find views reports build -type f | sort | xargs -r sha256sum); }
before="$(snapshot)"
# ed FILE SED: FILE of the copy edited by SED, which must change it
ed() { sed -i -e "$2" "$S/$1" && ! cmp -s "$S/$1" "$root/$1" || { echo "the edit of $1 changed nothing: $2" >&2; return 1; }; }
# ln_of FILE ERE: the line number of the first line of the tree's FILE matching ERE
ln_of() { grep -n -m1 -E "$2" "$root/$1" | cut -d: -f1; }
# row NAME: the line of cell NAME in cells/CELLS
row() { ln_of cells/CELLS "^$1[[:space:]]"; }
key() { ln_of "$1" "^$2="; }
ms() { echo $(( ($(date +%s%N) - $1) / 1000000 )); }

# fails NAME FILE LINE WHY EDIT...: after EDIT (run in a fresh copy) `make help` fails within
# 5 s on one line "check_inputs: FILE:LINE: ..." that holds WHY (LINE "-": "FILE: ..."), with
# PDK_ROOT=$case_pdk_root when that is set.
fails() {
  local name=$1 file=$2 ln=$3 why=$4 out rc t0 t want; shift 4
  fresh; (cd "$S" && "$@") || { miss "$name: the edit did not apply"; return; }
  [ "$ln" = - ] && want="check_inputs: $file: " || want="check_inputs: $file:$ln: "
  t0=$(date +%s%N); out="$(PDK_ROOT="${case_pdk_root:-$PDK_ROOT}" cmake help 2>&1 < /dev/null)"; rc=$?; t=$(ms "$t0")
  if [ $rc -eq 0 ]; then miss "$name: make help passed"
  elif [ "$(grep -c . <<< "$out")" -ne 1 ]; then miss "$name: more than one line: $(tr '\n' '|' <<< "$out")"
  elif ! grep -qF -- "$want" <<< "$out"; then miss "$name: not on '$want': $out"
  elif ! grep -qF -- "$why" <<< "$out"; then miss "$name: not for its reason '$why': $out"
  elif [ "$t" -gt 5000 ]; then miss "$name: took $t ms"
  else echo "caught: $name ($t ms): ${out#*\*\*\* }"; fi
}
# passes NAME EDIT...: after EDIT `make help` passes
passes() {
  local name=$1 out; shift
  fresh; (cd "$S" && "$@") || { miss "$name: the edit did not apply"; return; }
  if out="$(cmake help 2>&1 < /dev/null)"; then echo "ok: $name passes"
  else miss "$name: make help failed: $(tail -n 1 <<< "$out")"; fi
}

# --- 1. the committed inputs ------------------------------------------------------------------
if out="$(bash "$root/config/check_inputs.sh" "$root" 2>&1)" && [ -z "$out" ]; then echo "ok: the committed inputs pass"
else miss "the committed inputs fail: $out"; fi
passes "the copy as made"
t0=$(date +%s%N); for i in $(seq 20); do bash "$root/config/check_inputs.sh" "$root" > /dev/null; done
echo "cost: $(( $(ms "$t0") / 20 )) ms per make run (config/check_inputs.sh, mean of 20)"

# --- 2. one case per rule ---------------------------------------------------------------------
C=cells/CELLS
inv=$(row fl_inv_1); ee=$(row fl_bufrc_ee_4); last=$(grep -c '' "$root/$C")
fails cells_name_twice $C $((last + 1)) "listed twice (first on line $inv)" sh -c "r=\$(grep '^fl_inv_1 ' $C); echo \"\$r\" >> $C"
fails cells_kind_unknown $C "$inv" "kind 'logik' is none of" ed $C "${inv}s/ logic / logik /"
fails cells_columns_7 $C "$inv" "7 columns" ed $C "${inv}s/\$/ x/"
fails cells_crlf $C "$inv" "carriage return" ed $C "${inv}s/\$/\r/"
fails cells_row_blank_first $C "$inv" "starts with a blank" ed $C "${inv}s/^/ /"
fails cells_hash_in_row $C "$inv" "'#' inside a row" ed $C "${inv}s/\$/ # note/"
fails cells_name_bad $C "$inv" "is not a name" ed $C "${inv}s/^fl_inv_1/fl-inv-1/"
fails cells_tap_input $C "$(row fl_tap)" "a tap has no pins" ed $C "$(row fl_tap)s/ tap      - / tap      A /"
fails cells_filler_logic $C "$(row fl_fill_1)" "a filler has no pins" ed $C "$(row fl_fill_1)s/ -\$/ buf/"
fails cells_filler_boost $C "$(row fl_fill_1)" "boosts no node" ed $C "$(row fl_fill_1)s/\$/ vp-/"
fails cells_tie_input $C "$(row fl_tiehi)" "a tie has no input" ed $C "$(row fl_tiehi)s/ tie      - / tie      A /"
fails cells_tie_output $C "$(row fl_tiehi)" "output pin '-'" ed $C "$(row fl_tiehi)s/ L_HI / -    /"
fails cells_tie_logic $C "$(row fl_tiehi)" "neither hi nor lo" ed $C "$(row fl_tiehi)s/ hi / high /"
fails cells_tie_boost $C "$(row fl_tiehi)" "a tie boosts no node" ed $C "$(row fl_tiehi)s/ -\$/ L_HI+/"
fails cells_driver_no_boost $C "$ee" "needs input, output, logic buf|inv and boost" ed $C "${ee}s/ [^ ]*\$//"
fails cells_driver_logic $C "$ee" "neither buf nor inv" ed $C "${ee}s/ buf / bufx /"
fails cells_logic_input_supply $C "$inv" "input pin VDD is a supply" ed $C "${inv}s/ A  / VDD/"
fails cells_in_is_out $C "$inv" "input and output are both" ed $C "${inv}s/ Y / A /"
fails cells_output_not_subckt $C "$inv" "but .subckt fl_inv_1 A Y VDD VSS" ed $C "${inv}s/ Y / Z /"
fails cells_subckt_extra_port $C "$inv" "of the row, but .subckt fl_inv_1 A Y VDD VSS VNW" \
  ed cells/fl_inv_1/fl_inv_1.spice 's/^\.subckt fl_inv_1 A Y VDD VSS$/& VNW/'
fails cells_subckt_other_name $C "$inv" ".subckt is 'fl_inv_2'" ed cells/fl_inv_1/fl_inv_1.spice 's/^\.subckt fl_inv_1 /.subckt fl_inv_2 /'
fails cells_subckt_missing $C "$inv" "has no .subckt line" ed cells/fl_inv_1/fl_inv_1.spice 's/^\.subckt /* .subckt /'
fails cells_boost_no_sign $C "$ee" "neither '-' nor nodes each ending + or -" ed $C "${ee}s/ vp-,/ vp,/"
fails cells_boost_semicolon $C "$ee" "neither '-' nor nodes each ending + or -" ed $C "${ee}s/ vp-,/ vp-;/"
fails cells_boost_no_net $C "$ee" "boosted node vneg3 is no net of cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice" ed $C "${ee}s/vneg2-/vneg3-/"
fails cells_boost_pin $C "$ee" "boosted node X is a pin" ed $C "${ee}s/ vp-,/ X-,/"
# a net of the schematic the layout does not name (vneg2 renamed in the schematic alone)
fails cells_boost_no_label $C "$ee" "boosted node vnegz is named neither in" \
  sh -c "sed -i 's/\\bvneg2\\b/vnegz/g' cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice && sed -i '${ee}s/vneg2-/vnegz-/' $C"
fails cells_folder_missing $C $((last + 1)) "no cells/fl_new_4/fl_new_4.tcl" sh -c "echo 'fl_new_4 driver A X buf -' >> $C"
fails cells_tcl_missing $C "$inv" "no cells/fl_inv_1/fl_inv_1.tcl" rm cells/fl_inv_1/fl_inv_1.tcl
fails cells_spice_missing $C "$inv" "no cells/fl_inv_1/fl_inv_1.spice" rm cells/fl_inv_1/fl_inv_1.spice
fails cells_tcl_other_cell $C "$inv" "does not start by drawing fl_inv_1" ed cells/fl_inv_1/fl_inv_1.tcl 's/^fl::begin fl_inv_1 /fl::begin fl_inv_2 /'
fails cells_tcl_sites_not_whole $C "$inv" "not a whole number of sites" ed cells/fl_inv_1/fl_inv_1.tcl 's/^fl::begin fl_inv_1 3$/fl::begin fl_inv_1 3.5/'
passes cells_tcl_sites_4 ed cells/fl_inv_1/fl_inv_1.tcl 's/^fl::begin fl_inv_1 3$/fl::begin fl_inv_1 4/'

E=config/corners.env
fails corners_vdd_over $E "$(key $E TYP_VDD)" "TYP_VDD=1.21 is outside the supply range 0.41..1.20 V" ed $E 's/^TYP_VDD=.*/TYP_VDD=1.21/'
passes corners_vdd_at_max ed $E 's/^TYP_VDD=.*/TYP_VDD=1.20/'
fails corners_vdd_under $E "$(key $E SLOW_VDD)" "SLOW_VDD=0.40 is outside the supply range" ed $E 's/^SLOW_VDD=.*/SLOW_VDD=0.40/'
passes corners_vdd_at_min ed $E 's/^SLOW_VDD=.*/SLOW_VDD=0.41/'
fails corners_vdd_not_number $E "$(key $E TYP_VDD)" "TYP_VDD=0.60V: not a number" ed $E 's/^TYP_VDD=.*/TYP_VDD=0.60V/'
# the committed SLOW_TEMP is TEMP_MIN (-40): at the edge, passing in 1.
fails corners_temp_under $E "$(key $E SLOW_TEMP)" "SLOW_TEMP=-40.1 is outside TEMP_MIN..TEMP_MAX" ed $E 's/^SLOW_TEMP=.*/SLOW_TEMP=-40.1/'
fails corners_temp_over $E "$(key $E TYP_TEMP)" "TYP_TEMP=150.1 is outside TEMP_MIN..TEMP_MAX" ed $E 's/^TYP_TEMP=.*/TYP_TEMP=150.1/'
passes corners_temp_at_max ed $E 's/^TYP_TEMP=.*/TYP_TEMP=150/'
fails corners_model_unknown $E "$(key $E TYP_MODEL)" "TYP_MODEL=mos_tx is no section (.LIB) of the kit's cornerMOSlv.lib" ed $E 's/^TYP_MODEL=.*/TYP_MODEL=mos_tx/'
passes corners_model_other ed $E 's/^TYP_MODEL=.*/TYP_MODEL=mos_ff/'
fails corners_cap_unknown $E "$(key $E SLOW_CAP)" "SLOW_CAP=cap_xcs is no section (.LIB) of the kit's cornerCAP.lib" ed $E 's/^SLOW_CAP=.*/SLOW_CAP=cap_xcs/'
passes corners_cap_other ed $E 's/^SLOW_CAP=.*/SLOW_CAP=cap_wcs/'
fails corners_key_missing $E - "no SLOW_CAP= line" ed $E '/^SLOW_CAP=/d'
fails corners_key_twice $E "$(( $(grep -c '' "$root/$E") + 1 ))" "TYP_VDD given twice (first on line $(key $E TYP_VDD))" sh -c "echo TYP_VDD=0.60 >> $E"
fails corners_not_key_value $E "$(key $E TYP_VDD)" "not KEY=VALUE" ed $E 's/^TYP_VDD=/TYP_VDD =/'
fails corners_blank_value $E "$(key $E TYP_VDD)" "a blank before or after the value" ed $E 's/^TYP_VDD=.*/& /'
fails corners_crlf $E "$(key $E TYP_VDD)" "carriage return" ed $E 's/^TYP_VDD=.*/&\r/'
fails corners_name_upper $E "$(key $E CORNERS)" "corner 'Slow' is not a lower-case name" ed $E 's/^CORNERS=typ slow$/CORNERS=typ Slow/'
fails corners_rc_unknown $E "$(key $E TYP_RC)" "TYP_RC=mid: none of typ|max|min" ed $E 's/^TYP_RC=.*/TYP_RC=mid/'
fails corners_spec_order $E "$(key $E RC_RS_MOHM_MAX)" "RC_RS_MOHM_MAX=14.5 is below RC_RS_MOHM_TYP=14.51" ed $E 's/^RC_RS_MOHM_TYP=.*/RC_RS_MOHM_TYP=14.51/'
passes corners_spec_order_equal ed $E 's/^RC_RS_MOHM_TYP=.*/RC_RS_MOHM_TYP=14.5/'
fails corners_spec_not_number $E "$(key $E SDC_LOAD_PF)" "SDC_LOAD_PF=5fF: not a number >= 0" ed $E 's/^SDC_LOAD_PF=.*/SDC_LOAD_PF=5fF/'
fails corners_limit_zero $E "$(key $E SLOW_MAX_TRANSITION_NS)" "not a number > 0" ed $E 's/^SLOW_MAX_TRANSITION_NS=.*/SLOW_MAX_TRANSITION_NS=0/'
fails corners_derate_order $E "$(key $E SDC_DERATE)" "early 1.06 above late 1.05" ed $E 's/^SDC_DERATE=.*/SDC_DERATE=1.06,1.05/'
passes corners_derate_equal ed $E 's/^SDC_DERATE=.*/SDC_DERATE=1.05,1.05/'
fails corners_temp_range_order $E "$(key $E TEMP_MAX)" "TEMP_MAX=-40.1 is below TEMP_MIN=-40" ed $E 's/^TEMP_MAX=.*/TEMP_MAX=-40.1/'
# the kit's model file missing: an empty PDK_ROOT folder (the nokit case)
mkdir -p "$work/nokit"
case_pdk_root="$work/nokit" fails corners_kit_missing $E "$(key $E TYP_MODEL)" "cannot be checked: no $work/nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib (nokit" true
T=config/template.env
fails template_off_grid $T "$(key $T RAIL_W)" "RAIL_W=0.443: not a multiple of the kit's 0.005 um grid" ed $T 's/^RAIL_W=.*/RAIL_W=0.443/'
passes template_on_grid ed $T 's/^RAIL_W=.*/RAIL_W=0.445/'
fails template_other_length_off_grid $T "$(key $T PSD_ZONE_EDGE)" "not a multiple of the kit's 0.005 um grid" ed $T 's/^PSD_ZONE_EDGE=.*/PSD_ZONE_EDGE=0.351/'
fails template_site_w $T "$(key $T SITE_W)" "SITE_W=0.485 is not the width of the kit's CoreSite (0.48)" ed $T 's/^SITE_W=.*/SITE_W=0.485/'
fails template_row_h $T "$(key $T ROW_H)" "ROW_H=3.775 is not the height of the kit's CoreSite (3.78)" ed $T 's/^ROW_H=.*/ROW_H=3.775/; s/^CELL_H=.*/CELL_H=7.55/'
fails template_cell_h $T "$(key $T CELL_H)" "CELL_H=7.555 is not 2 x ROW_H" ed $T 's/^CELL_H=.*/CELL_H=7.555/'
fails template_kit_site $T "$(key $T KIT_SITE)" "KIT_SITE=NoSite is no SITE of the kit's sg13g2_stdcell.lef" ed $T 's/^KIT_SITE=.*/KIT_SITE=NoSite/'
fails template_psd_past_row $T "$(key $T ROW_H)" "ROW_H=3.78 is below KIT_PSD_Y1=3.785" ed $T 's/^KIT_PSD_Y1=.*/KIT_PSD_Y1=3.785/'
passes template_psd_at_row ed $T 's/^KIT_PSD_Y1=.*/KIT_PSD_Y1=3.78/'
fails template_count $T "$(key $T PIN_ACCESS_MIN)" "PIN_ACCESS_MIN=2.5: not a whole number > 0" ed $T 's/^PIN_ACCESS_MIN=.*/PIN_ACCESS_MIN=2.5/'
L=config/line.env
fails line_w_off_grid $L "$(key $L LINE_W)" "LINE_W=2.003: not a multiple" ed $L 's/^LINE_W=.*/LINE_W=2.003/'
fails line_layer $L "$(key $L LINE_LAYER)" "LINE_LAYER=TopMetal1 is not RC_LAYER of config/corners.env" ed $L 's/^LINE_LAYER=.*/LINE_LAYER=TopMetal1/'
fails line_segs $L "$(key $L LINE_SEGS)" "LINE_SEGS=0: not a whole number > 0" ed $L 's/^LINE_SEGS=.*/LINE_SEGS=0/'
G=config/targets.env
fails targets_cell_not_driver $G "$(key $G TARGET_CELL)" "TARGET_CELL=fl_inv_1 is no driver of cells/CELLS" ed $G 's/^TARGET_CELL=.*/TARGET_CELL=fl_inv_1/'
fails targets_ratio $G "$(key $G TARGET_DELAY_RATIO)" "TARGET_DELAY_RATIO=0.35x: not a number > 0" ed $G 's/^TARGET_DELAY_RATIO=.*/TARGET_DELAY_RATIO=0.35x/'
fails targets_prefix $G "$(key $G PLAIN_PREFIX)" "PLAIN_PREFIX=fl_bufrc_flat_ begins no driver's name" ed $G 's/^PLAIN_PREFIX=.*/PLAIN_PREFIX=fl_bufrc_flat_/'
A=config/kit_anchor.env
fails anchor_range_order $A "$(key $A ANCHOR_CELL_RISE_MEDIAN_PCT)" "lo 3.01 above hi 3.0" ed $A 's/^ANCHOR_CELL_RISE_MEDIAN_PCT=.*/ANCHOR_CELL_RISE_MEDIAN_PCT=3.01,3.0/'
passes anchor_range_equal ed $A 's/^ANCHOR_CELL_RISE_MEDIAN_PCT=.*/ANCHOR_CELL_RISE_MEDIAN_PCT=3.0,3.0/'
fails anchor_range_one $A "$(key $A ANCHOR_CELL_LEAKAGE_POWER_PCT)" "not lo,hi" ed $A 's/^ANCHOR_CELL_LEAKAGE_POWER_PCT=.*/ANCHOR_CELL_LEAKAGE_POWER_PCT=-7.0/'
fails anchor_model $A "$(key $A KIT_MODEL)" "KIT_MODEL=mos_typ is no section" ed $A 's/^KIT_MODEL=.*/KIT_MODEL=mos_typ/'
fails anchor_lib $A "$(key $A KIT_ANCHOR_LIB)" "is no Liberty file of the kit" ed $A 's/^KIT_ANCHOR_LIB=.*/KIT_ANCHOR_LIB=sg13g2_stdcell_typ_1p30V_25C.lib/'
fails anchor_settle $A "$(key $A SETTLE_KIT)" "SETTLE_KIT=0: not a number > 0" ed $A 's/^SETTLE_KIT=.*/SETTLE_KIT=0/'
# each checked file removed
for f in cells/CELLS config/corners.env config/template.env config/line.env config/targets.env config/kit_anchor.env; do
  fails "removed_$(basename "$f")" "$f" - "missing" rm "$f"
done
fails emptied_corners $E - "empty" sh -c ": > $E"

# --- 3. every entry point on a broken copy ------------------------------------------------------
fresh; ed $C "${inv}s/ logic / logik /" || miss "the broken copy's edit did not apply"
want="check_inputs: $C:$inv: fl_inv_1: kind 'logik' is none of driver logic tie tap filler"
for goal in all "-n all" "-j2 all" test drc char "-s print-CELLS" help; do
  t0=$(date +%s%N); out="$(timeout 60 env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$S" --no-print-directory $goal 2>&1 < /dev/null)"; rc=$?; t=$(ms "$t0")
  if [ $rc -eq 0 ]; then miss "make $goal passed on the broken copy"
  elif [ "$(grep -c . <<< "$out")" -ne 1 ] || ! grep -qF -- "$want" <<< "$out"; then miss "make $goal: not the one line '$want': $(head -c 300 <<< "$out")"
  elif [ "$t" -gt 5000 ]; then miss "make $goal took $t ms"
  else echo "caught: make $goal ($t ms, exit $rc): ${out#*\*\*\* }"; fi
done

# --- 4. nothing built, nothing published --------------------------------------------------------
[ "$(snapshot)" = "$before" ] && echo "ok: views/, reports/ and build/ of the copy as they were after every case" \
  || miss "views/, reports/ or build/ of the copy changed"
echo "test_config: $(( $(date +%s) - start )) s"
finish
