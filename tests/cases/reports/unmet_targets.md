# Targets, as reports/first_look.md writes them, for the check that every target not met has its
# GAPS.md row (tests/test_reports.sh, with unmet_gaps.md): three not met, the second and the
# last of them of the "on N mm" form that names its cell after the line length.
Target: fl_bufrc_plain_16 area 50.80 um^2 = 1.160 x sg13g2_buf_16 (target <= 1.15); mean far-end delay, 2 mm 0.945 x, 16 mm 0.964 x its (target <= 1.00): NOT MET (a GAPS.md row)
Target: on 16 mm, fl_bufrc_ee_4 mean far-end delay 0.263 x fl_bufrc_plain_4 (target <= 0.35) at 1.042 x its energy per cycle (target <= 1.2): met
Target: fl_bufrc_plain_8 area 26.00 um^2 = 1.102 x sg13g2_buf_8 (target <= 1.15); mean far-end delay, 2 mm 0.969 x, 16 mm 0.978 x its (target <= 1.00): met
Target: on 2 mm, fl_bufrc_ee_16 mean far-end delay 0.351 x fl_bufrc_plain_16 (target <= 0.35) at 1.000 x its energy per cycle (target <= 1.2): NOT MET (a GAPS.md row)
Target: fl_bufrc_plain_4 area 18.14 um^2 = 1.249 x sg13g2_buf_4 (target <= 1.15); mean far-end delay, 2 mm 0.973 x, 16 mm 0.986 x its (target <= 1.00): met
Target: on 16 mm, fl_bufrc_ee_8 mean far-end delay 0.360 x fl_bufrc_plain_8 (target <= 0.35) at 1.042 x its energy per cycle (target <= 1.2): NOT MET (a GAPS.md row)
