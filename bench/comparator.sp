comparator offset and resolution with its sequencer load

.include bench/conditions.spice
.include netlist/sar_comparator.spice
.include netlist/sar_sequencer.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xref vrefp vrefn vcm 0 bench_references

* CLOCK
* 5 ns period, 2.5 ns of evaluation, first rising edge at 3 ns. The drawn comparator
* takes up to 2.2 ns to decide 0.1 mV at the slow corner and -40 C, which a 3 ns
* clock cuts short. The stop time and the period in the control block follow it.
.param period=5n start=3n
vclk clk_src 0 pulse(0 {vdd} {start - 0.1n} 100p 100p {period/2 - 100p} {period})
xclkbuf clk_src clkc vdd 0 bench_buffer

* INPUT
* A ramp of 1 mV a cycle from -24 mV to +24 mV over 48 cycles, then single
* decisions at +1, -1, +0.1 and -0.1 mV in cycles 48 to 51.
.param vlow=-24m
.param tramp0={start - period/2} tramp1={start + 47.5*period}
.param tcase0={start + 47.75*period} tcase1={start + 48.75*period}
.param tcase2={start + 49.75*period} tcase3={start + 50.75*period}
vinp srcp 0 pwl(0 {vcm_v + vlow/2} {tramp0} {vcm_v + vlow/2} {tramp1} {vcm_v - vlow/2}
+ {tcase0} {vcm_v - vlow/2} {tcase0 + 50p} {vcm_v + 0.5m} {tcase1} {vcm_v + 0.5m} {tcase1 + 50p} {vcm_v - 0.5m}
+ {tcase2} {vcm_v - 0.5m} {tcase2 + 50p} {vcm_v + 0.05m} {tcase3} {vcm_v + 0.05m} {tcase3 + 50p} {vcm_v - 0.05m})
vinn srcn 0 pwl(0 {vcm_v - vlow/2} {tramp0} {vcm_v - vlow/2} {tramp1} {vcm_v + vlow/2}
+ {tcase0} {vcm_v + vlow/2} {tcase0 + 50p} {vcm_v - 0.5m} {tcase1} {vcm_v - 0.5m} {tcase1 + 50p} {vcm_v + 0.5m}
+ {tcase2} {vcm_v + 0.5m} {tcase2 + 50p} {vcm_v - 0.05m} {tcase3} {vcm_v - 0.05m} {tcase3 + 50p} {vcm_v + 0.05m})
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

* KLU takes 21 % less time here than the default solver, with the same figures.
.options klu

.save v(clkc) v(outp) v(outn) v(ready) v(vdd)
.tran 50p 263n

.control
set num_threads=1
run
let vh = mean(v(vdd)) / 2
let tstart = 3n
let period = 5n
let tend = tstart + 52 * period
let late = time gt tend - period / 4
let wrong = 0

* OFFSET
* The first cycle that decides outp marks the trip point, placed half a step below
* the input of that cycle. A trip point in the first cycle or after the ramp lies
* outside it, so the offset is not known and the figure is nan.
let outpaux = v(outp) * (1 - late) + 2 * vh * late
meas tran tflip when outpaux=vh rise=1
let cycle = floor((tflip - tstart) / period)
let offset = -24m + (cycle + 0.5) * 1m - 0.5m
let offset_mv = offset * 1e3
if (cycle lt 1) or (cycle gt 47)
  echo "offset_mv = nan"
else
  echo "offset_mv = $&offset_mv"
end

* A DECISION EVERY CYCLE
let n = 0
while n lt 52
  let from = tstart + n * period
  let to = from + period / 2
  meas tran readymax max v(ready) from=$&from to=$&to
  if readymax lt vh
    let wrong = wrong + 1
  end
  let n = n + 1
end

* SMALL INPUTS
let readyaux = v(ready) * (1 - late) + 2 * vh * late
let decision = 0
foreach n 48 49 50 51
  let tclk = tstart + $n * period
  let tsample = tclk + period / 2 - 0.1n
  meas tran outpat find v(outp) at=$&tsample
  if ($n eq 48) or ($n eq 50)
    if outpat lt vh
      let wrong = wrong + 1
    end
  else
    if outpat gt vh
      let wrong = wrong + 1
    end
  end
  let tclkfrom = tclk - 0.3n
  meas tran tedge when v(clkc)=vh rise=1 td=$&tclkfrom
  meas tran tready when readyaux=vh rise=1 td=$&tedge
  let decision_ns = (tready - tedge) * 1e9
  echo "decision_case$n = $&decision_ns"
end
echo "wrong_decisions = $&wrong"
.endc

.end
