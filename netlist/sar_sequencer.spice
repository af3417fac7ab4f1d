.subckt sar_sequencer track ready outp outn clkc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd vss

* CLEAR
xtrkinv track trackb vdd vss sar_seq_inv wn=1 wp=2

* TOKEN REGISTER CLOCKS
* ck2 times the first two TSPC stages and ck3 the output stage. ck3 falls before ck2
* when ready rises, and ck2 rises before ck3 when ready falls. The output stage is
* therefore always holding while its input node precharges, so no token glitches while
* ready enables the set gates.
xrdy1 ready readyb vdd vss sar_seq_inv
xrdy2 readyb readyc vdd vss sar_seq_inv wn=0.84 wp=1.68
xrdy3 readyc readye vdd vss sar_seq_inv
xrdy4 readye readyd vdd vss sar_seq_inv
xck2 readyc readyd ck2 vdd vss sar_seq_nand2 wn=1 wp=1.5
xck3 readyc readyd ck3 vdd vss sar_seq_nor2 wn=0.64 wp=1.5

* TOKEN REGISTER
* thermometer: stage s is set after s decisions, token[7-s] = q[s] and not q[s+1]
xff1 vdd ck2 ck3 track q1 qb1 vdd vss sar_seq_tspc
xff2 q1 ck2 ck3 track q2 qb2 vdd vss sar_seq_tspc
xff3 q2 ck2 ck3 track q3 qb3 vdd vss sar_seq_tspc
xff4 q3 ck2 ck3 track q4 qb4 vdd vss sar_seq_tspc
xff5 q4 ck2 ck3 track q5 qb5 vdd vss sar_seq_tspc
xff6 q5 ck2 ck3 track q6 qb6 vdd vss sar_seq_tspc
xff7 q6 ck2 ck3 track q7 qb7 vdd vss sar_seq_tspc
xff8 q7 ck2 ck3 track q8 qb8 vdd vss sar_seq_tspc

* TOKEN DECODE
xtok7 q1 token7 vdd vss sar_seq_inv
xtok6 qb1 q2 token6 vdd vss sar_seq_nor2
xtok5 qb2 q3 token5 vdd vss sar_seq_nor2
xtok4 qb3 q4 token4 vdd vss sar_seq_nor2
xtok3 qb4 q5 token3 vdd vss sar_seq_nor2
xtok2 qb5 q6 token2 vdd vss sar_seq_nor2
xtok1 qb6 q7 token1 vdd vss sar_seq_nor2
xtok0 qb7 q8 token0 vdd vss sar_seq_nor2

* BIT REGISTERS
xbit7 token7 outp outn ready trackb dp7 dn7 res7 vdd vss sar_seq_bit
xbit6 token6 outp outn ready trackb dp6 dn6 res6 vdd vss sar_seq_bit
xbit5 token5 outp outn ready trackb dp5 dn5 res5 vdd vss sar_seq_bit
xbit4 token4 outp outn ready trackb dp4 dn4 res4 vdd vss sar_seq_bit
xbit3 token3 outp outn ready trackb dp3 dn3 res3 vdd vss sar_seq_bit
xbit2 token2 outp outn ready trackb dp2 dn2 res2 vdd vss sar_seq_bit
xbit1 token1 outp outn ready trackb dp1 dn1 res1 vdd vss sar_seq_bit
xbit0 token0 outp outn ready trackb dp0 dn0 res0 vdd vss sar_seq_bit

* CURRENT BIT RESOLVED
xcur76 token7 res7 token6 res6 cura vdd vss sar_seq_aoi22
xcur54 token5 res5 token4 res4 curb vdd vss sar_seq_aoi22
xcur32 token3 res3 token2 res2 curc vdd vss sar_seq_aoi22
xcur10 token1 res1 token0 res0 curd vdd vss sar_seq_aoi22
xcur cura curb curc curd resolved vdd vss sar_seq_nand4

* DONE
xdone1 res0 doneb vdd vss sar_seq_inv
xdone2 doneb done vdd vss sar_seq_inv wn=0.84 wp=1.68

* CLKC GENERATOR
* clkc falls three gates after the current bit resolves. It rises again only after go
* has been high for the DAC delay, and after track has been low for the sampler
* turn-off delay. done holds go low once bit 0 is stored, which stops the loop.
xgo resolved done go vdd vss sar_seq_nor2
xdacdly go god vdd vss sar_seq_delay
xtrkdly trackb trackd vdd vss sar_seq_delay2
xclkb go god trackd clkcb vdd vss sar_seq_nand3
xclk clkcb clkc vdd vss sar_seq_inv wn=1.5 wp=3

* WIRE LOAD ESTIMATES
cwready ready vss 3f
cwck2 ck2 vss 4f
cwck3 ck3 vss 4f
cwoutp outp vss 3f
cwoutn outn vss 3f
cwtrackb trackb vss 4f
cwclkc clkc vss 3f
cwres resolved vss 1f
.ends

* GATES
* Sized for a fan-out near 4, whose delay is 67 ps falling and 90 ps rising at ss, -40 C
* (delay table ss).
.subckt sar_seq_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt sar_seq_nand2 a b y vdd vss wn=0.64 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt sar_seq_nand3 a b c y vdd vss wn=0.84 wp=0.84
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt sar_seq_nand4 a b c d y vdd vss wn=1 wp=0.84
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd m3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt sar_seq_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt sar_seq_aoi22 a1 a2 b1 b2 y vdd vss wn=0.84 wp=1.68
xna1 y a1 ma vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna2 ma a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb1 y b1 mb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb2 mb b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa1 mp a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa2 mp a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb1 y b1 mp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb2 y b2 mp vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* TSPC STAGE
* Positive-edge TSPC flip-flop cleared by track, which discharges the precharged node.
* The precharge is blocked during track so the clear never fights it.
.subckt sar_seq_tspc d ck2 ck3 track q qb vdd vss
xp1a s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1b n1 ck2 s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2a s2 track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2b n2 ck2 s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2a n2 n1 s3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn2b s3 ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2r n2 track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3a qb n2 s4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn3b s4 ck3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* BIT REGISTER
* Each rail is a static NAND set-reset latch, set by token, its comparator output and
* ready together, and cleared by track. ready is low whenever outp and outn agree.
.subckt sar_seq_bit token outp outn ready trackb dp dn res vdd vss
xsetp token outp ready setpb vdd vss sar_seq_nand3 wn=0.64 wp=0.42
xlatp setpb holdp dp vdd vss sar_seq_nand2 wn=1 wp=1.2
xholdp dp trackb holdp vdd vss sar_seq_nand2
xsetn token outn ready setnb vdd vss sar_seq_nand3 wn=0.64 wp=0.42
xlatn setnb holdn dn vdd vss sar_seq_nand2 wn=1 wp=1.2
xholdn dn trackb holdn vdd vss sar_seq_nand2
xres holdp holdn res vdd vss sar_seq_nand2
.ends

* DELAY LINES
* Stages alternate a long-channel pull-down and a long-channel pull-up, so a rising
* input is delayed and a falling input passes in a few tens of picoseconds.
.subckt sar_seq_delay a y vdd vss
* With the store, reset and token path ahead of it, a bit register set is followed by
* the next clkc rise about 2.4 ns later at ss, -40 C, where bit 7 settles to 1/4 LSB
* in 1.2 ns with cap high.
xn1 y1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sar_seq_delay2 a y vdd vss
* clkc rises 0.9 ns after track falls at tt and 1.15 to 1.27 ns at ss, at least
* 0.65 ns after both sampler gates are below 0.4 V
xn1 y1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
