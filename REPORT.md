# Branch `plain`: folded plain buffers 4/8/16, fl_inv_1, fl_tiehi, fl_tielo

All numbers below are measured on this branch's build (`make -j4 cells lvs xor extract sim lef
lefcheck drc`, all passing; `tests/test_lvs.sh`, `test_drc.sh`, `test_extract_sim.sh`,
`test_xor.sh`: 0 misses). Delays are far-end delays (input 50 % to far end 50 %) of the line
bench (`sim/line_bench.sh`, 2 um TopMetal2), ours extracted (R and C), the kit's buffers from the
kit's SPICE netlist. "rise" is the far end rising (after the input rises), "fall" the other edge.

## Summary per cell

| cell | sites | area um^2 | kit peer (area) | ratio | XOR (nearest) | DRC single / abut | LVS |
|---|---|---|---|---|---|---|---|
| fl_bufrc_plain_4 | 5 | 18.14 | sg13g2_buf_4 (14.52) | **1.250** (target 1.15: not met) | 0.628 (nand3_1) | 0 / 0 | match |
| fl_bufrc_plain_8 | 8 | 29.03 | sg13g2_buf_8 (23.59) | **1.231** (target 1.15: not met) | 0.593 (inv_2) | 0 / 0 | match |
| fl_bufrc_plain_16 | 14 | 50.80 | sg13g2_buf_16 (45.36) | 1.120 (met) | 0.608 (inv_4) | 0 / 0 | match |
| fl_inv_1 | 3 | 10.89 | sg13g2_inv_1 (5.44) | 2.00 | 0.745 (inv_1) | 0 / 0 | match |
| fl_tiehi | 3 | 10.89 | sg13g2_tiehi (7.26) | 1.50 | 0.465 (inv_1) | 0 / 0 | match |
| fl_tielo | 3 | 10.89 | sg13g2_tielo (7.26) | 1.50 | 0.386 (inv_1) | 0 / 0 | match |

Magic DRC in the build: 0 for every cell. The abutment array (`make -j4 drc`) holds all ten
cells of cells/CELLS (fl_bufrc_ee_4 unchanged) against each other in R0/MX/MY/R180 (420 pairs)
and beside all 84 single-row kit cells: 0 items; every single array (cell between taps, 45 um
tap-free row): 0. (Old plain_4 scored 0.912 against sg13g2_inv_1; the limit is 0.95.)

### Devices (um, total width; fingers)

| cell | first stage NMOS | first stage PMOS | output NMOS | output PMOS |
|---|---|---|---|---|
| plain_4 | 1.29 (0.84 lower row + 0.45 upper row) | 2.48 (1.24 under + 1.24 over the VDD rail) | 2.96 (0.96, 0.96, 0.52, 0.52) | 4.48 (2.29 through the rail; 1.23 + 0.96) |
| plain_8 | 3.60 (4 x 0.90, both rows) | 5.66 (0.98 + 1.24; 3.44 through the rail) | 5.92 (7 fingers 0.84-0.85) | 8.96 (3 x 2.24 through the rail; 1.12 + 1.12) |
| plain_16 | 7.68 (8 x 0.96, both rows) | 12.54 (0.98 + 1.24; 3 x 3.44 through the rail) | 11.84 (12 x 0.91 + 0.92) | 17.92 (7 x 2.56 through the rail) |
| kit buf_4 / 8 / 16 first stage | 0.74 / 2.22 / 4.44 | 1.68 / 3.36 / 6.72 | 2.96 / 5.92 / 11.84 | 4.48 / 8.96 / 17.92 |
| fl_inv_1 | | | 0.74 | 1.12 |
| fl_tiehi | diode NMOS 0.30 (gate = drain = n0) | | | output PMOS 1.12 (gate n0) -> L_HI |
| fl_tielo | | diode PMOS 0.30 (gate = drain = n0) | output NMOS 0.74 (gate n0) -> L_LO | |

Output pairs equal sg13g2_buf_N's exactly (LVS checks the totals).

### Far-end delays (ns)

| cell | typ 2 mm rise / fall | slow 2 mm rise / fall | typ 16 mm rise / fall | energy/cycle typ 2 mm | Cin |
|---|---|---|---|---|---|
| fl_bufrc_plain_4 | **1.683 / 1.688** | 21.815 / 20.851 | **8.875 / 9.796** | 76.5 fJ | 7.60 fF |
| sg13g2_buf_4 | 1.771 / 1.694 | 23.413 / 21.427 | 9.024 / 9.906 | 73.0 fJ | 4.04 fF |
| fl_bufrc_plain_8 | **1.007 / 1.058** | 12.465 / 12.578 | **4.601 / 5.084** | 88.2 fJ | 18.18 fF |
| sg13g2_buf_8 | 1.035 / 1.093 | 13.550 / 13.563 | 4.679 / 5.219 | 80.7 fJ | 8.55 fF |
| fl_bufrc_plain_16 | **0.724 / 0.732** | 8.791 / 8.422 | **2.533 / 2.737** | 111.1 fJ | 39.13 fF |
| sg13g2_buf_16 | 0.758 / 0.782 | 9.973 / 9.633 | 2.600 / 2.867 | 95.5 fJ | 16.33 fF |

Every plain_N is faster than sg13g2_buf_N on both edges at typ on 2 mm and 16 mm, and at slow on
2 mm; `make sim` (2 mm, typ and slow) passes for all three. Margins at typ: plain_4 -5.0 % /
-0.4 % (2 mm), -1.6 % / -1.1 % (16 mm); plain_8 -2.7 % / -3.2 %, -1.7 % / -2.6 %; plain_16
-4.5 % / -6.4 %, -2.6 % / -4.5 %. The price is input capacitance (1.9 to 2.4 x) and 5 to 16 %
more energy per cycle, from the larger first stages (below).

**Why the first stages are larger than the kit's (measured).** Each finger of an extracted cell
is one device (ng = 1) to the models, while the kit's netlist has multi-finger devices (ng = 4,
8, 16). The kit's model gives the single-finger form more capacitance: 16 x (w 0.74, ng 1) has
15.6 fF of gate capacitance where (w 11.84, ng 16) has 11.2 fF (AC, 0.3 V bias), same DC current,
and the kit's own buffers rewritten as single-finger devices with the same total ad/as are
slower than their netlist: buf_4 1.892 / 1.778, buf_8 1.144 / 1.199, buf_16 0.876 / 0.895 ns
(typ 2 mm; +5-7 %, +10 %, +15 %), 9.146 / 9.992, 4.789 / 5.327, 2.721 / 2.985 ns on 16 mm.
Against that form our cells are 5-18 % faster on 2 mm; against the netlist form the first stage
has to make up the difference. The sweeps on the extracted cells (typ, 2 mm, rise / fall against
the kit's netlist) that set the sizes:
- The kit's first stages in our floorplans: plain_4 +11 % / +8 %, plain_8 +16 % / +11 %,
  plain_16 +23 % / +16 % (16 mm: +1.5 % / +0.3 %, +2.5 % / +0.5 %, +5.6 % / +2.0 %).
- Intermediate steps (some on earlier output-finger splits of the same floorplans, which moved
  the fall by about 1 %):
- plain_4 (the floorplan gives one first-stage line): NMOS 0.96 / PMOS 2.48 (the most PMOS it
  holds) +1.8 % / -0.1 %; less PMOS moved the loss to the fall (PMOS 2.0: +0.4 % / +4.7 %, 1.7:
  -0.4 % / +9 %); an upper-row NMOS of 0.45 (NMOS 1.29) makes both edges faster. MP1 is at its
  maximum; MN1 balances the edges.
- plain_8: NMOS 1.92 (one row) +20 % on the rise; NMOS 3.84 / PMOS 4.36 +4.8 % on the fall;
  3.60 / 5.66 (PMOS at its maximum) is the balance.
- plain_16: NMOS 7.68 / PMOS 9.68 -7 % / +2.8 %; 7.68 / 12.54 (both at the lines' maximum) gives
  the largest smallest margin (2.6 %).
Output over first-stage gate width: 2.0 / 1.6 / 1.5 (kit: 3.1 / 2.7 / 2.7).

### Why plain_4 and plain_8 miss the area target (measured)

NMOS fingers are limited to 0.96 um per row: an NFET gate keeps 0.30 um from pSD (pSD.j), and
the p-tap strip under every VSS rail (ours and any neighbour's, also the next row's under a
shared rail) carries pSD to 0.18 um from the rail: gates from row-local y 0.48; NMOS Activ keeps
NW.d 0.31 from the NWell (1.75): to 1.44. Magic's DRC flags 0.33 um from the tap Activ, the same
line. Gate lines sit on a 0.51 um pitch; the Activ keeps 0.21 um from the edges.
- **4 sites (1.92 um)** hold two gate lines (three need 0.30 + 3 x 0.51 + 2 x 0.21 = 2.25 um),
  so four NMOS finger places of at most 0.96 um. The output NMOS (2.96 um) needs all four (three
  give 2.88), leaving none for the first stage's NMOS. No 4-site plain_4 exists in this template;
  5 sites (1.25 x) is the smallest.
- **7 sites (3.36 um)** hold five lines, ten NMOS places. The output NMOS (5.92 um) needs seven,
  so four output lines, and one line is left for the first stage. I built that cell (the narrow
  plan below, the largest first stage one line takes: NMOS 0.96 + 0.45, PMOS 2.48; Magic DRC
  clean, extracted): typ 2 mm 1.425 / 1.379 ns against sg13g2_buf_8's 1.035 / 1.093 (+38 % /
  +26 %), 16 mm 5.028 / 5.519 against 4.679 / 5.219 (+7 % / +6 %). It fails the delay target, so
  plain_8 takes 8 sites (1.23 x), where two first-stage lines fit.
- plain_16 meets the target at 14 sites (1.12 x).
Both misses are rows in GAPS.md.

### fl_inv_1

Line bench with a cell table listing it as a driver (`fl_inv_1 driver A Y inv -`), extracted:
typ 2 mm: far-end delays 4.827 (output falling) / 4.266 ns, pass (sg13g2_inv_1 from the kit's
netlist: 4.808 / 4.246 ns). Slow 2 mm: fails the swing, far end at 0.129 V (limit 0.054 V) at the
end of the 100 ns half period (delays 54.8 / 31.5 ns); sg13g2_inv_1 fails the same way (0.1285 V).
Longest line it swings at slow: **1.45 mm** (1450 um: far end 0.050 V, pass; 1480 um: 0.056 V,
fail; delays at 1.45 mm 43.4 / 33.8 ns). Input capacitance 4.18 fF (kit 3.37 fF).

### Tie cells: DC output level, load 1 nA toward the opposite rail (`studies/tie_dc.sh`)

| cell | typ (mos_tt, 27 C, 0.60 V) | slow (mos_ss, -40 C, 0.54 V) |
|---|---|---|
| fl_tiehi L_HI | 0.599991 V (9 uV below VDD); n0 0.021 V | 0.534627 V (5.4 mV below VDD); n0 0.145 V |
| fl_tielo L_LO | 7.7 uV; n0 0.598 V | 0.23 mV; n0 0.496 V |

Extracted cell and schematic agree within 0.1 %. No gate is on a rail: the output device's gate
is n0, held by the diode-connected device (it conducts whenever n0 leaves its rail; only leakage
pulls n0 away, 0.145 V at the slow corner).

### Marks (build/layout/<cell>.marks; all checked with `studies/check_marks.sh`)

| cell | inner_cut (erase, LVS fails) | m1_gap (0.175: M1.b reported) | m1_gap_ok (0.180: clean) |
|---|---|---|---|
| plain_4 | m1 0.52 1.60 1.065 1.76 (lower n1 bar) | m1 1.01 4.32 1.215 4.53 | m1 1.73 4.32 1.90 4.53 |
| plain_8 | m1 0.985 1.60 1.53 1.76 | m1 1.475 4.25 1.68 4.46 | m1 2.195 4.25 2.365 4.46 |
| plain_16 | m1 2.065 1.60 2.61 1.76 | m1 2.555 4.33 2.76 4.54 | m1 3.275 4.33 3.445 4.54 |
| fl_inv_1 | m1 0.895 1.795 1.055 2.25 (Y between the drains) | m1 0.545 2.36 0.72 2.66 | m1 0.545 0.82 0.715 1.12 |
| fl_tiehi | m1 0.855 1.58 0.89 1.78 (n0 bridge) | m1 0.545 4.41 0.72 4.71 | m1 0.545 1.17 0.715 1.41 |
| fl_tielo | m1 0.855 1.58 0.89 1.78 (n0 bridge) | m1 0.545 6.24 0.72 6.54 | m1 0.545 2.09 0.715 2.33 |

Each inner cut, erased with tests/cases/lvs/cut_box.tcl, makes LVS fail (netgen: circuits do not
match). Each m1_gap leaves 0.175 um and m1_gap_ok 0.180 um between vertical edges facing over
0.21-0.30 um, away from the rails (measured by tests/cases/drc/m1_edge_cuts.py); in one damaged
copy with both, the kit's DRC reports M1.b at m1_gap only (tests/cases/drc/rule_items.py). The two
are at different places, so both fit one copy as tests/test_drc.sh adds them.

### Pin access (on-grid Via1 places: x = k 0.48, y = k 0.42, 0.29 x 0.21 enclosure on the pin's Metal1; `studies/pin_access.py`)

| cell | pin: x positions (examples) |
|---|---|
| plain_4 | A: 0.48, 0.96 (y 5.88); X: 1.44 (y 2.94), 1.92 (y 1.68) |
| plain_8 | A: 0.48, 0.96, 1.44 (y 2.10); X: 2.40, 2.88, 3.36 (y 1.68 and 5.88) |
| plain_16 | A: 0.48 .. 2.40, 5 x (y 2.10); X: 3.36 .. 6.24, 7 x (y 1.68 and 5.88) |
| fl_inv_1 | A: 0.48, 0.96 (y 4.62); Y: 0.48, 0.96 (y 1.68) |
| fl_tiehi | L_HI: 0.48, 0.96 (y 5.88) |
| fl_tielo | L_LO: 0.48, 0.96 (y 5.88) |

All signal pins are Metal1; no cell of this branch has Metal2 or above anywhere.

## The generators

- `layout/fl_plain.tcl`: `fl::plain N` draws into the cell the cell script began, from the table
  `fl::PLAIN` (finger widths per line); `cells/fl_bufrc_plain_N/fl_bufrc_plain_N.tcl` is
  `fl::begin fl_bufrc_plain_N SITES` + `fl::plain N`. Gate lines run the full height; output
  PMOS fingers are centred on the VDD rail and run through it (2.24-3.44 um tall; the last line's
  in two parts where its pSD would come near the edge under the rail). Two first-stage plans:
  *narrow* (one first-stage line, plain_4: pin A in the upper gap) and *wide* (two or more lines,
  plain_8/16: pin A in a strip of the lower PMOS band over the first line's poly contact, the
  other first-stage lines' PMOS through the rail). The plan's geometry is derived from the
  sizes; the procedure stops on a size the plan cannot take and checks two on-grid access
  places per pin. Resizing works (test_flow's "one site more" builds clean).
- `layout/fl_logic.tcl`: `fl::inverter WN WP` and `fl::tie hi|lo WD WO`, three sites, one gate
  line through the rail; pins are Metal1 bars over both inner tracks.

## Template changes and why

- `config/template.env`: `KIT_PSD_Y0=1.76`, `KIT_PSD_Y1=3.60`, `KIT_PSD_EXT=0.07` (the kit's pSD
  band, as every kit cell draws it) and `PSD_ZONE_EDGE=0.35`.
- `layout/fl_template.tcl` (appended; existing procedures draw the same as before):
  `fl::psd_band` draws the kit's band in both rows as a Magic mask hint (`MASKHINTS_PSD`).
  The 0.65 um PACTIV_EDGE exists because Magic's derived pSD cannot meet a kit neighbour's band
  without notches; with the band itself drawn, the neighbour's band merges with ours and PMOS
  Activ may come to ACTIV_EDGE (0.21 um) from the edges. Without it no plain cell narrower than
  about 6 sites (plain_4) is possible. Under the rail (between the bands) our pSD keeps 0.35 um
  from the edges: 0.155 would do for pSD.b, but two of our cells side by side leave a pSD hole
  (pSD.l, 0.25 um^2: 0.70 x 0.36). Magic closes pSD gaps under 0.37 um, so PMOS parts that do not
  cross the rail end 0.38 apart in gate pSD near the edge (3.29 / 4.27).
  Magic 8.3.629 saves `MASKHINTS_` properties empty: `fl::hint` keeps the boxes and `fl::finish`
  now writes them into the saved .mag (`fl::save_hints`), so a .mag reloaded gives the same GDS
  (checked: identical pSD). `fl::begin` also records the cell name (`fl::NAME`).
  New helpers: `fl::cut`, `fl::cut_column`, `fl::pcont`, `fl::gate_line`, `fl::access_points`.
- Proven by the kit's DRC: all singles 0 and the abutment array 0 with every cell (fl_tap,
  fillers and fl_bufrc_ee_4 rebuilt with the changed template: LVS match, DRC 0, unchanged
  geometry).

## For the merge: files outside layout/ and cells/

- `config/template.env`: four new keys (above).
- `README.md` (template section: kit pSD band, PMOS through the rail, the NMOS finger limit,
  today's cells) and `GAPS.md` (two rows: plain_4 and plain_8 area).
- `tests/cases/lvs/inner_cuts.txt`, `tests/cases/drc/spacing_edges.txt`, `spacing_cuts.txt`:
  plain_4's rows replaced and plain_8/16 rows added, copied from the marks (the tests still read
  these tables, not the .marks files); `tests/cases/drc/report_*.xml`: the hand-made reports
  moved to plain_4's new boxes (the judge's self-test passes / refuses as before).
- New: `studies/check_marks.sh`, `studies/pin_access.py`, `studies/tie_dc.sh`.
- `layout/build_cell.tcl` sources `fl_plain.tcl` and `fl_logic.tcl` after `fl_boost.tcl`;
  `fl_template.tcl`'s `fl::begin` / `fl::finish` changed by two lines each (textual conflicts
  possible with the boost branch). fl_plain.tcl does not use fl_boost.tcl's variables.
- **`make all` will stop** at the Liberty step: `char/make_lib.py` exits on kind `logic`/`tie`
  ("kind logic of fl_inv_1 not handled"), and `block/make_block.sh` rejects kinds other than
  driver/tap/filler. Characterising the inverter and the ties (and placing them in the block) is
  not done here; the CELLS rows are as the brief gives them. views/ and reports/ are not
  republished (no `make all` run); `tests/test_flow.sh` (runs make all) was not run.
- The new drivers plain_8 / plain_16 enter every driver flow (char, block, first look).
- For the boost engineer: by `studies/pin_access.py`, fl_bufrc_ee_4's pins A and X offer no
  on-grid Via1 place (its X bar is at y 1.47-1.73, off the 0.42 um track grid).
- The model effect above (single-finger extracted devices slower than the kit's multi-finger
  netlist devices) applies to every extracted-vs-kit comparison in the project.
