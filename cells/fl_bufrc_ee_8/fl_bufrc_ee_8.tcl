# fl_bufrc_ee_8: leakage-free bootstrapped driver of Lu & Chuang, X = A, drive 8 (schematic:
# fl_bufrc_ee_8.spice), drawn by fl::bufrc_ee (layout/fl_boost.tcl): two bootstrap halves a side,
# joined on Metal2 in row 1, and the two caps as 6.12 um tall MIMs with both TopVia1s in one gap
# between them (fl::boost_caps_tall). Caps sized on the extracted cell: every boosted node at
# least 50 mV past BOOST_MIN_V at the slow corner, forward bias well under FWD_BIAS_MAX_V at typ.
# The caps set the width (29 sites).
fl::bufrc_ee fl_bufrc_ee_8 8 {5.30 6.12} {4.55 6.12}
