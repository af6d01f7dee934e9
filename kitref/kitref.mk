# Kit cells as references (config/kit_anchor.env): extracted from the kit's GDS by the project's
# own Magic extraction, for every comparison of a flboost cell with a kit cell (one method on
# both sides), and characterised by the project's own char/ scripts at the kit's typical corner
# to hold that method to the kit's Liberty (the kit anchor). For comparison only: nothing here
# is published as a view or enters the library.
#   make kit-extract   build/kitref/extract/<cell>/<cell>.rc.spice of every KIT_REF_CELLS
#   make kit-anchor    build/reports/kit_anchor.md (the anchor's figures and verdict)
KITREF_ENV   := $(ROOT)/config/kit_anchor.env
KIT_REF_CELLS    := $(shell awk -F= '$$1=="KIT_REF_CELLS" {print $$2}' $(KITREF_ENV))
KIT_ANCHOR_CELLS := $(shell awk -F= '$$1=="KIT_ANCHOR_CELLS" {print $$2}' $(KITREF_ENV))
KIT_ANCHOR_LIBFILE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$(shell awk -F= '$$1=="KIT_ANCHOR_LIB" {print $$2}' $(KITREF_ENV))
KIT_GDS_FILE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KIT_SPICE_FILE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KITREF := $(BUILD)/kitref
KITREF_NET = $(KITREF)/extract/$(1)/$(1).rc.spice
# a cell's netlist for a bench beside kit cells: a driver's own extraction, else the kit's
bench_net = $(if $(filter $(1),$(DRIVERS)),$(BUILD)/extract/$(1)/$(1).rc.spice,$(call KITREF_NET,$(1)))
.PHONY: kit-extract kit-anchor

$(KITREF)/mag/stamp: $(KIT_GDS_FILE) $(ROOT)/kitref/kit_mag.sh $(ROOT)/kitref/kit_mag.tcl $(KITREF_ENV)
	$(call step,Magic views of the kit cells compared with,$(KITREF)/mag.log) bash $(ROOT)/kitref/kit_mag.sh $(KITREF)/mag
	@touch $@

# The project's extraction (signoff/extract) of a kit cell, its pins in the kit netlist's order.
# (Its sources named here: signoff/signoff.mk's EXT_SRC is read after this file.)
KITREF_EXT_SRC := $(addprefix $(ROOT)/,signoff/extract/run_extract.sh signoff/extract/extract_rc.tcl \
                  signoff/extract/canonical_netlist.sh sim/subckt.sh)
define KITREF_EXT_RULE
$(call KITREF_NET,$(1)): $(KITREF)/mag/stamp $(KIT_SPICE_FILE) $(KITREF_EXT_SRC)
	$$(call step,extraction of the kit's $(1),$(KITREF)/extract/$(1).log) env EXTRACT_PIN_ORDER=schematic \
	  bash $(ROOT)/signoff/extract/run_extract.sh $(1) $(KITREF)/mag $(KIT_SPICE_FILE) $(KITREF)/extract/$(1)
endef
$(foreach c,$(KIT_REF_CELLS),$(eval $(call KITREF_EXT_RULE,$(c))))
kit-extract: $(foreach c,$(KIT_REF_CELLS),$(call KITREF_NET,$(c)))
LONG_PREP += $(foreach c,$(KIT_REF_CELLS),$(call KITREF_NET,$(c)))

# The anchor: one Liberty per kit cell from the project's char/ at the kit's corner and axes.
KITREF_CHAR_SRC := $(CHAR_BENCH) $(CHAR_PYSRC) $(ROOT)/kitref/anchor_char.sh $(ROOT)/kitref/kit_lib.py $(KITREF_ENV)
define KITREF_ANCHOR_RULE
$(KITREF)/anchor/$(1)/$(1).lib: $(call KITREF_NET,$(1)) $(KITREF_CHAR_SRC) $(KIT_ANCHOR_LIBFILE) | $(CHAR_PY)
	$$(call step,kit anchor: characterise the kit's $(1),$(KITREF)/anchor/$(1).log) bash $(ROOT)/kitref/anchor_char.sh $(1) $$< $(KITREF)/anchor/$(1)
endef
$(foreach c,$(KIT_ANCHOR_CELLS),$(eval $(call KITREF_ANCHOR_RULE,$(c))))
LONG_STEPS += $(foreach c,$(call reverse,$(KIT_ANCHOR_CELLS)),$(KITREF)/anchor/$(c)/$(c).lib)

# The report: the judge's figures (kitref/anchor_judge.py) as a table. Its verdict is judged by
# tests/test_kit_anchor.sh; the report is written either way (a judge that cannot run fails).
STUDY_REPORTS += $(BUILD)/reports/kit_anchor.md
studies: $(BUILD)/reports/kit_anchor.md
kit-anchor: $(BUILD)/reports/kit_anchor.md
$(BUILD)/reports/kit_anchor.md: $(foreach c,$(KIT_ANCHOR_CELLS),$(KITREF)/anchor/$(c)/$(c).lib) \
    $(ROOT)/kitref/anchor_judge.py $(ROOT)/kitref/anchor_report.sh $(KITREF_ENV) | $(CHAR_PY)
	$(call step,kit anchor: the project's characterisation against the kit's Liberty,$(KITREF)/anchor.log) \
	  bash $(ROOT)/kitref/anchor_report.sh $(KITREF)/anchor $@
