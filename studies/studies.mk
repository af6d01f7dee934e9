# Studies: comparisons of the rivals written into build/reports/ and published to reports/ by
# the main job (flow/flow.mk) with the sign-off report.
#   make studies   every study report into build/reports
STUDY_REPORTS += $(BUILD)/reports/first_look.md
.PHONY: studies
studies: $(STUDY_REPORTS)

# The first look: each bench (a cell on a length) a step of its own, rebuilt only when its own
# cell's extraction or row, or the bench's sources, change (a changed or added driver re-runs
# its own benches only). The bench reads the cell's logic from a one-row table: a driver's own
# row of cells/CELLS, or a kit peer's row as a plain buffer.
FIRST_LOOK_ENV := $(ROOT)/studies/first_look.env
FIRST_LOOK_RUN := $(BUILD)/studies/first_look
FIRST_LOOK_CORNER := $(shell awk -F= '$$1=="CORNER" {print $$2}' $(FIRST_LOOK_ENV))
# words CELL:L_UM (first_look.sh --benches)
FIRST_LOOK_BENCHES := $(shell bash $(ROOT)/studies/first_look.sh --benches | tr ' ' ':')
fl_txt = $(FIRST_LOOK_RUN)/$(call field,$(1),1).$(call field,$(1),2)um.txt
fl_row = $(if $(filter $(1),$(DRIVERS)),$(BUILD)/rows/$(1),$(FIRST_LOOK_RUN)/rows/$(1))

define FIRST_LOOK_RULE
$(call fl_txt,$(1)): $(call bench_net,$(call field,$(1),1)) $(call fl_row,$(call field,$(1),1)) \
    $(FIRST_LOOK_RUN)/line_$(call field,$(1),2).env $(SIM_SRC) $(FIRST_LOOK_ENV)
	$$(call step,study: first look bench $(call field,$(1),1) on $(call field,$(1),2) um,$$(@:.txt=.log)) \
	  env CELL_TABLE=$(call fl_row,$(call field,$(1),1)) LINE_ENV=$(FIRST_LOOK_RUN)/line_$(call field,$(1),2).env \
	  bash $(ROOT)/sim/line_bench.sh $(call field,$(1),1) $(FIRST_LOOK_CORNER) $$< $$@
endef
$(foreach b,$(FIRST_LOOK_BENCHES),$(eval $(call FIRST_LOOK_RULE,$(b))))
LONG_STUDY_STEPS += $(foreach b,$(FIRST_LOOK_BENCHES),$(call fl_txt,$(b)))
LONG_PREP += $(sort $(foreach b,$(FIRST_LOOK_BENCHES),$(call fl_row,$(call field,$(b),1)) $(FIRST_LOOK_RUN)/line_$(call field,$(b),2).env))
$(FIRST_LOOK_RUN)/rows/%: $(FIRST_LOOK_ENV)
	@mkdir -p $(@D); echo "$* driver A X buf -" > $@
$(FIRST_LOOK_RUN)/line_%.env: $(ROOT)/config/line.env
	@mkdir -p $(@D); sed "s/^LINE_L_UM=.*/LINE_L_UM=$*/" $< > $@

$(BUILD)/reports/first_look.md: $(foreach b,$(FIRST_LOOK_BENCHES),$(call fl_txt,$(b))) $(ROOT)/studies/first_look.sh \
    $(FIRST_LOOK_ENV) $(ROOT)/config/targets.env $(CELL_TABLE) $(VIEWS)/lef/flboost.lef
	$(call step,study: first look at the rivals (the table),$(BUILD)/studies/first_look.log) bash $(ROOT)/studies/first_look.sh $@ $(FIRST_LOOK_RUN)
