# DRC with the kit's deck (run_drc.py --no_density, nothing else switched off):
#  - each cell between two fl_tap cells, plus a 45 um tap-free row of it (tap policy);
#  - the abutment array: every cell against every cell in R0/MX/MY/R180, rows stacked,
#    and every cell beside every kit standard cell.
DRC_CELLS ?= $(CELLS)
DRC_GDS_DIR ?= $(BUILD)/gds
DRC_SRC := $(ROOT)/signoff/drc/make_arrays.py $(ROOT)/signoff/drc/run_drc.sh

.PHONY: drc
all: drc

$(BUILD)/drc/arrays.stamp: $(DRC_CELLS:%=$(DRC_GDS_DIR)/%.gds) $(DRC_SRC)
	@mkdir -p $(BUILD)/drc
	bash -c '. $(ROOT)/config/kit.sh && "$$PYTHON_EXE" $(ROOT)/signoff/drc/make_arrays.py $(DRC_GDS_DIR) $(BUILD)/drc "$$KIT_STD_GDS" $(DRC_CELLS)'
	touch $@

# A failing run leaves count != 0, so the summary fails again on the next make.
$(BUILD)/drc/single_%/count: $(BUILD)/drc/arrays.stamp
	-bash $(ROOT)/signoff/drc/run_drc.sh $(BUILD)/drc/single_$*.gds single_$* $(BUILD)/drc/single_$*
$(BUILD)/drc/abut/count: $(BUILD)/drc/arrays.stamp
	-bash $(ROOT)/signoff/drc/run_drc.sh $(BUILD)/drc/abut.gds abut $(BUILD)/drc/abut 2

drc: kit $(DRC_CELLS:%=$(BUILD)/drc/single_%/count) $(BUILD)/drc/abut/count
	@for f in $^; do case $$f in */count) printf '%-40s %s\n' "$${f#$(BUILD)/}" "$$(cat $$f)";; esac; done
	@! grep -vx 0 $(filter %/count,$^)
