#!/usr/bin/env bash
# Stand-in for sim/hold_bench.sh in tests/test_reports.sh's copy of the tree: no simulation. It
# copies the result the case gives for the cell at BENCH_TEMP, $STUB_CASE/<cell>_<temp>.txt, to
# OUT_TXT and exits 0; with no such file it writes nothing and exits 2 (a bench that did not run).
#   hold_bench.sh CELL CORNER NETLIST HOLD_NS OUT_TXT
. "$(dirname "$(readlink -f "$0")")/../../../config/kit.sh"
src="$STUB_CASE/${1}_${BENCH_TEMP}.txt"
[ -s "$src" ] || exit 2
cp "$src" "$5"
