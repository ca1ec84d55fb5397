#!/usr/bin/env bash
# The self-test logic through the stock ORFS flow to GDS, then the routed design timed at each corner alone
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export TMPDIR=/tmp
# ORFS runs apart from a calling make and from the project's venv, whose python3 lacks yaml
unset MAKEFLAGS MFLAGS MAKELEVEL
PATH=$(tr ':' '\n' <<< "$PATH" | grep -vx "$root/build/venv/bin" | paste -sd: -)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Fresh ORFS folders
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}
results=$work/results/sky130hd/insdbl_selftest/base
logs=$work/logs/sky130hd/insdbl_selftest/base

# Stock flow
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" finish > "$work/orfs.log" 2>&1; then
    tail -n 20 "$work/orfs.log" >&2
    fail "ORFS stopped, see $work/orfs.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "no $results/$file"
done

# Detailed-route violations of the final route
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
EOF
) || fail "can't read the route's violation count"

# Each corner alone
cat > "$work/sta.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Only drivers without loads may lack parasitics
with_output_to_variable unannotated { report_parasitic_annotation -report_unannotated }
foreach line [split $unannotated "\n"] {
    if {![regexp {^ (\S+)$} $line -> name]} continue
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net eq ""} continue
    if {[llength [get_pins -quiet -of_objects $net -filter "direction==input"]]
        || [llength [get_ports -quiet -of_objects $net]]} {
        error "$name drives a net without parasitics"
    }
}
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path"
}
puts [format "corner_setup_ns = %.3f" $setup]
puts [format "corner_hold_ns = %.3f" $hold]
EOF

declare -A slack
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    log=$work/sta_$corner.log
    CORNER_LIB=$lib RESULTS=$results SDC=$root/flow/selftest.sdc \
        openroad -no_init -no_splash -exit "$work/sta.tcl" > "$log" 2>&1 ||
        fail "timing at the $corner corner stopped, see $log"
    setup=$(sed -n 's/^corner_setup_ns = //p' "$log")
    hold=$(sed -n 's/^corner_hold_ns = //p' "$log")
    [[ -n $setup && -n $hold ]] || fail "no slack in $log"
    slack[$corner]=$(python3 -c "print(f'{min($setup, $hold):.3f}')")
done

echo "route_violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
