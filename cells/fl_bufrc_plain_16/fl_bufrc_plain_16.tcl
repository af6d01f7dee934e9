# fl_bufrc_plain_16: tapered two-stage buffer, X = A, drive 16, 14 sites (sg13g2_buf_16's output
# stage). Drawn by fl::plain (layout/fl_plain.tcl, sizes in its table fl::PLAIN); the schematic
# fl_bufrc_plain_16.spice gives the circuit and the first stage's sizing.
fl::begin fl_bufrc_plain_16 14
fl::plain 16
