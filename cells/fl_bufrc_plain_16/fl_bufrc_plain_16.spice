* fl_bufrc_plain_16: tapered two-stage buffer, X = A, drive 16 (output stage as sg13g2_buf_16).
* Schematic written from the circuit: stage 1 (MN1/MP1) drives the inner node n1, stage 2
* (MN2/MP2) drives X. Output pair NMOS 11.84 / PMOS 17.92 um, as sg13g2_buf_16's.
* First stage NMOS 7.68 / PMOS 12.54 um (sg13g2_buf_16: 4.44 / 6.72); output over first stage:
* NMOS 1.5, PMOS 1.4. Sized on the extracted cell against sg13g2_buf_16 from the kit's netlist
* (line bench, typ, 2 mm and 16 mm); each of our fingers is one device to the models, which give a
* single-finger device more gate capacitance than a finger of the kit's multi-finger devices
* (sg13g2_buf_16 written as single fingers is 15 % slower on 2 mm), so the first stage makes up
* for it. With the kit's first stage the cell was 23 % / 16 % slower on 2 mm (rise / fall);
* NMOS 7.68 / PMOS 9.68 was 7 % faster on the rise but 3 % slower on the fall; 7.68 / 12.54 (both
* at the most the first-stage lines take) is 4.5 % / 6.4 % faster on 2 mm, 2.6 % / 4.5 % on 16 mm.
* Layout (layout/fl_plain.tcl, fl::plain 16, fourteen sites): MN1 eight fingers of 0.96 (both
* rows), MP1 0.98 + 1.24 on the first line and three 3.44 fingers through the VDD rail; MN2
* thirteen fingers (0.91 x 12, 0.92), MP2 seven 2.56 fingers through the VDD rail.
.subckt fl_bufrc_plain_16 A X VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=7.68u l=0.13u ng=8 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=12.54u l=0.13u ng=5 m=1
XMN2 X n1 VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=13 m=1
XMP2 X n1 VDD VDD sg13_lv_pmos w=17.92u l=0.13u ng=7 m=1
.ends fl_bufrc_plain_16
