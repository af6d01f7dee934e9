# The design study of fl_bufrc_ee (studies/ee_design/): boost capacitors, forward bias of the
# boosted nodes, T1/T2 device states against the paper. About 2 minutes on 2 cores (at most
# two ngspice runs at once); part of the main job's studies, which publishes it to reports/.
#   make ee-design    writes build/reports/ee_design.md (runs and log in build/studies/ee_design)
.PHONY: ee-design
ee-design: $(BUILD)/reports/ee_design.md
studies: $(BUILD)/reports/ee_design.md
STUDY_REPORTS += $(BUILD)/reports/ee_design.md
LONG_STUDY_STEPS += $(BUILD)/reports/ee_design.md

EE_DESIGN_SRC := $(wildcard $(ROOT)/studies/ee_design/*) $(ROOT)/cells/fl_bufrc_ee_4/fl_bufrc_ee_4.spice $(SIM_SRC) \
    $(ROOT)/config/kit.sh $(ROOT)/config/envfile.sh $(ROOT)/config/template.env $(ROOT)/config/rc.tcl

$(BUILD)/reports/ee_design.md: $(EE_DESIGN_SRC)
	$(call step,study: fl_bufrc_ee design (boost capacitors, forward bias, T1/T2 states),$(BUILD)/studies/ee_design/ee_design.log) \
	  bash $(ROOT)/studies/ee_design/ee_design.sh $@
