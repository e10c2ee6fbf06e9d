#!/usr/bin/env bash
# ======================================================================================================
# run.sh: toril_logic through the stock ORFS flow
# ======================================================================================================
# flow/run.sh [RUN_DIR [TARGET]]: work, results, logs and reports under RUN_DIR (build/run/flow by default).
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
run="$(mkdir -p "${1:-$here/../build/run/flow}" && cd "${1:-$here/../build/run/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
cores="${NUM_CORES:-$(nproc)}"

# ---- the lane, hardened with its abstract and timing views -------------------------------------------
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/lane/config.mk" WORK_HOME="$run" NUM_CORES="$cores" generate_abstract

# ---- the top, with eight lanes -----------------------------------------------------------------------
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" NUM_CORES="$cores" "${2:-finish}"
