sampling: full-scale steps into both samplers and sar_cdac from code 0 and code 255

.include bench/conditions.spice
.include netlist/sar_sampler.spice
.include netlist/sar_cdac.spice
.include netlist/sar_comparator.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
xrefs vrefp vrefn vcm vss bench_references

* TRACK
* Five 15 ns windows every 30 ns from 10 ns. The first one only sets up the old sample.
vtrack track_s vss pulse(0 {vdd} 9.95n 100p 100p 14.9n 30n)
xbuf_track track_s track vdd vss bench_buffer
* The converter's track net also carries the sequencer's track inverter and wire. With
* only the two samplers on it the buffer's edge overshot vdd by 73 mV at ff, -40 C.
xtrack_load track vdd vss bench_track_load

* INPUT STEPS
* The differential input alternates -1 V, +1 V, -1 V, +1 V, -1 V from window to window
* and moves 3 ns after the window closes, once the sample has been measured. The
* input's common mode is vcm unless a run sets incm_v (range vcm +-100 mV).
.param incm_v={vcm_v}
.param hi={incm_v + 0.5} lo={incm_v - 0.5}
vsrcp srcp vss pwl(0 {lo} 28n {lo} 28.1n {hi} 58n {hi} 58.1n {lo} 88n {lo} 88.1n {hi} 118n {hi} 118.1n {lo})
vsrcn srcn vss pwl(0 {hi} 28n {hi} 28.1n {lo} 58n {lo} 58.1n {hi} 88n {hi} 88.1n {lo} 118n {lo} 118.1n {hi})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* PRESET CODES
* Code 0 after windows 0 and 3, code 255 after windows 1 and 2, so each code is left
* by a rising and by a falling step. Bits drop 0.5 ns after track rises, as the
* sequencer clears them, once the switches have closed.
* After windows 2 and 3 these codes cross their sample: they move each top plate a
* further half span away from the common mode, which a conversion never does, and at
* an input common mode of vcm + 100 mV park a top plate at 2.0 V under the grounded
* switch gate. With follow_codes=1 each code is instead the one that its sample
* converts to (code 0 after windows 0 and 2, code 255 after windows 1 and 3), so the
* top plates end each hold near the common mode, as in the converter.
.param follow_codes=0
.param second_dn={(118 - 30 * follow_codes) * 1n} second_dp={(88 + 30 * follow_codes) * 1n}
vdn dn_s vss pwl(0 0 28n 0 28.1n {vdd} 40.45n {vdd} 40.55n 0 {second_dn} 0 {second_dn + 0.1n} {vdd}
+ {second_dn + 12.45n} {vdd} {second_dn + 12.55n} 0)
vdp dp_s vss pwl(0 0 58n 0 58.1n {vdd} 70.45n {vdd} 70.55n 0 {second_dp} 0 {second_dp + 0.1n} {vdd}
+ {second_dp + 12.45n} {vdd} {second_dp + 12.55n} 0)
xbuf_dp7 dp_s dp7 vdd vss bench_buffer
xbuf_dp6 dp_s dp6 vdd vss bench_buffer
xbuf_dp5 dp_s dp5 vdd vss bench_buffer
xbuf_dp4 dp_s dp4 vdd vss bench_buffer
xbuf_dp3 dp_s dp3 vdd vss bench_buffer
xbuf_dp2 dp_s dp2 vdd vss bench_buffer
xbuf_dp1 dp_s dp1 vdd vss bench_buffer
xbuf_dn7 dn_s dn7 vdd vss bench_buffer
xbuf_dn6 dn_s dn6 vdd vss bench_buffer
xbuf_dn5 dn_s dn5 vdd vss bench_buffer
xbuf_dn4 dn_s dn4 vdd vss bench_buffer
xbuf_dn3 dn_s dn3 vdd vss bench_buffer
xbuf_dn2 dn_s dn2 vdd vss bench_buffer
xbuf_dn1 dn_s dn1 vdd vss bench_buffer

* SAMPLERS, DAC AND COMPARATOR LOAD
xsamplerp vinp topp track vdd vss sar_sampler
xsamplern vinn topn track vdd vss sar_sampler
xdac topp topn dp7 dp6 dp5 dp4 dp3 dp2 dp1 dn7 dn6 dn5 dn4 dn3 dn2 dn1 vrefp vrefn vcm vdd vss sar_cdac
xbuf_clkc vss clkc vdd vss bench_buffer
xcomparator topp topn clkc outp outn ready vdd vss sar_comparator

* The default reltol moves this sub-millivolt figure by a few tenths of a millivolt,
* so it is tightened. Steps of at most 50 ps keep the run short.
.option reltol=1e-4

* KLU takes 12 % less time here than the default solver, with the same figures.
.options klu

.csparam follow_codes={follow_codes}

.control
save v(vdd) v(topp) v(topn) v(srcp) v(srcn) v(track) v(vinp) v(vinn)
+ v(xsamplerp.gate) v(xsamplerp.top) v(xsamplerp.bot) v(xsamplerp.ctl) v(xsamplerp.gateoff)
+ v(xsamplerp.trackb) v(xsamplerp.trackd) v(xsamplerp.delayb) v(xsamplerp.delay) v(xsamplerp.trackbd)
+ v(xsamplern.gate) v(xsamplern.top) v(xsamplern.bot) v(xsamplern.ctl) v(xsamplern.gateoff)
+ v(xsamplern.trackb) v(xsamplern.trackd) v(xsamplern.delayb) v(xsamplern.delay) v(xsamplern.trackbd)
tran 10p 150n 0 50p

* SAMPLING ERROR
* Each window closes at its track fall (50 %) and is read 1 ns later.
let diff = v(topp) - v(topn)
let open = v(srcp) - v(srcn)
let error = diff - open
let half = v(vdd)[0] / 2
meas tran close1 when v(track)=$&half fall=2
meas tran close2 when v(track)=$&half fall=3
meas tran close3 when v(track)=$&half fall=4
meas tran close4 when v(track)=$&half fall=5
let read1 = close1 + 1n
let read2 = close2 + 1n
let read3 = close3 + 1n
let read4 = close4 + 1n
meas tran error_rise_code0 find error at=$&read1
meas tran error_fall_code255 find error at=$&read2
if follow_codes > 0.5
  * windows 3 and 4 leave the same codes as windows 1 and 2
  meas tran error_rise_code0_again find error at=$&read3
  meas tran error_fall_code255_again find error at=$&read4
  let third = error_rise_code0_again
  let fourth = error_fall_code255_again
else
  meas tran error_rise_code255 find error at=$&read3
  meas tran error_fall_code0 find error at=$&read4
  let third = error_rise_code255
  let fourth = error_fall_code0
end
let worst = abs(error_rise_code0)
if abs(error_fall_code255) > worst
  let worst = abs(error_fall_code255)
end
if abs(third) > worst
  let worst = abs(third)
end
if abs(fourth) > worst
  let worst = abs(fourth)
end
let error_mv = worst * 1000
echo "error_mv = $&error_mv"

* GATE TURN-OFF
* Track 50 % to the switch gate falling below its top plate plus 0.3 V, last window
let offp = v(xsamplerp.gate) - v(topp) - 0.3
let offn = v(xsamplern.gate) - v(topn) - 0.3
meas tran gate_low_p when offp=0 fall=last
meas tran gate_low_n when offn=0 fall=last
let gate_low = gate_low_p
if gate_low_n > gate_low
  let gate_low = gate_low_n
end
let turnoff_ns = (gate_low - close4) * 1e9
echo "turnoff_ns = $&turnoff_ns"

* DEVICE STRESS
* Largest gate-to-source or gate-to-drain voltage of any device of either sampler,
* and the time that any of them spends above 1.95 V. Gate to bulk is printed apart:
* the switch and the plate input device have their bulk on vss and their channel at
* vin, so their oxide sees gate to channel. Drain to source is not taken, so the
* gate-discharge cascode's excess at turn-off, as the off device pulls its source down
* faster than the gate discharges, is outside this figure.
let vdd_v = v(vdd)
let vss_v = 0 * vdd_v
let over = 0 * vdd_v
let stress_peak_v = 0
let stress_gate_bulk_v = 0

* SIDE P
* switch
let peak = abs(v(xsamplerp.gate) - v(vinp))
let term = abs(v(xsamplerp.gate) - v(topp))
let peak = (peak + term + abs(peak - term)) / 2
* plate input and reset
let term = abs(v(xsamplerp.gate) - v(xsamplerp.bot))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackbd) - v(xsamplerp.bot))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackbd) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
* charging device
let term = abs(v(xsamplerp.gate) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.gate) - v(xsamplerp.top))
let peak = (peak + term + abs(peak - term)) / 2
* top-gate device and its control
let term = abs(v(xsamplerp.ctl) - v(xsamplerp.top))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.ctl) - v(xsamplerp.gate))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackd) - v(xsamplerp.ctl))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackd) - v(xsamplerp.bot))
let peak = (peak + term + abs(peak - term)) / 2
* gate discharge
let term = abs(vdd_v - v(xsamplerp.gateoff))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackb) - v(xsamplerp.gateoff))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackb) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
* clock buffer
let term = abs(v(track) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(vdd_v - v(track))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackb) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackd) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackd) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.delayb) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.delayb) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.delay) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.delay) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplerp.trackbd) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let over = over + (peak gt 1.95) - over * (peak gt 1.95)
if vecmax(peak) > stress_peak_v
  let stress_peak_v = vecmax(peak)
end
if vecmax(v(xsamplerp.gate)) > stress_gate_bulk_v
  let stress_gate_bulk_v = vecmax(v(xsamplerp.gate))
end

* SIDE N
* switch
let peak = abs(v(xsamplern.gate) - v(vinn))
let term = abs(v(xsamplern.gate) - v(topn))
let peak = (peak + term + abs(peak - term)) / 2
* plate input and reset
let term = abs(v(xsamplern.gate) - v(xsamplern.bot))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackbd) - v(xsamplern.bot))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackbd) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
* charging device
let term = abs(v(xsamplern.gate) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.gate) - v(xsamplern.top))
let peak = (peak + term + abs(peak - term)) / 2
* top-gate device and its control
let term = abs(v(xsamplern.ctl) - v(xsamplern.top))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.ctl) - v(xsamplern.gate))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackd) - v(xsamplern.ctl))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackd) - v(xsamplern.bot))
let peak = (peak + term + abs(peak - term)) / 2
* gate discharge
let term = abs(vdd_v - v(xsamplern.gateoff))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackb) - v(xsamplern.gateoff))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackb) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
* clock buffer
let term = abs(v(track) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(vdd_v - v(track))
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackb) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackd) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackd) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.delayb) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.delayb) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.delay) - vss_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.delay) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let term = abs(v(xsamplern.trackbd) - vdd_v)
let peak = (peak + term + abs(peak - term)) / 2
let over = over + (peak gt 1.95) - over * (peak gt 1.95)
if vecmax(peak) > stress_peak_v
  let stress_peak_v = vecmax(peak)
end
if vecmax(v(xsamplern.gate)) > stress_gate_bulk_v
  let stress_gate_bulk_v = vecmax(v(xsamplern.gate))
end

meas tran time_over_s integ over from=0 to=150n
let stress_time_over_ns = time_over_s * 1e9
echo "stress_peak_v = $&stress_peak_v"
echo "stress_gate_bulk_v = $&stress_gate_bulk_v"
echo "stress_time_over_ns = $&stress_time_over_ns"
.endc

.end
