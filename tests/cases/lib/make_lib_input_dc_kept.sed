# deliberate test bug, for tests/test_lib_content.sh: a copy of char/make_lib.py that books the
# input's DC leakage charge over the states held to the edges' energy.
s|qin1 = -qa1 - ii0 \* t1 - ii1 \* (tb - t1)|qin1 = -qa1|
s|qin2 = -qa2 - ii1 \* (tr / 2) - ii0 \* (tstop - tb - tr / 2)|qin2 = -qa2|
