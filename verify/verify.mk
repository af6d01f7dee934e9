# Liberty verification: every entry type of every driver, at every corner, measured by a bench
# of its own (verify/bench_verify.sp.in, not char/'s) and held against a Liberty file.
#   make verify           measure, then check the committed views/lib file of every corner
#   make verify-measure   only the measurements: build/verify/meas/<corner>/<driver>.meas
# Any other file: bash verify/check.sh <driver> <corner> build/verify/meas/<corner>/<driver>.meas <lib>
# The measured points are VERIFY_POINTS of verify/verify.env on the corner's axes of
# char/char.env (the axes the committed files are written on); one ngspice run per (corner,
# driver), so -j2 runs two at once.
VERIFY_BUILD := $(BUILD)/verify
VERIFY_SRC := $(addprefix $(ROOT)/verify/,bench_verify.sp.in measure.sh kcl.awk entries.awk verify.env) \
              $(addprefix $(ROOT)/,char/char.env char/cell_logic.sh config/corners.env config/corners.sh \
              sim/spiceinit.sh sim/subckt.sh sim/nodeset.sh)
# the last corner (the slow one) and the largest cells first: their runs are the longest, so
# make -j ends sooner
VERIFY_MEAS := $(foreach c,$(call reverse,$(CORNERS)),$(foreach d,$(TIMED_BY_SIZE),$(VERIFY_BUILD)/meas/$(c)/$(d).meas))

.PHONY: verify verify-measure

define VERIFY_MEAS_RULE
$(VERIFY_BUILD)/meas/$(1)/$(2).meas: $(BUILD)/extract/$(2)/$(2).rc.spice $(BUILD)/rows/$(2) $(VERIFY_SRC) | $(VENV_PY)
	@mkdir -p $$(@D)
	$$(call step,verify: measure $(2) at $(1),$(VERIFY_BUILD)/meas/$(1)/$(2).log) bash $(ROOT)/verify/measure.sh $(2) $(1) $$@ "" $$<
endef
$(foreach c,$(CORNERS),$(foreach d,$(TIMED),$(eval $(call VERIFY_MEAS_RULE,$(c),$(d)))))

verify-measure: $(VERIFY_MEAS)

verify: verify-measure $(foreach t,$(TIES),$(BUILD)/extract/$(t)/$(t).rc.spice)
	@fail=0; for c in $(CORNERS); do for t in $(TIES); do \
	  bash $(ROOT)/verify/tie.sh $$t $$c $(ROOT)/views/lib/$$(bash $(ROOT)/config/corners.sh lib $$c) || fail=1; done; done; \
	for c in $(CORNERS); do for d in $(TIMED); do \
	  bash $(ROOT)/verify/check.sh $$d $$c $(VERIFY_BUILD)/meas/$$c/$$d.meas $(ROOT)/views/lib/$$(bash $(ROOT)/config/corners.sh lib $$c) \
	    > $(VERIFY_BUILD)/check-$$c-$$d.txt || { grep -E '^MISS' $(VERIFY_BUILD)/check-$$c-$$d.txt; fail=1; }; \
	  tail -n 1 $(VERIFY_BUILD)/check-$$c-$$d.txt; done; done; exit $$fail
