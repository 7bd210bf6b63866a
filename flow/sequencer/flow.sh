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

# Routed timing, one corner at a time
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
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

# Keep the timing reports beside the figures when run from sign-off
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    cp "$WORK_HOME"/timing_slow.log "$WORK_HOME"/timing_fast.log "$reports/5_route_drc.rpt" "$SIGNOFF_DIR"/
fi

# Figures
# Route violations are the DRC markers, which must agree with the router's own
# count, and the nets that break the antenna rule.
tclsh "$root/scripts/sequencer_figures.tcl" flow "$reports/5_route_drc.rpt" \
    "$logs/5_2_route.json" "$logs/5_2_route.log" \
    "$WORK_HOME/timing_slow.log" "$WORK_HOME/timing_fast.log"
