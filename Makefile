# ----------------------------------------------------------------------------
# Makefile  build, test and sign-off of the sleepshift library
# ----------------------------------------------------------------------------
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
HOST_PY ?= python3
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

SHELL   := /bin/bash

CELLS   := sleepshift__iso0p_1 sleepshift__iso1p_1 sleepshift__lsup_1 sleepshift__lsupiso0_1

.PHONY: all venv cells lib block views docs compare test signoff check clean

all: cells lib

# ----------------------------------------------------------------------------
# Python environment, pinned by pyproject.toml
# ----------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(HOST_PY) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# ----------------------------------------------------------------------------
# Cells: GDS, LEF and Verilog under build/
# ----------------------------------------------------------------------------
cells: $(VENV)/.installed
	$(PYTHON) -m sleepshift.generate --build $(BUILD) --lef $(BUILD)/lef --verilog $(BUILD)/verilog

# ----------------------------------------------------------------------------
# Liberty and Verilog specify from ngspice runs on the extracted netlists
# ----------------------------------------------------------------------------
lib: cells
	signoff extract signoff/sleepshift.toml $(CELLS)
	$(PYTHON) -m sleepshift.char --netlists $(BUILD)/extracted --lef $(BUILD)/lef \
		--work $(BUILD)/char --out $(BUILD)/lib --verilog $(BUILD)/verilog \
		--input-load $(BUILD)/lib/input_load.rst

# ----------------------------------------------------------------------------
# Routed block: OpenROAD-flow-scripts to 6_final, one seed
# ----------------------------------------------------------------------------
BLOCK_WORK    := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/sleepshift_block/base

block: all
	mkdir -p $(BLOCK_WORK)
	$(MAKE) -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$$(nproc) finish
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK_WORK)/

# Refresh the committed views from a fresh build
views: all
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/lib/input_load.rst doc/input_load.rst

# Datasheets from the committed views, the last sign-off run and the comparison
docs: $(VENV)/.installed
	$(PYTHON) -m sleepshift.views.datasheet --spec $(BUILD)/signoff/sleepshift/spec/values.csv \
		--comparison doc/comparison.csv --out doc/cells

# ----------------------------------------------------------------------------
# Comparison with the kit cells, same benches and same run
# ----------------------------------------------------------------------------
compare: cells
	$(PYTHON) -m sleepshift.compare --work $(BUILD)/compare --lef $(BUILD)/lef \
		--csv doc/comparison.csv --rst doc/comparison.rst

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all block
	$(PYTHON) -m pytest -q

signoff: all block
	time signoff run signoff/sleepshift.toml

check: test signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
