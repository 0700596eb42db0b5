#!/usr/bin/env bash
# Calibration logic testbench in Icarus
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# Compile and run the self-checking testbench with its reset test
echo "compiling sar_cal testbench"
iverilog -g2012 -Wall -o "$work/sar_cal_tb.vvp" "$root/rtl/sar_cal.sv" "$root/rtl/sar_cal_tb.sv"
echo "running sar_cal testbench"
vvp -n "$work/sar_cal_tb.vvp" | tee "$work/sar_cal_tb.log"

# Report the counts that the testbench prints
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/sar_cal_tb.log" | tail -n 1) || true
unknown=$(grep -E '^x outputs after reset: [0-9]+$' "$work/sar_cal_tb.log" | tail -n 1) || true
if [ -z "$summary" ] || [ -z "$unknown" ]; then
  echo "Error: the testbench did not print its pass count and its reset test"
  exit 1
fi
echo "fails = $(echo "$summary" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')"
echo "x_outputs = ${unknown##*: }"
