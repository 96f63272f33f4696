# dual-latch build and test
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := DIV2S_X1
CONFIG := signoff/dual-latch.toml

.PHONY: all install unit cells signoff pending test views clean

all: cells signoff pending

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

signoff: cells
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit cells signoff pending

# Copy the built views for commit; CI never runs this
views:
	cp build/lef/*.lef lef/

clean:
	rm -rf build
