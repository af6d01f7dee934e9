# A deliberate test bug: tests/test_block.sh applies this to a copy of block/checks.tcl and must
# catch it. It turns the largest into the least where judge_tap_gaps and judge_stage_delays
# pick their item, so the cases with the largest item first and last must fail.
/^proc judge_tap_gaps/,/^}/ s/\[lindex \$g 1\] > \[lindex \$worst 1\]/[lindex $g 1] < [lindex $worst 1]/
/^proc judge_stage_delays/,/^}/ s/\$d > \$worst/$d < $worst/
