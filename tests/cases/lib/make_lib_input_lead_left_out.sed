# deliberate test bug, for tests/test_lib_content.sh: a copy of char/make_lib.py whose leakage
# counts VDD's lead only, the input's left out.
s|return p_vdd + (vdd \* i_in if st == 1 else 0.0)|return p_vdd|
