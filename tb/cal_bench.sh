#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_DIR" >&2
    exit 2
fi
run_dir=$1
mkdir -p "$run_dir"

iverilog -g2012 -Wall -s cal_bench -o "$run_dir/cal_bench.vvp" \
    model/model_params.sv model/rx_trim_dac_model.sv model/rx_preamp_model.sv model/rx_sampler_model.sv \
    rtl/rx_cal.sv tb/cal_bench.sv
vvp -n "$run_dir/cal_bench.vvp" +params=tests/cases/model_params_example.txt > "$run_dir/cal_bench.log"

# Failed checks are a figure, not a failure of the script, which fails only when
# the compile or the simulation breaks or the figure is missing.
grep '^FAIL ' "$run_dir/cal_bench.log" >&2 || true
grep -E '^[a-z0-9_]+ = ' "$run_dir/cal_bench.log"
grep -q '^failures = [0-9]*$' "$run_dir/cal_bench.log"
