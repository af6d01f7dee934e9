# flboost

An open library of driver cells for long RC loads (TopMetal1/TopMetal2 lines millimetres long)
on the IHP SG13G2 kit, run from a reduced core supply between -40 and 150 C. It is a study of
rival topologies delivered as real cells: a tapered plain buffer, the conventional bootstrapped
driver and the leakage-free bootstrapped driver of Lu & Chuang ("Energy Efficient Bootstrapped
CMOS Large RC-Load Driver Circuit for Ultra Low-Voltage VLSI", J. Low Power Electron. Appl., 2012),
each at drives 4, 8 and 16, with fillers, taps, ties and an inverter. Cells are drawn in Magic Tcl
against the kit's tech file and signed off with the kit's own decks. The project's rules are in
"Contributing" below.

## The mission and its state

Every cell, view, study, named fault, CI item and next-release item of the mission, one row
each. State is `built` (made by the run named and held by the test named) or `not built`; every
`not built` row has a row of the same name in GAPS.md saying what is missing, and stays there
until it is built. `tests/test_mission.sh` holds this table and GAPS.md to each other.

| item | kind | state | made by | checked by |
|---|---|---|---|---|
| fl_tap | cell | built | `make all` | test_drc, test_lvs, test_xor, test_lef, test_block |
| fl_fill_1 | cell | built | `make all` | test_drc, test_lvs, test_xor, test_lef, test_block |
| fl_fill_2 | cell | built | `make all` | test_drc, test_lvs, test_xor, test_lef, test_block |
| fl_tiehi | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_block |
| fl_tielo | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_block |
| fl_inv_1 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_resim, test_block |
| fl_bufrc_plain_4 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_resim, test_block |
| fl_bufrc_plain_8 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_resim, test_block |
| fl_bufrc_plain_16 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_resim, test_block |
| fl_bufrc_conv_4 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_boost, test_lib_verify, test_resim, test_block |
| fl_bufrc_conv_8 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_resim, test_block |
| fl_bufrc_conv_16 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_resim, test_block |
| fl_bufrc_ee_4 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_boost, test_lib_verify, test_resim, test_block |
| fl_bufrc_ee_8 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_resim, test_block |
| fl_bufrc_ee_16 | cell | built | `make all` | test_drc, test_lvs, test_extract_sim, test_lib_verify, test_resim, test_block |
| clock buffers at drive 2 | cell, next release | not built | - | - |
| LEF views/lef/flboost.lef | view | built | `make all` | test_lef, test_pins |
| Liberty, typ corner | view | built | `make all` (`make char`) | test_lib_compare, test_lib_content, test_lib_verify, test_resim, test_lib_sta |
| Liberty, slow corner | view | built | `make all` (`make char`) | test_lib_compare, test_lib_content, test_lib_verify, test_resim, test_lib_sta |
| Liberty, fast corner | view | not built | - | - |
| Liberty limits from the tables | view | not built | - | - |
| Verilog views/verilog/flboost.v | view | built | `make all` | test_verilog |
| SPICE views/spice/flboost.spice | view | built | `make all` | test_lvs (each schematic against its layout) |
| CDL view for the kit's KLayout LVS | view | built | `make all` (views/cdl/flboost.cdl), `make cdl-lvs` | test_cdl |
| datasheet per cell | view | not built | - | - |
| sign-off report reports/signoff.md | view | built | `make all` | test_reports |
| use case 1: first look at typ, 2 and 16 mm, ideal input | study | built | `make studies` (reports/first_look.md) | test_reports |
| use case 1: rivals against the kit buffers at every corner | study | not built | - | - |
| use case 1: rivals behind a real upstream driver | study | built | `make kit-alternatives` (reports/kit_alternatives.md) | test_reports |
| use case 2: first retention look, ee_4 and conv_4 at 27 and 125 C | study | built | `make retention` (reports/retention.md) | test_reports |
| use case 2: retention of every bootstrapped cell at -40, 27, 125, 150 C | study | not built | - | - |
| use case 3: safe supply window | study | not built | - | - |
| use case 4: bootstrap sizing rule from extracted Cpar | study | not built | - | - |
| use case 4: delay and energy against supply, toggle-rate limit | study | not built | - | - |
| use case 5: Liberty, routed OpenROAD block, OpenSTA | study | built | `make block` | test_block, test_lib_sta, test_spec |
| use case 5: OpenSTA against SPICE on the block | study | not built | - | - |
| use case 5: the cells in an OpenROAD-flow-scripts design | study | not built | - | - |
| kit anchor: the characterisation held to the kit's Liberty | study | built | `make kit-anchor` (reports/kit_anchor.md) | test_kit_anchor, test_reports |
| fl_bufrc_ee_4 design study | study | built | `make ee-design` (reports/ee_design.md) | test_reports |
| reading of the conventional driver | study | built | `make conv-reading` (reports/conv_reading.md) | test_reports |
| fault: Metal1 spacing cut | fault | built | tests/test_drc.sh (marks m1_gap, m1_gap_ok) | test_drc |
| fault: a node's only contact removed | fault | built | tests/test_lvs.sh | test_lvs |
| fault: inputs swapped | fault | built | tests/test_lvs.sh | test_lvs |
| fault: inner node cut | fault | built | tests/test_lvs.sh, tests/test_extract_sim.sh | test_lvs, test_extract_sim |
| fault: LEF pin moved | fault | built | tests/test_lef.sh | test_lef |
| fault: Liberty delay halved | fault | built | tests/test_resim.sh, tests/test_lib_verify.sh | test_resim, test_lib_verify |
| fault: MN6 between Vneg1 and Vneg2 cut in fl_bufrc_ee_4 | fault | built | tests/cases/boost/faults.txt | test_boost |
| fault: MN6 cut, retention and delay at every temperature | fault | not built | - | - |
| fault: Cneg plate's only contact removed | fault | built | tests/test_lvs.sh (marks cap_*) | test_lvs |
| fault: Cbn plate's only contact removed | fault | built | tests/test_lvs.sh (marks cap_*) | test_lvs |
| fault: node between MN3 and Cbp cut in fl_bufrc_conv_4 | fault | built | tests/cases/boost/faults.txt | test_boost |
| fault: LVS, one device's W or L just past the tolerance | fault | built | tests/test_lvs.sh (section 7) | test_lvs |
| fault: LVS, two ports swapped in the .subckt line | fault | built | tests/test_lvs.sh (sections 2 and 7) | test_lvs |
| fault: device-less cells, a port renamed or added, the tap cut | fault | built | tests/test_lvs.sh (section 8) | test_lvs |
| fault: a tap or source/drain contact removed where its node stays contacted | fault | built | tests/cases/template/damage.py | test_template |
| fault: a gate contact removed where its gate stays contacted | fault | not built | - | - |
| fault: the platform's power grid over a bootstrapped driver | fault | built | tests/cases/block/no_grid_keepout.sed | test_block |
| CI: .ci/run on a clean clone, empty HOME, N passed, N failed | ci | built | `bash .ci/run` | .ci/run |
| CI: mission table and GAPS.md agree | ci | built | tests/test_mission.sh | test_mission |
| CI: every tolerance listed with its source | ci | built | tests/GATES.md | test_lib_verify, test_resim |
| CI: within its time budget on 2 cores | ci | not built | - | - |
| CI: every cell's DRC alone | ci | built | `make drc-alone` (reports/signoff.md) | test_drc |
| CI: faults as patches to copies, none in the product | ci | built | tests/cases/boost/mn6_cut_states.sed, tests/cases/flow/extend_right.tcl | test_boost, test_flow |
| CI: a bench or tool that cannot run fails, never reads as a result | ci | built | tests/test_inputs.sh | test_inputs, test_boost, test_extract_sim |
| CI: every gate fails on a missing or garbled input | ci | built | tests/GATES.md ("Inputs missing or garbled") | test_inputs, test_spec, test_lib_content, test_mission |
| CI: the edited inputs checked before any work | ci | built | `make help` (config/check_inputs.sh) | test_config |
| CI: worst values tested in both orders | ci | built | tests/GATES.md (the cases of each gate) | test_block, test_pins, test_xor, test_corner_temp, test_boost, test_lib_content, test_lib_verify, test_reports, test_extract_sim |
| CI: one item failing among many | ci | built | tests/GATES.md (the cases of each gate) | test_block, test_drc, test_lef, test_pins, test_spec, test_lvs, test_lib_compare, test_resim, test_lib_verify, test_extract_sim |
| CI: forward bias over the whole settled cycle | ci | built | `make sim` (sim/line_bench.sh, sim/fwd_verdict.sh) | test_extract_sim |
| CI: the template's tap and source/drain contact policies | ci | built | `make contacts` (signoff/template/contacts.py) | test_template |
| CI: internal power never below 0, leakage of every lead | ci | built | `make char` (char/make_lib.py) | test_lib_content, test_lib_verify |
| CI: one extraction from two Magic runs | ci | built | `make extract` (signoff/extract/canonical_netlist.sh) | test_extract_sim |
| CI: the block's grid from the platform's own script, kept off the drivers | ci | built | `make block` (openroad/fl_pdn_keepout.tcl) | test_block, test_inputs |
| CI: the kit's antenna rules on the block | ci | built | `make block` (signoff/drc/run_drc.sh) | test_block, test_inputs |
| CI: the measurement reports' picks and figures checked | ci | not built | - | - |
| Monte Carlo on sg13_lv mismatch | next release | not built | - | - |
| full temperature sweep behind a make target | next release | not built | - | - |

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
   (areas from that LEF), the Verilog (from the typical Liberty), the SPICE view and the CDL view.
2. **Check** every cell and the block: the template's tap and source/drain contacts, LVS, XOR
   against the kit, DRC (each cell's array, below),
   LEF pins against the layout and their router access, extraction and the line bench (a DC
   bench for the ties) at every corner, the studies, and the routed block built from the
   `build/` views.
3. **Publish** only when every step passed: the `build/views` files are copied over `views/`
   (a view no longer produced is removed) and `reports/signoff.md` and the study reports are
   written. A failing run leaves `views/` and `reports/` as they were and ends naming the step,
   the cell and its log.

The CDL view (`views/cdl/flboost.cdl`, `signoff/cdl/make_cdl.py`) is the schematics in the form
the kit's KLayout LVS reads: the SPICE view's X calls of the kit's device subcircuits are no
devices to it. Each cell is a `.SUBCKT` with the schematic's pin order and a `*.PININFO` line, a
MOS an M line as the kit's sg13g2_stdcell.cdl writes it (`m w l ng`, w the total of the fingers;
the kit compares W x m and L, not ng), a cap_cmim a C line `C<name> <top> <bottom> cap_cmim w= l=
m=` (plates not interchangeable; a 0.02 um change of a side is a mismatch). `make cdl-lvs`
(`signoff/cdl/run_cdl_lvs.sh`, one of the main job's checks) runs the kit's `run_lvs.py` on each cell's GDS alone against it
and reads the verdict from its log and its report (it exits 0 on a mismatch): the twelve cells
with devices match, 4.9-6.5 s each (36 s for all on 2 cores). The kit's LVS makes no circuit of
a cell without devices (its own sg13g2_fill_2 against its own CDL alike): fl_tap and the fillers
are "unjudged" there and held by the project's LVS. The labels on internal nets (vx, vneg1,
vpos1 of the ee cells; vx, v2p, v2n of the conv cells, Metal2 text) become ports of the kit's
extracted cell that pair with no schematic pin; the match is the same with them, without them,
and with two of them swapped (ee_4, conv_4): the kit neither breaks on them nor checks them,
while a swap of two pin labels is a mismatch (its strict port check). The kit's LVS also
matches a cell from a CDL cut just before its `.ENDS`, so the run script asks for the whole
`.SUBCKT` itself. tests/test_cdl.sh (about 130 s on 2 cores) holds the committed view to the
regenerated one, every match, the internal labels as the only unpaired pins, and damaged copies
(a MOS line dropped, a pmos made an nmos, a cap_cmim dropped, in the first, a middle and the
last cell holding one): each a mismatch of that cell, with the cells beside it still matching
(that subset, not every cell, for time).

The published figures are recomputed equal by the tests, so every step gives the same bytes from
the same sources: ngspice runs one thread, OpenROAD routes with a fixed seed, and the
extracted netlists are put in one element order with their R and C values to 4 significant
digits (`signoff/extract/canonical_netlist.sh`): Magic writes the same parasitics in an order
that changes from run to run, and that order moved Liberty figures by up to 0.05 % and a block
stage delay by 1 ps (two builds of one layout, compared when the canonical order was
introduced), and a value at times 1 off in its sixth digit (one of fl_bufrc_ee_16's 241
capacitors between two clean clones), which moved a figure of reports/kit_alternatives.md in its
last digit; tests/test_extract_sim.sh holds the order and the rounding on two Magic runs kept in
tests/cases/extract, and also extracts fl_bufrc_ee_16 twice afresh and asks both netlists to
equal the one `make extract` made, byte for byte.

Long steps print one line each (`-- DRC of fl_tap ... (log: build/drc/single_fl_tap.log)`); the
main job's last line names the report. Rules depend on `build/cells.list` (rewritten only when
the rows of `cells/CELLS` change; the build results of a removed cell are pruned then), on
`config/template.env`, `config/corners.env` and each cell's sources, so adding, removing or
resizing a cell rebuilds what it touches. A step's result file exists only when it passed
(`.DELETE_ON_ERROR`; a DRC run that was killed or lost a part leaves no count).

One source for each fact:
- `cells/CELLS`: cell names, kinds and logic. Kinds: `driver` (an RC-load driver: characterised,
  line bench, a long net of the block, the first look), `logic` (fl_inv_1: characterised and
  benched as a driver, in the block off the long nets, on a 1 mm line), `tie` (a constant: DC
  bench, an output port of the block), `tap`, `filler`. The block's netlist, taps and fillers,
  the DRC arrays and the Liberty follow it: a driver added there goes through `make all`, into
  every view and onto its own long net in the block. Its order sets the DRC arrays (below).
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
  as OBS, and a power grid must be kept off them ("The cells in a flow", below).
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
  alone with no `fl_tap`, must both be clean. No cell is tapless, so each is also run alone (one
  instance, nothing beside it: `make drc-alone`, a column of reports/signoff.md, judged by
  tests/test_drc.sh): every cell is clean alone but fl_fill_1, whose one-site p-tap pSD is under
  pSD.k's area (a listed miss of GAPS.md, with what was tried).
  The contacts are checked on every cell's GDS by `make contacts` (`signoff/template/contacts.py`,
  the first of the main job's checks; tests/test_template.sh). A piece of a tap strip (Activ in
  the rail's RAIL_W band: p-tap in pSD outside NWell, n-tap in NWell outside pSD) spans a site
  when it holds the place of a contact centred on the site's middle (Cnt.a with Cnt.c round it);
  each site a piece spans carries a Cont of that piece centred in the site's column. The p-tap
  strip is one piece from edge to edge, so it spans every site; the n-tap strip spans at least
  one. A count per piece (contacts at least its length in sites) would fail the drawn cells where
  a crossing line cuts the n-tap strip off the site grid: fl_bufrc_conv_4's piece at x 5.615 ..
  6.575 (two sites long) holds one site's place and one contact, and its piece at 7.295 .. 7.750
  holds none, 5 nm short of one (grown 5 nm in the test, it owes a contact and fails).
- **Source/drain contacts**: every strip of a transistor's diffusion (a piece of Activ - GatPoly
  touching a gate, the rails' tap strips aside) that holds a Cont has no room for one more: no
  place where a Cont keeps Cnt.c inside the strip, Cnt.f from GatPoly, Cnt.b from every Cont,
  Cnt.g2 inside pSD (or Cnt.g1 outside it) and lies under Metal1 of the strip's net (its
  contacts' Metal1 and what joins it through other contacts and diffusion) with M1.c1 on two
  opposite sides. That is the column the generators draw, as many contacts as the kit's rules fit
  in the span, centred; the Metal1 term leaves out the places they keep free on purpose (a drain's
  Metal1 keeps its space from the VDD rail, a source's from the A bar). fl_tap's blocks (tap
  Activ beyond the rails' strips) are held the same way. The rule values are the kit's, read from
  its DRC deck's rule table. A strip without a Cont (a series node) is left to LVS, as is a
  node's only contact; neither the kit's DRC nor LVS sees one of several contacts missing. Same
  check and test.
- **Abutment** is proven by the kit's DRC on one array per cell (`signoff/drc/make_arrays.py`):
  the cell between two `fl_tap`, a 45 um tap-free row of it, the cell beside every kit standard
  cell, and the cell against itself and every cell before it in `cells/CELLS` in R0/MX/MY/R180
  with rows stacked. Together the arrays hold every abutment of the library. Each distinct
  abutment is placed once (a pair mirrored or flipped as a whole is the same abutment), and the
  abutments are chained as Euler trails, one copy of a cell per abutment. Kit rows are drawn for
  a cell only where its edges, as a kit cell sees them (its shapes on the kit's layers within
  0.7 um of the edge; the largest rule between such shapes of one net reaches 0.62 um), were not
  shown to the kit cells by a cell before it: the six bootstrapped drivers share fl_fill_2's
  edges and take none. The kit cells sit flat in the arrays (a third of the run time). A new
  cell at the table's end runs one array; a changed cell its own and those after it.
- **Boost capacitors**: cap_cmim over the cell (below), drawn by `layout/fl_boost.tcl`.
- **Pins**: every signal pin offers a router at least `PIN_ACCESS_MIN` = 2 on-grid access points
  (a Metal2 track crossing a Metal1 track of the tech LEF where a Via1 lands whole on the pin,
  its Metal2 pad clear of other Metal2): `signoff/lefcheck/pin_access.py`, part of `make
  lefcheck`; its count of the kit's sg13g2_buf_4 (X 4 points, A 1) is its ruler in the test.
- **Marks**: each generator names, with `fl::mark`, the boxes the tests damage (a node's only
  connection `inner_cut`, each capacitor plate's only contact `cap_*`, the faults of
  tests/cases/boost/faults.txt, Metal1 boxes leaving 0.175 / 0.180 um to another net `m1_gap`,
  `m1_gap_ok`); `build/layout/<cell>.marks`. A test that cuts a mark must see its check fail, so
  a mark that missed its shape fails the test.

## The cells and their generators

One Magic Tcl procedure per topology lays out every drive from its parameters; each
`cells/<cell>/<cell>.tcl` is a call, beside the schematic `cells/<cell>/<cell>.spice` (written
from the circuit and its sizes, not from the layout; LVS holds the layout to it). Output pair of drive N in
every rival: the kit's sg13g2_buf_N output stage, NMOS 0.74 N / PMOS 1.12 N um (2.96 / 5.92 /
11.84 and 4.48 / 8.96 / 17.92 um), so every rival compares with its kit buffer at equal output
devices. Areas beside the kit peers, delays and every check: `reports/signoff.md` (`make all`).
Figures below name the run that made them; those marked "(design run)" were measured while a
cell was sized, on layouts or sizes since replaced, and no make target re-runs them.

| cells | generator | sites (4 / 8 / 16) | what sets the width |
|---|---|---|---|
| fl_bufrc_plain_N | `fl::plain N` (layout/fl_plain.tcl) | 5 / 8 / 14 | devices: 1.25 / 1.23 / 1.12 x sg13g2_buf_N |
| fl_bufrc_conv_N | `fl::bufrc_conv NAME N CBP CBN` (layout/fl_boost.tcl) | 26 / 26 / 46 | caps / devices / devices |
| fl_bufrc_ee_N | `fl::bufrc_ee NAME N CNEG CPOS` (layout/fl_boost.tcl) | 26 / 29 / 49 | caps |
| fl_inv_1, fl_tiehi, fl_tielo | `fl::inverter WN WP`, `fl::tie hi|lo WD WO` (layout/fl_logic.tcl) | 3 | pins on two tracks |

### Plain buffers: the template pays for its height

`fl::plain N` folds the output stage across both rows on vertical gate lines (0.51 um pitch):
each output line holds an NMOS finger in each row and a PMOS finger centred on the VDD rail and
running through it (the rows share one NWell; 2.24-3.44 um tall, the Metal1 rail over its source
contacts). NMOS fingers are at most 0.96 um (the gate keeps 0.33 um from the p-tap under each
VSS rail, also the next row's). The first stage sits on its own lines at the left (one line at
drive 4, two or more from 8), the n-tap strip left of them. The cells draw the kit's own pSD
band in both rows (`fl::psd_band`, `KIT_PSD_*` of config/template.env, a Magic mask hint), so a
kit neighbour's band merges with theirs and their PMOS keep only 0.21 um from the edges instead
of 0.65 (`PACTIV_EDGE`, which no cell under about six sites could afford).
- Area (`make studies`, reports/first_look.md; target `PLAIN_AREA_RATIO` of config/targets.env):
  plain_16 meets the 1.15 x target (14 sites, 1.12 x); plain_4 and plain_8 do not (5 and 8
  sites, 1.25 / 1.23 x; GAPS.md): four sites hold two gate lines, four NMOS places, all taken by
  the 2.96 um output NMOS; seven sites leave one line for plain_8's first stage, which made it
  26-38 % slower than sg13g2_buf_8 on 2 mm (design run).
- First stage: larger than the kit's (NMOS 1.29 / 3.60 / 7.68, PMOS 2.48 / 5.66 / 12.54 um,
  output over first-stage width 2.0 / 1.6 / 1.5 where the kit has 3.1 / 2.7 / 2.7), swept on the
  extracted cells to the largest margin on both edges against sg13g2_buf_N (design run): the
  kit's model gives an extracted finger (ng = 1) more gate capacitance than the kit netlist's
  multi-finger device (16 fingers of 0.74 um: 15.6 fF against 11.2 fF), and with the kit's first
  stages the cells were 8-23 % slower (design run). From the ideal input of the first look
  (83 ps, the fastest edge of the Liberty's slew axes) at the typical corner (`make studies`, reports/first_look.md), each plain_N is faster
  than its kit buffer (both extracted) on 2 and 16 mm at both edges, at 1.5-1.8 x its input
  capacitance and 1-4 % more energy per cycle on 2 mm (under 1 % on 16 mm). Behind a kit
  sg13g2_buf_2, which charges that input capacitance to the cell (`make kit-alternatives`,
  reports/kit_alternatives.md), plain_4 and plain_8 stay ahead of their peers (mean far-end
  delay 0.93-0.99 x at typ and slow, 2 and 16 mm) and plain_16 falls behind sg13g2_buf_16
  (1.01-1.03 x on 16 mm, 1.09 x on 2 mm).

### Bootstrapped drivers: one block procedure, two topologies

`fl::bufrc_ee` and `fl::bufrc_conv` take the drive and the two capacitors (a side, or {w h} in
um) and draw through one procedure, `fl::boost_driver`, which shares everything but the
bootstrap block (`fl::ee_block` / `fl::conv_block`): the output pair (N fingers each, row 0), the
inverter A -> vx (N/2 fingers of 0.74 / 1.12 um, its load the caps' bottom plate), the two MIM
capacitors over the cell on the shared vx bottom plate, rails, taps, pins and marks. The devices
are drawn once alone to find their width; the cell is the fewest sites that hold them and the
caps. How they scale with N (`fl::boost_sizes`):
- the bootstrap devices of drive 4 in N/4 units (ee: further halves of pass, precharge and
  keeper devices, the four b2 devices single; conv: mirrored three-gate chains), joined on Metal2
  buses in row 1, so they grow as the gate capacitance the boosted nodes carry;
- the PMOS keeper that precharges the pull-down cap (ee MP5, conv MP4) is 0.45 um a unit: at
  ss / -40 C a 0.30 um keeper leaves that cap short of VDD at the end of the line bench's 100 ns
  half period and the next boost starts low (conv_4: +0.101 V past VDD with 0.30 um, design run;
  +0.209 V with 0.45 um); fl_bufrc_ee_4 keeps its signed-off 0.30 um (+0.152 V) (slow corner,
  2 mm: `make sim`, build/sim/<cell>_slow.txt);
- from drive 8 both caps are 6.12 um tall MIMs with their TopVia1s in one gap between them
  (`fl::boost_caps_tall`), their widths sized on the extracted cells (design runs of the line
  bench) so every boosted node passes its rail by at least 0.15 V at the slow corner and stays
  under the 0.30 V forward-bias limit at the typical one (as the line bench then saw them: after
  the boosting edge, on the boost side). Over the whole settled cycle, every node, at the
  fastest Liberty edge (`make sim`): ee_8, ee_16 and conv_8 stay under 0.30 V at both corners,
  conv_16 at typ (0.298 V) but not at the slow corner (0.316 V, v2n: a listed miss of GAPS.md):
  Cneg / Cpos 5.30 / 4.55 (ee_8), 10.50 / 8.95 (ee_16), Cbp / Cbn
  4.60 / 3.80 (conv_8), 9.60 / 8.40 um (conv_16) wide; drive 4 keeps ee_4's squares (4.4 / 4.0).
The caps sit over the devices: `reports/signoff.md` gives each bootstrapped cell's area beside
its devices' alone.

### fl_bufrc_ee_4: the central cell

The circuit of Lu & Chuang (Figure 2, rebuilt from Section 2 and Table 1; every device and the
reason for each connection is the comment of `cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice`), sized
for sg13_lv devices, 26 sites, 12.48 x 7.56 = 94.35 um^2, set by the two plates and the TopVia1
of Cneg in a gap between them (the devices alone take 13 sites). `make ee-design` checks every
device's T1/T2 state against the paper and writes `reports/ee_design.md`.

- **Capacitors: MIM (cap_cmim) over the cell, Cneg 4.4 x 4.4 um, Cpos 4.0 x 4.0 um: 35.4 um^2 of
  plate, about 30 + 25 fF**, sized on the extracted cell (design run: its wiring, 2.5-4 fF a
  node, takes about 0.1 V of the boost the schematic shows). Measured along the voltages each
  capacitor sees in this circuit (`make ee-design`, reports/ee_design.md, schematic level): MIM
  1.54 fF/um^2 (typ) / 1.39 (slow, cap_bcs), flat, with no parasitic on the boosted node. MOS
  capacitors give 10-12 fF/um^2 at the precharged end but at the slow corner fall to 1-4 fF/um^2
  at the boosted end (|Vgs| never exceeds VDD, near threshold) and add junction capacitance to
  the boosted node; sized for a similar typical boost (5.5-7.4 um^2 of gate) they collapse at the
  slow corner (boost -0.06 to -0.18 V, 11-30 ns on 16 mm, where the MIM keeps -0.29 V and
  6.9 ns). The MIM is chosen: it holds its value at every corner and takes no silicon area.
- **Forward-bias limit 0.30 V** (`FWD_BIAS_MAX_V`, sim/limits.env): the boosted nodes go below
  ground (n+ diffusions of MN4-MN6 in the p-substrate) or above VDD (p+ of MP4-MP6 in the NWell
  at VDD), forward-biasing those junctions. At 0.30 V and 150 C their current is 3.5 / 5.2 nA,
  a sixth to a fifth of the cell's own static current (24 nA); it equals it at 0.37-0.39 V
  (`make ee-design`, reports/ee_design.md, typical models). Each boosted node must also
  pass its rail by at least `BOOST_MIN_V` = 0.10 V (below that the cell is no faster than the
  plain buffer). The line bench checks both on the extracted cell at every corner: the boost on
  each boosted node after the edge that boosts it, the forward bias on every node of the cell
  over the whole settled cycle, both sides, at the fastest edge the Liberty's slew axes allow.
- **Peaks after extraction** (line bench, below ground / above VDD, each node after the edge
  that boosts it): typ 2 mm vp -0.223 V, vn +0.205 V (vneg1 -0.225, vpos1 +0.210) and typ 16 mm
  vneg1 -0.248 / vpos1 +0.227 V (`make studies`, reports/first_look.md); slow 2 mm vp -0.190 V,
  vn +0.167 V (each of the six within 1 mV of these) (`make sim`, build/sim/fl_bufrc_ee_4_slow.txt); slow
  models at 150 C vp -0.181 V, vn +0.165 V (vpos1 +0.175) (tests/test_corner_temp.sh,
  build/tests/corner_temp). The first layout (3.8 / 3.4 um plates, 20 sites) kept only 6 mV
  over BOOST_MIN_V at the slow corner and missed it at 150 C (design run); these plates keep
  66 mV over it at the slow corner and, at typ, these boost-side peaks stay 73 mV under
  FWD_BIAS_MAX_V on 16 mm. Over the whole settled cycle vneg2 goes further, to -0.341 V at typ
  and -0.321 V at the slow corner, in a spike of some 50 ps just after the input falls (`make
  sim`): over FWD_BIAS_MAX_V, listed misses of GAPS.md until the plates are resized (use case 3).
- **First look** (`make studies`, reports/first_look.md, typ, extracted, ideal 83 ps input,
  200 ns period): on 16 mm of 2 um TopMetal2 ee_4's mean far-end delay is 0.263 x
  fl_bufrc_plain_4's (`TARGET_DELAY_RATIO` <= 0.35 x, config/targets.env) at 1.04 x its energy
  per cycle (`TARGET_ENERGY_RATIO` <= 1.2 x).

### fl_bufrc_conv_4: the conventional bootstrapped driver

The rival fl_bufrc_ee_4 improves on: the paper's Figure 1, kept with the leakage paths through
MN4 and MP4. The figure is not in the text; the reading is in the schematic's comment
(`cells/fl_bufrc_conv_4/fl_bufrc_conv_4.spice`): MN3 joins v2p to v1p (MP1's gate), MN4 runs
from VSS to v2p with its gate on vx, the inverter output: at the boost vx is at ground ("its gate
at the ground", Table 1's Vgs ~ VDD), and before it vx = VDD is what precharges v2p to ground.
With MN4's gate on VSS nothing would bring v2p back after a falling edge: `make conv-reading`
(`reports/conv_reading.md`) simulates both readings at every corner; the rail reading leaves the
output stuck. Drawn by `fl::bufrc_conv`, the same output pair, inverter and caps as ee_4 (Cbp =
Cneg 4.4 um, Cbn = Cpos 4.0 um), 26 sites; boosted nodes v1p, v2p (below ground) and v1n, v2n
(above VDD). At 0.6 V and a 200 ns period it is no slower than ee_4 (`make studies`,
reports/first_look.md: 0.853 / 2.184 ns mean on 2 / 16 mm against 0.924 / 2.453); the difference
the paper measures is in holding the boost: `make retention` (`reports/retention.md`, extracted,
1 us holds) shows its boosted nodes drooping 54-83 mV at 27 C and 163-191 mV at 125 C against
ee_4's 1-17 and 57-86 mV.

### fl_inv_1 and the ties

`fl_inv_1` (NMOS 0.74, PMOS 1.12 um, three sites, kind `logic`: Liberty negative unate) is what
OpenROAD's repair steps need and the library's smallest logic cell; it drives the block's input
and is benched on 1 mm of the line (`LOGIC_LINE_L_UM`, config/line.env): at the slow corner
drive 1 swings 1.45 mm within the bench's half period, as the kit's sg13g2_inv_1 (design run).
The ties put
no gate on a rail: a diode-connected device (tiehi: a 0.74 um NMOS, gate and drain on n0) holds
the inner node at its rail, and the output device (gate n0) drives the pin from the other rail.
`sim/tie_bench.sh` checks each at DC at every corner, extracted: with 1 nA drawn toward the other
rail the output stays within 1 % of VDD of its own (`TIE_LOAD_NA`, `TIE_TOL`, sim/limits.env;
`make sim`, the levels in reports/signoff.md).
Their Liberty has the constant and the leakage; `verify/tie.sh` checks both by a DC sweep.

## The cells in a flow: layers above Metal2 and the power grid

Layers each cell uses (views/lef/flboost.lef, pins and OBS): the plain buffers, fl_inv_1, the
ties, fl_tap and the fillers Metal1 only, like the kit's cells; the six bootstrapped drivers
(fl_bufrc_conv_N, fl_bufrc_ee_N) Metal1 to Metal5 and TopMetal1: each MIM capacitor (cap_cmim)
has its bottom plate on Metal5, reached by a Via1..Via4 stack, and its top plate contacted from
TopMetal1 over the cell. A power grid must stay off those shapes: a grid script run at floorplan
(the platform's pdn.tcl runs TopMetal1 and TopMetal2 stripes every 75.6 um, 13.6 um from the
core's edge, and drops a via stack from each TopMetal1 stripe to every Metal1 rail it crosses)
does not know where the drivers will go, and the placer ignores their OBS: a driver under a
stripe gets the stripe on its TopMetal1 plate and the stack's Metal5 pad on its Metal5 plate,
its boosted nodes shorted to a supply.

What a flow must do: after placement, source `openroad/fl_pdn_keepout.tcl` and call
`fl_pdn_keepout $::env(PDN_TCL)` (in the flow scripts, for example, as PRE_GLOBAL_ROUTE_TCL or
POST_DETAIL_PLACE_TCL). It makes every instance whose LEF has shapes above Metal1 up to
TopMetal1 FIRM (a later legalisation cannot move it under a stripe), removes the grid, blocks
TopMetal1 over each such instance and runs the same grid script again: pdngen cuts its stripes
at the blockages and drops no via stack in them; then no grid shape from Metal2 to TopMetal1 may
overlap such an instance (an error otherwise; TopMetal2 stripes may pass over, no via reaches
down there). The blockages stay for the router. The cells with Metal1 only need nothing.

The block (`make block`, block/pnr.tcl) is built that way: the platform's own pdn.tcl at
floorplan, the fix after placement; its west-end drivers (fl_bufrc_ee_4, fl_bufrc_ee_16,
fl_bufrc_conv_8) sit under the grid's first TopMetal1 stripe, the east-end ones off the stripes.
The core has 10 double rows (the grid's TopMetal2 stripes need a core over 53.6 um tall, and
the long nets TopMetal2 tracks beside them) and 17.28 / 22.68 um margins (its ring); no signal
runs on TopMetal1 or TopMetal2 beyond the ring (a net there past a stripe's end left TopMetal1
spacing violations). Measured (`make block`, reports/signoff.md; tests/test_block.sh
section 5, each case placed, routed, merged and LVS'd):
- with the fix: 7 bootstrapped instances kept off, 3 TopMetal1 stripe crossings cut around them,
  0 route violations, DRC 0, antenna 0, LVS match; no area lost and no cell moved (the grid is
  rebuilt around the placement);
- without it (a copy of pnr.tcl, a deliberate test bug): LVS mismatch, the west-end drivers'
  v2n and vx (fl_bufrc_conv_8), vneg1 and vx (fl_bufrc_ee_16), vpos1 and vx (fl_bufrc_ee_4)
  shorted to VSS, named from the extracted netlist (block/lib.sh, block_lvs_shorts); the kit's
  DRC found 10 items (TopMetal1 and Metal4 spacing) in one run of that copy through
  block/run.sh while the fix was made (the tests do not run DRC on it);
- the west-end drivers moved 19.2 um into the core, off the stripe: LVS match with the fix and
  without it.
The options not taken: placement blockages 2 um either side of every TopMetal1 stripe (made
before the rows, for every cell) keep 6.2 of every 75.6 um of each row empty, 8.2 % before
the rows' fragmentation, for the few cells that need it; a capacitor layout leaving the via
landing free does not help, since the stripe itself crosses the TopMetal1 top plate wherever
it runs over the cell; MOS capacitors instead of the MIM (reports/ee_design.md, "In the
circuit") lose the boost at the slow corner: on 16 mm 11.6-30.6 ns against the MIM's 6.91 ns,
and four of the six sizings leave a boost under BOOST_MIN_V.

## The cells in an OpenROAD-flow-scripts design

`make orfs-gcd` (orfs/orfs.mk, orfs/run.sh; not part of `make all` or CI, 531 s on 2 cores)
runs the platform's gcd through the flow scripts' own Makefile with the platform ihp-sg13g2,
inside a wrapper (orfs/fl_gcd.v) that adds one instance of every driver, fl_inv_1 and the two
ties, and signs off the final GDS with the kit's own decks; its figures are in
reports/orfs_gcd.md (`make orfs-gcd-study`, which also measures the fillers and the tap). The
recipe, as orfs/fl_gcd.config sets it:
- **Views**: `ADDITIONAL_LEFS += views/lef/flboost.lef` (it defines FlDoubleSite),
  `ADDITIONAL_SITES = FlDoubleSite`, the Liberty of the design's supply in `ADDITIONAL_LIBS` and
  `ADDITIONAL_TYP_LIBS` (the first alone does not reach the flow's LIB_FILES), every cell's GDS
  in `ADDITIONAL_GDS`; every flboost cell in `DONT_USE_CELLS` (the drivers are placed by the
  design, not picked by synthesis or the resizer).
- **Hooks**: PRE_FLOORPLAN_TCL (orfs/hooks/fl_dont_touch.tcl): the platform's supply patterns,
  `global_connect`, then `set_dont_touch` on each flboost instance and the net it drives (to the
  resizer a driver is a buffer: the floorplan step's buffer removal would take it out);
  POST_FLOORPLAN_TCL places them (orfs/hooks/fl_place.tcl: FIRM, one driver per double row,
  the bootstrapped ones under the grid's third TopMetal1 stripe); IO_CONSTRAINTS puts their
  ports on the die's far edge, 1 mm away; POST_DETAIL_PLACE_TCL (orfs/hooks/fl_keepout.tcl)
  runs the library's grid keep-out, `fl_pdn_keepout $::env(FL_PDN_TCL)` (the place steps erase
  PDN_TCL, so the config keeps a copy). The drivers stay FIRM and dont_touch through CTS, timing
  repair, fillers and metal fill (orfs/fl_check.tcl holds it on the final database).
- **Die**: the platform's grid needs a core over 53.6 um tall (its TopMetal2 stripes) and room
  for its ring; with the core 36 sites from the die's edge the ring's via stacks left Metal3 pads
  beside the pins there (7 M3.b items), 58 sites gave none.
- **Sign-off** (orfs/run.sh): the kit's `run_drc.py --no_density` and `--antenna_only` on the
  final GDS, 0 items each; the kit's KLayout LVS (`run_lvs.py --run_mode=deep`) of it against
  the flow's `write_cdl -include_fillers` after the kit's sg13g2_stdcell.cdl and
  views/cdl/flboost.cdl: match (flat, the cells' own pin labels join the names of the top nets
  and the kit's strict port check fails every port). Every line routed 1058-1067 um.
- **Fillers and tap**: fl_fill_1 / fl_fill_2 cannot serve as the flow's fillers (its filler step
  fills the kit's rows one at a time and stops, `DPL-0002 Could not fill gap`, given them alone;
  beside the kit's it places none of them); the kit's fillers fill the double rows' gaps half-row
  by half-row, an abutment the DRC arrays of `make all` hold. fl_tap is not needed: every cell
  carries its taps, the platform inserts none (its tapcell.tcl only cuts rows), and the kit's
  latch-up rules (LU.a, LU.b) find 0 items; with fl_tap every 18 um (95 of them) the DRC is 0 too
  but the flow's incremental global route stops on congestion.
- **Timing at one supply**: the kit's Liberty is at 1.20 V, the flboost files at 0.60 V and 0.54 V.
  A design has one VDD: a block at the reduced supply is timed only with cells characterised at
  that supply (the flboost files, and the kit's cells would need a 0.60 V characterisation of
  their own); in the run above the two load together with no warning, and a path through a
  flboost cell mixes a 0.60 V characterisation with 1.20 V kit logic, neither supply's figure
  (reports/orfs_gcd.md gives the slacks so read).

## Studies (reports/, written by the main job)

| report | target | what |
|---|---|---|
| first_look.md | `make studies` | every driver and the kit's sg13g2_buf_4/8/16 on 2 and 16 mm at typ, ideal 83 ps input, 200 ns period: delays, energy, input capacitance, area, boosted peaks, forward bias; the targets of config/targets.env |
| ee_design.md | `make ee-design` | ee_4's capacitor options, forward-bias limit, T1/T2 states against the paper |
| conv_reading.md | `make conv-reading` | the two readings of Figure 1 on the line bench at every corner |
| retention.md | `make retention` | conv_4 and ee_4 holding each input state 1 us at 27 and 125 C |
| kit_alternatives.md | `make kit-alternatives` | every driver, the kit's buf_4/8/16 and three kit-built drivers (2 x buf_16, buf_4 -> buf_16, buf_8 -> 4 x buf_16), each behind a kit sg13g2_buf_2 into a kit sg13g2_buf_4 on 2 and 16 mm at typ and slow: delays, each part's energy, area (below) |
| kit_anchor.md | `make kit-anchor` | the project's characterisation of three kit cells against the kit's own Liberty, every point of every table type (below) |

## Kit anchor: the method held to the kit, and one method for every kit comparison

Every figure of the study and every Liberty table comes from the project's own extraction,
benches and characterisation. The kit anchor holds that method to something outside the
project: `make kit-anchor` (kitref/, config/kit_anchor.env; part of `make all`, judged by
tests/test_kit_anchor.sh) reads the kit's sg13g2_inv_1, sg13g2_buf_4 and sg13g2_buf_16 from the
kit's GDS into Magic, extracts them with the project's own extraction (signoff/extract, the
same as every flboost cell), characterises them with char/char_cell.sh and char/make_lib.py,
settings unchanged (linear input ramps), at the kit's typical corner (mos_tt, 25 C, 1.20 V) on
the axes of each cell's own tables in the kit's sg13g2_stdcell_typ_1p20V_25C Liberty, and
compares every point of every table type with that file (kitref/anchor_judge.py). The kit
cells are used for comparison only: their extractions and Liberty files stay in build/kitref,
never in views/ or the library.

Deviation = (ours - kit) / kit; medians per cell in the order sg13g2_inv_1 / sg13g2_buf_4 /
sg13g2_buf_16; the largest over the three cells and, apart, over the two buffers, with the index
point (input slew, load) where it sits (`make kit-anchor`, reports/kit_anchor.md):

| table type | median (%) | largest (%), where | largest of the buffers (%), where |
|---|---|---|---|
| cell_rise | -2.00 / +0.53 / +0.99 | +22.87, sg13g2_inv_1 at (2.5074 ns, 0.001 pF) | +7.90, sg13g2_buf_16 at (2.5074 ns, 0.001 pF) |
| cell_fall | -3.38 / +1.65 / +1.16 | +20.93, sg13g2_inv_1 at (2.5074 ns, 0.001 pF) | +6.10, sg13g2_buf_4 at (2.5074 ns, 0.001 pF) |
| rise_transition | -2.03 / +0.18 / +0.49 | +14.20, sg13g2_inv_1 at (2.5074 ns, 0.001 pF) | +12.41, sg13g2_buf_4 at (0.0186 ns, 0.001 pF) |
| fall_transition | -3.41 / +0.23 / +0.52 | -18.16, sg13g2_inv_1 at (1.263 ns, 0.18 pF) | +11.41, sg13g2_buf_4 at (0.0186 ns, 0.001 pF) |
| rise_power | +21.57 / +7.05 / +5.99 | +53.35, sg13g2_inv_1 at (0.6408 ns, 0.3 pF) | +22.09, sg13g2_buf_4 at (1.263 ns, 1.2 pF) |
| fall_power | +11.87 / +3.07 / +2.52 | +45.75, sg13g2_inv_1 at (0.3294 ns, 0.3 pF) | +13.53, sg13g2_buf_16 at (1.263 ns, 4.8 pF) |
| rise_power + fall_power | +16.34 / +4.95 / +4.79 | +49.04, sg13g2_inv_1 at (0.3294 ns, 0.3 pF) | +17.29, sg13g2_buf_4 at (1.263 ns, 1.2 pF) |
| rise_capacitance | +49.57 / +40.12 / +39.60 | (one figure a cell) | |
| fall_capacitance | +55.05 / +52.53 / +44.33 | (one figure a cell) | |
| cell_leakage_power | -4.62 / -4.69 / -4.57 | (one figure a cell) | |

The delays and transitions of the buffers agree within 1.7 % by median; the largest deviations
sit at the tables' corners: the slowest ramp into 1 fF (sg13g2_inv_1, and not through the
input's shape: below) and the fastest ramp into 1 fF (output edges of 10-20 ps). The pin
capacitance differs by definition (below). The internal power of each edge books VDD/2 times the
input's charge of the window to it, as the kit splits a cycle's energy between its edges (below),
and the leakage counts every lead, the input's too: the kit's cell_leakage_power is then 4.6-4.7 %
above the project's on all three cells (with VDD's lead alone, as before, 8.5-25 %). The limits of
config/kit_anchor.env are these figures widened by 2 points on each side: the anchor fails when
the method moves (a factor of 2, a swapped edge, a wrong threshold), and each limit has its cases
just past and just inside it (tests/GATES.md, "Kit anchor").

The characterisation's input is a linear ramp: an index slew s (20-80 %) is a 0-100 % ramp of
s/0.6 in RAMP_SEGS pieces (char/README.md). The kit's standard-cell release notes say its tables
were made with a buf_1 driving every input. `make driven-input` (char/driven_input.sh, not part
of `make all`; its report build/reports/driven_input.md, a copy in reports/driven_input.md) runs
the same bench with only the input changed (CHAR_INPUT_SHAPE of char/char_cell.sh): each edge
follows the output of the kit's sg13g2_buf_1 (extracted), simulated at the corner characterised
driven by a buf_1 and loaded by 0.1 pF, normalised to its own 20-80 % time about its 50 %
crossing and time-scaled to each index slew. Against the linear ramp, by median over each table:
- delays move +0.6..+1.0 % on the kit's sg13g2_buf_4 and sg13g2_buf_16, +3.0 / +4.6 % (rise /
  fall) on sg13g2_inv_1, and +2.4..+5.9 % on fl_inv_1, fl_bufrc_plain_4, fl_bufrc_conv_4 and
  fl_bufrc_ee_4 at typ (largest +6..+18 %, at the slowest ramps);
- output transitions +0.1 % on the buffers and fl_inv_1, +1.5..+5.3 % on sg13g2_inv_1 and the
  bootstrapped drivers (largest +12..+40 %, at 1-20 fF, where the output follows the input's
  shape);
- the internal energy of a cycle (rise + fall) under 1 % (largest 5 %), the pin capacitance
  under 0.1 %, the leakage not at all.
Against the kit's Liberty the driven input brings sg13g2_inv_1's median delays and transitions
from -2.0..-3.4 % to +0.4..+1.1 %, but its largest deviation, at the slowest ramp into 1 fF,
stays at +18.5..+22.6 % (ramp: +20.9..+22.9 %): the input's shape is not what sets that point
apart. The buffers' median delays move from +0.5..+1.7 % to +1.8..+2.4 %. The driven bench's
longer windows alone (the ramp run through it) move no median by more than 0.13 %, and a 0.02
or 0.5 pF load on the shaping buf_1 none by more than 0.5 points. The project's tables stay on
the linear ramp: a switch to a driven input belongs with OpenSTA against SPICE on real edges
(GAPS.md, use case 5).

One method on both sides: every comparison of a flboost cell with a kit cell simulates the kit
cell from its extraction by the same flow (`make kit-extract`: sg13g2_inv_1, sg13g2_buf_1, _2,
_4, _8, _16 in build/kitref/extract), through the same benches, never from the kit's
unextracted netlist and never from the kit's Liberty numbers against the project's. The kit's
model divides a device's gate fringe capacitance by its finger count, so a netlist device of 16
fingers carries 1/16 of the fringe that the 16 one-finger devices of the extraction carry; the
first look's kit peers (reports/first_look.md, `make studies`) moved by this change from their
netlist to their extraction: on 2 mm sg13g2_buf_4 / _8 / _16 are 9.7 / 15.4 / 21.3 % slower
(mean far-end delay 1.728 / 1.060 / 0.765 ns before, 1.895 / 1.223 / 0.928 ns now), on 16 mm
2.0 / 3.7 / 6.4 % slower, and their input capacitance is 4.94 / 11.16 / 22.00 fF (4.03 / 8.58 /
16.41 fF from the netlist). The plain buffers' delay against their peers moved with them (the
first look's targets).

Pin capacitance and internal power, by definition (char/README.md, "Conventions"): the project's
pin capacitance is the whole input charge of a settled edge over VDD, the largest over the
table; its internal energy of an edge is VDD's energy of the half window less VDD's leakage over
the states held, plus VDD/2 times the input's charge of the window (its DC leakage charge over
the states held taken out), less VDD times the charge the load takes from the pull-up: half the
charge the input pushes through a gate is booked to each edge, the mean of what the VDD and VSS
leads carry of it. A state's leakage is every lead's power: VDD's and, with the input high, the
input's. Measured on the three anchor cells (`make kit-pin-power`, not part of `make all`, its
report build/reports/kit_pin_power.md, a copy in reports/kit_pin_power.md), each as the
project's extraction, as the kit's unextracted netlist and as that netlist with every
multi-finger device split into single fingers: the kit's rise_capacitance and fall_capacitance,
and their _range, follow the input's charge from the start of the ramp to its 50 % crossing over
0.5 VDD, on the single-finger netlist (-3.7..-1.2 % of the kit's figure, mean over the table; the
range's ends within -3.8..-0.4 %). The project's +40..+55 % is that longer window
(x 1.28..1.40), the extraction (x 1.08..1.16) and, on the unextracted netlist, the finger count
(x 1.00..1.21). The kit's rise_power and fall_power follow the mean of VDD's and VSS's energy of
the edge less 0.5 VDD times the load's charge swing and the leakage (median |deviation| 3.4 % over
the 294 figures on the single-finger netlist, 14.5 % on the extraction); by charge conservation
that mean is the project's figure up to the load's charge (the project's from the output's own
levels) and the input's DC leakage charge, so the project's per-edge tables follow the kit's
split: median |deviation| 6.0 % on the single-finger netlist and 6.9 % on the extraction (per
cell and edge +2.6..+21.6 % by median), where the VDD lead's energy alone (the definition before)
gave 22.8 and 22.4 % (-172..+196 % by median per cell and edge). sg13g2_inv_1's rising input
pushes its gate charge back into VDD through the PMOS (VDD's energy of that window is -1.12 fJ at
the fastest ramp into 1 fF), which the VDD lead alone booked as a negative fall_power (-1.27 fJ
there); the project adds VDD/2 times the input's charge (3.14 fJ) and books +1.87 fJ where the
kit's is +1.55 fJ, its inv_1 fall_power +1.51..+11.38 fJ over the table on the extraction, and
none of its 294 figures there is below 0 (37 of the VDD lead's were). The input's term only moves
energy between the two edges: rise + fall per point moves by at most 0.05 % of the kit's sum, and
stays within +4.8..+16.3 % of it by median on the extraction. Every comparison of input
capacitance or energy with a kit cell in the studies is simulated on both sides by the same
bench, so neither definition biases it.

Use case 1 against what a team would build from kit cells (`make kit-alternatives`, part of
`make all`, reports/kit_alternatives.md): each device under test sits between a kit sg13g2_buf_2,
driven by the line bench's ideal edge, and a kit sg13g2_buf_4 at the far end of 2 and 16 mm of
2 um TopMetal2, at typ and slow, every cell from its extraction, each part on a supply of its
own, figures of the settled state (delays and the device's energy within 0.1 % from one cycle to
the next). Devices: every flboost driver; the kit's buf_4, buf_8 and buf_16 alone; 2 x buf_16,
buf_4 -> buf_16 and buf_8 -> 4 x buf_16. On 16 mm the fastest kit-built device is buf_8 -> 4 x
buf_16, 0.841 (typ) and 0.888 (slow) of buf_16 alone, at 205 um^2. The fastest rival beats it:
fl_bufrc_conv_8 at 0.858 of it at typ, fl_bufrc_conv_4 at 0.552 at slow (fl_bufrc_ee_4 0.603),
each at 0.76-0.79 of its energy per cycle (the device and the upstream buf_2) in 0.46 of its
area. Against its peer buf_N (16 mm, drives 4 / 8 / 16) fl_bufrc_ee_N takes 0.337 / 0.513 /
0.791 of the delay at typ and 0.220 / 0.411 / 0.735 at slow, fl_bufrc_conv_N 0.309 / 0.490 /
0.747 and 0.201 / 0.383 / 0.682. On 2 mm the drive-16 bootstrapped cells are slower than
buf_16 alone (1.19-1.26 x): their 56-61 fF input slows the buf_2 before them.

## Corners

One file, `config/corners.env`, read by every bench, the characterisation and STA. `CORNERS`
lists them; each has a model section of cornerMOSlv.lib, a temperature and a supply, and its
Liberty file is named from them by `config/corners.sh`:

| name | models | temperature | supply | Liberty |
|---|---|---|---|---|
| typ | mos_tt | 27 C | TYP_VDD = VDD_TYP = 0.60 V | views/lib/flboost_typ_0p60V_27C.lib |
| slow | mos_ss | -40 C | SLOW_VDD = VDD_MIN = 0.54 V | views/lib/flboost_slow_0p54V_m40C.lib |

Near threshold the cells are slowest when cold; `tests/test_corner_temp.sh` checks on every run
that -40 C is the slowest of -40, 27 and 150 C at the slow corner. The safe supply window (use
case 3, not built: GAPS.md) may move VDD_TYP / VDD_MIN.

## Adding a cell, a drive or a corner

- **A cell**: a folder `cells/<name>/` with `<name>.tcl`, whose first command draws it
  (`fl::begin <name> SITES`, or a generator's call naming it), and `<name>.spice`, one
  `.subckt <name>` with the pins of its row and VDD, VSS; and a row of `cells/CELLS` (its header
  gives the columns; the row's place sets its DRC array, above).
- **A drive**: a cell of that topology's generator called with the new drive (and caps), its
  schematic sized for it (table above), and its row.
- **A corner**: its name in `CORNERS` of `config/corners.env` with its keys (KEY_MODEL,
  KEY_TEMP, KEY_VDD, KEY_CAP, KEY_RC, KEY_CMIM, KEY_MAX_TRANSITION_NS, KEY_MAX_CAPACITANCE_PF),
  and its SLEW_, SETTLE_, HOLD_MIN_, LEAKHOLD_ keys in char/char.env and VERIFY_TAU_,
  VERIFY_CAPRAMP_ in verify/verify.env.

Every make target but `clean` and `distclean` (`make all`, `make test`, each step, `make help`,
`make -n`, `make -s print-VAR`) first runs `config/check_inputs.sh` (rules in
`config/check_inputs.awk`, ~20-35 ms a run, tests/test_config.sh): a garbled input stops make
at once, nothing built, on one line `check_inputs: FILE:LINE: what is wrong`. It holds
`cells/CELLS` (a name once only; a known kind; the columns each kind needs: tap and filler "-",
tie no input, an output, hi|lo, driver and logic an input, an output, buf|inv and a boost
column of nodes each ending + or -; the cell's folder with its .tcl drawing it, in whole sites,
and its .spice whose `.subckt` pins are the row's and VDD, VSS; each boosted node a net of the
schematic, no pin, and a name in the Tcl that draws it, where the layout labels it),
`config/corners.env` (every key the readers use, of its type; models and MIM corners sections
of the kit's cornerMOSlv.lib and cornerCAP.lib; temperatures within TEMP_MIN..TEMP_MAX;
supplies within 0.41..1.20 V, the range stated with its reasons in check_inputs.sh: the thin
oxide's 1.2 V logic supply down to the least short-channel threshold of the kit's process
specification; the spec's MIN <= TYP <= MAX; the derates early <= late), `config/template.env`
(every length on the kit's 0.005 um grid, SITE_W x ROW_H the kit's site, CELL_H two rows),
`config/line.env`, `config/targets.env` (its cells drivers of the table) and
`config/kit_anchor.env` (numbers where numbers belong, every ANCHOR_ range lo <= hi, its
corner's sections and Liberty file in the kit). Without the kit it says nokit. char/char.env,
verify/verify.env and sim/limits.env are not checked by it.

## Layout of the repository

| folder | concern |
|---|---|
| config/ | kit paths (`kit.sh`, the `nokit` check), corners, the template's facts, the RC line, the check of the edited inputs (`check_inputs.sh`) |
| flow/ | the main job's spine: the cell set file, steps with their logs, publishing |
| layout/ | Magic Tcl template, the generators (fl_plain.tcl, fl_boost.tcl, fl_logic.tcl), build drivers, LEF writer |
| cells/ | one folder per cell: layout script and schematic written from the circuit; `CELLS` lists them |
| signoff/ | DRC arrays, LVS (Magic + netgen), the CDL view and the kit's KLayout LVS on it, RC extraction, LEF-vs-layout and pin access, XOR against the kit, the template's contacts |
| sim/ | ngspice set-up, the RC ladder (R from the process specification, C from the tech LEF), the line bench, the tie cells' DC bench, the hold bench |
| verify/ | every Liberty entry type held against a simulation of its own (drivers: verify/check.sh; ties: verify/tie.sh) |
| char/ | Liberty characterisation (ngspice benches, Python table assembly), Verilog, re-simulation |
| block/ | a routed OpenROAD block using every cell, with STA, DRC and LVS |
| openroad/ | what the library ships for a user's OpenROAD flow: the power grid's keep-out (`fl_pdn_keepout.tcl`) |
| kitref/ | kit cells as references: extracted by the project's flow for every comparison with a kit cell, and the kit anchor (the characterisation held to the kit's Liberty) |
| studies/ | comparisons and design studies of the rivals, written into reports/ (first look, kit alternatives, EE design, conv reading, retention) |
| views/ | LEF, Liberty, Verilog, SPICE, CDL views (committed, regenerated by the main job) |
| reports/ | signoff.md and the study reports, regenerated by the main job |
| tests/ | the test runner and tests; tests/cases (inputs written for the tests), tests/fixtures (taken from elsewhere) |

GAPS.md is the one list of what is not built or not met.

## Contributing: the project's rules

- **Sign-off is never weakened.** Every cell is clean in the kit's DRC (`run_drc.py
  --no_density`, no other rule off) and LVS, works after extraction, abuts, and routes in a real
  block. No rule is waived and no check loosened to pass; a tolerance is widened only with the
  measurement that shows the old one was below the simulators' own floor (tests/GATES.md).
- **Own layout, one kit.** Every cell is generated by this project's Magic Tcl; no kit cell is
  copied, renamed or traced (signoff/xor holds it). Only the SG13G2 kit under `$PDK_ROOT` is
  used; a test that needs a wrong kit name uses the made-up `nokit`.
- **A check that cannot run fails.** A missing tool, file or report section, an unparsed line,
  a crash or a run that does not settle within its count is a failure with its reason, never a
  pass, a zero or a skip. Every gate has a case just past its limit on each side that must fail
  and one just inside that passes (tests/GATES.md).
- **Faults are patches.** A fault planted for a test is applied by the test to a copy, its
  first lines say it is a deliberate test bug; the product keeps no switch that makes a cell
  wrong. The faults that gate CI are a fixed list run on every design.
- **GAPS.md holds everything not built or not met**, and README's mission table says what is
  built; a case that fails stays in as a listed miss, never swapped for one that passes.
- **Runs are reproducible.** One run folder per job, one thread per ngspice run, fixed seeds,
  limits by count, never by seconds; benches measure a settled state.
- **Words.** Documents are cited by title and section (the Lu & Chuang paper; Embabi's
  "Bootstrap Circuits"; the kit's "SG13G2 Process Specification" by revision and table), never
  by a file name or path. Project files state what was run or read and what was not, and every
  published figure names the run (make target and report) that made it; nothing says a person
  did the work. Targets and limits are stated once, in config/ or sim/limits.env, with their
  reasons. tests/test_mission.sh holds these words.
- **Files.** Test inputs written for the tests go to tests/cases/, files taken from elsewhere to
  tests/fixtures/ (with their source in its README). Sources, small LEF/Liberty, short reports
  and small plots are committed; GDS, waveforms, extraction output and routed results never.

## Tests and CI time

`make test` (tests/run) runs every tests/test_*.sh once, the block and the central cells'
checks first, and ends "N passed, N failed"; make inside the tests runs a job per core (every
run has its own folder, one thread per ngspice run). What keeps a library of fifteen cells
inside `.ci/run`'s hour on two cores, none of it by checking less (the times and accuracies below
were measured when each setting was chosen, against the setting before it; no make target
re-runs them; tests/GATES.md lists every setting with its source):
- the characterisation steps at most 1/2000 of a run with tight truncation control (reltol
  1e-5, trtol 1), and its input ramps are PWLs cut in RAMP_SEGS (5) pieces whose corners the
  simulator steps on, so a fast ramp is followed without a step limit over the whole run (that
  limit, a fifth of the ramp, cost 30-60 % more time: fl_bufrc_conv_16 typ 223 s against
  160 s); charges come from the running trapezoidal integral of each current (ngspice's `meas
  integ` takes Simpson's rules over runs of equal steps, which the trapezoidal method's ringing
  after a ramp corner biased by up to 30 %); every entry within verify/'s tolerances (verify/
  keeps a step limit of a tenth of the ramp: without one its 0.01 % settling test sees the
  ringing of a 1 fF output, and at a fifth fl_inv_1's slow fall energy at 0.5 ns and 1.44 pF,
  with half the input's charge booked to each edge, came out 6 % off against 1.4 % at a tenth;
  the ramp cut in 8 breakpoint pieces instead left a 1 fF output unsettled at the fastest ramp); the re-simulation of the delay tables runs
  one transient per table point (a settling cycle, then a measured rise and fall), steps at most
  1/1500 of it (RESIM_STEP_DIV, char/char.env) under the same truncation control (every delay
  within 0.63 % of the characterisation against a 5 % tolerance; 1/400 took 0.6 x the time but
  moved fl_inv_1's slowest-ramp delay by 0.73 %, 15 % of that tolerance: `bash char/resim_step.sh
  build/tolfloor/resim_step_400 build/tolfloor/resim_step_400.md 400 1500`); `make resim` and
  test_resim re-simulate RESIM_POINTS of each table (char/char.env: its four corners, its centre
  and every point a case moves), the independent verification (verify/) holds 9 points of every
  table type, and `make resim-full` (not part of `make all`, run when the characterisation
  changes) every point (reports/resim_full.md);
- one DRC array per cell: the abutments chained (a copy per abutment), kit rows only for edges
  no cell before showed the kit cells, the kit cells flat (above); the arrays checked in eight
  groups of consecutive rows of cells/CELLS (DRC_GROUPS, signoff/drc/drc.mk), each group's arrays
  in one layout and one run of the kit's deck, its report split back per array
  (signoff/drc/run_group.sh: combine.py, split.py; every array keeps its own count, report and
  verdict): the deck's fixed cost of ~10 s is paid once a group; every cell alone likewise in
  one run, and test_drc's damaged copies in one; test_flow changes and copies the last driver
  of the table, so its make all re-runs the last group and the new driver's own;
- the line bench steps at most 1/2000 of its period under the truncation control (delays within
  0.25 %, energies 0.15 %, boosted levels 0.2 % of 1/10000, a quarter of the time): the sign-off
  benches, the temperature test, the damages and the studies all run it;
- the block places its taps round the drivers, and runs DRC in one process (run_drc.py's
  parallel mode reads the layout once per table: 77 s against 48 s on two cores, `bash
  signoff/drc/run_drc.sh` on run A's block, reports/ci_time.md) with its LVS beside it, and
  beside both the kit's antenna rules (`run_drc.py --antenna_only`, Ant.a..Ant.i, a deck of
  their own, its report read as the DRC's): 0 items in 10 s on the routed block of `make all`
  (`bash signoff/drc/run_drc.sh fl_block.gds fl_block DIR 1 antenna`, alone and beside its DRC);
- test_flow runs last, so its scratch copy starts from everything the other tests built; its
  killed-DRC cases re-run one cell's DRC, not every array, with two tries instead of three, and
  keep that group's results aside, so the cases after them need not run it again;
- the longest runs start first: characterisation, verification and re-simulation take the
  largest cells (most fingers in the schematic: TIMED_BY_SIZE of the Makefile) and the slow
  corner first, so make -j does not end on one long run with the other cores idle;
- per-cell work inside a test runs as many cells at once as there are cores (tests/lib.sh
  par_each: test_corner_temp, test_boost, test_extract_sim, test_lvs; each item's output whole,
  in order, and an item that ends without its count of misses is a miss), as do the first
  look's benches and the ee design study's runs.

Where the time goes, what was tried and what was not taken: reports/ci_time.md (`make
time-report` makes its tables of the last test run; `bash flow/check_list.sh --compare BEFORE
AFTER` lists the checks of two runs' test logs side by side).
