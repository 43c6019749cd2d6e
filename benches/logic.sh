#!/usr/bin/env bash
# Calibration logic bench
set -u -o pipefail

run_dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run_dir"

# Compile the logic with its testbench
echo "compiling rtl/trim_cal.sv with benches/trim_cal_tb.sv"
if ! iverilog -g2012 -Wall -o "$run_dir/trim_cal_tb.vvp" rtl/trim_cal.sv benches/trim_cal_tb.sv; then
    echo "compilation failed" >&2
    exit 1
fi

# Run the searches
echo "running trim_cal_tb"
if ! vvp -n "$run_dir/trim_cal_tb.vvp" | tee "$run_dir/trim_cal_tb.log"; then
    echo "simulation failed" >&2
    exit 1
fi

# Check that both figures were printed
for figure in failures unknown_outputs; do
    if [ "$(grep -cE "^$figure = [0-9]+$" "$run_dir/trim_cal_tb.log")" != 1 ]; then
        echo "no single $figure line in the log" >&2
        exit 1
    fi
done
