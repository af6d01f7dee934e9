# fl_bufrc_conv_8: the conventional bootstrapped driver, X = A, drive 8 (schematic:
# fl_bufrc_conv_8.spice), drawn by fl::bufrc_conv (layout/fl_boost.tcl): two mirrored units of
# the three-gate chain, joined on Metal2 in row 1, and the two caps as 6.12 um tall MIMs with both
# TopVia1s in one gap between them (fl::boost_caps_tall). Caps sized on the extracted cell: every
# boosted node at least 50 mV past BOOST_MIN_V at the slow corner, forward bias well under
# FWD_BIAS_MAX_V at typ. Caps and devices both need the 26 sites.
fl::bufrc_conv fl_bufrc_conv_8 8 {4.60 6.12} {3.80 6.12}
