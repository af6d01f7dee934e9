# ORFS design config: the platform's gcd (its config.mk and constraint.sdc as the base) inside
# fl_gcd (orfs/fl_gcd.v), which adds one instance of every flboost driver, fl_inv_1 and the two
# ties. Read by ORFS's Makefile through DESIGN_CONFIG (orfs/run.sh); every flboost input is a
# variable so that a run can point at other views.
FL_ORFS_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FL_ROOT     ?= $(abspath $(FL_ORFS_DIR)/..)
# the committed views (LEF, the typical Liberty) and the cells' GDS
FL_LEF      ?= $(FL_ROOT)/views/lef/flboost.lef
FL_TYP_LIB  ?= $(FL_ROOT)/views/lib/flboost_typ_0p60V_27C.lib
FL_GDS_DIR  ?= $(FL_ROOT)/build/gds
FL_CELL_TABLE ?= $(FL_ROOT)/cells/CELLS
export FL_ROOT FL_ORFS_DIR FL_CELL_TABLE

export DESIGN_NAME     = fl_gcd
export DESIGN_NICKNAME = fl_gcd
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v $(FL_ORFS_DIR)/fl_gcd.v
export SDC_FILE      = $(FL_ORFS_DIR)/fl_gcd.sdc

# as the platform's gcd
export USE_FILL = 1
export PLACE_DENSITY ?= 0.88
export TNS_END_PERCENT = 100
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# The die instead of gcd's CORE_UTILIZATION (20 %): a core of 420 x 32 kit rows (16 double
# rows; the platform grid's TopMetal2 stripes need a core over 53.6 um tall), 25 % used, and
# a die 1.2 mm wide whose east edge, with the flboost output pins, lies 1 mm past the core.
# The core starts 36 sites and 6 kit rows in (room for the grid's ring, 16.5 um), on kit row
# 0 (VSS at the bottom), so every double row has VSS at both outer edges.
export DIE_AREA  = 0 0 1200.00 166.32
export CORE_AREA = 17.28 22.68 218.88 143.64

# flboost: LEF (it defines FlDoubleSite), the typical Liberty (ADDITIONAL_LIBS alone does not
# reach LIB_FILES in this ORFS; the platform appends ADDITIONAL_TYP_LIBS), every cell's GDS
export ADDITIONAL_LEFS     += $(FL_LEF)
export ADDITIONAL_LIBS     += $(FL_TYP_LIB)
export ADDITIONAL_TYP_LIBS += $(FL_TYP_LIB)
export ADDITIONAL_GDS      += $(sort $(wildcard $(FL_GDS_DIR)/fl_*.gds))
export ADDITIONAL_SITES     = FlDoubleSite
# neither synthesis nor the resizer may pick a flboost cell: only the instances of fl_gcd.v
export DONT_USE_CELLS += $(shell awk '!/^#/ && NF {print $$1}' $(FL_CELL_TABLE))

# hooks (orfs/hooks): dont_touch before the floorplan's buffer removal, the cells' fixed
# places, the pins, and the library's grid keep-out once placement is done
export PRE_FLOORPLAN_TCL     = $(FL_ORFS_DIR)/hooks/fl_dont_touch.tcl
export POST_FLOORPLAN_TCL    = $(FL_ORFS_DIR)/hooks/fl_place.tcl
export IO_CONSTRAINTS        = $(FL_ORFS_DIR)/hooks/fl_io.tcl
export POST_DETAIL_PLACE_TCL = $(FL_ORFS_DIR)/hooks/fl_keepout.tcl
