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
