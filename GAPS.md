# GAPS: figures not yet met

The one list of figures flboost does not meet yet. `.ci/run` prints it; no release is cut while
it holds a row. A row names the figure, the measured value, the target and the issue that owns it.

| figure | measured | target | owner |
|---|---|---|---|
| fl_bufrc_plain_4 area | 18.14 um^2 (5 sites), 1.25 x sg13g2_buf_4 (14.52 um^2) | <= 1.15 x (4 sites) | issue 9: 4 sites hold two gate lines, so four NMOS fingers of at most 0.96 um (the gate keeps 0.33 um from the p-tap under each VSS rail); the 2.96 um output NMOS needs all four, leaving none for the first stage |
| fl_bufrc_plain_8 area | 29.03 um^2 (8 sites), 1.23 x sg13g2_buf_8 (23.59 um^2) | <= 1.15 x (7 sites) | issue 9: 7 sites give five gate lines, ten NMOS fingers; the output needs seven, and the one line left for the first stage made the cell 26-38 % slower than sg13g2_buf_8 on 2 mm (drawn and measured) |
