#!/usr/bin/env bash
# ==============================================================================
# run_bench.sh  Compile and run one controller testbench in Icarus
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bench=${1:?usage: run_bench.sh ctrl_bench|ctrl_reset}
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"

case $bench in
  ctrl_bench) sources=("$root/tb/nectile_ctrl_model.sv" "$root/tb/nectile_ctrl_tb.sv") ;;
  ctrl_reset) sources=("$root/tb/nectile_ctrl_reset.sv") ;;
  *)          echo "run_bench.sh: unknown bench $bench" >&2; exit 2 ;;
esac

iverilog -g2012 -Wall -o "$work/$bench.vvp" "$root/rtl/nectile_ctrl.sv" "${sources[@]}"
vvp -n "$work/$bench.vvp"
