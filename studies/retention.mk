# The first retention look (studies/retention/): the bootstrapped cells, extracted, holding each
# input state for a while at two temperatures; part of the main job's studies, published to
# reports/ by it.
#   make retention    writes build/reports/retention.md
RETENTION_CELLS := $(shell awk -F= '$$1=="CELLS" {print $$2}' $(ROOT)/studies/retention/retention.env)
.PHONY: retention
retention: $(BUILD)/reports/retention.md
studies: $(BUILD)/reports/retention.md
STUDY_REPORTS += $(BUILD)/reports/retention.md

$(BUILD)/reports/retention.md: $(wildcard $(ROOT)/studies/retention/*) $(ROOT)/sim/hold_bench.sh $(SIM_SRC) \
    $(foreach c,$(RETENTION_CELLS),$(BUILD)/extract/$(c)/$(c).rc.spice $(BUILD)/rows/$(c))
	$(call step,study: first retention look (bootstrapped cells holding each state),$(BUILD)/studies/retention.log) \
	  bash $(ROOT)/studies/retention/retention.sh $@
