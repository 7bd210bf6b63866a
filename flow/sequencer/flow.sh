#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, then our own timing and DRC figures
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
export NOTCHRX_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export WORK_HOME=${FLOW_WORK:-$root/build/flow}
export TMPDIR=/tmp

# Two threads, to leave the other cores to the simulations
export NUM_CORES=${NUM_CORES:-2}

config=$root/flow/sequencer/config.mk
results=$WORK_HOME/results/sky130hd/sequencer/base
reports=$WORK_HOME/reports/sky130hd/sequencer/base
logs=$WORK_HOME/logs/sky130hd/sequencer/base

# A stale result would be taken as this run's
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"
make -C "$FLOW_HOME" DESIGN_CONFIG="$config" > "$WORK_HOME/make.log" 2>&1 || {
    tail -n 40 "$WORK_HOME/make.log" >&2
    echo "flow: make failed, log in $WORK_HOME/make.log" >&2
    exit 1
}

# Detailed-route DRC and antennas
# The router writes its report even when clean, and its own count in the
# stage metrics must agree with the report.
drc=$reports/5_route_drc.rpt
test -r "$drc" || { echo "flow: no DRC report $drc" >&2; exit 1; }
markers=$(grep -c '^violation type' "$drc" || true)
metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
[[ -n $metric && $metric == "$markers" ]] || {
    echo "flow: DRC report has $markers markers, route metrics say '${metric}'" >&2
    exit 1
}
antennas=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ -n $antennas ]] || { echo "flow: no antenna check in the route log" >&2; exit 1; }
echo "detailed route: $markers DRC markers, $antennas antenna nets"
echo "route_violations = $((markers + antennas))"

# Routed timing, one corner at a time
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    CORNER=$corner LIB=$lib RESULTS=$results \
        openroad -exit -no_init -threads 1 "$root/flow/sequencer/timing.tcl" \
        > "$WORK_HOME/timing_$corner.log" 2>&1 || {
        cat "$WORK_HOME/timing_$corner.log" >&2
        echo "flow: timing failed at $corner" >&2
        exit 1
    }
    grep -E '^(setup|hold)_slack_ns' "$WORK_HOME/timing_$corner.log" | sed "s/^/$corner /; s/ = /: /"
done

# Worst of both corners
awk '$1 == "setup_slack_ns" || $1 == "hold_slack_ns" {
        if (!($1 in worst) || $3 < worst[$1]) worst[$1] = $3; found[$1]++
     }
     END {
        if (found["setup_slack_ns"] != 2 || found["hold_slack_ns"] != 2) exit 1
        printf "setup_slack_ns = %s\nhold_slack_ns = %s\n", worst["setup_slack_ns"], worst["hold_slack_ns"]
     }' "$WORK_HOME"/timing_slow.log "$WORK_HOME"/timing_fast.log || {
    echo "flow: a slack is missing from the timing logs" >&2
    exit 1
}
