* fl_bufrc_ee_16: leakage-free ("energy efficient") bootstrapped driver of Lu & Chuang
* ("Energy Efficient Bootstrapped CMOS Large RC-Load Driver Circuit for Ultra Low-Voltage VLSI",
* J. Low Power Electron. Appl., 2012, Figure 2), X = A, drive 16, for
* sg13_lv devices. The circuit is fl_bufrc_ee_4's (every device and the reason for each
* connection: cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice), scaled to drive 16:
*   T1 = input low, settled (boosted state of the pull-down side: vn, vpos1, vpos2 > VDD)
*   T2 = input high, settled (boosted state of the push-up side: vp, vneg1, vneg2 < 0)
* Bodies: every NMOS at VSS, every PMOS at VDD.
* Sizes, from drive 4 (layout/fl_boost.tcl, fl::boost_sizes):
*  - output pair as the kit's sg13g2_buf_16 output stage: 16 fingers of 0.74 / 1.12 um;
*  - inverter A -> vx four times ee_4's (its load, the caps' bottom plate, grows so): 8 fingers;
*  - the devices that carry the boosted charge four times ee_4's: the pass devices onto MP1's /
*    MN1's gates (MN4, MP4), the precharge devices of those gates (MP2, MN2) and the keepers that
*    precharge the caps (MN5, MP5); the b2 devices (MN6, MP3 / MP6, MN3), which only switch the
*    keepers' gates, stay as ee_4's; MP5, which precharges Cpos to VDD, is 1.5 times that again
*    (0.45 um a unit): with 0.30 um it leaves Cpos short of VDD at the end of a 100 ns half
*    period at ss / -40 C / 0.54 V, and the boost starts low;
*  - caps as 6.12 um tall rectangles (the tallest a MIM over the cell may be), sized on the
*    extracted cell: every boosted node at least 0.15 V past its rail at the slow corner (BOOST_MIN_V
*    0.10 V and 50 mV, as ee_4 keeps), boosted levels after their edge at most 0.19 V past the rail at typ (FWD_BIAS_MAX_V 0.30 V):
*    Cneg 10.50 x 6.12 um (64.3 um^2), Cpos 8.95 x 6.12 um (54.8 um^2).
* NMOS fingers <= 0.74 um, PMOS <= 1.12 um, l = 0.13 um. as/ad/ps/pd are left to the kit's
* model until extraction. cap_cmim: w along x, l along y of the layout.
* cap_cmim needs `.lib cornerCAP.lib <KEY_CAP of the corner>` in a bench, besides cornerMOSlv.lib.
.subckt fl_bufrc_ee_16 A X VDD VSS
* --- basic driver block ---
* MP1: pushes X up. Gate vp: VDD at T1 (off), boosted below ground at T2 (under-drive).
XMP1 X vp VDD VDD sg13_lv_pmos w=17.92u l=0.13u ng=16
* MN1: pulls X down. Gate vn: boosted above VDD at T1 (over-drive), 0 at T2 (off).
XMN1 X vn VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=16
* --- inverter A -> vx: drives the bottom plates of Cneg and Cpos ---
XMPI vx A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
XMNI vx A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
* --- push-up bootstrap block (vp, vneg1, vneg2; boosted below ground at T2) ---
* MP2: VDD -> vp, gate A. On at T1 (vp = VDD, MP1 off); off at T2.
XMP2 vp A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
* MN4: vp <-> vneg1, gate A. Off at T1; on at T2, passes the below-ground vneg1 to vp.
XMN4 vp A vneg1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=4
* MP3: VDD -> vneg2, gate A. On at T1, holds vneg2 = VDD so MN5 conducts; off at T2.
XMP3 vneg2 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* MN5: vneg1 -> VSS, gate vneg2. On at T1: sets vneg1 to 0 V (Cneg stores VDD*Cneg). At T2
* its gate vneg2 equals its source vneg1: off, no leakage path.
XMN5 vneg1 vneg2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=4
* MN6: vneg1 <-> vneg2, gate A. Off at T1; on at T2: equalizes vneg1 and vneg2, cutting MN5 off.
XMN6 vneg2 A vneg1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* Cneg: vneg1 to vx. At the input rise vx falls VDD -> 0 and couples vneg1 0 -> below ground.
XCNEG vneg1 vx cap_cmim w=10.50u l=6.12u
* --- pull-down bootstrap block (vn, vpos1, vpos2; boosted above VDD at T1), the complement ---
* MN2: vn -> VSS, gate A. Off at T1; on at T2 (vn = 0, MN1 off).
XMN2 vn A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
* MP4: vn <-> vpos1, gate A. On at T1: vn follows the boosted vpos1; off at T2.
XMP4 vn A vpos1 VDD sg13_lv_pmos w=1.60u l=0.13u ng=4
* MN3: vpos2 -> VSS, gate A. Off at T1; on at T2, holds vpos2 = 0 so MP5 conducts.
XMN3 vpos2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* MP5: vpos1 -> VDD, gate vpos2. On at T2: precharges vpos1 to VDD. At T1 gate = source: off.
XMP5 vpos1 vpos2 VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=4
* MP6: vpos1 <-> vpos2, gate A. On at T1 (equalizes vpos2 with vpos1, cutting MP5 off); off at T2.
XMP6 vpos2 A vpos1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* Cpos: vpos1 to vx. At the input fall vx rises 0 -> VDD and couples vpos1 VDD -> above VDD.
XCPOS vpos1 vx cap_cmim w=8.95u l=6.12u
.ends fl_bufrc_ee_16
