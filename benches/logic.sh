#!/usr/bin/env bash
# Correlator logic bench
set -euo pipefail
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set: run this bench through signoff}

# check the simulators
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic: $tool is not on PATH" >&2; exit 1; }
done
echo "logic: $(iverilog -V 2>&1 | head -n 1)"

# write the streams
python3 -m prowl_wake.wake_streams "$out/streams.txt"

# run the testbench on them
iverilog -g2012 -o "$out/bench.vvp" rtl/wake_corr.sv benches/wake_corr_tb.sv
vvp -n "$out/bench.vvp" +streams="$out/streams.txt" +vcd="$out/bench.vcd"

# run the reset test
iverilog -g2012 -o "$out/reset.vvp" rtl/wake_corr.sv benches/wake_corr_reset_tb.sv
vvp -n "$out/reset.vvp"
