whole converter, conversion time beside code edges

.include netlist/sar_adc.spice
.include bench/conditions.spice
.include bench/whole_converter.spice
.include bench/stimulus_conversion.spice

.save v(track) v(done) v(xadc.clkc) v(xadc.xsamplep.gate) v(xadc.xsamplen.gate)
+ v(vinp) v(vinn) v(xadc.topp) v(xadc.topn)
.tran 1n {stop_ns*1n}

.control
run
wrdata conversion.txt v(track) v(done) v(xadc.clkc) v(xadc.xsamplep.gate) v(xadc.xsamplen.gate)
+ v(vinp) v(vinn) v(xadc.topp) v(xadc.topn)
.endc

.end
