# Sign-off of the drawn cells: LVS (Magic + netgen), parasitic extraction (Magic), XOR
# against the kit's cells (KLayout). Inputs are make variables so a test can point them
# at a damaged copy:  make lvs LVS_CELLS=x MAG_DIR=... SCH_DIR=...
MAG_DIR   ?= $(BUILD)/mag
GDS_DIR   ?= $(BUILD)/gds
SCH_DIR   ?= $(ROOT)/cells
LVS_CELLS ?= $(CELLS)
EXT_CELLS ?= $(DRIVERS)
XOR_CELLS ?= $(CELLS)

LVS_SRC := $(ROOT)/signoff/lvs/run_lvs.sh $(ROOT)/signoff/lvs/extract_lvs.tcl $(ROOT)/sim/subckt.sh
EXT_SRC := $(ROOT)/signoff/extract/run_extract.sh $(ROOT)/signoff/extract/extract_rc.tcl $(ROOT)/sim/subckt.sh
XOR_SRC := $(ROOT)/signoff/xor/run_xor.sh $(ROOT)/signoff/xor/xor_kit.py

.PHONY: lvs extract xor
all: lvs extract xor

# One rule per cell (the schematic path holds the cell name twice, which a % cannot do).
# A failed cell leaves its verdict file, so the summary below fails again on the next run.
define LVS_RULE
$(BUILD)/lvs/$(1)/verdict: $(MAG_DIR)/$(1).mag $(SCH_DIR)/$(1)/$(1).spice $(LVS_SRC)
	bash $(ROOT)/signoff/lvs/run_lvs.sh $(1) $(MAG_DIR) $(SCH_DIR)/$(1)/$(1).spice $(BUILD)/lvs/$(1)
endef
$(foreach c,$(LVS_CELLS),$(eval $(call LVS_RULE,$(c))))

lvs: kit $(LVS_CELLS:%=$(BUILD)/lvs/%/verdict)
	@for c in $(LVS_CELLS); do printf '%-20s %s\n' $$c "$$(cat $(BUILD)/lvs/$$c/verdict)"; done
	@! grep -L '^match$$' $(LVS_CELLS:%=$(BUILD)/lvs/%/verdict) | grep .

define EXT_RULE
$(BUILD)/extract/$(1)/$(1).rc.spice: $(MAG_DIR)/$(1).mag $(SCH_DIR)/$(1)/$(1).spice $(EXT_SRC)
	bash $(ROOT)/signoff/extract/run_extract.sh $(1) $(MAG_DIR) $(SCH_DIR)/$(1)/$(1).spice $(BUILD)/extract/$(1)
endef
$(foreach c,$(EXT_CELLS),$(eval $(call EXT_RULE,$(c))))

extract: kit $(foreach c,$(EXT_CELLS),$(BUILD)/extract/$(c)/$(c).rc.spice)

$(BUILD)/xor/%.txt: $(GDS_DIR)/%.gds $(XOR_SRC)
	bash $(ROOT)/signoff/xor/run_xor.sh $(BUILD)/xor $<

xor: kit $(XOR_CELLS:%=$(BUILD)/xor/%.txt)
	@! grep -L '^verdict unique$$' $(XOR_CELLS:%=$(BUILD)/xor/%.txt) | grep .

# make -s print-VAR: a variable's value, for the tests (which cells, which folders).
print-%:
	@echo '$($*)'
