# dual-latch build and test
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := DIV2S_X1
CONFIG := signoff/dual-latch.toml

.PHONY: all install unit cells char crosscheck signoff pending test views clean

all: cells char signoff pending

install: $(BIN)/dl

$(BIN)/dl: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

unit: install
	$(BIN)/python -m pytest -q tests

cells: install
	$(BIN)/dl gen $(CELLS) --out build/

char: cells
	$(BIN)/dl char --corner typ --corner slow

crosscheck: char
	$(BIN)/python -m dual_latch.crosscheck typ slow

signoff: char
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit cells char crosscheck signoff pending

# Copy the built views for commit; CI never runs this
views:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

clean:
	rm -rf build
