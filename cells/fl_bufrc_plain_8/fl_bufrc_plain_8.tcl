# fl_bufrc_plain_8: tapered two-stage buffer, X = A, drive 8, 8 sites (sg13g2_buf_8's output
# stage). Drawn by fl::plain (layout/fl_plain.tcl, sizes in its table fl::PLAIN); the schematic
# fl_bufrc_plain_8.spice gives the circuit and the first stage's sizing.
fl::begin fl_bufrc_plain_8 8
fl::plain 8
