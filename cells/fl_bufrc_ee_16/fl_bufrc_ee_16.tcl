# fl_bufrc_ee_16: leakage-free bootstrapped driver of Lu & Chuang, X = A, drive 16 (schematic:
# fl_bufrc_ee_16.spice), drawn by fl::bufrc_ee (layout/fl_boost.tcl): four bootstrap halves a side,
# joined on Metal2 in row 1, and the two caps as 6.12 um tall MIMs with both TopVia1s in one gap
# between them (fl::boost_caps_tall). Caps sized on the extracted cell: every boosted node at
# least 50 mV past BOOST_MIN_V at the slow corner, forward bias well under FWD_BIAS_MAX_V at typ.
# The caps set the width (49 sites).
fl::bufrc_ee fl_bufrc_ee_16 16 {10.50 6.12} {8.95 6.12}
