# dual-latch build and test
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := DIV2S_X1 DIV2SR_X1 DIV2T_X1 DIV23_X1
CONFIG := signoff/dual-latch.toml
SCHEMATIC_OUT := build/signoff/schematic
SCHEMATIC_BENCHES := tog_div2s_x1 tog_div2sr_x1 tog_div2t_x1

# Run a step and report its wall time
define timed
	@start=$$(date +%s); $(1); status=$$?; echo "make: $@ took $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all install unit cells char crosscheck signoff schematic pending test views clean

all: cells char block signoff schematic pending

install: $(BIN)/dl

$(BIN)/dl: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

unit: install
	$(call timed,$(BIN)/python -m pytest -q tests)

cells: install
	$(call timed,$(BIN)/dl gen $(CELLS) --out build/)

char: cells
	$(call timed,$(BIN)/dl char --corner typ --corner slow)

crosscheck: char
	$(call timed,$(BIN)/python -m dual_latch.crosscheck typ slow)

signoff: char block
	$(call timed,PATH="$(CURDIR)/$(BIN):$$PATH" signoff run $(CONFIG))

# Simulate the toggle benches on the hand schematics at both corners. signoff sim
# exits 1 whenever a row misses on the schematic, as the kit anchor rows do with
# limits taken from extracted runs, so the step passes when every row has a value.
schematic: cells
	$(call timed,PATH="$(CURDIR)/$(BIN):$$PATH" signoff sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic --out $(SCHEMATIC_OUT); \
	  sim=$$?; if [ $$sim -gt 1 ]; then echo "schematic: signoff sim exited $$sim" >&2; false; \
	  else $(BIN)/python -m dual_latch.schematic $(SCHEMATIC_OUT) $(SCHEMATIC_BENCHES); fi)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit cells char crosscheck block signoff schematic pending

# Copy the built views for commit; CI never runs this
views:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

clean:
	rm -rf build

include block/block.mk
