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
