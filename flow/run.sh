#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/dm_ctrl/base

# FLOW
export PROJECT_ROOT=$root
export NUM_CORES=2
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log" >&2
    echo "the flow stopped; see $work/flow.log" >&2
    exit 1
}
for file in 6_final.odb 6_final.spef 6_final.v; do
    [[ -s $results/$file ]] || { echo "the flow wrote no $file" >&2; exit 1; }
done

# TIMING
slack() {
    local corner=$1 lib=$2 log=$work/timing_$1.log value
    FLOW_LIB=$lib FLOW_RESULTS=$results FLOW_SDC=$root/flow/dm_ctrl.sdc \
        openroad -threads 2 -no_init -no_splash -exit flow/timing.tcl >"$log" 2>&1 || {
        tail -20 "$log" >&2
        echo "timing at the $corner corner did not run" >&2
        exit 1
    }
    value=$(sed -n 's/^worst_slack = \(-\{0,1\}[0-9.]*\)$/\1/p' "$log")
    [[ -n $value ]] || { echo "timing at the $corner corner printed no slack" >&2; exit 1; }
    grep '^note:' "$log" >&2 || true
    echo "$value"
}
slow=$(slack slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(slack fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")

# ROUTING
# The router's last count must be read, and its report must agree with it.
route_log=$work/logs/ihp-sg13g2/dm_ctrl/base/5_2_route.log
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$route_log" 2>/dev/null | tail -1)
[[ -n $violations ]] || { echo "no violation count in $route_log" >&2; exit 1; }
drc_report=$work/reports/ihp-sg13g2/dm_ctrl/base/5_route_drc.rpt
[[ -f $drc_report ]] || { echo "the router wrote no $drc_report" >&2; exit 1; }
listed=$(grep -c '^violation type' "$drc_report" || true)
(( listed == violations )) || {
    echo "the router counted $violations violations and listed $listed" >&2
    exit 1
}

cells=$(grep -c '^ *sg13g2_' "$results/6_final.v" || true)
echo "note: $cells cells in 6_final.v, flow and timing in $SECONDS s" >&2
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "violations = $violations"
