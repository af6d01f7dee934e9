#!/usr/bin/env bash
# The mission's state and the project's words:
#  1. README's mission table and GAPS.md agree (tests/mission_check.sh): every "not built" item
#     has its GAPS.md row and every row names such an item; figure rows name a key of config/
#     with its value and a run that exists. Copies of both files, each damaged one way, must
#     fail: a GAPS.md row removed, a row naming no item, a row for a built item, an item marked
#     neither built nor not built, a row with a cell missing in either table, either file
#     missing or empty, the mission table's heading gone, a figure's key unknown or its value
#     changed, a figure's run naming no target, a built item checked by a test that does not
#     exist, an item twice, the listed misses' section gone, a listed miss one cell short or
#     naming a test that does not exist.
#  2. No file of the project holds a phrase of tests/cases/words/forbidden.txt (a document cited
#     by file name or path, the rules or a target credited elsewhere, a person doing the work);
#     for each phrase, a copy of README with it added must fail.
set -u
. "$(dirname "$0")/lib.sh"       # like every test, stops with "nokit" when there is no kit
work="$root/build/tests/mission"; rm -rf "$work"; mkdir -p "$work"
check() { bash "$root/tests/mission_check.sh" "$1" "$2" "$root"; }

# 1. the committed files
if check "$root/README.md" "$root/GAPS.md" > "$work/real.txt"; then
  echo "ok: README's mission table and GAPS.md agree ($(grep -c '| not built |' "$root/README.md") items not built, each with its row)"
else miss "README and GAPS.md disagree:"; sed 's/^/  /' "$work/real.txt"; fi

# damaged copies: NAME FILE(readme|gaps) then a sed script applied to that file's copy
first_nb="$(awk -F'|' '/\| not built \|/ {gsub(/^ +| +$/, "", $2); print $2; exit}' "$root/README.md")"
first_b="$(awk -F'|' '$4 ~ /^ built $/ {gsub(/^ +| +$/, "", $2); print $2; exit}' "$root/README.md")"
[ -n "$first_nb" ] && [ -n "$first_b" ] || miss "README has no built and no not-built item to damage"
esc() { sed 's/[]\/$*.^[]/\\&/g' <<< "$1"; }
nb="$(esc "$first_nb")"; b="$(esc "$first_b")"
# The damages (a quoted here-document: nothing in it is run): name, file, sed script, and the
# words the check must fail with; @NB@ and @B@ stand for the first not-built and the first built
# item of README.
while IFS=$'\t' read -r name which script why; do
  [ -n "$name" ] || continue
  script="${script//@NB@/$nb}"; script="${script//@B@/$b}"
  cp "$root/README.md" "$work/$name.README.md"; cp "$root/GAPS.md" "$work/$name.GAPS.md"
  case "$which" in
    readme) sed -i -e "$script" "$work/$name.README.md" ;;
    gaps)   sed -i -e "$script" "$work/$name.GAPS.md" ;;
    rm-readme) rm "$work/$name.README.md" ;;
    rm-gaps)   rm "$work/$name.GAPS.md" ;;
  esac
  if [ "${which#rm-}" = "$which" ] && cmp -s "$work/$name.README.md" "$root/README.md" && cmp -s "$work/$name.GAPS.md" "$root/GAPS.md"; then
    miss "$name: the damage changed nothing"; continue
  fi
  if check "$work/$name.README.md" "$work/$name.GAPS.md" > "$work/$name.txt"; then miss "$name: a damaged copy passed"
  elif ! grep -qF -- "$why" "$work/$name.txt"; then miss "$name: failed, but not for its reason ('$why'): $(head -n 1 "$work/$name.txt")"
  else echo "caught: $name ($(grep -F -m1 -- "$why" "$work/$name.txt"))"; fi
done <<'EOF'
gaps_row_removed	gaps	/^| @NB@ | /d	has 0 GAPS.md rows
gaps_row_unknown	gaps	s/^| @NB@ | /| @NB@, renamed | /	is no 'not built' item
gaps_row_for_built	gaps	/^| item | what is missing |/{n;s/$/\n| @B@ | a row for an item that is built |/}	is no 'not built' item
readme_state_partly	readme	s/^| @NB@ | \([^|]*\)| not built |/| @NB@ | \1| partly |/	has state 'partly'
readme_row_short	readme	s/^| @B@ | \([^|]*\)| built |[^|]*|/| @B@ | \1| built |/	a mission row without 5 cells
gaps_row_short	gaps	s/^\(| @NB@ \)| .*|$/\1|/	a 'Not built' row without 2 cells
gaps_figure_short	gaps	/^| figure | measured/{n;n;s/ | [^|]* |$/ |/}	a 'Figures not met' row without 4 cells
readme_heading_gone	readme	s/^## The mission and its state$/## The mission/	no mission table
readme_item_twice	readme	/^| @B@ | /p	twice
readme_empty	readme	d	no README
gaps_empty	gaps	d	no GAPS.md
readme_missing	rm-readme	-	no README
gaps_missing	rm-gaps	-	no GAPS.md
figure_key_unknown	gaps	s/| PLAIN_AREA_RATIO = /| PLAIN_AREA_RATIO_X = /	has no line PLAIN_AREA_RATIO_X=
figure_value_changed	gaps	s/| PLAIN_AREA_RATIO = 1.15 /| PLAIN_AREA_RATIO = 1.25 /	has no line PLAIN_AREA_RATIO=1.25
figure_target_free_text	gaps	s/| PLAIN_AREA_RATIO = 1.15 (config\/targets.env) |/| <= 1.15 x |/	is not 'KEY = VALUE
figure_run_unknown	gaps	s/| `make studies` (reports\/first_look.md) |$/| `make no-such-study` |/	no make target 'no-such-study'
figure_section_gone	gaps	s/^## Figures not met$/## Figures/	no section '## Figures not met'
built_checked_by_nothing	readme	s/^\(| @B@ | [^|]*| built | [^|]*| \)[^|]*|$/\1test_no_such_test |/	no test test_no_such_test
listed_section_gone	gaps	s/^## Listed misses$/## Misses/	no section '## Listed misses'
listed_row_short	gaps	/^| case | test | measured/{n;n;s/ | [^|]* |$/ |/}	a 'Listed misses' row without 4 cells
listed_test_unknown	gaps	/^| case | test | measured/{n;n;s/^\(| [^|]*| \)test_[a-z_]*/\1test_no_such_test/}	names no test
EOF

# 2. words
pats="$root/tests/cases/words/forbidden.txt"
[ -s "$pats" ] || miss "no $pats"
scan() {  # FILE...: FILE:LINE: text of every forbidden phrase
  local pat why
  while IFS=$'\t' read -r pat why; do
    case "$pat" in "#"*|"") continue ;; esac
    grep -n -i -E -H -- "$pat" "$@" 2>/dev/null
  done < "$pats"
}
if ! files="$(cd "$root" && git ls-files -co --exclude-standard)" || [ -z "$files" ]; then
  miss "git cannot list the project's files"
else
  list=()
  while IFS= read -r f; do
    case "$f" in tests/cases/words/*|tests/test_mission.sh) continue ;; esac
    [ -f "$root/$f" ] && list+=("$root/$f")
  done <<< "$files"
  hits="$(scan "${list[@]}")"
  if [ -z "$hits" ]; then echo "ok: no forbidden phrase in ${#list[@]} files"
  else miss "forbidden phrases:"; sed "s|^$root/|  |" <<< "$hits" | cut -c1-200; fi
fi
# each phrase, made concrete, added to a copy of README must be found
while IFS=$'\t' read -r pat why; do
  case "$pat" in "#"*|"") continue ;; esac
  phrase="$(sed -E 's/\[ \]/ /g; s/\\b//g; s/\?//g; s/#//g; s/\[0-9\]\+/12/; s/\(([^|)]*)\|[^)]*\)/\1/; s/\\\././g' <<< "$pat")"
  cp "$root/README.md" "$work/words.README.md"; echo "A line with $phrase in it." >> "$work/words.README.md"
  if [ -n "$(scan "$work/words.README.md")" ]; then echo "caught: README with '$phrase'"
  else miss "README with '$phrase' (pattern $pat) passed"; fi
done < "$pats"
finish
