* METERED CONVERTER
* The top netlist of sar_adc with one ammeter in each block's supply. Its wire loads
* are those of netlist/sar_adc.spice and must follow it.
.subckt sar_adc vinp vinn vrefp vrefn vcm track
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd vss
vsampler vdd vdd_sampler 0
vdac vdd vdd_dac 0
vcomparator vdd vdd_comparator 0
vsequencer vdd vdd_sequencer 0
xsamplep vinp topp track vdd_sampler vss sar_sampler
xsamplen vinn topn track vdd_sampler vss sar_sampler
xdac topp topn dp7 dp6 dp5 dp4 dp3 dp2 dp1 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ vrefp vrefn vcm vdd_dac vss sar_cdac
xcomp topp topn clkc outp outn ready vdd_comparator vss sar_comparator
xseq track ready outp outn clkc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd_sequencer vss sar_sequencer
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
