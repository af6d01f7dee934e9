# Use case 1 behind a real upstream driver (studies/kit_alternatives/): every driver, the kit's
# peer buffers and the kit-built alternatives, each behind a kit buffer and into a kit receiver
# on the long line, at every corner, all extracted (flboost's cells and the kit's); part of the
# main job's studies, published to reports/ by it.
#   make kit-alternatives    writes build/reports/kit_alternatives.md
# Each bench (a device at a corner on a length) is a step of its own, rebuilt only when its own
# cells' extraction or the bench's sources change: a changed or added driver re-runs its own
# benches, not the study's other ones; make -j spreads them over the cores with every other step.
KITALT_DIR := $(ROOT)/studies/kit_alternatives
KITALT_ENV := $(KITALT_DIR)/kit_alternatives.env
KITALT_RUN := $(BUILD)/studies/kit_alternatives
# the benches, the longest first: words KEY:CORNER:L_UM:DUT (kit_alternatives.sh --benches)
KITALT_BENCHES := $(shell bash $(KITALT_DIR)/kit_alternatives.sh --benches | tr ' ' ':')
# the cells of a device ("sg13g2_buf_8>4*sg13g2_buf_16": sg13g2_buf_8 sg13g2_buf_16)
kitalt_cells = $(sort $(foreach s,$(subst >, ,$(1)),$(lastword $(subst *, ,$(s)))))
# a cell's netlist (kitref/kitref.mk), and a driver's own row of cells/CELLS (it tells bench.sh
# the cell is one of flboost's)
kitalt_net = $(call bench_net,$(1)) $(if $(filter $(1),$(DRIVERS)),$(BUILD)/rows/$(1))
KITALT_UPSTREAM := $(shell awk -F= '$$1 ~ /^(UPSTREAM|RECEIVER)$$/ {print $$2}' $(KITALT_ENV))
KITALT_BENCH_SRC := $(KITALT_DIR)/bench.sh $(KITALT_ENV) $(SIM_SRC) $(ROOT)/config/kit.sh $(ROOT)/config/envfile.sh
kitalt_txt = $(KITALT_RUN)/$(call field,$(1),1).$(call field,$(1),2).$(call field,$(1),3)um.txt
KITALT_OUT := $(foreach b,$(KITALT_BENCHES),$(call kitalt_txt,$(b)))

define KITALT_RULE
$(call kitalt_txt,$(1)): $(KITALT_BENCH_SRC) $(foreach c,$(KITALT_UPSTREAM) $(call kitalt_cells,$(call field,$(1),4)),$(call kitalt_net,$(c)))
	$$(call step,study: kit alternatives bench $(call field,$(1),4) at $(call field,$(1),2) on $(call field,$(1),3) um,$$(@:.txt=.log)) \
	  bash $(KITALT_DIR)/bench.sh '$(call field,$(1),4)' $(call field,$(1),2) $(call field,$(1),3) $$@
endef
$(foreach b,$(KITALT_BENCHES),$(eval $(call KITALT_RULE,$(b))))
LONG_STUDY_STEPS += $(KITALT_OUT)

.PHONY: kit-alternatives
kit-alternatives: $(BUILD)/reports/kit_alternatives.md
studies: $(BUILD)/reports/kit_alternatives.md
STUDY_REPORTS += $(BUILD)/reports/kit_alternatives.md

$(BUILD)/reports/kit_alternatives.md: $(KITALT_OUT) $(KITALT_DIR)/kit_alternatives.sh $(KITALT_DIR)/tables.awk $(KITALT_ENV) \
    $(CELL_TABLE) $(VIEWS)/lef/flboost.lef
	$(call step,study: the rivals against kit-built drivers behind a kit buffer (the tables),$(BUILD)/studies/kit_alternatives.log) \
	  bash $(KITALT_DIR)/kit_alternatives.sh $@ $(KITALT_RUN)
