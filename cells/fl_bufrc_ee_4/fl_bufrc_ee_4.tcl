# fl_bufrc_ee_4: leakage-free bootstrapped driver of Lu & Chuang, X = A, drive 4 (schematic:
# fl_bufrc_ee_4.spice). Twenty-six sites: the two cap_cmim set the width. Cneg (4.4 um) is too
# tall for a TopVia1 over it in a 7.56 um cell (4.13 um at most: the TopVia1's TopMetal1 0.82
# under the top edge, its Vmim 1.117 below the TopVia1, its plate 0.12 over the bottom edge),
# so its TopVia1 sits in a gap between the MIMs (fl::boost_caps): Cneg's plate 0.18 um from the
# left edge, the gap (island 0.29 from Cneg's plate, Cneg's TopMetal1 0.65 from Cpos's MIM:
# 2.48 um between the MIMs), Cpos (4.0 um) with its TopVia1 over it, its plate 0.22 um from the
# right edge. Twenty-five sites are 0.27 um short (0.07 um even with the island and TopMetal1
# set diagonally past the MIM corners); side by side, on 10.2 um of plate, no TopVia1 fits.
# The whole cell is drawn by fl::boost_driver (layout/fl_boost.tcl), which fl_bufrc_conv_4 shares:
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
fl::begin fl_bufrc_ee_4 26
set sizes [dict create \
    push [dict create pass_out 0.30 pass_b2 0.30 keeper 0.30 pre_out 1.12 pre_b2 0.30] \
    pull [dict create pass_out 0.40 pass_b2 0.30 keeper 0.30 pre_out 0.74 pre_b2 0.30] \
    inv_nf 2 inv_wn 0.74 inv_wp 1.12 \
    out_nf 4 out_wn 0.74 out_wp 1.12 \
    cneg 4.4 cpos 4.0 capnames {cneg cpos}]
# The push-up half's output column (the pull-down half's sits 1.21 right of it, as near as the vn
# riser allows: every fF on vp or vn is precharged to the opposite rail and costs about 20 mV of
# boost). It sets where the caps go (fl::boost_caps): its vneg1 stack takes Cneg's TopVia1, and
# Cneg must fit left of it. Nine sites right of x 2.57 (a whole number, so the devices keep
# their places against the n-tap contacts) put it 0.11 um right of the nearest such place, and
# leave Cpos its plate 0.22 um from the right edge of 26 sites.
fl::boost_driver ee $sizes [expr {2.57 + 9 * $fl::GRID}]
