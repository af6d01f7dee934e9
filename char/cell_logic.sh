# Sourced, not run. cell_logic CELL reads the row of CELL in cells/CELLS (or $CELL_TABLE, for
# damaged copies in tests) and sets kind (driver|logic), in_pin, out_pin, logic (buf|inv), and
# from it the Liberty function and timing sense (lib_function, sense), and boost (the boosted
# nodes, "-" if none). Returns 1 with a message if CELL has no timing arc (kind driver or logic).
# tie_logic CELL does the same for a tie cell: kind, out_pin, logic (hi|lo), lib_function (1|0).
cell_logic() {
  local table="${CELL_TABLE:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)/cells/CELLS}"
  kind=""; in_pin=""; out_pin=""; logic=""; lib_function=""; sense=""; boost=""
  read -r kind in_pin out_pin logic boost < <(awk -v c="$1" '!/^#/ && $1==c {print $2, $3, $4, $5, $6; exit}' "$table") || true
  boost="${boost:--}"
  case "${kind:-}" in driver|logic) ;; *) echo "cell_logic: $1 is no driver or logic cell in $table" >&2; return 1 ;; esac
  case "$logic" in
    buf) lib_function="$in_pin"; sense=positive_unate ;;
    inv) lib_function="!$in_pin"; sense=negative_unate ;;
    *) echo "cell_logic: $1: logic '$logic' is neither buf nor inv in $table" >&2; return 1 ;;
  esac
}
tie_logic() {
  local table="${CELL_TABLE:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)/cells/CELLS}"
  kind=""; in_pin=""; out_pin=""; logic=""; lib_function=""; sense=""; boost=""
  read -r kind in_pin out_pin logic boost < <(awk -v c="$1" '!/^#/ && $1==c {print $2, $3, $4, $5, $6; exit}' "$table") || true
  [ "${kind:-}" = tie ] || { echo "tie_logic: $1 is no tie cell in $table" >&2; return 1; }
  case "$logic" in
    hi) lib_function=1 ;;
    lo) lib_function=0 ;;
    *) echo "tie_logic: $1: logic '$logic' is neither hi nor lo in $table" >&2; return 1 ;;
  esac
}
