# Deliberate test bug, for tests/test_cdl.sh: a copy of signoff/cdl/run_cdl_lvs.sh that takes
# run_lvs.py's exit code for the verdict (it exits 0 on a mismatch), so a damaged CDL matches.
s#^  || say "run_lvs.py exited \$? (see \$out/run_lvs.log)"$#  \&\& verdict match || say "run_lvs.py exited $?"#
s#^here=.*$#here="${CDL_HERE:?}"#
