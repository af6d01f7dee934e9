* fl_bufrc_plain_8: tapered two-stage buffer, X = A, drive 8 (output stage as sg13g2_buf_8).
* Schematic written from the circuit: stage 1 (MN1/MP1) drives the inner node n1, stage 2
* (MN2/MP2) drives X. Output pair NMOS 5.92 / PMOS 8.96 um, as sg13g2_buf_8's.
* First stage NMOS 3.60 / PMOS 5.66 um (sg13g2_buf_8: 2.22 / 3.36); output over first stage:
* NMOS 1.6, PMOS 1.6. Sized on the extracted cell against sg13g2_buf_8 from the kit's netlist
* (line bench, typ, 2 mm and 16 mm); each of our fingers is one device to the models, which give a
* single-finger device more gate capacitance than a finger of the kit's multi-finger devices
* (sg13g2_buf_8 written as single fingers is 10 % slower on 2 mm). With the kit's first stage the
* cell was 16 % / 11 % slower on 2 mm (rise / fall); NMOS 1.92 (one row) 20 % slower on the rise;
* NMOS 3.84 / PMOS 4.36 5 % slower on the fall; 3.60 / 5.66 (PMOS at the most the first-stage
* lines take) is 2.7 % / 3.2 % faster on 2 mm and 1.7 % / 2.6 % on 16 mm.
* Layout (layout/fl_plain.tcl, fl::plain 8, eight sites): MN1 four fingers of 0.90 (both rows),
* MP1 0.98 + 1.24 on the first line and one 3.44 finger through the VDD rail; MN2 seven fingers
* (0.85 x 4, 0.84 x 3), MP2 three 2.24 fingers through the VDD rail and 1.12 + 1.12 on the last
* line.
.subckt fl_bufrc_plain_8 A X VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=4 m=1
XMP1 n1 A VDD VDD sg13_lv_pmos w=5.66u l=0.13u ng=3 m=1
XMN2 X n1 VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=7 m=1
XMP2 X n1 VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=5 m=1
.ends fl_bufrc_plain_8
