* fl_bufrc_plain_4: tapered two-stage buffer, X = A, drive 4 (output stage as sg13g2_buf_4).
* Schematic written from the circuit: stage 1 (1 finger each) drives the inner node n1,
* stage 2 (4 fingers each) drives X. Taper 4. Double height: stage 2 in the lower row,
* stage 1 in the upper row.
.subckt fl_bufrc_plain_4 A X VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XMP2 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ends fl_bufrc_plain_4
