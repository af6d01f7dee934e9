# fl_tielo: tie-low cell, L_LO = 0 through an NMOS whose gate a diode-connected PMOS holds high;
# no gate on a rail. Three sites, drawn by fl::tie (layout/fl_logic.tcl).
fl::begin fl_tielo 3
fl::tie lo 0.30 0.74
