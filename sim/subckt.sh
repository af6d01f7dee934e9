# Sourced, not run. subckt_pins FILE CELL prints the pins of CELL's .subckt line in FILE, in
# order, on one line (continuation lines joined, parameters such as w=1u dropped). Benches,
# characterisation, extraction and LVS all read pin order through it, so they agree.
subckt_pins() {
  awk -v c="$2" 'tolower($1)==".subckt" && $2==c {on=1; for (i=3; i<=NF; i++) if ($i !~ /=/) printf "%s ", $i; next}
                 on && /^\+/ {sub(/^\+/, ""); for (i=1; i<=NF; i++) if ($i !~ /=/) printf "%s ", $i; next}
                 on {exit}' "$1" | xargs
}
