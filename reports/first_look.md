# First look: the rivals on long TopMetal2 lines

Written by studies/first_look.sh (main job) from sim/line_bench.sh runs at the typ corner of
config/corners.env: each cell drives 2 um wide TopMetal2 of the given length (20 pi
segments from the kit's tech LEF). Our cells extracted with R and C; the kit's buffers from its
SPICE netlist. Delay: input 50 % to far end 50 %. Energy: drawn from VDD over one input cycle.
Input capacitance: input charge over the rising input edge / VDD. Boost: the extreme level of
each boosted node (below ground after an input rise, above VDD after an input fall).

| cell | line (mm) | far-end rise (ns) | far-end fall (ns) | mean (ns) | energy/cycle (fJ) | Cin (fF) | area (um^2) | peak boosted nodes (V) |
|---|---|---|---|---|---|---|---|---|
| fl_bufrc_ee_4 | 2 | 0.965 | 0.883 | 0.924 | 98.3 | 18.11 | 94.35 | vp -0.224, vneg1 -0.225, vneg2 -0.225, vn 0.806, vpos1 0.810, vpos2 0.810 |
| fl_bufrc_ee_8 | 2 | 0.815 | 0.731 | 0.773 | 126.6 | 32.76 | 105.24 | vp -0.187, vneg1 -0.187, vneg2 -0.187, vn 0.783, vpos1 0.796, vpos2 0.796 |
| fl_bufrc_ee_16 | 2 | 0.700 | 0.626 | 0.663 | 183.3 | 61.29 | 177.81 | vp -0.186, vneg1 -0.186, vneg2 -0.186, vn 0.779, vpos1 0.786, vpos2 0.779 |
| fl_bufrc_conv_4 | 2 | 0.891 | 0.816 | 0.853 | 96.9 | 15.17 | 94.35 | v1p -0.252, v2p -0.252, v1n 0.834, v2n 0.843 |
| fl_bufrc_conv_8 | 2 | 0.787 | 0.660 | 0.724 | 121.1 | 28.56 | 94.35 | v1p -0.175, v2p -0.181, v1n 0.792, v2n 0.804 |
| fl_bufrc_conv_16 | 2 | 0.666 | 0.569 | 0.618 | 176.4 | 56.26 | 166.92 | v1p -0.192, v2p -0.192, v1n 0.811, v2n 0.811 |
| fl_bufrc_plain_16 | 2 | 0.724 | 0.732 | 0.728 | 111.1 | 39.13 | 50.80 | - |
| fl_bufrc_plain_8 | 2 | 1.007 | 1.058 | 1.032 | 88.2 | 18.18 | 29.03 | - |
| fl_bufrc_plain_4 | 2 | 1.683 | 1.688 | 1.686 | 76.5 | 7.60 | 18.14 | - |
| sg13g2_buf_4 | 2 | 1.771 | 1.694 | 1.732 | 73.0 | 4.04 | 14.52 | - |
| sg13g2_buf_8 | 2 | 1.035 | 1.093 | 1.064 | 80.7 | 8.55 | 23.59 | - |
| sg13g2_buf_16 | 2 | 0.758 | 0.782 | 0.770 | 95.5 | 16.33 | 45.36 | - |
| fl_bufrc_ee_4 | 16 | 2.523 | 2.384 | 2.453 | 552.5 | 18.12 | 94.35 | vp -0.247, vneg1 -0.249, vneg2 -0.249, vn 0.824, vpos1 0.827, vpos2 0.827 |
| fl_bufrc_ee_8 | 16 | 1.769 | 1.590 | 1.680 | 581.3 | 32.76 | 105.24 | vp -0.204, vneg1 -0.208, vneg2 -0.208, vn 0.804, vpos1 0.811, vpos2 0.811 |
| fl_bufrc_ee_16 | 16 | 1.208 | 1.091 | 1.150 | 639.8 | 61.29 | 177.81 | vp -0.203, vneg1 -0.211, vneg2 -0.211, vn 0.796, vpos1 0.808, vpos2 0.806 |
| fl_bufrc_conv_4 | 16 | 2.280 | 2.090 | 2.185 | 551.2 | 15.17 | 94.35 | v1p -0.276, v2p -0.278, v1n 0.858, v2n 0.861 |
| fl_bufrc_conv_8 | 16 | 1.756 | 1.452 | 1.604 | 575.8 | 28.56 | 94.35 | v1p -0.201, v2p -0.206, v1n 0.818, v2n 0.824 |
| fl_bufrc_conv_16 | 16 | 1.165 | 0.978 | 1.072 | 633.0 | 56.26 | 166.92 | v1p -0.207, v2p -0.215, v1n 0.823, v2n 0.835 |
| fl_bufrc_plain_16 | 16 | 2.533 | 2.737 | 2.635 | 565.0 | 39.13 | 50.80 | - |
| fl_bufrc_plain_8 | 16 | 4.601 | 5.084 | 4.843 | 542.0 | 18.19 | 29.03 | - |
| fl_bufrc_plain_4 | 16 | 8.875 | 9.796 | 9.335 | 530.4 | 7.60 | 18.14 | - |
| sg13g2_buf_4 | 16 | 9.024 | 9.906 | 9.465 | 526.9 | 4.04 | 14.52 | - |
| sg13g2_buf_8 | 16 | 4.679 | 5.219 | 4.949 | 534.6 | 8.55 | 23.59 | - |
| sg13g2_buf_16 | 16 | 2.600 | 2.867 | 2.733 | 549.6 | 16.33 | 45.36 | - |

Target: on 16 mm, fl_bufrc_ee_4 mean far-end delay 0.263 x fl_bufrc_plain_4 (target <= 0.35) at 1.042 x its energy per cycle (target <= 1.2): met
Target: fl_bufrc_plain_16 area 50.80 um^2 = 1.120 x sg13g2_buf_16 (target <= 1.15); mean far-end delay, 2 mm 0.945 x, 16 mm 0.964 x its (target <= 1.00): met
Target: fl_bufrc_plain_8 area 29.03 um^2 = 1.231 x sg13g2_buf_8 (target <= 1.15); mean far-end delay, 2 mm 0.970 x, 16 mm 0.979 x its (target <= 1.00): NOT MET (a GAPS.md row)
Target: fl_bufrc_plain_4 area 18.14 um^2 = 1.249 x sg13g2_buf_4 (target <= 1.15); mean far-end delay, 2 mm 0.973 x, 16 mm 0.986 x its (target <= 1.00): NOT MET (a GAPS.md row)
