# fl_bufrc_ee_4: leakage-free bootstrapped driver of Lu & Chuang, X = A, drive 4 (schematic:
# fl_bufrc_ee_4.spice). Twenty-six sites: the two cap_cmim set the width. Cneg (4.4 um) is too
# tall for a TopVia1 over it in a 7.56 um cell (4.13 um at most: the TopVia1's TopMetal1 0.82
# under the top edge, its Vmim 1.117 below the TopVia1, its plate 0.12 over the bottom edge),
# so its TopVia1 sits in a gap between the MIMs (fl::boost_caps): Cneg's plate 0.18 um from the
# left edge, the gap (island 0.29 from Cneg's plate, Cneg's TopMetal1 0.65 from Cpos's MIM:
# 2.48 um between the MIMs), Cpos (4.0 um) with its TopVia1 over it, its plate 0.22 um from the
# right edge. Twenty-five sites are 0.27 um short (0.07 um even with the island and TopMetal1
# set diagonally past the MIM corners); side by side, on 10.2 um of plate, no TopVia1 fits.
# Drawn by the generator of its topology, fl::bufrc_ee (layout/fl_boost.tcl), from the drive and
# the caps; it places the devices (the push-up half's output column on its site phase where Cneg
# fits left of its stack) and takes the fewest sites that hold Cpos. fl::boost_driver, which
# fl_bufrc_conv_4 shares, draws:
# Row 0: the output pair MN1/MP1 (4 fingers each, as fl_bufrc_plain_4) and, under the pull-down
#   half, the bootstrap block's inverter A -> vx. MP1's gates are joined above its Activ and
#   rise through the VDD rail as vp; MN1's are joined in the row's gap and run to the vn riser.
# Row 1 and above: the bootstrap block (layout/fl_boost.tcl, fl::ee_block): push-up half
#   (vp, vneg1, vneg2), its vneg1 stack under Cneg's TopVia1 in the gap, and pull-down half (vn,
#   vpos1, vpos2) under Cpos; the caps over the devices on Metal5/TopMetal1. The devices sit in
#   the right part of the cell, nine sites right of where the twenty-site cell had them (the
#   same place on the site grid, so the n-tap contacts keep their places beside the crossings).
# vp, vn and A cross the VDD rail in GatPoly through gaps in the n-tap strip (23 of its 26
# contacts stay). No Metal2 outside the caps' stacks; the pins A and X are Metal1 with free
# Metal2 above them.
fl::bufrc_ee fl_bufrc_ee_4 4 4.4 4.0
