#!/usr/bin/env bash
# Stand-in for ngspice (put first on PATH as "ngspice" by tests/test_reports.sh) for the T1/T2
# state check studies/ee_design/states.sh: no simulation. It prints the measures of $FAKE_MEAS
# ("name value" lines, as states.sh keeps them in meas.txt) the way ngspice's log gives them,
# "name = value", and exits 0; without the file it exits 1, as a failed run.
. "$(dirname "$(readlink -f "$0")")/../../../config/kit.sh"
[ -s "${FAKE_MEAS:-}" ] || exit 1
awk 'NF == 2 {print $1, "=", $2}' "$FAKE_MEAS"
