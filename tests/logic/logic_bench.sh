#!/usr/bin/env bash
# SAR logic bench around the model in Icarus
set -euo pipefail
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

echo "logic bench: compiling rtl/inscad_sar.sv and model/inscad_model.sv"
iverilog -g2012 -I tests/logic -o "$folder/logic_bench.vvp" rtl/inscad_sar.sv model/inscad_model.sv tests/logic/logic_bench.sv

echo "logic bench: running with tests/cases/model_ideal.txt"
vvp -n "$folder/logic_bench.vvp" +params=tests/cases/model_ideal.txt | tee "$folder/logic_bench.log"

# Fail unless the bench printed its count exactly once
lines=$(grep -c '^failures = [0-9][0-9]*$' "$folder/logic_bench.log" || true)
if [ "$lines" != 1 ]; then
  echo "logic bench: expected one 'failures = N' line, found $lines"
  exit 1
fi
