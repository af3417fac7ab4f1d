dac_weights: half-step of each bit of sar_cdac on floating top plates

.include bench/conditions.spice
.include netlist/sar_cdac.spice
.include netlist/sar_comparator.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
xrefs vrefp vrefn vcm vss bench_references

* TOP-PLATE PRESET
* Kit lvt transmission gates hold both top plates at vcm and open at 1.5 ns, before
* the first step. Standard-Vt devices would barely pass vcm at ss, -40 C.
vreset reset_s vss pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
vresetb resetb_s vss pwl(0 0 1.5n 0 1.6n {vdd})
xbuf_reset reset_s reset vdd vss bench_buffer
xbuf_resetb resetb_s resetb vdd vss bench_buffer
xpresetn_p topp reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetp_p topp resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetn_n topn reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetp_n topn resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT STEPS
* Bit k goes to its reference (dp high) for its held time, the others at vcm. Bits 7 to 5
* are held 3.9 ns, because their plateaus still creep at tt and ff while the references
* recover, and bits 4 to 1 for 3.0 ns, 0.58 ns more than bit 4 needs at ss to come within
* 0.002 LSB. Each return to vcm gets the time that it needs at ss, -40 C, where the vcm
* switches are slowest, plus 0.25 ns: 3.8 ns after bit 7, 3.5 after bit 6, 3.25 after
* bit 5, 3.65 after bit 4, 4.0 after bit 3 and 3.2 after bit 2.
vdp7 dp7_s vss pulse(0 {vdd} 3n 100p 100p 3.9n 100n)
vdp6 dp6_s vss pulse(0 {vdd} 10.8n 100p 100p 3.9n 100n)
vdp5 dp5_s vss pulse(0 {vdd} 18.3n 100p 100p 3.9n 100n)
vdp4 dp4_s vss pulse(0 {vdd} 25.55n 100p 100p 3n 100n)
vdp3 dp3_s vss pulse(0 {vdd} 32.3n 100p 100p 3n 100n)
vdp2 dp2_s vss pulse(0 {vdd} 39.4n 100p 100p 3n 100n)
vdp1 dp1_s vss pulse(0 {vdd} 45.7n 100p 100p 3n 100n)
xbuf_dp7 dp7_s dp7 vdd vss bench_buffer
xbuf_dp6 dp6_s dp6 vdd vss bench_buffer
xbuf_dp5 dp5_s dp5 vdd vss bench_buffer
xbuf_dp4 dp4_s dp4 vdd vss bench_buffer
xbuf_dp3 dp3_s dp3 vdd vss bench_buffer
xbuf_dp2 dp2_s dp2 vdd vss bench_buffer
xbuf_dp1 dp1_s dp1 vdd vss bench_buffer
xbuf_dn7 vss dn7 vdd vss bench_buffer
xbuf_dn6 vss dn6 vdd vss bench_buffer
xbuf_dn5 vss dn5 vdd vss bench_buffer
xbuf_dn4 vss dn4 vdd vss bench_buffer
xbuf_dn3 vss dn3 vdd vss bench_buffer
xbuf_dn2 vss dn2 vdd vss bench_buffer
xbuf_dn1 vss dn1 vdd vss bench_buffer

* DAC AND COMPARATOR LOAD
xdac topp topn dp7 dp6 dp5 dp4 dp3 dp2 dp1 dn7 dn6 dn5 dn4 dn3 dn2 dn1 vrefp vrefn vcm vdd vss sar_cdac
xbuf_clkc vss clkc vdd vss bench_buffer
xcomparator topp topn clkc outp outn ready vdd vss sar_comparator

* KLU takes 7 % less time here than the default solver, with the same figures.
.options klu

.control
save v(topp) v(topn) v(dp7)
tran 10p 48.8n

* STAIRCASE
* The post script takes each weight from the plateaus before each step and before its
* return, at the step times above, and the 64-unit bit's settling from dp7.
let difference = v(topp) - v(topn)
wrdata staircase.txt difference v(dp7)
.endc

.end
