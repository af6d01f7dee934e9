# Deliberate test bug, for tests/test_cdl.sh: a damaged copy of the CDL, one line of one cell.
#   awk -v cell=CELL -v what=drop_mos|drop_cap|pmos_to_nmos -f damage.awk flboost.cdl
# drop_mos: the cell's first M line left out; drop_cap: its first cap_cmim C line left out;
# pmos_to_nmos: its first sg13_lv_pmos made an sg13_lv_nmos. Exits 1 when nothing changed.
toupper($1) == ".SUBCKT" { on = ($2 == cell) }
on && !done && what == "drop_mos" && /^[Mm]/ { done = 1; next }
on && !done && what == "drop_cap" && /^[Cc]/ && tolower($0) ~ / cap_cmim / { done = 1; next }
on && !done && what == "pmos_to_nmos" && /^[Mm]/ && $6 == "sg13_lv_pmos" { $6 = "sg13_lv_nmos"; done = 1 }
{ print }
END { exit !done }
