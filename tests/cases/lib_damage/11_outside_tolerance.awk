# damage: every figure of the cell the check holds, from the value it measured (measured_base.awk), moved up by 1.5 times its tolerance: the
# check must fail for every entry type it holds (a tolerance looser than verify/verify.env
# states, or an entry no longer compared, shows here).
# expect: cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_capacitance fall_capacitance capacitance leakage_power cell_leakage_power
BEGIN { k = 1.5 }
pass == 2 { print }
