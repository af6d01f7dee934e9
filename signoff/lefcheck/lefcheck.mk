# LEF checks: the committed views/lef/flboost.lef equals the one regenerated from the layout,
# and its pins lie on the layout's pin metal (LEF_CHECK can point at a damaged copy).
LEF_CHECK ?= $(ROOT)/views/lef/flboost.lef

.PHONY: lefcheck lef-same
all: lefcheck

lefcheck: kit $(CELLS:%=$(BUILD)/gds/%.gds)
	bash -c '. $(ROOT)/config/kit.sh && "$$PYTHON_EXE" $(ROOT)/signoff/lefcheck/lef_vs_layout.py $(LEF_CHECK) $(BUILD)/gds $(CELLS)'

lef-same: lef-regen
	diff -u $(ROOT)/views/lef/flboost.lef $(BUILD)/lef/flboost.lef
