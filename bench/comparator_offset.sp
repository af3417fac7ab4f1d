comparator systematic offset from a fine input ramp

.include bench/conditions.spice
.include netlist/sar_comparator.spice

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
* 5 ns period, 3.5 ns of evaluation, first rising edge at 3 ns. The evaluation is
* long enough for the slow corner, where the extracted latch needs over 1.5 ns.
.param period=5n evaluation=3.5n start=3n
vclk clk_src 0 pulse(0 {vdd} {start - 0.1n} 100p 100p {evaluation - 100p} {period})
xclkbuf clk_src clkc vdd 0 bench_buffer

* INPUT
* The differential input ramps from -8 mV to -1.6 mV in 16 cycles, through the
* window of +-1.6 mV in 160 cycles of 0.02 mV, and on to +8 mV in 16 cycles.
.param coarse=16 fine=160
.param tramp0={start - period/2} tramp1={tramp0 + coarse*period}
.param tramp2={tramp1 + fine*period} tramp3={tramp2 + coarse*period}
vinp srcp 0 pwl(0 {vcm_v - 4m} {tramp0} {vcm_v - 4m} {tramp1} {vcm_v - 0.8m}
+ {tramp2} {vcm_v + 0.8m} {tramp3} {vcm_v + 4m})
vinn srcn 0 pwl(0 {vcm_v + 4m} {tramp0} {vcm_v + 4m} {tramp1} {vcm_v + 0.8m}
+ {tramp2} {vcm_v - 0.8m} {tramp3} {vcm_v - 4m})
rsrcp srcp inp 100
rsrcn srcn inn 100
* top plate stand-in, about the 0.7 pF array of one side
xctopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xctopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* DEVICE UNDER TEST AND ITS LOAD
* Each output drives the eight set gates of the sequencer, here one inverter of
* their summed widths. ready also drives the sequencer's first clock inverter.
xcomp inp inn clkc outp outn ready vdd 0 sar_comparator
xloadpn loadp outp 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.48 as=1.48 pd=10.82 ps=10.82
xloadpp loadp outp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xloadnn loadn outn 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.48 as=1.48 pd=10.82 ps=10.82
xloadnp loadn outn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xloadrn loadr ready 0 0 sky130_fd_pr__nfet_01v8 w=5.54 l=0.15 ad=1.61 as=1.61 pd=11.66 ps=11.66
xloadrp loadr ready vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
cwirep outp 0 3f
cwiren outn 0 3f
cwirer ready 0 3f

.save v(clkc) v(outp) v(ready) v(srcp) v(srcn) v(vdd)
.tran 20p 970n

.control
set num_threads=1
run
let vh = mean(v(vdd)) / 2
let vd = v(srcp) - v(srcn)
let tstart = 3n
let period = 5n
let evaluation = 3.5n
let ncycles = 192

* TRIP POINT
* The trip point lies between the last cycle decided low and the first decided
* high. An undecided cycle counts as low.
let trip = -1
let offset = 0
let previous = -8m
let n = 0
while n lt ncycles
  let tclk = tstart + n * period
  let tsample = tclk + evaluation - 0.1n
  meas tran vdiff find vd at=$&tclk
  meas tran outpat find v(outp) at=$&tsample
  if (outpat gt vh) and (trip lt 0)
    let trip = n
    let offset = (previous + vdiff) / 2
  end
  let previous = vdiff
  let n = n + 1
end

* A decision after the trip point that falls low again makes the trip point void.
let backflips = 0
if trip gt 0
  let n = trip + 1
  while n lt ncycles
    let tclk = tstart + n * period
    let tsample = tclk + evaluation - 0.1n
    meas tran outpat find v(outp) at=$&tsample
    if outpat lt vh
      let backflips = backflips + 1
    end
    let n = n + 1
  end
end
echo "low_decisions_after_trip = $&backflips"

if (trip gt 0) and (backflips eq 0)
  let offset_mv = abs(offset) * 1e3
  let trip_mv = offset * 1e3
  echo "offset_mv = $&offset_mv"
  echo "trip_mv = $&trip_mv"
else
  echo "offset_mv = nan"
end

* DECISION TIMES
* clkc to ready in the first cycle (-7.8 mV) and in the first cycle 1 mV past the trip point
let n = 0
let nsmall = -1
while n lt ncycles
  let tclk = tstart + n * period
  meas tran vdiff find vd at=$&tclk
  if (trip gt 0) and (nsmall lt 0) and (vdiff ge offset + 1m)
    let nsmall = n
  end
  let n = n + 1
end
let k = 0
while k lt 2
  let ncase = nsmall
  if k eq 0
    let ncase = 0
  end
  let decision_ns = 1e9
  if ncase ge 0
    let tclk = tstart + ncase * period
    let tclkfrom = tclk - 0.3n
    meas tran tedge when v(clkc)=vh rise=1 td=$&tclkfrom
    let tend = tedge + evaluation
    meas tran readymax max v(ready) from=$&tedge to=$&tend
    if readymax gt vh
      meas tran tready when v(ready)=vh rise=1 td=$&tedge
      let decision_ns = (tready - tedge) * 1e9
    end
  end
  if k eq 0
    if decision_ns lt evaluation * 1e9
      echo "decision_large_ns = $&decision_ns"
    else
      echo "decision_large_ns = nan"
    end
  else
    if decision_ns lt evaluation * 1e9
      echo "decision_1mv_ns = $&decision_ns"
    else
      echo "decision_1mv_ns = nan"
    end
  end
  let k = k + 1
end
.endc

.end
