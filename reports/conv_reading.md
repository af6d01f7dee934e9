# The reading of Figure 1: the conventional bootstrapped driver

Written by studies/conv_reading/conv_reading.sh (`make conv-reading`) from sim/line_bench.sh runs of
fl_bufrc_conv_4's schematic (no parasitics) on 2000 um of 2 um TopMetal2 at every corner.
Drawn: MN4 and MP4 gated by the inverter output vx (cells/fl_bufrc_conv_4/fl_bufrc_conv_4.spice). Rail: MN4's gate at
VSS, MP4's at VDD. Levels of the boosted nodes: the lowest after the input rise (v1p, v2p) and
the highest after the fall (v1n, v2n). MN4 while v2p is boosted: Vgs = V(vx) - V(v2p) with vx at 0,
Vds = 0 - V(v2p) (Table 1: Vgs ~ VDD, |Vds| ~ VDD, the boost being ideally -VDD). The limits on the
boosted levels (sim/limits.env) are judged on the extracted cell by the sign-off line bench, not here.

| reading | corner | VDD (V) | far-end rise (ns) | far-end fall (ns) | v1p | v2p | v1n | v2n | MN4 Vgs at the boost (V) | line switches |
|---|---|---|---|---|---|---|---|---|---|---|
| drawn | typ | 0.60 | 0.567 | 0.460 | -0.322 | -0.325 | 0.925 | 0.936 | 0.325 | yes |
| drawn | slow | 0.54 | 4.400 | 3.438 | -0.301 | -0.301 | 0.851 | 0.851 | 0.301 | yes |
| rail | typ | 0.60 | - | - | 0.045 | -0.029 | 0.034 | 0.315 | 0.029 | no |
| rail | slow | 0.54 | - | - | 0.540 | 0.105 | 0.000 | 0.417 | -0.105 | no |

Verdict: the drawn reading (gates on vx) switches the line at every corner, with both sides boosted;
the rail reading does not: after the first input fall nothing brings v2p back to ground or v2n to
VDD, MN1's gate v1n stays near 0 and the output does not fall. The cell is drawn with vx.
