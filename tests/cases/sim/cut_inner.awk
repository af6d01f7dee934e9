# Damage for the line bench: cut the inner node between the two stages of a driver.
# Every transistor whose drain or source is on the output net (OUT, or its extresist
# pieces OUT.tN / OUT.nN) gets its gate moved to a new node that nothing drives.
#   awk -v out=X -f cut_inner.awk cell.rc.spice > cut.rc.spice
function on_out(n) { return n == out || index(n, out ".") == 1 }
/^X/ && (on_out($2) || on_out($4)) { $3 = "cut_inner"; cut++ }
{ print }
END { if (!cut) { print "cut_inner.awk: no output-stage transistor found" > "/dev/stderr"; exit 1 } }
