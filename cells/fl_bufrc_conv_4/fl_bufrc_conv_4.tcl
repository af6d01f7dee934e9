# fl_bufrc_conv_4: the conventional bootstrapped driver (Lu & Chuang's Figure 1, as read in
# fl_bufrc_conv_4.spice), X = A, drive 4. Drawn by fl::boost_driver (layout/fl_boost.tcl) as
# fl_bufrc_ee_4 is: the same output pair, inverter, caps (Cbp = ee's Cneg 4.4 um, Cbn = ee's
# Cpos 4.0 um, on the shared vx plate) and rails, taps and pins; only the bootstrap block differs
# (fl::conv_block): MN3 MN4 MN2 / MP2 MP4 MP3 in one three-gate chain across row 1, the vx gate
# of MN4 and MP4 crossing the VDD rail to a contact in row 0, joined there to the inverter.
# Twenty-six sites, as ee_4: the caps set the width (Cbp's TopVia1 in a gap beside it over
# v2p's stack, Cbp's plate 0.12 um or more from the left edge, Cbn right of the gap).
fl::begin fl_bufrc_conv_4 26
set sizes [dict create \
    push [dict create pass 0.30 keeper 0.30 pre 1.12] \
    pull [dict create pass 0.40 keeper 0.30 pre 0.74] \
    inv_nf 2 inv_wn 0.74 inv_wp 1.12 \
    out_nf 4 out_wn 0.74 out_wp 1.12 \
    cneg 4.4 cpos 4.0 capnames {cbp cbn}]
# The chain's first column (v1p). Cbp must fit left of v2p's stack (c1 = this + 0.51 >= 6.27)
# and Cbn right of the gap (c1 <= 6.48 in 26 sites).
fl::boost_driver conv $sizes 5.85
