# CDL of the finished fl_gcd for the kit's KLayout LVS (orfs/run.sh): the flow's write_cdl with
# the fillers (the kit's and flboost's cells without devices, so the layout's every instance has
# its line), the instance pin order from the kit's and the library's CDL.
read_db $::env(FL_ODB)
write_cdl -include_fillers -masters [list $::env(KIT_CDL) $::env(FL_CDL)] $::env(FL_CDL_OUT)
