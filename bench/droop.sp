droop: bootstrap charge over a long track window, full-scale step in its last 15 ns

.include bench/conditions.spice
.include netlist/sar_sampler.spice
.include netlist/sar_cdac.spice
.include netlist/sar_comparator.spice

* One track window of track_ns. At low sample rates the window is a whole clock cycle
* of 1/(4 fs), and the boosted gates hold their charge for all of it.
.param track_ns=1000
.param window_ns={track_ns}
.param close_ns={10 + window_ns}
.param step_ns={close_ns - 15}

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
xrefs vrefp vrefn vcm vss bench_references

* TRACK
vtrack track_s vss pwl(0 0 9.95n 0 10.05n {vdd} {close_ns*1n - 50p} {vdd} {close_ns*1n + 50p} 0)
xbuf_track track_s track vdd vss bench_buffer
xtrack_load track vdd vss bench_track_load

* INPUT
* The input sits at -1 V differential for most of the window, so vinp's gate holds
* the lowest boosted level and vinn's the highest, then steps to +1 V 15 ns before
* the window closes, as in the sampling bench.
* The input's common mode is vcm unless a run sets incm_v (range vcm +-100 mV).
.param incm_v={vcm_v}
.param hi={incm_v + 0.5} lo={incm_v - 0.5}
vsrcp srcp vss pwl(0 {lo} {step_ns*1n} {lo} {step_ns*1n + 100p} {hi})
vsrcn srcn vss pwl(0 {hi} {step_ns*1n} {hi} {step_ns*1n + 100p} {lo})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* SAMPLERS, DAC AT VCM AND COMPARATOR LOAD
xsamplerp vinp topp track vdd vss sar_sampler
xsamplern vinn topn track vdd vss sar_sampler
xdac topp topn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vrefp vrefn vcm vdd vss sar_cdac
xbuf_clkc vss clkc vdd vss bench_buffer
xcomparator topp topn clkc outp outn ready vdd vss sar_comparator

.option reltol=1e-4
.csparam stop_s={close_ns*1n + 5n}
.csparam before_step_s={step_ns*1n - 1n}
.csparam read_s={close_ns*1n + 1n}

.control
save v(topp) v(topn) v(srcp) v(srcn) v(vinp) v(vinn) v(xsamplerp.gate) v(xsamplern.gate)
tran 10p $&stop_s

* BOOST DROOP
* Gate drive above the input, each side, 5 ns into the window and 1 ns before the step
let drive_p = v(xsamplerp.gate) - v(vinp)
let drive_n = v(xsamplern.gate) - v(vinn)
meas tran early_p find drive_p at=15n
meas tran late_p find drive_p at=$&before_step_s
meas tran early_n find drive_n at=15n
meas tran late_n find drive_n at=$&before_step_s
let droop_p_mv = (early_p - late_p) * 1000
let droop_n_mv = (early_n - late_n) * 1000
echo "droop_p_mv = $&droop_p_mv"
echo "droop_n_mv = $&droop_n_mv"

* SAMPLING ERROR
* Read 1 ns after the window closes, against the source's open-circuit value
let error = (v(topp) - v(topn)) - (v(srcp) - v(srcn))
meas tran error_v find error at=$&read_s
let error_mv = abs(error_v) * 1000
echo "error_mv = $&error_mv"
.endc

.end
