# fl_tiehi: tie-high cell, L_HI = 1 through a PMOS whose gate a diode-connected NMOS holds low;
# no gate on a rail. Three sites, drawn by fl::tie (layout/fl_logic.tcl).
fl::begin fl_tiehi 3
fl::tie hi 0.74 1.12
