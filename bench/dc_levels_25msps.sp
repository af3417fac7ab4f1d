whole converter, 32 DC levels at 25 MS/s

.include netlist/sar_adc.spice
.include bench/conditions.spice
.include bench/whole_converter.spice
.include bench/stimulus_25msps.spice

* The codes come from the control's log, so only one node is kept.
.save v(done)
.tran 1n {stop_ns*1n}

.control
run
.endc

.end
