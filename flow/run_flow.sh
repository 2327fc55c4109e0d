#!/usr/bin/env bash
# Controller OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"
cores=2
start=$(date +%s)

# Check the tools
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "ERROR: $tool not found"; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "ERROR: no OpenROAD-flow-scripts in $flow_home"; exit 1; }

# Start from an empty folder
# Make would keep stages whose inputs it does not track, such as the SDC and this configuration.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores)
results="$work/results/ihp-sg13g2/figduo_ctrl/base"
logs="$work/logs/ihp-sg13g2/figduo_ctrl/base"

# Run the stages
for stage in synth floorplan place cts route finish; do
  echo "== $stage ($(( $(date +%s) - start )) s)"
  if ! "${flow[@]}" "$stage" >> "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "ERROR: the flow failed at $stage, log in $work/flow.log"
    exit 1
  fi
done

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || { echo "ERROR: no $file after the flow"; exit 1; }
done
cells=$(awk '$3 == "cells" { print $1; exit }' "$work/reports/ihp-sg13g2/figduo_ctrl/base/synth_stat.txt")
echo "synthesised cells: $cells"

# Read one RESULT line of a report, or stop
result() {
  local value
  value="$(awk -v key="$2" '$1 == "RESULT" && $2 == key { print $3 }' "$1")"
  if ! [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
    echo "ERROR: no RESULT $2 in $1" >&2
    exit 1
  fi
  echo "$value"
}

# Time each corner in a session of its own
setup_worst=""
hold_worst=""
for corner in slow fast; do
  case $corner in
    slow) lib="$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  echo "== timing at $corner"
  report="$work/timing_$corner.rpt"
  if ! FINAL_ODB="$results/6_final.odb" FINAL_SPEF="$results/6_final.spef" CORNER_LIB="$lib" \
       CONSTRAINT_SDC="$root/flow/constraint.sdc" \
       openroad -no_init -exit -threads $cores "$root/flow/report_corner.tcl" > "$report" 2>&1; then
    tail -n 20 "$report"
    echo "ERROR: timing at $corner failed, report in $report"
    exit 1
  fi
  if grep -qiE '^\[?(error|warning)' "$report"; then
    grep -iE '^\[?(error|warning)' "$report"
    echo "ERROR: timing at $corner reported a problem, report in $report"
    exit 1
  fi
  for kind in unannotated "partially unannotated"; do
    grep -q "^Found 0 $kind drivers" "$report" || {
      echo "ERROR: nets without parasitics at $corner, report in $report"; exit 1; }
  done
  setup=$(result "$report" setup_slack)
  hold=$(result "$report" hold_slack)
  awk -v a="$setup" -v b="$hold" 'BEGIN { exit !(a > -1000 && a < 1000 && b > -1000 && b < 1000) }' || {
    echo "ERROR: no constrained paths at $corner, report in $report"; exit 1; }
  echo "$corner corner: setup slack $setup ns, hold slack $hold ns"
  setup_worst=$(awk -v a="$setup" -v b="${setup_worst:-$setup}" 'BEGIN { print (a < b) ? a : b }')
  hold_worst=$(awk -v a="$hold" -v b="${hold_worst:-$hold}" 'BEGIN { print (a < b) ? a : b }')
done

# Count the detailed-route violations
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || { echo "ERROR: no violation count in $logs/5_2_route.json"; exit 1; }

echo "== flow done in $(( $(date +%s) - start )) s wall time, output in $work"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
echo "route_violations = $violations"
