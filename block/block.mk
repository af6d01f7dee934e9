# block: fl_block, a small routed block that uses every flboost cell, signed off end to end.
#   make block        place and route, STA at both corners, merge GDS, DRC, LVS, summary
# Every input is a variable so stand-in views (outside the repo) can be swapped in:
#   make block FL_LEF=/tmp/x.lef FL_LIB_TYP=... FL_LIB_SLOW=... FL_SPICE=... FL_GDS_DIR=...
.PHONY: block
all: block

FLOW_HOME        ?= /opt/orfs/flow
BLOCK_DIR        := $(ROOT)/block
BLOCK_OUT        ?= $(BUILD)/block
BLOCK_PLATFORM   := $(FLOW_HOME)/platforms/ihp-sg13g2
# The flow's tech LEF (tuned for routing in this kit) and the kit cell LEF (it defines CoreSite).
BLOCK_TECH_LEF   ?= $(BLOCK_PLATFORM)/lef/sg13g2_tech.lef
BLOCK_SITE_LEF   ?= $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
BLOCK_RCX_RULES  ?= $(BLOCK_PLATFORM)/IHP_rcx_patterns.rules
BLOCK_LAYER_MAP  ?= $(BLOCK_PLATFORM)/sg13g2.map
# flboost views
FL_LEF           ?= $(ROOT)/views/lef/flboost.lef
FL_LIB_TYP       ?= $(ROOT)/views/lib/flboost_typ_0p60V_27C.lib
FL_LIB_SLOW      ?= $(ROOT)/views/lib/flboost_slow_0p54V_m40C.lib
FL_SPICE         ?= $(ROOT)/views/spice/flboost.spice
FL_GDS_DIR       ?= $(BUILD)/gds
# Block geometry: a long low die so that each driver output crosses about 1 mm.
BLOCK_CORE_X0    ?= 17.28
BLOCK_CORE_Y0    ?= 7.56
# 2305 sites: with today's cells (buffer 8 sites, tap 3) some row is left with an odd gap, so
# fl_fill_1 is used as well as fl_fill_2. The flow fails if a cell goes unused; if cell widths
# change and that happens, move BLOCK_CORE_W by one site (0.48).
BLOCK_CORE_W     ?= 1106.40
BLOCK_DOUBLE_ROWS ?= 4
# fl_tap pitch along a row (tapcell -distance); the kit's LU.a/LU.b limit is 20 um.
BLOCK_TAP_PITCH  ?= 18
BLOCK_STRAP_PITCH ?= 75.6
BLOCK_DRC_MP     ?= 2

BLOCK_V          := $(BLOCK_DIR)/fl_block.v
BLOCK_SDC        := $(BLOCK_DIR)/fl_block.sdc
BLOCK_PHYS_CELLS := $(PHYSICAL)
BLOCK_VARS := FLOW_HOME BLOCK_OUT BLOCK_TECH_LEF BLOCK_SITE_LEF BLOCK_RCX_RULES BLOCK_LAYER_MAP \
  FL_LEF FL_LIB_TYP FL_LIB_SLOW FL_SPICE FL_GDS_DIR BLOCK_CORE_X0 BLOCK_CORE_Y0 BLOCK_CORE_W \
  BLOCK_DOUBLE_ROWS BLOCK_TAP_PITCH BLOCK_STRAP_PITCH BLOCK_DRC_MP BLOCK_V BLOCK_SDC BLOCK_PHYS_CELLS
export $(BLOCK_VARS)

# The block needs every cell's GDS and the views; their own rules (elsewhere) make them.
BLOCK_INPUTS := $(foreach c,$(CELLS),$(FL_GDS_DIR)/$(c).gds) $(FL_LEF) $(FL_LIB_TYP) $(FL_LIB_SLOW) $(FL_SPICE)

block: $(BLOCK_INPUTS)
	bash $(BLOCK_DIR)/run.sh

# The same settings as shell exports, for the tests: eval "$$(make -s block-env)"
.PHONY: block-env
block-env:
	@$(foreach v,$(BLOCK_VARS),echo "export $(v)='$($(v))'";)
