# DELIBERATE TEST BUG, applied by tests/test_boost.sh to a copy of fl_bufrc_ee_4's schematic:
# MN6's drain moved off vneg2 onto a node of its own, so MN6 no longer joins vneg1 to vneg2.
# The T1/T2 state check of the EE design study (studies/ee_design/states.sh) must report a
# mismatch on that copy; the cell and the study never read this file.
s/^XMN6 vneg2 A vneg1 /XMN6 vneg2_cut A vneg1 /
