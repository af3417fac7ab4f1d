* jarasyncsar top netlist: the four leaf cells and estimated wire loads

.subckt sar_adc vinp vinn vrefp vrefn vcm track
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd vss

* SAMPLERS
xsamplep vinp topp track vdd vss sar_sampler
xsamplen vinn topn track vdd vss sar_sampler

* CAPACITOR DAC
xdac topp topn dp7 dp6 dp5 dp4 dp3 dp2 dp1 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ vrefp vrefn vcm vdd vss sar_cdac

* COMPARATOR
xcomp topp topn clkc outp outn ready vdd vss sar_comparator

* SEQUENCER
xseq track ready outp outn clkc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd vss sar_sequencer

* WIRE LOADS
* Estimates at 0.1 fF/um of metal2/metal3 over a core about 150 um on a side. sar_cdac
* holds its own array routing, and each top plate gets the rest of the 27 fF budget here
* (24.5 fF of samplers, array and comparator input at ff), so full scale is set at the
* parasitic that the drawn macro may have. Both sides get the same load.
cwtopp topp vss 5.5f
cwtopn topn vss 5.5f
cwtrack track vss 15f
cwclkc clkc vss 4f
cwoutp outp vss 3f
cwoutn outn vss 3f
cwready ready vss 3f
cwdone done vss 5f
cwdp7 dp7 vss 10f
cwdp6 dp6 vss 10f
cwdp5 dp5 vss 10f
cwdp4 dp4 vss 10f
cwdp3 dp3 vss 10f
cwdp2 dp2 vss 10f
cwdp1 dp1 vss 10f
cwdp0 dp0 vss 6f
cwdn7 dn7 vss 10f
cwdn6 dn6 vss 10f
cwdn5 dn5 vss 10f
cwdn4 dn4 vss 10f
cwdn3 dn3 vss 10f
cwdn2 dn2 vss 10f
cwdn1 dn1 vss 10f
cwdn0 dn0 vss 6f

.ends sar_adc
