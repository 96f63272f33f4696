# Stand-in for the OpenROAD-flow-scripts Makefile
RESULTS := $(WORK_HOME)/results/ihp-sg13g2/fbdiv/base

.PHONY: synth floorplan place cts route finish

# Print a long log and fail at the step named by FAIL_AT
synth floorplan place cts route finish:
	@for i in $$(seq 200); do echo "flow_stub: $@ line $$i"; done
	@test "$(FAIL_AT)" != "$@" || { echo "flow_stub: $@ fails"; exit 1; }
	@if [ $@ = finish ]; then mkdir -p $(RESULTS) && touch $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds; fi
