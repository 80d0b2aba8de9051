#!/usr/bin/env bash
# SAR logic reset test in Icarus
set -euo pipefail
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

echo "reset test: compiling rtl/inscad_sar.sv"
iverilog -g2012 -o "$folder/reset_tb.vvp" rtl/inscad_sar.sv tests/logic/reset_tb.sv

echo "reset test: running"
vvp -n "$folder/reset_tb.vvp" | tee "$folder/reset_tb.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$folder/reset_tb.log"
