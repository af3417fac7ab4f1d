whole converter, waveforms of one conversion for the datasheet

.include netlist/sar_adc.spice
.include bench/conditions.spice
.include bench/whole_converter.spice
.include bench/stimulus_conversion.spice

.csparam half_vdd={vdd/2}

* Conversion 1 (the first that the control reports) takes 1/8 LSB above mid scale,
* so its sign decision is the slow one; the run stops once it is done.
.save v(track) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(done)
.tran 1n 175n

.control
run
wrdata waveforms.txt v(track) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(done)
meas tran closed when v(track)=$&half_vdd fall=1 from=100n
meas tran finished when v(done)=$&half_vdd rise=1 from=100n
let conversion_ns = (finished - closed) * 1e9
echo "conversion_ns = $&conversion_ns"
.endc

.end
