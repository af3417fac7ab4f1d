whole converter, switched capacitance of the comparator and the sequencer at 16 MS/s

* The metered converter of bench power_blocks, with every net of the two drawn cells
* saved. python/jarasyncsar/energy.py writes the .save lines from signoff's netlist and
* includes them with the harness, the stimulus and the metered top netlist.

.tran 1n {stop_ns*1n}

.control
run
write energy.raw
.endc

.end
