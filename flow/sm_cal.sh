#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
results=$work/results/sky130hd/sm_cal/base
reports=$work/reports/sky130hd/sm_cal/base
mkdir -p "$work"

export SKYMARGIN_ROOT=$root
export SM_CAL_SDC=$root/flow/sm_cal/constraint.sdc
export SM_CAL_RESULTS=$results

fail() {
    echo "flow: $1" >&2
    exit 1
}

# FLOW
# The flow's own log stays out of stdout, where every "name = number" line is a figure.
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/sm_cal/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb"

# ROUTING
drc=$reports/5_route_drc.rpt
route_log=$work/logs/sky130hd/sm_cal/base/5_2_route.log
[ -f "$route_log" ] || fail "no detailed routing log"
[ -f "$drc" ] || fail "no detailed routing report"
violations=$(grep -c '^ *violation type' "$drc" || true)
last=$(grep 'Number of violations' "$route_log" | tail -n 1 | grep -o '[0-9]\+' | tail -n 1)
[ "$last" = "$violations" ] || fail "the router's log ends at ${last:-no count} violations, its report lists $violations"

# TIMING
setup=()
hold=()
for corner in slow fast; do
    log=$work/timing_$corner.log
    if ! SM_CAL_CORNER=$corner openroad -no_init -exit "$root/flow/sm_cal/timing.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner stopped, see $log"
    fi
    grep -q '^\[ERROR' "$log" && fail "timing at the $corner corner reported an error, see $log"
    max=$(awk '$1 == "worst" && $2 == "slack" && $3 == "max" {print $4}' "$log")
    min=$(awk '$1 == "worst" && $2 == "slack" && $3 == "min" {print $4}' "$log")
    [[ $max =~ ^-?[0-9.]+$ && $min =~ ^-?[0-9.]+$ ]] || fail "no worst slack at the $corner corner in $log"
    setup+=("$max")
    hold+=("$min")
done

# RESET TEST ON THE ROUTED NETLIST
# The kit's functional cell models with a unit delay of 0.1 ns, inside the test's allowance
# of 1 ns from a reset edge to the outputs.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=$results/6_final.v
[ -f "$netlist" ] || fail "no 6_final.v"
log=$work/reset_netlist.log
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY='#0.1' -o "$work/reset_netlist.vvp" \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" \
        "$root/benches/logic/sm_cal_reset_tb.sv" > "$log" 2>&1 \
    || ! vvp -n "$work/reset_netlist.vvp" >> "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "the reset test on the routed netlist stopped, see $log"
fi
unknown=$(awk '$1 == "unknown_outputs" && $2 == "=" {print $3}' "$log")
[[ $unknown =~ ^[0-9]+$ ]] || fail "no count of unknown outputs in $log"
grep '^unknown output bit' "$log" >&2 || true

smallest() {
    printf '%s\n' "$@" | sort -g | head -n 1
}

echo "route_violations = $violations"
echo "setup_slack_ns = $(smallest "${setup[@]}")"
echo "hold_slack_ns = $(smallest "${hold[@]}")"
echo "unknown_outputs = $unknown"
