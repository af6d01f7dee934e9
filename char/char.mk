# Characterisation (issue 2 items 5-8): Liberty at the typical and slow corners from our own
# ngspice runs, Verilog models from the Liberty file, re-simulation of the delay arcs.
#   make char     regenerate both Liberty files into build/char/lib (2 ngspice runs per driver, -j2)
#   make lib      char, then copy them into views/lib (main job; commit the result)
#   make verilog  lib, then views/verilog/flboost.v from the typical Liberty file
#   make resim    re-simulate every driver's delay tables against the committed views/lib
#   make verilog-regen   build/char/flboost.v from the committed views/lib (for the test)
# The netlists characterised are the extracted ones; for development only, point
# CHAR_NETLIST_DIR=$(ROOT)/cells CHAR_NETLIST_EXT=.spice at the schematics.
include $(ROOT)/config/corners.env

CHAR_NETLIST_DIR ?= $(BUILD)/extract
CHAR_NETLIST_EXT ?= .rc.spice
CHAR_LEF   ?= $(ROOT)/views/lef/flboost.lef
CHAR_BUILD := $(BUILD)/char
CHAR_PY    := $(VENV_PY)
CHAR_CORNERS := typ slow
CHAR_LIBNAME_typ  := flboost_$(TYP_NAME).lib
CHAR_LIBNAME_slow := flboost_$(SLOW_NAME).lib
CHAR_LIBS  := $(foreach c,$(CHAR_CORNERS),$(CHAR_BUILD)/lib/$(CHAR_LIBNAME_$(c)))
CHAR_VIEWS := $(foreach c,$(CHAR_CORNERS),$(ROOT)/views/lib/$(CHAR_LIBNAME_$(c)))
CHAR_NETLIST = $(CHAR_NETLIST_DIR)/$(1)/$(1)$(CHAR_NETLIST_EXT)
CHAR_BENCH := $(addprefix $(ROOT)/,char/bench_char.sp.in char/char_cell.sh char/char.env \
              char/cell_logic.sh cells/CELLS config/corners.env sim/spiceinit.sh sim/subckt.sh)
CHAR_PYSRC := $(addprefix $(ROOT)/char/,make_lib.py flboost_char.py)

.PHONY: char lib verilog verilog-regen resim
all: lib verilog

# One ngspice run per (corner, driver): $(1) corner, $(2) cell.
define CHAR_RAW_RULE
$(CHAR_BUILD)/$(1)/$(2).raw: $(call CHAR_NETLIST,$(2)) $(CHAR_BENCH)
	@mkdir -p $$(@D)
	bash $(ROOT)/char/char_cell.sh $(2) $(1) $$< $$@
endef
$(foreach c,$(CHAR_CORNERS),$(foreach d,$(DRIVERS),$(eval $(call CHAR_RAW_RULE,$(c),$(d)))))

# One Liberty file per corner from its raw files, the cell list and the LEF (areas).
define CHAR_LIB_RULE
$(CHAR_BUILD)/lib/$(CHAR_LIBNAME_$(1)): $(foreach d,$(DRIVERS),$(CHAR_BUILD)/$(1)/$(d).raw) \
    $(CHAR_LEF) $(CHAR_PYSRC) $(ROOT)/cells/CELLS | $(CHAR_PY)
	@mkdir -p $$(@D)
	$(CHAR_PY) $(ROOT)/char/make_lib.py $(1) $(CHAR_BUILD)/$(1) $(CHAR_LEF) $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach c,$(CHAR_CORNERS),$(eval $(call CHAR_LIB_RULE,$(c))))

char: kit $(CHAR_LIBS)

lib: char
	cp $(CHAR_LIBS) $(ROOT)/views/lib/

verilog: lib | $(CHAR_PY)
	$(CHAR_PY) $(ROOT)/char/make_verilog.py $(ROOT)/views/lib/$(CHAR_LIBNAME_typ) $(ROOT)/views/verilog/flboost.v

verilog-regen: | $(CHAR_PY)
	@mkdir -p $(CHAR_BUILD)
	$(CHAR_PY) $(ROOT)/char/make_verilog.py $(ROOT)/views/lib/$(CHAR_LIBNAME_typ) $(CHAR_BUILD)/flboost.v

# Re-simulation of the committed Liberty files: one target per (corner, driver), so -j2 works.
define CHAR_RESIM_RULE
.PHONY: resim-$(1)-$(2)
resim-$(1)-$(2): kit $(call CHAR_NETLIST,$(2)) | $(CHAR_PY)
	@mkdir -p $(CHAR_BUILD)
	CHAR_NETLIST_DIR=$(CHAR_NETLIST_DIR) CHAR_NETLIST_EXT=$(CHAR_NETLIST_EXT) \
	  bash $(ROOT)/char/resim.sh $(2) $(ROOT)/views/lib/$(CHAR_LIBNAME_$(1)) $(1) > $(CHAR_BUILD)/resim-$(1)-$(2).txt || \
	  { cat $(CHAR_BUILD)/resim-$(1)-$(2).txt; exit 1; }
	@tail -n 1 $(CHAR_BUILD)/resim-$(1)-$(2).txt
resim: resim-$(1)-$(2)
endef
$(foreach c,$(CHAR_CORNERS),$(foreach d,$(DRIVERS),$(eval $(call CHAR_RESIM_RULE,$(c),$(d)))))
