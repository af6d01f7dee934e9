# Deliberate test bug (tests/test_pins.sh, section 5), applied to a copy of
# signoff/lefcheck/pin_access.py: the comparison turned round, so a pin passes with at most
# PIN_ACCESS_MIN points instead of at least.
s/ok = len(pts) >= need$/ok = len(pts) <= need/
