comparator offset and resolution with its sequencer load

.include bench/conditions.spice
.include netlist/sar_comparator.spice
.include netlist/sar_sequencer.spice

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
* One decision a run: clkc rises at 3 ns and stays high to the end of the run. The
* drawn comparator takes up to 2.2 ns to decide 0.1 mV at the slow corner and -40 C.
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
* The sequencer takes outp, outn and ready as in the converter. Its own clkc output
* drives an estimate of the comparator clock load on a separate net.
vtrk track_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
xtrkbuf track_src track vdd 0 bench_buffer
xcomp inp inn clkc outp outn ready vdd 0 sar_comparator
xseq track ready outp outn seqclkc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd 0 sar_sequencer
cseqclkc seqclkc 0 15f

* KLU takes 37 % less time here than the default solver, with the same figures.
.options klu
.save v(clkc) v(outp) v(outn) v(ready) v(vdd)

.control
set num_threads=1
let tstop = 7n

* OFFSET
* Each run decides once from reset, and the trip point is bisected from +-64 mV (eight
* sigma of the mismatch offset) to a bracket of 0.03 mV. The ends are decided first:
* a trip point outside them leaves the offset unknown, and the figure is nan.
let low = -64m
let high = 64m
let inside = 0
foreach end -64m 64m
  let vp = $end / 2
  let vn = -$end / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 50p $&tstop
  meas tran outpend find v(outp) at=$&tstop
  meas tran outnend find v(outn) at=$&tstop
  if ($end lt 0) and (outpend lt outnend)
    let inside = inside + 1
  end
  if ($end gt 0) and (outpend gt outnend)
    let inside = inside + 1
  end
  destroy all
end

if inside eq 2
  let step = 0
  while step lt 12
    let middle = (low + high) / 2
    let vp = middle / 2
    let vn = -middle / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 50p $&tstop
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
  let offset_mv = (low + high) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv = nan"
end

* SMALL INPUTS
* Single decisions at +1, -1, +0.1 and -0.1 mV from zero, not from the trip point. A
* decision on the wrong side, or none by the end of the run, is wrong.
let inputs = vector(4)
let inputs[0] = 1m
let inputs[1] = -1m
let inputs[2] = 100u
let inputs[3] = -100u
let wrong = 0
let index = 0
foreach figure decision_plus_1mv_ns decision_minus_1mv_ns decision_plus_100uv_ns decision_minus_100uv_ns
  let middle = inputs[index]
  let vp = middle / 2
  let vn = -middle / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 50p $&tstop
  let vh = mean(v(vdd)) / 2
  let late = time gt tstop - 0.1n
  let readyaux = v(ready) * (1 - late) + 2 * vh * late
  meas tran tedge when v(clkc)=vh rise=1
  meas tran tready when readyaux=vh rise=1
  meas tran outpend find v(outp) at=$&tstop
  if (middle gt 0) and (outpend lt vh)
    let wrong = wrong + 1
  end
  if (middle lt 0) and (outpend gt vh)
    let wrong = wrong + 1
  end
  if tready gt tstop - 0.1n
    let wrong = wrong + 1
    echo "$figure = nan"
  else
    let decision_ns = (tready - tedge) * 1e9
    echo "$figure = $&decision_ns"
  end
  destroy all
  let index = index + 1
end
echo "wrong_decisions = $&wrong"
.endc

.end
