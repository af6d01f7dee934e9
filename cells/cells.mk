# Schematic view of the library: every cell's hand-written schematic, in cells/CELLS order.
.PHONY: spice
all: spice
$(ROOT)/views/spice/flboost.spice: $(foreach c,$(CELLS),$(ROOT)/cells/$(c)/$(c).spice) $(ROOT)/cells/CELLS
	@mkdir -p $(dir $@)
	{ echo "* flboost schematics (cells/<cell>/<cell>.spice, concatenated by make); do not edit."; \
	  for c in $(CELLS); do echo; cat $(ROOT)/cells/$$c/$$c.spice; done; } > $@
spice: $(ROOT)/views/spice/flboost.spice
