* fl_tielo: tie-low cell, L_LO = VSS through a transistor, never a gate on a rail.
* Schematic written from the circuit: MPD is diode-connected (gate and drain on the inner node
* n0, source VDD): it holds n0 near VDD (it conducts whenever n0 falls, nothing but leakage
* pulls n0 down). MNO, gate n0, source VSS, drives L_LO low. Two devices where the kit's
* sg13g2_tielo has four; MPD as the kit's diode (0.30 um), MNO 0.74 um (the kit's 0.88).
* Layout (layout/fl_logic.tcl, fl::tie lo): three sites, MPD under the VDD rail, MNO in the
* upper row, one gate line.
.subckt fl_tielo L_LO VDD VSS
XMPD n0 n0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNO L_LO n0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends fl_tielo
