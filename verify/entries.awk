# The raw lines of verify/bench_verify.sp.in and verify/kcl.awk -> Liberty entry values
# (verify/measure.sh; tests/test_lib_verify.sh runs it on kept raw files):
#   awk -v vdd=VDD -v inp=INPUT_PIN -v cell=CELL -v corner=CORNER -v npts=N -f entries.awk RAW
# Energy of a window = supply energy - the supply's leakage of the state held (old state to the
# input's 50 % point, new state after) + VDD/2 * the input's charge of the window, its DC leakage
# charge taken out (the mean of the VDD and VSS leads' share) - VDD * the charge the load took
# from the pull-up in the window (STA adds it back as switching power; in the window where the
# output falls, what the rise before left unsettled). Leakage: every lead's power (kcl.awk).
  function dir(a, b) { return (b > a) ? "rise" : "fall" }
  $1 == "dc" { X[$2] = $3; ndc++ }
  # leak STATE POWER kcl RES ALLOWED psup SUPPLY_POWER iin INPUT_A (verify/kcl.awk)
  $1 == "leak" { if ($7 != "psup" || $9 != "iin" || NF != 10) { print "measure: garbled leak line: " $0 > "/dev/stderr"; exit 1 }
                 P[$2] = $3; PS[$2] = $8; II[$2] = $10; nleak++ }
  # cin EDGE RAMP C V0: V0, the input where the ramp starts, must sit on its rail
  $1 == "cin" { e = $2 + 0; if (!(e in C) || $4 > C[e]) C[e] = $4; ncin++
                if ((e == 0 && (($5 < 0) ? -$5 : $5) > 1e-3 * vdd) || (e == 1 && (($5 > vdd) ? $5 - vdd : vdd - $5) > 1e-3 * vdd)) bad0 = 1 }
  $1 == "pt" { n++; s[n] = $2; l[n] = $3; tr[n] = $4; win[n] = $5; xa[n] = $6; xb[n] = $7
               da[n] = $8; sa[n] = $9; db[n] = $10; sb[n] = $11; qsa[n] = $12; qsb[n] = $13
               xc[n] = $14; alo[n] = $15; ahi[n] = $16; blo[n] = $17; bhi[n] = $18
               if (NF != 20) { print "measure: garbled pt line: " $0 > "/dev/stderr"; exit 1 }
               qia[n] = $19; qib[n] = $20 }
  END {
    if (nleak != 2 || ncin != 6 || n != npts || ndc != 2) { print "measure: incomplete raw file" > "/dev/stderr"; exit 1 }
    if (bad0) { print "measure: an input-capacitance ramp did not start from its rail" > "/dev/stderr"; exit 1 }
    # sense from the DC levels; the edges must agree
    if (X[1] - X[0] > 0.5 * vdd) sense = "positive_unate"; else if (X[0] - X[1] > 0.5 * vdd) sense = "negative_unate"; else sense = "non_unate"
    printf "# %s %s: measured by verify/bench_verify.sp.in\n", cell, corner
    print "timing_sense " sense
    for (k = 1; k <= n; k++) {
      # oa, ob: the output edge of window a (input rises) and of window b (input falls)
      oa = dir(xa[k], xb[k]); ob = dir(xb[k], xa[k])
      es = (oa == "rise") ? "positive_unate" : "negative_unate"
      if (es != sense) { printf "measure: edge at %s ns %s pF: input rise -> output %s, DC says %s\n", s[k], l[k], oa, sense > "/dev/stderr"; exit 1 }
      # the supply's energy less its own leakage; plus VDD/2 times the input's charge (the
      # source's, negated: into the cell) less its DC leakage charge over the states held
      ea = -vdd * qsa[k] - PS[0] * tr[k] / 2 - PS[1] * (win[k] - tr[k] / 2)
      eb = -vdd * qsb[k] - PS[1] * tr[k] / 2 - PS[0] * (win[k] - tr[k] / 2)
      ea += 0.5 * vdd * (-qia[k] - II[0] * tr[k] / 2 - II[1] * (win[k] - tr[k] / 2))
      eb += 0.5 * vdd * (-qib[k] - II[1] * tr[k] / 2 - II[0] * (win[k] - tr[k] / 2))
      # the charge of the load from the pull-up: C times the rise of the output in the window
      # (where it falls: from the start of the window to its highest, the unsettled rest of
      # the rise before)
      c = l[k] * 1e-12
      if (oa == "rise") { qla = c * (xb[k] - alo[k]); qlb = c * (bhi[k] - xb[k]) }
      else              { qla = c * (ahi[k] - xa[k]); qlb = c * (xc[k] - blo[k]) }
      ea -= vdd * qla; eb -= vdd * qlb
      printf "cell_%s %s %s %.6g\n", oa, s[k], l[k], da[k] * 1e9
      printf "cell_%s %s %s %.6g\n", ob, s[k], l[k], db[k] * 1e9
      printf "%s_transition %s %s %.6g\n", oa, s[k], l[k], sa[k] * 1e9
      printf "%s_transition %s %s %.6g\n", ob, s[k], l[k], sb[k] * 1e9
      printf "%s_power %s %s %.6g\n", oa, s[k], l[k], ea * 1e12
      printf "%s_power %s %s %.6g\n", ob, s[k], l[k], eb * 1e12
    }
    printf "rise_capacitance %.6g\n", C[0] * 1e12
    printf "fall_capacitance %.6g\n", C[1] * 1e12
    printf "capacitance %.6g\n", ((C[0] > C[1]) ? C[0] : C[1]) * 1e12
    printf "leakage_power !%s %.6g\n", inp, P[0] * 1e12
    printf "leakage_power %s %.6g\n", inp, P[1] * 1e12
    printf "cell_leakage_power %.6g\n", (P[0] + P[1]) / 2 * 1e12
  }
