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

# Groups by instance: the clock network (clock buffers and the two clock gates), the
# registers, the port buffers (inputN and outputN, the track driver among them) and the
# rest of the logic.
python3 - "$log" <<'PYTHON' || { echo "flow: power groups not read from $log" >&2; exit 1; }
import re, sys
patterns = (("clock", r"clkbuf_.*|.*_gate"), ("registers", r".*\$_DFF\w*_"),
            ("ports", r"(input|output)\d+"), ("logic", r".*"))
groups, total = {name: 0.0 for name, _ in patterns}, None
for line in open(sys.argv[1]):
    fields = line.split()
    if len(fields) == 6 and fields[0] == "Total":
        total = float(fields[4])
    elif len(fields) == 5 and re.fullmatch(r"[-+.e0-9]+", fields[3]):
        name = next(name for name, pattern in patterns if re.fullmatch(pattern, fields[4]))
        groups[name] += float(fields[3])
if total is None or sum(groups.values()) == 0:
    sys.exit("no total or instance power")
if abs(sum(groups.values()) - total) > 0.01 * total:
    sys.exit(f"instances add up to {sum(groups.values()):.3e} W against a total of {total:.3e} W")
for name, watts in groups.items():
    print(f"power_{name}_uw = {watts * 1e6:.1f}")
print(f"power_uw = {total * 1e6:.1f}")
PYTHON
