# Phase 2 (issue 9): conv and ee at drives 8 and 16, one generator per topology

## Generators

Each topology has one generator: `fl::bufrc_ee NAME N CNEG CPOS` and
`fl::bufrc_conv NAME N CBP CBN` (layout/fl_boost.tcl). Each cap is given as a side or as {w h}
in um. Both generators call `fl::boost_cell`, which:

1. takes the device sizes from N (`fl::boost_sizes`);
2. draws the devices alone once, in a scratch cell, to find their width;
3. chooses the cell width and the devices' place:
   - caps drawn with `fl::boost_caps` (drive 4): the anchor is the first place on the
     topology's site phase where the tall cap fits left of its stack; the width is the fewest
     sites that then hold the other cap.
   - two tall caps (`fl::boost_caps_tall`): the fewest sites that hold the devices and the
     caps; the devices are centred, and the caps' gap sits over the devices' centre as far as
     the caps allow.
4. draws the cell with `fl::boost_driver topo sizes anchor ?xt?` (phase 1), now in N/4 units.

Each cell script (`cells/<cell>/<cell>.tcl`) is one call, for example
`fl::bufrc_ee fl_bufrc_ee_8 8 {5.30 6.12} {4.55 6.12}`.

The _4 cells are re-made through the same generators. Their geometry is unchanged except for
the two pin shapes below; their marks are unchanged.

### New in layout/fl_boost.tcl

- **`fl::mim_cap`** takes w x h; the Vmim y and the TopMetal1 box can be given.
  **`fl::boost_caps`** takes sides or {w h}. Square caps come out as before (ee_4 and conv_4:
  XOR identical at that stage).
- **`fl::boost_caps_tall cneg cpos xt busn busp vxdrop`**: both MIMs up to 6.12 um tall (y 0.72
  to 6.84), with both TopVia1s in one 2.60 um gap centred at xt.
  - cneg's TopVia1 sits low (y 1.64) and cpos's high (y 5.92). Their TopMetal1 bands (1.64 um
    high) keep TM1.b, and each band stays 0.67 um from the other MIM.
  - Each TopVia1 is 1.19 um from its Vmim, each island 0.39 um from the plates, and each island
    Via4 1.2 um from the MIMs.
  - The plate is both caps' plates plus a bridge under cneg's island, carrying the plate's Via4
    to vx.
  - Each island's Via4 runs on in Metal4 (0.40 um wide, under the MIM) to its node's Metal2
    bus.
- **`fl::ee_block`** with `units` halves a side:
  - Half 0 is drive 4's half.
  - Further halves have only pass, precharge and keeper devices. The b2 devices
    (MN6 MP3 / MP6 MN3) only switch keeper gates and stay single. So MN6 stays one device and
    `mn6_drain` still cuts all of it.
  - Each half's nodes join on Metal2 buses in row 1: vp (y 4.70), vneg2 (5.96), vneg1 (6.99),
    vpos1 (4.73), vpos2 (5.76), vn (6.60).
  - Every half's A gates are joined by a GatPoly bar above the NMOS band.
- **`fl::conv_block`** with `units` mirrored three-gate units; neighbours share their v1p or v1n
  column. The buses are v1p (4.70), v2n (5.285), v1n (5.85) and v2p (6.38). Each unit's vx
  gate crosses to row 0, and Metal1 in row 0's gap joins the vx gates to the inverter.
- **`fl::m2_bus`** draws these buses.
- **`fl::pin_access name boxes`** stops the build unless a pin has two on-grid Via1 access
  points.
- **Pins** (all six cells):
  - the X bar is now at y 1.55..1.81 (was 1.47..1.73), so a 0.21 um high Via1 enclosure fits
    at the Metal1 track y 1.68;
  - the A pin's Metal1 runs on to the second Metal2 track it reaches.

  An independent KLayout check of the GDS found, at y 1.68:

  | cell | A access x (um) | X access x (um) |
  |---|---|---|
  | ee_4 | 9.60, 10.08 | 6.24, 6.72 |
  | conv_4 | 8.64, 9.12 | 4.32, 4.80 |
  | ee_8 | 10.08, 10.56 | 6 points, 3.84 .. 6.24 |
  | conv_8 | 11.04, 11.52 | 6 points |
  | ee_16 | 16.80, 17.28 | 15 points |
  | conv_16 | 20.64, 21.12 | 15 points |

  No Metal2 lies above any pin or within 0.21 um of an access point's pad.

## Device sizes and how they scale with N (`fl::boost_sizes`)

"Unit" means an ee half or a conv three-gate unit; there are N/4 units. Totals are given for
N = 4 / 8 / 16, widths in um.

| device | rule | N = 4 | N = 8 | N = 16 |
|---|---|---|---|---|
| MN1 (output pair) | N fingers of 0.74, as sg13g2_buf_N | 2.96 | 5.92 | 11.84 |
| MP1 (output pair) | N fingers of 1.12, as sg13g2_buf_N | 4.48 | 8.96 | 17.92 |
| MNI (inverter) | N/2 fingers of 0.74 | 1.48 | 2.96 | 5.92 |
| MPI (inverter) | N/2 fingers of 1.12 | 2.24 | 4.48 | 8.96 |
| ee MN4 (pass) | 0.30 a unit | 0.30 | 0.60 | 1.20 |
| ee MP2 (precharge) | 1.12 a unit | 1.12 | 2.24 | 4.48 |
| ee MN5 (keeper) | 0.30 a unit | 0.30 | 0.60 | 1.20 |
| ee MP4 (pass) | 0.40 a unit | 0.40 | 0.80 | 1.60 |
| ee MN2 (precharge) | 0.74 a unit | 0.74 | 1.48 | 2.96 |
| ee MP5 (keeper) | 0.30 at N = 4, 0.45 a unit from N = 8 | 0.30 | 0.90 | 1.80 |
| ee MN6, MP3, MP6, MN3 (b2 devices) | single | 0.30 | 0.30 | 0.30 |
| conv MN3 | 0.30 a unit | 0.30 | 0.60 | 1.20 |
| conv MN4 | 0.30 a unit | 0.30 | 0.60 | 1.20 |
| conv MP2 | 1.12 a unit | 1.12 | 2.24 | 4.48 |
| conv MP3 | 0.40 a unit | 0.40 | 0.80 | 1.60 |
| conv MN2 | 0.74 a unit | 0.74 | 1.48 | 2.96 |
| conv MP4 (keeper) | 0.30 at N = 4, 0.45 a unit from N = 8 | 0.30 | 0.90 | 1.80 |

Why the PMOS keepers grow 1.5x faster than N:

- With 0.30 um a unit, at ss / -40 C / 0.54 V the pull-down cap is not precharged to VDD within
  the bench's 100 ns half period (conv_4: v2n reaches only 0.385 V), so the boost starts low.
- On extracted test variants:
  - conv_8's v1n went from +0.141 V (0.30 um) to +0.237 V (0.45 um), with typ unchanged.
  - ee_16's vn went from +0.153 V (0.30 um, Cpos 10.46 um wide) to +0.166 V (0.45 um, Cpos 9.5 um).
- The NMOS keeper of the push-up side gained nothing, so it stays at the proportional size.
- The _4 cells keep the 0.30 um of their given schematics.

## Caps

All caps are cap_cmim, w (x) x l (y) in um, with the plate area in um^2:

| cell | Cneg / Cbp (push-up) | Cpos / Cbn (pull-down) |
|---|---|---|
| ee_4, conv_4 | 4.4 x 4.4 = 19.4 | 4.0 x 4.0 = 16.0 |
| ee_8 | 5.30 x 6.12 = 32.4 | 4.55 x 6.12 = 27.8 |
| ee_16 | 10.50 x 6.12 = 64.3 | 8.95 x 6.12 = 54.8 |
| conv_8 | 4.60 x 6.12 = 28.2 | 3.80 x 6.12 = 23.3 |
| conv_16 | 9.60 x 6.12 = 58.8 | 8.40 x 6.12 = 51.4 |

**How they were sized.** Proportional caps (2x and 4x ee_4's) were tried first, as extracted
variants. Each side was then shrunk until its weakest node kept about 50 mV over
BOOST_MIN_V at the slow corner, as ee_4 does. That saved 4 sites on ee_8 and 8 on ee_16.

**conv is device-limited at drives 8 and 16.** At 16 its caps fill the width the devices
need: 9.0 / 7.4 um would already keep 50 mV; 9.6 / 8.4 keep 68 mV at no area cost.

The schematics (hand-written, in ee_4 / conv_4's comment style) state these sizes and the
reasons.

## Per cell

Area = width x 7.56 um. "Devices" is the width the devices alone need: their extent from the
dry run plus 0.65 um keep-outs, rounded to sites. The caps sit over the devices, so the cell
area is the larger of the two.

| cell | sites | width (um) | area (um^2) | devices: sites / area (um^2) | set by |
|---|---|---|---|---|---|
| fl_bufrc_ee_4 | 26 | 12.48 | 94.35 | 15 / 54.43 | caps |
| fl_bufrc_conv_4 | 26 | 12.48 | 94.35 | 15 / 54.43 | caps |
| fl_bufrc_ee_8 | 29 | 13.92 | 105.24 | 23 / 83.46 | caps |
| fl_bufrc_conv_8 | 26 | 12.48 | 94.35 | 26 / 94.35 | devices (caps need 26 too) |
| fl_bufrc_ee_16 | 49 | 23.52 | 177.81 | 40 / 145.15 | caps |
| fl_bufrc_conv_16 | 46 | 22.08 | 166.92 | 46 / 166.92 | devices |

### Boosted-node peaks after extraction (build/sim, 2 mm line)

Below-ground nodes are shown as the peak voltage; above-VDD nodes as VDD plus the excess.
VDD is 0.60 V at typ and 0.54 V at slow.

| cell | typ (27 C, 0.60 V) | slow (ss, -40 C, 0.54 V) |
|---|---|---|
| ee_4 | vp vneg1 vneg2 -0.224 -0.225 -0.225; vn vpos1 vpos2 +0.206 +0.211 +0.210 | -0.188 (all three); +0.152 (all three) |
| conv_4 | v1p v2p -0.252 -0.255; v1n v2n +0.237 +0.245 | -0.235 -0.235; **+0.101** +0.109 |
| ee_8 | -0.187 (all three); +0.183 +0.196 +0.196 | -0.156 (all three); +0.152 (all three) |
| conv_8 | -0.175 -0.181; +0.192 +0.204 | -0.152 -0.152; +0.169 +0.169 |
| ee_16 | -0.186 (all three); +0.179 +0.186 +0.179 | -0.154 (all three); +0.152 (all three) |
| conv_16 | -0.192 -0.192; +0.211 +0.211 | -0.168 -0.168; +0.187 +0.187 |

- Every new cell passes its rail by >= 0.152 V at slow, a margin of >= 52 mV.
- The largest forward bias at typ is 0.211 V (conv_16), 89 mV under FWD_BIAS_MAX_V.
- At the slow models at 27 C and 150 C (test_corner_temp's sweep) the new cells pass too.
  The weakest are conv_8 v1p at +0.138 V (150 C) and ee_16 vn at +0.139 V (150 C).
- -40 C stays the slowest temperature.

### Far-end delays on 2 mm of TopMetal2 (ns, input rise / input fall)

| cell | typ | slow |
|---|---|---|
| ee_4 | 0.965 / 0.883 | 8.79 / 8.25 |
| conv_4 | 0.887 / 0.808 | 6.06 / 9.66 |
| ee_8 | 0.815 / 0.731 | 8.00 / 7.01 |
| conv_8 | 0.787 / 0.660 | 7.59 / 5.99 |
| ee_16 | 0.700 / 0.626 | 7.27 / 6.13 |
| conv_16 | 0.666 / 0.569 | 6.58 / 5.27 |

On 2 mm (180 fF) the line is a light load, so the slow-corner delay is mostly the bootstrap
path's own. Drive helps little there, and conv is not slower than ee on this bench.

### Sign-off (the final committed layouts)

- **Magic DRC:** 0 for all six.
- **`make -j4 drc`:** 0 for every single array (between taps, and the tap-free row) and 0 for
  the abutment array of all ten cells, beside every kit cell.
- **`make lvs`:** match for all ten cells.
- **`make xor`:** all unique. Similarity: ee_4 0.805, conv_4 0.851, ee_8 0.813, conv_8 0.821,
  ee_16 0.809, conv_16 0.811.
- **`make lefcheck`:** 10 cells, 0 misses.
- **`make extract`, `make sim`:** all 14 benches pass (7 drivers x 2 corners).

### Marks (build/layout/<cell>.marks; boxes in um)

Every mark of every cell was checked:

- each box erased with tests/cases/lvs/cut_box.tcl, then LVS, which fails for every erase;
- `mn3_cbp_cut` and `mn6_drain` also extracted and run through the typ line bench, which
  fails;
- the M1.b pair added with tests/cases/drc/m1_edge_cuts.py (gaps measured 0.175 / 0.180 um)
  and judged with rule_items.py on the kit deck: 2 M1.b items at m1_gap, none at m1_gap_ok.

| cell | cap_top_contact (mimcc) | cap_bottom_contact (via4) | inner_cut (m1) | fault box | m1_gap / m1_gap_ok (m1) |
|---|---|---|---|---|---|
| ee_4 | cneg 3.81 3.91 4.95 5.05; cpos 8.91 3.51 10.05 4.65 | 6.65 0.23 6.85 0.43 | 8.45 1.45 8.77 1.95 | mn6_drain m1 5.67 6.10 6.02 6.22 | 6.115 0.70 6.19 1.20 / 6.625 2.30 6.695 2.90 |
| conv_4 | cbp 3.79 3.91 4.93 5.05; cbn 8.89 3.51 10.03 4.65 | 6.63 0.23 6.83 0.43 | 7.95 1.45 8.27 1.95 | mn3_cbp_cut m1 6.19 6.11 6.53 6.22 | 4.335 0.70 4.41 1.20 / 4.845 2.30 4.915 2.90 |
| ee_8 | cneg 4.68 1.07 5.82 2.21; cpos 8.82 5.35 9.96 6.49 | 7.61 0.23 7.81 0.43 | 7.97 1.45 8.29 1.95 | mn6_drain m1 5.19 6.10 5.54 6.22 | 3.595 0.70 3.67 1.20 / 4.105 2.30 4.175 2.90 |
| conv_8 | cbp 4.02 1.07 5.16 2.21; cbn 8.16 5.35 9.30 6.49 | 6.95 0.23 7.15 0.43 | 9.25 1.45 9.57 1.95 | mn3_cbp_cut m4 5.81 4.165 6.21 4.365 | 1.815 0.70 1.89 1.20 / 2.325 2.30 2.395 2.90 |
| ee_16 | cneg 9.88 1.07 11.02 2.21; cpos 14.02 5.35 15.16 6.49 | 12.81 0.23 13.01 0.43 | 12.77 1.45 13.09 1.95 | mn6_drain m1 9.99 6.10 10.34 6.22 | 4.315 0.70 4.39 1.20 / 4.825 2.30 4.895 2.90 |
| conv_16 | cbp 9.02 1.07 10.16 2.21; cbn 13.16 5.35 14.30 6.49 | 11.95 0.23 12.15 0.43 | 16.59 1.45 16.91 1.95 | mn3_cbp_cut m4 10.81 4.165 11.21 4.365 | 1.575 0.70 1.65 1.20 / 2.085 2.30 2.155 2.90 |

Notes on the fault boxes:

- With several units, conv's `mn3_cbp_cut` is a Metal4 box on Cbp's run from its island to the
  v2p bus. That run is the only path between Cbp and every MN3/MN4. Cut, the output never
  rises: v1p stays near 0.51–0.57 V.
- ee's `mn6_drain` cuts the single MN6's drain. On ee_8 / ee_16 the hold bench (typ, 1000 ns)
  shows vp drooping 54 / 60 mV, against 1.5 mV intact, so the droop expectation of faults.txt
  holds as well.

## Problems and notes for the merge

- **conv_4 at the slow corner.** Its v1n still passes BOOST_MIN_V by only 1.3 mV. The circuit
  was given, so I did not change it. With MP4 = 0.45 um (the generator's keeper rule from drive
  8) the extracted conv_4 reaches +0.209 V at slow, with typ unchanged (tested as a variant, not
  committed). That is a schematic change for you to decide.
- **Tests have no rows for the new cells.** tests/cases (lvs/inner_cuts.txt, lvs/plate_cuts.txt,
  boost/faults.txt, drc/spacing_edges.txt) have none for conv_4 and the four new cells, so
  test_lvs, test_boost and test_drc will report "no row" misses for them until they read
  build/layout/<cell>.marks. I did not edit the tests. The ee_4 boxes there still hold: the marks
  are equal to them, and the X-pin move does not touch them.
- **`make all` was not run.**
  - views/ (LEF, Liberty, Verilog, SPICE) and reports/ were not regenerated.
  - The five new drivers are not characterised, so test_lef's lef-same and the Liberty,
    Verilog and resim tests will differ until the main job publishes.
  - The routed block was not rebuilt with them.
  - The _4 cells' LEF pins changed (X bar and A pin).
- **Possible savings, not done:**
  - conv at drives 8 and 16 is device-limited because row 0 under the chain holds only the vx
    contacts and the vn riser. Putting the output pair under the chain would shrink
    conv_16 (46 sites).
  - The _4 cells keep their signed-off square caps. Their area as 6.12 um tall rectangles would
    fit in about 21 sites instead of 26.
