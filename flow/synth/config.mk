# ======================================================================================================
# synth/config.mk: toril_logic synthesised flat, for the early timing
# ======================================================================================================
# Read by the stock flow as DESIGN_CONFIG for `make synth` only (bench/flow_synth.py). Paths count from this
# file's folder. The same RTL, SDC and slow library as the layout's passes (flow/config.mk, flow/lane/config.mk),
# with the lane left in place instead of hardened.
TORIL_SYNTH := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
TORIL_RTL   := $(abspath $(TORIL_SYNTH)../../rtl)

# ---- design ------------------------------------------------------------------------------------------
export PLATFORM            = asap7
export DESIGN_NAME         = toril_logic
export DESIGN_NICKNAME     = toril_synth
# packages first, because slang reads every file at once in this order
export VERILOG_FILES       = $(TORIL_RTL)/toril_pkg.sv $(TORIL_RTL)/toril_ctrl_pkg.sv \
                             $(filter-out %_pkg.sv,$(sort $(wildcard $(TORIL_RTL)/*.sv)))
export SDC_FILE            = $(TORIL_SYNTH)../toril.sdc
export SYNTH_HDL_FRONTEND  = slang

# ---- corners -----------------------------------------------------------------------------------------
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export SKIP_REPORT_METRICS = 1
