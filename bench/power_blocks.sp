whole converter, supply power of each block at 16 MS/s with a -1 dBFS sine

.include bench/conditions.spice
.include bench/whole_converter.spice
.include bench/stimulus_power.spice

.include bench/metered_adc.spice

.save v(vdd) i(vsupply) v(xref.vrefp_s) i(v.xref.vrefp_src) v(xref.vrefn_s) i(v.xref.vrefn_src)
+ v(xref.vcm_s) i(v.xref.vcm_src) i(v.xadc.vsampler) i(v.xadc.vdac) i(v.xadc.vcomparator) i(v.xadc.vsequencer)
.tran 1n {stop_ns*1n}

.control
run
wrdata power_blocks.txt v(vdd) i(vsupply) v(xref.vrefp_s) i(v.xref.vrefp_src) v(xref.vrefn_s) i(v.xref.vrefn_src)
+ v(xref.vcm_s) i(v.xref.vcm_src) i(v.xadc.vsampler) i(v.xadc.vdac) i(v.xadc.vcomparator) i(v.xadc.vsequencer)
.endc

.end
