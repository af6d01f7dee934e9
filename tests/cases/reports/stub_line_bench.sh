#!/usr/bin/env bash
# Stand-in for sim/line_bench.sh in tests/test_reports.sh's copy of the tree: no simulation. It
# copies the result the case gives for the netlist at the corner, $STUB_CASE/<netlist name>_<corner>.txt
# (drawn_slow.txt for .../drawn.spice at slow), to OUT_TXT and exits as the bench does: 0 on
# "verdict pass", 1 on "verdict fail", 2 otherwise (with no such file it writes nothing).
#   line_bench.sh CELL CORNER NETLIST OUT_TXT
. "$(dirname "$(readlink -f "$0")")/../../../config/kit.sh"
src="$STUB_CASE/$(basename "$3" .spice)_$2.txt"
[ -s "$src" ] || exit 2
cp "$src" "$4"
case "$(tail -n 1 "$4")" in "verdict pass") exit 0 ;; "verdict fail") exit 1 ;; *) exit 2 ;; esac
