# deliberate test bug, for tests/test_lib_content.sh: a copy of char/make_lib.py that counts the
# input's current at VDD in both states (with the input low it sits at VSS's level: no power).
s|return p_vdd + (vdd \* i_in if st == 1 else 0.0)|return p_vdd + vdd * i_in|
