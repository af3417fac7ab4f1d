.subckt sar_comparator inp inn clkc outp outn ready vdd vss

* INPUT PAIR AND TAIL
* Each side is two 2 um fingers, one instance a finger as drawn. The kit scales each
* device's Vth mismatch up for narrow and small devices, so four 1.25 um fingers had
* about 1.45 times the Vth spread of one 5 um device. 4 um a side at 0.15 um gives
* 0.66 to 0.73 mV rms of comparator noise at 105 C with the drawn wiring (noise bench).
* The whole row is low-Vt. With standard-Vt fingers an input common mode of 0.8 V
* (vcm - 100 mV) left the pair about 0.1 V of overdrive at ss, -40 C: a 1 mV decision
* took 2.86 ns against 1.45 ns at vcm, and the conversion 43.9 ns. Low-Vt fingers of
* the same size decide in 1.53 ns there (conversion 37.5 ns) with the same gate area
* on the top plates; the kit's low-Vt mismatch is not scaled for small devices, so the
* pair's own spread is a little lower, while the drawn cell's offset sigma is 12.4 mV
* against 10.7 mV over 100 samples, as the pair's lower gain lets more of the latch
* through. Tail and dummies share the pair's implant.
xtail1 tail clkc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail clkc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp1 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp2 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn1 din inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn2 din inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* end dummies of the pair's row, off and shorted to tail, as wide as the fingers
xdummy1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy2 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH
* 1 um keeps the loop time at ss, -40 C with a third less gate load on each latch node
xlatnp latchp latchn dip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatnn latchn latchp din vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
* The latch reset is on the loop through the fall of ready: 0.64 um added 0.3 ns to
* the conversion at ss, -40 C.
xrstp latchp clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstn latchn clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Without these, dip and din charge only through the latch NMOS, and the side that
* lost the last decision starts the next one lower, so decisions on a fine ramp
* alternate near the trip point (offset bench). Minimum width is enough.
xrsdp dip clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsdn din clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* The first inverter pairs a wide NMOS with a long PMOS, so it switches at 0.67 to
* 0.72 V over the corners and stays low while both latch nodes pass mid-rail together.
* A 0.55/0.35 PMOS drives as much as the 0.84/0.5 one before it with half the gate
* load on the latch node. At 0.42/0.5 its rise took over a third of the decision time.
xskpn skewp latchp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xskpp skewp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.35 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xskbn skewn latchn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xskbp skewn latchn vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.35 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* 0.84 um pulls mid down through about 3 fF of drawn wiring besides the output and XOR gates
xmidpn midp skewp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmidpp midp skewp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidnn midn skewn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmidnp midn skewn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outputs drive 8 set gates and the ready gate, about 15 fF
xoutpn outp midp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutpp outp midp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutnn outn midn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutnp outn midn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* READY, STATIC XOR
* midp and midn serve as the complements of outp and outn. They lead by one inverter,
* so ready rises a little early and falls a little early, never late.
* ready drives the sequencer's clock load, and both its edges are on the loop. At
* 1.6/0.8 um the conversion at ss, -40 C took about 2.5 ns longer.
xrdp1 rdpa midp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xrdp2 ready outn rdpa vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xrdp3 rdpb outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xrdp4 ready midn rdpb vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xrdn1 ready outp rdna vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xrdn2 rdna outn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xrdn3 ready midp rdnb vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xrdn4 rdnb midn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends
