# Sourced by ee_design.sh (and by tests/test_reports.sh, on small inputs): the reading of the
# line benches' results (key value lines, sim/line_bench.sh) and the picks the report makes from
# them. limits needs FWD_BIAS_MAX_V and BOOST_MIN_V (sim/limits.env).
NUM='^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$'
val() { awk -v k="$2" '$1 == k {print $2; exit}' "$1" 2>/dev/null; }
# ns / fJ / V formatting of a line-bench value; "n/a" when missing
fmt() { awk -v x="$1" -v s="$2" -v f="$3" 'BEGIN { if (x == "" || x == "nan") print "n/a"; else printf f, x * s }'; }
mean_ns() { local r f; r=$(val "$1" d_far_inrise_s); f=$(val "$1" d_far_infall_s)
  [ -n "$r" ] && [ -n "$f" ] && [ "$r" != nan ] && [ "$f" != nan ] && awk -v r="$r" -v f="$f" 'BEGIN {printf "%.3f", (r + f) / 2 * 1e9}' || echo n/a; }
above() { local x v; x=$(val "$1" "$2"); v=$(val "$1" vdd_V)
  [[ "$x" =~ $NUM && "$v" =~ $NUM ]] && awk -v x="$x" -v v="$v" 'BEGIN {printf "%+.3f", x - v}' || echo n/a; }
# the line bench's misses in a few words: "yes" when every result is within every limit (its
# verdict and its forward-bias verdict, sim/fwd_verdict.sh, both pass); a result that failed
# without a miss of these kinds (a missing value, a bench that did not run, no verdict) gives
# its verdict
limits() {
  local f w=() n v fv
  for f in "$@"; do
    [ -s "$f" ] || { w+=("no result"); continue; }
    v=$(val "$f" verdict); fv=$(val "$f" fwd_verdict)
    [ "$v" = pass ] && [ "$fv" = pass ] && continue
    n=${#w[@]}
    [ "$fv" = fail ] && w+=("forward bias > $FWD_BIAS_MAX_V V")
    grep -q 'past its rail <' "$f" && w+=("boost < $BOOST_MIN_V V")
    grep -qE '^miss (swing|logic|delay|measure|settle)' "$f" && w+=("no full swing")
    [ ${#w[@]} -gt "$n" ] || { [ "$v" = pass ] && w+=("no forward-bias verdict") || w+=("verdict ${v:-missing}"); }
  done
  [ ${#w[@]} -eq 0 ] && echo yes || printf '%s\n' "${w[@]}" | sort -u | paste -sd ',' | sed 's/,/, /g'
}
# The cell's misses at one corner and line, other than forward bias (the schematic boosts
# further than the extracted cell: reported, not failed); "no verdict" for a result that
# failed without a miss; nothing when it passes
cell_misses() {
  local bad
  [ "$(val "$1" verdict)" = pass ] && return
  bad=$(grep '^miss' "$1" 2>/dev/null | grep -v 'of forward bias' | cut -c6- | paste -sd ';')
  if [ -n "$bad" ]; then echo "$bad"; elif ! grep -q '^miss' "$1" 2>/dev/null; then echo "no verdict"; fi
}
# stdin "NAME MEAN_NS WITHIN" (WITHIN: the words of limits): the name of the least MEAN_NS of the
# options within every limit; nothing when none is
fastest() { awk -v num="$NUM" 'NF == 3 && $3 == "yes" && $2 ~ num {print $2, $1}' | sort -g | head -n 1 | cut -d' ' -f2; }
# stdin "CNEG_SIDE CPOS_SIDE WITHIN" of square plates: "N x N / P x P" of the greatest plate
# area within every limit; nothing when none is
largest_plates() {
  awk 'NF == 3 && $3 == "yes" { a = $1 * $1 + $2 * $2; if (!n++ || a > m) { m = a; s = $1 " x " $1 " / " $2 " x " $2 } }
    END { print s }'
}
# SIDE FILE...: the greatest forward bias (V past the rail) of a side over the FILEs: below
# ground (SIDE "-", fwd_below_ground_V) or above VDD ("+", fwd_above_VDD_V), each the greatest
# over every node of the cell and the whole settled cycle (sim/fwd_verdict.sh); n/a if a value
# is missing
past_rail() {
  local s="$1" f k; shift
  for f in "$@"; do [ -s "$f" ] || { echo n/a; return; }; done
  k=$([ "$s" = - ] && echo fwd_below_ground_V || echo fwd_above_VDD_V)
  awk -v k="$k" -v num="$NUM" 'FNR == 1 { f++ } $1 == k { v[f] = $2 }
    END { for (i = 1; i <= f; i++) {
        b = v[i]
        if (b !~ num) { print "n/a"; exit }
        if (!c++ || b > m) m = b }
      if (c) printf "%.3f\n", m; else print "n/a" }' "$@"
}
# stdin one number a line: "LEAST-GREATEST", as written; n/a if a line is no number
value_range() {
  awk -v num="$NUM" '$0 !~ num { bad = 1; next }
    { if (!n++ || $1 + 0 < lo + 0) lo = $1; if (n == 1 || $1 + 0 > hi + 0) hi = $1 }
    END { print (bad || !n) ? "n/a" : lo "-" hi }'
}
# INEG IPOS IHIGH ILOW: the reason of FWD_BIAS_MAX_V holds when the junction current at the limit
# is below the cell's static current in the same input state on both sides (negative side
# against the input high, positive against the input low)
fwd_reason() {
  awk -v a="$1" -v b="$2" -v h="$3" -v l="$4" -v num="$NUM" \
    'BEGIN { print (a ~ num && b ~ num && h ~ num && l ~ num && a < h && b < l) ? "holds" : "fails" }'
}
