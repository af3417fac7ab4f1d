comparator and sampling noise estimate

.include bench/conditions.spice
.include netlist/sar_comparator.spice
.include netlist/sar_sampler.spice
.include netlist/sar_cdac.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xref vrefp vrefn vcm 0 bench_references

* COMPARATOR AT ITS INTEGRATING BIAS
* Both latch nodes are held at vdd through 1 ohm, as at the start of evaluation, so
* the input pair carries its integration current through the latch NMOS pair.
* The input's common mode is vcm unless a run sets incm_v (range vcm +-100 mV).
.param incm_v={vcm_v}
vclkdc clkdc_src 0 {vdd}
xclkdcbuf clkdc_src clkdc vdd 0 bench_buffer
vcinp csrcp 0 dc {incm_v} ac 1
vcinn csrcn 0 dc {incm_v}
rcinp csrcp cinp 100
rcinn csrcn cinn 100
xctopp cinp 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xctopn cinn 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcomp cinp cinn clkdc outp outn ready vdd 0 sar_comparator
vhold hold 0 {vdd}
rholdp hold xcomp.latchp 1
rholdn hold xcomp.latchn 1

* COMPARATOR CLOCKED
* A second instance of the same cell, clocked, gives the integration time.
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.4n 3n)
xclkbuf clk_src clkc vdd 0 bench_buffer
vtinp tsrcp 0 {incm_v + 0.5m}
vtinn tsrcn 0 {incm_v - 0.5m}
rtinp tsrcp tinp 100
rtinn tsrcn tinn 100
xttopp tinp 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xttopn tinn 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcompt tinp tinn clkc toutp toutn tready vdd 0 sar_comparator

* SAMPLING NETWORK IN TRACK
vtrk trk_src 0 {vdd}
xtrkbuf trk_src track vdd 0 bench_buffer
vsinp ssrcp 0 dc {incm_v} ac 1
vsinn ssrcn 0 dc {incm_v}
rsinp ssrcp vinp 100
rsinn ssrcn vinn 100
xsamplep vinp topp track vdd 0 sar_sampler
xsamplen vinn topn track vdd 0 sar_sampler
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd 0 sar_cdac

.options klu=0

.control
set num_threads=1

* INTEGRATION TIME
* From clkc rising through vdd/2 until the mean of the latch nodes has fallen to
* 3/4 vdd, where the PMOS latch pair starts to conduct and regeneration takes over.
save v(clkc) v(vdd) v(xcompt.latchp) v(xcompt.latchn)
tran 10p 2.6n
let vh = mean(v(vdd)) / 2
let latchmean = (v(xcompt.latchp) + v(xcompt.latchn)) / 2
meas tran tclk when v(clkc)=vh rise=1
let limit = 1.5 * vh
meas tran tlatch when latchmean=limit fall=1 td=$&tclk
let tint = tlatch - tclk
let bandwidth = 1 / (2 * tint)
delete all

* COMPARATOR
* Input-referred density at its white floor, over the bandwidth of an integration
* of length tint.
op
noise v(xcomp.dip, xcomp.din) vcinp dec 20 1e6 1e11
setplot noise1
let density = vecmin(inoise_spectrum)
let comparator = density * sqrt(tran1.bandwidth)

* SAMPLING
* Both samplers in track with the whole array at vcm; the differential top-plate noise
* over all frequencies is what the switches freeze.
noise v(topp, topn) vsinp dec 20 1e3 1e12
setplot noise4
let sampling = onoise_total
let total = sqrt(noise1.comparator^2 + sampling^2)

let integration_ps = tran1.tint * 1e12
let density_nv = noise1.density * 1e9
let comparator_noise_mv = noise1.comparator * 1e3
let sampling_noise_mv = sampling * 1e3
let input_noise_mv = total * 1e3
echo "integration_ps = $&integration_ps"
echo "density_nv = $&density_nv"
echo "comparator_noise_mv = $&comparator_noise_mv"
echo "sampling_noise_mv = $&sampling_noise_mv"
echo "input_noise_mv = $&input_noise_mv"
.endc

.end
