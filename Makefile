# iglatchslice: cells, proof, views, tests and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python

CELLS := igls_clkinv_2 igls_clkinv_4 igls_latp_1 igls_tbuf_1 igls_icg_1 igls_icg_2
BUILD := build/cells
RULES := rules/sky130A.toml
SIGNOFF := signoff/iglatchslice.toml

.PHONY: all cells prove views test check signoff clean FORCE

all: cells

# PYTHON ENVIRONMENT
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# CELLS: steps 1 to 7 and 9 of the generator, every cell from source
# Each cell is its own job, one for each core, so that the clock gates build
# side by side.
JOBS ?= $(shell nproc)

cells: $(VENV)/installed
	$(MAKE) --no-print-directory -j$(JOBS) $(addprefix cell-,$(CELLS))

cell-%: $(VENV)/installed FORCE
	$(PY) -m iglatchslice.build --out $(BUILD) $*

FORCE:

# PROOF: step 8, on the layouts just built
prove: cells
	$(PY) -m iglatchslice.proof --rules $(RULES) $(foreach c,$(CELLS),$(BUILD)/$(c).mag)

# COMMITTED VIEWS: copy the rebuilt LEF over the committed one
views: cells
	for c in $(CELLS); do cp $(BUILD)/$$c.lef cells/$$c/$$c.lef; done

test: $(VENV)/installed
	$(PY) -m pytest -q tests

check: prove test

signoff: cells
	signoff run $(SIGNOFF)

clean:
	rm -rf build
