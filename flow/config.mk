# ======================================================================================================
# config.mk: toril_logic on the asap7 platform of ORFS
# ======================================================================================================
# Read by the stock flow as DESIGN_CONFIG (flow/run.sh, second pass). Paths count from this file's folder.
# The lane is hardened once (flow/lane/config.mk) and placed eight times beside the register block.
TORIL_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
TORIL_RTL  := $(abspath $(TORIL_FLOW)../rtl)
TORIL_LANE := $(WORK_HOME)/results/asap7/toril_lane/base

# ---- design ------------------------------------------------------------------------------------------
export PLATFORM            = asap7
export DESIGN_NAME         = toril_logic
export DESIGN_NICKNAME     = toril
# packages first, because slang reads every file at once in this order; lane_logic from its Liberty view
export VERILOG_FILES       = $(TORIL_RTL)/toril_pkg.sv $(TORIL_RTL)/toril_ctrl_pkg.sv \
                             $(filter-out %_pkg.sv,$(sort $(wildcard $(TORIL_RTL)/*.sv)))
export SDC_FILE            = $(TORIL_FLOW)toril.sdc
export SYNTH_HDL_FRONTEND  = slang

# ---- the hardened lane -------------------------------------------------------------------------------
export ADDITIONAL_LEFS     = $(TORIL_LANE)/lane_logic.lef
export ADDITIONAL_LIBS     = $(TORIL_LANE)/lane_logic_slow.lib
export ADDITIONAL_GDS      = $(TORIL_LANE)/6_final.gds

# ---- corners -----------------------------------------------------------------------------------------
# Synthesis maps at the slow library; repair and every timing report after it see both corners.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES) $(TORIL_LANE)/lane_logic_slow.lib
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES) $(TORIL_LANE)/lane_logic_fast.lib

# ---- floorplan ---------------------------------------------------------------------------------------
# Two rows of four lanes, analog pins toward the die's long edges, the register block in the channel
# between them (flow/macros.tcl).
export DIE_AREA            = 0 0 165.24 96.12
export CORE_AREA           = 2.70 2.70 162.54 93.42
export MACRO_PLACEMENT_TCL = $(TORIL_FLOW)macros.tcl
export PDN_TCL             = $(TORIL_FLOW)pdn.tcl

# ---- placement ---------------------------------------------------------------------------------------
export PLACE_DENSITY       = 0.60
# Global placement is not timing-driven, because the resizer repairs after placement and at the tree anyway.
# It runs no routability loop either, because that loop counts the lanes' blocked layers as overflow (44 % of
# its tiles) and never met its target. Four rounds of it took 169 of the top's 203 CPU s of global placement
# (datasheet 10.9).
export GPL_TIMING_DRIVEN   = 0
export GPL_ROUTABILITY_DRIVEN = 0

# ---- clock tree --------------------------------------------------------------------------------------
# The port budgets count from the registers' mean clock arrival, known once the tree is built, so the SDC is
# read again after it (flow/post_cts.tcl, which repairs in place of the flow's own repair after the tree).
export TORIL_SDC           = $(TORIL_FLOW)toril.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(TORIL_FLOW)post_cts.tcl

# ---- repair ------------------------------------------------------------------------------------------
# Hold repaired to 40 ps over need: the bus inputs count from one of regs' flops at the end of a 250 ps tree
# (the lanes' insertion delay), where the 5 % derate alone takes 25 ps and the routed clock more again.
export HOLD_SLACK_MARGIN   = 40
export SETUP_SLACK_MARGIN  = 5
export TNS_END_PERCENT     = 100
export SKIP_LAST_GASP      = 1

# ---- routing -----------------------------------------------------------------------------------------
# nothing at the top needs M7, because the lanes' pins face the channel or the die's edge
export MAX_ROUTING_LAYER   = M6
export PRE_GLOBAL_ROUTE_TCL = $(TORIL_FLOW)pre_grt.tcl
export DETAILED_ROUTE_END_ITERATION = 30

# ---- threads -----------------------------------------------------------------------------------------
# OpenMP's idle threads sleep at once instead of spinning for work between parallel loops. The results are the
# same, with less CPU in global placement (datasheet 10.9).
export OMP_WAIT_POLICY     = PASSIVE

# ---- reports -----------------------------------------------------------------------------------------
# the slack figures are taken after routing by bench/flow.py, so the per-step metric reports are skipped
export SKIP_REPORT_METRICS = 1
