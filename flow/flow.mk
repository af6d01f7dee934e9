# The flow's spine: the cell set as a file, and publishing.
#   regenerate (every view into build/views) -> check (every cell, the block) -> publish
# views/ and reports/ are written only by `publish`, after every check passed, so a failing
# run leaves them exactly as they were.

# build/cells.list: the rows of cells/CELLS. Rewritten only when the table's content changes,
# so that what depends on the cell set (LEF, Liberty, arrays, block) is rebuilt then and only
# then; the build results of a cell no longer in the table are removed at the same time.
.PHONY: FORCE
FORCE:
$(BUILD)/cells.list: FORCE
	@mkdir -p $(@D)
	@awk '!/^#/ && NF' $(CELL_TABLE) > $@.new
	@if cmp -s $@.new $@; then rm -f $@.new; else mv $@.new $@; \
	  bash $(ROOT)/flow/prune.sh $(BUILD) $(CELLS); fi

# build/rows/<cell>: a cell's own row of cells/CELLS (pins, logic), rewritten only when that
# row changes: benches and characterisation of a cell depend on it, not on the whole table.
define ROW_RULE
$(BUILD)/rows/$(1): FORCE
	@mkdir -p $$(@D)
	@awk -v c=$(1) '!/^#/ && $$$$1==c' $(CELL_TABLE) > $$@.new
	@if cmp -s $$@.new $$@; then rm -f $$@.new; else mv $$@.new $$@; fi
endef
$(foreach c,$(CELLS),$(eval $(call ROW_RULE,$(c))))
LONG_PREP += $(CELLS:%=$(BUILD)/rows/%)

# Every view of the library, regenerated into build/views (same tree as views/).
VIEW_FILES := $(VIEWS)/lef/flboost.lef $(LIBNAMES:%=$(VIEWS)/lib/%) \
              $(VIEWS)/verilog/flboost.v $(VIEWS)/spice/flboost.spice \
              $(VIEWS)/cdl/flboost.cdl
.PHONY: views checks publish
views: $(VIEW_FILES)


# Every check of the main job, cheap ones first so that a failing cell stops the run early.
# Each is a target of its concern's .mk (contacts: signoff/template; lvs, xor: signoff; cdl-lvs:
# signoff/cdl; drc; lefcheck; sim; block).
CHECK_ORDER := contacts lvs cdl-lvs xor drc lefcheck sim block
checks: $(CHECK_ORDER)

# Publish: copy the regenerated views over the committed ones (removing views of cells or
# corners no longer there), then the report. Runs only when every check passed; each cell's
# DRC alone is a figure of the report, judged by tests/test_drc.sh with GAPS.md's listed misses.
publish: checks views studies drc-alone
	@bash $(ROOT)/reports/make_signoff.sh $(BUILD)/reports/signoff.md
	@bash $(ROOT)/flow/publish.sh --prune $(VIEWS) $(ROOT)/views $(VIEW_FILES:$(VIEWS)/%=%)
	@bash $(ROOT)/flow/publish.sh $(BUILD)/reports $(ROOT)/reports signoff.md $(notdir $(STUDY_REPORTS))
	@echo "make all: every check passed, views/ published; report: reports/signoff.md"

# Where the last test run's time went (flow/time_report.sh): the tests' seconds, the make steps'
# and, with FLB_TOOL_LOG naming the log of flow/time_tools.sh's stand-ins, every tool run's.
.PHONY: time-report
time-report:
	@bash $(ROOT)/flow/time_report.sh $(BUILD)/tests/times.tsv $(FLB_STEP_TIMES) $(FLB_TOOL_LOG)
