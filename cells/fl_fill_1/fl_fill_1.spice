* fl_fill_1: double-height filler: no devices, rails and taps only.
.subckt fl_fill_1 VDD VSS
.ends fl_fill_1
