# Kit anchor: the project's characterisation against the kit's own Liberty

Written by kitref/anchor_report.sh (`make kit-anchor`, part of `make all`; judged by
tests/test_kit_anchor.sh). The kit's sg13g2_inv_1 sg13g2_buf_4 sg13g2_buf_16, extracted from the kit's GDS by the
project's Magic extraction (signoff/extract, `make kit-extract`), characterised by char/char_cell.sh and
char/make_lib.py with char/char.env's settings (linear input ramps) at the kit's typical corner (mos_tt,
25 C, 1.20 V) on the axes of each cell's own tables in the kit's sg13g2_stdcell_typ_1p20V_25C.lib, and
compared point by point with that file (kitref/anchor_judge.py). Deviation = (ours - kit) / kit.
power_sum is rise_power + fall_power at each point. Limits: config/kit_anchor.env, with their reasons.

| cell | table | median (%) | greatest over (%) at (slew ns, load pF) | greatest under (%) at (slew ns, load pF) | limits median / points (%) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | -2.00 | +22.87 at (2.5074, 0.001) | -8.91 at (1.263, 0.3) | -4..3 / -11..25 | ok |
| sg13g2_inv_1 | cell_fall | -3.38 | +20.93 at (2.5074, 0.001) | -11.07 at (0.6408, 0.18) | -5.5..4 / -13.5..23 | ok |
| sg13g2_inv_1 | rise_transition | -2.03 | +14.20 at (2.5074, 0.001) | -13.01 at (2.5074, 0.3) | -4.5..2.5 / -15.5..16.5 | ok |
| sg13g2_inv_1 | fall_transition | -3.41 | +17.28 at (2.5074, 0.001) | -18.16 at (1.263, 0.18) | -5.5..3 / -20.5..19.5 | ok |
| sg13g2_inv_1 | rise_power | +21.57 | +53.35 at (0.6408, 0.3) | -5.44 at (0.0186, 0.039) | 3.5..24 / -7.5..55.5 | ok |
| sg13g2_inv_1 | fall_power | +11.87 | +45.75 at (0.3294, 0.3) | -21.53 at (0.0186, 0.039) | 0.5..14 / -24..48 | ok |
| sg13g2_inv_1 | power_sum | +16.34 | +49.04 at (0.3294, 0.3) | -13.56 at (0.0186, 0.039) | 2.5..18.5 / -16..51.5 | ok |
| sg13g2_buf_4 | cell_rise | +0.53 | +6.14 at (2.5074, 0.001) | -4.59 at (0.0966, 0.001) | -4..3 / -11..25 | ok |
| sg13g2_buf_4 | cell_fall | +1.65 | +6.10 at (2.5074, 0.001) | -1.93 at (0.0966, 0.0936) | -5.5..4 / -13.5..23 | ok |
| sg13g2_buf_4 | rise_transition | +0.18 | +12.41 at (0.0186, 0.001) | -8.68 at (0.174, 0.001) | -4.5..2.5 / -15.5..16.5 | ok |
| sg13g2_buf_4 | fall_transition | +0.23 | +11.41 at (0.0186, 0.001) | -3.57 at (0.0966, 0.001) | -5.5..3 / -20.5..19.5 | ok |
| sg13g2_buf_4 | rise_power | +7.05 | +22.09 at (1.263, 1.2) | -0.53 at (0.0186, 0.156) | 3.5..24 / -7.5..55.5 | ok |
| sg13g2_buf_4 | fall_power | +3.07 | +12.85 at (1.263, 1.2) | -6.10 at (0.174, 0.72) | 0.5..14 / -24..48 | ok |
| sg13g2_buf_4 | power_sum | +4.95 | +17.29 at (1.263, 1.2) | -2.21 at (0.0186, 0.156) | 2.5..18.5 / -16..51.5 | ok |
| sg13g2_buf_16 | cell_rise | +0.99 | +7.90 at (2.5074, 0.001) | -3.34 at (0.0966, 0.3744) | -4..3 / -11..25 | ok |
| sg13g2_buf_16 | cell_fall | +1.16 | +5.66 at (1.263, 0.001) | -2.74 at (0.0966, 0.3744) | -5.5..4 / -13.5..23 | ok |
| sg13g2_buf_16 | rise_transition | +0.49 | +12.21 at (0.0186, 0.001) | -7.95 at (0.0966, 0.001) | -4.5..2.5 / -15.5..16.5 | ok |
| sg13g2_buf_16 | fall_transition | +0.52 | +9.48 at (0.0186, 0.001) | -5.17 at (0.0966, 0.001) | -5.5..3 / -20.5..19.5 | ok |
| sg13g2_buf_16 | rise_power | +5.99 | +20.67 at (1.263, 4.8) | -2.72 at (0.0186, 0.624) | 3.5..24 / -7.5..55.5 | ok |
| sg13g2_buf_16 | fall_power | +2.52 | +13.53 at (1.263, 4.8) | -4.13 at (0.0186, 0.624) | 0.5..14 / -24..48 | ok |
| sg13g2_buf_16 | power_sum | +4.79 | +17.03 at (1.263, 4.8) | -3.42 at (0.0186, 0.624) | 2.5..18.5 / -16..51.5 | ok |

| cell | figure | deviation (%) | limits (%) | verdict |
|---|---|---|---|---|
| sg13g2_inv_1 | rise_capacitance | +49.57 | 37.5..52 | ok |
| sg13g2_inv_1 | fall_capacitance | +55.05 | 42..57.5 | ok |
| sg13g2_inv_1 | cell_leakage_power | -4.62 | -7..-2.5 | ok |
| sg13g2_buf_4 | rise_capacitance | +40.12 | 37.5..52 | ok |
| sg13g2_buf_4 | fall_capacitance | +52.53 | 42..57.5 | ok |
| sg13g2_buf_4 | cell_leakage_power | -4.69 | -7..-2.5 | ok |
| sg13g2_buf_16 | rise_capacitance | +39.60 | 37.5..52 | ok |
| sg13g2_buf_16 | fall_capacitance | +44.33 | 42..57.5 | ok |
| sg13g2_buf_16 | cell_leakage_power | -4.57 | -7..-2.5 | ok |

Verdict: anchor: 0 misses
