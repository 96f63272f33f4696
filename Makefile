# dual-latch build and test
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := DIV2S_X1
CONFIG := signoff/dual-latch.toml

# Run a step and report its wall time
define timed
	@start=$$(date +%s); $(1); status=$$?; echo "make: $@ took $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all install unit cells char crosscheck signoff pending test views clean

all: cells char block signoff pending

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

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit cells char crosscheck block signoff pending

# Copy the built views for commit; CI never runs this
views:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

clean:
	rm -rf build

include block/block.mk
