#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/control/flow}")/orfs
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/sar_ctrl/base

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow: ORFS stopped, see $work/flow.log" >&2
  exit 1
fi
echo "flow: ORFS ran in $((SECONDS - start)) s"

# ROUTING
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$work/logs/sky130hd/sar_ctrl/base/5_2_route.json") || { echo "flow: no routing record" >&2; exit 1; }
echo "route_violations = $drc"

# TIMING
# OpenSTA reads the routed netlist and its extracted parasitics with one Liberty corner at
# a time. The derates come from the SDC.
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  log=$work/sta_$corner.log
  sta -no_splash -exit /dev/stdin > "$log" 2>&1 <<EOF || { cat "$log"; echo "flow: OpenSTA failed at $corner" >&2; exit 1; }
read_liberty $lib
read_verilog $results/6_final.v
link_design sar_ctrl
read_sdc $root/flow/sar_ctrl.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "setup_slack_${corner}_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [worst_slack -min]]"
EOF
  for check in setup hold; do
    line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log") \
      || { echo "flow: no $check slack at $corner in $log" >&2; exit 1; }
    echo "$line"
  done
done

# POWER
# Activity comes from the gate-level testbench on the routed netlist with unit cell
# delays, and power from the typical Liberty corner with the extracted parasitics.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
activity=$work/activity
mkdir -p "$activity"
cat > "$activity/activity_dump.sv" <<'EOF'
module activity_dump;
  initial begin
    $dumpfile("sar_ctrl.vcd");
    $dumpvars(0, sar_ctrl_tb.control);
  end
endmodule
EOF
(
  cd "$activity"
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o sar_ctrl_tb.vvp -s sar_ctrl_tb -s activity_dump \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" \
    "$root/rtl/sar_adc_model.sv" "$root/tb/sar_ctrl_tb.sv" activity_dump.sv
  vvp -n sar_ctrl_tb.vvp > sar_ctrl_tb.log
) > "$activity/build.log" 2>&1 || { cat "$activity/build.log"; echo "flow: gate-level testbench failed" >&2; exit 1; }
line=$(grep -E "^failures = [0-9]+$" "$activity/sar_ctrl_tb.log") \
  || { echo "flow: the gate-level testbench printed no failures" >&2; exit 1; }
echo "gate_level_$line"

log=$work/power.log
sta -no_splash -exit /dev/stdin > "$log" 2>&1 <<EOF || { cat "$log"; echo "flow: OpenSTA failed on power" >&2; exit 1; }
read_liberty $libs/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $results/6_final.v
link_design sar_ctrl
read_sdc $root/flow/sar_ctrl.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope sar_ctrl_tb/control $activity/sar_ctrl.vcd
report_power -digits 3
report_power -instances [get_cells *] -digits 3
EOF
grep -Eq "^Annotated [1-9][0-9]* pin activities" "$log" \
  || { echo "flow: no activity read from the VCD, see $log" >&2; exit 1; }
total=$(awk '$1 == "Total" && NF == 6 { print $5; exit }' "$log")
python3 -c 'import sys; print(f"power_uw = {float(sys.argv[1]) * 1e6:.1f}")' "$total" 2> /dev/null \
  || { echo "flow: no total power in $log" >&2; exit 1; }
