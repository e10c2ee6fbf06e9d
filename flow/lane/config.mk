# ======================================================================================================
# lane/config.mk: lane_logic hardened once for toril_logic
# ======================================================================================================
# Read by the stock flow as DESIGN_CONFIG (flow/run.sh, first pass). The top places this block eight times.
TORIL_LANE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
TORIL_RTL  := $(abspath $(TORIL_LANE)../../rtl)

# ---- design ------------------------------------------------------------------------------------------
export PLATFORM            = asap7
export DESIGN_NAME         = lane_logic
export DESIGN_NICKNAME     = toril_lane
export VERILOG_FILES       = $(TORIL_RTL)/toril_pkg.sv $(TORIL_RTL)/toril_ctrl_pkg.sv \
                             $(addprefix $(TORIL_RTL)/,afifo.sv lane_logic.sv lane_regs.sv offset_cal.sv \
                               prbs_chk.sv prbs_gen.sv rx_gear.sv train_seq.sv tx_gear.sv)
export SDC_FILE            = $(TORIL_LANE)lane.sdc
export SYNTH_HDL_FRONTEND  = slang

# ---- corners -----------------------------------------------------------------------------------------
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# ---- floorplan ---------------------------------------------------------------------------------------
# A fixed outline, so that the top's floorplan can count on it; about 60 % full after repair.
export DIE_AREA            = 0 0 34.56 34.56
export CORE_AREA           = 1.08 1.08 33.48 33.48
export PDN_TCL             = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER   = M5
# register pins on the top edge; analog lane and user data on the bottom edge
export IO_CONSTRAINTS      = $(TORIL_LANE)pins.tcl

# ---- placement ---------------------------------------------------------------------------------------
export PLACE_DENSITY       = 0.60
export GPL_TIMING_DRIVEN   = 0
export GPL_ROUTABILITY_DRIVEN = 1

# ---- clock tree and repair ---------------------------------------------------------------------------
# As for the top (flow/config.mk), the port budgets are read again once the tree is built. Hold is repaired
# to 15 ps over need, so the synchronisers' flop-to-flop paths keep room in the flat timing.
export TORIL_SDC           = $(TORIL_LANE)lane.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(TORIL_LANE)../post_cts.tcl
export HOLD_SLACK_MARGIN   = 15
export SETUP_SLACK_MARGIN  = 5
export TNS_END_PERCENT     = 100
export SKIP_LAST_GASP      = 1

# ---- threads -----------------------------------------------------------------------------------------
# OpenMP's idle threads sleep at once instead of spinning (flow/config.mk)
export OMP_WAIT_POLICY     = PASSIVE

# ---- routing and reports -----------------------------------------------------------------------------
export PRE_GLOBAL_ROUTE_TCL = $(TORIL_LANE)../pre_grt.tcl
export DETAILED_ROUTE_END_ITERATION = 30
export SKIP_REPORT_METRICS = 1
