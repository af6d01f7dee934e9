#!/usr/bin/env bash
# The node voltages at the last point of an ngspice ascii rawfile as .nodeset lines, for the
# nodes under one instance: a DC operating point started from them begins at a settled
# transient state. At -40 C a bootstrapped cell's boosted nodes float at DC (every device on
# them off), and an operating point started from nothing fails over to ngspice's
# pseudo-transient, which can land on a state drawing 0.1 uW; started here it converges.
# SHIFT (V, default 0) is added to every value, for an operating point taken with another node
# as the 0 V reference (char/char_cell.sh and verify/measure.sh take the supply's lead at 0 V).
#   nodeset.sh RAWFILE PREFIX [SHIFT] > nodeset.inc        (PREFIX: e.g. xdut.)
set -eu
awk -v pre="$2" -v dv="${3:-0}" '
  /^Variables:/ {v = 1; next}
  /^Values:/ {v = 0; val = 1; next}
  v && $3 == "voltage" && $2 !~ /#/ {name[$1] = $2}
  val { if (NF == 2) {idx = 0; cur[0] = $2} else {idx++; cur[idx] = $1} }
  END {
    for (k in name) {
      n = name[k]; sub(/^v\(/, "", n); sub(/\)$/, "", n)
      if (index(n, pre) == 1) printf ".nodeset v(%s)=%.9g\n", n, cur[k] + dv
    }
  }' "$1" | sort
