# Layout: each cell's Magic Tcl (cells/<cell>/<cell>.tcl, on layout/fl_template.tcl and the
# template facts of config/template.env) builds build/mag/<cell>.mag and build/gds/<cell>.gds;
# the library LEF (build/views/lef/flboost.lef) is written from them.
LAYOUT_SRC := $(wildcard $(ROOT)/layout/*.tcl) $(ROOT)/layout/build.sh $(ROOT)/config/template.env

define CELL_RULE
$(BUILD)/gds/$(1).gds $(BUILD)/mag/$(1).mag $(BUILD)/layout/$(1).marks &: $(wildcard $(ROOT)/cells/$(1)/*.tcl) $(LAYOUT_SRC)
	$$(call step,layout $(1),$(BUILD)/layout/$(1).log) bash $(ROOT)/layout/build.sh $(1) $(BUILD)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULE,$(c))))

.PHONY: cells lef
cells: $(CELLS:%=$(BUILD)/gds/%.gds)

# The LEF holds exactly the cells of cells/CELLS (build/cells.list changes when the table does).
$(VIEWS)/lef/flboost.lef: $(CELLS:%=$(BUILD)/mag/%.mag) $(BUILD)/cells.list \
    $(ROOT)/layout/make_lef.sh $(ROOT)/layout/write_lef.tcl $(ROOT)/config/template.env
	@mkdir -p $(@D)
	$(call step,LEF of every cell,$(BUILD)/lef/make_lef.log) bash $(ROOT)/layout/make_lef.sh $(BUILD) $@ $(CELLS)
lef: $(VIEWS)/lef/flboost.lef
