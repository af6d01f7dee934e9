# reports/signoff.md: written last by the main job from everything above.
.PHONY: report
report:
	bash $(ROOT)/reports/make_signoff.sh
