# Kit pin capacitance and internal power by definition (`make kit-pin-power`)

Written by kitref/pin_power.sh (`make kit-pin-power`, not part of `make all`): the kit anchor's
cells (sg13g2_inv_1, sg13g2_buf_4, sg13g2_buf_16), each as extracted from the kit's GDS by the project's Magic flow (ext), as the
kit's unextracted netlist (sch) and as that netlist with every multi-finger device split into
single fingers (f1), simulated at the kit's typical corner
(mos_tt, 25 C, 1.20 V) by kitref/pin_power.sp.in: char/bench_char.sp.in's input edges (two
cycles per point, linear ramps of slew/0.6, settled within 0.1 %, the second cycle measured) at
every point of each cell's own kit tables (7 x 7: the four corners, the centre and the
smallest-slew row among them). All figures are from that run. Kit = the kit's typical Liberty
(sg13g2_stdcell_typ_1p20V_25C), deviation = (measured - kit) / kit.

## 1. Pin capacitance (fF): mean [least .. greatest] over the 49 points (`make kit-pin-power`)

Input charge per edge (from the input source, running trapezoidal integral) over a window,
divided by the input's voltage swing over that window (VDD for the full ramp and the settled
edge). Delay-equivalent: a second copy of the cell takes the same ramp through RS = 50 ps /
(the kit's capacitance) (sg13g2_inv_1 17437 ohm, sg13g2_buf_4 13506 ohm, sg13g2_buf_16 2933 ohm); the capacitor that delays an RC's 50 % crossing behind the
ramp's by as much as the cell's input pin is (RC response to a linear ramp, solved for RC).
ext = the project's extraction; sch = the kit's unextracted netlist; f1 = the same with every
multi-finger device as single fingers (w/ng, m x ng). Rise = the input rises (rise_capacitance).

### sg13g2_inv_1 (kit: rise 2.919 [2.576 .. 3.266], fall 2.816 [2.570 .. 3.245])

| window | rise, ext | rise, sch | rise, f1 | fall, ext | fall, sch | fall, f1 | mean vs kit (%): rise ext / sch / f1, fall ext / sch / f1 |
|---|---|---|---|---|---|---|---|
| input ramp only (0-100 %): Q / VDD | 3.808 [3.248 .. 4.363] | 3.235 [2.709 .. 3.748] | 3.235 [2.709 .. 3.748] | 3.736 [3.191 .. 4.363] | 3.165 [2.653 .. 3.748] | 3.165 [2.653 .. 3.748] | +30.4 / +10.8 / +10.8 / +32.7 / +12.4 / +12.4 |
| input 20-80 %: Q / (0.6 VDD) | 3.886 [3.285 .. 5.135] | 3.316 [2.745 .. 4.470] | 3.316 [2.745 .. 4.470] | 3.811 [3.242 .. 5.128] | 3.243 [2.702 .. 4.464] | 3.243 [2.702 .. 4.464] | +33.1 / +13.6 / +13.6 / +35.3 / +15.2 / +15.2 |
| input 10-90 %: Q / (0.8 VDD) | 3.850 [3.269 .. 4.658] | 3.275 [2.726 .. 4.024] | 3.275 [2.726 .. 4.024] | 3.774 [3.221 .. 4.651] | 3.202 [2.679 .. 4.017] | 3.202 [2.679 .. 4.017] | +31.9 / +12.2 / +12.2 / +34.0 / +13.7 / +13.7 |
| ramp start to input 50 %: Q / (0.5 VDD) | 3.357 [3.033 .. 3.716] | 2.817 [2.503 .. 3.183] | 2.817 [2.503 .. 3.183] | 3.252 [3.002 .. 3.692] | 2.713 [2.477 .. 3.171] | 2.713 [2.477 .. 3.171] | +15.0 / -3.5 / -3.5 / +15.5 / -3.7 / -3.7 |
| ramp start to output 50 %: Q / (input swing by then) | 3.903 [3.784 .. 4.356] | 3.322 [3.206 .. 3.757] | 3.322 [3.206 .. 3.757] | 3.828 [3.740 .. 4.225] | 3.247 [3.161 .. 3.623] | 3.247 [3.161 .. 3.623] | +33.7 / +13.8 / +13.8 / +36.0 / +15.3 / +15.3 |
| whole edge, settled (the project's): Q / VDD | 4.365 [4.363 .. 4.366] | 3.749 [3.748 .. 3.750] | 3.749 [3.748 .. 3.750] | 4.364 [4.363 .. 4.365] | 3.749 [3.748 .. 3.750] | 3.749 [3.748 .. 3.750] | +49.5 / +28.4 / +28.4 / +55.0 / +33.1 / +33.1 |
| delay-equivalent: RC of the same input 50 % delay through RS | 3.675 [3.283 .. 7.123] | 3.156 [2.732 .. 6.958] | 3.156 [2.732 .. 6.958] | 3.663 [3.210 .. 8.450] | 3.153 [2.670 .. 8.398] | 3.153 [2.670 .. 8.398] | +25.9 / +8.1 / +8.1 / +30.1 / +12.0 / +12.0 |

### sg13g2_buf_4 (kit: rise 3.859 [3.613 .. 4.036], fall 3.545 [3.283 .. 3.847])

| window | rise, ext | rise, sch | rise, f1 | fall, ext | fall, sch | fall, f1 | mean vs kit (%): rise ext / sch / f1, fall ext / sch / f1 |
|---|---|---|---|---|---|---|---|
| input ramp only (0-100 %): Q / VDD | 5.102 [4.142 .. 5.404] | 4.278 [3.370 .. 4.521] | 4.491 [3.528 .. 4.778] | 5.096 [4.045 .. 5.404] | 4.272 [3.279 .. 4.521] | 4.486 [3.434 .. 4.778] | +32.2 / +10.8 / +16.4 / +43.7 / +20.5 / +26.5 |
| input 20-80 %: Q / (0.6 VDD) | 5.410 [4.168 .. 6.318] | 4.614 [3.375 .. 5.380] | 4.815 [3.537 .. 5.693] | 5.439 [4.051 .. 6.316] | 4.637 [3.265 .. 5.378] | 4.845 [3.426 .. 5.691] | +40.2 / +19.6 / +24.8 / +53.4 / +30.8 / +36.7 |
| input 10-90 %: Q / (0.8 VDD) | 5.249 [4.153 .. 5.749] | 4.435 [3.366 .. 4.846] | 4.645 [3.526 .. 5.123] | 5.253 [4.046 .. 5.747] | 4.436 [3.266 .. 4.844] | 4.650 [3.425 .. 5.122] | +36.0 / +14.9 / +20.4 / +48.2 / +25.1 / +31.2 |
| ramp start to input 50 %: Q / (0.5 VDD) | 4.353 [4.119 .. 4.531] | 3.563 [3.327 .. 3.736] | 3.730 [3.498 .. 3.909] | 4.037 [3.778 .. 4.353] | 3.254 [2.991 .. 3.580] | 3.419 [3.158 .. 3.746] | +12.8 / -7.7 / -3.3 / +13.9 / -8.2 / -3.6 |
| ramp start to output 50 %: Q / (input swing by then) | 5.486 [5.048 .. 6.093] | 4.617 [4.169 .. 5.220] | 4.861 [4.395 .. 5.480] | 5.431 [4.969 .. 5.926] | 4.557 [4.073 .. 5.036] | 4.803 [4.300 .. 5.309] | +42.1 / +19.6 / +25.9 / +53.2 / +28.6 / +35.5 |
| whole edge, settled (the project's): Q / VDD | 5.405 [5.403 .. 5.407] | 4.522 [4.521 .. 4.524] | 4.779 [4.778 .. 4.780] | 5.405 [5.403 .. 5.407] | 4.522 [4.521 .. 4.523] | 4.779 [4.778 .. 4.780] | +40.1 / +17.2 / +23.8 / +52.5 / +27.6 / +34.8 |
| delay-equivalent: RC of the same input 50 % delay through RS | 4.832 [4.240 .. 6.023] | 4.097 [3.430 .. 5.363] | 4.250 [3.598 .. 5.510] | 5.093 [3.912 .. 7.956] | 4.473 [3.105 .. 7.703] | 4.587 [3.274 .. 7.705] | +25.2 / +6.2 / +10.1 / +43.7 / +26.2 / +29.4 |

### sg13g2_buf_16 (kit: rise 17.336 [15.838 .. 18.511], fall 16.764 [15.445 .. 17.924])

| window | rise, ext | rise, sch | rise, f1 | fall, ext | fall, sch | fall, f1 | mean vs kit (%): rise ext / sch / f1, fall ext / sch / f1 |
|---|---|---|---|---|---|---|---|
| input ramp only (0-100 %): Q / VDD | 23.025 [18.193 .. 24.186] | 17.864 [14.216 .. 18.600] | 21.415 [16.664 .. 22.492] | 22.735 [17.793 .. 24.182] | 17.650 [13.756 .. 18.598] | 21.128 [16.230 .. 22.489] | +32.8 / +3.0 / +23.5 / +35.6 / +5.3 / +26.0 |
| input 20-80 %: Q / (0.6 VDD) | 24.838 [18.157 .. 28.495] | 19.592 [14.063 .. 22.042] | 23.304 [16.501 .. 26.800] | 24.390 [17.899 .. 28.482] | 19.186 [13.753 .. 22.031] | 22.835 [16.233 .. 26.787] | +43.3 / +13.0 / +34.4 / +45.5 / +14.4 / +36.2 |
| input 10-90 %: Q / (0.8 VDD) | 23.871 [18.173 .. 25.814] | 18.643 [14.102 .. 19.898] | 22.284 [16.550 .. 24.118] | 23.498 [17.860 .. 25.801] | 18.333 [13.724 .. 19.889] | 21.905 [16.211 .. 24.105] | +37.7 / +7.5 / +28.5 / +40.2 / +9.4 / +30.7 |
| ramp start to input 50 %: Q / (0.5 VDD) | 18.769 [17.365 .. 19.955] | 14.540 [13.395 .. 15.535] | 17.123 [15.777 .. 18.311] | 18.178 [16.904 .. 19.392] | 13.927 [12.936 .. 14.943] | 16.537 [15.336 .. 17.752] | +8.3 / -16.1 / -1.2 / +8.4 / -16.9 / -1.4 |
| ramp start to output 50 %: Q / (input swing by then) | 24.668 [22.702 .. 27.558] | 19.073 [17.271 .. 21.509] | 22.972 [20.789 .. 25.911] | 24.417 [22.138 .. 26.936] | 18.844 [16.747 .. 20.925] | 22.722 [20.241 .. 25.287] | +42.3 / +10.0 / +32.5 / +45.7 / +12.4 / +35.5 |
| whole edge, settled (the project's): Q / VDD | 24.192 [24.177 .. 24.200] | 18.603 [18.601 .. 18.604] | 22.495 [22.491 .. 22.498] | 24.188 [24.178 .. 24.197] | 18.602 [18.601 .. 18.605] | 22.495 [22.493 .. 22.498] | +39.5 / +7.3 / +29.8 / +44.3 / +11.0 / +34.2 |
| delay-equivalent: RC of the same input 50 % delay through RS | 22.337 [18.060 .. 31.435] | 18.206 [13.835 .. 26.979] | 20.940 [16.334 .. 30.590] | 22.409 [17.647 .. 33.403] | 18.245 [13.401 .. 28.912] | 21.059 [15.920 .. 32.782] | +28.8 / +5.0 / +20.8 / +33.7 / +8.8 / +25.6 |

### Summary over the three cells and both edges (deviation from the kit, %)

| window | netlist | mean vs kit's figure: median [least .. greatest] | least vs range's low end: median | greatest vs range's high end: median |
|---|---|---|---|---|
| input ramp only (0-100 %): Q / VDD | ext | +32.7 [+30.4 .. +43.7] | +19.2 | +34.2 |
| input ramp only (0-100 %): Q / VDD | sch | +10.8 [+3.0 .. +20.5] | -3.4 | +13.4 |
| input ramp only (0-100 %): Q / VDD | f1 | +20.0 [+10.8 .. +26.5] | +4.8 | +19.9 |
| input 20-80 %: Q / (0.6 VDD) | ext | +41.7 [+33.1 .. +53.4] | +19.6 | +57.6 |
| input 20-80 %: Q / (0.6 VDD) | sch | +14.8 [+13.0 .. +30.8] | -3.6 | +35.1 |
| input 20-80 %: Q / (0.6 VDD) | f1 | +29.6 [+13.6 .. +36.7] | +4.7 | +42.9 |
| input 10-90 %: Q / (0.8 VDD) | ext | +36.9 [+31.9 .. +48.2] | +19.4 | +43.0 |
| input 10-90 %: Q / (0.8 VDD) | sch | +13.0 [+7.5 .. +25.1] | -3.7 | +21.6 |
| input 10-90 %: Q / (0.8 VDD) | f1 | +24.4 [+12.2 .. +31.2] | +4.4 | +28.6 |
| ramp start to input 50 %: Q / (0.5 VDD) | ext | +13.3 [+8.3 .. +15.5] | +14.5 | +12.7 |
| ramp start to input 50 %: Q / (0.5 VDD) | sch | -8.0 [-16.9 .. -3.5] | -8.4 | -7.2 |
| ramp start to input 50 %: Q / (0.5 VDD) | f1 | -3.4 [-3.7 .. -1.2] | -3.0 | -2.4 |
| ramp start to output 50 %: Q / (input swing by then) | ext | +42.2 [+33.7 .. +53.2] | +44.4 | +49.6 |
| ramp start to output 50 %: Q / (input swing by then) | sch | +14.6 [+10.0 .. +28.6] | +19.2 | +16.5 |
| ramp start to output 50 %: Q / (input swing by then) | f1 | +29.2 [+13.8 .. +35.5] | +27.7 | +36.9 |
| whole edge, settled (the project's): Q / VDD | ext | +46.9 [+39.5 .. +55.0] | +60.6 | +34.2 |
| whole edge, settled (the project's): Q / VDD | sch | +22.4 [+7.3 .. +33.1] | +31.4 | +13.5 |
| whole edge, settled (the project's): Q / VDD | f1 | +31.4 [+23.8 .. +34.8] | +45.5 | +20.0 |
| delay-equivalent: RC of the same input 50 % delay through RS | ext | +29.5 [+25.2 .. +43.7] | +18.3 | +96.6 |
| delay-equivalent: RC of the same input 50 % delay through RS | sch | +8.5 [+5.0 .. +26.2] | -5.2 | +80.8 |
| delay-equivalent: RC of the same input 50 % delay through RS | f1 | +16.4 [+8.1 .. +29.4] | +3.1 | +91.6 |

## 2. Internal energy per output edge against the kit's rise_power / fall_power (`make kit-pin-power`)

Candidates, per point, from the same runs; rise = the output rises (the kit's rise_power of
the output pin). Leakage of the held states: the kit anchor's operating points of each
extraction (build/kitref/anchor/<cell>/<cell>.raw: VDD's power and the current into the input
in each input state), booked over the window as the project books them (VDD's leakage energy
out of VDD's energy, the input's DC leakage charge out of its charge), for every netlist (the
project's rows with and without them show how little they move).
Each cell: median deviation (%) over its 49 points (the largest). Last column: over all 294
figures (3 cells x 2 edges x 49 points), the median and the largest |deviation| (%).

### ext (the project's extraction)

| candidate | sg13g2_inv_1 rise | sg13g2_inv_1 fall | sg13g2_buf_4 rise | sg13g2_buf_4 fall | sg13g2_buf_16 rise | sg13g2_buf_16 fall | all: median / largest abs |
|---|---|---|---|---|---|---|---|
| the project's: VDD energy - VDD's leakage + VDD/2 x the input's charge (DC leakage charge out) - VDD x load charge from the pull-up | +21.6 (+53.3) | +11.9 (+45.7) | +7.0 (+22.1) | +3.1 (+12.9) | +6.0 (+20.7) | +2.6 (+13.5) | 6.9 / 53 |
| the project's, neither leakage taken out | +21.6 (+53.4) | +11.9 (+45.8) | +7.1 (+22.1) | +3.1 (+12.9) | +6.0 (+20.7) | +2.6 (+13.5) | 6.9 / 53 |
| the VDD lead's alone (the project's before): VDD energy - leakage - VDD x load charge from the pull-up | +196.0 (+274.4) | -172.3 (-221.6) | -12.1 (-20.2) | +21.0 (+34.1) | -14.7 (-23.9) | +22.9 (+35.7) | 22.4 / 274 |
| VDD energy - leakage - 0.5 C VDD^2 on both edges | +2551.0 (+15593.8) | -2480.9 (-16978.6) | +943.0 (+4991.9) | -895.6 (-4938.5) | +907.9 (+4750.1) | -907.3 (-4989.1) | 1139.2 / 16979 |
| the VDD lead's + the input source's energy of the edge | +60.7 (+109.9) | +38.6 (+103.5) | +8.5 (+22.9) | +5.2 (+17.3) | +7.9 (+21.5) | +4.9 (+18.2) | 9.4 / 110 |
| the VDD lead's - the input source's energy of the edge | +328.5 (+438.9) | -378.2 (-513.2) | -36.7 (-44.4) | +37.5 (+53.2) | -40.7 (-50.9) | +41.4 (+54.8) | 43.4 / 513 |
| mean of VDD's and VSS's energy - leakage - 0.5 VDD x the load's charge swing | +39.5 (+85.8) | +26.6 (+93.1) | +12.9 (+32.3) | +11.1 (+29.3) | +11.7 (+29.7) | +10.6 (+28.2) | 14.5 / 93 |
| VSS's energy (VDD x charge to VSS) - leakage - VDD x load charge to VSS | -126.5 (-167.5) | +200.2 (+336.7) | +33.0 (+54.7) | -7.1 (-11.9) | +34.2 (+53.3) | -8.7 (-15.4) | 33.3 / 337 |
| half the cycle's project energy on each edge | +14.5 (+44.7) | +18.8 (+56.6) | +6.6 (+22.1) | +3.2 (+12.8) | +4.4 (+19.3) | +4.2 (+14.8) | 6.6 / 57 |

Closest (ext) by median |deviation|: cycle_half 6.6 %, project 6.9 %, project_noleak 6.9 %

### sch (the kit's unextracted netlist)

| candidate | sg13g2_inv_1 rise | sg13g2_inv_1 fall | sg13g2_buf_4 rise | sg13g2_buf_4 fall | sg13g2_buf_16 rise | sg13g2_buf_16 fall | all: median / largest abs |
|---|---|---|---|---|---|---|---|
| the project's: VDD energy - VDD's leakage + VDD/2 x the input's charge (DC leakage charge out) - VDD x load charge from the pull-up | +0.0 (-33.4) | -13.4 (-46.2) | -15.3 (-23.9) | -19.5 (-29.0) | -18.8 (-29.2) | -21.5 (-31.8) | 16.8 / 46 |
| the project's, neither leakage taken out | +0.0 (-33.4) | -13.4 (-46.2) | -15.3 (-23.9) | -19.4 (-29.0) | -18.8 (-29.2) | -21.5 (-31.8) | 16.8 / 46 |
| the VDD lead's alone (the project's before): VDD energy - leakage - VDD x load charge from the pull-up | +139.0 (+203.9) | -174.7 (-223.9) | -32.9 (-40.3) | -3.1 (-13.2) | -36.9 (-45.5) | -5.2 (-15.0) | 34.2 / 224 |
| VDD energy - leakage - 0.5 C VDD^2 on both edges | +2500.5 (+15521.1) | -2483.9 (-16985.4) | +922.9 (+4967.8) | -924.6 (-4972.3) | +884.4 (+4724.6) | -941.9 (-5028.9) | 1132.0 / 16985 |
| the VDD lead's + the input source's energy of the edge | +27.1 (+67.1) | +11.9 (+60.8) | -13.1 (-20.6) | -16.8 (-26.0) | -17.0 (-24.8) | -19.9 (-27.2) | 16.5 / 67 |
| the VDD lead's - the input source's energy of the edge | +249.3 (+340.7) | -353.8 (-478.1) | -53.6 (-61.0) | +10.0 (+21.3) | -56.2 (-66.2) | +8.4 (+20.4) | 53.8 / 478 |
| mean of VDD's and VSS's energy - leakage - 0.5 VDD x the load's charge swing | +7.2 (+44.4) | +3.2 (+51.8) | -9.6 (-15.1) | -11.9 (-16.9) | -11.9 (-19.0) | -14.7 (-20.8) | 10.4 / 52 |
| VSS's energy (VDD x charge to VSS) - leakage - VDD x load charge to VSS | -134.9 (-174.6) | +147.5 (+260.7) | +6.7 (+24.3) | -26.9 (-35.1) | +3.7 (+20.4) | -31.6 (-40.0) | 29.0 / 261 |
| half the cycle's project energy on each edge | -6.5 (-39.3) | -6.9 (-40.5) | -16.2 (-25.4) | -18.6 (-28.1) | -20.9 (-31.4) | -19.6 (-29.5) | 16.6 / 40 |

Closest (sch) by median |deviation|: rail_mean 10.4 %, vdd_lead_plus_ein 16.5 %, cycle_half 16.6 %

### f1 (the kit's netlist, single fingers)

| candidate | sg13g2_inv_1 rise | sg13g2_inv_1 fall | sg13g2_buf_4 rise | sg13g2_buf_4 fall | sg13g2_buf_16 rise | sg13g2_buf_16 fall | all: median / largest abs |
|---|---|---|---|---|---|---|---|
| the project's: VDD energy - VDD's leakage + VDD/2 x the input's charge (DC leakage charge out) - VDD x load charge from the pull-up | +0.0 (-33.4) | -13.4 (-46.2) | -3.3 (-12.3) | -6.8 (-17.0) | -3.3 (-13.4) | -6.3 (-15.0) | 6.0 / 46 |
| the project's, neither leakage taken out | +0.0 (-33.4) | -13.4 (-46.2) | -3.3 (-12.3) | -6.8 (-17.0) | -3.3 (-13.4) | -6.2 (-15.0) | 6.0 / 46 |
| the VDD lead's alone (the project's before): VDD energy - leakage - VDD x load charge from the pull-up | +139.0 (+203.9) | -174.7 (-223.9) | -21.7 (-29.6) | +9.1 (+19.2) | -23.9 (-33.1) | +12.4 (+22.8) | 22.8 / 224 |
| VDD energy - leakage - 0.5 C VDD^2 on both edges | +2500.5 (+15521.1) | -2483.9 (-16985.4) | +934.4 (+4982.2) | -908.7 (-4953.8) | +899.8 (+4741.0) | -918.6 (-5002.2) | 1135.7 / 16985 |
| the VDD lead's + the input source's energy of the edge | +27.1 (+67.1) | +11.9 (+60.8) | -1.7 (+11.8) | -4.9 (-13.7) | -0.8 (+12.1) | -4.4 (-9.7) | 5.7 / 67 |
| the VDD lead's - the input source's energy of the edge | +249.3 (+340.7) | -353.8 (-478.1) | -43.8 (-51.6) | +22.8 (+35.6) | -48.3 (-58.5) | +28.7 (+40.4) | 44.8 / 478 |
| mean of VDD's and VSS's energy - leakage - 0.5 VDD x the load's charge swing | +7.2 (+44.4) | +3.2 (+51.8) | +2.5 (+20.2) | +1.1 (+16.7) | +2.8 (+20.1) | +1.8 (+16.9) | 3.4 / 52 |
| VSS's energy (VDD x charge to VSS) - leakage - VDD x load charge to VSS | -134.9 (-174.6) | +147.5 (+260.7) | +19.4 (+39.9) | -14.5 (-21.6) | +21.7 (+41.3) | -17.0 (-25.1) | 21.6 / 261 |
| half the cycle's project energy on each edge | -6.5 (-39.3) | -6.9 (-40.5) | -3.5 (-13.1) | -6.8 (-16.7) | -4.7 (-15.3) | -4.9 (-13.0) | 6.7 / 40 |

Closest (f1) by median |deviation|: rail_mean 3.4 %, vdd_lead_plus_ein 5.7 %, project_noleak 6.0 %

### rise + fall per point (the energy of a cycle less C VDD^2), against the kit's sum

| netlist | candidate | sg13g2_inv_1 | sg13g2_buf_4 | sg13g2_buf_16 |
|---|---|---|---|---|
| ext | project | +16.3 (+49.1) | +5.0 (+17.3) | +4.8 (+17.0) |
| ext | vdd_lead | +16.3 (+49.0) | +5.0 (+17.3) | +4.8 (+17.0) |
| ext | rail_mean | +33.1 (+88.8) | +11.8 (+27.8) | +11.1 (+25.8) |
| sch | project | -3.7 (-39.9) | -16.7 (-26.0) | -20.3 (-30.5) |
| sch | vdd_lead | -3.7 (-39.9) | -16.7 (-26.0) | -20.3 (-30.5) |
| sch | rail_mean | +6.0 (+47.3) | -10.6 (-15.9) | -12.4 (-19.9) |
| f1 | project | -3.7 (-39.9) | -4.8 (-13.8) | -4.8 (-14.2) |
| f1 | vdd_lead | -3.7 (-39.9) | -4.8 (-13.8) | -4.8 (-14.2) |
| f1 | rail_mean | +6.0 (+47.3) | +1.7 (+16.6) | +2.5 (+17.3) |

The project's figures of this run (ext) reproduce the kit anchor's Liberty
(build/kitref/anchor/<cell>/<cell>.lib) within 0.29 % at every point (the same bench; the
second copy of the cell is on its own rails).

Charge conservation (the input's charge leaves the cell by VDD and VSS) makes rail_mean the
project's figure plus VDD/2 x the input's DC leakage charge over the held states (at most
0.0021 fJ here), up to the project's load charge against the load's net charge of the window (at
the falling output, the settling rest of the rise before): at most 13.16 fJ, 18.4 % of the kit's
figure at that point.

### Where the split comes from: the input's charge through the gate

Per window at the stated points (the table's four corners and its centre), fJ: VDD's energy,
VDD x the load's charge from the pull-up (subtracted by both), the input source's energy,
VDD x the input's charge (into the cell), and the candidates (ext; project also on sch): the
VDD lead's alone (the project's before) and the project, which adds VDD/2 x the input's charge.

| cell | slew ns, load pF | output | VDD energy | VDD x load charge | input source energy | VDD x input charge | VDD lead's | project | project, sch | rail mean | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.0186, 0.001 | fall | -1.12 | 0.15 | 4.01 | 6.28 | -1.27 | 1.87 | 1.30 | 2.03 | 1.55 |
| sg13g2_inv_1 | 0.0186, 0.001 | rise | 6.78 | 1.56 | -2.23 | -6.28 | 5.22 | 2.08 | 1.46 | 2.19 | 1.52 |
| sg13g2_inv_1 | 0.0186, 0.3 | fall | -0.60 | 1.04 | 3.92 | 6.29 | -1.64 | 1.51 | 1.03 | 2.55 | 1.35 |
| sg13g2_inv_1 | 0.0186, 0.3 | rise | 437.85 | 432.91 | -2.29 | -6.28 | 4.94 | 1.80 | 1.27 | 2.73 | 1.62 |
| sg13g2_inv_1 | 0.3294, 0.0648 | fall | -0.86 | 0.38 | 3.81 | 6.29 | -1.24 | 1.90 | 1.40 | 2.28 | 1.72 |
| sg13g2_inv_1 | 0.3294, 0.0648 | rise | 98.90 | 93.58 | -2.40 | -6.28 | 5.33 | 2.19 | 1.63 | 2.45 | 1.69 |
| sg13g2_inv_1 | 2.5074, 0.001 | fall | 8.23 | 0.00 | 3.17 | 6.29 | 8.23 | 11.38 | 11.15 | 11.38 | 10.61 |
| sg13g2_inv_1 | 2.5074, 0.001 | rise | 16.33 | 1.44 | -3.07 | -6.29 | 14.89 | 11.75 | 11.45 | 11.75 | 10.95 |
| sg13g2_inv_1 | 2.5074, 0.3 | fall | 0.67 | 0.25 | 3.73 | 6.29 | 0.42 | 3.56 | 3.07 | 3.81 | 2.99 |
| sg13g2_inv_1 | 2.5074, 0.3 | rise | 439.23 | 432.15 | -2.47 | -6.29 | 7.08 | 3.94 | 3.39 | 4.09 | 2.98 |
| sg13g2_buf_4 | 0.0186, 0.001 | rise | 17.62 | 1.50 | 4.82 | 7.78 | 16.12 | 20.02 | 15.29 | 20.08 | 17.94 |
| sg13g2_buf_4 | 0.0186, 0.001 | fall | 23.89 | 0.10 | -2.78 | -7.78 | 23.79 | 19.90 | 14.90 | 20.00 | 17.92 |
| sg13g2_buf_4 | 0.0186, 1.2 | rise | 1746.55 | 1730.77 | 4.82 | 7.78 | 15.78 | 19.67 | 15.05 | 22.57 | 18.89 |
| sg13g2_buf_4 | 0.0186, 1.2 | fall | 26.61 | 3.41 | -2.78 | -7.78 | 23.20 | 19.31 | 14.47 | 22.72 | 18.16 |
| sg13g2_buf_4 | 0.3294, 0.2592 | rise | 390.96 | 374.90 | 4.29 | 7.78 | 16.06 | 19.95 | 15.48 | 21.61 | 18.63 |
| sg13g2_buf_4 | 0.3294, 0.2592 | fall | 25.92 | 2.18 | -3.37 | -7.78 | 23.74 | 19.85 | 15.14 | 22.02 | 19.30 |
| sg13g2_buf_4 | 2.5074, 0.001 | rise | 33.89 | 1.44 | 3.99 | 7.78 | 32.45 | 36.34 | 32.67 | 36.34 | 35.16 |
| sg13g2_buf_4 | 2.5074, 0.001 | fall | 40.21 | 0.01 | -3.69 | -7.78 | 40.20 | 36.31 | 32.35 | 36.31 | 34.89 |
| sg13g2_buf_4 | 2.5074, 1.2 | rise | 1754.78 | 1729.38 | 3.97 | 7.78 | 25.40 | 29.29 | 25.21 | 30.67 | 26.43 |
| sg13g2_buf_4 | 2.5074, 1.2 | fall | 35.13 | 1.85 | -3.71 | -7.78 | 33.28 | 29.39 | 25.10 | 31.23 | 28.38 |
| sg13g2_buf_16 | 0.0186, 0.001 | rise | 65.87 | 1.53 | 22.14 | 34.84 | 64.33 | 81.75 | 59.47 | 81.84 | 73.25 |
| sg13g2_buf_16 | 0.0186, 0.001 | fall | 95.95 | 0.10 | -12.35 | -34.83 | 95.84 | 78.43 | 56.08 | 78.53 | 70.64 |
| sg13g2_buf_16 | 0.0186, 4.8 | rise | 6986.34 | 6924.31 | 22.14 | 34.81 | 62.01 | 79.41 | 57.87 | 91.73 | 77.60 |
| sg13g2_buf_16 | 0.0186, 4.8 | fall | 106.91 | 13.16 | -12.33 | -34.82 | 93.73 | 76.32 | 54.31 | 89.47 | 71.43 |
| sg13g2_buf_16 | 0.3294, 1.0368 | rise | 1564.37 | 1499.92 | 19.16 | 34.84 | 64.45 | 81.86 | 61.30 | 88.79 | 76.31 |
| sg13g2_buf_16 | 0.3294, 1.0368 | fall | 104.84 | 8.55 | -15.19 | -34.83 | 96.28 | 78.87 | 58.07 | 87.40 | 76.93 |
| sg13g2_buf_16 | 2.5074, 0.001 | rise | 138.91 | 1.44 | 17.90 | 34.83 | 137.45 | 154.86 | 138.26 | 154.87 | 148.35 |
| sg13g2_buf_16 | 2.5074, 0.001 | fall | 171.50 | 0.01 | -16.64 | -34.84 | 171.47 | 154.05 | 136.48 | 154.06 | 149.21 |
| sg13g2_buf_16 | 2.5074, 4.8 | rise | 7029.90 | 6917.52 | 17.81 | 34.84 | 112.35 | 129.76 | 111.87 | 135.27 | 121.51 |
| sg13g2_buf_16 | 2.5074, 4.8 | fall | 151.96 | 6.93 | -16.73 | -34.84 | 144.99 | 127.57 | 108.74 | 134.46 | 124.04 |

## Conclusion (`make kit-pin-power`)

- Pin capacitance: closest to the kit's rise/fall_capacitance is the window "ramp start to input 50 %: Q / (0.5 VDD)"
  (in50) on the kit's netlist with single-finger gates (f1): its mean over the table is -3.7 .. -1.2 % of
  the kit's figure over the three cells and both edges, its least and greatest -3.8 .. -0.4 % and
  -3.2 .. -1.0 % of the _range's ends (the kit's range is this window's spread over the table). The
  project's figure (whole settled edge, extracted) is +39.5 .. +55.0 % of the kit's: the window
  (settled / in50, f1) x 1.28 .. 1.40, the extraction (extracted / f1, settled) x 1.08 .. 1.16, the
  finger count of the kit's netlist (f1 / sch) x 1.00 .. 1.21 (1.00: sg13g2_inv_1, one finger).
- Internal power: the kit's rise_power and fall_power follow "mean of VDD's and VSS's energy - leakage - 0.5 VDD x the load's charge swing"
  (rail_mean) on f1: median |deviation| 3.4 % over all points (buffers: medians +1.1 .. +2.8 %, inv_1
  +3.2 .. +7.2 %); the same definition is 14.5 % off on the extraction and 10.4 % on the kit's netlist
  as it is. The project's figure books VDD/2 x the input's charge of the window to each edge, the
  mean of what the VDD and VSS leads carry of it, so its per-edge tables follow the rail mean's
  split: median |deviation| 6.0 % on f1, 6.9 % on the extraction, 16.8 % on the kit's netlist
  (per cell and edge on the extraction, medians +2.6 .. +21.6 %). The VDD lead's alone (vdd_lead, the
  project's before) booked VDD x the input's whole gate charge to the edge whose VDD current
  carries it: 22.8 % on f1, 22.4 % on the extraction (medians -172 .. +196 %). What is left between the
  project and the rail mean is the load's charge: from the output's own levels (over- and
  undershoot, the settling rest) against the net swing, and the input's DC leakage charge. The
  input's term moves energy between a cycle's edges, not into it: the project's rise + fall
  differs from the VDD lead's by at most 0.05 % of the kit's sum (extraction, every point).
- Below 0 on the extraction: 0 of the project's 294 figures, 37 of the VDD lead's. sg13g2_inv_1's
  fall_power (output falls, input rises): the rising input pushes gate charge back into VDD
  (through the PMOS's gate-to-source and gate-to-well capacitance, and its gate-to-drain one while
  it still conducts): VDD's energy of that window is -1.12 fJ at the fastest slew into 0.001 pF (-0.60 fJ
  into 0.3 pF), the VDD lead's figure -1.27 fJ (-1.64 fJ); the project adds VDD/2 x the input's charge
  (3.14 fJ) and books 1.87 fJ (1.51 fJ), the kit 1.55 fJ (1.35 fJ). Over its table the project's
  inv_1 fall_power spans 1.51 .. 11.38 fJ (extraction).

