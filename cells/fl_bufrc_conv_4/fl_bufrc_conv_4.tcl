# fl_bufrc_conv_4: the conventional bootstrapped driver (Lu & Chuang's Figure 1, as read in
# fl_bufrc_conv_4.spice), X = A, drive 4. Drawn by the generator of its topology, fl::bufrc_conv
# (layout/fl_boost.tcl), from the drive and the caps, through fl::boost_driver as
# fl_bufrc_ee_4 is: the same output pair, inverter, caps (Cbp = ee's Cneg 4.4 um, Cbn = ee's
# Cpos 4.0 um, on the shared vx plate) and rails, taps and pins; only the bootstrap block differs
# (fl::conv_block): MN3 MN4 MN2 / MP2 MP4 MP3 in one three-gate chain across row 1, the vx gate
# of MN4 and MP4 crossing the VDD rail to a contact in row 0, joined there to the inverter.
# Twenty-six sites, as ee_4: the caps set the width (Cbp's TopVia1 in a gap beside it over
# v2p's stack, Cbp's plate 0.12 um or more from the left edge, Cbn right of the gap).
fl::bufrc_conv fl_bufrc_conv_4 4 4.4 4.0
