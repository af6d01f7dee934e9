#!/usr/bin/env bash
# The main job survives new, changed and removed cells, and a failing run publishes nothing.
# Every case runs `make all` (or the step named) in a scratch copy of the repository, which
# starts from this tree's build/ so that only what a case touches is rebuilt (that is what the
# flow's dependencies must get right). After every failing case views/ and reports/ of the
# copy are byte-identical to before.
#   1. PDK_ROOT set but empty: nokit.
#   2. A DRC run killed half-way (a klayout that dies on the kit's second deck): make fails,
#      no count file is left, and the kit's parallel mode (a part dies, the rest is merged)
#      fails too.
#   3. A new driver with a Metal1 spacing cut: make all fails, naming the cell, the check, the log.
#   4. A pip install that fails (no index reachable): no venv is left; the next run installs.
#   5. A clean new driver (a copy of the last driver under another name) added to CELLS, the
#      last driver one site wider, a truncated committed Liberty and a LEF with a syntax
#      error: one `make all` passes, the new driver is in every view and in the block, and
#      the committed views equal the regenerated ones.
#   6. The new driver removed from CELLS: it leaves every view, the DRC arrays and build/.
set -u
. "$(dirname "$0")/lib.sh"
work="$root/build/tests/flow"; S="$work/repo"
rm -rf "$work"; mkdir -p "$S"
# The copy: sources with their times, this tree's build/ (not its tests) and a hard-linked venv.
tar -C "$root" --exclude=./.git --exclude=./build/tests --exclude=./.venv -cf - . | tar -C "$S" -xf -
[ -x "$root/.venv/bin/python" ] && cp -al "$root/.venv" "$S/.venv"
# make in the copy, free of anything this run's own make passes down (MAKEFLAGS carries its
# command-line variables): the copy must stand on its own files.
cmake() { env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$S" --no-print-directory "$@"; }
smk() { cmake -j"$(nproc)" "$@"; }
snapshot() { (cd "$S" && find views reports -type f | sort | xargs sha256sum); }
before="$(snapshot)"
unchanged() { [ "$(snapshot)" = "$before" ] && echo "ok: views/ and reports/ unchanged after: $1" \
                || miss "$1: views/ or reports/ changed"; }
# The last driver of the table: a cell's DRC array holds its abutments with the cells before it
# (signoff/drc/drc.mk), so changing the last one and adding one after it re-run two arrays.
driver="$(awk '!/^#/ && $2=="driver" {d = $1} END {print d}' "$S/cells/CELLS")"
# add_driver NAME [extra Tcl]: a copy of the last driver under NAME, appended to CELLS.
add_driver() {
  mkdir -p "$S/cells/$1"
  sed "s/$driver/$1/g" "$S/cells/$driver/$driver.tcl" > "$S/cells/$1/$1.tcl"
  [ -n "${2:-}" ] && echo "$2" >> "$S/cells/$1/$1.tcl"
  sed "s/$driver/$1/g" "$S/cells/$driver/$driver.spice" > "$S/cells/$1/$1.spice"
  awk -v d="$driver" -v n="$1" '!/^#/ && $1==d {sub(d, n); print}' "$S/cells/CELLS" >> "$S/cells/CELLS"
}
drop_driver() { sed -i "/^$1 /d" "$S/cells/CELLS"; rm -rf "$S/cells/$1"; }

# --- 1. empty PDK_ROOT -------------------------------------------------------------------------
if out="$(PDK_ROOT= cmake all 2>&1)"; then miss "empty PDK_ROOT: make all passed"
elif ! grep -q nokit <<< "$out"; then miss "empty PDK_ROOT: failed without saying nokit: $out"
else echo "ok: empty PDK_ROOT says nokit"; fi
unchanged "empty PDK_ROOT"

# --- 2. a DRC run killed half-way --------------------------------------------------------------
# This klayout runs the kit's first deck and is killed on the second, as a run killed half-way.
mkdir -p "$work/killbin"
cat > "$work/killbin/klayout" <<EOF
#!/usr/bin/env bash
case "\$*" in *sg13g2_maximal.drc*) kill -9 \$\$ ;; esac
exec $(command -v klayout) "\$@"
EOF
chmod +x "$work/killbin/klayout"
# the DRC of the table's first cell to run again (its array kept): the only DRC of the run, the
# run of its group (signoff/drc/drc.mk, DRC_GROUPS: the arrays of a group in one layout).
# Two tries (run_drc.sh repeats an incomplete run): the repeat is exercised, once.
first="$(awk '!/^#/ && NF {print $1; exit}' "$S/cells/CELLS")"
group="$(cmake -s print-DRC_GROUP_OF_$first)"
[ -n "$group" ] || miss "no DRC group of $first"
# (its results kept aside and put back after these cases: the cases after them need not run it
# again)
mkdir -p "$work/kept_drc"
mv "$S/build/drc/single_$first" "$S/build/drc/group_$group" "$work/kept_drc/"
# serial, as a person runs it: the run stops at the first DRC
if DRC_TRIES=2 PATH="$work/killbin:$PATH" cmake all > "$work/killed.log" 2>&1; then miss "killed DRC: make all passed"
else echo "ok: killed DRC run fails make all ($(grep -m1 '^FAILED' "$work/killed.log"))"; fi
grep -q "^FAILED: DRC of $first " "$work/killed.log" || miss "killed DRC: the failure named is not the DRC of $first"
counts=$(find "$S/build/drc/single_$first" "$S/build/drc/group_$group" -name count 2>/dev/null)
[ -z "$counts" ] && echo "ok: a killed DRC run leaves no count" || miss "killed DRC left counts: $counts"
if DRC_TRIES=2 PATH="$work/killbin:$PATH" cmake -s drc > "$work/killed2.log" 2>&1; then miss "killed DRC: the next make drc passed"
else echo "ok: the next make drc runs DRC again and fails again"; fi
unchanged "killed DRC"
# the kit's parallel mode merges the parts that finished: that must not pass either
# the smallest array: its parts die at the second deck whatever its size
gds1="$(ls -S "$S"/build/drc/single_*.gds | tail -n 1)"; top1="$(basename "$gds1" .gds)"
if DRC_TRIES=2 PATH="$work/killbin:$PATH" bash "$root/signoff/drc/run_drc.sh" "$gds1" "$top1" "$work/drc_mp2" 2 > "$work/drc_mp2.log" 2>&1; then
  miss "a DRC run in two parts, one killed, passed"
else echo "ok: a DRC run in two parts, one killed, fails ($(tail -n 1 "$work/drc_mp2.log"))"; fi
rm -rf "$S/build/drc/single_$first" "$S/build/drc/group_$group"
mv "$work/kept_drc/single_$first" "$work/kept_drc/group_$group" "$S/build/drc/"

# --- 3. a new driver that fails DRC ------------------------------------------------------------
# the driver's mark m1_gap: a Metal1 box that leaves 0.175 um to another net (M1.b 0.18)
read -r _ x1 y1 x2 y2 < <(mark "$driver" m1_gap) || miss "$driver has no mark m1_gap"
add_driver fl_bufrc_bad_4 "fl::m1 $x1 $y1 $x2 $y2"
# serial, as a person runs it: the cheap checks come first and the run stops at the miss
if cmake all > "$work/bad.log" 2>&1; then miss "a driver with a Metal1 spacing cut passed make all"
else
  msg="$(grep -m1 '^FAILED: .*fl_bufrc_bad_4' "$work/bad.log")"
  log="$(sed -n 's/.*; read \(.*\)$/\1/p' <<< "$msg")"
  if [ -n "$msg" ] && [ -s "$log" ]; then echo "ok: make all names the cell, check and log: $msg"
  else miss "failing DRC not named with its log (got: $(grep -m1 '^FAILED' "$work/bad.log"))"; fi
fi
unchanged "a driver failing DRC"

# --- 4. a pip install that fails ---------------------------------------------------------------
rm -rf "$S/.venv"
if PIP_INDEX_URL=http://127.0.0.1:9/simple PIP_RETRIES=0 PIP_TIMEOUT=2 PIP_NO_CACHE_DIR=1 \
     cmake venv > "$work/pip_fail.log" 2>&1; then miss "venv with no index passed"
else echo "ok: a failed pip install fails make venv"; fi
[ ! -e "$S/.venv" ] && echo "ok: no venv left behind" || miss "a failed install left $S/.venv"
unchanged "a failed pip install"
if cmake venv > "$work/pip_retry.log" 2>&1 && "$S/.venv/bin/python" -c 'import liberty.parser'; then
  echo "ok: the next make venv installs"
else miss "make venv after a failed install (see $work/pip_retry.log)"; fi

# --- 5. new driver, wider driver, broken committed views: one make all -------------------------
drop_driver fl_bufrc_bad_4
add_driver fl_bufrc_copy_4
# one empty site more at its right edge (fl::extend_right of tests/cases/flow/extend_right.tcl,
# after its generator drew it)
site_w=$(awk -F= '$1=="SITE_W" {print $2}' "$root/config/template.env")
sites=$(awk -v c="$driver" -v s="$site_w" '$1=="MACRO" {m=$2} m==c && $1=="SIZE" {printf "%d", $2/s + 0.5; exit}' "$S/build/views/lef/flboost.lef")
printf 'source %s\nfl::extend_right 1\n' "$root/tests/cases/flow/extend_right.tcl" >> "$S/cells/$driver/$driver.tcl"
lib1="$(ls "$S"/views/lib/*.lib | head -n 1)"
head -c 2000 "$lib1" > "$lib1.cut" && mv "$lib1.cut" "$lib1"
sed -i '0,/^END /s/^END \(.*\)$/END \1 ;;; syntax error/' "$S/views/lef/flboost.lef"
if smk all > "$work/new.log" 2>&1; then echo "ok: make all with a new driver, a wider one and broken views"
else miss "make all with a new driver / wider driver / broken views failed:"; grep '^FAILED' -A12 "$work/new.log" | head -20; fi
tail -n 1 "$work/new.log"
w=$(awk -v c="$driver" '$1=="MACRO" {m=$2} m==c && $1=="SIZE" {print $2}' "$S/views/lef/flboost.lef")
awk -v w="$w" -v s="$site_w" -v n="$((sites + 1))" 'BEGIN {exit !((w - n*s)^2 < 1e-8)}' \
  && echo "ok: $driver is $((sites + 1)) sites in the LEF" || miss "$driver LEF width $w, want $((sites + 1)) sites"
for f in views/lef/flboost.lef views/spice/flboost.spice views/verilog/flboost.v "$(cd "$S" && ls views/lib/*.lib)"; do
  for v in $f; do
    grep -q "fl_bufrc_copy_4" "$S/$v" && echo "ok: new driver in $v" || miss "new driver not in $v"
    cmp -s "$S/$v" "$S/build/$v" && echo "ok: $v published from build/$v" || miss "$v differs from build/$v"
  done
done
grep -q "^| fl_bufrc_copy_4 | 0 | 0 | match | pass" "$S/reports/signoff.md" && echo "ok: report row for the new driver" \
  || miss "no passing report row for the new driver"
grep -qE "^ *- [^ ]+ fl_bufrc_copy_4 " "$S/build/block/fl_block.def" && echo "ok: new driver placed in the block" \
  || miss "new driver not placed in the block"

# --- 6. the new driver removed -----------------------------------------------------------------
drop_driver fl_bufrc_copy_4
smk views drc-arrays > "$work/removed.log" 2>&1 || miss "make views after removing a cell failed"
left=$(grep -l fl_bufrc_copy_4 -r "$S/build/views" "$S"/build/drc/*.gds 2>/dev/null)
[ -z "$left" ] && echo "ok: removed driver gone from every view and DRC array" || miss "removed driver still in: $left"
left=$(find "$S/build" -path "$S/build/tests" -prune -o -name "*fl_bufrc_copy_4*" -print)
[ -z "$left" ] && echo "ok: removed driver's build results pruned" || miss "removed driver still in build/: $left"

finish
