# fbdiv block flow

FLOW_HOME ?= /opt/orfs/flow
BLOCK_OUT := build/block
BLOCK_WORK := $(BLOCK_OUT)/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/fbdiv/base
BLOCK_CELLS := DIV2S_X1 DIV2SR_X1 DIV2T_X1
BLOCK_CELL_GDS := $(foreach cell,$(BLOCK_CELLS),build/gds/$(cell).gds)
BLOCK_LOG := $(BLOCK_OUT)/flow.log
BLOCK_STEPS := synth floorplan place cts route finish

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
BLOCK_FLOW := env TMPDIR=/tmp TERM=xterm $(MAKE) --no-print-directory \
	-f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
	FLOW_VARIANT=base \
	DL_CELLS="$(BLOCK_CELLS)" \
	NUM_CORES=$(shell nproc)

.PHONY: block

block:
	@for gds in $(BLOCK_CELL_GDS); do \
	  test -f $$gds || { echo "block: $$gds is missing, run 'make cells' first" >&2; exit 1; }; \
	done
	@rm -rf $(BLOCK_OUT)
	@mkdir -p $(BLOCK_WORK)
	@echo "block: running OpenROAD-flow-scripts into $(BLOCK_WORK), log in $(BLOCK_LOG)"
	@for step in $(BLOCK_STEPS); do \
	  start=$$(date +%s); \
	  $(BLOCK_FLOW) $$step >> $(BLOCK_LOG) 2>&1 \
	    || { echo "block: $$step failed, see $(BLOCK_LOG)" >&2; exit 1; }; \
	  echo "block: $$step took $$(( $$(date +%s) - start )) s"; \
	done
	@cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_OUT)/
	@echo "block: checking the rails under each library cell"
	@BLOCK_ODB=$(BLOCK_OUT)/6_final.odb openroad -no_init -no_splash -exit block/rows.tcl
	@echo "block: the same check on a cell moved up one kit row must fail"
	@BLOCK_ODB=$(BLOCK_OUT)/6_final.odb SHIFTED_ODB=$(BLOCK_OUT)/shifted.odb openroad -no_init -no_splash -exit tests/cases/shift_row_cell.tcl > $(BLOCK_OUT)/rows_shifted.log 2>&1 \
	  || { echo "block: tests/cases/shift_row_cell.tcl failed, see $(BLOCK_OUT)/rows_shifted.log" >&2; exit 1; }
	@BLOCK_ODB=$(BLOCK_OUT)/shifted.odb openroad -no_init -no_splash -exit block/rows.tcl >> $(BLOCK_OUT)/rows_shifted.log 2>&1; \
	  status=$$?; grep -q "sit on a wrong row pair" $(BLOCK_OUT)/rows_shifted.log && [ $$status -ne 0 ] \
	  || { echo "block: rows.tcl did not refuse a cell moved up one kit row, see $(BLOCK_OUT)/rows_shifted.log" >&2; exit 1; }
	@echo "block: checking clock periods against min_period"
	@BLOCK_ODB=$(BLOCK_OUT)/6_final.odb BLOCK_SDC=block/fbdiv.sdc openroad -no_init -no_splash -exit block/min_period.tcl
	@echo "block: the same check on a clock faster than min_period must fail"
	@BLOCK_ODB=$(BLOCK_OUT)/6_final.odb BLOCK_SDC=tests/cases/fbdiv_fast.sdc openroad -no_init -no_splash -exit block/min_period.tcl > $(BLOCK_OUT)/min_period_fast.log 2>&1; \
	  status=$$?; grep -q "runs faster than its min_period" $(BLOCK_OUT)/min_period_fast.log && [ $$status -ne 0 ] \
	  || { echo "block: min_period.tcl did not refuse tests/cases/fbdiv_fast.sdc, see $(BLOCK_OUT)/min_period_fast.log" >&2; exit 1; }
	@echo "block: wrote $(BLOCK_OUT)/6_final.odb and $(BLOCK_OUT)/6_final.gds"
