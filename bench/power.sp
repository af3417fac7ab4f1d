whole converter, power at 16 MS/s with a -1 dBFS sine

.include netlist/sar_adc.spice
.include bench/conditions.spice
.include bench/whole_converter.spice
.include bench/stimulus_power.spice

.save v(vdd) i(vsupply) v(xref.vrefp_s) i(v.xref.vrefp_src) v(xref.vrefn_s) i(v.xref.vrefn_src)
+ v(xref.vcm_s) i(v.xref.vcm_src)
.tran 1n {stop_ns*1n}

.control
run
wrdata power.txt v(vdd) i(vsupply) v(xref.vrefp_s) i(v.xref.vrefp_src) v(xref.vrefn_s) i(v.xref.vrefn_src)
+ v(xref.vcm_s) i(v.xref.vcm_src)
.endc

.end
