# GAPS: figures not yet met

The one list of figures flboost does not meet yet. `.ci/run` prints it; no release is cut while
it holds a row. A row names the figure, the measured value, the target and the issue that owns it.

| figure | measured | target | owner |
|---|---|---|---|
| fl_bufrc_plain_4 area | 18.14 um^2 (5 sites), 1.25 x sg13g2_buf_4 (14.52) | <= 1.15 x (4 sites) | plain buffers (branch plain): no 4-site floorplan holds the output pair and a first stage that keeps its far-end delay within sg13g2_buf_4's (REPORT.md) |
| fl_bufrc_plain_8 area | 29.03 um^2 (8 sites), 1.23 x sg13g2_buf_8 (23.59) | <= 1.15 x (7 sites) | plain buffers (branch plain): 7 sites give 5 gate lines, 10 NMOS fingers of at most 0.96 um; the output pair needs 7, a first stage fast enough 3, leaving no room for pin A (REPORT.md) |
