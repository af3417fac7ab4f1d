.subckt sar_sequencer track ready outp outn clkc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd vss

* CLEAR
* trackb carries sixteen hold gates and about 45 fF of drawn bus
xtrkinv track trackb vdd vss sar_seq_inv wn=1.5 wp=3

* TOKEN REGISTER CLOCKS
* ck2 times the first two TSPC stages and ck3 the output stage. ck3 falls before ck2
* when ready rises, and ck2 rises before ck3 when ready falls. The output stage is
* therefore always holding while its input node precharges, so no token glitches while
* ready enables the set gates.
* readyc and readyd each drive both clock gates
xrdy1 ready readyb vdd vss sar_seq_inv wn=0.84 wp=1.68
xrdy2 readyb readyc vdd vss sar_seq_inv wn=1.5 wp=3
xrdy3 readyc readye vdd vss sar_seq_inv
xrdy4 readye readyd vdd vss sar_seq_inv wn=0.84 wp=1.68
* ck2 and ck3 each drive eight stages and 15 to 25 fF of drawn bus.
xck2 readyc readyd ck2 vdd vss sar_seq_nand2 wn=2 wp=3
xck3 readyc readyd ck3 vdd vss sar_seq_nor2 wn=1.28 wp=3

* BIT SLICES
* thermometer: stage s is set after s decisions, token[7-s] = q[s] and not q[s+1].
* Slice k holds stage 8-k, so the first slice takes vdd and vss as the q and qb before it.
xslice7 vdd vss ck2 ck3 track trackb outp outn ready q1 qb1 dp7 dn7 resn7 res7 vdd vss sar_seq_slice
xslice6 q1 qb1 ck2 ck3 track trackb outp outn ready q2 qb2 dp6 dn6 resn6 res6 vdd vss sar_seq_slice
xslice5 q2 qb2 ck2 ck3 track trackb outp outn ready q3 qb3 dp5 dn5 resn5 res5 vdd vss sar_seq_slice
xslice4 q3 qb3 ck2 ck3 track trackb outp outn ready q4 qb4 dp4 dn4 resn4 res4 vdd vss sar_seq_slice
xslice3 q4 qb4 ck2 ck3 track trackb outp outn ready q5 qb5 dp3 dn3 resn3 res3 vdd vss sar_seq_slice
xslice2 q5 qb5 ck2 ck3 track trackb outp outn ready q6 qb6 dp2 dn2 resn2 res2 vdd vss sar_seq_slice
xslice1 q6 qb6 ck2 ck3 track trackb outp outn ready q7 qb7 dp1 dn1 resn1 res1 vdd vss sar_seq_slice
xslice0 q7 qb7 ck2 ck3 track trackb outp outn ready q8 qb8 dp0 dn0 resn0 res0 vdd vss sar_seq_slice

* CURRENT BIT RESOLVED
* the rising edges of curhi and curlo and the fall of go are on the store path
xcurhi resn7 resn6 resn5 resn4 curhi vdd vss sar_seq_nand4 wn=1.5 wp=1.68
xcurlo resn3 resn2 resn1 resn0 curlo vdd vss sar_seq_nand4 wn=1.5 wp=1.68

* DONE
xdone1 res0 doneb vdd vss sar_seq_inv
xdone2 doneb done vdd vss sar_seq_inv wn=0.84 wp=1.68

* CLKC GENERATOR
* clkc falls three gates after the current bit resolves. It rises again only after go
* has been high for the DAC delay, and after track has been low for the sampler
* turn-off delay. done holds go low once bit 0 is stored, which stops the loop.
xgo curhi curlo done go vdd vss sar_seq_nor3 wn=0.84 wp=3
xdacdly go god vdd vss sar_seq_delay
xtrkdly trackb trackd vdd vss sar_seq_delay2
xclkb go god trackd clkcb vdd vss sar_seq_nand3 wn=1.26 wp=1.26
xclk clkcb clkc vdd vss sar_seq_inv wn=1.5 wp=3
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

* y = not(a and (b or c))
.subckt sar_seq_oai21 a b c y vdd vss wn=1 wpa=1.68 wpb=0.42
xna m a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xpb y b pm vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xpc pm c vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
.ends

* three pull-ups in series at 1.5 times the NOR2's width keep its rising strength
.subckt sar_seq_nor3 a b c y vdd vss wn=0.42 wp=2.52
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* BIT SLICE
* token stage, its decode, bit register and the slice's share of the resolved logic
.subckt sar_seq_slice qin qbin ck2 ck3 track trackb outp outn ready q qb dp dn resn res vdd vss
xff qin ck2 ck3 track q qb vdd vss sar_seq_tspc
* token drives three gates over the slice, and resn its metal3 lane to the generator
xtok qbin q token vdd vss sar_seq_nor2 wn=0.84
xbit token outp outn ready trackb dp dn res vdd vss sar_seq_bit
* resn is taken from the bit rails in one gate, two gates earlier than through res.
* The series pull-ups only restore it at clear, so they are small.
xresn token dp dn resn vdd vss sar_seq_oai21 wn=1 wpa=1.68 wpb=0.42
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
* qb carries the larger q driver
xn3a qb n2 s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3b s4 ck3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* q drives the decode, the next stage and the metal3 link to the next slice
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* BIT REGISTER
* Each rail is a static NAND set-reset latch, set by token, its comparator output and
* ready together, and cleared by track. ready is low whenever outp and outn agree.
.subckt sar_seq_bit token outp outn ready trackb dp dn res vdd vss
xsetp token outp ready setpb vdd vss sar_seq_nand3 wn=0.64 wp=0.42
xlatp setpb holdp dp vdd vss sar_seq_nand2 wn=1 wp=1.2
* holdp and holdn reach across the slice to res, which only slice 0 uses (for done)
xholdp dp trackb holdp vdd vss sar_seq_nand2 wn=1 wp=1.2
xsetn token outn ready setnb vdd vss sar_seq_nand3 wn=0.64 wp=0.42
xlatn setnb holdn dn vdd vss sar_seq_nand2 wn=1 wp=1.2
xholdn dn trackb holdn vdd vss sar_seq_nand2 wn=1 wp=1.2
xres holdp holdn res vdd vss sar_seq_nand2 wp=1.68
.ends

* DELAY LINES
* Stages alternate a long-channel pull-down and a long-channel pull-up, so a rising
* input is delayed and a falling input passes in a few tens of picoseconds.
.subckt sar_seq_delay a y vdd vss
* In the extracted layout a bit register set is followed by the next clkc rise 2.9 ns
* later at ss, -40 C, where bit 7 settles to 1/4 LSB in 1.2 ns with cap high and 2.4 ns
* is budgeted. The store, reset and token path over the drawn wires takes nearly all of
* it, so the line is two plain gates.
xn1 y1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sar_seq_delay2 a y vdd vss
* In the extracted layout clkc rises 0.9 ns after track falls at tt and 1.2 ns at ss,
* at least 0.65 ns after both sampler gates are below 0.4 V. The drawn trackb bus adds
* about 0.6 ns at tt, which the shorter channels take back.
xn1 y1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
