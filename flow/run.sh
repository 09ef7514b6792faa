#!/usr/bin/env bash
# ==============================================================================
# run.sh  controller through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ] || { [ $# -eq 2 ] && [ "$2" != --supply ]; }; then
    echo "usage: flow/run.sh OUTPUT_FOLDER [--supply]" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell
[ -f "$flow_home/Makefile" ] || { echo "run.sh: no OpenROAD flow at $flow_home" >&2; exit 1; }
flow=(make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      FLOW_ROOT="$root" WORK_HOME="$work" NUM_CORES=2)

# Stock flow, from a clean folder so that no stale stage is reused
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$(date +%s)
"${flow[@]}" finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow stopped (see $work/flow.log)" >&2
    exit 1
}
echo "run.sh: flow finished in $(( $(date +%s) - start )) s"

# Each corner timed on its own
export FLOW_RESULTS="$work/results/ihp-sg13g2/controller/base" FLOW_OUTPUT="$work"
export CONTROLLER_SDC="$root/flow/constraint.sdc"
export SLOW_LIB_FILES FAST_LIB_FILES
SLOW_LIB_FILES=$("${flow[@]}" print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
FAST_LIB_FILES=$("${flow[@]}" print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
for corner in slow fast; do
    FLOW_CORNER=$corner openroad -exit -no_init "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 || {
        echo "run.sh: timing at the $corner corner failed (see $work/report_$corner.log)" >&2
        exit 1
    }
done

# Routed netlist as a subcircuit
python3 "$root/scripts/verilog_to_spice.py" "$work/controller.v" --top controller \
    --cells "$cells/spice/sg13g2_stdcell.spice" --liberty "$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
    --ports "CLK RST_N TEST CHOP_EN STEP_ON READ_OFF READ_ON" -o "$work/controller.spice"

# Figures
if [ $# -eq 2 ]; then
    python3 "$root/flow/supply.py" "$work"
fi
python3 "$root/flow/results.py" "$work" ${2:+"$2"}
