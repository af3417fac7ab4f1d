.subckt sar_sequencer track ready outp outn clkc dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 done vdd vss

* TOKEN REGISTER CLOCKS
* ck2 times the first two TSPC stages and ck3 the output stage, both the complement of
* ready. Each gate waits for the other's inverse, so ck3 has fallen before ck2 falls when
* ready rises, and ck2 has risen before ck3 rises when ready falls. The output stages
* hold while their input nodes precharge, so no token glitches while outp or outn is high.
* The upper four stages (bits 7 to 4) are clocked only until stage 4 is set and the lower
* four only after it. The enable changes while ready is low, when both pairs of clocks
* are high anyway, and a disabled pair stays high, which is the holding state.
xenhi q4 enhi vdd vss sar_seq_inv
xck2hi ck3bhi enhi ready ck2hi vdd vss sar_seq_nand3 wn=0.84 wpa=0.42 wpb=0.42 wpc=1
xck3hi ready enhi ck2bhi ck3hi vdd vss sar_seq_aoi21 wna=0.64 wnc=0.42 wpa=1 wpb=0.42 wpc=2
xck2bhi ck2hi ck2bhi vdd vss sar_seq_inv
xck3bhi ck3hi ck3bhi vdd vss sar_seq_inv
xck2lo ck3blo q4 ready ck2lo vdd vss sar_seq_nand3 wn=0.84 wpa=0.42 wpb=0.42 wpc=1
xck3lo ready q4 ck2blo ck3lo vdd vss sar_seq_aoi21 wna=0.64 wnc=0.42 wpa=1 wpb=0.42 wpc=2
xck2blo ck2lo ck2blo vdd vss sar_seq_inv
xck3blo ck3lo ck3blo vdd vss sar_seq_inv

* BIT SLICES
* thermometer: stage s is set after s decisions, token[7-s] = q[s] and not q[s+1].
* Slice k holds stage 8-k, so the first slice takes vdd and vss as the q and qb before it.
xslice7 vdd vss ck2hi ck3hi clear outp outn q1 qb1 dp7 dn7 resn7 vdd vss sar_seq_slice
xslice6 q1 qb1 ck2hi ck3hi clear outp outn q2 qb2 dp6 dn6 resn6 vdd vss sar_seq_slice
xslice5 q2 qb2 ck2hi ck3hi clear outp outn q3 qb3 dp5 dn5 resn5 vdd vss sar_seq_slice
xslice4 q3 qb3 ck2hi ck3hi clear outp outn q4 qb4 dp4 dn4 resn4 vdd vss sar_seq_slice
xslice3 q4 qb4 ck2lo ck3lo clear outp outn q5 qb5 dp3 dn3 resn3 vdd vss sar_seq_slice
xslice2 q5 qb5 ck2lo ck3lo clear outp outn q6 qb6 dp2 dn2 resn2 vdd vss sar_seq_slice
xslice1 q6 qb6 ck2lo ck3lo clear outp outn q7 qb7 dp1 dn1 resn1 vdd vss sar_seq_slice
xslice0 q7 qb7 ck2lo ck3lo clear outp outn q8 qb8 dp0 dn0 resn0 vdd vss sar_seq_slice

* CURRENT BIT RESOLVED
* the rising edges of curhi and curlo and the fall of go are on the store path
xcurhi resn7 resn6 resn5 resn4 curhi vdd vss sar_seq_nand4 wn=1 wp=0.84
xcurlo resn3 resn2 resn1 resn0 curlo vdd vss sar_seq_nand4 wn=1 wp=0.84

* DONE
xdone1 dp0 dn0 doneb vdd vss sar_seq_nor2
xdone2 doneb done vdd vss sar_seq_inv wn=0.64 wp=1.26

* CLKC GENERATOR
* clkc falls three gates after the current bit resolves, and rises again once the token
* has moved and the next bit register reports unresolved. That path runs through the
* comparator reset and the token register and takes more than 3 ns at ss, -40 C, against
* the 2.4 ns budgeted for the DAC to settle, so it needs no delay line of its own. The
* first rise waits for track to have been low for the sampler turn-off delay. done holds
* go low once bit 0 is stored, which stops the loop.
xgo curhi curlo done go vdd vss sar_seq_nor3
xtrkdly trackb trackd vdd vss sar_seq_delay2
xclkb go trackd clkcb vdd vss sar_seq_nand2 wn=1 wp=1
xclk clkcb clkc vdd vss sar_seq_inv wn=1 wp=2

* TRACK BUFFER
* The track port sees only this inverter, about 11 fF with its lane. The wide PMOS
* drives trackb's rise, which starts the first clkc, and the narrow NMOS delays the
* rise of clear, which is the control's hold margin on dp/dn.
xtrkinv track trackb vdd vss sar_seq_inv wn=0.42 wp=1.68
* clear copies track to the clear gates of the sixteen bit rails and eight token
* stages, about 70 fF of gates and 70 fF of lanes. Two fingers of 1 / 2 um give a
* fan-out near 13. clear falls 0.29 ns after track at ss, -40 C, and 0.21 ns at ff,
* against 1.22 and 0.69 ns to the first clkc (sequencer bench).
xclear1 trackb clear vdd vss sar_seq_inv wn=1 wp=2
xclear2 trackb clear vdd vss sar_seq_inv wn=1 wp=2
.ends

* GATES
* Sized for a fan-out near 4, whose delay is 67 ps falling and 90 ps rising at ss, -40 C
* (delay table ss). Gates off the loop are at the minimum width.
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

.subckt sar_seq_nand3 a b c y vdd vss wn=0.84 wpa=0.84 wpb=0.84 wpc=0.84
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={wpc*0.29} as={wpc*0.29} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
.ends

* y = not(a and b or c)
.subckt sar_seq_aoi21 a b c y vdd vss wna=0.64 wnc=0.42 wpa=0.84 wpb=0.84 wpc=0.84
xna y a m vss sky130_fd_pr__nfet_01v8 w={wna} l=0.15 ad={wna*0.29} as={wna*0.29} pd={2*(wna+0.29)} ps={2*(wna+0.29)}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wna} l=0.15 ad={wna*0.29} as={wna*0.29} pd={2*(wna+0.29)} ps={2*(wna+0.29)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wnc} l=0.15 ad={wnc*0.29} as={wnc*0.29} pd={2*(wnc+0.29)} ps={2*(wnc+0.29)}
xpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xpb pm b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xpc y c pm vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={wpc*0.29} as={wpc*0.29} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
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

.subckt sar_seq_nor2 a b y vdd vss wn=0.42 wp=0.84
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* y = not(a and (b or c))
.subckt sar_seq_oai21 a b c y vdd vss wn=0.64 wpa=0.84 wpb=0.42
xna m a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xpb y b pm vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xpc pm c vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
.ends

* three pull-ups in series at twice the NOR2's width
.subckt sar_seq_nor3 a b c y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* BIT SLICE
* token stage, its decode, bit register and the slice's share of the resolved logic
.subckt sar_seq_slice qin qbin ck2 ck3 clear outp outn q qb dp dn resn vdd vss
xff qin ck2 ck3 clear q qb vdd vss sar_seq_tspc
xtok qbin q token vdd vss sar_seq_nor2 wn=0.64 wp=1
xp token outp clear dp vdd vss sar_seq_rail
xn token outn clear dn vdd vss sar_seq_rail
* resn is taken from the bit rails in one gate. The series pull-ups only restore it
* at clear, so they are small.
xresn token dp dn resn vdd vss sar_seq_oai21
.ends

* TSPC STAGE
* Positive-edge TSPC flip-flop. clear, the sequencer's copy of track, discharges the
* precharged node and blocks the precharge, so the two never fight. Every clocked gate
* is at the minimum width, because the clock lanes are the largest switched load of the
* block. Only the output stage, which moves the token, is wider.
.subckt sar_seq_tspc d ck2 ck3 clear q qb vdd vss
xp1a s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b n1 ck2 s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2a s2 clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b n2 ck2 s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2a n2 n1 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2b s3 ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2r n2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the fall of qb moves the token and is on the loop
xn3a qb n2 s4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn3b s4 ck3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* BIT RAIL
* Static set-reset rail, set by token and its comparator output, held by its own output
* and cleared by clear, the copy of track. It takes no ready, because the token moves
* only after both comparator outputs are back in reset. The set pair is at the width
* where the store still leaves the loop faster than before (sequencer bench at ss).
.subckt sar_seq_rail token out clear d vdd vss
xnout db out ms vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xntok ms token vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnhold db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptok mp token vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpout mp out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphold db d mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclr d clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndb d db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* d drives the DAC driver and 20 fF of port and lane through two pull-ups in series, at
* the widest that the slice row takes
xpclr md clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpdb d db md vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* TRACK DELAY
* A long-channel pull-down and then a long-channel pull-up, so a rising input is delayed
* and a falling input passes in a few tens of picoseconds.
.subckt sar_seq_delay2 a y vdd vss
xn1 y1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
