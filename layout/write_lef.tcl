# Magic driver: write the LEF view of one built cell (FL_CELL, FL_BUILD in the environment)
# into build/lef/<cell>.lef. Obstructions are exact (no -hide) so routers reach the pins;
# -nomaster leaves GatPoly out: pins and obstructions are on routing layers only, as the kit does.
set cell $env(FL_CELL)
load $env(FL_BUILD)/mag/$cell
file mkdir $env(FL_BUILD)/lef
cd $env(FL_BUILD)/lef
lef write $cell.lef -nomaster
quit -noprompt
