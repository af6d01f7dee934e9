# flboost sign-off

Written by the main job (`make all`, reports/make_signoff.sh) from build/. DRC: kit run_drc.py --no_density,
result items of the cell's array: between two tap cells, a 45 um tap-free row of it, beside every
kit standard cell, and against itself and every cell before it in cells/CELLS in R0/MX/MY/R180
(together the arrays hold every abutment of the library); alone: the items of one instance of
the cell with nothing beside it (tests/test_drc.sh: 0, or a listed miss of GAPS.md). LVS: Magic
extraction + netgen against cells/<cell>/<cell>.spice. Sim: extracted cell driving the RC line of
config/line.env; delay input to far end, rise / fall, ns; a tie cell: its output at DC with the
load of sim/limits.env, V. XOR: against every kit standard cell. Area: the LEF SIZE; a bootstrapped
cell's devices alone (the width of their shapes, reports/device_width.py) beside it, as the
capacitors sit over the cell; the kit peer: sg13g2_buf_N for drive N, the kit's namesake otherwise.

| cell | DRC errors | DRC alone | LVS | sim typ | delay typ (ns) | sim slow | delay slow (ns) | XOR | area (um^2) | devices alone (um^2) | kit peer | peer area (um^2) | area / peer |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fl_tap | 0 | 0 | match | n/a | n/a | n/a | n/a | unique | 1.44 x 7.56 = 10.886 | - | - | - | - |
| fl_fill_1 | 0 | 2 | match | n/a | n/a | n/a | n/a | unique | 0.48 x 7.56 = 3.629 | - | sg13g2_fill_1 | 1.814 | 2.00 |
| fl_fill_2 | 0 | 0 | match | n/a | n/a | n/a | n/a | unique | 0.96 x 7.56 = 7.258 | - | sg13g2_fill_2 | 3.629 | 2.00 |
| fl_tiehi | 0 | 0 | match | pass | 0.6000 V | pass | 0.5382 V | unique | 1.44 x 7.56 = 10.886 | - | sg13g2_tiehi | 7.258 | 1.50 |
| fl_tielo | 0 | 0 | match | pass | 0.0000 V | pass | 0.0002 V | unique | 1.44 x 7.56 = 10.886 | - | sg13g2_tielo | 7.258 | 1.50 |
| fl_inv_1 | 0 | 0 | match | pass | 2.48 / 2.2 | pass | 31 / 27.7 | unique | 1.44 x 7.56 = 10.886 | - | sg13g2_inv_1 | 5.443 | 2.00 |
| fl_bufrc_ee_4 | 0 | 0 | match | pass | 0.962 / 0.88 | pass | 8.73 / 7.98 | unique | 12.48 x 7.56 = 94.349 | 47.174 | sg13g2_buf_4 | 14.515 | 6.50 |
| fl_bufrc_ee_8 | 0 | 0 | match | pass | 0.813 / 0.728 | pass | 8 / 7.01 | unique | 13.92 x 7.56 = 105.235 | 79.834 | sg13g2_buf_8 | 23.587 | 4.46 |
| fl_bufrc_ee_16 | 0 | 0 | match | pass | 0.697 / 0.623 | pass | 7.27 / 6.13 | unique | 23.52 x 7.56 = 177.811 | 141.523 | sg13g2_buf_16 | 45.360 | 3.92 |
| fl_bufrc_conv_4 | 0 | 0 | match | pass | 0.887 / 0.812 | pass | 7.87 / 7.09 | unique | 12.48 x 7.56 = 94.349 | 50.803 | sg13g2_buf_4 | 14.515 | 6.50 |
| fl_bufrc_conv_8 | 0 | 0 | match | pass | 0.784 / 0.657 | pass | 7.59 / 5.99 | unique | 12.48 x 7.56 = 94.349 | 87.091 | sg13g2_buf_8 | 23.587 | 4.00 |
| fl_bufrc_conv_16 | 0 | 0 | match | pass | 0.663 / 0.566 | pass | 6.58 / 5.27 | unique | 22.08 x 7.56 = 166.925 | 159.667 | sg13g2_buf_16 | 45.360 | 3.68 |
| fl_bufrc_plain_16 | 0 | 0 | match | pass | 0.719 / 0.728 | pass | 8.78 / 8.42 | unique | 6.72 x 7.56 = 50.803 | - | sg13g2_buf_16 | 45.360 | 1.12 |
| fl_bufrc_plain_8 | 0 | 0 | match | pass | 1 / 1.05 | pass | 12.5 / 12.6 | unique | 3.84 x 7.56 = 29.030 | - | sg13g2_buf_8 | 23.587 | 1.23 |
| fl_bufrc_plain_4 | 0 | 0 | match | pass | 1.68 / 1.68 | pass | 21.8 / 20.8 | unique | 2.40 x 7.56 = 18.144 | - | sg13g2_buf_4 | 14.515 | 1.25 |

## Block

```
constraints: clock 500 ns, input delay 0 ns, output delay 0 ns, input transition 1.5 ns, load 0.005 pF, derates none (fl_block.sdc from config/corners.env)
block: 10 driver stages on 10 double rows, drivers fl_bufrc_ee_4 fl_bufrc_ee_8 fl_bufrc_ee_16 fl_bufrc_conv_4 fl_bufrc_conv_8 fl_bufrc_conv_16 fl_bufrc_plain_16 fl_bufrc_plain_8 fl_bufrc_plain_4; logic cells fl_inv_1; ties fl_tiehi fl_tielo; tap fl_tap; fillers fl_fill_1 fl_fill_2
placement: ok (check_placement clean, double-height cells on even kit rows, largest tap gap 17.76 um; fillers fl_fill_2 x10416, fl_fill_1 x23)
power grid: the platform's grid script, kept off 7 cells with LEF shapes above Metal1 (fl_bufrc_ee_4 x2, fl_bufrc_ee_8 x1, fl_bufrc_ee_16 x1, fl_bufrc_conv_4 x1, fl_bufrc_conv_8 x1, fl_bufrc_conv_16 x1); 3 TopMetal1 stripe crossings cut around them (openroad/fl_pdn_keepout.tcl)
route violations: 0 (detailed_route reports 0)
long net n1: stage 0 fl_bufrc_ee_4 at the west end, 1103 um (93% TopMetal2)
long net n2: stage 1 fl_bufrc_ee_8 at the east end, 1085 um (98% TopMetal2)
long net n3: stage 2 fl_bufrc_ee_16 at the west end, 1135 um (91% TopMetal2)
long net n4: stage 3 fl_bufrc_conv_4 at the east end, 1134 um (92% TopMetal2)
long net n5: stage 4 fl_bufrc_conv_8 at the west end, 1193 um (90% TopMetal2)
long net n6: stage 5 fl_bufrc_conv_16 at the east end, 1086 um (96% TopMetal2)
long net n7: stage 6 fl_bufrc_plain_16 at the west end, 1158 um (91% TopMetal2)
long net n8: stage 7 fl_bufrc_plain_8 at the east end, 1104 um (97% TopMetal2)
long net n9: stage 8 fl_bufrc_plain_4 at the west end, 1169 um (92% TopMetal2)
long net out: stage 9 fl_bufrc_ee_4 at the east end, 1185 um (87% TopMetal2)
parasitics typ: RC corner typ (TopMetal2 2.00 um: Rs 11.01 mOhm/sq at 27 C, dW -0.14 um), R x 1.0759 of the RCX extraction, C x 1 -> fl_block_typ.spef
worst slack typ: 487.074 ns (longest path in -> out 12.926 ns, flboost_typ_0p60V_27C.lib, fl_block_typ.spef)
stage delays typ: 1.341 1.069 0.826 0.882 0.970 0.807 0.866 1.133 1.956 1.746 ns (budget 50 ns each)
parasitics slow: RC corner max (TopMetal2 2.00 um: Rs 10.82 mOhm/sq at -40 C, dW -0.34 um), R x 1.1847 of the RCX extraction, C x 1 -> fl_block_slow.spef
worst slack slow: 363.763 ns (longest path in -> out 136.237 ns, flboost_slow_0p54V_m40C.lib, fl_block_slow.spef)
stage delays slow: 14.484 9.396 7.947 8.110 8.698 7.524 10.365 15.039 26.050 23.134 ns (budget 50 ns each)
DRC items: 0 (run_drc.py --no_density)
antenna items: 0 (run_drc.py --antenna_only)
LVS: match (Magic + netgen vs fl_block_pg.v + flboost.spice)
```
