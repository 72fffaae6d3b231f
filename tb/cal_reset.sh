#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_DIR" >&2
    exit 2
fi
run_dir=$1
mkdir -p "$run_dir"

iverilog -g2012 -Wall -s cal_reset -o "$run_dir/cal_reset.vvp" rtl/rx_cal.sv tb/cal_reset.sv
vvp -n "$run_dir/cal_reset.vvp" > "$run_dir/cal_reset.log"

# Unknown outputs are a figure, not a failure of the script, which fails only when
# the compile or the simulation breaks or the figure is missing.
grep '^UNKNOWN ' "$run_dir/cal_reset.log" >&2 || true
grep -E '^[a-z0-9_]+ = ' "$run_dir/cal_reset.log"
grep -q '^unknown_outputs = [0-9]*$' "$run_dir/cal_reset.log"
