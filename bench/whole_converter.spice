* WHOLE-CONVERTER HARNESS
* The converter with its control, references, input network and bridges. A stimulus
* file supplies vdd, clk, rst_n and the input sources vinp_src and vinn_src about incm.

* KLU runs this size of circuit about 1.7 times faster than the default solver.
* With any XSPICE device in a deck ngspice sets trtol to xtrtol, 1 by default, and takes
* about 2.5 times the timepoints. Every deck keeps ngspice's default xtrtol, since looser
* settings decided codes wrongly at ff: at 4 a near-Nyquist sine through the extracted
* converter lost 5 dB of SNDR there, with samples up to 1.5 LSB off, and at 6 the first
* conversion after reset decided a bit wrongly.
.options klu

xref vrefp vrefn vcm 0 bench_references_ramped ramp={ramp_ns*1n}
* The input's common mode is vcm unless a run sets incm_v; the datasheet's input
* common-mode range is vcm +-100 mV.
.param incm_v={vcm_v}
vinputcm incm 0 {incm_v}
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xadc vinp vinn vrefp vrefn vcm track dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd 0 sar_adc

* CONTROL
* Bridges and the control have explicit 10 ps delays, so every delay in the loop
* between track and the code belongs to the transistors.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl_cosim.vvp"] delay=10p

abits [clk rst_n dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0]
+ [dclk drst_n ddp7 ddp6 ddp5 ddp4 ddp3 ddp2 ddp1 ddp0 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0] to_logic
actrl [dclk drst_n ddp7 ddp6 ddp5 ddp4 ddp3 ddp2 ddp1 ddp0 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0]
+ [dtrack dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 deoc dtimeout] control
atrack [dtrack] [track_logic] to_analog

* The control's output cell drives the macro through a real buffer.
xtrackbuf track_logic track vdd 0 bench_buffer
