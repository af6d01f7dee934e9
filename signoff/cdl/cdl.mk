# CDL view for the kit's KLayout LVS (views/cdl/flboost.cdl): the cells' schematics with the kit's
# devices as M and C lines (signoff/cdl/make_cdl.py), which the kit's run_lvs.py reads; the
# SPICE view's X calls of the device subcircuits it reads as no devices at all.
#   make cdl       build/views/cdl/flboost.cdl (also part of `make views`, published by all)
#   make cdl-lvs   the kit's LVS of every cell's GDS against it, alone (signoff/cdl/run_cdl_lvs.sh)
# A cell's result file build/cdl_lvs/<cell>.txt exists only after a match (.DELETE_ON_ERROR).
# The cells with devices: the kit's LVS makes no circuit of a cell without devices on either
# side and says "don't match" (the kit's own sg13g2_fill_2 against its own CDL alike), so the
# taps and fillers are held by the project's LVS (signoff/lvs); run_cdl_lvs.sh calls that
# outcome "unjudged", and tests/test_cdl.sh holds them to it.
# Inputs are variables so that a test can point them at copies.
CDL_CELLS   ?= $(filter-out $(PHYSICAL),$(CELLS))
CDL_GDS_DIR ?= $(BUILD)/gds
CDL_FILE    ?= $(VIEWS)/cdl/flboost.cdl
CDL_LVS_DIR ?= $(BUILD)/cdl_lvs
CDL_LVS_SRC := $(ROOT)/signoff/cdl/run_cdl_lvs.sh $(ROOT)/signoff/cdl/lvsdb_verdict.py

.PHONY: cdl cdl-lvs
$(VIEWS)/cdl/flboost.cdl: $(foreach c,$(CELLS),$(ROOT)/cells/$(c)/$(c).spice) $(BUILD)/cells.list $(ROOT)/signoff/cdl/make_cdl.py | $(VENV_PY)
	@mkdir -p $(@D)
	$(VENV_PY) $(ROOT)/signoff/cdl/make_cdl.py $(CELL_TABLE) $(ROOT)/cells $@
cdl: $(VIEWS)/cdl/flboost.cdl

define CDL_LVS_RULE
$(CDL_LVS_DIR)/$(1).txt: $(CDL_GDS_DIR)/$(1).gds $(CDL_FILE) $(CDL_LVS_SRC)
	$$(call step,kit LVS of $(1) against the CDL,$(CDL_LVS_DIR)/$(1).log) bash $(ROOT)/signoff/cdl/run_cdl_lvs.sh $(1) $(CDL_GDS_DIR)/$(1).gds $(CDL_FILE) $(CDL_LVS_DIR)/$(1)
	@grep -qx match $(CDL_LVS_DIR)/$(1)/verdict && echo "$(1) match" > $$@
endef
$(foreach c,$(CDL_CELLS),$(eval $(call CDL_LVS_RULE,$(c))))

cdl-lvs: $(CDL_CELLS:%=$(CDL_LVS_DIR)/%.txt)
	@for c in $(CDL_CELLS); do printf '%-20s %s\n' $$c "$$(cat $(CDL_LVS_DIR)/$$c/verdict)"; done
