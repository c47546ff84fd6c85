#!/usr/bin/env bash
# ============================================================================
# run.sh
# Stock OpenROAD flow of tune_fsm into build/flow
# ============================================================================
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kits}"
cd "$(dirname "$0")/.."
root=$PWD

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export WORK_HOME="$root/build/flow"
export NUM_CORES="${NUM_CORES:-2}"

rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"
cd "$WORK_HOME"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1 || {
    tail -n 40 flow.log
    echo "flow failed, log in $WORK_HOME/flow.log"
    exit 1
}
test -f results/ihp-sg13g2/tune_fsm/base/6_final.v
echo "flow done: $WORK_HOME/results/ihp-sg13g2/tune_fsm/base"
