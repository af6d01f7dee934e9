# fl_fill_1: double-height filler, one site. Rails, taps and NWell only, so a row stays
# continuous and tapped wherever it is placed.
fl::begin fl_fill_1 1
property LEFclass "CORE SPACER"
fl::rails
fl::taps
fl::nwell
fl::supply_pins 1 2
