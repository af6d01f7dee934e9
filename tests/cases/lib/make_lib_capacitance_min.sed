# deliberate test bug, for tests/test_lib_content.sh: a copy of char/make_lib.py that writes an
# input pin's capacitance as the smaller of rise_capacitance and fall_capacitance.
s/fmt(max(c_r, c_f))/fmt(min(c_r, c_f))/
