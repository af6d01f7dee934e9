# Line benches: each cell with a timing arc, extracted (signoff/extract), drives the RC line of
# config/line.env at every corner of config/corners.env; each tie cell, extracted, is checked
# at DC (sim/tie_bench.sh).
# Results: build/sim/<cell>_<corner>.txt (delays, energy, far-end levels, or the tie's levels;
# verdict); a result file exists only when its bench passed (the benches exit 1 otherwise).
# The forward bias of every node has a verdict of its own (fwd_verdict), printed here and judged
# with GAPS.md's listed misses by tests/test_extract_sim.sh.
SIM_CELLS   ?= $(TIMED)
SIM_TIES    ?= $(TIES)
SIM_SRC := $(ROOT)/sim/line_bench.sh $(ROOT)/sim/line_verdict.sh $(ROOT)/sim/fwd_verdict.sh $(ROOT)/sim/settle_change.awk $(ROOT)/sim/in_edge.sh $(ROOT)/char/char.env \
           $(ROOT)/sim/rcline.tcl $(ROOT)/sim/spiceinit.sh $(ROOT)/sim/subckt.sh \
           $(ROOT)/char/cell_logic.sh $(ROOT)/sim/limits.env $(ROOT)/config/line.env \
           $(ROOT)/config/corners.env $(ROOT)/config/corners.sh $(ROOT)/config/rc.tcl
SIM_LINE_OUT := $(foreach c,$(SIM_CELLS),$(foreach k,$(CORNERS),$(BUILD)/sim/$(c)_$(k).txt))
SIM_OUT := $(SIM_LINE_OUT) $(foreach c,$(SIM_TIES),$(foreach k,$(CORNERS),$(BUILD)/sim/$(c)_$(k).txt))

.PHONY: sim rcline line-step

define SIM_RULE
$(BUILD)/sim/$(1)_$(2).txt: $(BUILD)/extract/$(1)/$(1).rc.spice $(BUILD)/rows/$(1) $(SIM_SRC)
	$$(call step,line bench $(1) at $(2),$(BUILD)/sim/$(1)_$(2).log) bash $(ROOT)/sim/line_bench.sh $(1) $(2) $$< $$@
endef
$(foreach c,$(SIM_CELLS),$(foreach k,$(CORNERS),$(eval $(call SIM_RULE,$(c),$(k)))))

# TIE_SRC: in the top Makefile (char/char.mk, read first, needs it too)
define TIE_RULE
$(BUILD)/sim/$(1)_$(2).txt: $(BUILD)/extract/$(1)/$(1).rc.spice $(BUILD)/rows/$(1) $(TIE_SRC)
	$$(call step,tie bench $(1) at $(2),$(BUILD)/sim/$(1)_$(2).log) bash $(ROOT)/sim/tie_bench.sh $(1) $(2) $$< $$@
endef
$(foreach c,$(SIM_TIES),$(foreach k,$(CORNERS),$(eval $(call TIE_RULE,$(c),$(k)))))

sim: $(SIM_OUT)
	@grep -H '^verdict' $(SIM_OUT)
	@for f in $(SIM_LINE_OUT); do echo "$$f: forward bias $$(awk '$$1=="fwd_bias_V" {v = $$2} $$1=="fwd_verdict" {print v " V, " $$2}' $$f)"; done
	@bash $(ROOT)/sim/sim_verdict.sh $(SIM_OUT)

# The line alone: writes the ladder and prints its R and C totals.
rcline:
	@mkdir -p $(BUILD)/sim
	@bash -c '. $(ROOT)/config/kit.sh && tclsh $(ROOT)/sim/rcline.tcl $(ROOT)/config/line.env "$$KIT_TECH_LEF" $(BUILD)/sim/rcline.spice'

# The bench's steps against half of them (sim/line_step.sh): not part of make all; its figures
# are quoted in tests/GATES.md, and test_extract_sim runs it on fl_bufrc_ee_4.
line-step: $(SIM_LINE_OUT)
	bash $(ROOT)/sim/line_step.sh $(BUILD)/sim/line_step $(BUILD)/sim/line_step.md
