# DRC with the kit's deck (run_drc.py --no_density, nothing else switched off), one array per
# cell (signoff/drc/make_arrays.py): the cell between two tap cells, a 45 um tap-free row of it
# (tap policy), the cell beside every kit standard cell (unless cells before it already showed
# the kit cells the same edges), and the cell against itself and every cell before it in
# cells/CELLS in R0/MX/MY/R180, chained. Together the arrays hold every abutment of the library; a cell's array depends on it, the tap and the cells before it (build/drc/
# prior_<cell>), so a new cell re-runs its own array and a changed one its own and those after it.
# The arrays are checked in groups, each group's arrays in one layout and one run of the deck
# (signoff/drc/run_group.sh: combine.py, run_drc.sh, split.py), its report split back per array
# by the cells and places of each (each array's own count and report, as a run of its own gives);
# the deck's fixed cost (~10 s a run) is paid once a group. DRC_GROUPS is a fixed partition of
# cells/CELLS into groups of consecutive rows: a changed cell re-runs the groups of its array and
# of the arrays after it (they hold it), a cell in no group (a new one) is a group of its own.
# A count file exists only after a complete run whose part of the report says 0 items
# (part_count.sh exits 1 otherwise and .DELETE_ON_ERROR removes it), so a failed or killed run
# fails again on the next make.
DRC_CELLS ?= $(CELLS)
DRC_GDS_DIR ?= $(BUILD)/gds
DRC_TAP ?= $(firstword $(TAPS))
# what an array is made from, and what runs the deck on it
DRC_SRC := $(ROOT)/signoff/drc/make_arrays.py $(ROOT)/config/template.env $(ROOT)/config/envfile.py
DRC_RUN_SRC := $(ROOT)/signoff/drc/run_drc.sh $(ROOT)/signoff/drc/run_group.sh $(ROOT)/signoff/drc/combine.py \
               $(ROOT)/signoff/drc/split.py
comma := ,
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
$(BUILD)/drc/single_$(1)/count: $(BUILD)/drc/group_$(DRC_GROUP_OF_$(1))/done $(ROOT)/signoff/drc/part_count.sh
	$$(call step,DRC of $(1) (between taps / tap-free / beside kit cells / against the cells before it),$(BUILD)/drc/single_$(1).log) bash $(ROOT)/signoff/drc/part_count.sh $(BUILD)/drc/group_$(DRC_GROUP_OF_$(1))/parts/single_$(1) $(BUILD)/drc/single_$(1)
endef
# DRC_PRIOR_<cell>: the cells before it in the table
$(foreach c,$(DRC_CELLS),$(eval DRC_PRIOR_$(c) := $(shell awk -v c=$(c) '!/^#/ && NF {if ($$1 == c) exit; print $$1}' $(CELL_TABLE))))
# The groups, consecutive rows of cells/CELLS of about equal DRC time (each array's own run, 8
# cores of make all: tap, fills 30-32 s; ties and fl_inv_1 44-45 s; ee and conv_4/8 19-25 s;
# conv_16 and the plain buffers 60-68 s, the kit rows of a new kind of edge making them long):
# eight groups keep 8 cores busy in make all, and pay the deck's fixed cost 8 times, not 15.
# The last driver is a group of its own: a change to it re-runs one array, as before.
DRC_GROUPS ?= fl_tap,fl_fill_1,fl_fill_2 fl_tiehi,fl_tielo fl_inv_1,fl_bufrc_ee_4,fl_bufrc_ee_8 \
              fl_bufrc_ee_16,fl_bufrc_conv_4,fl_bufrc_conv_8 fl_bufrc_conv_16 fl_bufrc_plain_16 \
              fl_bufrc_plain_8 fl_bufrc_plain_4
# DRC_GROUP_OF_<cell>: its group's name, the group's first cell still in the table (a cell in no
# group: itself); DRC_GROUP_<name>: the group's cells still in the table, in table order.
$(foreach c,$(DRC_CELLS),$(eval DRC_GROUP_OF_$(c) := $(or $(firstword $(foreach g,$(DRC_GROUPS),$(if $(filter $(c),$(subst $(comma), ,$(g))),$(firstword $(filter $(DRC_CELLS),$(subst $(comma), ,$(g))))))),$(c))))
DRC_GROUP_NAMES := $(sort $(foreach c,$(DRC_CELLS),$(DRC_GROUP_OF_$(c))))
$(foreach g,$(DRC_GROUP_NAMES),$(eval DRC_GROUP_$(g) := $(strip $(foreach c,$(DRC_CELLS),$(if $(filter $(g),$(DRC_GROUP_OF_$(c))),$(c))))))
define DRC_GROUP_RULE
$(BUILD)/drc/group_$(1)/done: $(foreach c,$(DRC_GROUP_$(1)),$(BUILD)/drc/single_$(c).gds) $(DRC_RUN_SRC)
	$$(call step,DRC of $(DRC_GROUP_$(1)) (their arrays in one layout),$(BUILD)/drc/group_$(1).log) bash $(ROOT)/signoff/drc/run_group.sh $(BUILD)/drc/group_$(1) drc_group_$(1) $$(filter %.gds,$$^)
	@touch $$@
endef
$(foreach c,$(DRC_CELLS),$(eval $(call DRC_RULE,$(c))))
$(foreach g,$(DRC_GROUP_NAMES),$(eval $(call DRC_GROUP_RULE,$(g))))
# the groups of the largest arrays (the last rows: an array holds every cell before it) first
LONG_STEPS += $(foreach c,$(call reverse,$(DRC_CELLS)),$(BUILD)/drc/group_$(DRC_GROUP_OF_$(c))/done)

drc: $(DRC_CELLS:%=$(BUILD)/drc/single_%/count)
	@for f in $^; do printf '%-40s %s\n' "$${f#$(BUILD)/}" "$$(cat $$f)"; done
	@for f in $^; do [ "$$(cat $$f)" = 0 ] || { echo "DRC: $$f is not 0"; exit 1; }; done

drc-arrays: $(DRC_CELLS:%=$(BUILD)/drc/single_%.gds)
LONG_PREP += $(DRC_CELLS:%=$(BUILD)/drc/single_%.gds)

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
$(BUILD)/drc/alone_$(1)/items: $(BUILD)/drc/group_alone/done $(ROOT)/signoff/drc/part_count.sh
	$$(call step,DRC of $(1) alone,$(BUILD)/drc/alone_$(1).log) bash $(ROOT)/signoff/drc/part_count.sh --items $(BUILD)/drc/group_alone/parts/alone_$(1) $$(@D)
	@cp $$(@D)/count $$@
endef
$(foreach c,$(DRC_CELLS),$(eval $(call DRC_ALONE_RULE,$(c))))
# every cell alone in one layout and one run (each instance 50 um from the next: alone still)
$(BUILD)/drc/group_alone/done: $(DRC_CELLS:%=$(BUILD)/drc/alone_%.gds) $(DRC_RUN_SRC)
	$(call step,DRC of every cell alone (one layout),$(BUILD)/drc/group_alone.log) bash $(ROOT)/signoff/drc/run_group.sh $(BUILD)/drc/group_alone drc_alone $(filter %.gds,$^)
	@touch $@
# (a run of ~20 s on 8 cores: named with the long steps, it no longer ends make all -j8 alone)
LONG_STEPS += $(BUILD)/drc/group_alone/done
LONG_PREP += $(DRC_CELLS:%=$(BUILD)/drc/alone_%.gds)

.PHONY: drc-alone
drc-alone: $(DRC_CELLS:%=$(BUILD)/drc/alone_%/items)
	@for f in $^; do printf '%-40s %s\n' "$${f#$(BUILD)/}" "$$(cat $$f)"; done
