# flow/config.mk: gf_backend through the kit's stock OpenROAD-flow-scripts flow (ihp-sg13g2).
# Run by flow/flow.mk (`make flow`): make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=build/flow.
# The back end synthesises to 27 flops and about 200 gates (228 cells, 3,520 um^2; 284 cells and 3,750 um^2 once
# routed, with the clock tree and the repair buffers); what sizes the die is the platform's power grid, not the logic.

GF_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
ifeq ($(strip $(PDK_ROOT)),)
  $(error flow/config.mk: PDK_ROOT is not set (the IHP SG13G2 kit's Liberty is read from it))
endif
GF_STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = gf_backend
export DESIGN_NICKNAME = gf_backend
export PLATFORM        = ihp-sg13g2

# SystemVerilog through Yosys's built-in slang front end (the RTL uses always_ff/always_comb, int unsigned
# parameters and a generate-time $error check); WAKE_CLOCKS keeps the RTL's default of 24.
export VERILOG_FILES      = $(GF_ROOT)/rtl/gf_backend.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GF_ROOT)/flow/gf_backend.sdc

# Liberty from the kit (libs.ref, revision 0.1.4; the platform's copies are 0.1.3). The flow repairs at both
# library corners: slow 1.08 V 125 C (setup) and fast 1.32 V -40 C (hold); synthesis and the power report use
# the typical 1.2 V 25 C view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(GF_STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(GF_STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(GF_STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# Floorplan. The platform's ring (TopMetal1/TopMetal2, 5 um wide, 4.5 um off the core) needs a core of 100 um
# or more, 20 um inside the die; its TopMetal stripes sit every 75.6 um, so a 110 um core gets two of each.
# 150 x 150 um die, 110 x 110 um core (snapped to 109.4 x 105.8 um on the rows; 32 % utilisation, the cells
# gathered at PLACE_DENSITY in the middle, fill cells around them).
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid and the global router's capacity kept back ('signoff help closing', ihp-sg13g2).
export MAKE_TRACKS   = $(GF_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GF_ROOT)/flow/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so leaf clusters of 8 at most and a buffer
# every 60 um from the root.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 60

# Hold repaired with 0.1 ns to spare at the fast corner (the flow's estimate against the corner STA's, which
# re-extracts with minimum RC).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Fill cells only: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
