# ==============================================================================
# config.mk -- ORFS settings of the SAR logic
# ==============================================================================
# Read by flow/run.sh, which sets WETGAP_FLOW to this folder and runs ORFS in a
# work folder of its own.
export DESIGN_NAME            = wetgap_ctrl
export DESIGN_NICKNAME        = wetgap_ctrl
export PLATFORM               = ihp-sg13g2

# sources
export VERILOG_FILES          = $(WETGAP_FLOW)/../rtl/wetgap_ctrl.sv
export SDC_FILE               = $(WETGAP_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# both corners repaired (the stock flow repairs one)
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.1

# floorplan
export CORE_UTILIZATION       = 25
export PLACE_DENSITY          = 0.6

# clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Port budgets count from the built tree, so the SDC is read again after CTS
# and timing is repaired there; SDC_FILE is unset by then, hence WETGAP_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WETGAP_FLOW)/post_cts.tcl
export WETGAP_SDC             = $(SDC_FILE)

# routing tracks on the cells' grid
export MAKE_TRACKS            = $(WETGAP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL          = $(WETGAP_FLOW)/fastroute.tcl

# fill cells only: decap cells break rule M1.b
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
