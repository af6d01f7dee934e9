#!/usr/bin/env bash
# The checks a run of the tests made, for a before/after comparison (reports/ci_time.md): every
# verdict line of each test's log (build/tests/<test>.log: "ok", "caught", "listed", "MISS",
# "FAIL") with its numbers written as # (figures and times move from run to run; what is
# checked does not), sorted, one "TEST<tab>LINE" a line.
#   check_list.sh TESTS_LOG_DIR > LIST
#   check_list.sh --compare BEFORE_DIR AFTER_DIR    per test: checks before, after, only before,
#                                                   only after; the lines only on one side
set -u
list() {
  local f
  compgen -G "$1/test_*.log" > /dev/null || { echo "check_list: no test_*.log in $1" >&2; return 1; }
  for f in "$1"/test_*.log; do
    grep -E '^(ok|caught|listed|MISS|FAIL)\b' "$f" | sed -E 's/[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?/#/g' |
      awk -v t="$(basename "$f" .log)" '{print t "\t" $0}'
  done | LC_ALL=C sort
}
if [ "${1:-}" = --compare ]; then
  [ $# -eq 3 ] || { echo "usage: check_list.sh --compare BEFORE_DIR AFTER_DIR" >&2; exit 2; }
  b="$(list "$2")" || exit 1; a="$(list "$3")" || exit 1
  echo "| test | checks before | after | only before | only after |"; echo "|---|---|---|---|---|"
  join -t $'\t' -a 1 -a 2 -e 0 -o 0,1.2,2.2 <(cut -f1 <<< "$b" | uniq -c | awk '{print $2 "\t" $1}') \
    <(cut -f1 <<< "$a" | uniq -c | awk '{print $2 "\t" $1}') |
  while IFS=$'\t' read -r t nb na; do
    ob=$(LC_ALL=C comm -23 <(grep "^$t	" <<< "$b") <(grep "^$t	" <<< "$a") | wc -l)
    oa=$(LC_ALL=C comm -13 <(grep "^$t	" <<< "$b") <(grep "^$t	" <<< "$a") | wc -l)
    echo "| $t | $nb | $na | $ob | $oa |"
  done
  echo; echo "Only before:"; LC_ALL=C comm -23 <(echo "$b") <(echo "$a") | sed 's/^/    /'
  echo; echo "Only after:"; LC_ALL=C comm -13 <(echo "$b") <(echo "$a") | sed 's/^/    /'
else
  [ $# -eq 1 ] || { echo "usage: check_list.sh TESTS_LOG_DIR" >&2; exit 2; }
  list "$1"
fi
