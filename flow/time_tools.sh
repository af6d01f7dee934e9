#!/usr/bin/env bash
# Measurement of where a run's time goes (flow/time_report.sh): writes into DIR one stand-in
# per tool (ngspice, magic, netgen, openroad, sta, klayout, yosys, iverilog, vvp, and
# python_exe for $PYTHON_EXE, the kit's run_drc.py / run_lvs.py) that runs the real tool and
# appends "TOOL START END EXIT PWD" to $FLB_TOOL_LOG. Nothing else changes: the stand-ins pass
# every argument, the input and the exit status through.
#   time_tools.sh DIR    then run with PATH=DIR:$PATH PYTHON_EXE=DIR/python_exe FLB_TOOL_LOG=FILE
set -eu
dir="$1"; mkdir -p "$dir"
. "$(dirname "$0")/../config/kit.sh"
stand_in() {  # NAME REAL LABEL
  cat > "$dir/$1" <<SH
#!/bin/bash
s=\$(date +%s.%N); "$2" "\$@"; rc=\$?
echo "$3 \$s \$(date +%s.%N) \$rc \$PWD" >> "\${FLB_TOOL_LOG:-/dev/null}"
exit \$rc
SH
  chmod +x "$dir/$1"
}
for t in ngspice magic netgen openroad sta klayout yosys iverilog vvp; do
  real=$(PATH="${PATH//$dir:/}" command -v "$t") || { echo "time_tools: no $t" >&2; continue; }
  stand_in "$t" "$real" "$t"
done
stand_in python_exe "$PYTHON_EXE" 'pyexe:$(basename "${1:-none}" .py)'
echo "time_tools: stand-ins in $dir"
