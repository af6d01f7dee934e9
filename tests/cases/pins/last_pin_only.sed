# Deliberate test bug (tests/test_pins.sh, section 5), applied to a copy of
# signoff/lefcheck/pin_access.py: the verdict is that of the last signal pin judged, not of
# every pin, so a short pin before the last passes.
s/^\( *\)bad += not ok$/\1bad = not ok/
