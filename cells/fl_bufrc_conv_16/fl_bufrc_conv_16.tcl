# fl_bufrc_conv_16: the conventional bootstrapped driver, X = A, drive 16 (schematic:
# fl_bufrc_conv_16.spice), drawn by fl::bufrc_conv (layout/fl_boost.tcl): four mirrored units of
# the three-gate chain, joined on Metal2 in row 1, and the two caps as 6.12 um tall MIMs with both
# TopVia1s in one gap between them (fl::boost_caps_tall). The devices set the width (46 sites);
# the caps fill the room over them (Cbp 9.0 / Cbn 7.4 um would already keep every boosted node
# 50 mV past BOOST_MIN_V at the slow corner; these keep 68 mV).
fl::bufrc_conv fl_bufrc_conv_16 16 {9.60 6.12} {8.40 6.12}
