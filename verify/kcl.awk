# The KCL judgement of the leakage operating points of verify/measure.sh, one input state:
#   awk -v st=STATE -v vdd=VDD -v fl=VERIFY_IFLOOR_DC -f verify/kcl.awk RAW
# RAW holds "leakop STATE REF IS IG II" lines: the state's operating point solved with REF (vss
# or vdd) at 0 V, IS, IG, II the currents of the supply, the ground and the input source (A).
# Each lead's current is taken from the solution where its node sits at 0 V: the supply's from
# vdd, the ground's from vss, the input's from vss when it is low (state 0) and from vdd when
# it is high (state 1). The supply's current must equal the return through the ground lead and
# the input within 0.5 % of itself or fl (verify/verify.env says where fl comes from).
# The state's leakage is every lead's power: the supply's (VDD times its current) and the input's
# (VDD times its current in state 1, where it is high; none in state 0, at the ground's level).
# Prints "leak STATE POWER_W kcl RESIDUAL_A ALLOWED_A psup SUPPLY_POWER_W iin INPUT_A" (INPUT_A
# the current into the input), or "unsettled leak STATE: ..." when either operating point is
# missing or KCL is missed (measure.sh stops on "unsettled").
$1 == "leakop" && $2 == st {
  if ($3 == "vdd") { is = $4; if (st == 1) ii = $6 } else { ig = $5; if (st == 0) ii = $6 }
  if (!(($3) in ref)) n++
  ref[$3] = 1
}
END {
  if (fl !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) { printf "unsettled leak %s: no KCL floor (fl=%s)\n", st, fl; exit }
  if (n != 2 || !("vdd" in ref) || !("vss" in ref)) { printf "unsettled leak %s: %d operating points of 2\n", st, n; exit }
  p = -vdd * is; k = is + ig + ii; if (k < 0) k = -k; a = (is < 0) ? -is : is
  allowed = 5e-3 * a + fl
  if (k > allowed) { printf "unsettled leak %s: supply %g A, ground %g A, input %g A (KCL residual %g A, allowed %g A)\n", st, is, ig, ii, k, allowed; exit }
  # the input source's current ii is negative when it feeds the cell
  pin = (st == 1) ? -vdd * ii : 0
  printf "leak %s %.6g kcl %.3g %.3g psup %.6g iin %.6g\n", st, p + pin, k, allowed, p, -ii
}
