#!/usr/bin/env bash
# The committed Liberty files state what the library promises: the corner of config/corners.env
# (nom_* and operating conditions), 20/80 % slew and 50 % delay thresholds with
# slew_derate_from_library 1, ns / pF units, a load axis that reaches the capacitance of a
# 10 mm, 2 um wide TopMetal2 line (from the kit's tech LEF), power and leakage tables, and
# pg_pins on every cell. On every driver, the figures make_lib.py derives from others:
# capacitance = max(rise_capacitance, fall_capacitance), cell_leakage_power the mean of the
# states. Each attribute is read whole in its own group (lib_facts below): the library's
# nom_voltage is not the operating conditions' voltage.
# Edge cases, on copies of the typical file: each value just off (voltage 1 mV, temperature
# 0.1 C, a threshold 1 %, the load axis 0.1 fF short), the operating conditions of another
# corner (0.9 V / 125 C), an attribute moved out of its group, a default naming no group, a
# missing pg_pin (first, middle and last cell) or table (each table type of the middle
# driver), a threshold, unit or load axis line deleted and the file cut short must fail; the
# same values written otherwise (0.600, 27.0) and a load axis ending exactly at the line's
# capacitance must pass. On the middle driver, rise and fall capacitance unequal both ways:
# capacitance the larger passes, the smaller (or 2e-6 over) fails; the two leakage states
# unequal both ways: cell_leakage_power their mean (or 0.95e-5 off) passes, the larger or
# smaller state (or 1.05e-5 off) fails. Then make_lib.py itself on made-up measurements, and
# copies of it with a max turned min (tests/cases/lib).
set -u
root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/config/kit.sh"
out="$root/build/tests/lib_content"; rm -rf "$out"; mkdir -p "$out"
# TopMetal2 capacitance of 10 mm at 2 um width, pF: CPERSQDIST*w + 2*EDGECAPACITANCE per um.
c10=$(awk '/^LAYER TopMetal2/ {on=1} on && /CPERSQDIST/ {a=$3} on && /EDGECAPACITANCE/ {e=$2}
           on && /^END TopMetal2/ {printf "%.4f", (a*2 + 2*e) * 10000; exit}' "$KIT_TECH_LEF")
[ -n "$c10" ] || { echo "FAIL: no TopMetal2 values in $KIT_TECH_LEF"; exit 1; }
echo "10 mm TopMetal2 (2 um): $c10 pF"

# Every statement of a Liberty file (one a line, as char/make_lib.py writes them) as
# "PATH NAME VALUE": PATH the groups it is in by name (/library/operating_conditions), VALUE
# without quotes and the ';'. A group's opening line gives "PATH group NAME(ARGS)".
lib_facts() {
  awk '/\/\*/ {c=1} c {if (/\*\//) c=0; next}
       function path(  s, i) {s=""; for (i=1; i<=d; i++) s=s "/" g[i]; return s}
       function trim(s) {gsub(/^[ \t]+|[ \t;]+$/, "", s); gsub(/"/, "", s); return s}
       /\{[ \t]*$/ {s=trim($0); sub(/[ \t]*\{$/, "", s); n=s; sub(/[ \t]*\(.*/, "", n)
                    a=s; sub(/^[^(]*\(/, "", a); sub(/\)[ \t]*$/, "", a); gsub(/[ \t]/, "", a)
                    print (d ? path() : "/") " group " n "(" a ")"; g[++d]=n; next}
       /^[ \t]*\}/ {d--; next}
       /^[ \t]*[A-Za-z_0-9]+[ \t]*:/ {s=trim($0); n=s; sub(/[ \t]*:.*/, "", n); v=s; sub(/^[^:]*:[ \t]*/, "", v)
                    print path() " " n " " v; next}
       /^[ \t]*[A-Za-z_0-9]+[ \t]*\(.*\)[ \t]*;/ {s=trim($0); n=s; sub(/[ \t]*\(.*/, "", n)
                    a=s; sub(/^[^(]*\(/, "", a); sub(/\)[ \t]*$/, "", a); gsub(/[ \t]/, "", a)
                    print path() " " n " " a}' "$1"
}
check() {  # $1 lib  $2 vdd  $3 temp ; prints misses, returns their count
  local lib="$1" vdd="$2" temp="$3" miss=0 cell m e oc name facts="$out/facts.$$"
  lib_facts "$lib" > "$facts"
  # want PATH NAME VALUE: exactly one such statement, of that value (numbers compared as
  # numbers); collected, then judged in one pass (judge_wants)
  local wants=""
  want() { wants+="$1 $2 $3"$'\n'; }
  judge_wants() {
    printf '%s' "$wants" | awk 'NR==FNR {k=$1 " " $2; n[k]++; v[k]=$3; next}
      function same(a, b,  na, nb, x, y, i, num) {na=split(a, x, ","); nb=split(b, y, ",")
        if (na != nb) return 0
        for (i=1; i<=na; i++) { num = (x[i] ~ /^[-+0-9.eE]+$/ && y[i] ~ /^[-+0-9.eE]+$/)
          if (num ? (x[i]+0 != y[i]+0) : (x[i] != y[i])) return 0 }
        return 1}
      {k=$1 " " $2; if (n[k] != 1) {printf "  %s: %s, want one = %s\n", k, n[k] ? n[k] " of them" : "none", $3; bad++}
                    else if (!same(v[k], $3)) {printf "  %s is %s, want %s\n", k, v[k], $3; bad++}}
      END {exit bad > 0}' "$facts" - || miss=$((miss+1))
  }
  L=/library
  want $L delay_model table_lookup; want $L time_unit 1ns; want $L capacitive_load_unit "1,pf"
  want $L nom_voltage "$vdd"; want $L nom_temperature "$temp"; want $L slew_derate_from_library 1
  for e in rise fall; do
    want $L input_threshold_pct_$e 50; want $L output_threshold_pct_$e 50
    want $L slew_lower_threshold_pct_$e 20; want $L slew_upper_threshold_pct_$e 80
  done
  # voltage_map: one for VDD at the corner's supply, one for VSS at 0
  for m in "VDD,$vdd" "VSS,0"; do
    awk -v p=$L -v m="$m" '$1==p && $2=="voltage_map" {split($3, x, ","); split(m, y, ",")
         if (x[1]==y[1] && x[2]+0==y[2]+0) n++} END {exit n != 1}' "$facts" \
      || { echo "  $L voltage_map ($m): not exactly once"; miss=$((miss+1)); }
  done
  # one operating_conditions group, at the corner, and the default names it
  oc=$(awk -v p=$L '$1==p && $2=="group" && $3 ~ /^operating_conditions\(/ {print $3}' "$facts")
  if [ "$(grep -c . <<<"$oc")" != 1 ]; then
    echo "  $L: $(grep -c . <<<"$oc") operating_conditions groups, want 1"; miss=$((miss+1))
  else
    name=${oc#operating_conditions(}; name=${name%)}
    want $L/operating_conditions voltage "$vdd"; want $L/operating_conditions temperature "$temp"
    want $L default_operating_conditions "$name"
  fi
  judge_wants
  # Largest load of every index_2 >= 10 mm of TopMetal2, and every slew axis with its load axis
  # (a table or template that lost its index_2 would otherwise go unjudged).
  if ! awk -v c="$c10" '$2=="index_2" {n++; k=split($3, v, ","); if (v[k]+0 < c+0) bad++} $2=="index_1" {n1++}
                        END {exit !(n > 0 && bad == 0 && n == n1)}' "$facts"; then
    echo "  a load axis ends below $c10 pF, or a slew axis has no load axis"; miss=$((miss+1))
  fi
  # Every cell of cells/CELLS: its group (from "  cell (NAME) {" to the first "  }") holds what
  # its kind needs; read in one pass.
  m=$(awk 'NR==FNR {if (!/^#/ && NF) {n++; name[n]=$1; kind[$1]=$2; hi[$1]=($5=="hi")}; next}
    !on && /^  cell \(.*\) \{$/ {c=$0; sub(/^  cell \(/, "", c); sub(/\) \{$/, "", c); if (!(c in body)) {on=1; body[c]=""}}
    on {body[c]=body[c] $0 "\n"; if (/^  }$/) on=0}
    function need(c, b, list,    w, k, i) {k=split(list, w, "|"); for (i=1; i<=k; i++) if (!index(b, w[i])) print "  " c ": no " w[i]}
    END {for (q=1; q<=n; q++) {c=name[q]; b=body[c]
      if (b == "") {print "  no cell " c; continue}
      need(c, b, "area :|pg_pin (VDD)|pg_pin (VSS)")
      if (kind[c] == "tie") need(c, b, "function : \"" (hi[c] ? 1 : 0) "\";|cell_leakage_power")
      if (kind[c] != "driver" && kind[c] != "logic") continue
      need(c, b, "cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|rise_capacitance|fall_capacitance|leakage_power ()|timing_sense")
      # the figures char/make_lib.py derives from others: capacitance the larger of
      # rise_capacitance and fall_capacitance (max and %.6g commute: equal as written),
      # cell_leakage_power the mean of the two states (each written to 6 digits, so within
      # 5e-6 of itself: the written mean within 1e-5 of the mean of the written states)
      nr=nf=nc=ns=ncl=s=lk=0; k=split(b, ln, "\n")
      for (i=1; i<=k; i++) {split(ln[i], w, " ")
        if (w[1]=="rise_capacitance") {r=w[3]+0; nr++}; if (w[1]=="fall_capacitance") {f=w[3]+0; nf++}
        if (w[1]=="capacitance") {cp=w[3]+0; nc++}; if (w[1]=="cell_leakage_power") {cl=w[3]+0; ncl++}
        if (w[1]=="leakage_power") lk=1; if (lk && w[1]=="value") {s+=w[3]; ns++; lk=0}}
      if (nr != 1 || nf != 1 || nc != 1) {print "  " c ": not one capacitance, rise_capacitance, fall_capacitance each"; continue}
      mx = (r > f) ? r : f
      if (cp != mx) printf "  %s: capacitance %s is not max(rise_capacitance %s, fall_capacitance %s)\n", c, cp, r, f
      # no internal energy of an edge below 0 (every such cell draws energy each cycle; the
      # definition, char/make_lib.py, books half the input charge to each edge)
      tp = ""; for (i=1; i<=k; i++) {
        if (ln[i] ~ /^ *(rise|fall)_power \(/) {tp=ln[i]; sub(/^ */, "", tp); sub(/ .*/, "", tp); continue}
        if (tp != "" && ln[i] ~ /^ *}/) {tp=""; continue}
        if (tp != "" && ln[i] ~ /^ *"/) {row=ln[i]; gsub(/[" \\]/, "", row); nv=split(row, vv, ",")
          for (j=1; j<=nv; j++) if (vv[j] != "" && vv[j]+0 < 0) {printf "  %s: %s value %s below 0\n", c, tp, vv[j]; break}}}
      if (ns != 2 || ncl != 1) {print "  " c ": not two leakage_power states and one cell_leakage_power"; continue}
      d = cl - s / 2; if (d < 0) d = -d
      if (d > 1e-5 * s / 2) printf "  %s: cell_leakage_power %s is not the mean of the states, %s\n", c, cl, s / 2}}' "$root/cells/CELLS" "$lib")
  [ -z "$m" ] || { echo "$m"; miss=$((miss+$(grep -c . <<<"$m"))); }
  rm -f "$facts"
  return $miss
}
fail=0
. "$root/config/corners.sh"
fmt() { awk -v x="$1" 'BEGIN {printf "%.6g", x}'; }
for k in $(corner_list); do
  corner "$k" || { fail=1; continue; }
  lib="$root/views/lib/$c_lib"
  [ -f "$lib" ] || { echo "FAIL: missing $lib"; fail=1; continue; }
  if check "$lib" "$(fmt "$c_vdd")" "$(fmt "$c_temp")"; then echo "ok: $c_lib"; else echo "FAIL: $c_lib"; fail=1; fi
done

# Edge cases on copies of the typical file: NAME EXPECT SED-SCRIPT.
corner "$(corner_list | awk '{print $1}')"; typ="$root/views/lib/$c_lib"
vdd=$(fmt "$c_vdd"); temp=$(fmt "$c_temp")
up() { awk -v x="$1" -v d="$2" 'BEGIN {printf "%.6g", x + d}'; }
ocg='/^  operating_conditions (/,/^  }/'
first_driver=$(awk '!/^#/ && $2=="driver" {print $1; exit}' "$root/cells/CELLS")
first_cell=$(awk '!/^#/ && NF {print $1; exit}' "$root/cells/CELLS")
# one item among many: the middle and the last cell, the middle driver (or logic cell)
read -r mid_cell last_cell <<<"$(awk '!/^#/ && NF {c[++n]=$1} END {print c[int((n+1)/2)], c[n]}' "$root/cells/CELLS")"
mid_driver=$(awk '!/^#/ && ($2=="driver" || $2=="logic") {c[++n]=$1} END {print c[int((n+1)/2)]}' "$root/cells/CELLS")
md="/^  cell ($mid_driver) {/,/^  }/"
caps() { echo "${md}{s/^      rise_capacitance : .*/      rise_capacitance : $1;/;s/^      fall_capacitance : .*/      fall_capacitance : $2;/;s/^      capacitance : .*/      capacitance : $3;/}"; }
leaks() { echo "${md}{/when : \"!/{n;s/value : .*/value : $1;/};/when : \"[^!]/{n;s/value : .*/value : $2;/};s/^    cell_leakage_power : .*/    cell_leakage_power : $3;/}"; }
no_table() { echo "${md}{/^        $1 (/,/^        }/d}"; }
# a table's first value (first row) or last value (last row) of a cell set to $4
first_value() { echo "/^  cell ($1) {/,/^  }/{/^        $2 (/,/^        }/{/^            \"/{x;/^x/!{s/^/x/;x;s/\"[-0-9.e]*,/\"$3,/;b};x}}}"; }
last_value() { echo "/^  cell ($1) {/,/^  }/{/^        $2 (/,/^        }/{/^            \".*\" \\\\\$/s/, [-0-9.e]*\" \\\\\$/, $3\" \\\\/}}"; }
last_driver=$(awk '!/^#/ && ($2=="driver" || $2=="logic") {c=$1} END {print c}' "$root/cells/CELLS")
while IFS='|' read -r name expect script; do
  sed "$script" "$typ" > "$out/$name.lib"
  if cmp -s "$typ" "$out/$name.lib"; then echo "FAIL: edge case $name did not change the file"; fail=1; continue; fi
  if check "$out/$name.lib" "$vdd" "$temp" > "$out/$name.txt"; then got=pass; else got=fail; fi
  if [ "$got" = "$expect" ]; then echo "ok: edge case $name: $got $(head -n 1 "$out/$name.txt" | sed 's/^ */(/; s/$/)/')"
  else echo "FAIL: edge case $name should $expect, did $got:"; cat "$out/$name.txt"; fail=1; fi
done <<CASES
opcond_other_corner|fail|${ocg}{s/^    voltage : .*/    voltage : 0.9;/;s/^    temperature : .*/    temperature : 125;/}
opcond_voltage_1mV|fail|${ocg}s/^    voltage : .*/    voltage : $(up "$vdd" 0.001);/
opcond_temp_0.1C|fail|${ocg}s/^    temperature : .*/    temperature : $(up "$temp" 0.1);/
nom_voltage_1mV|fail|s/^  nom_voltage : .*/  nom_voltage : $(up "$vdd" -0.001);/
nom_temperature_0.1C|fail|s/^  nom_temperature : .*/  nom_temperature : $(up "$temp" -0.1);/
voltage_map_1mV|fail|s/^  voltage_map (VDD, .*/  voltage_map (VDD, $(up "$vdd" 0.001));/
voltage_out_of_group|fail|${ocg}{/^    voltage : /d};s/^  nom_voltage : .*/&\n  voltage : $vdd;/
default_names_no_group|fail|s/^  default_operating_conditions : .*/  default_operating_conditions : other;/
delay_threshold_51|fail|s/^  input_threshold_pct_rise : .*/  input_threshold_pct_rise : 51;/
slew_threshold_79|fail|s/^  slew_upper_threshold_pct_fall : .*/  slew_upper_threshold_pct_fall : 79;/
slew_derate_0.99|fail|s/^  slew_derate_from_library : .*/  slew_derate_from_library : 0.99;/
load_axis_0.1fF_short|fail|0,/index_2 (/s/, [0-9.]*")/, $(up "$c10" -0.0001)")/
load_axis_at_line|pass|/index_2 (/s/, [0-9.]*")/, $c10")/
no_pg_pin_vss|fail|/^  cell ($first_cell) {/,/^  }/{/pg_pin (VSS)/s/VSS/VSSX/}
no_pg_pin_vdd_${mid_cell}|fail|/^  cell ($mid_cell) {/,/^  }/{/pg_pin (VDD)/s/VDD/VDDX/}
no_pg_pin_vss_${last_cell}|fail|/^  cell ($last_cell) {/,/^  }/{/pg_pin (VSS)/s/VSS/VSSX/}
no_rise_power|fail|/^  cell ($first_driver) {/,/^  }/s/rise_power/rize_power/
no_cell_rise_${mid_driver}|fail|$(no_table cell_rise)
no_cell_fall_${mid_driver}|fail|$(no_table cell_fall)
no_rise_transition_${mid_driver}|fail|$(no_table rise_transition)
no_fall_transition_${mid_driver}|fail|$(no_table fall_transition)
no_rise_power_${mid_driver}|fail|$(no_table rise_power)
no_fall_power_${mid_driver}|fail|$(no_table fall_power)
capacitance_max_rise_larger|pass|$(caps 0.05 0.04 0.05)
capacitance_min_rise_larger|fail|$(caps 0.05 0.04 0.04)
capacitance_max_fall_larger|pass|$(caps 0.04 0.05 0.05)
capacitance_min_fall_larger|fail|$(caps 0.04 0.05 0.04)
capacitance_2e-6_over_max|fail|$(caps 0.05 0.04 0.0500001)
cell_leakage_mean_notA_larger|pass|$(leaks 300 100 200)
cell_leakage_max_notA_larger|fail|$(leaks 300 100 300)
cell_leakage_mean_A_larger|pass|$(leaks 100 300 200)
fall_power_negative_first_${mid_driver}|fail|$(first_value "$mid_driver" fall_power -1e-06)
rise_power_negative_last_${last_driver}|fail|$(last_value "$last_driver" rise_power -1e-06)
fall_power_zero_first_${mid_driver}|pass|$(first_value "$mid_driver" fall_power 0)
rise_power_zero_last_${last_driver}|pass|$(last_value "$last_driver" rise_power 0)
cell_leakage_min_A_larger|fail|$(leaks 100 300 100)
cell_leakage_mean_1.05e-5_over|fail|$(leaks 300 100 200.0021)
cell_leakage_mean_1.05e-5_under|fail|$(leaks 300 100 199.9979)
cell_leakage_mean_0.95e-5_over|pass|$(leaks 300 100 200.0019)
cell_leakage_mean_0.95e-5_under|pass|$(leaks 300 100 199.9981)
threshold_line_deleted|fail|/^  input_threshold_pct_rise : /d
units_line_deleted|fail|/^  time_unit : /d
load_axis_deleted|fail|0,/index_2 (/{/index_2 (/d}
file_cut_short|fail|700,\$d
same_values_written_otherwise|pass|${ocg}{s/^    voltage : .*/    voltage : $(printf %.3f "$vdd");/;s/^    temperature : .*/    temperature : $(printf %.1f "$temp");/}
CASES

# What char/make_lib.py writes where it takes a largest value or a mean, and its check of the
# corner's limits against the table axes, fed made-up measurements (tests/cases/lib/
# make_lib_cases.py); each copy of make_lib.py with a deliberate test bug (tests/cases/lib/
# make_lib_*.sed: a max turned min, the mean turned max, the limits' comparison reversed, the
# input's lead left out of the leakage or counted while low, the input's half charge left out of
# the energy or its DC charge kept in it) must be caught by the same cases.
py="$root/.venv/bin/python"
. "$root/tests/cases/lib/patched_copy.sh"
if "$py" "$root/tests/cases/lib/make_lib_cases.py" "$root/char/make_lib.py" > "$out/make_lib.txt" 2>&1; then
  echo "ok: make_lib.py on made-up measurements: $(grep -c '^ok' "$out/make_lib.txt") cases"
else echo "FAIL: make_lib.py on made-up measurements:"; grep -v '^ok' "$out/make_lib.txt"; fail=1; fi
# Each copy must be caught for its own bug: a MISS on what it writes wrong (a copy run as another
# one's code, as when they shared compiled Python, is caught for the other's reason).
reason() {
  case "$1" in
    make_lib_capacitance_min) echo ': capacitance [0-9.]*, want' ;;
    make_lib_fall_table_min) echo ': fall_capacitance [0-9.]*, want' ;;
    make_lib_rise_table_min) echo ': rise_capacitance [0-9.]*, want' ;;
    make_lib_leakage_max) echo 'cell_leakage_power, ' ;;
    make_lib_limits_reversed) echo 'past the [a-z]* axis: want refused' ;;
    make_lib_input_lead_left_out) echo 'every lead: leakage_power A [0-9.]* pW' ;;
    make_lib_input_lead_low_counted) echo 'every lead: leakage_power !A [0-9.]* pW' ;;
    make_lib_input_charge_left_out) echo 'input charge: rise_power [-0-9.e]* pJ' ;;
    make_lib_input_dc_kept) echo 'input charge: rise_power [-0-9.e]* pJ' ;;
  esac
}
for p in "$root"/tests/cases/lib/make_lib_*.sed; do
  n=$(basename "$p" .sed)
  copy=$(patched_copy char/make_lib.py "$p" "$out/$n") || { echo "FAIL: $n plants nothing"; fail=1; continue; }
  r="$(reason "$n")"
  if "$py" "$root/tests/cases/lib/make_lib_cases.py" "$copy" > "$out/$n.txt" 2>&1; then echo "FAIL: the copy $n passed"; fail=1
  elif [ -z "$r" ]; then echo "FAIL: the copy $n has no reason in test_lib_content.sh"; fail=1
  elif ! grep -q "^MISS: .*$r" "$out/$n.txt"; then echo "FAIL: the copy $n is caught, but not for its bug ($r): $(grep -m1 '^MISS' "$out/$n.txt")"; fail=1
  else echo "ok: the copy $n is caught for its bug: $(grep -m1 "^MISS: .*$r" "$out/$n.txt")"; fi
done
# the reasons tell the copies apart: the rise copy's misses hold none of the fall copy's reason
if [ -s "$out/make_lib_rise_table_min.txt" ] && ! grep -q "^MISS: .*$(reason make_lib_fall_table_min)" "$out/make_lib_rise_table_min.txt"; then
  echo "ok: the rise copy's misses are not the fall copy's"
else echo "FAIL: the rise copy's misses hold the fall copy's reason (or it did not run)"; fail=1; fi
exit $fail
