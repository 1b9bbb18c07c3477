# hazewatch build and test targets

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := sg13g2_inv_8 sg13g2_nand3_1 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_nor2_2 sg13g2_buf_1
JOBS ?= $(shell nproc)

.PHONY: bench test venv extract run library sample grids

venv: $(BIN)/hazewatch

$(BIN)/hazewatch: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

extract: venv
	signoff extract signoff/fresh.toml $(CELLS)

run: extract
	$(BIN)/hazewatch run -j $(JOBS)

# Refine every side state from its kit grid and write grids/, to be committed
grids: extract
	$(BIN)/hazewatch grid -j $(JOBS)

# Build the release libraries, checking the resolution of every side state and every driver and
# receiver pair, and the susceptibility study at every shifted corner
library: extract
	$(BIN)/hazewatch run -j $(JOBS) --resolution all --profile library
	$(BIN)/hazewatch check unseen
	$(BIN)/hazewatch check resolution --scope all --profile library
	$(BIN)/hazewatch check capacitance -j $(JOBS)
	$(BIN)/hazewatch check mapping
	$(BIN)/hazewatch pairs --scope all --designs -j $(JOBS)
	$(BIN)/hazewatch check susceptibility -j $(JOBS) --profile library
	$(BIN)/hazewatch check sweep --profile library

# Cut the committed sample Liberty out of a finished run
sample:
	$(BIN)/hazewatch sample sg13g2_inv_8 fresh_1p20 liberty/sg13g2_inv_8_fresh_1p20.lib
	$(BIN)/hazewatch sample sg13g2_xor2_1 fresh_1p20 liberty/sg13g2_xor2_1_fresh_1p20.lib
	$(BIN)/hazewatch sample sg13g2_inv_8 aged50_1p20 liberty/sg13g2_inv_8_aged50_1p20.lib

# Characterise and write Liberty on the default configuration
bench: run

# Run every test, gate and sign-off, printing the time of each stage
test: venv
	@bash scripts/stages.sh "$(BIN)" "$(JOBS)" "$(CELLS)"
