# Sourced, not run. Compares the files that use the spec (config/corners.env: RC corners,
# MIM corners, limits, the block's SDC and derates) with it. Each check takes the spec file
# first (the tests hand in damaged copies of either side), recomputes what the file must say
# from the spec's values on its own (not through the code that wrote the file), prints one
# "spec: ..." line per disagreement and returns 1 on any.
#   spec_check_sdc    SPEC SDC NSTAGES             the block's constraints and derates
#   spec_check_lib    SPEC CORNER LIB              limits, PVT, slew axis vs the SDC's input transition
#   spec_check_ladder SPEC CORNER LADDER LINE_ENV TECH_LEF [TEMP]   the line bench's RC ladder
#   spec_check_mim    SPEC CORNER_CAP_LIB          the MIM section of each corner (cornerCAP.lib)
#   spec_check_pdf    SPEC PDF                     the spec's values against the kit's process spec
#   spec_check_rcx    SPEC TECH_LEF RCX_RULES      the RCX rules' line-layer resistance
#   spec_check_block  SPEC BLOCK_OUT TECH_LEF      per-corner SPEF and STA of a block run

# The value of KEY in a KEY=VALUE file (empty if absent).
spec_val() {   # file key
  awk -F= -v k="$2" '!/^[[:space:]]*#/ && $1 == k {sub(/^[^=]*=/, ""); v = $0} END {print v}' "$1"
}
# Two numbers equal to a relative 1e-6 (a absolute 1e-12 for zeros).
spec_same() { awk -v a="$1" -v b="$2" -v t="${3:-1e-6}" 'BEGIN {
  if (a !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ || b !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1
  d = a - b; if (d < 0) d = -d; m = (a < 0 ? -a : a); if ((b < 0 ? -b : b) > m) m = (b < 0 ? -b : b)
  exit !(d <= t * m || d <= 1e-12) }'; }
_spec_miss() { echo "spec: $*"; _spec_bad=1; }
# Compare one value: what, value found, value the spec gives, where found.
_spec_cmp() { spec_same "$2" "$3" || _spec_miss "$1 is '$2' in $4, '$3' in the spec"; }

# The effective resistance per drawn square (ohm) of CORNER's RC corner for a WIDTH (um) line at
# TEMP (C, default the corner's): Rs(col)[1 + TC1 (T - T0)] * W / (W + dW), dW of the column
# that makes the line most (max) / least (min) resistive. Prints "rc rpsq" or nothing.
spec_rpsq() {   # spec corner width [temp]
  local K; K=$(tr '[:lower:]' '[:upper:]' <<< "$2")
  local rc t; rc=$(spec_val "$1" "${K}_RC"); t=${4:-$(spec_val "$1" "${K}_TEMP")}
  local dwcol
  case "$rc" in typ) dwcol=TYP ;; max) dwcol=MIN ;; min) dwcol=MAX ;; *) return 1 ;; esac
  local RC; RC=$(tr '[:lower:]' '[:upper:]' <<< "$rc")
  awk -v rc="$rc" -v rs="$(spec_val "$1" "RC_RS_MOHM_$RC")" -v dw="$(spec_val "$1" "RC_DW_NM_$dwcol")" \
      -v tc="$(spec_val "$1" RC_TC1_PPM)" -v t0="$(spec_val "$1" RC_T0_C)" -v t="$t" -v w="$3" 'BEGIN {
    if (rs == "" || dw == "" || tc == "" || t0 == "" || t == "") exit 1
    printf "%s %.10g\n", rc, rs * 1e-3 * (1 + tc * 1e-6 * (t - t0)) * w / (w + dw * 1e-3) }'
}

# The block's SDC: clock period = NSTAGES x SDC_STAGE_NS, delays, input transition, load; derates
# none (no set_timing_derate at all) or EARLY,LATE.
spec_check_sdc() {   # spec sdc nstages
  local spec=$1 sdc=$2 n=$3; _spec_bad=0
  [ -s "$sdc" ] || { echo "spec: no SDC $sdc"; return 1; }
  local got
  got=$(awk '$1 == "create_clock" {print $NF}' "$sdc")
  _spec_cmp "clock period" "$got" "$(awk -v n="$n" -v s="$(spec_val "$spec" SDC_STAGE_NS)" 'BEGIN {print n * s}')" "$sdc"
  _spec_cmp "input delay" "$(awk '$1 == "set_input_delay" {print $2}' "$sdc")" "$(spec_val "$spec" SDC_INPUT_DELAY_NS)" "$sdc"
  _spec_cmp "output delay" "$(awk '$1 == "set_output_delay" {print $2}' "$sdc")" "$(spec_val "$spec" SDC_OUTPUT_DELAY_NS)" "$sdc"
  _spec_cmp "input transition" "$(awk '$1 == "set_input_transition" {print $2}' "$sdc")" "$(spec_val "$spec" SDC_INPUT_TRANSITION_NS)" "$sdc"
  _spec_cmp "output load" "$(awk '$1 == "set_load" {print $2}' "$sdc")" "$(spec_val "$spec" SDC_LOAD_PF)" "$sdc"
  local derate; derate=$(spec_val "$spec" SDC_DERATE)
  local early late
  early=$(awk '$1 == "set_timing_derate" && $2 == "-early" {print $3}' "$sdc")
  late=$(awk '$1 == "set_timing_derate" && $2 == "-late" {print $3}' "$sdc")
  if [ "$derate" = none ]; then
    grep -q 'set_timing_derate' "$sdc" && _spec_miss "derates in $sdc, the spec says none"
  elif [[ "$derate" == *,* ]]; then
    _spec_cmp "early derate" "$early" "${derate%,*}" "$sdc"
    _spec_cmp "late derate" "$late" "${derate#*,}" "$sdc"
  else
    _spec_miss "SDC_DERATE '$derate' is neither none nor EARLY,LATE"
  fi
  return $_spec_bad
}

# A corner's Liberty file: PVT of the corner, the limits (default_ and every pin's
# max_transition / max_capacitance), limits within the table axes, and the SDC's input
# transition inside the slew axis (index_1 of the delay template).
spec_check_lib() {   # spec corner lib
  local spec=$1 c=$2 lib=$3 K; _spec_bad=0; K=$(tr '[:lower:]' '[:upper:]' <<< "$c")
  [ -s "$lib" ] || { echo "spec: no Liberty $lib"; return 1; }
  local mt mc v
  mt=$(spec_val "$spec" "${K}_MAX_TRANSITION_NS"); mc=$(spec_val "$spec" "${K}_MAX_CAPACITANCE_PF")
  _spec_cmp "nom_temperature" "$(awk -F'[:;]' '$1 ~ /^ *nom_temperature/ {printf "%.12g\n", $2 + 0}' "$lib")" "$(spec_val "$spec" "${K}_TEMP")" "$lib"
  _spec_cmp "nom_voltage" "$(awk -F'[:;]' '$1 ~ /^ *nom_voltage/ {printf "%.12g\n", $2 + 0}' "$lib")" "$(spec_val "$spec" "${K}_VDD")" "$lib"
  _spec_cmp "default_max_transition" "$(awk -F'[:;]' '$1 ~ /^ *default_max_transition *$/ {printf "%.12g\n", $2 + 0}' "$lib")" "$mt" "$lib"
  _spec_cmp "default_max_capacitance" "$(awk -F'[:;]' '$1 ~ /^ *default_max_capacitance *$/ {printf "%.12g\n", $2 + 0}' "$lib")" "$mc" "$lib"
  local n=0
  while read -r v; do n=$((n + 1)); _spec_cmp "a pin's max_transition" "$v" "$mt" "$lib"; done \
    < <(awk -F'[:;]' '$1 ~ /^ *max_transition *$/ {printf "%.12g\n", $2 + 0}' "$lib")
  while read -r v; do n=$((n + 1)); _spec_cmp "a pin's max_capacitance" "$v" "$mc" "$lib"; done \
    < <(awk -F'[:;]' '$1 ~ /^ *max_capacitance *$/ {printf "%.12g\n", $2 + 0}' "$lib")
  [ "$n" -gt 0 ] || _spec_miss "no pin max_transition / max_capacitance in $lib"
  # the axes of the delay template: slews (index_1) and loads (index_2)
  local axes; axes=$(awk '/lu_table_template *\( *delay_template/ {on = 1} on && /index_[12]/ {
      gsub(/.*\("|"\).*/, ""); gsub(/ /, ""); printf "%s ", $0} on && /}/ {exit}' "$lib")
  local slews=${axes%% *} loads; loads=${axes#* }; loads=${loads%% *}
  [ -n "$slews" ] && [ -n "$loads" ] || { _spec_miss "no delay_template axes in $lib"; return 1; }
  awk -v a="$slews" -v m="$mt" 'BEGIN {n = split(a, x, ","); exit !(m + 0 <= x[n] + 1e-9)}' ||
    _spec_miss "max_transition $mt of the spec is past the slew axis ($slews) of $lib"
  awk -v a="$loads" -v m="$mc" 'BEGIN {n = split(a, x, ","); exit !(m + 0 <= x[n] + 1e-12)}' ||
    _spec_miss "max_capacitance $mc of the spec is past the load axis ($loads) of $lib"
  local tr; tr=$(spec_val "$spec" SDC_INPUT_TRANSITION_NS)
  awk -v a="$slews" -v t="$tr" 'BEGIN {n = split(a, x, ","); exit !(t + 0 >= x[1] - 1e-9 && t + 0 <= x[n] + 1e-9)}' ||
    _spec_miss "the SDC's input transition $tr ns is outside the slew axis ($slews) of $lib"
  return $_spec_bad
}

# The line bench's ladder (rcline.spice) at a corner: it names the corner's RC corner, its R
# totals the spec's value for the line of LINE_ENV at TEMP, its C the tech LEF's.
spec_check_ladder() {   # spec corner ladder line_env tech_lef [temp]
  local spec=$1 c=$2 lad=$3 line=$4 lef=$5 t=${6:-}; _spec_bad=0
  [ -s "$lad" ] || { echo "spec: no ladder $lad"; return 1; }
  local layer w l; layer=$(spec_val "$line" LINE_LAYER); w=$(spec_val "$line" LINE_W); l=$(spec_val "$line" LINE_L_UM)
  [ "$layer" = "$(spec_val "$spec" RC_LAYER)" ] || _spec_miss "the line is on $layer, the spec's RC corners on $(spec_val "$spec" RC_LAYER)"
  local rc rpsq; read -r rc rpsq < <(spec_rpsq "$spec" "$c" "$w" $t) || { _spec_miss "no RC corner for $c in $spec"; return 1; }
  local named; named=$(sed -n 's/^\* R of corner \([^:]*\): RC corner \([a-z]*\),.*/\1 \2/p' "$lad")
  [ "$named" = "$c $rc" ] || _spec_miss "$lad is for corner/RC corner '$named', the spec pairs $c with $rc"
  local r c_tot
  # C in fF: spec_same's absolute floor (1e-12) would hold any C in farads equal
  read -r r c_tot < <(awk '/^R/ {r += $4} /^C/ {c += $4} END {printf "%.10g %.10g\n", r, c * 1e15}' "$lad")
  local r_spec; r_spec=$(awk -v p="$rpsq" -v l="$l" -v w="$w" 'BEGIN {printf "%.10g", p * l / w}')
  spec_same "$r" "$r_spec" 1e-5 || _spec_miss "ladder R is $r ohm in $lad, the spec gives $r_spec ohm ($c, RC corner $rc${t:+ at $t C})"
  local c_lef; c_lef=$(awk -v L="$layer" -v w="$w" -v l="$l" '
    $1 == "LAYER" && $2 == L && NF == 2 {on = 1} on && $1 == "END" && $2 == L {on = 0}
    on && $1 == "CAPACITANCE" && $2 == "CPERSQDIST" {c = $3} on && $1 == "EDGECAPACITANCE" {e = $2}
    END {printf "%.10g", (c * w * l + e * 2 * (w + l)) * 1e3}' "$lef")
  spec_same "$c_tot" "$c_lef" 1e-4 || _spec_miss "ladder C is $c_tot fF in $lad, the tech LEF gives $c_lef fF"
  return $_spec_bad
}

# The MIM corner of each corner: the KEY_CAP section of the kit's cornerCAP.lib must give the
# area capacitance of the spec's KEY_CMIM column (cap_carea, F/um^2, may be a product).
spec_check_mim() {   # spec cornerCAP.lib
  local spec=$1 caplib=$2 c K sec col want got; _spec_bad=0
  for c in $(spec_val "$spec" CORNERS); do
    K=$(tr '[:lower:]' '[:upper:]' <<< "$c")
    sec=$(spec_val "$spec" "${K}_CAP"); col=$(tr '[:lower:]' '[:upper:]' <<< "$(spec_val "$spec" "${K}_CMIM")")
    want=$(spec_val "$spec" "CMIM_FF_UM2_$col")
    got=$(awk -v s="$sec" 'toupper($1) == ".LIB" && $2 == s {on = 1} toupper($1) == ".ENDL" {on = 0}
      on && $1 == ".param" && $2 == "cap_carea" {e = $0; sub(/.*= */, "", e); n = split(e, f, "*"); v = 1
        for (i = 1; i <= n; i++) v *= f[i]; printf "%.10g", v * 1e15; exit}' "$caplib")
    [ -n "$want" ] || { _spec_miss "no CMIM_FF_UM2_$col for corner $c"; continue; }
    _spec_cmp "cap_carea (fF/um^2) of $sec, corner $c" "$got" "$want" "$caplib"
  done
  return $_spec_bad
}

# The spec's values against the kit's process spec PDF (pdftotext, Debian package
# poppler-utils): the rows of the line layer (sheet resistance, line-width delta: min, target,
# max; temperature coefficient) and of the MIM (CMIMA: min, target, max). A row is found by
# its name as a word; its numbers are read in order.
spec_check_pdf() {   # spec pdf
  local spec=$1 pdf=$2 txt; _spec_bad=0
  command -v pdftotext > /dev/null || { echo "spec: no pdftotext to read $pdf (install the Debian package poppler-utils)"; return 1; }
  # read once per PDF and shell (the tests check many copies of the spec against it)
  if [ "${_spec_pdf_path:-}" != "$pdf" ]; then
    _spec_pdf_txt=$(pdftotext -layout "$pdf" - 2>/dev/null) || { echo "spec: pdftotext cannot read $pdf"; return 1; }
    _spec_pdf_path=$pdf
  fi
  txt=$_spec_pdf_txt
  local sfx
  case "$(spec_val "$spec" RC_LAYER)" in
    Metal[1-5]) sfx=MET$(spec_val "$spec" RC_LAYER | tr -dc 0-9) ;; TopMetal1) sfx=TM1 ;; TopMetal2) sfx=TM2 ;;
    *) echo "spec: RC_LAYER '$(spec_val "$spec" RC_LAYER)' has no row in $pdf"; return 1 ;;
  esac
  row() { awk -v n="$1" '{for (i = 1; i <= NF; i++) if ($i == n) {s = ""
            for (j = i + 1; j <= NF; j++) if ($j ~ /^-?[0-9]+(\.[0-9]+)?$/) s = s $j " "; print s; exit}}' <<< "$txt"; }
  pdf3() {   # what row key_prefix: the row's min, target, max against KEY_MIN, KEY_TYP, KEY_MAX
    local vals; read -r -a vals <<< "$(row "$2")"
    [ ${#vals[@]} -ge 3 ] || { _spec_miss "no row $2 (3 values) in $pdf"; return; }
    _spec_cmp "$1 min ($2)" "${vals[0]}" "$(spec_val "$spec" "${3}_MIN")" "$pdf"
    _spec_cmp "$1 target ($2)" "${vals[1]}" "$(spec_val "$spec" "${3}_TYP")" "$pdf"
    _spec_cmp "$1 max ($2)" "${vals[2]}" "$(spec_val "$spec" "${3}_MAX")" "$pdf"
  }
  pdf3 "sheet resistance mOhm/sq" "RS$sfx" RC_RS_MOHM
  pdf3 "line-width delta nm" "DW$sfx" RC_DW_NM
  pdf3 "MIM area capacitance fF/um^2" CMIMA CMIM_FF_UM2
  local tc; read -r tc _ <<< "$(row "TC1RS$sfx")"
  _spec_cmp "temperature coefficient ppm/K (TC1RS$sfx)" "$tc" "$(spec_val "$spec" RC_TC1_PPM)" "$pdf"
  if grep -q 'T0 = 300K' <<< "$txt"; then _spec_cmp "T0 of the temperature coefficients, C (300 K)" 26.85 "$(spec_val "$spec" RC_T0_C)" "$pdf"
  else _spec_miss "no 'T0 = 300K' in $pdf"; fi
  return $_spec_bad
}

# The line layer in the block's tech LEF: its routing-layer number and default width ("IDX W").
_spec_lef_layer() {   # tech_lef layer
  awk -v L="$2" '$1 == "LAYER" && NF == 2 {name = $2} $1 == "TYPE" && $2 == "ROUTING" {n++; if (name == L) i = n}
      name == L && $1 == "WIDTH" && !wd {wd = $2} END {if (i && wd) print i, wd}' "$1"
}

# The platform's RCX rules: the line layer's resistance ("Metal IDX RESOVER 0", first row of
# its first table, kOhm/um at the table's width) is BLOCK_RCX_RS_MOHM. The rules file writes it
# to 6 significant digits (TopMetal2: 5.50001e-06 kOhm/um at 2 um, 11.00002 mOhm/sq), so it
# is read at those 6.
spec_check_rcx() {   # spec tech_lef rcx_rules
  local spec=$1 lef=$2 rules=$3 layer idx w; _spec_bad=0
  layer=$(spec_val "$spec" RC_LAYER)
  read -r idx w < <(_spec_lef_layer "$lef" "$layer") || { echo "spec: no routing layer $layer in $lef"; return 1; }
  local rs_rules; rs_rules=$(awk -v m="Metal $idx RESOVER 0" '$0 == m {on = 1; next}
      on && $1 == "DIST" {wd = $NF; next} on && NF == 4 {printf "%.6g", $4 * 1e6 * wd; exit}' "$rules")
  _spec_cmp "$layer resistance of the RCX rules (mOhm/sq)" "$rs_rules" "$(spec_val "$spec" BLOCK_RCX_RS_MOHM)" "$rules"
  return $_spec_bad
}

# A block run (block/run.sh output folder): each corner's SPEF is the unscaled RCX extraction
# (fl_block_rcx.spef) with every resistance times the corner's factor (its RC corner's ohm per
# drawn square of the line layer's routing width over the RCX rules' own, BLOCK_RCX_RS_MOHM)
# and every capacitance as extracted; and each corner's STA read that corner's Liberty, that
# corner's SPEF and the block's SDC.
spec_check_block() {   # spec block_out tech_lef
  local spec=$1 out=$2 lef=$3 layer w idx c rc rpsq f base; _spec_bad=0
  layer=$(spec_val "$spec" RC_LAYER)
  read -r idx w < <(_spec_lef_layer "$lef" "$layer") || { echo "spec: no routing layer $layer in $lef"; return 1; }
  base=$(spec_val "$spec" BLOCK_RCX_RS_MOHM)
  [ -s "$out/fl_block_rcx.spef" ] || { echo "spec: no $out/fl_block_rcx.spef"; return 1; }
  for c in $(spec_val "$spec" CORNERS); do
    read -r rc rpsq < <(spec_rpsq "$spec" "$c" "$w") || { _spec_miss "no RC corner for $c in $spec"; continue; }
    f=$(awk -v p="$rpsq" -v b="$base" 'BEGIN {printf "%.10g", p / (b * 1e-3)}')
    local spef="$out/fl_block_$c.spef"
    [ -s "$spef" ] || { _spec_miss "no SPEF of corner $c ($spef)"; continue; }
    # element by element: R over the unscaled R, C equal
    local worst; worst=$(awk -v f="$f" '
      FNR == 1 {file++} /^\*D_NET/ {net = $2} /^\*(CAP|RES|CONN|END)/ {sec = $1; next}
      sec == "*RES" && NF >= 4 {k = net " " $1 " " $2 " " $3; if (file == 1) r[k] = $4; else {n++; if (!(k in r) || r[k] == 0) {bad = "R " k; exit}
        d = $4 / r[k] / f - 1; if (d < 0) d = -d; if (d > m) m = d}}
      sec == "*CAP" && NF >= 3 {k = net " " $1; if (file == 1) cap[k] = $NF; else if (!(k in cap) || (cap[k] - $NF)^2 > (1e-6 * cap[k])^2) {bad = "C " k; exit}}
      END {if (bad != "") print "element " bad; else if (!n) print "no resistance"; else printf "%.3g\n", m}' "$out/fl_block_rcx.spef" "$spef")
    if ! awk -v m="$worst" 'BEGIN {exit !(m ~ /^[0-9.eE+-]+$/ && m + 0 <= 2e-4)}'; then
      _spec_miss "$spef is not the RCX extraction with R x $f (RC corner $rc of $c) and C x 1: $worst"
    fi
    local lib; lib=$(bash "$(dirname "${BASH_SOURCE[0]}")/corners.sh" lib "$c" 2>/dev/null)
    local want="STA reads: liberty $lib spef fl_block_$c.spef sdc fl_block.sdc"
    grep -qxF "$want" "$out/sta_$c.log" 2>/dev/null || _spec_miss "STA of corner $c did not read '$want' ($out/sta_$c.log: $(grep '^STA reads' "$out/sta_$c.log" 2>/dev/null))"
  done
  return $_spec_bad
}
