# Full re-simulation of the committed delay tables

Written by char/resim_report.sh (`make resim-full`, not part of `make all`; run when the
characterisation changes): char/resim.sh with RESIM_POINTS=all, every index point of cell_rise and
cell_fall of every timed cell at every corner of config/corners.env, each re-simulated with
char/resim_bench.sp.in and held to max(5 %, 2 ps) of the simulation. `make resim` and tests/test_resim.sh
simulate RESIM_POINTS of char/char.env only.

| cell | corner | points x arcs | misses | greatest deviation (%) at (arc, slew ns, load pF) |
|---|---|---|---|---|
| fl_inv_1 | typ | 49 x 2 | 0 | -0.46 at (cell_rise, 0.05, 0.001) |
| fl_bufrc_ee_4 | typ | 49 x 2 | 0 | +0.08 at (cell_fall, 25, 0.02) |
| fl_bufrc_ee_8 | typ | 49 x 2 | 0 | +0.11 at (cell_fall, 25, 0.001) |
| fl_bufrc_ee_16 | typ | 49 x 2 | 0 | +0.08 at (cell_rise, 25, 0.001) |
| fl_bufrc_conv_4 | typ | 49 x 2 | 0 | +0.07 at (cell_fall, 25, 0.001) |
| fl_bufrc_conv_8 | typ | 49 x 2 | 0 | +0.07 at (cell_fall, 25, 0.02) |
| fl_bufrc_conv_16 | typ | 49 x 2 | 0 | +0.06 at (cell_fall, 25, 0.001) |
| fl_bufrc_plain_16 | typ | 49 x 2 | 0 | +0.05 at (cell_rise, 0.05, 0.001) |
| fl_bufrc_plain_8 | typ | 49 x 2 | 0 | +0.06 at (cell_rise, 0.05, 0.001) |
| fl_bufrc_plain_4 | typ | 49 x 2 | 0 | +0.07 at (cell_rise, 0.05, 0.001) |
| fl_inv_1 | slow | 49 x 2 | 0 | +0.42 at (cell_fall, 1.5, 0.001) |
| fl_bufrc_ee_4 | slow | 49 x 2 | 0 | +0.06 at (cell_fall, 0.5, 0.18) |
| fl_bufrc_ee_8 | slow | 49 x 2 | 0 | +0.05 at (cell_rise, 0.5, 0.001) |
| fl_bufrc_ee_16 | slow | 49 x 2 | 0 | +0.03 at (cell_rise, 250, 0.02) |
| fl_bufrc_conv_4 | slow | 49 x 2 | 0 | +0.05 at (cell_rise, 0.5, 0.36) |
| fl_bufrc_conv_8 | slow | 49 x 2 | 0 | +0.02 at (cell_fall, 250, 0.001) |
| fl_bufrc_conv_16 | slow | 49 x 2 | 0 | +0.02 at (cell_rise, 250, 0.001) |
| fl_bufrc_plain_16 | slow | 49 x 2 | 0 | +0.07 at (cell_fall, 0.5, 0.06) |
| fl_bufrc_plain_8 | slow | 49 x 2 | 0 | -0.08 at (cell_fall, 1.5, 0.02) |
| fl_bufrc_plain_4 | slow | 49 x 2 | 0 | -0.15 at (cell_fall, 1.5, 0.001) |

Verdict: 0 misses
