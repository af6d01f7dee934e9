# First retention look: the bootstrapped cells holding their boost

Written by studies/retention/retention.sh (`make retention`) from sim/hold_bench.sh runs: each cell
extracted, driving config/line.env's line at the typ corner's models and supply (mos_tt, VDD 0.60 V)
at each temperature. After a settling cycle the input rises and is held high for 1000 ns, then falls
and is held low for 1000 ns. Nodes marked - are boosted below ground while the input is high, + above
VDD while it is low. Peak: the extreme level in the hold; end: the level at its end; droop: the
boost lost between them (positive: back toward the rail). Reported, not pass-marked.

| cell | temperature (C) | node | peak (V) | end of hold (V) | droop in 1000 ns (mV) |
|---|---|---|---|---|---|
| fl_bufrc_conv_4 | 27 | v1p- | -0.251 | -0.197 | 54.4 |
| fl_bufrc_conv_4 | 27 | v2p- | -0.251 | -0.197 | 54.4 |
| fl_bufrc_conv_4 | 27 | v1n+ | 0.833 | 0.761 | 72.2 |
| fl_bufrc_conv_4 | 27 | v2n+ | 0.844 | 0.761 | 83.2 |
| fl_bufrc_conv_4 | 125 | v1p- | -0.237 | -0.073 | 163.4 |
| fl_bufrc_conv_4 | 125 | v2p- | -0.249 | -0.073 | 175.6 |
| fl_bufrc_conv_4 | 125 | v1n+ | 0.816 | 0.641 | 175.0 |
| fl_bufrc_conv_4 | 125 | v2n+ | 0.832 | 0.641 | 190.9 |
| fl_bufrc_ee_4 | 27 | vp- | -0.223 | -0.222 | 1.6 |
| fl_bufrc_ee_4 | 27 | vneg1- | -0.227 | -0.222 | 5.4 |
| fl_bufrc_ee_4 | 27 | vneg2- | -0.225 | -0.222 | 2.9 |
| fl_bufrc_ee_4 | 27 | vn+ | 0.805 | 0.804 | 1.2 |
| fl_bufrc_ee_4 | 27 | vpos1+ | 0.810 | 0.804 | 5.7 |
| fl_bufrc_ee_4 | 27 | vpos2+ | 0.821 | 0.804 | 16.8 |
| fl_bufrc_ee_4 | 125 | vp- | -0.219 | -0.149 | 69.4 |
| fl_bufrc_ee_4 | 125 | vneg1- | -0.224 | -0.149 | 74.2 |
| fl_bufrc_ee_4 | 125 | vneg2- | -0.235 | -0.149 | 85.7 |
| fl_bufrc_ee_4 | 125 | vn+ | 0.802 | 0.745 | 56.7 |
| fl_bufrc_ee_4 | 125 | vpos1+ | 0.806 | 0.745 | 61.1 |
| fl_bufrc_ee_4 | 125 | vpos2+ | 0.809 | 0.745 | 63.6 |

At 27 C the droop over 1000 ns is 54.4 to 83.2 mV for fl_bufrc_conv_4; 1.2 to 16.8 mV for fl_bufrc_ee_4.
At 125 C the droop over 1000 ns is 163.4 to 190.9 mV for fl_bufrc_conv_4; 56.7 to 85.7 mV for fl_bufrc_ee_4.
