model_comparator: comparator decisions on a fine input ramp

.include bench/conditions.spice
.include netlist/sar_comparator.spice

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
* 5 ns period with 3.5 ns of evaluation, first rising edge at 3 ns, as in the offset
* bench of the drawn comparator.
.param period=5n evaluation=3.5n start=3n cycles=31
vclk clk_src 0 pulse(0 {vdd} {start - 0.1n} 100p 100p {evaluation - 100p} {period})
xclkbuf clk_src clkc vdd 0 bench_buffer

* INPUT
* The differential input ramps by 0.1 mV a cycle, from -1.5 mV at the first clock
* edge to +1.5 mV at the last. The decisions bracket the trip point for the bisection
* of model_regeneration.sp.
.param step=0.1m low=-1.5m
.param vfirst={low - step*start/period} tlast={start + cycles*period} vlast={low + cycles*step}
vinp srcp 0 pwl(0 {vcm_v + vfirst/2} {tlast} {vcm_v + vlast/2})
vinn srcn 0 pwl(0 {vcm_v - vfirst/2} {tlast} {vcm_v - vlast/2})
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

.control
set num_threads=1
save v(clkc) v(outp) v(outn) v(srcp) v(srcn)
tran 10p 158n 0 20p
linearize v(clkc) v(outp) v(outn) v(srcp) v(srcn)
wrdata model_comparator.txt v(clkc) v(outp) v(outn) v(srcp) v(srcn)
.endc

.end
