#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export SABSAR_SDC="$root/flow/sar_ctrl.sdc"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# stock flow, run from build/flow so that nothing lands in FLOW_HOME
TIMEFORMAT="%R %U %S"
if ! { time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_HOME="$FLOW_HOME" NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1; } 2> flow_time.txt; then
    tail -n 40 flow.log
    echo "flow failed, log in $work/flow.log"
    exit 1
fi
read -r wall user system < flow_time.txt
echo "wall_minutes = $(awk -v t="$wall" 'BEGIN { printf "%.2f", t / 60 }')"
echo "cpu_minutes = $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.2f", (u + s) / 60 }')"

# sign-off timing of the routed block, one corner a session so that no corner's latency leaks into another's checks
export FLOW_RESULTS="$work/results/ihp-sg13g2/sar_ctrl/base"
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
time_corner() {
    FLOW_LIBERTY="$lib/$2" openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "timing_$1.log" 2>&1 || {
        tail -n 20 "timing_$1.log"
        echo "timing at the $1 corner failed, log in $work/timing_$1.log"
        exit 1
    }
}
time_corner slow sg13g2_stdcell_slow_1p08V_125C.lib
time_corner fast sg13g2_stdcell_fast_1p32V_m40C.lib

reports="$work/reports/ihp-sg13g2/sar_ctrl/base"
python3 "$root/flow/figures.py" --route-log "$work/logs/ihp-sg13g2/sar_ctrl/base/5_2_route.log" \
    --drc-report "$reports/5_route_drc.rpt" --slow timing_slow.log --fast timing_fast.log \
    --table clock_to_output.txt

# decisions sampled once: the registers and latches that cmp reaches through logic
python3 "$root/flow/samplers.py" --netlist "$FLOW_RESULTS/6_final.v" --liberty "$lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
    --module sar_ctrl --port cmp --decisions 10
