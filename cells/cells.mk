# Schematic view of the library: every cell's schematic (written from the circuit), in cells/CELLS order.
.PHONY: spice
$(VIEWS)/spice/flboost.spice: $(foreach c,$(CELLS),$(ROOT)/cells/$(c)/$(c).spice) $(BUILD)/cells.list
	@mkdir -p $(@D)
	{ echo "* flboost schematics (cells/<cell>/<cell>.spice, concatenated by make); do not edit."; \
	  for c in $(CELLS); do echo; cat $(ROOT)/cells/$$c/$$c.spice; done; } > $@
spice: $(VIEWS)/spice/flboost.spice
