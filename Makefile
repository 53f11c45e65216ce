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

CELLS   := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
CORNERS := tt_025C_1v80 ss_100C_1v60

# ----------------------------------------------------------------------------
# Files each step writes, and the sources each step reads
# ----------------------------------------------------------------------------
GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
PLANS     := $(CELLS:%=$(BUILD)/gds/%.plan.json)
LEFS      := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/sleepshift__site.lef
NETLISTS  := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBS      := $(CORNERS:%=$(BUILD)/lib/sleepshift__%.lib)
MODELS    := $(CELLS:%=$(BUILD)/verilog/%.v)
INPUTLOAD := $(BUILD)/lib/input_load.rst

PACKAGE      := $(wildcard sleepshift/*.py)
DRAWING_SRC  := $(PACKAGE) $(wildcard sleepshift/draw/*.py sleepshift/cells/*.py sleepshift/views/*.py \
                sleepshift/contacts/*.py) $(wildcard cells/*.cdl cells/*.toml) rules/sky130.toml rules/template.toml
CHAR_SRC     := $(PACKAGE) $(wildcard sleepshift/char/*.py sleepshift/views/*.py) $(wildcard cells/*.cdl cells/*.toml) \
                signoff/sleepshift.toml signoff/sleepshift.limits.toml
BLOCK_SRC    := $(wildcard block/*.tcl block/*.mk block/*.sdc block/rtl/*.v) lef/sleepshift__site.lef \
                $(CELLS:%=lef/%.lef) lib/sleepshift__tt_025C_1v80.lib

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
# Cells: GDS, terminal plan and LEF under build/
# ----------------------------------------------------------------------------
# A failed step removes its own outputs and the views that later steps made
# from the old ones, so a rerun of make starts from that step.
cells: $(GDS)

$(GDS) $(PLANS) $(LEFS) &: $(VENV)/.installed $(DRAWING_SRC)
	$(PYTHON) -m sleepshift.generate --build $(BUILD) --lef $(BUILD)/lef \
		--stale '$(BUILD)/extracted/*.spice' --stale '$(BUILD)/lib/*' --stale '$(BUILD)/verilog/*.v'

# ----------------------------------------------------------------------------
# Sign-off configuration from the cell records
# ----------------------------------------------------------------------------
signoff/sleepshift.toml: $(wildcard cells/*.toml) signoff/parts.toml sleepshift/config.py | $(VENV)/.installed
	$(PYTHON) -m sleepshift.config

# ----------------------------------------------------------------------------
# Liberty and Verilog specify from ngspice runs on the extracted netlists
# ----------------------------------------------------------------------------
$(NETLISTS) &: $(GDS) signoff/sleepshift.toml
	$(PYTHON) -m sleepshift.extract signoff/sleepshift.toml --to $(BUILD)/extracted \
		--stale '$(BUILD)/lib/*' --stale '$(BUILD)/verilog/*.v' $(CELLS)

lib: $(LIBS)

$(LIBS) $(MODELS) $(INPUTLOAD) &: $(NETLISTS) $(LEFS) $(CHAR_SRC)
	$(PYTHON) -m sleepshift.char --netlists $(BUILD)/extracted --lef $(BUILD)/lef \
		--work $(BUILD)/char --out $(BUILD)/lib --verilog $(BUILD)/verilog --input-load $(INPUTLOAD)

# ----------------------------------------------------------------------------
# Routed block: OpenROAD-flow-scripts to 6_final, one seed
# ----------------------------------------------------------------------------
BLOCK_WORK    := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/sleepshift_block/base
BLOCK_VIEWS   := $(BLOCK_WORK)/6_final.odb $(BLOCK_WORK)/6_final.gds $(BLOCK_WORK)/6_final.v

block: $(BLOCK_VIEWS)

# The flow starts from an empty folder, because its own steps can keep the
# placement of an older netlist beside a new one.
$(BLOCK_VIEWS) &: $(GDS) $(BLOCK_SRC)
	rm -rf $(BLOCK_WORK)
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

# The pending list comes first, so that the verdict is the last line printed
check: test
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run signoff/sleepshift.toml

clean:
	rm -rf $(BUILD)
