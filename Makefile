# flboost main job: regenerate every view into build/, check every cell and the block, and only
# then publish the views (views/) and the report (reports/). `make help` lists the targets.
# Each concern keeps its rules in its own folder's .mk file; this file only ties them together.
SHELL := /bin/bash
.DELETE_ON_ERROR:
.SUFFIXES:
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build
# Everything a run regenerates before it is published: the same folders as views/.
VIEWS := $(BUILD)/views
export PDK := ihp-sg13g2
# Only an unset PDK_ROOT takes the default: set but empty is no kit (config/kit.sh says nokit).
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# Every step's seconds (flow/step.sh), for the time report (`make time-report`).
FLB_STEP_TIMES ?= $(BUILD)/step_times.tsv
export FLB_STEP_TIMES

# Targets that need no kit; every other one stops at once with "nokit" when there is none.
NOKIT_GOALS := help clean distclean venv test print-%
ifneq ($(filter-out $(NOKIT_GOALS),$(or $(MAKECMDGOALS),all)),)
  ifneq ($(shell bash -c '. $(ROOT)/config/kit.sh' 2>&1 >/dev/null),)
    $(error $(shell bash -c '. $(ROOT)/config/kit.sh' 2>&1 >/dev/null))
  endif
endif
# The files a library designer edits (cells/CELLS, the cells' sources, config/*.env), checked
# before anything reads them (config/check_inputs.sh, 20-35 ms): a garbled one stops every target
# but clean and distclean here, on one line naming the file and line, with nothing built.
ifneq ($(filter-out clean distclean,$(or $(MAKECMDGOALS),all)),)
  INPUTS_FAULT := $(shell bash $(ROOT)/config/check_inputs.sh $(ROOT) 2>&1)
  ifneq ($(.SHELLSTATUS)$(INPUTS_FAULT),0)
    $(error $(or $(INPUTS_FAULT),check_inputs: config/check_inputs.sh failed without a word))
  endif
endif

# The cell table (cells/CELLS) is the one source of cell names and kinds.
CELL_TABLE := $(ROOT)/cells/CELLS
CELLS    := $(shell awk '!/^#/ && NF {print $$1}' $(CELL_TABLE))
kind_of   = $(shell awk '!/^#/ && $$2=="$(1)" {print $$1}' $(CELL_TABLE))
# Drivers: the RC-load drivers (each on a long net in the block, in the first look).
DRIVERS  := $(call kind_of,driver)
# Logic cells: a function too (fl_inv_1), but no long line to drive.
LOGIC    := $(call kind_of,logic)
# Every cell with a timing arc: extracted, benched on the line, characterised (the Liberty is then
# held to a simulation of its own by `make verify`, run by tests/test_lib_verify.sh, not by `all`).
TIMED    := $(DRIVERS) $(LOGIC)
# The same, the largest first (most device fingers, ng, in the schematic): their simulations are
# the longest, so make -j starts them first and a run ends sooner (one long run last would
# leave the other cores idle).
TIMED_BY_SIZE := $(shell for c in $(TIMED); do awk -v c=$$c 'toupper(substr($$1, 1, 1)) == "X" {n = 1; \
  for (i = 2; i <= NF; i++) if (tolower($$i) ~ /^ng=/) n = substr($$i, 4) + 0; s += n} END {print s + 0, c}' \
  $(ROOT)/cells/$$c/$$c.spice; done | sort -s -k1,1nr | awk '{print $$2}')
# Tie cells: a constant output, checked at DC.
TIES     := $(call kind_of,tie)
TAPS     := $(call kind_of,tap)
FILLERS  := $(call kind_of,filler)
# Cells without a function (taps, fillers): left out of timing netlists.
PHYSICAL := $(TAPS) $(FILLERS)
# The corners (config/corners.env); each corner's Liberty file name from config/corners.sh.
CORNERS  := $(shell awk -F= '$$1=="CORNERS" {print $$2}' $(ROOT)/config/corners.env)
$(foreach c,$(CORNERS),$(eval LIBNAME_$(c) := $(shell bash $(ROOT)/config/corners.sh lib $(c))))
LIBNAMES := $(foreach c,$(CORNERS),$(LIBNAME_$(c)))
# a list turned round (the corners: the slow one, last in config/corners.env, first)
reverse = $(if $(1),$(call reverse,$(wordlist 2,$(words $(1)),$(1))) $(firstword $(1)))
# field N of a word whose fields are joined by ":" (a bench list's words: CELL:L_UM ...)
field = $(word $(2),$(subst :, ,$(1)))
# One step of the flow: says what it runs and where its log is, names both on a failure.
#   $(call step,WHAT,LOG) command...
step = @bash $(ROOT)/flow/step.sh "$(1)" "$(2)"

.PHONY: all test kit venv help clean distclean
# The main job: publish depends on every check (flow/flow.mk), and reports last. (Its
# prerequisites are given after the parts are read, below.)
all:

# The project venv: Python 3.11 with the pinned packages the Liberty tools import. Built aside
# and moved into place whole, so a failed install leaves no venv that counts as done.
VENV_PY := $(ROOT)/.venv/bin/python
$(VENV_PY): $(ROOT)/requirements.txt
	@rm -rf $(ROOT)/.venv.new
	python3.11 -m venv $(ROOT)/.venv.new
	$(ROOT)/.venv.new/bin/pip install -q -r $(ROOT)/requirements.txt
	@rm -rf $(ROOT)/.venv; mv $(ROOT)/.venv.new $(ROOT)/.venv
	@# the venv's scripts name the folder they were made in: rewrite them for the final one
	@find $(ROOT)/.venv/bin -type f -exec grep -lF "$(ROOT)/.venv.new" {} + | xargs -r sed -i "s|$(ROOT)/.venv.new|$(ROOT)/.venv|g"
	@touch $@
venv: $(VENV_PY)

kit:
	@bash -c '. $(ROOT)/config/kit.sh'

test: venv
	bash $(ROOT)/tests/run $(T)

help:
	@echo "flboost make targets (outputs in build/; views/ and reports/ only by 'all'):"
	@echo "  all        regenerate, check, then publish views/ and reports/signoff.md (the main job)"
	@echo "  test       the tests (tests/run [NAME]); .ci/run calls this"
	@echo "  cells      build every cell of cells/CELLS (build/gds, build/mag)"
	@echo "  views      regenerate LEF, Liberty, Verilog, SPICE into build/views"
	@echo "  contacts drc lvs cdl-lvs extract xor lefcheck sim block   one sign-off step each"
	@echo "  cdl        the CDL view (M and C devices) for the kit's KLayout LVS into build/views/cdl"
	@echo "  drc-alone  each cell's DRC alone, a figure of the report (tests/test_drc.sh judges it)"
	@echo "  char       Liberty of every corner into build/views/lib"
	@echo "  resim      re-simulate the committed Liberty delay tables at RESIM_POINTS (char/char.env)"
	@echo "  resim-full  every point of every delay table (reports/resim_full.md; not part of all)"
	@echo "  verify     hold the committed Liberty to a simulation of its own (not part of all)"
	@echo "  report     write build/reports/signoff.md"
	@echo "  studies    the study reports of the main job into build/reports (first look, kit alternatives, kit anchor, EE design, conv reading, retention)"
	@echo "  kit-extract  the kit cells compared with, extracted by the project's flow (build/kitref)"
	@echo "  kit-anchor   the characterisation held to the kit's Liberty (build/reports/kit_anchor.md)"
	@echo "  kit-alternatives  the rivals against kit-built drivers behind a kit buf_2"
	@echo "  kit-pin-power  the kit's pin capacitance and internal power against the project's definitions (not part of all)"
	@echo "  driven-input  a buf_1-driven input against the linear ramp (not part of all)"
	@echo "  ee-design  one of them: the design study of fl_bufrc_ee_4 (~2 min)"
	@echo "  line-step  the line bench at its steps and at half of them (sim/line_step.sh)"
	@echo "  time-report  where the last test run's time went (FLB_TOOL_LOG: flow/time_tools.sh's log)"
	@echo "  publish    = all"
	@echo "  venv kit clean distclean help"

clean:
	rm -rf $(BUILD)
distclean: clean
	rm -rf $(ROOT)/.venv $(ROOT)/.venv.new

# make -s print-VAR: a variable's value, for the tests (which cells, which folders).
print-%:
	@echo '$($*)'

# The tie bench's sources, set before the parts are read: char/char.mk (read before sim/sim.mk)
# and sim/sim.mk both make rules on them, and a rule's prerequisites are expanded when it is read.
TIE_SRC := $(ROOT)/sim/tie_bench.sh $(ROOT)/sim/tie_verdict.sh $(ROOT)/sim/spiceinit.sh $(ROOT)/sim/subckt.sh \
           $(ROOT)/char/cell_logic.sh $(ROOT)/sim/limits.env $(ROOT)/config/corners.env $(ROOT)/config/corners.sh

-include $(wildcard $(ROOT)/*/*.mk $(ROOT)/*/*/*.mk)

# make -jN all: the longest steps are named before publish, so that they start at once and the
# run does not end on one of them with the other cores idle. First the inputs of a few seconds
# of everything long (LONG_PREP: layouts, extractions, rows, DRC arrays), up to .WAIT: make
# defers a step whose inputs are still being made and fills the cores with the steps after it,
# so without it the cheap checks of publish took every core for the first 36 s (make all -j8 of
# f48b4f0). Then the inputs of the longest chain, the block's (LONG_FIRST: the characterisation
# and the views), up to a second .WAIT: make starts a deferred step only when its walk through
# the list comes back to it, after every step named later has started, so the block, deferred
# behind the characterisation, began at about 290 s though its Liberty files were written at
# 136 s (make all -j8 of caec8ba). Then LONG_STEPS (each part's own: the block first, the kit
# anchor, the DRC groups) and LONG_STUDY_STEPS (the studies' benches). A serial run keeps the
# order of publish (flow/flow.mk: the cheap checks first, so that it stops early at a failing
# cell).
ifneq ($(filter -j%,$(MAKEFLAGS)),)
all: $(LONG_PREP) .WAIT $(LONG_FIRST) .WAIT $(LONG_STEPS) $(LONG_STUDY_STEPS)
endif
all: publish
