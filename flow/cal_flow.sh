#!/usr/bin/env bash
set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: flow/cal_flow.sh WORK_DIR" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for path in "$FLOW_HOME/Makefile" "$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" \
    "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" /opt/signoff/sdc.tcl; do
    if [[ ! -f $path ]]; then
        echo "cal_flow: $path is missing" >&2
        exit 1
    fi
done

# A leftover run would leave make nothing to do, so every run starts afresh.
orfs=$work/orfs
rm -rf "$orfs" "$work/flow.log" "$work/antenna.log" "$work"/timing_*.log
mkdir -p "$orfs/home"

fail() {
    echo "cal_flow: $*" >&2
    exit 1
}

# FLOW
# Two threads at most, since CI runs this beside one-thread simulations. The
# tools get a HOME of their own, so that no dotfile of the caller is read.
start=$SECONDS
HOME=$orfs/home make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$orfs" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || fail "the flow failed, see $work/flow.log"
echo "cal_flow: flow done in $((SECONDS - start)) s" >&2

results=$orfs/results/sky130hd/rx_cal/base
reports=$orfs/reports/sky130hd/rx_cal/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "$results/$file is missing"
done

# VIOLATIONS
# The markers that detailed routing left in its DRC report, plus the nets that
# check_antennas finds on the final database.
drc_report=$reports/5_route_drc.rpt
route_log=$orfs/logs/sky130hd/rx_cal/base/5_2_route.log
[[ -f $drc_report ]] || fail "$drc_report is missing"
route_count=$(sed -n 's/.*Number of violations = \([0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[[ $route_count =~ ^[0-9]+$ ]] || fail "no final marker count in $route_log"
drc_markers=$(grep -c 'violation type:' "$drc_report" || true)
((drc_markers == route_count)) ||
    fail "$drc_report holds $drc_markers markers where detailed routing counted $route_count"

CAL_ODB=$results/6_final.odb openroad -no_init -threads 2 -exit "$flow_dir/antenna.tcl" \
    > "$work/antenna.log" 2>&1 || fail "check_antennas failed, see $work/antenna.log"
antenna_nets=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\./\1/p' "$work/antenna.log")
[[ $antenna_nets =~ ^[0-9]+$ ]] || fail "no antenna count in $work/antenna.log"

# TIMING
# Each corner alone on the routed design and its extracted parasitics.
declare -A setup hold
for corner in ss_100C_1v60 ff_n40C_1v95; do
    log=$work/timing_$corner.log
    CAL_LIB=$lib_dir/sky130_fd_sc_hd__$corner.lib CAL_ODB=$results/6_final.odb \
        CAL_SPEF=$results/6_final.spef CAL_SDC_FILE=$flow_dir/rx_cal.sdc \
        openroad -no_init -threads 2 -exit "$flow_dir/final_timing.tcl" > "$log" 2>&1 ||
        fail "timing at $corner failed, see $log"
    setup[$corner]=$(sed -n 's/^setup_slack_ns //p' "$log")
    hold[$corner]=$(sed -n 's/^hold_slack_ns //p' "$log")
    for value in "${setup[$corner]}" "${hold[$corner]}"; do
        [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no slack figure in $log"
    done
done

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0 ? a : b) }'
}

echo "violations = $((drc_markers + antenna_nets))"
echo "setup_slack_ns = $(worst "${setup[ss_100C_1v60]}" "${setup[ff_n40C_1v95]}")"
echo "hold_slack_ns = $(worst "${hold[ss_100C_1v60]}" "${hold[ff_n40C_1v95]}")"
