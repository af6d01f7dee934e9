* flboost schematics (cells/<cell>/<cell>.spice, concatenated by make); do not edit.

* fl_tap: double-height well and substrate tap: no devices; its taps tie NWell to VDD and the substrate to VSS.
.subckt fl_tap VDD VSS
.ends fl_tap

* fl_fill_1: double-height filler: no devices, rails and taps only.
.subckt fl_fill_1 VDD VSS
.ends fl_fill_1

* fl_fill_2: double-height filler: no devices, rails and taps only.
.subckt fl_fill_2 VDD VSS
.ends fl_fill_2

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

* fl_inv_1: inverter, Y = !A, drive 1 (devices as sg13g2_inv_1: NMOS 0.74, PMOS 1.12 um).
* Schematic written from the circuit: MN pulls Y to VSS while A is high, MP to VDD while A
* is low; one finger each. The smallest logic cell of flboost (OpenROAD's repair steps use it).
* Layout (layout/fl_logic.tcl, fl::inverter): three sites, both devices in the lower half, the
* pins A (upper half) and Y (lower gap) Metal1 bars over both inner tracks.
.subckt fl_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends fl_inv_1

* fl_bufrc_ee_4: leakage-free ("energy efficient") bootstrapped driver of Lu & Chuang
* ("Energy Efficient Bootstrapped CMOS Large RC-Load Driver Circuit for Ultra Low-Voltage VLSI",
* J. Low Power Electron. Appl., 2012, Figure 2), X = A, drive 4, for
* sg13_lv devices. The paper's Figure 2 is not in the text: the circuit below is rebuilt from
* Section 2 (device list, the T1/T2 walk-through) and Table 1, and checked by simulation.
*   T1 = input low, settled (boosted state of the pull-down side: vn, vpos1, vpos2 > VDD)
*   T2 = input high, settled (boosted state of the push-up side: vp, vneg1, vneg2 < 0)
* Bodies: every NMOS at VSS, every PMOS at VDD (the paper's source-body ties of MN4-MN6 are
* drawn in a bulk process as body at GND, as the paper's own chip did). Where the text's loose
* "the rest transistors are on" at T1 disagrees with Table 1 (MP5), Table 1 is followed: MP5
* has gate = source = vpos1/vpos2 at T1 (Vsg = 0, off), which is what lets the text's "no
* discharging current path from Vpos1, Vpos2 and Vn" hold.
* Boost capacitors: cap_cmim over the cell (PLUS = top plate, TopMetal1, on the boosted node;
* MINUS = bottom plate, Metal5, on vx, so the bottom plate's parasitic loads the inverter, not
* the boosted node). MIM, not MOS caps: |Vgs| of a MOS cap here never exceeds VDD, so it works
* near threshold; sized for the same typical boost, at the slow corner it collapses (vneg1
* -0.09 V, vpos1 VDD+0.08 V against the MIM's -0.24 V, VDD+0.25 V; 16 mm delay 30 ns vs 8.0 ns;
* reports/ee_design.md, `make ee-design`).
* Sizes: output stage as fl_bufrc_plain_4; NMOS fingers <= 0.74 um, PMOS <= 1.12 um, l = 0.13 um.
* Cneg 4.4 x 4.4 um, Cpos 4.0 x 4.0 um: after extraction every boosted node passes its rail by
* >= 0.10 V at the slow corner, and after the edge that boosts it stays within 0.30 V of it at the
* typical one; over the whole settled cycle vneg2 passes 0.30 V (a listed miss of GAPS.md).
* as/ad/ps/pd are left to the kit's model (computed from w and ng) until extraction.
* cap_cmim needs `.lib cornerCAP.lib <KEY_CAP of the corner>` in a bench, besides cornerMOSlv.lib.
.subckt fl_bufrc_ee_4 A X VDD VSS
* --- basic driver block ---
* MP1: pushes X up. Gate vp: VDD at T1 (off), boosted below ground at T2 (under-drive).
XMP1 X vp VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
* MN1: pulls X down. Gate vn: boosted above VDD at T1 (over-drive), 0 at T2 (off).
XMN1 X vn VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
* --- inverter A -> vx: drives the bottom plates of Cneg and Cpos (at T1 "Vx is at 0.3 V",
* the paper's VDD; at T2 "Vx is pulled down to 0 V") ---
XMPI vx A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XMNI vx A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
* --- push-up bootstrap block (vp, vneg1, vneg2; boosted below ground at T2) ---
* MP2: VDD -> vp, gate A. On at T1 (vp = VDD, MP1 off); off at T2 (Table 1 rising:
* Vsg = V(vp) - V(A) ~ -2VDD < 0).
XMP2 vp A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* MN4: vp <-> vneg1, gate A. Off at T1 (text); on at T2 ("MN6 and MN4 turn on"), passes the
* below-ground vneg1 to vp.
XMN4 vp A vneg1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* MP3: VDD -> vneg2, gate A. On at T1 ("MP3 and MN5 ... are on"), holds vneg2 = VDD so MN5
* conducts; off at T2 ("MP3 and MP2 are off"; Table 1 rising: Vsg ~ -2VDD < 0).
XMP3 vneg2 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* MN5: vneg1 -> VSS, gate vneg2. On at T1: sets the top side of Cneg, vneg1, to 0 V (Cneg
* stores VDD*Cneg). At T2 its gate vneg2 equals its source vneg1 (Table 1: Vgs = 0,
* |Vds| ~ VDD): off, the leakage path of the conventional driver's MN4 is gone.
XMN5 vneg1 vneg2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* MN6: vneg1 <-> vneg2, gate A. Off at T1 (text); on at T2: "equalizing voltages of Vneg1
* and Vneg2" cuts MN5 off ("Vp and Vneg2 are also coupled to near -VDD"). The text names
* vneg1 as MN6's other side (vp would also do at T2, through MN4; vneg1 is the direct one).
XMN6 vneg2 A vneg1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* Cneg: vneg1 to vx. At the input rise vx falls VDD -> 0 and couples vneg1 0 -> below ground.
XCNEG vneg1 vx cap_cmim w=4.4u l=4.4u
* --- pull-down bootstrap block (vn, vpos1, vpos2; boosted above VDD at T1), the complement ---
* MN2: vn -> VSS, gate A. Off at T1 (text; Table 1 falling: Vgs = V(A) - V(vn) ~ -2VDD < 0);
* on at T2 (vn = 0, MN1 off).
XMN2 vn A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* MP4: vn <-> vpos1, gate A. On at T1 ("the fact that MP4 is on"): vn follows the boosted
* vpos1; off at T2.
XMP4 vn A vpos1 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
* MN3: vpos2 -> VSS, gate A. Off at T1 (text; Table 1 falling: Vgs ~ -2VDD < 0); on at T2,
* holds vpos2 = 0 so MP5 conducts.
XMN3 vpos2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* MP5: vpos1 -> VDD, gate vpos2. On at T2: precharges vpos1 to VDD (Cpos stores VDD*Cpos).
* At T1 gate vpos2 = source vpos1 (Table 1 falling: Vsg = 0): off, no discharge path.
XMP5 vpos1 vpos2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* MP6: vpos1 <-> vpos2, gate A. On at T1 (equalizes vpos2 with vpos1, cutting MP5 off);
* off at T2.
XMP6 vpos2 A vpos1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* Cpos: vpos1 to vx. At the input fall vx rises 0 -> VDD and couples vpos1 VDD -> above VDD.
XCPOS vpos1 vx cap_cmim w=4.0u l=4.0u
.ends fl_bufrc_ee_4

* fl_bufrc_ee_8: leakage-free ("energy efficient") bootstrapped driver of Lu & Chuang
* ("Energy Efficient Bootstrapped CMOS Large RC-Load Driver Circuit for Ultra Low-Voltage VLSI",
* J. Low Power Electron. Appl., 2012, Figure 2), X = A, drive 8, for
* sg13_lv devices. The circuit is fl_bufrc_ee_4's (every device and the reason for each
* connection: cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice), scaled to drive 8:
*   T1 = input low, settled (boosted state of the pull-down side: vn, vpos1, vpos2 > VDD)
*   T2 = input high, settled (boosted state of the push-up side: vp, vneg1, vneg2 < 0)
* Bodies: every NMOS at VSS, every PMOS at VDD.
* Sizes, from drive 4 (layout/fl_boost.tcl, fl::boost_sizes):
*  - output pair as the kit's sg13g2_buf_8 output stage: 8 fingers of 0.74 / 1.12 um;
*  - inverter A -> vx twice ee_4's (its load, the caps' bottom plate, doubles): 4 fingers;
*  - the devices that carry the boosted charge twice ee_4's: the pass devices onto MP1's / MN1's
*    gates (MN4, MP4), the precharge devices of those gates (MP2, MN2) and the keepers that
*    precharge the caps (MN5, MP5); the b2 devices (MN6, MP3 / MP6, MN3), which only switch the
*    keepers' gates, stay as ee_4's; MP5, which precharges
*    Cpos to VDD, is 1.5 times that again (0.45 um a unit): with 0.30 um it leaves Cpos short of
*    VDD at the end of a 100 ns half period at ss / -40 C / 0.54 V, and the boost starts low;
*  - caps as 6.12 um tall rectangles (the tallest a MIM over the cell may be), sized on the
*    extracted cell: every boosted node at least 0.15 V past its rail at the slow corner (BOOST_MIN_V
*    0.10 V and 50 mV, as ee_4 keeps), boosted levels after their edge at most 0.20 V past the rail at typ (FWD_BIAS_MAX_V 0.30 V):
*    Cneg 5.30 x 6.12 um (32.4 um^2), Cpos 4.55 x 6.12 um (27.8 um^2).
* NMOS fingers <= 0.74 um, PMOS <= 1.12 um, l = 0.13 um. as/ad/ps/pd are left to the kit's
* model until extraction. cap_cmim: w along x, l along y of the layout.
* cap_cmim needs `.lib cornerCAP.lib <KEY_CAP of the corner>` in a bench, besides cornerMOSlv.lib.
.subckt fl_bufrc_ee_8 A X VDD VSS
* --- basic driver block ---
* MP1: pushes X up. Gate vp: VDD at T1 (off), boosted below ground at T2 (under-drive).
XMP1 X vp VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
* MN1: pulls X down. Gate vn: boosted above VDD at T1 (over-drive), 0 at T2 (off).
XMN1 X vn VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
* --- inverter A -> vx: drives the bottom plates of Cneg and Cpos ---
XMPI vx A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
XMNI vx A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
* --- push-up bootstrap block (vp, vneg1, vneg2; boosted below ground at T2) ---
* MP2: VDD -> vp, gate A. On at T1 (vp = VDD, MP1 off); off at T2.
XMP2 vp A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
* MN4: vp <-> vneg1, gate A. Off at T1; on at T2, passes the below-ground vneg1 to vp.
XMN4 vp A vneg1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=2
* MP3: VDD -> vneg2, gate A. On at T1, holds vneg2 = VDD so MN5 conducts; off at T2.
XMP3 vneg2 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* MN5: vneg1 -> VSS, gate vneg2. On at T1: sets vneg1 to 0 V (Cneg stores VDD*Cneg). At T2
* its gate vneg2 equals its source vneg1: off, no leakage path.
XMN5 vneg1 vneg2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2
* MN6: vneg1 <-> vneg2, gate A. Off at T1; on at T2: equalizes vneg1 and vneg2, cutting MN5 off.
XMN6 vneg2 A vneg1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* Cneg: vneg1 to vx. At the input rise vx falls VDD -> 0 and couples vneg1 0 -> below ground.
XCNEG vneg1 vx cap_cmim w=5.30u l=6.12u
* --- pull-down bootstrap block (vn, vpos1, vpos2; boosted above VDD at T1), the complement ---
* MN2: vn -> VSS, gate A. Off at T1; on at T2 (vn = 0, MN1 off).
XMN2 vn A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
* MP4: vn <-> vpos1, gate A. On at T1: vn follows the boosted vpos1; off at T2.
XMP4 vn A vpos1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=2
* MN3: vpos2 -> VSS, gate A. Off at T1; on at T2, holds vpos2 = 0 so MP5 conducts.
XMN3 vpos2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* MP5: vpos1 -> VDD, gate vpos2. On at T2: precharges vpos1 to VDD. At T1 gate = source: off.
XMP5 vpos1 vpos2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
* MP6: vpos1 <-> vpos2, gate A. On at T1 (equalizes vpos2 with vpos1, cutting MP5 off); off at T2.
XMP6 vpos2 A vpos1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* Cpos: vpos1 to vx. At the input fall vx rises 0 -> VDD and couples vpos1 VDD -> above VDD.
XCPOS vpos1 vx cap_cmim w=4.55u l=6.12u
.ends fl_bufrc_ee_8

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

* fl_bufrc_conv_4: the conventional bootstrapped driver that Lu & Chuang
* ("Energy Efficient Bootstrapped CMOS Large RC-Load Driver Circuit for Ultra Low-Voltage VLSI",
* J. Low Power Electron. Appl., 2012) improve on (their Figure 1, after
* Lou & Kuo 1997), X = A, drive 4, sg13_lv devices. Kept as the paper describes it, with the
* leakage paths through MN4 and MP4 that drain the boosted nodes: that is what the study compares.
* Everything but the bootstrap block is fl_bufrc_ee_4's: output pair, inverter, boost capacitors
* (Cbp = ee's Cneg, Cbn = ee's Cpos: same type, same sides).
*   T1 = input low, settled: pull-down side boosted (v1n, v2n above VDD), push-up side precharged
*   T2 = input high, settled: push-up side boosted (v1p, v2p below ground), pull-down precharged
* Figure 1 is not in the text. The reading below is rebuilt from Section 1 and Table 1:
*  - "V2p is boosted to below-ground voltage level, which is passed through an 'On' transistor
*    MN3 to node V1p": MN3 joins V2p to V1p (the gate of MP1), gate A (on at T2: Vgs ~ 2VDD).
*  - "a leakage current flows from the ground through MN4 (with its gate at the ground) to
*    charge up V2p", and Table 1 (rising): MN4 "turn ON", Vgs ~ VDD, |Vds| ~ VDD. So MN4 runs
*    from VSS to V2p, and its gate is at ground while V2p is boosted.
*  - The gate of MN4 is the inverter's output vx, not VSS. Both give "its gate at the ground"
*    at T2 (vx = 0 there) and Table 1's Vgs ~ VDD, but only vx answers how V2p is precharged
*    before each boost: at T1 vx = VDD turns MN4 on and pulls V2p to ground, so Cbp stores
*    VDD*Cbp for the next rise. With the gate tied to VSS nothing brings V2p back to ground
*    after the falling edge has coupled it up by VDD (MN4 is then off, MN3 too, V2p floats high),
*    and the cell stops switching: simulated at schematic level (make conv-reading,
*    reports/conv_reading.md) the VSS/VDD reading leaves v1n at 0 V and the output stuck, the vx
*    reading switches with both boosts. MP4 is the complement: VDD to V2n, gate vx (on at T2,
*    precharging V2n to VDD; "gate at VDD" and leaking, Vsg ~ VDD, while V2n is boosted at T1).
*  - MP2 (VDD to V1p, gate A) holds MP1 off at T1; Table 1 (rising) MP2 off with
*    Vsg = V(V1p) - V(A) ~ -2VDD at T2. MN2 (V1n to VSS, gate A) is its complement.
*  - MP3 joins V2n to V1n (gate A; on at T1), as MN3 does on the push-up side.
* Bodies: MN3, MN4 at VSS and MP3, MP4 at VDD, as the paper states (every NMOS at VSS, every
* PMOS at VDD). Capacitors: cap_cmim, PLUS = top plate on the boosted node, MINUS = bottom plate
* on vx (its parasitic loads the inverter, not the boosted node), as in fl_bufrc_ee_4.
* Sizes as fl_bufrc_ee_4's counterparts (the paper sizes both drivers alike): MP2 = ee's MP2,
* MN3 = ee's MN4 (the pass device onto MP1's gate), MN4 = ee's MN5 (the device that precharges
* the cap's top side); MN2, MP3 likewise from MN2, MP4. MP4 is 0.45 um where ee's MP5 is 0.30:
* with 0.30 um it precharged v2n only to 0.385 V within the line bench's 100 ns half period at
* ss / -40 C / 0.54 V (gate vx = 0, |Vgs| = VDD), so the next boost started low and v1n passed
* VDD by only 0.101 V after extraction (BOOST_MIN_V 0.10); with 0.45 um, +0.209 V. The larger
* drives take the same 0.45 um a unit (layout/fl_boost.tcl, fl::boost_sizes).
.subckt fl_bufrc_conv_4 A X VDD VSS
* --- basic driver block (as fl_bufrc_ee_4) ---
XMP1 X v1p VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
XMN1 X v1n VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
* --- inverter A -> vx: bottom plates of Cbp and Cbn, gates of MN4 and MP4 ---
XMPI vx A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XMNI vx A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
* --- push-up side (v1p, v2p; boosted below ground at T2) ---
* MP2: VDD -> v1p, gate A: on at T1 (MP1 off), off at T2.
XMP2 v1p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* MN3: v1p <-> v2p, gate A: off at T1, on at T2 (passes the boosted v2p to MP1's gate).
XMN3 v1p A v2p VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* MN4: v2p -> VSS, gate vx: precharges v2p to 0 at T1; at T2 its gate is at ground and its
* source at the boosted v2p: Vgs ~ VDD, the leakage path the EE driver removes.
XMN4 v2p vx VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* Cbp: v2p to vx. At the input rise vx falls VDD -> 0 and couples v2p 0 -> below ground.
XCBP v2p vx cap_cmim w=4.4u l=4.4u
* --- pull-down side (v1n, v2n; boosted above VDD at T1), the complement ---
* MN2: v1n -> VSS, gate A: off at T1, on at T2 (MN1 off).
XMN2 v1n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* MP3: v1n <-> v2n, gate A: on at T1 (passes the boosted v2n to MN1's gate), off at T2.
XMP3 v1n A v2n VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
* MP4: VDD -> v2n, gate vx: precharges v2n to VDD at T2; leaks at T1 (Vsg ~ VDD).
XMP4 v2n vx VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* Cbn: v2n to vx. At the input fall vx rises 0 -> VDD and couples v2n VDD -> above VDD.
XCBN v2n vx cap_cmim w=4.0u l=4.0u
.ends fl_bufrc_conv_4

* fl_bufrc_conv_8: the conventional bootstrapped driver that Lu & Chuang
* ("Energy Efficient Bootstrapped CMOS Large RC-Load Driver Circuit for Ultra Low-Voltage VLSI",
* J. Low Power Electron. Appl., 2012) improve on (their Figure 1), X = A,
* drive 8, sg13_lv devices. The circuit is fl_bufrc_conv_4's (the reading of the missing Figure 1
* and every connection: cells/fl_bufrc_conv_4/fl_bufrc_conv_4.spice), with the leakage paths
* through MN4 and MP4 kept, scaled to drive 8 as fl_bufrc_ee_8 is:
*   T1 = input low, settled: pull-down side boosted (v1n, v2n above VDD), push-up side precharged
*   T2 = input high, settled: push-up side boosted (v1p, v2p below ground), pull-down precharged
* Bodies: every NMOS at VSS, every PMOS at VDD.
* Sizes, from drive 4 (layout/fl_boost.tcl, fl::boost_sizes):
*  - output pair as the kit's sg13g2_buf_8 output stage: 8 fingers of 0.74 / 1.12 um;
*  - inverter A -> vx twice conv_4's (its load, the caps' bottom plates and MN4/MP4's gates,
*    doubles): 4 fingers;
*  - every bootstrap device twice conv_4's: the pass devices onto MP1's / MN1's gates (MN3, MP3),
*    the precharge devices of those gates (MP2, MN2) and of the caps (MN4, MP4); MP4, which
*    precharges Cbn to VDD, 1.5 times that again (0.45 um a unit): conv_4's 0.30 um leaves v2n at
*    0.385 V at the end of a 100 ns half period at ss / -40 C / 0.54 V, and v1n's boost starts low;
*  - caps as 6.12 um tall rectangles (the tallest a MIM over the cell may be), sized on the
*    extracted cell: every boosted node at least 0.15 V past its rail at the slow corner (BOOST_MIN_V
*    0.10 V and 50 mV), boosted levels after their edge at most 0.21 V past the rail at typ (FWD_BIAS_MAX_V 0.30 V):
*    Cbp 4.60 x 6.12 um (28.2 um^2), Cbn 3.80 x 6.12 um (23.3 um^2).
* NMOS fingers <= 0.74 um, PMOS <= 1.12 um, l = 0.13 um. cap_cmim: w along x, l along y.
.subckt fl_bufrc_conv_8 A X VDD VSS
* --- basic driver block ---
XMP1 X v1p VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
XMN1 X v1n VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
* --- inverter A -> vx: bottom plates of Cbp and Cbn, gates of MN4 and MP4 ---
XMPI vx A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
XMNI vx A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
* --- push-up side (v1p, v2p; boosted below ground at T2) ---
* MP2: VDD -> v1p, gate A: on at T1 (MP1 off), off at T2.
XMP2 v1p A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
* MN3: v1p <-> v2p, gate A: off at T1, on at T2 (passes the boosted v2p to MP1's gate).
XMN3 v1p A v2p VSS sg13_lv_nmos w=0.60u l=0.13u ng=2
* MN4: v2p -> VSS, gate vx: precharges v2p to 0 at T1; leaks at T2 (Vgs ~ VDD).
XMN4 v2p vx VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2
* Cbp: v2p to vx. At the input rise vx falls VDD -> 0 and couples v2p 0 -> below ground.
XCBP v2p vx cap_cmim w=4.60u l=6.12u
* --- pull-down side (v1n, v2n; boosted above VDD at T1), the complement ---
* MN2: v1n -> VSS, gate A: off at T1, on at T2 (MN1 off).
XMN2 v1n A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
* MP3: v1n <-> v2n, gate A: on at T1 (passes the boosted v2n to MN1's gate), off at T2.
XMP3 v1n A v2n VDD sg13_lv_pmos w=0.80u l=0.13u ng=2
* MP4: VDD -> v2n, gate vx: precharges v2n to VDD at T2; leaks at T1 (Vsg ~ VDD).
XMP4 v2n vx VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=2
* Cbn: v2n to vx. At the input fall vx rises 0 -> VDD and couples v2n VDD -> above VDD.
XCBN v2n vx cap_cmim w=3.80u l=6.12u
.ends fl_bufrc_conv_8

* fl_bufrc_conv_16: the conventional bootstrapped driver that Lu & Chuang
* ("Energy Efficient Bootstrapped CMOS Large RC-Load Driver Circuit for Ultra Low-Voltage VLSI",
* J. Low Power Electron. Appl., 2012) improve on (their Figure 1), X = A,
* drive 16, sg13_lv devices. The circuit is fl_bufrc_conv_4's (the reading of the missing Figure 1
* and every connection: cells/fl_bufrc_conv_4/fl_bufrc_conv_4.spice), with the leakage paths
* through MN4 and MP4 kept, scaled to drive 16 as fl_bufrc_ee_16 is:
*   T1 = input low, settled: pull-down side boosted (v1n, v2n above VDD), push-up side precharged
*   T2 = input high, settled: push-up side boosted (v1p, v2p below ground), pull-down precharged
* Bodies: every NMOS at VSS, every PMOS at VDD.
* Sizes, from drive 4 (layout/fl_boost.tcl, fl::boost_sizes):
*  - output pair as the kit's sg13g2_buf_16 output stage: 16 fingers of 0.74 / 1.12 um;
*  - inverter A -> vx four times conv_4's (its load, the caps' bottom plates and MN4/MP4's gates,
*    grows four times): 8 fingers;
*  - every bootstrap device four times conv_4's: the pass devices onto MP1's / MN1's gates (MN3, MP3),
*    the precharge devices of those gates (MP2, MN2) and of the caps (MN4, MP4); MP4, which
*    precharges Cbn to VDD, 1.5 times that again (0.45 um a unit): conv_4's 0.30 um leaves v2n at
*    0.385 V at the end of a 100 ns half period at ss / -40 C / 0.54 V, and v1n's boost starts low;
*  - caps as 6.12 um tall rectangles (the tallest a MIM over the cell may be), sized on the
*    extracted cell. The devices set the cell's width; caps of 9.0 / 7.4 um would keep every
*    boosted node 0.15 V past its rail at the slow corner (BOOST_MIN_V 0.10 V and 50 mV), these
*    fill the room over the devices and keep 0.17 V, with boosted levels after their edge at most 0.22 V past the rail at typ
*    (FWD_BIAS_MAX_V 0.30 V): Cbp 9.60 x 6.12 um (58.8 um^2), Cbn 8.40 x 6.12 um (51.4 um^2).
* NMOS fingers <= 0.74 um, PMOS <= 1.12 um, l = 0.13 um. cap_cmim: w along x, l along y.
.subckt fl_bufrc_conv_16 A X VDD VSS
* --- basic driver block ---
XMP1 X v1p VDD VDD sg13_lv_pmos w=17.92u l=0.13u ng=16
XMN1 X v1n VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=16
* --- inverter A -> vx: bottom plates of Cbp and Cbn, gates of MN4 and MP4 ---
XMPI vx A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
XMNI vx A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
* --- push-up side (v1p, v2p; boosted below ground at T2) ---
* MP2: VDD -> v1p, gate A: on at T1 (MP1 off), off at T2.
XMP2 v1p A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
* MN3: v1p <-> v2p, gate A: off at T1, on at T2 (passes the boosted v2p to MP1's gate).
XMN3 v1p A v2p VSS sg13_lv_nmos w=1.20u l=0.13u ng=4
* MN4: v2p -> VSS, gate vx: precharges v2p to 0 at T1; leaks at T2 (Vgs ~ VDD).
XMN4 v2p vx VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=4
* Cbp: v2p to vx. At the input rise vx falls VDD -> 0 and couples v2p 0 -> below ground.
XCBP v2p vx cap_cmim w=9.60u l=6.12u
* --- pull-down side (v1n, v2n; boosted above VDD at T1), the complement ---
* MN2: v1n -> VSS, gate A: off at T1, on at T2 (MN1 off).
XMN2 v1n A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
* MP3: v1n <-> v2n, gate A: on at T1 (passes the boosted v2n to MN1's gate), off at T2.
XMP3 v1n A v2n VDD sg13_lv_pmos w=1.60u l=0.13u ng=4
* MP4: VDD -> v2n, gate vx: precharges v2n to VDD at T2; leaks at T1 (Vsg ~ VDD).
XMP4 v2n vx VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=4
* Cbn: v2n to vx. At the input fall vx rises 0 -> VDD and couples v2n VDD -> above VDD.
XCBN v2n vx cap_cmim w=8.40u l=6.12u
.ends fl_bufrc_conv_16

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
