# Deliberate test bug (tests/test_template.sh), applied to a copy of
# signoff/template/contacts.py: the tap rule's comparison turned round, so a site passes with at
# most one contact instead of at least one, and a site without a contact passes.
s/^\( *\)ok = len(found) >= 1$/\1ok = len(found) <= 1/
