#!/usr/bin/env bash
# moltap logic through the stock OpenROAD flow

set -euo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

# check the environment
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set: point it at the OpenROAD flow's flow/ folder"
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME=$FLOW_HOME holds no Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "PDK_ROOT=$PDK_ROOT holds no ihp-sg13g2"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
config="$root/flow/config.mk"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)

# start from an empty folder, so that make reuses nothing of an older run
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# synthesis to detailed routing and the final reports
# GDS streaming is left out because no row reads it. The flow's make lvs fails as installed.
echo "flow: synthesis, floorplan, placement, clock tree, routing (log in build/flow/flow.log)"
results=$("${orfs[@]}" print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
logs=$("${orfs[@]}" print-LOG_DIR | sed -n 's/^LOG_DIR: //p')
reports=$("${orfs[@]}" print-REPORTS_DIR | sed -n 's/^REPORTS_DIR: //p')
[ -n "$results" ] && [ -n "$logs" ] && [ -n "$reports" ] || fail "the flow gave no results, log or report folder"
if ! "${orfs[@]}" "$logs/6_report.log" >flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "the OpenROAD flow failed (build/flow/flow.log)"
fi
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# time and power each corner in its own session
for corner in slow fast typ; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$("${orfs[@]}" "print-$key" | sed -n "s/^$key: //p" | awk '{print $1}')
  [ -f "$lib" ] || fail "no Liberty for the $corner corner ($key)"
  echo "flow: timing and power at the $corner corner ($(basename "$lib"))"
  if ! MOLTAP_ODB="$results/6_final.odb" MOLTAP_SPEF="$results/6_final.spef" \
       MOLTAP_SDC="$root/flow/moltap_logic.sdc" MOLTAP_LIB="$lib" MOLTAP_CORNER="$corner" \
       openroad -no_splash -no_init -exit -threads 1 "$root/flow/corner_report.tcl" \
       >"$reports/corner_$corner.rpt" 2>&1; then
    tail -n 20 "$reports/corner_$corner.rpt" >&2
    fail "the $corner corner's timing failed"
  fi
done

# figures
cd "$root"
python3 flow/flow_report.py "$work"
