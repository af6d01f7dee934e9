# deliberate test bug, for tests/test_lib_content.sh: a copy of char/make_lib.py whose internal
# energy leaves out the input's half charge (the VDD lead's energy alone, as before).
s| + 0.5 \* vdd \* qin1||
s| + 0.5 \* vdd \* qin2||
