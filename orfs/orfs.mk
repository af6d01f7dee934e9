# orfs: the flboost cells in a design of OpenROAD-flow-scripts: the platform's gcd inside
# fl_gcd (orfs/fl_gcd.v) with one instance of every driver, fl_inv_1 and the two ties, through
# ORFS's own Makefile with the platform ihp-sg13g2, the library's grid keep-out after placement,
# then the kit's DRC, antenna rules and KLayout LVS on the final GDS (orfs/run.sh).
#   make orfs-gcd         the run; $(ORFS_OUT)/summary.txt, every step's seconds in times.tsv
#   make orfs-gcd-study   the same plus the fillers and tap measured in that flow (--study)
# Not part of `make all` or the tests: 8 minutes on 3 cores, the study 16 (times.tsv of each run).
# The ORFS design config is orfs/fl_gcd.config, not a .mk: the top Makefile reads every
# */*.mk, and that file's variables are ORFS's, not this make's.
.PHONY: orfs-gcd orfs-gcd-study

ORFS_FLOW_HOME ?= /opt/orfs/flow
ORFS_OUT       ?= $(BUILD)/orfs
ORFS_STUDY_OUT ?= $(BUILD)/orfs_study
# ORFS's NUM_CORES: a share of the machine's cores, not all of them
ORFS_CORES     ?= 3
# the committed views (the flow's LEF, typical Liberty and the CDL for LVS) and the cells' GDS
ORFS_FL_LEF    ?= $(ROOT)/views/lef/flboost.lef
ORFS_FL_LIB    ?= $(ROOT)/views/lib/$(LIBNAME_typ)
ORFS_FL_CDL    ?= $(ROOT)/views/cdl/flboost.cdl
ORFS_GDS_DIR   ?= $(BUILD)/gds

ORFS_ENV = FLOW_HOME='$(ORFS_FLOW_HOME)' ORFS_CORES='$(ORFS_CORES)' FL_LEF='$(ORFS_FL_LEF)' \
  FL_TYP_LIB='$(ORFS_FL_LIB)' FL_CDL='$(ORFS_FL_CDL)' FL_GDS_DIR='$(ORFS_GDS_DIR)'

# the cells' GDS are made by their own rules (make cells); run.sh checks every input
orfs-gcd: $(foreach c,$(CELLS),$(ORFS_GDS_DIR)/$(c).gds) | kit
	$(ORFS_ENV) bash $(ROOT)/orfs/run.sh $(ORFS_OUT)

orfs-gcd-study: $(foreach c,$(CELLS),$(ORFS_GDS_DIR)/$(c).gds) | kit
	$(ORFS_ENV) bash $(ROOT)/orfs/run.sh --study $(ORFS_STUDY_OUT)
