#!/usr/bin/env bash
# Runs the reset test of the calibration and scan logic in Icarus.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?run folder not given}}/reset_build")
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/empac_reset_tb.vvp" "$root/tb/empac_reset_tb.sv" \
  "$root/rtl/empac_cal.sv" "$root/rtl/empac_scan.sv" "$root/rtl/empac_logic.sv" 2>&1 | tee "$work/iverilog.log"

# vvp exits 0 after $fatal, so the log is read for the error and the count.
vvp -n "$work/empac_reset_tb.vvp" | tee "$work/run.log"
if grep -q -E '^(Error|FATAL)' "$work/run.log"; then
  echo "the reset test stopped on an error"
  exit 1
fi
grep -q '^unknown_outputs = [0-9]' "$work/run.log" || { echo "the reset test ended without its count"; exit 1; }
