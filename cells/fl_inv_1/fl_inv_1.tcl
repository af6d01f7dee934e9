# fl_inv_1: double-height inverter of drive 1, Y = !A (devices as sg13g2_inv_1's), three sites.
# Drawn by fl::inverter (layout/fl_logic.tcl).
fl::begin fl_inv_1 3
fl::inverter 0.74 1.12
