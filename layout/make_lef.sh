#!/usr/bin/env bash
# Assemble the library LEF: our SITE, then each cell's macro as Magic wrote it from the layout.
# Usage: make_lef.sh <build_dir> <out.lef> cell...
set -eu
. "$(dirname "$0")/../config/kit.sh"
. "$FLBOOST_ROOT/config/template.env"   # the SITE below is the template's
build="$1"; out="$2"; shift 2
mkdir -p "$build/lef"
for c in "$@"; do
  rm -f "$build/lef/$c.lef"   # an earlier result must not pass for this run
  ( cd "$build" && FL_CELL="$c" FL_BUILD="$build" magic -dnull -noconsole -rcfile "$MAGICRC" \
      "$FLBOOST_ROOT/layout/write_lef.tcl" > "$build/lef/$c.out" 2>&1 </dev/null ) \
    || { echo "no LEF for $c: magic exited with an error (see $build/lef/$c.out)"; exit 1; }
  test -s "$build/lef/$c.lef" || { echo "no LEF for $c"; exit 1; }
done
{
  cat <<HDR
# flboost library LEF: written by layout/make_lef.sh from the Magic layout; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Double-height site: two kit $KIT_SITE rows ($SITE_W x $ROW_H), VSS - VDD - VSS.
SITE $SITE_NAME
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE $SITE_W BY $CELL_H ;
END $SITE_NAME

HDR
  for c in "$@"; do
    # keep MACRO .. END <cell>; drop Magic's per-file header and END LIBRARY
    awk -v c="$c" '$1=="MACRO" && $2==c {on=1} on {print} on && $1=="END" && $2==c {on=0; print ""}' "$build/lef/$c.lef"
  done
  echo "END LIBRARY"
} > "$out.tmp"
mv "$out.tmp" "$out"
