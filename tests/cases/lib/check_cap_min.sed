# deliberate test bug, for tests/test_lib_verify.sh: a copy of verify/check.sh that holds
# capacitance to the smaller of rise_capacitance and fall_capacitance instead of the larger.
s/cm = max(LV\["rise_capacitance"\], LV\["fall_capacitance"\])/cm = (LV["rise_capacitance"] < LV["fall_capacitance"]) ? LV["rise_capacitance"] : LV["fall_capacitance"]/
