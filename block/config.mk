# ----------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts design of the routed block
# ----------------------------------------------------------------------------
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR  := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME     = sleepshift_block
export DESIGN_NICKNAME = sleepshift_block
export PLATFORM        = sky130hd

# gcd is read where OpenROAD-flow-scripts installs it
export VERILOG_FILES = $(BLOCK_DIR)/rtl/sleepshift_block.v $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# gcd's own synthesis setting: adders degrade it
export ADDER_MAP_FILE :=

# Library cells of this project, one for each record
include $(BLOCK_DIR)/cells.mk
export ADDITIONAL_LEFS = $(ROOT_DIR)/lef/sleepshift__site.lef $(LIBRARY_CELLS:%=$(ROOT_DIR)/lef/%.lef)
export ADDITIONAL_LIBS = $(ROOT_DIR)/lib/sleepshift__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(LIBRARY_CELLS:%=$(ROOT_DIR)/build/gds/%.gds)
export SHIFTER_CELLS

# Floorplan: the core starts on an even row edge (y = 2.72 k, k even) and is
# tall enough for the shifter column
export DIE_AREA      = 0 0 92.00 87.04
export CORE_AREA     = 5.52 5.44 86.48 81.6
export PLACE_DENSITY = 0.70

# Ports of the gated domain reach the clamps with no buffer on the way
export SYNTH_INSBUF      = 0
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# Magic flags licon.8a inside the kit's buf_16 (skywater-pdk issue 293) and
# a2111oi_0, and sign-off runs Magic DRC on the routed GDS, so synthesis and
# the resizer may not use them. Synthesis would also take the library's own
# clamps as logic gates, so they are placed only where the RTL names them.
export DONT_USE_CELLS = sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__a2111oi_0 $(LIBRARY_CELLS)

# One seed, so that a run repeats
export OR_SEED = 1

# Up-shifters: double-height rows, one column, VPWRIN stripe on their pin
# track, no signal pin on the top and bottom edges beside the column
export ADDITIONAL_SITES      = unithd_sleepshift_dbl
export POST_TAPCELL_TCL      = $(BLOCK_DIR)/shifters.tcl
export PDN_TCL               = $(BLOCK_DIR)/pdn.tcl
export POST_PDN_TCL          = $(BLOCK_DIR)/vpwrin.tcl
export PRE_IO_PLACEMENT_TCL  = $(BLOCK_DIR)/pins.tcl
export SHIFTER_SITE          = 12
export SHIFTER_PIN_CLEARANCE = 2.0
