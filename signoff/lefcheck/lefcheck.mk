# LEF checks: the regenerated LEF's pins lie on the layout's pin metal (LEF_CHECK can point at
# the committed or a damaged copy) and offer a router PIN_ACCESS_MIN on-grid access points each
# (config/template.env; signoff/lefcheck/pin_access.py), and `lef-same`: the committed
# views/lef/flboost.lef equals the regenerated one.
LEF_CHECK ?= $(VIEWS)/lef/flboost.lef

.PHONY: lefcheck lef-same

lefcheck: $(LEF_CHECK) $(CELLS:%=$(BUILD)/gds/%.gds)
	$(call step,LEF pins against the layout ($(notdir $(LEF_CHECK))),$(BUILD)/lefcheck.log) bash -c '. $(ROOT)/config/kit.sh && "$$PYTHON_EXE" $(ROOT)/signoff/lefcheck/lef_vs_layout.py $(LEF_CHECK) $(BUILD)/gds $(CELLS)'
	$(call step,pin access points ($(notdir $(LEF_CHECK))),$(BUILD)/pin_access.log) bash -c '. $(ROOT)/config/kit.sh && "$$PYTHON_EXE" $(ROOT)/signoff/lefcheck/pin_access.py "$$KIT_TECH_LEF" $(LEF_CHECK) $$PIN_ACCESS_MIN $(CELLS)'

lef-same: $(VIEWS)/lef/flboost.lef
	diff -u $(ROOT)/views/lef/flboost.lef $(VIEWS)/lef/flboost.lef
