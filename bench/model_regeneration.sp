model_regeneration: comparator trip point by bisection and its regeneration time constant

.include bench/conditions.spice
.include netlist/sar_comparator.spice

* The model bench adds a bracket of the trip point, 0.5 mV wider on each side than the
* one that the ramp of model_comparator.sp gives, as .csparam trip_low and trip_high.

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
* One decision a run: clkc rises at 3 ns and stays high to the end of the run.
vclk clk_src 0 pulse(0 {vdd} 2.9n 100p 100p 12n 30n)
xclkbuf clk_src clkc vdd 0 bench_buffer

* INPUT
* The two halves of the differential input sit in series with the common mode, because
* an altered value is passed as text with six digits.
vcmp cmp 0 dc {vcm_v}
vcmn cmn 0 dc {vcm_v}
vinp srcp cmp dc 0
vinn srcn cmn dc 0
rsrcp srcp inp 100
rsrcn srcn inn 100
* top plate stand-in, about the 0.7 pF array of one side
xctopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xctopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* DEVICE UNDER TEST AND ITS LOAD
* the sequencer's set gates and first clock inverter, as in model_comparator.sp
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

* A 20 uV input moves the latch by little more than the default tolerances.
.option reltol=1e-5 abstol=1e-14 vntol=1e-9
.save v(clkc) v(outp) v(outn) v(ready) v(vdd)

.control
set num_threads=1
let tstop = 8n

* TRIP POINT
* Fifteen halvings of the 1.1 mV bracket, to 0.03 uV
let low = trip_low
let high = trip_high
let step = 0
while step lt 15
  let middle = (low + high) / 2
  let vp = middle / 2
  let vn = -middle / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 5p $&tstop 0 10p
  meas tran outpend find v(outp) at=$&tstop
  meas tran outnend find v(outn) at=$&tstop
  if outpend gt outnend
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2
let trip_uv = trip * 1e6
echo "trip_uv = $&trip_uv"

* DECISION TIMES
* clkc rising to ready rising at 200 uV and 20 uV from the trip point, the mean of
* both signs, which cancels the bisection's remaining error to first order
let magnitude = vector(2)
let magnitude[0] = 200u
let magnitude[1] = 20u
let decision = vector(2)
let wrong = 0
let index = 0
while index lt 2
  let total = 0
  foreach sign 1 -1
    let middle = trip + $sign * magnitude[index]
    let vp = middle / 2
    let vn = -middle / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 5p $&tstop 0 10p
    let vh = mean(v(vdd)) / 2
    meas tran tedge when v(clkc)=vh rise=1
    meas tran tready when v(ready)=vh rise=1
    meas tran outpend find v(outp) at=$&tstop
    if ($sign gt 0) and (outpend lt vh)
      let wrong = wrong + 1
    end
    if ($sign lt 0) and (outpend gt vh)
      let wrong = wrong + 1
    end
    let total = total + tready - tedge
    destroy all
  end
  let decision[index] = total / 2
  let index = index + 1
end
let decision_200uv_ns = decision[0] * 1e9
let decision_20uv_ns = decision[1] * 1e9
let tau_ps = (decision[1] - decision[0]) / ln(10) * 1e12
echo "decision_200uv_ns = $&decision_200uv_ns"
echo "decision_20uv_ns = $&decision_20uv_ns"
echo "wrong_decisions = $&wrong"
echo "tau_ps = $&tau_ps"
.endc

.end
