#!/usr/bin/env bash
# controller bench and reset test; prints failures and unknown_outputs
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

verilator --binary --timing -j 2 --Mdir "$work/verilator" --top-module catcal_ctrl_tb \
    tb/catcal_ctrl_tb.sv rtl/catcal_ctrl.sv > "$work/verilator_build.log" 2>&1
"$work/verilator/Vcatcal_ctrl_tb" > "$work/bench.log"
grep -E '^(FAIL|failures = [0-9]+$)' "$work/bench.log" | tail -n 20
grep -qE '^failures = [0-9]+$' "$work/bench.log"

iverilog -g2012 -o "$work/reset_tb" tb/catcal_ctrl_reset_tb.sv rtl/catcal_ctrl.sv
vvp -n "$work/reset_tb" > "$work/reset.log"
grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log"
