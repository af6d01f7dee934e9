# Line benches: each driver cell, extracted (signoff/extract), drives the RC line of
# config/line.env at the typical and the slow corner of config/corners.env.
# Results: build/sim/<cell>_<corner>.txt (delays, energy, far-end levels, verdict).
SIM_CELLS   ?= $(EXT_CELLS)
SIM_CORNERS := typ slow
SIM_SRC := $(ROOT)/sim/line_bench.sh $(ROOT)/sim/rcline.tcl $(ROOT)/sim/spiceinit.sh $(ROOT)/sim/subckt.sh \
           $(ROOT)/cells/CELLS $(ROOT)/char/cell_logic.sh $(ROOT)/sim/limits.env $(ROOT)/config/line.env $(ROOT)/config/corners.env
SIM_OUT := $(foreach c,$(SIM_CELLS),$(foreach k,$(SIM_CORNERS),$(BUILD)/sim/$(c)_$(k).txt))

.PHONY: sim rcline
all: sim

define SIM_RULE
$(BUILD)/sim/$(1)_$(2).txt: $(BUILD)/extract/$(1)/$(1).rc.spice $(SIM_SRC)
	bash $(ROOT)/sim/line_bench.sh $(1) $(2) $$< $$@
endef
$(foreach c,$(SIM_CELLS),$(foreach k,$(SIM_CORNERS),$(eval $(call SIM_RULE,$(c),$(k)))))

# A failed bench leaves its result file (verdict fail), so this fails again on the next run.
sim: kit $(SIM_OUT)
	@grep -H '^verdict' $(SIM_OUT)
	@! grep -L '^verdict pass$$' $(SIM_OUT) | grep .

# The line alone: writes the ladder and prints its R and C totals.
rcline: kit
	@mkdir -p $(BUILD)/sim
	@bash -c '. $(ROOT)/config/kit.sh && tclsh $(ROOT)/sim/rcline.tcl $(ROOT)/config/line.env "$$KIT_TECH_LEF" $(BUILD)/sim/rcline.spice'
