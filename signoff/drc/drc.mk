# DRC with the kit's deck (run_drc.py --no_density, nothing else switched off), one array per
# cell (signoff/drc/make_arrays.py): the cell between two tap cells, a 45 um tap-free row of it
# (tap policy), the cell beside every kit standard cell (unless cells before it already showed
# the kit cells the same edges), and the cell against itself and every cell before it in
# cells/CELLS in R0/MX/MY/R180, chained. Together the arrays hold every abutment of the library; a cell's array depends on it, the tap and the cells before it (build/drc/
# prior_<cell>), so a new cell re-runs its own array and a changed one its own and those after it.
# A count file exists only after a complete run with 0 items (run_drc.sh exits 1 otherwise and
# .DELETE_ON_ERROR removes it), so a failed or killed run fails again on the next make.
DRC_CELLS ?= $(CELLS)
DRC_GDS_DIR ?= $(BUILD)/gds
DRC_TAP ?= $(firstword $(TAPS))
DRC_SRC := $(ROOT)/signoff/drc/make_arrays.py $(ROOT)/signoff/drc/run_drc.sh $(ROOT)/config/template.env $(ROOT)/config/envfile.py
MAKE_ARRAY = bash -c '. $(ROOT)/config/kit.sh && "$$PYTHON_EXE" $(ROOT)/signoff/drc/make_arrays.py $(DRC_GDS_DIR) $(BUILD)/drc "$$KIT_STD_GDS" $(DRC_TAP) single $(1)'

.PHONY: drc drc-arrays
# the arrays are intermediate files of the counts: kept
.SECONDARY: $(DRC_CELLS:%=$(BUILD)/drc/single_%.gds)

define DRC_RULE
# the names of the cells before it, rewritten only when they change (not on every table change)
$(BUILD)/drc/prior_$(1): FORCE
	@mkdir -p $$(@D)
	@echo '$(DRC_PRIOR_$(1))' > $$@.new
	@if cmp -s $$@.new $$@; then rm -f $$@.new; else mv $$@.new $$@; fi
$(BUILD)/drc/single_$(1).gds: $(foreach c,$(1) $(DRC_PRIOR_$(1)) $(DRC_TAP),$(DRC_GDS_DIR)/$(c).gds) $(DRC_SRC) $(BUILD)/drc/prior_$(1)
	@mkdir -p $$(@D)
	$$(call step,DRC array of $(1),$(BUILD)/drc/single_$(1).arrays.log) $$(call MAKE_ARRAY,$(1) $(DRC_PRIOR_$(1)))
$(BUILD)/drc/single_$(1)/count: $(BUILD)/drc/single_$(1).gds
	$$(call step,DRC of $(1) (between taps / tap-free / beside kit cells / against the cells before it),$(BUILD)/drc/single_$(1).log) bash $(ROOT)/signoff/drc/run_drc.sh $$< single_$(1) $(BUILD)/drc/single_$(1)
endef
# DRC_PRIOR_<cell>: the cells before it in the table
$(foreach c,$(DRC_CELLS),$(eval DRC_PRIOR_$(c) := $(shell awk -v c=$(c) '!/^#/ && NF {if ($$1 == c) exit; print $$1}' $(CELL_TABLE))))
$(foreach c,$(DRC_CELLS),$(eval $(call DRC_RULE,$(c))))

drc: $(DRC_CELLS:%=$(BUILD)/drc/single_%/count)
	@for f in $^; do printf '%-40s %s\n' "$${f#$(BUILD)/}" "$$(cat $$f)"; done
	@for f in $^; do [ "$$(cat $$f)" = 0 ] || { echo "DRC: $$f is not 0"; exit 1; }; done

drc-arrays: $(DRC_CELLS:%=$(BUILD)/drc/single_%.gds)

# Each cell alone (one instance, nothing beside it; make_arrays.py alone): build/drc/alone_<cell>/
# items holds the item count of a complete run, whatever it is. The count is a figure of the
# sign-off report and tests/test_drc.sh judges it (0, or a listed miss of GAPS.md); a run that
# never completes (run_drc.sh writes no count) fails here.
MAKE_ALONE = bash -c '. $(ROOT)/config/kit.sh && "$$PYTHON_EXE" $(ROOT)/signoff/drc/make_arrays.py $(DRC_GDS_DIR) $(BUILD)/drc "$$KIT_STD_GDS" $(DRC_TAP) alone $(1)'
.SECONDARY: $(DRC_CELLS:%=$(BUILD)/drc/alone_%.gds)
define DRC_ALONE_RULE
$(BUILD)/drc/alone_$(1).gds: $(DRC_GDS_DIR)/$(1).gds $(DRC_GDS_DIR)/$(DRC_TAP).gds $(DRC_SRC)
	@mkdir -p $$(@D)
	@$$(call MAKE_ALONE,$(1))
$(BUILD)/drc/alone_$(1)/items: $(BUILD)/drc/alone_$(1).gds
	$$(call step,DRC of $(1) alone,$(BUILD)/drc/alone_$(1).log) bash -c 'bash $(ROOT)/signoff/drc/run_drc.sh $$< alone_$(1) $$(@D); test -s $$(@D)/count'
	@cp $$(@D)/count $$@
endef
$(foreach c,$(DRC_CELLS),$(eval $(call DRC_ALONE_RULE,$(c))))

.PHONY: drc-alone
drc-alone: $(DRC_CELLS:%=$(BUILD)/drc/alone_%/items)
	@for f in $^; do printf '%-40s %s\n' "$${f#$(BUILD)/}" "$$(cat $$f)"; done
