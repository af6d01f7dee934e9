# fl_bufrc_plain_4: tapered two-stage buffer, X = A, drive 4, 5 sites (sg13g2_buf_4's output
# stage). Drawn by fl::plain (layout/fl_plain.tcl, sizes in its table fl::PLAIN); the schematic
# fl_bufrc_plain_4.spice gives the circuit and the first stage's sizing.
fl::begin fl_bufrc_plain_4 5
fl::plain 4
