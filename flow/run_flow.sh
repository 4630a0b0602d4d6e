#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  Stock OpenROAD flow of nectile_ctrl and its figures
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Every work folder of the flow is under build/, so nothing in FLOW_HOME is
# written. The flow stops at the final report, which writes the routed
# database and its parasitics. The merged GDS is not made, because nothing
# reads it, and the flow's own LVS target fails as installed.
rm -rf "$work"
mkdir -p "$work"
export NECTILE_ROOT=$root
threads=${FLOW_CORES:-2}
report_log=$work/logs/sky130hd/nectile_ctrl/base/6_report.log
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$threads" \
  "$report_log" "$work/results/sky130hd/nectile_ctrl/base/6_final.sdc" >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed, see $work/flow.log" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The flow's finish report gives one worst slack over both corners, so a short
# script of its own timer reports each corner of the routed design alone.
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$threads" \
  RUN_SCRIPT="$root/flow/report_corners.tcl" \
  run >"$work/corners.log" 2>&1 || { tail -20 "$work/corners.log"; exit 1; }
python3 -m nectile.flow_report "$work/reports/sky130hd/nectile_ctrl/base" "$work/logs/sky130hd/nectile_ctrl/base"
