# iglatchslice: cells, proof, views, tests and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python

CELLS := igls_clkinv_2 igls_clkinv_4 igls_latp_1 igls_tbuf_1 igls_icg_1 igls_icg_2
BUILD := build/cells
RULES := rules/sky130A.toml
SIGNOFF := signoff/iglatchslice.toml

CONSTRAINED := igls_latp_1 igls_icg_1 igls_icg_2
CORNERS := tt_025C_1v80 ss_100C_1v60
LIMITS := signoff/iglatchslice.limits.toml
# the Liberty writer remakes the files, not the ngspice runs
CHARACTERISER := $(filter-out %/liberty.py,$(wildcard python/iglatchslice/characterise/*.py))
LIBERTY_WRITER := python/iglatchslice/characterise/liberty.py
CHARACTERISE := $(PY) -m iglatchslice.characterise --description liberty/cells.toml --corners $(LIMITS)

.PHONY: all cells prove density liberty constraint-loads verilog kitref views datasheets figures block test check signoff clean FORCE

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

# DENSITY SCORE: our own small cases against the kit's widths, a score and not a gate
density: $(VENV)/installed
	$(PY) -m iglatchslice.density --work build/density

# EXTRACTION: the netlists that signoff simulates, which are the ones characterised
build/extracted/.done: $(foreach c,$(CELLS),$(BUILD)/$(c).gds)
	signoff extract $(SIGNOFF)
	touch $@

# LIBERTY: one ngspice process for each cell and corner, then a file per corner
define PART
build/liberty/parts/$(2)/$(1).json: build/extracted/.done liberty/cells.toml $(CHARACTERISER)
	$$(CHARACTERISE) --corner $(2) cell $(1) --netlist build/extracted/$(1).spice \
		--work build/liberty/work/$(2)/$(1) --out $$@
endef
$(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(eval $(call PART,$(c),$(k)))))

# setup, hold and pulse width of the latch and the clock gates, each search at the
# load that liberty/constraint_loads.toml gives it, a process for each load
LOADS := liberty/constraint_loads.toml
define CONSTRAINTS
build/liberty/parts/$(2)/$(1).constraints.json: build/extracted/.done liberty/cells.toml $(LOADS) $(CHARACTERISER)
	$$(CHARACTERISE) --corner $(2) constraints $(1) --netlist build/extracted/$(1).spice \
		--work build/liberty/work/$(2)/$(1).constraints --loads $(LOADS) --out $$@
endef
$(foreach c,$(CONSTRAINED),$(foreach k,$(CORNERS),$(eval $(call CONSTRAINTS,$(c),$(k)))))

build/liberty/iglatchslice__%.lib: $(foreach c,$(CELLS),build/liberty/parts/%/$(c).json) \
		$(foreach c,$(CONSTRAINED),build/liberty/parts/%/$(c).constraints.json) $(LIBERTY_WRITER)
	$(CHARACTERISE) --corner $* library $(CELLS) --name iglatchslice__$* \
		--parts 'build/liberty/parts/{corner}/{cell}.json' \
		--constraints 'build/liberty/parts/{corner}/{cell}.constraints.json' --lef '$(BUILD)/{cell}.lef' --out $@

liberty: $(VENV)/installed $(foreach k,$(CORNERS),build/liberty/iglatchslice__$(k).lib)

# VERILOG: each model's specify delays from the typical Liberty
verilog: build/liberty/iglatchslice__tt_025C_1v80.lib
	$(PY) -m iglatchslice.views verilog --liberty $< --description liberty/cells.toml \
		--out build/verilog $(CELLS)

# KIT REFERENCE: the kit's own counterparts through the same characteriser
KITREF := sky130_fd_sc_hd__clkinv_2 sky130_fd_sc_hd__clkinv_4 sky130_fd_sc_hd__ebufn_1 \
	sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__sdlclkp_1
KITREF_CONSTRAINED := sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__sdlclkp_1
KITREF_CHARACTERISE := $(PY) -m iglatchslice.characterise --description liberty/kitref.toml \
	--corners signoff/kitref.toml --corner tt_025C_1v80

build/kitref/extracted.done: signoff/kitref.toml
	signoff extract signoff/kitref.toml
	mkdir -p build/kitref
	touch $@

build/kitref/parts/%.json: build/kitref/extracted.done liberty/kitref.toml $(CHARACTERISER)
	$(KITREF_CHARACTERISE) cell $* --netlist build/extracted/$*.spice --work build/kitref/work/$* --out $@

KITREF_LOADS := liberty/kitref_constraint_loads.toml
build/kitref/parts/%.constraints.json: build/kitref/extracted.done liberty/kitref.toml $(KITREF_LOADS) $(CHARACTERISER)
	$(KITREF_CHARACTERISE) constraints $* --netlist build/extracted/$*.spice --work build/kitref/work/$*.constraints \
		--loads $(KITREF_LOADS) --out $@


build/kitref/kitref__tt_025C_1v80.lib: $(foreach c,$(KITREF),build/kitref/parts/$(c).json) \
		$(foreach c,$(KITREF_CONSTRAINED),build/kitref/parts/$(c).constraints.json) $(LIBERTY_WRITER)
	$(KITREF_CHARACTERISE) library $(KITREF) --name kitref__tt_025C_1v80 \
		--parts 'build/kitref/parts/{cell}.json' --constraints 'build/kitref/parts/{cell}.constraints.json' \
		--lef '$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef' --out $@

kitref: $(VENV)/installed build/kitref/kitref__tt_025C_1v80.lib

# CONSTRAINT LOADS: every search at every load of the delay table, then the load at
# which each needs the largest offset. Run after a constrained cell changes size.
SEVEN := 0 1 2 3 4 5 6
define STUDY
build/constraint_loads/$(2)/$(1).$(3).json: build/extracted/.done liberty/cells.toml $(CHARACTERISER)
	$$(CHARACTERISE) --corner $(2) constraints $(1) --netlist build/extracted/$(1).spice \
		--work build/constraint_loads/work/$(2)/$(1).$(3) --at $(3) --out $$@
endef
$(foreach c,$(CONSTRAINED),$(foreach k,$(CORNERS),$(foreach i,$(SEVEN),$(eval $(call STUDY,$(c),$(k),$(i))))))

define KITREF_STUDY
build/constraint_loads/kitref/$(1).$(2).json: build/kitref/extracted.done liberty/kitref.toml $(CHARACTERISER)
	$$(KITREF_CHARACTERISE) constraints $(1) --netlist build/extracted/$(1).spice \
		--work build/constraint_loads/work/kitref/$(1).$(2) --at $(2) --out $$@
endef
$(foreach c,$(KITREF_CONSTRAINED),$(foreach i,$(SEVEN),$(eval $(call KITREF_STUDY,$(c),$(i)))))

constraint-loads: $(VENV)/installed \
		$(foreach c,$(CONSTRAINED),$(foreach k,$(CORNERS),$(foreach i,$(SEVEN),build/constraint_loads/$(k)/$(c).$(i).json))) \
		$(foreach c,$(KITREF_CONSTRAINED),$(foreach i,$(SEVEN),build/constraint_loads/kitref/$(c).$(i).json))
	$(PY) -m iglatchslice.characterise --description liberty/cells.toml --corners $(LIMITS) \
		$(foreach k,$(CORNERS),--corner $(k)) worst-loads $(CONSTRAINED) \
		--parts 'build/constraint_loads/{corner}/{cell}.{index}.json' --out $(LOADS)
	$(KITREF_CHARACTERISE) worst-loads $(KITREF_CONSTRAINED) \
		--parts 'build/constraint_loads/kitref/{cell}.{index}.json' --out $(KITREF_LOADS)

# COMMITTED VIEWS: copy the rebuilt LEF, Liberty and Verilog over the committed ones
views: cells liberty verilog
	for c in $(CELLS); do cp $(BUILD)/$$c.lef cells/$$c/$$c.lef; cp build/verilog/$$c.v cells/$$c/$$c.v; done
	cp build/liberty/iglatchslice__*.lib liberty/
	$(MAKE) --no-print-directory datasheets
	for c in $(CELLS); do cp build/datasheets/$$c.md build/datasheets/$$c.png cells/$$c/; done

# DATASHEETS: a page and a layout picture for each cell, from the committed views and
# doc/figures.csv, and from the GDS that `make cells` writes
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib
KIT_LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

datasheets: $(VENV)/installed $(foreach c,$(CELLS),$(BUILD)/$(c).gds)
	$(PY) -m iglatchslice.datasheet pages $(CELLS) --corners $(CORNERS) \
		--liberty 'liberty/iglatchslice__{corner}.lib' --kit-liberty '$(KIT_LIBERTY)' \
		--description liberty/cells.toml --config $(SIGNOFF) --figures doc/figures.csv \
		--template spec/template.toml --lef 'cells/{cell}/{cell}.lef' --cdl 'cells/{cell}/{cell}.cdl' \
		--gds '$(BUILD)/{cell}.gds' --layer-properties $(KIT_LAYERS) --out build/datasheets

# FIGURES: the spec figures of a sign-off run, for the datasheets; REPORT names another run's
REPORT ?= build/signoff/iglatchslice/report.json

figures: $(VENV)/installed
	$(PY) -m iglatchslice.datasheet figures --report $(REPORT) --config $(SIGNOFF) --out doc/figures.csv

# ROUTED BLOCK: every row cell among sky130_fd_sc_hd cells, through OpenROAD-flow-scripts
# The flow reads the GDS that `make cells` writes, so run that first.
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
BLOCK_CONFIG := flow/igls/config.mk

# The flow's make copies results that an earlier step writes beside its
# target, so it runs serially here; OpenROAD uses NUM_CORES threads itself.
block:
	$(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(BLOCK_CONFIG) \
		WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(NUM_CORES)

# one pytest worker for each core, each test file on one worker
test: $(VENV)/installed
	$(PY) -m pytest -q -n $(JOBS) --dist loadfile tests

check: prove test

signoff: cells
	$(MAKE) --no-print-directory block
	signoff run $(SIGNOFF)

clean:
	rm -rf build
