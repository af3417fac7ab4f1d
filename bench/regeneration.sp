regeneration: comparator decision time against a small input, with its sequencer load

.include bench/conditions.spice
.include netlist/sar_comparator.spice
.include netlist/sar_sequencer.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xref vrefp vrefn vcm 0 bench_references

* CLOCK
* One decision a run: clkc rises at 3 ns and stays high to the end of the run.
.param start=3n hold=12n
vclk clk_src 0 pulse(0 {vdd} {start - 0.1n} 100p 100p {hold} 30n)
xclkbuf clk_src clkc vdd 0 bench_buffer

* INPUT
* The control section sets the two halves of the differential input before each run.
* They sit in series with the common mode, because an altered value is passed as text
* with six digits, which would round 0.9000005 V to 0.900001 V. The common mode is
* vcm unless a run sets incm_v (the input common-mode range is vcm +-100 mV).
.param incm_v={vcm_v}
vcmp cmp 0 dc {incm_v}
vcmn cmn 0 dc {incm_v}
vinp srcp cmp dc 0
vinn srcn cmn dc 0
rsrcp srcp inp 100
rsrcn srcn inn 100
* top plate stand-in, about the 0.7 pF array of one side
xctopp inp 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xctopn inn 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* DEVICE UNDER TEST AND ITS LOAD
vtrk track_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
xtrkbuf track_src track vdd 0 bench_buffer
xcomp inp inn clkc outp outn ready vdd 0 sar_comparator
xseq track ready outp outn seqclkc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd 0 sar_sequencer
cseqclkc seqclkc 0 15f

* A 1 uV input moves the latch by less than the default tolerances. At these the
* decisions at 1 uV and 10 uV of either sign agree with reltol=1e-6 within 0.1 ps.
.option reltol=1e-5 abstol=1e-14 vntol=1e-9
.save v(clkc) v(outp) v(outn) v(ready) v(vdd)

.control
let tstop = 10n
* Normal conversion time of the loop at ss, -40 C, 1.71 V, from the conversion bench
* with the comparator and sequencer extracted (signoff sim ... conversion --corner ss --at temp=-40).
* The window below holds for that corner only.
let t0_conversion = 40.3n
let limit = 45n

* TRIP POINT
* Bisection on the differential input to 2 nV, one decision a run. Offset cancels
* nothing here, so every input below is taken from this point. The bracket holds the
* drawn comparator's own offset, 0.84 mV at most at nominal matching (sar_core row
* comparator_systematic_offset); at +-500 uV the trip point at tt fell outside it.
let low = -2m
let high = 2m
let step = 0
while step lt 21
  let middle = (low + high) / 2
  let vp = middle / 2
  let vn = -middle / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 5p $&tstop 0 5p
  let vh = mean(v(vdd)) / 2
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
* clkc rising to ready rising, at each magnitude and both signs; the mean of the two
* signs is the decision time of that magnitude.
let magnitude = vector(4)
let magnitude[0] = 1m
let magnitude[1] = 100u
let magnitude[2] = 10u
let magnitude[3] = 1u
let decision = vector(4)
let wrong = 0
let index = 0
while index lt 4
  let total = 0
  foreach sign 1 -1
    let middle = trip + $sign * magnitude[index]
    let vp = middle / 2
    let vn = -middle / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 5p $&tstop 0 5p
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
let decision_1mv_ns = decision[0] * 1e9
let decision_100uv_ns = decision[1] * 1e9
let decision_10uv_ns = decision[2] * 1e9
let decision_1uv_ns = decision[3] * 1e9
echo "decision_1mv_ns = $&decision_1mv_ns"
echo "decision_100uv_ns = $&decision_100uv_ns"
echo "decision_10uv_ns = $&decision_10uv_ns"
echo "decision_1uv_ns = $&decision_1uv_ns"
echo "wrong_decisions = $&wrong"

* TIME CONSTANT
* Least-squares line of decision time against ln(vin); tau is minus its slope, and
* the residual says how well the four points lie on a line.
let x = ln(magnitude)
let xmean = mean(x)
let ymean = mean(decision)
let slope = mean((x - xmean) * (decision - ymean)) / mean((x - xmean) * (x - xmean))
let tau = -slope
let fit = ymean + slope * (x - xmean)
let tau_ps = tau * 1e12
let fit_residual_ps = vecmax(abs(decision - fit)) * 1e12
echo "tau_ps = $&tau_ps"
echo "fit_residual_ps = $&fit_residual_ps"

* TIMEOUT WINDOW
* A conversion of normal length t0_conversion holds one decision of the 1 mV kind.
* Replaced by a slower one, it passes 45 ns when that decision exceeds
* t_allowed = 45 ns - t0_conversion + t(1 mV). With t(v) = t(1 mV) + tau ln(1 mV / v),
* that is an input within +-v of the trip point, so the window is
* 2 * 1 mV * exp(-(t_allowed - t(1 mV)) / tau) = 2 * 1 mV * exp(-(45 ns - t0_conversion) / tau).
let allowed = limit - t0_conversion + decision[0]
let window_uv = 2 * magnitude[0] * exp(-(allowed - decision[0]) / tau) * 1e6
echo "window_uv = $&window_uv"
.endc

.end
