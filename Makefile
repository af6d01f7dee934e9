# flboost main job: build every cell, sign it off, characterise it, write the views and reports.
#   make all    the main job
#   make test   the tests (tests/run), what .ci/run calls
# Each concern keeps its rules in its own folder's .mk file; this file only ties them together.
SHELL := /bin/bash
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
# Cells in the order of cells/CELLS (comment lines skipped).
CELLS   := $(shell awk '!/^#/ && NF {print $$1}' $(ROOT)/cells/CELLS)
DRIVERS := $(shell awk '!/^#/ && $$2=="driver" {print $$1}' $(ROOT)/cells/CELLS)
# Cells without a function (taps, fillers): left out of timing netlists.
PHYSICAL := $(shell awk '!/^#/ && ($$2=="tap" || $$2=="filler") {print $$1}' $(ROOT)/cells/CELLS)

.PHONY: all test kit venv
# Each folder's .mk adds its targets as prerequisites of all; the report is written last.
all:
	@$(MAKE) -s -C $(ROOT) report

# The project venv: Python 3.11 with what the Liberty tools import (nothing else).
VENV_PY := $(ROOT)/.venv/bin/python
$(VENV_PY):
	python3 -m venv $(ROOT)/.venv
	$(ROOT)/.venv/bin/pip install -q liberty-parser numpy matplotlib
venv: $(VENV_PY)

kit:
	@bash -c '. $(ROOT)/config/kit.sh'

test: venv
	bash $(ROOT)/tests/run

-include $(wildcard $(ROOT)/*/*.mk $(ROOT)/*/*/*.mk)
