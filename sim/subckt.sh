# Sourced, not run. subckt_pins FILE CELL prints the pins of CELL's .subckt line in FILE, in
# order, on one line (continuation lines joined, parameters such as w=1u dropped). Benches,
# characterisation, extraction and LVS all read pin order through it, so they agree.
subckt_pins() {
  awk -v c="$2" 'tolower($1)==".subckt" && $2==c {on=1; for (i=3; i<=NF; i++) if ($i !~ /=/) printf "%s ", $i; next}
                 on && /^\+/ {sub(/^\+/, ""); for (i=1; i<=NF; i++) if ($i !~ /=/) printf "%s ", $i; next}
                 on {exit}' "$1" | xargs
}
# subckt_nodes FILE CELL prints, one per line, every node of CELL's devices that is not one of
# its pins (the inner nodes, and the pieces extresist splits a node into): continuation lines
# joined; an X line's nodes are its words before the model (the last word without "="), an M
# line's its 4 terminals, any other element's its first 2.
subckt_nodes() {
  awk -v c="$2" '
    function flush(   n, w, i, k, m) {
      if (line == "") return
      n = split(line, w, " "); line = ""
      if (toupper(substr(w[1], 1, 1)) == "X") { for (m = n; m > 1 && w[m] ~ /=/; m--); k = m - 1 }
      else if (toupper(substr(w[1], 1, 1)) == "M") k = 5
      else k = 3
      for (i = 2; i <= k && i <= n; i++) if (!(w[i] in pin)) node[w[i]] = 1
    }
    tolower($1) == ".subckt" && $2 == c {on = 1; for (i = 3; i <= NF; i++) if ($i !~ /=/) pin[$i] = 1; next}
    on && /^\+/ {if (line == "") {sub(/^\+/, ""); for (i = 1; i <= NF; i++) if ($i !~ /=/) pin[$i] = 1; next}
                 sub(/^\+/, ""); line = line " " $0; next}
    on {flush()}
    on && tolower($1) == ".ends" {on = 0; exit}
    on && NF > 0 && $1 !~ /^[*.]/ {line = $0}
    END {flush(); for (n in node) print n}' "$1" | LC_ALL=C sort
}
