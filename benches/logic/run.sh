#!/usr/bin/env bash
# Controller testbench and reset test in Icarus, built from source in the run folder
set -euo pipefail

out=$(realpath -m "${SIGNOFF_DIR:-build/logic}")
mkdir -p "$out"
sources=(model/column_model.sv rtl/column_ctrl.sv)

for bench in column_ctrl_tb column_ctrl_reset_tb; do
  iverilog -g2012 -Wall -o "$out/$bench.vvp" "benches/logic/$bench.sv" "${sources[@]}"
done

# Each bench prints its own figure and exits non-zero only when it cannot finish.
for bench in column_ctrl_tb column_ctrl_reset_tb; do
  vvp -n "$out/$bench.vvp" | tee "$out/$bench.log"
done
