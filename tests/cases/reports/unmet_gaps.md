# A GAPS.md for unmet_targets.md (tests/test_reports.sh): a row for each target not met; the
# test deletes or renames one row at a time.

| item | measured | target | run |
|---|---|---|---|
| fl_bufrc_plain_16 area | 50.80 um^2, 1.160 x sg13g2_buf_16 | PLAIN_AREA_RATIO = 1.15 (config/targets.env) | `make studies` |
| fl_bufrc_ee_16 delay on 2 mm | 0.351 x fl_bufrc_plain_16 | TARGET_DELAY_RATIO = 0.35 (config/targets.env) | `make studies` |
| fl_bufrc_ee_8 delay on 16 mm | 0.360 x fl_bufrc_plain_8 | TARGET_DELAY_RATIO = 0.35 (config/targets.env) | `make studies` |
