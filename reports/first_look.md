# First look: the rivals on long TopMetal2 lines

Written by studies/first_look.sh (`make studies`, part of `make all`) from sim/line_bench.sh runs at the typ corner of
config/corners.env: each cell drives 2 um wide TopMetal2 of the given length (20 pi
segments: R from the kit's process specification at the corner's RC corner and temperature,
config/corners.env; C from the kit's tech LEF), input period 200 ns. flboost's cells extracted
with R and C; the kit's buffers from its SPICE netlist. Delay: input 50 % to far end 50 %. Energy:
drawn from VDD over one input cycle.
Input capacitance: input charge over the rising input edge / VDD. Boost: the extreme level of
each boosted node (below ground after an input rise, above VDD after an input fall).

| cell | line (mm) | far-end rise (ns) | far-end fall (ns) | mean (ns) | energy/cycle (fJ) | Cin (fF) | area (um^2) | peak boosted nodes (V) |
|---|---|---|---|---|---|---|---|---|
| fl_bufrc_ee_4 | 2 | 0.964 | 0.883 | 0.924 | 98.5 | 18.03 | 94.35 | vp -0.223, vneg1 -0.225, vneg2 -0.225, vn 0.805, vpos1 0.810, vpos2 0.810 |
| fl_bufrc_ee_8 | 2 | 0.816 | 0.732 | 0.774 | 127.0 | 32.59 | 105.24 | vp -0.186, vneg1 -0.186, vneg2 -0.186, vn 0.782, vpos1 0.795, vpos2 0.795 |
| fl_bufrc_ee_16 | 2 | 0.701 | 0.625 | 0.663 | 182.8 | 61.07 | 177.81 | vp -0.185, vneg1 -0.185, vneg2 -0.185, vn 0.779, vpos1 0.785, vpos2 0.779 |
| fl_bufrc_conv_4 | 2 | 0.890 | 0.816 | 0.853 | 97.1 | 15.08 | 94.35 | v1p -0.252, v2p -0.252, v1n 0.834, v2n 0.842 |
| fl_bufrc_conv_8 | 2 | 0.788 | 0.661 | 0.724 | 121.4 | 28.42 | 94.35 | v1p -0.175, v2p -0.180, v1n 0.791, v2n 0.804 |
| fl_bufrc_conv_16 | 2 | 0.665 | 0.570 | 0.617 | 176.3 | 56.07 | 166.92 | v1p -0.191, v2p -0.191, v1n 0.811, v2n 0.811 |
| fl_bufrc_plain_16 | 2 | 0.721 | 0.728 | 0.725 | 110.8 | 39.03 | 50.80 | - |
| fl_bufrc_plain_8 | 2 | 1.003 | 1.054 | 1.028 | 88.0 | 18.12 | 29.03 | - |
| fl_bufrc_plain_4 | 2 | 1.679 | 1.684 | 1.681 | 76.6 | 7.55 | 18.14 | - |
| sg13g2_buf_4 | 2 | 1.767 | 1.690 | 1.728 | 73.0 | 4.02 | 14.52 | - |
| sg13g2_buf_8 | 2 | 1.032 | 1.090 | 1.061 | 80.6 | 8.50 | 23.59 | - |
| sg13g2_buf_16 | 2 | 0.755 | 0.778 | 0.766 | 95.1 | 16.24 | 45.36 | - |
| fl_bufrc_ee_4 | 16 | 2.523 | 2.384 | 2.453 | 552.6 | 18.04 | 94.35 | vp -0.246, vneg1 -0.248, vneg2 -0.248, vn 0.824, vpos1 0.827, vpos2 0.827 |
| fl_bufrc_ee_8 | 16 | 1.770 | 1.592 | 1.681 | 581.6 | 32.59 | 105.24 | vp -0.204, vneg1 -0.208, vneg2 -0.208, vn 0.804, vpos1 0.811, vpos2 0.810 |
| fl_bufrc_ee_16 | 16 | 1.210 | 1.091 | 1.151 | 640.2 | 61.05 | 177.81 | vp -0.203, vneg1 -0.211, vneg2 -0.211, vn 0.797, vpos1 0.808, vpos2 0.806 |
| fl_bufrc_conv_4 | 16 | 2.279 | 2.089 | 2.184 | 551.4 | 15.08 | 94.35 | v1p -0.276, v2p -0.278, v1n 0.858, v2n 0.861 |
| fl_bufrc_conv_8 | 16 | 1.757 | 1.453 | 1.605 | 576.0 | 28.42 | 94.35 | v1p -0.201, v2p -0.205, v1n 0.818, v2n 0.824 |
| fl_bufrc_conv_16 | 16 | 1.165 | 0.979 | 1.072 | 633.4 | 56.07 | 166.92 | v1p -0.207, v2p -0.215, v1n 0.823, v2n 0.835 |
| fl_bufrc_plain_16 | 16 | 2.529 | 2.732 | 2.631 | 564.6 | 39.04 | 50.80 | - |
| fl_bufrc_plain_8 | 16 | 4.597 | 5.079 | 4.838 | 541.8 | 18.12 | 29.03 | - |
| fl_bufrc_plain_4 | 16 | 8.871 | 9.792 | 9.331 | 530.5 | 7.55 | 18.14 | - |
| sg13g2_buf_4 | 16 | 9.020 | 9.902 | 9.461 | 526.9 | 4.02 | 14.52 | - |
| sg13g2_buf_8 | 16 | 4.675 | 5.215 | 4.945 | 534.5 | 8.50 | 23.59 | - |
| sg13g2_buf_16 | 16 | 2.596 | 2.863 | 2.729 | 549.2 | 16.23 | 45.36 | - |

Target: on 16 mm, fl_bufrc_ee_4 mean far-end delay 0.263 x fl_bufrc_plain_4 (target <= 0.35) at 1.042 x its energy per cycle (target <= 1.2): met
Target: fl_bufrc_plain_16 area 50.80 um^2 = 1.120 x sg13g2_buf_16 (target <= 1.15); mean far-end delay, 2 mm 0.945 x, 16 mm 0.964 x its (target <= 1.00): met
Target: fl_bufrc_plain_8 area 29.03 um^2 = 1.231 x sg13g2_buf_8 (target <= 1.15); mean far-end delay, 2 mm 0.969 x, 16 mm 0.978 x its (target <= 1.00): NOT MET (a GAPS.md row)
Target: fl_bufrc_plain_4 area 18.14 um^2 = 1.249 x sg13g2_buf_4 (target <= 1.15); mean far-end delay, 2 mm 0.973 x, 16 mm 0.986 x its (target <= 1.00): NOT MET (a GAPS.md row)
