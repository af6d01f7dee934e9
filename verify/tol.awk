# The tolerance of one Liberty figure, the one formula of verify/check.sh and of the damage
# recipes that move a file by a share of it (tests/cases/lib_damage). Load with awk -f; call
# tol_init(path of verify/verify.env) once, then tol(entry, value, load_pF, vdd).
# The TOL_* values and the reason for each are in verify/verify.env.
function tol_init(envfile,    line, kv, need, n, k) {
  while ((getline line < envfile) > 0)
    if (line ~ /^TOL_[A-Z0-9_]+=/) { split(line, kv, "="); TOL[kv[1]] = kv[2] + 0 }
  close(envfile)
  # every tolerance the formula below uses must be in the file (a name it cannot read would
  # count as 0)
  n = split("TOL_DELAY_REL TOL_DELAY_NS TOL_SLEW_REL TOL_SLEW_NS TOL_POWER_REL TOL_CAP_REL TOL_LEAK_REL TOL_LEAK_PW", need, " ")
  for (k = 1; k <= n; k++)
    if (!(need[k] in TOL)) { print "tol.awk: no " need[k] " in " envfile > "/dev/stderr"; exit 2 }
}
function tol_abs(x) { return x < 0 ? -x : x }
function tol_max(a, b) { return a > b ? a : b }
function tol(name, v, load, vdd) {
  if (name ~ /^cell_(rise|fall)$/) return tol_max(TOL["TOL_DELAY_REL"] * tol_abs(v), TOL["TOL_DELAY_NS"])
  if (name ~ /_transition$/) return tol_max(TOL["TOL_SLEW_REL"] * tol_abs(v), TOL["TOL_SLEW_NS"])
  if (name ~ /_power$/ && name !~ /leakage/) return TOL["TOL_POWER_REL"] * tol_abs(v)
  if (name ~ /capacitance$/) return TOL["TOL_CAP_REL"] * tol_abs(v)
  if (name ~ /leakage_power$/) return tol_max(TOL["TOL_LEAK_REL"] * tol_abs(v), TOL["TOL_LEAK_PW"])
  print "tol.awk: no tolerance for " name > "/dev/stderr"; exit 2
}
