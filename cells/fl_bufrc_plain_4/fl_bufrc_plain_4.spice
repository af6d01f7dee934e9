* fl_bufrc_plain_4: tapered two-stage buffer, X = A, drive 4 (output stage as sg13g2_buf_4).
* Schematic written from the circuit: stage 1 (MN1/MP1) drives the inner node n1, stage 2
* (MN2/MP2) drives X. Output pair NMOS 2.96 / PMOS 4.48 um, as sg13g2_buf_4's.
* First stage NMOS 1.29 / PMOS 2.48 um (sg13g2_buf_4: 0.74 / 1.68); output over first stage:
* NMOS 2.3, PMOS 1.8. Sized on the extracted cell against sg13g2_buf_4 from the kit's netlist
* (line bench, typ corner, 2 mm and 16 mm): near threshold n1 is a visible part of the far-end
* delay, and each of our fingers is one device to the models, which give a single-finger device
* more gate capacitance than a finger of the kit's multi-finger devices (the kit's own buf_4
* written as single fingers is 5 to 7 % slower on 2 mm). With the kit's first stage the cell was
* 11 % / 8 % slower on 2 mm (rise / fall); NMOS 0.96 / PMOS 2.48 (the most PMOS the floorplan
* gives one first-stage line) 2 % slower on the rise; less PMOS moved the loss to the fall; an
* upper-row NMOS of 0.45 (NMOS 1.29) makes both edges faster: 5 % / 0.4 % on 2 mm, 1.6 % / 1.1 %
* on 16 mm.
* Layout (layout/fl_plain.tcl, fl::plain 4, five sites): MN1 0.84 (lower row) + 0.45 (upper),
* MP1 1.24 under and 1.24 over the VDD rail, MN2 0.96 + 0.96 + 0.52 + 0.52, MP2 one 2.29 finger
* through the VDD rail and 1.23 + 0.96 on the last line.
.subckt fl_bufrc_plain_4 A X VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=1.29u l=0.13u ng=2 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMN2 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XMP2 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=3 m=1
.ends fl_bufrc_plain_4
