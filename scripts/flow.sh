#!/usr/bin/env bash
set -uo pipefail

cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
liberty=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/frolc_counter/base
reports=$work/reports/sky130hd/frolc_counter/base

die() {
    echo "flow: $*" >&2
    exit 2
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "$liberty" ] || die "no sky130_fd_sc_hd Liberty under $liberty"
for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || die "$tool not found"
done

export TMPDIR=/tmp
export FROLC_SDC=$root/flow/constraint.sdc

rm -rf "$work"
mkdir -p "$work/timing"

failures=0
declare -A figure

# STOCK FLOW
# make runs in the work folder, so that nothing lands in FLOW_HOME.
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" "FLOW_HOME=$FLOW_HOME"
      "DESIGN_CONFIG=$root/flow/config.mk" "WORK_HOME=$work" NUM_CORES=2)

for stage in synth floorplan place cts route finish; do
    if [ "$failures" -gt 0 ]; then
        echo "flow: $stage not run" >&2
        failures=$((failures + 1))
    elif ! "${orfs[@]}" "$stage" > "$work/$stage.log" 2>&1; then
        tail -20 "$work/$stage.log" >&2
        echo "flow: $stage failed, see $work/$stage.log" >&2
        failures=$((failures + 1))
    fi
done

# SIGN-OFF TIMING
# One corner a session, so that no clock latency mixes corners.
time_corner() {
    local corner=$1 lib=$2 log=$work/timing/$1.log setup hold
    if ! [ -f "$results/6_final.odb" ] || ! [ -f "$results/6_final.spef" ]; then
        echo "flow: no routed design or parasitics for the $corner corner" >&2
        return 1
    fi
    TIMING_LIBERTY=$liberty/$lib TIMING_RESULTS=$results \
        openroad -no_init -no_splash -exit -threads 2 flow/timing.tcl > "$log" 2>&1 \
        || { tail -20 "$log" >&2; echo "flow: timing at the $corner corner failed" >&2; return 1; }
    setup=$(sed -n 's/^worst slack max \(-\?[0-9][0-9.]*\)$/\1/p' "$log")
    hold=$(sed -n 's/^worst slack min \(-\?[0-9][0-9.]*\)$/\1/p' "$log")
    [ -n "$setup" ] && [ -n "$hold" ] \
        || { echo "flow: no worst slack in $log" >&2; return 1; }
    figure[setup_slack_${corner}_ns]=$setup
    figure[hold_slack_${corner}_ns]=$hold
}

time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib || failures=$((failures + 1))
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib || failures=$((failures + 1))

# ROUTE VIOLATIONS
# The router's last count must agree with its report, which stays empty
# when the route is clean.
route_log=$work/logs/sky130hd/frolc_counter/base/5_2_route.log
drc=$reports/5_route_drc.rpt
if [ -f "$route_log" ] && [ -f "$drc" ]; then
    counted=$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -1)
    listed=$(grep -c '^ *violation type' "$drc")
    if [ -n "$counted" ] && [ "$counted" -eq "$listed" ]; then
        figure[route_violations]=$counted
    else
        echo "flow: router counted '${counted}' violations and listed $listed in $drc" >&2
        failures=$((failures + 1))
    fi
else
    echo "flow: no detailed-route log or report under $work" >&2
    failures=$((failures + 1))
fi

# FIGURES
names=(setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns route_violations)
for name in "${names[@]}"; do
    [ -n "${figure[$name]:-}" ] || [ "$failures" -gt 0 ] || die "$name missing with every step passed"
done

echo "flow: $SECONDS s" >&2
echo "failures = $failures"
for name in "${names[@]}"; do
    [ -z "${figure[$name]:-}" ] || echo "$name = ${figure[$name]}"
done

[ "$failures" -eq 0 ]
