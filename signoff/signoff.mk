# Sign-off of the drawn cells: LVS (Magic + netgen), parasitic extraction (Magic), XOR
# against the kit's cells (KLayout). Inputs are make variables so a test can point them
# at a damaged copy:  make lvs LVS_CELLS=x MAG_DIR=... SCH_DIR=...
MAG_DIR   ?= $(BUILD)/mag
GDS_DIR   ?= $(BUILD)/gds
SCH_DIR   ?= $(ROOT)/cells
LVS_CELLS ?= $(CELLS)
EXT_CELLS ?= $(TIMED) $(TIES)
XOR_CELLS ?= $(CELLS)

LVS_SRC := $(ROOT)/signoff/lvs/run_lvs.sh $(ROOT)/signoff/lvs/extract_lvs.tcl $(ROOT)/sim/subckt.sh
EXT_SRC := $(ROOT)/signoff/extract/run_extract.sh $(ROOT)/signoff/extract/extract_rc.tcl \
           $(ROOT)/signoff/extract/canonical_netlist.sh $(ROOT)/sim/subckt.sh
XOR_SRC := $(ROOT)/signoff/xor/run_xor.sh $(ROOT)/signoff/xor/xor_kit.py $(ROOT)/config/template.env $(ROOT)/config/envfile.py

.PHONY: lvs extract xor

# One rule per cell (the schematic path holds the cell name twice, which a % cannot do).
# The verdict file exists only after a match: a failed run leaves none (.DELETE_ON_ERROR).
define LVS_RULE
$(BUILD)/lvs/$(1)/verdict: $(MAG_DIR)/$(1).mag $(SCH_DIR)/$(1)/$(1).spice $(LVS_SRC)
	$$(call step,LVS $(1),$(BUILD)/lvs/$(1).log) bash $(ROOT)/signoff/lvs/run_lvs.sh $(1) $(MAG_DIR) $(SCH_DIR)/$(1)/$(1).spice $(BUILD)/lvs/$(1)
endef
$(foreach c,$(LVS_CELLS),$(eval $(call LVS_RULE,$(c))))

lvs: $(LVS_CELLS:%=$(BUILD)/lvs/%/verdict)
	@for c in $(LVS_CELLS); do printf '%-20s %s\n' $$c "$$(cat $(BUILD)/lvs/$$c/verdict)"; done
	@for c in $(LVS_CELLS); do grep -qx match $(BUILD)/lvs/$$c/verdict || { echo "LVS $$c: no match"; exit 1; }; done

define EXT_RULE
$(BUILD)/extract/$(1)/$(1).rc.spice: $(MAG_DIR)/$(1).mag $(SCH_DIR)/$(1)/$(1).spice $(EXT_SRC)
	$$(call step,extraction $(1),$(BUILD)/extract/$(1).log) bash $(ROOT)/signoff/extract/run_extract.sh $(1) $(MAG_DIR) $(SCH_DIR)/$(1)/$(1).spice $(BUILD)/extract/$(1)
endef
$(foreach c,$(EXT_CELLS),$(eval $(call EXT_RULE,$(c))))
LONG_PREP += $(foreach c,$(EXT_CELLS),$(BUILD)/extract/$(c)/$(c).rc.spice)

extract: $(foreach c,$(EXT_CELLS),$(BUILD)/extract/$(c)/$(c).rc.spice)

# The result file exists only when the cell is unique (run_xor.sh exits 1 on a copy).
$(BUILD)/xor/%.txt: $(GDS_DIR)/%.gds $(XOR_SRC)
	$(call step,XOR $* against the kit,$(BUILD)/xor/$*.log) bash $(ROOT)/signoff/xor/run_xor.sh $(BUILD)/xor $<

xor: $(XOR_CELLS:%=$(BUILD)/xor/%.txt)
	@for c in $(XOR_CELLS); do grep -qx 'verdict unique' $(BUILD)/xor/$$c.txt || { echo "XOR $$c: not unique"; exit 1; }; done
