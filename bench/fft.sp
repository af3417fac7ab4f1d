whole converter, one phase of the interleaved near-Nyquist record at 16 MS/s

.include netlist/sar_adc.spice
.include bench/conditions.spice
.include bench/whole_converter.spice
.include bench/stimulus_fft.spice

* RUN PHASE
* Run j samples record points 16j to 16j + 15; the sweep sets phase, and the run
* writes it beside its codes so that the record is put together by label.
.param phase=0
.csparam record_phase={phase}

.save v(done)
.tran 1n {stop_ns*1n}

.control
run
echo "$&record_phase" > phase.txt
.endc

.end
