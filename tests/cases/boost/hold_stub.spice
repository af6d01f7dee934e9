* tests/test_boost.sh, section 4: a stand-in cell for sim/hold_bench.sh with HOLD_NS 20 (input
* high 210..230 ns, low 230..250 ns). Its boosted nodes are sources of known waveforms; each
* has a deeper level outside its hold window that the bench must not take.
*   va- lowest early in the hold: -0.50 at 211 ns, ends at -0.40      droop 0.10 V
*   vb- lowest late:  -0.40 at 211 ns, -0.48 at 228 ns, ends at -0.45  droop 0.03 V
*   vc+ highest early: 1.10 at 231 ns, ends at 1.00                   droop 0.10 V
*   vd+ highest late:  1.00 at 231 ns, 1.08 at 248 ns, ends at 1.05   droop 0.03 V
.subckt t_hold_stub A X VDD VSS
Ebuf xi VSS A VSS 1
Rout xi X 100
Va va VSS PWL(0 0 50n -0.9 60n 0 210.5n 0 211n -0.50 212n -0.45 229n -0.40 235n -0.40 240n -0.8 245n -0.40)
Vb vb VSS PWL(0 0 50n -0.9 60n 0 210.5n 0 211n -0.40 220n -0.42 228n -0.48 229.5n -0.45 235n -0.45 240n -0.8 245n -0.45)
Vc vc VSS PWL(0 0 50n 1.5 60n 0 220n 0 225n 1.5 229n 0.6 230.5n 0.6 231n 1.10 232n 1.05 249n 1.00)
Vd vd VSS PWL(0 0 50n 1.5 60n 0 220n 0 225n 1.5 229n 0.6 230.5n 0.6 231n 1.00 240n 1.02 248n 1.08 249.5n 1.05)
.ends t_hold_stub
