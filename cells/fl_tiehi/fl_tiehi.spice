* fl_tiehi: tie-high cell, L_HI = VDD through a transistor, never a gate on a rail.
* Schematic written from the circuit: MND is diode-connected (gate and drain on the inner node
* n0, source VSS): it holds n0 near VSS (it conducts whenever n0 rises, nothing but leakage
* pulls n0 up). MPO, gate n0, source VDD, drives L_HI high. Two devices where the kit's
* sg13g2_tiehi has four; MND as the kit's diode (0.30 um), MPO as the kit's output (1.12 um).
* Layout (layout/fl_logic.tcl, fl::tie hi): three sites, MND in the lower row, MPO over the VDD
* rail, one gate line.
.subckt fl_tiehi L_HI VDD VSS
XMND n0 n0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPO L_HI n0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends fl_tiehi
