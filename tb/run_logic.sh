#!/usr/bin/env bash
# Builds the logic testbench from the tree as it stands and runs it.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?run folder not given}}/logic_build")
command -v verilator >/dev/null || { echo "missing tool: verilator"; exit 1; }

rm -rf "$work"
mkdir -p "$work"
# The bench runs in well under a second, so the C++ is compiled without optimisation: the build
# is about a quarter cheaper, and the bench prints the same.
if ! verilator --binary -j 1 --top-module empac_logic_tb -Wno-fatal -Mdir "$work" \
    -MAKEFLAGS OPT_FAST=-O0 -MAKEFLAGS OPT_SLOW=-O0 -MAKEFLAGS OPT_GLOBAL=-O0 \
    -o empac_logic_tb "$root/rtl/empac_cal.sv" "$root/rtl/empac_scan.sv" "$root/rtl/empac_logic.sv" \
    "$root/model/empac_model.sv" "$root/tb/empac_logic_tb.sv" >"$work/verilator.log" 2>&1; then
  tail -n 30 "$work/verilator.log"
  echo "Verilator did not build the logic testbench"
  exit 1
fi

"$work/empac_logic_tb" | tee "$work/run.log"
grep -q '^failures = [0-9]' "$work/run.log" || { echo "the testbench ended without its count"; exit 1; }
