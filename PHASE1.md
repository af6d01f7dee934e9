# Phase 1: fl_bufrc_conv_4

## What was done

- `layout/fl_boost.tcl` generalised. One procedure draws a whole bootstrapped driver of either
  topology:

      fl::boost_driver topo sizes anchor        topo: ee | conv

  It calls the topology's bootstrap block (`fl::ee_block sizes xpush`, or `fl::conv_block sizes c0`).
  The block places the inverter with the shared `fl::boost_inverter` and returns the x of its
  crossings, its n-tap gaps, its cap stacks and its own marks. Everything else is shared and drawn
  by `fl::boost_driver`:
  the caps (`fl::boost_caps`, unchanged) on the vx plate, the output pair (`fl::output_pair nf wn wp xvp xvn`,
  moved out of the ee cell script), rails, taps, NWell, pins (A 1, X 2, VDD 3, VSS 4) and the marks.
  Helpers taken out of the old `fl::boost_block`: `fl::gate_crossing name xo pstrip xc` (a boosted
  gate node through the VDD rail) and `fl::boost_inverter xl nf wn wp atop`.
  The `sizes` dict holds:
  - ee: `push`/`pull` {pass_out pass_b2 keeper pre_out pre_b2}
  - conv: `push` {pass keeper pre} = MN3 MN4 MP2, `pull` {pass keeper pre} = MP3 MP4 MN2
  - both: `inv_nf inv_wn inv_wp`, `out_nf out_wn out_wp`, `cneg cpos` (MIM sides), `capnames`
    (mark names).
- fl_bufrc_ee_4 is re-drawn through `fl::boost_driver ee`. Its GDS is identical to the previous
  build (KLayout XOR of every layer and every label: no difference), so its circuit and sign-off
  are unchanged. The cell script is now a call with sizes.
- fl_bufrc_conv_4 (`cells/fl_bufrc_conv_4/fl_bufrc_conv_4.tcl`, a call of
  `fl::boost_driver conv $sizes 5.85`). The schematic is unchanged: I found no typo in it.
  The bootstrap block (`fl::conv_block`) is one chain of three gates across row 1:

      NMOS band  [v1p] A [v2p] vx [VSS] A [v1n]     MN3 0.30, MN4 0.30, MN2 0.74
      PMOS band  [v1p] A [VDD] vx [v2n] A [v1n]     MP2 1.12, MP4 0.30, MP3 0.40

  - MN4 and MP4 share one vx gate line. It runs down past MP4 (narrow, so the space under it is
    free), through the VDD rail (an n-tap gap) into row 0. There it takes a gate contact 0.20 um
    above MN1's gate bar, and Metal1 in row 0's gap joins it to the inverter's output column. No
    Metal2 is used outside the cap stacks.
  - The two A gates on either side of the vx line are joined by a GatPoly bar above the NMOS
    band. The inverter's first gate rises from row 0, 0.07 um past c3's Activ, to reach that bar.
  - v2p (c1's NMOS strip) and v2n (c2's PMOS strip) go to their cap stacks in row 1's gap. The vx
    gate's contact-to-gate spaces are widened (0.205 um) so that the two stacks are 0.70 um
    apart; their Metal5 islands then keep 0.24 um (M5.e).
  - v1p crosses the rail left of the chain, over MP1's last gate, as vp does in ee. v1n crosses
    just right of c2, under MP3.
  - The inverter, output pair, caps and pins are the shared code with the same sizes. The caps:
    Cbp = Cneg 4.4 um (tall, its TopVia1 in the gap over v2p's stack), Cbn = Cpos 4.0 um.
- cells/CELLS row: `fl_bufrc_conv_4 driver A X buf v1p-,v2p-,v1n+,v2n+`. The labels are
  v1p and v1n on GatPoly, and v2p, v2n and vx on Metal2 (none on Metal1).
- README: the procedure name in the ee_4 section, and a short fl_bufrc_conv_4 section.

## Cell width

Both cells are 26 sites (12.48 x 7.56 um = 94.35 um^2), set by the caps:

- Cbp's plate must fit left of v2p's stack (c1 >= 6.27 um).
- Cbn must fit right of the gap (c1 <= 6.48 um in 26 sites).
- 25 sites (12.00 um) would need c1 <= 6.00.

## Sign-off (both cells)

| check | fl_bufrc_conv_4 | fl_bufrc_ee_4 |
|---|---|---|
| Magic DRC (build) | 0 | 0 |
| `make drc` single array (between taps + tap-free row) | 0 | 0 |
| `make drc` abutment array (all cells, and beside kit cells) | 0 (whole array) | 0 |
| `make lvs` | match | match |
| `make xor` | unique (similarity 0.851) | unique |
| `make lefcheck` | 0 misses | 0 misses |
| `make extract`, `make sim` typ / slow | pass / pass | pass / pass |

## Boosted-node peaks after extraction (build/sim/*.txt, 2 mm line)

Each entry is the peak voltage and, in brackets, how far it goes past its rail.
VDD is 0.60 V at typ and 0.54 V at slow.

| cell | node | typ (27 C, 0.60 V) | slow (ss, -40 C, 0.54 V) |
|---|---|---|---|
| conv_4 | v1p | -0.2520 V (0.252) | -0.2351 V (0.235) |
| conv_4 | v2p | -0.2552 V (0.255) | -0.2351 V (0.235) |
| conv_4 | v1n | 0.8369 V (+0.237) | 0.6413 V (**+0.101**) |
| conv_4 | v2n | 0.8447 V (+0.245) | 0.6489 V (+0.109) |
| ee_4 | vp / vneg1 / vneg2 | -0.2238 / -0.2249 / -0.2248 V | -0.1884 / -0.1884 / -0.1884 V |
| ee_4 | vn / vpos1 / vpos2 | 0.8061 / 0.8107 / 0.8105 V (+0.206 .. +0.211) | 0.6924 V each (+0.152) |

**Forward bias at typ.** conv_4 stays under the 0.30 V limit with the same caps as ee_4. Its
largest forward bias is 0.255 V (v2p), 45 mV under the limit.

**Slow corner.** conv_4's v1n passes BOOST_MIN_V by only 1.3 mV (+0.1013 V).

- The waveforms show why. At the end of the 100 ns half period with the input high, v2n has been
  precharged by MP4 only to 0.384 V, not to VDD (0.54 V). MP4 is 0.30 um wide, its gate is vx =
  0 V, so |Vgs| = VDD at ss/-40 C. The boost at the input fall therefore starts 0.16 V low.
- ee_4's precharge device MP5 reaches 0.508 V in the same time.
- With the input low and settled, the conv leak shows as the paper describes: v1n has decayed to
  0.484 V (under VDD) by the end of the half period. ee_4 holds vpos1 at 0.628 V.
- At the slow models at 27 C and 150 C (the temperatures test_corner_temp sweeps), v1n reaches
  +0.204 V and +0.193 V, so only the cold corner is thin.
- The circuit and caps are as the brief fixes them, so I left them alone. Phase 2 sizing must
  take MP4's and MN4's precharge into account.

**Far-end delays on 2 mm.**

| cell | typ rise / fall | slow rise / fall |
|---|---|---|
| conv_4 | 0.887 / 0.807 ns | 6.07 / 9.65 ns |
| ee_4 | 0.964 / 0.883 ns | 8.79 / 8.24 ns |

## Marks (build/layout/<cell>.marks)

Every mark was checked: erased with tests/cases/lvs/cut_box.tcl as tests/test_lvs.sh does, then
LVS run; bench faults extracted and run through the typ line bench; the M1.b boxes added with
tests/cases/drc/m1_edge_cuts.py and judged with rule_items.py on the kit deck's report.

### fl_bufrc_conv_4

| mark | layer | box (um) | result |
|---|---|---|---|
| cap_top_contact_cbp | mimcc | 3.79 3.91 4.93 5.05 | LVS fails |
| cap_top_contact_cbn | mimcc | 8.89 3.51 10.03 4.65 | LVS fails |
| cap_bottom_contact | via4 | 6.63 0.23 6.83 0.43 | LVS fails |
| inner_cut (vx: the inverter's output column in the gap) | m1 | 7.95 1.45 8.27 1.95 | LVS fails |
| mn3_cbp_cut (v2p between MN3/MN4 and Cbp's stack) | m1 | 6.19 6.11 6.53 6.22 | LVS fails (see below) |
| m1_gap | m1 | 4.335 0.70 4.41 1.20 | gap 0.175 um: 2 M1.b items there |
| m1_gap_ok | m1 | 4.845 2.30 4.915 2.90 | gap 0.180 um: 0 items |

For mn3_cbp_cut the typ line bench also fails: the output never rises and v1p stays at 0.57 V,
MP1 off.

### fl_bufrc_ee_4

The boxes equal those of tests/cases for this cell.

| mark | layer | box (um) | result |
|---|---|---|---|
| cap_top_contact_cneg | mimcc | 3.81 3.91 4.95 5.05 | LVS fails |
| cap_top_contact_cpos | mimcc | 8.91 3.51 10.05 4.65 | LVS fails |
| cap_bottom_contact | via4 | 6.65 0.23 6.85 0.43 | LVS fails |
| inner_cut | m1 | 8.45 1.45 8.77 1.95 | LVS fails (= inner_cuts.txt) |
| mn6_drain | m1 | 5.67 6.10 6.02 6.22 | LVS fails (see below) |
| m1_gap | m1 | 6.115 0.70 6.19 1.20 | gap 0.175 um: 2 M1.b items |
| m1_gap_ok | m1 | 6.625 2.30 6.695 2.90 | gap 0.180 um: 0 items |

For mn6_drain (the same box as faults.txt) the typ bench also fails: vp reaches only -0.069 V.

## Problems and notes

- The tests do not read the marks yet. tests/cases (inner_cuts.txt, plate_cuts.txt,
  boost/faults.txt, drc/spacing_edges.txt) have no rows for fl_bufrc_conv_4, so test_lvs,
  test_boost and test_drc will report "no row" misses for it until they read
  build/layout/<cell>.marks. I did not edit the tests (owner files).
- `make all` (Liberty, Verilog, block) was not run in phase 1. The cell is in cells/CELLS, so the
  main job will characterise it and route it in the block.
