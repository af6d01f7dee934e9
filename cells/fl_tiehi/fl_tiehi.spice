* fl_tiehi: tie-high cell, L_HI = VDD through a transistor, never a gate on a rail.
* Schematic written from the circuit: MND is diode-connected (gate and drain on the inner node
* n0, source VSS): it holds n0 near VSS (it conducts whenever n0 rises, nothing but leakage
* pulls n0 up). MPO, gate n0, source VDD, drives L_HI high. Two devices where the kit's
* sg13g2_tiehi has four; MPO as the kit's output (1.12 um). MND is 0.74 um: the lower n0 sits,
* the harder MPO drives, and at the slow corner (ss, -40 C, 0.54 V) n0 rests where MND's
* subthreshold current meets what leaks into n0: with a 0.30 um MND, L_HI sagged 5.4 mV under a
* 1 nA load (the limit, TIE_TOL, is 1 % of VDD: 5.4 mV); with 0.74 um, 1.8 mV (schematic).
* Layout (layout/fl_logic.tcl, fl::tie hi): three sites, MND in the lower row, MPO over the VDD
* rail, one gate line.
.subckt fl_tiehi L_HI VDD VSS
XMND n0 n0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPO L_HI n0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends fl_tiehi
