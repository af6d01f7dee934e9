# fl_fill_2: double-height filler, two sites. Rails, taps and NWell only, so a row stays
# continuous and tapped wherever it is placed.
fl::begin fl_fill_2 2
property LEFclass "CORE SPACER"
fl::rails
fl::taps
fl::nwell
fl::supply_pins 1 2
