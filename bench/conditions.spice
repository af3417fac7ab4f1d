* REFERENCES AND COMMON MODE
* The span is set for 2 Vpp full scale at the cap-low corner, where the top-plate
* parasitic is the largest share of the array: span = 1 V * (1 + Cp/Ctot). With the
* 27 fF budget a side, Cp/Ctot is 4.9 % there.
.param vcm_v=0.9 span=1.05
.param vrefp_v={vcm_v + span/2} vrefn_v={vcm_v - span/2}

.subckt bench_references vrefp vrefn vcm vss
vrefp_src vrefp_s vss {vrefp_v}
vrefn_src vrefn_s vss {vrefn_v}
vcm_src vcm_s vss {vcm_v}
* source impedance and on-chip decoupling
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20
rcm vcm_s vcm 20
cdecp vrefp vss 200p
cdecn vrefn vss 200p
cdecm vcm vss 200p
.ends

* The same sources ramped with the supply, so no junction is forward biased while
* vdd comes up in a whole-converter bench.
.subckt bench_references_ramped vrefp vrefn vcm vss ramp=5n
vrefp_src vrefp_s vss pwl(0 0 {ramp} {vrefp_v})
vrefn_src vrefn_s vss pwl(0 0 {ramp} {vrefn_v})
vcm_src vcm_s vss pwl(0 0 {ramp} {vcm_v})
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20
rcm vcm_s vcm 20
cdecp vrefp vss 200p
cdecn vrefn vss 200p
cdecm vcm vss 200p
.ends

* CLOCK AND CONTROL BUFFER
* Two inverters sized like a four-drive standard buffer, so control edges into the
* macro have real slopes and a real source resistance.
.subckt bench_buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* CONVERTER'S TRACK NET
* What the sampler benches hang on track besides the two samplers: the sequencer's track
* inverter (its gates) with its drawn lane, 7 fF in the extracted cell, and the top
* netlist's 15 fF wire estimate.
.subckt bench_track_load track vdd vss
cwire track vss 15f
clane track vss 7f
xgaten vss track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgatep vdd track vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
