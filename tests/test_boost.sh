#!/usr/bin/env bash
# Bootstrapped drivers (cells/CELLS column boost): the boost survives extraction and each fault
# of tests/cases/boost/faults.txt is caught for its reason.
#  1. The line bench of every corner records every boosted node of the extracted cell, each past
#     its rail by BOOST_MIN_V and within FWD_BIAS_MAX_V (make sim); a copy of the cell table
#     that gives a node the wrong side must fail the bench.
#  2. Faults (the box of one of the cell's marks erased from the layout, the damaged cell
#     extracted):
#       resim  the damaged cell, re-simulated, leaves the committed typical Liberty's delay table
#              (char/resim.sh misses at some point: outside 5 % / 2 ps);
#       droop  over a held state of HOLD_NS (sim/hold_bench.sh, typical corner) the node named
#              droops more than in the intact cell, by at least DROOP_MORE_V;
#       lvs    LVS against the schematic fails;
#       bench  the line bench at the typical corner fails.
#  3. The EE design study's T1/T2 state check catches MN6 cut (a patch of tests/cases/boost).
#  4. The droop itself: the hold bench on a stand-in cell whose boosted nodes are sources of
#     known waveforms (tests/cases/boost/hold_stub.*: per side, the extreme early and late in
#     the hold, a deeper level outside it) gives each node's droop from its extreme; a copy of
#     the bench with the peaks turned round (peak_swapped.sed, a deliberate test bug) gives
#     other droops. The droop judge (droop_more) on hold files written for the test: the named
#     node, not first among four, 0.1 mV past intact + DROOP_MORE_V is caught, 0.1 mV short is
#     not, nor another node far over.
set -u
. "$(dirname "$0")/lib.sh"
. "$root/char/cell_logic.sh"
HOLD_NS=1000
DROOP_MORE_V=0.02
# droop_more INTACT_TXT DAMAGED_TXT NODE: prints the node's droop in both hold bench files;
# 0 when the damaged cell's is at least DROOP_MORE_V more
droop_more() {
  local a b
  a=$(awk -v k="hold_$3_droop_V" '$1==k {print $2}' "$1" 2>/dev/null)
  b=$(awk -v k="hold_$3_droop_V" '$1==k {print $2}' "$2" 2>/dev/null)
  echo "${a:-none} ${b:-none}"
  [ -n "$a" ] && [ -n "$b" ] && awk -v a="$a" -v b="$b" -v m="$DROOP_MORE_V" 'BEGIN {exit !(b >= a + m)}'
}
mk sim || miss "make sim failed"
build="$(mk print-BUILD)"; mag_dir="$(mk print-MAG_DIR)"
work="$build/tests/boost"; rm -rf "$work"; mkdir -p "$work"
typ_lib="$root/views/lib/$(bash "$root/config/corners.sh" lib typ)"
boosted=""
for c in $(mk print-DRIVERS); do cell_logic "$c" && [ "$boost" != - ] && boosted+=" $c"; done
[ -n "$boosted" ] || { echo "no bootstrapped driver in cells/CELLS"; finish; exit; }

# Each bootstrapped cell's checks, the cells side by side (tests/lib.sh par_each); every run
# has a folder of its own (the cell's and the fault's name in it).
boost_cell() {
  local cell="$1" net k f b v first node side other intact_hold d layer x1 y1 x2 y2 e dnet kept rc ab a fault expect hold_node
  cell_logic "$cell"
  net="$build/extract/$cell/$cell.rc.spice"
  # --- 1. boosted nodes recorded and checked at every corner ----------------------------------
  for k in $(mk print-CORNERS); do
    f="$build/sim/${cell}_$k.txt"
    for b in ${boost//,/ }; do
      v=$(awk -v k="boost_${b%[-+]}_V" '$1==k {print $2}' "$f" 2>/dev/null)
      [ -n "$v" ] && [ "$v" != nan ] && echo "ok: $cell $k: ${b%[-+]} reaches $v V" || miss "$cell $k: ${b%[-+]} not recorded in $f"
    done
  done
  first="${boost%%,*}"; node="${first%[-+]}"; side="${first: -1}"; other=$([ "$side" = - ] && echo + || echo -)
  sed "s/^\($cell .*\)\b$node$side/\1$node$other/" "$root/cells/CELLS" > "$work/${cell}_CELLS_side"
  CELL_TABLE="$work/${cell}_CELLS_side" bash "$root/sim/line_bench.sh" "$cell" typ "$net" "$work/${cell}_side.txt" > "$work/${cell}_side.log" 2>&1; rc=$?
  if [ $rc = 0 ]; then miss "$cell: $node checked on the wrong side passed the bench"
  elif [ $rc != 1 ] || ! grep -q '^verdict fail' "$work/${cell}_side.txt"; then miss "$cell: wrong side: the bench did not run (exit $rc, see $work/${cell}_side.log)"
  else echo "caught: $cell: $node on the wrong side ($(grep -m1 '^miss' "$work/${cell}_side.txt"))"; fi

  # --- 2. faults -------------------------------------------------------------------------------
  intact_hold=""
  while read -r _ fault expect hold_node; do
    d="$work/$cell-$fault"; mkdir -p "$d/mag"
    read -r layer x1 y1 x2 y2 < <(mark "$cell" "$fault") || { miss "$cell has no mark $fault"; continue; }
    (cd "$d/mag" && CELL="$cell" MAG_DIR="$mag_dir" LAYER="$layer" BOX="$x1 $y1 $x2 $y2" OUT_MAG_DIR="$d/mag" \
      magic -dnull -noconsole -rcfile "$MAGICRC" "$root/tests/cases/lvs/cut_box.tcl" > "$d/cut.log" 2>&1 < /dev/null)
    [ -f "$d/mag/$cell.mag" ] || { miss "$cell $fault: could not cut the layout (see $d/cut.log)"; continue; }
    for e in ${expect//,/ }; do
      case "$e" in
        lvs)
          if bash "$root/signoff/lvs/run_lvs.sh" "$cell" "$d/mag" "$root/cells/$cell/$cell.spice" "$d/lvs" > "$d/lvs.log" 2>&1; then
            miss "$cell $fault passed LVS"
          else echo "caught: $cell $fault by LVS ($(head -n 1 "$d/lvs/reasons"))"; fi ;;
        resim|droop|bench)
          if [ ! -s "$d/ext/$cell.rc.spice" ]; then
            bash "$root/signoff/extract/run_extract.sh" "$cell" "$d/mag" "$root/cells/$cell/$cell.spice" "$d/ext" > "$d/ext.log" 2>&1 \
              || { miss "$cell $fault: extraction failed (see $d/ext.log)"; continue; }
          fi
          dnet="$d/ext/$cell.rc.spice"
          case "$e" in
            resim)
              # the intact cell must re-simulate within the tables, or a miss proves nothing
              # (the simulation test_resim kept is reused when it is of this very netlist)
              kept="$build/resim/typ/$cell.sim.txt"
              RESIM_SIM="$( [ -s "$kept" ] && echo "$kept" )" bash "$root/char/resim.sh" "$cell" "$typ_lib" typ "$net" > "$d/resim_intact.txt" 2>&1
              rc=$?
              [ "$rc" = 2 ] && { bash "$root/char/resim.sh" "$cell" "$typ_lib" typ "$net" > "$d/resim_intact.txt" 2>&1; rc=$?; }
              [ "$rc" = 0 ] || { miss "$cell: the intact cell does not re-simulate within $typ_lib (see $d/resim_intact.txt)"; continue; }
              if bash "$root/char/resim.sh" "$cell" "$typ_lib" typ "$dnet" > "$d/resim.txt" 2>&1; then
                miss "$cell $fault: the damaged cell re-simulates within the Liberty tables"
              else echo "caught: $cell $fault by re-simulation ($(grep -c '^MISS' "$d/resim.txt") points off, e.g. $(grep -m1 '^MISS' "$d/resim.txt"))"; fi ;;
            bench)
              bash "$root/sim/line_bench.sh" "$cell" typ "$dnet" "$d/bench.txt" > "$d/bench.log" 2>&1; rc=$?
              if [ $rc = 0 ]; then miss "$cell $fault passed the line bench"
              elif [ $rc != 1 ]; then miss "$cell $fault: the line bench did not run (exit $rc, see $d/bench.log)"
              else echo "caught: $cell $fault by the line bench ($(grep -m1 '^miss' "$d/bench.txt" 2>/dev/null || tail -n 1 "$d/bench.log"))"; fi ;;
            droop)
              if [ -z "$intact_hold" ]; then
                intact_hold="$work/${cell}_intact_hold.txt"
                bash "$root/sim/hold_bench.sh" "$cell" typ "$net" "$HOLD_NS" "$intact_hold" > /dev/null 2>&1 \
                  || miss "$cell: hold bench of the intact cell failed"
              fi
              bash "$root/sim/hold_bench.sh" "$cell" typ "$dnet" "$HOLD_NS" "$d/hold.txt" > /dev/null 2>&1 \
                || miss "$cell $fault: hold bench failed"
              ab=$(droop_more "$intact_hold" "$d/hold.txt" "$hold_node"); rc=$?; read -r a b <<< "$ab"
              if [ $rc = 0 ]; then echo "caught: $cell $fault: $hold_node droops $b V over $HOLD_NS ns against $a V intact"
              else miss "$cell $fault: $hold_node droop $b V over $HOLD_NS ns, intact $a V (asks >= intact + $DROOP_MORE_V V)"; fi ;;
          esac ;;
        *) miss "tests/cases/boost/faults.txt: unknown expectation $e" ;;
      esac
    done
  done < <(awk -v c="$cell" '!/^#/ && $1==c' "$root/tests/cases/boost/faults.txt")
}
par_each boost_cell $boosted
# every cell the fault table names is a bootstrapped driver of cells/CELLS
for c in $(awk '!/^#/ && NF {print $1}' "$root/tests/cases/boost/faults.txt"); do
  case " $boosted " in *" $c "*) ;; *) miss "tests/cases/boost/faults.txt names $c, no bootstrapped driver of cells/CELLS" ;; esac
done
# 3. The EE design study's T1/T2 state check (studies/ee_design/states.sh, typical corner) on a
#    copy of fl_bufrc_ee_4's schematic with MN6 cut off vneg2 (tests/cases/boost/mn6_cut_states.sed,
#    a deliberate test bug): it must report a mismatch, and pass the schematic as drawn.
if case " $boosted " in *" fl_bufrc_ee_4 "*) true ;; *) false ;; esac; then
  sch="$root/cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice"
  sed -f "$root/tests/cases/boost/mn6_cut_states.sed" "$sch" > "$work/fl_bufrc_ee_4_mn6cut.spice"
  if cmp -s "$sch" "$work/fl_bufrc_ee_4_mn6cut.spice"; then miss "mn6_cut_states.sed changed nothing in $sch"
  else
    bash "$root/studies/ee_design/states.sh" typ "$work/states_mn6cut.md" "$work/fl_bufrc_ee_4_mn6cut.spice" fl_bufrc_ee_4 > /dev/null 2>&1; rc=$?
    last=$(tail -n 1 "$work/states_mn6cut.md" 2>/dev/null)
    if [ $rc = 1 ] && [[ "$last" == "states: MISMATCH"* ]]; then echo "caught: the state check on MN6 cut: $last"
    else miss "the state check on MN6 cut: exit $rc, '$last'"; fi
    bash "$root/studies/ee_design/states.sh" typ "$work/states_intact.md" "$sch" fl_bufrc_ee_4 > /dev/null 2>&1; rc=$?
    last=$(tail -n 1 "$work/states_intact.md" 2>/dev/null)
    [ $rc = 0 ] && [ "$last" = "states: all as the paper says" ] && echo "ok: the state check passes the schematic as drawn" \
      || miss "the state check on the schematic as drawn: exit $rc, '$last'"
  fi
else miss "fl_bufrc_ee_4 is not a bootstrapped driver of cells/CELLS: the state check's fault has no cell"; fi

# 4. The droop: the hold bench on the stand-in cell (HOLD_NS 20), and the judge.
# stub_droops BENCH: "node droop" per boosted node of the stand-in
stub_droops() {
  CELL_TABLE="$root/tests/cases/boost/hold_stub.cells" bash "$1" t_hold_stub typ "$root/tests/cases/boost/hold_stub.spice" 20 "$work/stub/hold.txt" > "$work/stub.log" 2>&1 \
    && awk '$1 ~ /^hold_.*_droop_V$/ {n = $1; sub(/^hold_/, "", n); sub(/_droop_V$/, "", n); printf "%s %.4f\n", n, $2}' "$work/stub/hold.txt" | tr '\n' ' '
}
want="va 0.1000 vb 0.0300 vc 0.1000 vd 0.0300 "
got=$(stub_droops "$root/sim/hold_bench.sh")
[ "$got" = "$want" ] && echo "ok: hold bench droops from the extreme, early or late in the hold: $got" \
  || miss "hold bench on the stand-in: '$got', not '$want' (see $work/stub.log)"
sed -e "s|^here=.*|here=\"$root/sim\"|" -f "$root/tests/cases/boost/peak_swapped.sed" "$root/sim/hold_bench.sh" > "$work/hold_bench_bug.sh"
if ! grep -q 'f=MAX; else' "$work/hold_bench_bug.sh"; then miss "peak_swapped.sed changed nothing"
else got=$(stub_droops "$work/hold_bench_bug.sh")
  [ "$got" != "$want" ] && echo "caught: the hold bench with its peaks turned round: '$got'" || miss "the hold bench with its peaks turned round gave the right droops"
fi
# hold files: NODE=DROOP ... (intact: every node 0.0100 V)
mkdir -p "$work/stub"
hold_file() { { echo "hold_ns $HOLD_NS"; for nd in "$@"; do echo "hold_${nd%=*}_droop_V ${nd#*=}"; done; } > "$work/stub/$1.txt"; }
hold_file intact va=0.0100 vb=0.0100 vp=0.0100 vc=0.0100
while read -r name expect nodes; do
  hold_file "$name" $nodes
  if v=$(droop_more "$work/stub/intact.txt" "$work/stub/$name.txt" vp); then got=caught; else got=passed; fi
  [ "$got" = "$expect" ] && echo "ok: droop judge $name: $got (vp $v)" || miss "droop judge $name should be $expect, was $got (vp $v)"
done <<'CASES'
vp_past      caught va=0.0100 vb=0.0100 vp=0.0301 vc=0.0100
vp_short     passed va=0.0100 vb=0.0100 vp=0.0299 vc=0.0100
vp_past_last caught va=0.0100 vb=0.0100 vc=0.0100 vp=0.0301
other_over   passed va=0.0100 vb=0.5000 vp=0.0100 vc=0.0100
vp_missing   passed va=0.0100 vb=0.0100 vc=0.0100
CASES
finish
