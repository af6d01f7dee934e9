# Layout: each cell's Magic Tcl (cells/<cell>/<cell>.tcl, on layout/fl_template.tcl) builds
# build/mag/<cell>.mag and build/gds/<cell>.gds; the library LEF is written from them.
LAYOUT_SRC := $(ROOT)/layout/fl_template.tcl $(ROOT)/layout/build_cell.tcl $(ROOT)/layout/build.sh

define CELL_RULE
$(BUILD)/gds/$(1).gds $(BUILD)/mag/$(1).mag &: $(ROOT)/cells/$(1)/$(1).tcl $(LAYOUT_SRC)
	bash $(ROOT)/layout/build.sh $(1) $(BUILD)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULE,$(c))))

.PHONY: cells lef lef-regen
all: cells lef
cells: kit $(CELLS:%=$(BUILD)/gds/%.gds)

# Regenerated LEF (build/lef/flboost.lef); `make lef` also refreshes the committed view.
$(BUILD)/lef/flboost.lef: $(CELLS:%=$(BUILD)/mag/%.mag) $(ROOT)/layout/make_lef.sh $(ROOT)/layout/write_lef.tcl
	bash $(ROOT)/layout/make_lef.sh $(BUILD) $@ $(CELLS)
lef-regen: kit $(BUILD)/lef/flboost.lef
lef: lef-regen
	@cmp -s $(BUILD)/lef/flboost.lef $(ROOT)/views/lef/flboost.lef || cp $(BUILD)/lef/flboost.lef $(ROOT)/views/lef/flboost.lef
