#!/usr/bin/env bash
# One step of the flow, as the Makefiles run it: say what runs and where its log is, run it
# with all output into the log, and on a failure name the step and the log and show its end.
#   step.sh "WHAT" LOG command [args...]
# Exits with the command's status.
set -u
what="$1"; log="$2"; shift 2
mkdir -p "$(dirname "$log")"
echo "-- $what (log: $log)"
start=$(date +%s.%N)
"$@" > "$log" 2>&1 < /dev/null
rc=$?
# FLB_STEP_TIMES (the Makefile sets it): each step appends "SECONDS<tab>EXIT<tab>WHAT<tab>START"
# (START in seconds since the epoch), read by flow/time_report.sh
[ -n "${FLB_STEP_TIMES:-}" ] && printf '%s\t%d\t%s\t%s\n' "$(awk -v s="$start" -v e="$(date +%s.%N)" 'BEGIN {printf "%.1f", e - s}')" "$rc" "$what" "${start%.*}" >> "$FLB_STEP_TIMES"
if [ $rc -ne 0 ]; then
  echo "FAILED: $what (exit $rc); read $log" >&2
  tail -n 12 "$log" | sed 's/^/   | /' >&2
fi
exit $rc
