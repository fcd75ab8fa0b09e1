# ==============================================================================
# config.mk: viotap_logic in the kit's OpenROAD flow
# ==============================================================================

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export VIOTAP_FLOW     := $(abspath $(dir $(DESIGN_CONFIG)))
export VIOTAP_ROOT     := $(abspath $(VIOTAP_FLOW)/..)

export DESIGN_NAME      = viotap_logic
export DESIGN_NICKNAME  = viotap_logic
export PLATFORM         = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(VIOTAP_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(VIOTAP_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before the post-CTS hook runs
export VIOTAP_SDC       = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Repair at both sign-off corners. The typical library stays for synthesis.
export VIOTAP_LIB       = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(VIOTAP_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES   = $(VIOTAP_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export GPL_TIMING_DRIVEN = 0
export MAKE_TRACKS       = $(VIOTAP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL     = $(VIOTAP_FLOW)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(VIOTAP_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.10
export TNS_END_PERCENT        = 100

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------
# Decap cells are left out of the fill list. Fill is placed after detailed
# routing by the flow's own step. Its cells hold only the Metal1 rails that
# the followpins already draw, so the router sees the same shapes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES  = 2
