# GAPS: what flboost has not built or not met

The one list `.ci/run` prints; no release is cut while it holds a row. "Not built" has a row for
every item of README's mission table in state `not built`, by the same name, saying what is
missing; "Figures not met" has every figure a run measured short of its target, the target's
key in config/ and the run that measures it; "Listed misses" has every test case that fails
today and stays in: its test says it and does not fail on it. `tests/test_mission.sh` holds the
tables to README, config/ and tests/.

## Not built

| item | what is missing |
|---|---|
| clock buffers at drive 2 | no cell: a plain and, where the boost capacitor fits, a bootstrapped clock buffer at drive 2 with rise and fall within 5 % of each other, marked as clock buffers in the Liberty and used by OpenROAD's clock tree in a block with registers |
| Liberty, fast corner | no mos_ff corner: VDD 0.66 V at the temperature end that gives the least delay, its RC corner, characterised, verified, timed in the block |
| Liberty limits from the tables | every cell states max_capacitance 1.44 pF; no limit is derived per cell from where its output transition reaches the corner's max_transition |
| datasheet per cell | no page per cell with its layout picture, pins, area, input capacitance, delay and energy per corner, window and toggle limit |
| use case 1: rivals against the kit buffers at every corner | the first look runs the typical corner from an ideal input (reports/first_look.md) and the kit-alternatives study the typical and slow corners behind a kit buf_2 on 2 and 16 mm (reports/kit_alternatives.md); no mos_ff corner, no -40/150 C at the typical models, no lengths 1-24 mm, no one ngspice session per corner, no plots, no second deck sharing no code |
| use case 2: retention of every bootstrapped cell at -40, 27, 125, 150 C | retention is run for fl_bufrc_ee_4 and fl_bufrc_conv_4 at 27 and 125 C only, over 1 us; not the other four cells, -40 and 150 C, holds to 1 ms, the first edge after a hold, or a second deck |
| use case 3: safe supply window | no bench sweeps the supply: no window per cell from junction forward bias, no proof that the Liberty corners lie inside one |
| use case 4: bootstrap sizing rule from extracted Cpar | the sizing rule of Embabi's "Bootstrap Circuits" is not computed: no Cpar from the extracted netlists, no VT from the models, no comparison with the chosen capacitors |
| use case 4: delay and energy against supply, toggle-rate limit | no sweep of the supply (0.40-0.90 V) and none of the input period; no toggle limit is stated |
| use case 5: OpenSTA against SPICE on the block | the block's OpenSTA delays are not compared with a SPICE simulation of its extracted stages |
| use case 5: the cells in an OpenROAD-flow-scripts design | `make orfs-gcd` (orfs/, README "The cells in an OpenROAD-flow-scripts design", reports/orfs_gcd.md) runs the platform's gcd with every driver on a line of over 1 mm, fl_inv_1 and the ties, the grid keep-out after placement, and signs off its final GDS (the kit's DRC 0, antenna 0, KLayout LVS match); CI runs none of it: the run takes 531 s on 2 cores, more than CI has left; its reduced form through placement (`orfs/run.sh --placed`: the hooks, dont_touch, the keep-out, 70 s on 2 cores) is measured but not in CI yet; no equivalence check of the synthesized netlist |
| fault: MN6 cut, retention and delay at every temperature | the MN6 cut is caught at the Liberty corners (test_boost) but not run at -40, 27, 125 and 150 C |
| CI: within its time budget on 2 cores | levers taken and measured (reports/ci_time.md): the longest runs first, per-cell work side by side, the block's LVS beside its DRC, the kit DRC on combined layouts, the block's DRC in one process, the re-simulation on a stated point set (RESIM_POINTS, 5 points a table; `make resim-full` for every point), each study bench a make step of its own, make -jN all making the block's inputs first, test_kit_anchor's cases in one process; KLU measured on every bench and not taken (`make verify` fails under it, and it is slower over all benches); the verification's step limit over the ramp only measured and not taken (energies moved by up to 4.5 %). Run J, a clean clone of 9ecbd5d on `taskset -c 0,1` with an empty HOME: 22 passed in 2918 s (48 min 38 s), over the 40 minutes asked (run A, dbd35c4, on a host 10 % faster: 2826 s); `make all -j8` of 9ecbd5d: 335 s, within the 6 minutes. What is left is the work itself: run J's two cores were busy 5227 core-seconds, 2614 s on two cores with none idle; fewer checks or looser simulation settings are not taken. Since then checks were added and not yet measured on 2 cores: the template's contacts (test_template, 10 s), the CDL view and the kit's KLayout LVS of every cell (test_cdl, 48 s on 8 cores), the edited inputs (test_config, 13 s), the block's grid keep-out with three more placed, routed and LVS'd copies (test_block section 5, about 2 min on 8 cores), the kit's antenna rules on the block (10 s), the verification's step limit of a tenth of the ramp (its ngspice CPU time 12 % up over all drivers). CI of a8b2f48 in a clean clone, empty HOME, on 8 cores shared with two other jobs (up to 5 busy cores): 3019 s, test_flow 749 s, test_block 655 s, test_lib_verify 509 s, test_reports 251 s |
| CI: the measurement reports' picks and figures checked | `make driven-input` (reports/driven_input.md) and `make kit-pin-power` (reports/kit_pin_power.md) run outside `make all` and CI: their largest and closest picks (the largest deviation of a table, the candidate closest to the kit) have no case on made-up inputs in both orders, and their figures no second deck sharing no code; the copies in reports/ are of one run each, not recomputed by any test. The kit-alternatives bench (studies/kit_alternatives/bench.sh, part of `make all`) fails a device whose far end misses its rail by FAR_TOL or that does not settle within SETTLE_FRAC in SETTLE_TRIES runs, but no test plants a case just past or inside either limit, one device failing among many, or a garbled result (its picks are tested: test_reports); driven_input.sh repeats the deviation statistics of kitref/anchor_judge.py in code of its own (one function would serve both) |
| fault: a gate contact removed where its gate stays contacted | no policy holds GatPoly contacts: `make contacts` checks tap strips and source/drain strips only (README, "The template"); removing each of the 1675 contacts of the 15 cells one at a time, the check caught 1525, all tap contacts and every source/drain contact of a strip of two or more; the other 150 are 98 lone source/drain contacts (their node opens: left to LVS, which was not run on them) and 52 on GatPoly, of which those on a gate drawn with two contacts (a plain buffer's inner gate) keep their node and may pass every check. Wanted: a stated gate-contact rule (every GatPoly contact landing of a gate contacted at the kit's pitch, or one contact a gate) checked like the others, and LVS run on the lone removals |
| Monte Carlo on sg13_lv mismatch | no `make mc`: no mismatch samples, no sigma of delay, duty cycle or boost |
| full temperature sweep behind a make target | no `make temp-sweep` over -40 to 150 C |

## Figures not met

| figure | measured | target | run |
|---|---|---|---|
| fl_bufrc_plain_4 area | 18.14 um^2 (5 sites), 1.249 x sg13g2_buf_4 (14.52 um^2) | PLAIN_AREA_RATIO = 1.15 (config/targets.env) | `make studies` (reports/first_look.md) |
| fl_bufrc_plain_8 area | 29.03 um^2 (8 sites), 1.231 x sg13g2_buf_8 (23.59 um^2) | PLAIN_AREA_RATIO = 1.15 (config/targets.env) | `make studies` (reports/first_look.md) |

## Listed misses

| case | test | measured | why it stays |
|---|---|---|---|
| fl_bufrc_ee_4 forward bias at typ | test_extract_sim | 0.341 V below ground at vneg2, just after the input falls (`make sim`: build/sim/, FWD_BIAS_MAX_V 0.30 V) | the cell was sized against its boosted nodes' extremes after the boosting edge and on the boost side; over the whole settled cycle at the fastest Liberty edge a spike the other edge couples in passes the limit. Resizing the boost capacitors against a safe supply window (use case 3) is the fix; the limit stays |
| fl_bufrc_ee_4 forward bias at slow | test_extract_sim | 0.321 V below ground at vneg2 (`make sim`: build/sim/, FWD_BIAS_MAX_V 0.30 V) | the cell was sized against its boosted nodes' extremes after the boosting edge and on the boost side; over the whole settled cycle at the fastest Liberty edge a spike the other edge couples in passes the limit. Resizing the boost capacitors against a safe supply window (use case 3) is the fix; the limit stays |
| fl_bufrc_conv_4 forward bias at typ | test_extract_sim | 0.319 V below ground at v2p (`make sim`: build/sim/, FWD_BIAS_MAX_V 0.30 V) | the cell was sized against its boosted nodes' extremes after the boosting edge and on the boost side; over the whole settled cycle at the fastest Liberty edge a spike the other edge couples in passes the limit. Resizing the boost capacitors against a safe supply window (use case 3) is the fix; the limit stays |
| fl_bufrc_conv_4 forward bias at slow | test_extract_sim | 0.321 V below ground at v2p (`make sim`: build/sim/, FWD_BIAS_MAX_V 0.30 V) | the cell was sized against its boosted nodes' extremes after the boosting edge and on the boost side; over the whole settled cycle at the fastest Liberty edge a spike the other edge couples in passes the limit. Resizing the boost capacitors against a safe supply window (use case 3) is the fix; the limit stays |
| fl_bufrc_conv_16 forward bias at slow | test_extract_sim | 0.316 V above VDD at v2n (`make sim`: build/sim/, FWD_BIAS_MAX_V 0.30 V) | the cell was sized against its boosted nodes' extremes after the boosting edge and on the boost side; over the whole settled cycle at the fastest Liberty edge a spike the other edge couples in passes the limit. Resizing the boost capacitors against a safe supply window (use case 3) is the fix; the limit stays |
| fl_fill_1 DRC alone | test_drc | 2 pSD.k items (`make drc-alone`: each p-tap strip's pSD 0.54 x 0.36 um = 0.19 um^2, under 0.25) | no p-tap pSD of one site reaches 0.25 um^2 and keeps the kit's rules beside the kit's cells: a taller strip comes within 0.18 um of their n+ Activ (pSD.d, 18 items), a longer one within 0.31 um of their pSD (pSD.b), a tab in the site's middle leaves a notch under 0.31 um against a second fl_fill_1 (pSD.b, 368 items), and without p-taps the kit's own sg13g2_fill_1 beside it is left with its 0.22 um^2 of pSD (pSD.k); each tried in the DRC arrays of `make drc` |

Why the two plain buffers stay wide: 4 sites hold two gate lines, four NMOS fingers of at most
0.96 um (the gate keeps 0.33 um from the p-tap under each VSS rail), and the 2.96 um output NMOS
of drive 4 needs all four, leaving none for the first stage; 7 sites give five gate lines, ten
NMOS fingers, of which drive 8's output needs seven, and the one line left for its first stage
made that layout 26-38 % slower than sg13g2_buf_8 on 2 mm (a layout drawn and benched during
design with sim/line_bench.sh; no make target re-runs it).
