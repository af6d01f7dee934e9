# The reading check of the conventional bootstrapped driver (studies/conv_reading/): its
# schematic as drawn against the other reading of the paper's text, at every corner, schematic
# level (a few line benches); part of the main job's studies, which publishes it to reports/.
#   make conv-reading    writes build/reports/conv_reading.md
.PHONY: conv-reading
conv-reading: $(BUILD)/reports/conv_reading.md
studies: $(BUILD)/reports/conv_reading.md
STUDY_REPORTS += $(BUILD)/reports/conv_reading.md

$(BUILD)/reports/conv_reading.md: $(wildcard $(ROOT)/studies/conv_reading/*) $(ROOT)/cells/fl_bufrc_conv_4/fl_bufrc_conv_4.spice $(SIM_SRC)
	$(call step,study: the reading of the conventional driver (gates of MN4 and MP4),$(BUILD)/studies/conv_reading.log) \
	  bash $(ROOT)/studies/conv_reading/conv_reading.sh $@
