* fl_tap: double-height well and substrate tap: no devices; its taps tie NWell to VDD and the substrate to VSS.
.subckt fl_tap VDD VSS
.ends fl_tap
