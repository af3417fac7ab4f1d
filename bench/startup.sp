whole converter, start-up from a 100 ns supply ramp

.include netlist/sar_adc.spice
.include bench/conditions.spice
.include bench/whole_converter.spice
.include bench/stimulus_startup.spice

.save v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0)
+ v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
.tran 1n {stop_ns*1n}

.control
run
wrdata rails.txt v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0)
+ v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
.endc

.end
