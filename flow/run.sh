#!/usr/bin/env bash
# Places and routes empac_logic in the kit's stock flow and times the result at each corner alone.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?run folder not given}/flow}")
mkdir -p "$work"

for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
test -d "${FLOW_HOME:?FLOW_HOME is not set}" || { echo "missing flow: $FLOW_HOME"; exit 1; }

# FLOW
# One thread, so that the flow fits beside the other benches.
report_log="$work/logs/sky130hd/empac_logic/base/6_report.log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    "$report_log" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the flow failed; its log is $work/flow.log"
  exit 1
fi

# TIMING
# Each corner is timed alone on the final database, with parasitics extracted by OpenRCX.
results="$work/results/sky130hd/empac_logic/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow fast; do
  case "$corner" in
    slow) lib="$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
    fast) lib="$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
  esac
  FLOW_ODB="$results/6_final.odb" FLOW_LIB="$lib" EMPAC_SDC="$root/flow/empac_logic.sdc" \
    RCX_RULES="$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules" \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" >"$work/slack_$corner.log" 2>&1 \
    || { tail -n 20 "$work/slack_$corner.log"; echo "timing at $corner failed"; exit 1; }
done

# FIGURES
python3 -m empac.flow "$work"
