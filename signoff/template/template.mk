# The template's contact policies (README, "The template": "Tap policy", "Source/drain contacts")
# on every cell's GDS: a contact per site of each tap strip under the rails, and no room for one
# more Cont in any contacted source/drain strip (signoff/template/contacts.py). A cell's result
# file exists only when it passed (.DELETE_ON_ERROR); its log holds the check's lines.
TEMPLATE_GDS_DIR ?= $(BUILD)/gds
TEMPLATE_SRC := $(ROOT)/signoff/template/contacts.py $(ROOT)/config/template.env $(ROOT)/config/envfile.py

.PHONY: contacts

$(BUILD)/template/%.txt: $(TEMPLATE_GDS_DIR)/%.gds $(BUILD)/rows/% $(TEMPLATE_SRC)
	$(call step,taps and source/drain contacts of $*,$(BUILD)/template/$*.log) bash -c '. $(ROOT)/config/kit.sh && "$$PYTHON_EXE" $(ROOT)/signoff/template/contacts.py $(TEMPLATE_GDS_DIR) $*'
	@grep -m1 '^$* pass' $(BUILD)/template/$*.log > $@

contacts: $(CELLS:%=$(BUILD)/template/%.txt)
