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
