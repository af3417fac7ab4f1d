#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
top=${1:?usage: tb/run.sh sar_ctrl_tb or sar_ctrl_reset_tb}
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/control/$top}")

case $top in
  sar_ctrl_tb)       sources=(rtl/sar_ctrl.sv rtl/sar_adc_model.sv tb/sar_ctrl_tb.sv); figure=failures ;;
  sar_ctrl_reset_tb) sources=(rtl/sar_ctrl.sv tb/sar_ctrl_reset_tb.sv); figure=unknown_outputs ;;
  *) echo "tb/run.sh: no testbench $top" >&2; exit 2 ;;
esac

mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" "${sources[@]/#/$root/}"
cd "$work"
vvp -n "$top.vvp" | tee "$top.log"
grep -Eq "^$figure = [0-9]+$" "$top.log" || { echo "tb/run.sh: $top printed no $figure" >&2; exit 1; }
