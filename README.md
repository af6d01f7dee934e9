# flboost

An open library of driver cells for long RC loads (TopMetal1/TopMetal2 lines millimetres long)
on the IHP SG13G2 kit, run from a reduced core supply between -40 and 150 C. It is a study of
rival topologies delivered as real cells: a tapered plain buffer, the conventional bootstrapped
driver and the leakage-free bootstrapped driver of Lu & Chuang (../shared/refs/), each at drives
4, 8 and 16, with fillers, taps, ties and an inverter. Cells are drawn in Magic Tcl against the
kit's tech file and signed off with the kit's own decks. See DEVELOPERS.md for the rules.

Today: every cell of the mission's list (cells/CELLS): the rivals `fl_bufrc_plain_N`,
`fl_bufrc_conv_N` and `fl_bufrc_ee_N` at drives 4, 8 and 16 (one generator per topology), the
inverter `fl_inv_1`, the ties `fl_tiehi` and `fl_tielo`, `fl_tap`, `fl_fill_1`, `fl_fill_2`, each
through layout, DRC, LVS, extraction, line simulation (a DC check for the ties), Liberty, LEF,
Verilog and a routed block.

## Two commands

On a fresh machine with the kit at `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` when PDK_ROOT is unset):

    make all     # the main job: regenerate, check, then publish views/ and reports/signoff.md
    make test    # the tests (tests/run); `.ci/run` calls this and ends "N passed, N failed"

Both create `.venv` (Python 3.11 with the pinned packages of `requirements.txt`) on first use;
it is built aside and moved into place whole, so a failed install is retried on the next run.
Without the kit (or with PDK_ROOT set but empty) every entry point stops with a message that
says `nokit`. `make help` lists the targets, `make clean` removes `build/`, and
`make test T=flow` (or `tests/run flow`, `tests/run test_flow.sh`) runs one test.

## How the main job runs

Regenerate, check, then publish (`flow/flow.mk`):
1. **Regenerate** every view from the cells into `build/` only: GDS and Magic views
   (`build/gds`, `build/mag`), and under `build/views/` the LEF, the Liberty of every corner
   (areas from that LEF), the Verilog (from the typical Liberty) and the SPICE view.
2. **Check** every cell and the block: LVS, XOR against the kit, DRC (cells between taps, a
   tap-free row, the abutment array), LEF pins against the layout, extraction and the line
   bench at every corner, and the routed block built from the `build/` views.
3. **Publish** only when every step passed: the `build/views` files are copied over `views/`
   (a view no longer produced is removed) and `reports/signoff.md` is written. A failing run
   leaves `views/` and `reports/` as they were and ends naming the step, the cell and its log.

Long steps print one line each (`-- DRC of fl_tap ... (log: build/drc/single_fl_tap.log)`); the
main job's last line names the report. Rules depend on `build/cells.list` (rewritten only when
the rows of `cells/CELLS` change; the build results of a removed cell are pruned then), on
`config/template.env`, `config/corners.env` and each cell's sources, so adding, removing or
resizing a cell rebuilds what it touches. A step's result file exists only when it passed
(`.DELETE_ON_ERROR`; a DRC run that was killed or lost a part leaves no count).

One source for each fact:
- `cells/CELLS`: cell names and kinds (driver, tap, filler) and driver logic. The block's
  netlist, taps and fillers, the DRC arrays' tap cell and the Liberty follow it: a driver added
  there goes through `make all`, into every view and onto its own long net in the block.
- `config/template.env`: site, row and cell height, rail width, NWell band, edge keep-outs;
  read by the layout template, the LEF writer, the DRC arrays, the XOR, the block and the checks.
- `config/corners.env`: the corners (models, temperatures, supplies); `config/corners.sh` makes
  each corner's Liberty file name from them.

## The template

Fixed for every cell; its facts are stated once in `config/template.env` and drawn by `layout/fl_template.tcl`.

- **Site** `FlDoubleSite`, 0.48 x 7.56 um (two kit rows of 3.78 um), CLASS CORE, SYMMETRY Y, on
  the kit's 0.48 um grid. Cells are SYMMETRY X Y and a whole number of sites wide. They are placed
  on the kit's rows with `initialize_floorplan -additional_sites FlDoubleSite`, starting on a row
  whose VSS rail is at the bottom.
- **Rails and pins** on Metal1, 0.44 um wide and centred on the edges as the kit's: VSS on both
  outer rails (y = 0 and y = 7.56; one pin, two shapes), VDD shared in the middle (y = 3.78).
  Signal pins are Metal1 too.
- **Rows**: the lower row is drawn as a kit row (NMOS next to VSS, PMOS next to VDD); the upper
  row is its mirror about the middle rail. Nodes cross the VDD rail in GatPoly through a gap in
  the n-tap strip, so plain cells need no Metal2. The two rows share one NWell, so a PMOS finger
  may run through the middle across the VDD rail (Metal1 rail over its source contacts): its
  drain diffusion joins the node's Metal1 of both halves, and the upper half's Metal1 of an
  output is a second shape of its pin. NMOS fingers stay within row-local y 0.48 .. 1.44 (0.96 um
  at most): their gates keep 0.33 um from the p-tap strip under the rail, also the next row's. A bootstrapped cell uses Metal2..Metal5 only in
  the via stacks of its MIM capacitors (over the cell, Metal5 / TopMetal1); its LEF carries them
  as OBS.
- **NWell** spans y 1.75 .. 5.81 and runs 0.24 um past both cell edges (as the kit's cells).
- **pSD** is derived by Magic from p+ Activ and PMOS gates. PMOS Activ keeps 0.65 um from the cell
  edges, so our pSD keeps the 0.31 um pSD space to the up to 0.16 um a kit cell's pSD band reaches
  across the edge; n+ Activ needs no nSD in this kit. Activ other than taps keeps 0.21 um from
  the edges, Metal1 other than rails 0.09 um.
  A cell may instead draw the kit's own pSD band in both rows (`fl::psd_band`: row-local y
  1.76 .. 3.60, 0.07 um past both edges, `KIT_PSD_*` in `config/template.env`; Magic writes it into
  the GDS as a mask hint): a kit neighbour's band then merges with it, and its PMOS Activ keeps
  only the 0.21 um. Between the two bands (y 3.60 .. 3.96, where kit cells have only their n-tap)
  such a cell's pSD keeps `PSD_ZONE_EDGE` = 0.35 um from the edges (two such cells leave a pSD hole
  of 0.25 um^2, pSD.l). The plain buffers, the inverter and the ties draw it.
- **Tap policy**: every cell carries its own taps, as the kit's cells do: a p-tap strip (Activ,
  psd/psc) under each VSS rail and an n-tap strip (nsd/nsc) under the VDD rail, edge to edge,
  with one contact per site (the n-tap strip broken where a line crosses the rail: a plain
  buffer keeps it left of its first gate line, one contact, or more). So any row of flboost cells meets LU.a/LU.b (20 um) without help;
  `fl_tap` (three sites, large p-tap and n-tap blocks) is placed in blocks as well, at a pitch
  under 20 um. Enforced by DRC: each cell between two `fl_tap` cells, and a 45 um row of the cell
  alone with no `fl_tap`, must both be clean.
- **Abutment** is proven by the kit's DRC on an array of every cell against every cell in
  R0/MX/MY/R180 with rows stacked, and beside every kit standard cell (signoff/drc). Each
  distinct abutment is placed once (a pair mirrored or flipped as a whole is the same
  abutment), chained in rows, so the array grows as 4 N^2 pairs plus 2 N kit rows.
- **Boost capacitors**: cap_cmim over the cell (below), drawn by `layout/fl_boost.tcl`.

## fl_bufrc_ee_4: the leakage-free bootstrapped driver

The circuit of Lu & Chuang (Figure 2, rebuilt from Section 2 and Table 1; every device and the
reason for each connection is the comment of `cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice`), sized
for sg13_lv devices: output pair MP1/MN1 equal to fl_bufrc_plain_4's (4 fingers each), the
bootstrap block and the inverter drawn by one procedure (`fl::boost_driver ee`, shared with
fl_bufrc_conv_4; parameters: device sizes and capacitor sides), 26 sites, 12.48 x 7.56 = 94.35 um^2 (the capacitors sit over the
devices: the area is the same with or without them; the two plates and the TopVia1 of Cneg, which
sits in a gap between them, set the width). `make ee-design` checks every device's
T1/T2 state against the paper and writes `reports/ee_design.md`.

- **Capacitors: MIM (cap_cmim) over the cell, Cneg 4.4 x 4.4 um, Cpos 4.0 x 4.0 um: 35.4 um^2 of
  plate, about 30 + 25 fF**, sized on the extracted cell (its wiring, 2.5-4 fF a node, takes
  about 0.1 V of the boost the schematic shows). Measured along the voltages each capacitor sees
  in this circuit (reports/ee_design.md, schematic level): MIM 1.54 fF/um^2 (typ) / 1.39 (slow,
  cap_bcs), flat, with no parasitic on the boosted node. MOS capacitors give 10-12 fF/um^2 at the
  precharged end but fall to 1-3 fF/um^2 at the boosted end (|Vgs| never exceeds VDD, near
  threshold) and add junction capacitance to the boosted node; sized for a similar typical boost
  (5.5-7.4 um^2 of gate) they collapse at the slow corner (boost -0.06 to -0.18 V, 11-30 ns on
  16 mm, where the MIM keeps -0.29 V and 6.9 ns). The MIM is chosen: it holds its value at every
  corner and takes no silicon area.
- **Forward-bias limit 0.30 V** (`FWD_BIAS_MAX_V`, sim/limits.env): the boosted nodes go below
  ground (n+ diffusions of MN4-MN6 in the p-substrate) or above VDD (p+ of MP4-MP6 in the NWell
  at VDD), forward-biasing those junctions. At 0.30 V and 150 C their current is 3.5 / 5.2 nA,
  a sixth to a fifth of the cell's own static current (24 nA); it equals it at 0.37-0.39 V,
  and such currents are six orders below latch-up trigger currents. Each boosted node must also
  pass its rail by at least `BOOST_MIN_V` = 0.10 V (below that the cell is no faster than the
  plain buffer). The line bench checks both on the extracted cell at every corner.
- **Peaks after extraction** (line bench, below ground / above VDD): typ 2 mm vp -0.224 V,
  vn +0.206 V (vneg1 -0.225, vpos1 +0.211); typ 16 mm -0.247 / +0.224 V; slow 2 mm vp -0.188 V,
  vn +0.152 V (vneg1 -0.188, vpos1 +0.152); slow models at 150 C vp -0.181 V, vn +0.166 V. The
  first layout (3.8 / 3.4 um plates, 20 sites) kept only 6 mV over BOOST_MIN_V at the slow
  corner and missed it at 150 C; these plates keep 50 mV and stay 53 mV under FWD_BIAS_MAX_V.
- **First look** (`reports/first_look.md`, typ, extracted): on 16 mm of 2 um TopMetal2 ee_4's
  mean far-end delay is 2.45 ns against plain_4's 9.75 ns (0.252 x, target <= 0.35 x) at 1.04 x
  its energy per cycle (target <= 1.2 x); its input capacitance is 18.0 fF against 4.0 fF.

## fl_bufrc_conv_4: the conventional bootstrapped driver

The rival fl_bufrc_ee_4 improves on (the paper's Figure 1, read from Section 1 and Table 1 in
`cells/fl_bufrc_conv_4/fl_bufrc_conv_4.spice`, with the leakage paths through MN4 and MP4 kept).
Drawn by the same procedure (`fl::boost_driver conv`, layout/fl_boost.tcl): the same output pair,
inverter, caps (Cbp 4.4 um = Cneg, Cbn 4.0 um = Cpos, on the vx plate), rails, taps and pins; only
the bootstrap block differs (`fl::conv_block`: MN3 MN4 MN2 / MP2 MP4 MP3 in one three-gate chain,
the vx gate of MN4 and MP4 crossing the VDD rail to the inverter). 26 sites, the caps set the
width. Boosted nodes v1p, v2p (below ground) and v1n, v2n (above VDD).

## Drives 8 and 16 (issue 9)

`fl_bufrc_ee_8`, `fl_bufrc_ee_16`, `fl_bufrc_conv_8`, `fl_bufrc_conv_16`. One generator per
topology (`fl::bufrc_ee` / `fl::bufrc_conv NAME N CAPNEG CAPPOS`, layout/fl_boost.tcl) makes
every drive, the _4 cells included:
- output pair as the kit's sg13g2_buf_N (N fingers of 0.74 / 1.12 um), inverter N/2 fingers;
- the bootstrap devices of drive 4 in N/4 units, the units' nodes joined on Metal2 buses in
  row 1 (ee: further halves of pass, precharge and keeper devices; conv: mirrored three-gate
  chains);
- from drive 8 the PMOS keeper of the pull-down cap (ee MP5, conv MP4) is 0.45 um a unit;
- both caps as 6.12 um tall MIMs with their TopVia1s in one gap (`fl::boost_caps_tall`),
  sized on the extracted cell so every boosted node passes its rail by >= 0.15 V at the slow
  corner.

The cell is the fewest sites that hold the devices and the caps: ee_8 29, ee_16 49 (caps),
conv_8 26, conv_16 46 (devices). PHASE2.md has the figures.

## Corners

One file, `config/corners.env`, read by every bench, the characterisation and STA. `CORNERS`
lists them; each has a model section of cornerMOSlv.lib, a temperature and a supply, and its
Liberty file is named from them by `config/corners.sh`:

| name | models | temperature | supply | Liberty |
|---|---|---|---|---|
| typ | mos_tt | 27 C | TYP_VDD = VDD_TYP = 0.60 V | views/lib/flboost_typ_0p60V_27C.lib |
| slow | mos_ss | -40 C | SLOW_VDD = VDD_MIN = 0.54 V | views/lib/flboost_slow_0p54V_m40C.lib |

Near threshold the cells are slowest when cold; `tests/test_corner_temp.sh` checks on every run
that -40 C is the slowest of -40, 27 and 150 C at the slow corner. A later issue sets the safe
supply window and may move VDD_TYP / VDD_MIN.

## Layout of the repository

| folder | concern |
|---|---|
| config/ | kit paths (`kit.sh`, the `nokit` check), corners, the template's facts, the RC line |
| flow/ | the main job's spine: the cell set file, steps with their logs, publishing |
| layout/ | Magic Tcl template and build drivers, LEF writer |
| cells/ | one folder per cell: layout script and hand-written schematic; `CELLS` lists them |
| signoff/ | DRC arrays, LVS (Magic + netgen), RC extraction, LEF-vs-layout, XOR against the kit |
| sim/ | ngspice set-up, the RC ladder from the tech LEF, the line bench |
| char/ | Liberty characterisation (ngspice benches, Python table assembly), Verilog, re-simulation |
| block/ | a routed OpenROAD block using every cell, with STA, DRC and LVS |
| studies/ | comparisons and design studies of the rivals, written into reports/ |
| views/ | LEF, Liberty, Verilog, SPICE views (committed, regenerated by the main job) |
| reports/ | signoff.md, regenerated by the main job |
| tests/ | the test runner and tests; tests/cases (our inputs), tests/fixtures (taken from elsewhere) |

GAPS.md is the one list of figures not yet met.
