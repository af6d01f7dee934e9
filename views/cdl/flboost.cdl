* flboost CDL for the kit's KLayout LVS (signoff/cdl/make_cdl.py, from
* cells/<cell>/<cell>.spice in cells/CELLS order); do not edit.

************************************************************************
* Cell Name:    fl_tap
************************************************************************

.SUBCKT fl_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Cell Name:    fl_fill_1
************************************************************************

.SUBCKT fl_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Cell Name:    fl_fill_2
************************************************************************

.SUBCKT fl_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

************************************************************************
* Cell Name:    fl_tiehi
************************************************************************

.SUBCKT fl_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MND n0 n0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO L_HI n0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

************************************************************************
* Cell Name:    fl_tielo
************************************************************************

.SUBCKT fl_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MPD n0 n0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNO L_LO n0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS

************************************************************************
* Cell Name:    fl_inv_1
************************************************************************

.SUBCKT fl_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

************************************************************************
* Cell Name:    fl_bufrc_ee_4
************************************************************************

.SUBCKT fl_bufrc_ee_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 X vp VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN1 X vn VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MPI vx A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MNI vx A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP2 vp A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 vp A vneg1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 vneg2 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 vneg1 vneg2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 vneg2 A vneg1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
CNEG vneg1 vx cap_cmim w=4.40u l=4.40u m=1
MN2 vn A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 vn A vpos1 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MN3 vpos2 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 vpos1 vpos2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP6 vpos2 A vpos1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
CPOS vpos1 vx cap_cmim w=4.000u l=4.000u m=1
.ENDS

************************************************************************
* Cell Name:    fl_bufrc_ee_8
************************************************************************

.SUBCKT fl_bufrc_ee_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 X vp VDD VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=8
MN1 X vn VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=8
MPI vx A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MNI vx A VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP2 vp A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN4 vp A vneg1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=2
MP3 vneg2 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 vneg1 vneg2 VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=2
MN6 vneg2 A vneg1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
CNEG vneg1 vx cap_cmim w=5.30u l=6.12u m=1
MN2 vn A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP4 vn A vpos1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=2
MN3 vpos2 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 vpos1 vpos2 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=2
MP6 vpos2 A vpos1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
CPOS vpos1 vx cap_cmim w=4.55u l=6.12u m=1
.ENDS

************************************************************************
* Cell Name:    fl_bufrc_ee_16
************************************************************************

.SUBCKT fl_bufrc_ee_16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 X vp VDD VDD sg13_lv_pmos m=1 w=17.92u l=130.00n ng=16
MN1 X vn VSS VSS sg13_lv_nmos m=1 w=11.84u l=130.00n ng=16
MPI vx A VDD VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=8
MNI vx A VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=8
MP2 vp A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN4 vp A vneg1 VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=4
MP3 vneg2 A VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 vneg1 vneg2 VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=4
MN6 vneg2 A vneg1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
CNEG vneg1 vx cap_cmim w=10.50u l=6.12u m=1
MN2 vn A VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP4 vn A vpos1 VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=4
MN3 vpos2 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP5 vpos1 vpos2 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=4
MP6 vpos2 A vpos1 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
CPOS vpos1 vx cap_cmim w=8.95u l=6.12u m=1
.ENDS

************************************************************************
* Cell Name:    fl_bufrc_conv_4
************************************************************************

.SUBCKT fl_bufrc_conv_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 X v1p VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN1 X v1n VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MPI vx A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MNI vx A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP2 v1p A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 v1p A v2p VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 v2p vx VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
CBP v2p vx cap_cmim w=4.40u l=4.40u m=1
MN2 v1n A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 v1n A v2n VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP4 v2n vx VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
CBN v2n vx cap_cmim w=4.000u l=4.000u m=1
.ENDS

************************************************************************
* Cell Name:    fl_bufrc_conv_8
************************************************************************

.SUBCKT fl_bufrc_conv_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 X v1p VDD VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=8
MN1 X v1n VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=8
MPI vx A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MNI vx A VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP2 v1p A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN3 v1p A v2p VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=2
MN4 v2p vx VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=2
CBP v2p vx cap_cmim w=4.60u l=6.12u m=1
MN2 v1n A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP3 v1n A v2n VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=2
MP4 v2n vx VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=2
CBN v2n vx cap_cmim w=3.80u l=6.12u m=1
.ENDS

************************************************************************
* Cell Name:    fl_bufrc_conv_16
************************************************************************

.SUBCKT fl_bufrc_conv_16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 X v1p VDD VDD sg13_lv_pmos m=1 w=17.92u l=130.00n ng=16
MN1 X v1n VSS VSS sg13_lv_nmos m=1 w=11.84u l=130.00n ng=16
MPI vx A VDD VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=8
MNI vx A VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=8
MP2 v1p A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN3 v1p A v2p VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=4
MN4 v2p vx VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=4
CBP v2p vx cap_cmim w=9.60u l=6.12u m=1
MN2 v1n A VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP3 v1n A v2n VDD sg13_lv_pmos m=1 w=1.60u l=130.00n ng=4
MP4 v2n vx VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=4
CBN v2n vx cap_cmim w=8.40u l=6.12u m=1
.ENDS

************************************************************************
* Cell Name:    fl_bufrc_plain_16
************************************************************************

.SUBCKT fl_bufrc_plain_16 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=7.68u l=130.00n ng=8
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=12.54u l=130.00n ng=5
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=11.84u l=130.00n ng=13
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=17.92u l=130.00n ng=7
.ENDS

************************************************************************
* Cell Name:    fl_bufrc_plain_8
************************************************************************

.SUBCKT fl_bufrc_plain_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=3.60u l=130.00n ng=4
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=5.66u l=130.00n ng=3
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=5.92u l=130.00n ng=7
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=8.96u l=130.00n ng=5
.ENDS

************************************************************************
* Cell Name:    fl_bufrc_plain_4
************************************************************************

.SUBCKT fl_bufrc_plain_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=1.29u l=130.00n ng=2
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=2.48u l=130.00n ng=2
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=3
.ENDS
