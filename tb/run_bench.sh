#!/usr/bin/env bash
# ==============================================================================
# run_bench.sh  Compile and run one controller testbench in Icarus
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bench=${1:?usage: run_bench.sh ctrl_bench|ctrl_reset}
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"

# Sources are named from the root, so messages carry no absolute paths
cd "$root"
case $bench in
  ctrl_bench) sources=(tb/nectile_ctrl_model.sv tb/nectile_ctrl_tb.sv) ;;
  ctrl_reset) sources=(tb/nectile_ctrl_reset.sv) ;;
  *)          echo "run_bench.sh: unknown bench $bench" >&2; exit 2 ;;
esac

iverilog -g2012 -Wall -o "$work/$bench.vvp" rtl/nectile_ctrl.sv "${sources[@]}"
vvp -n "$work/$bench.vvp"
