model_weights: half-step of each bit of sar_cdac with the converter's loads on its top plates

.include bench/conditions.spice
.include netlist/sar_sampler.spice
.include netlist/sar_cdac.spice
.include netlist/sar_comparator.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vground vss 0 0
xrefs vrefp vrefn vcm vss bench_references

* TOP-PLATE PRESET
* The two samplers set both top plates to vcm in one track window from 1 ns to 6 ns and
* then stay open, so the top plates carry their switch junctions as in the converter.
* The top netlist's wire estimate is added beside them, which brings each top plate to
* the 27 fF budget.
vtrack track_s vss pwl(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)
xbuf_track track_s track vdd vss bench_buffer
vsrcp srcp vss {vcm_v}
vsrcn srcn vss {vcm_v}
rsrcp srcp vinp 100
rsrcn srcn vinn 100
xsamplerp vinp topp track vdd vss sar_sampler
xsamplern vinn topn track vdd vss sar_sampler
cwtopp topp vss 5.5f
cwtopn topn vss 5.5f

* BIT STEPS
* Bit k goes to its reference (dp high) for 4 ns from 8 ns + (7 - k) * 8 ns, the others at vcm.
vdp7 dp7_s vss pulse(0 {vdd} 8n 100p 100p 3.9n 100n)
vdp6 dp6_s vss pulse(0 {vdd} 16n 100p 100p 3.9n 100n)
vdp5 dp5_s vss pulse(0 {vdd} 24n 100p 100p 3.9n 100n)
vdp4 dp4_s vss pulse(0 {vdd} 32n 100p 100p 3.9n 100n)
vdp3 dp3_s vss pulse(0 {vdd} 40n 100p 100p 3.9n 100n)
vdp2 dp2_s vss pulse(0 {vdd} 48n 100p 100p 3.9n 100n)
vdp1 dp1_s vss pulse(0 {vdd} 56n 100p 100p 3.9n 100n)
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

* KLU takes 15 % less time here than the default solver, with the same weights.
.options klu

.control
set num_threads=1
save v(topp) v(topn)
tran 10p 64n

* WEIGHTS
* Top-plate difference just before each step and 3.9 ns into it
let diff = v(topp) - v(topn)
foreach k 7 6 5 4 3 2 1
  let before = 8n + (7 - $k) * 8n
  let after = before + 3.9n
  meas tran level_before find diff at=$&before
  meas tran level_after find diff at=$&after
  let weight = abs(level_after - level_before)
  echo "w$k = $&weight"
end
.endc

.end
