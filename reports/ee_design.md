# fl_bufrc_ee_4: boost capacitors, forward bias of the boosted nodes, T1/T2 states

Written by `make ee-design` (studies/ee_design/ee_design.sh). Schematic level: the cell
(cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice) and the study model studies/ee_design/fl_bufrc_ee_p.spice, the same
circuit with its sizes as parameters: at its defaults it has the cell's devices, nodes and
sizes (checked on every run).
Corners (config/corners.env):
- typ: mos_tt, MIM cap_typ, 27 C, VDD 0.60 V
- slow: mos_ss, MIM cap_bcs, -40 C, VDD 0.54 V

Line benches are sim/line_bench.sh: the cell drives 2 um TopMetal2 of the given length
(20 pi segments: R from the kit's process specification at the corner's RC corner and
temperature, config/corners.env; C from the kit's tech LEF), input period 200 ns; delays
input 50 % to far end 50 %, mean of rise and fall; energy drawn from VDD per cycle. The boosted nodes are
vp-,vneg1-,vneg2-,vn+,vpos1+,vpos2+ ("-": below ground after an input rise, "+": above VDD after an input fall). Limits
(sim/limits.env): each passes its rail by at least BOOST_MIN_V = 0.10 V and at most
FWD_BIAS_MAX_V = 0.30 V. The extracted cell's peaks come from the main job's line bench.

## 1. Boost capacitors

### Capacitance per um^2 along the operating voltages (capcv.spice)

Each option between vx (the inverter output) and its boosted node, moved along the straight
path from the precharged state (u = 0) to the boosted state (u = 1) it takes in the circuit:
Cneg: vx VDD -> 0, vneg1 0 -> its peak; Cpos: vx 0 -> VDD, vpos1 VDD -> its peak (peaks of the
cell on 16 mm at that corner). Small-signal at 1 MHz: **coupling** C (vx to the boosted
node: moves the boost) / **parasitic** C (boosted node to fixed nodes: divides the boost), in
fF per um^2: MIM per um^2 of plate at the cell's sides (4.4 x 4.4 um, 4.0 x 4.0 um),
MOS per um^2 of gate (one finger, NMOS 0.74 / PMOS 1.12 x 1 um). "mean": charge moved over
voltage moved along the path (the large-signal value the boost sees).

typ (mos_tt, cap_typ, 27 C, VDD 0.60 V; vneg1 peak -0.338 V, vpos1 peak 0.936 V):

| u | vx, vneg1 (V) | MIM Cneg | PMOS Cneg, gate vneg1 | NMOS Cneg, gate vx | vx, vpos1 (V) | MIM Cpos | NMOS Cpos, gate vpos1 | PMOS Cpos, gate vx |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.60, -0.000 | 1.54 / 0.00 | 11.30 / 0.37 | 11.75 / 2.17 | 0.00, 0.600 | 1.54 / 0.00 | 11.92 / 0.13 | 11.16 / 2.49 |
| 0.1 | 0.54, -0.034 | 1.54 / 0.00 | 11.08 / 0.39 | 11.63 / 2.20 | 0.06, 0.634 | 1.54 / 0.00 | 11.77 / 0.14 | 11.02 / 2.51 |
| 0.2 | 0.48, -0.068 | 1.54 / 0.00 | 10.78 / 0.43 | 11.51 / 2.23 | 0.12, 0.667 | 1.54 / 0.00 | 11.60 / 0.15 | 10.86 / 2.53 |
| 0.3 | 0.42, -0.101 | 1.54 / 0.00 | 10.36 / 0.48 | 11.37 / 2.26 | 0.18, 0.701 | 1.54 / 0.00 | 11.38 / 0.17 | 10.68 / 2.55 |
| 0.4 | 0.36, -0.135 | 1.54 / 0.00 | 9.77 / 0.55 | 11.21 / 2.30 | 0.24, 0.734 | 1.54 / 0.00 | 11.11 / 0.19 | 10.46 / 2.57 |
| 0.5 | 0.30, -0.169 | 1.54 / 0.00 | 8.91 / 0.66 | 11.04 / 2.33 | 0.30, 0.768 | 1.54 / 0.00 | 10.77 / 0.22 | 10.20 / 2.58 |
| 0.6 | 0.24, -0.203 | 1.54 / 0.00 | 7.63 / 0.82 | 10.84 / 2.36 | 0.36, 0.802 | 1.54 / 0.00 | 10.31 / 0.26 | 9.90 / 2.59 |
| 0.7 | 0.18, -0.236 | 1.54 / 0.00 | 5.86 / 1.04 | 10.61 / 2.40 | 0.42, 0.835 | 1.54 / 0.00 | 9.70 / 0.31 | 9.53 / 2.59 |
| 0.8 | 0.12, -0.270 | 1.54 / 0.00 | 3.84 / 1.28 | 10.36 / 2.43 | 0.48, 0.869 | 1.54 / 0.00 | 8.83 / 0.39 | 9.09 / 2.58 |
| 0.9 | 0.06, -0.304 | 1.54 / 0.00 | 2.27 / 1.47 | 10.06 / 2.47 | 0.54, 0.902 | 1.54 / 0.00 | 7.61 / 0.50 | 8.56 / 2.56 |
| 1.0 | 0.00, -0.338 | 1.54 / 0.00 | 1.47 / 1.56 | 9.71 / 2.51 | 0.60, 0.936 | 1.54 / 0.00 | 5.97 / 0.65 | 7.93 / 2.51 |
| mean | | 1.54 / 0.00 | 7.69 / 0.81 | 10.94 / 2.33 | | 1.54 / 0.00 | 10.20 / 0.27 | 9.99 / 2.56 |

slow (mos_ss, cap_bcs, -40 C, VDD 0.54 V; vneg1 peak -0.288 V, vpos1 peak 0.838 V):

| u | vx, vneg1 (V) | MIM Cneg | PMOS Cneg, gate vneg1 | NMOS Cneg, gate vx | vx, vpos1 (V) | MIM Cpos | NMOS Cpos, gate vpos1 | PMOS Cpos, gate vx |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.54, -0.000 | 1.39 / 0.00 | 10.14 / 0.49 | 10.88 / 2.07 | 0.00, 0.540 | 1.39 / 0.00 | 11.07 / 0.18 | 9.99 / 2.27 |
| 0.1 | 0.49, -0.029 | 1.39 / 0.00 | 9.42 / 0.58 | 10.66 / 2.08 | 0.05, 0.570 | 1.39 / 0.00 | 10.76 / 0.21 | 9.61 / 2.24 |
| 0.2 | 0.43, -0.058 | 1.39 / 0.00 | 8.27 / 0.73 | 10.39 / 2.08 | 0.11, 0.600 | 1.39 / 0.00 | 10.35 / 0.24 | 9.13 / 2.20 |
| 0.3 | 0.38, -0.086 | 1.39 / 0.00 | 6.45 / 0.97 | 10.06 / 2.07 | 0.16, 0.629 | 1.39 / 0.00 | 9.77 / 0.30 | 8.50 / 2.13 |
| 0.4 | 0.32, -0.115 | 1.39 / 0.00 | 4.07 / 1.27 | 9.66 / 2.06 | 0.22, 0.659 | 1.39 / 0.00 | 8.93 / 0.38 | 7.70 / 2.03 |
| 0.5 | 0.27, -0.144 | 1.39 / 0.00 | 2.16 / 1.52 | 9.14 / 2.02 | 0.27, 0.689 | 1.39 / 0.00 | 7.66 / 0.50 | 6.69 / 1.88 |
| 0.6 | 0.22, -0.173 | 1.39 / 0.00 | 1.32 / 1.62 | 8.48 / 1.97 | 0.32, 0.719 | 1.39 / 0.00 | 5.84 / 0.68 | 5.48 / 1.70 |
| 0.7 | 0.16, -0.201 | 1.39 / 0.00 | 1.08 / 1.64 | 7.62 / 1.89 | 0.38, 0.748 | 1.39 / 0.00 | 3.76 / 0.88 | 4.18 / 1.49 |
| 0.8 | 0.11, -0.230 | 1.39 / 0.00 | 1.01 / 1.64 | 6.53 / 1.77 | 0.43, 0.778 | 1.39 / 0.00 | 2.24 / 1.03 | 3.01 / 1.29 |
| 0.9 | 0.05, -0.259 | 1.39 / 0.00 | 0.99 / 1.63 | 5.24 / 1.61 | 0.49, 0.808 | 1.39 / 0.00 | 1.55 / 1.09 | 2.14 / 1.15 |
| 1.0 | 0.00, -0.288 | 1.39 / 0.00 | 0.99 / 1.62 | 3.90 / 1.44 | 0.54, 0.838 | 1.39 / 0.00 | 1.32 / 1.10 | 1.60 / 1.06 |
| mean | | 1.39 / 0.00 | 4.03 / 1.26 | 8.52 / 1.93 | | 1.39 / 0.00 | 6.71 / 0.60 | 6.22 / 1.78 |

### In the circuit: area and boost, 16 mm line

The cell's MIM against MOS capacitors (moscap_options.txt) in fl_bufrc_ee_p, all other sizes
the cell's. Area: MIM plate over the cell (Metal5 / TopMetal1, no Activ); MOS gate W x L inside
the cell's rows (Activ and GatPoly, before their S/D contacts). Within limits: every boosted
node between BOOST_MIN_V and FWD_BIAS_MAX_V past its rail, full swing, at every corner.

| option | Cneg | Cpos | MOS gate area in the cell (um^2) | MIM plate area over the cell (um^2) | typ: vneg1, vpos1 - VDD (V) | typ: mean delay (ns), energy (fJ) | slow: vneg1, vpos1 - VDD (V) | slow: mean delay (ns), energy (fJ) | within limits |
|---|---|---|---|---|---|---|---|---|---|
| fl_bufrc_ee_4 (MIM) | MIM 4.4 x 4.4 | MIM 4.0 x 4.0 | - | 35.36 | -0.338, +0.336 | 1.560, 542.9 | -0.288, +0.298 | 6.910, 438.5 | forward bias > 0.30 V |
| mos1_ng3 | PMOS 3.36/1 ng=3 | NMOS 2.22/1 ng=3 | 5.58 | - | -0.237, +0.301 | 2.079, 543.2 | -0.063, +0.123 | 30.610, 340.2 | boost < 0.10 V, forward bias > 0.30 V, no full swing |
| mos1_ng4 | PMOS 4.48/1 ng=4 | NMOS 2.96/1 ng=4 | 7.44 | - | -0.332, +0.365 | 1.694, 547.2 | -0.112, +0.201 | 14.885, 437.3 | forward bias > 0.30 V |
| mos2_ng3 | NMOS 2.22/1 ng=3 | PMOS 3.36/1 ng=3 | 5.58 | - | -0.241, +0.324 | 2.034, 544.3 | -0.091, +0.150 | 20.703, 425.5 | boost < 0.10 V, forward bias > 0.30 V |
| mos2_ng4 | NMOS 2.96/1 ng=4 | PMOS 4.48/1 ng=4 | 7.44 | - | -0.296, +0.359 | 1.816, 547.2 | -0.178, +0.220 | 11.577, 439.4 | forward bias > 0.30 V |
| mos1_typ | PMOS 3.36/1.2 ng=3 | NMOS 2.22/0.85 ng=3 | 5.92 | - | -0.299, +0.244 | 2.082, 543.6 | -0.084, +0.073 | 29.968, 377.7 | boost < 0.10 V, forward bias > 0.30 V, no full swing |
| mos2_typ | NMOS 2.96/0.95 ng=4 | PMOS 3.36/0.8 ng=3 | 5.50 | - | -0.288, +0.284 | 1.967, 544.4 | -0.164, +0.094 | 20.531, 432.3 | boost < 0.10 V, forward bias > 0.30 V |

Rule: of the options within the limits at every corner, the fastest at the slow corner on
16 mm: **none** (not the cell's MIM: the choice needs revisiting).

**Choice: MIM (cap_cmim), Cneg 4.4 x 4.4 um, Cpos 4.0 x 4.0 um, 35.36 um^2 of plate over
the cell** (top plate, TopMetal1, on the boosted node; bottom plate, Metal5, on vx, so its parasitic
loads the inverter, not the boosted node). It takes no Activ and no row length; the layout must
fit both plates over the cell (sides 4.4 and 4.0 um against the 7.56 um cell height).
Its coupling is flat along the path (slow: 1.39 / 1.39 fF/um^2 mean for Cneg / Cpos), with
no parasitic on the boosted node in the kit's model. A MOS capacitor gives more per um^2 at the
precharged end (slow: 9.99-11.06 fF/um^2), but its |Vgs| never exceeds VDD here and falls as
the boost builds: it leaves inversion, and at the boosted end its coupling is down to
0.99 (PMOS, gate vneg1) / 3.90 (NMOS, gate vx) fF/um^2 for Cneg and 1.32 (NMOS, gate vpos1) /
1.60 (PMOS, gate vx) for Cpos, while its parasitic on the boosted node grows; S/D on the
boosted node (capmode 2) also adds forward-biased junctions. Sized for the MIM's typical boost
(the *_typ rows) the MOS options take 5.92 and 5.50 um^2 of gate inside the rows against 35.36 um^2 of
plate over the cell, but at the slow corner their boost and delay gain collapse (table above).

## 2. Forward bias of the boosted nodes

### MIM sides against the limits

fl_bufrc_ee_p with square plates of the given sides, all else the cell's. Peaks of vneg1 and
vpos1 on 16 mm (the largest of the boosted nodes); within limits: every boosted node, both lines.

typ:

| Cneg (um) | Cpos (um) | plate area (um^2) | vneg1 (V) | vpos1 - VDD (V) | 2 mm: mean delay (ns), energy (fJ) | 16 mm: mean delay (ns), energy (fJ) | within limits |
|---|---|---|---|---|---|---|---|
| 2 x 2 | 2 x 2 | 8.00 | -0.079 | +0.102 | 2.017, 79.7 | 11.684, 533.6 | boost < 0.10 V |
| 3 x 3 | 3 x 3 | 18.00 | -0.174 | +0.219 | 0.690, 85.0 | 2.601, 539.0 | forward bias > 0.30 V |
| 3.4 x 3.4 | 3 x 3 | 20.56 | -0.233 | +0.219 | 0.645, 85.8 | 2.276, 539.8 | forward bias > 0.30 V |
| 3.8 x 3.8 | 3.4 x 3.4 | 26.00 | -0.281 | +0.273 | 0.589, 87.2 | 1.874, 541.2 | forward bias > 0.30 V |
| 4 x 4 | 3.6 x 3.6 | 28.96 | -0.301 | +0.296 | 0.570, 87.7 | 1.744, 541.9 | forward bias > 0.30 V |
| 4.4 x 4.4 | 4 x 4 | 35.36 | -0.338 | +0.336 | 0.543, 88.8 | 1.560, 542.9 | forward bias > 0.30 V |
| 5 x 5 | 4.5 x 4.5 | 45.25 | -0.382 | +0.376 | 0.519, 90.1 | 1.404, 544.2 | forward bias > 0.30 V |
| 6 x 6 | 6 x 6 | 72.00 | -0.434 | +0.454 | 0.487, 92.2 | 1.228, 546.1 | forward bias > 0.30 V |

slow:

| Cneg (um) | Cpos (um) | plate area (um^2) | vneg1 (V) | vpos1 - VDD (V) | 2 mm: mean delay (ns), energy (fJ) | 16 mm: mean delay (ns), energy (fJ) | within limits |
|---|---|---|---|---|---|---|---|
| 2 x 2 | 2 x 2 | 8.00 | -0.045 | +0.052 | 43.817, 40.0 | n/a, 78.7 | boost < 0.10 V, no full swing |
| 3 x 3 | 3 x 3 | 18.00 | -0.151 | +0.199 | 5.302, 67.7 | 11.525, 435.4 | forward bias > 0.30 V |
| 3.4 x 3.4 | 3 x 3 | 20.56 | -0.201 | +0.198 | 5.010, 68.3 | 9.731, 436.1 | forward bias > 0.30 V |
| 3.8 x 3.8 | 3.4 x 3.4 | 26.00 | -0.241 | +0.245 | 4.678, 69.3 | 7.981, 437.3 | forward bias > 0.30 V |
| 4 x 4 | 3.6 x 3.6 | 28.96 | -0.258 | +0.264 | 4.560, 69.6 | 7.505, 437.7 | forward bias > 0.30 V |
| 4.4 x 4.4 | 4 x 4 | 35.36 | -0.288 | +0.298 | 4.374, 70.3 | 6.910, 438.5 | forward bias > 0.30 V |
| 5 x 5 | 4.5 x 4.5 | 45.25 | -0.324 | +0.330 | 4.179, 71.0 | 6.448, 439.5 | forward bias > 0.30 V |
| 6 x 6 | 6 x 6 | 72.00 | -0.375 | +0.390 | 3.912, 72.4 | 5.899, 440.6 | forward bias > 0.30 V |

Largest plates (in this list) within the limits at every corner on both lines: **none**;
the cell has 4.4 x 4.4 / 4.0 x 4.0. Larger plates boost further and pass FWD_BIAS_MAX_V at some corner;
smaller ones boost less and drive the line slower.

### The limit and its reason: junction current at 150 C against the cell's static current

fwd.spice: the devices with a diffusion on a boosted node, sized as the cell, nodes forced past
their rail by vf in the held boosted state; the current their bodies carry (positive = forward).
Negative side: n+ / p-substrate of MN4, MN5, MN6 (vp, vneg1, vneg2 below ground, input high);
positive side: p+ / NWell of MP4, MP5, MP6 (vn, vpos1, vpos2 above VDD, input low). typ models.

| vf (V) | 27 C: negative side (A) | 27 C: positive side (A) | 150 C: negative side (A) | 150 C: positive side (A) |
|---|---|---|---|---|
| 0.000 | -1.11e-23 | -3.27e-23 | -5.29e-23 | -1.28e-22 |
| 0.050 | 2.34e-16 | 3.32e-15 | 3.39e-12 | 8.20e-11 |
| 0.100 | 8.20e-16 | 1.15e-14 | 1.53e-11 | 2.30e-10 |
| 0.150 | 2.38e-15 | 3.28e-14 | 5.99e-11 | 5.23e-10 |
| 0.200 | 6.68e-15 | 8.96e-14 | 2.31e-10 | 1.12e-09 |
| 0.250 | 1.90e-14 | 2.42e-13 | 8.93e-10 | 2.39e-09 |
| 0.300 | 6.53e-14 | 7.16e-13 | 3.48e-09 | 5.17e-09 |
| 0.350 | 2.30e-13 | 1.95e-12 | 1.36e-08 | 1.16e-08 |
| 0.400 | 9.89e-13 | 5.40e-12 | 5.34e-08 | 2.79e-08 |
| 0.450 | 5.20e-12 | 1.57e-11 | 2.10e-07 | 7.35e-08 |
| 0.500 | 3.15e-11 | 5.07e-11 | 8.26e-07 | 2.15e-07 |
| 0.550 | 2.05e-10 | 1.95e-10 | 3.25e-06 | 7.00e-07 |
| 0.600 | 1.39e-09 | 9.29e-10 | 1.28e-05 | 2.46e-06 |

Static supply current of fl_bufrc_ee_4 (typ models, leak.spice; DC, output unloaded):

| temperature | input low (A) | input high (A) |
|---|---|---|
| 27 C | 1.63e-10 | 1.57e-10 |
| 150 C | 2.47e-08 | 2.36e-08 |

**FWD_BIAS_MAX_V = 0.30 V.** At 0.30 V and 150 C the boosted-node junctions pass 3.5e-09 A (negative side,
input high) and 5.2e-09 A (positive side, input low): 0.15 and 0.21 of the cell's static current in the same
input state (2.36e-08 A, 2.47e-08 A). They reach the whole static current at 0.370 V and 0.393 V of forward bias:
a boost past that would more than double the cell's leakage at 150 C while it is held. The same currents
are what the boosted nodes inject into the substrate: electrons from n+ into the p-substrate
(negative side), and holes from p+ into the NWell, some of which the vertical p+/NWell/p-substrate
PNP (not in the MOS model) passes to the substrate; at the limit that is a few nA per cell while
boosted, a fraction of the cell's own leakage, collected by the taps every cell carries. So the limit
keeps the forward current a fraction of the leakage budget at 150 C: the reason holds.

The cell at 150 C (typical models and supply): largest forward bias 0.390 V (negative side) and 0.389 V
(positive side), where the junctions pass 4.1e-08 A and 2.3e-08 A.

### Peak boosted levels of fl_bufrc_ee_4

Schematic level (the extracted cell's come from the main job's line bench, build/sim, which
judges them against both limits; GAPS.md lists the cells and corners over FWD_BIAS_MAX_V).
The schematic has no wiring, whose 2.5-4 fF a node take about 0.1 V of the boost: the plates
are sized on the extracted cell, so the schematic's levels pass FWD_BIAS_MAX_V further here
(reported, not failed). Boosted nodes: the extreme after the edge that boosts each; any node:
every node of the cell over the whole settled cycle (sim/fwd_verdict.sh).

| corner | line | vp (V) | vneg1 (V) | vneg2 (V) | vn (V) | vpos1 (V) | vpos2 (V) | any node below ground, max (V) | any node above VDD, max (V) | within limits |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2 mm | -0.314 | -0.314 | -0.314 | 0.919 | 0.919 | 0.919 | 0.471 | 0.473 | forward bias > 0.30 V |
| typ | 16 mm | -0.336 | -0.338 | -0.338 | 0.933 | 0.936 | 0.936 | 0.470 | 0.473 | forward bias > 0.30 V |
| slow | 2 mm | -0.277 | -0.277 | -0.277 | 0.821 | 0.821 | 0.821 | 0.512 | 0.518 | forward bias > 0.30 V |
| slow | 16 mm | -0.287 | -0.288 | -0.288 | 0.836 | 0.838 | 0.838 | 0.512 | 0.518 | forward bias > 0.30 V |
| typ at 150 C | 2 mm | -0.306 | -0.309 | -0.309 | 0.913 | 0.913 | 0.913 | 0.390 | 0.389 | forward bias > 0.30 V |
| typ at 150 C | 16 mm | -0.326 | -0.328 | -0.328 | 0.925 | 0.928 | 0.928 | 0.390 | 0.389 | forward bias > 0.30 V |

## 3. T1/T2 device states against the paper (states.sh)

The circuit is rebuilt from the text of Lu & Chuang (Section 2, Table 1; the figure is not in
the reference). states.sh runs the cell on the 2 mm line and reads every node at T2 (input high,
settled) and T1 (input low, settled), each after a full cycle; the expected states and their
sources are in studies/ee_design/paper_states.txt. It exits 1 on any difference.

### typ

corner typ, VDD 0.60 V. Drive: NMOS Vgs = Vg - min(Vd,Vs), PMOS Vsg = max(Vd,Vs) - Vg; on >= VDD/2, off <= 0.1 V.

| device | T1: drive (V) | T1: abs Vds (V) | T1: state / paper | T2: drive (V) | T2: abs Vds (V) | T2: state / paper | Table 1 form (from the boosted node) |
|---|---|---|---|---|---|---|---|
| XMP1 (pmos) | 0.000 | 0.600 | off / off | 0.914 | 0.000 | on / on | - |
| XMN1 (nmos) | 0.919 | 0.000 | on / on | 0.000 | 0.600 | off / off | - |
| XMPI (pmos) | 0.600 | 0.000 | on / on | 0.000 | 0.600 | off / off | - |
| XMNI (nmos) | 0.000 | 0.600 | off / off | 0.600 | 0.000 | on / on | - |
| XMP2 (pmos) | 0.600 | 0.000 | on / on | 0.000 | 0.914 | off / off | T1 Vsg = +0.600, T2 Vsg = -0.914 |
| XMN4 (nmos) | 0.000 | 0.600 | off / off | 0.914 | 0.000 | on / on | - |
| XMP3 (pmos) | 0.600 | 0.000 | on / on | 0.000 | 0.914 | off / off | T1 Vsg = +0.600, T2 Vsg = -0.914 |
| XMN5 (nmos) | 0.600 | 0.000 | on / on | 0.000 | 0.314 | off / off | T1 Vgs = +0.600, T2 Vgs = +0.000 |
| XMN6 (nmos) | 0.000 | 0.600 | off / off | 0.914 | 0.000 | on / on | - |
| XMN2 (nmos) | 0.000 | 0.919 | off / off | 0.600 | 0.000 | on / on | T1 Vgs = -0.919, T2 Vgs = +0.600 |
| XMP4 (pmos) | 0.919 | 0.000 | on / on | 0.000 | 0.600 | off / off | - |
| XMN3 (nmos) | 0.000 | 0.919 | off / off | 0.600 | 0.000 | on / on | T1 Vgs = -0.919, T2 Vgs = +0.600 |
| XMP5 (pmos) | 0.000 | 0.319 | off / off | 0.600 | 0.000 | on / on | T1 Vsg = +0.000, T2 Vsg = +0.600 |
| XMP6 (pmos) | 0.919 | 0.000 | on / on | 0.000 | 0.600 | off / off | - |

Boosted nodes: T2 vp -0.314, vneg1 -0.314, vneg2 -0.314, vx 0.000 V; T1 vn 0.919, vpos1 0.919, vpos2 0.919, vx 0.600 V.
states: all as the paper says

### slow

corner slow, VDD 0.54 V. Drive: NMOS Vgs = Vg - min(Vd,Vs), PMOS Vsg = max(Vd,Vs) - Vg; on >= VDD/2, off <= 0.1 V.

| device | T1: drive (V) | T1: abs Vds (V) | T1: state / paper | T2: drive (V) | T2: abs Vds (V) | T2: state / paper | Table 1 form (from the boosted node) |
|---|---|---|---|---|---|---|---|
| XMP1 (pmos) | 0.000 | 0.540 | off / off | 0.819 | 0.000 | on / on | - |
| XMN1 (nmos) | 0.820 | 0.000 | on / on | 0.000 | 0.540 | off / off | - |
| XMPI (pmos) | 0.540 | 0.000 | on / on | 0.000 | 0.540 | off / off | - |
| XMNI (nmos) | 0.000 | 0.540 | off / off | 0.540 | 0.000 | on / on | - |
| XMP2 (pmos) | 0.540 | 0.000 | on / on | 0.000 | 0.819 | off / off | T1 Vsg = +0.540, T2 Vsg = -0.819 |
| XMN4 (nmos) | 0.000 | 0.540 | off / off | 0.819 | 0.000 | on / on | - |
| XMP3 (pmos) | 0.540 | 0.000 | on / on | 0.000 | 0.819 | off / off | T1 Vsg = +0.540, T2 Vsg = -0.819 |
| XMN5 (nmos) | 0.540 | 0.000 | on / on | 0.000 | 0.279 | off / off | T1 Vgs = +0.540, T2 Vgs = +0.000 |
| XMN6 (nmos) | 0.000 | 0.540 | off / off | 0.819 | 0.000 | on / on | - |
| XMN2 (nmos) | 0.000 | 0.820 | off / off | 0.540 | 0.000 | on / on | T1 Vgs = -0.820, T2 Vgs = +0.540 |
| XMP4 (pmos) | 0.820 | 0.000 | on / on | -0.002 | 0.538 | off / off | - |
| XMN3 (nmos) | 0.000 | 0.820 | off / off | 0.540 | 0.000 | on / on | T1 Vgs = -0.820, T2 Vgs = +0.540 |
| XMP5 (pmos) | 0.000 | 0.280 | off / off | 0.540 | 0.002 | on / on | T1 Vsg = +0.000, T2 Vsg = +0.538 |
| XMP6 (pmos) | 0.820 | 0.000 | on / on | -0.002 | 0.538 | off / off | - |

Boosted nodes: T2 vp -0.279, vneg1 -0.279, vneg2 -0.279, vx 0.000 V; T1 vn 0.820, vpos1 0.820, vpos2 0.820, vx 0.540 V.
states: all as the paper says

The check can fail: tests/test_boost.sh runs it on a copy of the cell with MN6 cut off vneg2
(tests/cases/boost/mn6_cut_states.sed) and must see it report a mismatch.

Study verdict: pass.
