comparator and sampling noise estimate

.include bench/conditions.spice
.include netlist/sar_comparator.spice
.include netlist/sar_sampler.spice
.include netlist/sar_cdac.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xref vrefp vrefn vcm 0 bench_references

* COMPARATOR
* clkc is held high for the operating point and the noise analysis, and pulses in the
* transient that measures the integration time.
vclk clk_src 0 dc {vdd} pulse(0 {vdd} 1n 100p 100p 1.4n 3n)
xclkbuf clk_src clkc vdd 0 bench_buffer
vcinp csrcp 0 dc {vcm_v} ac 1 pwl(0 {vcm_v + 0.5m} 10n {vcm_v + 0.5m})
vcinn csrcn 0 dc {vcm_v} pwl(0 {vcm_v - 0.5m} 10n {vcm_v - 0.5m})
rcinp csrcp cinp 100
rcinn csrcn cinn 100
xctopp cinp 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xctopn cinn 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcomp cinp cinn clkc outp outn ready vdd 0 sar_comparator

* SAMPLING NETWORK IN TRACK
vtrk trk_src 0 {vdd}
xtrkbuf trk_src track vdd 0 bench_buffer
vsinp ssrcp 0 dc {vcm_v} ac 1
vsinn ssrcn 0 dc {vcm_v}
rsinp ssrcp vinp 100
rsinn ssrcn vinn 100
xsamplep vinp topp track vdd 0 sar_sampler
xsamplen vinn topn track vdd 0 sar_sampler
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd 0 sar_cdac

.options klu=0

.control
set num_threads=1
op
print v(xcomp.latchp) v(xcomp.latchn) v(xcomp.dip) v(xcomp.din)
noise v(xcomp.latchp, xcomp.latchn) vcinp dec 20 1e3 1e12
setplot noise1
let f = frequency
print f[0] inoise_spectrum[0] f[60] inoise_spectrum[60] f[100] inoise_spectrum[100] f[140] inoise_spectrum[140] f[160] inoise_spectrum[160]
.endc
.end
