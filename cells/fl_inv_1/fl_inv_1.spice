* fl_inv_1: inverter, Y = !A, drive 1 (devices as sg13g2_inv_1: NMOS 0.74, PMOS 1.12 um).
* Schematic written from the circuit: MN pulls Y to VSS while A is high, MP to VDD while A
* is low; one finger each. The smallest logic cell of flboost (OpenROAD's repair steps use it).
* Layout (layout/fl_logic.tcl, fl::inverter): three sites, both devices in the lower half, the
* pins A (upper half) and Y (lower gap) Metal1 bars over both inner tracks.
.subckt fl_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends fl_inv_1
