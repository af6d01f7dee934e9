# block: fl_block, a routed block made from the cell table (cells/CELLS): every driver on a
# long net, the tap, every filler; signed off end to end (place and route, STA at every corner
# of config/corners.env, merged GDS, DRC, LVS, summary).
#   make block   short name of $(BLOCK_OUT)/pass, written only when block/run.sh passed; it
#                depends on every input, so any change re-runs the block and a stale result
#                never passes
# Every input is a variable so stand-in views (outside the repo) can be swapped in:
#   make block FL_LEF=/tmp/x.lef FL_LIB_DIR=/tmp/lib FL_SPICE=... FL_GDS_DIR=... BLOCK_OUT=...
.PHONY: block block-env

FLOW_HOME        ?= /opt/orfs/flow
BLOCK_DIR        := $(ROOT)/block
BLOCK_OUT        ?= $(BUILD)/block
BLOCK_PASS       := $(BLOCK_OUT)/pass
BLOCK_PLATFORM   := $(FLOW_HOME)/platforms/ihp-sg13g2
# The flow's tech LEF (tuned for routing in this kit) and the kit cell LEF (it defines the kit site).
BLOCK_TECH_LEF   ?= $(BLOCK_PLATFORM)/lef/sg13g2_tech.lef
BLOCK_SITE_LEF   ?= $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
BLOCK_RCX_RULES  ?= $(BLOCK_PLATFORM)/IHP_rcx_patterns.rules
BLOCK_LAYER_MAP  ?= $(BLOCK_PLATFORM)/sg13g2.map
# flboost views: the ones the main job regenerates into build/ (FL_LIB_DIR holds one Liberty
# file per corner, named by config/corners.sh)
FL_LEF           ?= $(BUILD)/views/lef/flboost.lef
FL_LIB_DIR       ?= $(BUILD)/views/lib
FL_SPICE         ?= $(BUILD)/views/spice/flboost.spice
FL_GDS_DIR       ?= $(BUILD)/gds
BLOCK_TEMPLATE   := $(ROOT)/config/template.env
BLOCK_CORNERS    := $(ROOT)/config/corners.env
BLOCK_LIBNAMES   := $(shell bash $(ROOT)/config/corners.sh libnames)
# Block geometry: a long low die so that each driver output crosses about 1 mm. Any whole
# number of sites will do for the width: fillers are chosen per gap (block/pnr.tcl).
BLOCK_CORE_X0    ?= 17.28
# three double rows (CELL_H of the template) of margin below and above the core, and 17.28 um
# left and right: room for the platform grid's ring (4.5 um from the core, two 5 um rings 2 um
# apart: 16.5 um)
ifeq ($(origin BLOCK_CORE_Y0),undefined)
BLOCK_CORE_Y0    := $(shell awk -F= '$$1=="CELL_H" {print 3 * $$2}' $(BLOCK_TEMPLATE))
endif
BLOCK_CORE_W     ?= 1104.00
# The chain (block/make_block.sh): at least BLOCK_MIN_STAGES stages (one more than the number
# of drivers otherwise), on at least BLOCK_MIN_DOUBLE_ROWS double rows (more when the stages
# need them: one stage per double row at each end). The constraints (clock per stage, input
# and output delays, input transition, load, derates) are the spec's (config/corners.env SDC_*).
BLOCK_MIN_STAGES ?= 4
# 10 double rows: the platform's grid script needs a core over 53.6 um tall for its TopMetal2
# stripes (pdngen: "Insufficient width (52.92 um) ... total strap width 40.0 um and offset 13.6"),
# and the long nets their TopMetal2 tracks beside those stripes: on 8 double rows the block of
# test_flow (one driver more, 11 long nets) routed to 0 violations only after 1150 log lines of
# repair and then had 19 DRC items; on 10 it is clean at once.
BLOCK_MIN_DOUBLE_ROWS ?= 10
# tap pitch along a row (tapcell -distance); the kit's LU.a/LU.b limit is 20 um.
BLOCK_TAP_PITCH  ?= 18
# The power grid: the platform's own grid script (TopMetal1 stripes every 75.6 um, 13.6 um from
# the core's edge: the west drivers sit under the first), rebuilt around the bootstrapped drivers
# by openroad/fl_pdn_keepout.tcl (block/pnr.tcl).
BLOCK_PDN_TCL    ?= $(BLOCK_PLATFORM)/pdn.tcl
# The kit DRC of the block in one process (run_drc.py --mp=1): its parallel mode runs each of
# the deck's ~40 tables in a process of its own, each reading the layout. On the routed block of
# dbd35c4 (0 items either way): one process 48 s on one core and on two; two parts 77 s on two
# cores and 67 s on four.
BLOCK_DRC_MP     ?= 1

BLOCK_VARS := FLOW_HOME BLOCK_OUT BLOCK_TECH_LEF BLOCK_SITE_LEF BLOCK_RCX_RULES BLOCK_LAYER_MAP \
  FL_LEF FL_LIB_DIR FL_SPICE FL_GDS_DIR BLOCK_CORE_X0 BLOCK_CORE_Y0 BLOCK_CORE_W \
  BLOCK_MIN_STAGES BLOCK_MIN_DOUBLE_ROWS BLOCK_TAP_PITCH BLOCK_PDN_TCL BLOCK_DRC_MP
# Given to block/run.sh on its command line, not exported: an exported variable would reach
# every recipe, and through it any make a test runs in another copy of the repository.
BLOCK_ENV = $(foreach v,$(BLOCK_VARS),$(v)='$($(v))')

# Everything the result depends on: the views (one Liberty file per corner), every cell's GDS,
# the cell table, the template, the corners, the block's scripts and what they call, and the
# kit/flow files read. Their own rules (elsewhere) make the views and the GDS.
BLOCK_INPUTS = $(FL_LEF) $(BLOCK_LIBNAMES:%=$(FL_LIB_DIR)/%) $(FL_SPICE) \
  $(foreach c,$(CELLS),$(FL_GDS_DIR)/$(c).gds) \
  $(BUILD)/cells.list $(BLOCK_TEMPLATE) $(BLOCK_CORNERS) \
  $(wildcard $(BLOCK_DIR)/*.sh $(BLOCK_DIR)/*.tcl $(BLOCK_DIR)/*.py $(BLOCK_DIR)/*.mk) \
  $(ROOT)/config/kit.sh $(ROOT)/config/corners.sh $(ROOT)/config/envfile.sh $(ROOT)/config/rc.tcl \
  $(ROOT)/signoff/drc/run_drc.sh \
  $(BLOCK_TECH_LEF) $(BLOCK_SITE_LEF) $(BLOCK_RCX_RULES) $(BLOCK_LAYER_MAP) \
  $(BLOCK_PLATFORM)/make_tracks.tcl $(BLOCK_PLATFORM)/setRC.tcl $(BLOCK_PDN_TCL) $(ROOT)/openroad/fl_pdn_keepout.tcl

# run.sh removes BLOCK_OUT first (with any old pass) and fails on any miss: pass is written
# only after a run that passed, and holds its summary.
$(BLOCK_PASS): $(BLOCK_INPUTS) | kit
	$(BLOCK_ENV) bash $(BLOCK_DIR)/run.sh
	cp $(BLOCK_OUT)/summary.txt $@

block: $(BLOCK_PASS)
# The block waits on every Liberty file, the longest chain of make -jN all: its inputs (the
# characterisation) are made first, up to a .WAIT, and the block is named first after it, so it
# starts the moment they are done (top Makefile). kit too: a phony prerequisite still to run
# defers the block like any other (make all -j8 of ef676ef started it at 262 s, though its
# Liberty files were written at 162 s).
LONG_FIRST += $(BLOCK_INPUTS) kit
LONG_STEPS += $(BLOCK_PASS)

# The same settings as shell exports, for the tests: eval "$$(make -s block-env)"
block-env:
	@$(foreach v,$(BLOCK_VARS),echo "export $(v)='$($(v))'";)
