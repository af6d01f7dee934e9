# Deliberate test bug (tests/test_xor.sh, section 3), applied to a copy of
# signoff/xor/xor_kit.py: the search keeps a pair's similarity when it is smaller than the
# best so far instead of greater.
s/if best is None or sim > best\[0\]:/if best is None or sim < best[0]:/
