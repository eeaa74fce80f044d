# ==============================================================================
# config.mk             ORFS configuration of the thermometer decoder
# ==============================================================================

DECODER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DECODER_ROOT := $(patsubst %/,%,$(dir $(DECODER_FLOW)))
DECODER_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = thermo_decoder
export DESIGN_NICKNAME = thermo_decoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DECODER_ROOT)/rtl/thermo_decoder.sv
export SDC_FILE      = $(DECODER_FLOW)/constraint.sdc

# SDC_FILE is unset from CTS on, so the hook reads the SDC under this name.
export DECODER_SDC   = $(DECODER_FLOW)/constraint.sdc

export NUM_CORES              ?= 1
export ABC_CLOCK_PERIOD_IN_PS  = 100000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(DECODER_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(DECODER_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(DECODER_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The kit's power grid needs a core at least 53.6 um wide for its TopMetal
# straps (PDN-0185). The decoder reaches that at 25 %, not at 30 %.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DECODER_FLOW)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------

# Liberty limits every net to a fanout of 8, the clock tree's leaves too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Port delays move to the mean clock arrival once the tree is built, so the
# stock repair after CTS is replaced by the hook, which reads the SDC again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DECODER_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(DECODER_FLOW)/fastroute.tcl

# Decap cells placed after detailed routing can break spacing to the wires.
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
