# Cases for the judging procs of block/checks.tcl (tests/test_block.sh): tclsh judges.tcl
# CHECKS_TCL prints "CASE: RESULT" per case, for judges.want. Gaps in um unless said.
source [lindex $argv 0]
proc tap {gaps} {
  if {[catch {judge_tap_gaps $gaps} m]} { return "fail $m" }
  return [format "pass %.3f" $m]
}
# rows of {NAME X0 X1 SPANS} in dbu (1000 per um) through row_tap_gaps, then judged
proc tap_rows {rows} {
  set gaps {}
  foreach r $rows {
    lassign $r name x0 x1 spans
    foreach g [row_tap_gaps $x0 $x1 $spans] { lappend gaps [list $name [expr {$g / 1000.0}]] }
  }
  return [tap $gaps]
}
# a stage's delays against a budget (50 ns unless given); an error is a fail
proc stage {delays {budget 50}} {
  if {[catch {judge_stage_delays $delays $budget} v]} { return "fail $v" }
  return [format "%.3f %s" {*}$v]
}
# the largest gap over the rows, first and last; one row at the limit (20.00 um) among rows
# under it, in the middle and last; the same just inside (19.99 um); no gap at all
puts "tap largest first: [tap {{r0 19.50} {r1 3.00} {r2 10.00}}]"
puts "tap largest last: [tap {{r0 3.00} {r1 10.00} {r2 19.50}}]"
puts "tap 20.00 middle: [tap {{r0 17.76} {r1 20.00} {r2 19.99}}]"
puts "tap 20.00 last: [tap {{r0 17.76} {r1 19.99} {r2 20.00}}]"
puts "tap 19.99 middle: [tap {{r0 17.76} {r1 19.99} {r2 5.00}}]"
puts "tap 19.99 last: [tap {{r0 17.76} {r1 5.00} {r2 19.99}}]"
puts "tap no gap: [tap {}]"
# the gaps of a row: taps (given out of order) and a wide cell's span, the row ends counted
puts "row gaps: [row_tap_gaps 0 100000 {{80000 80000} {18000 18000} {40000 62000} {36000 36000}}]"
# the same rows through row_tap_gaps: the last row's end 20.00 um past its last tap fails,
# 19.99 um passes; a wide cell's span counts as tapped
puts "rows 20.00 at a row end: [tap_rows {{r0 0 60000 {{10000 10000} {28000 28000} {46000 46000}}} {r1 0 100000 {{18000 18000} {36000 36000} {40000 62000} {80000 80000}}}}]"
puts "rows 19.99 at a row end: [tap_rows {{r0 0 60000 {{10000 10000} {28000 28000} {46000 46000}}} {r1 0 100000 {{18000 18000} {36000 36000} {40000 62000} {80010 80010}}}}]"
# a stage's worst delay (budget 50 ns) over its edges and loads, first and last; one delay
# 1 ps over the budget in the middle and last; the same at the budget; nothing timed (fails)
puts "stage worst first: [stage {9.000 1.000 2.000}]"
puts "stage worst last: [stage {1.000 2.000 9.000}]"
puts "stage 50.001 middle: [stage {1.200 50.001 3.400}]"
puts "stage 50.001 last: [stage {1.200 3.400 50.001}]"
puts "stage 50.000 middle: [stage {1.200 50.000 3.400}]"
puts "stage 50.000 last: [stage {1.200 3.400 50.000}]"
puts "stage none timed: [stage {}]"
# garbled delays and budgets fail, never pass or give nothing: a delay "nan" first and in the
# middle, "abc" in the middle and last, an empty one in the middle; the budget empty, "abc",
# "nan", 0
puts "stage nan first: [stage {nan 1.000 2.000}]"
puts "stage nan middle: [stage {1.200 nan 3.400}]"
puts "stage abc middle: [stage {1.200 abc 3.400}]"
puts "stage abc last: [stage {1.200 3.400 abc}]"
puts "stage empty middle: [stage {1.200 {} 3.400}]"
puts "stage budget empty: [stage {1.200 3.400} {}]"
puts "stage budget abc: [stage {1.200 3.400} abc]"
puts "stage budget nan: [stage {1.200 3.400} nan]"
puts "stage budget 0: [stage {1.200 3.400} 0]"
