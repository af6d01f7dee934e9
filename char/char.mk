# Characterisation: Liberty at every corner of config/corners.env from our own ngspice runs,
# Verilog models from the typical (first) corner's Liberty, re-simulation of the delay arcs.
#   make char     every corner's Liberty into build/views/lib (one ngspice run per driver, corner)
#   make verilog  build/views/verilog/flboost.v from the first corner's Liberty
#   make resim    re-simulate every driver's delay tables against the committed views/lib at
#                 RESIM_POINTS (char/char.env); make resim-full at every point (not part of all)
#   make verilog-regen   build/char/flboost.v from the committed views/lib (for the test)
# Areas come from the regenerated LEF, never the committed one. The netlists characterised are
# the extracted ones; for development only, point CHAR_NETLIST_DIR=$(ROOT)/cells
# CHAR_NETLIST_EXT=.spice at the schematics.
CHAR_NETLIST_DIR ?= $(BUILD)/extract
CHAR_NETLIST_EXT ?= .rc.spice
CHAR_LEF   ?= $(VIEWS)/lef/flboost.lef
CHAR_BUILD := $(BUILD)/char
CHAR_PY    := $(VENV_PY)
CHAR_LIBS  := $(LIBNAMES:%=$(VIEWS)/lib/%)
CHAR_NETLIST = $(CHAR_NETLIST_DIR)/$(1)/$(1)$(CHAR_NETLIST_EXT)
CHAR_BENCH := $(addprefix $(ROOT)/,char/bench_char.sp.in char/char_cell.sh char/char.env \
              char/cell_logic.sh config/corners.env config/corners.sh sim/spiceinit.sh sim/subckt.sh \
              sim/nodeset.sh)
CHAR_PYSRC := $(addprefix $(ROOT)/char/,make_lib.py flboost_char.py) $(addprefix $(ROOT)/config/,corners.env envfile.py) $(ROOT)/char/char.env
TYP_LIB_VIEW := $(VIEWS)/lib/$(firstword $(LIBNAMES))

.PHONY: char verilog verilog-regen resim

# One ngspice run per (corner, driver): $(1) corner, $(2) cell.
define CHAR_RAW_RULE
$(CHAR_BUILD)/$(1)/$(2).raw: $(call CHAR_NETLIST,$(2)) $(BUILD)/rows/$(2) $(CHAR_BENCH)
	@mkdir -p $$(@D)
	$$(call step,characterise $(2) at $(1),$(CHAR_BUILD)/$(1)/$(2).log) bash $(ROOT)/char/char_cell.sh $(2) $(1) $$< $$@
endef
$(foreach c,$(CORNERS),$(foreach d,$(TIMED),$(eval $(call CHAR_RAW_RULE,$(c),$(d)))))

# A tie cell at one corner: its DC levels and static power from the tie bench (sim/tie_bench.sh)
# on the characterised netlist; the Liberty takes its leakage.
define CHAR_TIE_RULE
$(CHAR_BUILD)/$(1)/$(2).raw: $(call CHAR_NETLIST,$(2)) $(BUILD)/rows/$(2) $(TIE_SRC)
	@mkdir -p $$(@D)
	$$(call step,characterise $(2) at $(1),$(CHAR_BUILD)/$(1)/$(2).log) bash $(ROOT)/sim/tie_bench.sh $(2) $(1) $$< $$@
endef
$(foreach c,$(CORNERS),$(foreach d,$(TIES),$(eval $(call CHAR_TIE_RULE,$(c),$(d)))))

# Every raw file, the largest cells first, each at the slow corner (the longest) first. Every
# Liberty file depends on all of them in this order (it reads its own corner's; assembling one
# takes well under a second), so make -j starts the long runs first whichever file it comes to.
CHAR_RAWS := $(foreach d,$(TIMED_BY_SIZE) $(TIES),$(foreach c,$(call reverse,$(CORNERS)),$(CHAR_BUILD)/$(c)/$(d).raw))
# One Liberty file per corner from its raw files, the cell list and the regenerated LEF (areas).
define CHAR_LIB_RULE
$(VIEWS)/lib/$(LIBNAME_$(1)): $(CHAR_RAWS) $(CHAR_LEF) $(CHAR_PYSRC) $(BUILD)/cells.list | $(CHAR_PY)
	@mkdir -p $$(@D)
	$$(call step,Liberty $(LIBNAME_$(1)),$(CHAR_BUILD)/$(1).lib.log) $(CHAR_PY) $(ROOT)/char/make_lib.py $(1) $(CHAR_BUILD)/$(1) $(CHAR_LEF) $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach c,$(CORNERS),$(eval $(call CHAR_LIB_RULE,$(c))))

char: $(CHAR_LIBS)

$(VIEWS)/verilog/flboost.v: $(TYP_LIB_VIEW) $(ROOT)/char/make_verilog.py $(ROOT)/char/char.env | $(CHAR_PY)
	@mkdir -p $(@D)
	$(CHAR_PY) $(ROOT)/char/make_verilog.py $< $@
verilog: $(VIEWS)/verilog/flboost.v

verilog-regen: | $(CHAR_PY)
	@mkdir -p $(CHAR_BUILD)
	$(CHAR_PY) $(ROOT)/char/make_verilog.py $(ROOT)/views/lib/$(firstword $(LIBNAMES)) $(CHAR_BUILD)/flboost.v

# Re-simulation of the committed Liberty files: one target per (corner, driver), so -j2 works.
define CHAR_RESIM_RULE
.PHONY: resim-$(1)-$(2)
resim-$(1)-$(2): $(call CHAR_NETLIST,$(2)) | $(CHAR_PY)
	@mkdir -p $(CHAR_BUILD)
	CHAR_NETLIST_DIR=$(CHAR_NETLIST_DIR) CHAR_NETLIST_EXT=$(CHAR_NETLIST_EXT) \
	  bash $(ROOT)/char/resim.sh $(2) $(ROOT)/views/lib/$(LIBNAME_$(1)) $(1) > $(CHAR_BUILD)/resim-$(1)-$(2).txt || \
	  { cat $(CHAR_BUILD)/resim-$(1)-$(2).txt; exit 1; }
	@tail -n 1 $(CHAR_BUILD)/resim-$(1)-$(2).txt
resim: resim-$(1)-$(2)
endef
# (the slow corner and the largest cells first: the longest runs start first under make -j)
$(foreach c,$(call reverse,$(CORNERS)),$(foreach d,$(TIMED_BY_SIZE),$(eval $(call CHAR_RESIM_RULE,$(c),$(d)))))

# The full re-simulation: every index point of both delay tables of every timed cell at every
# corner (RESIM_POINTS=all), run when the characterisation changes; build/reports/resim_full.md
# (char/resim_report.sh), its last result copied to reports/resim_full.md.
define CHAR_RESIM_FULL_RULE
.PHONY: resim-full-$(1)-$(2)
resim-full-$(1)-$(2): $(call CHAR_NETLIST,$(2)) | $(CHAR_PY)
	@mkdir -p $(CHAR_BUILD)
	RESIM_POINTS=all CHAR_NETLIST_DIR=$(CHAR_NETLIST_DIR) CHAR_NETLIST_EXT=$(CHAR_NETLIST_EXT) \
	  bash $(ROOT)/char/resim.sh $(2) $(ROOT)/views/lib/$(LIBNAME_$(1)) $(1) > $(CHAR_BUILD)/resim-full-$(1)-$(2).txt; \
	  echo "exit $$$$?" >> $(CHAR_BUILD)/resim-full-$(1)-$(2).txt
RESIM_FULL_RUNS += resim-full-$(1)-$(2)
endef
$(foreach c,$(call reverse,$(CORNERS)),$(foreach d,$(TIMED_BY_SIZE),$(eval $(call CHAR_RESIM_FULL_RULE,$(c),$(d)))))
.PHONY: resim-full
resim-full: $(RESIM_FULL_RUNS)
	bash $(ROOT)/char/resim_report.sh $(CHAR_BUILD) $(BUILD)/reports/resim_full.md
