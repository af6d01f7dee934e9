# flboost sign-off

Written by `make report` (reports/make_signoff.sh) from build/. DRC: kit run_drc.py --no_density,
result items of the cell between two fl_tap cells plus a 45 um tap-free row of it. LVS: Magic
extraction + netgen against cells/<cell>/<cell>.spice. Sim: extracted cell driving the RC line of
config/line.env; delay input to far end, rise / fall, ns. XOR: against every kit standard cell.

| cell | DRC errors | LVS | sim typ | delay typ (ns) | sim slow | delay slow (ns) | XOR | area (um^2) |
|---|---|---|---|---|---|---|---|---|
| fl_bufrc_plain_4 | 0 | match | pass | 1.95 / 2.06 | pass | 26.2 / 26.2 | unique | 3.84 x 7.56 = 29.030 |
| fl_tap | 0 | match | n/a | n/a | n/a | n/a | unique | 1.44 x 7.56 = 10.886 |
| fl_fill_1 | 0 | match | n/a | n/a | n/a | n/a | unique | 0.48 x 7.56 = 3.629 |
| fl_fill_2 | 0 | match | n/a | n/a | n/a | n/a | unique | 0.96 x 7.56 = 7.258 |

| array | DRC errors |
|---|---|
| abutment (all pairs x R0/MX/MY/R180, stacked rows, beside every kit cell) | 0 |

## Block

```
placement: ok (check_placement clean, double-height cells on even kit rows, largest fl_tap gap 18.00 um)
route violations: 0 (detailed_route reports 0)
long nets: n1 1101 um (97% TopMetal2), out_w 1127 um (99% TopMetal2), n3 1117 um (98% TopMetal2), n2 1117 um (98% TopMetal2)
worst slack typ: 190.817 ns (longest path in -> out 9.183 ns, flboost_typ_0p60V_27C.lib)
worst slack slow: 72.684 ns (longest path in -> out 127.316 ns, flboost_slow_0p54V_m40C.lib)
DRC items: 0 (run_drc.py --no_density)
LVS: match (Magic + netgen vs fl_block_pg.v + flboost.spice)
```
