# Deliberate test bug (tests/test_template.sh), applied to a copy of
# signoff/template/contacts.py: the source/drain rule's comparison turned round, so a strip passes
# with room for at least no more contacts (any room) instead of at most none.
s/^\( *\)ok = more <= 0$/\1ok = more >= 0/
