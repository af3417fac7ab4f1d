model_lag: both samplers and sar_cdac tracking a near-Nyquist sine at 16 MS/s

.include bench/conditions.spice
.include netlist/sar_sampler.spice
.include netlist/sar_cdac.spice
.include netlist/sar_comparator.spice

* The model bench adds the bottom-plate sources (dp_s7..dp_s1, dn_s7..dn_s1), which
* hold each window's code from 3 ns after track falls to 0.5 ns after it rises again,
* as the sequencer leaves them.

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
xrefs vrefp vrefn vcm vss bench_references

* TRACK
* Six windows of 15.625 ns every 62.5 ns from 10 ns, the control's timing at 16 MS/s.
.param period=62.5n window=15.625n first=10n
vtrack track_s vss pulse(0 {vdd} {first - 50p} 100p 100p {window - 100p} {period})
xbuf_track track_s track vdd vss bench_buffer
xtrack_load track vdd vss bench_track_load

* INPUT
* -1 dBFS of the nominal 2 Vpp at 29/64 of the sample rate. The window advances 163
* degrees of the sine each period, so six windows close at levels spread over the
* whole swing, each at a different slope.
.param amplitude={0.5 * 10**(-1/20)} fin={16e6 * 29 / 64}
vsrcp srcp vss sin({vcm_v} {amplitude} {fin})
vsrcn srcn vss sin({vcm_v} {-amplitude} {fin})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* BOTTOM-PLATE DRIVERS
xbuf_dp7 dp_s7 dp7 vdd vss bench_buffer
xbuf_dp6 dp_s6 dp6 vdd vss bench_buffer
xbuf_dp5 dp_s5 dp5 vdd vss bench_buffer
xbuf_dp4 dp_s4 dp4 vdd vss bench_buffer
xbuf_dp3 dp_s3 dp3 vdd vss bench_buffer
xbuf_dp2 dp_s2 dp2 vdd vss bench_buffer
xbuf_dp1 dp_s1 dp1 vdd vss bench_buffer
xbuf_dn7 dn_s7 dn7 vdd vss bench_buffer
xbuf_dn6 dn_s6 dn6 vdd vss bench_buffer
xbuf_dn5 dn_s5 dn5 vdd vss bench_buffer
xbuf_dn4 dn_s4 dn4 vdd vss bench_buffer
xbuf_dn3 dn_s3 dn3 vdd vss bench_buffer
xbuf_dn2 dn_s2 dn2 vdd vss bench_buffer
xbuf_dn1 dn_s1 dn1 vdd vss bench_buffer

* SAMPLERS, DAC AND COMPARATOR LOAD
xsamplerp vinp topp track vdd vss sar_sampler
xsamplern vinn topn track vdd vss sar_sampler
xdac topp topn dp7 dp6 dp5 dp4 dp3 dp2 dp1 dn7 dn6 dn5 dn4 dn3 dn2 dn1 vrefp vrefn vcm vdd vss sar_cdac
xbuf_clkc vss clkc vdd vss bench_buffer
xcomparator topp topn clkc outp outn ready vdd vss sar_comparator

* The held samples are read to well under a millivolt, so the tolerance is as tight as
* the sampling bench's and the step is held to 20 ps.
.option reltol=1e-4

* KLU takes 19 % less time here than the default solver, and the held samples agree
* within 0.2 uV.
.options klu

.control
set num_threads=1
save v(topp) v(topn) v(srcp) v(srcn) v(track)
tran 10p 342n 0 20p
linearize v(topp) v(topn) v(srcp) v(srcn) v(track)
wrdata model_lag.txt v(topp) v(topn) v(srcp) v(srcn) v(track)
.endc

.end
