* fl_fill_2: double-height filler: no devices, rails and taps only.
.subckt fl_fill_2 VDD VSS
.ends fl_fill_2
