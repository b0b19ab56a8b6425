#!/bin/sh
# ==============================================================================
# run.sh    Stock OpenROAD flow of adc_ctrl, then its timing report
# ==============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/adc_ctrl/base
threads=${FLOW_THREADS:-2}
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# ------------------------------------------------------------------ stale work area
# The stock flow tracks the RTL but not its own settings, so any newer input
# starts the flow again from synthesis.
inputs="$root/rtl/adc_ctrl.sv $root/flow/config.mk $root/flow/adc_ctrl.sdc $root/flow/cts_post.tcl"
if [ -e "$results/6_final.odb" ]; then
    for input in $inputs; do
        if [ "$input" -nt "$results/6_final.odb" ]; then
            rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/report"
            break
        fi
    done
fi

# ------------------------------------------------------------------ flow
# The work area stays in the build tree, because $FLOW_HOME need not be
# writable. KLayout keeps its settings under HOME, so the flow gets an empty
# one of its own.
mkdir -p "$work/home"
export HOME="$work/home"
make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$threads" finish

# ------------------------------------------------------------------ report
report=$work/report
mkdir -p "$report"
if [ ! -e "$report/timing.txt" ] || [ "$results/6_final.odb" -nt "$report/timing.txt" ] \
        || [ "$root/flow/report.tcl" -nt "$report/timing.txt" ]; then
    rm -f "$report/timing.txt"
    FLOW_RESULTS=$results FLOW_REPORT=$report FLOW_SDC=$root/flow/adc_ctrl.sdc \
        openroad -exit -no_init -threads "$threads" "$root/flow/report.tcl" \
        > "$report/report.log" 2>&1 || { cat "$report/report.log"; exit 1; }
fi
