#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# stock flow, run from build/flow so that nothing lands in FLOW_HOME
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_HOME="$FLOW_HOME" NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1 || {
    tail -n 40 flow.log
    echo "flow failed, log in $work/flow.log"
    exit 1
}
echo "flow took $(( $(date +%s) - start )) s"
