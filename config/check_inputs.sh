#!/usr/bin/env bash
# The files a library designer edits, checked before any work. The top Makefile runs this while
# it reads itself, for every target but clean and distclean (all, test, help, venv, each step,
# print-VAR, make -n), and stops on its line: a garbled input fails in a second, naming where,
# instead of minutes later in the step that trips on it. Prints the first fault as one line
#   check_inputs: FILE:LINE: what is wrong       ("check_inputs: FILE: ..." for a file or key missing)
# and exits 1; prints nothing and exits 0 when every rule holds. Usage: check_inputs.sh [ROOT]
# The rules (config/check_inputs.awk applies them):
#   every file below present; a .env file only KEY=VALUE lines (besides comments), each key
#     once, no blank around the value, no quote, '#' or '\', no DOS line ends;
#   cells/CELLS: a name once only; a known kind (driver logic tie tap filler); tap and filler
#     "-" in input, output and logic; tie input "-", an output, logic hi|lo; driver and logic an
#     input, an output, logic buf|inv and a boost column ("-" or nodes each ending + or -, split
#     by ","); cells/<name>/<name>.tcl that first draws <name> (fl::begin <name> SITES, SITES a
#     whole number, or a generator fl::GEN <name> ...); cells/<name>/<name>.spice whose one
#     .subckt line is <name> with the row's pins and VDD, VSS, no other; each boosted node a net
#     of that subckt (no pin) and a name, outside comments, of the Tcl that draws the cell (the
#     cell's .tcl or a generator of layout/: fl::node_label labels it there);
#   config/corners.env: CORNERS lower-case names; per corner KEY_MODEL a .LIB section of the
#     kit's cornerMOSlv.lib, KEY_CAP one of its cornerCAP.lib, KEY_TEMP within TEMP_MIN..TEMP_MAX,
#     KEY_VDD within SUPPLY_MIN_V..SUPPLY_MAX_V (below), KEY_RC typ|max|min, KEY_CMIM
#     typ|min|max, KEY_MAX_TRANSITION_NS and KEY_MAX_CAPACITANCE_PF numbers > 0; the spec keys
#     present and numbers (RC_*, CMIM_*, BLOCK_RCX_RS_MOHM, SDC_*), each MIN <= TYP <= MAX,
#     TEMP_MIN <= TEMP_MAX, RC_LAYER a routing layer, SDC_DERATE none or EARLY,LATE (early <= late);
#   config/template.env: every length (each number but PIN_ACCESS_MIN, a count) a multiple of
#     the kit's manufacturing grid, 0.005 um; SITE_W x ROW_H the size of the kit's KIT_SITE (its
#     sg13g2_stdcell.lef), so whole sites of SITE_W are whole kit sites; CELL_H = 2 x ROW_H;
#     KIT_PSD_Y0 <= KIT_PSD_Y1 <= ROW_H, NWELL_Y0 <= ROW_H. (No width of the file is counted in
#     sites; a cell's width is: fl::begin's SITES, checked whole above.)
#   config/line.env: LINE_LAYER = RC_LAYER of corners.env; LINE_W, LINE_L_UM, LOGIC_LINE_L_UM
#     lengths on the grid; LINE_SEGS a whole number;
#   config/targets.env: TARGET_CELL and TARGET_REF drivers of cells/CELLS, PLAIN_PREFIX the start
#     of a driver's name, every ratio and length a number > 0;
#   config/kit_anchor.env: its corner as corners.env's (sections in the kit, TEMP a number, VDD
#     > 0), KIT_ANCHOR_LIB a Liberty file of the kit, SETTLE_/HOLD_MIN_/LEAKHOLD_ numbers > 0,
#     every ANCHOR_..._PCT a range lo,hi of numbers with lo <= hi.
# A kit file it needs that is missing is a fault saying nokit: a check that cannot run fails.
set -u
export PDK=ihp-sg13g2
: "${PDK_ROOT=/opt/pdk}"
root="${1:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)}"
# The supply range of a corner (corners.env states none):
#   at most 1.20 V: the supply of the thin gate oxide, that of the sg13_lv devices every cell is
#   drawn with ("SG13G2 Process Specification", Rev. 1.2, section 1: "a thin gate oxide for the
#   1.2 V digital logic"); the library is for a supply reduced from it.
#   at least 0.41 V: the least threshold of the spec's short-channel thin-oxide devices (section
#   2.2, VTP10x013 max -0.41 V; section 2.1, VTN10x013 min 0.43 V): under it no device of a cell
#   is above threshold at any process corner, a sub-threshold operation the cells are not sized for.
SUPPLY_MIN_V=0.41
SUPPLY_MAX_V=1.20
files=(cells/CELLS config/corners.env config/template.env config/line.env config/targets.env config/kit_anchor.env)
for f in "${files[@]}"; do
  [ -f "$root/$f" ] && [ -r "$root/$f" ] || { echo "check_inputs: $f: missing (no such file)"; exit 1; }
done
awk -v root="$root" -v kit="${PDK_ROOT:-<empty PDK_ROOT>}/$PDK" -v vdd_lo="$SUPPLY_MIN_V" -v vdd_hi="$SUPPLY_MAX_V" \
    -v layout="$(echo "$root"/layout/*.tcl)" -f "$root/config/check_inputs.awk" "${files[@]/#/$root/}"
