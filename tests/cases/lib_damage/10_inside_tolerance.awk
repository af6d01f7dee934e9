# not a damage: every figure of the cell the check holds, from the value it measured (the test
# starts from measured_base.awk), moved up by half its tolerance (verify/tol.awk; the move itself is in common.awk): the check must pass.
# expect: pass
BEGIN { k = 0.5 }
pass == 2 { print }
