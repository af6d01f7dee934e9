# The rules of config/check_inputs.sh (which states them and runs this). Every file is read
# whole first; the faults are then looked for file by file, each file's lines in order, so the
# line printed is the first fault: "check_inputs: FILE:LINE: what is wrong" (FILE: the path from
# the repository's root; "FILE: ..." alone where the fault has no line, a key or file missing).
# Variables: root, kit (the kit's folder), vdd_lo, vdd_hi, layout (the generators' Tcl files);
# arguments: cells/CELLS and the config files, by absolute path, in the order checked.

function bad(f, n, msg) {
  printf "check_inputs: %s%s: %s\n", rel[f], (n == "" ? "" : ":" n), msg
  exit 1
}
function isnum(v) { return v ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ }
# on the kit's manufacturing grid of 0.005 um (to 1e-6 of a grid step)
function ongrid(v,   r, d) { r = v / 0.005; d = r - (r < 0 ? int(r - 0.5) : int(r + 0.5)); return d * d < 1e-12 }
function isname(v) { return v ~ /^[A-Za-z_][A-Za-z0-9_]*$/ }
function quote(s) { return "'" (length(s) > 40 ? substr(s, 1, 40) "..." : s) "'" }
function has(f, k) { return (f SUBSEP k) in kline }
function at(f, k) { return kline[f, k] }

# A KEY=VALUE file (the form config/envfile.sh, envfile.py and make's awk all read alike).
function parse_env(f,   n, s, k, v) {
  if (!(f in nlines)) bad(f, "", "empty: no KEY=VALUE line")
  for (n = 1; n <= nlines[f]; n++) {
    s = line[f, n]
    if (s ~ /\r/) bad(f, n, "a carriage return (DOS line end): the readers would keep it in the value")
    if (s ~ /^[ \t]*(#|$)/) continue
    if (s !~ /^[A-Za-z_][A-Za-z0-9_]*=/) bad(f, n, "not KEY=VALUE (no blank before '='): " quote(s))
    k = s; sub(/=.*/, "", k); v = s; sub(/^[^=]*=/, "", v)
    if (v == "") bad(f, n, k " has no value")
    if (v ~ /^[ \t]|[ \t]$/) bad(f, n, k ": a blank before or after the value")
    if (v ~ /["'#\\]/) bad(f, n, k ": a quote, '#' or '\\' in the value (make, sh and Python read it differently)")
    if (has(f, k)) bad(f, n, k " given twice (first on line " at(f, k) "): readers differ on which counts")
    kline[f, k] = n; val[f, k] = v; keys[f, ++nkeys[f]] = k
  }
}

# Type check of one value; returns "" or what is wrong. Types: num pos (> 0) nonneg len (> 0,
# on the grid) lenz (>= 0, on the grid) count (whole, > 0) range (lo,hi numbers, lo <= hi)
# word words enum:A|B (one of) layer derate.
function wrong(t, v,   a, n, i, e) {
  if (t == "num") return isnum(v) ? "" : "not a number"
  if (t == "pos") return isnum(v) && v + 0 > 0 ? "" : "not a number > 0"
  if (t == "nonneg") return isnum(v) && v + 0 >= 0 ? "" : "not a number >= 0"
  if (t == "len") return !isnum(v) || v + 0 <= 0 ? "not a length > 0 (um)" : ongrid(v) ? "" : "not a multiple of the kit's 0.005 um grid"
  if (t == "lenz") return !isnum(v) || v + 0 < 0 ? "not a length >= 0 (um)" : ongrid(v) ? "" : "not a multiple of the kit's 0.005 um grid"
  if (t == "count") return v ~ /^[1-9][0-9]*$/ ? "" : "not a whole number > 0"
  if (t == "range") {
    if (split(v, a, ",") != 2 || !isnum(a[1]) || !isnum(a[2])) return "not lo,hi (two numbers)"
    return a[1] + 0 <= a[2] + 0 ? "" : "lo " a[1] " above hi " a[2]
  }
  if (t == "word") return v ~ /^[A-Za-z0-9_.]+$/ ? "" : "not one word"
  if (t == "words") return v ~ /^[A-Za-z0-9_.]+( [A-Za-z0-9_.]+)*$/ ? "" : "not words split by single blanks"
  if (t == "layer") return v ~ /^(Metal[1-5]|TopMetal[12])$/ ? "" : "not a routing layer of the kit (Metal1..Metal5, TopMetal1, TopMetal2)"
  if (t == "derate") {
    if (v == "none") return ""
    if (split(v, a, ",") != 2 || !isnum(a[1]) || !isnum(a[2]) || a[1] + 0 <= 0) return "neither none nor EARLY,LATE (two numbers > 0)"
    return a[1] + 0 <= a[2] + 0 ? "" : "early " a[1] " above late " a[2]
  }
  if (t ~ /^enum:/) {
    n = split(substr(t, 6), a, "|")
    for (i = 1; i <= n; i++) if (v == a[i]) return ""
    return "none of " substr(t, 6)
  }
  return ""
}
# Every line's key of file f against its type (types[f, key]); then every key it must have.
function check_types(f,   i, k, e) {
  for (i = 1; i <= nkeys[f]; i++) {
    k = keys[f, i]
    if (!((f SUBSEP k) in types)) continue
    e = wrong(types[f, k], val[f, k])
    if (e != "") bad(f, at(f, k), k "=" val[f, k] ": " e)
  }
  # then the first key missing, in the order the types were given
  for (i = 1; i <= norder[f]; i++) if (!has(f, order[f, i])) bad(f, "", "no " order[f, i] "= line (its readers need it)")
}
function type(f, k, t) { types[f, k] = t; order[f, ++norder[f]] = k }
# lo <= mid <= hi of three keys (a spec's min, typical, max)
function ordered(f, a, b) {
  if (val[f, a] + 0 > val[f, b] + 0) bad(f, at(f, b), b "=" val[f, b] " is below " a "=" val[f, a] " (line " at(f, a) ")")
}
# the .LIB sections of a kit model file
function sections(path, tag,   s, n, w) {
  while ((getline s < path) > 0) { n = split(s, w, /[ \t]+/); if (n >= 2 && toupper(w[1]) == ".LIB") sect[tag, w[2]] = 1 }
  close(path)
}
function in_kit(f, k, tag, path, what,   s) {
  if (!((tag SUBSEP "") in sect_read)) {
    if ((getline s < path) < 0) bad(f, at(f, k), k "=" val[f, k] " cannot be checked: no " path " (nokit: set PDK_ROOT to the IHP SG13G2 kit)")
    close(path); sections(path, tag); sect_read[tag, ""] = 1
  }
  if (!((tag SUBSEP val[f, k]) in sect)) bad(f, at(f, k), k "=" val[f, k] " is no section (.LIB) of the kit's " what)
}
function corner_list(f, k,   w, n, i, seen_c) {
  n = split(val[f, k], w, " ")
  for (i = 1; i <= n; i++) {
    if (w[i] !~ /^[a-z][a-z0-9]*$/) bad(f, at(f, k), k ": corner " quote(w[i]) " is not a lower-case name")
    if (w[i] in seen_c) bad(f, at(f, k), k ": corner " w[i] " twice")
    seen_c[w[i]] = 1; clist[f, i] = toupper(w[i])
  }
  ncl[f] = n
}

{ line[FILENAME, FNR] = $0; nlines[FILENAME] = FNR }

END {
  # the files come as arguments (an empty one has no line: nlines unset)
  CELLS = ARGV[1]; CORN = ARGV[2]; TMPL = ARGV[3]; LINE = ARGV[4]; TARG = ARGV[5]; ANCH = ARGV[6]
  for (i = 1; i <= 6; i++) rel[ARGV[i]] = substr(ARGV[i], length(root) + 2)
  check_cells()
  check_corners()
  check_template()
  check_line()
  check_targets()
  check_anchor()
  exit 0
}

# ---- cells/CELLS -------------------------------------------------------------------------------
function check_cells(   f, n, s, w, nf, name, kind, i, rows) {
  f = CELLS
  if (!(f in nlines)) bad(f, "", "empty: no cell")
  for (n = 1; n <= nlines[f]; n++) {
    s = line[f, n]
    if (s ~ /\r/) bad(f, n, "a carriage return (DOS line end): make would read it into the last column")
    if (s ~ /^#/ || s ~ /^[ \t]*$/) continue
    if (s ~ /^[ \t]/) bad(f, n, "a row starts with a blank (a comment starts with '#' in the first column)")
    if (s ~ /#/) bad(f, n, "a '#' inside a row: make reads it and what follows as columns")
    nf = split(s, w, /[ \t]+/); if (w[nf] == "") nf--
    name = w[1]; kind = w[2]
    if (!isname(name)) bad(f, n, "cell name " quote(name) " is not a name (letters, digits, _)")
    if (name in cell_line) bad(f, n, name " listed twice (first on line " cell_line[name] ")")
    cell_line[name] = n; rows++
    if (kind !~ /^(driver|logic|tie|tap|filler)$/) bad(f, n, name ": kind " quote(kind) " is none of driver logic tie tap filler")
    cell_kind[name] = kind
    if (nf > 6) bad(f, n, name ": " nf " columns, at most 6 (name kind input output logic boost)")
    if (kind == "tap" || kind == "filler") {
      if (nf < 5) bad(f, n, name ": a " kind " needs '-' in input, output and logic")
      for (i = 3; i <= 5; i++) if (w[i] != "-") bad(f, n, name ": a " kind " has no pins or logic: " quote(w[i]) " where '-' belongs")
      if (nf == 6 && w[6] != "-") bad(f, n, name ": a " kind " boosts no node: " quote(w[6]) " where '-' belongs")
    } else if (kind == "tie") {
      if (nf < 5) bad(f, n, name ": a tie needs input '-', an output and logic hi|lo")
      if (w[3] != "-") bad(f, n, name ": a tie has no input: " quote(w[3]) " where '-' belongs")
      pin_ok(f, n, name, "output", w[4])
      if (w[5] !~ /^(hi|lo)$/) bad(f, n, name ": tie logic " quote(w[5]) " is neither hi nor lo")
      if (nf == 6 && w[6] != "-") bad(f, n, name ": a tie boosts no node: " quote(w[6]) " where '-' belongs")
    } else {
      if (nf < 6) bad(f, n, name ": a " kind " needs input, output, logic buf|inv and boost ('-' for none)")
      pin_ok(f, n, name, "input", w[3]); pin_ok(f, n, name, "output", w[4])
      if (w[3] == w[4]) bad(f, n, name ": input and output are both " w[3])
      if (w[5] !~ /^(buf|inv)$/) bad(f, n, name ": logic " quote(w[5]) " is neither buf nor inv")
      if (w[6] != "-" && w[6] !~ /^[A-Za-z_][A-Za-z0-9_]*[-+](,[A-Za-z_][A-Za-z0-9_]*[-+])*$/)
        bad(f, n, name ": boost " quote(w[6]) " is neither '-' nor nodes each ending + or -, split by ','")
    }
    cell_files(f, n, name, w[3], w[4], (nf >= 6 ? w[6] : "-"))
  }
  if (!rows) bad(f, "", "no cell row")
}
function pin_ok(f, n, name, what, p) {
  if (!isname(p) || p == "-") bad(f, n, name ": " what " pin " quote(p) " is not a pin name")
  if (p == "VDD" || p == "VSS") bad(f, n, name ": " what " pin " p " is a supply")
}
# The cell's folder: its .tcl names it first thing, its .spice's .subckt line has the row's pins
# (and VDD, VSS, no other), and every boosted node is a net of that subckt and a name of the Tcl
# that draws it.
function cell_files(f, n, name, pin_in, pin_out, boost,   tcl, sp, s, w, k, got, i, ports, want, nets, m, b, node, on) {
  tcl = root "/cells/" name "/" name ".tcl"; sp = root "/cells/" name "/" name ".spice"
  got = 0
  while ((k = (getline s < tcl)) > 0) {
    if (s ~ /^[ \t]*(#|$)/) continue
    m = split(s, w, /[ \t]+/); if (w[1] == "") { for (i = 1; i < m; i++) w[i] = w[i + 1]; m-- }
    got = 1; break
  }
  close(tcl)
  if (k < 0) bad(f, n, name ": no cells/" name "/" name ".tcl")
  if (!got || w[1] !~ /^fl::/ || w[2] != name) bad(f, n, name ": cells/" name "/" name ".tcl does not start by drawing " name " (fl::begin " name " SITES or fl::GENERATOR " name " ...)")
  if (w[1] == "fl::begin" && w[3] !~ /^[1-9][0-9]*$/) bad(f, n, name ": cells/" name "/" name ".tcl: fl::begin's width " quote(w[3]) " is not a whole number of sites")
  got = 0; on = 0
  while ((k = (getline s < sp)) > 0) {
    m = split(s, w, /[ \t]+/); if (w[1] == "") { for (i = 1; i < m; i++) w[i] = w[i + 1]; m-- }
    if (m == 0 || w[1] ~ /^\*/) continue
    if (tolower(w[1]) == ".subckt") {
      if (got) bad(f, n, name ": cells/" name "/" name ".spice has more than one .subckt line")
      got = 1; on = 1
      if (w[2] != name) bad(f, n, name ": cells/" name "/" name ".spice's .subckt is " quote(w[2]))
      ports = ""; for (i = 3; i <= m; i++) ports = ports " " w[i]
      continue
    }
    if (tolower(w[1]) == ".ends") { on = 0; continue }
    if (on && w[1] !~ /^[.]/) for (i = 2; i <= m && w[i] !~ /=/; i++) nets[tolower(w[i])] = 1
  }
  close(sp)
  if (k < 0) bad(f, n, name ": no cells/" name "/" name ".spice")
  if (!got) bad(f, n, name ": cells/" name "/" name ".spice has no .subckt line")
  want = (pin_in != "-" ? " " pin_in : "") (pin_out != "-" ? " " pin_out : "") " VDD VSS"
  if (sortw(ports) != sortw(want)) bad(f, n, name ": pins" want " of the row, but .subckt " name ports " in cells/" name "/" name ".spice")
  if (boost == "-") return
  m = split(boost, b, ",")
  for (i = 1; i <= m; i++) {
    node = substr(b[i], 1, length(b[i]) - 1)
    if (index(tolower(ports) " ", " " tolower(node) " ")) bad(f, n, name ": boosted node " node " is a pin")
    if (!(tolower(node) in nets)) bad(f, n, name ": boosted node " node " is no net of cells/" name "/" name ".spice")
    if (!label_named(name, node)) bad(f, n, name ": boosted node " node " is named neither in cells/" name "/" name ".tcl nor in the generators (layout/*.tcl)")
  }
}
# the words of a blank-separated list, sorted (a set to compare)
function sortw(s,   a, n, i, j, t, o) {
  n = split(s, a, " ")
  for (i = 2; i <= n; i++) { t = a[i]; for (j = i - 1; j >= 1 && a[j] > t; j--) a[j + 1] = a[j]; a[j + 1] = t }
  o = ""; for (i = 1; i <= n; i++) o = o " " a[i]
  return o
}
# A node the layout labels is a word of the Tcl that draws the cell, outside comments: the
# generators (layout/*.tcl, fl::node_label and the name lists it is given) or the cell's .tcl.
function label_named(name, node,   files, nf, i) {
  if (!layout_read) { nf = split(layout, files, " "); for (i = 1; i <= nf; i++) tcl_words(files[i], ""); layout_read = 1 }
  if (!(name in cell_read)) { tcl_words(root "/cells/" name "/" name ".tcl", name); cell_read[name] = 1 }
  return (("" SUBSEP node) in tcl_word) || ((name SUBSEP node) in tcl_word)
}
function tcl_words(p, tag,   s, w, m, j) {
  while ((getline s < p) > 0) {
    if (s ~ /^[ \t]*#/) continue
    sub(/;[ \t]*#.*/, "", s); gsub(/[^A-Za-z0-9_]+/, " ", s)
    m = split(s, w, " "); for (j = 1; j <= m; j++) tcl_word[tag, w[j]] = 1
  }
  close(p)
}

# ---- config/corners.env ------------------------------------------------------------------------
function check_corners(   f, i, K, k) {
  f = CORN; parse_env(f)
  type(f, "CORNERS", "words"); type(f, "TEMP_MIN", "num"); type(f, "TEMP_MAX", "num")
  if (has(f, "CORNERS") && wrong("words", val[f, "CORNERS"]) == "") corner_list(f, "CORNERS")
  for (i = 1; i <= ncl[f]; i++) {
    K = clist[f, i]
    type(f, K "_MODEL", "word"); type(f, K "_TEMP", "num"); type(f, K "_VDD", "num"); type(f, K "_CAP", "word")
    type(f, K "_RC", "enum:typ|max|min"); type(f, K "_CMIM", "enum:typ|min|max")
    type(f, K "_MAX_TRANSITION_NS", "pos"); type(f, K "_MAX_CAPACITANCE_PF", "pos")
  }
  type(f, "RC_LAYER", "layer")
  split("MIN TYP MAX", MTM, " ")
  for (i = 1; i <= 3; i++) { type(f, "RC_RS_MOHM_" MTM[i], "pos"); type(f, "RC_DW_NM_" MTM[i], "num"); type(f, "CMIM_FF_UM2_" MTM[i], "pos") }
  type(f, "RC_TC1_PPM", "num"); type(f, "RC_T0_C", "num"); type(f, "BLOCK_RCX_RS_MOHM", "pos")
  type(f, "SDC_STAGE_NS", "pos"); type(f, "SDC_INPUT_DELAY_NS", "num"); type(f, "SDC_OUTPUT_DELAY_NS", "num")
  type(f, "SDC_INPUT_TRANSITION_NS", "pos"); type(f, "SDC_LOAD_PF", "nonneg"); type(f, "SDC_DERATE", "derate")
  check_types(f)
  ordered(f, "TEMP_MIN", "TEMP_MAX")
  for (i = 1; i <= 2; i++) { ordered(f, "RC_RS_MOHM_" MTM[i], "RC_RS_MOHM_" MTM[i + 1]); ordered(f, "RC_DW_NM_" MTM[i], "RC_DW_NM_" MTM[i + 1]); ordered(f, "CMIM_FF_UM2_" MTM[i], "CMIM_FF_UM2_" MTM[i + 1]) }
  # each corner, in the file's line order of its keys
  for (i = 1; i <= nkeys[f]; i++) {
    k = keys[f, i]
    if (!((f SUBSEP k) in types)) continue
    if (k ~ /_TEMP$/ && k != "RC_T0_C" && (val[f, k] + 0 < val[f, "TEMP_MIN"] + 0 || val[f, k] + 0 > val[f, "TEMP_MAX"] + 0))
      bad(f, at(f, k), k "=" val[f, k] " is outside TEMP_MIN..TEMP_MAX (" val[f, "TEMP_MIN"] ".." val[f, "TEMP_MAX"] " C)")
    if (k ~ /_VDD$/ && (val[f, k] + 0 < vdd_lo - 1e-9 || val[f, k] + 0 > vdd_hi + 1e-9))
      bad(f, at(f, k), k "=" val[f, k] " is outside the supply range " vdd_lo ".." vdd_hi " V (config/check_inputs.sh)")
    if (k ~ /_MODEL$/) in_kit(f, k, "mos", kit "/libs.tech/ngspice/models/cornerMOSlv.lib", "cornerMOSlv.lib")
    if (k ~ /_CAP$/) in_kit(f, k, "cap", kit "/libs.tech/ngspice/models/cornerCAP.lib", "cornerCAP.lib")
  }
}

# ---- config/template.env -----------------------------------------------------------------------
function check_template(   f, i, k, s, w, m, on, sw, sh, lef) {
  f = TMPL; parse_env(f)
  type(f, "SITE_NAME", "word"); type(f, "SITE_W", "len"); type(f, "ROW_H", "len"); type(f, "CELL_H", "len")
  type(f, "KIT_SITE", "word"); type(f, "RAIL_W", "len"); type(f, "NWELL_Y0", "len"); type(f, "NWELL_EXT", "lenz")
  type(f, "PACTIV_EDGE", "lenz"); type(f, "ACTIV_EDGE", "lenz"); type(f, "M1_EDGE", "lenz")
  type(f, "KIT_PSD_Y0", "lenz"); type(f, "KIT_PSD_Y1", "len"); type(f, "KIT_PSD_EXT", "lenz"); type(f, "PSD_ZONE_EDGE", "lenz")
  type(f, "PIN_ACCESS_MIN", "count")
  # "Lengths in um": any other number of the file is a length too
  for (i = 1; i <= nkeys[f]; i++) { k = keys[f, i]; if (!((f SUBSEP k) in types) && isnum(val[f, k])) types[f, k] = "lenz" }
  check_types(f)
  if ((val[f, "CELL_H"] - 2 * val[f, "ROW_H"]) ^ 2 > 1e-12) bad(f, at(f, "CELL_H"), "CELL_H=" val[f, "CELL_H"] " is not 2 x ROW_H (" val[f, "ROW_H"] "): the cell is two kit rows")
  ordered(f, "KIT_PSD_Y0", "KIT_PSD_Y1"); ordered(f, "KIT_PSD_Y1", "ROW_H"); ordered(f, "NWELL_Y0", "ROW_H")
  # our site is the kit's site (SITE_W wide, ROW_H a row): its LEF's SITE ... SIZE W BY H
  lef = kit "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
  if ((getline s < lef) < 0) bad(f, at(f, "KIT_SITE"), "KIT_SITE=" val[f, "KIT_SITE"] " cannot be checked: no " lef " (nokit: set PDK_ROOT to the IHP SG13G2 kit)")
  on = 0; sw = ""
  do {
    m = split(s, w, /[ \t]+/); if (w[1] == "") { for (i = 1; i < m; i++) w[i] = w[i + 1]; m-- }
    if (w[1] == "SITE" && w[2] == val[f, "KIT_SITE"]) on = 1
    else if (on && w[1] == "SIZE") { sw = w[2]; sh = w[4]; break }
    else if (s ~ /^MACRO/) break
  } while ((getline s < lef) > 0)
  close(lef)
  if (sw == "") bad(f, at(f, "KIT_SITE"), "KIT_SITE=" val[f, "KIT_SITE"] " is no SITE of the kit's sg13g2_stdcell.lef")
  if ((val[f, "SITE_W"] - sw) ^ 2 > 1e-12) bad(f, at(f, "SITE_W"), "SITE_W=" val[f, "SITE_W"] " is not the width of the kit's " val[f, "KIT_SITE"] " (" sw ")")
  if ((val[f, "ROW_H"] - sh) ^ 2 > 1e-12) bad(f, at(f, "ROW_H"), "ROW_H=" val[f, "ROW_H"] " is not the height of the kit's " val[f, "KIT_SITE"] " (" sh ")")
}

# ---- config/line.env ---------------------------------------------------------------------------
function check_line(   f) {
  f = LINE; parse_env(f)
  type(f, "LINE_LAYER", "layer"); type(f, "LINE_W", "len"); type(f, "LINE_L_UM", "len")
  type(f, "LINE_SEGS", "count"); type(f, "LOGIC_LINE_L_UM", "len")
  check_types(f)
  if (val[f, "LINE_LAYER"] != val[CORN, "RC_LAYER"]) bad(f, at(f, "LINE_LAYER"), "LINE_LAYER=" val[f, "LINE_LAYER"] " is not RC_LAYER of config/corners.env (" val[CORN, "RC_LAYER"] "), the layer its RC corners are for")
}

# ---- config/targets.env ------------------------------------------------------------------------
function check_targets(   f, k, i, c, p) {
  f = TARG; parse_env(f)
  type(f, "TARGET_CELL", "word"); type(f, "TARGET_REF", "word"); type(f, "TARGET_LINE_UM", "pos")
  type(f, "TARGET_DELAY_RATIO", "pos"); type(f, "TARGET_ENERGY_RATIO", "pos")
  type(f, "PLAIN_PREFIX", "word"); type(f, "PLAIN_AREA_RATIO", "pos"); type(f, "PLAIN_DELAY_RATIO", "pos")
  check_types(f)
  for (i = 1; i <= nkeys[f]; i++) {
    k = keys[f, i]
    if ((k == "TARGET_CELL" || k == "TARGET_REF") && cell_kind[val[f, k]] != "driver")
      bad(f, at(f, k), k "=" val[f, k] " is no driver of cells/CELLS")
    if (k == "PLAIN_PREFIX") {
      p = 0; for (c in cell_kind) if (cell_kind[c] == "driver" && index(c, val[f, k]) == 1) p = 1
      if (!p) bad(f, at(f, k), k "=" val[f, k] " begins no driver's name in cells/CELLS")
    }
  }
}

# ---- config/kit_anchor.env ---------------------------------------------------------------------
function check_anchor(   f, i, K, k, lib, s) {
  f = ANCH; parse_env(f)
  type(f, "CORNERS", "words")
  if (has(f, "CORNERS") && wrong("words", val[f, "CORNERS"]) == "") corner_list(f, "CORNERS")
  for (i = 1; i <= ncl[f]; i++) {
    K = clist[f, i]
    type(f, K "_MODEL", "word"); type(f, K "_TEMP", "num"); type(f, K "_VDD", "pos"); type(f, K "_CAP", "word")
    type(f, "SETTLE_" K, "pos"); type(f, "HOLD_MIN_" K, "pos"); type(f, "LEAKHOLD_" K, "pos")
  }
  type(f, "KIT_ANCHOR_LIB", "word"); type(f, "KIT_ANCHOR_CELLS", "words"); type(f, "KIT_REF_CELLS", "words")
  # the anchor's limits: every ANCHOR_..._PCT a range lo,hi
  for (i = 1; i <= nkeys[f]; i++) { k = keys[f, i]; if (k ~ /^ANCHOR_.*_PCT$/) types[f, k] = "range" }
  check_types(f)
  for (i = 1; i <= nkeys[f]; i++) {
    k = keys[f, i]
    if (!((f SUBSEP k) in types)) continue
    if (k ~ /_MODEL$/) in_kit(f, k, "mos", kit "/libs.tech/ngspice/models/cornerMOSlv.lib", "cornerMOSlv.lib")
    if (k ~ /_CAP$/) in_kit(f, k, "cap", kit "/libs.tech/ngspice/models/cornerCAP.lib", "cornerCAP.lib")
    if (k == "KIT_ANCHOR_LIB") {
      lib = kit "/libs.ref/sg13g2_stdcell/lib/" val[f, k]
      if ((getline s < lib) < 0) bad(f, at(f, k), k "=" val[f, k] " is no Liberty file of the kit (" lib ")")
      close(lib)
    }
  }
}
