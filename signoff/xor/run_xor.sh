#!/usr/bin/env bash
# XOR of our cells against the kit's standard cells (xor_kit.py, KLayout Python).
#   run_xor.sh OUT_DIR OUR.gds [OUR.gds ...]      exits 1 when a cell equals a kit cell
set -u
here="$(cd "$(dirname "$0")" && pwd)"
. "$here/../../config/kit.sh"
[ -f "$KIT_STD_GDS" ] || { echo "nokit: no $KIT_STD_GDS" >&2; exit 3; }
exec "$PYTHON_EXE" "$here/xor_kit.py" "$KIT_STD_GDS" "$@"
